Design failures
===============

Each entry gives the symptom, the cause, the fix and the run that showed it.

Power-stage segments missing from the netlist
---------------------------------------------

Symptom
   ``build/cells/power_stage.spice`` held ``xp1 - ps_segment IS MISSING``
   comments in place of the eight segments, and ngspice still ran.
Cause
   xschem looks up ``ps_segment.sym`` on its library path, which the kit's
   ``xschemrc`` sets to the kit's own folders only.
Fix
   The Makefile appends ``cells/`` to ``XSCHEM_LIBRARY_PATH`` and fails the
   netlist target when the word ``MISSING`` appears in the output.
Run
   ``make build/cells/power_stage.spice`` before the fix.

Kit not found by plain ngspice
------------------------------

Symptom
   ``Could not find library file cornerMOSlv.lib`` and an osdi load error
   pointing into another kit's folder.
Cause
   The shell's ``PDK`` named another kit, and the kit's ``.spiceinit`` builds
   its search path from ``$PDK``.
Fix
   The Makefile, ``.ci/run`` and every block run export
   ``PDK=ihp-sg13g2``.
Run
   The first linearizer bias sweep of ``benches/blocks/power_stage.sp``.

AM-PM gets worse as vlin rises
------------------------------

Symptom
   In the power-stage block bench the phase excursion up to 1 dB of
   compression was 16.6 degrees with vlin at 0.7 V, 18.8 degrees at 0.8 V
   and 25.0 degrees at 0.9 V, against 23.1 degrees without the linearizer.
Cause
   With the PMOS gate near vg_pa, a higher vlin biases the PMOS deeper into
   inversion, where its capacitance is flat, so it no longer falls while the
   NMOS gate capacitance rises.
Fix
   vlin is set lower (see the bias cell). The ratio is still above 0.5 and
   ampm_ratio stays on the pending list with its figure.
Run
   ``benches/blocks/power_stage.sp`` at tt with ``vlin`` = 0.7, 0.8 and
   0.9 V, the high range only.

Interstage and baluns off tune with the real transistors
--------------------------------------------------------

Symptom
   The first whole-PA AC run peaked at 19.2 dB at 2.66 GHz, with 14.6 dB and
   an S11 of -1.4 dB at 2.4 GHz.
Cause
   The lumped passives were sized from estimated capacitances. The driver's
   input is about 416 - j197 ohm differential and the drains carry about
   0.9 pF differential.
Fix
   The output balun was retuned for 80 ohm at the drains with that
   capacitance absorbed, and the choke and input balun were retuned for
   flat gain and S11 under -20 dB in band. Small-signal gain is now 23.9 dB
   at 2.44 GHz.
Run
   A small-signal AC run of ``peakrange_pa`` at tt with the package.

Peak-voltage figures lost on the node gnd
-----------------------------------------

Symptom
   The sweep's post script stopped with ``node gnd was not saved`` after it
   had printed P1dB, gain and PAE, so every peak row read as not measured.
Cause
   ngspice reads a node named ``gnd``, at any level of the hierarchy, as the
   ground node 0, so the saved vector does not exist. The same rule means
   the two bond wires of the ``gnd`` pin are shorted out in every bench,
   and the driver, bias and input balun return to an ideal ground.
Fix
   The device walker maps ``gnd`` to node 0 at every level, with a test.
   The ideal ``gnd`` return is still in the benches and stands on the
   pending list until the cells' ground port is renamed.
Run
   ``signoff sim signoff/peakrange.toml sweep --corner tt --at range_hi=1``.

Oscillation near 2.8 GHz once vss had its bond wires
-----------------------------------------------------

Symptom
   After the driver-side ground port was renamed from ``gnd`` to ``vss``,
   so that it returns through its two bond wires instead of the ideal node
   0, the stability bench at tt, high range, gave a differential K of
   -0.625 at 2.83 GHz, abs(delta) 5.93 and an S11 of -11.1 dB, where the
   ideal ground had given K 6.17 and S11 -23.1 dB. The sweep still ran
   (gain 20.5 dB, P1dB +13.05 dBm) but its sg13_lv peak rose to 1.60 V.
Cause
   The output balun's secondary returned to ``gnd_pa``. Its current bounced
   the power-stage ground, the capacitance between the two grounds (the bias
   cell's vcas decap is one part of it) carried that into ``vss``, and the input balun, returned on ``vss``,
   added it to the input. Runs of the same deck with one return made ideal
   at a time located it: an ideal ``gnd_pa`` or an ideal input return each
   gave K above 7, while an ideal driver, bias or driver decap did not.
Fix
   The output balun's secondary returns through a pad of its own,
   ``gnd_ant``, beside ``ant``. ``gnd_pa`` keeps its three pads and ``vss``
   its two. At tt, high range, K is then 7.69 differential and 1.67 common
   mode (at 10 GHz), abs(delta) 0.849, S11 -20.5 dB, and the sweep gives
   22.26 dB of gain, +12.87 dBm P1dB, 21.1 % PAE and an sg13_lv peak of
   1.42 V (the driver cascode's drain to source).
Run
   ``signoff sim signoff/peakrange.toml stability --corner tt --at range_hi=1``
   and the same for ``sweep``, before and after, and the located cases as
   edited copies of that stability deck run by ngspice alone.

Start-up windows ended on a disturbed sample
--------------------------------------------

Symptom
   Seven of the ten startup runs of the first whole sign-off run printed no
   ``settle_us``, although at tt in the low range i(vpa) was 3.2701 mA at
   1 us against 3.2701 mA at the operating point.
Cause
   Each window ran up to the first sample of the next disturbance, where the
   50 mV supply step's decap charging current is already flowing.
Fix
   ``peakrange.settle`` ends each window on its last quiet sample, with a
   test whose record settles before a following step. All ten runs now
   print, from 0.36 us (fast) to 0.48 us (slow_cold, high range).
Run
   ``signoff sim signoff/peakrange.toml startup --corner CORNER --at range_hi=R``
   for the five corners and both ranges.

Extracted core unstable from its drain-to-source wiring
-------------------------------------------------------

Symptom
   With ``ps_core`` simulated from its first extraction, the stability bench
   at tt, high range, gave a differential K of -43.2 at 4.0 GHz, and the
   output reflection reached 1.195 at 2.88 GHz. The schematic core had given
   K 1.61 and an S11 of -23.7 dB.
Cause
   The Metal5 drain plate over each cascode lay over the Metal4 strips of
   the cascode's source (the mid node), with drain and mid strips 0.5 um
   apart on Metal4. Each segment's drain coupled 127 fF to its own source,
   which turns the cascode into a common-gate Colpitts stage with the balun
   as its tank. Removing only those capacitors from the extracted netlist
   gave K 29.9.
Fix
   The drawing was changed so that no mid metal lies under drain metal. Mid
   leaves each row sideways on Metal3 and Metal4, drain and mid bars are 4 um
   apart, and the cascodes are contacted over the middle half of each finger.
   The coupling is now 24.1 to 24.3 fF a segment, and K is at least 10 in
   the differential mode at every corner and range.
Run
   ``signoff sim signoff/peakrange.toml stability --corner tt --at range_hi=1``
   with each extraction, and the same deck run by ngspice with the coupling
   capacitors taken out.

Stale power-stage netlist in the crossings run
----------------------------------------------

Symptom
   After ``power_stage`` became a SPICE level, the crossings run of
   ``benches/blocks/power_stage.sp`` printed hundreds of errors such as
   ``RHS "v(xps.xcore.mid_p1)" invalid``.
Cause
   The old xschem netlist ``build/cells/power_stage.spice`` was still in the
   build folder and came first on ngspice's source path, so the bench ran the
   old segments.
Fix
   The file was removed. A clean build (``make clean``, as in CI) never has
   it.
Run
   ``make crossings`` in the working tree.

Sweeps timed out on the extracted core
--------------------------------------

Symptom
   With ``ps_core`` simulated from Magic's extraction, every sweep run of a
   whole ``.ci/run`` stopped at its 20 minute limit after the operating
   point, so no sweep row had a figure.
Cause
   Magic writes every finger as a device of its own, 680 transistors in
   place of 16, and each PSP instance costs time at every step.
Fix
   ``peakrange.fingers`` merges the parallel fingers of the extraction (same
   terminals, model and parameters) into one device with the widths, areas
   and perimeters added, keeping every extracted capacitor, and the core's
   ``extracted`` key names that netlist. A sweep then took about 12 minutes
   with eleven runs sharing eight cores.
Run
   ``HOME=$(mktemp -d) bash .ci/run`` in fresh clones of commits 76783d8
   (the sweeps timed out and the run was stopped) and 8b378f3 (merged).

AM-PM lost in the power-stage block bench
-----------------------------------------

Symptom
   ``benches/blocks/power_stage.sp`` printed no AM-PM at any crossing, and
   ``ampm_ratio`` stayed empty.
Cause
   ngspice's ``compose`` reads a list whose later entries are negative as
   one subtraction, so the phase vector collapsed to a scalar.
Fix
   The phases are stored 360 degrees up and taken down after ``compose``.
   The second crossings run printed every AM-PM figure with no error.
Run
   ``make crossings``, first and second runs (``doc/crossings.rst``).

Behavioural model unknown to ngspice
------------------------------------

Symptom
   ngspice printed ``Unknown model type peakrange_pa_model - ignored`` and
   ``Unable to find definition of model pa``, and ran nothing.
Cause
   The ``osdi`` command in a ``.control`` block runs after the netlist has
   been parsed, so the model card names a device type that is not loaded yet.
Fix
   The decks load the compiled model with ``pre_osdi`` in the ``.control``
   block, which ngspice runs before it parses the netlist.
Run
   ``ngspice -b -n`` on a single-tone deck of the model with ``osdi`` in
   place of ``pre_osdi``.

Two-tone levels of the behavioural model read low
-------------------------------------------------

Symptom
   In the model's two-tone sweep every source tone read about 0.03 dB below
   its planned power (-29.027 dBm against -28.994 dBm).
Cause
   The record was resampled onto the FFT grid by linear interpolation, which
   at 32 points a carrier cycle attenuates every tone.
Fix
   ``peakrange.model_sweep`` resamples each beat period with a cubic spline.
   The tones then read within 0.001 dB of plan.
Run
   ``python -m peakrange.model_sweep`` on ``tests/cases/model_parameters.json``.

Model two-tone sweep too slow, and IM3 set by the time step
-----------------------------------------------------------

Symptom
   At 32 points a carrier cycle one parameter set took 58 s, most of it in
   the two-tone transient, where ten sets must take under 10 minutes. At 16
   points a cycle with the steps held (below) it took 26 s, but IM3 was up to
   0.42 dB away from the equations.
Cause
   ngspice's truncation-error control added about a fifth more steps than
   the 16 points a cycle asked for (2.40 million rows for 1.98 million). The
   quadrature signal is a trapezoidal derivative, whose amplitude is high by
   (omega h)^2 / 12, and IM3 near its null follows that error. Its gap to the
   equations fell as h^2 (0.74, 0.41, 0.18, 0.10 and 0.03 dB at 12, 16, 24,
   32 and 64 points a cycle, five levels around the null).
Fix
   The model decks set ``trtol=50``, which holds every step at the maximum
   step, and the two-tone sweep runs at 24 points a cycle. One set then took
   35 s and IM3 is within 0.18 dB of the equations.
Run
   ``python -m peakrange.model_sweep`` on ``tests/cases/model_parameters.json``,
   and the same levels rerun at each step size.

Model supply current negative at zero drive
-------------------------------------------

Symptom
   The first fit of the model's vdd_pa current at tt gave ipa0 = -2.2 mA,
   so the model drew a negative current with no drive, and its small-signal
   DC power was 29.8 mW against 25.0 mW for the transistors.
Cause
   The current was a quadratic in the gate amplitude. The class-AB stage
   draws 6.45 mA idle, rises steeply to 10.2 mA at 0.36 V and then almost
   linearly, which a quadratic through the driven levels can't follow
   down to zero.
Fix
   The power-stage run reads the idle current from its operating point and
   adds it as a level at zero drive, and the current became
   i0 + i1 x^2/sqrt(x^2 + k^2) + i2 x^2, flat below the knee k. At tt the
   model's small-signal DC power is then 24.9 mW against 25.0 mW.
Run
   ``signoff sim signoff/peakrange.toml model --corner tt,slow`` on commit
   fb29b37, and the same fit refitted with the knee.

Choke fault uncaught once the model's fits were made strict
-----------------------------------------------------------

Symptom
   ``signoff run`` failed its faults check: under ``choke_halves_opposed``
   the model bench gave the model's gain at three corners (0.35 to 3.53 dB,
   against 14 dB) but no figure at tt and fast, because the power-stage fit
   stopped on a bound (p at 0.5 at tt, e at 8 at fast), so no item of
   ``model_gain_hi`` went from pass to fail.
Cause
   With the interstage tuned near 4.2 GHz the gates swing little, the power
   stage does not compress within its span, and vsat and p are then free. The
   bound check refused every fit that rested on a bound, whether the levels
   could see that parameter or not.
Fix
   A parameter on a bound is refused only if pinning it a tenth of its range
   inside, with the rest refitted, raises the rms residual by 0.005 dB or
   0.1 degree or more. The stored block runs of the fault at tt, fast and
   slow and all fifteen stored runs of the unpatched design then fit.
Run
   ``HOME=$(mktemp -d) bash .ci/run`` on a fresh clone of d8bb01b (exit 2,
   SIGNOFF FAIL on faults only), and ``python -m peakrange.model refit`` on
   the stored runs.

Range pin gates over their rating at full drive
-----------------------------------------------

Symptom
   At P1dB the range inverter's pair and the bias's range switch reached
   1.36 V at tt and 1.53 V at fast_hot, gate to source and gate to bulk,
   against 1.32 V, with the range pin at vdd_driver.
Cause
   The range pad sits on its bond wire and holds the board's level at RF,
   while vss bounces by about 0.1 V at full drive, so every gate on the pin
   sees vdd_driver plus the bounce.
Fix
   A 20 k and 0.5 pF filter to vss on the range pin inside the core makes the
   gates follow vss, and with the 740 k pull-down the pin sits 3 % under
   vdd_driver. The range inverter, whose pair spans vdd_driver with the
   supply's ripple on top, is on sg13_hv devices.
Run
   Sweep decks of commit 52c9740 run by ngspice at tt and fast_hot, high
   range, then the same with the filter (scratch runs, 2026-12-23).

Driver with an sg13_hv cascode
------------------------------

Symptom
   Gain fell from 21.6 to 8.6 dB at tt and to -6.3 dB at slow.
Cause
   On the same gate divider (0.91 vdd_driver) an 80 um sg13_hv cascode needs
   0.99 V of Vgs at 3 mA, so the driver CS was left 0.09 V of drain and ran in
   triode.
Fix
   The sg13_lv cascode was kept, in an isolated p-well on its own source, so
   its gate can sit at 0.97 vdd_driver and follow part of the drain.
Run
   Sweep decks of the cells of commit 5d31073 with the cascode as sg13_hv,
   tt, slow and fast_hot, high range (scratch runs, 2026-12-23).

Driver cascode gate that follows too much of the drain
------------------------------------------------------

Symptom
   With 70 fF from drain to gate (a third of the swing), P1dB at slow fell
   from 10.03 to 6.97 dBm in the high range and to 1.19 dBm in the low range.
Cause
   The gate falls with the drain at the current peak as well, and its source
   pulls the driver CS into triode (0.07 V of drain at P1dB), so the driver
   clips before the power stage.
Fix
   14 fF with the gate's DC at 0.97 vdd_driver. The peak of the cascode's
   drain to source is then shared less evenly, which the peak_lv rows see at
   fast_hot.
Run
   Sweep decks of the cells of commit 5d31073 with an ideal vcas at slow,
   tt and fast_hot (scratch runs c1, c2, d1 to d3, 2026-12-23).

Bias cell: cascode feed, bleed switch and the bench's stack sweep
-----------------------------------------------------------------

Symptom
   Three faults of the first tries at the new vcas generator: the cascode
   bias current fed from ph_gate alone moved from 23.0 to 25.8 uA over the
   corners; at slow_cold the zero-supply operating point failed gmin and
   source stepping and fell back to a transient one; and the bench's DC
   sweep of the stack gave 338 gmin notes and 43 s a run.
Cause
   ph_gate's own current moves from 6 to 10 uA over the corners. The 1 um by
   0.13 um bleed switch left a node with no DC path while unpowered. The DC
   sweep solved the unpowered cell at every step.
Fix
   The stack is fed from pr_gate with a 2 uA start-up from ph_gate (24.2 to
   25.0 uA), the bleed switch is 2 um by 0.26 um, and the bench ramps the
   stack's gate in the transient. The new offset (an sg13_hv PMOS against an
   sg13_lv NMOS) does not hold at the skewed MOS corners, which the sign-off
   does not run: the CS drain at 43 mA is 0.291 and 0.388 V at mos_sf and
   mos_fs against 0.407 and 0.410 V for the old divider.
Run
   ``benches/blocks/bias.sp`` at the five corners and the crossings, on the
   commits recorded in ``doc/attempts/bias_vcas.rst``.

Oscillation with gnd_ant tied to the other grounds
--------------------------------------------------

Symptom
   With a 1 pF or 20 ohm tie from gnd_ant to gnd_pa or vss, the differential
   K fell to -0.80 at 2.85 GHz (tt, high range, extracted core), with S11 and
   S22 above 0 dB near 3 GHz.
Cause
   The input balun's primary, its match capacitor and the tx pad's
   capacitance returned on vss, which the tied output current bounced, so the
   bounce sat in series with the input.
Fix
   Those three return on gnd_tx, two pads beside tx, and K stays above 1 with
   every tie.
Run
   ``signoff sim signoff/peakrange.toml stability --corner tt --at range_hi=1``
   on the commit that added gnd_tx, and the edited decks of
   ``doc/attempts/ground_tie.rst``.

Model fit refused at fast_hot after the re-centring
---------------------------------------------------

Symptom
   The model bench gave no figure at fast_hot: the stage fit's phase residual
   was 1.09 deg rms against its 1.0 deg limit, so model_p1db and
   model_gain_hi had no value there and the choke fault could catch nothing.
Cause
   The stage that failed was the driver, not the power stage. Relative to its
   smallest level, the driver's phase over the seven levels at fast_hot reads
   0, 3.19, 2.16, 1.58, 2.55, 4.14 and 5.87 deg: it rises, dips and rises
   again. The form c1 w + c2 w^2 has one turning point in w, so it can't
   follow that, and its best fit missed by 1.09 deg rms.
Fix
   A cubic term c3 w^3 in each stage's phase (parameters c3_1 and c3_2 in the
   Verilog-A model and in ``peakrange.behaviour``). Refitted from the same raw
   files, the driver fits to 0.040 deg rms and the power stage to 0.003 deg
   rms. The fit's limits are unchanged. A test case fits a stage whose phase
   rises, dips and rises again. The model bench rerun alone at fast_hot then
   gives a model P1dB of +11.73 dBm against the transistors' +11.67 dBm
   (error +0.06 dB) and a model gain of 19.37 dB.
Run
   ``signoff run signoff/peakrange.toml -j 8`` on branch a1 at 2cff021 showed
   it. The fix was checked by ``python -m peakrange.model refit`` on that
   run's fast_hot folder and by the model bench run at fast_hot on 0cb1582
   with that run's header and netlists.

Block benches miss at the crossings after the re-centring
---------------------------------------------------------

Symptom
   With vcas taken from the bias cell, ``make crossings`` gave three misses.
   The driver bench's own 1 dB point is 0.496 V a side at slow_cold against
   the 0.55 V it must swing. The power_stage bench's sg13_lv pairs reach 1.38
   to 1.40 V at slow_cold and ss_bcs at its top drive level. Its input tank
   sits at 2.0 GHz at fast_hot_low, where its gain falls to 6.75 dB.
Cause
   Not settled. The driver bench mirrors its own 75 uA rather than the bias
   cell's feed. The power_stage bench holds vlin at an ideal 0.7 V and keeps a
   choke that was not retuned for the linearizer, and it reads its peaks at
   its top drive level rather than at compression.
Fix
   Open and listed under ``crossings`` in ``signoff/pending``. The whole-PA
   rows, which use the real feeds, meet P1dB and gain at every corner.
Run
   ``make crossings`` on 88950ee (``doc/crossings.rst``).

Device peaks read past P1dB
---------------------------

Symptom
   ``peak_lv_hi`` read 1.440 V at fast_hot and ``peak_lv_lo`` 1.327 V at
   fast, both from levels past P1dB, with the core extracted. Read at P1dB
   the same corners give 1.364 V and 1.252 V.
Cause
   The sweep's post script took the largest rated-pair voltage over the
   whole level after the one that brackets 1 dB of compression.
Fix
   Each level's peak is taken over its two settled measuring windows, and the
   peak at P1dB is interpolated between the two bracketing levels as PAE is.
   The top level's peak is printed beside it as ``peak_lv_top_v``.
Run
   ``signoff sim signoff/peakrange.toml sweep --corner slow,fast_hot --at
   range_hi=1`` on 3d25f27 gives 1.364 V at P1dB and 1.440 V at the top
   level at fast_hot. The low range's figures are from the clean-clone CI
   run of 243f492.

A level difference read as exactly zero
---------------------------------------

Symptom
   The range_select bench printed ``vcas_minus_vcas_sw_high_v`` and
   ``vcas_drop_low_to_high_v`` as exactly 0 at every crossing.
Cause
   ngspice's ``meas`` results carry seven digits, so two 1.470725 V levels
   differing by less than a microvolt subtract to zero.
Fix
   The bench takes the levels that it subtracts as means of the samples in
   the control script, at full precision.
Run
   ``make crossings`` on 88950ee, and the range_select bench on 778e9b0.

The driver bench hid its load
-----------------------------

Symptom
   With the real power stage (schematic cells) behind the PA's interstage
   choke, the driver's own 1 dB point falls 0.80 to 2.19 dB under the gate swing that the
   power-stage gates carry at the PA's 1 dB point, at every crossing. The
   old bench had passed every column but slow_cold.
Cause
   The bench loaded the driver with 0.55 pF and 3 k into 10 pF a side,
   two uncoupled 7.08 nH choke halves and its own 75 uA mirror. The driver
   compresses before the power stage, which still expands at that drive, so
   the driver sets the PA's P1dB.
Fix
   The bench drives the PA's choke, ``power_stage`` with the linearizer and an
   80 ohm load, all biased from the bias cell. The driver's shortfall is
   listed under ``crossings`` in ``signoff/pending``. The whole-PA P1dB rows
   hold at every corner.
Run
   ``make crossings`` on b1f1f3d (``doc/crossings.rst``).

Ampm levels too short for the plateau finder
--------------------------------------------

Symptom
   The ampm bench with 40 ns levels gave no figure: ``found 1 levels in the
   envelope, need at least 3``.
Cause
   ``peakrange.post.plateaus`` dropped every level shorter than 50 ns, which
   was meant only to skip the 2 ns edges.
Fix
   The shortest level is 30 ns, which still holds the ampm bench's two
   10 ns measuring windows.
Run
   ``signoff sim signoff/peakrange.toml ampm --corner tt --at hold=4e-8``
   with the 40 ns ampm deck and the 50 ns plateau minimum, before 3d25f27.

make sim RANGE=lo stopped after the sweep
-----------------------------------------

Symptom
   ``make sim`` stopped at the first bench whose ``signoff sim`` verdict
   failed, so in the low range its stability and idle benches never ran.
Cause
   ``signoff sim --at range_hi=0`` judges every row of its benches at that
   range, so p1db_hi_typical, p1db_hi and pae_hi were held to the low range's
   figures and reported missed.
Fix
   ``make sim`` runs the three benches in one ``signoff sim`` and then judges
   only the rows of its own range with ``peakrange.range_rows``. A row of that
   range without a figure fails. This stands in for signoff's own verdict and
   is listed as a ``tool:`` row in ``signoff/pending``.
Run
   ``signoff sim signoff/peakrange.toml idle --corner tt --at range_hi=0`` on
   7ab9a44 judges pq_hi, a high-range row, at range_hi=0. ``make sim
   RANGE=hi`` and ``make sim RANGE=lo`` in clean clones of 243f492 exit 0
   with every row of their range met. In the high range ``signoff sim``
   itself still reports pq_lo missed (20.51 mW against 15 mW), the same rule
   the other way.

Whole sign-off run timed out on a shared machine
------------------------------------------------

Symptom
   ``signoff run signoff/peakrange.toml -j 8`` of 7ab9a44 ended SIGNOFF FAIL.
   Three sweeps stopped at their 30 minute time-out, the ampm run and four
   model runs at 60 minutes, so their rows had no figure and the choke fault
   counted as uncaught.
Cause
   Six levels of 200 ns made each sweep 1200 ns of carrier at a 3 ps step,
   and up to nine other simulations shared the 8 cores, so the sweeps that
   finished took 23 to 30 minutes.
Fix
   Levels held only as long as their settling needs (``doc/signoff_time.rst``),
   and the choke fault on ``model_gain``. The clean-clone runs of 243f492 and
   04b1b03 take 24.2 and 25.4 minutes for the whole CI.
Run
   The whole run of 7ab9a44 on 2026-12-24 (2 h 04 min, 497 CPU-minutes).

Common-mode ports set the power stage's bias
--------------------------------------------

Symptom
   With the common-mode ports moved to the power-stage gates and drains, the
   common-mode two-port's forward and reverse transmissions agreed within
   0.1 dB from 1 to 10 GHz, as for a passive network.
Cause
   The ideal mode splitter couples the port's 50 ohm to the pair at DC, so
   the operating point held the gate pair's mean near 0 V (gate_p at 2.5 mV)
   and the stage was off. At the drains the port drew about 35 mA from
   vdd_pa through the output balun, which it had also done when the input
   port sat on the driver inputs.
Fix
   A 1 F block between each common-mode port and its splitter. At tt in the
   high range the forward transmission is then -3.0 dB and the reverse
   -10.5 dB at 2.44 GHz.
Run
   ``signoff sim signoff/peakrange.toml stability --corner tt --at
   range_hi=1`` with the ports on the gates and no block, and the same run's
   deck with ``op`` and ``print v(gate_p)`` added.

AM-PM over its limit once the bond wires were coupled
-----------------------------------------------------

Symptom
   With the package's bond wires coupled and the second gnd_ant pad, AM-PM
   at tt rose from 6.96 to 8.64 degrees against the specification's 8, and
   to 10.85 degrees with the input match retuned (cpri_w 16 um, csec_w
   12.5 um). P1dB at slow rose from +10.07 to about +10.25 dBm.
Cause
   The coupled wires change the loops at tx and ant, and the retuned match
   changes the driver's source, which moved the interstage tank with the
   linearizer from 2.44 to 2.51 GHz. AM-PM falls as that tank moves under
   the carrier, while P1dB at slow falls with it.
Fix
   The input match keeps its widths and the choke goes from 3.28 to
   3.40 nH, which sets the tank at 2.39 GHz: AM-PM 7.58 degrees and a ratio
   of 0.44 at tt, P1dB +10.04 dBm at slow. At 3.55 nH AM-PM is 6.43 degrees
   but P1dB at slow +9.70 dBm.
Run
   The CI run of adb03ac (8.81 degrees, ampm_hi failed), then copies of the
   ampm and sweep run decks of ``signoff sim`` with the match and the choke
   edited, run by ngspice alone.

Start-up read as unsettled on one sample of the next step
---------------------------------------------------------

Symptom
   The startup row had no figure at fast in the low range: vpa "not within
   2% of 3.681 mA by 6.100 us", although the vdd_pa current sat within
   0.02 % of its operating point from 1 us on.
Cause
   The quiet window before the 50 mV step at 6.1 us ended on the last sample
   whose supply was still within tolerance. With the new package the time
   step put one sample a few picoseconds into the 1 ns ramp, where the
   supply had barely moved but the decap's charging current had already
   arrived.
Fix
   Each window ends 2 ns before the first sample that is out of tolerance,
   with a test that puts a sample 5 ps into a ramp.
Run
   The clean-clone CI run of 5bd3a8a (startup at fast, range_hi=0).

AM-PM over its limit with 10 pF of gate coupling
------------------------------------------------

Symptom
   With the gate trap, 10 pF of coupling a side and the choke at 2.40 nH,
   AM-PM at tt was 9.63 degrees and its ratio 0.594, against 8 and 0.5. The
   circuit without the linearizer moved only from 17.2 to 16.2 degrees.
Cause
   The coupling capacitor is in series with the CS gate, so a larger one
   passes more of the gate capacitance's change with drive to the tank, and
   the linearizer no longer matches it. A longer choke brings AM-PM back but
   lowers P1dB at slow (+9.82 dBm at 2.50 nH).
Fix
   The coupling stays at 5 pF and the choke goes to 2.45 nH (6.97 degrees,
   ratio 0.433, P1dB +10.15 dBm at slow).
Run
   The whole ``signoff run`` of the uncommitted change on ae1c3e6 (ampm_hi
   and ampm_ratio failed), then copies of its ampm and sweep decks edited and
   run by ngspice alone (``doc/attempts/corners.rst``, attempt 8).

Ideal trap capacitors flattered P1dB at slow
--------------------------------------------

Symptom
   The scratch runs of the trap gave +10.49 dBm at slow, high range, and the
   same circuit built with the kit's MIMs +10.25 dBm.
Cause
   The scratch decks used ideal 0.3 pF capacitors. The slow corner runs the
   MIMs at ``cap_wcs``, whose higher capacitance lowers the interstage tank,
   and P1dB at slow falls as the tank moves down.
Fix
   Every trap and coupling choice after that was run with ``cap_cmim``
   instances.
Run
   Run set t30c82 against the whole ``signoff run`` of the same change
   (``doc/attempts/corners.rst``, attempt 8).

A wider Mref starved every current taken from pr_gate
-----------------------------------------------------

Symptom
   With the CS segments at 102 um and Mref widened from 5 to 6.7 um alone,
   quiescent power at tt fell to 18.79 and 11.82 mW (from 20.52 and 13.61)
   and the gain at slow to 17.17 dB.
Cause
   Mu and Msk are drawn as one Mref finger, and Mbb and Mlr at Mref's
   density. A wider Mref finger left Mu with a quarter less current, so the
   driver's feed and the vcas generator's currents fell with it.
Fix
   Mu, Msk, Mbb and Mlr scale with Mref (3.35, 3.35, 1.61 and 2.68 um), and
   the driver's current is set by Mdrep alone.
Run
   Scratch sweeps ``a2p1`` and ``K134`` with the idle runs at tt
   (``doc/attempts/compression.rst``, attempt 2).

The redrawn core failed DRC at 24 CS fingers
--------------------------------------------

Symptom
   Drawn at 102 um in 24 fingers, the core gave about 40 M2.a and M2.b
   errors in Magic, and eight M2.a errors at 16 fingers.
Cause
   The guard rings' Metal2 jog ran from the CS ring to the cascode ring on
   the assumption that the CS is the narrower device, which 24 fingers
   reverse. At 16 fingers of 6.375 um the half heights fell between grid
   points, so the generator's gate Metal2 and the drawn gate bars rounded
   apart.
Fix
   The jog runs from the inner ring to the outer one, and both half heights
   are rounded up to the 0.005 um grid.
Run
   ``make layout`` on the redrawn core (DRC and LVS pass, 0 Magic errors).

A wider CS broke AM-PM, and a wider linearizer made it worse
------------------------------------------------------------

Symptom
   With the CS at 102 um and the linearizer as it was, AM-PM at tt was 10.0
   degrees and its ratio 0.617. A linearizer 1.5 times wider gave 12.4
   degrees.
Cause
   The phase rises about 9 degrees between -25 and -16 dBm available, where
   the wider CS's gate capacitance grows, and falls at higher drive, where
   the linearizer acts. A wider linearizer deepens the fall and leaves the
   rise.
Fix
   See attempt 2 in ``doc/attempts/compression.rst`` for the vlin offset
   and choke runs.
Run
   Scratch ampm runs ``L230``, ``A1``, ``A2`` and ``V1`` to ``V4`` at tt.

The wider CS took the common-mode K under 1 with gnd_ant tied
-------------------------------------------------------------

Symptom
   With the 102 um CS, the whole run gave a common-mode K of 0.984 at fast,
   high range, near 2.6 GHz, with gnd_ant tied to vss by 1 pF (``k_tie``)
   and with gnd_tx tied by 0.5 pF (``k_tie_tx``). Without a tie it was
   1.015.
Cause
   The stage's common-mode gain rose with its gm and its Cgd, and the
   cascode gates, decoupled through 10 ohm, were close to an AC ground for
   the common mode.
Fix
   The vcas and vcas_sw decaps sit behind about 30 ohm, with 1.5 pF direct
   on each node. 30 ohm alone put K with every tie at 1.038 or more at every
   corner in both ranges but cost 0.32 dB of P1dB at slow, high range (20
   ohm gave K 1.035 and cost 0.20 dB), and the direct 1.5 pF gave it back
   (+10.55 dBm) with K at 1.061 at fast, high range.
Run
   ``make test`` on fafdcf7 (spec failed on k_tie and k_tie_tx), then
   scratch stability runs ``S0`` to ``S7`` at fast and at every corner.

The hd2 bench found no P1dB in most mismatch samples
----------------------------------------------------

Symptom
   The stretch row hd2_hi was not measured. Five of its eight samples at tt
   printed no HD2, because compression ran only -1.03 to 0.81 dB.
Cause
   The bench's levels (-25, -9 and -6 dBm available) were set for an input
   P1dB near -7.5 dBm. With the 102 um CS the stage expands more, and the
   input P1dB moved to about -6 dBm.
Fix
   A third level at -3 dBm. All eight samples now give HD2 (make mc).
Run
   The clean-clone CI run of f92a3f5.

The sg13_lv peak at fast missed under mismatch
----------------------------------------------

Symptom
   Swept over eight mismatch samples at fast, high range, the sg13_lv peak
   at P1dB was 1.324 to 1.337 V in five samples, against 1.318 V nominal.
Cause
   The peak sits in the driver cascode's drain to source, whose gate
   followed only a fifth of the drain swing, and the samples spread it by
   about 9 mV of sigma.
Fix
   The cascode gate's coupling to the drain went from 14 to 27 fF and its
   DC from 0.97 to 0.98 vdd_driver (``doc/attempts/margins.rst``).
Run
   ``signoff sim signoff/peakrange.toml sweep --corner fast --at
   range_hi=0,1 --samples 8`` on d6d2360.

A scratch ngspice run picked up another kit's models
----------------------------------------------------

Symptom
   A copy of the idle deck run by hand failed with "Unable to find
   definition of model" after OSDI load errors under a sky130A path.
Cause
   The kit's ``.spiceinit`` builds its paths from ``$PDK``, and this
   machine's shell sets ``PDK`` to another kit. The project's make targets
   and CI export ``PDK=ihp-sg13g2``, so only hand runs met it.
Fix
   Hand runs export ``PDK=ihp-sg13g2`` as the Makefile does.
Run
   Scratch idle runs for the Mbsw change on d6d2360.

A scratch run read a netlist that make was rebuilding
-----------------------------------------------------

Symptom
   An ampm run started just before ``make mc`` on a changed driver cell
   could have read either the old or the new ``build/cells/driver.spice``.
Cause
   ``signoff sim`` includes the cells from ``build/cells`` by path, and the
   first step of ``make mc`` rebuilds them.
Fix
   The run was stopped and started again once the netlists were rebuilt.
   Runs on a changed cell start after ``make netlists`` has ended.
Run
   The ampm check of f5b2a73.

Two block-bench sweeps stopped short of their 1 dB points
---------------------------------------------------------

Symptom
   In ``make crossings`` on ee5447c the driver bench's chain sweep and the
   power-stage bench's low-range sweep never reached 1 dB of compression at
   any column, so 17 figures were not printed and ten cells failed on their
   flags.
Cause
   With the 102 um CS the stage expands by 1.3 to 3.5 dB before it
   compresses, and the levels (0.24 V and 3.4 V at the top) were set for the
   68 um stage.
Fix
   Levels up to 0.48 V in the driver bench and 5.8 V in the low range of the
   power-stage bench, the earlier levels kept. No cell fails in the run of
   0f90b60 (schematic cells).
Run
   ``make crossings`` on ee5447c and on 0f90b60.

AM-PM read inside the class-AB expansion
----------------------------------------

Symptom
   The ampm bench gave 6.79 degrees at tt, but read from -40 dBm the same
   circuit gave 10.35 degrees and a ratio of 0.508, both over their limits.
Cause
   The bench's first level, -25 dBm, was already 0.25 dB and about 3 degrees
   into the power stage's expansion, so a third of the phase rise sat in the
   reference. Its 40 ns levels had not settled, and it ran on the extracted
   core, where the row is given on the schematic.
Fix
   The bench reads from -40 dBm, checked against -50 dBm, holds every level
   until it has settled to 0.05 dB and 0.15 degrees over 40 ns, and runs on
   the schematic core. The linearizer was then resized for the stage's own
   phase (``doc/attempts/ampm_small_signal.rst``).
Run
   ``signoff sim signoff/peakrange.toml ampm --corner tt`` on 66477c0.

sg13_lv over its rating at 1.98 V with slow and typical transistors
--------------------------------------------------------------------

Symptom
   At vdd_pa 1.98 V, vdd_driver 1.32 V and -20 C the driver cascode's drain
   to source reached 1.406 V (ss) and 1.348 V (tt) at P1dB. The sign-off
   corners, which run 1.98 V only with fast transistors, gave 1.28 V.
Cause
   The cascode's gate sat at 0.98 vdd_driver, so its idle Vds was its Vgs,
   which is 0.10 V higher with ss transistors at -20 C than at fast. With the
   cascode mended, the power-stage CS gate-source at ss came next, at 1.391 V
   in the low range, from a gate swing of 0.88 V at P1dB.
Fix
   The cascode gate sits at vdd_driver / 2 plus the Vgs of a replica
   (``doc/attempts/rating_1v98.rst``). The CS gate-source at ss and -20 C
   still reaches 1.36 V (high range) and 1.40 V (low range) and is on the
   pending list. ``signoff/peakrange_1v98.toml`` holds the rows at ss and
   tt at both temperatures.
Run
   ``signoff run signoff/peakrange_1v98.toml`` on ef90f62.

S11 at fast_hot lost by the larger linearizer
---------------------------------------------

Symptom
   With the 140 um linearizer and the choke at 2.17 nH, S11 at fast_hot rose
   to -9.7 dB in the high range (from -10.8) and -8.9 dB in the low range.
Cause
   The input match sees the interstage through the driver's RC feedback,
   and at fast_hot the larger PMOS pulled the interstage's tuning further
   under the carrier.
Fix
   The choke is 2.12 nH. The high range meets -10 dB at every corner
   again, and the low range misses only at fast_hot.
Run
   ``signoff sim signoff/peakrange.toml stability`` at all five corners on
   copies of the design with the choke at 2.12 and 2.22 nH and with the input
   match's capacitors 15 % up and down.

A whole run left the ampm bench without a figure
------------------------------------------------

Symptom
   In the whole sign-off of attempt 2 of ``doc/attempts/rating_1v98.rst``
   the ampm deck stopped at 702 ns with "timestep too small" on
   ``iref_board``.
Cause
   Not found. The same cells without the replica's isolated p-well had run
   through, and the cells that landed run through with it.
Fix
   None. Attempt 2 was left out for its stability margin.
Run
   ``signoff run signoff/peakrange.toml`` in the working tree on 826708a.

Figures that rested on merged fingers without saying so
-------------------------------------------------------

Symptom
   The README and the datasheet said that every whole-PA bench simulates
   the core from its extraction. Simulated as Magic writes it, one device a
   finger, the extraction gives 0.6 to 1.1 dB less small-signal gain at
   2.44 GHz than the netlist the benches read, and in-band S11 of -11.6,
   -9.1, -9.8, -12.3 and -8.6 dB in the high range and -10.8, -8.7, -9.2,
   -11.3 and -8.1 dB in the low range (tt, slow, slow_cold, fast,
   fast_hot), where the merged fingers give -10.5 dB (high) and -9.6 dB
   (low) at worst. K stays at 1.024 or more.
Cause
   ``peakrange.fingers`` merges each transistor's parallel fingers into one
   device with ng the finger count, as the schematic draws it, and the
   kit's models give that device less gate capacitance than the same
   fingers apart, which moves the gates' tuning and the input match.
Fix
   None to the circuit. The README and the datasheet say that the benches
   merge the fingers and that, finger by finger, the stretch S11 row misses
   in both ranges at slow, slow_cold and fast_hot.
Run
   ``signoff sim signoff/peakrange.toml stability -D core_extraction=ps_core
   --corner tt,slow,slow_cold,fast,fast_hot --at range_hi=0,1 -j 2`` on
   61d1619, against the stability runs of the clean-clone CI run of the
   same commit. The run at fast in the high range was stopped by its
   30 minute time-out in the operating point of its last tie case (gnd_tx
   to vss through 100 ohm), so its S11 and untied K were read from its raw
   files with the post script's own ``band_s11`` and ``worst_two_ports``,
   and its tie cases give no K. The gain is abs(S21) at 2.44 GHz of the
   band sweeps of both runs.

