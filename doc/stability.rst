Stability
=========

The stability bench (``benches/stability.sp``) builds the packaged PA from
its parts and runs S-parameters from 0.1 to 10 GHz. It reads Rollett K and
abs(delta) of three two-ports, and the K and delta figures give the worst of
them. The differential two-port has tx and ant on the board as its ports.
The two common-mode two-ports take the mean of the power-stage gate pair as
their input port and the mean of the drain pair as their output port,
through ideal mode splitters in the bench. Ports 3 and 4 take the pairs
against the board, so the gnd_pa bond wires sit in both ports. Ports 5 and 6
take them against gnd_pa, the stage's own source node, as the devices see
them. With the splitters' gain at 0, the differential two-port is exactly the
PA.

Common-mode ports
-----------------

The power stage is where the common mode is active. Its gates and drains
carry the class-AB stage's common-mode second harmonic under drive, while the
driver inputs, where port 3 used to sit, reject the common mode. With the ports on the driver inputs the two-port
was nearly reciprocal from 3 to 10 GHz. On the gates and drains the forward
transmission is well above the reverse up to 5 GHz.

.. list-table::
   :header-rows: 1

   * - Frequency (GHz)
     - Driver inputs and drains, on the board, S43 / S34 (dB)
     - Gates and drains, on the board, S43 / S34 (dB)
     - Gates and drains, against gnd_pa, S65 / S56 (dB)
   * - 1
     - -17.6 / -57.7
     - -19.5 / -51.7
     - -25.2 / -25.6
   * - 2.44
     - -17.1 / -21.7
     - -2.4 / -7.8
     - -3.4 / -23.1
   * - 3
     - -10.6 / -11.0
     - -2.3 / -5.4
     - -6.5 / -29.7
   * - 5
     - -26.7 / -15.6
     - -6.1 / -7.8
     - -18.9 / -35.5
   * - 10
     - -7.8 / -9.0
     - -5.3 / -5.0
     - -37.8 / -39.5

All columns are at fast in the high range. The first comes from
``signoff sim signoff/peakrange.toml stability --corner fast --at range_hi=1``
on b2f3b5b, the other two from the clean-clone CI run of 90e309f. Against the
board the reverse transmission stays within 3.1 dB of the forward one from
3 GHz up, because both ports share the gnd_pa wires. Against gnd_pa the
stage's own isolation shows, 16 dB and more from 2.44 to 5 GHz.

Each splitter reaches its port through a 1 F block. Without it the port's
50 ohm held the gate pair near 0 V at DC, and the stage was off during the
measurement (``doc/failures.rst``).

The least K of the board-referenced two-port falls at the 10 GHz edge, 1.027
to 1.042 over the corners and ranges in the clean-clone CI run of 61d1619.
In the runs of 9e6355a and b914a43 (1.033 to 1.047) its forward and reverse
transmissions agreed there within 0.3 dB through the shared gnd_pa wires.
Against gnd_pa the least common-mode K is 1.77 or more.

Tie cases
---------

The chip will tie its grounds together through the substrate, the seal ring,
the pad shields and the ESD diodes. After its runs without a tie the bench
runs four tie cases, each with the three two-ports and the band.

.. list-table::
   :header-rows: 1

   * - Case
     - Tie
     - Figures
   * - gnd_ant to gnd_pa
     - 1 pF
     - k_min_tie, delta_max_tie
   * - gnd_ant to vss
     - 1 pF
     - k_min_tie, delta_max_tie
   * - gnd_tx to vss
     - 0.5 pF and 1 ohm of substrate, gnd_ant tied to vss by 1 pF
     - k_min_tie_tx, delta_max_tie_tx
   * - gnd_tx to vss
     - 100 ohm and 1 ohm of substrate, gnd_ant tied to vss by 1 pF
     - k_min_tie_tx, delta_max_tie_tx

The 1 ohm is the kit's ptap1 resistance of a 1 um wide vss tap ring round the
two gnd_tx pads. Each K figure has a companion ``_ghz`` figure with its
frequency. How the ties close a loop, and
the ties that the PA stands, are in ``doc/attempts/ground_tie.rst``.

Common-mode kick under drive
----------------------------

The small-signal two-ports see the PA at its bias point. Under drive the
class-AB stage spends part of each cycle near cut-off and part deep in
conduction, so the cmkick bench (``benches/cmkick.sp``) checks the common
mode at three levels across the span where compression falls (-11, -9 and
-7 dBm available). At the end of each level a doublet of +1 mA and -1 mA,
80 ps each, goes into both gates from gnd_pa. It leaves the gates' charge as
it was, so what follows is the ring alone. The deck then runs again without
the kick, and the post script takes the difference of the two runs' gate-pair
mean (less gnd_pa). Two rows hold it at fast and slow_cold, the corners with
the most small-signal gain, in both ranges. cm_ring is the time after which
the ring stays under 10 % of its peak, at most 10 ns. cm_late is the largest
ring from 10 ns after the kick to the end of the level, at most 2 % of the
peak. A 3 GHz mode that meets it has a loaded Q under about 24, and a mode
that grows from 1.5 mV with a 25 ns time constant fails it (the tests hold
both). After a well-damped kick of about 70 mV the late residual is about
0.5 mV, the disagreement of the two runs' time steps.
