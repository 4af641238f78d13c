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
sg13_hv PMOS mirror on vdd_pa, and a small PMOS switch adds an 8 uA bleed in
the low range. Its sg13_lv cascode sits in an isolated p-well tied to its
source, to keep its drain-to-bulk swing within the rated pair, and its gate
is held at 0.97 vdd_driver through a long rhigh resistor with 14 fF from
drain to gate. A 20 kohm and 0.5 pF filter to vss on the range pin keeps a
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
clone of commit 7b05b02 (2026-12-24, exit 0 after 21.3 minutes, the last
6 of them beside three bracket sweeps, pytest 89 passed, SIGNOFF OPEN for
peakrange and SIGNOFF PASS for ps_core). That run predates the present
passives and sweep. Its centre-tapped windings had Q = 10 on each half's own
self-inductance (Q = 15 for the choke and 19 for the balun windings), and its
sweep's top level, where the top-level peak rows are read, was -5 dBm
available, past P1dB at every corner. The other peaks are read at P1dB. A
row with two ranges or several samples gives its worst figure at each corner,
and AM-PM, its ratio, quiescent power and HD2 are specified at tt alone. The
stability and kick rows are described in `doc/stability.rst`, and every row
that missed is listed in `signoff/pending`.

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

The sg13_lv peak at P1dB sits in the driver's cascode drain to source, and it
still misses at tt, slow_cold and fast in the high range and at tt and fast
in the low range. The attempts at it, and what the gate trap changed against
the run of 90e309f, are in `doc/attempts/corners.rst` (attempts 7 to 9). The
planted faults are each caught. The range switch reversed raises pq_lo, one
half of the interstage choke wound the other way fails model_gain_hi, and a
missing gate contact in the drawn core fails LVS. The drawn core passes
Magic's DRC and the kit's KLayout deck, matches its schematic in netgen, and
keeps its drain straps at 0.124 ohm at the high corner against a 0.2 ohm
budget for one segment (`doc/ps_core_layout.png`).

### Margins

The project aims at these margins over the specification's limits. The
figures, from the same run, are the worst of both ranges where a row has two.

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
kit model's overlap and fringe capacitance that Magic puts back only in part,
and `make bracket` reruns the sweep at `pre_layout=1`, which counts Magic's
share twice (`doc/design_review.rst`, F5). These figures come from one
`signoff sim` over both ranges on 7b05b02 (three runs at once, beside the CI
run above).

| Figure | Corner, range | pre_layout=0 (sign-off) | pre_layout=1 |
|---|---|---|---|
| P1dB | slow, high | +10.15 dBm | +9.74 dBm |
| P1dB | slow, low | +4.67 dBm | +4.38 dBm |
| PAE | fast_hot, high | 17.2 % | 17.4 % |
| P1dB | fast_hot, high | +11.75 dBm | +11.82 dBm |
| Gain | fast_hot, high | 19.88 dB | 19.33 dB |
| sg13_lv peak at P1dB | fast, high | 1.393 V | 1.383 V |
| sg13_lv peak at P1dB | fast, low | 1.368 V | 1.362 V |

At `pre_layout=1` P1dB at slow misses +10 dBm in the high range, and the
`tool:` row `extraction-pre-layout` in `signoff/pending` keeps this open.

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
ties were run before the gate trap, with the choke at 3.40 nH
(`doc/attempts/ground_tie.rst`, which also lists the ties that the PA stands).

## Behavioural model

`model/peakrange_pa_model.va` is a Verilog-A envelope model of the packaged
PA from tx to ant, for the radio's own simulations and for records too long
for transistors, with one parameter set for each corner and range. The
`model` bench fits it from two block runs of the extracted design and checks
its P1dB against the transistors' in the high range only, and `model_gain`
gives its small-signal gain. It holds for a carrier at f0 with a slow
envelope and from -25 to -3 dBm available, above which its supply currents
read high, and its AM-PM reads a few degrees off the transistors'. It is an
envelope model, not the physical model first planned. Its equations, fit and
limits are in `doc/behavioural_model.rst`.

## Sign-off time

The clean-clone run of 7b05b02 took 21.3 minutes for the whole `.ci/run`,
18.7 of them for the peakrange rows and 1.6 for the faults. Its bench times
were not recorded, so the table gives those of the clean-clone run of
243f492, before the cmkick bench. The older runs are in `doc/signoff_time.rst`.

| Bench | Runs | Wall time a run |
|---|---|---|
| sweep | 10 | 3.4 to 4.6 min |
| model | 5 | 10.0 to 12.3 min |
| model_gain | 5 | 0.7 to 1.1 min |
| ampm | 1 | 17.9 min |
| hd2 | 8 | 1.8 to 2.3 min |
| stability, startup, idle, unbiased | 32 | 0.1 min or less |
| model_gain under the choke fault | 5 | 0.6 min |
| idle under the range-switch fault | 1 | under 0.1 min |

## Set up and run

| Target | What it does |
|---|---|
| `make venv` | builds the Python environment under `build/venv` (numpy, scipy, scikit-rf, matplotlib, pytest) |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/` |
| `.ci/run` | the CI script, which runs `make test` on a clean build |
| `make sim RANGE=hi` (or `lo`) | runs the sweep, stability and idle benches at tt in that range, printing their figures |
| `make corners RANGE=hi` (or `lo`) | runs the same benches and the startup bench over the five corners |
| `make bracket` | runs the sweep at slow, fast and fast_hot on the extraction at `pre_layout=1`, one range at a time |
| `make mc` | runs the hd2 bench at tt and the sweep at slow and fast_hot over eight fixed-seed mismatch samples (`doc/mismatch.rst`) |
| `make layout`, `make pex`, `make layout-plot` | draws the power-stage core and runs Magic's DRC (KLayout's and the LVS run in `signoff`), extracts it and runs its block bench on the extraction, and redraws `doc/ps_core_layout.png` |
| `make model`, `make model-sweep` | compiles the behavioural model, then fits it at every corner in both ranges and records its AM-AM, AM-PM and two-tone IM3 in `doc/model_sweep.rst` (not run in CI) |
| `make datasheet` | writes `doc/datasheet.rst` and its plots from the last whole `signoff run`, making one first if there is none |
| `make crossings` | runs every block bench at the crossings of the operating ranges (`doc/crossings.rst`, not rerun on this design) |

`signoff sim --at range_hi=0` judges the high-range rows too, so `make sim`,
`make corners` and `make bracket` judge each range's rows with
`peakrange.range_rows` (a `tool:` row in `signoff/pending`) and fail where one
misses or has no figure.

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
| `doc/` | design review, design failures, stability, the behavioural model and its sweeps, mismatch, crossings, sign-off time, the datasheet, attempts at missed limits, the layout plot |
