* gate_cv: small-signal capacitance of one power-stage gate node against its voltage, with and without the linearizer

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_pa=1.8
.param vdd_driver=1.2
.param vlin=0.68

.include ps_core.spice
.include linearizer.spice
.include bias.spice
.include power_stage.spice

* vcas from the bias cell, on its own supplies
Vbias_pa bias_pa 0 {vdd_pa}
Vbias_driver bias_driver 0 {vdd_driver}
Iref bias_driver iref 50u
xbias iref bias_driver bias_pa bias_driver vg_driver vg_pa vcas bias_vlin 0 vcg bias

* the power stage's vcas decap, which holds vcas at 2.4 GHz
xdecap vcas 0 cascode_decap

* one side, four segments, drains held at the supply
Vgate gate 0 dc 0.3 ac 1
Vdrain drain 0 {vdd_pa}
Vlin vlin 0 {vlin}
Vother other 0 {vlin}
Vgate_off gate_off 0 0.3
xcore gate gate_off drain drain vcas vcas 0 ps_core
Vsense gate lin_gate 0
xlin lin_gate other vlin linearizer

.control
set num_threads=1
let start = -0.9
let stop = 1.3
let count = 45
let volts = vector(count)
let total_pf = vector(count)
let pmos_pf = vector(count)
let index = 0
while index < count
  let vg = start + (stop - start) * index / (count - 1)
  alter vgate dc = vg
  ac lin 1 2.4e9 2.4e9
  let volts[index] = vg
  let total_pf[index] = -imag(i(vgate)) / (2 * pi * 2.4e9) * 1e12
  let pmos_pf[index] = imag(i(vsense)) / (2 * pi * 2.4e9) * 1e12
  destroy
  let index = index + 1
end
print volts total_pf pmos_pf > gate_cv.txt
.endc
.end
