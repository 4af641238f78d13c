Attempts at the margins
=======================

With the 102 um CS (``doc/attempts/compression.rst``) every binding row is
met at every corner, but the sg13_lv peak at P1dB at fast, high range, sat at
1.318 V on d6d2360, in the driver cascode's drain to source. The same sweep
over eight mismatch samples at fast (``doc/mismatch.rst``) put it over
1.32 V in five samples (1.324 to 1.337 V), so the peak needs margin that
P1dB at slow can't give away.

Attempt 1: the driver cascode's gate
------------------------------------

The driver cascode's gate is held by Cb (0.22 pF to vss), fed at DC from the
drain through R1 (10 kohm) against R2 to vss, and coupled to the drain by Cc.
A larger Cc lets the gate follow more of the drain swing, which splits the
drain's excursion between the cascode and the CS, so the cascode's Vds falls
and the CS clips earlier at slow. A larger R2 lifts the gate's DC towards
vdd_driver, which gives the CS back its headroom. Each run is a sweep at slow
and fast in both ranges on copies of d6d2360 with the driver cell edited
(``signoff sim signoff/peakrange.toml sweep --corner slow,fast --at
range_hi=0,1``, core extracted).

.. list-table::
   :header-rows: 1

   * - Run
     - Cc (fF)
     - R2 (Mohm)
     - P1dB slow high / low (dBm)
     - sg13_lv peak fast high / low (V)
   * - d6d2360
     - 14
     - 0.38
     - +10.55 / +5.26
     - 1.318 / 1.303
   * - ``cx1``
     - 20
     - 0.38
     - +10.39 / +5.09
     - 1.301 / 1.286
   * - ``cx2``
     - 27
     - 0.38
     - +10.19 / +4.88
     - 1.281 / 1.267
   * - ``cx3``
     - 14
     - 1.6
     - +10.86 / +5.61
     - 1.317 / 1.302
   * - ``cx4``
     - 20
     - 1.6
     - +10.72 / +5.46
     - 1.301 / 1.287
   * - ``cx5``
     - 24
     - 1.6
     - +10.63 / +5.37
     - 1.292 / 1.279
   * - ``cx6``
     - 27
     - 1.6
     - +10.55 / +5.28
     - 1.283 / 1.270

Each 0.1 dB of P1dB at slow buys about 10 mV of peak at fast through Cc, and
the higher gate DC gives back about 0.3 dB at slow for 2 mV of peak. ``cx6``
keeps P1dB at slow where it was and takes 36 mV off the peak. Its gate
follows 0.22 of the drain at slow and 0.25 at fast, from a DC of 0.98
vdd_driver. It lands as f5b2a73. The figures at every corner, under mismatch
and over the extraction's bracket are in the README and
``doc/mismatch.rst``.
