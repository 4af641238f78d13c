* peakrange-pa core: driver, interstage, power stage, linearizer, bias and range select

* supply decoupling
* Each supply has a small direct decap for RF and a larger one behind a rsil leg of
* about sqrt(L/C), which damps the 1 nH bond wire resonance near 1 GHz.
.subckt supply_decoupling vdd_pa vdd_driver gnd_pa vss
XCpa vdd_pa gnd_pa cap_cmim w=50u l=50u
XCpa_bulk vdd_pa pa_damp cap_cmim w=115u l=115u
XRpa_damp pa_damp gnd_pa gnd_pa rsil w=4u l=4u b=0 m=1
XCdrv vdd_driver vss cap_cmim w=40u l=40u
XCdrv_bulk vdd_driver drv_damp cap_cmim w=90u l=90u
XRdrv_damp drv_damp vss vss rsil w=4u l=4u b=0 m=1
.ends supply_decoupling

* everything but the linearizer
* The linearizer hangs on gate_p and gate_n, biased from vlin. Keeping it out of
* this level gives the AM-PM reference circuit without a second copy of the wiring.
.subckt peakrange_amp in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa vss
+ gate_p gate_n vlin
Xdriver in_p in_n out_p out_n vg_driver vdd_driver vss vcg_driver driver
* The choke tunes the gates to 2.46 GHz with the linearizer and the gate trap.
Xchoke out_p out_n vdd_driver interstage_choke lhalf=2.12n k=0.5
Xstage out_p out_n gate_p gate_n drain_p drain_n vg_pa vcas vcas_sw gnd_pa power_stage
Xbias iref vdd_driver vdd_pa range_pin vg_driver vg_pa vcas vlin vss vcg_driver bias
Xrange range_pin vcas vcas_sw vdd_driver vdd_pa vss range_select

* range pin filter
* The range pad sits on its bond wire while vss bounces by 0.1 V at full drive, so the
* gates on it saw vdd_driver plus the bounce. 20 k and 0.5 pF to vss make them follow vss,
* and with the 740 k pull-down they sit 3% under vdd_driver.
XRrange range_hi range_pin vss rppd w=0.5u l=38.5u m=1 b=0
XCrange range_pin vss cap_cmim w=18u l=18u m=1

Xsupply vdd_pa vdd_driver gnd_pa vss supply_decoupling

* wire loads
XWout_p out_p vss cparasitic c=40f
XWout_n out_n vss cparasitic c=40f
XWvg_driver vg_driver vss cparasitic c=20f
XWvcg_driver vcg_driver vss cparasitic c=20f
XWvg_pa vg_pa vss cparasitic c=20f
XWvcas vcas vss cparasitic c=30f
XWvcas_sw vcas_sw vss cparasitic c=30f
XWvlin vlin vss cparasitic c=20f
XWin_p in_p vss cparasitic c=20f
XWin_n in_n vss cparasitic c=20f
.ends peakrange_amp

* the core
.subckt peakrange_core in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa vss
Xamp in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa vss gate_p gate_n vlin peakrange_amp
Xlinearizer gate_p gate_n vlin linearizer
.ends peakrange_core

* the same circuit with the linearizer's instances removed, for the AM-PM reference
.subckt peakrange_core_nolin in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa vss
Xamp in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa vss gate_p gate_n vlin peakrange_amp
.ends peakrange_core_nolin
