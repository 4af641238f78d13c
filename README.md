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
lifting the off-phase drain at 1.98 V. The driver takes about 2.9 mA a side in
the high range from a cascoded finger of the reference mirror through an
sg13_hv PMOS mirror on vdd_pa, and a small sg13_hv PMOS switch adds an 8 uA
bleed in the low range. Its sg13_lv cascode sits in an isolated p-well tied
to its source, to keep its drain-to-bulk swing within the rated pair. The
cascode's gate is self-biased from its drain through 100 kohm, and the other
leg of that divider returns through 100 kohm to vcg. The bias cell makes vcg from two stacked replicas of the cascode at its
idle density, so the gate sits at vdd_driver / 2 plus the cascode's Vgs and
the CS drain idles at vdd_driver / 2 whatever the threshold. With 27 fF from
drain to gate the gate also follows a quarter of the drain swing, which
splits the drain's peak at 1.98 V between the cascode and the CS. A 20 kohm
and 0.5 pF filter to vss on the range pin keeps a bond-wire bounce from
flipping the sg13_hv range inverter.

The power-stage core (`ps_core`: the eight segments with their straps) is
drawn in Magic and is simulated from its extraction in every whole-PA bench
but the AM-PM one, whose rows the specification gives on the schematic. The
whole-PA benches merge the extraction's parallel fingers into one multi-finger
device each, as the schematic draws them. The kit's models give that device
less gate capacitance than separate fingers, so the extraction simulated
finger by finger shows lower gain and a worse S11, and misses the stretch S11
row in both ranges at slow, slow_cold and fast_hot.
Each segment's sg13_lv CS is 102 um wide in 24 fingers, so the stage needs
only about 0.56 V of gate swing a side at slow for +10.5 dBm, which the
driver gives before it compresses (`doc/attempts/compression.rst`).
The other cells stay schematics with estimated wire loads. The power-stage
gates carry a common-mode trap at 4.8 GHz and a 140 um PMOS linearizer each,
and the interstage choke is 2.12 nH a side, which tunes the gates to
2.46 GHz. The choke and both baluns are lumped, with Q = 10 at 2.44 GHz in
the mode the circuit drives each winding in, so the two halves of a
centre-tapped winding share the whole winding's series resistance. The
benches put a bond wire and a pad on every pin. The specification has no
logic (the range select is a pin), so there is no RTL, no OpenROAD flow and
no logic fault in this project.

## Results

Every figure below comes from `HOME=$(mktemp -d) bash .ci/run` in a fresh
clone of commit 61d1619 (2026-12-25, exit 0 after 45 minutes, pytest 118
passed, SIGNOFF PASS for peakrange and for ps_core, SIGNOFF OPEN for
peakrange_1v98 with its two rows on the pending list). The lumped choke and
baluns have Q = 10 in the mode they work in, and the core is extracted with
its fingers merged, except in the AM-PM rows, which run on the schematic. The
peaks are read at P1dB, interpolated between the two sweep levels that
bracket it. A row with two ranges or several samples gives its worst figure
at each corner, and AM-PM, its ratio, quiescent power and HD2 are specified
at tt alone. AM-PM is read from a small-signal level of -40 dBm available,
checked against -50 dBm. The stability and kick rows are described in
`doc/stability.rst`.

| Row | Limit | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| Output P1dB, high range | at least +10 dBm | +14.10 | +11.50 | +13.96 | +15.26 | +12.85 |
| Output P1dB, low range | at least +4 dBm | +8.88 | +6.26 | +9.21 | +9.98 | +7.34 |
| Small-signal gain, high range | at least 14 dB | 20.80 | 18.79 | 22.31 | 21.67 | 18.27 |
| PAE at P1dB, high range | at least 15 % | 26.8 | 21.6 | 30.6 | 27.2 | 19.5 |
| sg13_lv peak rated-pair voltage at P1dB, high range | at most 1.32 V | 1.178 | 1.113 | 1.187 | 1.270 | 1.233 |
| sg13_lv peak rated-pair voltage at P1dB, low range | at most 1.32 V | 1.188 | 1.124 | 1.226 | 1.247 | 1.199 |
| sg13_hv peak rated-pair voltage at P1dB, high range | at most 3.3 V | 2.18 | 1.69 | 1.97 | 2.60 | 2.25 |
| sg13_hv peak rated-pair voltage at P1dB, low range | at most 3.3 V | 2.53 | 2.15 | 2.32 | 2.82 | 2.64 |
| Rollett K, high range | at least 1 | 1.042 | 1.040 | 1.038 | 1.040 | 1.028 |
| Rollett K, low range | at least 1 | 1.040 | 1.038 | 1.036 | 1.038 | 1.027 |
| Rollett K, gnd_ant tied, both ranges | at least 1 | 1.083 | 1.081 | 1.078 | 1.064 | 1.062 |
| abs(delta), every two-port, with and without the ground ties, both ranges | at most 1 | 0.918 | 0.918 | 0.919 | 0.918 | 0.917 |
| Rollett K, gnd_tx and gnd_ant tied, both ranges | at least 1 | 1.127 | 1.216 | 1.115 | 1.062 | 1.152 |
| Common-mode kick, ring time, both ranges | at most 10 ns |  |  | 2.21 | 2.49 |  |
| Common-mode kick, ring left after 10 ns, both ranges | at most 2 % |  |  | 1.75 | 1.33 |  |
| AM-PM, high range (schematic core) | at most 8 deg | 7.00 |  |  |  |  |
| AM-PM ratio to the circuit without linearizer (schematic core) | at most 0.5 | 0.370 |  |  |  |  |
| Quiescent power, high range | at most 25 mW | 20.80 |  |  |  |  |
| Quiescent power, low range | at most 15 mW | 13.45 |  |  |  |  |
| Start-up settling, worse range | at most 5 us | 0.504 | 0.612 | 0.621 | 0.408 | 0.421 |
| sg13_lv rated pair, vdd_pa up, no bias | at most 1.32 V | 0.726 | 0.613 | 0.671 | 0.891 | 0.879 |
| sg13_hv rated pair, vdd_pa up, no bias | at most 3.3 V | 1.80 | 1.62 | 1.62 | 1.98 | 1.98 |
| S11 in band, high range (stretch) | at most -10 dB | -13.6 | -11.1 | -13.0 | -16.4 | -10.5 |
| S11 in band, low range (stretch) | at most -10 dB | -13.3 | -10.6 | -11.8 | -15.2 | -9.6 |
| HD2 at P1dB, worst of 8 mismatch samples (stretch) | at most -30 dBc | -35.7 |  |  |  |  |
| Model P1dB less transistor P1dB, high range | within 0.5 dB | -0.35 | -0.33 | -0.29 | -0.42 | -0.36 |
| Model small-signal gain, high range | at least 14 dB | 20.55 | 18.60 | 22.03 | 21.42 | 18.13 |

The sign-off corners reach vdd_pa 1.98 V only with fast transistors.
`signoff/peakrange_1v98.toml` runs the rating rows at vdd_pa 1.98 V and
vdd_driver 1.32 V with ss and tt transistors at -20 and 85 C, in the same
CI run:

| Row | Limit | ss, -20 C | tt, -20 C | ss, 85 C | tt, 85 C |
|---|---|---|---|---|---|
| sg13_lv peak rated-pair voltage at P1dB, high range | at most 1.32 V | **1.357** | 1.308 | 1.273 | 1.250 |
| sg13_lv peak rated-pair voltage at P1dB, low range | at most 1.32 V | **1.396** | 1.305 | 1.293 | 1.236 |
| sg13_hv peak rated-pair voltage at P1dB, high range | at most 3.3 V | 2.53 | 2.59 | 2.22 | 2.26 |
| sg13_hv peak rated-pair voltage at P1dB, low range | at most 3.3 V | 2.83 | 2.84 | 2.65 | 2.66 |

The sg13_lv rows fail in both ranges with ss transistors at -20 C, where the
power-stage CS gate-source reaches 1.357 V (high range) and 1.396 V (low
range) at P1dB. Both are on the pending list, with three attempts in
`doc/attempts/rating_1v98.rst`, so not every binding row is met. Every
other binding row is met at the five sign-off corners and at the other three
crossings above. `make crossings-1v98` on 61d1619 runs the same rows with
vdd_driver at 1.08 V (ss, tt and ff transistors, -20 and 85 C) and meets
them all, with the sg13_lv peak at 1.227 V (high range) and 1.242 V (low
range) at ss and -20 C.

With the extraction's fingers merged, S11 meets its stretch row in the high
range at every corner (by 0.53 dB at fast_hot), and in the low range at every
corner but fast_hot (-9.6 dB). Simulated finger by finger, the extraction
gives 0.6 to 1.1 dB less small-signal gain at 2.44 GHz and S11 up to -8.1 dB
(fast_hot, low range; `doc/failures.rst`).

The sg13_lv peak at the sweep's top level (-1 dBm available, 2 to 6 dB past
P1dB) is printed, not judged: 1.283 to 1.376 V in the high range and 1.239
to 1.361 V in the low, mostly in the driver (its CS gate to source at tt,
slow and slow_cold, its cascode's drain to source at fast), and in the
power-stage CS gate to drain at fast_hot in the high range. The planted
faults are each caught. The range switch reversed raises pq_lo, one half of
the interstage choke wound the other way fails model_gain_hi, and a missing
gate contact in the drawn core fails LVS. The drawn core passes Magic's DRC
and the kit's KLayout deck, matches its schematic in netgen, and keeps its
drain straps at 0.124 ohm at the high corner against a 0.2 ohm budget for
one segment (`doc/ps_core_layout.png`).

### Where the PA compresses

The sweep's post script splits the PA's gain change from the small-signal
level to P1dB into five terms, each the change of a ratio of fundamental
amplitudes, and prints the least driver CS drain at P1dB (same run):

| Corner, range | Source to tx | tx to driver drains | Driver drains to gates | Gates to drains | Drains to ant | Sum | Driver CS drain, least (V) |
|---|---|---|---|---|---|---|---|
| tt, high | +0.73 | -3.07 | -0.20 | +1.51 | -0.00 | -1.03 | 0.123 |
| slow, high | +0.69 | -3.11 | -0.16 | +1.54 | -0.00 | -1.04 | 0.142 |
| slow_cold, high | +0.73 | -2.81 | -0.14 | +1.20 | +0.00 | -1.02 | 0.136 |
| fast, high | +0.66 | -2.81 | -0.17 | +1.29 | -0.00 | -1.02 | 0.112 |
| fast_hot, high | +0.76 | -3.21 | +0.06 | +1.36 | -0.00 | -1.03 | 0.131 |
| tt, low | +0.83 | -3.83 | -0.16 | +2.14 | -0.00 | -1.03 | 0.101 |
| slow, low | +0.74 | -3.69 | -0.12 | +2.08 | -0.00 | -1.01 | 0.124 |
| slow_cold, low | +0.84 | -3.80 | -0.10 | +2.03 | -0.00 | -1.03 | 0.104 |
| fast, low | +0.81 | -3.61 | -0.12 | +1.89 | -0.00 | -1.03 | 0.092 |
| fast_hot, low | +0.71 | -3.59 | +0.11 | +1.76 | -0.00 | -1.01 | 0.113 |

The driver still compresses first at every corner (-2.8 to -3.8 dB from tx
to its drains), and the power stage expands (+1.2 to +2.1 dB), so the gates
to drains term is not the largest, as the project aimed. The stage's wider CS
gave P1dB back by needing less gate swing, not by moving the compression out
of the driver. The budget and the attempts are in
`doc/attempts/compression.rst`.

### Margins

The project aims at these margins over the specification's limits. The
figures, from the same run, are the worst of both ranges where a row has two.

| Row | Limit | Aim | tt | slow | slow_cold | fast | fast_hot | Aim reached |
|---|---|---|---|---|---|---|---|---|
| Output P1dB, high range | at least +10 dBm | at least +10.5 dBm | +14.10 | +11.50 | +13.96 | +15.26 | +12.85 | yes |
| Output P1dB, low range | at least +4 dBm | at least +4.5 dBm | +8.88 | +6.26 | +9.21 | +9.98 | +7.34 | yes |
| PAE at P1dB, high range | at least 15 % | at least 16.5 % | 26.8 | 21.6 | 30.6 | 27.2 | 19.5 | yes |
| sg13_lv peak at P1dB, both ranges | at most 1.32 V | at most 1.26 V | 1.188 | 1.124 | 1.226 | 1.270 | 1.233 | no: fast |
| sg13_lv peak at the top drive level, both ranges | (printed) | at most 1.32 V | 1.283 | 1.355 | 1.376 | 1.349 | 1.321 | no: slow, slow_cold, fast, fast_hot |
| Rollett K, both ranges, differential and common-mode ports | above 1 | at least 1.1 | 1.040 | 1.038 | 1.036 | 1.038 | 1.027 | no: every corner |
| S11 in band, both ranges (stretch) | at most -10 dB | at most -10 dB | -13.3 | -10.6 | -11.8 | -15.2 | -9.6 | no: fast_hot |

P1dB at slow clears the +10.5 dBm aim by 1.0 dB, and every mismatch sample
by 0.8 dB or more. The sg13_lv peak keeps 50 mV under its limit at the five
corners, short of the aim at fast, but it fails its limit at vdd_pa 1.98 V
with ss transistors at -20 C (1.396 V, above). K stays near 1.04, because
the board-referenced common-mode two-port sets it at every corner. The top
level's peak is past P1dB by design of the sweep, and its aim is met only at
tt.

### Mismatch

`make mc` runs the sweep at slow and fast_hot in the high range over eight
fixed-seed mismatch samples, and the same sweep was run at fast in both
ranges (`doc/mismatch.rst`, commit 61d1619, the circuit of the run above).
Every sample meets every limit: P1dB at slow +11.32 to +11.58 dBm, PAE at
fast_hot 18.5 to 20.1 %, and the sg13_lv peak at P1dB at most 1.272 V at
fast_hot and 1.282 V at fast. The vcas generator is not resized to 5 mV of
sigma (design review F2).

### The extraction's bracket

`signoff extract` sets `pre_layout=0` on every extracted MOS, which drops the
kit model's overlap and fringe capacitance that Magic puts back only in part,
and `make bracket` reruns the sweep at `pre_layout=1`, which counts Magic's
share twice (`doc/design_review.rst`, F5). The `pre_layout=1` figures come
from `make bracket` on 61d1619 (2026-12-25, beside two mismatch sweeps and
the runs at 1.98 V), the others from the run above.

| Figure | Corner, range | pre_layout=0 (sign-off) | pre_layout=1 |
|---|---|---|---|
| P1dB | slow, high | +11.50 dBm | +10.97 dBm |
| P1dB | slow, low | +6.26 dBm | +5.86 dBm |
| PAE | fast_hot, high | 19.5 % | 19.3 % |
| P1dB | fast_hot, high | +12.85 dBm | +12.81 dBm |
| Gain | fast_hot, high | 18.27 dB | 16.98 dB |
| sg13_lv peak at P1dB | fast, high | 1.270 V | 1.268 V |
| sg13_lv peak at P1dB | fast, low | 1.247 V | 1.261 V |
| sg13_lv peak at P1dB | fast_hot, high | 1.233 V | 1.232 V |

Every row the bracket reads is met at both settings. P1dB at slow falls by
0.53 dB at `pre_layout=1` and keeps 0.97 dB over +10 dBm in the high range.
The `tool:` row `extraction-pre-layout` in `signoff/pending` stays open,
since the sign-off itself still reads only `pre_layout=0`.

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

The pads sit at a 100 um pitch with the input pins on one edge (range_hi,
iref, gnd_tx, tx, gnd_tx, vss, vdd_driver, vss) and the output pins on the
opposite one (gnd_pa, vdd_pa, gnd_pa, gnd_pa, gnd_ant, ant, gnd_ant). The
package model couples every pair of bond wires on an edge.

## Ground pins and ties

The driver-side ground is called `vss`, because ngspice takes a node named
`gnd` at any level for its ground node and would bypass the bond wires. The
output balun's secondary returns on gnd_ant, since on gnd_pa its current made
the PA oscillate near 2.8 GHz (`doc/failures.rst`), and the input balun's
primary, its match capacitor and the tx pad's shield return on gnd_tx.

The chip will tie the grounds together through the substrate, the seal ring
and the ESD diodes. Of the ties we ran, four bring K under 1:
gnd_tx to gnd_pa through 3 ohm (K 0.35 at fast), to gnd_ant through 0.5 pF
(0.88) or to vss through 2 pF (0.99), and gnd_ant to gnd_pa through 5 pF
(common-mode K 0.98). So gnd_tx must not share metal with gnd_pa or run
beside gnd_ant, the pad shield under tx should stay metal over field oxide,
and the ESD path between the grounds should be a small diode pair. These
ties were run before the gate trap and the 102 um CS, with the choke at
3.40 nH (`doc/attempts/ground_tie.rst`, which also lists the ties that the
PA stands).

## Behavioural model

`model/peakrange_pa_model.va` is a Verilog-A envelope model of the packaged
PA from tx to ant, for the radio's own simulations, with one parameter set
for each corner and range. The `model` bench fits it from two block runs of
the extracted design and checks its P1dB against the transistors' in the
high range. It holds for a slow envelope from -25 to -3 dBm available, and
its AM-PM reads a few degrees off the transistors' (`doc/behavioural_model.rst`).

## Sign-off time

The clean-clone run of 61d1619 took 45 minutes for the whole `.ci/run`:
36.8 for the peakrange rows, 2.1 for their faults, 5.1 for
peakrange_1v98 and under a minute for ps_core, with eight benches at once.
That is over the project's 30 minute aim, because the ampm bench, which holds
each level until it has settled, runs for 31.5 minutes and alone for the last
12 of them. The run's bench times, from its run folders' file times, are below. The
older runs are in `doc/signoff_time.rst`.

| Bench | Runs | Wall time a run |
|---|---|---|
| sweep | 10 | 3.3 to 5.1 min |
| sweep, peakrange_1v98 | 8 | 4.1 to 5.0 min |
| model | 5 | 12.1 to 15.5 min |
| ampm | 1 | 31.5 min |
| cmkick, hd2 | 4, 8 | 2.7 to 5.9 min |
| model_gain, stability, startup, idle, unbiased | 37 | 1.4 min or less |

## Set up and run

| Target | What it does |
|---|---|
| `make venv` | builds the Python environment under `build/venv` (numpy, scipy, scikit-rf, matplotlib, pytest) |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/` |
| `.ci/run` | the CI script, which runs `make test` on a clean build |
| `make sim RANGE=hi` (or `lo`) | runs the sweep, stability and idle benches at tt in that range, printing their figures |
| `make corners RANGE=hi` (or `lo`) | runs the same benches and the startup bench over the five corners |
| `make bracket` | runs the sweep at slow, fast and fast_hot on the extraction at `pre_layout=1`, one range at a time |
| `make mc` | runs the hd2 bench at tt and the sweep at slow and fast_hot over eight fixed-seed mismatch samples, and fails if a sweep sample finds no P1dB (`doc/mismatch.rst`) |
| `make layout`, `make pex`, `make layout-plot` | draws the power-stage core and runs Magic's DRC (KLayout's and the LVS run in `signoff`), extracts it and runs its block bench on the extraction, and redraws `doc/ps_core_layout.png` |
| `make model`, `make model-sweep` | compiles the behavioural model, then fits it at every corner in both ranges and records its AM-AM, AM-PM and two-tone IM3 in `doc/model_sweep.rst` (not run in CI) |
| `make datasheet` | writes `doc/datasheet.rst` and its plots from the last whole `signoff run`, making one first if there is none |
| `make crossings` | runs every block bench at the crossings of the operating ranges (`doc/crossings.rst`) |
| `make crossings-1v98` | runs the sweep at vdd_pa 1.98 V and vdd_driver 1.08 V with ss, tt and ff transistors at -20 and 85 C, both ranges, and judges the rating rows (the crossings that `signoff/peakrange_1v98.toml` leaves out) |

`signoff sim --at range_hi=0` judges the high-range rows too, so `make sim`,
`make corners` and `make bracket` judge each range's rows with
`peakrange.range_rows` (a `tool:` row in `signoff/pending`) and fail where one
misses or has no figure.

## Tools

The project needs xschem (leaf-cell schematics, netlisted with the kit's
`xschemrc`), ngspice 45 (every bench, one thread a run), OpenVAF (the
Verilog-A model), Magic (the core's layout, DRC and extraction), KLayout and
netgen (the kit's DRC deck and LVS), Python 3.11 with numpy, scipy,
scikit-rf, matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off (`signoff run signoff/peakrange.toml`,
`signoff run signoff/peakrange_1v98.toml`, `signoff run signoff/ps_core.toml`).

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
| `doc/` | design review, design failures, stability, the behavioural model and its sweeps, mismatch, crossings, sign-off time, the datasheet, attempts at missed limits, the layout plot |
