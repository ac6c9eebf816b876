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
``signoff sim tb/crossings.toml BENCH --corner CORNER --samples 0``, except the bias bench,
run the same way on 2026-12-26.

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
     - 0.030
     - 0.047
     - 0.020
   * - trimstep
     - largest cutoff step (at most 5 %)
     - 3.65 %
     - 3.46 %
     - 3.41 %
     - 3.49 %

On a 1 us supply ramp rdy rises 61 us after the ramp at ff_hot_low, 112 us at
ss_passives_fast, 117 us at ff_passives_slow and 199 us at ss_cold_high, which is 1 us
inside the bias bench's 200 us window. On the 1 ms ramp it rises at 0.84, 0.77, 0.83 and
0.87 V of the supply. The bench's power-up transient and its first operating point are
sensitive to small changes of the bias resistor (``doc/failures/bias-rdy-hot-low-supply.rst``,
``doc/failures/trim-rail-codes.rst``).

The ADC sampling transient at the ss_cold_high crossing is a row of ``tb/adc.toml``.

Trim search
-----------

The row cutoff_trim_found_passives of ``tb/crossings.toml`` runs the production trim at
27 C and 1.2 V, as the tester does, with rppd and cap_cmim against the transistors. It is
run by ``signoff sim tb/crossings.toml cutoff --corner ss_passives_fast,ff_passives_slow
--samples 0 --at vdd=1.2 --at temp=27``, which ``make crossings`` includes, and these
figures are from that run on 2026-12-26 (schematic, mismatch off).

.. list-table::
   :header-rows: 1

   * - Crossing
     - fc code
     - gain at 10 kHz
     - -3 dB point
     - kept because
   * - ss_passives_fast
     - 0
     - -2.796 dB
     - 10.226 kHz, 2.26 % high
     - the gain puts the cutoff 2.55 % from 10 kHz, within 3 %
   * - ff_passives_slow
     - 15
     - -2.874 dB
     - 10.182 kHz, 1.82 % high
     - -3.01 dB lies between fc 14 and 15, nearer 15

Both dice are trimmed. The ss_passives_fast die needs a code below 0, and its reading is
only 0.45 % of cutoff inside the tolerance, so a die of that crossing whose cutoff at fc 0
sits about 0.5 % higher is rejected. The 16 codes span a cutoff ratio of 1.52 at tt
(trimstep bench), and these two dice need about 1.53.

The same run prints the other cutoff rows at 27 C and 1.2 V. cutoff_high (19.3 % at
ss_passives_fast) and butterworth_5k (0.225 dB at ss_passives_fast) miss there as they do
at the sign-off corners, and are listed under those rows in ``signoff/pending``.
