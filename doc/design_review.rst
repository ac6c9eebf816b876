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
       with ``in`` at 0.3 V, and the project rows at vdd - 0.3 V.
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
       centred, and a rail code or a residue above one step is a failure.
     - ``tests/test_trim.py`` (offsets of 0.1, 0.49, 0.51 and 0.9 code of both signs,
       beyond full scale, swapped DAC sign, garbled readings), ``offset`` bench residue.
   * - R5
     - The gate net of gm1 carries ``in`` to nf through the gate-bulk capacitances at
       1 MHz.
     - breaks attenuation_1mhz
     - One gate net per pair with 2 pF of local decoupling, and a 150 kHz RC ahead of gm1's
       well. This holds 59.9 dB at tt but gives 51.8 dB at ff_hot.
     - ``ac`` bench prints vgp1_coupling_db and nf_1mhz_db beside atten_1mhz_db; the row is
       open in ``signoff/pending``.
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
     - Not yet covered, the model bench is not built.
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
     - ``ripple`` bench, project row ripple_shift.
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
