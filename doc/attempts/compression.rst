Where the PA compresses, and attempts at P1dB with Q = 10 passives
==================================================================

With every passive at Q = 10 in the mode it works in, P1dB at slow falls under
its limit in both ranges. The sweep of commit 8f9b413 (extracted core, run
``q10``: ``signoff sim signoff/peakrange.toml sweep`` at every corner and both
ranges) gave these figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB high (dBm)
     - P1dB low (dBm)
     - Gain high (dB)
     - PAE (%)
     - sg13_lv peak high / low (V)
   * - tt
     - +12.65
     - +7.20
     - 20.13
     - 22.4
     - 1.303 / 1.277
   * - slow
     - **+9.25**
     - **+3.78**
     - 17.64
     - 16.2
     - 1.173 / 1.157
   * - slow_cold
     - +11.79
     - +6.56
     - 21.09
     - 23.6
     - 1.242 / 1.227
   * - fast
     - +13.94
     - +8.49
     - 21.25
     - 23.0
     - **1.345** / 1.319
   * - fast_hot
     - +11.38
     - +5.79
     - 18.27
     - 16.0
     - 1.280 / 1.243

The same raw files, split into the terms of the chain at each level (ratios
of fundamental amplitudes over the level's measuring window, against level 1
at -25 dBm), show where the gain goes. At slow, high range:

.. list-table::
   :header-rows: 1

   * - Level (dBm available)
     - Source to tx (dB)
     - tx to driver drains (dB)
     - Driver drains to gates (dB)
     - Gates to drains (dB)
     - Gate swing a side (V)
     - Driver CS drain, least (V)
   * - -9
     - +0.57
     - -2.23
     - -0.10
     - +1.59
     - 0.561
     - 0.109
   * - -7
     - +0.75
     - -3.33
     - -0.12
     - +1.48
     - 0.634
     - 0.076
   * - -5
     - +0.96
     - -4.78
     - -0.13
     - +1.32
     - 0.691
     - 0.050

The driver compresses and the power stage still expands. The same holds at
every corner and in the low range (gates to drains +1.8 dB at -5 dBm at slow,
low range). The drains swing 0.76 V a side at slow at -5 dBm against 1.62 V,
so the stage has room for about +13.5 dBm of saturated output, and the sweep
saturates at +10.5 dBm because the driver does.

Budget
------

The figures are for the high range unless a line says otherwise, at 2.4 GHz.

Output and the stage's gate swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output balun loses 1.04 dB and presents 69 ohm drain to drain (passives
bench). With 0.1 dB of pad and bond wire, +10.5 dBm at ant needs 14.6 mW at
the drains, 0.71 V and 20.6 mA of fundamental a side. The low range's +4.5
dBm needs half that current from half the segments.

A quasi-static reading of one segment's stack (kit curves of the CS and its
hv cascode over gate and drain voltage, the drain swinging against the gate,
vcas and the gate bias as the sweep's level 1 gives them) gives the gate
amplitude a side for that current:

.. list-table::
   :header-rows: 1

   * - Corner
     - CS width
     - Gate bias (V)
     - Quiescent a side (mA)
     - Gate amplitude (V)
     - CS gate to drain at the gate's trough (V)
   * - slow
     - 272 um (now)
     - 0.49
     - 3.45
     - 0.56
     - 1.16
   * - slow
     - 326 um (1.2x)
     - 0.46
     - 3.08
     - 0.51
     - 1.12
   * - slow
     - 408 um (1.5x)
     - 0.46
     - 3.86
     - 0.42
     - 0.96
   * - fast
     - 272 um (now)
     - 0.34
     - 0.90
     - 0.51
     - 1.24
   * - fast
     - 408 um (1.5x)
     - 0.31
     - 0.73
     - 0.43
     - 1.15
   * - tt
     - 272 um (now)
     - 0.46
     - 3.41
     - 0.46
     - 1.00

The quasi-static figure leaves out the capacitive currents (the cascodes'
source nodes, Cgd, the gate resistors) and reads about 25 % low: at slow the
sweep gave +10.0 dBm at 0.69 V and reaches +10.5 dBm near 0.75 V. So today's
stage needs about 0.75 V a side at slow and 0.70 V in the low range, and
a 1.5 times wider CS would need about 0.56 V.

The driver's swing and current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The interstage couples the choke's ends to the gates through 5 pF, so a
driver drain swings 1.20 to 1.28 times its gate (the sweep's ratio). For
0.75 V at the gates the driver must swing 0.90 V a side at slow.

On the kit curves the driver's cascode stack (48 um CS, 80 um cascode with its
gate at 0.97 vdd_driver) holds 90 % of a 6.5 mA peak down to 0.40 V at slow,
so its linear swing is 0.68 V a side on 1.08 V (0.81 V at tt, 0.89 V at fast).
The cascode gate follows 6 % of the drain swing, which takes another 0.04 V.

The driver's load is the interstage tank. An AC run of the whole PA at slow,
small signal, with the driver's CS gates held at AC ground, gives 657 ohm
differential at its resonance (2.49 GHz), a loaded Q of 5.7. Taking each load
out in turn gives its share of the tank's conductance:

.. list-table::
   :header-rows: 1

   * - Load
     - Share
   * - Choke at Q = 10 (1150 ohm differential)
     - 55 %
   * - Driver feedback, 2.3 kohm
     - 12 %
   * - Gate bias feeds, 5 kohm
     - 4 %
   * - Power-stage input, linearizer and driver output
     - 29 %

So 0.90 V a side needs 2.7 mA of fundamental from a side biased at 3.25 mA,
and 0.55 V of linear swing sustains only 0.66 V at the choke's end. The
driver runs out of swing first and of current soon after, as the sweep shows.
A tap on each choke half at 1/n of its turns gives the driver 1/n of the swing
for n times the current. The tank's own best n matches its load to the
driver's, n = sqrt(R / (Vmax / Imax)). At 3.25 mA that is 1.2 and at 4 mA
1.4. The step-up divides the driver's small-signal gain by n unless its gm
rises by n.

CS gate to drain at the stage's own 1 dB point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power-stage block bench, driven alone into its own 1 dB point, took the
CS gate to drain to 1.43 to 1.84 V (``make crossings`` on b1f1f3d, schematic
cells). In the whole PA at fast, high range, the worst CS gate to drain grows
with the gate amplitude a side as 0.83 V, 1.13 V, 1.21 V, 1.27 V and 1.31 V
at 0.69, 0.83, 0.90, 0.95 and 0.98 V. The driver's compression caps the gate
near 0.8 V at fast today, which keeps these pairs inside 1.32 V. A stronger
driver must not lift the fast corner's gate swing at P1dB above about 0.9 V,
or the stage itself takes the sg13_lv rows. A driver limited by its current
holds the gate swing about equal at every corner, since the tank's loss does
not move with the corner; one limited by its swing gives more at fast, where
vdd_driver is 1.32 V.

Quiescent power
~~~~~~~~~~~~~~~

At tt the high range draws 20.52 mW against 25 and the low range 13.61 mW
against 15 (clean-clone run of 7b05b02; the passives do not move it). That
leaves 4.48 mW, or 1.9 mA a side of driver at 1.2 V, in the high range, and
1.39 mW, or 0.58 mA a side, in the low range. A 1.5 times wider CS at a gate
bias 30 mV lower costs 0.4 mA a side of stage current (1.5 mW high, 0.7 mW
low), and the low range then has 0.3 mA a side left for its driver.

AM-PM
~~~~~

The 5 pF coupling passes (5 / (5 + 1.2))^2 = 65 % of a change of the gate
node's capacitance to the tank. At a loaded Q of 5.7, a 1 % change of the
tank's capacitance turns its phase by about 3.3 degrees. The linearizer and
vlin are set to overcompensate the CS capacitance's rise: AM-PM is 6.97
degrees with the linearizer and 16.1 without it (clean-clone run of
7b05b02). A wider CS adds its capacitance change in proportion, so the
linearizer must grow with it. A tap on the choke leaves the gate side as it
is and moves only the driver's drain capacitance, which the tap divides by
n^2 at the choke's end, so the tank must be retuned.

Choice
~~~~~~

The wider CS (lever 1) lowers the gate swing by a quarter and the stage's own
stress with it, but it needs its capacitance back in current, keeps the
driver short of current, and redraws the core. The tap (lever 2) matches the
tank to the driver, and with more driver current it lifts the driver's output
by about 2 dB at slow. Its cost is gain (1/n) and quiescent power. So the
first try pairs a tap of n = 1.4 with a driver 1.25 times wider at the same
current density (4.0 mA a side, +1.8 mW at tt), which gives back most of the
gain (1.25 / 1.4, -1.0 dB). The range pin scales the driver too (lever 5):
in the low range the driver keeps 3.3 mA a side, which the low range's
quiescent budget allows (+0.9 mW), and the stage's own expansion there covers
the driver's compression. The driver's drain swings 1/1.4 of today's, so its
cascode's Vds peak falls with it.

Attempts
--------

Each attempt below is a scratch sweep of a branch off the design above (extracted
core, ``signoff sim signoff/peakrange.toml sweep`` at the corners named, both
ranges); the figures are its ``spec/values.csv``.

Attempt 1: a tap on the choke and a wider driver (branch ``a1``, 842320a)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each choke half tapped at 1/1.4 of its turns for the driver drain, each
section's resistance set for Q = 10 on its own self-inductance; driver CS 48
to 60 um and cascode 80 to 100 um at the same density (4.0 mA a side); the
low range's bleed 8 to 12 uA (3.2 mA a side).

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB high / low (dBm)
     - Gain high (dB)
     - PAE (%)
     - sg13_lv peak high / low (V)
   * - slow
     - +9.96 / +4.52
     - 18.00
     - 17.4
     - under 1.32
   * - slow_cold
     - +12.29 / not run
     -
     -
     -
   * - fast
     - +14.83 / +9.53
     -
     -
     - **1.444** / **1.464**
   * - fast_hot
     - +12.40 / not run
     -
     -
     - **1.395** / not run

P1dB at slow rose by 0.71 dB in the high range and 0.74 dB in the low, and
the high range still misses by 0.04 dB. At fast the driver, no longer short
of swing, lifts the stage's gates to about 1.1 V at P1dB, and the stage's own
CS gate to drain takes both sg13_lv rows, which passed before in the low
range. As the budget foresaw for a swing-limited driver, the gate swing grows
with vdd_driver, and the window between slow (at least 0.77 V at the gates)
and fast (at most about 0.95 V) is narrower than the corners' spread of the
driver's swing. Not kept: it breaks a row that passed. The tt AM-PM run did
not finish.

Attempt 2: a wider power-stage CS (branch ``a2``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Lever 1 of the budget. Each CS segment goes from 68 um in 16 fingers to 102
um in 24, so the stage needs about 0.56 V of gate swing a side at slow
instead of 0.75 V. The first runs used a scratch copy of the drawn core's
extraction with the CS devices scaled by 1.5 (width, areas, perimeters and
fingers), each a sweep at the corners named, both ranges unless a line says
otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - Change against the design above
     - P1dB slow high / low (dBm)
     - P1dB fast high / low (dBm)
     - sg13_lv peak fast high / low (V)
     - Gain slow / fast, high (dB)
   * - ``a2p1``
     - CS x1.5, Mref 5 to 6.7 um, choke 2.15 nH a half
     - +9.87 / +4.45
     - +14.53 / +9.21
     - 1.287 / 1.244
     - 17.17 / 20.43
   * - ``L230``
     - as ``a2p1``, choke 2.30 nH
     - +10.07 / +4.77
     - +14.54 / +9.27
     - 1.286 / 1.253
     - 17.98 / 21.30
   * - ``K134``
     - as ``L230``, and Mu, Msk, Mbb, Mlr scaled with Mref
     - +10.75 / +5.54
     - +15.50 / +10.30
     - **1.329** / 1.311
     - 18.91 / 22.65
   * - ``K120``
     - as ``K134`` with Mref and its copies x1.2, high range only
     - +10.50 / not run
     - +15.39 / not run
     - 1.308 / not run
     - 19.73 / 23.42
   * - ``D115``
     - as ``K134``, Mdrep 1 to 1.15 um (driver current x0.87)
     - +10.76 / +5.53
     - +15.52 / +10.32
     - 1.311 / 1.293
     - 18.66 / 22.18
   * - ``D108``
     - as ``K134``, Mdrep 1.08 um
     - +10.76 / +5.54
     - +15.51 / +10.31
     - 1.316 / 1.300
     - 18.79 / 22.40

At slow, high range, the choke's half inductance moved P1dB as 8.96, 9.87,
10.07, 9.89 and 9.56 dBm at 2.00, 2.15, 2.30, 2.45 and 2.60 nH (``a2p1``
copies). The same copy's ``a2p2`` run at slow_cold and fast_hot gave +12.30 /
+7.20 and +11.99 / +6.46 dBm, PAE 17.4 % at fast_hot and sg13_lv peaks of
1.14 and 1.28 V.

``a2p1`` widened Mref alone, so Mu and Msk, sized as one Mref finger, carried
a quarter less, and every current taken from pr_gate fell with them (the
driver's included). ``K134`` scales the mirror's copies with Mref, which puts
the driver back at its own current and the stage at 1.12 times today's: P1dB
at slow rose by 1.50 and 1.76 dB over the Q = 10 design, and the sg13_lv peak
at fast moved to the driver's cascode (its Vds, 1.329 V). ``D115`` takes the
driver's current down by 13 %, which holds P1dB at slow and brings that peak
to 1.311 V. ``K120`` put the low range's quiescent power at 15.09 mW (idle at
tt), over its limit, against 14.31 mW for ``K134``; the high range drew 23.21
and 21.54 mW.

The tt AM-PM pair of ``L230``, with the linearizer as it was, gave 10.00
degrees and a ratio of 0.617 (reference 16.2 degrees): the wider CS's gate
capacitance change outruns a linearizer sized for the old one. A linearizer
1.5 times wider (166 um in 83 fingers a side) on ``D115`` gave at slow, high
range, +10.36 dBm with the choke at 2.30 nH (``A1``) and +10.56 dBm at 2.20
nH (``A2``), with the sg13_lv peak at fast 1.299 and 1.302 V.

The AM-PM pair at tt (``ampm_deg`` and its ratio to the circuit without the
linearizer, limits 8 degrees and 0.5) was then run on ``D115`` with vlin's
offset resistor Roff, the linearizer and the choke moved one at a time:

.. list-table::
   :header-rows: 1

   * - Run
     - Roff (kohm)
     - Linearizer a side (um)
     - Choke a half (nH)
     - AM-PM (deg)
     - Ratio
   * - ``V1``
     - 14
     - 110
     - 2.30
     - 10.50
     - 0.653
   * - ``V3``
     - 10
     - 110
     - 2.30
     - 11.61
     - 0.721
   * - ``V4``
     - 18
     - 110
     - 2.30
     - 9.23
     - 0.576
   * - ``V2``
     - 14
     - 110
     - 2.45
     - 9.61
     - 0.603
   * - ``W1``
     - 22
     - 110
     - 2.30
     - 7.45
     - 0.465
   * - ``W2``
     - 26
     - 110
     - 2.30
     - 7.06
     - 0.441
   * - ``W3``
     - 22
     - 110
     - 2.45
     - 6.40
     - 0.406
   * - ``W4``
     - 22
     - 82
     - 2.30
     - 8.31
     - 0.521

AM-PM falls as vlin rises against the CS gate and as the choke grows, and
rises with a wider or narrower linearizer. The review of the change (``doc/design_review.rst``,
J1) found why Roff had to grow at all: Mpref, Men and Mbl take their gates
from iref too and had been left at their old widths, so the vlin leg ran at
about 12 uA instead of 16 and vlin sat about 90 mV low. With those three
scaled with Mref as well, the candidate runs the redrawn core's own
extraction:

.. list-table::
   :header-rows: 1

   * - Run
     - Roff (kohm)
     - P1dB slow high / low (dBm)
     - P1dB fast high / low (dBm)
     - sg13_lv peak fast high / low (V)
     - PAE slow / fast, high (%)
     - AM-PM at tt (deg), ratio
   * - ``F14``
     - 14
     - +10.60 / +5.36
     - +15.46 / +10.27
     - 1.308 / 1.288
     - 19.7 / 27.9
     - 7.35, 0.451
   * - ``F18``
     - 18
     - +10.51 / +5.26
     - +15.46 / +10.27
     - 1.311 / 1.298
     - 19.5 / 27.9
     - 7.48, 0.459

``F14`` keeps Roff at 14 kohm and is the design that lands (commit
fafdcf7). Its whole run then took the common-mode K with gnd_ant tied to
0.984 at fast, high range, so the vcas decaps now sit behind about 30 ohm
with 1.5 pF direct on each node (``doc/failures.rst``). That run (``S8``) gave
+10.55 and +5.26 dBm at slow. The figures at every corner are in the
README, from the clean-clone run.

Result
~~~~~~

The clean-clone CI run of 9e6355a, which also carries the driver cascode's
gate change of ``doc/attempts/margins.rst``, gives P1dB at slow of +10.55 dBm
in the high range and +5.28 dBm in the low range, with every binding row met
at every corner. The driver still compresses first (tx to the driver drains
-2.7 to -4.2 dB at P1dB, gates to drains +1.1 to +2.4 dB), so the aim that
the stage's own term be the largest is not reached. The split at every corner
is in the README.
