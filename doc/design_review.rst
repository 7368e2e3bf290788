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
     - logic bench cases largest_residual_tt, _slow and _fast (about 3 % of
       frequency left by search), and the model bench's lock_time at every
       corner.
   * - R2
     - Five binary decisions give one outcome per band, so a target above the
       fastest band ends on an ordinary band and band_fail is never set.
     - S
     - Compare the chosen band with its neighbour and keep the nearer; at an
       end band count once more with the fine code at its rail.
     - logic bench cases band_fail_above_top, band_fail_below_bottom and
       the targets just beyond either end band's rail (band_fail set, no
       lock, no restart).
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
     - tdc bench (tdc.step_ps at every corner, 8.25 ps at ss), and the
       model's jitter from its edge stream. In the sign-off run of commit
       08e99d8 the ss jitter with every noise source on is 2.64 ps (an
       estimate, N = 16) against 2.40 ps noiseless, so the noise whitens
       the quantisation little; each source alone gives 2.42 to 2.66 ps
       (doc/phase_noise.png, design notes, "Noise in the model").
   * - R6
     - Damping 1 peaks 1.25 dB and two cycles of latency add more; whole-code
       calibration pulses err by 13 % and never trip cal_fail high.
     - S
     - Gains set on the sampled loop with the RTL's latency; calibration by
       64 pseudo-random pulses of 4 LSB, scaled in 32nds.
     - Gains: the loop filter's testbench (sampled loop at 0.4, 1 and 2.5
       times nominal). Calibration: logic bench cases
       calibration_fails_at_0.3_times, calibration_fails_at_3_times,
       calibration_at_0.4_times and calibration_at_2.5_times, and the model
       bench's bandwidth_low, bandwidth_high and peaking at every corner.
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
       corner; flow/goujon_logic.sdc takes tdc_q from the falling edge.
   * - R9
     - TSPC nodes in the TDC float about 2 ns and in the counters about
       1.2 ns, long enough to droop at 125 C.
     - M
     - A keeper on every node that floats for over 300 ps.
     - tdc bench at ss (125 C) at 250 MHz, and the prescaler bench at 125 C
       at every corner; the tdc bench at the crossing at ff, 125 C, 0.665 V
       (make crossings), where the prescaler bench is not run yet.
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
     - logic bench cases drift_100us_up and drift_100us_down on the tt,
       slow and fast descriptions (band steps, no loss of lock), and
       drift_beyond_top_band and drift_beyond_bottom_band (loss of lock at
       an end band).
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
     - tb/tb_registers.sv and the logic bench case refused_writes_tt.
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
       late. In ACQUIRE a saturated code takes its sign from divider counts
       sampled on both reference edges.
     - tdc bench rows tdc_early_code and tdc_late_code (1 ns early reads 16,
       1 ns late reads 0) at every corner. The ACQUIRE rule: the model
       bench's cold starts from 32 phases across the 4 ns at each ratio
       (lock_time at every corner) and the logic bench's cold starts on the
       tt, slow and fast descriptions.
   * - C2
     - A band step at a fine rail while locked moves the integrator by the
       learned step, which a 64-cycle count knows only to 9 LSB. The residue
       saturates the TDC within three cycles, TRACK holds the integrator,
       and four saturated codes declare loss of lock.
     - M
     - After a band step the filter uses the count-extended error with the
       integrator running, and loss detection on saturation is held off,
       until the TDC leaves saturation.
     - logic bench cases drift_100us_up and drift_100us_down (tt, slow and
       fast) and drift_40us on tt and slow. A drift of one fine range in
       40 us on the fast description loses lock (drift_40us_up_fast and
       drift_40us_down_fast, listed misses in tests/misses.txt).
   * - C3
     - After a power-down the divider restarts at an arbitrary phase, and the
       TDC covers about 160 ps of the 4 ns, so most warm starts saturate; the
       tracking gear pulls in about 11 ps a cycle while loss of lock fires
       after four saturated codes.
     - S
     - The DCO starts one reference cycle before the divider is released, and
       a warm start runs the acquisition gear for its first 16 codes. A warm
       start whose TDC saturates runs ACQUIRE from the stored codes before
       loss detection is armed, and a later loss restarts cold.
     - The acquisition gear at warm start: tb/tb_goujon_logic.sv. With the
       divider released on a reference edge, its first compared edge comes
       a fixed 0.76 ns after the reference at tt (the loop bench's start
       run), still far outside the TDC's range; the loop bench moves the
       reference so that it starts five TDC steps from lock, so a saturated
       warm start is not run on transistors. Random phases and stale codes:
       the logic bench's warm_start and warm_start_stale cases, and the
       power_down cases (power-down while locked, then a warm relock).

Review of the first transistor loop
-----------------------------------

The netlists, the benches, the design notes and a clean-clone run of the whole
sign-off on a second machine were read once the loop first locked on
transistors at every corner. Each case below was repaired in the work that
followed it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 28 33

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - D1
     - The loop bench took each corner's TDC step from constants copied out
       of the tdc bench, so a changed TDC left its phase step and its gain
       stale.
     - M
     - The model and loop benches share one script (benches/pll.sh). The
       loop bench measures the TDC's stage delays (its step), the N = 14
       codes and the fine step in its own run, and the model bench the whole
       TDC transfer.
     - The loop bench's printed tdc_step_ps, fine_step_pct and gain_code at
       every corner.
   * - D2
     - The fine step fell from 0.375 % at code 0 to 0.125 % at code 63 at
       tt, because the fine drive sped one stage of three through a shared
       input pair. One LSB then moved the divider edge by up to three TDC
       steps, and the loop gain moved threefold with the code.
     - S
     - Every fine weight drives all three stages through its own input
       pairs, so the frequency is linear in the added drive, with a fine
       range of 10.5 to 12 %.
     - Rows dco_fine_lsb_max (at most 0.19 %) and dco_fine_lsb_min (at
       least 0.13 %) at every corner, and the model's
       quantisation_jitter_ps.
   * - D3
     - The logic's band outputs drove up to 2.2 pF of switch gates, hidden
       by ideal bridges in the loop bench.
     - M
     - Local band drivers inside the dco, three stages a bit.
     - analog/dco.sp: a band input presents 0.48 fF of gate and a fine
       input 0.12 to 1 fF (device comments); the loop bench drives them
       through the logic's bridges.
   * - D4
     - Ratios 12 to 14 were counted only above the slowest band, where the
       first trial band of search runs at ss.
     - M
     - All five ratios counted from the slowest band at fine 0 at every
       corner and temperature.
     - prescaler bench (row prescaler_count).
   * - D5
     - The loop's wander moved 11 ps with the charge tolerance against a 5 ps
       TDC step.
     - M
     - The loop's figures at half the maximum step are recorded once at tt,
       as the transistor run's numerical spread, and every new measurement
       states its own scatter against its figure.
     - doc/notes.rst, "Closed loop": at a 3 ps step the tt wander moved
       from 19.57 to 26.09 ps. The DCO's impulse sensitivity scatters by
       3.1 to 8.0 % of the kicks' shift at tt, ss and ff against a 20 % gate
       (DCO phase noise). The dco bench's cut holds differ from the former
       by 2.0 to 2.3 % of a fine step rms (CPU budget). The tdc_mismatch
       search ends at a 2.1 ps bracket (TDC mismatch). A 10 ppm change of
       the DCO table moves step_error_pct by up to 9 points, since it
       decides the cycle a code change lands in (Model against
       transistors).
   * - D6
     - GAIN read back what was written, so a calibrated gain could never be
       stored, and the nominal gains were set for 0.7 code per LSB against
       a measured 1.3 at tt.
     - S
     - GAIN reads the gain in use, which calibration writes; the nominal
       gains are set for 1.3 code per LSB; the loop bench's warm start
       writes the gain its characterisation measures.
     - The model bench's bandwidth after a warm start with stored codes and
       gain at every ratio and corner, and the logic bench's power_down and
       stored-start cases.
   * - D7
     - One device a binary weight, with 15 mV of threshold offset whatever
       its size, made the fine code's step at 31 to 32 run backwards in
       about a fifth of mismatch seeds.
     - S
     - Every fine weight built from repeated instances, 1, 1, 1, 2, 4 and 8
       units a stage for weights 1 to 32, as few as keep the fine code
       monotonic with its largest step at most 0.30 % over the seeds run.
       The band bank keeps one switch a node a bit: the same seeds gave
       its carries no backstep and at least 49.9 % overlap.
     - The dco_mismatch bench: 25 fixed seeds at tt, ss and ff, each
       stepping the lock codes of N = 12 to 16, the fine carry 31-32 and a
       band carry, with rows dco_mismatch_backsteps (none) and
       dco_mismatch_fine_lsb_max (at most 0.30 %). Schematic: no backstep and
       no listed miss at any corner, largest step 0.273 % at tt, 0.266 % at
       ss and 0.282 % at ff, for 4.3, 3.8 to 4.2 and 8.1 CPU-minutes
       (doc/notes.rst, DCO mismatch). At the crossing of ss and -40 C
       three seeds read steps of -2.5 to -15 % at the run's first pair of
       codes, most likely the ring's start-up, not yet analysed (Crossings).
   * - D8
     - A characterisation shared with the loop bench and a larger DCO would
       take the ff loop bench to its 40-minute time-out.
     - M
     - The loop bench reruns only what its run needs, ff takes the two-run
       form, and the bench's time-out is three times its recorded wall time.
     - The loop bench's times at each corner in doc/notes.rst.
   * - D9
     - A clean clone on a second machine ran every bench 1.5 to 1.65 times
       slower and the ff loop bench timed out.
     - S
     - A CPU budget for CI of 100 CPU-minutes, about 20 a corner for the
       transistor loop and 4 for each characterisation, and no time-out
       tighter than three times a bench's recorded wall time.
     - The CPU and wall time of .ci/run and of each bench in doc/notes.rst.
   * - D10
     - The datasheet drew an ff 62.5 MHz sideband margin from one
       behavioural run and called the built flow unmeasured.
     - m
     - Sidebands tied to the fine code's pattern; flow figures and setup
       miss entered.
     - Datasheet: Spurs and sidebands, Area.
