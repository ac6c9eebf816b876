Design review
=============

The plan was reviewed twice before the circuits were drawn up, by reading and hand
calculation. Each finding names the case that broke the plan, how severe it was, what
changed, and the bench, row or test that keeps it covered. A finding whose cover is not
built yet says so, and its row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At power-up n1, nf and out start at 0 V while the tails conduct, so the
       source-well junctions see about 0.55 V for tens of microseconds.
     - blocks the specification
     - The bias gives rdy, and transmission gates hold n1, nf and out at ``in`` while
       rdy is low.
     - ``startup`` bench, rows startup_settle and startup_junction at tramp 1 us and 1 ms
       with ``in`` at 0.3 V, and the project rows at vdd - 0.3 V. rdy at ss, 85 C and
       1.08 V with a high cutoff code: the offset bench's 20 samples there, which fail
       with rdy low and give no value (``doc/failures/bias-rdy-hot-low-supply.rst``), and
       the bias bench at the slow crossings (``doc/crossings.rst``).
   * - R2
     - With the gates at a fixed bias, V_SW and gm_b follow the input level, moving the
       cutoff by +20 % and -13 % over the range.
     - blocks the intent
     - Each pair's gate comes from a replica whose well is on nf and whose source sits
       V_SW0 above it.
     - ``cutoff`` bench at ``level`` low and high (project rows cutoff_low, cutoff_high),
       ``thd`` bench.
   * - R3
     - gm_b/gm_g is 0.11 to 0.19 in this kit, so bulk-referred mismatch is about 7.5 times
       the gate-referred one.
     - breaks the offset budget
     - The bulk-driven gm/ID table was built first (``heila/gmid.py``), and input and load
       devices are sized at 250 to 500 um2.
     - ``gm`` block bench (gm_b/gm_g and gain), rows offset_trim_range and offset_trimmed.
   * - R4
     - A search on the sign alone leaves up to one code, and a rail code passes silently.
     - ships mistrimmed dice
     - The search compares the two codes either side of the sign change, code 32 is
       centred, and a rail code more than half a step from its target, or a residue above
       one step, is a failure.
     - ``tests/test_trim.py`` and ``tests/test_trim_script.py`` (offsets of 0.1, 0.49, 0.51
       and 0.9 code of both signs, beyond full scale, swapped DAC sign, a gain reading off
       by a factor of 2, missing, garbled, NaN and wrong-unit readings, through the
       production command's line protocol), ``offset`` bench residue.
   * - R5
     - The gate net of gm1 carries ``in`` to nf through the gate-bulk capacitances at
       1 MHz.
     - breaks attenuation_1mhz
     - One gate net per pair with 2 pF of local decoupling, and a 150 kHz RC ahead of gm1's
       well. This holds 59.9 dB at tt but gives 51.8 dB at ff_hot.
     - ``ac`` bench prints vgp1_coupling_db and nf_1mhz_db beside atten_1mhz_db. With the
       later fixes of R10, R19 and R24 the row is met, 75.5 dB at ff_hot on the schematic
       and 75.9 dB on the extracted core (CI run of 16d3b27).
   * - R6
     - With 50 dB per cell, supply and temperature move each cell's zero-current output
       point and so the offset.
     - breaks offset_trimmed at the extremes
     - Every gm cell has 64 dB or more, the buffer 66 dB.
     - ``gm`` and ``buf`` block benches, project row offset_drift.
   * - R7
     - A model that takes C1 and C2 from the MIM values alone predicts a cutoff 5 to 11 %
       high.
     - breaks model_cutoff
     - The model takes the whole node capacitance from block runs. The gate-bulk coupling
       found in the filter (``doc/failures/filter-q-from-gate-coupling.rst``) must be in it
       too.
     - ``model`` bench, row model_cutoff (1.49 to 1.56 % at the three corners on the
       schematic), with the cells' well and gate currents in the node admittances
       (``doc/failures/model-gate-coupling.rst``).
   * - R8
     - Closing the DC loop from out lets the ADC's sampling kicks pull the average.
     - breaks the offset in use
     - The loop closes from nf and the buffer follows outside it.
     - By construction in ``heila_filter``, and the ``adc`` bench (``make adc``), which
       prints out - in at the samples against the same bench without the ADC, with the
       row adc_junction.
   * - R9
     - In moderate inversion the bias current goes as R^-1.3 to R^-1.6, so steps and drift
       grow.
     - breaks cutoff_trim_step
     - The beta multiplier runs at an inversion coefficient of 0.1 or less.
     - ``bias`` block bench (inversion coefficient), ``trimstep`` bench, ``offset`` bench
       fc_shift_mv.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A fast fall of ``in`` from 0.9 V to 0.3 V leaves gm1's common source near 1 V while
       its ``in`` well drops, about 0.7 V of forward bias.
     - breaks the junction limit in use
     - None yet. The 150 kHz prefilter slows the edge at the well only to about 1 us, and
       the steps bench shows 534 mV at tt and 711 mV at ss_cold, so the case holds.
     - ``steps`` bench, project row step_junction, open in ``signoff/pending``.
   * - S2
     - A 400 mVpp, 1 MHz ripple on ``in`` is rectified by gm_b's dependence on V_SW and
       shifts the average output by about 3.5 mV.
     - breaks offset_trimmed in use
     - The 150 kHz RC ahead of gm1's well cuts the ripple at the well by 16 dB.
     - ``ripple`` bench, project row ripple_shift, on the schematic only. With the drawn
       gm cells and DAC it is not run, and ripple_shift_drawn stands in
       ``signoff/pending``.
   * - S3
     - With ``in`` at 0.9 V, out starting at 0 V forward-biases the buffer's out well
       once its tail turns on.
     - breaks startup_junction
     - A switch on out fought the buffer and was removed. The gate-net decoupling now goes to
       vss, which keeps the pairs' sources down during the ramp: 264 mV at tt. At ss_cold
       the buffer pair still reaches 452 mV.
     - ``startup`` bench with vin_high, project rows startup_settle_high and
       startup_junction_high, the latter open in ``signoff/pending``.
   * - S4
     - Halving C2 moves the cutoff only 13 %, which the trim removes, and leaves a Q of
       0.59 that no row sees.
     - hides a wrong response
     - The trimmed gain at 5 kHz is held to the Butterworth value, and the planted
       capacitor fault halves C1.
     - ``cutoff`` bench shape_5k_db, project row butterworth_5k.
   * - S5
     - The replica gate-bias loops have no stability check.
     - hides an oscillation
     - Does not apply to this design. Each replica is a diode-connected device whose source
       sits on a source follower driven by nf, so no feedback amplifier makes the gate
       biases.
     - The ``tran`` and ``startup`` benches would show a ringing gate net in the output.

Review after the first circuits
-------------------------------

The first circuits met the function at tt. This review simulated each device group's
share of the offset, the DAC's temperature behaviour, another mismatch draw, the
crossings and an ADC sampling transient. Findings R20 to R24 come from a second reading
of the revised plan. A row named here that is not met yet stands in ``signoff/pending``
with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - ff_hot, mid codes: 51.8 dB at 1 MHz. gm1's ``in``-side gate-bulk capacitance moves
       vgp1, about 1 MOhm against 2 pF, and the nf-side device passes it to nf.
     - blocks attenuation_1mhz
     - At least 60 dB on the schematic at every corner, so that the extracted core keeps
       55 dB.
     - ``ac`` bench, row attenuation_1mhz at every corner, vgp1_coupling_db printed.
   * - R11
     - The DAC current is PTAT within 0.3 % while gm_b1 moves about 4 %, so the
       correction moves -19 % at -40 C and +16 % at 85 C against a raw offset that moves
       less than 5 %.
     - blocks offset_trimmed
     - I_DAC from a temperature-flat voltage over a copy of the fc-trimmed rppd string.
       Drawn up and run on its own, not in the macro yet
       (``doc/failures/bias-references-integration.rst``).
     - ``offset`` bench, rows offset_trimmed and offset_tracking (20 samples, 0.6 mV).
   * - R12
     - V_SW0 from a V_SG moves 0.13 to 0.27 V: forward well currents move the offset
       1.19 mV hot, and with ``in`` at vdd - 0.3 V the tails starve cold (cutoff -41.5 %).
     - blocks offset_drift and cutoff_high
     - A flat V_SW0 of 0.08 to 0.10 V from a V/R-type reference. Not in the macro yet, as
       for R11.
     - Rows offset_drift, cutoff_low, cutoff_high and dc_gain at every corner.
   * - R13
     - ss_cold, 1 us ramp: 761 mV on the buffer pair, because its tail runs before its
       sinks.
     - blocks startup_junction
     - The tails of the buffer and of the gm cells come from their sink legs
       (``doc/failures/gm-startup-junction-resize.rst``). The buffer has no MOS capacitor
       with a volt across it.
     - ``startup`` bench, rows startup_junction and startup_junction_high, both ramps.
   * - R14
     - A 1 us fall of ``in`` over the whole range: 634 mV at tt, 711 mV at ss_cold.
     - blocks step_junction
     - A comparator of the ``in`` well against nf pulls both of gm1's gates down
       (``doc/failures/gm1-step-junction.rst``).
     - ``steps`` bench, row step_junction and the settling time after each step.
   * - R15
     - ff: the cutoff search ends on code 0, the 16 codes span only about +/- 24 %.
     - blocks cutoff_trim_found
     - Four pins decoded to 16 taps of a geometric string (R23). Built and taken out again,
       since the filter had no operating point at code 15 with the new gm tail
       (``doc/failures/bias-decoder-code-15.rst``).
     - Rows cutoff_trim_found and cutoff_trim_step at every corner.
   * - R16
     - tt: 4.5 mV one sigma of raw offset, 84 % of it in the buffer's 20 um2 pair, its
       weak-inversion sinks and its mirror.
     - blocks offset_trim_range
     - Buffer input devices of 600 um2 or more with sinks at gm/ID 12 or less, gm cells
       with 800 um2 input devices and four times larger sinks. Done.
     - ``offset`` bench, rows offset_trim_range and offset_trimmed, the offset shares of
       the ``gm`` and ``buf`` block benches.
   * - R17
     - One offset run started 31 ngspice processes and took 91 s, and CI 50 minutes.
     - blocks the CI time
     - One ngspice session a die, codes changed inside it through logic clamps without a
       netlist reload, supply and temperature reached together by one DC sweep.
     - The offset run time and CI time in the README, unit tests of the back end's
       parsing and of its code and condition commands (``tests/test_tester.py``), trim
       searches from a line through two readings (``tests/test_trim.py``). An offset run
       takes about 23 s of CPU, against 15 s (``doc/failures/tester-code-change.rst``).
   * - R18
     - tt, ``in`` at 0.9 V, 2 pF switched onto out at 20 kS/s after a reset to vdd/2:
       418 mV on the buffer's out-side junction.
     - breaks the junction limit in use
     - A 2 pF reservoir on out inside the buffer, with its Miller compensation moved to
       keep 60 degrees.
     - The ADC sampling transient (``make adc``, outside CI) and its rows in
       ``tb/adc.toml``.
   * - R19
     - tt, mid codes: a -40 dB floor from 100 to 300 kHz, where the integrators alone
       give about -47 dB.
     - hides poor rejection of the converter's ripple
     - gm1's gates on separate nets, each fed through 490 kOhm and decoupled alone. A
       driver of both feeds met the row but moved ripple_shift past its limit at ff_hot, and
       was taken out (``doc/failures/gm1-gate-driver-ripple.rst``). At
       ff_hot a floor of -42.8 dB remains, through the gm1 replica node and gm1's common
       source into the nf-side gate (``doc/failures/gm1-stopband-common-source.rst``),
       and is not cut yet.
     - ``ac`` bench, project row stopband (at most -50 dB from 200 kHz to 10 MHz), and the
       plot with the specification's mask.
   * - R20
     - A clamp on gm1's common source holds both devices off after a falling step, and
       the output sits 0.6 V off for about 20 ms while step_junction passes.
     - would freeze the loop
     - A pull-down on the gate net (R14), not a clamp on the source.
     - ``steps`` bench settling time after each step.
   * - R21
     - V_SW0 of 0.12 to 0.15 V still gives about 0.9 mV of hot drift with the larger
       devices.
     - blocks offset_drift
     - V_SW0 at 0.08 to 0.10 V. Not in the macro yet, as for R11.
     - Row offset_drift at every corner.
   * - R22
     - With a flat V_SW0, gm_b1 moves about 10 %, so a flat DAC current no longer tracks
       the raw offset.
     - blocks offset_trimmed
     - Fit the DAC reference's two terms to the raw offset's temperature behaviour. Not in
       the macro yet, as for R11.
     - Rows offset_tracking and offset_trimmed.
   * - R23
     - Four binary bits give a span of 1.68 at 4.5 % steps, short of the 1.85 needed.
     - blocks cutoff_trim_found
     - 16 taps of a string whose segments grow about 4.2 % each. Not in the macro yet, as
       for R11.
     - Rows cutoff_trim_step and cutoff_trim_found.
   * - R24
     - Doubling gm1's devices doubles the gate-bulk capacitance on both sides, and 6 pF on
       vgp1 then gives about 50.6 dB at 1 MHz.
     - blocks attenuation_1mhz
     - Separate gate nets for gm1's two devices with the same DC. Done.
     - Rows attenuation_1mhz and stopband on the extracted core.
   * - R25
     - Passive crossings at 27 C: the cutoff search fails on fc 0 and fc 15, with both
       dice within 3 %.
     - rejects good dice
     - Keep a rail code within half a step or 3 % of cutoff.
     - Row cutoff_trim_found_passives, trim tests.
