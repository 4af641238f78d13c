Stability
=========

The stability bench (``benches/stability.sp``) builds the packaged PA from
its parts and runs S-parameters from 0.1 to 10 GHz. It reads Rollett K and
abs(delta) of two two-ports. The differential two-port has tx and ant on the
board as its ports. The common-mode two-port has the mean of the power-stage
gate pair as port 3 and the mean of the drain pair as port 4, each through an
ideal mode splitter in the bench. With the common-mode ports shorted (the
splitters' gain at 0), the differential two-port is exactly the PA.

Common-mode ports
-----------------

The power stage is where the common mode is active. Its gates carry about
0.13 V of common-mode second harmonic at P1dB and its drains the class-AB
current's second harmonic, while the driver inputs, where port 3 used to sit,
reject the common mode. With the ports on the driver inputs the two-port
was nearly reciprocal from 3 to 10 GHz. On the gates and drains the forward
transmission is well above the reverse up to 5 GHz.

.. list-table::
   :header-rows: 1

   * - Frequency (GHz)
     - Driver inputs and drains, S43 / S34 (dB)
     - Gates and drains, S43 / S34 (dB)
   * - 1
     - -17.6 / -57.7
     - -18.7 / -52.4
   * - 2.44
     - -17.1 / -21.7
     - -3.5 / -10.7
   * - 3
     - -10.6 / -11.0
     - -2.4 / -6.6
   * - 5
     - -26.7 / -15.6
     - -6.5 / -8.3
   * - 10
     - -7.8 / -9.0
     - -5.9 / -5.6

Both columns are at fast in the high range. The first comes from
``signoff sim signoff/peakrange.toml stability --corner fast --at range_hi=1``
on b2f3b5b, the second from the same command ``signoff sim signoff/peakrange.toml
stability --corner fast --at range_hi=1`` on the working tree of this change.
Each splitter reaches its port through a 1 F block. Without it the port's
50 ohm held the gate pair near 0 V at DC, and the stage was off during the
measurement (``doc/failures.rst``).

The least common-mode K falls at the 10 GHz edge, 1.02 to 1.04 over the
corners. There the path from the gates to the drains is passive and nearly
lossless (forward and reverse within 0.3 dB), and K of a lossless passive
two-port is 1.

Tie cases
---------

The chip will tie its grounds together through the substrate, the seal ring,
the pad shields and the ESD diodes. After its runs without a tie the bench
runs four tie cases, each with both two-ports and the band.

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
two gnd_tx pads. More substrate resistance damps the tie. Each K figure has a
companion ``_ghz`` figure with its frequency. How the ties close a loop, and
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
the kick. The post script takes the difference of the two runs' gate-pair
mean (less gnd_pa), removes its slow part (a Gaussian of 1 ns), and reads
the time after which the ring stays under 10 % of its peak. The row
``cm_ring`` holds it to 10 ns at fast and slow_cold in both ranges. A mode at
3 GHz that met it would have a loaded Q under about 40.

At fast in the high range (``signoff sim signoff/peakrange.toml cmkick
--corner fast --at range_hi=1`` on the working tree of this change) the kick
lifts the gate pair by 71 to 74 mV and rings near 3 GHz. It stays under
10 % after 1.7 to 2.0 ns, and the drain pair's ring after 1.7 to 1.9 ns.
