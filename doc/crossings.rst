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
``stack_dc`` and ``range_select`` instantiate ``bias`` from
``build/cells/bias.spice`` with a 50 uA reference on supplies of its own, so
vcas follows the column instead of 0.45 vdd_pa + 0.7 V. ``power_stage`` also
takes vg_pa from the cell and carries vcas to vcas_sw through
``range_select``, as the core does. Its vlin stays at an ideal 0.7 V and the
choke's DC at 1.2 V whatever the column, and the driver bench still mirrors
its own 75 uA (67 uA in the low range) from a 1 um diode. ``ps_core.sp`` and
``gate_cv.sp`` take vcas from the bias cell in the same way but are not part
of this run. ``ps_core.sp`` is the bench of ``signoff/ps_core.toml``.

Results
-------

Every figure in this document comes from one run of ``make crossings`` on
commit 88950ee, started 2026-12-23 15:33, which took 25.9 min of wall time
(46 min of CPU) with two runs at once. Every run ended normally and without
an error line. The power-stage runs took 7.9 to 9.3 minutes each and the others
under 30 s.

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
- ``range_select``: vcas_sw follows the bias cell's vcas exactly in the high
  range, and is clamped to within 12 nV of ground in the low range, with the
  range pin left open (the pin reads 1.3 mV or less) and with vdd_driver and
  the reference off. The bias cell then pulls vcas to 0.6 mV or less. The
  switch settles to 1 percent in 0.23 to 0.26 us on and 0.12 to 0.16 us off.
  Every sg13_lv pair stays at its supply once settled (1.262 V at the edges,
  ss_bcs) and the sg13_hv pairs under 1.81 V.
- ``bias``: the driver current is 2.945 to 3.088 mA in the high range and
  2.638 to 2.731 mA in the low range, every output settles within 0.64 us,
  the power is 590 uW at tt, and both unbiased states hold vcas under 44 uV
  with every rated pair at or under its rating.
- ``driver``: the start-up settles in 0.20 us or less, the ring-down after
  the 1 mA kick is under 0.5 uV after 80 ns, the output tank sits at 2.358 to
  2.387 GHz with a loaded Q of 3.5 to 3.8, S12 is -27.7 dB or lower, and the
  largest sg13_lv pair is 1.127 V (slow_cold).
- ``power_stage``: quiescent current is 6.6 to 6.9 mA in the high range and
  half that in the low range. The output tank sits at 2.43 to 2.49 GHz and
  the high range gives 12.5 dBm (fast_hot_low) to 14.9 dBm into the 80 ohm
  drain load at the top drive level.

Where a block misses
--------------------

Each case gives the figure, what the block must do and what the run gave.

#. **Driver, slow_cold: compressed at the swing it must deliver.** At the
   PA's P1dB the driver must swing 0.55 V peak a side into the power-stage
   gates. Its own 1 dB point (``p1db_out_side_v``) is 0.496 V a side at
   slow_cold (0.765 V at tt, 0.588 V at fast_hot_low). This is the miss
   already on the pending list, and this bench takes no bias from the bias
   cell, so the new vcas does not touch it.
#. **Power stage, slow_cold and ss_bcs: sg13_lv pairs over 1.32 V at the top
   drive level.** The largest sg13_lv pair (``peak_lv_v_hi``) is the CS gate
   to source, 1.381 V at slow_cold and 1.384 V at ss_bcs in the high range,
   and in the low range (``peak_lv_v_lo``) 1.395 V and 1.391 V, where the
   gate to drain of the off segments 3 and 4 is about as large. The other
   columns stay at 1.277 V or less. Both columns have the slow devices, whose
   vg_pa from the bias cell is 0.51 to 0.53 V against 0.46 V at tt, so the
   gate rides higher on the same drive. The figures are read at the top drive
   level (2.0 V peak at the source), not at compression, so the bench
   stresses the devices harder than the whole PA does.
#. **Power stage, fast_hot_low and ff_wcs: interstage off tune and low
   gain.** The choke must resonate with the power-stage input at 2.4 GHz.
   ``in_tank_ghz`` is 2.006 GHz at fast_hot_low and 2.046 GHz at ff_wcs
   (2.229 GHz at tt). The small-signal gain with the linearizer
   (``gain_ss_db_hi``) falls to 6.75 dB at fast_hot_low and 9.10 dB at ff_wcs
   against 11.0 dB at tt, and in the low range to 0.36 dB at fast_hot_low.
   Without the linearizer the high range keeps 10.3 dB there. Two things in
   the bench add to this. Its choke (6.70 nH a side) was not retuned for the
   110 um linearizer, and its vlin stays at 0.7 V while vg_pa from the bias
   cell falls to 0.381 V. The linearizer's gate then sits 0.32 V under its
   source and bulk at fast_hot_low, where the bias cell's own vlin
   (0.606 V) would keep the 0.22 V of tt. The AM-PM ratio there is 0.884
   (0.184 at tt).

No cell was changed for this run. For case 1 we would raise the driver's
current or its width at slow_cold. Case 2 is to be read again at the drive
the PA needs, and case 3 once the bench takes vlin from the bias cell and its
choke is retuned.

Bench faults
------------

These stop a figure from being measured and are not faults of the blocks.

- ``power_stage`` drives up to 2.0 V peak from the source, which reaches
  1 dB of compression in no column in the high range, nor in the low range,
  and only at slow_cold without the linearizer. Those 14 cells read
  ``FAIL (flag set)`` in the table. In those runs ``amp_1db_*`` reads 2 and
  the ``p1db_*``, ``drain_*``, ``idd_1db_*``, ``cs_*``, ``lin_*`` and
  ``peak_*`` figures are taken at the top drive level, not at compression.
- ``power_stage`` prints ``in_node_pf`` as a whole vector over the ac sweep,
  in quotes, so the script does not collect it and it is missing from the
  table.
- ``range_select`` still reads its range inverter against the sg13_lv rating
  and drives the range pin without the core's 20 k and 0.5 pF filter.

Table
-----

Block benches by make crossings on commit 88950ee, started 2026-12-23 15:33, 25.9 min wall with 2 runs at once.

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
     - ok, 27 s
     - ok, 26 s
     - ok, 26 s
     - ok, 24 s
     - ok, 23 s
   * - driver
     - ``gain_pin_db``
     - 18.05
     - 17.16
     - 16.62
     - 17.23
     - 18.78
   * - driver
     - ``gain_src_db``
     - 16.42
     - 15.76
     - 15.05
     - 15.57
     - 17.17
   * - driver
     - ``gain_pin_deg``
     - -192.2
     - -194.1
     - -190.9
     - -188.9
     - -195.4
   * - driver
     - ``gain_peak_hz``
     - 2.4e+09
     - 2.39e+09
     - 2.41e+09
     - 2.415e+09
     - 2.385e+09
   * - driver
     - ``zin_diff_re_ohm``
     - 429.8
     - 494.2
     - 436.4
     - 414.8
     - 443.9
   * - driver
     - ``zin_diff_im_ohm``
     - -158.8
     - -205.1
     - -183.7
     - -167.6
     - -151.8
   * - driver
     - ``tank_f0_hz``
     - 2.372e+09
     - 2.365e+09
     - 2.378e+09
     - 2.387e+09
     - 2.358e+09
   * - driver
     - ``tank_peak_ohm``
     - 392.1
     - 398.2
     - 370.8
     - 382.6
     - 400.4
   * - driver
     - ``tank_loaded_q``
     - 3.751
     - 3.803
     - 3.548
     - 3.649
     - 3.844
   * - driver
     - ``c_out_node_f``
     - 6.295e-13
     - 6.333e-13
     - 6.262e-13
     - 6.214e-13
     - 6.373e-13
   * - driver
     - ``s12_db_2g40``
     - -28.53
     - -29.24
     - -27.82
     - -27.75
     - -29.24
   * - driver
     - ``s12_db_worst_band``
     - -28.51
     - -29.22
     - -27.79
     - -27.73
     - -29.22
   * - driver
     - ``p1db_out_diff_v``
     - 1.531
     - 0.9919
     - 1.177
     - 1.38
     - 1.589
   * - driver
     - ``p1db_out_side_v``
     - 0.7654
     - 0.496
     - 0.5884
     - 0.6899
     - 0.7943
   * - driver
     - ``swing_level_amp_v``
     - 0.08678
     - 0.1021
     - 0.1061
     - 0.09687
     - 0.07912
   * - driver
     - ``out_p_above_vdd_v``
     - 0.5166
     - 0.5194
     - 0.5162
     - 0.5158
     - 0.5156
   * - driver
     - ``out_p_below_vdd_v``
     - 0.5882
     - 0.581
     - 0.5852
     - 0.5855
     - 0.5893
   * - driver
     - ``peak_m1_p_v``
     - 0.8371
     - 0.9241
     - 0.7748
     - 0.9027
     - 0.7711
   * - driver
     - ``peak_m1_n_v``
     - 0.8371
     - 0.9242
     - 0.7748
     - 0.9027
     - 0.7712
   * - driver
     - ``peak_m2_p_v``
     - 1.074
     - 1.127
     - 0.9755
     - 1.12
     - 1.027
   * - driver
     - ``peak_m2_n_v``
     - 1.074
     - 1.127
     - 0.9755
     - 1.12
     - 1.027
   * - driver
     - ``peak_m2_p_gs_v``
     - 0.728
     - 0.7766
     - 0.6529
     - 0.7745
     - 0.6795
   * - driver
     - ``peak_m2_p_gd_v``
     - 0.4679
     - 0.4666
     - 0.4615
     - 0.4664
     - 0.4698
   * - driver
     - ``peak_m2_p_gb_v``
     - 0.728
     - 0.7766
     - 0.6529
     - 0.7745
     - 0.6795
   * - driver
     - ``peak_m2_p_ds_v``
     - 1.074
     - 1.127
     - 0.9755
     - 1.12
     - 1.027
   * - driver
     - ``peak_mref_v``
     - 0.7675
     - 0.839
     - 0.6895
     - 0.8256
     - 0.7072
   * - driver
     - ``peak_lv_v``
     - 1.074
     - 1.127
     - 0.9755
     - 1.12
     - 1.027
   * - driver
     - ``iq_side_p_a``
     - 0.003218
     - 0.002902
     - 0.003208
     - 0.003108
     - 0.003355
   * - driver
     - ``iq_side_n_a``
     - 0.003218
     - 0.002902
     - 0.003208
     - 0.003108
     - 0.003355
   * - driver
     - ``idd_total_a``
     - 0.006511
     - 0.00588
     - 0.006491
     - 0.006292
     - 0.006786
   * - driver
     - ``vcas_p_v``
     - 1.14
     - 1.031
     - 1.015
     - 1.137
     - 1.142
   * - driver
     - ``settle_idd_s``
     - 1.839e-07
     - 1.942e-07
     - 1.678e-07
     - 1.711e-07
     - 1.986e-07
   * - driver
     - ``settle_vcas_s``
     - 1.03e-07
     - 1.038e-07
     - 1.015e-07
     - 1.015e-07
     - 1.05e-07
   * - driver
     - ``kick_dev_0n5_2n_v``
     - 0.06922
     - 0.07015
     - 0.06603
     - 0.06765
     - 0.07046
   * - driver
     - ``kick_dev_5n_7n_v``
     - 1.058e-05
     - 1.294e-05
     - 6.844e-06
     - 7.738e-06
     - 1.341e-05
   * - driver
     - ``kick_dev_20n_22n_v``
     - 8.234e-07
     - 8.085e-07
     - 1.327e-06
     - 5.987e-07
     - 1.153e-06
   * - driver
     - ``kick_dev_80n_100n_v``
     - 1.874e-07
     - 1.04e-07
     - 4.514e-07
     - 3.271e-07
     - 1.484e-07
   * - power_stage
     - ``run``
     - ok, 471 s
     - ok, 480 s
     - ok, 539 s
     - ok, 521 s
     - ok, 555 s
   * - power_stage
     - ``in_tank_ghz``
     - 2.229
     - 2.224
     - 2.006
     - 2.285
     - 2.046
   * - power_stage
     - ``out_tank_ghz``
     - 2.464
     - 2.426
     - 2.494
     - 2.475
     - 2.476
   * - power_stage
     - ``drain_pf``
     - 0.853
     - 0.8801
     - 0.8345
     - 0.8443
     - 0.8471
   * - power_stage
     - ``iq_hi_ma``
     - 6.769
     - 6.573
     - 6.892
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
     - 3.286
     - 3.446
     - 3.349
     - 3.416
   * - power_stage
     - ``p1db_not_reached_hi``
     - FAIL (flag set)
     - FAIL (flag set)
     - FAIL (flag set)
     - FAIL (flag set)
     - FAIL (flag set)
   * - power_stage
     - ``gain_ss_db_hi``
     - 11
     - 11.83
     - 6.745
     - 11.12
     - 9.095
   * - power_stage
     - ``amp_1db_hi``
     - 2
     - 2
     - 2
     - 2
     - 2
   * - power_stage
     - ``ampm_deg_hi``
     - 4.336
     - 14.79
     - 19.19
     - 10.33
     - 12.56
   * - power_stage
     - ``p1db_mw_hi``
     - 28.2
     - 30.86
     - 17.61
     - 30.09
     - 24.81
   * - power_stage
     - ``p1db_dbm_hi``
     - 14.5
     - 14.89
     - 12.46
     - 14.78
     - 13.95
   * - power_stage
     - ``drain_vpk_hi``
     - 1.062
     - 1.111
     - 0.8392
     - 1.097
     - 0.9962
   * - power_stage
     - ``idd_1db_ma_hi``
     - 41.68
     - 45.04
     - 33.44
     - 43.73
     - 38.59
   * - power_stage
     - ``drain_eff_pct_hi``
     - 37.58
     - 42.29
     - 32.49
     - 38.22
     - 35.71
   * - power_stage
     - ``cs_vds_min_hi``
     - 0.1872
     - 0.155
     - 0.2205
     - 0.1858
     - 0.1923
   * - power_stage
     - ``cs_vgd_max_hi``
     - 1.173
     - 1.203
     - 1.17
     - 1.217
     - 1.114
   * - power_stage
     - ``lin_vgb_max_hi``
     - 1.12
     - 1.113
     - 1.119
     - 1.149
     - 1.081
   * - power_stage
     - ``peak_lv_v_hi``
     - 1.27
     - 1.381
     - 1.17
     - 1.384
     - 1.147
   * - power_stage
     - ``peak_hv_v_hi``
     - 1.971
     - 1.862
     - 1.608
     - 1.982
     - 1.939
   * - power_stage
     - ``p1db_not_reached_nolin``
     - FAIL (flag set)
     - no
     - FAIL (flag set)
     - FAIL (flag set)
     - FAIL (flag set)
   * - power_stage
     - ``gain_ss_db_nolin``
     - 11.66
     - 12.59
     - 10.27
     - 11.29
     - 12.03
   * - power_stage
     - ``amp_1db_nolin``
     - 2
     - 1.922
     - 2
     - 2
     - 2
   * - power_stage
     - ``ampm_deg_nolin``
     - 23.58
     - 25.11
     - 21.71
     - 22.87
     - 24.33
   * - power_stage
     - ``p1db_not_reached_lo``
     - FAIL (flag set)
     - FAIL (flag set)
     - FAIL (flag set)
     - FAIL (flag set)
     - FAIL (flag set)
   * - power_stage
     - ``gain_ss_db_lo``
     - 4.571
     - 5.41
     - 0.3635
     - 4.782
     - 2.636
   * - power_stage
     - ``amp_1db_lo``
     - 2
     - 2
     - 2
     - 2
     - 2
   * - power_stage
     - ``ampm_deg_lo``
     - 6.865
     - 17.22
     - 22.39
     - 12.48
     - 16.04
   * - power_stage
     - ``p1db_mw_lo``
     - 8.735
     - 10.71
     - 5.208
     - 9.457
     - 7.464
   * - power_stage
     - ``p1db_dbm_lo``
     - 9.412
     - 10.3
     - 7.166
     - 9.758
     - 8.729
   * - power_stage
     - ``drain_vpk_lo``
     - 0.5911
     - 0.6546
     - 0.4564
     - 0.615
     - 0.5464
   * - power_stage
     - ``idd_1db_ma_lo``
     - 22.3
     - 24.96
     - 17.49
     - 23.49
     - 20.45
   * - power_stage
     - ``drain_eff_pct_lo``
     - 21.76
     - 26.49
     - 18.38
     - 22.37
     - 20.27
   * - power_stage
     - ``cs_vds_min_lo``
     - 0.2251
     - 0.1911
     - 0.2531
     - 0.2232
     - 0.2317
   * - power_stage
     - ``cs_vgd_max_lo``
     - 1.273
     - 1.391
     - 1.135
     - 1.387
     - 1.146
   * - power_stage
     - ``lin_vgb_max_lo``
     - 1.11
     - 1.108
     - 1.109
     - 1.139
     - 1.071
   * - power_stage
     - ``peak_lv_v_lo``
     - 1.277
     - 1.395
     - 1.137
     - 1.391
     - 1.151
   * - power_stage
     - ``peak_hv_v_lo``
     - 2.495
     - 2.372
     - 2.183
     - 2.519
     - 2.448
   * - power_stage
     - ``ampm_ratio``
     - 0.1839
     - 0.5892
     - 0.8841
     - 0.4518
     - 0.5163
   * - bias
     - ``run``
     - ok, 15 s
     - ok, 13 s
     - ok, 13 s
     - ok, 13 s
     - ok, 11 s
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
     - ok, 5 s
     - ok, 3 s
     - ok, 4 s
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
     - 1.591e-11
     - 1.984e-12
     - 1.118e-08
     - 1.303e-11
     - 5.787e-10
   * - range_select
     - ``vcas_sw_driver_off_v``
     - -3.271e-09
     - -2.773e-09
     - -5.217e-09
     - -3.608e-09
     - -2.958e-09
   * - range_select
     - ``range_hi_open_pin_v``
     - 0.000971
     - 0.001215
     - 0.0005729
     - 0.0007285
     - 0.001213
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
     - 0
     - 0
     - 0
     - 0
     - 0
   * - range_select
     - ``vcas_drop_low_to_high_v``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - range_select
     - ``t_on_1pct_s``
     - 2.436e-07
     - 2.405e-07
     - 2.412e-07
     - 2.565e-07
     - 2.311e-07
   * - range_select
     - ``t_on_track_vcas_1pct_s``
     - 1.716e-07
     - 1.805e-07
     - 1.652e-07
     - 1.825e-07
     - 1.591e-07
   * - range_select
     - ``t_off_1pct_s``
     - 1.207e-07
     - 1.569e-07
     - 1.349e-07
     - 1.283e-07
     - 1.172e-07
   * - range_select
     - ``vcas_dip_at_high_edge_v``
     - 0.4511
     - 0.4409
     - 0.4346
     - 0.472
     - 0.4255
   * - range_select
     - ``vcas_dip_at_low_edge_v``
     - 6.994e-06
     - 2.996e-05
     - 1.207e-05
     - 2.739e-05
     - 0.0006896
   * - range_select
     - ``i_vdd_pa_low_a``
     - 1.252e-13
     - 2.088e-15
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
     - 2.076e-15
     - 2.467e-11
     - 2.216e-14
     - 8.603e-13
   * - range_select
     - ``i_vdd_pa_driver_off_a``
     - 6.563e-12
     - 5.162e-12
     - 3.473e-11
     - 6.384e-12
     - 7.32e-12
   * - range_select
     - ``i_vdd_driver_low_a``
     - 4.429e-14
     - 1.223e-15
     - 1.041e-11
     - 7.892e-15
     - 3.039e-13
   * - range_select
     - ``i_vdd_driver_high_a``
     - 1.041e-13
     - 1.265e-15
     - 2.258e-11
     - 2.557e-14
     - 4.652e-13
   * - range_select
     - ``i_vdd_driver_open_pin_a``
     - 4.532e-14
     - 1.227e-15
     - 1.052e-11
     - 8.001e-15
     - 3.132e-13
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
     - 1.252
     - 1.138
     - 1.12
     - 1.262
     - 1.239
   * - range_select
     - ``peak_hv_v``
     - 1.808
     - 1.627
     - 1.625
     - 1.809
     - 1.806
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
