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
  failed (``p1db_not_reached_lo``). Where the flag was not printed the cell
  reads ``no``.

The run row gives the state of ngspice, the count of error lines and the run
time. Each run's log is ``ngspice.log`` beside its deck.

The bias reaches the blocks through the bias cell itself. ``power_stage``,
``driver``, ``stack_dc`` and ``range_select`` instantiate ``bias`` from
``build/cells/bias.spice`` with a 50 uA reference on supplies of its own, so
vg_driver, vg_pa, vcas and vlin follow the column. ``power_stage`` carries
vcas to vcas_sw through ``range_select`` and takes vlin from the cell. Both
``driver`` and ``power_stage`` use the PA's own ``power_stage`` subcircuit,
so the gate trap and the vcas decaps come with it.

``power_stage`` uses the PA's ``interstage_choke``, tapped on the driver
supply, with halves of 2.54 nH. That tunes the stage's input with the
linearizer and the trap in place to 2.40 GHz at tt against the bench's 400
ohm source. The PA's 2.30 nH also sees the driver's output. The bench drives
up to 3.4 V peak a side in the high range and 5.8 V in the low range, and
prints its device peaks at its own 1 dB point and at the top level. In the
low range the class-AB expansion holds the 1 dB point out to 3.48 to 3.94 V
(``amp_1db_lo``), so that sweep carries on past 3.4 V in the same 0.3 V
steps, and its top level lies at least 3.3 dB of drive beyond the point.

``driver`` drives the PA's choke at 2.30 nH and the real ``power_stage``
with the linearizer into the same 80 ohm load, with source amplitudes from
5 mV to 0.48 V. The chain from the driver's inputs to the power-stage drains
reaches its 1 dB point at 0.25 to 0.31 V (read from the level lines of the
logs), and the top level lies at least 3.8 dB beyond it.

``range_select`` drives the range pin through the core's 20 k and 0.5 pF
filter, loads vcas and vcas_sw with the power stage's decaps (10 pF behind
about 30 ohm, and 1.5 pF direct) and reads each device against its own
class's rating. ``bias`` loads vg_pa with one 102 um CS segment and vcas with
the cascodes and decaps of the power stage. ``ps_core.sp`` and
``gate_cv.sp`` take vcas from the bias cell too but are not part of this
run. ``ps_core.sp`` is the bench of ``signoff/ps_core.toml``.

Results
-------

Every block bench simulates the cells' schematics, ps_core included, with
their estimated wire loads, not the extracted core. Every figure in this
document comes from one run of ``make crossings`` on commit 0f90b60, started
2026-12-24 23:57, which took 29.7 min of wall time with two runs at once
while other jobs shared the machine. Every run ended normally and without an
error line, and no cell of the table failed. The power-stage runs took 444
to 512 s each, the driver runs 188 to 229 s and the others under 10 s.
Commit 0f90b60 predates two cell changes, which were not rerun here: Mbsw in
the bias cell is now an sg13_hv PMOS (d6d2360), and the driver cascode's gate
couples 27 fF to its drain from 0.98 vdd_driver (f5b2a73).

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
     - 1.469
     - 1.527
     - 1.380
     - 1.559
     - 1.377
   * - CS drain at 43 mA, ``stack_dc`` (V)
     - 0.380
     - 0.361
     - 0.352
     - 0.388
     - 0.370

The bias bench reads vcas 2 mV lower than the others, under the load of its
750 k leak.

What holds at every column:

- ``stack_dc``: at the drain trough and 43 mA a side the CS drain stays at
  0.352 V or more, above the 0.25 V that the headroom budget keeps. The
  cascode Vgs is 1.01 to 1.17 V and its Vds 0.41 V or more.
- ``range_select``: vcas_sw follows the bias cell's vcas to within 18 nV in
  the high range, and is clamped to within 11 nV of ground in the low range,
  with the range pin left open and with vdd_driver and the reference off. The
  pin filter delays the switch by 19 to 32 ns, and the switch settles to 1
  percent in 0.26 to 0.32 us on and 0.14 to 0.19 us off. Every device is
  sg13_hv, and the largest rated pair is 1.81 V.
- ``bias``: the driver current is 2.49 to 2.66 mA in the high range and 2.23
  to 2.35 mA in the low range, every output settles within 0.67 us, the power
  is 590 uW at tt, and both unbiased states hold vcas under 46 uV with every
  rated pair at or under its rating.
- ``driver``: on its real load the driver's output tank sits at 2.266 to
  2.474 GHz with a loaded Q of 4.8 to 5.2, its gain from the pins is 12.2 to
  13.3 dB, S12 is -28.2 dB or lower, and its largest sg13_lv pair at 0.55 V a
  side is 1.080 V (slow_cold). The chain reaches its 1 dB point at 12.0 to
  14.7 dBm into the 80 ohm drain load (``pa_p1db_drain_dbm``), with 0.544 to
  0.673 V a side at the power-stage gates.
- ``power_stage``: the input tank is at 2.400 GHz at tt. The small-signal
  gain with the linearizer is 9.3 to 11.4 dB into the 80 ohm drain load in
  the high range, where the stage reaches its own 1 dB point at 14.7 to 16.4
  dBm. In the low range it reaches it at 11.1 to 13.0 dBm
  (``p1db_dbm_lo``), drawing 28 to 35 mA at 28 to 36 percent drain
  efficiency. The sg13_hv pairs stay at or under 2.97 V, top levels
  included.

Against the run of ee5447c
~~~~~~~~~~~~~~~~~~~~~~~~~~

Only the drive levels of the two compression sweeps changed. Every figure
that the run on ee5447c printed came out the same to the printed digit,
except the low-range figures at the top level, which now sit at 5.8 V
instead of 3.4 V, and the run times. The power-stage runs took 89 to 165 s
longer and the driver runs 63 to 95 s longer. The 17 figures at the two
1 dB points that were missing are now printed, and the flags
``pa_p1db_not_reached`` and ``p1db_not_reached_lo`` are gone.

Against the run of b1f1f3d
~~~~~~~~~~~~~~~~~~~~~~~~~~

The driver's gain fell by about 4 dB (16.0 to 17.5 dB before). Its tank now
sees 1.19 to 1.42 pF instead of 0.82 to 1.01 pF, on a 2.30 nH choke whose
series resistance is set for Q = 10 on the whole winding, so the tank's peak
fell from 348 to 389 ohm to 250 to 265 ohm. Its quiescent current is 2.44 to
2.91 mA a side, 13 to 14 percent lower. The driver's own 1 dB point at the
power-stage gates fell from 0.49 to 0.69 V a side to 0.43 to 0.58 V.

The power stage with the 102 um CS takes 7.0 to 7.7 mA at idle (6.6 to 6.9
mA before) and reaches its 1 dB point 0.4 to 0.9 dB higher in the high range.
Its class-AB gain expansion grew, from 2 to 2.7 dB to 2.6 to 3.5 dB in the
low range. That expansion, in the stage and in the driver bench's chain,
pushed both 1 dB points past the old top levels (3.4 V and 0.24 V), which is
why the sweeps were extended. In the high range the CS gate to drain at the
stage's own 1 dB point fell from 1.35 to 1.62 V to 1.31 to 1.45 V, and the
linearizer's gate to bulk there is now within 1.32 V at every column (0.99
to 1.26 V). AM-PM without
the linearizer roughly doubled (16.2 to 18.7 degrees) while AM-PM with it
stayed near where it was, so ``ampm_ratio`` fell from 0.81 to 1.67 to 0.46 to
0.82. In the bias figures vg_driver and vg_pa sit 23 to 29 mV lower and the
driver current 14 to 15 percent lower, as the scaled bias cell intends, while
vcas and the stack_dc figures moved by 2 mV at most. On the new decaps the
range switch settles 7 to 53 ns later when it turns on.

Where a block misses
--------------------

Each case gives the figure, what the block must do and what the run gave.
No cell was changed for this run.

#. **Driver, every column: the driver compresses before the chain reaches
   its 1 dB point.** The chain from the driver's inputs to the power-stage
   drains first expands by 1.3 to 2.3 dB, which hides the driver's own
   compression. At the chain's 1 dB point the driver's gain is already 2.05
   to 2.76 dB down (``pa_p1db_driver_drop_db``), and the gate swing there
   lies 1.29 to 2.06 dB above the driver's own 1 dB point
   (``gate_swing_margin_db``, worst at slow_cold). The driver's own point at
   the gates is 0.429 V a side at slow_cold and 0.464 V at fast_hot_low. For
   comparison, the CS note in ``cells/ps_core.sch`` puts the stage's need at
   about 0.56 V a side at slow for +10.5 dBm. The bench holds no limit on
   these figures. Whether the PA meets its P1dB rows is judged by the
   whole-PA sweep, which this run does not cover.
#. **Power stage driven alone, every column: sg13_lv pairs over 1.32 V at its
   own 1 dB point.** The ideal 400 ohm source drives the gates to about 1 V
   peak a side before the stage compresses in the high range, and further in
   the low range. The largest sg13_lv pair is 1.351 to 1.575 V in the high
   range (``peak_lv_v_hi``) and 1.669 to 1.929 V in the low range
   (``peak_lv_v_lo``). It is the CS gate to source at the gate's positive
   peak at four columns and the CS gate to drain at fast_hot_low (1.406 V
   high, 1.673 V low). ``cs_vgd_max_hi`` is 1.305 to 1.446 V and
   ``cs_vgd_max_lo`` 1.666 to 1.927 V. In the low range the linearizer's gate
   to bulk also passes 1.32 V, at 1.365 to 1.614 V (``lin_vgb_max_lo``). At
   the top levels the pairs reach 1.54 to 1.77 V in the high range (3.4 V)
   and 2.11 to 2.46 V in the low range (5.8 V).
#. **Power stage, slow_cold, ss_bcs and ff_wcs: input tank off tune.**
   ``in_tank_ghz`` is 2.354 GHz at slow_cold, 2.472 GHz at ss_bcs and 2.264
   GHz at ff_wcs against 2.390 to 2.400 GHz at tt and fast_hot_low. The
   capacitance at the input node (``in_node_pf``) follows the MIMs and the
   gate capacitance, 1.28 pF at ff_wcs and 1.08 pF at ss_bcs against 1.14 pF
   at tt.
#. **Power stage: AM-PM over 8 degrees at every column, and its ratio over
   0.5 at every column but tt.** ``ampm_deg_hi`` is 8.21 degrees at tt and
   10.3 to 14.9 degrees elsewhere, and ``ampm_ratio`` is 0.463 at tt and 0.64
   to 0.82 elsewhere. This bench drives the gates from an ideal 400 ohm
   source. The
   specification's AM-PM rows apply to the whole PA at tt, which this run
   does not cover.

Bench notes
-----------

- The range_select bench releases the range pin while it is already low, so
  its open-pin state shows that the pull-down holds a low pin, not that it
  pulls a high one down.
- At slow_cold ``power_stage``, ``driver``, ``range_select`` and
  ``stack_dc`` print "singular matrix" warnings (at gate_p, vg_pa and a node
  of the bias cell's rppd) before dynamic gmin stepping converges. No run
  fell back to a transient operating point. vg_pa and vcas then agree with
  the bias bench.
- At tt and slow_cold the power-stage runs print OSDI warnings that the gate
  resistors and a resistor of the bias cell pass their vmax and jmax while
  the operating point of a level is found (at tt the levels without the
  linearizer, at slow_cold those with it). Every such level prints the same
  count, the new low-range levels included. The operating point that
  follows is normal, with gate_p at vg_pa.

Table
-----

Block benches by make crossings on commit 0f90b60, started 2026-12-24 23:57, 29.7 min wall with 2 runs at once.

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
     - ok, 219 s
     - ok, 229 s
     - ok, 188 s
     - ok, 213 s
     - ok, 205 s
   * - driver
     - ``gain_pin_db``
     - 13.3
     - 12.59
     - 12.19
     - 12.28
     - 12.35
   * - driver
     - ``gain_src_db``
     - 12.21
     - 11.65
     - 11.1
     - 11.22
     - 11.51
   * - driver
     - ``gain_pin_deg``
     - -187.7
     - -201.2
     - -188.5
     - -169.6
     - -220.8
   * - driver
     - ``gain_peak_hz``
     - 2.41e+09
     - 2.365e+09
     - 2.41e+09
     - 2.485e+09
     - 2.28e+09
   * - driver
     - ``zin_diff_re_ohm``
     - 545.8
     - 679.7
     - 548.9
     - 448.8
     - 867.8
   * - driver
     - ``zin_diff_im_ohm``
     - -343.3
     - -375.7
     - -347.1
     - -398.8
     - -322.6
   * - driver
     - ``tank_f0_hz``
     - 2.398e+09
     - 2.35e+09
     - 2.396e+09
     - 2.474e+09
     - 2.266e+09
   * - driver
     - ``tank_peak_ohm``
     - 260.7
     - 265.3
     - 249.6
     - 263.8
     - 253.2
   * - driver
     - ``tank_loaded_q``
     - 5.014
     - 5.197
     - 4.801
     - 4.925
     - 5.142
   * - driver
     - ``c_out_node_f``
     - 1.263e-12
     - 1.316e-12
     - 1.266e-12
     - 1.187e-12
     - 1.415e-12
   * - driver
     - ``s12_db_2g40``
     - -29.01
     - -29.7
     - -28.3
     - -28.22
     - -29.79
   * - driver
     - ``s12_db_worst_band``
     - -29
     - -29.7
     - -28.29
     - -28.18
     - -29.79
   * - driver
     - ``p1db_out_diff_v``
     - 1.513
     - 1.084
     - 1.242
     - 1.493
     - 1.453
   * - driver
     - ``p1db_out_side_v``
     - 0.7565
     - 0.5419
     - 0.6211
     - 0.7467
     - 0.7264
   * - driver
     - ``p1db_gate_side_v``
     - 0.5805
     - 0.4292
     - 0.4642
     - 0.5694
     - 0.5596
   * - driver
     - ``pa_p1db_gate_side_v``
     - 0.6733
     - 0.5443
     - 0.5508
     - 0.6642
     - 0.661
   * - driver
     - ``pa_p1db_out_side_v``
     - 0.8799
     - 0.6907
     - 0.7388
     - 0.8745
     - 0.8595
   * - driver
     - ``pa_p1db_drain_dbm``
     - 14.69
     - 13.89
     - 12.04
     - 14.48
     - 14.58
   * - driver
     - ``pa_p1db_driver_drop_db``
     - 2.19
     - 2.764
     - 2.349
     - 2.376
     - 2.051
   * - driver
     - ``gate_swing_margin_db``
     - -1.288
     - -2.063
     - -1.486
     - -1.338
     - -1.447
   * - driver
     - ``swing_level_amp_v``
     - 0.1356
     - 0.1629
     - 0.1626
     - 0.1547
     - 0.1514
   * - driver
     - ``out_p_above_vdd_v``
     - 0.5362
     - 0.5619
     - 0.5215
     - 0.5234
     - 0.5506
   * - driver
     - ``out_p_below_vdd_v``
     - 0.5546
     - 0.5291
     - 0.5738
     - 0.5653
     - 0.5507
   * - driver
     - ``peak_m1_p_v``
     - 0.8547
     - 0.9504
     - 0.7992
     - 0.922
     - 0.8167
   * - driver
     - ``peak_m1_n_v``
     - 0.8547
     - 0.9504
     - 0.7992
     - 0.922
     - 0.8167
   * - driver
     - ``peak_m2_p_v``
     - 1.015
     - 1.08
     - 0.9004
     - 1.05
     - 0.9907
   * - driver
     - ``peak_m2_n_v``
     - 1.015
     - 1.08
     - 0.9004
     - 1.05
     - 0.9907
   * - driver
     - ``peak_m2_p_gs_v``
     - 0.7391
     - 0.7893
     - 0.666
     - 0.7856
     - 0.703
   * - driver
     - ``peak_m2_p_gd_v``
     - 0.4605
     - 0.4797
     - 0.4417
     - 0.4487
     - 0.4756
   * - driver
     - ``peak_m2_p_gb_v``
     - 0.7391
     - 0.7893
     - 0.666
     - 0.7856
     - 0.703
   * - driver
     - ``peak_m2_p_ds_v``
     - 1.015
     - 1.08
     - 0.9004
     - 1.05
     - 0.9907
   * - driver
     - ``peak_mref_v``
     - 0.7398
     - 0.8079
     - 0.6627
     - 0.795
     - 0.6821
   * - driver
     - ``peak_lv_v``
     - 1.015
     - 1.08
     - 0.9004
     - 1.05
     - 0.9907
   * - driver
     - ``iq_side_p_a``
     - 0.002765
     - 0.002439
     - 0.002799
     - 0.002642
     - 0.002914
   * - driver
     - ``iq_side_n_a``
     - 0.002765
     - 0.002439
     - 0.002799
     - 0.002642
     - 0.002914
   * - driver
     - ``idd_total_a``
     - 0.005529
     - 0.004877
     - 0.005597
     - 0.005284
     - 0.005828
   * - driver
     - ``vcas_p_v``
     - 1.16
     - 1.049
     - 1.034
     - 1.156
     - 1.163
   * - driver
     - ``settle_idd_s``
     - 5.253e-07
     - 5.704e-07
     - 4.721e-07
     - 4.87e-07
     - 5.73e-07
   * - driver
     - ``settle_vcas_s``
     - 9.922e-08
     - 9.967e-08
     - 9.886e-08
     - 9.878e-08
     - 9.998e-08
   * - driver
     - ``vg_driver_v``
     - 0.7414
     - 0.8098
     - 0.6638
     - 0.7974
     - 0.6832
   * - driver
     - ``vg_pa_v``
     - 0.4314
     - 0.505
     - 0.3523
     - 0.4833
     - 0.3812
   * - driver
     - ``vcas_pa_v``
     - 1.469
     - 1.527
     - 1.38
     - 1.559
     - 1.377
   * - driver
     - ``vlin_v``
     - 0.6465
     - 0.6637
     - 0.572
     - 0.6424
     - 0.6602
   * - driver
     - ``kick_dev_0n5_2n_v``
     - 0.01792
     - 0.0173
     - 0.01809
     - 0.01904
     - 0.01694
   * - driver
     - ``kick_dev_5n_7n_v``
     - 2.24e-05
     - 3.744e-05
     - 1.66e-05
     - 2.043e-05
     - 4.499e-05
   * - driver
     - ``kick_dev_20n_22n_v``
     - 4.136e-08
     - 1.055e-07
     - 2.467e-07
     - 9.712e-08
     - 2.206e-07
   * - driver
     - ``kick_dev_80n_100n_v``
     - 1.254e-08
     - 5.994e-08
     - 2.669e-07
     - 1.094e-07
     - 2.648e-07
   * - power_stage
     - ``run``
     - ok, 449 s
     - ok, 444 s
     - ok, 484 s
     - ok, 512 s
     - ok, 462 s
   * - power_stage
     - ``in_tank_ghz``
     - 2.4
     - 2.354
     - 2.39
     - 2.472
     - 2.264
   * - power_stage
     - ``in_node_pf``
     - 1.142
     - 1.187
     - 1.152
     - 1.078
     - 1.283
   * - power_stage
     - ``out_tank_ghz``
     - 2.434
     - 2.398
     - 2.437
     - 2.453
     - 2.428
   * - power_stage
     - ``drain_pf``
     - 0.8707
     - 0.9008
     - 0.8692
     - 0.8529
     - 0.8794
   * - power_stage
     - ``iq_hi_ma``
     - 7.381
     - 7.01
     - 7.66
     - 7.228
     - 7.522
   * - power_stage
     - ``vcas_v``
     - 1.469
     - 1.527
     - 1.38
     - 1.559
     - 1.377
   * - power_stage
     - ``vg_pa_v``
     - 0.4314
     - 0.505
     - 0.3523
     - 0.4833
     - 0.3812
   * - power_stage
     - ``iq_lo_ma``
     - 3.691
     - 3.506
     - 3.83
     - 3.614
     - 3.761
   * - power_stage
     - ``gain_ss_db_hi``
     - 10.7
     - 11.38
     - 9.334
     - 10.28
     - 10.14
   * - power_stage
     - ``amp_1db_hi``
     - 2.668
     - 2.343
     - 2.632
     - 2.882
     - 2.764
   * - power_stage
     - ``ampm_deg_hi``
     - 8.208
     - 14.86
     - 10.26
     - 14.87
     - 11.02
   * - power_stage
     - ``comp_top_db_hi``
     - 2.725
     - 3.689
     - 2.735
     - 2.159
     - 2.426
   * - power_stage
     - ``cs_vds_min_top_hi``
     - 0.1256
     - 0.09943
     - 0.1421
     - 0.1246
     - 0.1318
   * - power_stage
     - ``cs_vgd_max_top_hi``
     - 1.578
     - 1.664
     - 1.657
     - 1.629
     - 1.5
   * - power_stage
     - ``lin_vgb_max_top_hi``
     - 1.394
     - 1.317
     - 1.408
     - 1.433
     - 1.34
   * - power_stage
     - ``peak_lv_top_v_hi``
     - 1.667
     - 1.768
     - 1.657
     - 1.747
     - 1.538
   * - power_stage
     - ``peak_hv_top_v_hi``
     - 2.199
     - 2.026
     - 1.85
     - 2.198
     - 2.184
   * - power_stage
     - ``p1db_mw_hi``
     - 41.54
     - 37.53
     - 29.56
     - 43.97
     - 39.25
   * - power_stage
     - ``p1db_dbm_hi``
     - 16.18
     - 15.74
     - 14.71
     - 16.43
     - 15.94
   * - power_stage
     - ``drain_vpk_hi``
     - 1.289
     - 1.225
     - 1.087
     - 1.326
     - 1.253
   * - power_stage
     - ``idd_1db_ma_hi``
     - 51.25
     - 48.82
     - 44.98
     - 54.45
     - 48.66
   * - power_stage
     - ``drain_eff_pct_hi``
     - 45.03
     - 47.45
     - 40.57
     - 44.86
     - 44.81
   * - power_stage
     - ``cs_vds_min_hi``
     - 0.1384
     - 0.1191
     - 0.1598
     - 0.1342
     - 0.1414
   * - power_stage
     - ``cs_vgd_max_hi``
     - 1.34
     - 1.309
     - 1.406
     - 1.446
     - 1.305
   * - power_stage
     - ``lin_vgb_max_hi``
     - 1.164
     - 0.9903
     - 1.166
     - 1.256
     - 1.156
   * - power_stage
     - ``peak_lv_v_hi``
     - 1.44
     - 1.429
     - 1.406
     - 1.575
     - 1.351
   * - power_stage
     - ``peak_hv_v_hi``
     - 2.161
     - 1.979
     - 1.806
     - 2.169
     - 2.149
   * - power_stage
     - ``gain_ss_db_nolin``
     - 10.32
     - 11.42
     - 8.706
     - 9.51
     - 11.02
   * - power_stage
     - ``amp_1db_nolin``
     - 2.768
     - 2.311
     - 2.77
     - 3.065
     - 2.475
   * - power_stage
     - ``ampm_deg_nolin``
     - 17.71
     - 18.7
     - 16.16
     - 18.11
     - 16.64
   * - power_stage
     - ``gain_ss_db_lo``
     - 4.418
     - 5.057
     - 3.079
     - 4.128
     - 3.743
   * - power_stage
     - ``amp_1db_lo``
     - 3.69
     - 3.477
     - 3.572
     - 3.944
     - 3.844
   * - power_stage
     - ``ampm_deg_lo``
     - 12.27
     - 20.06
     - 14.36
     - 18.37
     - 14.85
   * - power_stage
     - ``comp_top_db_lo``
     - 4.307
     - 4.748
     - 4.565
     - 3.836
     - 3.981
   * - power_stage
     - ``cs_vds_min_top_lo``
     - 0.1276
     - 0.1093
     - 0.1437
     - 0.1266
     - 0.1327
   * - power_stage
     - ``cs_vgd_max_top_lo``
     - 2.293
     - 2.417
     - 2.249
     - 2.454
     - 2.108
   * - power_stage
     - ``lin_vgb_max_top_lo``
     - 2.027
     - 1.953
     - 2.044
     - 2.143
     - 1.922
   * - power_stage
     - ``peak_lv_top_v_lo``
     - 2.295
     - 2.419
     - 2.249
     - 2.457
     - 2.112
   * - power_stage
     - ``peak_hv_top_v_lo``
     - 2.935
     - 2.765
     - 2.571
     - 2.97
     - 2.871
   * - power_stage
     - ``p1db_mw_lo``
     - 18.7
     - 19.24
     - 12.88
     - 19.99
     - 17.37
   * - power_stage
     - ``p1db_dbm_lo``
     - 12.72
     - 12.84
     - 11.1
     - 13.01
     - 12.4
   * - power_stage
     - ``drain_vpk_lo``
     - 0.8649
     - 0.8772
     - 0.7177
     - 0.8941
     - 0.8336
   * - power_stage
     - ``idd_1db_ma_lo``
     - 32.94
     - 33.06
     - 28.22
     - 34.99
     - 31.23
   * - power_stage
     - ``drain_eff_pct_lo``
     - 31.55
     - 35.92
     - 28.16
     - 31.74
     - 30.9
   * - power_stage
     - ``cs_vds_min_lo``
     - 0.1441
     - 0.125
     - 0.1648
     - 0.1397
     - 0.1486
   * - power_stage
     - ``cs_vgd_max_lo``
     - 1.76
     - 1.806
     - 1.673
     - 1.927
     - 1.666
   * - power_stage
     - ``lin_vgb_max_lo``
     - 1.496
     - 1.365
     - 1.468
     - 1.614
     - 1.481
   * - power_stage
     - ``peak_lv_v_lo``
     - 1.763
     - 1.809
     - 1.673
     - 1.929
     - 1.669
   * - power_stage
     - ``peak_hv_v_lo``
     - 2.83
     - 2.635
     - 2.502
     - 2.868
     - 2.791
   * - power_stage
     - ``ampm_ratio``
     - 0.4634
     - 0.795
     - 0.6352
     - 0.8212
     - 0.6625
   * - bias
     - ``run``
     - ok, 8 s
     - ok, 8 s
     - ok, 8 s
     - ok, 8 s
     - ok, 8 s
   * - bias
     - ``high.vg_driver_v``
     - 0.7414
     - 0.8098
     - 0.6638
     - 0.7974
     - 0.6832
   * - bias
     - ``high.vg_pa_v``
     - 0.4314
     - 0.505
     - 0.3523
     - 0.4833
     - 0.3812
   * - bias
     - ``high.vcas_v``
     - 1.467
     - 1.525
     - 1.378
     - 1.557
     - 1.375
   * - bias
     - ``high.vlin_v``
     - 0.6465
     - 0.6637
     - 0.572
     - 0.6424
     - 0.6602
   * - bias
     - ``high.driver_cs_ma``
     - 2.579
     - 2.493
     - 2.659
     - 2.534
     - 2.652
   * - bias
     - ``high.ps_cs_ma``
     - 1.047
     - 1.012
     - 1.079
     - 1.017
     - 1.075
   * - bias
     - ``high.vdd_pa_ua``
     - 275
     - 254.2
     - 279.7
     - 270.9
     - 279.7
   * - bias
     - ``high.vdd_driver_ua``
     - 79.15
     - 77.24
     - 81.04
     - 78.49
     - 79.73
   * - bias
     - ``high.power_uw``
     - 589.9
     - 495.3
     - 540.7
     - 581.8
     - 599
   * - bias
     - ``high.settle_us``
     - 0.5941
     - 0.6651
     - 0.5313
     - 0.5851
     - 0.5982
   * - bias
     - ``high.peak_lv_v``
     - 1.2
     - 1.08
     - 1.08
     - 1.2
     - 1.2
   * - bias
     - ``high.peak_hv_v``
     - 1.794
     - 1.615
     - 1.611
     - 1.793
     - 1.794
   * - bias
     - ``high.cs_drain_43ma_v``
     - 0.3782
     - 0.3596
     - 0.35
     - 0.3857
     - 0.3684
   * - bias
     - ``high.vcas_target_v``
     - 1.419
     - 1.495
     - 1.358
     - 1.501
     - 1.336
   * - bias
     - ``low.vg_driver_v``
     - 0.7248
     - 0.7948
     - 0.645
     - 0.7812
     - 0.6661
   * - bias
     - ``low.vg_pa_v``
     - 0.4314
     - 0.505
     - 0.3523
     - 0.4833
     - 0.3812
   * - bias
     - ``low.vcas_v``
     - 1.467
     - 1.525
     - 1.378
     - 1.557
     - 1.375
   * - bias
     - ``low.vlin_v``
     - 0.6465
     - 0.6637
     - 0.572
     - 0.6424
     - 0.6602
   * - bias
     - ``low.driver_cs_ma``
     - 2.297
     - 2.234
     - 2.354
     - 2.266
     - 2.352
   * - bias
     - ``low.ps_cs_ma``
     - 1.047
     - 1.012
     - 1.079
     - 1.017
     - 1.075
   * - bias
     - ``low.vdd_pa_ua``
     - 275
     - 254.3
     - 279.7
     - 270.9
     - 279.7
   * - bias
     - ``low.vdd_driver_ua``
     - 79.15
     - 77.24
     - 81.04
     - 78.49
     - 79.73
   * - bias
     - ``low.power_uw``
     - 590
     - 495.3
     - 540.7
     - 581.8
     - 599.1
   * - bias
     - ``low.settle_us``
     - 0.5047
     - 0.632
     - 0.4263
     - 0.4663
     - 0.5509
   * - bias
     - ``low.peak_lv_v``
     - 0.9504
     - 1.002
     - 0.8953
     - 1.026
     - 0.8754
   * - bias
     - ``low.peak_hv_v``
     - 1.789
     - 1.611
     - 1.606
     - 1.788
     - 1.789
   * - bias
     - ``low.cs_drain_43ma_v``
     - 0.3782
     - 0.3596
     - 0.35
     - 0.3857
     - 0.3684
   * - bias
     - ``low.vcas_target_v``
     - 1.419
     - 1.495
     - 1.358
     - 1.501
     - 1.336
   * - bias
     - ``unbiased_a.vg_driver_v``
     - 0.06843
     - 0.0989
     - 0.07854
     - 0.07806
     - 0.06115
   * - bias
     - ``unbiased_a.vg_pa_v``
     - 0.003135
     - 0.03445
     - 0.0006263
     - 0.005484
     - 0.002427
   * - bias
     - ``unbiased_a.vcas_v``
     - 3.271e-07
     - -1.34e-08
     - 4.545e-05
     - 8.374e-08
     - 1.186e-06
   * - bias
     - ``unbiased_a.vlin_v``
     - 0.005351
     - 0.01026
     - 0.007691
     - 0.004644
     - 0.00599
   * - bias
     - ``unbiased_a.driver_cs_ma``
     - 3.492e-06
     - 2.592e-08
     - 0.0002359
     - 2.659e-07
     - 1.865e-05
   * - bias
     - ``unbiased_a.ps_cs_ma``
     - 1.969e-05
     - 3.273e-07
     - 0.0009502
     - 2.704e-06
     - 9.676e-05
   * - bias
     - ``unbiased_a.vdd_pa_ua``
     - 0.002926
     - 0.002092
     - 0.04822
     - 0.002546
     - 0.00445
   * - bias
     - ``unbiased_a.vdd_driver_ua``
     - 8.542e-05
     - -3.779e-06
     - -0.002852
     - 2.953e-05
     - 0.0002147
   * - bias
     - ``unbiased_a.power_uw``
     - 0.005794
     - 0.004143
     - 0.09548
     - 0.00504
     - 0.008811
   * - bias
     - ``unbiased_a.peak_lv_v``
     - 0.357
     - 0.3702
     - 0.286
     - 0.3861
     - 0.3233
   * - bias
     - ``unbiased_a.peak_hv_v``
     - 1.98
     - 1.98
     - 1.98
     - 1.98
     - 1.98
   * - bias
     - ``unbiased_b.vg_driver_v``
     - 0.07039
     - 0.1006
     - 0.08271
     - 0.08014
     - 0.06311
   * - bias
     - ``unbiased_b.vg_pa_v``
     - 0.004282
     - 0.03543
     - 0.001511
     - 0.00672
     - 0.003433
   * - bias
     - ``unbiased_b.vcas_v``
     - -3.783e-07
     - -2.572e-07
     - 4.527e-05
     - -3.541e-07
     - -5.59e-07
   * - bias
     - ``unbiased_b.vlin_v``
     - 0.007223
     - 0.0118
     - 0.0156
     - 0.006346
     - 0.008216
   * - bias
     - ``unbiased_b.driver_cs_ma``
     - 3.682e-06
     - 2.749e-08
     - 0.0002593
     - 2.827e-07
     - 1.963e-05
   * - bias
     - ``unbiased_b.ps_cs_ma``
     - 2.038e-05
     - 3.387e-07
     - 0.0009717
     - 2.809e-06
     - 9.97e-05
   * - bias
     - ``unbiased_b.vdd_pa_ua``
     - 0.004496
     - 0.003238
     - 0.09282
     - 0.003832
     - 0.008443
   * - bias
     - ``unbiased_b.vdd_driver_ua``
     - 0.001247
     - 0.000961
     - 0.01895
     - 0.001113
     - 0.001832
   * - bias
     - ``unbiased_b.power_uw``
     - 0.01055
     - 0.007679
     - 0.2088
     - 0.009057
     - 0.01914
   * - bias
     - ``unbiased_b.peak_lv_v``
     - 1.25
     - 1.219
     - 1.32
     - 1.24
     - 1.273
   * - bias
     - ``unbiased_b.peak_hv_v``
     - 1.98
     - 1.98
     - 1.98
     - 1.98
     - 1.98
   * - range_select
     - ``run``
     - ok, 2 s
     - ok, 2 s
     - ok, 2 s
     - ok, 2 s
     - ok, 2 s
   * - range_select
     - ``vcas_sw_low_v``
     - 1.588e-11
     - 1.978e-12
     - 1.108e-08
     - 1.297e-11
     - 5.782e-10
   * - range_select
     - ``vcas_sw_high_v``
     - 1.469
     - 1.527
     - 1.38
     - 1.559
     - 1.377
   * - range_select
     - ``vcas_sw_low_again_v``
     - 1.588e-11
     - 1.977e-12
     - 1.108e-08
     - 1.297e-11
     - 5.782e-10
   * - range_select
     - ``vcas_sw_open_pin_v``
     - 1.587e-11
     - 1.884e-12
     - 1.108e-08
     - 1.297e-11
     - 5.781e-10
   * - range_select
     - ``vcas_sw_driver_off_v``
     - -3.236e-09
     - -2.746e-09
     - -5.177e-09
     - -3.579e-09
     - -2.92e-09
   * - range_select
     - ``range_hi_open_pin_v``
     - 0.0009933
     - 0.001223
     - 0.0005922
     - 0.0007497
     - 0.00123
   * - range_select
     - ``vcas_high_v``
     - 1.469
     - 1.527
     - 1.38
     - 1.559
     - 1.377
   * - range_select
     - ``vcas_driver_off_v``
     - 0.0003649
     - 0.0003059
     - 0.0006005
     - 0.0003746
     - 0.0003522
   * - range_select
     - ``vcas_minus_vcas_sw_high_v``
     - 6.988e-11
     - 7.645e-12
     - 1.785e-08
     - 1.304e-11
     - 3.765e-10
   * - range_select
     - ``vcas_drop_low_to_high_v``
     - 1.645e-10
     - 1.846e-11
     - 3.675e-08
     - 1.442e-11
     - 3.549e-10
   * - range_select
     - ``t_on_1pct_s``
     - 2.883e-07
     - 3.166e-07
     - 2.611e-07
     - 2.79e-07
     - 2.976e-07
   * - range_select
     - ``t_on_track_vcas_1pct_s``
     - 2.083e-07
     - 2.446e-07
     - 1.831e-07
     - 2.03e-07
     - 2.116e-07
   * - range_select
     - ``t_off_1pct_s``
     - 1.4e-07
     - 1.868e-07
     - 1.431e-07
     - 1.367e-07
     - 1.437e-07
   * - range_select
     - ``t_range_pin_on_90pct_s``
     - 2.626e-08
     - 3.057e-08
     - 2.31e-08
     - 2.299e-08
     - 3.16e-08
   * - range_select
     - ``t_range_pin_off_90pct_s``
     - 2.333e-08
     - 2.879e-08
     - 1.903e-08
     - 1.886e-08
     - 2.834e-08
   * - range_select
     - ``vcas_dip_at_high_edge_v``
     - 0.4514
     - 0.4428
     - 0.4322
     - 0.47
     - 0.4278
   * - range_select
     - ``vcas_dip_at_low_edge_v``
     - 8.759e-08
     - 2.706e-05
     - 8.891e-06
     - 2.222e-05
     - 1.568e-07
   * - range_select
     - ``i_vdd_pa_low_a``
     - 1.252e-13
     - 2.066e-15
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
     - -1.505e-14
     - 2.467e-11
     - 2.207e-14
     - 8.482e-13
   * - range_select
     - ``i_vdd_pa_driver_off_a``
     - 6.567e-12
     - 5.12e-12
     - 3.468e-11
     - 6.382e-12
     - 7.283e-12
   * - range_select
     - ``i_vdd_driver_low_a``
     - 4.429e-14
     - 1.224e-15
     - 1.041e-11
     - 7.893e-15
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
     - ok, 0 s
     - ok, 0 s
     - ok, 0 s
     - ok, 0 s
     - ok, 0 s
   * - stack_dc
     - ``gate_v``
     - 0.7982
     - 0.8492
     - 0.7765
     - 0.8604
     - 0.7412
   * - stack_dc
     - ``cs_drain_v``
     - 0.3801
     - 0.3611
     - 0.3518
     - 0.3877
     - 0.3701
   * - stack_dc
     - ``cas_vgs``
     - 1.089
     - 1.165
     - 1.028
     - 1.172
     - 1.007
   * - stack_dc
     - ``cas_vds``
     - 0.5699
     - 0.4089
     - 0.4182
     - 0.5623
     - 0.5799
   * - stack_dc
     - ``vcas_v``
     - 1.469
     - 1.527
     - 1.38
     - 1.559
     - 1.377
