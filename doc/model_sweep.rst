Behavioural model sweep
=======================

The behavioural model ``peakrange_pa_model`` (``model/peakrange_pa_model.va``) stands for the
packaged PA from tx to ant, with one parameter set for each corner and range. Here we simulate
it alone in ngspice 45, compiled by OpenVAF, from a 50 ohm source into a 50 ohm load.

The single-tone sweep steps the available power by 0.5 dB from 20 dB below the
equations' own input P1dB to 5 dB above it. Each level lasts 69 carrier cycles and
is read over its last 24 cycles at 64 points a cycle, once the 24 cycles before
agree within 0.5 %. P1dB and AM-PM are taken as in the whole-PA sweep (``peakrange.rf``), with
the gain of the lowest level as the reference.

The two-tone sweep covers the same levels with two tones 1 MHz apart, centred on the
carrier and each 3 dB below the single-tone level. Each level ramps and settles for
24 carrier cycles and is then read by an FFT over one beat period at 24 points
a cycle. IM3 is given in dBc against the neighbouring tone, for the worse side, and is
interpolated at the input P1dB and 10 dB below it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Input P1dB (dBm)
     - Output P1dB (dBm)
     - Small-signal gain (dB)
     - AM-PM at P1dB (deg)
     - IM3 at P1dB - 10 dB (dBc)
     - IM3 at P1dB (dBc)
     - Failed levels
   * - fast_hot
     - low
     - -5.15
     - 6.44
     - 12.59
     - 13.98
     - -26.6
     - -14.3
     - 0 of 51
   * - fast_hot
     - high
     - -6.53
     - 11.75
     - 19.28
     - 10.07
     - -27.3
     - -14.9
     - 0 of 51
   * - fast
     - low
     - -6.76
     - 8.86
     - 16.61
     - 3.87
     - -28.8
     - -14.5
     - 0 of 51
   * - fast
     - high
     - -8.16
     - 13.99
     - 23.15
     - 7.18
     - -28.1
     - -14.9
     - 0 of 51
   * - slow_cold
     - low
     - -9.02
     - 7.74
     - 17.76
     - 23.56
     - -27.8
     - -15.2
     - 0 of 51
   * - slow_cold
     - high
     - -9.90
     - 12.89
     - 23.79
     - 11.05
     - -29.7
     - -15.2
     - 0 of 51
   * - slow
     - low
     - -8.66
     - 4.87
     - 14.53
     - 4.41
     - -31.6
     - -16.2
     - 0 of 51
   * - slow
     - high
     - -9.39
     - 10.25
     - 20.63
     - 6.98
     - -32.3
     - -16.3
     - 0 of 51
   * - tt
     - low
     - -7.60
     - 7.70
     - 16.30
     - 4.99
     - -28.8
     - -15.0
     - 0 of 51
   * - tt
     - high
     - -8.67
     - 13.00
     - 22.66
     - 8.99
     - -28.0
     - -15.2
     - 0 of 51

A level whose simulation or reading failed is written as failed in its CSV file and
counted in the last column, and the figures come from the levels that passed.

Check against the equations
---------------------------

Every level is compared with ``peakrange.behaviour``, which evaluates the same equations in
numpy with an exact envelope. The largest gaps over all levels are below. They show what the
transient itself adds (the quadrature signal is a numerical derivative).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Output P1dB of the equations (dBm)
     - Output power gap (dB)
     - Phase gap (deg)
     - IM3 gap (dB)
   * - fast_hot
     - low
     - 6.45
     - 0.010
     - 0.013
     - 0.29
   * - fast_hot
     - high
     - 11.76
     - 0.010
     - 0.016
     - 0.50
   * - fast
     - low
     - 8.87
     - 0.009
     - 0.027
     - 0.20
   * - fast
     - high
     - 14.00
     - 0.009
     - 0.031
     - 0.11
   * - slow_cold
     - low
     - 7.75
     - 0.009
     - 0.106
     - 0.36
   * - slow_cold
     - high
     - 12.90
     - 0.009
     - 0.033
     - 0.09
   * - slow
     - low
     - 4.88
     - 0.009
     - 0.013
     - 0.25
   * - slow
     - high
     - 10.25
     - 0.009
     - 0.018
     - 0.12
   * - tt
     - low
     - 7.71
     - 0.009
     - 0.024
     - 0.15
   * - tt
     - high
     - 13.00
     - 0.009
     - 0.029
     - 0.10

Parameter sets
--------------

.. list-table::
   :header-rows: 1

   * - File
     - Corner and range
     - vdd_pa (V)
     - vdd_driver (V)
     - Source
   * - ``build/model_fit/spec/model_fit/fast_hot_range_hi_0.0/model_params.json``
     - fast_hot_range0
     - 1.98
     - 1.32
     - driver and power-stage runs of the model bench at fast_hot, range_hi=0
   * - ``build/model_fit/spec/model_fit/fast_hot_range_hi_1.0/model_params.json``
     - fast_hot_range1
     - 1.98
     - 1.32
     - driver and power-stage runs of the model bench at fast_hot, range_hi=1
   * - ``build/model_fit/spec/model_fit/fast_range_hi_0.0/model_params.json``
     - fast_range0
     - 1.98
     - 1.32
     - driver and power-stage runs of the model bench at fast, range_hi=0
   * - ``build/model_fit/spec/model_fit/fast_range_hi_1.0/model_params.json``
     - fast_range1
     - 1.98
     - 1.32
     - driver and power-stage runs of the model bench at fast, range_hi=1
   * - ``build/model_fit/spec/model_fit/slow_cold_range_hi_0.0/model_params.json``
     - slow_cold_range0
     - 1.62
     - 1.08
     - driver and power-stage runs of the model bench at slow_cold, range_hi=0
   * - ``build/model_fit/spec/model_fit/slow_cold_range_hi_1.0/model_params.json``
     - slow_cold_range1
     - 1.62
     - 1.08
     - driver and power-stage runs of the model bench at slow_cold, range_hi=1
   * - ``build/model_fit/spec/model_fit/slow_range_hi_0.0/model_params.json``
     - slow_range0
     - 1.62
     - 1.08
     - driver and power-stage runs of the model bench at slow, range_hi=0
   * - ``build/model_fit/spec/model_fit/slow_range_hi_1.0/model_params.json``
     - slow_range1
     - 1.62
     - 1.08
     - driver and power-stage runs of the model bench at slow, range_hi=1
   * - ``build/model_fit/spec/model_fit/tt_range_hi_0.0/model_params.json``
     - tt_range0
     - 1.8
     - 1.2
     - driver and power-stage runs of the model bench at tt, range_hi=0
   * - ``build/model_fit/spec/model_fit/tt_range_hi_1.0/model_params.json``
     - tt_range1
     - 1.8
     - 1.2
     - driver and power-stage runs of the model bench at tt, range_hi=1

The levels of each set are in ``build/model_sweep/<corner>_range<N>.csv``.

Run
---

make model-sweep on commit 0cb1582, 2026-12-23; fits that failed: none

::

   python -m peakrange.model_sweep --osdi build/model/peakrange_pa_model.osdi --out doc/model_sweep.rst --run TEXT build/model_fit/spec/model_fit/fast_hot_range_hi_0.0/model_params.json build/model_fit/spec/model_fit/fast_hot_range_hi_1.0/model_params.json build/model_fit/spec/model_fit/fast_range_hi_0.0/model_params.json build/model_fit/spec/model_fit/fast_range_hi_1.0/model_params.json build/model_fit/spec/model_fit/slow_cold_range_hi_0.0/model_params.json build/model_fit/spec/model_fit/slow_cold_range_hi_1.0/model_params.json build/model_fit/spec/model_fit/slow_range_hi_0.0/model_params.json build/model_fit/spec/model_fit/slow_range_hi_1.0/model_params.json build/model_fit/spec/model_fit/tt_range_hi_0.0/model_params.json build/model_fit/spec/model_fit/tt_range_hi_1.0/model_params.json
