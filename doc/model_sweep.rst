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
     - -5.09
     - 7.05
     - 13.14
     - 14.70
     - -24.9
     - -14.1
     - 0 of 51
   * - fast_hot
     - high
     - -6.45
     - 12.35
     - 19.80
     - 10.85
     - -26.4
     - -14.5
     - 0 of 51
   * - fast
     - low
     - -5.64
     - 10.72
     - 17.37
     - 2.42
     - -27.5
     - -13.8
     - 0 of 51
   * - fast
     - high
     - -7.20
     - 15.61
     - 23.81
     - 9.06
     - -25.7
     - -13.6
     - 0 of 51
   * - slow_cold
     - low
     - -7.69
     - 7.48
     - 16.17
     - 35.36
     - -25.7
     - -14.8
     - 0 of 51
   * - slow_cold
     - high
     - -8.39
     - 12.74
     - 22.13
     - 43.88
     - -25.2
     - -14.7
     - 0 of 51
   * - slow
     - low
     - -8.07
     - 3.79
     - 12.85
     - 22.12
     - -28.9
     - -15.8
     - 0 of 51
   * - slow
     - high
     - -8.56
     - 9.25
     - 18.81
     - 12.90
     - -30.0
     - -15.9
     - 0 of 51
   * - tt
     - low
     - -6.80
     - 7.96
     - 15.76
     - 6.08
     - -27.4
     - -14.4
     - 0 of 51
   * - tt
     - high
     - -7.75
     - 13.28
     - 22.02
     - 11.25
     - -26.8
     - -14.4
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
     - 7.06
     - 0.010
     - 0.012
     - 0.18
   * - fast_hot
     - high
     - 12.36
     - 0.009
     - 0.015
     - 0.26
   * - fast
     - low
     - 10.73
     - 0.009
     - 0.029
     - 0.35
   * - fast
     - high
     - 15.62
     - 0.009
     - 0.038
     - 0.11
   * - slow_cold
     - low
     - 7.49
     - 0.008
     - 0.128
     - 0.07
   * - slow_cold
     - high
     - 12.75
     - 0.008
     - 0.139
     - 0.07
   * - slow
     - low
     - 3.80
     - 0.008
     - 0.077
     - 0.08
   * - slow
     - high
     - 9.26
     - 0.008
     - 0.034
     - 0.05
   * - tt
     - low
     - 7.97
     - 0.009
     - 0.031
     - 0.15
   * - tt
     - high
     - 13.29
     - 0.008
     - 0.036
     - 0.08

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

block runs of make model-sweep on commit d04c693 (2026-12-23), refitted from their raw files by python -m peakrange.model refit and swept on commit d8bb01b; fits that failed: none

::

   python -m peakrange.model_sweep --osdi build/model/peakrange_pa_model.osdi --out doc/model_sweep.rst --run TEXT build/model_fit/spec/model_fit/fast_hot_range_hi_0.0/model_params.json build/model_fit/spec/model_fit/fast_hot_range_hi_1.0/model_params.json build/model_fit/spec/model_fit/fast_range_hi_0.0/model_params.json build/model_fit/spec/model_fit/fast_range_hi_1.0/model_params.json build/model_fit/spec/model_fit/slow_cold_range_hi_0.0/model_params.json build/model_fit/spec/model_fit/slow_cold_range_hi_1.0/model_params.json build/model_fit/spec/model_fit/slow_range_hi_0.0/model_params.json build/model_fit/spec/model_fit/slow_range_hi_1.0/model_params.json build/model_fit/spec/model_fit/tt_range_hi_0.0/model_params.json build/model_fit/spec/model_fit/tt_range_hi_1.0/model_params.json
