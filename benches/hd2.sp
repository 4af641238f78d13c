* peakrange-pa second harmonic near P1dB, for the mismatch samples
.include $ROOT/top/passives.spice
.include $ROOT/top/power_stage.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/top/peakrange_pa.spice
.include $ROOT/benches/package.spice

.param level1=-25 level2=-9 level3=-6 level4=-3
.func amplitude(dbm) {sqrt(8*50*1e-3*pwr(10, dbm/10))}
.option method=gear reltol=1e-4

* supplies, reference and range pin
Vpa vdd_pa_board 0 {vdd}
Vdrv vdd_driver_board 0 {vdd_driver}
Iref vdd_driver_board iref_board 50u
Vrange range_hi_board 0 {range_hi*vdd_driver}

* small-signal level, then three levels across P1dB, whose input sits near -6 dBm at tt
* with the 102 um CS (the mismatch samples spread its output P1dB over about 0.5 dB).
* Level lengths as in the sweep: the small signal and the large step wait for vlin.
.param first=120n second=100n hold=60n
.csparam tstop={first+second+2*hold}
Venv envelope 0 pwl(0 0 2n {amplitude(level1)}
+ {first} {amplitude(level1)} {first+2n} {amplitude(level2)}
+ {first+second} {amplitude(level2)} {first+second+2n} {amplitude(level3)}
+ {first+second+hold} {amplitude(level3)} {first+second+hold+2n} {amplitude(level4)})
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
tran 6.5p $&tstop 0 6.5p
set filetype=binary
write hd2.raw
.endc
.end
