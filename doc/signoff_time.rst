Sign-off time
=============

A whole ``signoff run signoff/peakrange.toml`` runs 65 benches over the
corners, ranges and samples, and 6 more for the two planted faults. Each
level of a stepped drive lasts as long as the bias networks need to take up
the new drive, and no longer.

Level lengths
-------------

The slowest node to take up a new drive level is vlin, with the gate feeds
behind it. After the small-signal level starts, and after the 12 dB step to
the second level (-25 to -13 dBm in the sweep of that time), the gain creeps
by 0.04 to 0.08 dB with a time constant near 65 ns at slow_cold. The 2 dB
steps after it settle to 0.01 dB within 25 ns. The sweep therefore holds its
first level for 120 ns, its second for 100 ns and each one after for 60 ns,
which made its six levels 460 ns long in place of 1200 ns. The present sweep
has seven levels (-25 dBm, then -11 to -1 dBm), 520 ns in all. The hd2 bench
and the model bench's block runs use the same lengths, and the ampm bench's
1 dB steps last 40 ns.

The choke fault is judged on ``model_gain``, the model's small-signal gain
from one 120 ns small-signal level of each block run, in place of the whole
model bench at five corners.

Time step
---------

The time step is set by ngspice's truncation-error control at
``reltol=1e-4``, about 3.4 ps on average, and not by the 6.5 ps cap. A 13 ps
cap gave the same 119,000 points. ``reltol=1e-3`` cut the points to 67,000
but moved P1dB by 0.04 dB, PAE by 0.14 points and the sweep's AM-PM by
0.34 degrees at slow, so the tolerance stays at 1e-4. These three runs used
the slow, high-range sweep deck of 7ab9a44 (extracted core) with its levels
set to 100 and 60 ns, run by ngspice outside signoff.

Checks of the shorter benches
-----------------------------

Each change was checked at one corner against the same figures before it,
all with the extracted core. The model rows are the model's own figures, and
the peaks are read at P1dB on both sides of the table.

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - Figure
     - Before
     - After
   * - Sweep levels of 120, 100 and 60 ns
     - slow, high range
     - P1dB, gain, PAE, sg13_lv peak
     - +10.053 dBm, 20.826 dB, 17.34 %, 1.1573 V
     - +10.067 dBm, 20.820 dB, 17.37 %, 1.1583 V
   * - The same
     - fast_hot, high range
     - P1dB, gain, PAE, sg13_lv peak
     - +11.674 dBm, 19.299 dB, 15.39 %, 1.3637 V
     - +11.683 dBm, 19.315 dB, 15.40 %, 1.3640 V
   * - hd2 levels of 120, 100 and 60 ns
     - tt, samples 1 and 2
     - P1dB, HD2
     - +12.844 and +13.064 dBm, -68.24 and -57.13 dBc
     - +12.826 and +13.045 dBm, -68.28 and -57.10 dBc
   * - ampm levels of 120 and 40 ns
     - tt
     - AM-PM, ratio, P1dB with the linearizer
     - 6.94 deg, 0.438, +12.96 dBm
     - 6.964 deg, 0.4380, +12.96 dBm
   * - Model bench on the new levels
     - fast_hot
     - model P1dB less transistor P1dB
     - +0.06 dB
     - +0.059 dB
   * - ``model_gain`` in place of the model bench's gain
     - tt, slow_cold
     - model gain
     - 22.964, 24.156 dB
     - 22.953, 24.139 dB

The "before" figures come from a whole ``signoff run -j 8`` of 7ab9a44, with
its peaks read again from its raw files in the new way. Its ampm run and its
model run at fast_hot hit their time-outs, so for those two the "before"
figures are those of the clean-clone run of 727e672, whose circuits and
benches are the same. The "after" figures come from ``signoff sim`` runs of
each bench alone on 3d25f27, and for the ampm and model benches from the CI
run of 243f492. The sweep's levels were also tried at 100 and 60 ns, which
moved P1dB at slow by +0.015 dB.

Bench times of 7ab9a44 and 243f492
----------------------------------

The table gives each bench's wall time a run in two whole runs, taken from
the times of the files in signoff's run folders and from its own totals. The
run of 7ab9a44 (``signoff run -j 8``, 2026-12-24) shared the machine with up
to nine other simulations, so its times are long, and several of its runs hit
their time-outs and gave no figure. The run of 243f492 is a clean-clone CI
run, alone on the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - 7ab9a44, shared machine
     - 243f492, alone
   * - sweep
     - 10
     - 23.0 to 29.8 min, 3 stopped at 30 min
     - 3.4 to 4.6 min
   * - model
     - 5
     - 59 min at slow, 4 stopped at 60 min
     - 10.0 to 12.3 min
   * - model_gain
     - 5
     - (not a bench then)
     - 0.7 to 1.1 min
   * - ampm
     - 1
     - stopped at 60 min
     - 17.9 min
   * - hd2
     - 8 samples
     - 7.9 to 11.0 min
     - 1.8 to 2.3 min
   * - stability, startup, idle, unbiased
     - 32
     - 0.5 min or less
     - 0.1 min or less
   * - choke fault
     - 5
     - the model bench, 15.8 to 20.7 min, 4 at once
     - model_gain, 0.6 min
   * - range-switch fault
     - 1
     - idle, 0.1 min
     - idle, under 0.1 min
   * - Whole run
     -
     - 91 min for the rows and 33 min for the faults, 2 h 04 min,
       497 CPU-minutes
     - 22.0 min for the rows and 1.2 min for the faults

At each corner the two runs took these times, in minutes a run, with
7ab9a44 on the shared machine before the slash and 243f492 alone after it.

.. list-table::
   :header-rows: 1

   * - Corner
     - sweep, high range
     - sweep, low range
     - model
     - stability, both ranges
     - startup, both ranges
   * - tt
     - stopped at 30 / 4.2
     - 29.8 / 4.0
     - stopped at 60 / 11.3
     - 0.2 / 0.1
     - 0.2 / 0.1
   * - slow
     - 23.0 / 3.4
     - 24.8 / 3.6
     - 59.2 / 10.0
     - 0.5 / 0.1
     - 0.2 / 0.1
   * - slow_cold
     - 24.8 / 3.6
     - 28.8 / 4.0
     - stopped at 60 / 10.8
     - 0.2 / 0.1
     - 0.2 / 0.1
   * - fast
     - stopped at 30 / 4.6
     - stopped at 30 / 4.4
     - stopped at 60 / 12.3
     - 0.2 / 0.1
     - 0.2 / 0.1
   * - fast_hot
     - 29.4 / 3.9
     - 26.7 / 3.6
     - stopped at 60 / 10.5
     - 0.2 / 0.1
     - 0.2 / 0.1

The whole ``.ci/run`` of 243f492 (netlists, layout, extraction, pytest and
both configurations) took 24.2 minutes of wall time and 139.6 CPU-minutes on
8 cores, so the peakrange run alone is under both. The ampm bench sets the
wall time, because it holds two PAs. It starts about 4 minutes in and ends at
21.9 minutes. On a machine with 2 cores the same CPU time gives about
70 minutes. Each bench's ``minutes`` in ``signoff/peakrange.toml`` was set to
about twice its time in this run.

Later clean-clone runs
----------------------

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - Whole ``.ci/run`` (min)
     - peakrange rows (min)
     - Faults (min)
     - CPU-minutes
   * - 04b1b03
     - bench minutes at twice their times
     - 25.4
     -
     -
     - 144.0
   * - 8b6707c
     -
     - 27.4
     -
     -
     - 154.3
   * - 90e309f
     - cmkick bench, third two-port of the stability bench
     - 24.5
     - 21.4
     - 1.6
     -
   * - 7b05b02
     - common-mode trap at the power-stage gates
     - 21.3
     - 18.7
     - 1.6
     -
   * - f92a3f5
     - 102 um CS, Q = 10 passives, seven sweep levels
     - 14
     - 13.0
     - 1.0
     -
   * - 9e6355a
     - hd2 bench at four levels, driver cascode gate
     - 15
     - 13.8
     - 1.2
     -
   * - b914a43
     - vcas decaps as one subcircuit
     - 14
     - 13.0
     - 1.0
     -
   * - 61d1619
     - ampm bench on the schematic core from -40 dBm with settled levels,
       peakrange_1v98 configuration (5.1 minutes)
     - 45
     - 36.8
     - 2.1
     -

The runs of 04b1b03 and 8b6707c gave the same figures as that of 243f492. In
the run of 90e309f the ampm bench still set the wall time (17.1 minutes, from
4.3 to 21.3 minutes in). Its four cmkick runs took 5.0 to 6.1 minutes each,
the stability runs 0.6 to 0.7, the sweeps 3.0 to 3.9 and the model runs 10.0
to 12.7. The last 6 minutes of the run of 7b05b02 shared the machine with
three bracket sweeps, and its times for each bench were not recorded.

The runs of f92a3f5, 9e6355a and b914a43 had the machine to themselves.
Their whole times are whole minutes, as the CI wrapper recorded them. The
ampm bench (9.0 to 9.8 minutes) and the five model runs (6.1 to 8.7
minutes) set the wall time. The bench times of b914a43, from its run
folders' file times:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run
   * - sweep
     - 10
     - 1.9 to 2.7 min
   * - model
     - 5
     - 6.1 to 8.3 min
   * - ampm
     - 1
     - 9.0 min
   * - cmkick, hd2
     - 4, 8
     - 1.3 to 3.2 min
   * - model_gain, stability, startup, idle, unbiased
     - 37
     - 0.8 min or less

The run of 61d1619 also had the machine to itself. Its ampm bench, now
holding every level until it has settled and starting from -50 dBm, ran for
31.5 of its 36 minutes and set the wall time, so its time-out is now 60
minutes. The README gives its bench times.
