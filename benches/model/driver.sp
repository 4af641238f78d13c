* peakrange-pa model fit: driver run, from tx to the power-stage gates
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/top/passives.spice
.include $ROOT/top/power_stage.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/benches/package.spice
.include drive.spice

* The drains are tied to vdd_pa on chip, a differential short, so the driver sees
* its real load (the power stage's gates with the linearizer) while the output
* network stays out of this run.
.param range_hi=$RANGE_HI
.option method=gear reltol=1e-4

* supplies, reference and range pin
Vpa vdd_pa_board 0 {vdd}
Vdrv vdd_driver_board 0 {vdd_driver}
Iref vdd_driver_board iref_board 50u
Vrange range_hi_board 0 {range_hi*vdd_driver}

* stepped carrier from a 50 ohm source
Bsource source 0 v = v(envelope)*sin(2*3.14159265358979*2.4e9*time)
Rsource source tx_board 50
Rload ant_board 0 50

Xinput tx in_p in_n vss gnd_tx input_balun
Xcore in_p in_n vdd_pa vdd_pa vdd_pa vdd_driver iref range_hi gnd_pa vss peakrange_core
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

.save v(envelope) v(source) v(tx_board) v(xcore.gate_p) v(xcore.gate_n)
.save v(vdd_pa_board) v(vdd_driver_board) v(range_hi_board) i(vpa) i(vdrv) i(vrange)

.control
set num_threads=1
tran 6.5p $STOP_TIME 0 6.5p
set filetype=binary
write driver.raw
.endc
.end
