# peakrange-pa

peakrange-pa is a 2.4 GHz differential class-AB power amplifier with two output
ranges, for the Bluetooth Low Energy radio of a wearable health monitor, on IHP
SG13G2. A self-biased cascode driver feeds a segmented cascode power stage
through a centre-tapped interstage choke, and a lumped balun combines the two
drains into a single-ended 50 ohm antenna pin. A PMOS accumulation capacitor on
each power-stage gate holds the input capacitance flat under drive, following
Wang, Vaidyanathan and Larson, "A Capacitance-Compensation Technique for
Improved Linearity in CMOS Class-AB Power Amplifiers" (IEEE JSSC, November 2004).
The range pin turns off half of the power-stage segments.

```
 tx ─pad─ input balun+match ─► driver ─► interstage choke ─► power stage ─► output balun ─pad─ ant
          (lumped, Q = 10)     lv cascode  (centre tap on      8 segments     (centre tap on
                               RC feedback  vdd_driver)        lv CS, hv cas   vdd_pa, 80 ohm)
                                                 ▲               ▲     ▲
                                            linearizer        vcas  vcas_sw ◄─ range_select ◄─ range_hi
                                            (PMOS caps)         ▲
 iref ─► bias ─► vg_driver, vg_pa, vcas (hv cascode replica), vlin
```

The bias cell sets vcas from a replica of one power-stage cascode at its
43 mA peak density, less a follower's Vgs and plus an output device's Vsg.
The CS drain under each cascode then sits near 0.35 V at slow and 0.38 V at
fast_hot, which keeps the stack out of its knee at 85 C on 1.62 V without
lifting the off-phase drain at 1.98 V. The driver's current comes from a
cascoded finger of the reference mirror through an sg13_hv PMOS mirror on
vdd_pa, about 3 mA a side in the high range, and a small PMOS switch adds an
8 uA bleed in the low range. The driver's sg13_lv cascode sits in its own
isolated p-well tied to its source, so that its drain-to-bulk swing stays
within the rated pair. Its gate is held at 0.97 vdd_driver through a long
rhigh resistor, with 14 fF from drain to gate. The range pin passes a 20 kohm
and 0.5 pF filter to vss before the sg13_hv inverter, so a bond-wire bounce on
the pin can't flip the range. The input balun's primary, its match
capacitor and the tx pad's shield return on their own ground pins, gnd_tx,
one pad on each side of tx. The output balun's secondary returns the same way
on gnd_ant, one pad on each side of ant. A tie between the grounds (the
substrate, the seal ring, the ESD diodes) otherwise closes a loop from the
output back to the input, and with the primary on vss, or with one gnd_ant
pad and gnd_tx tied too, it made the PA oscillate near 3 GHz
(`doc/attempts/ground_tie.rst`).

The power-stage core (`ps_core`: the eight segments with their straps) is
drawn in Magic and is simulated from its extraction in every whole-PA bench.
The other cells stay schematics with estimated wire loads. The choke and both
baluns are lumped models with Q = 10, and the benches put a bond wire and a
pad on every pin.

The specification has no logic (the range select is a pin), so there is no
RTL, no OpenROAD flow and no logic fault in this project.

## Behavioural model

`model/peakrange_pa_model.va` is a Verilog-A model of the packaged PA seen at
its board pins, from tx to ant, for the radio's own simulations and for records
too long for transistors. OpenVAF compiles it (`make model`) and ngspice loads
it with `pre_osdi`. One parameter set describes one corner and one range.

The model reads the input envelope without a filter. With v the voltage at tx
and q = (dv/dt)/(2 pi f0), the amplitude a = sqrt(v^2 + q^2) is exact for a
carrier at f0 and follows a slow envelope, so the model stays continuous-time.
Two stages follow, each a Rapp curve with a small-signal expansion term:

    G(x) = g (1 + e u)/(1 + u) / (1 + (g x / vsat)^(2p))^(1/(2p)),   u = (x/knee)^2

The first stage maps the tx amplitude to the power-stage gate amplitude (the
input balun, the driver and the interstage), the second the gate amplitude to
the output EMF behind rout (the power stage and the output balun). Each stage
adds a phase c1 w + c2 w^2 + c3 w^3 with w = x^2/(x^2 + xp^2), so AM-PM follows the
input amplitude. The input is rin to ground. Each supply current is
i0 + i1 x^2/sqrt(x^2 + k^2) + i2 x^2, flat at idle below the knee k (x is the
gate amplitude for vdd_pa and the tx amplitude for vdd_driver), so PAE follows
the drive. These currents are fitted at the corner's own supplies and do not
follow the supply voltage.

The parameters come from two block runs that the `model` bench makes at the
same corner, through signoff's header and netlists, with the core extracted:

| Run | Circuit | Gives |
|---|---|---|
| driver | package, input balun and the whole core with its drains held at vdd_pa, so the driver drives the real power-stage gates | stage 1, rin, the vdd_driver current |
| power stage | power stage, linearizer, bias, range select and decoupling, driven at the coupling capacitors from 25 ohm a side, with the output balun and package into 50 ohm | stage 2, rout (from an AC run), the vdd_pa current |

`peakrange.behaviour` holds the same equations in numpy and fits them (gain in
dB, then phase). The bench then runs the model and the whole PA's transistors
through the same stepped sweep as the sweep bench, in the high range, and
prints `model.p1db_error_db`, the model's P1dB less the transistors'. A fit
that does not converge, needs a bound of its form that its levels can see, or
misses its levels by more than 0.05 dB or 1 degree rms gives no figure. The
plan's physical description of the model (a drain current with a knee and a
voltage-dependent tank) was not built. A behavioural envelope model fitted
from large-signal block runs was chosen, because it reproduces AM-AM and AM-PM
directly and is fast enough for two-tone records.

The model is fitted and checked within limits that a user must keep:

- The carrier must be at f0 (set f0 to the record's carrier). At 2.4835 GHz
  with f0 = 2.4 GHz the quadrature signal is 3.5 % large, which gives about
  0.2 dB more gain and a degree of phase error.
- The input must be a carrier with a slow envelope. Harmonics at tx are
  treated as part of the envelope, so an input third harmonic comes out up to
  8 dB too strong. Two tones 1 MHz apart are read correctly.
- The fitted span is -25 to -3 dBm available. Below it the gain stays within
  1 dB of its value at -25 dBm, and above it the supply currents are
  extrapolated and read high.
- Only the high range is judged against the transistors in CI. The low-range
  parameter sets that `make model-sweep` fits (commit 0cb1582) give an output
  P1dB 0.17 to 0.43 dB above the transistors' of the clean-clone run below,
  within the 0.5 dB that the high range is held to, but no CI row checks it.
- The power-stage run drives the gates from an ideal 25 ohm source, which holds
  their common-mode second harmonic lower than the real interstage does. In
  the model bench of the clean-clone run below, the model's AM-PM is 2.1 to
  3.8 degrees above the transistors' at four corners and 4.9 degrees below at
  fast_hot, its output at -13 dBm reads up to 0.46 dB high and its DC power
  near P1dB 4 to 8 % low (so its PAE reads high), while its P1dB agrees
  within 0.28 dB at every corner (`doc/design_review.rst`, M2).

## Pins

| Pin of `peakrange_pa` | Kind | Description |
|---|---|---|
| tx | RF in | Single-ended 50 ohm input, through the lumped input balun and match |
| ant | RF out | Single-ended 50 ohm output, the output balun's secondary |
| vdd_pa | supply | Power stage, 1.62 to 1.98 V, through the output balun's centre tap |
| vdd_driver | supply | Driver, bias and range select, 1.08 to 1.32 V |
| iref | bias | 50 uA reference current into the IP |
| range_hi | control | At vdd_driver the high range, at 0 V the low range; an open pin is pulled low |
| gnd_pa | ground | Power-stage sources, three pads |
| gnd_ant | ground | Return of the output balun's secondary, two pads, one each side of ant |
| vss | ground | Driver, bias and range select, two pads |
| gnd_tx | ground | Return of the input balun's primary and of the tx pad, two pads |

The driver-side ground is called `vss` because ngspice reads a node named
`gnd` as its ground node at every level of the hierarchy, which would bypass
the pads' bond wires. The output balun's secondary has its own ground pad
because its current, returned on `gnd_pa`, reached the input through the
ground pads and made the PA oscillate near 2.8 GHz (`doc/failures.rst`).
The pads sit at a 100 um pitch with the input pins on one edge (range_hi,
iref, gnd_tx, tx, gnd_tx, vss, vdd_driver, vss) and the output pins on the
opposite one (gnd_pa, vdd_pa, gnd_pa, gnd_pa, gnd_ant, ant, gnd_ant), and the
package model couples every pair of bond wires on an edge. Because both of a
signal pin's ground wires couple to its own wire, a current that a tie drives
through the grounds induces most of its voltage in the signal wire too.

The chip will tie the grounds together, and K stays above 1 at every corner
and in both ranges for every tie we ran but four. gnd_tx may reach vss
through 0.5 to 1.5 pF or 3 to 1000 ohm, gnd_pa through up to 1 pF or 10 to
100 ohm, and gnd_ant through up to 0.2 pF. gnd_ant may reach vss through up
to 5 pF and gnd_pa through up to 2 pF. Each tie of gnd_tx was run with
gnd_ant tied to vss by 1 pF, each tie of gnd_ant with gnd_tx tied to vss by
0.5 pF, and the tie between the two alone. The loop closes again with gnd_tx
tied to gnd_pa through 3 ohm (K 0.35 at fast), to gnd_ant through 0.5 pF
(0.88) or to vss through 2 pF (0.99), and with gnd_ant tied to gnd_pa through
5 pF (common-mode K 0.98). So gnd_tx must not share metal with gnd_pa or run
beside gnd_ant, the pad shield under tx should stay metal over field oxide,
and the ESD path between the grounds should be a small diode pair
(`doc/attempts/ground_tie.rst`).


## Results

Every figure below comes from `HOME=$(mktemp -d) bash .ci/run` in a fresh
clone of commit 7b05b02 (2026-12-24, exit 0 after 21.3 minutes, the last
6 of them beside three bracket sweeps, pytest 89 passed, SIGNOFF OPEN for
peakrange and SIGNOFF PASS for ps_core). The power-stage core is extracted (Magic,
capacitance only, fingers merged by `peakrange.fingers`) in every row. Every
other cell is its schematic with estimated wire loads. The model P1dB row
comes from the model bench, which fits the model from the extracted core's
block runs at the same corner, and the model gain row from `model_gain`,
which takes each stage's gain from one small-signal level of the same block
runs. AM-PM, its ratio, quiescent power and HD2 are specified at tt alone. A
row with two ranges or several samples gives its worst figure at each
corner. The device peaks are read at P1dB, between the two levels that
bracket it, and the sg13_lv peak at the sweep's top level (-5 dBm
available, past P1dB at every corner) is printed beside them. The stability
rows take the worst of the differential two-port and the two common-mode
two-ports (`doc/stability.rst`), and the kick rows are run at fast and
slow_cold. Every row that missed is listed in `signoff/pending`.

| Row | Limit | tt | slow | slow_cold | fast | fast_hot | State |
|---|---|---|---|---|---|---|---|
| Output P1dB, high range | at least +10 dBm | +13.11 | +10.15 | +12.58 | +14.29 | +11.75 | met |
| Output P1dB, low range | at least +4 dBm | +7.65 | +4.67 | +7.40 | +8.81 | +6.16 | met |
| Small-signal gain, high range | at least 14 dB | 21.75 | 19.33 | 22.80 | 22.84 | 19.88 | met |
| PAE at P1dB, high range | at least 15 % | 24.2 | 18.6 | 26.6 | 24.4 | 17.2 | met |
| sg13_lv peak rated-pair voltage at P1dB, high range | at most 1.32 V | 1.362 | 1.251 | 1.322 | 1.393 | 1.318 | pending (tt, slow_cold, fast) |
| sg13_lv peak at the top drive level, high range (printed) | | 1.398 | 1.293 | 1.384 | 1.439 | 1.355 | printed |
| sg13_lv peak rated-pair voltage at P1dB, low range | at most 1.32 V | 1.336 | 1.233 | 1.306 | 1.368 | 1.294 | pending (tt, fast) |
| sg13_lv peak at the top drive level, low range (printed) | | 1.359 | 1.265 | 1.348 | 1.394 | 1.316 | printed |
| sg13_hv peak rated-pair voltage at P1dB, high range | at most 3.3 V | 2.08 | 1.63 | 1.85 | 2.46 | 2.13 | met |
| sg13_hv peak rated-pair voltage at P1dB, low range | at most 3.3 V | 2.44 | 2.07 | 2.20 | 2.72 | 2.56 | met |
| Rollett K, high range | at least 1 | 1.055 | 1.050 | 1.050 | 1.056 | 1.035 | met |
| Rollett K, low range | at least 1 | 1.051 | 1.046 | 1.046 | 1.052 | 1.032 | met |
| abs(delta), high range | at most 1 | 0.936 | 0.936 | 0.937 | 0.935 | 0.935 | met |
| abs(delta), low range | at most 1 | 0.935 | 0.936 | 0.935 | 0.934 | 0.934 | met |
| Rollett K, gnd_ant tied, both ranges | at least 1 | 1.095 | 1.088 | 1.089 | 1.042 | 1.068 | met |
| abs(delta), gnd_ant tied, both ranges | at most 1 | 0.936 | 0.936 | 0.937 | 0.935 | 0.935 | met |
| Rollett K, gnd_tx and gnd_ant tied, both ranges | at least 1 | 1.102 | 1.195 | 1.097 | 1.042 | 1.121 | met |
| abs(delta), gnd_tx and gnd_ant tied, both ranges | at most 1 | 0.936 | 0.936 | 0.937 | 0.935 | 0.935 | met |
| Common-mode kick, ring time, both ranges | at most 10 ns |  |  | 2.78 | 3.01 |  | met |
| Common-mode kick, ring left after 10 ns, both ranges | at most 2 % |  |  | 1.33 | 1.20 |  | met |
| AM-PM, high range | at most 8 deg | 6.97 |  |  |  |  | met |
| AM-PM ratio to the circuit without linearizer | at most 0.5 | 0.433 |  |  |  |  | met |
| Quiescent power, high range | at most 25 mW | 20.52 |  |  |  |  | met |
| Quiescent power, low range | at most 15 mW | 13.61 |  |  |  |  | met |
| Start-up settling, worse range | at most 5 us | 0.474 | 0.552 | 0.555 | 0.379 | 0.397 | met |
| sg13_lv rated pair, vdd_pa up, no bias | at most 1.32 V | 1.172 | 1.054 | 1.060 | 1.286 | 1.277 | met |
| sg13_hv rated pair, vdd_pa up, no bias | at most 3.3 V | 1.80 | 1.62 | 1.62 | 1.98 | 1.98 | met |
| S11 in band, high range (stretch) | at most -10 dB | -11.4 | -9.6 | -10.9 | -13.2 | -19.3 | printed, missed at slow |
| S11 in band, low range (stretch) | at most -10 dB | -12.7 | -10.6 | -12.1 | -15.0 | -15.7 | printed, met |
| HD2 at P1dB, worst of 8 mismatch samples (stretch) | at most -30 dBc | -36.3 |  |  |  |  | printed, met |
| Model P1dB less transistor P1dB, high range | within 0.5 dB | -0.23 | -0.29 | -0.35 | -0.27 | -0.22 | met |
| Model small-signal gain, high range | at least 14 dB | 21.54 | 19.13 | 22.53 | 22.66 | 19.75 | met |

The power stage's gates now carry a common-mode trap at 4.8 GHz, and the
interstage choke is 2.45 nH a side. Against the run of 90e309f the trap
raised P1dB at slow to +10.15 and +4.67 dBm, met the sg13_lv rows at
fast_hot and lowered the top level's sg13_lv peak by 40 to 90 mV at fast and
fast_hot. The sg13_lv peak at P1dB now sits in the driver's cascode drain to
source, and it still misses at tt, slow_cold and fast in the high range and at
tt and fast in the low range (`doc/attempts/corners.rst`, attempts 7 to 9).
AM-PM is 6.97 degrees. The least K is 1.032 (fast_hot, low range), the
board-referenced common-mode two-port's. S11 in band (a stretch row) is now
-9.6 dB at slow, and HD2 under mismatch -36.3 dBc.
The same run plants two faults, and each is caught. The range switch
reversed raises pq_lo, and one half of the interstage choke wound the other
way fails model_gain_hi. A missing gate contact in the drawn core fails LVS.
HD2 and the sweep under mismatch are in `doc/mismatch.rst`, the model's long
sweeps in `doc/model_sweep.rst`, the block benches at the crossings in
`doc/crossings.rst` (not rerun on this design), and the datasheet in
`doc/datasheet.rst`.

### Margins

The project aims at these margins over the specification's limits. The
figures are the worst of both ranges where a row has two, from the same
clean-clone run of 7b05b02.

| Row | Limit | Aim | tt | slow | slow_cold | fast | fast_hot | Aim reached |
|---|---|---|---|---|---|---|---|---|
| Output P1dB, high range | at least +10 dBm | at least +10.5 dBm | +13.11 | +10.15 | +12.58 | +14.29 | +11.75 | no: slow |
| Output P1dB, low range | at least +4 dBm | at least +4.5 dBm | +7.65 | +4.67 | +7.40 | +8.81 | +6.16 | yes |
| PAE at P1dB, high range | at least 15 % | at least 16.5 % | 24.2 | 18.6 | 26.6 | 24.4 | 17.2 | yes |
| sg13_lv peak at P1dB, both ranges | at most 1.32 V | at most 1.26 V | 1.362 | 1.251 | 1.322 | 1.393 | 1.318 | no: tt, slow_cold, fast, fast_hot |
| sg13_lv peak at the top drive level, both ranges | (printed) | at most 1.32 V | 1.398 | 1.293 | 1.384 | 1.439 | 1.355 | no: tt, slow_cold, fast, fast_hot |
| Rollett K, both ranges, worst two-port | above 1 | at least 1.1 | 1.051 | 1.046 | 1.046 | 1.052 | 1.032 | no: tt, slow, slow_cold, fast, fast_hot |
| S11 in band, both ranges (stretch) | at most -10 dB | at most -10 dB | -11.4 | -9.6 | -10.9 | -13.2 | -15.7 | no: slow |

Only the low range's P1dB and PAE reach their aims at every corner. The
sg13_lv peak misses its aim and its limit, as above. K keeps at least 1.032
but reaches 1.1 nowhere, because the board-referenced common-mode two-port
stays near 1.05.

### The extraction's bracket

`signoff extract` sets `pre_layout=0` on every extracted MOS, which drops the
kit model's own overlap and fringe capacitance, while Magic's
capacitance-only extraction puts back only part of it. `make bracket` reruns
the sweep at slow, fast and fast_hot in both ranges with the same extraction
at `pre_layout=1`, which counts Magic's share twice. These figures come from
one `signoff sim` of the sweep over both ranges on 7b05b02 (three runs at
once, 2026-12-24, beside the CI run above), the same runs that the target
now makes one range at a time and judges with `peakrange.range_rows`:

| Figure | Corner, range | pre_layout=0 (sign-off) | pre_layout=1 |
|---|---|---|---|
| P1dB | slow, high | +10.15 dBm | +9.74 dBm |
| P1dB | slow, low | +4.67 dBm | +4.38 dBm |
| PAE | fast_hot, high | 17.2 % | 17.4 % |
| P1dB | fast_hot, high | +11.75 dBm | +11.82 dBm |
| Gain | fast_hot, high | 19.88 dB | 19.33 dB |
| sg13_lv peak at P1dB | fast, high | 1.393 V | 1.383 V |
| sg13_lv peak at P1dB | fast, low | 1.368 V | 1.362 V |

At `pre_layout=1` P1dB at slow misses +10 dBm in the high range. The
`tool:` row `extraction-pre-layout` in `signoff/pending` keeps this open.

The drawn core passes Magic's DRC and the kit's KLayout deck, matches its
schematic in netgen, and keeps its drain straps at 0.124 ohm at the high
corner against a 0.2 ohm budget for one segment (`make layout`). Its layout is
in `doc/ps_core_layout.png`. The attempts at the rows still missed are in `doc/attempts/`.

## Sign-off time

A whole `signoff run signoff/peakrange.toml` runs 65 benches over the
corners, ranges and samples, and 6 more for the two planted faults. Each
sweep level lasts as long as the bias networks need to take up the new
drive, and no longer. The slowest is vlin with the gate feeds
behind it: after the small-signal level starts, and after the 12 dB step to
the second level, the gain creeps by 0.04 to 0.08 dB with a time constant
near 65 ns at slow_cold, while the 2 dB steps after it settle to 0.01 dB within
25 ns. So the sweep holds its first level for 120 ns, its second for 100 ns
and each one after for 60 ns (460 ns in place of 1200 ns). The hd2 bench and
the model bench's block runs use the same lengths, and the ampm bench's 1 dB
steps last 40 ns. The time step is set by ngspice's truncation-error control
at `reltol=1e-4`, about 3.4 ps on average, not by the 6.5 ps cap: a 13 ps cap
gave the same 119,000 points. `reltol=1e-3` cut the points to 67,000 but
moved P1dB by 0.04 dB, PAE by 0.14 points and the sweep's AM-PM by 0.34
degrees at slow, so the tolerance stays. These three runs used the slow,
high-range sweep deck of 7ab9a44 (extracted core) with its levels set to 100
and 60 ns, run by ngspice outside signoff. The choke fault is judged on `model_gain`, the model's
small-signal gain from one 120 ns small-signal level of each block run, in
place of the whole model bench at five corners.

Each change was checked at one corner against the same figures before it,
all with the extracted core. The model rows are the model's own figures. The
peak figures are read at P1dB on both sides of the table.

| Change | Corner | Figure | Before | After |
|---|---|---|---|---|
| Sweep levels of 120, 100 and 60 ns | slow, high range | P1dB, gain, PAE, sg13_lv peak | +10.053 dBm, 20.826 dB, 17.34 %, 1.1573 V | +10.067 dBm, 20.820 dB, 17.37 %, 1.1583 V |
| The same | fast_hot, high range | P1dB, gain, PAE, sg13_lv peak | +11.674 dBm, 19.299 dB, 15.39 %, 1.3637 V | +11.683 dBm, 19.315 dB, 15.40 %, 1.3640 V |
| hd2 levels of 120, 100 and 60 ns | tt, samples 1 and 2 | P1dB, HD2 | +12.844 and +13.064 dBm, -68.24 and -57.13 dBc | +12.826 and +13.045 dBm, -68.28 and -57.10 dBc |
| ampm levels of 120 and 40 ns | tt | AM-PM, ratio, P1dB with the linearizer | 6.94 deg, 0.438, +12.96 dBm | 6.964 deg, 0.4380, +12.96 dBm |
| Model bench on the new levels | fast_hot | model P1dB less transistor P1dB | +0.06 dB | +0.059 dB |
| `model_gain` in place of the model bench's gain | tt, slow_cold | model gain | 22.964, 24.156 dB | 22.953, 24.139 dB |

The "before" figures come from a whole `signoff run -j 8` of 7ab9a44, its
peaks read again with the new reading from its raw files. Its ampm run and
its model run at fast_hot hit their time-outs, so for those two the "before"
figures are the README run's of 727e672, whose circuits and benches are the
same. The "after" figures come from `signoff sim` runs of each bench alone on
3d25f27, and for the ampm and model benches from the CI run of 243f492. The
sweep's levels were also tried at 100 and 60 ns, which moved P1dB at slow by
+0.015 dB.

The table gives each bench's wall time a run in two whole runs, taken from
the times of the files in signoff's run folders and from its own totals. The
run of 7ab9a44 (`signoff run -j 8`, 2026-12-24) shared the machine with up to
nine other simulations, so its times are long, and several of its runs hit
their time-outs and gave no figure. The run of 243f492 is the clean-clone CI
run of the results above, alone on the machine.

| Bench | Runs | 7ab9a44, shared machine | 243f492, alone |
|---|---|---|---|
| sweep | 10 | 23.0 to 29.8 min, 3 stopped at 30 min | 3.4 to 4.6 min |
| model | 5 | 59 min at slow, 4 stopped at 60 min | 10.0 to 12.3 min |
| model_gain | 5 | (not a bench then) | 0.7 to 1.1 min |
| ampm | 1 | stopped at 60 min | 17.9 min |
| hd2 | 8 samples | 7.9 to 11.0 min | 1.8 to 2.3 min |
| stability, startup, idle, unbiased | 32 | 0.5 min or less | 0.1 min or less |
| choke fault | 5 | the model bench, 15.8 to 20.7 min, 4 at once | model_gain, 0.6 min |
| range-switch fault | 1 | idle, 0.1 min | idle, under 0.1 min |
| Whole run | | 91 min for the rows and 33 min for the faults, 2 h 04 min, 497 CPU-minutes | 22.0 min for the rows and 1.2 min for the faults |

At each corner, in minutes a run, 7ab9a44 on the shared machine before the
slash and 243f492 alone after it:

| Corner | sweep, high range | sweep, low range | model | stability, both ranges | startup, both ranges |
|---|---|---|---|---|---|
| tt | stopped at 30 / 4.2 | 29.8 / 4.0 | stopped at 60 / 11.3 | 0.2 / 0.1 | 0.2 / 0.1 |
| slow | 23.0 / 3.4 | 24.8 / 3.6 | 59.2 / 10.0 | 0.5 / 0.1 | 0.2 / 0.1 |
| slow_cold | 24.8 / 3.6 | 28.8 / 4.0 | stopped at 60 / 10.8 | 0.2 / 0.1 | 0.2 / 0.1 |
| fast | stopped at 30 / 4.6 | stopped at 30 / 4.4 | stopped at 60 / 12.3 | 0.2 / 0.1 | 0.2 / 0.1 |
| fast_hot | 29.4 / 3.9 | 26.7 / 3.6 | stopped at 60 / 10.5 | 0.2 / 0.1 | 0.2 / 0.1 |

The whole `.ci/run` of 243f492 (netlists, layout, extraction, pytest and both
configurations) took 24.2 minutes of wall time and 139.6 CPU-minutes on 8
cores, so the peakrange run alone is under both. The ampm bench sets the
wall time: it holds two PAs, starts about 4 minutes in and ends at 21.9
minutes. On a machine with 2 cores the same CPU time gives about 70 minutes.
Each bench's `minutes` in `signoff/peakrange.toml` is about twice its time
here. Two more clean-clone runs, of 04b1b03 with those minutes and of
8b6707c, gave the same figures in 25.4 and 27.4 minutes and 144.0 and 154.3
CPU-minutes.

The clean-clone run of 90e309f, with the cmkick bench and the third
two-port of the stability bench, took 24.5 minutes for the whole `.ci/run`:
21.4 minutes for the peakrange rows and 1.6 for the faults. The ampm bench
still sets the wall time (17.1 minutes, from 4.3 to 21.3 minutes in). The
four cmkick runs take 5.0 to 6.1 minutes each, the stability runs 0.6 to
0.7, the sweeps 3.0 to 3.9 and the model runs 10.0 to 12.7.

The clean-clone run of 7b05b02, with the gate trap, took 21.3 minutes for the
whole `.ci/run`: 18.7 minutes for the peakrange rows and 1.6 for the faults.

## Set up and run

```
make venv          # Python environment under build/venv (numpy, scipy, scikit-rf, matplotlib, pytest)
make test          # pytest, then signoff run on every configuration in signoff/
```

`make sim RANGE=hi` (or `lo`) runs the sweep, stability and idle benches at the
typical corner in that range and prints their figures. `make corners` runs the
same benches with the startup bench over the five corners, and `make mc` runs
the hd2 bench over eight fixed-seed mismatch samples. `signoff sim --at
range_hi=0` judges every row of its benches at the range it sets, the
high-range rows too, so these two targets judge only their own range's rows
with `peakrange.range_rows` and fail where such a row misses or has no figure
(a `tool:` row in `signoff/pending`). `make layout` draws the power-stage
core and runs its DRC (Magic's in the script, KLayout's and the LVS in
`signoff`), `make pex` extracts it and runs its block bench on the
extraction, and `make layout-plot` redraws `doc/ps_core_layout.png`.
`make model` compiles the behavioural model, `make model-sweep` fits it at
every corner in both ranges and records its AM-AM, AM-PM and two-tone IM3 in
`doc/model_sweep.rst` (not run in CI), and
`make datasheet` writes `doc/datasheet.rst` and its plots from the last whole
`signoff run` (making one first if there is none).
`make crossings` runs every block bench at the crossings of the operating
ranges (`doc/crossings.rst`). CI runs `.ci/run`, which calls `make test` on a
clean build.

## Tools

| Tool | Used for |
|---|---|
| xschem | leaf-cell schematics, netlisted in the build with the kit's `xschemrc` |
| ngspice 45 | every bench, one thread a run |
| OpenVAF | compiles the Verilog-A model to OSDI for ngspice |
| Magic | the power-stage core's layout script, its DRC and its extraction |
| KLayout, netgen | the kit's DRC deck and LVS, run by `signoff` |
| signoff | the project's sign-off (`signoff run signoff/peakrange.toml`, `signoff run signoff/ps_core.toml`) |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest | the `peakrange` measurement package and its tests |
| IHP SG13G2 kit under `$PDK_ROOT` | device models (PSP103 through OSDI), resistors, MIMs and layout generators |

`signoff` is the tool that decides. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: driver, ps_core (the drawn power-stage core), linearizer, bias, range_select |
| `top/` | hand-written SPICE levels `power_stage`, `peakrange_core` and `peakrange_pa`, and the lumped choke and baluns |
| `model/` | the Verilog-A behavioural model |
| `layout/` | the Magic script that draws ps_core, its make targets and the plot script |
| `benches/` | ngspice decks for the specification's figures, the package model, `model/` for the model bench's block runs and the model's sweep, and `blocks/` for one short bench a cell and the crossings script |
| `peakrange/` | measurement code read by the benches' post scripts, the model bench, the model's equations and fits, the model sweep and the datasheet generator |
| `tests/` | pytest cases for that code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, design failures, crossings, attempts at missed limits, the layout plot |
