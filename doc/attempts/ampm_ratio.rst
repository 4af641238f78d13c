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

Attempt 3: phase split by stage, then a linearizer that overcompensates the gate
-------------------------------------------------------------------------------

The ampm bench now steps the drive in 1 dB from -25 to -3 dBm. With the real
ground returns and the output balun's secondary on ``gnd_ant``, the first
run (``signoff sim signoff/peakrange.toml ampm --corner tt`` on the cells of
the first cut) gave 12.86 degrees with the linearizer and 17.12 degrees for
the reference, a ratio of 0.751. Both phases bow. They rise through the
class-AB expansion (-25 to -14 dBm) and fall past it.

The bench also saves the driver output, the gate pair and the drain pair, so
the output phase was split into the driver with its tank (driver output
against the source), the coupling capacitors (gate pair against driver
output), the power stage (drain pair against gate pair) and the balun. The
table gives the change from small signal at the level where each circuit
peaks.

.. list-table::
   :header-rows: 1

   * - Circuit, level
     - driver and tank (deg)
     - coupling (deg)
     - power stage (deg)
     - balun (deg)
     - total (deg)
   * - linearizer, -15 dBm
     - 3.89
     - -0.06
     - 8.98
     - 0.06
     - 12.86
   * - reference, -13 dBm
     - 8.44
     - -0.02
     - 8.63
     - 0.07
     - 17.12

The gate side is about half of the reference's AM-PM, and the power stage's
own phase (about 9 degrees, from the cascode's source node and the drain
capacitance moving with the class-AB current) is the same in both circuits,
since the linearizer cannot reach it. A linearizer that only flattens the gate
capacitance therefore leaves at least 9 of 17 degrees, a ratio above 0.5.
The ratio can only be met by a PMOS that overcompensates, so that the tank's
phase falls while the power stage's rises.

``benches/blocks/gate_cv.sp`` gives the small-signal capacitance of one side's
gate node (four segments) at 2.4 GHz against its DC voltage, with the drains at
the supply and vlin at 0.68 V. The NMOS gates give 0.32 pF at -0.5 V, 0.37 pF
at 0.3 V (the bias) and 0.87 pF at 1.1 V. The first cut's PMOS (28 um) gives
0.177 pF below 0 V, falling to 0.055 pF above 0.45 V, with its step centred on
the bias. Over the swing at P1dB (0.3 V plus or minus 0.8 V) the effective
capacitance of the NMOS rises 32 %, while the PMOS's stays flat, so it only
dilutes the change.

Trial runs of the same ampm deck, run by ngspice from copies with the PMOS
widened and the choke retuned to keep the interstage at 2.42 GHz:

.. list-table::
   :header-rows: 1

   * - PMOS a side
     - vlin
     - choke half
     - tanks (GHz)
     - AM-PM (deg)
     - reference (deg)
     - ratio
   * - 28 um (first cut)
     - bias (0.68 V)
     - 3.71 nH
     - 2.43 / 2.51
     - 12.86
     - 17.12
     - 0.751
   * - 110 um
     - bias (0.68 V)
     - 3.28 nH
     - 2.42 / 2.68
     - 6.82
     - 16.45
     - 0.414
   * - 110 um
     - bias, offset resistor 45 um (about 0.15 V higher)
     - 2.80 nH
     - 2.42 / 2.86
     - 16.34
     - 14.63
     - 1.117

With 110 um at the bias's vlin the tank's phase falls by 13.7 degrees at
-10 dBm while the power stage's rises by 10.2, and the total stays within
6.8 degrees. Raising vlin moved the PMOS's step above the gate's bias and
made the tank's phase rise again. The linearizer cell takes 110 um a side and
the choke 3.28 nH a half. The reference then sits at 2.68 GHz, 11 % above
the carrier, and its P1dB falls 1.0 dB, which the specification's definition of
the reference allows.

On the extracted core the same cells gave 8.95 degrees with the linearizer
and 15.77 degrees for the reference, a ratio of 0.568, with the interstage at
2.49 GHz and the reference at 2.77 GHz (``HOME=$(mktemp -d) bash .ci/run`` in
a fresh clone of commit 8b378f3). With the drawn core in place of the
schematic segments the interstage resonates at 2.49 GHz, 70 MHz above where
the choke was tuned, so the choke has to be tuned again on the extraction
before this attempt is judged complete. Both rows stay on the pending list.
