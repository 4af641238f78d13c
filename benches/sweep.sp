* peakrange-pa power sweep at 2.400 GHz
.include $ROOT/top/passives.spice
.include $ROOT/top/power_stage.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/top/peakrange_pa.spice
.include $ROOT/benches/package.spice
.include $ROOT/build/benches/rated_save.spice

* Small signal, then five levels 2 dB apart over the span where compression falls
* at every corner and in both ranges (input P1dB near -11 to -7 dBm).
.param level1=-25 level2=-13 level3=-11 level4=-9 level5=-7 level6=-5
.func amplitude(dbm) {sqrt(8*50*1e-3*pwr(10, dbm/10))}
.option method=gear reltol=1e-4

* supplies, reference and range pin
Vpa vdd_pa_board 0 {vdd}
Vdrv vdd_driver_board 0 {vdd_driver}
Iref vdd_driver_board iref_board 50u
Vrange range_hi_board 0 {range_hi*vdd_driver}

* stepped carrier from a 50 ohm source
* Levels of 200 ns. The envelope steps in 2 ns, so each level starts from the last one's bias.
Venv envelope 0 pwl(0 0 2n {amplitude(level1)}
+ 200n {amplitude(level1)} 202n {amplitude(level2)}
+ 400n {amplitude(level2)} 402n {amplitude(level3)}
+ 600n {amplitude(level3)} 602n {amplitude(level4)}
+ 800n {amplitude(level4)} 802n {amplitude(level5)}
+ 1000n {amplitude(level5)} 1002n {amplitude(level6)})
Bsource source 0 v = v(envelope)*sin(2*3.14159265358979*2.4e9*time)
Rsource source tx_board 50
Rload ant_board 0 50

Xpa tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx peakrange_pa
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

.save v(envelope) v(source) v(tx_board) v(ant_board) v(vdd_pa_board) v(vdd_driver_board) v(range_hi_board)
.save i(vpa) i(vdrv) i(vrange)

.control
set num_threads=1
tran 6.5p 1200n 0 6.5p
set filetype=binary
write sweep.raw
.endc
.end
