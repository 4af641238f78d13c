Behavioural model
=================

``model/peakrange_pa_model.va`` is a Verilog-A model of the packaged PA seen
at its board pins, from tx to ant, for the radio's own simulations and for
records too long for transistors. OpenVAF compiles it (``make model``) and
ngspice loads it with ``pre_osdi``. One parameter set describes one corner
and one range.

Equations
---------

The model reads the input envelope without a filter. With v the voltage at
tx and q = (dv/dt)/(2 pi f0), the amplitude a = sqrt(v^2 + q^2) is exact for
a carrier at f0 and follows a slow envelope, so the model stays
continuous-time. Two stages follow, each a Rapp curve with a small-signal
expansion term::

   G(x) = g (1 + e u)/(1 + u) / (1 + (g x / vsat)^(2p))^(1/(2p)),   u = (x/knee)^2

The first stage maps the tx amplitude to the power-stage gate amplitude (the
input balun, the driver and the interstage), the second the gate amplitude
to the output EMF behind rout (the power stage and the output balun). Each
stage adds a phase c1 w + c2 w^2 + c3 w^3 with w = x^2/(x^2 + xp^2), so
AM-PM follows the input amplitude. The input is rin to ground. Each supply
current is i0 + i1 x^2/sqrt(x^2 + k^2) + i2 x^2, flat at idle below the knee
k (x is the gate amplitude for vdd_pa and the tx amplitude for vdd_driver),
so PAE follows the drive. These currents are fitted at the corner's own
supplies and do not follow the supply voltage.

Fit and check
-------------

The parameters come from two block runs that the ``model`` bench makes at the
same corner, through signoff's header and netlists, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - driver
     - package, input balun and the whole core with its drains held at
       vdd_pa, so the driver drives the real power-stage gates
     - stage 1, rin, the vdd_driver current
   * - power stage
     - power stage, linearizer, bias, range select and decoupling, driven at
       the coupling capacitors from 25 ohm a side, with the output balun and
       package into 50 ohm
     - stage 2, rout (from an AC run), the vdd_pa current

``peakrange.behaviour`` holds the same equations in numpy and fits them (gain
in dB, then phase). The bench then runs the model and the whole PA's
transistors through the same stepped sweep as the sweep bench, in the high
range, and prints ``model.p1db_error_db``, the model's P1dB less the
transistors'. A fit that does not converge, needs a bound of its form that
its levels can see, or misses its levels by more than 0.05 dB or 1 degree rms
gives no figure. ``model_gain`` takes each stage's gain from one small-signal
level of the same block runs.

The physical model first planned (a drain current with a knee and a
voltage-dependent tank) was not built. We chose an envelope model fitted
from large-signal block runs, because it reproduces AM-AM and AM-PM directly
and is fast enough for two-tone records.

Limits
------

The model is fitted and checked within limits that a user must keep.

- The carrier must be at f0 (set f0 to the record's carrier). At 2.4835 GHz
  with f0 = 2.4 GHz the quadrature signal is 3.5 % large, which gives about
  0.2 dB more gain and a degree of phase error.
- The input must be a carrier with a slow envelope. Harmonics at tx are
  treated as part of the envelope, so an input third harmonic comes out up to
  8 dB too strong. Two tones 1 MHz apart are read correctly.
- The fitted span is -25 to -3 dBm available, and the sweep's top level
  (-1 dBm) lies above it. Below the span the gain stays within 1 dB of its
  value at -25 dBm, and above it the supply currents are extrapolated and
  read high.
- Only the high range is judged against the transistors in CI. The low-range
  parameter sets that ``make model-sweep`` fits (commit 0cb1582) give an
  output P1dB 0.17 to 0.43 dB above the transistors' of the clean-clone run
  of 727e672, within the 0.5 dB that the high range is held to, but no CI row
  checks it.
- The power-stage run drives the gates from an ideal 25 ohm source, which
  holds their common-mode second harmonic lower than the real interstage
  does. In the model bench of the clean-clone run of 727e672 the model's
  AM-PM was 2.1 to 3.8 degrees above the transistors' at four corners and
  4.9 degrees below at fast_hot, its output at -13 dBm read up to 0.46 dB
  high and its DC power near P1dB 4 to 8 % low (so its PAE read high), while
  its P1dB agreed within 0.28 dB at every corner (``doc/design_review.rst``,
  M2).

The model's sweeps at every corner and in both ranges, its two-tone IM3 and
its parameter sets are in ``doc/model_sweep.rst``.
