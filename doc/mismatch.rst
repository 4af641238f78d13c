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

The sweep line of ``make mc`` on commit 61d1619 (2026-12-25), run beside the
sweep at fast below (its hd2 line was not run; the CI run gives the same
samples)::

    signoff sim signoff/peakrange.toml sweep --corner slow,fast_hot --at range_hi=1 --samples 8 -j 4 --out build/mc_sweep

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
     - +11.50
     - 21.6
     - 1.113
     - 18.79
   * - slow, high
     - 1
     - +11.43
     - 21.4
     - 1.108
     - 19.30
   * - slow, high
     - 2
     - +11.55
     - 21.7
     - 1.114
     - 19.49
   * - slow, high
     - 3
     - +11.46
     - 21.6
     - 1.115
     - 18.75
   * - slow, high
     - 4
     - +11.32
     - 21.1
     - 1.103
     - 18.43
   * - slow, high
     - 5
     - +11.53
     - 21.8
     - 1.118
     - 18.66
   * - slow, high
     - 6
     - +11.44
     - 21.5
     - 1.112
     - 18.47
   * - slow, high
     - 7
     - +11.58
     - 21.9
     - 1.119
     - 18.60
   * - slow, high
     - 8
     - +11.42
     - 21.4
     - 1.109
     - 18.74
   * - fast_hot, high
     - nominal
     - +12.85
     - 19.5
     - 1.233
     - 18.27
   * - fast_hot, high
     - 1
     - +12.94
     - 19.6
     - 1.244
     - 18.48
   * - fast_hot, high
     - 2
     - +13.07
     - 20.0
     - 1.252
     - 18.96
   * - fast_hot, high
     - 3
     - +13.09
     - 20.1
     - 1.272
     - 17.67
   * - fast_hot, high
     - 4
     - +12.51
     - 18.5
     - 1.229
     - 17.80
   * - fast_hot, high
     - 5
     - +12.83
     - 19.5
     - 1.231
     - 18.31
   * - fast_hot, high
     - 6
     - +12.79
     - 19.3
     - 1.240
     - 17.79
   * - fast_hot, high
     - 7
     - +13.02
     - 19.9
     - 1.241
     - 18.11
   * - fast_hot, high
     - 8
     - +12.80
     - 19.3
     - 1.238
     - 18.08

Every sample meets every limit. P1dB at slow spreads from +11.32 to
+11.58 dBm (sigma 0.09 dB) against +10 dBm, and every sample clears the
project's +10.5 dBm aim. PAE at fast_hot stays at 18.5 % or more (sample 4),
and the sg13_lv peak at P1dB reaches 1.272 V in sample 3 (sigma 14 mV),
against 1.32 V, on the power-stage CS gate to drain.

The sg13_lv peak at fast sits in the driver cascode, so the same sweep was
also run at fast in both ranges on the same commit, beside the line above::

    signoff sim signoff/peakrange.toml sweep --corner fast --at range_hi=0,1 --samples 8 -j 4 --out build/mc_fast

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
     - +15.26
     - 27.2
     - 1.270
     - 21.67
   * - fast, high
     - 1
     - +15.29
     - 27.1
     - 1.281
     - 22.11
   * - fast, high
     - 2
     - +15.45
     - 27.7
     - 1.282
     - 22.52
   * - fast, high
     - 3
     - +15.46
     - 27.9
     - 1.275
     - 21.22
   * - fast, high
     - 4
     - +14.86
     - 25.8
     - 1.281
     - 21.14
   * - fast, high
     - 5
     - +15.33
     - 27.5
     - 1.265
     - 21.47
   * - fast, high
     - 6
     - +15.16
     - 26.9
     - 1.269
     - 21.16
   * - fast, high
     - 7
     - +15.44
     - 27.9
     - 1.266
     - 21.47
   * - fast, high
     - 8
     - +15.16
     - 26.8
     - 1.281
     - 21.57
   * - fast, low
     - nominal
     - +9.98
     - (no row)
     - 1.247
     - 15.05
   * - fast, low
     - 1
     - +10.06
     - (no row)
     - 1.259
     - 15.38
   * - fast, low
     - 2
     - +10.20
     - (no row)
     - 1.258
     - 15.94
   * - fast, low
     - 3
     - +10.20
     - (no row)
     - 1.260
     - 14.44
   * - fast, low
     - 4
     - +9.51
     - (no row)
     - 1.257
     - 14.50
   * - fast, low
     - 5
     - +10.05
     - (no row)
     - 1.242
     - 14.89
   * - fast, low
     - 6
     - +9.86
     - (no row)
     - 1.249
     - 14.48
   * - fast, low
     - 7
     - +10.15
     - (no row)
     - 1.243
     - 14.86
   * - fast, low
     - 8
     - +9.93
     - (no row)
     - 1.261
     - 14.97

Every sample meets every limit of its own range. The peak reaches 1.282 V in
the high range and 1.261 V in the low range, on the driver cascode's drain to
source in all but one run. The command exits with 1, because signoff judges
the high range's rows on the low range's figures too (the ``tool:`` row
``make-sim-verdict`` in ``signoff/pending``). On f5b2a73, before the driver
cascode's gate was set from a replica, the same run gave 1.300 V (high) and
1.286 V (low), and on d6d2360 1.310 to 1.337 V in the high range
(``doc/attempts/margins.rst``).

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
clean-clone CI run of 61d1619 (2026-12-25), the same samples as the hd2 line
of ``make mc``.

======  ==========  ==========
Sample  P1dB        HD2
======  ==========  ==========
1       +14.05 dBm  -39.83 dBc
2       +14.21 dBm  -38.64 dBc
3       +14.19 dBm  -40.10 dBc
4       +13.75 dBm  -40.68 dBc
5       +14.16 dBm  -40.48 dBc
6       +14.01 dBm  -39.58 dBc
7       +14.27 dBm  -35.69 dBc
8       +13.99 dBm  -40.06 dBc
======  ==========  ==========

The worst sample gives -35.69 dBc against the stretch row's -30 dBc. HD2
comes almost entirely from the mismatch between the two halves, so it
spreads by several dB between samples, and a figure in dB of sigma means
little here. The gate trap raised it from about -41 dBc (design review H6).
The P1dB that the specification judges comes from the sweep bench, not from
this bench's four coarse levels.
