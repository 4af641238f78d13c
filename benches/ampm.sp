* peakrange-pa AM-PM with the linearizer and with its instances removed
.include $ROOT/top/passives.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/top/peakrange_pa.spice
.include $ROOT/benches/package.spice

* The AM-PM rows are for the high range, so the range pin is tied high here
* and not left to a default.
.param level1=-25 level2=-14 level3=-11 level4=-8 level5=-5 level6=-2
.func amplitude(dbm) {sqrt(8*50*1e-3*pwr(10, dbm/10))}
.option method=gear reltol=1e-4

* one stepped source drives both circuits through their own 50 ohm
Venv envelope 0 pwl(0 0 2n {amplitude(level1)}
+ 200n {amplitude(level1)} 202n {amplitude(level2)}
+ 400n {amplitude(level2)} 402n {amplitude(level3)}
+ 600n {amplitude(level3)} 602n {amplitude(level4)}
+ 800n {amplitude(level4)} 802n {amplitude(level5)}
+ 1000n {amplitude(level5)} 1002n {amplitude(level6)})
Bsource source_tran 0 v = v(envelope)*sin(2*3.14159265358979*2.4e9*time)
Vac source source_tran dc 0 ac 1

* with the linearizer
Vpa vdd_pa_board 0 {vdd}
Vdrv vdd_driver_board 0 {vdd_driver}
Iref vdd_driver_board iref_board 50u
Vrange range_hi_board 0 {vdd_driver}
Rsource source tx_board 50
Rload ant_board 0 50
Xpa tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant peakrange_pa
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

* reference, the linearizer's instances removed
Vpa_ref vdd_pa_board_ref 0 {vdd}
Vdrv_ref vdd_driver_board_ref 0 {vdd_driver}
Iref_ref vdd_driver_board_ref iref_board_ref 50u
Vrange_ref range_hi_board_ref 0 {vdd_driver}
Rsource_ref source tx_board_ref 50
Rload_ref ant_board_ref 0 50
Xref tx_ref ant_ref vdd_pa_ref vdd_driver_ref iref_ref range_hi_ref gnd_pa_ref gnd_ref gnd_ant_ref peakrange_pa_nolin
Xpackage_ref tx_ref ant_ref vdd_pa_ref vdd_driver_ref iref_ref range_hi_ref gnd_pa_ref gnd_ref gnd_ant_ref
+ tx_board_ref ant_board_ref vdd_pa_board_ref vdd_driver_board_ref iref_board_ref range_hi_board_ref package

.save v(envelope) v(source) v(tx_board) v(ant_board) v(vdd_pa_board) v(vdd_driver_board) v(range_hi_board)
.save i(vpa) i(vdrv) i(vrange)
.save v(tx_board_ref) v(ant_board_ref) v(vdd_pa_board_ref) v(vdd_driver_board_ref) v(range_hi_board_ref)
.save i(vpa_ref) i(vdrv_ref) i(vrange_ref)
.save v(xpa.xcore.gate_p) v(xpa.xcore.gate_n) v(xref.xcore.gate_p) v(xref.xcore.gate_n)

.control
set num_threads=1
set filetype=binary
ac lin 401 1G 5G
let gate_diff = v(xpa.xcore.gate_p) - v(xpa.xcore.gate_n)
let gate_diff_ref = v(xref.xcore.gate_p) - v(xref.xcore.gate_n)
write tank.raw gate_diff gate_diff_ref
tran 6.5p 1200n 0 6.5p
write ampm.raw
.endc
.end
