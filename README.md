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
lifting the off-phase drain at 1.98 V. The driver takes about 2.6 mA a side in
the high range from a cascoded finger of the reference mirror through an
sg13_hv PMOS mirror on vdd_pa, and a small sg13_hv PMOS switch adds an 8 uA
bleed in the low range. Its sg13_lv cascode sits in an isolated p-well tied
to its source, to keep its drain-to-bulk swing within the rated pair. Its
gate is held near vdd_driver through a long rhigh resistor, with 27 fF from
drain to gate, so it follows a quarter of the drain swing and the cascode's
Vds stays within its rating. A 20 kohm and 0.5 pF filter to vss on the range pin keeps a
bond-wire bounce from flipping the sg13_hv range inverter.

The power-stage core (`ps_core`: the eight segments with their straps) is
drawn in Magic and is simulated from its extraction in every whole-PA bench.
Each segment's sg13_lv CS is 102 um wide in 24 fingers, so the stage needs
only about 0.56 V of gate swing a side at slow for +10.5 dBm, which the
driver gives before it compresses (`doc/attempts/compression.rst`).
The other cells stay schematics with estimated wire loads. The power-stage
gates carry a common-mode trap at 4.8 GHz, and the interstage choke is
2.30 nH a side. The choke and both baluns are lumped, with Q = 10 at 2.44 GHz
in the mode the circuit drives each winding in, so the two halves of a
centre-tapped winding share the whole winding's series resistance. The
benches put a bond wire and a pad on every pin. The specification has no
logic (the range select is a pin), so there is no RTL, no OpenROAD flow and
no logic fault in this project.

## Results

Every figure below comes from `HOME=$(mktemp -d) bash .ci/run` in a fresh
clone of commit b914a43 (2026-12-25, exit 0 after 14 minutes, pytest 105
passed, SIGNOFF PASS for peakrange and for ps_core). The run of 9e6355a, the
same circuit before its vcas decaps became one subcircuit, printed the same
figures to the digits shown, except the common-mode kick's (within 0.3 % and
0.2 ns) and the model's P1dB error at fast_hot (0.02 dB). The lumped choke and
baluns have Q = 10 in the mode they work in, and the core is extracted. The
peaks are read at P1dB, interpolated between the two sweep levels that
bracket it. A row with two ranges or several samples gives its worst figure
at each corner, and AM-PM, its ratio, quiescent power and HD2 are specified
at tt alone. The stability and kick rows are described in
`doc/stability.rst`.

| Row | Limit | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| Output P1dB, high range | at least +10 dBm | +14.08 | +10.55 | +13.08 | +15.44 | +13.17 |
| Output P1dB, low range | at least +4 dBm | +8.90 | +5.28 | +8.17 | +10.21 | +7.69 |
| Small-signal gain, high range | at least 14 dB | 21.05 | 18.56 | 21.90 | 22.13 | 18.77 |
| PAE at P1dB, high range | at least 15 % | 26.8 | 19.5 | 27.9 | 27.6 | 20.2 |
| sg13_lv peak rated-pair voltage at P1dB, high range | at most 1.32 V | 1.230 | 1.094 | 1.166 | 1.282 | 1.272 |
| sg13_lv peak rated-pair voltage at P1dB, low range | at most 1.32 V | 1.221 | 1.103 | 1.161 | 1.270 | 1.249 |
| sg13_hv peak rated-pair voltage at P1dB, high range | at most 3.3 V | 2.18 | 1.65 | 1.88 | 2.62 | 2.28 |
| sg13_hv peak rated-pair voltage at P1dB, low range | at most 3.3 V | 2.53 | 2.10 | 2.25 | 2.84 | 2.67 |
| Rollett K, high range | at least 1 | 1.046 | 1.043 | 1.040 | 1.047 | 1.034 |
| Rollett K, low range | at least 1 | 1.044 | 1.041 | 1.038 | 1.045 | 1.033 |
| Rollett K, gnd_ant tied, both ranges | at least 1 | 1.089 | 1.086 | 1.081 | 1.061 | 1.071 |
| abs(delta), every two-port, with and without the ground ties, both ranges | at most 1 | 0.917 | 0.917 | 0.918 | 0.917 | 0.916 |
| Rollett K, gnd_tx and gnd_ant tied, both ranges | at least 1 | 1.124 | 1.213 | 1.113 | 1.060 | 1.150 |
| Common-mode kick, ring time, both ranges | at most 10 ns |  |  | 2.19 | 2.48 |  |
| Common-mode kick, ring left after 10 ns, both ranges | at most 2 % |  |  | 1.54 | 1.50 |  |
| AM-PM, high range | at most 8 deg | 6.79 |  |  |  |  |
| AM-PM ratio to the circuit without linearizer | at most 0.5 | 0.412 |  |  |  |  |
| Quiescent power, high range | at most 25 mW | 20.58 |  |  |  |  |
| Quiescent power, low range | at most 15 mW | 13.25 |  |  |  |  |
| Start-up settling, worse range | at most 5 us | 0.510 | 0.593 | 0.599 | 0.413 | 0.415 |
| sg13_lv rated pair, vdd_pa up, no bias | at most 1.32 V | 0.817 | 0.682 | 0.671 | 0.956 | 1.019 |
| sg13_hv rated pair, vdd_pa up, no bias | at most 3.3 V | 1.80 | 1.62 | 1.62 | 1.98 | 1.98 |
| S11 in band, high range (stretch) | at most -10 dB | -13.8 | -10.1 | -10.7 | -15.7 | -10.8 |
| S11 in band, low range (stretch) | at most -10 dB | -12.1 | -9.2 | -9.7 | -13.4 | -9.7 |
| HD2 at P1dB, worst of 8 mismatch samples (stretch) | at most -30 dBc | -35.9 |  |  |  |  |
| Model P1dB less transistor P1dB, high range | within 0.5 dB | -0.37 | -0.37 | -0.36 | -0.42 | -0.38 |
| Model small-signal gain, high range | at least 14 dB | 20.82 | 18.39 | 21.64 | 21.88 | 18.62 |

Every binding row is met at every corner. The stretch row for S11 in the low
range misses at slow, slow_cold and fast_hot (-9.2 dB at slow), and S11 in
the high range meets -10 dB by 0.05 dB at slow. The sg13_lv peak at the
sweep's top level (-1 dBm available, 2 to 5 dB past P1dB) is printed, not
judged: 1.332 to 1.398 V in the high range and 1.289 to 1.378 V in the low,
mostly in the driver (its CS gate to source at slow and slow_cold, its
cascode's drain to source at tt and fast). The
planted faults are each caught. The range switch reversed raises pq_lo, one
half of the interstage choke wound the other way fails model_gain_hi, and a
missing gate contact in the drawn core fails LVS. The drawn core passes
Magic's DRC and the kit's KLayout deck, matches its schematic in netgen, and
keeps its drain straps at 0.124 ohm at the high corner against a 0.2 ohm
budget for one segment (`doc/ps_core_layout.png`).

### Where the PA compresses

The sweep's post script splits the PA's gain change from the small-signal
level to P1dB into five terms, each the change of a ratio of fundamental
amplitudes, and prints the least driver CS drain at P1dB (same run):

| Corner, range | Source to tx | tx to driver drains | Driver drains to gates | Gates to drains | Drains to ant | Sum | Driver CS drain, least (V) |
|---|---|---|---|---|---|---|---|
| tt, high | +0.85 | -3.22 | -0.16 | +1.50 | -0.00 | -1.04 | 0.131 |
| slow, high | +0.71 | -3.43 | -0.09 | +1.81 | -0.00 | -1.00 | 0.129 |
| slow_cold, high | +0.78 | -3.53 | -0.05 | +1.76 | -0.00 | -1.04 | 0.112 |
| fast, high | +0.71 | -2.69 | -0.17 | +1.13 | -0.00 | -1.03 | 0.123 |
| fast_hot, high | +0.69 | -2.90 | -0.02 | +1.20 | -0.00 | -1.02 | 0.138 |
| tt, low | +0.87 | -3.86 | -0.12 | +2.10 | -0.00 | -1.02 | 0.107 |
| slow, low | +0.67 | -3.89 | -0.06 | +2.25 | -0.00 | -1.04 | 0.119 |
| slow_cold, low | +0.75 | -4.20 | -0.02 | +2.43 | -0.00 | -1.03 | 0.096 |
| fast, low | +0.83 | -3.43 | -0.12 | +1.70 | -0.00 | -1.03 | 0.096 |
| fast_hot, low | +0.66 | -3.29 | +0.03 | +1.59 | -0.00 | -1.02 | 0.117 |

The driver still compresses first at every corner (-2.7 to -4.2 dB from tx
to its drains), and the power stage expands (+1.1 to +2.4 dB), so the gates
to drains term is not the largest, as the project aimed. The stage's wider CS
gave P1dB back by needing less gate swing, not by moving the compression out
of the driver. The budget and the attempts are in
`doc/attempts/compression.rst`.

### Margins

The project aims at these margins over the specification's limits. The
figures, from the same run, are the worst of both ranges where a row has two.

| Row | Limit | Aim | tt | slow | slow_cold | fast | fast_hot | Aim reached |
|---|---|---|---|---|---|---|---|---|
| Output P1dB, high range | at least +10 dBm | at least +10.5 dBm | +14.08 | +10.55 | +13.08 | +15.44 | +13.17 | yes |
| Output P1dB, low range | at least +4 dBm | at least +4.5 dBm | +8.90 | +5.28 | +8.17 | +10.21 | +7.69 | yes |
| PAE at P1dB, high range | at least 15 % | at least 16.5 % | 26.8 | 19.5 | 27.9 | 27.6 | 20.2 | yes |
| sg13_lv peak at P1dB, both ranges | at most 1.32 V | at most 1.26 V | 1.230 | 1.103 | 1.166 | 1.282 | 1.272 | no: fast, fast_hot |
| sg13_lv peak at the top drive level, both ranges | (printed) | at most 1.32 V | 1.332 | 1.369 | 1.393 | 1.398 | 1.374 | no: every corner |
| Rollett K, both ranges, differential and common-mode ports | above 1 | at least 1.1 | 1.044 | 1.041 | 1.038 | 1.045 | 1.033 | no: every corner |
| S11 in band, both ranges (stretch) | at most -10 dB | at most -10 dB | -12.1 | -9.2 | -9.7 | -13.4 | -9.7 | no: slow, slow_cold, fast_hot |

P1dB at slow reaches the +10.5 dBm aim by 0.05 dB only, and two of eight
mismatch samples fall under it. The sg13_lv peak keeps 38 mV under its
limit, short of the aim at fast and fast_hot. K stays near 1.04, because the
board-referenced common-mode two-port sets it at every corner. The top
level's peak is past P1dB by design of the sweep, and its aim is met nowhere.

### Mismatch

`make mc` runs the sweep at slow and fast_hot in the high range over eight
fixed-seed mismatch samples, and the same sweep was run at fast in both
ranges (`doc/mismatch.rst`, commit f5b2a73, the circuit of the run above).
Every sample meets every limit: P1dB at slow +10.43 to +10.65 dBm, PAE at
fast_hot 19.3 to 20.8 %, and the sg13_lv peak at P1dB at most 1.311 V at
fast_hot and 1.300 V at fast. The vcas generator is not resized to 5 mV of
sigma (design review F2).

### The extraction's bracket

`signoff extract` sets `pre_layout=0` on every extracted MOS, which drops the
kit model's overlap and fringe capacitance that Magic puts back only in part,
and `make bracket` reruns the sweep at `pre_layout=1`, which counts Magic's
share twice (`doc/design_review.rst`, F5). The `pre_layout=1` figures come
from `make bracket` on f5b2a73 (2026-12-25, beside two single scratch runs),
the others from the run above.

| Figure | Corner, range | pre_layout=0 (sign-off) | pre_layout=1 |
|---|---|---|---|
| P1dB | slow, high | +10.55 dBm | +9.75 dBm |
| P1dB | slow, low | +5.28 dBm | +4.52 dBm |
| PAE | fast_hot, high | 20.2 % | 19.8 % |
| P1dB | fast_hot, high | +13.17 dBm | +13.05 dBm |
| Gain | fast_hot, high | 18.77 dB | 17.39 dB |
| sg13_lv peak at P1dB | fast, high | 1.282 V | 1.286 V |
| sg13_lv peak at P1dB | fast, low | 1.270 V | 1.294 V |
| sg13_lv peak at P1dB | fast_hot, high | 1.272 V | 1.261 V |

At `pre_layout=1` P1dB at slow misses +10 dBm in the high range, 0.8 dB
under the sign-off's figure, and the `tool:` row `extraction-pre-layout` in
`signoff/pending` keeps this open. The wider CS doubled the gap (0.41 dB on
7b05b02), since the overlap that `pre_layout=0` drops grows with the width.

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

The clean-clone run of b914a43 took 14 minutes for the whole `.ci/run`,
13.0 of them for the peakrange rows and 1.0 for the faults, with eight
benches at once. Its bench times, from the run folders' file times, are
below. The older runs are in `doc/signoff_time.rst`.

| Bench | Runs | Wall time a run |
|---|---|---|
| sweep | 10 | 1.9 to 2.7 min |
| model | 5 | 6.1 to 8.3 min |
| ampm | 1 | 9.0 min |
| cmkick, hd2 | 4, 8 | 1.3 to 3.2 min |
| model_gain, stability, startup, idle, unbiased | 37 | 0.8 min or less |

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
`signoff run signoff/ps_core.toml`).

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
