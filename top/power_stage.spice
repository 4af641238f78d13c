* peakrange-pa power stage: the drawn core ps_core with its coupling, gate bias and vcas decoupling

.subckt power_stage in_p in_n gate_p gate_n drain_p drain_n vg_pa vcas vcas_sw gnd_pa

* coupling, 5 pF: about 9x the CS gate capacitance, so 90% of the swing reaches the gates
XC1 in_p gate_p cap_cmim w=58u l=58u m=1
XC2 in_n gate_n cap_cmim w=58u l=58u m=1

* gate bias feed, 5 k: a light load on the interstage
XR1 vg_pa gate_p gnd_pa rppd w=0.5u l=9.5u m=1 b=0
XR2 vg_pa gate_n gnd_pa rppd w=0.5u l=9.5u m=1 b=0

* eight segments; segments 3 and 4 of each side are off in the low range (vcas_sw at 0)
Xcore gate_p gate_n drain_p drain_n vcas vcas_sw gnd_pa ps_core

* vcas decoupling beside the cascodes
* 10 pF each, behind 10 ohm, which damps the bond wire resonance near 1 GHz.
XR3 vcas vcas_decap gnd_pa rppd w=20u l=0.5u m=1 b=0
XC3 vcas_decap gnd_pa cap_cmim w=82u l=82u m=1
XR4 vcas_sw vcas_sw_decap gnd_pa rppd w=20u l=0.5u m=1 b=0
XC4 vcas_sw_decap gnd_pa cap_cmim w=82u l=82u m=1

* wire loads outside the core
XWin_p in_p gnd_pa cparasitic c=20f
XWin_n in_n gnd_pa cparasitic c=20f
XWgate_p gate_p gnd_pa cparasitic c=10f
XWgate_n gate_n gnd_pa cparasitic c=10f
XWdrain_p drain_p gnd_pa cparasitic c=60f
XWdrain_n drain_n gnd_pa cparasitic c=60f
XWvg_pa vg_pa gnd_pa cparasitic c=20f
XWvcas_decap vcas_decap gnd_pa cparasitic c=5f
XWvcas_sw_decap vcas_sw_decap gnd_pa cparasitic c=5f
.ends power_stage
