* stack_dc: one side of the power stage at the drain trough, 43 mA

* corner (slow_cold; tt is mos_tt, res_typ, cap_typ, 27 C, vdd_pa 1.8, vdd_driver 1.2)
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd_pa=1.62
.param vdd_driver=1.08

.param vtrough={vdd_pa-0.85}
.include ps_core.spice
.include bias.spice

* vcas from the bias cell, on its own supplies
Vbias_pa bias_pa 0 {vdd_pa}
Vbias_driver bias_driver 0 {vdd_driver}
Iref bias_driver iref 50u
xbias iref bias_driver bias_pa bias_driver vg_driver vg_pa cas vlin 0 vcg bias

* one side, four segments
Vgate gate 0 0.6
Vdrain drain 0 {vtrough}
* the n side held off, its drain at the supply
Vgate_off gate_off 0 0
Vdrain_off drain_off 0 {vdd_pa}
xcore gate gate_off drain drain_off cas cas 0 ps_core

.control
set num_threads=1
dc vgate 0.3 1.32 2m
let iside = -i(vdrain)
let cas_gs = v(cas) - v(xcore.mid_p1)
let cas_ds = v(drain) - v(xcore.mid_p1)
meas dc gate_v find v(gate) when iside=43m
meas dc cs_drain_v find v(xcore.mid_p1) when iside=43m
meas dc cas_vgs find cas_gs when iside=43m
meas dc cas_vds find cas_ds when iside=43m
meas dc vcas_v find v(cas) when iside=43m
echo "gate_v = $&gate_v"
echo "cs_drain_v = $&cs_drain_v"
echo "cas_vgs = $&cas_vgs"
echo "cas_vds = $&cas_vds"
echo "vcas_v = $&vcas_v"
.endc
.end
