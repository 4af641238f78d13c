* peakrange-pa lumped passives: interstage choke, gate trap inductor, input and output baluns
*
* The kit has no inductor model, so every winding is an inductor with a series
* resistor that gives Q = 10 at 2.44 GHz in the mode the circuit drives it in. Coupled
* halves carry the series resistance of the whole winding between them, so a half's own
* Q is 10 / (1 + k) and the winding's is 10. Tuning capacitors are the kit's MIMs.

* centre-tapped interstage choke
* Halves coupled as in a symmetric spiral, so each drain sees lhalf*(1+k) differentially,
* and the series resistors give that Q = 10.
.subckt interstage_choke out_p out_n tap lhalf=2.12n k=0.5
Lp out_p wp {lhalf}
Rp wp tap {2*3.14159265*2.44e9*lhalf*(1+k)/10}
Ln tap wn {lhalf}
Rn wn out_n {2*3.14159265*2.44e9*lhalf*(1+k)/10}
Kpn Lp Ln {k}
.ends interstage_choke

* common-mode trap inductor of the power-stage gates
* It works at 4.8 GHz, so its series resistor gives Q = 10 there.
.subckt trap_inductor trap gnd_pa ltrap=1.83n
Lt trap wt {ltrap}
Rt wt gnd_pa {2*3.14159265*4.8e9*ltrap/10}
.ends trap_inductor

* output balun, drains to ant
* Primary halves La and Lb are in series aiding from drain_p to drain_n, with the
* centre tap on vdd_pa. Primary to secondary coupling is 0.85 overall.
.subckt output_balun drain_p drain_n vdd_pa ant gnd_pa lprimary=2.625n lsecondary=2.01n khalf=0.9 k=0.85
+ ctune_w=11.2u csec_w=28.5u
La drain_p wa {lprimary/(2*(1+khalf))}
Ra wa vdd_pa {2*3.14159265*2.44e9*lprimary/2/10}
Lb vdd_pa wb {lprimary/(2*(1+khalf))}
Rb wb drain_n {2*3.14159265*2.44e9*lprimary/2/10}
Ls ant ws {lsecondary}
Rs ws gnd_pa {2*3.14159265*2.44e9*lsecondary/10}
Kab La Lb {khalf}
Kas La Ls {k*sqrt(2*(1+khalf))/2}
Kbs Lb Ls {k*sqrt(2*(1+khalf))/2}

* primary and secondary tuning
XCtune drain_p drain_n cap_cmim w={ctune_w} l={ctune_w}
XCsec ant gnd_pa cap_cmim w={csec_w} l={csec_w}
.ends output_balun

* input balun and match, tx to the driver inputs
* Secondary centre tap on vss, since the driver inputs are AC-coupled inside the driver.
* The primary and its match capacitor return on gnd_tx, the pads beside tx. On vss they put
* the vss bounce in series with the input, and with any tie from gnd_ant to vss or gnd_pa
* the output current bounces vss enough to make the PA oscillate near 3 GHz.
* Keep the centre tap on vss. On a quiet ground it lets the driver turn vss bounce into a
* differential input.
.subckt input_balun tx in_p in_n vss gnd_tx lprimary=1.92n lsecondary=16.1n khalf=0.9 k=0.85
+ cpri_w=28.7u csec_w=8.67u
Lp tx wp {lprimary}
Rp wp gnd_tx {2*3.14159265*2.44e9*lprimary/10}
La in_p wa {lsecondary/(2*(1+khalf))}
Ra wa vss {2*3.14159265*2.44e9*lsecondary/2/10}
Lb vss wb {lsecondary/(2*(1+khalf))}
Rb wb in_n {2*3.14159265*2.44e9*lsecondary/2/10}
Kab La Lb {khalf}
Kpa Lp La {k*sqrt(2*(1+khalf))/2}
Kpb Lp Lb {k*sqrt(2*(1+khalf))/2}

* match
XCpri tx gnd_tx cap_cmim w={cpri_w} l={cpri_w}
XCsec in_p in_n cap_cmim w={csec_w} l={csec_w}
.ends input_balun
