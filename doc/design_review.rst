Design review
=============

The plan was reviewed before design work started, and a second set of cases
came in later. Each finding that held is listed here with the run that covers
it. Severity is *serious* where a limit of the specification could be missed
unseen, *minor* where only a budget or a margin moved.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - 43 mA a side through 4 x 128 um of sg13_hv cascode needs about 1.6 V of
       Vgs at slow, so the CS drain runs out of headroom and P1dB falls to
       +2 to +8 dBm at slow and slow_cold.
     - serious
     - 512 um of cascode a segment and vcas near 0.45 vdd_pa + 0.7 V, offset
       taken from an sg13_hv replica in the bias cell.
     - ``benches/blocks/stack_dc.sp`` at slow_cold (one side, four segments,
       43 mA, drain at its trough of vdd_pa - 0.85 V): CS drain 0.284 V,
       cascode Vgs 1.145 V, cascode Vds 0.486 V, CS gate 1.026 V. Then the
       sweep rows p1db_hi, p1db_lo and pae_hi at slow and slow_cold.
   * - R2
     - 1.32 V was applied to every terminal pair, so the driver's drain to
       substrate failed at every corner, and a self-biased cascode gate at
       vdd_driver plus swing put gate to bulk near 1.4 V.
     - serious
     - The rating is held on gate-source, gate-drain, gate-bulk and
       drain-source. Junctions are reported against 12 V. The driver's
       cascode gate is held at 0.91 vdd_driver by a 10 k / 104 k divider.
     - peak_lv_hi and peak_lv_lo, the largest of the four rated pairs of every
       sg13_lv device of the whole PA (``peakrange.devices`` lists them from
       the netlists), at every corner.
   * - R3
     - A linearizer of 40% of the CS gate capacitance detuned the reference
       circuit to 2.7 to 2.85 GHz, so the AM-PM ratio read 0.55 to 0.85.
     - serious
     - The reference is the same circuit with the linearizer's instances
       removed. The PMOS is sized near 15% of the CS gate capacitance and the
       choke is tuned with it in place.
     - The ampm bench prints both interstage resonances beside ampm_hi and
       ampm_ratio at tt.
   * - R4
     - The CS gate-to-drain worst case (off-side drain at vcas - Vth(hv), gate
       at its minimum) lies at ff, 85 C and 1.98 V, which no listed corner had.
     - serious
     - The fast_hot corner was added, and vcas follows the hv threshold.
     - peak_lv_hi and peak_lv_lo at fast_hot.
   * - R5
     - A two-port through the baluns sees only the differential mode. A supply
       resonance behind the centre taps and the cascodes' common-mode gain go
       unseen.
     - serious
     - k_min and delta_max are the worse of the differential two-port and a
       common-mode two-port of ``peakrange_core`` through ideal mode
       splitters in the bench. Each supply decap has a damping leg.
     - The stability bench (both modes) and the startup bench (supply steps
       and a drain kick), both ranges, every corner.
   * - R6
     - Three minutes a sweep was optimistic for about 85 OSDI devices.
     - minor
     - Six minutes a sweep is budgeted. The mismatch samples run the
       three-level hd2 bench, and the ampm bench has its own time-out.
     - The sweep's CPU time is recorded in ``doc/signoff_time.rst``.
   * - R7
     - The low-range driver was biased below the current its tank draws at
       the low range's P1dB.
     - minor
     - The driver keeps 2.5 mA a side in the low range (3.0 mA high).
     - p1db_lo at every corner, pq_lo at tt.
   * - R8
     - Passive losses were low. A transformer balun with Q = 10 windings loses
       1.0 dB only with k near 0.85, and the input balun and match cost 1.5
       to 2 dB.
     - minor
     - The baluns use k = 0.85. The gain budget carries 1.5 dB at the input.
     - gain_hi at every corner.
   * - R9
     - The hv drain peaks near 3.1 to 3.2 V at the fast corners.
     - minor
     - None needed, the rated hv pairs stay near 2.8 V.
     - peak_hv_hi at fast and fast_hot.

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 48

   * - Case
     - Failing case
     - State
     - Fix and covering run
   * - 1
     - vdd_pa at 1.98 V with iref or vdd_driver off leaves vcas near 1.59 V,
       so the CS drains float to 1.3 to 1.4 V, over the sg13_lv rating, while
       every row looks only at biased operation.
     - fixed
     - The vcas divider's top leg is an sg13_hv PMOS switch that is on only
       while the iref mirror conducts and vdd_driver is up, and an sg13_hv
       NMOS pulls vcas to gnd otherwise. range_select holds vcas_sw low in the
       same state. The project's rows unbiased_lv and unbiased_hv (bench
       ``unbiased``: vdd_pa alone, then vdd_driver and the range pin with
       iref still off) hold every rated pair of the whole PA at every corner.
   * - 2
     - Rows without ``at = {range_hi = 1}`` ran with the deck's default, and
       a default of 0 would report the low range as the high one.
     - fixed
     - No deck sets a default for ``range_hi``, so a row that omits it stops
       with an undefined parameter. The ampm bench ties the range pin high
       itself. The model bench is not built yet and is on the pending list
       with the same rule.
   * - 3
     - An end-point AM-PM figure passes a phase that bows out and returns.
     - fixed
     - ``ampm_deg`` is the largest minus the smallest output phase over every
       level up to the interpolated P1dB, for both circuits
       (``peakrange.rf.ampm``). The test ``test_ampm_bowing_phase`` checks
       it on a phase that rises to 11 degrees and returns to 3.
   * - 4
     - Settling measured from the last disturbance against the run's own
       final value passes a late start and a driver that never starts.
     - fixed
     - ``peakrange.settle`` compares each supply current with its value from
       the solved operating point at that corner and range, and takes the
       worst settling time over the ramp and each step and kick, each in its
       own window, which ends on its last quiet sample. Tests cover a late
       start, a current that never starts and a record that settles before
       the next step. All ten startup runs print (C3 below).

Review of the first cut
-----------------------

The first cut was read as netlisted and its first whole sign-off run was
measured again from its raw files.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - CS gate to drain reaches 1.46 V at tt and 1.85 V at fast at P1dB, and
       1.57 to 1.62 V at tt over the levels past P1dB.
     - serious
     - Partly fixed by the re-centring (``doc/attempts/corners.rst``). In
       the clean-clone run of 727e672 the peak is 1.17 to 1.31 V at four
       corners, but 1.440 V (high range) and 1.383 V (low range) at
       fast_hot and 1.327 V at fast in the low range. Open and listed in
       ``signoff/pending``.
     - peak_lv_hi and peak_lv_lo at every corner.
   * - C2
     - At slow the output saturates at +9.61 dBm, so P1dB and PAE miss at
       85 C.
     - serious
     - Fixed by the re-centring (``doc/attempts/corners.rst``). In the
       clean-clone run of 727e672 slow gives +10.05 dBm (high range),
       +4.44 dBm (low range) and 17.3 % PAE.
     - p1db_hi, p1db_lo and pae_hi at slow.
   * - C3
     - Each start-up window ended on a disturbed sample, so 7 of 10 runs gave
       no figure.
     - serious
     - Windows end on their last quiet sample (``peakrange.settle``).
     - startup at every corner and range, and ``tests/test_settle.py``.
   * - C4
     - ``gnd`` is node 0 at every level, so the driver's and the bias's
       returns were ideal.
     - serious
     - The port is ``vss``. With its two bond wires in place the PA
       oscillated near 2.8 GHz, which the ideal return had hidden, so the
       output balun's secondary now returns through its own pad ``gnd_ant``
       (``doc/failures.rst``).
     - Every bench. k_hi, delta_hi, k_lo and delta_lo at every corner.
   * - C5
     - AM-PM read at six levels can miss the top of the phase's bow.
     - moderate
     - The ampm bench steps the drive in 1 dB from -17 to -3 dBm.
     - ampm_hi and ampm_ratio, and
       ``test_ampm_trace_catches_bow_between_coarse_levels``, which reads the
       deck's own levels.
   * - C6
     - P1dB depends on the interpolant by up to 0.22 dB between 3 dB steps.
     - minor
     - The sweep's five upper levels are 2 dB apart, -13 to -5 dBm.
     - Every p1db row.
   * - C7
     - S-parameter figures were hand-written beside scikit-rf.
     - minor
     - K, abs(delta) and S11 come from scikit-rf networks
       (``peakrange.rf.two_port``).
     - ``tests/test_rf.py`` (the known S-matrix cases) and the stability
       rows.

Review of the changed architecture
----------------------------------

Three changes were reviewed against the specification by a reviewer who had
no part in them: the ground pins (``vss`` and the new ``gnd_ant``), the
110 um linearizer with the choke retuned, and the power stage split into the
drawn ``ps_core`` below a SPICE level. The reviewer simulated each case in
copies of the decks with the schematic core. The split itself was read but
not simulated on an extraction, because the redrawn core was not extracted
yet, so no finding on it was possible.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 26 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - The ``gnd_ant`` fix holds only while ``gnd_ant`` has no tie to
       ``gnd_pa`` or ``vss`` on the chip, but substrate, seal ring and ESD
       diodes will tie them. At tt, high range, a 20 ohm tie to ``gnd_pa``
       gives a differential K of -0.37 at 2.98 GHz, a 1 pF tie -0.60, and
       1 pF to ``vss`` -0.71 (common mode 0.19). ``gnd_ant`` bounces by
       about 0.4 to 0.6 V peak near P1dB at the fast corners.
     - serious
     - Fixed. The input balun's primary, its match capacitor and a shield
       under the tx pad return on ``gnd_tx``, two pads beside tx, because on
       ``vss`` they put the vss bounce in series with the input (loop gain
       1.63 at 2.94 GHz with 1 pF to ``vss``). The secondary's centre tap
       stays on ``vss``. The stability bench runs 1 pF from ``gnd_ant`` to
       ``gnd_pa`` and to ``vss`` as cases (``doc/attempts/ground_tie.rst``).
       A tie on ``gnd_tx`` itself, together with one on ``gnd_ant``, brings
       the oscillation back above 0.2 pF or under 300 ohm, so ``gnd_tx``
       must stay off diffusion with small ESD diodes (the kit's
       diodevss_2kv is about 33 fF). That limit is an integration
       requirement in the README and is not a bench case.
     - Rows ``k_tie`` and ``delta_tie`` of our configuration at every
       corner and in both ranges.
   * - A2
     - The 110 um PMOS's capacitance step sits on the gate bias, so the
       interstage tuning follows the corner: 2.29 GHz at fast_hot, 2.41 at
       fast, 2.475 at tt and 2.50 at slow (schematic core). At fast_hot the
       small-signal gain falls 1.1 dB against the 28 um PMOS, with the same
       P1dB and PAE. At slow the larger PMOS helps (P1dB +8.14 against
       +7.24 dBm).
     - minor
     - None yet. A vlin offset taken from a PMOS replica would make the step
       follow the PMOS threshold.
     - gain_hi, p1db_hi and pae_hi at every corner.

The reviewer found no fault in the larger PMOS's ratings (gate to bulk 1.257 V
at fast, the largest, against 1.32 V) or in the AM-PM reference, which is the
circuit with the linearizer's instances removed, as the specification says.
Being off tune makes the reference's phase less sensitive, so it makes the
ratio harder to meet rather than easier.

Review of the behavioural model
-------------------------------

The model, its bench and its sweep were reviewed against the specification by
a reviewer who had no part in them. The reviewer simulated whole-PA sweeps with
the gates saved at tt and slow, the compiled model at f0, at the band edge and
with an input harmonic, and the model's sweep on all ten fits of
``make model-sweep``, and refitted the stored block runs in numpy. The first
results of the model bench at the five corners (``signoff sim`` on commits
fb29b37 and ffbdad8) were read, not rerun.

.. list-table::
   :header-rows: 1
   :widths: 6 52 10 32

   * - Id
     - Failing case
     - Severity
     - Fix, and the run that covers it
   * - M1
     - Nothing held the fit below -25 dBm. At slow_cold the driver stage ended
       with its knee at 2 mV and e1 on its bound, so the model's gain was
       27.5 dB at -60 dBm against 22.35 dB at -25 dBm, and
       ``make model-sweep``, whose levels follow the model's own P1dB, put
       slow_cold's output P1dB at -20.75 dBm (transistors +12.80 dBm).
     - serious
     - Fixed. The knee and xp are bounded at or above the smallest level. On
       the same block runs the gain at -60 dBm is now within 1 dB of the gain
       at -25 dBm at every corner and range, and slow_cold's P1dB is 12.67 dBm
       (``python -m peakrange.model refit`` on the stored runs,
       ``doc/model_sweep.rst``).
   * - M2
     - The power-stage run drives the gates from an ideal 25 ohm source, which
       holds their common-mode second harmonic at 0.013 to 0.031 V where the
       interstage lets it reach 0.10 to 0.14 V. At the same gate swing the
       output is 0.57 dB (tt) and 0.49 dB (slow) higher at -13 dBm, and the
       stage's phase shift is 6.2 degrees against 11.3 in the whole PA. The
       driver run errs the other way by 0.06 to 0.22 dB, so P1dB agrees partly
       by cancellation, and the model's AM-PM is 10.98 degrees against
       6.92 at tt.
     - serious
     - Open. The P1dB row holds at every corner (within 0.23 dB), and the
       bench now prints ``model_ampm_deg`` beside ``transistor_ampm_deg``.
       Driving the power-stage run through the centre-tapped choke from the
       driver's output resistance would remove the cause. The README lists
       the model's AM-PM error among its limits.
   * - M3
     - A fit that did not converge still gave a figure: at slow the kept
       driver fit stopped on its evaluation limit (status 0), and parameters
       sat on their bounds at slow_cold, fast and fast_hot. A stage with a
       2 dB glitch at one level fitted to 0.52 dB rms without an error.
     - serious
     - Fixed. A fit that does not converge, or misses by more than 0.05 dB
       or 1 degree rms, raises an error, so the bench prints no figure. So
       does one that rests on a bound of its form, unless its levels can't
       see that parameter (pinned a tenth of its range inside, the rest
       refitted, the residual grows by under 0.005 dB or 0.1 degree), as for
       vsat and p of a stage that does not compress within its span. All fifteen stored block runs (five bench
       corners, ten model-sweep fits) fit within these limits
       (``tests/test_behaviour.py``, refit of the stored runs).
   * - M4
     - The low range is never judged against the transistors. Its parameter
       sets agree to +0.51 dB at slow and +0.55 dB at fast_hot (equations on
       the refitted ``make model-sweep`` runs against the clean-clone run of
       266df0d).
     - serious
     - No longer missed, still not judged in CI. Since the re-centring the
       low range's model P1dB is 0.17 to 0.43 dB above the transistors'
       (``make model-sweep`` on 0cb1582 against the clean-clone run of
       727e672), so the row left ``signoff/pending``. The locked agreement
       row is the high range's, and a low-range row would run the model
       bench five more times in CI.
   * - M5
     - The quadrature envelope is exact only for a tone at f0. At 2.4835 GHz
       the gain is 0.22 dB high and the phase 1 degree off, and an input third
       harmonic at -30 dBc comes out at -21.5 dBc.
     - minor
     - Documented as a limit of the model in the README.
   * - M6
     - The supply currents are extrapolated without a limit. At slow's top
       model-sweep level (+7.33 dBm, 10 dB over the fitted span) the driver
       current was 27 mA against 4.1 to 4.9 mA in the block runs.
     - minor
     - The M1 fix keeps the model sweep's levels nearer the fitted span. The
       README states that currents above it read high.
   * - M7
     - The README still called the supply currents quadratics.
     - minor
     - Fixed.

The reviewer found the fault ``choke_halves_opposed`` a plausible slip that
fails ``model_gain_hi`` for the right reason (stage 1 falls from 26.1 to
4.1 dB, stage 2 stays near 17.5 dB), found that the fit never sees the
simulation it is judged against, and found that unsettled runs and sweeps that
do not bracket compression print no figure.

Review of the re-centring
-------------------------

The re-centred bias (vcas from a replica of the cascode at its peak density),
the driver cascode in an isolated p-well with part of the drain on its gate,
the hv range inverter, the range pin filter and the 68 um CS were reviewed
against the specification by a reviewer who had no part in them. The reviewer
read the change and the scratch sweeps of the cells, and ran the bias cell at
14 columns, four power-up orders, the bias with ripple on vdd_pa, the
driver's operating point and the driver block bench. Stability, start-up,
idle, AM-PM and the layout were not checked by the reviewer. The sign-off run
of the changed cells covers those.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 26 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The cells with the real bias cell (sweep run set r6) missed P1dB at
       slow (9.64 dBm), PAE at fast_hot (13.8 %) and the low range's
       sg13_lv peak at fast_hot (1.326 V). Attempt 5 had kept its driver
       on sweeps with an ideal vcas.
     - serious
     - The real-bias sweeps are attempt 6 of ``doc/attempts/corners.rst``.
       The vcas follower was widened so that the CS drain at 43 mA is 0.35
       to 0.38 V, and the cells were rerun in the whole sign-off.
     - p1db_hi, pae_hi, peak_lv rows at every corner
   * - R2
     - The ideal vcas of attempts 4 and 5 was 40 to 48 mV too high at fast
       and fast_hot, since stack_dc measured the cascode Vgs with its
       source lifted by the old vcas (1.591 V).
     - serious
     - Recorded in attempt 6. The final cells are judged on the bias
       cell's own vcas only.
     - The sign-off sweeps
   * - R3
     - The driver block bench stopped with "unknown subckt isolbox", since
       it loaded no diode corner, and ``make crossings`` refused a fifth
       corner library.
     - serious
     - Fixed. The bench loads ``cornerDIO.lib`` and the crossings map it
       to dio_ss and dio_ff. The driver bench runs at all five columns.
     - ``make crossings``
   * - R4
     - The driver bench took the cascode's gate to bulk against ground and
       drove the low range at 62.5 uA.
     - moderate
     - Fixed. Gate to bulk is read against the cascode's source, and the
       low range takes 67 uA. The p-well's reverse bias is not printed.
     - ``make crossings``
   * - R5
     - The bias bench loads the driver CS at 0.38 V and the power-stage CS
       at 64 um, while the cells run the driver CS at 0.33 to 0.68 V and the
       core at 68 um, so its driver current (2.95 to 3.13 mA) reads low at
       fast.
     - moderate
     - Open. The whole-PA idle bench measures the real currents, and pq
       is met.
     - pq rows at tt
   * - R6
     - The first sweep level of r6 drew 26.5 mW at tt, so quiescent power
       looked over its limit.
     - serious, to confirm
     - Not a fault. The idle bench gives 20.51 mW in the high range and
       13.60 mW in the low range. The sweep's first level carries drive.
     - pq_hi, pq_lo
   * - R7
     - vcas sags under drive, because the pull-up Mvf keeps only 0.12 to
       0.13 V at the 1.62 V columns and vdd_pa carries 85 mV at P1dB.
       At slow vcas falls from 1.497 V at idle to 1.487 V at P1dB.
     - moderate
     - Open. The sag is inside the whole-PA sweeps, whose figures include
       it, and P1dB at slow meets its limit and the project's aim with it.
       A draft of the bias cell that puts the pr_gate mirror on vdd_pa
       through 8 ohm and 29 pF cuts the shift under 85 mV of ripple at slow
       from -8.3 to -0.5 mV in the bias bench. It is not merged, because
       its 29 pF MIM (about 140 um square) buys a few mV of vcas that no
       row needs today.
     - The sweep rows at slow
   * - R8
     - Mbsw, an sg13_lv PMOS, holds the range level across its gate and
       drain: 1.287 V in the PA at fast.
     - minor
     - Fixed. Mbsw is an sg13_hv PMOS (20 um, L 0.45 um), as in the draft.
       On f92a3f5 it still set the lower level of the P1dB bracket at fast
       and fast_hot in the high range (1.29 V).
     - peak_lv rows in the clean-clone run of the README
   * - R9
     - ``ps_core.sp``, ``power_stage.sp``, ``gate_cv.sp``, ``range_select.sp``
       and ``stack_dc.sp`` still set vcas to 0.45 vdd_pa + 0.7 V (1.429 V
       at slow, 1.591 V at fast; the cell gives 1.534 V at slow and 1.395 V at fast_hot).
       ``range_select.sp`` still reads its inverter against the sg13_lv
       rating and drives the range pin without the filter.
     - moderate
     - vcas fixed, the range pin open. The five benches instantiate the bias
       cell with a 50 uA reference and take vcas from it, and
       ``power_stage.sp`` takes vg_pa too (commit 88950ee). The iside row
       passes with the cell's vcas, 50.5 mA at slow (vcas 1.536 V) and
       60.1 to 76.1 mA at the other corners. ``make crossings`` on 88950ee
       gives vcas of 1.378 to 1.561 V over the columns and a CS drain at
       43 mA of 0.353 V or more. Its misses are listed in
       ``doc/crossings.rst``. ``gate_cv.sp`` was only checked to run at tt.
     - ``signoff run signoff/ps_core.toml`` (PASS) and ``make crossings``,
       both on 88950ee
   * - R10
     - The driver note said the gate follows a fifth of the drain; the
       reviewer measured 0.16 at slow to 0.19 at fast.
     - minor
     - Fixed in the note.
     -
   * - R11
     - vg_driver is now fed from vdd_pa, a new common-mode path to the
       driver gates.
     - minor
     - Checked. The stability runs of the sign-off, common-mode two-port
       included, give K of 1.17 or more.
     - k and delta rows


Review of the drawn and modelled design
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The peak rows were read over the whole level after the one that
       brackets compression, 0.5 to 2.6 dB past P1dB. At fast_hot in the
       high range P1dB falls near -6.6 dBm of input and the peak was read at
       -5 dBm (1.440 V), and the low range's 1.327 V at fast came from 2.6 dB
       of compression.
     - serious
     - Fixed. ``peak_lv_v``, ``peak_hv_v`` and ``peak_junction_v`` are now
       read over the settled windows of the two levels that bracket P1dB and
       interpolated between them, as PAE is. The top level's peaks print on
       their own as ``peak_*_top_v``.
     - peak rows at every corner in the clean-clone run of 243f492
       (1.364 V at fast_hot in both ranges), and the reading's tests in
       ``tests/test_devices.py``
   * - F2
     - The vcas generator's mismatch (Mu, Mref and Mrep) gives about 16 to
       20 mV of vcas sigma by hand from the kit's coefficients, against
       margins of 0.05 dB (P1dB at slow) and 0.4 points (PAE at fast_hot).
       Eight-sample sweeps gave P1dB 9.97 to 10.29 dBm at slow and PAE
       14.80 to 16.00 % at fast_hot, one miss each.
     - serious
     - Covered, not resized. With the 102 um CS and the driver cascode's
       gate set from a replica, every one of eight samples meets every limit
       at slow and fast_hot (P1dB +11.32 dBm or more at slow, PAE 18.5 % or
       more and the sg13_lv peak 1.272 V or less at fast_hot) and at fast
       (peak 1.282 V or less). The generator still has 16 to 20 mV of vcas
       sigma. Mref's own mismatch sets a floor near 11 mV while Mu mirrors
       it, so a 5 mV generator needs the chain's current from a device of
       its own.
     - the sweep line of ``make mc`` and the sweep at fast on 61d1619
       (``doc/mismatch.rst``)
   * - F3
     - With gnd_ant tied, K falls under 1 once gnd_tx sees more than about
       0.3 pF to vss, and the prescribed pad shield alone is about 0.24 pF.
       No bench ties gnd_tx, and the package has no mutual inductance
       between adjacent ground wires.
     - serious
     - Fixed for ties to vss up to 1.5 pF and for all but the closest ties
       to the other grounds (G1). The package couples every pair of bond
       wires on an edge, and the output balun's secondary returns on two
       gnd_ant pads, one each side of ant. The stability bench ties gnd_tx to vss by 0.5 pF and by
       100 ohm, each through 1 ohm of substrate, with gnd_ant tied to vss by
       1 pF.
     - rows k_tie_tx and delta_tie_tx at every corner in both ranges, in
       the clean-clone run of 90e309f, and ``doc/attempts/ground_tie.rst``
   * - F4
     - The common-mode two-port is nearly reciprocal from 3 to 10 GHz
       (forward and reverse within 1.2 dB), because its ports sit on the
       driver inputs. Its K minimum always falls at the 10 GHz edge and
       abs(delta) is 0.849 everywhere.
     - moderate
     - Fixed. Two common-mode two-ports sit on the power-stage gate pair and
       drain pair, one against the board and one against gnd_pa, each
       behind a 1 F block so that the port's 50 ohm leaves the bias alone.
       At fast in the high range the forward transmission of the first is
       -2.3 dB and the reverse -5.4 dB at 3 GHz. The cmkick bench kicks the
       gate pair's common mode under drive near P1dB.
     - rows k_hi, k_lo, cm_ring and cm_late in the clean-clone run of
       90e309f, and ``doc/stability.rst``
   * - F5
     - Extracted MOS carry ``pre_layout=0``, which drops about 11 fF of Cgd
       and 26 fF of Cgg from each 68 um CS segment, while Magic adds back
       3 fF and 12 fF. At ``pre_layout=1`` on the same extraction, P1dB at
       slow is 9.58 dBm and fast_hot does not reach 1 dB of compression.
     - serious
     - Run, and open as a ``tool:`` row. ``make bracket`` reruns the sweep at
       slow, fast and fast_hot in both ranges on the same extraction at
       ``pre_layout=1``. On 61d1619 P1dB at slow falls from +11.50 to
       +10.97 dBm in the high range and from +6.26 to +5.86 dBm in the low
       range, and every row the bracket reads is met. On f5b2a73, before
       the driver cascode's gate was set from a replica, the high range
       fell to +9.75 dBm, under its limit.
     - ``make bracket`` on 61d1619 (README), and ``extraction-pre-layout``
       in ``signoff/pending``


Review of the stability change
------------------------------

The second gnd_ant pad, the coupled package and the new stability and kick
benches were reviewed against the specification by a reviewer who had no
part in them, with runs at fast and tt in the high range.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - No tie case joins gnd_tx to the output-side grounds. With gnd_ant
       tied to vss by 1 pF, gnd_tx tied to gnd_pa by 3 ohm gave K 0.068 at
       3.59 GHz and by 20 ohm 0.58 (fast, high range). gnd_tx tied to
       gnd_ant alone by 0.5 pF gave 0.62, by 1 pF -0.11.
     - serious
     - Partly fixed. The choke retuned for AM-PM lowers the gain above the
       band, and ties from gnd_tx to gnd_pa of 10 ohm or more and to gnd_ant
       of 0.2 pF now keep K above 1 at every corner. 3 ohm to gnd_pa (0.35)
       and 0.5 pF to gnd_ant (0.88) still close the loop, and a retuned input
       match that lifted them cost AM-PM. The README states the limits.
     - scratch runs of the final stability decks at every corner
       (``doc/attempts/ground_tie.rst``), and ``review-G1`` in
       ``signoff/pending``
   * - G2
     - The README's tie limits named combinations that were not run. gnd_tx
       to vss by 1 pF with gnd_ant to gnd_pa by 1 pF gave 0.746 at fast.
     - moderate
     - Fixed. The limits now come from runs of every combination they
       name, with the final design at every corner (1.44 for that case).
     - ``doc/attempts/ground_tie.rst``
   * - G3
     - The common-mode splitters take the pairs against the board, so the
       gnd_pa wires sit in series with both ports, and k_hi and k_lo read
       the shared ground wires rather than a path inside the stage.
     - moderate
     - Fixed. A second common-mode two-port takes the pairs against gnd_pa
       (ports 5 and 6), and the K and delta figures take the worst of the
       three two-ports. The board-referenced one stays, since it is the
       lower.
     - k and delta rows
   * - G4
     - The kick's 10 % ring time passed modes that never decay: a 3 GHz mode
       growing from 1.5 mV read 0.97 ns, and the 1 ns high-pass removed
       most of a 100 MHz mode.
     - moderate
     - Fixed. The difference is read without a filter, and a new row
       (cm_late) holds the largest ring from 10 ns after the kick to 2 % of
       its peak. A growing mode from 1.5 mV fails it in the tests.
     - rows cm_ring and cm_late, ``tests/test_post.py``
   * - G5
     - The package dropped every coupling beyond two pitches, although
       Grover's formula gives 0.235 to 0.144 nH at three to six pitches.
       With them the common-mode K at fast fell from 1.105 to 1.039 with
       the gnd_ant tie.
     - minor
     - Fixed. Every pair of wires on an edge is coupled.
     - every bench through ``benches/package.spice``
   * - G6
     - The note said more substrate resistance damps a tie. With gnd_tx and
       gnd_ant on one substrate node, K falls as the node's resistance to
       vss rises.
     - minor
     - Fixed in the notes. A shared substrate node from 1 to 100 ohm gives
       K of 1.57 or more (differential) and 1.047 or more (common mode) at
       every corner.
     - ``doc/attempts/ground_tie.rst``
   * - G7
     - The README's results, the placeholders in F3 and F4 and the cm_ring
       reason (fast called the corner with the most gain) were stale.
     - moderate
     - Fixed with the clean-clone run. The reason names fast and slow_cold
       as the two corners with the most gain.
     - README
   * - G8
     - The worst-of-three choice among the kicks was untested, since every
       synthetic kick decayed alike.
     - minor
     - Fixed. The tests give one kick a longer decay, first and then last.
     - ``tests/test_post.py``


Review of the gate trap
-----------------------

The common-mode trap at the power-stage gates was reviewed against the
specification by a reviewer who had no part in it. The reviewer read the
whole sign-off run of the trap with 10 pF coupling and a 2.40 nH choke, and
ran AC sweeps of the gate pair's common-mode impedance on copies of the
stability deck (tt high range at the three MIM corners and with the trap
inductor 10 % high and low, fast high range and fast_hot low range at
``cap_bcs``). No sweep, cmkick, ampm or startup deck was run in the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - AM-PM 9.63 degrees and its ratio 0.594 at tt, over 8 and 0.5. The
       choke that brings the tank back costs P1dB at slow.
     - serious
     - Fixed. The coupling went back to 5 pF and the choke to 2.45 nH
       (AM-PM 6.97 degrees, ratio 0.433, P1dB at slow +10.15 dBm in the
       scratch runs of attempt 8).
     - ``ampm_hi`` and ``ampm_ratio`` in the clean-clone run of the README
   * - H2
     - The sg13_lv peak still misses at tt, fast and fast_hot, and gains only
       about 30 mV at fast and fast_hot.
     - serious
     - Fixed by the 102 um CS of ``doc/attempts/compression.rst``
       (attempt 2), which needs less gate swing, with the driver's current
       13 % lower. The worst pair at each corner is named in
       ``doc/attempts/corners.rst``.
     - ``peak_lv_hi`` and ``peak_lv_lo`` at every corner in the clean-clone
       run of the README
   * - H3
     - The kicked cmkick run at fast, low range stopped at 120.18 ns with
       "timestep too small" at the doublet's last edge, with 10 pF coupling.
     - serious
     - The 10 pF coupling was dropped. The clean-clone run of the README
       shows whether every cmkick case ends.
     - ``cm_ring`` and ``cm_late`` in the clean-clone run of the README
   * - H4
     - The choke fault's patch no longer applied.
     - serious
     - Fixed. The patch was made again for the 2.45 nH line.
     - the faults check in the clean-clone run of the README
   * - H5
     - The trap's common-mode impedance at 4.8 GHz is 9.7 ohm at typical
       MIMs, 15.4 ohm at ``cap_wcs`` and 26.3 ohm at ``cap_wcs`` with the
       inductor 10 % high (notch at 4.29 GHz), against 39 ohm without a trap.
       The fast corners run at ``cap_bcs``, so fast_hot with high-C MIMs and
       a high inductor is never run.
     - moderate
     - Run, open. A scratch sweep and stability run at fast_hot with
       ``cap_wcs`` and ``ltrap`` of 2.01 nH on 4b040bc keeps K at 1.021 or
       more, but the larger coupling raises the gain and P1dB (+13.53 dBm)
       and the CS gate to drain at P1dB reaches 1.359 V in the high range
       (1.283 V low). That crossing is not a sign-off corner.
     - ``review-H5`` in ``signoff/pending``
   * - H6
     - The trap adds no resonance below the band. It moves the gates'
       common-mode pole from 2.50 GHz (370 ohm) to 2.21 to 2.36 GHz (about
       300 ohm), and a second pole from 5.85 to 6.4 to 7.2 GHz. HD2 under
       mismatch went from -41.0 to -36.4 dBc.
     - minor
     - None needed. K of every two-port stays above 1.03.
     - ``k_hi``, ``k_lo`` and ``hd2_hi`` in the clean-clone run of the README
   * - H7
     - With 10 pF coupling the gate bias RC doubled and start-up took 0.67
       to 0.92 us.
     - minor
     - The 10 pF coupling was dropped.
     - ``startup`` in the clean-clone run of the README
   * - H8
     - The MIMs are within 7 to 75 um. The 1.83 nH spiral and the trap's
       wiring and return are not drawn, and their wiring is an estimate.
     - minor
     - Open. The spiral is to sit on the pair's axis of symmetry and return
       to the CS source strap.
     - not yet drawn
   * - H9
     - The choke's comment, the README and the pending list were stale.
     - minor
     - Fixed with the clean-clone run.
     - README, ``signoff/pending``

Review of the wider power-stage CS
----------------------------------

The change of attempt 2 in ``doc/attempts/compression.rst`` (CS segments at
102 um in 24 fingers, the bias reference scaled with them, the driver's
current cut by 13 %, the choke at 2.30 nH) was reviewed against the
specification by a reviewer who had no part in it. The reviewer read the
scratch sweeps and ampm runs of the attempt, compared the scaled extraction
with the redrawn core's, and ran three operating points of single bias
devices at tt. No sweep, stability, startup or idle deck was run in the
review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - J1
     - Mpref, Men and Mbl take their gates from iref and were left at their
       old widths when Mref grew, so a 1 um copy fell from 9.45 to 6.72 uA
       at tt. The vlin leg, the enable sink and the low range's bleed (8 to
       5.6 uA) all fell with it.
     - serious
     - Fixed. Mpref and Men go to 1.34 um and Mbl to 1.14 um, so every device
       on iref keeps Mref's density.
     - ``ampm``, ``idle`` and ``startup`` in the clean-clone run of the README
   * - J2
     - With the vlin leg short, vlin sat about 90 mV nearer the CS gate, so
       the linearizer acted late and AM-PM at tt was 10.50 degrees, ratio
       0.653, on the candidate's own bias. The circuit without the linearizer
       stayed at 16.0 to 16.2 degrees, so the wider CS did not outrun it.
     - serious
     - Fixed with J1. Roff stays at 14 kohm and the linearizer at 110 um
       (run ``F14``: 7.35 degrees, ratio 0.451), since a wider linearizer
       made AM-PM worse.
     - ``ampm_hi`` and ``ampm_ratio`` in the clean-clone run of the README
   * - J3
     - The enable sink fell to about 6.7 uA against Rg's 6.2 uA at fast_hot,
       where it was meant to be twice Rg's current; en_gate rose to 0.19 V.
     - moderate
     - Fixed with J1.
     - ``startup`` and the no-bias rating rows in the clean-clone run
   * - J4
     - The attempt's figures came from the old extraction with only the CS
       lines scaled. The redrawn core adds 45 fF of CS gate to gnd_pa, 12.5
       fF gate to drain and 60 fF of drain to gnd_pa over eight segments,
       and the overlap that ``pre_layout=0`` drops grows 1.5 times.
     - moderate
     - Every figure after the fix comes from the redrawn core's extraction.
       The bracket at ``pre_layout=1`` is the margins' work.
     - the clean-clone run of the README, ``extraction-pre-layout`` in
       ``signoff/pending``
   * - J5
     - tt, slow_cold and fast_hot were not run on the candidate's bias, and
       neither were stability, the common-mode kick, start-up and idle.
     - moderate
     - Run in the clean-clone CI run at every corner and both ranges.
     - the clean-clone run of the README
   * - J6
     - The sg13_hv peak in the low range at fast is 2.857 V (2.72 V before),
       on the cascode of a segment that is off in the low range.
     - minor
     - None needed against 3.3 V.
     - ``peak_hv_lo``
   * - J7
     - The driver still compresses first: at slow, high range, tx to the
       driver drains gives -3.41 dB at P1dB while the gates to drains term
       expands by +1.77 dB.
     - minor
     - Open. The stage now needs less swing, and the driver's share is the
       margins' work.
     - the split printed by the sweep, README
   * - J8
     - Mbsw's gate to drain sits at the range pin less the bleed node, 1.286
       V at every level in the high range at fast, a static stress that
       predates this change.
     - minor
     - Fixed. Mbsw is an sg13_hv PMOS (20 um, L 0.45 um). In scratch copies
       of the idle deck of the f92a3f5 CI run (extracted core), the low
       range's driver current moved by 0.25 % or less at every corner.
     - ``peak_lv_hi`` at fast and fast_hot, ``pq_lo``, in the clean-clone
       run of the README
   * - J9
     - The bias cell's notes gave the old currents, and the choke's comment
       its old tuning.
     - minor
     - Fixed with the change.
     - ``cells/bias.sch``, ``top/peakrange_core.spice``
   * - J10
     - Found after the review, by the whole run of fafdcf7: the common-mode
       K with gnd_ant or gnd_tx tied fell to 0.984 at fast, high range.
     - serious
     - Fixed. The vcas and vcas_sw decaps sit behind about 30 ohm instead of
       10, with 1.5 pF direct on each node (``doc/failures.rst``). This fix
       was not put to the reviewer.
     - ``k_tie`` and ``k_tie_tx`` in the clean-clone run of the README

Findings after sign-off
-----------------------

These were found after a whole sign-off had passed.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 26 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - AM-PM read from -40 dBm, settled, on the schematic: 10.35 degrees,
       ratio 0.508 at tt.
     - serious
     - Linearizer 140 um, vlin offset 0.26 V, choke 2.12 nH.
     - ``ampm_hi``, ``ampm_ratio``
   * - K2
     - At 1.98 V, ss or tt, -20 C: sg13_lv pairs reach 1.406 V at P1dB.
     - serious
     - Driver cascode gate at vdd_driver / 2 + Vgs. The CS gate-source at
       ss stays over 1.32 V, pending.
     - ``signoff/peakrange_1v98.toml``
   * - K3
     - The documents called the core simulated from its extraction; the
       benches merge its fingers, which the models give less Cgg.
     - moderate
     - None to the circuit. README and datasheet say so; finger by finger
       the stretch S11 row misses.
     - the finger-by-finger stability run (``doc/failures.rst``)
