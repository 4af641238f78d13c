Block benches at the crossings
==============================

The five corners of the sign-off move process, passives, supply and
temperature together. Each block also has to work where the specification's
ranges let them part, so every block bench is run once, outside CI, at four
crossings beside the typical column:

.. list-table::
   :header-rows: 1

   * - Column
     - MOS (lv and hv)
     - Temperature
     - vdd_pa
     - vdd_driver
     - Resistors and MIMs
   * - tt
     - tt
     - 27 C
     - 1.80 V
     - 1.20 V
     - typ
   * - slow_cold
     - ss
     - -20 C
     - 1.62 V
     - 1.08 V
     - wcs
   * - fast_hot_low
     - ff
     - 85 C
     - 1.62 V
     - 1.08 V
     - bcs
   * - ss_bcs
     - ss
     - 27 C
     - 1.80 V
     - 1.20 V
     - bcs
   * - ff_wcs
     - ff
     - 27 C
     - 1.80 V
     - 1.20 V
     - wcs

The last two columns put slow transistors against fast passives and the
reverse. ``wcs`` is high R and high C, ``bcs`` low R and low C.

Running
-------

``make crossings`` builds the cell netlists and runs
``benches/blocks/crossings.py``. For each of the five block benches
(``driver``, ``power_stage``, ``bias``, ``range_select`` and ``stack_dc``)
and each column, the script writes a copy of the deck with its corner lines
replaced (the four ``.lib`` lines, ``.temp``, ``vdd_pa`` and ``vdd_driver``)
and runs ``ngspice -b`` on it in ``build/crossings/<bench>/<column>/``, one
thread a run and two runs at once. It collects every ``name = value`` line
that the bench echoes (the bias bench's figures carry their state as a
prefix, for example ``low.vcas_v``) and writes ``build/crossings/table.rst``
and ``table.csv``.

A cell that did not give a clean number reads ``FAIL``, with the reason:

- ``not printed``: the run finished but never printed the figure.
- ``no value``: the figure was printed empty, usually after a failed
  ``meas``.
- ``after error``: ngspice printed an error or a failed ``meas`` after the
  last completed analysis and before the figure, so the figure may hold a
  stale value. The number is shown beside it.
- ``flag set``: the bench printed a flag that it prints only when a step
  failed (``p1db_not_reached_hi``). Where the flag was not printed the cell
  reads ``no``.

The run row gives the state of ngspice, the count of error lines and the run
time. Each run's log is ``ngspice.log`` beside its deck.

Note that only the bias bench uses the bias cell. The other benches take
their bias from ideal sources: ``power_stage`` sets vcas to
0.45 vdd_pa + 0.7 V, vlin to 0.7 V and the choke's DC to 1.2 V whatever the
column, ``stack_dc`` and ``range_select`` use the same vcas formula, and the
driver bench mirrors its own 75 uA (62.5 uA in the low range) from a 1 um
diode. A shift of the bias cell therefore reaches the other blocks only when
the columns are read together, as done below.

Results
-------

Every figure in this document comes from one run of ``make crossings`` on
commit 596ee06, started 2026-12-22 19:41, which took 8 min 48 s of wall time
(16 min 19 s of CPU) with two runs at once. Every run ended normally. The
power-stage runs took about 3 minutes each and the others under 20 s.

What holds at every column:

- ``stack_dc``: at the drain trough and 43 mA a side the CS drain stays at
  0.284 V or more (0.284 V at slow_cold, 0.389 V at fast_hot_low), above the
  0.25 V that the headroom budget keeps. The cascode Vgs is 1.03 to 1.16 V
  and its Vds 0.38 V or more.
- ``range_select``: vcas_sw follows vcas to within 1 uV in the high range,
  is clamped to within 17 nV of ground in the low range, with the range pin
  left open (the pin reads 1.3 mV or less) and with vdd_driver off. It
  switches on in 0.92 to 0.95 us and off in 0.12 to 0.15 us. Every sg13_lv
  pair stays at its supply (1.204 V at the edges) and the sg13_hv pairs under
  1.81 V.
- ``bias``: every output settles within 0.77 us (slow_cold, high range), the
  power-stage CS current stays at 0.86 to 0.89 mA a device, and both unbiased
  states hold vcas under 43 uV with every rated pair at or under its rating.
- ``driver``: the start-up settles in 0.20 us or less, the ring-down after
  the 1 mA kick is under 0.6 uV after 80 ns, the output tank stays at 2.388
  to 2.409 GHz with a loaded Q of 3.7 to 4.0, S12 is -27.8 dB or lower, and
  the largest sg13_lv pair at 0.55 V a side is 1.254 V (ss_bcs).
- ``power_stage``: the high range compresses at 14.16 dBm or more into the
  80 ohm drain load where it compresses within the sweep, well above the
  about 12.6 dBm that the drains deliver at the PA's P1dB target. The low
  range gives 9.5 dBm or more at the top drive level. Quiescent current is
  7.1 to 8.3 mA in the high range and half that in the low range.

Where a block misses
--------------------

Each case gives the figure, what the block must do and what the run gave.

#. **Driver, slow_cold: compressed at the swing it must deliver.** At the
   PA's P1dB the driver must swing 0.55 V peak a side into the power-stage
   gates. Its own 1 dB point (``p1db_out_side_v``) is 0.457 V a side at
   slow_cold (0.711 V at tt), and from the bench's level lines its gain at
   1.1 V differential is down 1.47 dB (0.54 dB at tt). At fast_hot_low the
   1 dB point is 0.553 V, so the swing is reached only at 0.99 dB of
   compression. ss_bcs gives 0.79 dB and ff_wcs 0.39 dB. Small-signal gain
   (``gain_pin_db``) falls from 17.8 dB to 15.68 dB at slow_cold.
#. **Bias, slow_cold and ss_bcs: driver current under its range.** The
   driver must keep 3.0 mA a side in the high range and no less than 2.5 mA
   in the low range. ``high.driver_cs_ma`` is 2.344 mA at slow_cold and
   2.682 mA at ss_bcs (3.015 mA at tt). ``low.driver_cs_ma`` is 2.046 mA at
   slow_cold and 2.324 mA at ss_bcs (2.557 mA at tt). The driver bench's own
   ideal mirror gives 2.67 mA at slow_cold, so with the bias cell the driver
   of case 1 runs about 12% lower still. At the fast columns the high range
   rises to 3.277 mA (fast_hot_low) and 3.408 mA (ff_wcs).
#. **Bias, fast_hot_low: vcas too low.** vcas must sit near
   0.45 vdd_pa + 0.7 V, which is 1.429 V at 1.62 V. ``high.vcas_v`` is
   1.296 V, 133 mV low. The intended offset tracks the cascode threshold, but
   ``stack_dc`` shows the cascode's Vgs at 43 mA falling only 57 mV from tt
   (1.097 V to 1.040 V), so the bias overshoots by about 76 mV. With the
   bias cell's vcas the CS drain at the 43 mA peak would be about
   1.296 - 1.040 = 0.256 V instead of the 0.389 V that ``stack_dc`` gives with
   the ideal vcas, which uses up the 0.25 V of the headroom budget. The other
   columns track more closely: slow_cold +86 mV against +48 mV of cascode
   Vgs, ss_bcs +70 mV against +65 mV, ff_wcs -82 mV against -65 mV. The
   likely cause is that the replica stack of two sg13_hv diodes runs at a low
   current density, where the threshold moves more with temperature than in
   the cascode at 43 mA.
#. **Power stage, every column: sg13_lv pairs over 1.32 V at compression.**
   At the block's 1 dB point the CS gate to drain (``cs_vgd_max_hi``)
   reaches 1.369 V at slow_cold, 1.651 V at fast_hot_low and 1.497 V at
   ss_bcs. At tt and ff_wcs the high range did not compress within the sweep
   and the figure at the top drive level is 1.647 V and 1.745 V. The
   linearizer's gate to bulk (``lin_vgb_max_hi``) reaches 1.446 to 1.563 V
   in every column but slow_cold (1.258 V). The low range, read at the top
   drive level, gives 1.50 to 1.70 V. The tt column misses too, so this is
   the open peak_lv rows seen in the block, not a new crossing case. Note
   that the block's 1 dB point lies 1.5 dB or more above the drain power at
   the PA's P1dB target, so the bench stresses the devices harder than the
   whole PA does.
#. **Power stage, ff_wcs and fast_hot_low: interstage off tune.** The choke
   must resonate with the power-stage input at 2.4 GHz. ``in_tank_ghz`` is
   2.306 GHz at ff_wcs and 2.332 GHz at fast_hot_low (2.390 GHz at tt,
   2.440 GHz at ss_bcs). As an estimate for a single tank of loaded Q 4, not
   a simulation, the ff_wcs shift costs about 0.4 dB at 2.400 GHz and about
   1.0 dB at 2.4835 GHz against tt.

Bench faults
------------

These stop a figure from being measured and are not faults of the blocks.

- ``power_stage`` gives no AM-PM in any column, tt included. The bench
  builds its phase vector with ``compose phv values $phases``, and ngspice
  reads a list whose later entries are negative as one subtraction, so
  ``phv`` is a scalar and every AM-PM step fails (121 to 133 error lines a
  run). ``ampm_deg_hi``, ``ampm_deg_nolin`` and ``ampm_deg_lo`` keep their
  starting value of 0 and ``ampm_ratio`` is empty. ``gain_ss_db_*`` and
  ``amp_1db_*`` sit in the same marked window but do not use the phases, and
  their numbers are right.
- ``power_stage`` drives up to 2.0 V peak from the source, which does not
  reach 1 dB of compression in the high range at tt and ff_wcs, nor in the
  low range at any column. The gain first expands, by up to 1.85 dB in the
  high range and 2.56 dB in the low range (ff_wcs), as a class-AB stage
  does. In those runs ``amp_1db_*`` reads 2 and the ``p1db_*``, ``drain_*``,
  ``idd_1db_*``, ``cs_*``, ``lin_*`` and ``peak_*`` figures are taken at the
  top drive level, not at compression.

Second run
----------

The run was repeated with ``make crossings`` on commit 76783d8 with local
changes (started 2026-12-22 22:09, 14.2 min of wall time), after the
linearizer went to 110 um a side, the choke to 3.28 nH a half, the power
stage became a SPICE level around ``ps_core``, and the AM-PM phases in
``power_stage`` were stored 360 degrees up so that ``compose`` reads them.
Its table is written to ``build/crossings/table.rst`` and is not copied here.
The driver, bias, range select and stack figures are unchanged from the
table below, since those cells did not change.

The power-stage bench now runs without errors. It keeps its own choke
(6.70 nH a side), which was not retuned for the larger linearizer, so its
input tank sits at 2.05 to 2.31 GHz. At that tuning it gives, in the high
range:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - AM-PM with the linearizer (deg)
     - 7.97
     - 13.93
     - 16.11
     - 9.85
     - 8.20
   * - AM-PM without it (deg)
     - 21.39
     - 21.96
     - 19.48
     - 20.35
     - 22.53
   * - ratio
     - 0.373
     - 0.634
     - 0.827
     - 0.484
     - 0.364
   * - largest sg13_lv pair (V)
     - 1.335
     - 1.304
     - 1.255
     - 1.408
     - 1.289

In the low range the largest sg13_lv pair reaches 1.451 V at slow_cold and
1.448 V at ss_bcs. The drive still stops at 2.0 V peak, so the low range never
reaches 1 dB of compression, nor the high range at fast_hot_low and ff_wcs,
and those figures are read at the top level. The misses listed above stand
and are on the pending list.

Table
-----

Block benches by make crossings on commit 596ee06, started 2026-12-22 19:41, 8.8 min wall with 2 runs at once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - driver
     - ``run``
     - ok, 17 s
     - ok, 17 s
     - ok, 16 s
     - ok, 16 s
     - ok, 17 s
   * - driver
     - ``gain_pin_db``
     - 17.8
     - 15.68
     - 16.21
     - 16.79
     - 18.7
   * - driver
     - ``gain_src_db``
     - 16.22
     - 14.46
     - 14.72
     - 15.21
     - 17.11
   * - driver
     - ``gain_pin_deg``
     - -184.1
     - -186.9
     - -182.3
     - -181.8
     - -186.2
   * - driver
     - ``gain_peak_hz``
     - 2.425e+09
     - 2.415e+09
     - 2.435e+09
     - 2.44e+09
     - 2.415e+09
   * - driver
     - ``zin_diff_re_ohm``
     - 416.1
     - 516.5
     - 423.9
     - 410.1
     - 421.4
   * - driver
     - ``zin_diff_im_ohm``
     - -196.7
     - -286.4
     - -228.2
     - -205.1
     - -190.5
   * - driver
     - ``tank_f0_hz``
     - 2.398e+09
     - 2.388e+09
     - 2.406e+09
     - 2.409e+09
     - 2.389e+09
   * - driver
     - ``tank_peak_ohm``
     - 409.7
     - 405.2
     - 387.6
     - 396.5
     - 421
   * - driver
     - ``tank_loaded_q``
     - 3.875
     - 3.829
     - 3.662
     - 3.745
     - 3.988
   * - driver
     - ``c_out_node_f``
     - 6.156e-13
     - 6.208e-13
     - 6.115e-13
     - 6.102e-13
     - 6.207e-13
   * - driver
     - ``s12_db_2g40``
     - -28.58
     - -29.3
     - -27.87
     - -27.79
     - -29.3
   * - driver
     - ``s12_db_worst_band``
     - -28.55
     - -29.28
     - -27.85
     - -27.77
     - -29.28
   * - driver
     - ``p1db_out_diff_v``
     - 1.421
     - 0.9136
     - 1.107
     - 1.219
     - 1.561
   * - driver
     - ``p1db_out_side_v``
     - 0.7107
     - 0.4568
     - 0.5533
     - 0.6096
     - 0.7806
   * - driver
     - ``swing_level_amp_v``
     - 0.09
     - 0.1215
     - 0.1118
     - 0.1034
     - 0.08008
   * - driver
     - ``out_p_above_vdd_v``
     - 0.5191
     - 0.524
     - 0.5192
     - 0.5192
     - 0.5187
   * - driver
     - ``out_p_below_vdd_v``
     - 0.5848
     - 0.5764
     - 0.5827
     - 0.5824
     - 0.5869
   * - driver
     - ``peak_m1_p_v``
     - 0.8394
     - 0.942
     - 0.7794
     - 0.908
     - 0.7714
   * - driver
     - ``peak_m1_n_v``
     - 0.8395
     - 0.942
     - 0.7794
     - 0.908
     - 0.7715
   * - driver
     - ``peak_m2_p_v``
     - 1.219
     - 1.245
     - 1.102
     - 1.254
     - 1.18
   * - driver
     - ``peak_m2_n_v``
     - 1.219
     - 1.245
     - 1.102
     - 1.254
     - 1.18
   * - driver
     - ``peak_m2_p_gs_v``
     - 0.743
     - 0.7732
     - 0.6628
     - 0.7843
     - 0.6985
   * - driver
     - ``peak_m2_p_gd_v``
     - 0.5801
     - 0.5749
     - 0.5575
     - 0.5738
     - 0.5847
   * - driver
     - ``peak_m2_p_gb_v``
     - 1.14
     - 1.03
     - 1.043
     - 1.147
     - 1.134
   * - driver
     - ``peak_m2_p_ds_v``
     - 1.219
     - 1.245
     - 1.102
     - 1.254
     - 1.18
   * - driver
     - ``peak_mref_v``
     - 0.7675
     - 0.839
     - 0.6895
     - 0.8257
     - 0.7072
   * - driver
     - ``peak_lv_v``
     - 1.219
     - 1.245
     - 1.102
     - 1.254
     - 1.18
   * - driver
     - ``iq_side_p_a``
     - 0.003042
     - 0.00267
     - 0.00303
     - 0.002941
     - 0.003174
   * - driver
     - ``iq_side_n_a``
     - 0.003042
     - 0.00267
     - 0.00303
     - 0.002941
     - 0.003174
   * - driver
     - ``idd_total_a``
     - 0.006159
     - 0.005415
     - 0.006134
     - 0.005957
     - 0.006424
   * - driver
     - ``vcas_p_v``
     - 1.06
     - 0.9544
     - 0.9508
     - 1.061
     - 1.058
   * - driver
     - ``settle_idd_s``
     - 1.833e-07
     - 1.91e-07
     - 1.671e-07
     - 1.705e-07
     - 1.98e-07
   * - driver
     - ``settle_vcas_s``
     - 1.024e-07
     - 1.027e-07
     - 1.012e-07
     - 1.012e-07
     - 1.041e-07
   * - driver
     - ``kick_dev_0n5_2n_v``
     - 0.07138
     - 0.07105
     - 0.06804
     - 0.06926
     - 0.07308
   * - driver
     - ``kick_dev_5n_7n_v``
     - 1.359e-05
     - 1.387e-05
     - 7.828e-06
     - 9.634e-06
     - 1.966e-05
   * - driver
     - ``kick_dev_20n_22n_v``
     - 7.856e-07
     - 1.3e-06
     - 6.35e-07
     - 7.142e-07
     - 8.211e-07
   * - driver
     - ``kick_dev_80n_100n_v``
     - 1.632e-07
     - 5.619e-07
     - 2.007e-07
     - 1.457e-07
     - 1.797e-07
   * - power_stage
     - ``run``
     - ok, 128 errors, 181 s
     - ok, 121 errors, 188 s
     - ok, 133 errors, 174 s
     - ok, 133 errors, 178 s
     - ok, 128 errors, 173 s
   * - power_stage
     - ``in_tank_ghz``
     - 2.39
     - 2.36
     - 2.332
     - 2.44
     - 2.306
   * - power_stage
     - ``out_tank_ghz``
     - 2.409
     - 2.386
     - 2.41
     - 2.437
     - 2.38
   * - power_stage
     - ``drain_pf``
     - 0.8913
     - 0.9106
     - 0.8909
     - 0.868
     - 0.9154
   * - power_stage
     - ``iq_hi_ma``
     - 7.862
     - 7.117
     - 8.141
     - 7.461
     - 8.271
   * - power_stage
     - ``iq_lo_ma``
     - 3.931
     - 3.559
     - 4.07
     - 3.731
     - 4.136
   * - power_stage
     - ``p1db_not_reached_hi``
     - FAIL (flag set)
     - no
     - no
     - no
     - FAIL (flag set)
   * - power_stage
     - ``gain_ss_db_hi``
     - FAIL (after error, 12.68)
     - FAIL (after error, 12.95)
     - FAIL (after error, 11.32)
     - FAIL (after error, 12.11)
     - FAIL (after error, 13.02)
   * - power_stage
     - ``amp_1db_hi``
     - FAIL (after error, 2)
     - FAIL (after error, 1.632)
     - FAIL (after error, 1.969)
     - FAIL (after error, 1.965)
     - FAIL (after error, 2)
   * - power_stage
     - ``ampm_deg_hi``
     - FAIL (after error, 0)
     - FAIL (after error, 0)
     - FAIL (after error, 0)
     - FAIL (after error, 0)
     - FAIL (after error, 0)
   * - power_stage
     - ``p1db_mw_hi``
     - 38.17
     - 26.12
     - 26.08
     - 31.21
     - 41.8
   * - power_stage
     - ``p1db_dbm_hi``
     - 15.82
     - 14.17
     - 14.16
     - 14.94
     - 16.21
   * - power_stage
     - ``drain_vpk_hi``
     - 1.236
     - 1.022
     - 1.021
     - 1.117
     - 1.293
   * - power_stage
     - ``idd_1db_ma_hi``
     - 52.09
     - 42.88
     - 43.98
     - 46.92
     - 55.35
   * - power_stage
     - ``drain_eff_pct_hi``
     - 40.71
     - 37.6
     - 36.6
     - 36.96
     - 41.96
   * - power_stage
     - ``cs_vds_min_hi``
     - 0.2
     - 0.1497
     - 0.2324
     - 0.1821
     - 0.2305
   * - power_stage
     - ``cs_vgd_max_hi``
     - 1.647
     - 1.217
     - 1.651
     - 1.497
     - 1.745
   * - power_stage
     - ``lin_vgb_max_hi``
     - 1.529
     - 1.258
     - 1.532
     - 1.446
     - 1.563
   * - power_stage
     - ``peak_lv_v_hi``
     - 1.647
     - 1.369
     - 1.651
     - 1.497
     - 1.745
   * - power_stage
     - ``peak_hv_v_hi``
     - 2.049
     - 1.839
     - 1.688
     - 2.008
     - 2.042
   * - power_stage
     - ``gain_ss_db_nolin``
     - FAIL (after error, 12.66)
     - FAIL (after error, 13.02)
     - FAIL (after error, 11.41)
     - FAIL (after error, 11.99)
     - FAIL (after error, 13.28)
   * - power_stage
     - ``amp_1db_nolin``
     - FAIL (after error, 1.975)
     - FAIL (after error, 1.493)
     - FAIL (after error, 1.812)
     - FAIL (after error, 1.814)
     - FAIL (after error, 1.954)
   * - power_stage
     - ``ampm_deg_nolin``
     - FAIL (after error, 0)
     - FAIL (after error, 0)
     - FAIL (after error, 0)
     - FAIL (after error, 0)
     - FAIL (after error, 0)
   * - power_stage
     - ``p1db_not_reached_lo``
     - FAIL (flag set)
     - FAIL (flag set)
     - FAIL (flag set)
     - FAIL (flag set)
     - FAIL (flag set)
   * - power_stage
     - ``gain_ss_db_lo``
     - FAIL (after error, 6.405)
     - FAIL (after error, 6.675)
     - FAIL (after error, 4.984)
     - FAIL (after error, 5.962)
     - FAIL (after error, 6.58)
   * - power_stage
     - ``amp_1db_lo``
     - FAIL (after error, 2)
     - FAIL (after error, 2)
     - FAIL (after error, 2)
     - FAIL (after error, 2)
     - FAIL (after error, 2)
   * - power_stage
     - ``ampm_deg_lo``
     - FAIL (after error, 0)
     - FAIL (after error, 0)
     - FAIL (after error, 0)
     - FAIL (after error, 0)
     - FAIL (after error, 0)
   * - power_stage
     - ``p1db_mw_lo``
     - 13
     - 9.934
     - 8.873
     - 9.886
     - 15.76
   * - power_stage
     - ``p1db_dbm_lo``
     - 11.14
     - 9.971
     - 9.48
     - 9.95
     - 11.98
   * - power_stage
     - ``drain_vpk_lo``
     - 0.7212
     - 0.6304
     - 0.5957
     - 0.6289
     - 0.794
   * - power_stage
     - ``idd_1db_ma_lo``
     - 28.51
     - 25.52
     - 23.94
     - 25.29
     - 30.98
   * - power_stage
     - ``drain_eff_pct_lo``
     - 25.34
     - 24.03
     - 22.87
     - 21.72
     - 28.26
   * - power_stage
     - ``cs_vds_min_lo``
     - 0.2354
     - 0.159
     - 0.2628
     - 0.212
     - 0.2663
   * - power_stage
     - ``cs_vgd_max_lo``
     - 1.592
     - 1.547
     - 1.623
     - 1.496
     - 1.696
   * - power_stage
     - ``lin_vgb_max_lo``
     - 1.508
     - 1.474
     - 1.533
     - 1.447
     - 1.546
   * - power_stage
     - ``peak_lv_v_lo``
     - 1.592
     - 1.55
     - 1.623
     - 1.5
     - 1.696
   * - power_stage
     - ``peak_hv_v_lo``
     - 2.633
     - 2.353
     - 2.338
     - 2.536
     - 2.709
   * - power_stage
     - ``ampm_ratio``
     - FAIL (no value)
     - FAIL (no value)
     - FAIL (no value)
     - FAIL (no value)
     - FAIL (no value)
   * - bias
     - ``run``
     - ok, 3 s
     - ok, 4 s
     - ok, 3 s
     - ok, 4 s
     - ok, 4 s
   * - bias
     - ``high.vg_driver_v``
     - 0.7652
     - 0.8012
     - 0.6986
     - 0.8059
     - 0.722
   * - bias
     - ``high.vg_pa_v``
     - 0.4585
     - 0.5311
     - 0.3811
     - 0.5112
     - 0.4072
   * - bias
     - ``high.vcas_v``
     - 1.505
     - 1.515
     - 1.296
     - 1.58
     - 1.428
   * - bias
     - ``high.vlin_v``
     - 0.6788
     - 0.697
     - 0.6055
     - 0.6746
     - 0.6926
   * - bias
     - ``high.driver_cs_ma``
     - 3.015
     - 2.344
     - 3.277
     - 2.682
     - 3.408
   * - bias
     - ``high.ps_cs_ma``
     - 0.8766
     - 0.8621
     - 0.8898
     - 0.8596
     - 0.8922
   * - bias
     - ``high.vdd_pa_ua``
     - 78.01
     - 43.9
     - 89.5
     - 67.63
     - 88.4
   * - bias
     - ``high.vdd_driver_ua``
     - 142.8
     - 123.2
     - 149.5
     - 133.3
     - 153.4
   * - bias
     - ``high.power_uw``
     - 311.7
     - 204.2
     - 306.5
     - 281.6
     - 343.1
   * - bias
     - ``high.settle_us``
     - 0.5896
     - 0.7695
     - 0.4965
     - 0.5415
     - 0.6473
   * - bias
     - ``high.peak_lv_v``
     - 1.2
     - 1.08
     - 1.08
     - 1.2
     - 1.2
   * - bias
     - ``high.peak_hv_v``
     - 1.75
     - 1.588
     - 1.544
     - 1.725
     - 1.766
   * - bias
     - ``low.vg_driver_v``
     - 0.7401
     - 0.7833
     - 0.6679
     - 0.7848
     - 0.6928
   * - bias
     - ``low.vg_pa_v``
     - 0.4585
     - 0.5311
     - 0.3811
     - 0.5112
     - 0.4072
   * - bias
     - ``low.vcas_v``
     - 1.505
     - 1.515
     - 1.296
     - 1.58
     - 1.428
   * - bias
     - ``low.vlin_v``
     - 0.6788
     - 0.697
     - 0.6055
     - 0.6746
     - 0.6926
   * - bias
     - ``low.driver_cs_ma``
     - 2.557
     - 2.046
     - 2.728
     - 2.324
     - 2.829
   * - bias
     - ``low.ps_cs_ma``
     - 0.8766
     - 0.8621
     - 0.8898
     - 0.8596
     - 0.8922
   * - bias
     - ``low.vdd_pa_ua``
     - 78.01
     - 43.9
     - 89.5
     - 67.63
     - 88.4
   * - bias
     - ``low.vdd_driver_ua``
     - 128.4
     - 113.8
     - 132
     - 122
     - 135.1
   * - bias
     - ``low.power_uw``
     - 294.4
     - 194.1
     - 287.6
     - 268.2
     - 321.3
   * - bias
     - ``low.settle_us``
     - 0.5155
     - 0.6405
     - 0.4375
     - 0.4771
     - 0.5615
   * - bias
     - ``low.peak_lv_v``
     - 0.7409
     - 0.7839
     - 0.6688
     - 0.7856
     - 0.6935
   * - bias
     - ``low.peak_hv_v``
     - 1.75
     - 1.588
     - 1.544
     - 1.725
     - 1.766
   * - bias
     - ``unbiased_a.vg_driver_v``
     - 0.001052
     - 0.01315
     - 0.0001308
     - 0.001187
     - 0.0009399
   * - bias
     - ``unbiased_a.vg_pa_v``
     - 0.002776
     - 0.03383
     - 0.0006812
     - 0.005012
     - 0.002223
   * - bias
     - ``unbiased_a.vcas_v``
     - 5.312e-06
     - 3.259e-06
     - 8.334e-06
     - 5.247e-06
     - 5.133e-06
   * - bias
     - ``unbiased_a.vlin_v``
     - 0.005354
     - 0.01197
     - 0.008976
     - 0.004279
     - 0.006378
   * - bias
     - ``unbiased_a.driver_cs_ma``
     - 5.706e-07
     - 1.479e-09
     - 4.029e-05
     - 2.769e-08
     - 3.844e-06
   * - bias
     - ``unbiased_a.ps_cs_ma``
     - 1.186e-05
     - 1.928e-07
     - 0.0005835
     - 1.615e-06
     - 5.876e-05
   * - bias
     - ``unbiased_a.vdd_pa_ua``
     - 0.00484
     - 0.003396
     - 0.00647
     - 0.004423
     - 0.005066
   * - bias
     - ``unbiased_a.vdd_driver_ua``
     - -1.603e-05
     - -1.002e-05
     - -3.361e-05
     - -1.35e-05
     - -2.39e-05
   * - bias
     - ``unbiased_a.power_uw``
     - 0.009583
     - 0.006724
     - 0.01281
     - 0.008757
     - 0.01003
   * - bias
     - ``unbiased_a.peak_lv_v``
     - 0.005375
     - 0.03383
     - 0.00897
     - 0.005013
     - 0.006396
   * - bias
     - ``unbiased_a.peak_hv_v``
     - 1.98
     - 1.98
     - 1.98
     - 1.98
     - 1.98
   * - bias
     - ``unbiased_b.vg_driver_v``
     - 0.03869
     - 0.03982
     - 0.1087
     - 0.03479
     - 0.04457
   * - bias
     - ``unbiased_b.vg_pa_v``
     - 0.003892
     - 0.03473
     - 0.001711
     - 0.006165
     - 0.003275
   * - bias
     - ``unbiased_b.vcas_v``
     - 6.151e-06
     - 4.323e-06
     - 4.266e-05
     - 6.179e-06
     - 7.138e-06
   * - bias
     - ``unbiased_b.vlin_v``
     - 0.007125
     - 0.01336
     - 0.01476
     - 0.005843
     - 0.008429
   * - bias
     - ``unbiased_b.driver_cs_ma``
     - 1.53e-06
     - -1.888e-08
     - 0.0004679
     - 4.262e-08
     - 1.199e-05
   * - bias
     - ``unbiased_b.ps_cs_ma``
     - 1.226e-05
     - 1.989e-07
     - 0.0005988
     - 1.674e-06
     - 6.062e-05
   * - bias
     - ``unbiased_b.vdd_pa_ua``
     - 0.005931
     - 0.004679
     - 0.04692
     - 0.005406
     - 0.008297
   * - bias
     - ``unbiased_b.vdd_driver_ua``
     - 0.004559
     - 0.003024
     - 0.08853
     - 0.003532
     - 0.009892
   * - bias
     - ``unbiased_b.power_uw``
     - 0.01776
     - 0.01326
     - 0.2098
     - 0.01537
     - 0.02949
   * - bias
     - ``unbiased_b.peak_lv_v``
     - 1.32
     - 1.32
     - 1.32
     - 1.32
     - 1.32
   * - bias
     - ``unbiased_b.peak_hv_v``
     - 1.98
     - 1.98
     - 1.98
     - 1.98
     - 1.98
   * - range_select
     - ``run``
     - ok, 1 s
     - ok, 1 s
     - ok, 1 s
     - ok, 1 s
     - ok, 1 s
   * - range_select
     - ``vcas_sw_low_v``
     - 1.728e-11
     - 1.686e-12
     - 1.686e-08
     - 1.174e-11
     - 6.54e-10
   * - range_select
     - ``vcas_sw_high_v``
     - 1.51
     - 1.429
     - 1.429
     - 1.51
     - 1.51
   * - range_select
     - ``vcas_sw_low_again_v``
     - 1.728e-11
     - 1.686e-12
     - 1.686e-08
     - 1.174e-11
     - 6.54e-10
   * - range_select
     - ``vcas_sw_open_pin_v``
     - 1.728e-11
     - 1.686e-12
     - 1.686e-08
     - 1.174e-11
     - 6.54e-10
   * - range_select
     - ``vcas_sw_driver_off_v``
     - -2.918e-09
     - -2.49e-09
     - -9.392e-15
     - -3.073e-09
     - -1.374e-09
   * - range_select
     - ``range_hi_open_pin_v``
     - 0.0009842
     - 0.001218
     - 0.0005994
     - 0.0007315
     - 0.001267
   * - range_select
     - ``vcas_minus_vcas_sw_high_v``
     - 0
     - 0
     - 1e-06
     - 0
     - 0
   * - range_select
     - ``vcas_dc_drop_high_v``
     - 2e-06
     - 2e-06
     - 2e-06
     - 2e-06
     - 2e-06
   * - range_select
     - ``vcas_dc_drop_low_v``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - range_select
     - ``t_on_1pct_s``
     - 9.235e-07
     - 9.498e-07
     - 9.198e-07
     - 9.359e-07
     - 9.155e-07
   * - range_select
     - ``t_on_track_vcas_1pct_s``
     - 2.355e-07
     - 2.918e-07
     - 2.318e-07
     - 2.679e-07
     - 2.055e-07
   * - range_select
     - ``t_off_1pct_s``
     - 1.231e-07
     - 1.513e-07
     - 1.361e-07
     - 1.263e-07
     - 1.213e-07
   * - range_select
     - ``vcas_dip_at_high_edge_v``
     - 0.61
     - 0.4831
     - 0.6066
     - 0.5587
     - 0.6528
   * - range_select
     - ``vcas_dip_at_low_edge_v``
     - 0.0001224
     - 5.674e-06
     - 5.355e-06
     - 4.362e-06
     - 0.003729
   * - range_select
     - ``i_vdd_pa_low_a``
     - 1.252e-13
     - 2.054e-15
     - 2.439e-11
     - 2.185e-14
     - 8.344e-13
   * - range_select
     - ``i_vdd_pa_high_a``
     - 5.516e-06
     - 3.572e-06
     - 7.521e-06
     - 7.323e-06
     - 4.423e-06
   * - range_select
     - ``i_vdd_pa_open_pin_a``
     - 1.282e-13
     - 2.057e-15
     - 2.469e-11
     - 2.217e-14
     - 8.615e-13
   * - range_select
     - ``i_vdd_pa_driver_off_a``
     - 1.264e-13
     - 6.975e-17
     - 2.467e-11
     - 2.097e-14
     - 8.58e-13
   * - range_select
     - ``i_vdd_driver_low_a``
     - 2.66e-11
     - 2.633e-12
     - 8.024e-10
     - 5.447e-12
     - 1.299e-10
   * - range_select
     - ``i_vdd_driver_high_a``
     - 4.717e-11
     - 1.087e-13
     - 3.697e-09
     - 2.935e-12
     - 4.595e-10
   * - range_select
     - ``i_vdd_driver_open_pin_a``
     - 2.683e-11
     - 2.623e-12
     - 8.125e-10
     - 5.446e-12
     - 1.323e-10
   * - range_select
     - ``i_range_hi_pin_high_a``
     - 1.48e-06
     - 9.58e-07
     - 2.031e-06
     - 1.972e-06
     - 1.184e-06
   * - range_select
     - ``peak_lv_settled_v``
     - 1.2
     - 1.08
     - 1.08
     - 1.2
     - 1.2
   * - range_select
     - ``peak_lv_edges_v``
     - 1.204
     - 1.089
     - 1.083
     - 1.204
     - 1.203
   * - range_select
     - ``peak_hv_v``
     - 1.808
     - 1.629
     - 1.626
     - 1.809
     - 1.806
   * - stack_dc
     - ``run``
     - ok, 0 s
     - ok, 0 s
     - ok, 0 s
     - ok, 0 s
     - ok, 0 s
   * - stack_dc
     - ``gate_v``
     - 0.9395
     - 1.026
     - 0.9472
     - 1.036
     - 0.8613
   * - stack_dc
     - ``cs_drain_v``
     - 0.4128
     - 0.2836
     - 0.3886
     - 0.3479
     - 0.4776
   * - stack_dc
     - ``cas_vgs``
     - 1.097
     - 1.145
     - 1.04
     - 1.162
     - 1.032
   * - stack_dc
     - ``cas_vds``
     - 0.5372
     - 0.4864
     - 0.3814
     - 0.6021
     - 0.4724
