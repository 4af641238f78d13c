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
 iref ─► bias ─► vg_driver, vg_pa, vcas (tracks vdd_pa and the hv threshold), vlin
```

## Results

RESULTS_TABLE

## Set up and run

```
make venv          # Python environment under build/venv (numpy, scipy, scikit-rf, matplotlib, pytest)
make test          # pytest, then signoff run on every configuration in signoff/
```

`make sim RANGE=hi` (or `lo`) runs the sweep, stability and idle benches at the
typical corner and prints their figures. `make corners` runs the same benches
with the startup bench over the five corners, and `make mc` runs the hd2 bench
over eight fixed-seed mismatch samples. CI runs `.ci/run`, which calls
`make test` on a clean build.

## Tools

| Tool | Used for |
|---|---|
| xschem | leaf-cell schematics, netlisted in the build with the kit's `xschemrc` |
| ngspice 45 | every bench, one thread a run |
| signoff | the project's sign-off (`signoff run signoff/peakrange.toml`) |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest | the `peakrange` measurement package and its tests |
| IHP SG13G2 kit under `$PDK_ROOT` | device models (PSP103 through OSDI), resistors and MIMs |

`signoff` is the tool that decides. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: driver, power_stage (with ps_segment), linearizer, bias, range_select |
| `top/` | hand-written SPICE levels `peakrange_core` and `peakrange_pa`, and the lumped choke and baluns |
| `benches/` | ngspice decks for the specification's figures, the package model, and `blocks/` for one short bench a cell |
| `peakrange/` | measurement code read by the benches' post scripts |
| `tests/` | pytest cases for that code, inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, attempts at missed limits |
