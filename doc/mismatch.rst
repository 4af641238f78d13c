Mismatch
========

The PA is differential, so mismatch between its halves shows as second
harmonic, and mismatch in the bias cell moves vcas, vg_pa and the driver's
current for both halves at once. We run two benches over eight fixed-seed
mismatch samples (signoff's own seeds, so a rerun gives the same samples).
The hd2 bench reads HD2 at P1dB at tt in CI. ``make mc`` runs the same hd2
line and the sweep at slow and fast_hot in the high range, where P1dB and
PAE have the least margin. The core is extracted in every run.

The sweep under mismatch
------------------------

The sweep line of ``make mc`` on commit f5b2a73 (2026-12-25)::

    signoff sim signoff/peakrange.toml sweep --corner slow,fast_hot --at range_hi=1 --samples 8 -j 5 --out build/mc_sweep

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Sample
     - P1dB (dBm)
     - PAE (%)
     - sg13_lv peak at P1dB (V)
     - Gain (dB)
   * - slow, high
     - nominal
     - +10.55
     - 19.5
     - 1.094
     - 18.56
   * - slow, high
     - 1
     - +10.43
     - 19.0
     - 1.098
     - 18.93
   * - slow, high
     - 2
     - +10.55
     - 19.3
     - 1.106
     - 19.12
   * - slow, high
     - 3
     - +10.50
     - 19.4
     - 1.102
     - 18.47
   * - slow, high
     - 4
     - +10.43
     - 19.1
     - 1.087
     - 18.21
   * - slow, high
     - 5
     - +10.61
     - 19.6
     - 1.099
     - 18.49
   * - slow, high
     - 6
     - +10.55
     - 19.4
     - 1.094
     - 18.26
   * - slow, high
     - 7
     - +10.65
     - 19.7
     - 1.108
     - 18.40
   * - slow, high
     - 8
     - +10.51
     - 19.3
     - 1.091
     - 18.49
   * - fast_hot, high
     - nominal
     - +13.17
     - 20.2
     - 1.272
     - 18.77
   * - fast_hot, high
     - 1
     - +13.23
     - 20.3
     - 1.279
     - 19.01
   * - fast_hot, high
     - 2
     - +13.35
     - 20.7
     - 1.286
     - 19.43
   * - fast_hot, high
     - 3
     - +13.41
     - 20.8
     - 1.311
     - 18.23
   * - fast_hot, high
     - 4
     - +12.83
     - 19.3
     - 1.254
     - 18.35
   * - fast_hot, high
     - 5
     - +13.17
     - 20.2
     - 1.274
     - 18.79
   * - fast_hot, high
     - 6
     - +13.12
     - 20.0
     - 1.281
     - 18.33
   * - fast_hot, high
     - 7
     - +13.35
     - 20.7
     - 1.281
     - 18.62
   * - fast_hot, high
     - 8
     - +13.12
     - 20.0
     - 1.276
     - 18.63

Every sample meets every limit. P1dB at slow spreads from +10.43 to
+10.65 dBm (sigma 0.08 dB) against +10 dBm, and two samples (1 and 4) fall
under the project's +10.5 dBm aim. PAE at fast_hot stays at 19.3 % or more,
and the sg13_lv peak at P1dB reaches 1.311 V in sample 3 (sigma 15 mV),
against 1.32 V.

The sg13_lv peak at fast sits in the driver cascode, whose margin at the
nominal point was the least of any row, so the same sweep was also run at
fast in both ranges on the same commit, outside ``make mc``::

    signoff sim signoff/peakrange.toml sweep --corner fast --at range_hi=0,1 --samples 8 -j 6 --out build/mc_fast

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Sample
     - P1dB (dBm)
     - PAE (%)
     - sg13_lv peak at P1dB (V)
     - Gain (dB)
   * - fast, high
     - nominal
     - +15.44
     - 27.6
     - 1.282
     - 22.13
   * - fast, high
     - 1
     - +15.46
     - 27.6
     - 1.298
     - 22.56
   * - fast, high
     - 2
     - +15.60
     - 28.1
     - 1.300
     - 22.94
   * - fast, high
     - 3
     - +15.63
     - 28.4
     - 1.292
     - 21.74
   * - fast, high
     - 4
     - +15.05
     - 26.3
     - 1.288
     - 21.63
   * - fast, high
     - 5
     - +15.49
     - 27.9
     - 1.274
     - 22.00
   * - fast, high
     - 6
     - +15.35
     - 27.4
     - 1.281
     - 21.63
   * - fast, high
     - 7
     - +15.62
     - 28.4
     - 1.282
     - 21.94
   * - fast, high
     - 8
     - +15.35
     - 27.3
     - 1.289
     - 22.04
   * - fast, low
     - nominal
     - +10.21
     - (no row)
     - 1.270
     - 15.45
   * - fast, low
     - 1
     - +10.27
     - (no row)
     - 1.284
     - 15.80
   * - fast, low
     - 2
     - +10.40
     - (no row)
     - 1.284
     - 16.29
   * - fast, low
     - 3
     - +10.42
     - (no row)
     - 1.286
     - 14.97
   * - fast, low
     - 4
     - +9.75
     - (no row)
     - 1.274
     - 14.94
   * - fast, low
     - 5
     - +10.28
     - (no row)
     - 1.263
     - 15.33
   * - fast, low
     - 6
     - +10.11
     - (no row)
     - 1.272
     - 14.91
   * - fast, low
     - 7
     - +10.39
     - (no row)
     - 1.270
     - 15.26
   * - fast, low
     - 8
     - +10.17
     - (no row)
     - 1.278
     - 15.39

Every sample meets every limit. The peak reaches 1.300 V in the high range
and 1.286 V in the low range. On d6d2360, before the driver cascode's gate
followed more of its drain, the same run gave 1.310 to 1.337 V in the high
range and missed 1.32 V in five samples (``doc/attempts/margins.rst``).

The vcas generator
------------------

Mu, Mref and Mrep set vcas, and by hand from the kit's mismatch coefficients
they give about 16 to 20 mV of vcas sigma, against the 5 mV the bias cell
should reach (design review F2). The generator is not resized. The sweeps
above carry that sigma, and every sample meets its limits with it.

HD2 at P1dB
-----------

The hd2 bench drives the whole PA in the high range at four levels (-25, -9,
-6 and -3 dBm available) and reads the second harmonic at its interpolated
P1dB, whose input sits near -6 dBm at tt. These figures come from the
clean-clone CI run of 9e6355a (2026-12-25), the same samples as the hd2 line
of ``make mc``.

======  ==========  ==========
Sample  P1dB        HD2
======  ==========  ==========
1       +14.00 dBm  -39.94 dBc
2       +14.14 dBm  -38.84 dBc
3       +14.17 dBm  -40.10 dBc
4       +13.72 dBm  -40.74 dBc
5       +14.11 dBm  -40.56 dBc
6       +13.99 dBm  -39.71 dBc
7       +14.23 dBm  -35.89 dBc
8       +13.97 dBm  -40.17 dBc
======  ==========  ==========

The worst sample gives -35.89 dBc against the stretch row's -30 dBc. HD2
comes almost entirely from the mismatch between the two halves, so it
spreads by several dB between samples, and a figure in dB of sigma means
little here. The gate trap raised it from about -41 dBc (design review H6).
The P1dB that the specification judges comes from the sweep bench, not from
this bench's four coarse levels.
