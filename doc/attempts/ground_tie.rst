Ground ties and the input balun's return
========================================

The PA has four ground nets, each with its own pads, so that the large output
current has a return that the input does not share.

.. list-table::
   :header-rows: 1

   * - Ground
     - Pads
     - Returns
   * - gnd_pa
     - 3
     - power-stage sources, their decaps and the vdd_pa decap
   * - gnd_ant
     - 1, beside ant
     - the output balun's secondary and the ant pad
   * - gnd_tx
     - 2, one each side of tx
     - the input balun's primary, its match capacitor and the shield under the tx pad
   * - vss
     - 2
     - driver, bias, range select, the input balun's secondary centre tap and the vdd_driver decap

Up to commit 52c9740 the input balun returned wholly on vss and there was no
gnd_tx. The output balun's secondary already had its own pad, because on
gnd_pa its current had made the PA oscillate near 2.8 GHz
(``doc/failures.rst``). Design review finding A1 pointed out that the chip
will tie gnd_ant to the other grounds anyway, through the substrate, the seal
ring and the ESD diodes, and that such a tie brings the oscillation back. This
note records how we reproduced A1, where the loop closes, the change that
breaks it and the tie cases that the stability bench now runs.

The scratch runs below are copies of the run deck that
``signoff sim signoff/peakrange.toml stability --corner tt --at range_hi=1``
writes, with elements added or edited and run by ngspice alone, then read by
``python -m peakrange.post stability``. Unless a row says otherwise, they are
at tt, high range, with the extracted core.

Reproducing A1
--------------

A tie was added to the deck of commit 52c9740 between gnd_ant and gnd_pa or
vss. The review's figures come from the schematic core (``--schematic``), and
we got them to the third digit. The extracted core is a little worse.

.. list-table::
   :header-rows: 1

   * - Tie
     - K, schematic core
     - K, extracted core
     - K common mode
     - abs(delta) max
     - S11 in band (dB)
   * - none
     - 8.23
     - 6.18
     - 1.547
     - 0.849
     - -21.1
   * - 20 ohm to gnd_pa
     - -0.370 at 2.98 GHz
     - -0.506 at 2.98 GHz
     - 1.937
     - 0.849
     - -16.9
   * - 1 pF to gnd_pa
     - -0.597 at 3.37 GHz
     - -0.657 at 3.36 GHz
     - 2.305
     - 0.849
     - -16.0
   * - 20 ohm to vss
     - 0.419 at 2.62 GHz
     - 0.161 at 2.60 GHz
     - 1.992
     - 1.621
     - -2.9
   * - 1 pF to vss
     - -0.710 at 2.86 GHz
     - -0.795 at 2.85 GHz
     - -0.011
     - 4.401
     - -11.1

K and abs(delta) are the differential two-port's unless the column says
common mode. With 1 pF to vss, abs(S11) and abs(S22) both exceed 1 at
3.0 GHz (+3.6 and +4.5 dB), so the PA would oscillate even into 50 ohm.

Where the loop closes
---------------------

The tie lets part of the output current return through the gnd_pa or vss bond
wires instead of the gnd_ant wire. An AC run with tx driven and ant loaded
gives the bond-wire currents and the vss voltage per unit of ant current. At
3.0 GHz:

.. list-table::
   :header-rows: 1

   * - Tie
     - gnd_ant wire
     - gnd_pa wires
     - vss wires
     - v(vss) / i(ant) (ohm)
   * - none
     - 1.00
     - 0.19
     - 0.26
     - 2.5
   * - 20 ohm to gnd_pa
     - 0.70
     - 0.66
     - 0.32
     - 3.0
   * - 1 pF to gnd_pa
     - 1.78
     - 1.29
     - 0.68
     - 6.4
   * - 1 pF to vss
     - 1.79
     - 1.33
     - 1.80
     - 17.0

A 1 pF tie resonates with the gnd_ant wire and the ground wires between 3 and
4 GHz, so more current circulates in the grounds than flows in ant. The input
balun's primary is single-ended from tx to vss, so every volt on vss relative
to the board sits in series with the 50 ohm source and is amplified exactly
like the signal. The reverse transmission shows it. S12 at 3.0 GHz is
-55.7 dB without a tie and -10.5 dB with 1 pF to vss, where S21 is still
19 dB.

To measure the loop gain we gave the primary and its match capacitor a return
node of their own, returned it to the board and drove it with a test source
(1 V), and read v(vss). This removes the primary's own current from vss, so
what is left is the path through the amplifier and the tie.

.. list-table::
   :header-rows: 1

   * - Tie
     - loop gain, largest
     - at (GHz)
     - phase (deg)
   * - none
     - 0.035
     - 10.0
     - 170
   * - 20 ohm to gnd_pa
     - 0.36
     - 3.02
     - 38
   * - 1 pF to gnd_pa
     - 0.75
     - 3.10
     - 115
   * - 20 ohm to vss
     - 0.69
     - 2.76
     - -44
   * - 1 pF to vss
     - 1.63
     - 2.94
     - 4

K goes under 1 between 2.8 and 3.4 GHz because the PA still has 19 to 23 dB
of gain there (its gain peaks at 2.6 GHz), while the bond wires' impedance and
the tie resonance make the ground transfer rise with frequency. Note that K
falls below 1 well before the loop gain reaches 1, because the PA is otherwise
so unilateral. With S21 near 19 dB and S22 near -2 dB, K above 1 needs S12
under about -33 dB at 3 GHz.

Runs with one return made ideal at a time, all with 1 pF to vss, show which
vss connections carry the bounce into the input.

.. list-table::
   :header-rows: 1

   * - Made ideal
     - K
   * - primary and match capacitor
     - 0.712
   * - the same and the tx pad's 80 fF
     - 6.07
   * - the same as the first row and the secondary centre tap
     - -0.405
   * - the same as the first row and the driver's vss
     - 2.93

Everything single-ended between tx and vss (the primary, the match capacitor
and the tx pad's capacitance) has to leave vss. The secondary centre tap must
stay on vss. On a quiet ground it leaves the driver's inputs still while its
sources move with vss, and the driver turns that common-mode step into a
differential one.

The change
----------

The input balun's primary, its match capacitor XCpri and the shield under the
tx pad now return on gnd_tx, a new ground pin with two pads, one on each side
of tx (ground, signal, ground). The secondary centre tap stays on vss.
``top/passives.spice``, ``top/peakrange_pa.spice`` and
``benches/package.spice`` carry it, and every bench that instantiates the PA,
the package or the input balun passes the new pin (commit 8a3ce0d).

With the primary off vss, none of the four ties closes the loop. The
differential K stays at 6.07 to 6.31 and S12 at 3.0 GHz stays at -54 dB. The
least K is now the common-mode two-port's at 10 GHz, 1.212 against 1.547
before, which comes from the match capacitor moving to gnd_tx. abs(delta)
rose from 0.849 to 0.875 and S11 in band stayed at -20.9 dB.

The whole-PA sweep at tt, high range
(``signoff sim signoff/peakrange.toml sweep --corner tt --at range_hi=1`` at
be95bcd) keeps its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - 010423b (README)
     - be95bcd
   * - gain (dB)
     - 22.14
     - 22.17
   * - P1dB (dBm)
     - 13.09
     - 13.09
   * - PAE at P1dB (%)
     - 22.6
     - 22.5
   * - sg13_lv peak (V)
     - 1.40
     - 1.41

The idle, unbiased and startup benches at tt, high range, at be95bcd give 19.12 mW,
1.20 / 1.80 V and 0.38 us. The model bench
(``signoff sim signoff/peakrange.toml model --corner tt --at range_hi=1`` at
c1d1b6a) fits again from the new driver run and gives a model gain of
22.40 dB and a P1dB error of +0.14 dB (22.32 dB and +0.11 dB in the README).
The ampm bench (``signoff sim signoff/peakrange.toml ampm --corner tt`` at
c1d1b6a) gives 8.29 degrees and a ratio of 0.505 against the reference's
16.43 degrees, where ``signoff/pending`` lists 8.95 degrees and 0.568. Both
rows are still missed.

HD2 improved, which we did not expect. The hd2 bench at tt
(``signoff sim signoff/peakrange.toml hd2 --corner tt --at range_hi=1`` at
be95bcd) gives -58.77 dBc in its worst sample (sample 3) against -39.97 dBc
in ``doc/mismatch.rst``. The run deck of sample 3 with the input balun's
returns and the tx pad put back on vss gives -39.97 dBc again, with the same
P1dB to 0.01 dB. HD2 stays near -40 dBc from -25 dBm up in that deck, as the
common-mode second harmonic of a class-AB stage does, so we think the power
stage's common-mode current at 4.8 GHz reached the input through the same
vss return and came out differential.

Other tries
-----------

Before settling on gnd_tx we tried to lower the bounce with more ground pads
and no new ground. The table gives the least K (differential or common mode)
over the four ties of A1.

.. list-table::
   :header-rows: 1

   * - Pads (gnd_pa, gnd_ant, vss)
     - Least K
     - Worst tie
   * - 3, 1, 2 (52c9740)
     - -0.795
     - 1 pF to vss
   * - 3, 1, 4
     - -0.663
     - 1 pF to vss
   * - 3, 2, 2
     - -0.552
     - 1 pF to vss
   * - 3, 3, 2
     - -0.321
     - 1 pF to vss
   * - 3, 2, 4
     - -0.382
     - 1 pF to gnd_pa
   * - 3, 3, 4
     - -0.129
     - 1 pF to gnd_pa
   * - 6, 3, 6
     - 0.154
     - 1 pF to vss
   * - 6, 4, 6
     - 0.431
     - 1 pF to vss

Even 16 ground pads leave K under 1, because the loop gain scales only with
the product of the gnd_ant and ground-wire inductances. Moving only the primary
to gnd_tx and leaving the match capacitor or the tx pad on vss failed too.
With the match capacitor on vss K was -0.703, with the tx pad on vss 0.909,
both with 1 pF to vss.

What is left
------------

gnd_tx will be tied to vss as well. A tie on gnd_tx alone does no harm (a
differential K of 6.05 with 1 pF and 6.24 with 20 ohm, common mode above
1.75), since vss only bounces when gnd_ant is tied too.
With both ties the loop closes again through the two in series. The table
gives the least K with 1 pF from gnd_ant to vss, the worst gnd_ant tie, and a
second tie from gnd_tx to vss.

.. list-table::
   :header-rows: 1

   * - gnd_tx to vss
     - one gnd_tx pad
     - two gnd_tx pads
   * - 0.1 pF
     - 1.55
     - 3.73
   * - 0.2 pF
     - 0.29
     - 1.49
   * - 0.3 pF
     -
     - 0.67
   * - 0.5 pF
     - -0.51
     - -0.01
   * - 1000 ohm
     - 3.05
     -
   * - 300 ohm
     - 0.56
     - 1.74
   * - 200 ohm
     -
     - 0.98
   * - 100 ohm
     - -0.33
     - 0.15

This is why gnd_tx has two pads. With two, K stays above 1 with 0.2 pF or
300 ohm on gnd_tx while gnd_ant is tied to vss by 1 pF, and falls below 1 at
0.3 pF or 200 ohm. With 20 ohm or 1 pF on both ties it goes down to -0.55.
gnd_tx therefore should touch no diffusion. Its ESD path to vss should be a
small diode pair (the kit's diodevss_2kv junction is about 33 fF), and the
pad shield should be metal over field oxide. The layout has to confirm that
these parasitics stay under the limits above.

Tie cases in the stability bench
--------------------------------

``benches/stability.sp`` has two parameters, tie_pa and tie_vss, the
capacitance from gnd_ant to gnd_pa and to vss (0 by default). After its
normal runs the deck runs again with 1 pF to gnd_pa and then with 1 pF to
vss, each with the differential and common-mode two-ports and the band
(commit be95bcd). We chose 1 pF because it gave the lower K for both grounds
on 52c9740, and the lower differential K again after the change (6.07 against
6.31 to gnd_pa, 6.08 against 6.28 to vss). After the change 20 ohm gives the
lower common-mode K at 10 GHz (1.55 against 1.87), but both are above the
1.21 of the runs without a tie, so that edge is already judged by k_min. The
post script prints three more figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - k_min_tie
     - least Rollett K of the differential and common-mode two-ports, 0.1 to
       10 GHz, over the two tie cases
   * - delta_max_tie
     - largest abs(delta) of the same four two-ports
   * - s11_max_db_tie
     - largest S11 at tx from 2.400 to 2.4835 GHz over the two tie cases

k_min, delta_max and s11_max_db keep their meaning and come from the runs
without a tie.

Runs
----

Every run is ``signoff sim signoff/peakrange.toml stability --corner CORNER
--at range_hi=R`` at be95bcd. The 52c9740 columns are the same run decks with
the input balun's returns and the tx pad put back on vss, run by ngspice
alone. Their figures without a tie equal those of 52c9740's own runs (K 1.547,
abs(delta) 0.849 and S11 -21.1 dB at tt, high range).

.. list-table::
   :header-rows: 1

   * - Corner, range
     - k_min
     - delta_max
     - s11_max_db
     - k_min_tie
     - delta_max_tie
     - s11_max_db_tie
   * - tt, high
     - 1.212
     - 0.875
     - -20.9
     - 1.872
     - 0.849
     - -20.8
   * - tt, low
     - 1.213
     - 0.869
     - -24.6
     - 1.855
     - 0.849
     - -24.7
   * - fast_hot, high
     - 1.204
     - 0.849
     - -9.9
     - 1.787
     - 0.849
     - -9.9
   * - fast_hot, low
     - 1.203
     - 0.849
     - -8.9
     - 1.764
     - 0.849
     - -8.9
   * - 52c9740, tt, high
     - 1.547
     - 0.849
     - -21.1
     - -0.795
     - 4.40
     - -11.1
   * - 52c9740, tt, low
     - 1.543
     - 0.849
     - -23.5
     - -0.444
     - 1.28
     - -13.7
   * - 52c9740, fast_hot, high
     - 1.530
     - 0.849
     - -9.9
     - -0.597
     - 99.7
     - -7.8
   * - 52c9740, fast_hot, low
     - 1.523
     - 0.849
     - -8.9
     - -0.017
     - 0.864
     - -8.0

The differential K without a tie is 6.05, 9.53, 10.46 and 16.49 in the order
of the table, and the tie cases leave it within 0.03 of that. Every least K is
the common-mode two-port's at 10 GHz. S11 misses the -10 dB stretch goal at
fast_hot as before.

The gnd_tx loop
---------------

gnd_tx will reach vss as well, through its pad shield (about 0.24 pF of
Metal1 over field under an 80 um pad), the ESD diodes and the substrate.
With gnd_ant tied to vss by 1 pF and gnd_tx tied to vss as well, the loop
closes again through the two ties in series. The stability bench now runs
two such cases, 0.5 pF and 100 ohm from gnd_tx to vss, each through 1 ohm of
substrate (the kit's ptap1 resistance of a 1 um vss tap ring round the two
gnd_tx pads), with gnd_ant tied to vss by 1 pF.

On 243f492 the differential K fell to 0.03 at 3.23 GHz with 0.5 pF and to
0.23 at 3.00 GHz with 100 ohm (tt, high range, extracted core). Up to then
the package had no mutual inductance between its bond wires, and the output
balun's secondary returned through one gnd_ant pad beside ant.

The package now couples every pair of wires on an edge by Grover's mutual
inductance of parallel 1 mm filaments, 0.42 nH at 100 um down to 0.13 nH at
700 um, against 1 nH a wire. With both grounds of a signal pin coupled to
it, a current that a tie drives through both ground wires induces most of its
voltage in the signal wire as well. With the nearest two couplings alone, the
input loop sees 0.23 nH of the 0.65 nH that the two gnd_tx wires present
together. The same holds at the output once ant sits between two gnd_ant
pads. The output return current then drops 0.23 nH a wire per ampere of ant
current, against 0.58 nH with one coupled gnd_ant wire and 1 nH with an
uncoupled one.

The table gives the differential K at tt, high range, from scratch runs of
the 243f492 stability deck with the package and the tie elements edited (the
common-mode ports were still on the driver inputs, and only the nearest two
couplings were in). "Half" is k = 0.21 and 0.15.

.. list-table::
   :header-rows: 1

   * - gnd_ant pads
     - Coupling
     - Change in the circuit
     - K, 0.5 pF
     - K, 100 ohm
   * - 1
     - none
     - none (243f492)
     - 0.03 at 3.23 GHz
     - 0.23 at 3.00 GHz
   * - 2
     - none
     - none
     - 0.50 at 3.23 GHz
     - 0.88 at 3.06 GHz
   * - 1
     - half
     - none
     - 0.70 at 3.37 GHz
     - 2.70 at 3.11 GHz
   * - 1
     - nominal
     - none
     - 0.94 at 3.54 GHz
     - 2.29 at 3.67 GHz
   * - 2
     - half
     - none
     - 2.06 at 3.55 GHz
     - 4.20 at 3.68 GHz
   * - 2
     - nominal
     - none
     - 2.33 at 3.74 GHz
     - 2.92 at 3.80 GHz
   * - 1
     - nominal
     - input match with cpri_w 18 um, csec_w 11 um
     - 1.76 at 3.46 GHz
     - 3.72 at 3.61 GHz
   * - 2
     - nominal
     - the same
     - 3.96 at 3.61 GHz
     - 4.80 at 3.70 GHz
   * - 2
     - nominal
     - 10 ohm from gnd_tx and from gnd_ant to vss
     - 4.40 at 3.75 GHz
     - 4.52 at 2.56 GHz
   * - 2
     - none
     - the same
     - 0.96 at 2.71 GHz
     - 1.02 at 2.71 GHz

The 10 ohm resistors damp any capacitive tie but bring the vss bounce back
into gnd_tx, and without coupling they give K under 1 with no tie at all
(0.80 with one gnd_ant pad, 1.21 with two), so they were left out. We took
the second gnd_ant pad. A retuned input match (cpri_w 16 um, csec_w 12.5 um,
from a scan of both widths at every corner) lowered the match's voltage gain
by 1.2 to 3 dB from 3 to 4 GHz, held S11 under -12 dB everywhere and raised
the K of the harder ties below by 1 to 3. It also moved the interstage tank
from 2.44 to 2.51 GHz and AM-PM at tt from 8.6 to 10.9 degrees, against the
specification's 8, and with the choke retuned for AM-PM it cost P1dB at slow
(+9.36 dBm), so it was left out as well (``doc/failures.rst``).

Ties that the PA stands
-----------------------

The table comes from scratch runs of the final stability decks (the second
gnd_ant pad, the whole coupling matrix and the choke at 3.40 nH) at all five
corners and both ranges, with the ties added as elements. Each tie runs
through 1 ohm of substrate. The common-mode K is that of ports 3 and 4, on
the board. A row with a gnd_tx tie keeps gnd_ant tied to vss by 1 pF, and a
row with a gnd_ant tie keeps gnd_tx tied to vss by 0.5 pF, unless it says
otherwise.

.. list-table::
   :header-rows: 1

   * - Tie
     - Least differential K
     - Least common-mode K
   * - gnd_tx to vss, 0.5 to 1.5 pF
     - 1.32 at 4.73 GHz (1.5 pF, fast, high)
     - 1.039
   * - gnd_tx to vss, 2 pF
     - **0.99** at 4.18 GHz (fast, high)
     - 1.055
   * - gnd_tx to vss, 3 to 1000 ohm
     - 2.53 at 2.34 GHz (3 ohm, fast, high)
     - 1.041
   * - gnd_tx to gnd_pa, 0.5 or 1 pF
     - 1.36 at 5.74 GHz (1 pF, fast, high)
     - 1.009
   * - gnd_tx to gnd_pa, 10 to 100 ohm
     - 1.07 at 3.69 GHz (10 ohm, fast, high)
     - 1.132
   * - gnd_tx to gnd_pa, 3 ohm
     - **0.35** at 3.58 GHz (fast, high)
     - 1.196
   * - gnd_tx to gnd_ant, 0.2 pF, no other tie
     - 1.55 at 10 GHz (slow_cold, high)
     - 1.019
   * - gnd_tx to gnd_ant, 0.5 and 1 pF, no other tie
     - **0.88** and **0.13** at 3.6 to 3.9 GHz (fast, high)
     - 1.019
   * - gnd_ant to vss, 0.3 to 5 pF
     - 2.05 at 10 GHz (0.5 pF, slow_cold, high)
     - 1.037
   * - gnd_ant to gnd_pa, 0.3 to 2 pF
     - 1.29 at 10 GHz (0.5 pF, slow_cold, high)
     - 1.053
   * - gnd_ant to gnd_pa, 5 pF
     - 3.19 at 2.37 GHz (fast, high)
     - **0.978** at 2.55 GHz (fast, high)
   * - gnd_tx to vss 1 pF, gnd_ant to gnd_pa 1 pF, with and without gnd_ant to vss 1 pF
     - 1.44 at 6.15 GHz (fast, high)
     - 1.038

The substrate can also join the ties into one node. With gnd_tx (0.5 pF)
and gnd_ant (1 pF) on one substrate node that reaches vss, or vss and
gnd_pa, through 1 to 100 ohm, the least differential K is 1.57 and the least
common-mode K 1.047 over every corner and range. A larger resistance to vss
alone lowers the differential K there (3.07 at 1 ohm and 1.57 at 100 ohm at
slow_cold, high range), so the bench's separate 1 ohm paths are not the
harder case for every tie.

Four ties still close the loop: gnd_tx tied to gnd_pa through a few ohms,
gnd_tx and gnd_ant coupled directly by 0.5 pF or more, gnd_tx tied to vss by
2 pF, and gnd_ant tied to gnd_pa by 5 pF. The first two join the input's and
the output's returns almost directly. The README states the resulting
limits.
