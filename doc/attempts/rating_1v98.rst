Attempts at the sg13_lv rating at 1.98 V
========================================

With vdd_pa at 1.98 V, vdd_driver at 1.32 V and slow or typical transistors,
the sg13_lv rows of ``signoff/peakrange_1v98.toml`` failed on ef90f62: the
driver cascode's drain to source reached 1.396 V (high range) and 1.406 V
(low range) at ss_1v98_cold, and 1.348 and 1.343 V at tt_1v98_cold. Its gate
sat at 0.98 vdd_driver, so its source idled one Vgs lower, and that Vgs
follows the threshold, 0.10 V higher at ss and -20 C than at fast.

Each run below is a scratch ``signoff sim`` of the sweep on a copy of the
design (extracted core), at the named crossings of vdd_pa 1.98 V and
vdd_driver 1.32 V, and at slow for P1dB. The figure is the largest sg13_lv
rated pair at P1dB and the device that sets it.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - ss, -20 C, high / low (V)
     - P1dB slow high / low (dBm)
     - Other
   * - ef90f62
     - none
     - 1.396 / 1.406, driver cascode
     - +10.42 / +5.08
     -
   * - ``d1``
     - cascode gate halfway between its drain and two Vgs of a replica
     - 1.344 / 1.391, power-stage CS gate-source
     - +11.44 / +6.23
     - driver cascode 1.333 V, low range
   * - ``e1``
     - d1 and the power stage's quiescent current 20 % higher
     - 1.270 / **1.342**, CS gate-source
     - +11.08 / +6.03
     - pq_lo 14.78 mW, K with gnd_ant tied 1.007 at fast
   * - ``e3``
     - e1 and the low range's driver bleed doubled
     - 1.270 / **1.343**
     - +11.08 / +6.04
     - pq_lo 14.39 mW
   * - ``e2``
     - d1 and the quiescent current 30 % higher
     - 1.232 / 1.317
     - +10.85 / +5.87
     - pq_lo 15.25 mW, over 15
   * - ``e5``, ``e6``
     - e1 and vcas 45 or 90 mV lower
     - 1.253 / 1.326, 1.237 / 1.313
     - +10.82 / +5.75, +10.58 / +5.50
     - PAE at fast_hot 18.1 and 17.2 %
   * - ``e7``, ``e8``
     - e1 and the cascode gate's coupling at 20 or 14 fF
     - 1.279 / 1.347, 1.300 / 1.352
     - +11.16 / +6.10, +11.22 / +6.16
     -
   * - ``t1``
     - e3 without the gate trap, choke 2.52 nH
     - 1.295 / 1.297
     - +11.62 / +6.27
     - CS gate-drain 1.301 V at fast_hot
   * - ``t2``
     - e3 and the trap at 1.5 nH (5.3 GHz)
     - 1.277 / 1.328
     - +11.23 / +6.06
     -
   * - ``t3``
     - e3 and the trap at 2.2 nH (4.4 GHz)
     - 1.279 / 1.275, driver cascode
     - +10.96 / +5.74
     - CS gate-drain 1.212 V at fast_hot, ampm_ratio 0.674, cm_late 2.003 %
   * - ``s5``
     - d1 and the choke at 2.12 nH
     - **1.357 / 1.396**, CS gate-source
     - +11.50 / +6.26
     - S11 at fast_hot -10.49 / -9.57 dB

Attempt 1, the driver's cascode gate: a replica stack in the bias cell gives
vcg, two Vgs of the cascode at its idle density, and equal resistors from the
drain and from vcg put the gate at vdd_driver / 2 + Vgs. The cascode's source
then idles at vdd_driver / 2 at every threshold, and the drain's peak is split
evenly. The CS also keeps more headroom at slow, where P1dB rose by 1 dB. The
next largest pair is then the power-stage CS gate-source, whose gate swings
0.88 V around 0.50 V at P1dB with ss transistors, since the low range
compresses in its CS under the cascodes only past 2 dB of class-AB expansion.

Attempt 2, less expansion: more quiescent current brings the gate swing at
P1dB down. 20 % holds the high range and leaves the low range at 1.342 V, but
it raises the gain at fast by 0.9 dB, and the least K of the common-mode
two-ports with gnd_ant tied falls from 1.062 to 1.007 (stability at fast, high
range, on a copy of ef90f62 with only this change). It also takes S11 at
fast_hot from -8.91 to -8.55 dB and quiescent power in the low range to
14.78 mW. 30 % puts the low range's quiescent power over its limit, and a
lower vcas or a smaller coupling costs PAE or moves the peak the wrong way.
It was left out.

Attempt 3, the gate trap: the gates' common-mode second harmonic lowers both
gate peaks. Without the trap it takes 46 mV off the positive one but adds
126 mV to the gate-drain of the off phase at fast_hot. Tuned to 4.4 GHz, the
trap left enough of it for 1.275 V in the low range with 1.212 V at
fast_hot, but the whole sign-off run of those cells (with attempt 2) failed
ampm_ratio at 0.674 (the circuit without the linearizer fell to 9.62
degrees) and cm_late at 2.003 % at fast in the high range. It was left out.

Attempt 1 lands, with the choke at 2.12 nH (``s5``), which brings S11 at
fast_hot back under -10 dB in the high range. The driver cascode now keeps
1.31 V at most at every crossing, and P1dB at slow rose by 1 dB. The
power-stage CS gate-source at ss, -20 C stays over 1.32 V in both ranges and
is on the pending list, with every other crossing met. The figures of every
corner and crossing are in the README.
