Attempts at AM-PM from small signal
===================================

Read from a true small-signal level, AM-PM at tt missed its 8 degrees. The
ampm bench of 66477c0 (first level -50 dBm, reference -40 dBm, 1 dB steps
from -17 dBm, every level settled, schematic core) gave 10.35 degrees with
the linearizer and 20.37 without it, a ratio of 0.508.

Where the phase comes from
--------------------------

Split by node at tt, the output phase of the linearizer circuit rises by
10.2 degrees up to -16 dBm, almost all of it in the power stage's own
gate-to-drain transfer (+9.7 degrees). The interstage phase falls only
past -14 dBm, too late to cancel it. An AC run of one segment with its drain
held at the supply shows why: at the quiescent 0.93 mA the drain current
lags the gate by 45 degrees, 37 of them in the sg13_hv cascode, which sits
in weak inversion (1.8 uA/um) with an ft near 4.7 GHz. As class-AB drive
raises the cascode's mean current its lag falls (35 degrees at 1.73 mA), so
the stage's phase leads. Halving the cascode to 256 um cuts the lag only to
37 degrees and its change to 8.6 degrees, since the weak-inversion delay
does not scale with width, and costs the headroom that R1 of the design
review set.

Runs
----

Each scratch run is ``signoff sim`` of a copy of the design at tt, high
range, schematic core. The probe runs use 2 dB steps below -14 dBm held 70
ns and read 0.3 to 0.5 degrees under the bench. P1dB at slow is the sweep
on the extracted core.

.. list-table::
   :header-rows: 1

   * - Run
     - Change from 66477c0
     - AM-PM (deg)
     - P1dB slow high / low (dBm)
   * - base
     - none (bench)
     - 10.35, ratio 0.508
     - +10.55 / +5.28
   * - ``x4``
     - power-stage quiescent current +20 % (iref mirrors scaled), probe
     - 8.17
     -
   * - ``y5``
     - as x4, with the PMOS at 140 um, vlin offset 18 kohm, choke 2.17 nH, probe
     - 5.62
     - **+9.91** / -
   * - ``x2``, ``x3``, ``y6``
     - vlin offset resistor 10, 18 and 22 kohm (14 kohm before), probe
     - 13.51, 9.53, 16.67
     -
   * - ``x6``
     - PMOS 80 um, probe
     - 12.61
     -
   * - ``z7``, ``z3``, ``y4``
     - PMOS 140 um, choke 2.17 nH, offset 14, 16 and 18 kohm, probe
     - 8.16, 6.69, 7.17
     - - / +10.42 / +5.08 (z3)
   * - ``z4``
     - PMOS 160 um, offset 16 kohm, choke 2.08 nH, probe
     - 6.70
     - +10.39 / +4.99
   * - ``z3``
     - the same cells on the bench
     - 7.01, ratio 0.364
     - +10.42 / +5.08

Attempt 1, at the stage: more quiescent current lowers the stage's own phase
rise from 12.8 to 9.6 degrees, but the smaller class-AB expansion no longer
hides the driver's compression, and P1dB at slow falls under its limit
(``y5``). The quiescent power in the low range also rises to 14.59 mW.

Attempt 2, the linearizer's bias alone: the optimum offset lies near 16 to
18 kohm, but with 110 um it leaves 9 degrees.

Attempt 3, the linearizer's size with its bias and the choke: 140 um with the
offset at 16 kohm makes the tank's phase fall from -26 dBm on, level with the
stage's rise. It lands, with the bias cell's offset at 16 kohm (0.26 V) and
the choke at 2.17 nH, which tunes the gates to 2.44 GHz. It costs 0.13 dB of
P1dB at slow in the high range and 0.2 dB in the low range. The stage's own
phase rise is unchanged. S11 at fast_hot rose from -10.8 to -9.7 dB in the
high range, so the choke went to 2.12 nH with the driver's new cascode bias
(``doc/attempts/rating_1v98.rst``), where the ampm bench gives 7.00 degrees
and a ratio of 0.370 with the gates at 2.46 GHz.
