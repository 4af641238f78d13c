* peakrange-pa common-mode kick on the power-stage gates under drive
.include $ROOT/top/passives.spice
.include $ROOT/top/power_stage.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/benches/package.spice

* three levels across the span where compression falls (input P1dB near -11 to -7 dBm)
.param level1=-11 level2=-9 level3=-7
.func amplitude(dbm) {sqrt(8*50*1e-3*pwr(10, dbm/10))}
.option method=gear reltol=1e-4

* supplies, reference and range pin
Vpa vdd_pa_board 0 {vdd}
Vdrv vdd_driver_board 0 {vdd_driver}
Iref vdd_driver_board iref_board 50u
Vrange range_hi_board 0 {range_hi*vdd_driver}

* stepped carrier from a 50 ohm source
* Each level settles as in the sweep (120 ns for the first, 40 ns after a 2 dB step), then
* takes a kick and 30 ns to ring down before the next step.
.param first=120n hold=40n ring=30n
.param kick1={first} kick2={first+ring+hold} kick3={first+2*(ring+hold)}
.csparam tstop={first+3*ring+2*hold}
Venv envelope 0 pwl(0 0 2n {amplitude(level1)}
+ {kick1+ring} {amplitude(level1)} {kick1+ring+2n} {amplitude(level2)}
+ {kick2+ring} {amplitude(level2)} {kick2+ring+2n} {amplitude(level3)})
Bsource source 0 v = v(envelope)*sin(2*3.14159265358979*2.4e9*time)
Rsource source tx_board 50
Rload ant_board 0 50

* the PA, built from its parts so the power-stage gates are reachable
Xinput tx in_p in_n vss gnd_tx input_balun
Xamp in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa vss gate_p gate_n vlin
+ peakrange_amp
Xlinearizer gate_p gate_n vlin linearizer
Xoutput drain_p drain_n vdd_pa ant gnd_ant output_balun
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

* common-mode kick, the same current into both gates from gnd_pa
* A doublet (+1 mA, then -1 mA, 80 ps each) leaves the gates' charge as it was, so the
* bias feeds have nothing to restore and what follows the kick is the ring alone.
.param kick=1m
Vshape shape 0 pwl(0 0
+ {kick1} 0 {kick1+20p} 1 {kick1+80p} 1 {kick1+120p} -1 {kick1+180p} -1 {kick1+200p} 0
+ {kick2} 0 {kick2+20p} 1 {kick2+80p} 1 {kick2+120p} -1 {kick2+180p} -1 {kick2+200p} 0
+ {kick3} 0 {kick3+20p} 1 {kick3+80p} 1 {kick3+120p} -1 {kick3+180p} -1 {kick3+200p} 0)
Bkick_p gnd_pa gate_p i = {kick}*v(shape)
Bkick_n gnd_pa gate_n i = {kick}*v(shape)

.save v(envelope) v(shape) v(gate_p) v(gate_n) v(drain_p) v(drain_n) v(gnd_pa)

* kicked run, then the same drive without the kick as the reference
.control
set num_threads=1
set filetype=binary
tran 6.5p $&tstop 0 6.5p
write cmkick.raw
alterparam kick=0
reset
tran 6.5p $&tstop 0 6.5p
write cmkick_ref.raw
.endc
.end
