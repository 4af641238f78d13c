* peakrange-pa quiescent power, both supplies, no drive
.include $ROOT/top/passives.spice
.include $ROOT/top/power_stage.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/top/peakrange_pa.spice
.include $ROOT/benches/package.spice

.option method=gear reltol=1e-4

* supplies ramp, then settle
Vpa vdd_pa_board 0 pwl(0 0 100n {vdd})
Vdrv vdd_driver_board 0 pwl(0 0 100n {vdd_driver})
Iref vdd_driver_board iref_board pwl(0 0 100n 50u)
Vrange range_hi_board 0 pwl(0 0 100n {range_hi*vdd_driver})
Rsource tx_board 0 50
Rload ant_board 0 50

Xpa tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx peakrange_pa
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

.save v(vdd_pa_board) v(vdd_driver_board) v(range_hi_board) i(vpa) i(vdrv) i(vrange)

.control
set num_threads=1
tran 1n 3u
let power = -(v(vdd_pa_board)*i(vpa) + v(vdd_driver_board)*i(vdrv) + v(range_hi_board)*i(vrange))
meas tran pq_w avg power from=2u to=3u
meas tran ipa_a avg i(vpa) from=2u to=3u
meas tran idrv_a avg i(vdrv) from=2u to=3u
let pq_mw = pq_w*1000
let ipa_ma = -ipa_a*1000
let idrv_ma = -idrv_a*1000
echo "pq_mw = $&pq_mw"
echo "ipa_ma = $&ipa_ma"
echo "idrv_ma = $&idrv_ma"
.endc
.end
