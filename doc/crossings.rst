Crossings
=========

The sign-off corners pair the slow process with the cold end and the low supply, and the
fast process with the hot end and the high supply. Each block's shortest bench was run
once more, outside CI, where the specification's ranges cross the other way, and where
the kit's rppd and cap_cmim sit at the opposite extreme to the MOS corner. The corners
are defined in ``tb/crossings.toml``. You can repeat every run below with
``make crossings``, which writes each bench's output to ``build/crossings/``.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - rppd, cap_cmim, HBT
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_passives_fast
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_passives_slow
     - ff
     - 1.32 V
     - 85 C
     - wcs

Results
-------

Every figure is from the schematic with mismatch off, made on 2026-12-25 by
``signoff sim tb/crossings.toml BENCH --corner CORNER --samples 0``, except the bias bench
at ss_cold_high and ss_passives_fast, run the same way on 2026-12-26.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_passives_fast
     - ff_passives_slow
   * - gm
     - DC gain at 0.6 V (at least 64 dB)
     - 89.0 dB
     - 75.3 dB
     - 85.1 dB
     - 75.0 dB
   * - gm
     - offset, one sigma
     - 0.73 mV
     - 0.60 mV
     - 0.73 mV
     - 0.59 mV
   * - buf
     - DC gain (at least 66 dB)
     - 93.8 dB
     - 86.6 dB
     - 90.4 dB
     - 88.8 dB
   * - buf
     - phase margin, in at 0.3 V / vdd - 0.3 V (at least 60 deg)
     - 79.6 / 81.2 deg
     - 65.8 / 66.8 deg
     - 73.4 / 74.6 deg
     - 71.3 / 72.6 deg
   * - buf
     - offset, one sigma
     - 0.85 mV
     - 0.73 mV
     - 0.86 mV
     - 0.73 mV
   * - dac
     - largest code step error (at most 0.5 LSB)
     - 0.0004 LSB
     - 0.0006 LSB
     - 0.0005 LSB
     - 0.0006 LSB
   * - bias
     - inversion coefficient of the core at code 15 (at most 0.1)
     - 0.038
     - 0.018
     - 0.047
     - 0.011
   * - trimstep
     - largest cutoff step (at most 5 %)
     - 3.65 %
     - 3.46 %
     - 3.41 %
     - 3.49 %

The bias bench's power-up transient stopped with "timestep too small" at the core's gate
net (xbias.core_gate) in both slow crossings, at 536 us on the 1 ms ramp at ss_cold_high and
at 9.7 us at ss_passives_fast, while the supply detector's sink was 31 nA. With the sink at
16 nA (``doc/failures/bias-rdy-hot-low-supply.rst``) both runs complete: rdy rises 199 us
after a 1 us supply ramp and at 0.87 V of a 1 ms ramp at ss_cold_high, and 112 us after the
1 us ramp and at 0.77 V of the 1 ms ramp at ss_passives_fast. The cause of the earlier stop
was not found. The two bias figures in the table are from these runs; the other crossings'
figures are from the runs before the sink change and were not repeated.
The ADC sampling transient at the ss_cold_high crossing is a row of ``tb/adc.toml``.
