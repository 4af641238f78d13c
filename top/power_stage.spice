* peakrange-pa power stage: the drawn core ps_core with its coupling, gate bias and vcas decoupling

* decoupling of one cascode gate line, 10 pF behind about 30 ohm with 1.5 pF direct
* The 30 ohm damps the bond wire resonance near 1 GHz and the cascodes' common mode near
* 2.6 GHz, and the direct 1.5 pF holds P1dB at slow, which the series resistor alone cost.
.subckt cascode_decap line gnd_pa
XR line decap gnd_pa rppd w=6.67u l=0.5u m=1 b=0
XC decap gnd_pa cap_cmim w=82u l=82u m=1
XCd line gnd_pa cap_cmim w=31.6u l=31.6u m=1
XWdecap decap gnd_pa cparasitic c=5f
.ends cascode_decap

.subckt power_stage in_p in_n gate_p gate_n drain_p drain_n vg_pa vcas vcas_sw gnd_pa

* coupling, 5 pF
* 10 pF passed more of the swing but also more of the CS gate capacitance's change with
* drive, and AM-PM rose to 9.6 degrees.
XC1 in_p gate_p cap_cmim w=58u l=58u m=1
XC2 in_n gate_n cap_cmim w=58u l=58u m=1

* common-mode trap at 4.8 GHz: 0.3 pF a side to one 1.83 nH inductor
* The gates' common-mode second harmonic pulled both gate peaks down by about 0.1 V,
* which cost drive at the on peak and added gate to drain stress at the off peak. The
* differential mode sees only the 0.3 pF, which the interstage choke absorbs.
XCt_p gate_p trap cap_cmim w=14.1u l=14.1u m=1
XCt_n gate_n trap cap_cmim w=14.1u l=14.1u m=1
Xtrap trap gnd_pa trap_inductor ltrap=1.83n

* gate bias feed, 5 k: a light load on the interstage
XR1 vg_pa gate_p gnd_pa rppd w=0.5u l=9.5u m=1 b=0
XR2 vg_pa gate_n gnd_pa rppd w=0.5u l=9.5u m=1 b=0

* eight segments; segments 3 and 4 of each side are off in the low range (vcas_sw at 0)
Xcore gate_p gate_n drain_p drain_n vcas vcas_sw gnd_pa ps_core

* vcas decoupling beside the cascodes
Xdecap vcas gnd_pa cascode_decap
Xdecap_sw vcas_sw gnd_pa cascode_decap

* wire loads outside the core
XWin_p in_p gnd_pa cparasitic c=20f
XWin_n in_n gnd_pa cparasitic c=20f
XWgate_p gate_p gnd_pa cparasitic c=10f
XWgate_n gate_n gnd_pa cparasitic c=10f
XWdrain_p drain_p gnd_pa cparasitic c=60f
XWdrain_n drain_n gnd_pa cparasitic c=60f
XWvg_pa vg_pa gnd_pa cparasitic c=20f
XWtrap trap gnd_pa cparasitic c=10f
.ends power_stage
