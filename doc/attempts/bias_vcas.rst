Bias cell: vcas and the driver current
======================================

Every current that the bias cell hands to the driver and to the vcas
generator is now a ratio of one Mref finger. Mu has the width and length of
an Mref finger (2.5 um by 0.26 um) and mirrors 25 uA of iref. The hv cascode
Mcu holds Mu's drain at Mref's own Vds, so the copy stays within 3 percent of
25 uA at every column. The current goes up into Mpr, an hv PMOS diode on
vdd_pa, and pr_gate then feeds the driver replica, the vcas replica and the
vcas output stage. Mcu's gate comes from a small stack, Mbh on Mbb, at the
densities of Mcu and Mref. The stack takes 9 uA from pr_gate through Mbp and
2 uA from ph_gate through Mbs, which starts the loop.

The driver feed moved from vdd_driver to vdd_pa. At vdd_driver 1.08 V a PMOS
diode leaves about 0.45 V for the NMOS side, which is less than Mref's Vds
plus a cascode. vg_pa, vlin and the unbiased clamp (Men, Menc, Rg, Mpull) are
unchanged.

vcas
----

vcas is built in three steps. Mrep, an sg13_hv diode at the cascode's
density at 43 mA a side (21 uA/um), puts the cascode's Vgs at the peak on
rep. The lv follower Mfol takes its Vgs off, and the hv PMOS follower Mout
adds its Vsg back on vcas:

.. code-block:: text

   vcas = Vgs(Mrep) - Vgs(Mfol) + Vsg(Mout)

Vsg(Mout) - Vgs(Mfol) is the 0.33 V of CS drain plus the cascode's body
effect, which Mrep does not see because its source is on ground. The two
terms move together with temperature and between the tt, ss and ff corners,
so their difference stays within about 10 mV over the columns. vcas no longer
follows vdd_pa. At tt it reads 1.417 V at vdd_pa 1.62 V and 1.422 V at
1.98 V, and 1.415 V and 1.424 V at vdd_driver 1.08 V and 1.32 V.

Mvf feeds Mout about 100 uA from vdd_pa (90 uA at slow). That current
charges the 20 pF of decaps at start-up, and Mout sinks whatever the cascode
gates push back, so vcas is driven both ways. At slow only 0.13 V is left
across Mvf. Mpr, and so Mvf, runs in weak inversion at L = 1 um to keep its
current there, and Mout runs at 1.5 uA/um, where its Vsg moves little with
the current that Mvf loses.

Driver current
--------------

The driver replica Mdrep is unchanged. Mdf gives it 75 uA (three times Mpr),
which sets 3.0 mA in the bench's 48 um pair. In the low range the lv PMOS
Mbsw, whose gate is range_hi, lets Mbl take 8 uA of that, for 2.7 mA.

The old chain lost 22 percent at slow_cold. Mda (1.56 um) and Mdb (0.36 um)
were narrower than an Mref finger, and their drains sat 0.08 V under Mref's
Vds at slow_cold and 0.39 V above it at fast_hot. The PMOS mirror on
vdd_driver added up to 7 percent more with 0.28 V across Mpo. Fed with an
ideal 76.8 uA, the replica alone gives 3.11 to 3.18 mA at every column.

Results
-------

All figures are from ``benches/blocks/bias.sp`` on commit 1cd4745, in the
high range unless marked. The CS drain is that of one power-stage side at the
drain trough (vdd_pa - 0.85 V) at 43 mA with the bias's own vcas, which the
bench now finds itself, and the target is the cascode's Vgs there plus
0.33 V. The CS drain must stay within 0.29 to 0.37 V, the driver current
within 2.85 to 3.3 mA in the high range and at 2.5 mA or more in the low
range, and the power at tt under 800 uW.

.. list-table::
   :header-rows: 1

   * - Column
     - vcas (V)
     - Target (V)
     - CS drain (V)
     - Driver, high (mA)
     - Driver, low (mA)
     - Power (uW)
     - Settling (us)
   * - tt
     - 1.420
     - 1.410
     - 0.340
     - 3.023
     - 2.688
     - 590
     - 0.53
   * - slow
     - 1.495
     - 1.509
     - 0.315
     - 2.973
     - 2.650
     - 509
     - 0.64
   * - slow_cold
     - 1.490
     - 1.488
     - 0.332
     - 2.945
     - 2.638
     - 504
     - 0.64
   * - fast
     - 1.320
     - 1.314
     - 0.336
     - 3.088
     - 2.735
     - 664
     - 0.46
   * - fast_hot
     - 1.338
     - 1.333
     - 0.335
     - 3.130
     - 2.771
     - 679
     - 0.47
   * - fast_hot_low
     - 1.323
     - 1.345
     - 0.308
     - 3.087
     - 2.727
     - 540
     - 0.48
   * - ss_bcs
     - 1.511
     - 1.492
     - 0.348
     - 2.988
     - 2.672
     - 583
     - 0.53
   * - ff_wcs
     - 1.327
     - 1.327
     - 0.330
     - 3.088
     - 2.731
     - 598
     - 0.56

Settling is the latest of the six outputs to come within 2 percent, counted
from the start of the ramp. The low range settles as fast or faster. The
largest sg13_lv pair is 1.32 V at fast and fast_hot (the supply across
Mbsw's gate and drain) and the largest sg13_hv pair 1.97 V. In both unbiased
states vcas stays under 44 uV, and every rated pair is at or under its
rating. vg_driver sits at 0.06 to 0.10 V there from the leakage of Mdf, and
the driver pair takes at most 0.25 uA.

``benches/blocks/stack_dc.sp``, run with ``.param vcas`` set to the vcas of
each column, gives the same CS drain to within 0.1 mV. Its cascode Vds at
the trough is 0.44 to 0.46 V at the three 1.62 V columns and 0.60 to 0.80 V
elsewhere.

The cell before this change, run on commit d1c3279 with the same bench
figures, gave CS drains of 0.268 V (slow) to 0.528 V (fast), and 2.344 to
3.728 mA of driver current in the high range at 312 uW.

vcas for the other benches
--------------------------

The benches that set vcas from an ideal source can take it from this table.
It replaces 0.45 vdd_pa + 0.7 V.

.. list-table::
   :header-rows: 1

   * - Column
     - tt
     - slow
     - slow_cold
     - fast
     - fast_hot
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - vcas (V)
     - 1.420
     - 1.495
     - 1.490
     - 1.320
     - 1.338
     - 1.323
     - 1.511
     - 1.327

Limits
------

The columns at 85 C and 1.62 V sit lowest (0.308 V at fast_hot_low and
0.315 V at slow). There the cascode has only 0.46 V of Vds at the trough and
needs more gate, which Mrep, a diode, cannot see. This is the larger part of
the ±20 mV spread of the CS drain.

The offset pits an hv PMOS against an lv NMOS, so it does not hold at the
skewed corners. At 27 C, 1.8 V and typical passives the CS drain is 0.291 V
at mos_sf and 0.388 V at mos_fs, against 0.407 V and 0.410 V for the old
divider, whose offset was all NMOS. The sign-off does not run these corners.

Later change
------------

The figures above are for the first sizes of the follower Mfol. In attempt 6
of ``doc/attempts/corners.rst`` Mfol was widened to 100 um (8 fingers) so
that the CS drain sits higher and the stack stays out of its knee at slow.
The window of 0.29 to 0.37 V above no longer applies. In the crossings run
on 88950ee, ``stack_dc`` gives a CS drain of 0.353 to 0.389 V at 43 mA over
the five columns (``doc/crossings.rst``), and the whole-PA rows judge the
result.

Tries that failed
-----------------

Each try below was run on scratch copies of the cell and the bench.

#. **Offset from iref through rppd.** Rejected before simulation. rppd moves
   by ±10 percent between wcs and bcs, which is ±33 mV of the 0.33 V and
   leaves nothing for the replica.
#. **First sizes.** With Mfol at 12.5 um by 0.13 um and Mout at 33 um the CS
   drain came out at 0.277 to 0.312 V, 35 mV low. Mfol at 25 um by 0.5 um and
   Mout at 64 um centred it. The 1.08 V columns still sit lower, partly
   because Mfol's Vgs moves by 11 mV with its drain on vdd_driver. At
   L = 1 um and 2 um that fell to 9 and 7 mV, but the spread over the columns
   did not narrow, so L = 0.5 um was kept.
#. **hv follower on vdd_pa.** An sg13_hv Mfol needs Mout at about 10 uA/um to
   get the offset back, where Mout follows Mvf's current. The spread grew to
   ±30 mV.
#. **Replica at the cascode's Vds.** An 11.7 kohm resistor between Mrep's
   gate and drain, to hold its Vds near 0.55 V, narrowed the spread by 3 mV
   only, and was left out.
#. **Cascode bias from ph_gate alone.** With 8 uA from ph_gate into Mbh and a
   2.5 um Mbb, Mu's drain sat 0.07 to 0.13 V under Mref's Vds and Mu gave 23.0
   to 24.2 uA. A 0.8 um Mbb centred it, but ph_gate's own current moves from
   6 to 10 uA over the columns, and Mu spread to 24.1 to 25.8 uA. Feeding the
   stack from pr_gate gives 24.2 to 25.0 uA.
#. **1 um by 0.13 um Mbsw.** The zero-supply operating point at the start of
   the transient failed gmin and source stepping at slow_cold and fell back
   to the transient op. With 2 um by 0.26 um it converges directly.
#. **Stack in a dc sweep.** The first version of the bench swept the stack's
   gate in a dc analysis after the transient. Every step also solved the
   unpowered cell, which needed gmin stepping at slow_cold (338 notes, 43 s a
   run). The gate now ramps from 2 to 3 us in the transient, on a copy of
   vcas.

Runs
----

The five columns of ``doc/crossings.rst`` were run with
``python3 benches/blocks/crossings.py --bench bias`` on commit 1cd4745.
slow, fast and fast_hot, the sign-off corners that crossings.py does not
run, were run on the same commit with copies of ``benches/blocks/bias.sp``
whose corner lines were edited the way crossings.py edits them. Each copy
ran as ``ngspice -b bias.sp`` with the kit's ``.spiceinit`` and
``build/cells`` on the source path. stack_dc was run the same way at all
eight columns, and so were the skewed corners and the supply steps at tt.
