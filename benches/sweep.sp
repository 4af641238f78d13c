* peakrange-pa power sweep at 2.400 GHz
.include $ROOT/top/passives.spice
.include $ROOT/top/power_stage.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/top/peakrange_pa.spice
.include $ROOT/benches/package.spice
.include $ROOT/build/benches/rated_save.spice

* Small signal, then six levels 2 dB apart over the span where compression falls at
* every corner and in both ranges (input P1dB near -9 to -4 dBm), the top one at least
* 3 dB past the highest.
.param level1=-25 level2=-11 level3=-9 level4=-7 level5=-5 level6=-3 level7=-1
.func amplitude(dbm) {sqrt(8*50*1e-3*pwr(10, dbm/10))}
.option method=gear reltol=1e-4

* supplies, reference and range pin
Vpa vdd_pa_board 0 {vdd}
Vdrv vdd_driver_board 0 {vdd_driver}
Iref vdd_driver_board iref_board 50u
Vrange range_hi_board 0 {range_hi*vdd_driver}

* stepped carrier from a 50 ohm source
* The first level holds until vlin and the gate feeds have taken up the small signal (a
* time constant near 65 ns at slow_cold), and so does the 14 dB step to the second. The
* 2 dB steps after it settle to 0.01 dB within 25 ns. Edges of 2 ns, so each level starts
* from the last one's bias.
.param first=120n second=100n hold=60n
.csparam tstop={first+second+5*hold}
Venv envelope 0 pwl(0 0 2n {amplitude(level1)}
+ {first} {amplitude(level1)} {first+2n} {amplitude(level2)}
+ {first+second} {amplitude(level2)} {first+second+2n} {amplitude(level3)}
+ {first+second+hold} {amplitude(level3)} {first+second+hold+2n} {amplitude(level4)}
+ {first+second+2*hold} {amplitude(level4)} {first+second+2*hold+2n} {amplitude(level5)}
+ {first+second+3*hold} {amplitude(level5)} {first+second+3*hold+2n} {amplitude(level6)}
+ {first+second+4*hold} {amplitude(level6)} {first+second+4*hold+2n} {amplitude(level7)})
Bsource source 0 v = v(envelope)*sin(2*3.14159265358979*2.4e9*time)
Rsource source tx_board 50
Rload ant_board 0 50

Xpa tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx peakrange_pa
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

.save v(envelope) v(source) v(tx_board) v(tx) v(ant) v(ant_board) v(vdd_pa_board) v(vdd_driver_board) v(range_hi_board)
.save i(vpa) i(vdrv) i(vrange)

.control
set num_threads=1
tran 6.5p $&tstop 0 6.5p
set filetype=binary
write sweep.raw
.endc
.end
