Design review
=============

The plan was reviewed before design by reading it against the specification,
with concrete cases worked at the worst corner. Each finding below has a
failing case, a fix, and the test or run that covers it. Severity is S
(serious), M (moderate) or m (minor). A part marked "not built yet" is listed
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 4 28 35

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R1
     - At ss and N = 16 band search can leave 2 to 7 % of frequency error, so
       the divider slips 80 to 340 ps a cycle past a TDC range of about
       80 ps either way. The code averages to zero and the integrator is held.
     - S
     - In ACQUIRE the error is extended by whole slipped divider cycles from a
       Gray-coded divider counter; the integrator is held on saturation only
       in TRACK.
     - Not built yet (sequencer, band_search, model). The logic bench case
       with the largest residual of search, and lock_time.
   * - R2
     - Five binary decisions give one outcome per band, so a target above the
       fastest band ends on an ordinary band and band_fail is never set.
     - S
     - Compare the chosen band with its neighbour and keep the nearer; at an
       end band count once more with the fine code at its rail.
     - Not built yet (band_search, logic_bench). The case of a target above
       the fastest band.
   * - R3
     - With 2.1 to 6.1 GHz at tt the slowest band at ff starts near 3.2 GHz,
       and at ss the top bands overlap by about 13 %.
     - S
     - A range of about 1.9 to 6.4 GHz at tt and a fine range of at least
       10.5 % in every band.
     - dco bench at tt, ss and ff (rows dco_low, dco_high, dco_overlap).
   * - R4
     - A fine step of 0.17 % gives about 4 ps of quantisation jitter through
       the loop's error transfer, most of the 5 ps budget.
     - S
     - A first-order delta-sigma modulator turns the filter's 10 fractional
       bits into the fine code's LSB.
     - rtl/loop_filter.sv and its testbench tb/tb_loop_filter.sv (mean of the
       modulated code); the jitter row waits for the model.
   * - R5
     - At ss the DCO noise is a quarter of a 14 ps TDC bin, so the
       quantisation error is not white and reaches 4.0 ps.
     - S
     - A TDC step of at most 10 ps at ss, and jitter taken from the model's
       edge stream.
     - tdc bench (tdc.step_ps at every corner); the jitter row waits for the
       model.
   * - R6
     - Damping 1 peaks 1.25 dB and two cycles of latency add more; whole-code
       calibration pulses err by 13 % and never trip cal_fail high.
     - S
     - Gains set on the sampled loop with the RTL's latency; calibration by
       64 pseudo-random pulses of 4 LSB, scaled in 32nds.
     - Gains: the loop filter's closed-loop testbench. Calibration is not
       built yet (calibration, model rows bandwidth_low, bandwidth_high,
       peaking).
   * - R7
     - A loop whose fine code never reaches the DCO shows no wander if it
       starts at the right code, and a model compared with runs fitted to the
       same tables cannot disagree.
     - S
     - The transistor run starts with the fine code one LSB off and five TDC
       steps of phase error and lasts 40 reference cycles.
     - loop bench (row lock_typical), and the recorded run with the fine code
       held (doc/notes.rst).
   * - R8
     - Retiming flops launched by the reference edge race the logic's flops
       on the same edge through a clock tree of unknown delay.
     - M
     - The retiming flops capture on the falling edge of ref, 2 ns from the
       logic's edge.
     - analog/tdc.sp, and the tdc bench's clock-to-q (tdc.clk_to_q_ps) at every
       corner; the flow's port constraints are not built yet.
   * - R9
     - TSPC nodes in the TDC float about 2 ns and in the counters about
       1.2 ns, long enough to droop at 125 C.
     - M
     - A keeper on every node that floats for over 300 ps.
     - tdc bench at ss (125 C) at 250 MHz, and the prescaler bench at 125 C
       at every corner; the crossing at ff, 125 C, 0.665 V is not run yet.
   * - R10
     - The first trial band of search runs the prescaler near 2.1 GHz at ss,
       below the 2.7 GHz the bench started from.
     - M
     - The prescaler and counters are benched over the whole DCO range.
     - prescaler bench (row prescaler_count, from the slowest band).
   * - R11
     - lock_detect restarts the loop on a fine rail before the loop filter's
       band step can act, so a supply drift costs a full relock.
     - M
     - A rail goes to the loop filter first; loss of lock only at an end band
       or after 64 cycles without a cleared rail.
     - Not built yet (lock_detect, band step, logic_bench).
   * - R12
     - With N = 15 (S = P) the modulus control can fall to divide-by-4 for an
       instant at the reload, so the loop locks at 14 with LOCKED set.
     - M
     - The modulus control is held at divide-by-5 through the reload.
     - prescaler bench, all five ratios at the fastest band at every corner
       (row prescaler_count).
   * - R13
     - A warm start with GAIN = 0 never locks and raises nothing.
     - M
     - GAIN outside 12 to 80 is refused and sets write_error.
     - tb/tb_registers.sv (refused values).
   * - R14
     - A 30-minute settling run, repeated characterisation and faults that
       rerun loop rows take CI to about 70 minutes.
     - S
     - A 5 ps maximum step with trap, the fewest devices in the samplers and
       retiming flops, the two-run form if 40 cycles would exceed 30 minutes,
       and circuit faults aimed at block benches.
     - Bench CPU times in doc/notes.rst.
   * - R15
     - "Top code" was ambiguous.
     - m
     - A higher band code gives a higher frequency.
     - dco bench (fails when either code is not monotonic).

Second review
-------------

A second reading of the plan and the specification found three more cases.
Each was worked against the design as built; the last column says what covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 28 33

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - C1
     - With a 300 ps divider pulse, a divider edge that leads the reference by
       1 ns has ended before the reference samples the line, so every tap
       reads the idle level and the code says late. Acquisition then pushes
       the wrong way over most of the 4 ns of starting phases.
     - S
     - The counters hold div_clk high for prescaler cycles 0 and 1, about
       2 to 2.9 ns of the 4 ns period, so a divider edge up to that much
       early reads early, and one up to the rest of the period late reads
       late. In ACQUIRE a saturated
       code will take its sign from divider counts on both reference edges.
     - tdc bench rows tdc_early_code and tdc_late_code (1 ns early reads 16,
       1 ns late reads 0) at every corner. The ACQUIRE rule and the model's
       cold starts over the whole 4 ns are not built yet (sequencer, model).
   * - C2
     - A band step at a fine rail while locked moves the integrator by the
       learned step, which a 64-cycle count knows only to 9 LSB. The residue
       saturates the TDC within three cycles, TRACK holds the integrator,
       and four saturated codes declare loss of lock.
     - M
     - After a band step the filter uses the count-extended error with the
       integrator running, and loss detection on saturation is held off,
       until the TDC leaves saturation.
     - Not built yet (band_step, lock_detect); the logic bench will drift
       across a band while locked in both directions.
   * - C3
     - After a power-down the divider restarts at an arbitrary phase, and the
       TDC covers about 160 ps of the 4 ns, so most warm starts saturate; the
       tracking gear pulls in about 11 ps a cycle while loss of lock fires
       after four saturated codes.
     - S
     - The DCO starts one reference cycle before the divider is released, and
       a warm start runs the acquisition gear for its first 16 codes. A warm
       start whose TDC saturates will run ACQUIRE from the stored codes
       before loss detection is armed, and a later loss restarts cold.
     - The acquisition gear at warm start: tb/tb_goujon_logic.sv. With the
       divider released on a reference edge, its first compared edge comes
       a fixed 0.76 ns after the reference at tt (the loop bench's start
       run), still far outside the TDC's range; the loop bench moves the
       reference so that it starts five TDC steps from lock, so a saturated
       warm start is not run on transistors. Random phases and stale codes
       are not built yet (sequencer, logic_bench).
