HD2 under mismatch at every corner
==================================

The hd2 bench drives the whole PA in the high range at three levels (-25, -9
and -6 dBm available) and reads the second harmonic at the interpolated P1dB.
In CI it runs eight fixed-seed mismatch samples at the typical corner, where
the worst sample gives -39.97 dBc (clean-clone run of commit 266df0d). The
cells have not been re-centred for the corners yet, so we ran the same eight
samples once at each of the other four corners, outside CI, on commit 6554e95
with the core extracted::

    signoff sim signoff/peakrange.toml hd2 --corner slow,slow_cold,fast,fast_hot --samples 8 -j 3

Results
-------

=========  ==================  ====================  ==================
Corner     HD2, worst sample   HD2, best sample      HD2 sigma
=========  ==================  ====================  ==================
tt         -39.97 dBc          -41.13 dBc            (CI run)
slow       -41.71 dBc          -42.53 dBc            0.29 dB
slow_cold  -41.56 dBc          -42.34 dBc            0.28 dB
fast       -37.49 dBc          -39.75 dBc            0.82 dB
fast_hot   -38.19 dBc          -39.70 dBc            0.55 dB
=========  ==================  ====================  ==================

HD2 is worst at fast, where sample 8 gives -37.49 dBc. Every sample of every
corner meets the stretch row's -30 dBc with at least 7.5 dB to spare. The
spread between samples is also largest at fast (0.82 dB sigma). Why the fast
corners are worse has not been analysed.

Note on the bench's P1dB
------------------------

The hd2 bench uses its P1dB only to place the HD2 reading. At slow that P1dB
ranged from 5.66 to 8.97 dBm over the eight samples, against 8.92 dBm from
the six-level sweep bench. Slow compresses close to -9 dBm, so a small change
in the gain at -9 dBm moves the 1 dB crossing between the coarse -25 and -9 dBm
levels, and the interpolation then lands far below -9 dBm. HD2 hardly changes
across the levels (-42.9 to -42.4 dBc in sample 5), so the HD2 figure is not
affected. The P1dB that the specification judges comes from the sweep bench.
