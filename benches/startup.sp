* peakrange-pa start-up: supplies ramp, each supply steps, a drain is kicked
.include $ROOT/top/passives.spice
.include $ROOT/top/power_stage.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/benches/package.spice

.option method=gear reltol=1e-4

* disturbances
* Ramp in 100 ns. vdd_pa then steps 50 mV for 0.5 us at 6.1 us, vdd_driver at 12.6 us,
* and 1 mA kicks drain_p for 2 ns at 19.1 us. Each is followed by 6 us of quiet,
* longer than the 5 us start-up limit, so that a slow recovery reads as unsettled.
Vpa vdd_pa_board 0 dc {vdd} pwl(0 0 100n {vdd} 6.1u {vdd} 6.101u {vdd+0.05} 6.6u {vdd+0.05} 6.601u {vdd})
Vdrv vdd_driver_board 0 dc {vdd_driver} pwl(0 0 100n {vdd_driver} 12.6u {vdd_driver} 12.601u {vdd_driver+0.05}
+ 13.1u {vdd_driver+0.05} 13.101u {vdd_driver})
Iref vdd_driver_board iref_board dc 50u pwl(0 0 100n 50u)
Vrange range_hi_board 0 dc {range_hi*vdd_driver} pwl(0 0 100n {range_hi*vdd_driver}
+ 12.6u {range_hi*vdd_driver} 12.601u {range_hi*(vdd_driver+0.05)} 13.1u {range_hi*(vdd_driver+0.05)}
+ 13.101u {range_hi*vdd_driver})
Vkick kick 0 dc 0 pwl(0 0 19.1u 0 19.1005u 1 19.1025u 1 19.103u 0)
Gkick 0 drain_p kick 0 1m
Rsource tx_board 0 50
Rload ant_board 0 50

* the PA from its parts, so that a drain is reachable
Xinput tx in_p in_n vss gnd_tx input_balun
Xcore in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa vss peakrange_core
Xoutput drain_p drain_n vdd_pa ant gnd_ant output_balun
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

.save v(vdd_pa_board) v(vdd_driver_board) v(kick) i(vpa) i(vdrv)

.control
set num_threads=1
set filetype=binary
op
write startup_op.raw v(vdd_pa_board) v(vdd_driver_board) v(kick) i(vpa) i(vdrv)
tran 2n 25.2u 0 20n
write startup.raw
.endc
.end
