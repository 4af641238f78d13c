* peakrange-pa device voltages with vdd_pa up and the bias absent
.include $ROOT/top/passives.spice
.include $ROOT/top/power_stage.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/top/peakrange_pa.spice
.include $ROOT/benches/package.spice
.include $ROOT/build/benches/rated_save.spice
.option method=gear reltol=1e-4

* vdd_pa alone until 3 us, then vdd_driver and the range pin with iref still off
Vpa vdd_pa_board 0 pwl(0 0 100n {vdd})
Vdrv vdd_driver_board 0 pwl(0 0 3u 0 3.1u {vdd_driver})
Vrange range_hi_board 0 pwl(0 0 3u 0 3.1u {range_hi*vdd_driver})
Iref vdd_driver_board iref_board 0
Rsource tx_board 0 50
Rload ant_board 0 50

Xpa tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx peakrange_pa
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

.save v(vdd_pa_board) v(vdd_driver_board)

.control
set num_threads=1
set filetype=binary
tran 2n 6u 0 20n
write unbiased.raw
.endc
.end
