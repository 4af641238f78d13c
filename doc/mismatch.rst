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
