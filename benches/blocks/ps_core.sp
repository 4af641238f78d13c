* ps_core: one side at DC, drain held at the swing trough, gate swept

.param vtrough={vdd-0.85}

* vcas from the bias cell, on its own supplies
* The path is relative to this deck because benches/blocks/bias.sp is the bias bench, which a bare bias.spice would find first.
.include ../../build/cells/bias.spice
Vbias_pa bias_pa 0 {vdd}
Vbias_driver bias_driver 0 {vdd_driver}
Iref bias_driver iref 50u
xbias iref bias_driver bias_pa bias_driver vg_driver vg_pa vcas vlin 0 vcg bias

* the n side is held off with its drain at the supply
Vgate gate_p 0 0.6
Vidle gate_n 0 0
Vdrain drain_p 0 {vtrough}
Vdrain_n drain_n 0 {vdd}

xdut gate_p gate_n drain_p drain_n vcas vcas 0 ps_core

.control
set num_threads=1
dc vgate 0.3 1.32 2m
let iside = -i(vdrain)
let iside_n = -i(vdrain_n)
meas dc iside_a find iside at=1.2
meas dc idle_a find iside_n at=1.2
meas dc cs_drain_v find v(xdut.mid_p1) when iside=43m
meas dc vcas_v find v(vcas) at=1.2
let iside_ma = iside_a*1e3
let idle_ua = idle_a*1e6
echo "iside_ma = $&iside_ma"
echo "idle_side_ua = $&idle_ua"
echo "cs_drain_v = $&cs_drain_v"
echo "vcas_v = $&vcas_v"
.endc
.end
