HD2 under mismatch at the worst corner
======================================

The hd2 bench drives the whole PA in the high range at three levels (-25, -9
and -6 dBm available) and reads the second harmonic at the interpolated P1dB.
In CI it runs eight fixed-seed mismatch samples at the typical corner. Once
the cells were re-centred for the corners, we ran the first two samples at
each of the other four corners to find where HD2 is worst, and then all eight
samples there. Both runs were made outside CI on 2026-12-23, with the
re-centred cells and the core extracted::

    signoff sim signoff/peakrange.toml hd2 --corner slow,slow_cold,fast,fast_hot --at range_hi=1 --samples 2 -j 2
    signoff sim signoff/peakrange.toml hd2 --corner fast_hot --at range_hi=1 --samples 8 -j 3

The first run was made on commit 69d13bd and the second on 727e672. Between
the two only the block benches, the pending list and documents changed.

Results
-------

=========  ==================  ==================
Corner     Sample 1            Sample 2
=========  ==================  ==================
slow       -70.42 dBc          -58.25 dBc
slow_cold  -71.25 dBc          -60.28 dBc
fast       -65.90 dBc          -55.17 dBc
fast_hot   -66.15 dBc          -54.19 dBc
=========  ==================  ==================

Sample 2 is the worse one at every corner, and fast_hot is the worst corner.
The eight samples at fast_hot:

======  ==========
Sample  HD2
======  ==========
1       -66.15 dBc
2       -54.19 dBc
3       -64.15 dBc
4       -59.50 dBc
5       -59.90 dBc
6       -67.76 dBc
7       -56.15 dBc
8       -73.20 dBc
======  ==========

The worst sample gives -54.19 dBc, so every sample meets the stretch row's
-30 dBc with 24 dB to spare. The spread between samples (19 dB) is much
larger than before the re-centring, because HD2 now comes almost entirely
from the mismatch between the two halves. The balanced circuit cancels its
own second harmonic, and a sample whose halves happen to match well shows a
deep null. A figure in dB sigma means little here, so none is given.

Before the re-centring (commit 6554e95) the worst sample was -37.49 dBc at
fast and -39.97 dBc at tt. Those figures are superseded.

The hd2 bench uses its P1dB only to place the HD2 reading. Its three levels
are coarse, so its P1dB can sit a few tenths of a dB from the sweep bench's
(11.39 dBm for fast_hot sample 2 against 11.67 dBm from the sweep bench), but
HD2 changes by less than 0.3 dB between the -9 and -6 dBm levels in that
sample, so the reading is not affected. The P1dB that the specification
judges comes from the sweep bench.

The sweep under mismatch at slow and fast_hot
=============================================

P1dB at slow and PAE and the sg13_lv peak at fast_hot have the least margin,
so the sweep is run over eight fixed-seed mismatch samples at those two
corners in the high range. The run was made with the sweep line of
``make mc`` on commit 7b05b02 (2026-12-24, core extracted)::

    signoff sim signoff/peakrange.toml sweep --corner slow,fast_hot --at range_hi=1 --samples 8 -j 8 --out build/mc_sweep

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - P1dB (dBm)
     - PAE (%)
     - sg13_lv peak at P1dB (V)
     - Gain (dB)
   * - slow
     - nominal
     - +10.15
     - 18.6
     - 1.251
     - 19.33
   * - slow
     - 1
     - +10.27
     - 18.9
     - 1.260
     - 19.41
   * - slow
     - 2
     - +10.00
     - 18.3
     - 1.241
     - 19.88
   * - slow
     - 3
     - +9.97
     - 18.0
     - 1.262
     - 19.55
   * - slow
     - 4
     - +10.16
     - 18.7
     - 1.262
     - 19.14
   * - slow
     - 5
     - +10.15
     - 18.6
     - 1.252
     - 19.62
   * - slow
     - 6
     - +10.17
     - 18.7
     - 1.238
     - 19.55
   * - slow
     - 7
     - +10.13
     - 18.5
     - 1.255
     - 19.63
   * - slow
     - 8
     - +10.08
     - 18.4
     - 1.246
     - 19.48
   * - fast_hot
     - nominal
     - +11.75
     - 17.2
     - 1.318
     - 19.88
   * - fast_hot
     - 1
     - +12.08
     - 17.9
     - 1.332
     - 20.10
   * - fast_hot
     - 2
     - +11.68
     - 16.9
     - 1.312
     - 20.31
   * - fast_hot
     - 3
     - +11.63
     - 16.6
     - 1.337
     - 20.32
   * - fast_hot
     - 4
     - +11.70
     - 17.0
     - 1.329
     - 19.78
   * - fast_hot
     - 5
     - +11.90
     - 17.5
     - 1.326
     - 20.16
   * - fast_hot
     - 6
     - +11.85
     - 17.5
     - 1.311
     - 20.02
   * - fast_hot
     - 7
     - +11.88
     - 17.4
     - 1.329
     - 20.28
   * - fast_hot
     - 8
     - +11.66
     - 16.9
     - 1.317
     - 20.01

Two samples miss at slow: P1dB is +9.995 dBm in sample 2 and +9.966 dBm in
sample 3, against +10 dBm. At fast_hot PAE holds at 16.6 % or more in every
sample, but the sg13_lv peak at P1dB is over 1.32 V in five of the eight
(1.326 to 1.337 V), where the nominal run gives 1.318 V. Both follow the
vcas generator's own mismatch (finding F2), which is still about 16 to
20 mV of sigma. The misses are listed in ``signoff/pending`` under
``review-F2``.
