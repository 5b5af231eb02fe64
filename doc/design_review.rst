Design review
=============

The plan was reviewed before any circuit was drawn, and once more afterwards by reading the plan and the
specification. Each finding below is a failing case that the reviewers worked by hand. The table gives its severity,
the fix that the design carries, and the run or test that covers it. A key in the last column that has no colon is a
row of ``signoff/pending``, which stands until that test exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 15.125 a carry-based modulus averages 15.25, and a 16-code move makes a runt whose count depends on the
       corner.
     - high
     - The interpolator only moves to earlier phases, at most four codes a DCO cycle, and the counter counts n+1 in
       every count in which the code moves. fdiv is near 50% duty.
     - ``divider`` bench, row ``fractional_division`` at every corner
   * - R2
     - At grid channels a one-step dither never carries, so the detector gain follows the ring noise and the
       bandwidth leaves 0.7 to 1.4 MHz.
     - high
     - Gain trim sets KP·K_DCO and gain adaptation holds the loop gain from the lag-1 autocorrelation of early/late.
     - ``model_gain_adapt`` (pending)
   * - R3
     - The bandwidth formula ignored the loop latency, and the acquisition gear was near instability.
     - high
     - The filter is clocked by ref_d, so the DAC moves within the cycle of its decision (one cycle of latency).
       Gains are set from the discrete-time model.
     - ``tests/test_model.py`` (latencies 0, 1 and 2)
   * - R4
     - The tuning range missed 600 MHz at the fast corner and 800 MHz at the slow corner.
     - high
     - K_DCO near 160 ppm an LSB, band steps under 15%, range sized from a ring swept at the crossings.
     - ``dco`` bench at every corner, crossings run in the DCO datasheet
   * - R5
     - Band search stranded channels, and 16.0 did not fit a 4-bit integer field.
     - high
     - One more window on the neighbouring band, a preset window of 64 to 959, and a 5-bit integer field.
     - 5-bit field in ``pll_frac_accum``; band search is ``logic_band_search`` (pending)
   * - R6
     - The lock detector missed cycle slips, and a channel change did not relock.
     - high
     - Lock also needs a 1024-cycle monitor count, and every N.f write restarts from a preset.
     - ``logic_lock_detect`` (pending)
   * - R7
     - A bench started 16 LSB and 300 ps off cannot settle in 70 cycles.
     - high
     - The loop bench starts 2 LSB and about 100 ps off, its length comes from the model of the same sequence, and it
       fails if its window starts before the model's settling cycle.
     - ``loop`` bench, row ``lock_typical``
   * - R8
     - CI came to about three times its estimate.
     - medium
     - The loop bench measures only the DCO at its band, and each bench prints its run time.
     - run times printed by every command bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - fdiv runs free before acquisition, so the loop can start up to 10 ns off while the model starts at 300 ps.
     - high
     - The counter is held in reset at every preset and released from a reference edge. The model's cold start
       begins from the worst remaining error.
     - ``logic_sequencer`` and ``model_cold_start`` (pending)
   * - S2
     - A supply rise after calibration moves the DCO by more DAC codes than the preset window leaves.
     - high
     - The DAC span and band steps are sized so that every preset keeps room for the drift over supply and
       temperature, and the preset window is set from that drift.
     - ``logic_gain_trim`` (pending)
   * - S3
     - If the interpolator moves in the count of the strobe while the counter applies the modulus to the next count,
       the edge jumps by a DCO period on channels whose step alternates.
     - high
     - A target and a modulus loaded at the same strobe act in the count in which that strobe falls.
     - ``divider`` bench, off-grid channel 12 + 1/64
   * - S4
     - A step of 32 codes reads as 0 in a 5-bit field, so 15 + 63/64 divides by 15.48.
     - high
     - The step keeps its carry (0 to 32), the counter counts n+1 whenever it is not zero, and the interpolator
       moves (32 − step) mod 32 codes. Negative steps come with the self-test and dither.
     - ``divider`` bench channel 15 + 63/64, ``tests/test_rtl_model.py``; negative steps ``logic_bist`` (pending)
   * - S5
     - On off-grid channels the truncation pattern lowers the lag-1 autocorrelation, so gain adaptation cuts the
       bandwidth to tens of kilohertz.
     - high
     - Measure the loop gain by correlating decisions with a small known DAC perturbation, and report the bandwidth
       as the worst over on-grid and off-grid channels.
     - ``logic_gain_adapt`` (pending)
   * - S6
     - With the overlap just met, gain trim can alternate between two bands for ever.
     - medium
     - After one band move that is also rejected, keep the band whose preset lies nearer mid code.
     - ``logic_gain_trim`` (pending)
