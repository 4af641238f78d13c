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
