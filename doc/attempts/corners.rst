Attempts at the corner rows
===========================

The first cut met its rows at tt but missed p1db_hi, p1db_lo and pae_hi at
slow (ss, 85 C, 1.62 V) and peak_lv_hi and peak_lv_lo at the fast corners.
The waveforms of the first whole sign-off run located both ends. At slow the
hv cascode limits the swing: at the current peak its drain cannot fall below
0.88 V while the CS is already in triode at 0.23 V, because vcas follows the
hv threshold down when hot (1.44 V at slow against 1.52 V at slow_cold) just
as the hot cascode needs more gate drive. At fast the supply term lifts vcas
to 1.57 V, so the off-phase CS drain rises to 1.04 V while the gate, driven
nearly rail to rail by the driver, falls to -0.76 V.

The attempts below were run by ngspice on copies of the sweep deck with edited
copies of the cell netlists (schematic cells, the 28 um linearizer and the
first-cut choke, real ground returns), one level plan of six levels, each
at the corner named. None of them is in the cells yet.

Attempt 1: ideal level shifts of vcas and vg_pa at slow
-------------------------------------------------------

Voltage sources in series with the bias cell's vcas and vg_pa outputs moved
each level alone, to find which lever moves P1dB at slow, high range. The
unchanged cells gave +8.23 dBm, 13.3 % PAE and 19.3 dB of gain.

.. list-table::
   :header-rows: 1

   * - Run
     - Change at slow
     - Gain (dB)
     - P1dB (dBm)
     - PAE (%)
     - sg13_lv peak (V)
   * - k1
     - vcas 0.12 V higher
     - 19.68
     - 9.51
     - 15.9
     - 1.28
   * - k4
     - vcas 0.12 V higher, vg_pa 0.05 V lower
     - 15.76
     - 9.78
     - 16.8
     - 1.35
   * - k3
     - driver replica and cascode self-bias divider changed
     - 19.65
     - 8.53
     - 13.5
     - 1.31

A higher vcas at slow is the strongest lever, and a lower gate bias trades
gain for swing. Neither alone reaches +10 dBm.

Attempt 2: twice the driver, and the vcas replica on a PMOS mirror
-----------------------------------------------------------------

The driver's CS and cascode were doubled (96 um and 160 um a side) with its
bias replica doubled to match, and the bias cell's vcas replica was fed from
a larger PMOS mirror on vdd_pa (run v3).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - P1dB (dBm)
     - PAE (%)
     - sg13_lv peak (V)
   * - tt
     - 25.20
     - 13.44
     - 27.4
     - 1.41
   * - slow
     - 23.20
     - 10.76
     - 22.0
     - 1.22
   * - fast
     - 25.99
     - 14.81
     - 28.1
     - 1.55

P1dB and PAE now hold at slow, but the larger gate swing raises the sg13_lv
peak at fast to 1.55 V.

Attempt 3: vcas from a diode-connected hv replica fed by a PMOS mirror
---------------------------------------------------------------------

Run a1 keeps the doubled driver, with its cascodes' bulks on their sources in
an isolated well and the self-bias divider's top resistor ten times longer,
and takes vcas from one small diode-connected sg13_hv replica fed by a 128 um
PMOS mirror from vdd_pa, in place of the resistor divider.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - P1dB (dBm)
     - PAE (%)
     - sg13_lv peak (V)
   * - tt
     - 23.29
     - 13.71
     - 28.4
     - 1.28
   * - slow
     - 21.21
     - 10.98
     - 22.3
     - 1.20
   * - slow_cold
     - 24.16
     - 13.41
     - 31.3
     - 1.25
   * - fast
     - 24.09
     - 15.21
     - 29.8
     - 1.48
   * - fast_hot
     - 21.11
     - 12.74
     - 20.7
     - 1.50

This meets p1db_hi and pae_hi at all five corners in the high range and
holds the sg13_lv peak at tt and the slow corners, but the peak at fast and
fast_hot is still 1.48 to 1.50 V. In the low range the same cells were run
once, at slow only: P1dB +6.02 dBm (against +3.20 dBm for the cells in CI),
11.8 % PAE, 14.67 dB of gain and an sg13_lv peak of 1.28 V. The other corners
of the low range, the stability rows and the ampm rows have not been run with
these cells. The next step is a gate swing
that stops growing with the driver's supply at the fast corners.

Attempt 4: vcas at what the cascode needs, from an ideal source
----------------------------------------------------------------

The sweeps of the clean-clone cells (commit 52c9740, extracted core) showed
three separate causes of the sg13_lv peak. The driver cascode's drain to
source reaches 1.40 V at tt, because its source can rise only to its gate
(0.91 vdd_driver) less a threshold while its drain swings to nearly twice
vdd_driver. The range inverter's pair and the bias's range switch reach
1.36 V at tt and 1.53 V at fast_hot, because the range pad sits on its bond
wire while vss bounces by 0.1 V at full drive. Only at fast_hot is the CS
gate to drain the largest, 1.53 V, with the CS drain floating to 0.93 V while
the gate falls to -0.68 V. At slow the CS needs its gate at 1.21 V to carry
43 mA with the 0.26 V of drain that vcas leaves it (stack_dc on the
extracted core).

So vcas should be the cascode's own Vgs at the 43 mA peak plus a fixed CS
drain, and not a share of vdd_pa. An ideal source in place of the bias
cell's divider held vcas at the stack_dc cascode Vgs plus 0.33 V: 1.427 V at
tt, 1.494 V at slow, 1.475 V at slow_cold, 1.362 V at fast and 1.381 V at
fast_hot (run set r1, cells otherwise as in CI, power-stage core extracted).

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Gain (dB)
     - P1dB (dBm)
     - PAE (%)
     - sg13_lv peak (V), device
   * - tt, high
     - 21.59
     - 12.51
     - 21.4
     - 1.50, driver cascode Vds
   * - slow, high
     - 18.86
     - 10.03
     - 18.1
     - 1.33, driver cascode Vds
   * - fast, high
     - 22.87
     - 14.03
     - 22.1
     - 1.64, driver cascode Vds
   * - fast_hot, high
     - 19.29
     - 11.35
     - 15.2
     - 1.57, driver cascode Vds
   * - slow, low
     - 12.89
     - 4.15
     - 8.2
     - 1.30, driver cascode Vds
   * - fast, low
     - 16.21
     - 8.26
     - 10.5
     - 1.60, driver cascode Vds

This meets P1dB at slow in both ranges. The CS drain now floats only to
0.84 V at fast_hot, and its gate to drain falls from 1.53 to 1.40 V, but the
driver swings harder into the sharper power stage and its cascode takes the
peak everywhere.

Attempt 5: the driver cascode and the range pin
-----------------------------------------------

With the ideal vcas of attempt 4, the driver cascode was changed in several
ways, and the range pin was given a 20 k and 0.5 pF filter to vss inside the
core with the range inverter on sg13_hv devices (run sets r2 to r5, power-stage core extracted).

- An sg13_hv cascode (80 um, L 0.45 um) on the same gate divider needs 0.99 V
  of Vgs at 3 mA, so it leaves the driver CS 0.09 V of drain, and the gain
  collapses to 8.6 dB at tt.
- The sg13_lv cascode in an isolated p-well (the kit's isolbox) on its own
  source removes its gate-to-bulk limit, so its gate can follow part of the
  drain swing through a capacitor Cc beside the 0.22 pF to vss. The fraction
  trades the cascode's drain to source against the CS's headroom at the
  current peak, where the gate falls with the drain and pulls the CS into
  triode.

.. list-table::
   :header-rows: 1

   * - Run
     - Driver cascode gate
     - slow high P1dB (dBm)
     - tt high peak (V)
     - fast_hot high peak (V), device
     - fast_hot high PAE (%)
   * - c1
     - 70 fF, DC 0.91 vdd_driver
     - 6.97
     - 1.21
     - 1.34, range inverter Vds
     - 14.5
   * - d1
     - 70 fF, DC 0.97 vdd_driver
     - 8.49
     -
     - 1.35, CS Vgd
     - 14.9
   * - d2
     - 30 fF, DC 0.97 vdd_driver
     - 9.70
     - 1.29
     - 1.39, CS Vgd
     - 15.1
   * - d3
     - none, DC 0.97 vdd_driver
     - 10.35
     -
     - 1.39, driver cascode Vds
     - 15.2
   * - e4
     - 14 fF, DC 0.97 vdd_driver, 68 um CS
     - 10.20
     - 1.32
     - 1.39, CS Vgd
     - 15.6

The range filter brings the range pair to 1.28 V at fast_hot, and with the
inverter on sg13_hv devices the range select drops out of the list. Every
gate fraction that holds P1dB at slow leaves the CS gate to drain or the
driver cascode at 1.39 V at fast_hot, so e4 was kept as the best balance.

Attempt 6: the bias cell's own vcas
-----------------------------------

The cells of attempt 5 (e4) were run with the bias cell's vcas in place of
the ideal source (run set r6, power-stage core extracted, 68 um CS). The ideal
vcas of attempts 4 and 5 had been 40 to 48 mV too high at fast and fast_hot,
because stack_dc measured the cascode's Vgs with its source lifted by the old
vcas. Then the follower of the vcas generator was widened (run sets r7 to r9,
slow and fast_hot, high range unless marked).

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - slow P1dB (dBm)
     - fast_hot PAE (%)
     - fast_hot sg13_lv peak (V)
   * - r6
     - bias cell as drawn, follower 25 um
     - 9.64 (low range 4.06)
     - 13.8
     - 1.30 (low range 1.33)
   * - v1
     - follower 60 um
     - 9.92
     - 14.9
     - 1.41
   * - v3
     - follower 60 um, no drain-to-gate capacitor in the driver
     - 10.24
     -
     -
   * - w2
     - follower 60 um, 6 fF drain to gate
     - 10.10
     - 14.9
     - 1.33
   * - x1
     - follower 60 um, driver feed 12 % lower
     - 10.01 (low range 4.43)
     - 15.0
     - 1.40
   * - w1
     - follower 100 um (kept)
     - 10.05
     - 15.4
     - 1.43 (low range 1.38)

At fast_hot vcas trades PAE against the CS gate to drain. A lower vcas keeps
the off-phase CS drain low but makes the stage compress earlier, so P1dB and
PAE fall. No setting of vcas alone meets pae_hi and both peak_lv rows at
fast_hot. w1 was kept, since it meets the P1dB rows and pae_hi. The whole
sign-off run of the kept cells (branch a1 at 2cff021, one run with -j 8, not
from a clean clone) gives peak_lv_hi 1.44 V and peak_lv_lo 1.38 V at
fast_hot, both in the CS gate to drain. So the peak_lv rows have three
recorded attempts of their own in each range: attempts 4 to 6 here.

The clean-clone CI run of 727e672, with the same cells, gives the same
figures: peak_lv_hi 1.440 V and peak_lv_lo 1.383 V at fast_hot, and
peak_lv_lo 1.327 V at fast, 7 mV over the rating. Every other binding row is
met at all five corners in that run.

Read at P1dB
------------

These peaks were read over the level after the one that brackets 1 dB of
compression. The sweep now reads them at P1dB, between the two bracketing
levels, with the cells unchanged. The clean-clone CI run of 243f492 (core
extracted) gives
peak_lv_hi 1.364 V and peak_lv_lo 1.364 V at fast_hot, still in the CS gate
to drain, and peak_lv_lo 1.252 V at fast, which now meets its rating. The
top level's peaks (1.440 V and 1.383 V at fast_hot) are printed beside them.
This is a new reading, not an attempt.

Where the peak comes from at fast_hot
-------------------------------------

The sweep of ae1c3e6 at fast_hot (signoff sim of the sweep bench, core
extracted) was split at the worst CS gate-to-drain instant of the levels that
bracket P1dB. The gate is taken against gnd_pa over 20 carrier cycles at the
end of each level, as its DC, its fundamental and its second harmonic, and the
second harmonic is split into the gate pair's common and differential parts.
The worst segment is a side's segment 4 in the high range and segment 2 in
the low range. P1dB falls between levels 5 and 6 in both ranges (+12.25 and
+6.65 dBm).

.. list-table::
   :header-rows: 1

   * - Range, level (dBm in)
     - Gate to drain (V)
     - Gate (V)
     - DC (V)
     - Fundamental (V)
     - 2nd, common mode (V)
     - CS drain (V)
     - vcas (V)
     - PA drain (V)
   * - high, -9
     - 1.236
     - -0.514
     - 0.379
     - -0.800
     - -0.100
     - 0.722
     - 1.365
     - 2.78
   * - high, -7
     - 1.356
     - -0.628
     - 0.379
     - -0.907
     - -0.107
     - 0.728
     - 1.354
     - 2.88
   * - high, -5
     - 1.447
     - -0.716
     - 0.379
     - -0.998
     - -0.112
     - 0.731
     - 1.345
     - 2.94
   * - low, -7
     - 1.293
     - -0.591
     - 0.380
     - -0.883
     - -0.099
     - 0.703
     - 1.368
     - 2.42
   * - low, -5
     - 1.379
     - -0.682
     - 0.380
     - -0.977
     - -0.104
     - 0.697
     - 1.358
     - 2.46

The differential second harmonic and the higher harmonics add less than
20 mV. The off-phase CS drain sits at vcas less 0.63 to 0.67 V, the cascode's
Vgs near cut-off. The common-mode second harmonic reaches its negative peak at
both peaks of the fundamental, so it takes about 0.1 V from the gate's
off-phase trough and as much from its on-phase crest. It adds to the stress
at the off peak and costs drive at the on peak.

The same split at fast, high range, shows that two other pairs follow close
behind. The driver cascode's drain to source is the largest there (1.36 V at
-9 dBm, 1.44 V at -7 dBm), because the 5 pF coupling passed only 82 % of the
interstage swing to the gates, so the driver swung 1.19 V a side for
0.97 V at the gates. The CS gate to source at the on crest is next
(1.30 V at -7 dBm).

Attempt 7: a common-mode trap at the gates
------------------------------------------

Two 0.3 pF capacitors from the gates to one inductor to gnd_pa short the gate
pair's common mode at 4.8 GHz (0.3 pF in series with 2 x 1.83 nH, the
inductor at Q = 10 there). The differential mode sees only the 0.3 pF a side,
so the choke's halves went from 3.40 to 2.53 nH to keep the tank where it
was. Run set t30 edits copies of the sweep decks of ae1c3e6 (extracted core,
ideal trap capacitors), high range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - P1dB (dBm)
     - PAE (%)
     - sg13_lv peak at P1dB (V), device
     - Top level (V)
   * - slow, before
     - 20.85
     - 10.04
     - 17.5
     - 1.215
     - 1.279
   * - slow
     - 19.62
     - 10.15
     - 18.5
     - 1.246
     - 1.288
   * - fast_hot, before
     - 19.66
     - 12.25
     - 17.6
     - 1.383, CS gate to drain
     - 1.448
   * - fast_hot
     - 19.87
     - 11.84
     - 17.5
     - 1.327, driver cascode Vds
     - 1.368
   * - fast
     - 23.21
     - 14.24
     - 24.4
     - 1.390, driver cascode Vds
     - 1.459

The common-mode second harmonic on the gates falls from 0.107 to 0.040 V at
-7 dBm at fast_hot, and the CS gate to drain there from 1.356 to 1.263 V. A
trap with Q = 30 changed no figure by more than 0.03 dB, 0.1 point of PAE or
2 mV, and 0.2 pF with 2.75 nH (choke 2.76 nH) gave the same within 0.16 dB
and 14 mV. The peak moves to the driver's
cascode and, at the on crest, to the CS gate to source, which the trap raises
by the share it no longer takes away.

Attempt 8: twice the coupling capacitance
-----------------------------------------

With 10 pF in place of 5 pF from the interstage to each gate, 87 to 90 % of
the driver's swing reaches the gates, against 82 %, so the driver swings less
for the same gate drive. The choke was set by two runs (run set t30c82, trap
as in attempt 7, high range).

.. list-table::
   :header-rows: 1

   * - Choke half, corner
     - Gain (dB)
     - P1dB (dBm)
     - PAE (%)
     - sg13_lv peak at P1dB (V), device
     - Top level (V)
   * - 2.53 nH, slow
     - 20.59
     - 9.99
     - 18.1
     - 1.172
     - 1.313
   * - 2.53 nH, fast
     - 23.65
     - 14.33
     - 24.5
     - 1.335
     - 1.520
   * - 2.53 nH, fast_hot
     - 19.47
     - 12.37
     - 18.4
     - 1.336
     - 1.394
   * - 2.40 nH, slow
     - 20.25
     - 10.49
     - 19.3
     - 1.213
     - 1.332
   * - 2.40 nH, fast
     - 23.91
     - 14.51
     - 25.1
     - 1.362, CS gate to source
     - 1.532
   * - 2.40 nH, fast_hot
     - 20.12
     - 12.36
     - 18.6
     - 1.338, CS gate to drain
     - 1.422

With the kit's MIMs in place of the ideal capacitors (two 58 um MIMs a side
for the coupling, 14.1 um ones in the trap), a whole ``signoff run`` of the
2.40 nH choke gave P1dB +10.25 dBm at slow (the high-C MIM corner lowers the
tank), the sg13_lv peak at P1dB 1.335, 1.362 and 1.352 V at tt, fast and
fast_hot in the high range and 1.384 V at fast in the low range, and AM-PM
9.63 degrees at tt with a ratio of 0.594, both over their limits. The larger
coupling passes more of the CS gate capacitance's change with drive to the
tank. Edited copies of that run's ampm deck gave:

.. list-table::
   :header-rows: 1

   * - Coupling, choke half
     - AM-PM (deg)
     - Ratio
     - Tank (GHz)
     - slow P1dB (dBm)
   * - 10 pF, 2.40 nH
     - 9.63
     - 0.594
     - 2.46
     - 10.25
   * - 10 pF, 2.50 nH
     - 8.31
     - 0.522
     - 2.41
     - 9.82
   * - 10 pF, 2.60 nH
     - 6.67
     - 0.430
     - 2.36
     - 9.36
   * - 10 pF, 2.40 nH, linearizer 140 um
     - 9.80
     - 0.606
     - 2.41
     -
   * - 10 pF, 2.50 nH, linearizer 130 um
     - 7.78
     - 0.490
     - 2.38
     -
   * - 5 pF, 2.53 nH
     - 6.75
     - 0.421
     - 2.50
     - 10.07
   * - 5 pF, 2.45 nH
     - 6.97
     - 0.433
     - 2.54
     - 10.15

No choke meets AM-PM and P1dB at slow with 10 pF, so the coupling went back
to 5 pF. The trap of attempt 7 stays, with the choke at 2.45 nH.

Attempt 9: the remaining levers on the cells of attempt 8
---------------------------------------------------------

Two more changes were run on the cells of attempt 8 (run set v4, high range).

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - slow P1dB (dBm)
     - fast P1dB (dBm), peak (V)
     - fast_hot P1dB (dBm), peak (V)
   * - best_cc4
     - driver's drain-to-gate capacitor 25 fF in place of 14 fF
     - 10.18
     - 14.47, 1.357
     - 12.36, 1.336
   * - best_dc40
     - power-stage gate bias 40 mV lower (ideal source)
     - 10.88
     - not run
     - no P1dB: gain 17.2 dB, the stage expands

A larger drain-to-gate share in the driver takes 0.3 dB from P1dB at slow for
5 mV at fast, because the driver's CS then falls into triode at the current
peak. A lower gate bias balances the on crest against the off trough at tt
and fast, where the crest is now the larger, but it costs 3 dB of gain and
turns the stage's compression into expansion at fast_hot. Neither was kept.

The trap as kept
----------------

The trap of attempt 7 with 5 pF of coupling and the choke at 2.45 nH, in the
clean-clone CI run of 7b05b02 (core extracted):

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Gain (dB)
     - P1dB (dBm)
     - PAE (%)
     - sg13_lv peak at P1dB (V)
     - Top level (V)
   * - tt, high
     - 21.75
     - 13.11
     - 24.2
     - 1.362
     - 1.398
   * - slow, high
     - 19.33
     - 10.15
     - 18.6
     - 1.251
     - 1.293
   * - slow_cold, high
     - 22.80
     - 12.58
     - 26.6
     - 1.322
     - 1.384
   * - fast, high
     - 22.84
     - 14.29
     - 24.4
     - 1.393
     - 1.439
   * - fast_hot, high
     - 19.88
     - 11.75
     - 17.2
     - 1.318
     - 1.355
   * - tt, low
     - 15.50
     - 7.65
     - 11.9
     - 1.336
     - 1.359
   * - slow, low
     - 13.31
     - 4.67
     - 8.9
     - 1.233
     - 1.265
   * - slow_cold, low
     - 16.71
     - 7.40
     - 13.7
     - 1.306
     - 1.348
   * - fast, low
     - 16.46
     - 8.81
     - 12.0
     - 1.368
     - 1.394
   * - fast_hot, low
     - 13.43
     - 6.16
     - 8.0
     - 1.294
     - 1.316

The trap raises P1dB at slow by 0.11 dB in the high range and 0.18 dB in the
low range, meets the sg13_lv row at fast_hot in both ranges and lowers the
top level's peak by 40 to 90 mV at fast and fast_hot. But the peak at P1dB
now sits in the driver's cascode drain to source at every corner but one,
and it rises at tt (1.335 to 1.362 V) and slow_cold (1.306 to 1.322 V). The
sg13_lv rows still miss at tt, slow_cold and fast in the high range and at
tt and fast in the low range, so they stay pending with attempts 7 to 9
recorded here. The coupling of attempt 8 is the lever that
lowers the driver's swing, and it is held back by AM-PM. A linearizer that
follows the larger coupling is the next thing to try.

The sg13_lv rows on the 102 um CS
---------------------------------

The sg13_lv rows are met at every corner since the power stage's CS grew to
102 um (attempt 2 of ``doc/attempts/compression.rst``), because the stage now
reaches its output with less gate swing and the driver's current fell by
13 %. The same split as above, from the sweep raw files of the clean-clone CI
run of f92a3f5 at fast_hot (extracted core), segment 4 of the n side in the high range and
segment 1 in the low range, over the last 48 cycles of each level. P1dB falls
between levels 5 and 6 in both ranges (+13.14 and +7.65 dBm).

.. list-table::
   :header-rows: 1

   * - Range, level (dBm in)
     - Gate to drain (V)
     - Gate (V)
     - DC (V)
     - Fundamental (V)
     - 2nd (V)
     - CS drain (V)
     - vcas (V)
     - PA drain (V)
   * - high, -5
     - 1.256
     - -0.501
     - 0.349
     - -0.780
     - -0.060
     - 0.755
     - 1.344
     - 2.99
   * - high, -3
     - 1.324
     - -0.565
     - 0.349
     - -0.834
     - -0.063
     - 0.759
     - 1.340
     - 3.04
   * - low, -5
     - 1.176
     - -0.469
     - 0.350
     - -0.773
     - -0.052
     - 0.707
     - 1.356
     - 2.50
   * - low, -3
     - 1.239
     - -0.534
     - 0.350
     - -0.825
     - -0.056
     - 0.705
     - 1.350
     - 2.53

The gate's DC is 30 mV lower than on ae1c3e6 and the trap holds the second
harmonic near 0.06 V, so at the level past P1dB in the high range the pair
stays under 1.32 V even with 0.83 V of fundamental. The off-phase CS drain
sits at vcas less 0.58 to 0.65 V. In that run the high range's figure at
fast_hot (1.285 V) and at fast (1.320 V) came from Mbsw's gate to drain at
the lower level, a static 1.29 V. Mbsw is now an sg13_hv PMOS, and the
figures after that change are in the README.
