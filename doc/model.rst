Real-number model
=================

The model is ``model/citrine_front.sv`` (ladder and fifteen comparator slices) around the
controller's own RTL, ``rtl/citrine_ctrl.sv``, joined in ``model/citrine_adc.sv`` and run in
Icarus (``-g2012``). It reads its parameters from the file named by ``+citrine_params=FILE``;
without a file the converter is ideal. The parameters come from block runs made at the same corner
in the bench that uses the model, so no bench reads another's results.

Behaviour
---------

- The ladder gives each tap its running level. In power-down every tap sits at ``tap_down`` (the
  REFN end is open), and after PDN rises the taps settle with one time constant, ``wake_tau_ns``.
- The sampling gates turn off ``aperture_ns`` after TRK falls. The plate holds VIN as it was one
  tracking lag earlier, the lag being interpolated across taps 1, 8 and 15 by the input level.
- On LAT rising, a slice whose sample lies above its tap plus its trip point raises D after the
  decision delay, longer by one regeneration constant for every e-fold that the overdrive falls
  short of ``overdrive_v``. Trip points are interpolated across taps 1, 8 and 15, in each mode.
- D clears when LAT falls or PDN falls. The controller takes D at s1, as in the transistor
  converter.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - name
     - unit
     - block run
   * - ``tap1`` to ``tap15``
     - V
     - ladder alone, operating point with the string running
   * - ``tap_down``
     - V
     - ladder alone, operating point in power-down (tap 1)
   * - ``wake_tau_ns``
     - ns
     - ladder alone, release of PDN through its kit buffer: half the time from 1/e to 1/e^3 of the
       start, slowest of taps 1, 8 and 15
   * - ``trip_fast_*``, ``trip_slow_*``
     - V
     - three slices at taps 1, 8 and 15: bisection from 20 mV either side of the tap, 7 steps in fast
       mode and 6 in slow mode
   * - ``track_*_ns``
     - ns
     - the same slices, fast mode: inputs ramping at 0.1 V/ns through the tap in both directions,
       VIN less the held plate
   * - ``aperture_ns``
     - ns
     - the same run: CLK edge to TRKN at half the supply
   * - ``decision_*_ns``, ``regeneration_*_ns``
     - ns
     - the same slices: CLK edge of LAT to D at half the supply, at 20 mV and 1 mV over the trip
       point, slowest of the three slices
   * - ``overdrive_v``
     - V
     - the larger of the two overdrives (20 mV)

The slice runs place twelve more samplers on the three inputs and the gate driver, so that TRKN,
TRKP and the inputs see the array's load, and drive every phase through a kit buffer and the
array's wire at the controller's clock-to-output delay of the corner. The other slices' CMP gates
do not close onto the ladder, so the trip points leave out the kickback of the other fourteen
plates. Mismatch and noise are left out too.

The block runs take about 2.5 CPU minutes a corner on this machine (0.4 s for the ladder, 49 to
58 s for the fast slices and 86 to 103 s for the slow ones, beside other runs).

Where it runs
-------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - run
     - what the model does
     - figure
   * - ``model`` bench
     - near-Nyquist tone in fast mode, 31 cycles in 64 conversions, 0.39 V peak about 0.9 V
     - ``sndr_db`` (row sndr)
   * - ``ramp_fast`` bench
     - the transistor ramp's own step, after the transistor ramp
     - ``model_agreement_lsb``, the difference of the two worst transition errors (row
       model_agreement)
   * - ``make model``
     - ramp at 0.01 LSB a conversion and tones up to near Nyquist, both modes, every corner
     - ``doc/model/*.csv``, ``doc/model_spectrum.png``

The records of ``make model`` are in ``doc/model/``: ``linearity.csv`` holds every transition's
level and error, ``linearity_worst.csv`` the worst of each mode with its bound, ``sndr.csv`` the
SNDR at each tone, and ``parameters.csv`` the parameters that the block runs gave at each corner.
The plot is the spectrum of the model's near-Nyquist tone at tt. Each file names the command that
wrote it. Every figure there comes from the model, not from transistors.

Results
-------

The rows were run once at each corner on this machine, beside other runs, with
``signoff sim signoff/citrine.toml model --corner C --out build/model_C`` and
``signoff sim signoff/citrine.toml ramp_fast --corner C --out build/ramp_fast_C``. The transistor
figures come from the schematic, with the slice loaded as extracted. The ramp runs at 0.2 LSB a
conversion (CI's ramp), so both worst errors carry half a step as their bound.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 18 18 18

   * - corner
     - sndr_db (model)
     - worst error, transistors (LSB)
     - worst error, model (LSB)
     - model_agreement_lsb
     - CPU, ramp_fast bench (min)
   * - tt
     - 26.06
     - 0.2866
     - 0.2786
     - 0.0080
     - 16.4
   * - ss_cold
     - 25.30
     - 0.1214
     - 0.1120
     - 0.0095
     - 14.8
   * - ff_hot
     - 25.67
     - 0.3106
     - 0.2754
     - 0.0351
     - 15.9

The transistor ramp alone took 13.6, 12.4 and 13.2 CPU minutes, and the model bench about
2.5 CPU minutes a corner, nearly all of it in the block runs.

With the ladder fault of ``tests/faults/ladder_segment_length.patch`` applied to a copy, the model
bench gives 16.09 dB at tt and 16.14 dB at ss_cold, because the block runs place TAP8 at 0.810 V
and TAP9 at 1.028 V.

``make model`` took 9.4 CPU minutes. The records in ``doc/model/`` were last written by
``scripts/model_records.tcl`` from the parameter files of the model benches in the clean-clone CI
(the last step of ``make model``, run on that CI's block runs), after the sampler was changed to hold
VIN's last value. Over the corners the worst transition error at 0.01 LSB a conversion is 0.069 to
0.129 LSB in fast mode and 0.053 to 0.133 LSB in slow mode, largest at ff_hot, where transition 1
sits about 6 mV high. The SNDR stays between 25.28 and 26.09 dB from 0.3 MHz to near Nyquist in both
modes. It falls by about 0.6 dB towards Nyquist only in fast mode at ss_cold, from 25.92 to
25.28 dB, where the tracking lag is longest.
