Attempts at ampm_ratio
======================

The row asks that the AM-PM with the linearizer be at most half of the AM-PM
of the same circuit with the linearizer's instances removed, high range,
typical corner. It is not met yet.

Attempt 1: linearizer bias in the power-stage block bench
---------------------------------------------------------

``benches/blocks/power_stage.sp`` at tt, high range, drives the power stage
from 400 ohm through the interstage choke and sweeps the drive up to
compression. The phase excursion to the largest level was measured with vlin
at 0.3, 0.5, 0.7, 0.8 and 0.9 V, against the same stage without the
linearizer.

.. list-table::
   :header-rows: 1

   * - vlin (V)
     - 0.3
     - 0.5
     - 0.7
     - 0.8
     - 0.9
     - removed
   * - phase excursion (deg)
     - 22.7
     - 20.3
     - 16.6
     - 18.8
     - 25.0
     - 23.1

The best ratio was 0.72 at 0.7 V. The bias cell sets vlin at vg_pa + 0.22 V
(0.68 V at tt).

Attempt 2: the whole PA
-----------------------

``signoff sim signoff/peakrange.toml ampm --corner tt`` with the cells of this
first cut gave 6.45 degrees with the linearizer (ampm_hi is met) and 7.64
degrees for the reference, a ratio of 0.845. The interstage resonates at
2.45 GHz with the linearizer and 2.53 GHz without it. The reference moves
only 7.6 degrees, far less than the 18 degrees of the budget, and where its
phase change arises (gate, driver or balun) has not been separated yet. The
next attempt splits the phase by stage and then sizes the PMOS and the choke
together.
