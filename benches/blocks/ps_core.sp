* ps_core: one side at DC, drain held at the swing trough, gate swept

.param vcas_dc={0.45*vdd+0.7}
.param vtrough={vdd-0.85}

* the n side is held off with its drain at the supply
Vgate gate_p 0 0.6
Vidle gate_n 0 0
Vdrain drain_p 0 {vtrough}
Vdrain_n drain_n 0 {vdd}
Vcas vcas 0 {vcas_dc}
Vcas_sw vcas_sw 0 {vcas_dc}

xdut gate_p gate_n drain_p drain_n vcas vcas_sw 0 ps_core

.control
set num_threads=1
dc vgate 0.3 1.32 2m
let iside = -i(vdrain)
let iside_n = -i(vdrain_n)
meas dc iside_a find iside at=1.2
meas dc idle_a find iside_n at=1.2
meas dc cs_drain_v find v(xdut.mid_p1) when iside=43m
let iside_ma = iside_a*1e3
let idle_ua = idle_a*1e6
echo "iside_ma = $&iside_ma"
echo "idle_side_ua = $&idle_ua"
echo "cs_drain_v = $&cs_drain_v"
.endc
.end
