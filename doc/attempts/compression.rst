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
