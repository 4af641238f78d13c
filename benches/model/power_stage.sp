* peakrange-pa model fit: power-stage run, from the gates to ant
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/top/passives.spice
.include $ROOT/top/power_stage.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/benches/package.spice
.include drive.spice

* The power stage with its linearizer, bias, range select and decoupling, driven at
* its coupling capacitors from a 25 ohm a side source that sits at the driver
* drains' DC level, and loaded by the output balun and 50 ohm.
.param range_hi=$RANGE_HI
.option method=gear reltol=1e-4

* supplies, reference and range pin
Vpa vdd_pa_board 0 {vdd}
Vdrv vdd_driver_board 0 {vdd_driver}
Iref vdd_driver_board iref_board 50u
Vrange range_hi_board 0 {range_hi*vdd_driver}
Rsource tx_board 0 50
Rload ant_board 0 50

* differential drive, with small-signal sources for the gain to the gates
Bsource source 0 v = v(envelope)*sin(2*3.14159265358979*2.4e9*time)
Bdrive_p drive_p 0 v = {vdd_driver} + 0.5*v(source)
Bdrive_n drive_n 0 v = {vdd_driver} - 0.5*v(source)
Vac_p drive_p feed_p dc 0 ac 0.5
Vac_n feed_n drive_n dc 0 ac 0.5
Rdrive_p feed_p in_p 25
Rdrive_n feed_n in_n 25
Iac_ant 0 ant_board dc 0 ac 0

Xstage in_p in_n gate_p gate_n drain_p drain_n vg_pa vcas vcas_sw gnd_pa power_stage
Xlinearizer gate_p gate_n vlin linearizer
Xbias iref vdd_driver vdd_pa range_hi vg_driver vg_pa vcas vlin vss vcg bias
Xrange range_hi vcas vcas_sw vdd_driver vdd_pa vss range_select
Xsupply vdd_pa vdd_driver gnd_pa vss supply_decoupling
Xoutput drain_p drain_n vdd_pa ant gnd_ant output_balun
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

.save v(envelope) v(source) v(gate_p) v(gate_n) v(ant_board)
.save v(vdd_pa_board) v(vdd_driver_board) v(range_hi_board) i(vpa) i(vdrv) i(vrange)

.control
set num_threads=1
set filetype=binary

* idle supply currents, the gain to the gates, then the output impedance at ant_board
op
write idle.raw i(vpa) i(vdrv)
ac lin 1 2.4e9 2.4e9
let gate_gain = v(gate_p) - v(gate_n)
write gate_gain.raw gate_gain
alter @vac_p[acmag] = 0
alter @vac_n[acmag] = 0
alter @iac_ant[acmag] = 1
ac lin 1 2.4e9 2.4e9
let zout = v(ant_board)
write output_impedance.raw zout
if $STOP_TIME > 0
  tran 6.5p $STOP_TIME 0 6.5p
  write power_stage.raw
end
.endc
.end
