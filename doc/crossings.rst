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

The bias reaches the blocks through the bias cell itself. ``power_stage``,
``driver``, ``stack_dc`` and ``range_select`` instantiate ``bias`` from
``build/cells/bias.spice`` with a 50 uA reference on supplies of its own, so
vg_driver, vg_pa, vcas and vlin follow the column. ``power_stage`` carries
vcas to vcas_sw through ``range_select`` and takes vlin from the cell. Its
choke is the PA's ``interstage_choke`` with halves of 3.90 nH, tapped on the
driver supply, which tunes the stage's input with the linearizer in place to
2.40 GHz at tt against the bench's 400 ohm source (the PA's 3.28 nH also sees
the driver's output). It drives up to 3.4 V peak a side, so every run reaches
its own 1 dB point, and it prints its device peaks there and at the top level.
``driver`` drives the PA's choke and the real ``power_stage`` with the
linearizer into the same 80 ohm load. ``range_select`` drives the range pin
through the core's 20 k and 0.5 pF filter and reads each device against its
own class's rating. ``ps_core.sp`` and ``gate_cv.sp`` take vcas from the bias
cell too but are not part of this run. ``ps_core.sp`` is the bench of
``signoff/ps_core.toml``.

Results
-------

Every block bench simulates the cells' schematics, ps_core included, with
their estimated wire loads, not the extracted core. Every figure in this
document comes from one run of ``make crossings`` on
commit b1f1f3d, started 2026-12-24 01:08, which took 37.2 min of wall time
with two runs at once while a whole sign-off run shared the machine. Every
run ended normally and without an error line, and no cell of the table
failed. The power-stage runs took 9 to 12 minutes each, the driver runs 3 to
4 minutes and the others under 15 s.

The bias cell gives the same vcas in every bench that uses it:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - vcas (V)
     - 1.471
     - 1.528
     - 1.382
     - 1.561
     - 1.378
   * - 0.45 vdd_pa + 0.7 V, the old bench value (V)
     - 1.510
     - 1.429
     - 1.429
     - 1.510
     - 1.510
   * - CS drain at 43 mA, ``stack_dc`` (V)
     - 0.381
     - 0.362
     - 0.353
     - 0.389
     - 0.371

The bias bench reads vcas 2 to 3 mV lower than the others, under the load
of its 750 k leak.

What holds at every column:

- ``stack_dc``: at the drain trough and 43 mA a side the CS drain stays at
  0.353 V or more, above the 0.25 V that the headroom budget keeps. The
  cascode Vgs is 1.01 to 1.17 V and its Vds 0.41 V or more.
- ``range_select``: vcas_sw follows the bias cell's vcas to within 18 nV in
  the high range, and is clamped to within 11 nV of ground in the low range,
  with the range pin left open and with vdd_driver and the reference off. The
  pin filter delays the switch by 19 to 32 ns, and the switch settles to 1
  percent in 0.24 to 0.27 us on and 0.12 to 0.16 us off. Every device is
  sg13_hv, and the largest rated pair is 1.81 V (Mgate, drain to source).
- ``bias``: the driver current is 2.945 to 3.088 mA in the high range and
  2.638 to 2.731 mA in the low range, every output settles within 0.64 us,
  the power is 590 uW at tt, and both unbiased states hold vcas under 44 uV
  with every rated pair at or under its rating.
- ``driver``: on its real load the driver's output tank sits at 2.255 to
  2.493 GHz with a loaded Q of 4.8 to 5.4, its gain from the pins is 16.0 to
  17.5 dB, S12 is -27.8 dB or lower, and its largest sg13_lv pair at 0.55 V
  a side is 1.074 V (slow_cold).
- ``power_stage``: its small-signal gain with the linearizer is 10.4 to
  13.0 dB into the 80 ohm drain load, and it reaches its own 1 dB point at
  13.8 to 15.8 dBm in the high range and 9.8 to 12.0 dBm in the low range.
  The sg13_hv pairs stay at or under 2.76 V, top level included.

Where a block misses
--------------------

Each case gives the figure, what the block must do and what the run gave.
No cell was changed for this run.

#. **Driver, every column: compressed before the power stage.** The bench
   reads the gate swing a side at the 1 dB point of the whole chain from the
   driver's inputs to the drains (``pa_p1db_gate_side_v``, 0.612 to
   0.762 V) and the driver's own 1 dB point at the gates
   (``p1db_gate_side_v``, 0.487 to 0.695 V). The driver falls short by
   0.80 dB (ss_bcs) to 2.19 dB (slow_cold), because the power stage still
   expands at that drive. The driver, not the power stage, sets the PA's
   P1dB, and the whole-PA P1dB rows hold at every corner. At its drains the
   driver now reaches the 0.55 V a side of the old budget at every column
   (0.562 V at slow_cold).
#. **Power stage driven alone, every column: sg13_lv pairs over 1.32 V at
   its own 1 dB point.** The ideal 400 ohm source drives the gates to about
   1.1 V peak a side before the stage compresses, about twice the swing the
   driver delivers in the PA. The largest sg13_lv pair (``peak_lv_v_hi``) is
   1.43 to 1.62 V in the high range and 1.72 to 1.84 V in the low range,
   mostly the CS gate to drain (``cs_vgd_max``, 1.35 to 1.84 V). The low
   range's class-AB gain expansion of 2 to 2.7 dB puts its 1 dB point at 2.6
   to 3.1 V of drive. The linearizer's gate to bulk is over
   1.32 V too except at slow_cold and fast_hot_low in the high range. In the
   whole PA, with the extracted core, the same pairs read 1.15 to 1.36 V at
   P1dB (clean-clone CI run of 243f492).
#. **Power stage, fast_hot_low and ff_wcs: input tank off tune.**
   ``in_tank_ghz`` is 2.311 GHz at fast_hot_low and 2.215 GHz at ff_wcs
   against 2.39 to 2.45 GHz at the other columns. Both have the fast MOS,
   whose gate capacitance (``in_node_pf``, 0.81 and 0.88 pF against 0.75 pF
   at tt) pulls the tank down.
#. **Power stage, every column: AM-PM ratio over 0.5.** In this bench the
   linearizer raises AM-PM (``ampm_ratio`` 0.81 to 1.67). At tt the gate's
   phase against the source rises about 25 degrees with the linearizer, and
   about 2.5 degrees without it. The whole PA, whose gates are driven by the
   driver through the choke, gives 0.438 in the ampm bench at tt (extracted
   core, clean-clone CI run of 243f492).

Bench notes
-----------

- The range_select bench releases the range pin while it is already low, so
  its open-pin state shows that the pull-down holds a low pin, not that it
  pulls a high one down.
- ``power_stage`` at slow_cold in the low range finds its operating point
  only through ngspice's transient fallback, after gmin and source stepping
  fail. vlin and vg_pa there agree with the bias bench.
- ``driver`` at slow_cold prints "singular matrix: check node gate_p"
  before gmin stepping converges. vg_pa and vcas then agree with the
  power_stage bench.

Table
-----

Block benches by make crossings on commit b1f1f3d, started 2026-12-24 01:08, 37.2 min wall with 2 runs at once.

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
     - ok, 228 s
     - ok, 253 s
     - ok, 191 s
     - ok, 218 s
     - ok, 197 s
   * - driver
     - ``gain_pin_db``
     - 17.49
     - 16.99
     - 16
     - 16.08
     - 16.23
   * - driver
     - ``gain_src_db``
     - 15.95
     - 15.6
     - 14.53
     - 14.67
     - 15.12
   * - driver
     - ``gain_pin_deg``
     - -178
     - -184.5
     - -196.7
     - -163.5
     - -225
   * - driver
     - ``gain_peak_hz``
     - 2.44e+09
     - 2.415e+09
     - 2.37e+09
     - 2.5e+09
     - 2.265e+09
   * - driver
     - ``zin_diff_re_ohm``
     - 385.4
     - 450
     - 482.7
     - 337.6
     - 725.6
   * - driver
     - ``zin_diff_im_ohm``
     - -235.9
     - -253.4
     - -173.4
     - -296.8
     - -41.96
   * - driver
     - ``tank_f0_hz``
     - 2.431e+09
     - 2.409e+09
     - 2.362e+09
     - 2.493e+09
     - 2.255e+09
   * - driver
     - ``tank_peak_ohm``
     - 374.9
     - 388.6
     - 348
     - 370.3
     - 372.6
   * - driver
     - ``tank_loaded_q``
     - 5.067
     - 5.288
     - 4.839
     - 4.888
     - 5.415
   * - driver
     - ``c_out_node_f``
     - 8.67e-13
     - 8.833e-13
     - 9.19e-13
     - 8.234e-13
     - 1.009e-12
   * - driver
     - ``s12_db_2g40``
     - -28.58
     - -29.27
     - -27.89
     - -27.8
     - -29.33
   * - driver
     - ``s12_db_worst_band``
     - -28.57
     - -29.26
     - -27.88
     - -27.78
     - -29.33
   * - driver
     - ``p1db_out_diff_v``
     - 1.567
     - 1.123
     - 1.253
     - 1.661
     - 1.583
   * - driver
     - ``p1db_out_side_v``
     - 0.7834
     - 0.5617
     - 0.6267
     - 0.8307
     - 0.7915
   * - driver
     - ``p1db_gate_side_v``
     - 0.6594
     - 0.487
     - 0.5151
     - 0.6947
     - 0.6677
   * - driver
     - ``pa_p1db_gate_side_v``
     - 0.7432
     - 0.6263
     - 0.6117
     - 0.7616
     - 0.7528
   * - driver
     - ``pa_p1db_out_side_v``
     - 0.8848
     - 0.7262
     - 0.7459
     - 0.9128
     - 0.8934
   * - driver
     - ``pa_p1db_drain_dbm``
     - 13.77
     - 13.09
     - 10.95
     - 13.77
     - 13.82
   * - driver
     - ``pa_p1db_driver_drop_db``
     - 2.168
     - 2.392
     - 2.232
     - 2.156
     - 1.99
   * - driver
     - ``gate_swing_margin_db``
     - -1.038
     - -2.186
     - -1.494
     - -0.7987
     - -1.042
   * - driver
     - ``swing_level_amp_v``
     - 0.08679
     - 0.1006
     - 0.1098
     - 0.102
     - 0.09663
   * - driver
     - ``out_p_above_vdd_v``
     - 0.489
     - 0.4742
     - 0.5019
     - 0.4764
     - 0.5011
   * - driver
     - ``out_p_below_vdd_v``
     - 0.6157
     - 0.6364
     - 0.6008
     - 0.6362
     - 0.6022
   * - driver
     - ``peak_m1_p_v``
     - 0.834
     - 0.9143
     - 0.7783
     - 0.8986
     - 0.7914
   * - driver
     - ``peak_m1_n_v``
     - 0.8341
     - 0.9144
     - 0.7783
     - 0.8986
     - 0.7915
   * - driver
     - ``peak_m2_p_v``
     - 1.038
     - 1.074
     - 0.9523
     - 1.065
     - 1.008
   * - driver
     - ``peak_m2_n_v``
     - 1.038
     - 1.074
     - 0.9523
     - 1.065
     - 1.008
   * - driver
     - ``peak_m2_p_gs_v``
     - 0.7303
     - 0.7767
     - 0.6583
     - 0.7766
     - 0.6879
   * - driver
     - ``peak_m2_p_gd_v``
     - 0.4548
     - 0.4919
     - 0.4347
     - 0.4637
     - 0.4485
   * - driver
     - ``peak_m2_p_gb_v``
     - 0.7303
     - 0.7767
     - 0.6583
     - 0.7766
     - 0.6879
   * - driver
     - ``peak_m2_p_ds_v``
     - 1.038
     - 1.074
     - 0.9523
     - 1.065
     - 1.008
   * - driver
     - ``peak_mref_v``
     - 0.7649
     - 0.833
     - 0.6882
     - 0.8215
     - 0.7061
   * - driver
     - ``peak_lv_v``
     - 1.038
     - 1.074
     - 0.9523
     - 1.065
     - 1.008
   * - driver
     - ``iq_side_p_a``
     - 0.003207
     - 0.002848
     - 0.003216
     - 0.003084
     - 0.003361
   * - driver
     - ``iq_side_n_a``
     - 0.003207
     - 0.002848
     - 0.003216
     - 0.003084
     - 0.003361
   * - driver
     - ``idd_total_a``
     - 0.006415
     - 0.005696
     - 0.006432
     - 0.006167
     - 0.006722
   * - driver
     - ``vcas_p_v``
     - 1.159
     - 1.048
     - 1.033
     - 1.155
     - 1.161
   * - driver
     - ``settle_idd_s``
     - 4.931e-07
     - 5.265e-07
     - 4.438e-07
     - 4.502e-07
     - 5.446e-07
   * - driver
     - ``settle_vcas_s``
     - 9.912e-08
     - 9.953e-08
     - 9.876e-08
     - 9.865e-08
     - 9.991e-08
   * - driver
     - ``vg_driver_v``
     - 0.7655
     - 0.834
     - 0.6883
     - 0.8228
     - 0.7062
   * - driver
     - ``vg_pa_v``
     - 0.4585
     - 0.5311
     - 0.3811
     - 0.5112
     - 0.4072
   * - driver
     - ``vcas_pa_v``
     - 1.471
     - 1.528
     - 1.382
     - 1.561
     - 1.378
   * - driver
     - ``vlin_v``
     - 0.6788
     - 0.697
     - 0.6055
     - 0.6746
     - 0.6926
   * - driver
     - ``kick_dev_0n5_2n_v``
     - 0.03012
     - 0.03109
     - 0.02847
     - 0.03046
     - 0.02852
   * - driver
     - ``kick_dev_5n_7n_v``
     - 3.298e-05
     - 4.674e-05
     - 3.107e-05
     - 2.637e-05
     - 8.632e-05
   * - driver
     - ``kick_dev_20n_22n_v``
     - 2.356e-07
     - 5.733e-07
     - 9.186e-08
     - 3.771e-07
     - 2.214e-07
   * - driver
     - ``kick_dev_80n_100n_v``
     - 2.319e-07
     - 5.423e-07
     - 1.17e-08
     - 4.075e-07
     - 2.107e-07
   * - power_stage
     - ``run``
     - ok, 709 s
     - ok, 682 s
     - ok, 625 s
     - ok, 657 s
     - ok, 542 s
   * - power_stage
     - ``in_tank_ghz``
     - 2.401
     - 2.388
     - 2.311
     - 2.454
     - 2.215
   * - power_stage
     - ``in_node_pf``
     - 0.7474
     - 0.7557
     - 0.8067
     - 0.7159
     - 0.8781
   * - power_stage
     - ``out_tank_ghz``
     - 2.455
     - 2.42
     - 2.461
     - 2.471
     - 2.455
   * - power_stage
     - ``drain_pf``
     - 0.8547
     - 0.8823
     - 0.8548
     - 0.841
     - 0.8609
   * - power_stage
     - ``iq_hi_ma``
     - 6.769
     - 6.573
     - 6.891
     - 6.699
     - 6.832
   * - power_stage
     - ``vcas_v``
     - 1.471
     - 1.528
     - 1.382
     - 1.561
     - 1.378
   * - power_stage
     - ``vg_pa_v``
     - 0.4585
     - 0.5311
     - 0.3811
     - 0.5112
     - 0.4072
   * - power_stage
     - ``iq_lo_ma``
     - 3.385
     - 3.289
     - 3.446
     - 3.349
     - 3.416
   * - power_stage
     - ``gain_ss_db_hi``
     - 12.13
     - 13.01
     - 10.42
     - 11.84
     - 11.21
   * - power_stage
     - ``amp_1db_hi``
     - 2.086
     - 1.861
     - 2.089
     - 2.236
     - 2.292
   * - power_stage
     - ``ampm_deg_hi``
     - 14.04
     - 9.571
     - 6.843
     - 13.06
     - 10.88
   * - power_stage
     - ``comp_top_db_hi``
     - 4.404
     - 5.39
     - 4.276
     - 3.993
     - 3.747
   * - power_stage
     - ``cs_vds_min_top_hi``
     - 0.1502
     - 0.1372
     - 0.1739
     - 0.1534
     - 0.1495
   * - power_stage
     - ``cs_vgd_max_top_hi``
     - 1.986
     - 1.97
     - 1.979
     - 2.061
     - 1.9
   * - power_stage
     - ``lin_vgb_max_top_hi``
     - 1.838
     - 1.87
     - 1.757
     - 1.891
     - 1.786
   * - power_stage
     - ``peak_lv_top_v_hi``
     - 1.986
     - 1.97
     - 1.979
     - 2.061
     - 1.9
   * - power_stage
     - ``peak_hv_top_v_hi``
     - 2.128
     - 1.999
     - 1.775
     - 2.14
     - 2.115
   * - power_stage
     - ``p1db_mw_hi``
     - 35.38
     - 34.42
     - 23.9
     - 37.92
     - 34.45
   * - power_stage
     - ``p1db_dbm_hi``
     - 15.49
     - 15.37
     - 13.78
     - 15.79
     - 15.37
   * - power_stage
     - ``drain_vpk_hi``
     - 1.19
     - 1.173
     - 0.9778
     - 1.232
     - 1.174
   * - power_stage
     - ``idd_1db_ma_hi``
     - 49.07
     - 50.01
     - 41.02
     - 52.25
     - 47.78
   * - power_stage
     - ``drain_eff_pct_hi``
     - 40.05
     - 42.49
     - 35.97
     - 40.32
     - 40.06
   * - power_stage
     - ``cs_vds_min_hi``
     - 0.1751
     - 0.1625
     - 0.204
     - 0.1766
     - 0.1685
   * - power_stage
     - ``cs_vgd_max_hi``
     - 1.5
     - 1.35
     - 1.512
     - 1.617
     - 1.517
   * - power_stage
     - ``lin_vgb_max_hi``
     - 1.365
     - 1.269
     - 1.303
     - 1.453
     - 1.413
   * - power_stage
     - ``peak_lv_v_hi``
     - 1.5
     - 1.432
     - 1.512
     - 1.617
     - 1.517
   * - power_stage
     - ``peak_hv_v_hi``
     - 2.041
     - 1.886
     - 1.689
     - 2.052
     - 2.046
   * - power_stage
     - ``gain_ss_db_nolin``
     - 10.98
     - 12.01
     - 9.53
     - 10.44
     - 11.57
   * - power_stage
     - ``amp_1db_nolin``
     - 2.014
     - 1.716
     - 1.967
     - 2.225
     - 1.757
   * - power_stage
     - ``ampm_deg_nolin``
     - 9.554
     - 8.86
     - 8.491
     - 7.829
     - 8.73
   * - power_stage
     - ``gain_ss_db_lo``
     - 5.875
     - 6.729
     - 4.049
     - 5.71
     - 4.701
   * - power_stage
     - ``amp_1db_lo``
     - 2.721
     - 2.602
     - 2.742
     - 2.866
     - 3.059
   * - power_stage
     - ``ampm_deg_lo``
     - 10.18
     - 13.96
     - 11.61
     - 11.06
     - 15.6
   * - power_stage
     - ``comp_top_db_lo``
     - 2.455
     - 2.814
     - 2.37
     - 2.134
     - 1.695
   * - power_stage
     - ``cs_vds_min_top_lo``
     - 0.1732
     - 0.1498
     - 0.1959
     - 0.1749
     - 0.176
   * - power_stage
     - ``cs_vgd_max_top_lo``
     - 1.948
     - 1.97
     - 1.941
     - 2.023
     - 1.863
   * - power_stage
     - ``lin_vgb_max_top_lo``
     - 1.831
     - 1.868
     - 1.75
     - 1.883
     - 1.779
   * - power_stage
     - ``peak_lv_top_v_lo``
     - 1.948
     - 1.972
     - 1.941
     - 2.023
     - 1.863
   * - power_stage
     - ``peak_hv_top_v_lo``
     - 2.75
     - 2.606
     - 2.428
     - 2.761
     - 2.713
   * - power_stage
     - ``p1db_mw_lo``
     - 14.23
     - 15.85
     - 9.492
     - 15.21
     - 13.72
   * - power_stage
     - ``p1db_dbm_lo``
     - 11.53
     - 12
     - 9.774
     - 11.82
     - 11.37
   * - power_stage
     - ``drain_vpk_lo``
     - 0.7546
     - 0.7962
     - 0.6162
     - 0.7799
     - 0.7408
   * - power_stage
     - ``idd_1db_ma_lo``
     - 29.87
     - 31.96
     - 24.71
     - 31.51
     - 29.03
   * - power_stage
     - ``drain_eff_pct_lo``
     - 26.48
     - 30.61
     - 23.71
     - 26.81
     - 26.25
   * - power_stage
     - ``cs_vds_min_lo``
     - 0.186
     - 0.1631
     - 0.2094
     - 0.1849
     - 0.1816
   * - power_stage
     - ``cs_vgd_max_lo``
     - 1.722
     - 1.721
     - 1.728
     - 1.835
     - 1.758
   * - power_stage
     - ``lin_vgb_max_lo``
     - 1.609
     - 1.595
     - 1.54
     - 1.698
     - 1.676
   * - power_stage
     - ``peak_lv_v_lo``
     - 1.722
     - 1.723
     - 1.728
     - 1.835
     - 1.758
   * - power_stage
     - ``peak_hv_v_lo``
     - 2.69
     - 2.538
     - 2.379
     - 2.716
     - 2.686
   * - power_stage
     - ``ampm_ratio``
     - 1.47
     - 1.08
     - 0.8059
     - 1.669
     - 1.246
   * - bias
     - ``run``
     - ok, 12 s
     - ok, 10 s
     - ok, 12 s
     - ok, 10 s
     - ok, 10 s
   * - bias
     - ``high.vg_driver_v``
     - 0.7655
     - 0.834
     - 0.6883
     - 0.8228
     - 0.7062
   * - bias
     - ``high.vg_pa_v``
     - 0.4585
     - 0.5311
     - 0.3811
     - 0.5112
     - 0.4072
   * - bias
     - ``high.vcas_v``
     - 1.468
     - 1.526
     - 1.379
     - 1.558
     - 1.376
   * - bias
     - ``high.vlin_v``
     - 0.6788
     - 0.697
     - 0.6055
     - 0.6746
     - 0.6926
   * - bias
     - ``high.driver_cs_ma``
     - 3.023
     - 2.945
     - 3.087
     - 2.988
     - 3.088
   * - bias
     - ``high.ps_cs_ma``
     - 0.8766
     - 0.8621
     - 0.8898
     - 0.8596
     - 0.8922
   * - bias
     - ``high.vdd_pa_ua``
     - 275.8
     - 255.4
     - 280.2
     - 271.9
     - 280.3
   * - bias
     - ``high.vdd_driver_ua``
     - 78.23
     - 76.6
     - 79.85
     - 77.66
     - 78.75
   * - bias
     - ``high.power_uw``
     - 590.3
     - 496.4
     - 540.1
     - 582.7
     - 599
   * - bias
     - ``high.settle_us``
     - 0.546
     - 0.639
     - 0.4901
     - 0.539
     - 0.5611
   * - bias
     - ``high.peak_lv_v``
     - 1.2
     - 1.08
     - 1.08
     - 1.2
     - 1.2
   * - bias
     - ``high.peak_hv_v``
     - 1.793
     - 1.615
     - 1.61
     - 1.793
     - 1.793
   * - bias
     - ``high.cs_drain_43ma_v``
     - 0.3792
     - 0.3604
     - 0.351
     - 0.3868
     - 0.3692
   * - bias
     - ``high.vcas_target_v``
     - 1.419
     - 1.495
     - 1.358
     - 1.502
     - 1.337
   * - bias
     - ``low.vg_driver_v``
     - 0.7475
     - 0.8178
     - 0.6678
     - 0.8053
     - 0.6875
   * - bias
     - ``low.vg_pa_v``
     - 0.4585
     - 0.5311
     - 0.3811
     - 0.5112
     - 0.4072
   * - bias
     - ``low.vcas_v``
     - 1.468
     - 1.526
     - 1.379
     - 1.558
     - 1.376
   * - bias
     - ``low.vlin_v``
     - 0.6788
     - 0.697
     - 0.6055
     - 0.6746
     - 0.6926
   * - bias
     - ``low.driver_cs_ma``
     - 2.688
     - 2.638
     - 2.727
     - 2.672
     - 2.731
   * - bias
     - ``low.ps_cs_ma``
     - 0.8766
     - 0.8621
     - 0.8898
     - 0.8596
     - 0.8922
   * - bias
     - ``low.vdd_pa_ua``
     - 275.8
     - 255.4
     - 280.2
     - 272
     - 280.3
   * - bias
     - ``low.vdd_driver_ua``
     - 78.23
     - 76.6
     - 79.85
     - 77.66
     - 78.75
   * - bias
     - ``low.power_uw``
     - 590.4
     - 496.4
     - 540.2
     - 582.7
     - 599
   * - bias
     - ``low.settle_us``
     - 0.5144
     - 0.6385
     - 0.4363
     - 0.4749
     - 0.5608
   * - bias
     - ``low.peak_lv_v``
     - 0.9506
     - 1.002
     - 0.8952
     - 1.026
     - 0.8754
   * - bias
     - ``low.peak_hv_v``
     - 1.788
     - 1.61
     - 1.604
     - 1.787
     - 1.788
   * - bias
     - ``low.cs_drain_43ma_v``
     - 0.3792
     - 0.3604
     - 0.351
     - 0.3868
     - 0.3692
   * - bias
     - ``low.vcas_target_v``
     - 1.419
     - 1.495
     - 1.358
     - 1.502
     - 1.337
   * - bias
     - ``unbiased_a.vg_driver_v``
     - 0.06878
     - 0.1008
     - 0.07908
     - 0.07849
     - 0.06147
   * - bias
     - ``unbiased_a.vg_pa_v``
     - 0.002975
     - 0.03408
     - 0.0006584
     - 0.005297
     - 0.002302
   * - bias
     - ``unbiased_a.vcas_v``
     - 3.259e-07
     - -1.34e-08
     - 4.371e-05
     - 8.329e-08
     - 1.199e-06
   * - bias
     - ``unbiased_a.vlin_v``
     - 0.005361
     - 0.01266
     - 0.007889
     - 0.00468
     - 0.006008
   * - bias
     - ``unbiased_a.driver_cs_ma``
     - 3.525e-06
     - 2.773e-08
     - 0.0002389
     - 2.693e-07
     - 1.88e-05
   * - bias
     - ``unbiased_a.ps_cs_ma``
     - 1.193e-05
     - 1.947e-07
     - 0.0005831
     - 1.63e-06
     - 5.89e-05
   * - bias
     - ``unbiased_a.vdd_pa_ua``
     - 0.002919
     - 0.002091
     - 0.04579
     - 0.002544
     - 0.004168
   * - bias
     - ``unbiased_a.vdd_driver_ua``
     - 8.561e-05
     - -3.769e-06
     - -0.002654
     - 2.961e-05
     - 0.0002126
   * - bias
     - ``unbiased_a.power_uw``
     - 0.00578
     - 0.004141
     - 0.09066
     - 0.005038
     - 0.008253
   * - bias
     - ``unbiased_a.peak_lv_v``
     - 0.3689
     - 0.3791
     - 0.3046
     - 0.3973
     - 0.3355
   * - bias
     - ``unbiased_a.peak_hv_v``
     - 1.98
     - 1.98
     - 1.98
     - 1.98
     - 1.98
   * - bias
     - ``unbiased_b.vg_driver_v``
     - 0.07074
     - 0.1025
     - 0.08278
     - 0.08057
     - 0.06342
   * - bias
     - ``unbiased_b.vg_pa_v``
     - 0.003876
     - 0.03484
     - 0.001459
     - 0.00626
     - 0.003109
   * - bias
     - ``unbiased_b.vcas_v``
     - -2.598e-07
     - -2.548e-07
     - 4.182e-05
     - -3.348e-07
     - -1.131e-07
   * - bias
     - ``unbiased_b.vlin_v``
     - 0.007113
     - 0.01412
     - 0.01392
     - 0.006265
     - 0.008046
   * - bias
     - ``unbiased_b.driver_cs_ma``
     - 3.717e-06
     - 2.94e-08
     - 0.0002597
     - 2.864e-07
     - 1.979e-05
   * - bias
     - ``unbiased_b.ps_cs_ma``
     - 1.226e-05
     - 2e-07
     - 0.000595
     - 1.679e-06
     - 6.033e-05
   * - bias
     - ``unbiased_b.vdd_pa_ua``
     - 0.004349
     - 0.003217
     - 0.07689
     - 0.003797
     - 0.007183
   * - bias
     - ``unbiased_b.vdd_driver_ua``
     - 0.001215
     - 0.0009621
     - 0.01238
     - 0.00111
     - 0.001632
   * - bias
     - ``unbiased_b.power_uw``
     - 0.01021
     - 0.007639
     - 0.1686
     - 0.008984
     - 0.01638
   * - bias
     - ``unbiased_b.peak_lv_v``
     - 1.249
     - 1.218
     - 1.32
     - 1.239
     - 1.257
   * - bias
     - ``unbiased_b.peak_hv_v``
     - 1.98
     - 1.98
     - 1.98
     - 1.98
     - 1.98
   * - range_select
     - ``run``
     - ok, 3 s
     - ok, 4 s
     - ok, 4 s
     - ok, 3 s
     - ok, 3 s
   * - range_select
     - ``vcas_sw_low_v``
     - 1.591e-11
     - 1.984e-12
     - 1.118e-08
     - 1.303e-11
     - 5.787e-10
   * - range_select
     - ``vcas_sw_high_v``
     - 1.471
     - 1.528
     - 1.382
     - 1.561
     - 1.378
   * - range_select
     - ``vcas_sw_low_again_v``
     - 1.591e-11
     - 1.984e-12
     - 1.118e-08
     - 1.303e-11
     - 5.787e-10
   * - range_select
     - ``vcas_sw_open_pin_v``
     - 1.59e-11
     - 1.89e-12
     - 1.118e-08
     - 1.303e-11
     - 5.786e-10
   * - range_select
     - ``vcas_sw_driver_off_v``
     - -3.231e-09
     - -2.739e-09
     - -5.184e-09
     - -3.579e-09
     - -2.913e-09
   * - range_select
     - ``range_hi_open_pin_v``
     - 0.0009933
     - 0.001223
     - 0.0005922
     - 0.0007497
     - 0.00123
   * - range_select
     - ``vcas_high_v``
     - 1.471
     - 1.528
     - 1.382
     - 1.561
     - 1.378
   * - range_select
     - ``vcas_driver_off_v``
     - 0.000364
     - 0.000305
     - 0.0005903
     - 0.0003743
     - 0.0003507
   * - range_select
     - ``vcas_minus_vcas_sw_high_v``
     - 7.001e-11
     - 1.691e-12
     - 1.783e-08
     - 1.674e-11
     - 3.74e-10
   * - range_select
     - ``vcas_drop_low_to_high_v``
     - 1.679e-10
     - 2.569e-12
     - 3.67e-08
     - 3.085e-11
     - 3.515e-10
   * - range_select
     - ``t_on_1pct_s``
     - 2.568e-07
     - 2.634e-07
     - 2.537e-07
     - 2.681e-07
     - 2.445e-07
   * - range_select
     - ``t_on_track_vcas_1pct_s``
     - 1.848e-07
     - 2.014e-07
     - 1.777e-07
     - 1.961e-07
     - 1.745e-07
   * - range_select
     - ``t_off_1pct_s``
     - 1.263e-07
     - 1.614e-07
     - 1.397e-07
     - 1.322e-07
     - 1.244e-07
   * - range_select
     - ``t_range_pin_on_90pct_s``
     - 2.683e-08
     - 3.155e-08
     - 2.173e-08
     - 2.229e-08
     - 3.247e-08
   * - range_select
     - ``t_range_pin_off_90pct_s``
     - 2.357e-08
     - 2.747e-08
     - 1.941e-08
     - 1.872e-08
     - 2.911e-08
   * - range_select
     - ``vcas_dip_at_high_edge_v``
     - 0.45
     - 0.4396
     - 0.4329
     - 0.4705
     - 0.4245
   * - range_select
     - ``vcas_dip_at_low_edge_v``
     - 8.33e-08
     - 2.85e-05
     - 8.953e-06
     - 2.305e-05
     - 9.351e-05
   * - range_select
     - ``i_vdd_pa_low_a``
     - 1.252e-13
     - 2.067e-15
     - 2.439e-11
     - 2.185e-14
     - 8.344e-13
   * - range_select
     - ``i_vdd_pa_high_a``
     - 5.514e-06
     - 3.571e-06
     - 7.514e-06
     - 7.317e-06
     - 4.422e-06
   * - range_select
     - ``i_vdd_pa_open_pin_a``
     - 1.26e-13
     - -1.504e-14
     - 2.467e-11
     - 2.207e-14
     - 8.482e-13
   * - range_select
     - ``i_vdd_pa_driver_off_a``
     - 6.548e-12
     - 5.094e-12
     - 3.473e-11
     - 6.383e-12
     - 7.252e-12
   * - range_select
     - ``i_vdd_driver_low_a``
     - 4.429e-14
     - 1.222e-15
     - 1.041e-11
     - 7.887e-15
     - 3.039e-13
   * - range_select
     - ``i_vdd_driver_high_a``
     - 2.056e-13
     - 1.41e-15
     - 4.592e-11
     - 5.518e-14
     - 8.616e-13
   * - range_select
     - ``i_vdd_driver_open_pin_a``
     - 3.086e-14
     - -1.078e-13
     - 1.052e-11
     - 7.323e-15
     - 2.317e-13
   * - range_select
     - ``i_range_hi_pin_high_a``
     - 1.445e-06
     - 9.401e-07
     - 1.965e-06
     - 1.916e-06
     - 1.16e-06
   * - range_select
     - ``peak_hv_v``
     - 1.805
     - 1.626
     - 1.623
     - 1.806
     - 1.804
   * - range_select
     - ``peak_junction_v``
     - 1.805
     - 1.626
     - 1.623
     - 1.806
     - 1.804
   * - stack_dc
     - ``run``
     - ok, 1 s
     - ok, 1 s
     - ok, 1 s
     - ok, 1 s
     - ok, 1 s
   * - stack_dc
     - ``gate_v``
     - 0.9247
     - 0.968
     - 0.9383
     - 0.9927
     - 0.8668
   * - stack_dc
     - ``cs_drain_v``
     - 0.3811
     - 0.3619
     - 0.3528
     - 0.3889
     - 0.371
   * - stack_dc
     - ``cas_vgs``
     - 1.09
     - 1.166
     - 1.029
     - 1.172
     - 1.007
   * - stack_dc
     - ``cas_vds``
     - 0.5689
     - 0.4081
     - 0.4172
     - 0.5611
     - 0.579
   * - stack_dc
     - ``vcas_v``
     - 1.471
     - 1.528
     - 1.382
     - 1.561
     - 1.378
