Attempts at iside
=================

The iside row of ``signoff/ps_core.toml`` asks for at least 43 mA in one side
of the core with its gate at 1.2 V, its drain at the swing trough
(vdd - 0.85 V) and vcas at 0.45 vdd + 0.7 V, at all five corners. The first
drawing, with a 64 um CS in every segment, gave 42.66 mA at slow (ss, 85 C,
1.62 V) and 65.12 mA at tt.

Operating point at slow
-----------------------

We ran one side at the bench's point with ngspice, the four segments of the
schematic as one device of four. The extraction holds no wire resistance, so
it gives the same current as the schematic (42.663 mA in both).

.. list-table::
   :header-rows: 1

   * - Device
     - Vgs (V)
     - Vds (V)
     - Vth (V)
     - Vdsat (V)
     - Region
   * - CS (sg13_lv, 64 um)
     - 1.200
     - 0.266
     - 0.347
     - 0.602
     - linear
   * - Cascode (sg13_hv, 512 um)
     - 1.163
     - 0.504
     - 0.725
     - 0.356
     - saturation

The cascode is saturated and sets the current through its Vgs, which is vcas
(1.429 V) less the CS drain. The CS sits deep in the linear region and acts as
a source resistance of about 6 ohm for the side, and every millivolt it drops
comes off the cascode's gate drive. The CS on-resistance is therefore what
limits iside. A wider cascode draws more current only by pulling the CS drain
up, which takes back most of the gain.

Each size was moved alone in the same deck at slow:

.. list-table::
   :header-rows: 1

   * - Change from the first drawing
     - iside (mA)
     - CS Vds (V)
   * - none
     - 42.66
     - 0.266
   * - CS 60 um
     - 40.69
     - 0.275
   * - CS 68 um
     - 44.56
     - 0.258
   * - CS 72 um
     - 46.38
     - 0.250
   * - CS 80 um
     - 49.81
     - 0.236
   * - CS L 0.24 um
     - 43.95
     - 0.261
   * - CS L 0.28 um
     - 41.38
     - 0.272
   * - CS 8 fingers of 8 um
     - 43.81
     - 0.261
   * - CS 32 fingers of 2 um
     - 41.53
     - 0.271
   * - Cascode 480 um
     - 41.84
     - 0.258
   * - Cascode 576 um
     - 44.11
     - 0.280
   * - Cascode 640 um
     - 45.34
     - 0.293
   * - Cascode 32 fingers of 16 um
     - 42.33
     - 0.263
   * - Cascode 128 fingers of 4 um
     - 43.51
     - 0.274

Ten percent more CS width gives about 7 % more current, ten percent more
cascode width about 2.7 %. The finger counts act through the narrow-width
shift of the threshold (0.329 V for 8 um CS fingers against 0.347 V for 4 um).
That shift also moves the idle current away from the bias cell's replica
(Mref, 2.5 um fingers), by +18 % per segment at the bias point for 8 fingers.
A shorter CS gains current but gives up the reason for twice the minimum
length, and the reverse short-channel effect lowers its idle current by 4 %.

Attempt 1: CS 68 um in 16 fingers of 4.25 um
--------------------------------------------

The CS width is the strongest lever, and it leaves the cascode and the drain
capacitance that the output balun is tuned to as they were. The finger count
and length stay, so the CS keeps its threshold against the replica and the
idle current grows with the width alone (0.94 mA per segment at the bias
point, tt, against 0.875 mA). The gate capacitance of one side at idle, tt,
2.4 GHz rises from 0.582 pF to 0.621 pF.

Only ``cs_w`` changed in ``layout/ps_core.tcl``. The segment order, dummies
and straps are as before, Magic DRC is clean, and the worst drain strap is
0.124 ohm a segment at the high corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - 64 um (mA)
     - 68 um (mA)
   * - tt
     - 65.12
     - 68.30
   * - slow
     - 42.66
     - 44.56
   * - slow_cold
     - 55.00
     - 57.53
   * - fast
     - 91.93
     - 96.74
   * - fast_hot
     - 69.29
     - 72.80

The whole-PA sweep in the high range, with the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 64 um
     - tt, 68 um
     - slow, 64 um
     - slow, 68 um
   * - Gain (dB)
     - 22.14
     - 22.81
     - 19.00
     - 19.80
   * - P1dB (dBm)
     - 13.09
     - 13.28
     - 8.92
     - 8.95
   * - PAE at P1dB (%)
     - 22.64
     - 23.12
     - 15.27
     - 15.21
   * - DC power at P1dB (mW)
     - 88.7
     - 91.0
     - 50.3
     - 50.6
   * - sg13_lv peak (V)
     - 1.399
     - 1.391
     - 1.261
     - 1.251
   * - sg13_hv peak (V)
     - 2.220
     - 2.260
     - 1.664
     - 1.691

Gain rose by 0.7 to 0.8 dB at both corners, P1dB held, and the sg13_lv peak
fell slightly. We did not measure where the interstage now resonates. Note that PAE at
slow is 0.21 points above the 15 % of pae_hi, 0.06 points less than before.
iside is met at every corner, and this attempt is the one in the cells.

``signoff run signoff/ps_core.toml`` passed drc, lvs, pex and faults. Its
spec check failed only because the row ``ps_core:spec:iside`` is still on
``signoff/pending`` with nothing left to fail under it.

Runs, on 2026-12-23:

- iside: ``signoff sim signoff/ps_core.toml ps_core --corner tt,slow,slow_cold,fast,fast_hot``
  on commit dd98356 (the 64 um figures are from commit 52c9740)
- whole PA: ``signoff sim signoff/peakrange.toml sweep --corner tt --at range_hi=1``
  and the same with ``--corner slow``, on commit dd98356 and with the core
  files of commit 52c9740
- sign-off: ``signoff run signoff/ps_core.toml -j 2`` on commit dd98356
