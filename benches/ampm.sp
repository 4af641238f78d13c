* peakrange-pa AM-PM with the linearizer and with its instances removed, schematic core
.include $ROOT/top/passives.spice
.include $ROOT/build/benches/schematic_top.spice
.include $ROOT/benches/package.spice

* The AM-PM rows are for the high range, so the range pin is tied high here
* and not left to a default.
.func amplitude(dbm) {sqrt(8*50*1e-3*pwr(10, dbm/10))}
.option method=gear reltol=1e-4

* one stepped source drives both circuits through their own 50 ohm
* -50 dBm only shows that -40 dBm, the reference of the phase, is small signal. Steps of
* 1 dB from -17 dBm keep the top of the phase's bow from falling between two levels, and
* each level holds until the output has settled to 0.05 dB and 0.15 degrees over 40 ns.
* The 3 to 10 dB steps below -17 dBm hold longer, since their bias shift is larger.
.param first=150n coarse=110n hold=90n
.csparam tstop={first+5*coarse+15*hold}
Venv envelope 0 pwl(0 0 2n {amplitude(-50)} {first} {amplitude(-50)}
+ {first+2n} {amplitude(-40)} {first+1*coarse} {amplitude(-40)}
+ {first+1*coarse+2n} {amplitude(-30)} {first+2*coarse} {amplitude(-30)}
+ {first+2*coarse+2n} {amplitude(-25)} {first+3*coarse} {amplitude(-25)}
+ {first+3*coarse+2n} {amplitude(-21)} {first+4*coarse} {amplitude(-21)}
+ {first+4*coarse+2n} {amplitude(-18)} {first+5*coarse} {amplitude(-18)}
+ {first+5*coarse+2n} {amplitude(-17)} {first+5*coarse+1*hold} {amplitude(-17)}
+ {first+5*coarse+1*hold+2n} {amplitude(-16)} {first+5*coarse+2*hold} {amplitude(-16)}
+ {first+5*coarse+2*hold+2n} {amplitude(-15)} {first+5*coarse+3*hold} {amplitude(-15)}
+ {first+5*coarse+3*hold+2n} {amplitude(-14)} {first+5*coarse+4*hold} {amplitude(-14)}
+ {first+5*coarse+4*hold+2n} {amplitude(-13)} {first+5*coarse+5*hold} {amplitude(-13)}
+ {first+5*coarse+5*hold+2n} {amplitude(-12)} {first+5*coarse+6*hold} {amplitude(-12)}
+ {first+5*coarse+6*hold+2n} {amplitude(-11)} {first+5*coarse+7*hold} {amplitude(-11)}
+ {first+5*coarse+7*hold+2n} {amplitude(-10)} {first+5*coarse+8*hold} {amplitude(-10)}
+ {first+5*coarse+8*hold+2n} {amplitude(-9)} {first+5*coarse+9*hold} {amplitude(-9)}
+ {first+5*coarse+9*hold+2n} {amplitude(-8)} {first+5*coarse+10*hold} {amplitude(-8)}
+ {first+5*coarse+10*hold+2n} {amplitude(-7)} {first+5*coarse+11*hold} {amplitude(-7)}
+ {first+5*coarse+11*hold+2n} {amplitude(-6)} {first+5*coarse+12*hold} {amplitude(-6)}
+ {first+5*coarse+12*hold+2n} {amplitude(-5)} {first+5*coarse+13*hold} {amplitude(-5)}
+ {first+5*coarse+13*hold+2n} {amplitude(-4)} {first+5*coarse+14*hold} {amplitude(-4)}
+ {first+5*coarse+14*hold+2n} {amplitude(-3)} {first+5*coarse+15*hold} {amplitude(-3)})
Bsource source_tran 0 v = v(envelope)*sin(2*3.14159265358979*2.4e9*time)
Vac source source_tran dc 0 ac 1

* with the linearizer
Vpa vdd_pa_board 0 {vdd}
Vdrv vdd_driver_board 0 {vdd_driver}
Iref vdd_driver_board iref_board 50u
Vrange range_hi_board 0 {vdd_driver}
Rsource source tx_board 50
Rload ant_board 0 50
Xpa tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx peakrange_pa_schematic
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

* reference, the linearizer's instances removed
Vpa_ref vdd_pa_board_ref 0 {vdd}
Vdrv_ref vdd_driver_board_ref 0 {vdd_driver}
Iref_ref vdd_driver_board_ref iref_board_ref 50u
Vrange_ref range_hi_board_ref 0 {vdd_driver}
Rsource_ref source tx_board_ref 50
Rload_ref ant_board_ref 0 50
Xref tx_ref ant_ref vdd_pa_ref vdd_driver_ref iref_ref range_hi_ref gnd_pa_ref gnd_ref gnd_ant_ref gnd_tx_ref peakrange_pa_nolin_schematic
Xpackage_ref tx_ref ant_ref vdd_pa_ref vdd_driver_ref iref_ref range_hi_ref gnd_pa_ref gnd_ref gnd_ant_ref gnd_tx_ref
+ tx_board_ref ant_board_ref vdd_pa_board_ref vdd_driver_board_ref iref_board_ref range_hi_board_ref package

.save v(envelope) v(source) v(tx_board) v(ant_board) v(vdd_pa_board) v(vdd_driver_board) v(range_hi_board)
.save i(vpa) i(vdrv) i(vrange)
.save v(tx_board_ref) v(ant_board_ref) v(vdd_pa_board_ref) v(vdd_driver_board_ref) v(range_hi_board_ref)
.save i(vpa_ref) i(vdrv_ref) i(vrange_ref)
.save v(xpa.xcore.gate_p) v(xpa.xcore.gate_n) v(xref.xcore.gate_p) v(xref.xcore.gate_n)
.save v(xpa.xcore.xamp.out_p) v(xpa.xcore.xamp.out_n) v(xref.xcore.xamp.out_p) v(xref.xcore.xamp.out_n)
.save v(xpa.drain_p) v(xpa.drain_n) v(xref.drain_p) v(xref.drain_n)

.control
set num_threads=1
set filetype=binary
ac lin 401 1G 5G
let gate_diff = v(xpa.xcore.gate_p) - v(xpa.xcore.gate_n)
let gate_diff_ref = v(xref.xcore.gate_p) - v(xref.xcore.gate_n)
write tank.raw gate_diff gate_diff_ref
tran 6.5p $&tstop 0 6.5p
write ampm.raw
.endc
.end
