Design notes
============

Each entry gives the symptom, its cause, the fix and the run that showed it.
Figures come from schematic simulations in ngspice 45 with the ASAP7 BSIM-CMG
models unless an entry says otherwise. No analog block is extracted from a
layout, and the logic's timing and power come from its routed layout (Logic flow).
CPU times are ngspice's own analysis times on the development machine, which
carried other simulations at the same time, so they are upper bounds.

Sizing tables
-------------

``make tables`` sweeps one fin of nmos_lvt and pmos_lvt at L = 20 nm and
40 nm (gm/ID, gm, gds, Cgg and fT against VGS at VDS = VDD/2) and the delay of
one inverter (equal n and p fins, 1 to 16) into 0.5 to 20 fF, at tt, ss and
ff, into build/tables/. Against tt, an inverter is about 1.42 times slower at
ss (0.665 V, 125 C) and 0.70 times as slow at ff (0.735 V, -40 C). Device
comments in analog/ cite these tables as (table, corner, length, fins).

Loop filter logic
-----------------

Gains. The loop latency is one reference cycle: the TDC samples on edge k,
the logic takes tdc_q on edge k+1 without an input register, and the fine
code leaves on that edge. The sampled loop is
L(z) = G z^-1 (alpha + rho z/(z-1))/(z-1), with G = 1.3 code per LSB at
nominal (a 0.167 % fine step and the 5.14 ps TDC step at tt). Gains are in
2^-14 LSB per TDC code at GAIN = 32, so that rho keeps about 2.5 % resolution
at GAIN = 13. The bandwidth (-3 dB of L/(1+L)) and the peaking below were
computed by test_gain_design in tb/tb_loop_filter.sv (``make test-logic``),
which evaluates L on 25000 frequencies up to 125 MHz with the filter's own
coefficients and checks stability from the decay of the loop's impulse
response. They come from the sampled-loop equation, not from a simulation
of circuits.

.. list-table::
   :header-rows: 1

   * - Gear
     - alpha
     - rho
     - 0.4 G
     - 1.0 G
     - 2.5 G
   * - tracking
     - 1224
     - 24
     - 2.40 MHz, 2.22 dB
     - 5.50 MHz, 1.16 dB
     - 18.5 MHz, 0.60 dB
   * - acquisition
     - 2448
     - 120
     - 5.50 MHz, 2.80 dB
     - 14.5 MHz, 1.59 dB
     - 49.2 MHz, 3.76 dB

After calibration the tracking gear runs at 5.50 MHz and 1.16 dB at 0.4 G
(GAIN 80) and 5.59 MHz and 1.15 dB at 2.5 G (GAIN 13). The acquisition gear
is stable up to 3 times nominal G and unstable at 5 times. rho = 6/4096
was chosen over 7/4096 (1.36 dB) to keep the peaking margin; alpha then sets
5.5 MHz.

Acquisition. After search the error is extended by whole slipped cycles:
a Gray counter on div_clk is sampled on both edges of ref_clk through
two-flop synchronisers, a window runs from one falling reference edge to the
next, and each window with more or fewer than one divider edge adds or
takes 512 codes. A saturated code says only in which half of the cycle the
divider edge lies (from the two samples), so it is given a weight of 8 to
256 codes with that sign. The weight halves at every crossing of the half
boundary and doubles after 16 saturated codes on one side; it starts at 256
after search and at 8 from a warm start. ACQUIRE ends after 16 codes within
3 of zero with no slip. A Python sketch of this loop (not kept) was used to
choose the rule: with a constant weight of 8 the integrator wound up while
the phase crossed the 4 ns, and many starts never locked; with halving alone
the weight fell to 8 while the frequency was still off and some starts took
over 400 cycles.

Results of tb/tb_goujon_logic.sv (behavioural loop: ideal DCO linear in
band and fine, divider pulse of 8 to 10 DCO cycles, 100 ps divider delay,
TDC on the real pulse; no noise). Cold start from the CTRL write to locked,
every ratio at three phases: at most 650 cycles with the tt, ss and ff steps
and gains (5.14, 8.25, 3.75 ps; G = 1.3, 0.8, 1.8), against the
specification's 1250. The transistor-run replica (warm start, fine code one
LSB low, first compared edge five TDC steps early, 40 cycles) gives at most
37.3, 19.9 and 35.0 ps of peak-to-peak lead over the last 32 cycles against
the 50 ps of lock_typical, over five fractional target codes.

Calibration. 64 pulses with pseudo-random signs s (the LFSR seed gives 32
positive of 64) are applied on the fine code about lock: a half step of
a s first, then a pulse of -2a s, and the two half steps of neighbouring
pulses back to back, so that the phase moves between -aG and +aG codes.
Every step lasts two cycles. A half step is 2 LSB in both cycles until a
code saturates, then 2 LSB in the first cycle only, then 1 LSB in the first
cycle, so that the swing falls from 4G to 2G and G codes; a sign keeps its
level from the half step before its pulse to the half step after it. Each
pulse is read with the half step after it, as the change of phase from the
reading before the pulse to the reading after the half step, correlated
with its sign. G is the sum of those changes over the correlated code
change actually applied in the same four cycles (the fine output against
the integrator at the start), so that the delta-sigma's, the dither's and
the loop's own code changes count where they act. A change with a
saturated end is left out. The last cycle of every half step runs without
the loop's proportional path. During CALIBRATE the delta-sigma gets a
zero-mean dither of half an LSB, since with a constant pattern the phase
sat at the same fractions of a TDC step and whole-code readings were
biased. The scale 32 G_nominal / G is found in quarters. Outside 0.36 to
2.72 times nominal G, cal_fail is set and GAIN 32 kept; otherwise GAIN is
the scale rounded and held to 12 to 80. CALIBRATE takes 274 cycles.

Calibration bias. Symptom: on the model the estimate of G read 9.5 % low at
every gain from 0.4 to 3 times nominal (tt description, 150 ps divider
delay), so cold starts calibrated to GAIN 35 to 36 where 32 was right (58 to
63 for 53 on the slow description, 24 to 25 for 23 on the fast), 2.8 times
nominal calibrated to GAIN 13 and only 2.9 times failed. tb_goujon_logic,
with a 100 ps divider delay and no code delay, read 3 % low at nominal and
9 % low at 3 times, where the old thresholds (0.35 and 2.55) had been
fitted. Cause, in three parts. First the divider's delay: the code delay
and the divider's delay (a share d of a cycle, 6.25 % on the model at tt)
put the end of each code's cycle after the divider's counting edge, so it
shows in the next reading, and a first difference across a pulse of 4 with
half steps of 2 on either side reads 4 - 6d, low by 1.5 d. Second, the
loop's own correction during a pulse: once the first was removed the
estimate read 3 to 4 % high at 2.5 and 3 times nominal, because the code
the proportional path sets in the last cycle of a reading answers the
pulse and loses d of its effect to the next reading; at those gains the
loop also cancels about half of each pulse, which doubled the spread.
Third, saturation: at 3 times nominal a 4 LSB pulse swings the phase by
up to 7.8 codes, most readings saturate and are left out, and one level of
2 LSB pulses still saturated after two-cycle steps were introduced. Fix:
each pulse is read with the half step after it, so the share the pulse
gains from the half step before equals the share it loses to the one
after, and d cancels whatever the delay; the last cycle of every half
step has no proportional path, so the code whose effect leaks carries no
answer to the pulse; steps last two cycles, which doubles the signal at
low gain, where the TDC's quantisation sets the spread, for 130 more
cycles of CALIBRATE; and a third pulse level keeps 3 times nominal in
range. Slowing the whole loop during calibration instead (a quarter of
the tracking gear's alpha and a twelfth of its rho) let the phase wander
into saturation and made the estimate far worse at both ends. Run: a
scratch build of the model with the logic's internals readable (not
kept), cold starts at N = 14 from 64 seeded phases on the tt description
with its TDC step divided by the gain multiple, estimate over true G:

.. list-table::
   :header-rows: 1

   * - G / G_nominal
     - mean after the fix
     - standard deviation
     - lowest, highest
     - mean before (16 starts)
   * - 0.3
     - 0.992
     - 3.5 %
     - 0.925, 1.099
     - 0.935
   * - 0.4
     - 0.999
     - 2.2 %
     - 0.951, 1.042
     - 0.909
   * - 1.0
     - 0.997
     - 1.2 %
     - 0.969, 1.022
     - 0.905
   * - 2.5
     - 0.998
     - 1.2 %
     - 0.976, 1.031
     - 0.902
   * - 3.0
     - 1.005
     - 1.7 %
     - 0.967, 1.045
     - 0.901

With divider delays of 105 and 210 ps the means at 0.4 and 2.5 times
nominal stay within 0.3 % of these and the deviations under 2.6 % (lowest
0.929 at 0.4 times). The thresholds, 0.36 and 2.72 times nominal, lie 10 %
and 9 % beyond the specification's 0.4 and 2.5, four deviations or more.
On the logic bench (model) cold starts then read GAIN 31 to 33 on the tt
description (32.0 expected), 52 to 56 on the slow (53.3) and 22 to 24 on
the fast (22.9) at every ratio from 32 phases; 0.4 and 2.5 times nominal
calibrate from 64 phases at N = 12, 14 and 16 (GAIN 76 to 80 and 12 to 13)
to 5.57 and 5.60 MHz at N = 14, and 0.3 and 3 times fail from as many.
tb/tb_gain_cal.sv sees 0.3 and 3 times fail and 0.4 to 2.5 calibrate, and
tb/tb_goujon_logic.sv's cold starts now read within 3 % of its expected
GAIN. The model's own case calibration_0.4_times_gain expected GAIN 80,
the low reading held at the register's limit; it now accepts 76 to 80, as
the estimate there reads 79.

Warm start. A warm start that reads four saturated codes among its first 16
runs ACQUIRE from the stored codes; one or two do not. Symptom: with the
target code 0.4 LSB above the nearest code (1.4 LSB from the start) the
transistor-run replica touched code 0 once, entered ACQUIRE, and the weight
of 256 swung the phase by 600 ps (956 ps of wander). Fix: four saturated
codes, and a warm acquisition that starts at the lowest weight.

Band steps. A fine code at a rail for 16 cycles in TRACK (in ACQUIRE, the
integrator at its clamp) steps the band and moves the integrator by the
step learned in search, 9.375 codes per count of difference between the
chosen band and its neighbour, each count known to one. Until eight codes
lie within 3 of zero the filter then uses the count-extended error in the
acquisition gear, and loss on saturation is held off. A DCO drifting by
0.004 LSB a cycle steps the band both ways without a loss in the bench.

``make reset-test`` runs tb/tb_reset.sv in Icarus with every input unknown
before reset and prints reset_unknowns = 0. ``make synth-logic`` gives 8179
Yosys cells (generic gates, before mapping to the kit's cells), with no latch.

Targets just beyond an end band. Symptom: with the N = 16 target 0.3 %
above the rail of band 31, search passed from all 16 phases, ACQUIRE sat at
the rail until its limit of 2048 cycles and restarted cold, 64 times in
12000 cycles, and band_fail never rose; 1 % beyond the rail, band_fail rose
in 9 runs of 16 after 28 restarts (logic bench, cases
band_fail_just_beyond_top_rail and band_fail_beyond_top_rail, model, before
the fix). Cause: the count with the fine code at the rail is known to one
divider edge, 1.56 % over a window of 64 cycles, and it passed when it
equalled the target. Fix: the rail is counted over two windows and passes
only when its count is above the target (below it at band 0), which places
the rail beyond the target. A target less than 0.8 % (about 5 codes) inside
an end band's rail may now be refused, and the search still ends within
576 cycles. An acquisition that reaches its limit pinned to an end band's
rail now sets band_fail and holds in SEARCH (STATUS shows SEARCH again), so
it cannot restart without end. The rail alone is not judged earlier,
because near a rail the phase needs long at the rail to come back after
the pull-in: with the target at fine 58 of band 31, a rule of 16 cycles at
the rail in ACQUIRE set band_fail in 10 starts of 32. Run: the logic
bench's band_fail cases (eight targets beyond the end bands, and the DCO
stepped by 4 % during ACQUIRE at either end) set band_fail in every run with
no restart, and targets at fine 58 of band 31 and fine 5 of band 0 lock
from 32 phases. tb/tb_band_search.sv and tb/tb_goujon_logic.sv took their
end-band targets from fine 60 and 3 (0.5 % inside the rail, where either
answer is now right) to 58 and 5, and added targets 2 codes beyond.

Override in SETTLE and SEARCH. CTRL's override bit was ignored in SETTLE
and SEARCH, so a search that had failed could be left only by a restart or
by clearing enable. Both states now pass through IDLE to OVERRIDE
(tb/tb_sequencer.sv).

Known limits. A cold start runs at GAIN 32 until calibration. The C++
model's TDC must put the divider pulse's falling edge on the late taps (ones
at the high end of tdc_q), as the transistor TDC does; a code counted onto
the low taps reads as an unsaturated code near 8. CALIBRATE now takes 274
cycles where the plan's lock budget gives 128, so a cold start at ss is
budgeted at about 1180 cycles against the specification's 1250; on the
model's descriptions the worst cold start took 3.47 us (868 cycles) and
one ending in band 0 through the rail count 4.27 us (1068 cycles).

Divider reset with the DCO stopped. Symptom: the counters' first output came
at an arbitrary phase after a warm start (the 10-cycle transistor run needed
a reference step of 1.5 ns to put the first compared edge five TDC steps
early). Cause: the counters' reset is synchronous to their own clock, and the
logic released div_rst on the same edge that started the DCO, so the reset
never saw a clock. Fix: dco_en rises one reference cycle before div_rst falls
(rtl/sequencer.sv; tb/tb_sequencer.sv, tb/tb_goujon_logic.sv and
tb/cosim_smoke.sp check it).

Logic tool notes. Icarus 13 shares an automatic task's frame between the
forks it starts in one time step, so two divider pulses forked in one cycle
both took the second's time and an edge was lost; the bench plays its edges
from queues in one process. ``small`` is a Verilog keyword. A missing .vvp
makes ngspice's d_cosim hang rather than fail, so the make rule of the
smoke test depends on the .vvp. d_cosim's outputs
read zero until about 61 ps after t = 0. Icarus 13's $isunknown returned 1 on
a fully known concatenation; the testbench uses a reduction XOR compared with
x instead.

Logic bench
-----------

``signoff sim signoff/goujon.toml logic`` runs benches/logic.sh, a command
bench with no corners. It rebuilds the model if its logic or sources
changed (``make model``), runs every case folder of tests/cases/logic
through tests/model_cases.sh, the runner of the model's own cases, and
then the Icarus reset test (``make reset-test``). It prints two figures:
failures, the cases that failed and are not listed in tests/misses.txt,
and reset_unknowns from tb/tb_reset.sv. A case lists the command's
arguments, the lines its output must hold (``contains``) and bounds on
numbers (``bounds``, ``NAME <= X`` or ``NAME >= X``). A missing model or
tool, a crash, a runner that ends without its summary or a reset test
without its line counts every case as failed, or drops reset_unknowns, and
the script exits non-zero. Listed misses are printed and not counted.

The cases run on synthetic descriptions written by
tests/cases/logic/generate.sh. Each DCO has 32 bands and a fine step of
exactly 0.167 % a code, exponential in code, so the loop gain G is the same
at every code and band. The TDCs are ideal.

.. list-table::
   :header-rows: 1

   * - Description
     - DCO, band 0 fine 0 to band 31 fine 63
     - TDC step
     - Divider delay
     - G (code per LSB)
   * - tt
     - 1.945 to 6.329 GHz
     - 5.14 ps
     - 150 ps
     - 1.30, nominal
   * - slow
     - 1.349 to 4.417 GHz
     - 8.57 ps
     - 210 ps
     - 0.78, 0.6 times
   * - fast
     - 2.634 to 9.038 GHz
     - 3.67 ps
     - 105 ps
     - 1.82, 1.4 times

Other folders scale the tt DCO so that a ratio's target falls at a chosen
band and fine position (beyond the rails for band_fail), or scale the tt
TDC step for 0.3, 0.4, 2.5 and 3 times nominal G. Results on the logic of
this branch, model, from ``signoff sim signoff/goujon.toml logic``:

.. list-table::
   :header-rows: 1

   * - Cases
     - Expectation
     - Result
   * - cold_start_{tt,slow,fast}_n12 to n16, 32 seeded phases each
     - IDLE SETTLE SEARCH ACQUIRE CALIBRATE TRACK, lock within 5 us, no
       flag or restart, GAIN within 8 % of 32 G_nominal / G
     - pass; worst lock 3.47 us (slow, N = 16); GAIN 31 to 33, 52 to 56,
       22 to 24
   * - largest_residual_{tt,slow,fast}
     - the N = 14, 16, 12 target 18 codes above the middle of a band, where
       the search's counts, one high, keep that band; search left at least
       2.8 %, lock within 5 us
     - pass; 2.93, 3.04, 2.96 % left, worst lock 3.29 us
   * - ratio_change_tt_12_to_16, 16_to_12, 14_to_15, 15_to_13,
       ratio_change_slow_16_to_12
     - a cold restart and relock within 5 us, no flag
     - pass; at most 3.18 us
   * - band_fail_above_top, below_bottom, slow_above_top,
       fast_below_bottom (5 % beyond), beyond_top_rail,
       beyond_bottom_rail (1 %), just_beyond_top_rail,
       just_beyond_bottom_rail (0.3 %), 16 phases over 12000 cycles
     - band_fail in every run, no lock, no restart
     - pass, all in SEARCH
   * - band_fail_top_lost_in_acquire, band_fail_bottom_lost_in_acquire
     - the DCO moved 4 % away during ACQUIRE at an end band: band_fail, no
       restart, back in SEARCH
     - pass
   * - band_kept_inside_top_rail, inside_bottom_rail (fine 58 of band 31,
       fine 5 of band 0)
     - lock without band_fail from 32 phases
     - pass; worst lock 4.27 us (band 0, through the rail count)
   * - calibration_fails_at_0.3_times, at_3_times; calibration_at_0.4_times,
       at_2.5_times; bandwidth_at_0.4_times, at_2.5_times
     - cal_fail and GAIN 32; no cal_fail, GAIN 76 to 80 and 12 to 14;
       bandwidth 4 to 8 MHz
     - pass; GAIN 78 to 80 and 13; 5.57 and 5.60 MHz
   * - frequency_step_tt_0.03, minus_0.03, 0.002
     - lock_lost, sticky until a one in STATUS bit 1 (a one in bit 4 leaves
       it), a cold restart, relock within 5 us
     - pass; at most 3.13 us
   * - frequency_step_tt_held_0.001, minus_0.001
     - no loss of lock
     - pass
   * - power_down_{tt,slow,fast}
     - dco_en low a cycle after CTRL = 0, divider held, codes static, no
       DCO or divider edge for 64 cycles; warm start relocks within 2 us
       with the stored GAIN
     - pass; relock at most 0.35 us
   * - warm_start_{tt,slow,fast}_n12, n16; warm_start_stale_tt_fine_1,
       m1, 8, m8, band_1, m1, band_1_fine_4; slow and fast band_1, m1
     - 16 seeded phases each, stored or stale codes: lock (within 2 us,
       3 us when stale), GAIN kept, no restart or flag
     - pass; at most 0.69 us stored, 1.01 us stale
   * - drift_100us_{up,down}_{tt,slow,fast}, drift_40us_* on tt and slow
     - a drift by the fine range (11.1 %) while locked: band steps, no loss
       of lock
     - pass; two or three band steps
   * - drift_40us_up_fast, drift_40us_down_fast
     - as above, in 40 us
     - miss (listed)
   * - drift_beyond_top_band, drift_beyond_bottom_band
     - drifting past the end band: lock lost, one cold restart, band_fail
     - pass
   * - refused_writes_tt
     - RATIO 0, 11, 17, 28, 31, 44, 255 and GAIN 0, 11, 81, 255 refused
       while locked: write_error, RATIO and the divider unchanged, no
       restart; write_error kept by a STATUS write without bit 4 and
       cleared by one with it; a warm start takes the last accepted GAIN
     - pass
   * - transistor_start_{tt,slow,fast}, transistor_start_tt_0.6, 1.0, 1.3
     - the transistor run's start (fine code one LSB below the nearest,
       first compared edge five TDC steps early, 40 cycles): lead spread
       under 50 ps over the last 32; IDLE TRACK when the start is 0.6 to
       1.3 LSB below the target
     - pass; 37.2, 15.8, 13.7 ps; 21.0, 26.3, 32.4 ps

85 of 87 cases pass and the two misses are listed; failures = 0,
reset_unknowns = 0. The bench took 15 to 18 s of CPU (user and system,
11 to 13 s user) and 14 to 24 s of wall time on the development machine
with the model already built; a stale model adds its build, about 70 s of
CPU.

Drift in 40 us at the fast description. Symptom: a drift by one fine range
(11.1 %) in 40 us while locked, the model bench's own drift, loses lock at
the fast description both ways (drift_40us_up_fast and
drift_40us_down_fast), while tt, slow and every description over 100 us
hold. Cause: a frequency ramp leaves the type-2 loop a steady phase error
of d / rho', where d = 0.0066 LSB a cycle and rho' is the integral gain
after calibration, 24 / 2^14 times GAIN / 32. At the fast description
(GAIN 23) that is about 6 codes of the TDC's 8, against 4.5 at tt and 2.7
at slow, and the wander on top reaches saturation four times in eight
cycles. In time the error is the same at every description (about 23 ps);
the fast TDC's range of 8 steps is the shortest. Before the calibration
repair GAIN read 24 to 25 there and drift_40us_up_fast held. Such a drift
(2.8 % a microsecond) lies far beyond a supply or temperature drift; the
cases stay as listed misses and no repair was made.

Frequency steps. The locked loop holds a step of 0.12 % (0.7 LSB) and
loses lock on one of 0.2 %: the phase moves 8 ps a cycle, and in the loop's
time constant of about seven cycles it leaves the TDC's range of 41 ps at
tt. frequency_step_tt_0.002 expects the loss and the cold restart.

The worst residual of search was found on the model by moving the N = 14
target through band 14 of the tt description in steps of one code, and of
a fifth of a code near the turning points, with 64 seeded phases at each
position. The target lay at most 1.85 % below the middle of the band search
kept, and up to 2.96 % (18 codes) above it, with the target just short of
fine 50, where one count read high keeps the lower band. Lock times stayed
under 2.95 us on the logic before the calibration repair.

Logic flow
----------

The logic (goujon_logic and the modules under it) is laid out by the PDK's
stock OpenROAD-flow-scripts (ORFS) in ASAP7 LVT cells. flow/run.sh runs the
flow from synthesis to the final stage in its run folder (WORK_HOME), then
OpenSTA on the routed netlist with the parasitics that the final stage
extracts. ``make flow`` runs it into build/flow, and the flow bench, a command
bench with no corners, into its own run folder, from nothing each time. It
prints setup_slack_ns and hold_slack_ns (the worse of the slow and fast
corners), route_violations, logic_power_mw, and cell_area_um2 and cell_count
for the datasheet. It exits non-zero when a stage fails, when the detailed
router's log and report disagree, or when a figure can't be read. The flow's
own ``make lvs`` fails as installed and is not used: cdl.tcl reads a
CDL_FILE that the asap7 platform does not set.

.. list-table::
   :header-rows: 1

   * - Setting (flow/config.mk)
     - Value
     - Reason
   * - ASAP7_USE_VT, SYNTH_HDL_FRONTEND
     - LVT, slang
     - the logic's cells, and the RTL is SystemVerilog
   * - CORNER
     - WC
     - synthesis maps against the slow libraries, where the flow's default
       is the fast ones
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES)
     - repair at both corners, since the stock flow repairs one
   * - ABC_AREA, ABC_CLOCK_PERIOD_IN_PS
     - 1, 4000
     - area mapping gave the smaller netlist and, before layout, the better
       worst slack at the slow corner (-2069 against -2114 ps)
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.55
     - room for the padding below, which brings the cells to 45 % of the
       core
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT
     - 1, 1
     - pin access, run once in global and once in detailed routing, took 13 s
       each instead of 95 to 116 s
   * - HOLD_SLACK_MARGIN
     - 20 ps
     - the flow's parasitics and its two-corner session differ from
       sign-off's
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - port budgets count from the built tree, so the SDC is read again with
       ::clock_tree_built set before setup repair (at most 100 iterations),
       hold repair and detailed placement
   * - REMOVE_ABC_BUFFERS, SKIP_LAST_GASP
     - 1, 1
     - no setup repair in the floorplan and no last-gasp pass (below, "Setup
       repair without gain")
   * - SKIP_INCREMENTAL_REPAIR, POST_GLOBAL_ROUTE_TCL
     - 1, flow/post_grt.tcl
     - the stock repair after global routing, hold only
   * - OR_SEED
     - 1
     - a fixed seed for the detailed router
   * - PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES
     - empty
     - no drop analysis in the final stage
   * - NUM_CORES (FLOW_CORES of flow/run.sh)
     - 2
     - the least CPU time of the settings that finish in about 10 minutes
       (table below)

The SDC, flow/goujon_logic.sdc, is read by the flow and by sign-off alike.
Its port budgets count from the mean arrival of ref_clk at the registers
(``at_mean_arrival`` of the sign-off tool's sdc.tcl), which is the clock
port before the tree is built and a register's clock pin after it.

.. list-table::
   :header-rows: 1

   * - Clock or port
     - Constraint
     - Reason
   * - ref_clk
     - 4000 ps, 25 ps edges
     - refbuf's edges into the logic are under 25 ps
   * - div_clk
     - 1300 ps, 25 ps edges
     - the DCO's highest frequency, 9.224 GHz at ff (dco bench, clean
       sign-off run of commit e1aee02), over N = 12, since band search runs
       the DCO over its whole range
   * - tdc_q[15:0]
     - input delay on the falling edge of ref_clk, from the clock port,
       47.41 ps max and 12.11 ps min
     - the TDC's retiming flops (design review, R8), clocked from refbuf
       ahead of the logic's tree, with the tdc bench's clock-to-q in the same
       run (worst 31.50 / 47.41 / 21.45 ps and least 17.85 / 27.22 /
       12.11 ps at tt / ss / ff)
   * - bus_write, bus_address, bus_data, read_data
     - 40 % of the period in and out, min 0
     - a register master in the chip's ref_clk domain, with no hold credit
       for its clock-to-q
   * - rst_n
     - 20 % of the period, min 0
     - released by the chip's synchroniser flop on ref_clk
   * - band, fine, dco_en, div_rst, ratio_p, ratio_s, locked
     - 50 % of the period, min 0, 5 fF
     - a code must settle within half a reference cycle, which costs at most
       4 degrees of phase at the loop's 5.5 MHz bandwidth, and each load is
       2 fF of code input at the dco (architecture) or the counters and 3 fF
       for about 20 um of wire
   * - every input but the clocks
     - driven by BUFx2_ASAP7_75t_L
     - a kit buffer stands in for the flops outside
   * - Gray register into ref_clk
     - set_max_delay -ignore_clock_latency 1300 ps, no hold check
     - one div_clk period bounds the skew between the bits that the two-flop
       synchronisers sample. OpenSTA rejects -datapath_only ("not a known
       keyword or flag"), and -ignore_clock_latency is its form of it
   * - rst_n to the div_clk counter
     - false path
     - in reset the sequencer holds dco_en low and div_rst high, so div_clk
       is still when rst_n is released
   * - every cell and net
     - derate 0.95 early, 1.05 late
     - the specification's 5 %

Sign-off timing runs in OpenSTA (``sta``) on 6_final.v and 6_final.spef, in
one session for the slow corner (the WC libraries, SS at 0.63 V and 100 C)
and one for the fast (BC, FF at 0.77 V and 0 C). Each reads the SDC after
the parasitics and the parasitics again after it, because a load set later
is timed only then. check_setup reports nothing. The flow's own final report,
in its two-corner session, reads the same worst setup slack as sign-off's
slow corner.

Figures of the routed layout, from ``signoff sim signoff/goujon.toml flow``
of commit a279a42 (ORFS with OpenROAD 26Q2 and OpenSTA 3.1.0):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Row
   * - Worst setup slack (ps)
     - -1893.60
     - -82.97
     - logic_setup, missed (below)
   * - Worst hold slack (ps)
     - 39.38
     - 22.91
     - logic_hold, met
   * - Routing violations
     - 0
     -
     - logic_route, met
   * - Power at tt (mW)
     - 0.402
     -
     - power_logic, met
   * - Cells, cell area
     - 9286, 968.29 um2
     -
     -
   * - Die
     - 48.74 by 48.74 um
     -
     -

The cell count and area leave out fill, decap and tap cells, which have no
signal pin. 453 of the cells are tie-high cells on the flops' unused set and
reset pins. doc/logic_layout.png is this run's routed layout, metals M1 to
M6, drawn from its 6_final.gds by doc/plots/logic_layout.py under
$PYTHON_EXE.

Power. The model's ``long-run`` takes ``--vcd FILE --vcd-cycles C``: it
writes the logic's ports from reset to the end of the locked run's first C
cycles, and prints the window of those cycles (vcd_window_ps). The bench runs
it at N = 14 on tests/cases/logic/tt, the logic bench's synthetic tt
description, with 2000 cycles, 4.098 to 12.098 us after reset (lock at
3.06 us and 256 cycles of settling). Read directly by OpenSTA, the ports
annotate 56 of the routed netlist's 28,638 pins and OpenSTA propagates the
rest (below, "Activity from the ports"). The bench therefore replays the
routed netlist in zero delay (flow/replay.v in Icarus, with cell models that
Yosys writes from the tt Liberty into the run folder) from the model's port
trace. It compares every output with the model's before each change of the
inputs, 11,597 comparisons from reset through lock and the window with no
mismatch, and dumps every pin over the window. That annotates all 28,638
pins, so OpenSTA propagates nothing, and the power at tt is 0.402 mW: 0.155
sequential, 0.078 combinational and 0.169 in the clock trees, 0.010 of it
leakage. For power, div_clk is given the locked 4 ns period, since OpenSTA
takes a clock's activity from its SDC period. A zero-delay replay counts no
glitches, so the combinational part is a lower bound. With the loop bench's
4.679 mW of analog power at tt (clean sign-off run of commit e1aee02), the
total is about 5.08 mW, against the specification's 32 mW and the stretch
row's 16 mW.

CPU. The bench's time on this machine (AMD EPYC, 8 cores, shared with other
jobs), with the same figures from each run:

.. list-table::
   :header-rows: 1

   * - NUM_CORES
     - CPU, user + system (s)
     - Wall (min)
     - Detailed routing, CPU (s) / wall (min)
   * - 1
     - 916 (882 + 34)
     - 15.3
     - 629 / 10.5
   * - 2
     - 981 (945 + 36)
     - 9.9
     - 634 / 5.5
   * - 4
     - 994
     - 7.5
     - 630 / 3.0

The runs at 1 and 2 cores stopped at the model's long run (below, "Record of
the long run"). The rest of the bench ran again on their layouts, and its
time is the second term. Detailed routing is two thirds of the CPU time. Its
first two iterations take about 4.5 CPU-minutes each however the cells are
spread: 10.1 minutes in all at 35 % utilisation, 10.5 padded at 40 %, 11.1 at
50 %. The recorded run, at two cores, took 1118 CPU-seconds and 11.2 minutes
of wall time beside other jobs, and the bench's time-out is 40 minutes. The
flow bench and the layout fault's run together add 29 to 31 CPU-minutes to
``.ci/run``, whose CPU time at commit e1aee02 was 54.5 CPU-minutes on this
machine: 1.53 to 1.57 times that, against a budget of 1.5, an estimate
that left out the faults check's other reruns. The whole ``.ci/run``
measured 2.30 times (CPU budget, "Sixth timing").

Layout fault. tests/faults/route_iterations.patch stops the detailed router
after its first iteration (DETAILED_ROUTE_END_ITERATION = 0), a cut a
designer might make to shorten the flow. The SDC and the timing scripts are
untouched, so the slack rows still judge the real interface, and logic_route
counts the violations in the router's report. Applied to a copy of commit
08da6da in build/faults/route_iterations, ``signoff sim signoff/goujon.toml
flow`` read 1248 routing violations (logic_route missed), hold 22.2 ps
(met) and setup -1906.5 ps (missed, as in the clean run), in 758
CPU-seconds and 8.4 minutes of wall time beside the clean bench. With
DETAILED_ROUTE_END_ITERATION = 1 the router ran two iterations and left 138
violations in 9.4 CPU-minutes, against 4.6 for one.

Setup at the slow corner. Symptom: the worst setup slack is -1893.60 ps at
the slow corner and -82.97 ps at the fast one, on the paths from tdc_q into
loop_filter's fine, integrator and residue registers. Before layout, on the
flow's Yosys netlist with ideal clocks, it was -2069 ps at the slow corner,
-876 ps at tt and -214 ps at the fast corner. Cause: tdc_q comes from the
TDC's retiming flops on the falling edge of ref (design review, R8), and the
logic takes it on the next rising edge through the whole loop filter: the
ones count, the extended error, three products of coefficient, gain and
error, the integrator's sum and clamp, and the delta-sigma's sum and clamps.
That is about 4 ns at the slow corner and 2.8 ns at tt, in half a period.
Booth multipliers and Kogge-Stone adders in Yosys gained 140 ps (-1929 ps),
and the flow's setup repair 40 to 85 ps. Fix: none in the flow, since the
budget is the interface's. The path needs a register between tdc_q and the
filter's arithmetic, or the filter split over two cycles, and either adds a
latency that the loop's gains were not set for, so it is a change to the
logic and the model. logic_setup stays in signoff/pending with its figure.
Run: the recorded flow bench, and OpenSTA on its 1_2_yosys.v.

Setup repair without gain. Symptom: the floorplan's setup repair ran for
100 s of wall time at two threads (227 CPU-seconds, 64 of them system time),
and the repair after the tree ran over 1000 iterations at -1831 ps before
the run was stopped. Cause: the tdc_q paths above, which no sizing or
buffering can meet, and each pass works on them until it stops for lack of
progress. Fix: the floorplan's pass is skipped (REMOVE_ABC_BUFFERS), the one
after the tree is held to 100 iterations (the slack moved from -1957 to
-1920 ps in the first 300, about 20 CPU-seconds a hundred), and the one
after global routing, which took 34 s to win 50 ps, repairs hold only. Run:
the first two flows in build/try (flow1 stopped, run1 completed).

Reset release. Symptom: before layout, with rst_n on 40 % of the period like
the register port, its recovery checks at the falling-edge synchroniser
flops (fall_meta) missed by 509 ps and its set_max_delay into the div_clk
counter by 1209 ps. Cause: a falling-edge flop leaves rst_n half a period
less its 40 %, and the 1600 ps input delay counts inside the 1300 ps bound.
Fix: rst_n takes 20 % of the period, the budget of a synchroniser flop and
its wire, and its release into the counter is a false path, since div_clk is
still in reset. After layout the recovery slack is over 1.0 ns at both
corners. Run: OpenSTA on the first synthesis in build/try.

Activity from the ports. Symptom: with the model's port trace over the same
window read directly, OpenSTA annotated 56 pins, and the recorded run's
layout read 8.14 mW, 97 % of it combinational. Cause: OpenSTA propagates
transition densities through the loop filter's adders, and on run1's layout
they reached 3e10 to 8e10 a second on the adders' nets, far above any rate
at which the 250 MHz logic can switch. Fix: the zero-delay replay above, which gives 0.402 mW. Run:
OpenSTA on the recorded run's layout with the port trace cut to the window.

Replay at time 0. Symptom: the first replay compared band 10000 and fine
100000 from the netlist with 00101 and 001010 from the model at 4000 ps, and
matched everywhere after. Cause: the Verilated flops start from their seeded
random values and take the asynchronous reset only at the first edge of
ref_clk, while the cell models reset as rst_n goes low at time 0. Fix: the
model's outputs at time 0 are not compared. Run: the replay of run1's layout
in build/try.

Record of the long run. Symptom: the bench's runs at 1 and 2 cores stopped
after the flow with "record spans 9.99997e-05 s, shorter than 1/10000 Hz".
Cause: a long run of 100 us records 3 ps less than that, and the model's
jitter measurement needs 1/(10 kHz). Fix: the bench's long run is 120 us.
Run: build/try/c1 and c2.

Signoff's own log. Symptom: the first ``signoff sim`` of the bench ended in
FileNotFoundError on command.log in its run folder, after the script had
printed its figures. Cause: the script cleared every *.log in the run folder,
signoff's own among them. Fix: the script's logs go to logs/ in the run
folder, and only orfs/, activity/ and logs/ are cleared. Run: the first
``signoff sim signoff/goujon.toml flow`` and the layout fault's first run.

DCO
---

The ring has three stages of 393 fins at 40 nm, the first a NAND with the
enable, and a fixed 115 fF on each node. Each band bit switches an nmos on
each node whose own channel is the capacitor (930 fins for the LSB, binary to
14880 for the MSB); its source floats through 1 Mohm, so with the switch off
only the drain side loads the ring. Each band bit has a three-stage driver
inside the dco (4 fins, then 16 to 64, then a fin for every 3 fF of switch
gate, 56 to 896), so a band input presents 0.48 fF and the band settles within
the first period after a change.

The fine array has six binary weights of tri-state drivers. Every weight acts
on all three stages, and on each stage it has its own pmos and nmos enable at
the rails (two fins a fin of input) and its own input units at 52 nm, so the
added drive, and with it the frequency, is linear in the code. One fin a stage
is the LSB. The units a stage are 1, 1, 1, 2, 4 and 8 (1, 2, 4, 4, 4 and 4
fins each), which mismatch needs (DCO mismatch, below). Each weight has two local
inverters sized a fin for every four fins of the weight, so every weight
switches within about 10 ps of the others and a fine input presents 0.12 to
1 fF. The first stage's fine pull-downs go through a 1000-fin footer that the
enable turns off, because the fine drivers on the NAND stage would otherwise
keep the stopped ring oscillating. Each rail node of a weight of 2^k carries
(2^k - 1) times 0.12 fF besides its wire load (below). The dco has 220 devices:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - ring, enable buffer, fine footer
     - 8 + 4 + 1
   * - band switches and band drivers
     - 15 + 30
   * - fine local inverters and enables (two a weight and stage)
     - 24 + 36
   * - fine input units (17 a stage, p and n)
     - 102

Fine-code changes and the time step. Symptom: the first bench's fine sweeps in
bands 0 and 16 stopped on "time step too small" at a code change (gear,
10 ps), and in development runs with the loop's own drive (d_source and
dac_bridge with 20 ps edges, trap, 4 ps at ff) the first fine array stopped at
the jump from 0 to 63 in band 0 at ff. With ``set ngdebug`` ngspice reports
every node as NaN at the failing point, and once a Newton iteration has made a
NaN no smaller step recovers. The NaN comes from the BSIM-CMG model in a
Newton iterate far from the solution; in a copy of the model with the
gate-tunnelling current off (igcmod = 0, development runs only) the same runs
pass, and keeping it on in a single 1-fin device is enough to fail them. The
circuit sets how often Newton lands there: removing the footer or the
varactors alone did not help. The iterates go wild when a small node moves
fast, and the first fine array had two such events. Its shared rail nodes
floated at 0.3 to 0.5 V while off, because every input unit of an off weight
connects its rail node to its stage's output, and turning the weight on
pulled a sub-femtofarad node to the rail in about a picosecond. In a stress
run of 61 code changes 0.37 ns apart at every corner in bands 0 and 31, the
first array stopped in 6 of 12 runs (trap at 5 ps and 4 ps, gear at 10 ps).
Fix: rail nodes of their own on every stage, enables of two fins a fin of
input, and local inverters that switch the enables in 10 to 30 ps instead of
3. With inverters of a fin for every two of the weight the same stress run
stopped once in 12 (gear at 10 ps, ff, band 0); with a fin for every four, as
committed, that run and the hardest tt run went through (a development version
with 1, 1, 1, 1, 2, 4 units). The full stress run was not repeated on the
committed dco. The failure still depends on the step: trap at a
51st of the period stopped a band 0 sweep at tt, and a 64th once at ff, so the
bench keeps an 80th.

The same shared rail nodes caused two more faults of the first array. The
stopped ring drew 1.15 mA at tt: node a sat at 0.35 V because the off weights'
shared nodes connected it, through two input units, to node b held low. It is
a real operating point, not a false one; with rail nodes of their own the
stopped dco draws 0.43 uA at tt, 8.2 uA at ss and 0.08 uA at ff (the bench's
off_current_na; the bench's rshunt adds about 20 nA). And the fine range fell
from 11.9 % in band 0 to 10.4 % in band 31 because an off weight's floating
rail node stores charge from its stage's output and returns it on the next
edge, a negative load that goes when the weight turns on. Development runs at
tt with inputs at 40 nm (fine range band 0 / band 31): shared rail nodes with
16-fin enables 10.7 / 9.5 %, own rail nodes 16.0 / 15.2 %, with 4 fins a fin
of input 14.7 / 14.6 %, with 2 fins 13.1 / 13.1 %. The varactors went with the
shared nodes.

Band settling. Symptom: with 12 to 64-fin band drivers the frequency took 8
to 10 periods to settle after a band change (15 to 16 at tt went 3.40, 3.07,
2.98, 2.959, 2.952, 2.950 GHz). Cause: a band line is the gate of its
switches, up to 2.7 pF. Fix: the three-stage drivers above; the first full
period after a change is then within 0.02 % of the settled value.

Fine steps in the fast bands. Symptom: in band 31 the carries stepped up to
0.217 % at tt (15 to 16) while band 0 was flat, so the LSB weights were worth
less where the ring is lightly loaded. Cause: every rail node carries its
0.15 fF of wire whatever the weight, so the small weights store relatively
more charge when off. Fix: the balance capacitors, (2^k - 1) times 0.12 fF on
each rail node of weight 2^k; 0.15 fF a step flattened band 31 (largest step
0.176 %) but took the fine range of band 31 to 10.4 %, and 0.12 fF with inputs
at 52 nm (55 before) keeps both rows. The capacitors scale with passive_scale
and not with wire_scale, so the doubled-wire study will show part of this step
again.

Bench. ``benches/dco.sp`` steps the codes inside seven transients from pulse
sources behind 2 kohm: a start-up at band 0 fine 0 for the first period, the
ends of bands 1 to 30 in four groups (fine 0 and 63 in turn), and every fine
code in bands 0 and 31, which also gives those two bands' ends. A code is
measured once twice its 40 ps edge and a share of the run's slowest period
have passed since its change: a fifth in band 0, a quarter in the first three
groups of band ends and half in the last group and in band 31. A band end or a
band 0 code is then one period between rising crossings of the first ring node
to rise (out, a or b), and a band 31 code the mean of one period at each rising
and falling crossing of the three nodes within the next half period. Each
transient's step is a 48th of its fastest period, but never more than an 80th
of band 0's period, and its hold comes from the periods already measured.
Against a 2 ps reference, trap at a 64th of the period gave steps within 1.3 %
of a step rms and 3.3 % at most from one period, and an 80th within 0.8 % and
1.2 % (development runs, band 0, tt); gear needed an 85th for the same.
Two measurements were dropped for noise: periods at the buffer output, whose
sharp edges interpolate badly at 8 ps a point (0.1 % scatter), and a state
machine clocked by the dco itself, whose events each period scattered periods
by up to 0.15 % at trtol 7. The middle band's sweep was dropped for time; the
fine range, measured in every band, falls steadily from band 0 to band 31
(11.48 to 10.89 % at tt). measure-dco reads the table, checks both codes for
monotonicity and prints the rows.

The transistor loop runs trap at a 5 ps maximum step, about 57 points a period
at 3.5 GHz. By the runs above that leaves about 0.1 % of frequency bias
against a 2 ps reference, half an LSB that the loop takes up in its code, and
1 to 3 % of an LSB of scatter on a step. The loop's XSPICE parts also force
trtol to 1, which tightens both.

Figures (``signoff sim signoff/goujon.toml dco --corner C``, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - band 0 fine 0 (GHz)
     - 1.959
     - 1.437
     - 2.555
     - at most 3.0
   * - band 31 fine 63 (GHz)
     - 6.239
     - 4.205
     - 9.230
     - at least 4.0
   * - least overlap (%)
     - 43.9
     - 50.7
     - 32.5
     - at least 25
   * - largest coarse step (%)
     - 6.14
     - 5.36
     - 7.40
     -
   * - fine range, least / most (%)
     - 10.89 / 11.48
     - 10.82 / 11.51
     - 10.92 / 11.42
     - 10.5 to 12 (plan)
   * - fine step, least / most (%)
     - 0.150 / 0.184
     - 0.148 / 0.186
     - 0.142 / 0.186
     - 0.13 to 0.19
   * - power near 3.5 GHz (mW)
     - 4.31 (3.506 GHz)
     - 2.90 (3.477 GHz)
     - 7.18 (3.491 GHz)
     -
   * - stopped supply current (uA)
     - 0.43
     - 8.24
     - 0.08
     -
   * - analysis time (s)
     - 563
     - 423
     - 320
     -

Both codes are monotonic at every corner (measure-dco fails otherwise). The
ff power is over the plan's 6 mW for the dco.

Bench CPU. Each corner takes about 215 000 Newton iterations on 228 devices,
1.3 to 2.6 ms an iteration as the machine's load varies, so 320 to 563 s
against the 150 s a corner of the CI budget. At tt the start-up took 4100
iterations (1272 points), the band ends 63 000 (64 codes, 3.2 periods each at
61 to 80 points a period, 18 300 points) and the sweeps 150 000 (128 codes,
4.2 periods each at 72 to 80 points, 46 300 points). The band ends buy the
low, high, overlap and range rows and the band code's monotonicity; the sweeps
the step rows and the fine code's monotonicity; the second averaged period a
numerical scatter near 1 % of a step; the 80th of a period the absence of
NaN stops. A three-band form with the self-clocked state machine, a 64th of a
period and one period a code took 245 s at tt, but its band 0 steps scattered
by up to 40 % of a step, and the middle sweep alone cost 59 s. These are the
costs of the first bench; its holds were cut later (CPU budget, "dco and
prescaler cuts").

CPU in the transistor loop. dco, dco_buffer and prescaler45 near 3.5 GHz at
tt (trap, 5 ps maximum step, 5 ns, rshunt = 1e10, fastest of three runs):
the first dco (band 19, fine 30, 3.494 GHz, 86 devices with buffer and
prescaler) took 2.79 s, 1016 points and 3820 iterations, 0.56 s a ns; this
dco (band 19, fine 45, 3.525 GHz, 253 devices) took 6.47 s, 1016 points and
3781 iterations, 1.29 s a ns, 2.3 times as much (2.4 to 2.9 times in the
slower runs). The first fine array's 150 devices had measured 1.79 times the
first dco's time under more load. The loop had about 630 devices with the
first dco, so this dco adds about 27 % to each of its Newton iterations.

Fine-code switching with the loop's drive (development runs, the committed
dco): the fine inputs from a d_source through dac_bridges with 20 ps edges,
code 31 and 32 in turn every 4 ns three times, then 0, 63, 0, 63 and 31, trap
at 5 ps (4 ps at ff), rshunt = 1e10, bands 0 and 31 at tt, ss and ff. All six
runs went through, with the settled frequencies of every code (for example
8.309 and 9.219 GHz at 0 and 63 in band 31 at ff).

Carry glitch. Symptom: the model bench at ss gave bw_max_mhz = 13.78 at N = 16
against the 8 MHz of bandwidth_high (CI run of the merged dco; the same in
``signoff sim signoff/goujon.toml model --corner ss``), with the loop locked at
band 31, fine 32. Its DCO table stepped 0.415 % from fine 31 to 32 in band 31,
0.26 % at 15 to 16 and 0.24 % at 47 to 48, against 0.13 to 0.19 % elsewhere and
0.186 % at most in the dco bench. Cause: the characterisation measured a code one
LSB from the last in its first cycle. Where such a step carries through several
bits, the bits' drivers switch a few ps apart and the first cycle runs fast: a
development run at ss (band 31, each code held six cycles) gave 4.0115, 4.0017,
4.0017 GHz ... for fine 32 after 31 and 4.0081, 3.9948, 3.9948 GHz ... for 31
after 32, so the first cycle is 0.24 to 0.33 % off and the second settled to
0.01 %; 15 to 16 and 47 to 48 behave alike. The settled step 31 to 32 is 0.173 %.
Fix: ``benches/pll.sh`` measures every code in its second cycle. The glitch is a
property of the dco: one period 0.3 % short, about 0.7 ps of phase, at each
major carry the loop makes; the model's DCO table holds settled frequencies and
leaves it out.

Operating point at -40 C. Symptom: the CI run of the merged dco stopped the
prescaler bench at ss and -40 C (range: "Transient op failed, timestep too
small", every node NaN) and the loop bench at ff (lock_start, the same); the
dco alone took its operating point at ss and -40 C with every code low. Cause:
the device models return NaN at far Newton iterates, and with the buffer and the
prescaler on the stopped ring (range) or the logic's outputs unknown at t = 0
(closed loop) gmin and source stepping both failed. Fix: those decks ramp the
supply from 0 V in 20 or 50 ps and start with uic, as the dco bench and the
loop's DCO runs already did, with the ring held stopped until the supply is up;
levels are read from the supply's last value. ``signoff sim signoff/goujon.toml
prescaler --corner tt,ss,ff --at temp=-40`` then passed the range run at every
corner, and the lock run at ff started. In the prescaler's range run the fall
time of the divider input is now taken after the first clk_out edge: with the
ramp, the second falling crossing from t = 0 was a power-up edge (-540 ps).

The first ring's notes follow; its fine array and band bank are replaced.

Band frequency drifted about 3 % over 15 cycles. Cause: plates switched at
the bottom floated and clamped through the PMOS. Fix: the switch sits between
the ring node and the plate (exp t6_b).

The operating point failed after a band change ("Transient op failed", band
5). Cause: the floating plates had no DC path. Fix: the 1 Mohm plate resistor,
and runs that start from a supply ramp with uic.

ngspice accepted a false operating point (1.07e8 A of supply current, an inner
node at -1e5 V) with a 40 nm inverter whose output sat unloaded at a rail.
Avoided by the uic start; the bench's single operating point is reported as
off_current_na.

Each operating point cost 600 to 4000 Newton iterations, about 22 % of a
run. Fix: uic from a supply ramp.

"Timestep too small" appeared at steps of 8 ps and up, and at ff even at 5 ps.
Cause: the prescaler's and buffer's picosecond edges were stepped over at the
maximum step (the prescaler and buffer alone at ff fail at uniform steps of
5 ps and pass at 4 ps), made worse by a 2-fin driver on the 60 fF enable gate.
Fix: an internal enable buffer and a step cap of a hundredth of the slowest
period at each corner.

The fine code was not monotonic at its major carries (31 to 32 by -1.14 %).
Cause: 1-fin inverters drove enables of up to 128 fins, whose gates bounced
through Cgd. Fix: enable inverters in proportion to their loads. Decoupling
capacitors on the enable gates settled over about 1.6 ns after a start and
made 9 to 10 step by -0.31 %; they were removed. Enables on the output side
made 0 to 1 step backwards; they were moved to the rails. The fine LSB spread
from 0.07 to 0.7 % with a 320-fin input pair, and from 0.12 to 0.42 % with
768 fins.

A ``continue`` inside a nested ``if`` ended the ngspice control loop, so the
fine sweep never ran; the bench uses a flag instead. In a ``let``, ``>`` is a
redirection, so comparisons use ``gt``.

DCO mismatch
------------

The dco_mismatch bench (``benches/dco_mismatch.sh``, a command bench of the
sign-off) gives every device of the dco a threshold offset (delvtrand) drawn
with 15 mV sigma from each of 25 fixed seeds, and measures the fine steps the
loop uses in lock at tt, ss and ff. The offsets come from Park and Miller's
minimal standard generator and the Box-Muller transform, written out in awk,
because awk's own rand() differs between mawk and gawk. The seeds are the 25
numbers of the first runs (Unit counts, below), but their draws are new.

Lock codes. A nominal run first measures the ends of bands 0 and 31 (fine 0
and 63). Over a full band-end sweep the period was linear in the band code
within 0.3 ps (10.5 to 10.8 ps a band at tt, 8.6 to 8.8 ps at ff, development
runs), and the frequency is linear in the fine code, so these four ends give
every band's ends. For N = 12 to 16 the lock band is the one whose fine 32
lies nearest N times 250 MHz, as band search judges it, and the lock pair is
the two fine codes around the target, between which the delta-sigma
alternates in lock. In the two cases checked the interpolated code lay 0.16
and 0.47 of a code above the measured one (N = 12 at ff: 38.15 against 37.99;
N = 14 at tt: 41.47 against 41.0), so a pair can sit one code above the exact
one. The N = 14 pairs begin at the codes the loop bench finds. The lock codes
(band: fine pair):

.. list-table::
   :header-rows: 1

   * - Corner
     - N = 12
     - N = 13
     - N = 14
     - N = 15
     - N = 16
   * - tt
     - 15: 27-28
     - 17: 37-38
     - 19: 41-42
     - 21: 39-40
     - 23: 31-32
   * - ss
     - 25: 24-25
     - 27: 22-23
     - 28: 40-41
     - 30: 24-25
     - 31: 32-33
   * - ff
     - 4: 38-39
     - 8: 24-25
     - 10: 35-36
     - 13: 23-24
     - 15: 22-23

Codes of a seed. Each seed runs once through its codes in ascending band order:
every lock pair, the fine carry 31-32 in the lock band whose pair lies nearest
it, and one band step, at the carry next to a lock band that flips the most
band bits, taken at that lock band's fine code. That gives 11 codes at tt (the
N = 16 pair is 31-32, band step 15-16 at fine 28), 12 at ss (31 to 33 in band
31, 27-28 at fine 40) and 13 at ff (31-32 in band 10, 15-16 at fine 23). A code
machine clocked by the ring's rising edges holds each code for two cycles and
the period is taken in the second (Carry glitch). The first code holds four
states, of which the first ends at t = 0 and the second at the ring's first
rising edge, and its period is that of the ring's second full cycle (Start-up
crossings, below). The buffer drives 10 fF and 0.6 fF for the prescaler's clock
input, and the prescaler and counters are left out for their 96 devices, so a
run has 226. The solver is that of the loop bench's DCO runs (trap, rshunt =
1e10, chgtol = 1e-13) at their 6 ps step at tt and ss and 4 ps at ff.

Accuracy. After a band change of one to four codes the second cycle was still
0.006 to 0.009 % from its settled value, low after a step up, and the third
within 0.002 % (development runs at ff). The bands ascend, so the step above
the first code of a band reads up to 0.009 % high, about 5 % of a step. That errs towards missing the largest-step row and could hide a
backstep of less than 0.009 %; a third cycle after every band change would
cost about a quarter more. At half the step the steps of seed 1103 at tt moved
by at most 0.007 % (31-32: 0.2729 % at 6 ps, 0.2655 % at 3 ps), and a nominal
run of the ff codes at 4 ps read within 0.003 % of the same run at 2 ps. At
6 ps that ff run took 15 % fewer iterations and read 31-32 0.013 % low, so ff
keeps 4 ps.

Listed misses. Each seed is judged against the two rows, dco_mismatch_backsteps
(no backward step) and dco_mismatch_fine_lsb_max (largest step at most
0.30 %), whose limits the script reads from signoff/goujon.toml. A seed that
misses either is listed in tests/misses.txt as ``dco_mismatch/CORNER/SEED``
followed by its largest and least steps, where they lie and its backsteps, as
the bench prints them. The bench then prints the seed as a miss and leaves it
out of fine_backsteps, fine_lsb_max_pct and fine_lsb_min_pct, and a listed
seed that meets both rows fails the bench, as in the case runners. Every seed
prints its own figures (seed_SEED_fine_backsteps, seed_SEED_fine_lsb_max_pct,
seed_SEED_fine_lsb_min_pct and seed_SEED_band_step_min_pct) and a line on
standard error that says where its steps lie. No seed missed at any corner,
so none is listed.

Figures (``signoff sim signoff/goujon.toml dco_mismatch --corner C``,
schematic), before the start-up fix (commit 663c832, two runs a corner with the
same figures) and after it (commit 5f49de0, one run a corner, beside five to
seven other simulations):

.. list-table::
   :header-rows: 1

   * - Figure, commit 663c832 / 5f49de0
     - tt
     - ss
     - ff
   * - fine_backsteps
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - fine_lsb_max_pct (seed, band, codes)
     - 0.2729 (1103, 23, 31-32) / 0.2731 (3301, 23, 31-32)
     - 0.2658 (1103, 31, 31-32) / 0.2794 (1103, 31, 31-32)
     - 0.2819 (3301, 10, 31-32) / 0.2807 (3301, 10, 31-32)
   * - Largest step of a seed, least of the 25 (%)
     - 0.1768 / 0.1764
     - 0.1715 / 0.1699
     - 0.1781 / 0.1780
   * - Seeds whose largest step is 31-32
     - 12 / 12
     - 10 / 13
     - 13 / 13
   * - 31-32: mean, sigma (%)
     - 0.175, 0.064 / 0.174, 0.062
     - 0.166, 0.062 / 0.172, 0.064
     - 0.179, 0.061 / 0.178, 0.061
   * - fine_lsb_min_pct (seed, band, codes)
     - 0.0666 (11113, 23, 31-32) / 0.0655 (16603, 23, 31-32)
     - 0.0682 (11113, 31, 31-32) / 0.0401 (11113, 31, 31-32)
     - 0.0721 (8803, 10, 31-32) / 0.0720 (8803, 10, 31-32)
   * - band_step_min_pct (seed, carry)
     - 1.651 (17707, 15-16) / 1.650 (17707, 15-16)
     - 3.496 (13309, 27-28) / 3.501 (13309, 27-28)
     - 1.803 (17707, 15-16) / 1.803 (17707, 15-16)
   * - Newton iterations
     - 113 348 / 118 764
     - 108 837 / 113 720
     - 183 999 / 191 754
   * - CPU, user and system time of the ngspice runs (s)
     - 259.0 / 313.8
     - 251.8, 226.7 / 300.9
     - 484.1, 484.6 / 558.0
   * - Wall time (min)
     - 4.4 / 5.6
     - 4.2, 3.8 / 5.2
     - 8.2, 8.2 / 9.9

The largest step stays under 0.30 % at every corner, by 0.019 % at ff after
the fix. The lock codes are unchanged. At ff the first pair (4: 38-39) read
0.021 % higher on average than in the ring's first full cycle (commit d17616f,
whose other ff steps moved by 0.001 % rms). Which of the two cycles is settled
at ff was not run, so that pair is open by about 0.02 % at ff. With
the 31-32 step normal at a sigma of 0.062 %, 0.30 % lies about two sigma
above its mean, so about one seed in forty would miss at a corner (an
estimate from 25 seeds a corner, not a run).

Bench CPU. The plan's budget for a mismatch bench is about 4 CPU-minutes a
corner. A seed costs 4460 Newton iterations at tt, 4260 at ss and 7280 at ff
on 226 devices, and the band-end run 1800 to 2300. The runs above took 9.2 to
11.7 us a device-iteration on the loaded machine, so tt took 4.3 minutes, ss
3.8 to 4.2 and ff 8.1; at the 6.1 us of a quieter moment the same iterations
take about 2.6, 2.5 and 4.2 minutes. ff costs more for its 4 ps step (about
40 % more iterations a nanosecond) and its two extra codes. The first tt run,
with one more state after the last code, took 117 456 iterations and 284.4 s.
Each code costs two ring cycles, about 0.6 ns at 3 to 4 GHz, so the content
sets the cost: the lock pairs alone are 10 of the 11 to 13 codes. These
counts are those of commit 663c832. The start-up fix (below) adds a cycle to
each run, and the counts since are under CPU budget, "dco_mismatch".

Unit counts. The fine array's units were chosen with the first form of the
run, a make target at tt only: each of the 25 seeds, drawn with awk's own
rand(), stepped fine codes 15, 16, 23 to 40, 47 and 48 in band 19 (3.35 to
3.54 GHz) and the band carries 15-16, 19-20 and 23-24 at fine 0 and 63, each
code held for a settling period and a measured one at a 64th of the fastest
period. A single offset of 15 mV moved the frequency by 6 % of its unit's share
for an input unit and 0.4 % for an enable (development runs), so the units,
not the enables, set the matching, and the unit error is about twice the 3.3 %
the review assumed. The attempts, all at tt over the same 25 seeds:

.. list-table::
   :header-rows: 1

   * - Units a stage (weights 1 to 32)
     - Backsteps
     - Largest step (%)
     - Smallest step (%)
     - Sigma of 31-32 (%)
     - Seeds over 0.30 %
   * - 1, 1, 1, 1, 2, 4 (178 devices, development run)
     - 2 (18803: 15-16 -0.004, 47-48 -0.015)
     - 0.338
     - -0.015
     - 0.094
     - 10007 (0.338), 25411 (0.337), 12211 (0.326)
   * - 1, 1, 1, 2, 4, 8 (development run, 55 nm inputs, 0.15 fF balance)
     - 0
     - 0.277
     - 0.061
     - 0.056
     - none
   * - 1, 1, 1, 2, 4, 8, as committed
     - 0
     - 0.293
     - 0.075
     - 0.057
     - none

In the run of the committed dco the nominal steps are 0.166 to 0.180 %, the
largest step of every seed lies between 0.176 % (7703) and 0.293 % (6607, at
31-32), and the smallest between 0.075 % (1103) and 0.156 % (14407). The carries 15-16 and
47-48 have a sigma of 0.043 and 0.040 %. The band code has no backstep; its
15-16 step at fine 0 is 3.00 % with a sigma of 1.18 % and at least 1.13 %, and
the least overlap at the three carries is 49.9 %, so one switch a node a bit
keeps the band code monotonic with margin and the band bank needs no more
instances. The largest fine step passes 0.30 % by 0.007 %: with more seeds one
will miss. 1, 1, 2, 4, 8, 16 units would bring the 31-32 sigma to about
0.041 % at 90 more devices. The run took 1383 s.

Mismatch offsets ignored. The first mismatch run appended delvtrand after each
device's size comment, where ngspice ignores it, so every seed simulated the
nominal dco; that is why its two seeds showed the same steps. The offsets now
go ahead of the comment.

Start-up crossings. At ss and -40 C (``signoff sim signoff/goujon.toml
dco_mismatch --corner ss --at temp=-40``, schematic, commit 663c832) seeds
9901, 12211 and 21011 read steps of -6.9, -15.2 and -2.5 % between fine codes
28 and 29 of band 19, the run's first pair, and 16 of the 25 seeds had their
largest step there. Over the other 22 seeds that pair averaged 0.210 %, against
0.160 to 0.167 % for the other pairs. The waveforms of seed 12211 showed a
fault of the bench, not of the dco. The supply rose from 0 V in 50 ps with the
enable low, and the ring's heavily loaded nodes lagged it and sat near half
supply until the enable rose at 60 to 80 ps. The ring node crossed half supply
upwards at 66 and 156 ps before the ring had run, and the code machine took
both crossings for cycles. The first code's measured cycle therefore ran from
156 ps to the ring's first true rising edge at 433 ps, 278 ps against a settled
328.3 ps, and read 18 % fast. A seed with one such crossing measured the ring's
first true cycle instead, which in seed 12211 was 328.49 ps, 0.06 % slow, and
its first step read high by about that much. From its first true edge on, that
seed's periods were settled to within 0.003 %, so at that crossing the dco
itself starts cleanly.

Fix: every run starts with the supply at its full value and the ring stopped, a
and out at the supply and b at 0 V (``.ic``), and the enable rises at 10 to 30
ps (commit d17616f). The ring node first crosses half supply at the ring's
first rising edge, about one period later. An operating point in place of the
``.ic`` gave the same periods but cost 1 433 Newton iterations of gmin stepping
a run. With the first code held for eight to ten cycles (development runs), the
ring's first full cycle was within 0.003 % of the following ones at ss and -40
C (seed 12211) but 0.052 and 0.055 % slow at ss and 125 C (seeds 1103 and
3301), where the second was 0.018 and 0.020 % slow and the periods settled over
about five cycles. Measured in the first full cycle, the first pair at ss read
0.205 % on average against 0.159 to 0.172 % for the other pairs, so the first
code is now measured in the ring's second full cycle (commit 5f49de0). The
first pair at ss then read 0.182 % on average with a sigma of 0.009 % (0.179
and 0.026 % before the fix), still about 0.015 % above the other pairs, as the
second cycle's 0.02 % suggests. The crossing before and after:

.. list-table::
   :header-rows: 1

   * - Figure, ss at -40 C
     - commit 663c832
     - commit 5f49de0
   * - fine_backsteps
     - 3 (9901, 12211, 21011, all at 19: 28-29)
     - 0
   * - fine_lsb_max_pct (seed, band, codes)
     - 0.2870 (25411, 19, 28-29)
     - 0.2831 (3301, 27, 31-32)
   * - fine_lsb_min_pct (seed, band, codes)
     - -15.2431 (12211, 19, 28-29)
     - 0.0512 (11113, 27, 31-32)
   * - band_step_min_pct (seed, carry)
     - 1.615 (16603, 23-24)
     - 1.616 (16603, 23-24)
   * - 19: 28-29, mean of the seeds (%)
     - 0.210 (22 seeds)
     - 0.168
   * - 31-32: mean, sigma (%)
     - 0.167, 0.068
     - 0.170, 0.068
   * - Time points, Newton iterations
     - 28 865, 109 149
     - 30 444, 115 058
   * - CPU of the ngspice runs (s)
     - 299.8
     - 322.2

Both rows are met at that crossing, fine_lsb_max by 0.017 %, and the lock codes
are those of before, the band ends within 0.004 %. Between the first two
commits, which changed only how each run starts, the steps other than the first
pair moved by 0.004 to 0.007 % rms and at most 0.023 % at that crossing, and
27: 31-32 by 0.011 % rms and at most 0.028 %. That is the bench's numerical
spread: a step is one period against the next, 0.17 % of about 300 ps, and a
shift of the time grid moves a single period by tens of femtoseconds. The 31-32
carry, measured in the second cycle after six drivers switch (Carry glitch),
moves the most. At tt the same change moved seed 3301's 23: 31-32 from 0.2721
to 0.2910 %, and at ss seed 3301's 31: 31-32 from 0.2621 to 0.2929 %, so a
largest step within a few hundredths of a percent of the 0.30 % limit is not a
clear pass or miss.

Prescaler and counters
----------------------

The E-TSPC 4/5 prescaler computes its next state in each flip-flop's
precharged stage (q1 from nor(q2, q3), q2 from q1, q3 from q2 and mc), and
samples mc three input cycles after its output rises, so the counters have
three DCO periods to update it. The counters are a two-bit Johnson program
counter, a static latch that makes the first output come exactly N DCO cycles
after counting starts, and an output flip-flop that holds div_clk high for
prescaler cycles 0 and 1 (2.7 to 2.9 ns at N = 12 to 15, 2 ns at N = 16).
mc is held high through the reload when S = P by an s0 s1 not-p term. rst is
synchronous to the prescaler's output and must span one of its rising edges.
prescaler45 has 63 devices and counters 103.

The prescaler bench (benches/prescaler.sh) runs three decks at its corner and
temperature. The first measures the DCO range through dco_buffer and the
prescaler (band 0 at fine 0 and band 31 at fine 63, two periods after the
ring's first edge) and, at band 0, the prescaler's delay and the fall time of
its clock, which set the time steps of the other two. The second drives two
prescalers alone, mc held low and high, from 4 GHz or 0.8 times the top of the
fastest band, whichever is lower, up to 2.5 times that top, and gives the power
at 4 GHz. The third counts every ratio through dco_buffer, prescaler45 and
counters, the ratio changing each division as the register block would change
it: N = 12 to 16 at 1.25 times the top of the fastest band, then N = 12 to 16
again at the slowest band at fine 0 (2.7 GHz if that band starts higher). The
slowest band's divisions by 4 and by 5 are those of N = 12 and 16 and of
N = 15, which use one modulus alone. Each counting run stops three prescaler
delays after its last counted prescaler edge, which leaves the counters'
output time to rise.

headroom_pct is the top of the sweep, 1.25 times the top of the fastest band,
so its 25 % is a lower bound and not a failure point. modulus_reach_ghz is
likewise the highest division of the prescaler-alone sweep; it rose by 1.3 to
2.6 GHz against the former bench because the shorter sweep's last divisions
fall nearer its top, not because a failure moved. No ratio is counted between
the slowest band and 1.25 times the top, and nothing below 4 GHz or 0.8 times
the top except the slowest band itself.

Prescaler bench (``signoff sim signoff/goujon.toml prescaler --corner C --at
temp=-40,25,125 -j 1``, schematic), each run at one corner and temperature.
The runs at ss and ff at 25 C used the bench of the commit before this
paragraph's, which differs only in running the whole counting deck again after
a stop, and neither stopped. In every run all five ratios were counted at the
same two frequencies, to 0.1 MHz, given as low and high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Miscounts
     - Headroom (%)
     - Ratios counted, low / high (GHz)
     - Modulus reach (GHz)
     - Counter delay (ps)
   * - tt
     - -40
     - 0
     - 25
     - 2.186 / 8.592
     - 16.291
     - 32.312
   * - tt
     - 25
     - 0
     - 25
     - 1.96 / 7.795
     - 14.767
     - 34.914
   * - tt
     - 125
     - 0
     - 25
     - 1.751 / 7.121
     - 13.483
     - 37.775
   * - ss
     - -40
     - 0
     - 25
     - 1.8 / 6.292
     - 11.921
     - 44.245
   * - ss
     - 25
     - 0
     - 25
     - 1.608 / 5.706
     - 10.803
     - 48.02
   * - ss
     - 125
     - 0
     - 25
     - 1.437 / 5.257
     - 9.948
     - 51.999
   * - ff
     - -40
     - 0
     - 25
     - 2.556 / 11.517
     - 21.871
     - 24.39
   * - ff
     - 25
     - 0
     - 25
     - 2.308 / 10.46
     - 19.843
     - 26.285
   * - ff
     - 125
     - 0
     - 25
     - 2.07 / 9.487
     - 17.983
     - 28.46

The low frequencies are the slowest band at fine 0 of each run, and the high
ones 1.25 times its fastest band at fine 63, which reached 4.21 GHz at ss and
125 C and 9.21 GHz at ff and -40 C. The prescaler draws 29 uW at 4 GHz at tt
and 25 C (limit 150 uW).

Cost of this bench's first version, against the bench before it. The three
temperatures together took 321, 342 and 290 s of CPU at tt, ss and ff, against
334, 352 and 287 s for the former bench: the budget of 3.5 CPU-minutes a
corner was not met in those runs. The former bench's runs were recorded
earlier at 55 to 78 s each; under the load of those runs it took 92 to 136 s. Because a run's CPU time moved by up to 15 % between repeats under
this load, the work is also compared as transistors times Newton iterations,
summed over the decks (ngspice's rusage): 29.0, 31.8 and 27.4 million a
corner, against 31.4, 36.3 and 29.0 million for the former bench, 5 to 12 %
less with the slowest band's counts of N = 12 to 14 added. Of a run, the
counting at the slowest band takes 48 to 69 s, the counting at 1.25 times the
top 18 to 27 s, the prescaler alone 10 to 13 s and the range 7 to 11 s. The
savings:

- range: 4.5 and 0.9 ns runs in place of 8 and 3 ns, since the ring's period
  settles within its first cycle, with the dco bench's default tolerance;
  6,600 to 9,100 iterations in place of 12,900 to 19,200. A DCO of three
  times the devices would bring this deck to about 14 to 21 s a run, an
  estimate from the device count.
- prescaler alone: the slowest-band segment left to the counters, 8 cycles at
  4 GHz in place of 12 with the power averaged over one output period, and 4
  settling cycles in place of 8; 6,700 to 8,300 iterations in place of 13,800
  to 20,600.
- counters: a first pass of 7.5 input cycles in place of 16, the counters
  released one cycle after the prescaler's first edge in place of 8.75 cycles,
  steps of half the clock's fall time (3.0 ps at ff and -40 C to 5.4 ps at ss
  and 125 C) in place of 3 ps, and the slowest band paced.

The prescaler stuck in state 000 at 4 GHz. Cause: a keeper on node a gated by
c and clk pulled a down before c discharged. Fix: each keeper is gated by a
settled signal (the node's own inverter).

q dipped to about half the supply on every edge where it stays high, and the
counters' o fell to 0.37 V at ss and 125 C. Cause: the output stage's clocked
pull-down acted before c fell. Fix: stronger precharged-stage pull-downs (4 and
3 fins) and a 1-fin output pull-down; the worst dip is now 0.53 V, which does
not reach out.

out rose at the release of rst for S of 2 or more. Cause: no clock edge fell
inside a 1 ns reset, so the synchronous reset never loaded. Fix: the bench
releases rst one input cycle after the prescaler's first rising edge, so that
the reset spans that edge, and the logic now starts the DCO one reference
cycle before it releases the divider.

"Timestep too small" whenever a step spans one of the prescaler's fast edges.
A single 1-fin gate on dco_buffer's div output stops at ff and -40 C with a
uniform step of 4 ps and runs with 3 ps; the counters' deck at the slowest
band stopped at ff and -40 C with uniform steps of 6 ps and more and ran with
4 ps, and at ss and -40 C it stopped in its first 64 ps with 5.5 ps (the
prescaler's delay over 7, an earlier choice of step). Cause: BSIM-CMG through
OSDI adds nothing to ngspice's truncation error, so nothing shortens a step
ahead of an edge, and once Newton has failed across one no smaller step
converges again. Gear, chgtol of 1e-16 and 1e-17, itl4 = 100, gmin = 1e-15 and
reltol 1e-3 did not keep it. Fix: steps of half the fall time of the
prescaler's clock at every corner, and at the slowest band bench-only
capacitors with a fast-varying charge around each input edge, which hold the
step there and let it grow to three times that in between (runs by hand of the
decks with uniform steps, and ``signoff sim signoff/goujon.toml prescaler
--corner ss`` at -40 C with the earlier step). The DC operating point at ff
and -40 C was singular because stack nodes had no DC path; rshunt = 1e10 (100
pS on every node) fixed it.

The same stops came back with the dco of 220 devices, whose range sets the
counting decks' frequencies. Symptom: in the CI run of the committed prescaler
fix and by hand, the counting deck stopped at ff and -40 C in its slow run at
steps of 10.4 and 9.5 ps and ran at 11.5 ps, and at ff and 125 C in its fast
run at 4.675 ps (twice, at the same 6.334 ns, whatever the slow run's step)
and ran at 3.74, 4.21 and 5.14 ps. Cause: as above, a step that lands badly on
one edge. Fix: a counting deck that stops on a time step too small is run once
more with both steps 1.1 times as long (ratios_reruns = 1 in the figures, the
first log kept as ratios_first.log); a second stop fails the bench. ``signoff
sim signoff/goujon.toml prescaler --corner ff --at temp=-40,125`` then counted
every ratio with no miscount, each after one rerun. The other seven runs
needed none.

Reach lost at ff, -40 C and passives at 1.2. Symptom: in the crossings' run of
commit 8bb792f and again in ``signoff sim signoff/goujon.toml prescaler
--corner ff --at temp=-40 --at passive_scale=1.2``, headroom_pct read -70.7 %
and reach_ghz the slowest band's 2.491 GHz, while every ratio was counted right
from 2.491 to 8.509 GHz. Cause: the bench, not the circuit. The fast counting
run stopped at a fixed phase, one input cycle after the boundary of its last
division, at 7.05098 ns for 10.637 GHz. The last output edge (N = 16) came
28.7 ps after its prescaler edge, at 7.05103 ns, so that division was written
as never ended, a count of 0. It lay above the top of the range, which kept
prescaler_count at 0, but the reach fell to the next frequency counted below
it, the slowest band. How much of that cycle was left for the counters
depended on where the buffer's and prescaler's delays fell within it, and at
94 ps a cycle with the passives' extra load nothing was left. Fix: each
counting run stops three prescaler delays after its last counted prescaler
edge, whose time follows from the first pass. The same run then read 25 %
(reach 10.637 GHz, the top of the sweep) with every ratio right at 2.492 and
10.637 GHz, and the nine runs below counted no error.

Not covered by the bench: a mismatch run and the counters' power. The crossing
at ff, 125 C and 0.665 V counted no error with the former bench and was not
rerun with this one; the doubled wire loads were not run.

Reference buffer and TDC
------------------------

The line is 16 inverters (nmos 1 fin, pmos 2 fins); the samplers are clocked
through a replica of 8 line stages and a two-inverter buffer that stands for
the samplers' setup time, so that code 8 falls at coincidence. Each TSPC
sampler (13 devices) has a clocked input pull-down driven by its own clkb
inverter, so that rising and falling taps are cut off together, and keepers on
its floating nodes. Each bit is retimed by a transmission-gate latch (8
devices) that is open while ref is low. Because a sampler changes only after
ref rises, the latch output changes only after ref falls and holds through
the logic's rising edge, as a falling-edge flop would, at half a flop's
devices. The TDC has 402 devices and refbuf 4.

TDC bench (``signoff sim signoff/goujon.toml tdc --corner C``, schematic,
one run a corner of the bench described below):

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (ps)
     - Offset (ps)
     - 1 ns early
     - 1 ns late
     - Bubbles
     - Clock to q (ps)
     - ref rise / fall (ps)
     - CPU (s)
   * - tt
     - 5.47
     - -2.44
     - 16
     - 0
     - 0
     - 31.5
     - 12.5 / 11.2
     - 197
   * - ss
     - 7.81
     - 0.92
     - 16
     - 0
     - 0
     - 47.4
     - 20.7 / 17.0
     - 188
   * - ff
     - 3.76
     - -0.11
     - 16
     - 0
     - 0
     - 21.5
     - 8.0 / 7.7
     - 228

The bench's first run, 2.2 ns long, puts the divider edge near coincidence,
reads the samplers' code 200 ps after their clock and takes the line's stage
delay from its first and last taps. The sweep then moves the divider edge
through 21 reference cycles 0.9 of a stage apart, from a stage before the end
of code 16 that this code implies to a stage past the start of code 0. Two
cycles follow with the divider 1 ns early and 1 ns late. The sweep places
each transition to within half its step, so the step is read to within 0.06
of a stage and the offset to within 0.45 of a stage (0.3 and 2.4 ps at tt),
and a sweep that lands elsewhere can move them by twice that. The CPU times
come from the shared machine beside other simulations, where the former bench
took 1.8 to 2.3 times its CPU time of earlier entries (CPU budget).

The four crossings (ss at -40 C, ff at 125 C and 0.665 V, passive_scale 0.8
at ss and 1.2 at ff) also read 16 and 0 at 1 ns with no bubble (Crossings). A
hold check at ss and 125 C
kept the sampler's low input node within 11 mV over the 1.85 ns clock-high
phase (it drifted by 100 mV without its keeper) and the outputs within 6 mV
over the 2 ns ref-low phase.

An even-odd aperture gap of 29 ps gave bubbles. Cause: the sampler's input
pull-down was not clocked, so rising taps were still taken after the clock
edge. Fix: the clocked pull-down with its own clkb inverter.

The offset was -33 ps. Cause: the samplers' setup time was not compensated.
Fix: the replica plus a two-inverter clock buffer.

Codes stuck at 0 and samplers stuck at mid-level. Cause: the sampler's output
stage fought the retiming keeper through the transmission gate, and the Y
keeper was as strong as the 1-fin stack that discharges Y. Fix: 2-fin output
and stack devices, and the transmission gate's pmos driven from ref directly.

At ss, 1 ns late read code 8 with every odd bit stuck at 1. Cause: the latch
is written against an always-on keeper, and hot at 0.665 V its node reached
only 0.40 V before the sampler clock fell; odd bits were worst because their
keeper is switched by q, which carries the logic's load. A 2-fin transmission
gate passed nominally but failed with the keeper doubled and at three sigma of
mismatch on the write devices. Fix: the keeper is switched off during the
write window (ref low and sampler clock high, 21 to 91 ps after ref falls at
ss), 2 devices a bit and 6 shared.

At ss, 4 to 5 bubble codes. Cause: the sampler's input node, holding a low,
floats for 2 ns, and at 125 C leakage pushed near-threshold samples across the
next stage's threshold within 1.9 ns. Fix: a keeper from that node to the
grounded output-stage node, switched on 39 to 99 ps after the clock through a
delay inverter (its first version, enabled with the clock, pulled the node
low before evaluation ended and broke every sampler).

"Timestep too small, trouble with node refin" in 1 of 18 stress runs at a
20 ps step, and a failed operating point at ff. Cause: ngspice's default
chgtol is larger than the charge of a femtofarad node, so edges were stepped
over; at ff and -40 C floating nodes also broke the operating point. Fix:
chgtol = 1e-17 and rshunt = 1e10, which passed 18 of 18 stress runs.

At ss with doubled wire loads (wire_scale = 2) the sweep began at code 15
and measure-tdc failed. Cause: the sweep was centred on the edges' coincidence
from the line's stage delay alone, with a step and 4 ps to spare at each end.
The samplers' setup, slower on the doubled wires, moved code 8 to -10 ps and
the end of code 16 to between -99 and -92 ps, before the sweep's first point
at -92 ps. At ss with nominal loads that sweep had read code 16 at its first
point only. Fix: the first run's code places the sweep, as above (``signoff
sim signoff/goujon.toml tdc --corner ss --at wire_scale=2``, schematic).
Taking the end of the clock replica as the sampling instant, with no code
read, put the codes 12 to 15 ps later than they fell in that run and was
dropped. measure-tdc now names the end of the sweep that misses and the code
read there.

At ff with -40 C and passives at 1.2 (a crossing) the first run stopped at
1.636 ns with "timestep too small, trouble with node refin", 86 ps after the
reference edge, and the bench gave no figure. The run kept the sweep's 50 ps
maximum step; why ngspice could not recover at that edge was not found. Fix:
the first run steps at 20 ps at most, a few hundred more points. The crossing then read a step of 4.49 ps and an offset of
-0.48 ps with every tdc row met, and tt, ss and ff gave the same figures as
with 50 ps (5.47, 7.81 and 3.76 ps; offsets -2.44, 0.93 and -0.11 ps), from
``signoff sim signoff/goujon.toml tdc --corner C`` with and without the
crossing's ``--at`` settings (schematic, development runs of commit b20b64a
with the change). Moving the first run's divider edge from 20 to 25 ps also
passed that crossing, at 4.23 ps, and was not kept, because it only moves the
run off the failing path.

Open: code widths alternate at ss (10.5 and 4.5 ps) because the rising and
falling taps' sampling skew is +3.8 ps at ss, +1.2 ps at tt and -0.6 ps at ff,
which one clkb timing cannot null at every corner. There is no bubble, but
the narrow codes leave little margin for mismatch.

TDC mismatch
------------

The tdc_mismatch bench (``benches/tdc_mismatch.sh``) holds the TDC's untrimmed
offset to the specification's 15 ps over 25 fixed seeds. Each seed gives every
device of refbuf and tdc, 406 in all, a delvtrand drawn with 15 mV sigma. The
circuit is the tdc bench's, with the reference from a 50 ohm source through
refbuf, the counters' output stage as the divider and the logic's loads on
ref_clk and tdc_q. The offset is defined as in the tdc bench: the divider's
lead over the reference at mid-rail where the code drops below 8, taken at the
last such crossing as the middle of the two leads around it. measure-tdc and
measure-tdc_mismatch share that definition (model/measure/thermometer.hpp).

The nominal run and all 25 seeds share one transient, so that the operating
point and the start are paid once. Before each chip's first cycle the script
sets its offsets with alter on each device instance. Offsets written on
subcircuit lines, as in the dco mismatch run, would be shared by all 24 line
stages, 16 samplers and 16 latches of the tdc. A mid-run alter and the same
offsets set before the run gave the same clock-to-tap margin for seed 1103 to
within 0.02 ps (development runs, tt).

Each search cycle stops 250 ps before the next reference edge, reads the code
from the retiming latches, which are open then and hold what the samplers
took, and moves the next divider pulse with alter. The tdc bench reads the
same latches 50 ps after the edge, which a search cannot wait for. A code of 8
or more moves the next lead later and a code under 8 earlier, by 1.9, 1.9,
1.9, 3.8, 7.6 ps and so on but never past the middle of the leads already
found on either side. A code 3 or more from the crossing jumps by the line's
measured stage delay. A search ends when the two leads around the crossing
are within 2.1 ps and fails the bench after 12 cycles. Each seed starts from
the mean of the offsets found before it. A step of the pulse's delay moves
the lead by up to 8 % more at ff, where steps of 2 ps left two seeds with
brackets of 2.16 ps and a third cycle, hence 1.9 ps.

A cycle's lead is set through the divider pulse's delay, and the lead that
comes out is about 19.5 ps less (22.3, 19.2 and 17.4 ps in the nominal runs
at ss, tt and ff). The nominal run starts from 19.5 ps and every cycle
corrects the difference from the one before it. A transient's first cycle
comes out 0.14 to 0.31 ps later against its delay than the cycles after it,
so 0.25 ps is taken off the difference it gives. A seed's refbuf moves its
reference edge by up to 2 ps against the nominal run (0.8 ps rms at tt), which
the seed's first cycle cannot know from the cycles before it. From the fourth
seed on, the first cycle takes that shift from a least-squares fit, over the
seeds done so far in the run, to the offsets of Nn1 and Np2, the two devices
that carry the rising edge. Fitted afterwards over the 25 seeds at tt, the
fit left 0.18 ps rms.

The search first ended at 1.1 ps with steps of 1 ps. A coarser search, with
steps of 2 ps and a 2.1 ps end, was chosen for the CPU budget: at tt it kept
57 search cycles in place of 76 and 74 457 Newton iterations in place of
106 271, and gave a worst offset of 2.64 ps (seed 5503) against 2.68 ps (seed
15511), a mean of -0.37 against -0.31 ps and a sigma of 1.16 against
1.21 ps, with the widest bracket at 2.03 ps (``signoff sim`` at tt,
schematic). Against the 15 ps row a bracket of 2 ps moves the figure by at
most 1 ps. The cuts of the CPU budget came after that (CPU budget,
"tdc_mismatch"), and the table below is of the bench they left.

The reference runs at 1 GHz in place of 250 MHz, which removes about 8 % of a
cycle's Newton iterations. Searches to 0.1 ps without offsets put the
threshold at -0.43 ps at 1 GHz and -0.55 ps at 250 MHz (development runs, tt).
The nominal run's bracket overlaps the tdc bench's at every corner. The tdc
bench's figure is the middle of a bracket 3.5 to 6.9 ps wide, so the two
figures differ by up to 3.5 ps.

Results (``signoff sim signoff/goujon.toml tdc_mismatch --corner C``,
schematic, one run a corner; the tdc bench's row is from its own runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Worst offset magnitude (ps), row at most 15
     - 3.50
     - 3.72
     - 2.67
   * - Worst seed and its offset (ps)
     - 15511, -3.50
     - 7703, 3.72
     - 5503, -2.67
   * - Mean and sigma over the seeds (ps)
     - -0.32, 1.38
     - 0.16, 1.88
     - -1.01, 0.85
   * - Nominal offset and its bracket (ps)
     - -0.76, -1.68 to 0.17
     - -0.03, -0.99 to 0.92
     - -0.70, -1.58 to 0.19
   * - tdc bench offset and its bracket (ps)
     - 1.40, -1.02 to 3.81
     - -3.17, -6.62 to 0.28
     - -0.09, -1.85 to 1.67
   * - Widest bracket at the end of a search (ps)
     - 1.99
     - 1.97
     - 2.02
   * - Delay between adjacent taps 5 to 10, least and most (ps)
     - 4.45, 6.48
     - 6.14, 9.42
     - 3.27, 4.72
   * - Search cycles kept, reruns
     - 56, 0
     - 61, 1
     - 53, 0
   * - Time points and Newton iterations, all runs
     - 15 910, 53 432
     - 20 964, 69 649
     - 16 276, 54 897
   * - CPU and wall time (s)
     - 268, 269
     - 355, 356
     - 302, 314

No sampled word held a bubble. The search resolves one transition a seed, so
it gives no code width. Widths near the middle would need the transitions to 9
and to 7 as well, about three more cycles a seed. The bench prints instead the
delay between adjacent taps 5 to 10 at mid-rail, which is the line's share of
those widths without the samplers' thresholds.

Numerical stop. Symptom: the first tt run stopped at 58.67 ns, in the third
cycle of seed 22109, with "timestep too small, trouble with node refin", and
the same deck stopped at the same point when run again. Cause: that cycle's
lead fell within a small fraction of a ps of sampler 7's threshold. The
sampler's input and precharged nodes (x and y) sat near 0.45 V for about
40 ps, and the solver stopped while they resolved. A search ends within 1 ps
of every threshold, so it meets such cycles far more often than the tdc
bench's sweep. Fix: the bench starts again from the chip that stopped, in a
new transient whose first cycle measures the lead afresh, and drops that
chip's earlier cycles; a fourth stop fails the bench. The rerun at tt went
through, and ss and ff did not stop. Since the chips' first leads came from
the run's own figures, a rerun from the same start stopped at the same point
three times (seed 15511, development run at tt). The first lead of the chip a
rerun starts from is therefore moved by 0.5 ps a rerun. The first run uses
trtol = 7 (CPU budget, "tdc_mismatch"), which stops more often, and a rerun
goes back to the tdc bench's trtol = 3.

CPU. A search cycle costs about 950 Newton iterations on 408 devices at tt,
and about 90 % of them fall in the two bursts of about 200 ps after the
rising and the falling edges, which chgtol = 1e-17 steps at about 1 ps. A
seed takes at least two cycles, one on each side of its threshold, and the
seeds' spread sets how many take a third. The cuts and their counts are under
CPU budget, "tdc_mismatch". A coarser resolution would save cycles at the cost
of the offset's precision.

Characterisation
----------------

``benches/pll.sh`` measures the blocks at its bench's corner for the loop
model and the transistor loop, in the run folder and with the cells that
signoff passes. The model bench (``benches/pll.sh model``) writes the three
tables and runs ``goujon-model figures`` on them; the loop bench
(``benches/pll.sh loop``) repeats only the code search, the gain and divider
run and the TDC transfer; ``benches/pll.sh characterise`` stops after the
tables. No result passes between benches or runs.

Every DCO figure is the frequency of clk_out with the dco_buffer, the 10 fF
output load, prescaler45 and the counters at N = 14 behind it, and div_clk
loaded by a TDC line stage and the logic's flop (benches/pll/dco.sp). A run
steps its codes within one transient: an XSPICE state machine, clocked by the
ring's rising edges through an adc_bridge, holds each code for a whole number
of ring cycles at any corner and drives the code inputs through dac_bridges.
The run starts with uic from a supply ramp, gives its first code five cycles,
and stops on the machine's last state. A code's frequency is the inverse of
the last ring period it holds; clk_out follows the ring edge for edge, but a
band change moves the buffer's delay and so the clk_out edge that ends the
cycle before it. A code change lands just after the ring's rising edge and
disturbs that cycle by about a tenth of the change, so a code is measured in
its second cycle, a one-LSB fine step, whose tenth is below the scatter of one
period, in its first, and a jump of several bands in its third. The runs use
the loop's solver settings (trap, 5 ps maximum step, 4 ps at ff,
chgtol = 1e-13), so the codes found are those at which the transistor loop
runs.

.. list-table::
   :header-rows: 1

   * - Run
     - What it measures
   * - band and fine search
     - The nearest code to 3.5 GHz as a binary search finds it (the band
       judged at fine 32, then the fine code in that band), probed three codes
       a run around the code that the period, taken as linear in the code,
       predicts; two to three runs for each code.
   * - gain and divider
     - The fine codes below, at and above the found code, four cycles each
       (the last three measured), while the counters, released at 2 ns, count
       to the end of their first pulse. The fine step is half the frequency
       difference of the outer codes. The divider's delay runs from the last
       clk_out edge before the prescaler's output edge that clocks the
       counters' output flop to div_clk's rising edge.
   * - TDC transfer
     - One cycle at coincidence gives the line's delays and where the code
       stands, then nine cycles sweep the divider's pulse across the reference
       in steps of 2.3 line stages (benches/pll/tdc.sp).
   * - DCO table (model bench only)
     - Every band at fine 0, bands 0, 8, 16, 24 and 31 at fine 63, and fine
       codes 15, 16, 31, 32, 47 and 48 in bands 0, 16 and 31, in one run. The
       other bands' fine 63 is interpolated (CPU budget, "model cuts").

The TDC transfer plays back the divider's own pulse: the div_clk samples of
the gain run around its rising and falling edges become a PWL source, high
for the measured pulse width, and the reference comes from a 50 ohm source
with 50 ps edges through refbuf, with the loop deck's loads on ref_clk and
tdc_q. A tap reads one when the divider's edge passes it early enough before
the samplers' clock, and how early is the same for every tap that samples the
same edge direction. The run records, in every cycle, when each tap and the
samplers' clock cross mid-rail and what each tap read; the largest margin
that read zero and the smallest that read one bracket that threshold for each
direction, and each tap's edge is its mean delay behind div_clk, less the
clock's behind ref_clk, plus its direction's threshold. A step of 2.3 stages
is no whole number of stages, so the taps' margins fall all through a stage
and bracket each threshold to within about 2 ps. Every tap must be swept
through its edge within 1 ps of that figure, and the edges must rise with the
tap. The TDC runs keep the tdc bench's settings (chgtol = 1e-17,
trtol = 3, 50 ps maximum step).

Results (``benches/pll.sh characterise``, schematic; the model bench stops
at once while goujon-model is missing, so it has no run of its own yet). CPU
is the user and system time of the ngspice runs on a machine that carried
four to six other simulations; the first bench's runs were timed 1.5 to 1.8 times faster, so
device-iterations (iterations times the devices of the deck: 227 in the DCO
runs, 406 in the TDC runs) are given as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, fine for N = 14
     - 19, 31
     - 28, 25
     - 9, 28
   * - Frequency there (GHz)
     - 3.50127
     - 3.49832
     - 3.50206
   * - Fine step there (MHz, %)
     - 7.206, 0.206
     - 8.571, 0.245
     - 7.142, 0.204
   * - TDC step, offset (ps)
     - 5.32, -1.15
     - 7.75, -0.44
     - 3.89, -1.65
   * - TDC threshold bracket (ps)
     - 1.70
     - 2.42
     - 1.21
   * - Loop gain G (code per LSB)
     - 1.548
     - 1.265
     - 2.098
   * - Divider delay (ps), pulse (ns), N = 14
     - 58.7, 2.855
     - 79.8, 2.858
     - 44.8, 2.856
   * - Band 0 fine 0, band 31 fine 63 (GHz)
     - 1.9450, 6.3233
     - 1.3489, 4.4204
     - 2.6338, 9.0235
   * - Least fine range (%), least band overlap (%)
     - 14.73, 60.5
     - 15.60, 64.3
     - 13.68, 51.9
   * - One-LSB steps in bands 0, 16, 31 (%)
     - 0.131 to 0.377
     - 0.125 to 0.460
     - 0.113 to 0.352
   * - CPU: search and gain, TDC, DCO table (s)
     - 34.3, 86.6, 129.6
     - 38.7, 86.6, 170.8
     - 54.9, 108.6, 126.2
   * - Device-iterations (millions)
     - 3.7, 8.1, 12.2
     - 4.0, 7.2, 15.9
     - 5.0, 9.1, 11.7
   * - Whole characterisation: CPU, wall (s); points, iterations
     - 250.5, 251.0; 25333, 89980
     - 296.1, 296.6; 31372, 105226
     - 289.7, 290.2; 26691, 96128
   * - Device-iterations in all (millions)
     - 24.0
     - 27.1
     - 25.8

The table's band ends agree with the dco bench's to 0.1 % (0.16 % at ff's
fastest band, from the 4 ps step), and its least fine ranges and overlaps to
0.6 points. At the 7 us a device-iteration of an unloaded run the
characterisation costs about 170 to 190 s a corner, against the aim of 2
minutes, without the model program, which is not built yet. With the DCO grown
to about 160 devices its runs grow by about half, to about 220 s at tt and
255 s at ss, at or over the model bench's 4 minutes. Two changes would bring
it under: the DCO table at a step that follows the corner's speed (7 ps at ss
ran, with 23 % fewer iterations and frequencies 0.05 % lower), or fewer fine
codes between the carries.

The first DCO runs measured each code in the cycle after its change, and the
table's fine 63 fell below fine 62. Cause: a code change lands just after the
ring's rising edge and carries about a tenth of the change into that cycle;
holding each code for eight cycles at tt, the cycle after band 16 went from
fine 0 to 63 was 1.1 % slower than the next ones. Fix: the second cycle, or
the first for a one-LSB step. At ff a jump from band 31 to 16 still moved the
second cycle by 0.6 %, so band jumps of more than one code are measured in the
third.

The band ends at fine 63 read up to 1.3 % high (band 15) when the periods were
taken at clk_out. Cause: the next band change moves the buffer's delay, and so
the clk_out edge that ends the cycle before it. Fix: periods between the
ring's own rising edges, which the state machine counts.

A stepped run lost its place after band 31 fine 62 to band 16 fine 1. Cause:
the band lines switched the bank's 2.2 pF of gates with 20 ps edges, which
kicked the ring's output back through mid-rail, and the state machine took a
state for the runt. Fix: band lines ramp over 60 ps, and a run fails if the
ring crosses twice in a state without a clk_out edge.

At ss a probe run failed with state 4 holding the next code. Cause: the ring's
output stood above mid-rail at the first stored point, which the bridge counts
as an edge from the 0 V of t = 0. Fix: the period reader counts from 0 V too.

The TDC sweep first missed tap 16, placed from the line's delays alone; the
samplers' setup moves every edge by about 17 ps. Fix: the calibration cycle's
code places the sweep. chgtol = 1e-16 cut one sweep's points by 38 %, but
another sweep with it, and one with trtol = 7, stopped with "timestep too
small, trouble with node ref_in" at the ninth reference edge; the loop's
settings (5 ps, chgtol = 1e-13) gave a 4.7 % larger step (5.59 against
5.34 ps) for 42 % more points. A sweep of twelve cycles at 1.7 stages gave
5.34 ps, -0.65 ps and a 1.59 ps bracket at tt, nine at 2.3 stages 5.32 ps,
-1.15 ps and 1.70 ps for 25 % fewer points; the bench keeps nine.

DCO phase noise
---------------

The model bench estimates the DCO's frequency noise at the codes it found for
N = 14 and writes it to dco_noise_table.txt as S_y(f) = h0 + h\_-1 / f,
one-sided, in fractional frequency (benches/pll/dco_noise.sh, which
``benches/pll.sh model`` runs after the gain run). ngspice has no periodic
noise analysis and its devices are silent in a transient, so the figure is an
estimate from the ring's impulse sensitivity function (ISF) and the devices'
noise at bias points of its cycle, in the cyclostationary form: h0 is the
cycle mean of the squared ISF times each source's white noise, summed over
the sources, and h\_-1 is the sum over devices of the squared cycle mean of the
ISF times the square root of the device's 1/f coefficient. The phase noise is
L(f) = f0^2 S_y(f) / (2 f^2).

Impulse sensitivity. Two transients of the dco with the dco_buffer, the 10 fF
output load and the divider at N = 14, loaded as in the stepped DCO runs but
with the codes held by DC sources (benches/pll/dco_isf.sp), run 25 ring
cycles at the loop's solver settings and maximum step. One carries 21 charge
kicks of 10 fC into a, b and out in turn, Gaussian current pulses
(sigma = 6 ps, 10 ps wide at half height) from B sources; the other has
the same sources at zero charge, so both runs take the same time steps up to
the first kick, where the script checks that their crossings agree to
1e-17 s. The charge a kick delivers is its trapezoidal sum over the run's own
time points, as the solver integrates it, and it is within 0.01 % of 10 fC at
every corner run. The kicks are 1 + 1/21 ring cycles apart, which steps the
phase by 1/21 of a cycle and gives each node seven phases. The ring settles
within half a cycle of a kick, and every later edge then moves by the same
time, so a kick's shift is the mean change of the ring nodes' mid-rail
crossings, in both directions, from half a cycle after it to the next kick
(three or four crossings). clk_out's edges carry the same shift, but its
10 ps edges scatter about twice as much at the run's step. The ISF is that
shift over the charge, in s/C, against the phase after the unkicked run's
clk_out rising edge. The bench fails if the standard error of the shifts
exceeds a fifth of their rms, where it would read h0 4 % high.

The three stages are not identical: the first is the NAND with its stacked
pull-down and footed fine array, and out drives the buffer. Their ISFs differ
(at tt, 15 kicks a node: peaks of +99 and -107 s/C at a, +79 and -113 at b,
+82 and -107 at out, cycle means -5.1, -15.8 and -13.9 s/C), so every node is
kicked and none stands in for another. Each node's ISF at a bias point is the
mean and first three harmonics of its seven kicks.

Device noise. benches/pll/dco_noise.sp holds a, b and out with voltage
sources at the unkicked run's voltages at 12 even phases of one cycle, so
that every stage sees its own input and output there and the short-circuit
noise current of each device flows into the holding sources. The deck holds
the dco and the dco_buffer, whose input is on out; the prescaler and counters
are left out, since none of their devices touches a ring node. A chain of
CCVSs sums the three holding currents, each scaled by its node's ISF at that
phase, so .noise weights every noise source of every device on its own
before any sum, and keeps the correlation of a source that feeds two nodes
(gate current between stages, the band lines' noise through the bank). The
runs use the sparse solver, since KLU breaks .noise, and source stepping for
the operating points (about 150 iterations each, against about 900 with gmin
stepping).

- h0 is the cycle mean of the weighted noise at f0, without the 1/f
  sources. The ISF's first harmonic carries most of its square, so white
  noise is taken where it is converted, at f0; the band switches' channel
  noise reaches the ring only there, through the bank.
- Each device's 1/f source feeds one ring node. Three runs with all three
  nodes at mid-rail, where every stage conducts, and a unit weight on one
  node find it, and the bench fails if a source puts less than 99 % of its
  noise into one node. At each bias point the source's weighted amplitude at
  1 MHz, signed as its node's ISF, gives the ISF times the square root of its
  coefficient. The 1/f sources fall as f^-1.000 between 1 MHz and f0 at every
  corner run, so S_i = K / f holds (the bench fails outside f^-0.98 to
  f^-1.02).

Development runs (tt at band 19, fine 41 and a 6 ps step unless noted; the
first four with triangular kicks 4 ps wide):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - settling: crossings from half a cycle on against from 1.5 cycles on,
       45 kicks three cycles apart
     - 0.016 ps rms against an rms shift of 0.71 ps
   * - step: 3 ps against 6 ps, twelve kicks, at equal phase
     - 0.021 ps rms, 0.051 ps at most (3.1 %); the ring runs 0.11 % faster at
       3 ps
   * - eight kicks a node against 15
     - h0 within 0.5 %, h\_-1 within 6 %; straight lines between the kicks in
       place of the harmonics read h0 9 % low
   * - 12 and 24 bias points against 16
     - h0 and h\_-1 within 1 %
   * - Gaussian kicks against triangular ones 4 ps wide
     - ISF within 3.9 % rms, h0 3.5 % and h\_-1 3 % lower (the Gaussian takes
       0.4 % off the first harmonic)
   * - kick size: 20 fC against 10 fC, Gaussian, at tt, ss and ff
     - ISF within 3.8, 3.8 and 5.4 % rms, within the 10 fC runs' scatter
       (4.7, 3.1 and 8.0 %)
   * - .noise of nmos_lvt (393 fins, 40 nm, VGS 0.7 V, VDS 0) through OSDI
     - 4kT g_ds within 3 % (a 1 kohm resistor gives 4kT/R exactly)

Kicks that stopped the run. Symptom: with triangular pwl kicks the kicked run
stopped on "timestep too small, trouble with node xdco.a" a few ps after a
kick's last breakpoint: at ff with 4 ps pulses (seventh kick), and at tt with
8 ps ones; of 20 widths and signs tried over the first seven kicks at tt and
ff, five stopped, and a 3.5 ps step at ff did not help. Cause: as with the
fine-code changes (DCO, "Fine-code changes and the time step"), a Newton
iterate far from the solution, here after the step is cut at a breakpoint.
Fix: Gaussian kicks from B sources, which set no breakpoints; the development
runs with them at tt, ss and ff and the bench's runs in the table below all
went through.

Results (``signoff sim signoff/goujon.toml model --corner C``, schematic,
estimates). CPU is the user and system time of the three ngspice runs; the
two transients have 394 devices, the noise deck 226.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, fine for N = 14
     - 19, 41
     - 28, 40
     - 10, 35
   * - f0 of the unkicked run (GHz)
     - 3.49997
     - 3.50022
     - 3.49912
   * - Maximum step (ps); points, iterations of a transient
     - 6; 1359, 5467 to 5480
     - 6; 1359, 5191 to 5203
     - 4; 2027, 7659 to 7698
   * - rms shift (ps), scatter against it (%)
     - 0.703, 4.7
     - 1.162, 3.1
     - 0.458, 8.0
   * - h0, white FM (1/Hz)
     - 8.15e-18
     - 1.82e-17
     - 4.38e-18
   * - h\_-1, flicker FM
     - 5.11e-12
     - 6.34e-12
     - 3.96e-12
   * - Flicker corner h\_-1 / h0 (kHz)
     - 628
     - 348
     - 905
   * - L(1 MHz), L(10 MHz) (dBc/Hz)
     - -100.9, -122.8
     - -98.2, -119.4
     - -102.9, -125.3
   * - DCO jitter, 10 kHz to 100 MHz, after a first-order high-pass at the
       model's least bandwidth (ps rms)
     - 0.30 (5.10 MHz)
     - 0.40 (5.50 MHz)
     - 0.24 (5.23 MHz)
   * - CPU: transients, noise deck, in all (s)
     - 21.0 + 21.6, 8.3, 50.9
     - 22.0 + 20.2, 8.0, 50.2
     - 39.5 + 35.7, 8.7, 84.0
   * - Noise deck iterations (19 operating points)
     - 2853
     - 2947
     - 2794

The kit's BSIM-CMG cards set no noise parameter, so the 1/f noise is the
model's default. At every corner the six ring transistors give 96 to 97 % of
h\_-1, each pmos 1.4 to 3.1 times as much as the nmos of its stage. The
estimate is well inside the architecture's budget: a first-order high-pass at
the model's least closed-loop bandwidth leaves 0.24 to 0.40 ps rms of this
noise from 10 kHz to 100 MHz, against the 2.0 ps that the jitter budget gives
the DCO, and L(1 MHz) is 3 to 23 dB below the -80 to -95 dBc/Hz expected of a
free-running ring of this power. With the dco bench's power near 3.5 GHz
(4.31, 2.90 and 7.18 mW), the figure of merit -L(1 MHz) + 20 log(f0 / 1 MHz) -
10 log(P / 1 mW) is 165.4, 164.5 and 165.2 dB, about the limit usually quoted
for inverter rings, so the estimate is unlikely to be pessimistic. Not
covered: supply and substrate noise, the reference's and the divider's noise
(separate inputs of the model), and what the quasi-static hold of the bias
points misses.

The addition costs 50 to 84 CPU-seconds a corner, about 3.1 CPU-minutes for
the three model benches of CI, which takes the third timing's 99.5
CPU-minutes (CPU budget) over the 100 of the budget; .ci/run was not timed
with it. The whole model bench took 424, 544 and 562 s of CPU at tt, ss and ff
in these runs, on a machine that carried other simulations.

Edge noise
----------

The model's white time noise on the reference edges, on the TDC's samples and
on the divider's edges comes from ``benches/pll/edge_noise.sh``, which the
model bench runs after the characterisation. It estimates the three from
device noise on the schematic and writes them to edge_noise_table.txt in the
run folder, in seconds rms. They are estimates from .noise at DC operating
points and from the slopes of noiseless edges, not a simulation of noisy
edges.

Each stage on an edge's path has its own .noise run. At DC the stage's input
follows its output, which holds the stage at its switching threshold (input
equal to output, about 0.34 V for an inverter at tt), and behind 1 F the input
is an AC ground from 10 kHz up, so the run sees the stage's own devices under
its real load. The rest of the block is held as it is when the stage switches:
the next stage's output at its level before the edge, and every flop, sampler
and latch node outside the stage at its state. The output noise is integrated
from 10 kHz to the stage's own -3 dB bandwidth at that operating point (0.87
to 2.44 GHz at tt, 0.87 to 2.04 GHz at ss, 1.07 to 3.77 GHz at ff) and divided
by the slope of the same node through mid-rail, taken between 40 and 60 % of
the supply in a short transient of the real edges at a 2 ps maximum step. The
stages add in power.

build/bin/measure-noise (model/measure/noise.cpp) reads a stage's spectrum
and prints its gain, its -3 dB bandwidth and the integrated noise, each
segment of the spectrum taken as a power law. It refuses a gain under 2 at
10 kHz, since a stage at its threshold amplifies. Its cases in
tests/cases/measure/noise (``make test-measures``) hold white noise through
one pole and 1/f noise to a pole, which it meets within 0.03 % of their closed
forms, and swapped noise columns, a gain that never falls 3 dB, a repeated
frequency, a garbled row and a missing file, which must fail.

.. list-table::
   :header-rows: 1

   * - Figure
     - Stages
   * - reference_s
     - refbuf's two inverters, the first with its 50 ohm source, under the
       TDC's reference input and the logic's 5 fF clock load
   * - tdc_s
     - the line from div_clk to the deciding tap, the replica's eight stages,
       the sampler clock's buffer and the sampler's input stage. Code 8 stands
       at coincidence, so tap 8 (nine line stages, clkn and clk) and tap 7
       (eight, clkb) are both summed and the larger is taken; it was tap 8 at
       every corner
   * - divider_s
     - dco_buffer's two stages into the prescaler, the prescaler's first flop
       (precharged node, q1, q1b) and its output inverter, and the counters'
       output flop (precharged node, o, ob) and output stage, at N = 14. The
       other flops only set data. The ring's rising edge is played back from
       the characterisation's gain run

Results (``signoff sim signoff/goujon.toml model``, schematic, one run a
corner). CPU is the user and system time of the four ngspice runs. A second
tt run, after measure-noise took over the integration from the script, gave
the same figures in 15.4 s:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference (fs)
     - TDC (fs)
     - Divider (fs)
     - CPU (s)
   * - tt
     - 120.2
     - 536.7
     - 392.6
     - 13.9
   * - ss
     - 159.2
     - 834.2
     - 600.9
     - 14.0
   * - ff
     - 89.0
     - 346.8
     - 257.1
     - 16.0

The sampler's input stage is the largest single term, 261 fs of the TDC's
536.7 fs at tt, because its stacked single-fin devices slew x8 at only
37 V/ns; each line and replica stage adds 90 to 135 fs. In the divider the
counters' o node (174 fs), its inverter (152 fs) and dco_buffer's first stage
(146 fs) lead. The 50 ohm source is 4 % of refbuf's first stage's noise power.
Noise below 100 MHz, mostly flicker, is 7 to 9 % of the power in the four
stages checked at tt; the model treats the sum as white. At its threshold a
stage has a gain of 20 to 39 on these models and its output noise grows with
that gain, which a stage crossing in a few picoseconds never reaches, so the
figures are likely high. Integrating each spectrum past its -3 dB point would
raise them further, by about 1.4 times for the white part. dco_buffer's first
stage also drives clk_out, so its noise lies on the DCO's output edges too,
which the divider's figure does not cover. A development run at a 1 ps maximum
step gave figures within 1.5 % of the 2 ps ones at tt, for about 2 s more.

Operating points (runs of edge_noise.sh in the tt and ff model runs' folders
while it was built). At DC the flops' keepers leave their nodes bistable or
floating, and with a clock at its threshold, or the stages after a forced node
at their own thresholds, neither gmin nor source stepping converged
(dco_buffer's and several TDC stages at tt, the prescaler's q1b at ff).
Holding every flop and sampler node outside the stage, and the next stage's
output, fixed every corner. A servo that put the output at mid-rail with a
gain of 40 stopped source stepping on the divider, so the stage sits at its
threshold instead. With 1 kohm in the servo's path the forced node sat 50 mV
from its stage's output where the stage's own driver fought it; the path is
1 ohm. One TDC stage's operating point failed after another stage's run and
converged alone, so every stage starts from a reset circuit. In a deck shared
with the servos the transient took 14 times the iterations, so each block has
its own noise and edge decks. ngspice's meas deriv fails in a control block,
and its deriv() vector failed its polynomial fit at some points, so slopes
come from the 40 and 60 % crossings. A divider run stopped at 70 % of the
supply played back a div_clk that never reached the rail and moved the TDC's
figure by 5 % at ff; the run now stops once the TDC's first stage has
switched.

Closed loop
-----------

The loop bench (``benches/pll.sh loop``) runs the band and fine search, the
gain and divider run and the TDC's calibration cycle of the characterisation
above, then the closed loop with the logic in d_cosim (benches/pll/closed.sp).
The loop needs only the TDC's step, which it takes as the calibration cycle's
mean stage delay; that was within 1.2 % of the sweep's step at every corner
(5.365 against 5.320 ps at tt, 7.662 against 7.751 at ss, 3.910 against 3.887
at ff, from the loop and model benches' runs of the merged dco), and the model
bench still sweeps the whole transfer. GAIN is
written as round(32 G_nominal / G), with G = K T_ref / (f dt) from the
measured fine step K at the found code, its frequency f and the TDC step dt,
and G_nominal = 1.3, the logic's nominal; a value outside GAIN's 12 to 80
stops the bench. The registers are written on a 0.5 ns reference while the
DCO is stopped (RATIO, BAND, FINE with the found code one LSB low, GAIN, then
CTRL = enable and warm start); from edge 7, where the warm start enables the
DCO one reference cycle before it releases the divider, the reference runs at
250 MHz. A start run, identical to the closed run up to the release, gives
where the first compared divider edge falls (0.4 to 0.8 ns after edge 9). On
transistors it stops at the divider's first rising edge after edge 8, which is
that edge because the counters are held in reset until the release. With the
behavioural divider, which runs from the start, it ends 2 ns after edge 9.
The closed run moves the reference from that edge on so that the divider edge
arrives five TDC steps early, and runs 36 reference cycles after the release. measure-wander takes the peak-to-peak
reference-to-divider offset over the last 32 cycles; the analog power is the
sum of the blocks' supplies over the same cycles (Power by block, below). The
decks use trap, rshunt = 1e10, chgtol = 1e-13 and a 6 ps maximum step (4 ps
at ff), which the
characterisation's DCO runs share. The supply ramps up in the first 50 ps and
the runs start with uic (DCO, "Operating point at -40 C").

At ff the bench takes the two-run form of the plan (below). The settling run
is the same 36 cycles with the oscillator and the divider behavioural, fitted
at the corner (d_osc to the fine codes of the band every eight and the five
around the found code, d_fdiv to the divider's delay and pulse), and refbuf,
tdc and the logic kept. The lock run is eight reference cycles on the whole
transistor deck from the found code, two TDC steps early, with the default
charge tolerance. It must bring a divider edge every reference cycle, its
first fine-code change must be downward, and it measures the DCO's fine step
under its real load from the clk_out periods at the two codes it holds, which
is printed beside the characterisation's step (lock_fine_step_mhz,
table_fine_step_mhz, fine_step_difference_pct).

Figures of the loop bench (``benches/pll.sh loop``, schematic, the merged
dco and logic; ``signoff sim signoff/goujon.toml loop --corner C``, the same
figures as the sign-off run recorded under "CPU budget"). tt and ss are the
whole transistor run; at ff lock_wander and the offsets are the settling run's
(oscillator and divider behavioural) and the power the lock run's:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, fine; warm start at fine
     - 19, 41; 40
     - 28, 40; 39
     - 10, 35; 34 (settling), 35 (lock)
   * - Loop gain G, GAIN
     - 1.216, 34
     - 0.849, 49
     - 1.733, 24
   * - lock_wander (ps)
     - 19.57
     - 23.70
     - 29.13 (settling)
   * - First / final offset (ps)
     - -25.90 / 5.37
     - -38.35 / 8.08
     - -19.39 / 5.78 (settling)
   * - Analog power (mW)
     - 4.679
     - 2.857
     - 7.680 (lock)
   * - Lock run: divider edges, first correction
     -
     -
     - 8 in 8 cycles, down
   * - Lock run: fine step under load against the table's (MHz)
     -
     -
     - 5.913 against 5.879 (+0.58 %)

Every corner locks within the 50 ps of lock_typical and lock_corners. The
analog power rose from 3.899 mW to 4.679 mW at tt with the dco of 220 devices.
Before the CPU cuts below (40 cycles, a 1 ns register reference and a 5 ps
step), the CI run of the merged dco gave 14.41, 15.21 and 32.28 ps, the
same powers, and 965, 887 and 478 s for the tt and ss closed runs and the ff
lock run.

Numerical spread (design review D5). ``make loop-half-step`` runs the tt loop
at half the maximum step, characterisation included. At 2.5 ps against the
5 ps of the bench at the time (40 cycles, 1 ns register reference), the
characterisation found fine 40 in place of 41 and GAIN 33 in place of 34, and
the wander was 29.25 ps against 14.41 ps (first offset -26.78 against -27.12
ps, final 7.60 against 4.55 ps, 4.675 against 4.677 mW). The noiseless
wander is the peak-to-peak of a dithering code's trajectory, which a changed
code or gain moves as a whole, so about 15 ps of it is numerical spread; the
lock itself, the power and the first offset do not move. The same run at
3 ps against the bench's present 6 ps (36 cycles, 0.5 ns register reference)
again found fine 40 and GAIN 33 in place of 41 and 34, and gave 26.09 ps
against 19.57 ps (first offset -26.76 against -25.90 ps, final 11.67 against
5.37 ps, 4.674 against 4.679 mW). Both pairs put the transistor wander's
numerical spread at 7 to 15 ps, which the comparison with the model must allow
for.

Reference spur
~~~~~~~~~~~~~~

The closed run writes clk_out (wrdata of v(clk_out), one more saved vector),
and measure-spur takes its rising edges over the last 32 reference cycles,
the window of lock_wander and the power (448 edges), at 250 MHz
(loop.spur_dbc) and at 125 and 62.5 MHz. At ff the figure comes from the
settling run, whose oscillator is the behavioural d_osc with no analog
clk_out: the run writes its output event node (d_dco) at its event times,
which costs no time point. The runs are noiseless, so each figure is the
deterministic sideband of the loop's code changes and of the reference's
coupling into the DCO and divider within the window, not a noise estimate.

.. list-table:: Loop bench, schematic, commit cb42c89 (``signoff sim ... loop --corner C``)
   :header-rows: 1

   * - Sideband (dBc)
     - tt
     - ss
     - ff (settling run)
   * - 250 MHz (spur_dbc)
     - -53.77
     - -51.94
     - -52.27
   * - 125 MHz
     - -48.45
     - -47.03
     - -47.07
   * - 62.5 MHz
     - -47.32
     - -40.05
     - -36.58

Every corner meets the specification's -35 dBc at 250 MHz. The closed and
settling runs took the same time points and iterations as in the third CI
timing (26115 and 108445 at tt, 26108 and 101421 at ss, 39120 and 90431 for
the ff settling run), so writing the clock costs only its file.

Power by block
~~~~~~~~~~~~~~

goujon_analog has one supply pin a block (vdd_refbuf, vdd_tdc, vdd_dco,
vdd_dco_buffer, vdd_prescaler45, vdd_counters), and the transistor top of the
loop deck (benches/pll/analog_transistor.sp) feeds each from its own source,
vsupply_BLOCK, with the same 50 ps ramp to the corner's supply as vsupply.
Nothing else stands between the blocks. closed.sp measures every source
listed for the deck's form over the window of lock_wander and adds them up,
so analog_power_mw stays the sum, and the loop bench prints power_BLOCK_mw
beside it for the transistor runs (the closed run, and the lock run of the
two-run form). The behavioural forms keep one source.

Loop bench at tt, commit 74185a2, schematic (``signoff sim
signoff/goujon.toml loop --corner tt --out build/signoff/loop_tt``), in lock
at N = 14 over the last 32 reference cycles:

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - refbuf
     - 0.0011
   * - tdc
     - 0.0080
   * - dco
     - 4.6120
   * - dco_buffer
     - 0.0271
   * - prescaler45
     - 0.0285
   * - counters
     - 0.0019
   * - analog_power_mw, the sum
     - 4.679

The total is the figure of the sign-off run of commit e1aee02 (4.67866 mW
from ngspice in both). The run took 87.5 s of CPU (user and system) and
87.2 s of wall time on an 8-core AMD EPYC machine, of which the closed
run's ngspice took 67.9 s of CPU.

The same bench at ff (commit d49830a, whose benches are those of 74185a2,
``--corner ff --out build/signoff/loop_ff``, 92.4 s of CPU and 96.9 s of wall
time) checked the two-run form. Its eight-cycle lock
run on transistors read 0.0012 mW for refbuf, 0.0082 for tdc, 7.5953 for
dco, 0.0275 for dco_buffer, 0.0456 for prescaler45 and 0.0021 for counters,
7.680 mW in all as in the e1aee02 run. The settling run, which keeps one
source, gave every figure of the e1aee02 run from the same 39120 time
points.

Figures moved by the split. Symptom: against the sign-off run of commit
e1aee02, lock_wander read 19.56 against 19.57 ps, first_offset -25.91 against
-25.90 ps, spur_dbc -53.771 against -53.766 dBc, the 125 and 62.5 MHz
sidebands -48.443 and -47.318 against -48.449 and -47.321 dBc, and the closed
run took 26117 time points and 108946 iterations against 26115 and 108445
(the start run 8870 against 8818 iterations). Every figure of the
characterisation and step_error_pct (16.54 %) came out the same. At ff the
lock run took 53681 iterations against 53347 from the same 14096 time points,
and its fine step under load read 5.9372 against 5.9126 MHz (1.00 against
0.58 % from the table's), with the same first correction (down) and 8
divider edges. That figure is read from the few clk_out periods of two codes,
so it moved the most. Cause: the deck is deterministic, since the e1aee02
run's own closed.sp, run again here with its stimulus, gave 26115 points,
108445 iterations and 4.67866 mW exactly. The split adds six branch currents to the solution, and ngspice's
Newton test holds each source's current to its own relative tolerance, so
the small blocks' currents most likely cost the extra iterations and moved
the trajectory slightly. That cause was not tested further. Fix: none. The
wander moved by about a thousandth of the loop runs' numerical spread (7 to
15 ps, "Closed loop" above).

Cost of the transistor loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor loop must cost at most about 18 CPU-minutes a corner once the
DCO has grown by about 120 devices, against 22 (tt) to 30 (ff) minutes of the
first bench. Each change below was tried at tt on the whole transistor deck,
against the first bench's tt run repeated on the same machine; the machine
carried four to six other simulations, which made every run about 1.7 times
slower than the first bench's timing (974 s for the same closed run), so
iterations, which do not depend on the load, are given with every CPU time.

Points a nanosecond. The first bench's closed run took 287 points a ns at a
5 ps maximum step (200 a ns): 46361 accepted and 8237 rejected over 194 ns,
248 a ns with the DCO running and 205 during the register writes. Cause: with
any XSPICE instance in the deck, ngspice's charge tolerance (chgtol = 1e-14)
cut the step at every edge of the ring's three 60 fF capacitors, whose charge
exceeds it. A 4 ns run of the DCO with its divider took 831 points and 3110
iterations alone, and 1074 points (136 rejected) and 3870 iterations with one
adc_bridge on a constant node; chgtol = 1e-13 brought it back to 833 points,
and itl4 = 20 or trtol = 1000 changed nothing. Breakpoints from the bridges
and the reference's PWL corners cost about four points each, some 10 a ns.
Fix: chgtol = 1e-13 in the loop and DCO decks, where the 5 ps maximum step,
50 steps a DCO cycle, sets the accuracy. It lowers the DCO's frequency by
0.05 to 0.1 % (0.3 to 0.5 LSB) against 0.04 % at the default, both against a
2 ps run, and single periods scatter by 0.03 % instead of 0.01 %. At ss the
first bench's run already took 204 points a ns, so there it saves nothing.

Register writes. The 29 ns before the DCO starts cost 5943 points at 205 a
ns whatever switched. Fix: edges 0 to 7 come at 1 ns, which moves the
release from 33.1 to 12.1 ns and shortens both runs by 21 ns; the DCO still
runs a whole 4 ns reference cycle before the divider is released.

Start run. It only finds where the first compared edge falls, 0.70 to 0.81 ns
after edge 9, so it now ends 2 ns after edge 9 (18.1 ns against 41 ns).

Frequency search. Eleven 5 ns runs at a 2 ps step (30642 points, 98461
iterations, 277 s) gave way to the characterisation's search, gain and TDC
runs at the loop's step, which also give the TDC step and the loop gain.

.. list-table:: tt, the first bench's run repeated against the changes (schematic)
   :header-rows: 1

   * - Run
     - Change
     - Points
     - Iterations
     - CPU (s)
     - lock_wander (ps)
     - First / final offset (ps)
   * - closed, before
     - first bench, same stimulus
     - 54598
     - 196625
     - 1710
     - 32.98
     - -26.32 / -1.95
   * - closed
     - chgtol = 1e-13 alone, same stimulus and codes
     - 39526
     - 145509
     - 1278
     - 25.62
     - -22.91 / -0.24
   * - closed, after
     - chgtol = 1e-13, 1 ns register writes, GAIN 27, codes at the loop's
       step
     - 35311
     - 137089
     - 1061
     - 21.95
     - -26.82 / -4.02
   * - start, before
     - 41 ns
     - 9466
     - 26519
     - 220
     -
     -
   * - start, after
     - to 2 ns after edge 9, 1 ns writes
     - 3773
     - 12791
     - 73
     -
     -
   * - search, before
     - eleven frequency runs at 2 ps
     - 30642
     - 98461
     - 277
     -
     -
   * - characterisation, after
     - search, gain and divider, TDC transfer
     - 10895
     - 36331
     - 112
     -
     -

The chgtol run alone moved the first compared edge by 3.4 ps, because the
start was taken from the first bench's start run, and lock_wander by 7 ps,
inside the 11 ps by which a tighter tolerance moved it before. In the last
closed run GAIN = 27 scales the gains to the measured loop gain of 1.55, and
the search at the loop's own step finds fine 31 where the 2 ps runs found 30.
Weighting iterations by devices, the bench's tt cost fell by 35 % (163 to
106 million device-iterations), the closed run's by 30 %.

A quiet start at ff. The first bench needed a 4 ps step at ff because the
5 ps run stopped at 96 ps, when div_rst's first falling edge ran down the TDC
line. Reference PWL corners every 4 ps through the first 400 ps let the start
deck run to 1.5 ns at 5 ps, and ``.nodeset v(div_clk)=0`` did not (80 ps).
But the DCO with its divider alone stops at ff with a 5 ps step (0.19 ns, and
1.68 ns when the first 1.5 ns were paced at 4 ps), where the prescaler's
nodes switch; so ff keeps 4 ps.

The whole transistor run at ff with chgtol = 1e-13 and 4 ps stopped with a
time step too small at 154.7 ns of its 173 ns (40514 points, 1218 s). With
the default tolerance it would cost the first bench's 259820 iterations less
the writes, about 24 CPU-minutes with 750 devices at 7.9 us a
device-iteration, so ff takes the two-run form.

The reference's edges went into its PWL source with four significant digits,
as in the first bench, so from 100 ns on the phase step was rounded to 10 ps:
the reference moved by 1.9 ps at tt and 2.8 ps at ss at 100 ns, inside the 32
cycles that lock_wander spans. Found by reading the stimulus. Fix: eight
digits. The loop bench's figures and the last closed run of the cost table
are after the fix; the first bench's runs and the chgtol run had the rounding.

The first loop bench
~~~~~~~~~~~~~~~~~~~~

The first bench (benches/loop.sh, which benches/pll.sh replaced) found the
codes by a binary search over 5 ns DCO runs at a 2 ps step, took the TDC step
of each corner from the tdc bench (5.14, 8.25 and 3.75 ps), wrote GAIN = 32,
ran a ten-cycle start run and then the 40 cycles, with the default charge
tolerance, a 5 ps maximum step (4 ps at ff) and the registers written on the
250 MHz reference. The runs below are that bench's.

The loop was first closed with behavioural parts and the transistor blocks
swapped in one at a time. Swap log, tt, 40 reference cycles after release,
schematic (``LOOP_FORM=... signoff sim ... loop --corner tt``); the first
compared edge was then 40 ps early (five steps of the plan's 8 ps), the CPU
time is that of the closed run alone:

.. list-table::
   :header-rows: 1

   * - Form
     - Analog side
     - lock_wander (ps)
     - Final offset (ps)
     - CPU (s)
     - Time points
     - Iterations
   * - behavioural
     - refbuf and tdc on transistors; d_osc fitted to nine fine codes of the
       band, d_fdiv with the divider's measured delay
     - 21.75
     - -0.26
     - 525
     - 66606
     - 166813
   * - dco
     - as above with the dco and dco_buffer on transistors
     - 17.25
     - 7.63
     - 2119
     - 184867
     - 568334
   * - transistor
     - every block on transistors
     - 23.80
     - 3.04
     - 882
     - 54542
     - 196224

The first two ran with chgtol = 1e-17, the third with the default. The
analog power in the third was 3.898 mW.

Ten reference cycles were timed on the whole transistor deck before the
40-cycle form was chosen (tt, closed run alone): 276 s, 19190 time points
and 63073 iterations with the default charge tolerance, and 630 s, 39723
points and 124222 iterations with chgtol = 1e-16 (the start run 205 s and
15624 points against 131 s and 9466). Ten cycles with chgtol = 1e-16 took
440 s, 30421 points and 92720 iterations at ss, and 821 s, 49634 points and
158083 iterations at ff. Forty cycles with the default tolerance take 16 to
30 minutes a corner (below), not over the 30 minutes past which the two-run
form would be needed, so the bench runs the 40-cycle form on the whole
transistor deck at every corner. ff is at that threshold: if its run grows,
ff moves to the two-run form. The bench's time-out is 40 minutes.

The 40-cycle runs on the whole transistor deck, with the settings the bench
keeps (``signoff sim ... loop --corner C``, schematic, default charge
tolerance). Start is the ten-cycle run that finds the first edge's phase;
the bench's wall time includes the band search and was taken with four to six
simulations sharing the machine:

.. list-table::
   :header-rows: 1

   * - Corner
     - Max. step
     - Band, fine
     - lock_wander (ps)
     - First / final offset (ps)
     - Analog power (mW)
     - Start: CPU (s), points, iterations
     - Closed: CPU (s), points, iterations
     - Bench wall time (min)
   * - tt
     - 5 ps
     - 19, 30
     - 32.98
     - -26.32 / -1.95
     - 3.898
     - 130, 9466, 26519
     - 974, 54598, 196625
     - 22.0
   * - ss
     - 5 ps
     - 28, 25
     - 33.97
     - -41.70 / -0.27
     - 2.364
     - 119, 8400, 22972
     - 655, 39559, 140153
     - 16.2
   * - ff
     - 4 ps
     - 9, 27
     - 11.25
     - -18.87 / 4.21
     - 6.447
     - 168, 12125, 33952
     - 1109, 72167, 259820
     - 25.5

The CI run on a clean clone (.ci/run, 32.6 minutes in all) gave the same
figures at every corner; there the bench took 22.6, 16.4 and 30.0 minutes
of wall time at tt, ss and ff, and the closed runs 999, 680 and 1375 s of
CPU, the machine being slower than in the runs above.

Every corner locks within the 50 ps of lock_typical and lock_corners. Each
run starts with the fine code one LSB low (29, 24 and 26) and its first
compared edge five TDC steps early.

The figure depends on the solver's tolerance by about 11 ps. The same tt run
with chgtol = 1e-16 gave 21.70 ps (final offset 9.94 ps) in 2070 s, 126839
points and 411242 iterations; its figures were taken by running
measure-wander by hand on its waveform, because the bench script was edited
while it ran and the script then stopped. At ff a 3 ps maximum step gave
16.67 ps (final offset 5.76 ps) in 1412 s, 80958 points and 280667
iterations, with a bench wall time of 30.9 minutes, against 11.25 ps with
4 ps. The margin to 50 ps is larger than either spread.

A charge tolerance of 1e-17 made the 40-cycle transistor run take over 41
minutes at tt; it was stopped there. 1e-16 doubles the time points at tt
(above). The decks therefore keep ngspice's default.

The ff run stopped at 96 ps with "Timestep too small ... cause unrecorded".
Runs of the start deck to 1.5 ns at ff separated the cause: with the logic's
outputs at 50 or 300 ps edges, or with band, fine and dco_en held by sources,
it still stopped (89 to 151 ps); with every logic output held it ran; with
div_rst alone from the logic it stopped. Cause: div_rst pulls div_clk low,
and the falling edge runs down the TDC line at 3.75 ps a stage, faster than
the 5 ps maximum step, so the line's edges were stepped over and Newton
failed. chgtol = 1e-15 stopped at 130 ps; 1e-16 ran but cost 2.3 times the
points. Fix: at ff the maximum step is 4 ps. 3 ps and 4 ps both ran the start
deck to 1.5 ns and the whole 40 cycles; 3 ps took 30.9 minutes of wall time,
over the 30 minutes a corner past which the bench would need the two-run
form, and 4 ps 25.5. tt (5.14 ps a stage) and ss keep 5 ps.

At ss the band search failed with "measure last when(WHEN): out of interval"
at band 15. Cause: the frequency deck ran 3 ns, too short for seven rising
edges after start-up in the slow bands at ss. Fix: 5 ns.

The behavioural form's divider output stayed unknown. Cause: its d_fdiv
output was named d_div, the same net as the adc bridge's output of div_clk
to the logic. Fix: the behavioural divider's net is d_divided.

Fine output held (design review R7): ``make loop-fine-held`` applies
tests/faults/fine_held.patch, a deliberate test bug that keeps the fine code
at its stored value, to a copy and runs the loop at tt. The bench exited
non-zero because the divider gave 39 edges in 40 reference cycles: with the
fine code one LSB low the DCO drifts 471 ps late over the run. measure-wander
run by hand on that run's waveform gave a lock_wander of 416.5 ps, so the
row would fail on either count. That run used the plan's 8 ps TDC step for
the start offset.

Model against transistors
-------------------------

The loop bench runs the model on the closed run's own warm start and compares
the two edge by edge (loop.step_error_pct). ``goujon-model phase-step`` takes
the run's band, its fine start code (the found code less one), its GAIN,
N = 14 and its 36 cycles, and the closed run's first compared lead, so that
both start from the same offset. The reference-to-divider offset of each
compared divider edge comes from measure-wander for the run (its fifth
argument writes them) and from the model's leads (``--leads``). The figure is
the rms difference of the two over the 32 edges after the first one, edges 2
to 33, as a share of the step of five TDC steps. step_comparison.txt in the
run folder lists both offsets and their difference edge by edge, and the
model's own wander over the last 32 edges is printed as model_wander_ps.

The model's tables come from the loop bench's own runs at the corner, with no
result of another bench:

.. list-table::
   :header-rows: 1

   * - Table
     - Source
   * - DCO, one band
     - The found band: fine 0 and 63 and the codes probed by the search, fine
       code -3, -2 and +2 from the found one in a short run of their own
       (model_codes, two cycles each, the second measured), and the gain
       run's three codes (three cycles each), which take precedence. At ff,
       and in the behavioural form, the behavioural oscillator's own codes
       (fit.txt), linear between them as d_osc is.
   * - TDC
     - The calibration cycle. Each tap's edge is its delay behind div_clk,
       less the samplers' clock delay behind ref_clk, plus one threshold for
       both edge directions, taken in the middle of the stage that the
       cycle's code brackets.
   * - Divider
     - The gain run's delay and pulse at N = 14.

A warm start five TDC steps from lock moves the fine code by at most three
LSB and never the band, so phase-step takes the DCO from a table of one band
(``--band-table``), which every band then reads. The run stops with an error
that names the cycle if the logic's band leaves it (case
tests/cases/model/phase_step_band_left). On the synthetic tables a one-band
table gives exactly the output of the full table (phase_step_band_table).

At ff the comparison is with the settling run, the only run of 36 cycles
there. Its oscillator and divider are behavioural and fitted to the same codes
as the model's table, so at ff the figure checks the TDC, refbuf and the
logic on transistors and RTL against the model but not the DCO, which the
eight-cycle lock run's fine step under load covers (design review R7).

Results (loop bench, schematic, commit cb42c89, ``signoff sim
signoff/goujon.toml loop --corner C``). The transistor figures are those of
the third CI timing, to the last digit:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff (settling run)
   * - step_error_pct (%)
     - 21.75
     - 10.00
     - 11.74
   * - Step, five TDC steps (ps)
     - 26.83
     - 38.30
     - 19.55
   * - Wander, model / run (ps)
     - 13.53 / 19.57
     - 18.54 / 23.70
     - 27.99 / 29.13
   * - Largest difference, edges 2 to 33 (ps)
     - 13.46
     - 9.95
     - 7.25

The row is met at ss and ff and missed at tt by 1.75 points. The first eight
edges agree within 2.7 ps at tt and 0.6 ps at ff, and at ss within 1.3 ps but
for two edges one code step apart (7.0 ps at edges 4 and 8). From there the
difference moves in steps of one fine LSB held for a reference cycle (6.5 ps
at tt), whenever one side changes its code a cycle or more before the
other. A single code decision decides that, so the figure turns on offsets
within about 1 ps of a TDC threshold and on frequencies to a few tens of ppm.
Two runs show how far:

- On the tt loop run of the third CI timing, before this bench existed, the
  model with the model bench's full tables (TDC from its sweep, band 19's
  fine shape interpolated from bands 16 and 31) gave 8.5 %, and with the
  search and gain codes alone in place of the full DCO table 20.4 %.
- ``LOOP_FORM=behavioural`` at tt, the whole run with the behavioural
  oscillator and divider fitted to the same codes as the model, gave 15.57 %
  (lock_wander 21.98 ps, model 15.67 ps). With the DCO and divider data
  shared, the rest is the TDC and the timing of the code decisions: edge 3's
  offset of 7.6 ps lies between tap 9's edge from the calibration cycle
  (6.9 ps) and from the sweep (7.7 ps).

DCO settling after a start (tt). Symptom: at tt the run's code 41 held its
offset drift at -0.1 to -0.4 ps a cycle, where the table's frequency for it
(3.500005 GHz) gives -0.006, and from edge 13 on the model changes its code in
other cycles than the run. Over 40 to 150 ns the closed run's clk_out ran
3.500193 GHz at fine 41, 54 ppm above the table, and its code 40 rose by about
100 ppm between 4 and 33 ns. Cause, as far as the run below shows: the plates
of the band switches that are off float behind their 1 Mohm resistors and
charge from the 0 V of the uic start. ``make dco-settling`` runs the DCO alone
at band 19, fine 41, loaded and solved as in the loop bench's DCO runs, for
80 ns (tt, 13357 points, 54000 iterations, 206 s). The plates of bands 0 and 1
rose from 0.06 and 0.03 V to 0.32 and 0.30 V with time constants of about 10
and 20 ns, band 4's was still rising past 0.10 V at 68 ns, and the frequency
over 8 ns windows rose from 3.500024 GHz (from 2 ns) to 3.500129 GHz (from 32
to 56 ns), 30 ppm, which is over half of the 54 ppm; the rest is not
explained yet. The characterisation measures every code within 13 ns of its
start, while the closed run's measured cycles run on to 150 ns after the
DCO starts, so the model runs on frequencies a few tens of ppm low, which over
a 20-cycle hold is 3 to 4 ps. Fix: the model's DCO takes the settling,
measured at the corner by a short run (below), which brings tt to 16.54 %.
About 20 ppm of the closed run's excess remain unexplained.

Settling in the model. ``goujon-model phase-step`` takes ``--settling A
--settling-time TAU --table-age AGE``, with which every DCO cycle runs at the
table's frequency times 1 + A (exp(-AGE / TAU) - exp(-t / TAU)), t being the
time since dco_en started the DCO. The table then holds at the age AGE, and
the frequency ends A above its value at the start. The loop bench measures A
and TAU at tt and ss in the settling_dco run, the found code held for 32
cycles from the uic start with the divider counting and the plate of the
lightest off band switch written out (band 19 at tt, so plate0a).
benches/pll/dco_settling.awk fits the plate's mean over each cycle with
V_s (1 - exp(-t / TAU)), then fits the cycle count of clk_out's rising edges
with a settled frequency and A at that TAU. TAU is taken from the plate
because 32 cycles span about one time constant, and the edges alone leave the
same 0.022 ps residual for any TAU from 2 to 40 ns, with A from 36 to 119 ppm.
AGE is that of the gain run's centre code, which gives the table's entry for
the found code, 11.5 cycles after the start. ff is left as it was, because
its compared run has the behavioural oscillator, which does not settle.

The fitted amplitude depends on the run's length and start. The first run at
tt, a hand run of 36 cycles, gave 42.5 ppm at 9.0 ns, and the same edges gave
36.5 ppm when cut to 24 cycles, 49.1 ppm to 28 cycles and 7.9 ppm without
their first ten cycles, so most of the fitted rise lies in the first 3 ns.
The 80 ns run above rose by 30 ppm from its 2 ns window, and its frequency
over 32 to 56 ns (3.500128 GHz) agrees with the 32-cycle fit's settled
3.500098 GHz within 9 ppm.

Choice, from the model alone against the tt run's recorded offsets and tables
(commit cb42c89), each figure the step_error_pct the bench would give:

.. list-table::
   :header-rows: 1

   * - Model DCO
     - step_error_pct (%)
   * - Table as measured (first attempt)
     - 21.75
   * - Table raised by 30 / 40 / 50 / 54 / 60 / 70 ppm
     - 19.76 / 11.48 / 3.34 / 2.59 / 2.18 / 9.74
   * - Settling of 30 ppm from the start, TAU 5 / 10 / 20 ns
     - 16.45 / 16.57 / 16.90
   * - Settling of 55 ppm from the start, TAU 1 / 10 / 15 / 30 ns
     - 2.44 / 2.95 / 10.22 / 17.55
   * - Settling as fitted by hand (42.5 ppm, 9.0 ns, AGE 3.3 ns)
     - 16.67
   * - The same with AGE 1 / 2 / 4 ns
     - 15.77 / 19.34 / 17.00
   * - A line through the table's codes 38 to 43 in place of them
     - 8.86
   * - That line with the fitted settling
     - 18.52

A raised table stands for measuring the codes after the DCO has run as long as
the closed run's window (b): the 80 ns run puts that at about 30 ppm, 19.76 %,
and the closed run's own 50 to 60 ppm would close the gap, but nothing measured
on the DCO alone accounts for the last 20 ppm, and such a run costs over three
CPU-minutes a corner. The settling (a) follows the plates' physics and gives
15.2 to 18.3 % over the pairs of amplitude and time constant that the short
run's edges allow (36 ppm at 5 ns to 68 ppm at 20 ns). The line (c) was
not taken: the codes 38 to 43 lie -35 to +75 ppm about it, about what one or
two measured cycles carry (the settling run's edges scatter 0.022 ps rms about
their fit, 77 ppm of a period), but with the settling it gives 18.52 %. The
figure moves by up to nine points for 10 ppm, because it turns on the cycle in
which one code decision falls, so no candidate was chosen by its figure alone.

Attempts at tt (loop bench, schematic, ``signoff sim signoff/goujon.toml loop
--corner tt``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - step_error_pct (%)
   * - 1, commit cb42c89
     - The model on the bench's one-band table
     - 21.75
   * - 2, commit d273620
     - The model's DCO settles as the settling_dco run fits (44.05 ppm,
       TAU 8.931 ns from plate0a, settled at 0.2975 V, AGE 3.29 ns)
     - 16.54

No third attempt was run. Attempt 2 at ss (band 28, so plate2a) gave
7.96 % against 10.00, the closed run again that of attempt 1 (lock_wander
23.70 ps), with a largest difference over edges 2 to 33 of 6.92 ps and model
wander 18.40 ps. The ss fit does not describe the plate, though: plate2a
jumps to about 0.07 V within 1 ns of the start, through its coupling to the
ring, and then rises by about 0.02 V over 8 ns, so the single exponential
takes the jump (TAU 1.067 ns, 0.0859 V) and the frequency fit puts 209.22 ppm
into the first nanoseconds, of which 9.6 ppm remain after the table's age.
A plate that starts with a jump, as the heavier bands' do, needs an offset in
the fit and a run long enough for its time constant, about four times band
0's for band 2, which the 0.5 CPU-minute a corner does not allow. ff was not
rerun, as the change does not reach it; its 11.74 % is that of commit cb42c89.

The closed run of attempt 2 is that of attempt 1 to the last digit
(lock_wander 19.57 ps, 36 divider edges). With the settling, the difference
drifts within a hold by 0.06 ps a cycle over edges 8 to 12, against 0.18 in
attempt 1, and by under 0.05 over edges 29 to 36. What is left is the timing
of two code changes: the model takes one at edge 13, six cycles before the run
(+5.4 to +5.6 ps over edges 13 to 18), and the run takes the next at edge 26,
three cycles before the model (-9.8 to -10.3 ps over edges 26 to 28). The
largest difference over edges 2 to 33 is 10.34 ps, and the model's wander is
16.82 ps against the run's 19.57 ps.

Cost. The comparison adds the model_codes run at tt and ss (8.49 s, 477
points, 1901 iterations at tt; 8.51 s, 475 points, 1790 iterations at ss, on
a machine whose load made the closed runs 1.5 times slower than in the CI
timing, so about 5.6 s there) and nothing in ngspice at ff, whose settling run
already fits the oscillator. The model takes 0.01 s and measure-spur less.
In all, about 0.2 CPU-minutes are added to CI's 99.5 ("CPU budget").
The settling_dco run adds 30.25 s at tt (1565 points, 6282 iterations, on a
machine where model_codes took 7.33 s against about 5.6 s in the CI timing,
so about 23 s there) and 29.83 s at ss (1563 points, 5970 iterations, with
model_codes at 10.36 s), and nothing at ff. That is about
0.8 CPU-minutes more in the CI timing's terms, which takes its 99.5 and the
comparison's 0.2 to about 100.5, past the budget. CI has not been timed with
it.

Edge-stream measurements
------------------------

The jitter, spur and transfer measurements are header-only C++ in
model/measure/ (edges.hpp, jitter.hpp, spur.hpp and transfer.hpp, namespace
measure), written to be linked into the model, and three programs:

.. list-table::
   :header-rows: 1

   * - Program
     - Arguments
     - Prints
   * - measure-jitter
     - EDGES FROM_HZ TO_HZ
     - rj_ps
   * - measure-spur
     - EDGES OFFSET_HZ
     - spur_dbc
   * - measure-transfer
     - REF_EDGES OUT_EDGES FREQ_HZ
     - gain_db

An edge stream holds one rising-edge time in seconds a line, and lines that
start with # are comments. A file that can't be opened, a line that is not
exactly one finite number and an edge no later than the one before are errors
that name the file and line. A record too short for what was asked names the
file. The program then prints no figure and exits with status 1, or 2 for a
wrong argument count.

The time error x_k of edge k is its time less the least-squares line a + kT
through every edge of the record, which removes the best-fit frequency 1/T and
phase. Every measurement works on x, so a stream need not run at its nominal
frequency.

Integrated jitter is the rms of x from FROM_HZ to TO_HZ, one-sided. x is
weighted by a Hann window w, zero-padded to a power of two M and transformed by
a radix-2 FFT, and the variance in band is the sum of 2 abs(X_m)^2 / (M sum w^2)
over the bins m / (MT) between the two frequencies (the bin at 1/(2T) counts
once). With this normalisation white time error of rms sigma gives
sigma^2 (f2 - f1) 2T, and a tone of amplitude A gives A^2 / 2 once its main lobe,
two record bins either side, lies in band. The record must span 1/FROM_HZ, and
TO_HZ may not exceed 1/(2T). A rectangular window was tried first and leaks: on
the tones_out_of_band case it read 0.7188 ps against 0.7071 ps, and on ten
seeds of the random_walk stream measured from 2 MHz it averaged 0.570 ps with
a 14 % spread, against 0.496 ps and 3.4 % with the Hann window and 0.498 ps
expected. Over 40 further seeds the Hann window's mean square from 5 MHz was
0.09628 ps^2 (0.00061 standard error) against 0.09626 ps^2 expected.

The spur and the transfer fit x_k = a + b u_k + c cos(2 pi f kT) + d sin(2 pi f kT)
by least squares, with u_k the edge index centred and scaled to -1..1, so the
line's frequency and phase are refitted together with the tone. The tone need
not fall on an FFT bin and the record need not hold a whole number of its
cycles, so 32 reference cycles suffice. The record must span one period of f,
and f must lie below 1/(2T). The tone's amplitude sqrt(c^2 + d^2) phase-modulates
the stream's own carrier by beta = 2 pi sqrt(c^2 + d^2) / T, and spur_dbc is
20 log10(beta / 2). gain_db is 20 log10 of the output's amplitude over the
reference's, each stream fitted on its own time axis, so the output may run at
N times the reference's rate. Another tone at a distance df leaks into the fit
by about 1 / (2 pi df) of its amplitude over the record's span, which is about
the 0.03 dB by which ten seeds of the stop_band case below averaged under its
expected figure.

Tests. ``make test-measures`` builds tests/cases/generate_edges.cpp, which
writes each case's streams into build/tests/cases/ from the parameters and
seed in its ``streams`` file, and runs every case under
tests/cases/measure/. A case's ``why`` gives its answer and the reason, and
``tolerance`` the allowed error, set at four or more standard deviations of
the figure over ten to forty seeds where the stream is random. Results of
``make test-measures`` on this branch, from synthetic streams, not from a
simulation:

.. list-table::
   :header-rows: 1

   * - Case
     - Stream
     - Expected
     - Tolerance
     - Result
   * - jitter/tone_in_band
     - 2 ps at 1 MHz, 100 ppm low, 160 000 edges; band 0.1 to 100 MHz
     - 1.4142 ps
     - 0.01
     - 1.4142
   * - jitter/tones_out_of_band
     - 4 ps at 20 kHz and 400 MHz, 1 ps at 5 MHz, 400 000 edges; band 0.2 to 100 MHz
     - 0.7071 ps
     - 0.01
     - 0.7071
   * - jitter/tone_in_band_largest
     - the same with the amplitudes swapped
     - 2.8284 ps
     - 0.02
     - 2.8284
   * - jitter/white
     - 1 ps rms white at 4 GHz; band 1 to 100 MHz
     - 0.2225 ps
     - 0.01
     - 0.2203
   * - jitter/white_full_band
     - the same; band 1 MHz to 1.999 GHz
     - 0.9995 ps
     - 0.02
     - 0.9970
   * - jitter/random_walk
     - 0.05 ps steps at 4 GHz, 400 000 edges; band 5 to 100 MHz
     - 0.3103 ps
     - 0.025
     - 0.3012
   * - jitter/specification_band
     - 2 ps white, 1 ps at 50 kHz, 3 ps at 500 MHz, 1.6 million edges at 4 GHz;
       band 10 kHz to 100 MHz
     - 0.8366 ps
     - 0.01
     - 0.8373
   * - spur/offset_carrier
     - 448 edges 0.3 % above 3.5 GHz, -40 dBc at 250 MHz, 0.1 ps white
     - -40.000 dBc
     - 0.3
     - -40.017
   * - spur/larger_at_offset
     - -35 dBc at 250 MHz, -45 dBc at 500 MHz
     - -35.000 dBc
     - 0.3
     - -34.993
   * - spur/smaller_at_offset
     - -45 dBc at 250 MHz, -35 dBc at 500 MHz
     - -45.000 dBc
     - 0.3
     - -45.029
   * - spur/carrier_scale
     - 384 edges 0.2 % below 3.0 GHz, -50 dBc at 250 MHz
     - -50.000 dBc
     - 0.3
     - -49.997
   * - transfer/peak
     - reference at 250 MHz, output at 3.5 GHz, second-order loop of 4 MHz and
       damping 0.5 applied to tones at 4 and 60 MHz; at 4 MHz
     - +3.010 dB
     - 0.05
     - 3.019
   * - transfer/stop_band
     - the same with both streams 100 ppm fast; at 60 MHz
     - -23.483 dB
     - 0.15
     - -23.561
   * - transfer/reversed
     - the peak streams given the other way round
     - -3.010 dB
     - 0.05
     - -3.006

The bad-input cases give each program a missing file, a garbled line, swapped
and repeated edges, a line of two numbers or a file of comments only (jitter),
a record too short for the band, offset or frequency asked, a frequency above
the stream's Nyquist frequency, a malformed or reversed frequency argument and
a wrong argument count, and check the status and that the error names the file
and line. All 82 cases passed (39 of them new), with no listed miss. Copies of
the code with the one-sided factor dropped, the window normalised by sum w
instead of sum w^2, a rectangular window, the line fit left out, beta not
halved, the cosine term alone taken as the tone, a fixed 3.5 GHz carrier, the
transfer inverted, equal edges accepted or the tone's time axis 0.3 % off each
failed at least one case. The rectangular window failed only
tones_out_of_band, the fixed carrier only carrier_scale and the shifted time
axis only stop_band.

measure-jitter took 1.5 to 1.6 s of wall time and of CPU, and 78 MB of memory,
on the 1.6-million-edge stream of jitter/specification_band (400 us at 4 GHz,
a 36.6 MB file), about two thirds of it in reading the file, with the machine
at a load average of about 7. ``make test-measures`` took 10.5 s of wall time
and 9.9 s of CPU.

Loop model
----------

build/bin/goujon-model simulates the whole loop event by event around the
Verilated goujon_logic. ``make model``, part of ``make all``, verilates the
logic into build/verilated/ and compiles it and ``model/*.cpp`` with
``g++ -std=c++17 -O2``. Unknown bits in the logic start from a fixed seed
(Verilator's random reset with seed 1), so a missing reset would show and
every run begins alike. The model reads the three characterisation tables of
one corner and takes its jitter, spur and transfer figures from the
edge-stream measurements above, linked in from model/measure/.

Blocks. Each is a small class in its own file in model/.

.. list-table::
   :header-rows: 1

   * - Block
     - Behaviour
   * - reference
     - Rising edge k at (k + 1) T + A sin(2 pi f_m (kT - t_0)) + n_k with
       T = 4 ns, where A and f_m are the phase modulation as time and n_k the
       reference noise; a phase step moves every edge from a chosen one on.
       The falling edge comes T/2 after the rising edge.
   * - dco
     - f(b, c) = f(b, 0) + (f(b, 63) - f(b, 0)) s(b, c). The shape s of a
       fine-swept band is linear in code between the codes run; another band
       takes it linearly in band from the nearest swept bands on either side
       (the nearest one outside them). The phase, in cycles, advances by the
       integral of f, and every whole cycle is a rising edge of clk_out. Each
       cycle runs at f(b, c) (1 + d)(1 + y), with the drift d and the noise y
       drawn at its start; a frequency step adds to d. A new band or fine code acts 100 ps (the code
       delay) after the ref_clk edge that sets it. dco_en low stops the ring
       after the code delay; dco_en high restarts it at phase zero after the
       start delay (100 ps), with the first edge one period later.
   * - divider
     - N = 4P + S, P = 4 when ratio_p is set and 3 otherwise. div_rst high
       holds it, and a div_clk then high falls delay_s later. After the
       release, counting starts on the first DCO edge. div_clk rises delay_s
       after the edge that completes N and falls delay_s after the edge that
       ends prescaler cycle 1, (4 + [S > 0]) + (4 + [S > 1]) edges later.
       delay_s comes from the table's nearest ratio, and the ratio is loaded
       at the release and at every reload. The divider noise adds its own
       draw to the delay of every div_clk edge.
   * - tdc
     - Tap k reads div_clk as it was at t_ref + n - lead_k, n being the TDC
       noise. For one pulse that rose lead before the reference and lasted
       width, the code is the number of taps with
       lead_k <= lead < lead_k + width, so a divider edge that came more than
       the pulse width early reads late, with its zeros on the low taps. The
       word is taken once tap 1 has sampled and reaches tdc_q after the next
       falling edge of ref_clk.
   * - logic
     - Evaluated at every edge of ref_clk and of div_clk. Its outputs are read
       after every rising edge. The bus is driven after a falling edge and
       STATUS is read through read_data after every cycle.

Event order. Events run in time order. At equal times a div_clk fall comes
first, then a div_clk rise, the TDC sample, the DCO's stop, start and code
change, the reference's falling and then rising edge, and last a DCO edge. At a
rising edge the model draws the TDC noise and schedules the sample and the
falling edge, evaluates the logic, and then applies what changed: a new code
or dco_en to the DCO after its delay, div_rst to the divider at once, and the
ratio at the divider's next load. Control returns to the scenario after every
falling edge.

Tables. The model reads dco_table.txt, tdc_table.txt and divider_table.txt
from one folder, in the formats of the characterisation. Every band must have
rows at fine 0 and 63 with f(b, 63) above f(b, 0), the fine code must be swept
in at least three bands with 0 and 31 among them, the 16 taps must each lead
the one before, and the ratios must be 12 to 16, each once. Any other line
than a comment or exactly its columns of numbers is an error, and every
error names the file and, where there is one, the line. The command then
prints no figure and exits non-zero.

Noise inputs. All are seeded from ``--seed`` and are zero by default in the
run commands, whose jitter is then quantisation alone. The figures command
takes them from the noise tables (Noise in the model).

.. list-table::
   :header-rows: 1

   * - Input
     - Option
     - Form
   * - reference
     - --reference-noise S
     - white time error on every rising edge, s rms
   * - TDC
     - --tdc-noise S
     - white time error on every sampled lead, s rms
   * - divider
     - --divider-noise S
     - white time error on every edge of div_clk, s rms
   * - DCO white FM
     - --white-fm H0
     - S_y(f) = h0, drawn a cycle at a time with variance h0 f / 2
   * - DCO flicker FM
     - --flicker-fm H1
     - S_y(f) = ``h_-1 / f``, the sum of 15 first-order processes with corners
       two a decade from 100 Hz to 1 GHz; those under 2 MHz are drawn every
       1/(1000 f_c) and held between draws
   * - DCO drift
     - (scenarios)
     - relative frequency change per second

Starting phase. ``--phase`` delays both the DCO's start and the divider's
release, so the whole DCO side moves against the reference by that much.
Either delay alone spreads too little, because the divider counts from the
first DCO edge after its release. Cold starts at N = 14 on the synthetic
tables, with the divider's phase at the entry to ACQUIRE read from
``--trace``: start delays from 0.1 to 3.6 ns alone left that phase between
437 and 695 ps, within one DCO period; release delays alone moved the first
counted edge by whole DCO periods, so pairs of the 32 phases gave identical
runs. With both delayed, the 32 phases reach ACQUIRE with the divider edge
from 2.07 ns before to 1.85 ns after the reference, except from 1.65 ns
before to 0.01 ns after it, which none of them reaches: the search's counts
change with the phase and move the later trajectory.

Commands. Every run command takes ``--tables DIR``, the noise inputs,
``--phase``, ``--cycles`` (the longest wait for lock, 25000 cycles by
default) and ``--trace FILE`` (one line a cycle), and prints ``name = value``
lines: the states STATUS showed, whether and when it locked, the flags seen
and the codes read back.

.. list-table::
   :header-rows: 1

   * - Command
     - Run
   * - cold-start --ratio N
     - reset, RATIO, CTRL = 1, until locked
   * - warm-start --ratio N [--band --fine --gain] [--band-offset --fine-offset]
     - reset, the codes (by default the table's nearest, plus the offsets),
       CTRL = 9
   * - starts --ratio N --count K [--start cold|warm] [--seed] [offsets]
     - K cold or warm starts from seeded random phases, summed up (worst
       lock time, runs locked, flags, restarts, GAIN range, the search's
       largest error at mid-scale); a warm start takes the codes of a cold
       start at --phase, plus the offsets
   * - stored-start --ratio N
     - cold start, then BAND, FINE and GAIN read back, CTRL = 0 for 16
       cycles, the codes written back and CTRL = 9
   * - ratio-change --ratio N --to M
     - cold start, then RATIO = M; the lock after STATUS.locked fell
   * - drift --ratio N --rate R [--length S]
     - cold start, then the DCO drifts by R a second for S (40 us)
   * - step --ratio N --size R [--after C]
     - cold start, then the DCO's frequency moves by R at once, until locked
       again, and STATUS.lock_lost's clearing; with --after, C cycles after
       the CTRL write instead
   * - power-down --ratio N [--off C]
     - cold start, CTRL = 0 for C cycles (64) with the outputs, edges and
       codes watched, then a warm start from the codes read back
   * - refused-writes --ratio N
     - cold start, refused RATIO and GAIN values with write_error and its
       clearing, then a warm start taking the last accepted GAIN
   * - phase-step --ratio N [--lead S] [--fine-offset F] [--length C]
       [--band --fine --gain] [--band-table FILE] [--leads FILE]
     - the transistor run's start: the nearest codes plus F (-1), or the
       codes given, the reference edge nearest the first compared divider
       edge and all later ones moved so that it leads by S (five TDC steps),
       C cycles (40), and the lead's peak-to-peak over the last 32; the DCO
       from a table of one band, which the run must not leave, and every
       compared edge's lead written to a file
   * - modulation --ratio N [--start cold|warm|stored]
     - a start, then the reference phase modulation sweep
   * - long-run --ratio N --out DIR [--length S]
     - a start, then S (400 us) of reference, divider and output edges
   * - frequency --band B --fine F, tdc --lead S --width S
     - the DCO equation and the TDC code alone
   * - noise
     - the two noise tables as read

The scenario functions (model/scenarios.hpp) return a record of the run, so a
self-checking case can state what it expects of the states, flags, lock time
and codes.

Figures. ``goujon-model figures --tables DIR --out DIR`` runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - lock_time_us
     - cold start at N = 12 to 16 from 32 phases k T/32, the worst time from
       the release of rst_n to the rising edge where STATUS.locked first reads
       1; extra figures give the worst of each ratio and the time the worst
       run spent in each state
   * - bw_min_mhz, bw_max_mhz, peaking_db
     - at every ratio, a sweep after a cold start and another after the
       stored start; the lowest and highest bandwidth and the largest peaking
       of the ten; extra figures give each sweep's
   * - quantisation_jitter_ps
     - a 400 us locked run at every ratio after a cold start, noiseless;
       measure::integrated_jitter from 10 kHz to 100 MHz on the clk_out
       edges, the worst ratio, whose streams go to --out and whose figure is
       read back from output.txt
   * - rj_ps, pn_1mhz_dbc_hz, pn_10mhz_dbc_hz
     - the same runs with every noise source on, and the phase noise by
       source at the worst ratio (Noise in the model)

Extra figures also cover warm starts from eight seeded random phases a ratio
with the stored codes, warm starts from stale codes (fine 8 codes either way,
band one either way), four ratio changes while locked, a drift by the fine
range of the band in use both ways, the counted divider pulse less the
table's pulse_s at each ratio, and the CPU time. Any run that does not lock,
or that loses lock during a sweep or the long run, is an error.

Modulation sweep. The reference's phase is modulated by three TDC steps
(the table's mean step) at each of 17 tones from 0.5 to 50 MHz, and then at
two tones beside the largest gain and two bisections of the -3 dB crossing.
Each tone settles for at least 500 cycles and three of its periods and is
recorded for at least 2000 cycles and 16 periods, and measure::transfer_db
gives the output's time error over the reference's. The bandwidth is where
the gain last falls through -3 dB, read linearly in dB against log f between
its neighbours, and the peaking is the largest gain. The amplitude keeps the
error within about four codes of the TDC's eight at the peak of 1 - H, so the
TDC never saturates and the lock holds. At fixed calibration the figure
repeats to about 1 %: at N = 14 on the synthetic tables, the eight phases
0 to 3.5 ns that calibrated to GAIN 34 gave 6.02 to 6.16 MHz and 1.09 to
1.11 dB, and 6.02 to 6.08 MHz with 4000 cycles recorded. The amplitude moves
the figure more, because the TDC's effective gain depends on it: two steps
gave 6.19 to 6.34 MHz and four steps 5.97 to 6.01 MHz. The calibration itself
can differ with the phase (GAIN 36 at 3 ns), which is part of what the
figure measures.

Results on the synthetic tables of tests/cases/model/tables (an ideal DCO
linear in its fine code, 32 bands from 1.95 GHz with a fine range of 11 %,
an ideal 16-tap TDC with a 5 ps step, a 150 ps divider delay), model,
``build/bin/goujon-model figures --tables tests/cases/model/tables --out
build/model/synthetic``, on the logic after the calibration repair (Loop
filter logic, "Calibration bias"). These are not a corner's figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - lock_time_us (worst N = 14, phase 2.75 ns)
     - 3.502
   * - of which SETTLE, SEARCH, ACQUIRE, CALIBRATE, TRACK (us)
     - 0.064, 1.448, 0.752, 1.100, 0.128
   * - worst lock time at N = 12, 13, 14, 15, 16 (us)
     - 3.482, 3.102, 3.502, 3.210, 3.334
   * - bw_min_mhz, bw_max_mhz
     - 5.48, 5.84
   * - peaking_db
     - 1.17
   * - GAIN after calibration at N = 12 to 16
     - 32, 31, 32, 31, 32
   * - quantisation_jitter_ps (worst N = 15)
     - 1.96
   * - quantisation jitter at N = 12, 13, 14, 15, 16 (ps)
     - 1.60, 1.02, 1.65, 1.96, 1.41
   * - stored start, random-phase warm start, stale-code warm start (us)
     - at most 0.31, 0.69, 0.99
   * - ratio change, worst of four (us)
     - 3.09
   * - drift up and down by one fine range
     - two band steps each way, no loss of lock
   * - counted divider pulse less pulse_s
     - under 0.001 ps (the table was written from the same count)
   * - CPU time of the whole command
     - 8.7 s

Before the repair the same command gave a lock time of 2.974 us (CALIBRATE
0.572 us), 6.05 to 6.19 MHz, 1.10 dB and GAIN 34 to 35: the low reading of
G had set the bandwidth about 10 % high.

Figures at the corners (model bench, ``benches/pll.sh model``: tables
characterised on the schematic at the corner, then the model; the same
figures as the sign-off run recorded under "CPU budget"). The model's DCO,
TDC and divider are the corner's tables, and the logic is the Verilated RTL:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - TDC step (ps), fine step at N = 14 (%), G (code per LSB)
     - 5.320, 0.1631, 1.227
     - 7.751, 0.1627, 0.840
     - 3.887, 0.1694, 1.744
   * - lock_time_us (worst ratio, phase)
     - 3.214 (N = 14, 1 ns)
     - 3.662 (N = 16, 0.75 ns)
     - 3.346 (N = 12, 2 ns)
   * - bw_min_mhz, bw_max_mhz
     - 5.10, 5.62
     - 5.50, 6.07
     - 5.23, 5.52
   * - peaking_db
     - 1.31
     - 1.16
     - 1.29
   * - GAIN after calibration at N = 12 to 16
     - 33, 33, 34, 34, 34
     - 47, 47, 49, 49, 49
     - 24, 25, 24, 24, 25
   * - quantisation jitter at N = 12 to 16 (ps), noiseless
     - 1.48, 1.71, 1.80, 1.68, 1.33
     - 1.15, 1.43, 1.74, 1.87, 2.40
     - 2.00, 1.76, 1.77, 1.93, 1.97

Calibration brings every ratio's bandwidth within 5.1 to 6.1 MHz although G
moves twofold between ss and ff. The quantisation jitter is the noiseless
model's, from the TDC's and the fine code's steps alone; it is no random
jitter, and the model's noise inputs stay zero until the phase-noise estimate
is built. Before the carry fix (DCO, "Carry glitch") ss gave 13.78 MHz at
N = 16.

The 400 us benchmark. One 400 us locked run (100000 reference cycles and
about 1.5 million DCO edges, every edge recorded) takes 0.29 to 0.34 s of CPU
on one core on the development machine, against the 30 s allowed. Writing its
three streams (39 MB) and reading the output stream back for the jitter take
about 2 s more. This is a benchmark recorded here, not a timed test.

Tests. ``make test-model`` runs build/bin/model-tests and
tests/model_cases.sh. model-tests checks each block against known answers:
the DCO equation on the linear table and on a table with closed-form shapes
between swept bands, the phase across a code change, a stop and a restart,
the drift, the white-FM period spread and the flicker-FM Allan variance
(``2 ln 2 h_-1``), the TDC code against lead including a pulse that ended under
some or all taps, the sampled word against the code, the divider's count,
pulse, reset, release delay and ratio reload at every ratio, the reference's
modulation and noise, and, through the logic in override, the divider period
N/f and the code delay. The cases in tests/cases/model/ run the command: the
DCO and TDC probes, garbled, short, missing and repeated table rows, and
scenarios on the merged logic (cold start at every ratio, a late phase, the
stored start, a ratio change, drift both ways, band_fail with the DCO at half
its frequency, calibration at 0.3, 0.4, 2.5 and 3 times nominal gain, a
power-down and a frequency step) and the new commands' usage errors. The
reference's phase step, the DCO's frequency step, a power-down from
override and the phase-step start (first lead within 1 fs of the one asked
for) are checked in model-tests. All 139 checks and 47 cases pass on this
branch.

Calibration near 3 times nominal gain, seen through the model. With the
synthetic DCO and a TDC step giving 2.8 times the nominal 1.3 code per LSB at
N = 14, calibration returned GAIN 13 and no cal_fail, and cal_fail came only
at 2.9 times (``cold-start --ratio 14`` on copies of the synthetic tables
with TDC steps of 1.83 and 1.77 ps); the loop then ran at 6.49 MHz and
1.09 dB. After the calibration repair (Loop filter logic, "Calibration
bias") the same copies set cal_fail in 29 and 31 starts of 32 from seeded
phases (``starts --ratio 14 --count 32``), and a step of 2.05 ps (2.5 times)
calibrates in all 32 to GAIN 13 or 14.

Noise in the model
------------------

The loop model carries five noise sources, each a seeded random process whose
size comes from two tables in the folder of the characterisation tables. The
figures command requires both. The other run commands take the same sources
as options, zero by default.

.. list-table::
   :header-rows: 1

   * - Source
     - Table entry
     - Option
     - Applied as
   * - DCO white FM
     - dco_noise_table.txt, white_fm (h0, 1/Hz)
     - --white-fm
     - a fractional frequency deviation drawn every cycle with variance h0 f / 2
   * - DCO flicker FM
     - dco_noise_table.txt, flicker_fm (``h_-1``)
     - --flicker-fm
     - the sum of 15 first-order processes with corners two a decade from
       100 Hz to 1 GHz, added to the same deviation
   * - reference
     - edge_noise_table.txt, reference_s (s rms)
     - --reference-noise
     - white time error on every rising edge of ref_clk, which its falling
       edge follows
   * - TDC
     - edge_noise_table.txt, tdc_s (s rms)
     - --tdc-noise
     - white time error on the sampling instant, one draw a reference cycle
       shared by the 16 taps
   * - divider
     - edge_noise_table.txt, divider_s (s rms)
     - --divider-noise
     - white time error on every edge of div_clk, rising and falling

Each table starts with a comment line and holds lines of a name and one
number. Every name must be there exactly once and every value must be above
zero, because a zero or missing entry would make the run quieter than the
circuit. A missing file, an unknown name, a repeated name, a line of other
than two fields or a value that is not a positive number is an error that
names the file and, where there is one, the line. dco_noise_table.txt also
gives frequency_hz, where the coefficients were estimated. The model applies
h0 and ``h_-1`` as fractional frequency noise at every ratio and prints the
frequency with the figures. ``goujon-model noise --tables DIR`` prints both
tables as read.

Flicker poles. A pole with its corner f_c under 2 MHz is drawn again only
once 1/(1000 f_c) has passed, with the exact first-order transition over the
time since its last draw, and held in between. The hold adds about
2 pi f_c ln(r) tau^2 f to S_y relative to ``h_-1 / f`` up to 1/tau
(tau = 1/(1000 f_c), r the corner ratio), under 0.8 %. It cut a 400 us
flicker run at N = 14 from 1.85 to 0.86 s of CPU, since the per-cycle draws
fall from 16 to about 7.5.

Figures. ``goujon-model figures`` adds three runs to the noiseless ones
(Loop model). Every run is a cold start, 256 cycles in lock and 400 us of
edges, and seed 1 gives every source its own fixed stream.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - rj_ps
     - at N = 12 to 16 with all five sources on, the worst ratio's
       measure::integrated_jitter of clk_out from 10 kHz to 100 MHz, an
       estimate of random jitter; extra figures give each ratio's
       (rj_n12_ps to rj_n16_ps) and rj_worst_ratio
   * - rj_dco_white_ps, rj_dco_flicker_ps, rj_reference_ps, rj_tdc_ps,
       rj_divider_ps
     - at the worst ratio, one source on at a time with the same seeds
   * - pn_1mhz_dbc_hz, pn_10mhz_dbc_hz
     - the worst ratio's L(f) with every source on, at 1 and 10 MHz

The model can't switch its quantisation off. The TDC's 16 taps and the fine
code's delta-sigma (in the Verilated logic) act in every run, so each noise
figure holds them, and the noiseless run at the same ratio gives them
together. The noiseless figures (quantisation_jitter_ps and the extra
quantisation_jitter figures) stay as they were. They are not random jitter.

Phase noise. measure::time_error_spectrum gives the one-sided density S_x of
the time error from the same Hann-windowed transform as the integrated
jitter, and measure::phase_noise_dbc_hz turns the mean density over a band
of bins into L = (2 pi / T)^2 S_x / 2 of the stream's own carrier 1/T. The
transform now runs as one complex FFT of half the record's padded length.
The figures command writes phase_noise.txt into --out: L at 41 offsets from
10 kHz to 100 MHz, ten a decade, each the mean of the bins within 1/20 of a
decade of it, in columns total (every source), dco_white, dco_flicker,
reference, tdc, divider (one source each) and quantisation (the noiseless
run), with the number of bins averaged. A tone shows as its power spread
over its offset's band. The 400 us records hold 1.2 to 1.6 million edges,
padded to 2^21, so the bins lie f_out / 2^21 apart (1.43 kHz at 3.0 GHz,
1.91 kHz at 4.0 GHz) and the Hann window's main lobe spans two bins either
way. The offsets of the lowest decade average one to five bins and scatter
by several dB, while 1 MHz averages about 140. The quantisation column comes
from the noiseless long runs, so the noise runs keep their length.

doc/phase_noise.png is drawn from phase_noise.txt by doc/plots/phase_noise.py,
which needs matplotlib and is not run by CI. ``make plots`` draws it, with
the datasheet's other plots, from a sign-off run's folder, and the committed
picture is the ss run of the sign-off run of commit e1aee02 (N = 14).

Results with test values. These are typed-in values, not a characterisation:
h0 = 2e-19 /Hz and ``h_-1`` = 1e-13, which give a free-running L(1 MHz) of
-119.1 and -122.1 dBc/Hz at 3.5 GHz, and 100 fs rms on each edge source. They
are in tests/cases/model/noise_tables_read/. The characterisation tables are
those of the sign-off run of commit f4203e8 (the third timing under CPU
budget), copied into build/ci3/CORNER with the test noise tables, and the
command was ``goujon-model figures --tables build/ci3/CORNER --out
build/ci3/CORNER/model``. Model, estimates:

.. list-table::
   :header-rows: 1

   * - Figure (ps unless stated)
     - tt
     - ss
     - ff
   * - rj_ps, worst ratio
     - 1.807 (N = 14)
     - 2.440 (N = 16)
     - 2.004 (N = 12)
   * - noiseless quantisation jitter at that ratio
     - 1.797
     - 2.403
     - 2.001
   * - rj at N = 12 to 16
     - 1.46, 1.72, 1.81, 1.66, 1.32
     - 1.11, 1.41, 1.74, 1.83, 2.44
     - 2.00, 1.76, 1.76, 1.96, 1.95
   * - one source alone: DCO white, DCO flicker, reference, TDC, divider
     - 1.786, 1.797, 1.781, 1.804, 1.798
     - 2.409, 2.422, 2.408, 2.416, 2.410
     - 2.010, 2.005, 2.008, 2.002, 2.009
   * - pn_1mhz_dbc_hz, pn_10mhz_dbc_hz
     - -116.0, -112.9
     - -111.3, -103.9
     - -117.7, -107.6
   * - bin spacing (kHz)
     - 1.67
     - 1.91
     - 1.43
   * - CPU of the noise runs, of the whole command (s)
     - 11.8, 23.8
     - 16.8, 28.2
     - 16.1, 25.0

The noiseless figures of all three corners came out as in the sign-off run.
At the test values the estimate is the quantisation. Each source alone moves
the figure by under 1 % either way of the noiseless run, and all five
together add 0.19 ps in quadrature at tt. Seeds 1 to 6 at tt and N = 14
(``long-run`` with the same noise) gave 1.805 to 1.812 ps. The noiseless
run's jitter at tt and N = 14 is mostly a tone at 15.47 MHz with its
harmonics (1.39 of the 1.80 ps within four bins of it), and at N = 12 and 16
tones at 73.1 and 79.6 MHz. With noise the 15.5 MHz tone spreads over the
bins near it but keeps its power, as the 14 to 18 MHz band shows in every
column. In band the noise dithers the TDC. The noiseless run lies near
-130 dBc/Hz from 10 kHz to 1 MHz with its power in tones, and any one source
lifts it to -113 to -122 dBc/Hz, near the -113.4 dBc/Hz of white quantisation
of the 5.32 ps tt step ((2 pi f0)^2 dt^2 T_ref / 12). Each source's column
therefore shows mostly the quantisation that the source has made random,
and not the source itself.

White FM alone, at tt and N = 14 with the same tables (``long-run``), gave
1.816, 1.946 and 2.328 ps at h0 = 2e-18, 2e-17 and 1e-16 /Hz, which is a
free-running L(1 MHz) of -109, -99 and -92 dBc/Hz at 3.5 GHz.

The CPU times were taken with the machine at a load average of about 5.5,
when the rest of the command took 12 s at tt against 7.6 s in the sign-off
run. The noise runs cost about 1.2 s each at tt, of which the transform of
2^21 points is about 0.26 s. The model bench itself (benches/pll.sh model)
was not run with these changes, and no corner's own noise tables exist yet.

Tests. model-tests checks the phase-noise measurement on 2^20 edges of 1 ps
white time error at 3.5 GHz (L within 0.5 dB of (2 pi)^2 sigma^2 f0 at 1, 10
and 100 MHz, the spectrum's integrated jitter against the stream's, and a
band below the record's span, between two bins, above Nyquist or reversed
failing), a free-running DCO over 2^21 edges (white FM within 1 dB of
f0^2 h0 / (2 f^2) at 0.3, 1 and 10 MHz, flicker FM within 1.5 dB of
f0^2 ``h_-1`` / (2 f^3) at 0.1, 1 and 10 MHz and falling 30 dB a decade within
1.5 dB), the divider noise in override (1 ps rms within 5 % over 4000
div_clk rises against a noiseless run, zero mean, no correlation between
successive rises, clk_out untouched, a seed that repeats and another that
differs) and the worst pick in both orders. Each level is the mean over the
bins within a quarter decade, which is the offset's own for ``1/f^2`` and
1.17 times it for ``1/f^3``. Over six other seeds the DCO's levels
scattered by up to 1.1 dB at 0.1 MHz, 0.7 dB at 0.3 MHz and 0.6 dB at 1 MHz,
with no bias. The cases
tests/cases/model/noise_* read the test tables and give each reader a
missing file, a garbled value, a missing, repeated and unknown name, a zero
and a negative value, a zero frequency, an extra field and a name alone, and
figures_no_noise_tables runs figures without them. Copies of the code with
L not halved, the divider noise dropped or the white FM variance doubled each
failed checks. All 162 checks and 60 cases pass, and ``make test-model``
takes 4.7 s of CPU for model-tests, against 2.3 s before.

CPU budget
----------

Up to the fifth timing CI had to finish within 100 CPU-minutes (user and
system time of ``.ci/run`` and everything it starts); from the sixth its
budget is 1.5 times the CPU time of commit e1aee02 on the same machine. No
bench's time-out may be tighter than three times its wall time. ``.ci/run`` is timed on a clean clone with an empty HOME
under ``/usr/bin/time -v``, pinned to two cores of the development machine
with ``taskset -c 0,1`` so that signoff runs two benches at a time, as on a
two-core CI machine. Each bench runs one ngspice thread, so its CPU time and
its wall time agree to within a few seconds; the table gives the wall time of
each run folder (first to last file written).

.. list-table::
   :header-rows: 1

   * - Bench, a run each corner (or temperature)
     - First timing (min)
     - Second timing (min)
     - Third timing (min)
     - Time-out (min)
   * - dco, tt / ss / ff
     - 6.1 / 6.5 / 5.7
     - 5.5 / 5.4 / 5.6
     - 6.0 / 5.8 / 7.2
     - 30
   * - prescaler, nine runs (tt, ss, ff at -40, 25 and 125 C)
     - 14.5 in all, 1.1 to 2.9 each
     - 10.9 in all, 1.0 to 1.6 each
     - 14.1 in all, 1.2 to 2.0 each
     - 30
   * - tdc, tt / ss / ff
     - 1.7 / 1.4 / 2.1
     - 2.3 / 1.9 / 4.0
     - 2.1 / 1.8 / 2.3
     - 30
   * - model, tt / ss / ff
     - 5.1 / 5.9 / 5.9
     - 4.2 / 5.0 / 5.6
     - 4.3 / 5.6 / 6.0
     - 30
   * - loop, tt / ss / ff
     - 18.6 / 17.3 / 16.5
     - 14.8 / 13.7 / 19.5
     - 13.8 / 13.2 / 14.2
     - 85
   * - logic
     - 0.2
     - 0.2
     - 0.2
     - 30
   * - ``.ci/run``: CPU, wall
     - 110.6, 61.5
     - 100.8, 56.1
     - 99.5, 53.9
     -

The first timing ran the merged dco (commit d00b322): its prescaler run at ff
and 125 C failed twice, and the loop and model decks ran at a 5 ps step, 40
cycles and a 1 ns register reference. The second (commit 8b7ad0d) ran the
cuts below but the eight-cycle ff lock run and ended SIGNOFF OPEN, and the
third (commit f4203e8) ran them all and ended SIGNOFF OPEN with exit 0 at
99.5 CPU-minutes, within the budget by half a minute. The same deck took up to
twice as long in one timing as in another (tdc at ff 4.0 against 2.1 minutes,
the prescaler at ss and -40 C 1.2 against 2.0) with nothing else running, so a
timing on this machine moves by several minutes from run to run and the
budget has no margin. The longest wall time, the ff loop's 19.5 minutes,
times three is 58.5 minutes, within its 85; every other run is under 8
minutes against signoff's default of 30.

Cuts. Each was run first with ``signoff sim`` at the corners it touches and
kept only where every row it feeds stayed met:

- The loop bench takes the TDC's step from the calibration cycle and skips
  the sweep that only the model needs (about 60 s a corner; Closed loop).
- tt and ss run the DCO and loop decks at a 6 ps maximum step, 48 points a
  period at 3.5 GHz, the dco bench's rule for its fastest code, in place of
  5 ps (the tt closed run from 35323 to 26115 points and from 136756 to
  108445 iterations). ff stays at 4 ps.
- The closed runs take 36 reference cycles after the release in place of 40,
  still measuring the last 32, and the registers are written on a 0.5 ns
  reference in place of 1 ns.
- The ff lock run takes eight cycles in place of ten.

The dco_mismatch bench came after the third timing and is not in it. Its own
runs took 4.3, 3.8 to 4.2 and 8.1 CPU-minutes at tt, ss and ff (DCO
mismatch), about 16 in all, so ``.ci/run`` will exceed its 100 CPU-minutes
until other benches give that back.

The budget of the plan, about 4 CPU-minutes for each characterisation bench
at a corner, is not met by the dco bench (5.4 to 7.2), the model bench (4.2 to
6.0) or the prescaler bench at ss and ff (up to 5.1 and 7.3 for the three
temperatures of a corner); the transistor loop stays under its 20 a corner. The
tdc_mismatch bench came after the third timing and is not in it. At the tdc
bench's rate in its own entry it would add about 11 CPU-minutes for the three
corners (TDC mismatch). The dco and prescaler benches were cut after the
third timing (below).

dco and prescaler cuts. The dco bench held every code for 4.2 of its run's
slowest periods (3.2 for a band end), waited for the second rising crossing of
the ring node after the change and measured two periods in the sweeps. Runs
with each code held for 7 to 10 periods (bands 0 and 31 at tt, ss and ff, and
band carries at tt, development runs) showed that a code's period has settled,
to within the periods' own scatter, 150 ps after its change at tt (100 ps at
ff, 140 ps in band 0 at ss), 0.3 of a period in band 0 and 0.85 in band 31, and
that single periods between falling crossings scatter by 2 to 4 % of a step rms
in band 0 against 0.1 to 0.5 % between rising ones. The bench now measures each
code once its settling has passed, as described under DCO, "Bench", and holds
it for 1.75 (band 0), 2 (band ends) or 2.1 (band 31) of the run's slowest
periods and 80 ps. Its runs start two slowest periods after the supply in place
of three, and the start-up run lasts 2.5 ns in place of 5.

The steps of both benches at tt were compared with the same codes held 7 or 8
periods and measured over their last five at the same step (codes 0 to 8 and
56 to 63 of band 0, 28 codes of band 31, development runs). Over all 126 steps
the two benches differ by 2.3 % of a step rms in band 0 and 2.0 % in band 31,
and by 10 % at most (band 0, code 59 to 60, where the former bench is 7.5 %
off the long hold). The step rows are therefore judged to about 2 % of a step
rms, as before, and the band ends moved by 0.002 % rms (0.006 % at most).

.. list-table::
   :header-rows: 1

   * - Step error against the long holds (% of a step, rms / most)
     - band 0, 15 steps
     - band 31, 21 steps
   * - former holds (third timing)
     - 2.6 / 7.5
     - 1.8 / 4.0
   * - cut holds
     - 1.5 / 3.2
     - 2.1 / 4.4

Figures of ``signoff sim signoff/goujon.toml dco --corner C`` (schematic),
third timing and cut holds, and the Newton iterations of the seven runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band 0 fine 0, band 31 fine 63 (GHz)
     - 1.9588, 6.2385 / 1.9588, 6.2387
     - 1.4366, 4.2047 / 1.4366, 4.2046
     - 2.5549, 9.2302 / 2.5547, 9.2302
   * - least overlap (%)
     - 43.88 / 43.90
     - 50.71 / 50.77
     - 32.49 / 32.47
   * - fine range, least and most (%)
     - 10.891, 11.480 / 10.895, 11.486
     - 10.821, 11.508 / 10.824, 11.509
     - 10.924, 11.424 / 10.925, 11.432
   * - fine step, least and most (%)
     - 0.1495, 0.1835 / 0.1472, 0.1863
     - 0.1478, 0.1855 / 0.1493, 0.1856
     - 0.1419, 0.1860 / 0.1484, 0.1851
   * - Newton iterations
     - 217 755 / 131 022
     - 213 174 / 125 958
     - 234 957 / 144 006

The iterations fell by 40 %, 41 % and 39 %. At the third timing's CPU per
iteration (1.65, 1.64 and 1.84 ms) that is 3.6, 3.4 and 4.4 CPU-minutes at tt,
ss and ff, against 6.0, 5.8 and 7.2. The runs here, beside five to six other
simulations, took 5.9, 4.9 and 5.7 minutes. The least step at ff, 0.1419 %
before, was a single step 17 % of a step below both its neighbours in band 0
and is now 0.1484 %. Of the time that remains, band 31's sweep takes 35 % at
ff, band 0's 30 % and the band ends 33 %.

The prescaler bench's range run at band 0 stops at 2.6 ns in place of 4.5 ns,
after the prescaler's first output (1.51 ns at most, at ss and 125 C) and two
periods of the slowest band. Over the nine runs (``signoff sim
signoff/goujon.toml prescaler --corner C --at temp=-40,25,125``, schematic)
that took the range deck from 53 620 to 35 576 iterations, about 45
CPU-seconds. The slowest band's frequency moved by at most 0.00006 GHz, and the
bench's other figures are unchanged but the counters' delay at ff and -40 C
(24.39 ps against 24.58 ps, which the third timing's rerun measured at the
longer step). The counting runs were left as they were. They count one
division of every ratio at each end of the range (70 input cycles each) and
take three quarters of the bench's CPU. Three cuts of the slow run were tried
at tt and 25 C and dropped. A quiet step of 5 h (h is half the fall time of
the prescaler's clock) stopped on a time step too small. Windows from d/2
before to 4.5 d after a rising crossing saved 6 % there, but stopped both
attempts at ff and -40 C and at ff and 25 C (at 23.0 and 25.5 ns of the slow
run). reltol 1e-3 with trtol 0.7, the same truncation control, saved 3 %. In
the nine runs of the committed bench only ff and 125 C needed its rerun, as in
the third timing. ff and -40 C, which needed one then, passed at once. That is
chance, because its slow run's stop came and went with a change of 0.00002 GHz
in the stimulus, so the 0.7 CPU-minutes of that rerun are no saving to count
on. At the third timing's CPU per iteration the nine runs come to about 12.7
CPU-minutes (13.4 with that rerun), against 14.1, short of the 9 aimed at.

Fourth timing. ``.ci/run`` of commit 08e99d8, with the dco_mismatch,
tdc_mismatch, DCO-noise, edge-noise, comparison and settling runs added and
the cuts above, on a clean clone with an empty HOME, pinned to cores 0 and 1,
took 173.4 CPU-minutes and 88.8 minutes of wall time and ended
SIGNOFF OPEN (exit 0). The budget of 100 CPU-minutes is not met, and stands
in signoff/pending (cpu_budget). The machine ran slower than in the third
timing: decks that are the same in both runs, with the same time points and
iterations, took 1.81 to 1.90 times as long at tt and ss (the model bench's
gain run 41.4 against 22.8 s at tt, its TDC sweep 95.1 against 50.2 s) and
1.12 to 1.17 times at ff, whose third timing was itself slow. Wall time of
each run folder in this timing (minutes):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt / ss / ff
     - Time-out (min)
   * - dco
     - 5.8 / 5.5 / 6.0
     - 30
   * - prescaler, nine runs
     - 15.5 in all, 1.3 to 2.7 each
     - 30
   * - dco_mismatch
     - 4.5 / 4.0 / 7.6
     - 40
   * - tdc
     - 3.1 / 2.5 / 2.9
     - 30
   * - tdc_mismatch
     - 6.3 / 6.6 / 7.0
     - 40
   * - model
     - 8.6 / 9.3 / 9.8
     - 45
   * - loop
     - 22.8 / 21.0 / 21.1
     - 85
   * - logic
     - 0.2
     - 30

Every time-out is at least three times the longest wall time above. The loop
bench's 22.8 minutes at tt is its slowest so far (13.8 in the third timing),
from the machine's speed, not the bench: its closed run had the same 26 115
time points and 108 445 iterations as before and took 1141 s against 713 s.
Scaled by those ratios to the third timing's speed, the run would come to
roughly 95 to 108 CPU-minutes, an estimate, so the budget is at best met
without margin.

dco bench. The fourth timing's 5.8, 5.5 and 6.0 minutes at tt, ss and ff
were cut in three ways. The band-end runs cover bands 1 to 30, because the
sweeps of bands 0 and 31 already give those bands' ends, and band 31's
period for its sweep is predicted from the trend of bands 24 to 30. Every run
steps at a 48th of its fastest period, never wider than an 80th of band 0's
period, so band 31's sweep runs at 3.27 ps in place of 2.22 ps at tt (an 80th
of its slowest period). The settling after a code change is shorter wherever
150 ps still pass at tt: a quarter of the run's slowest period in place of
half for bands 1 to 23, held 1.75 periods in place of 2, and a fifth in place
of a quarter in band 0, held 1.7 periods in place of 1.75.

Newton iterations of ``signoff sim signoff/goujon.toml dco --corner C``
(schematic), before (commit 663c832 at tt, the previous cut's runs at ss and
ff) and after (commit b5c9884):

.. list-table::
   :header-rows: 1

   * - Run
     - tt before
     - tt after
     - ss after
     - ff after
   * - start-up
     - 2 093
     - 2 093
     - 1 992
     - 2 184
   * - band ends
     - 45 195
     - 37 550
     - 34 829
     - 40 767
   * - band 0 sweep
     - 38 921
     - 38 402
     - 38 272
     - 42 598
   * - band 31 sweep
     - 44 813
     - 35 093
     - 31 755
     - 38 321
   * - all runs (time points)
     - 131 022 (39 992)
     - 113 138 (33 624)
     - 106 848 (33 126)
     - 123 870 (35 769)
   * - analysis time (s)
     - 350
     - 313
     - 270
     - 343

A second tt run of the committed deck gave the same counts and table in 233 s
on a quieter machine. Before the cut, ss took 125 958 iterations and ff
144 006, so the cut is 14 %, 15 % and 14 %. At the fourth timing's CPU per
iteration (2.66, 2.62 and 2.50 ms) the bench comes to 5.0, 4.7 and 5.2
CPU-minutes at tt, ss and ff, and at 11 us a device and iteration on its 228
devices to 4.7, 4.5 and 5.2. The aim of 4.5 a corner is met only at ss and only
by the second estimate. A third of what remains is the band 0 sweep, which
stays at an 80th of its period because a 64th once stopped it at ff. A
development run at tt with that sweep at a 64th took it from 38 921 to 33 622
iterations and moved its steps by 2.3 % of a step rms and 7.5 % at most. Looser
Newton tolerances (abstol = 1e-10, vntol = 1e-5) saved 6 % of band 31's sweep
and trtol = 14 saved 2 %, and neither was kept. Merged runs were not tried:
each run's start-up is two of its slowest periods, about 3 % of the time
points, and runs at different steps cannot share one transient.

.. list-table::
   :header-rows: 1

   * - Figure, before / after
     - tt
     - ss
     - ff
   * - band 0 fine 0, band 31 fine 63 (GHz)
     - 1.9588, 6.2387 / 1.9588, 6.2343
     - 1.4366, 4.2046 / 1.4366, 4.2019
     - 2.5547, 9.2302 / 2.5548, 9.2237
   * - least overlap (%)
     - 43.90 / 44.29
     - 50.77 / 51.14
     - 32.47 / 32.86
   * - fine range, least and most (%)
     - 10.895, 11.486 / 10.882, 11.496
     - 10.824, 11.509 / 10.823, 11.518
     - 10.925, 11.432 / 10.912, 11.439
   * - fine step, least and most (%)
     - 0.1472, 0.1863 / 0.1449, 0.1853
     - 0.1493, 0.1856 / 0.1376, 0.1857
     - 0.1484, 0.1851 / 0.1443, 0.1849

Every dco row stays met at the three corners. Against the former bench at tt
the steps moved by 2.3 % of a step rms and 6.3 % at most in band 0, where only
the settling and the hold changed, and by 3.4 % and 11.4 % in band 31. The
former cut moved them by 2.3 % and 2.0 % rms and by 10 % at most (dco and
prescaler cuts above), so band 0 moved as much as then and band 31 somewhat
more. The largest step at tt fell from 0.1863 to 0.1853 % and is still band 0's
step from code 3 to 4, so it moved away from the row's 0.19 %. The least step
at ss fell from 0.1493 to 0.1376 %, from a single code of band 31 (58) that
read fast: the steps into and out of it are 0.1655 and 0.1376 %, and the next
is 0.1590 %. Band 31's frequencies read 0.06 to 0.07 % low at the wider step,
which moves the highest frequency by 0.003 to 0.007 GHz.

tdc. The bench's first run now ends at 2.2 ns in place of 4 ns, and its sweep
takes 21 cycles at every corner, where a span of 15 stages, two sweep steps
and 8 ps gave 22, 21 and 22 at tt, ss and ff (TDC bench). Both runs of the
deck, with its 408 transistors, before and after (``signoff sim
signoff/goujon.toml tdc --corner C``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Time points
     - Newton iterations
     - CPU (s)
   * - tt
     - 13 336 / 12 295
     - 40 523 / 37 327 (-7.9 %)
     - 221 / 197
   * - ss
     - 11 448 / 11 186
     - 34 464 / 33 679 (-2.3 %)
     - 147 / 188
   * - ff
     - 14 593 / 13 491
     - 44 761 / 41 387 (-7.5 %)
     - 188 / 228

At 10 to 12 us a device and iteration the cut is worth about 14, 4 and 15
CPU-seconds at tt, ss and ff. The CPU times ran the other way at ss and ff,
because the later runs shared the machine with more simulations, so the
iterations are the measure. Every tdc row stayed met. The step moved by +0.33,
-0.44 and +0.01 ps and the offset by -3.84, +4.09 and -0.02 ps at tt, ss and
ff, and at each corner the two sweeps' brackets of the first, middle and last
transitions overlap, so both readings fit the same line within the sweep's
resolution of 0.9 of a stage a transition. Clock to q and the ref edges moved
by 0.03 ps at most.

tdc_mismatch. The bench ran 57 search cycles at tt, with 23 661 time points
and 74 457 Newton iterations on 408 devices in 372 CPU-seconds (``signoff
sim`` at tt, schematic, beside five to six other simulations), and took 6.3,
6.6 and 7.0 minutes at tt, ss and ff in the fourth timing. Two changes cut it.

- The first run of a corner integrates with trtol = 7, ngspice's default, in
  place of the tdc bench's 3. Searches of the nominal threshold to about
  0.02 ps, nine cycles each, took 28, 27 and 28 % fewer iterations at tt, ss
  and ff and moved the threshold by -0.05, -0.14 and +0.03 ps (development
  runs). A search cycle then costs about 950 iterations at tt, 47 % of them in
  the 200 ps after the rising reference edge and 42 % in the 200 ps after the
  falling one. trtol = 7 stopped on a time step too small three times in about
  310 search cycles of these runs, against once in about 400 at trtol = 3, so
  a rerun goes back to 3 (TDC mismatch, "Numerical stop").
- Each chip's first lead is placed from the nominal run's lead offset and the
  fitted refbuf shift (TDC mismatch). At tt, 21 of the 25 seeds then took two
  cycles. The other four lay about 2 to 3 ps from the mean of the seeds
  before them.

Tried and dropped (development runs, tt): trtol = 10, reltol = 2e-3 and
chgtol = 1e-16 each stopped the nine-cycle search of the nominal threshold.
Gear integration at trtol = 7 took 42 % more iterations than trap, itl4 =
30 saved none, and itl4 = 50 did not avoid a stop at ss. A 2 GHz reference
saved 5 % and moved the threshold by 0.12 ps. A 120 ps divider pulse, whose
falling edge then runs during the rising edge's burst, cost 23 % more a
cycle.

.. list-table::
   :header-rows: 1

   * - ``signoff sim``, schematic
     - tt before
     - tt
     - ss
     - ff
   * - Search cycles kept, reruns
     - 57, 0
     - 56, 0
     - 61, 1
     - 53, 0
   * - Time points, all runs
     - 23 661
     - 15 910
     - 20 964
     - 16 276
   * - Newton iterations, all runs
     - 74 457
     - 53 432
     - 69 649
     - 54 897
   * - CPU (s)
     - 372
     - 268
     - 355
     - 302
   * - Worst offset (ps) and seed
     - -2.64, 5503
     - -3.50, 15511
     - 3.72, 7703
     - -2.67, 5503

At ss the first run stopped in its ninth chip (seed 8803) and the rerun
finished at trtol = 3. The seeds' wider spread there (1.88 ps sigma against
1.38 at tt) gave seven seeds a third or fourth cycle, so ss took 5.9 minutes.
ss and ff before the cut were not run here. The machine carried five to six
other simulations and ran at 12.3 to 13.5 us a device and iteration, so the CPU
times above are upper bounds.

At tt the 25 seeds' offsets moved by 0.78 ps rms and by 1.48 ps at most
(seed 23201), as the middles of two brackets up to 2.1 ps wide can. Every
seed's new bracket overlaps its old one. Taken together the two runs put
seed 15511 between -3.24 and -2.56 ps and seed 5503 between -3.14 and
-1.64 ps, so the worst magnitude lies between 2.56 and 3.24 ps, which the
figures 2.64 and 3.50 each give to within their 1.05 ps. The fourth timing's
ss and ff figures were 4.05 and 2.70 ps. At the fourth timing's 5.1 ms an
iteration (74 457 in 6.3 minutes at tt), the tt and ff runs come to 4.5 and
4.6 CPU-minutes and ss to 5.9. At 10 to 12 us a device and iteration they
come to 3.6 to 4.4, 3.7 to 4.5 and 4.7 to 5.7. The plan's 4 CPU-minutes a
corner is therefore reached at tt and ff only at the machine's faster rate,
and not at ss, whose seeds need more cycles and whose stops end in the more
costly trtol = 3.

prescaler. The nine runs are compared by their work, devices times Newton
iterations summed over the decks with their operating points (ngspice's
rusage): 291 devices in the range deck, 142 in the prescaler-alone deck and 182
in the counting deck. On the shared machine their CPU time ranged from 8.5 to
12.9 s per million device-iterations. The cuts kept:

- The range deck runs band 31 first and stops band 0 after 12 band 31 periods
  or 2.6 ns, whichever is shorter, about 3.5 band 0 periods. This saves most
  at ff (1.41 ns at -40 C) and nothing at ss and 125 C.
- The prescaler-alone deck runs at ngspice's default reltol of 1e-3 in place
  of 1e-4. Its step is the uniform h, and at 1e-4 the wire capacitors'
  truncation check rejected 9 % of its points (161 of 1750 at ff, -40 C and
  passives at 1.2).
- The slow counting run switches to the slowest band just after the input
  edge before its first counted one, in place of just after the first pass's
  edge, which takes two slowest-band cycles off about 76.
- A counting run that stops on a time step too small is run again alone. The
  run that reached its end keeps its counts, where the whole deck was run
  again before. The fast run at ff and 125 C stops at 6.334 ns at its first
  step in both versions, and the slow run at ff and -40 C stopped at 22.38 ns
  in this one.

Work and CPU of ``signoff sim signoff/goujon.toml prescaler --corner C --at
temp=-40,25,125 -j 1`` (schematic), before (commit 663c832) and after (the
runs of the table under Prescaler and counters):

.. list-table::
   :header-rows: 1

   * - Run
     - Work (million device-iterations)
     - CPU (s)
   * - tt, -40 C
     - 9.67 / 9.23
     - 82.2 / 117.2
   * - tt, 25 C
     - 9.63 / 9.25
     - 100.7 / 117.1
   * - tt, 125 C
     - 9.09 / 8.76
     - 95.1 / 106.9
   * - ss, -40 C
     - 10.61 / 10.40
     - 119.4 / 114.1
   * - ss, 25 C
     - 10.32 / 10.17
     - 111.4 / 116.3
   * - ss, 125 C
     - 9.68 / 9.53
     - 108.5 / 114.2
   * - ff, -40 C
     - 9.34 / 12.85
     - 93 / 165.3
   * - ff, 25 C
     - 9.27 / 8.63
     - 97.7 / 97
   * - ff, 125 C
     - 15.48 / 10.49
     - 161.9 / 117.5
   * - nine runs
     - 93.08 / 89.32
     - 970 / 1066

The work fell by 4.0 %. At the fourth timing's 15.5 minutes for the nine
runs that is about 14.9 minutes, far short of the 10.5 aimed at. The slow run
at ff and -40 C stopped by chance in this version and not in the former, at a
cost of about 4 million device-iterations; without that stop the work would
have fallen by about 8 %. At ff, -40 C and passives at 1.2 the work fell from
9.68 to 9.09 million (6.1 %). Every run counted every ratio with no miscount
and read a headroom of 25 % before and after. dco_low_ghz moved by at most
0.0001 GHz, and dco_high_ghz and counter_delay_ps not at all. With the looser reltol the
prescaler-alone figures moved by at most 0.30 ps in delay_ps (1.4 %, ff and
25 C), 0.08 ps in buffer_delay_ps, 0.3 % in power and 0.008 GHz in
modulus_reach_ghz. These are a tenth of the deck's step, and of the size of the
bench's own spread, such as the 0.19 ps by which the counters' delay moved
between steps 1.1 times apart (dco and prescaler cuts). The CPU seconds rose
although the work fell, because the later runs met a heavier load.

Two further cuts were tried and dropped. reltol 1e-3 in the counting deck,
with the slow run at trtol 0.7 to keep its truncation check, took 2.4 to 4.5 %
off the work of the tt and ss runs (21 % off the fast run at ff, -40 C and
passives at 1.2, with no rejected points), but the fast run at ff and 25 C
stopped at 5.748 ns at both of its steps. A rising-edge window kept long
only while the prescaler's output moved, through an RC lag on that output, raised the slow run's iterations by 14 % at ff, -40 C and
passives at 1.2, because the pacing then depends on a node of the circuit.

The slow run is about half of the work that remains, and its pacing windows
set its points. In the slow run at ff, -40 C and passives at 1.2, 69 %
of the points lay in the windows at a median step of 0.91 h. Fast edges (over
10 mV/ps on any node) ended within 56 ps of a rising input crossing except in
the cycles where the prescaler's output rises or falls (up to 99 ps), and
within 51 ps of a falling crossing except in two cycles (78 ps), against
windows that end 125 and 75 ps after. Windows kept long only in the cycles
where the prescaler's output is due would save an estimated 6 % of the slow
run; this was not tried.

model cuts. The model bench's DCO table and DCO noise runs were cut. The code
searches, the gain run and the TDC calibration, which the loop bench shares,
are as they were, and so is the TDC sweep (below).

- The DCO table ran 115 codes: both ends of every band and 17 fine codes in
  bands 0, 16 and 31. It now runs 55: fine 0 in every band, fine 63 in bands
  0, 8, 16, 24 and 31, and fine 15, 16, 31, 32, 47 and 48 in bands 0, 16 and
  31, all in steps of one band, so no code needs a third cycle. Another band's
  fine 63 is its fine 0 times the fine range f63 / f0, linear in band between
  the bands run at fine 63. The range falls smoothly from 11.49 % in band 0 to
  10.86 % in band 31 at tt, and the interpolation came within 0.027 % of the
  baseline's measured fine 63 in every band, a sixth of a fine step. At the
  fine codes no longer run, the baseline's shape lies within 0.25 of a step of
  the straight lines that the model draws between the codes kept (band 31,
  fine 40). The tt baseline's table cut to fine 16, 32 and 48 alone gave
  bw_min 5.31 against 5.10 MHz in goujon-model, just beyond the spread below,
  because straight lines between them hide the carry steps that set the least
  bandwidth, so the three carries are run.
- The impulse-sensitivity runs take 21 kicks in place of 24, seven a node, and
  25 ring cycles in place of 28. The noise deck takes 12 bias points in place
  of 16, which the development runs found within 1 % (DCO phase noise).

The TDC sweep was tried with eight cycles, two 9.6 stages either side of the
taps' middle so that the end taps read both codes and six between them 7/3
stages apart, since only a cycle whose lead lies among the taps' edges
brackets a threshold. It saved about 10 % of the sweep's iterations at every
corner and kept the bracket (1.81 against 1.68 ps at tt), but the thresholds
moved within their brackets, and the model's figures follow them: at ss,
with the cut DCO table, which alone leaves them about as they were (below),
the offset went from -0.45 to -1.75 ps, peaking from 1.16 to 0.89 dB and rj
from 2.64 to 1.85 ps. Moving one direction's taps by half the ss bracket (1.2 ps)
in the baseline's TDC table gives rj from 2.53 to 2.88 ps, so the model's
noise figures at ss are uncertain by that much from the TDC table alone. The
sweep was left at nine cycles, and the TDC table is the baseline's at every
corner.

Counts of ``signoff sim signoff/goujon.toml model --corner C`` (schematic),
the baseline at commit 663c832 and the cut. Device-iterations are the
iterations times the deck's devices (394 in the DCO runs, 406 in the TDC runs,
226 in the noise deck). CPU is that of the same runs on the shared machine,
which moved with its load. The unchanged runs are given once, with the
baseline's CPU.

.. list-table::
   :header-rows: 1

   * - Run (tt)
     - Time points
     - Iterations
     - CPU (s)
   * - dco_sweep
     - 13 389 / 6588
     - 51 541 / 25 394
     - 243.2 / 116.9
   * - dco_isf_0 and dco_isf_1
     - 2718 / 2434
     - 10 947 / 9799
     - 47.7 / 42.2
   * - dco_noise (.noise)
     -
     - 2853 / 2181
     - 9.5 / 5.7
   * - searches, gain, TDC calibration and sweep (unchanged)
     - 10 137
     - 35 367
     - 178.2
   * - all ngspice runs of the characterisation
     - 26 244 / 19 159
     - 100 708 / 72 741
     - 478.6 / 343.0
   * - device-iterations (millions)
     -
     - 39.4 / 28.5 (-27.7 %)
     -

Edge noise (13.5 s) and ``goujon-model figures`` (24.9 s) are unchanged.
Scaled by the device-iterations, the fourth timing's 8.6 minutes at tt become
about 6.4.

At ss the cut run (with the eight-cycle TDC sweep tried above) took the DCO
table from 18 407 to 9046 time points and from 64 890 to 31 851 iterations.
Its impulse-sensitivity and noise runs were not kept; at the tt ratios they
come to about 9300 and 2250 iterations against 10 394 and 2947. That is about
30.1 million device-iterations against 43.7 (-31 %), or about 6.6 of the
fourth timing's 9.3 minutes. goujon-model on the ss baseline's tables with
its DCO table cut in the same way (its own rows, fine 63 interpolated) gives
lock_time 3.662 us, bw_min 5.44 and bw_max 6.00 MHz, peaking 1.19 dB and
rj 2.64 ps, against 3.662, 5.50, 6.07, 1.16 and 2.64 in the baseline. That is
a check of the table cut alone, not a run of the cut bench at ss. The whole
cut bench at ss first ran in the wire-load study's nominal run (commit
b20b64a): lock_time 3.654 us, bw_min 5.467 and bw_max 5.678 MHz, peaking
1.178 dB and rj 1.851 ps, with a noiseless quantisation jitter at N = 14 of
1.724 ps against 2.40 ps in the fourth timing. Its TDC table is the baseline's
to within 0.01 ps, so the move comes with the DCO table as the cut sweep
measures it, which the check above, on the baseline's own rows, did not
reproduce. The ss figures fall to the same 1.85 ps as with the eight-cycle
TDC sweep, so the noiseless limit cycle at ss takes one of two patterns with
small changes of either table. This was not analysed further. Every model row
stays met.

At ff, baseline and cut (the cut's TDC sweep given as the baseline's):

.. list-table::
   :header-rows: 1

   * - Run (ff)
     - Time points
     - Iterations
     - CPU (s)
   * - dco_sweep
     - 14 918 / 7340
     - 57 041 / 28 211
     - 268.6 / 138.9
   * - dco_isf_0 and dco_isf_1
     - 4054 / 3626
     - 15 357 / 13 748
     - 84.2 / 58.9
   * - dco_noise (.noise)
     -
     - 2794 / 2179
     - 11.1 / 6.2
   * - searches, gain, TDC calibration and sweep (unchanged)
     - 12 782
     - 43 658
     - 235.0
   * - device-iterations (millions)
     -
     - 46.6 / 34.5 (-26.0 %)
     -

Scaled by the device-iterations, the fourth timing's 9.8 minutes at ff become
about 7.4, so the 6.5 aimed at is met at tt (6.4) but not at ss (about 6.6)
or ff. At ff the figures went from 3.346 to 3.294 us, 5.235 to 5.278 and
5.523 to 5.575 MHz, 1.293 to 1.282 dB and rj 2.008 to 2.047 ps, within the tt
spread above. The flicker FM moved most among the noise figures: h\_-1 rose
5.1 % at ff (3.96e-12 to 4.16e-12, h0 by 0.2 %), about what eight kicks a
node against 15 gave in the development runs.

The tt and ff figures of the cut are goujon-model's on the cut runs' DCO and
noise tables and the baseline runs' TDC tables, which the cut bench writes
unchanged. The committed bench, run whole at tt, gave the same five row
figures to the last digit, with the baseline's TDC sweep counts. It was not
run whole at ss or ff.

The model's figures follow the tables in detail well below a fine step or a
TDC threshold bracket, so their spread was measured with goujon-model alone
on the tt baseline's tables: seven copies of the DCO table with every
frequency scattered by 2 % of a fine step rms (3.2e-5, about the dco bench's
own scatter), and four of the TDC table with the taps of one or both edge
directions moved by half the threshold bracket (0.85 ps). The cut's figures
are those of goujon-model on the cut run's DCO and noise tables with the
baseline's TDC table, which the cut bench writes unchanged (model, from the
schematic tables):

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - Baseline
     - Cut
     - DCO table scattered
     - TDC thresholds moved
   * - lock_time_us
     - 3.214
     - 3.446
     - 3.330 to 3.470
     - 3.214 to 3.222
   * - bw_min_mhz
     - 5.099
     - 5.106
     - 4.825 to 5.268
     - 4.954 to 5.182
   * - bw_max_mhz
     - 5.620
     - 5.655
     - 5.417 to 5.669
     - 5.518 to 5.716
   * - peaking_db
     - 1.310
     - 1.319
     - 1.320 to 1.348
     - 1.198 to 1.348
   * - rj_ps (estimate)
     - 1.908
     - 1.912
     - 1.805 to 1.933
     - 1.882 to 1.916
   * - quantisation_jitter_ps (noiseless)
     - 1.797
     - 1.807
     - 1.711 to 1.868
     - 1.780 to 1.843

Every figure stays within the DCO table's spread. The lock time moved most,
by 0.23 us, about as far as two of the seven scattered copies moved it. The DCO noise
estimate moved by under 2 % (h0 8.15e-18 to 8.12e-18 /Hz, h\_-1 5.11e-12 to
5.03e-12) and the scatter of the kicks' shifts from 4.7 to 3.8 %.

dco_mismatch. A seed's run holds 11 to 13 codes for two ring cycles each and
the first for four, about 24 to 28 periods of 250 to 350 ps. At the 6 ps step
of tt and ss that is about 48 time points a cycle at 3.7 to 3.8 Newton
iterations a point, 4 300 to 4 500 iterations a seed. ff costs 1.6 times as
much (7 214 iterations for seed 1103 against 4 460 at tt), because it has two
more codes (27 cycles against 23) and its 4 ps step takes 1.7 times the points
a cycle. No cut was kept. 3.5 CPU-minutes a corner at 226 devices and about 11
us a device and iteration allow about 85 000 iterations, 25 % fewer than at tt
and 54 % fewer than at ff, and after the start-up fix the bench took 5.0 to 5.4
CPU-minutes at tt and ss and 9.3 at ff in the runs below. Counts and CPU of
each corner's 26 runs (``signoff sim signoff/goujon.toml dco_mismatch --corner
C``, one run each beside five to seven other simulations):

.. list-table::
   :header-rows: 1

   * - Corner
     - Time points, commit 663c832 / 5f49de0
     - Newton iterations
     - CPU (s)
   * - tt
     - 29 548 / 31 015
     - 113 348 / 118 764
     - 254.3 / 313.8
   * - ss
     - 31 224 / 32 586
     - 108 837 / 113 720
     - 283.7 / 300.9
   * - ff
     - 50 596 / 52 770
     - 183 999 / 191 754
     - 527.8 / 558.0
   * - ss at -40 C
     - 28 865 / 30 444
     - 109 149 / 115 058
     - 299.8 / 322.2

The fix of the start-up adds a cycle to each run, 4 to 5 % of the iterations.
These cuts were tried and dropped (development runs of one seed unless stated):

- An 8 ps step at ss with trtol 7 saved 14 % of a seed's iterations. Over the
  25 seeds at ss and -40 C it moved the 31-32 step of band 27 by 0.016 % rms
  and up to 0.044 %, and band 31's ends by up to 0.21 %, which moved four of
  the five lock pairs.
- At ff, 6 ps with trtol 7 (``set xtrtol=7``, which overrides the trtol of 1
  that ngspice sets when XSPICE devices are present) saved 26 % on seed 1103,
  but seed 3301 stopped on a time step too small at 7.46 ns. 6 ps with trtol 1
  saved 15 % and moved seed 1103's band step 15-16 by 0.08 %.
- vntol = 1e-4 with abstol = 1e-9 saved 10 to 11 % and moved single steps by
  up to 0.0125 % at ss and -40 C and 0.0095 % at ff. Its full run at tt was
  stopped to make room for the start-up runs, so it was not judged over the 25
  seeds.
- reltol = 2e-3 saved 3 %, and gear with maxord = 2 took 13 % more.

The codes are fixed by the rows, and each needs a cycle to settle and one to be
measured (Carry glitch), so only the points and iterations of a cycle are left.
The settings that cut them moved the steps by more than the bench's own spread
at that corner, but for vntol and abstol at ss and -40 C, where one seed's
steps moved by no more than the spread and the saving is a tenth. The spread
shows in the first part of the start-up fix (commit d17616f against 663c832),
which changed only how each run starts: the steps other than the first pair
moved by 0.002 to 0.006 % rms (at most 0.019 %) at tt, 0.009 to 0.019 % rms (at
most 0.050 %) at ss, 0.001 % rms (at most 0.003 %) at ff and 0.004 to 0.011 %
rms (at most 0.028 %) at ss and -40 C, the 31-32 carries the most. The 3.5
CPU-minutes a corner stay open for this bench.

Loop bench. Before the cut, the bench's ngspice runs took 1416.5 CPU-seconds
at tt on this machine (``signoff sim signoff/goujon.toml loop --corner tt``,
schematic, commit 663c832). The closed run took 1189.2 s (26 115 time points,
108 445 iterations), its start run 111.4 s (2 496 and 9 858 on the same deck)
and the search, gain, TDC, model_codes and settling_dco runs 116.0 s. The
closed run is held by its maximum step, 26 115 points for its 153 ns at 6 ps,
at 4.15 iterations a point. Its length is what the 32 measured cycles, the
comparison's 33 edges and the spur window need, so the bench cannot lose a
quarter without a larger step or fewer cycles, which the figures rule out.

The cut stops the transistor start run on the divider's first rising edge
after edge 8 (12.52 ns at tt) in place of running it to 2 ns after edge 9
(14.0 ns). That took it from 2 496 points and 9 858 iterations to 2 249 and
8 818 (86.8 s against 111.4 s). The 1 040 iterations saved are about 11 s at
the closed deck's 11 ms an iteration, under 1 % of the bench. The start run
gives the same first compared edge to the last digit, so the closed run and
every figure are those of the run before: lock_wander 19.57 ps, first and
final offsets -25.90 and 5.37 ps, 4.679 mW, step_error_pct 16.54 % and
spur_dbc -53.77 dBc, from the same 26 115 points and 108 445 iterations. The
whole run took 1332.5 CPU-seconds against 1416.5, most of the difference from
the machine's load (the unchanged closed run took 1121.8 s against 1189.2 s).
At ff (the same command with ``--corner ff``) the lock run's start run
stopped at its first compared edge, 12.45 ns, after 4 167 points and 15 124
iterations, and the settling run's start run, on the behavioural divider,
ran to 14.0 ns as before. The settling run's figures are those of commit
cb42c89 to the last digit (lock_wander 29.13 ps, step_error_pct 11.74 %,
spur_dbc -52.27 dBc), and so are the lock run's (7.680 mW, 8 divider edges,
first correction down, fine step 5.913 MHz, +0.58 %). The ff run's ngspice
runs took 1475.8 CPU-seconds. ss was not run with the cut.

Two more cuts were tried at tt and dropped:

- The step placed in the closed run itself, which would have saved the start
  run, about 8 % of the bench at tt and ss. ngspice stopped the run at the DCO
  edge that clocks the first compared divider edge (``stop when`` on the input
  of the counters' output flop, the input of the prescaler's first flop and
  clk_out), and a pulse train in series with the reference was altered there
  to start where the divider edge, predicted from that DCO edge and the gain
  run's divider delay, would arrive five TDC steps early. The altered pulse's
  first corners are no breakpoints of the source, so the run stopped on them
  too. A three-cycle run put the first compared edge at -26.55 ps against the
  aimed -26.83 ps (-25.90 ps from the start run). The whole run stopped with a
  time step too small at 78.50 ns, 4.2 ps into a falling reference edge, after
  13 476 time points and 537 s. The cause was not found. With chgtol = 1e-13
  transistor runs have stopped the same way at ff (Closed loop, "Cost of the
  transistor loop"), so a changed stimulus can stop a closed run that passed
  before.
- reltol = 2e-3 in the gain run cut its iterations by only 2 % (8 012 to
  7 840) and moved its frequencies by 3 to 8 ppm, where the model comparison
  moves by up to nine points for 10 ppm (Model against transistors).

Fifth timing. ``.ci/run`` of commit ab6e85f, with every cut above, on a
clean clone with an empty HOME, pinned to cores 0 and 1, took 140.0
CPU-minutes (8349.5 s user, 52.5 s system) and 72.4 minutes of wall time, and
ended SIGNOFF OPEN (exit 0). Nothing else ran on the machine. Its figures are
those of the wire-load study's nominal run of commit b20b64a, the TDC offset
at ss aside (0.93 against 0.92 ps). Wall time of each run folder (minutes):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt / ss / ff
     - Fourth timing
     - Time-out (min)
   * - dco
     - 5.0 / 4.7 / 5.0
     - 5.8 / 5.5 / 6.0
     - 30
   * - prescaler, nine runs
     - 15.7 in all, 1.3 to 2.3 each
     - 15.5 in all
     - 30
   * - dco_mismatch
     - 2.8 / 2.7 / 4.5
     - 4.5 / 4.0 / 7.6
     - 40
   * - tdc
     - 1.5 / 1.4 / 1.7
     - 3.1 / 2.5 / 2.9
     - 30
   * - tdc_mismatch
     - 4.7 / 6.0 / 4.8
     - 6.3 / 6.6 / 7.0
     - 40
   * - model
     - 6.1 / 6.2 / 7.8
     - 8.6 / 9.3 / 9.8
     - 45
   * - loop
     - 22.6 / 20.2 / 14.1
     - 22.8 / 21.0 / 21.1
     - 85
   * - logic
     - 0.1
     - 0.2
     - 30

Every time-out is at least three times the longest wall time above (the loop
at tt, 22.6 minutes against 85). The folder times start at a run's first file,
so they leave out a few seconds of each run's start.

The budget of 100 CPU-minutes is not met on this machine, after three recorded
attempts: the cuts before the third timing (99.5 CPU-minutes on the machine of
that timing), the dco, prescaler and tdc_mismatch cuts before the fourth
(173.4 on this machine), and the cuts of every bench above (140.0). Unchanged
decks ran 1.8 to 1.9 times slower in the fourth timing than in the third, and
the tdc bench of commit 663c832 took 3.0 minutes at tt before these cuts with
nothing else running, as in the fourth timing (3.1) against 2.1 in the third,
so this machine runs the same work about 1.4 to 1.9 times slower. Scaled by
1.4, the fifth timing
would come to about 100 CPU-minutes on the machine of the third timing, an
estimate. The transistor loop is 57 of the 140 minutes. Its closed run is held
by the 6 ps maximum step over the 153 ns that the 32 measured cycles, the
comparison and the spur window need (Loop bench, above), and the plan's own
shares, about 20 CPU-minutes a corner for the loop and 4 a corner for each of
six characterisation and mismatch benches, add up to 132 on the machine where
it is timed. The row stands in signoff/pending (cpu_budget) with this figure.

Sixth timing. The budget is now relative: the CPU time of ``.ci/run`` at
most 1.5 times that of commit e1aee02 timed on the same machine, and no
bench's time-out tighter than three times its wall time. The machine is an
AMD EPYC (lscpu: family 25, model 1), 8 cores of one thread each, under KVM.
Each run was on a clean clone with an empty HOME under ``/usr/bin/time -v``,
not pinned, started with ``env -i`` so that the stock ngspice ran, as in CI.

.. list-table::
   :header-rows: 1

   * - ``.ci/run`` of commit
     - CPU, user + system (s)
     - CPU-minutes
     - Wall (min)
     - Beside it
   * - e1aee02
     - 3272.3 (3245.03 + 27.27)
     - 54.5
     - 11.0
     - nothing
   * - e1aee02
     - 3195.4 (3168.85 + 26.56)
     - 53.3
     - 12.6
     - a flow run
   * - 0247b22
     - 7524.8 (7263.40 + 261.36)
     - 125.4
     - 27.6
     - nothing

Commit 0247b22 ended SIGNOFF OPEN (exit 0) with logic_setup the only failed
row and all four faults caught. Its CPU time is 2.30 times the first timing
of commit e1aee02 (2.35 times the second), against a budget of 1.5, so the
budget is missed. The work added since commit e1aee02 is the flow bench and
the faults check, which reruns the model and tdc benches at three corners,
the logic bench and a whole flow with one router iteration. Wall time of the
run folders, first to last file written (minutes):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt / ss / ff
     - Time-out (min)
   * - dco
     - 2.7 / 2.3 / 3.3
     - 30
   * - prescaler, nine runs
     - 0.7 to 1.4 each
     - 30
   * - dco_mismatch
     - 2.5 / 2.0 / 3.9
     - 40
   * - tdc
     - 1.4 / 1.3 / 1.5
     - 30
   * - tdc_mismatch
     - 2.0 / 2.8 / 2.1
     - 40
   * - model
     - 3.0 / 3.4 / 3.4
     - 45
   * - loop
     - 10.2 / 9.2 / 10.4
     - 85
   * - logic
     - 0.2
     - 30
   * - flow
     - 13.2
     - 40
   * - faults: model, tdc (tt / ss / ff), logic, flow
     - 2.5 / 2.6 / 3.2, 1.2 / 1.1 / 1.4, 0.1, 8.7
     - those of the benches

The faults check took 523 s of wall time. Every time-out is at least three
times the wall time above. The flow's is 3.03 times its 13.2 minutes and has
no room beyond that. This run's CPU time was not split by bench, so how much
of it each bench took is not known. The flow bench alone, reproduced at
commit a279a42 with ``signoff sim signoff/goujon.toml flow`` beside a whole
sign-off run, took 1156.7 CPU-seconds (1065.28 + 91.41). No cut has been
tried against this budget, and the row stands in signoff/pending
(cpu_budget) with this figure.

Doubled wire loads
------------------

``make wire-study`` runs studies/wire_study.py, which reruns every bench of
signoff/goujon.toml at every corner with wire_scale = 2 and writes
doc/wire_study.rst. The script copies the configuration and the
specification's limits into build/studies/wire/config/, changing only
wire_scale on each corner's params line and the include, reads both copies
back against the originals, and has ``signoff validate`` accept them. It then
runs ``signoff run --only spec,goals`` on signoff/goujon.toml and on the copy.
The lock check is left out of both, because the copy includes limits that are
not the locked ones by design. The benches are those that the configuration
lists when the study runs. For every row and goal the table gives both
values, their margins to the limit, how far the margin moved and signoff's
verdict in each run. A row that a failed bench left unmeasured shows signoff's
reason in place of its value. The sign-off run is reused only from a record of
the same clean commit and the same command. Each run takes about 100
CPU-minutes, so the study takes about 200 with its own sign-off run.
``STUDY_JOBS`` sets signoff's -j (1 by default). A trial runs chosen benches
and corners through ``signoff sim``, for example ``make wire-study
STUDY_ARGS="--bench tdc --corner tt,ss"``, and says so in the table.

signoff accepts the generated configuration outside signoff/ and its limits
copy, since a configuration's paths are the project root's. The other routes
do not serve. A [vars] entry replaces only a ``$NAME`` that a configuration
writes, and the locked limits give wire_scale as a number, so ``-D`` cannot
reach it. An including file cannot set a corner's params again (``signoff
validate``: "corner tt: params.wire_scale is already set, to another value,
by an included file"). ``signoff sim --at wire_scale=2`` does reach every
run's header and SIGNOFF_WIRE_SCALE, but signoff sim prints and writes no
goal, and signoff run has no such option.

A bench that fails at one corner leaves its rows unmeasured at every corner of
that signoff run, so the whole study shows the failure in place of all of a
row's values. A trial runs signoff sim once a corner and keeps the other
corners' figures. The script writes the table and then exits non-zero if any
row or goal has no value in either run, naming them. ``--from-runs`` writes
the table again from the recorded runs in build/studies/wire/ without
simulating.

Trial. The tdc bench ran at tt and ss, nominal and doubled (doc/wire_study.rst,
commit 5c0a7d3), 2.4 to 3.3 CPU-minutes a run. At tt the doubled loads took the
TDC step from 5.14 to 6.73 ps (its margin to 10 ps from 4.86 to 3.27 ps), the
offset from 1.40 to -3.19 ps and the clock-to-q from 31.5 to 38.2 ps, and
every other tdc row held. At ss the doubled run failed, because the sweep
began after code 16 ended (TDC bench). With the sweep placed by its first
run's code, the bench ran again at tt and ss, nominal and doubled
(``signoff sim signoff/goujon.toml tdc --corner C`` and the same with ``--at
wire_scale=2``, schematic), outside the study.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, doubled
     - ss
     - ss, doubled
   * - Step (ps), at most 10
     - 5.47
     - 6.74
     - 7.81
     - 10.70
   * - Offset (ps)
     - -2.44
     - -4.41
     - 0.92
     - -8.92
   * - Code 1 ns early / late
     - 16 / 0
     - 16 / 0
     - 16 / 0
     - 16 / 0
   * - Monotonic errors, bubbles
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Clock to q (ps)
     - 31.5
     - 38.2
     - 47.4
     - 59.4
   * - ref rise / fall (ps)
     - 12.5 / 11.2
     - 12.8 / 11.5
     - 20.7 / 17.0
     - 21.2 / 17.6

tdc_step is missed at ss with doubled loads, at 10.70 ps against the
specification's 10 ps. The brackets of the sweep's first and last
transitions put the step between 10.07 and 11.33 ps, so the miss is the
line's and not the sweep's resolution. Every other tdc row is met at both
corners with doubled loads. The doubled runs took 38 995 and 34 702 Newton
iterations at tt and ss (193 and 183 CPU-seconds). ff was not run with
doubled loads.

Whole study. ``make wire-study STUDY_JOBS=6`` ran both signoff runs on commit
b20b64a, 18:08 to 19:27 UTC on 2026-12-21, beside the crossings' runs at -j 2:
176.1 CPU-minutes with wire_scale = 1 and 171.0 with 2 (doc/wire_study.rst,
with a summary in the datasheet, "Wire loads"). With doubled loads every row
of the dco's range, the prescaler, tdc_mismatch and the model is met at every
corner. Missed: dco_fine_lsb_max at every corner (0.2236, 0.2376 and 0.2167 %
at tt, ss and ff, all at band 31's carries), dco_fine_lsb_min at ss (0.1292 %),
dco_mismatch_fine_lsb_max at tt and ss (0.3044 and 0.3496 %) and tdc_step at
ss (10.70 ps, as in the tdc runs above). The loop rows are unmeasured, because
the loop bench exited at ff: its eight-cycle lock run held fine codes 35 and
34 for fewer than three cycles each, so the fine step under load was not
measured. Its other figures, printed before the exit, meet their rows at
every corner (datasheet, "Wire loads"). None of the misses is repaired, and
they stand in signoff/pending (wire_load_misses).

Crossings
---------

``make crossings`` runs studies/crossings.py, which runs the block benches of
signoff/goujon.toml through ``signoff sim`` at four crossings of the corners'
ranges and writes the generated part below. The block benches are every bench
of the configuration but the model and loop benches and those with no corners
(the logic bench). Each run is pinned to one temperature, so the prescaler's
rows, which sweep -40, 25 and 125 C at each corner, run once.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Settings (``--at``)
     - Kept from the corner
   * - ss_cold
     - ss
     - temp = -40
     - 0.665 V, passives 1.2
   * - ff_hot_low
     - ff
     - temp = 125, vdd = 0.665
     - passives 0.8
   * - ss_passives
     - ss
     - temp = 125, passive_scale = 0.8
     - 0.665 V
   * - ff_passives
     - ff
     - temp = -40, passive_scale = 1.2
     - 0.735 V

The settings are taken from the configuration's corners (the lowest and
highest temperature, the lowest supply and the passives' ends). A bench that
fails leaves its rows unmeasured, the table shows signoff's reason in their
place, and the script exits non-zero after writing it. A trial runs chosen
benches and crossings, for example ``make crossings STUDY_ARGS="--bench tdc
--crossing ss_cold"``, and ``--from-runs`` writes the table again from the
recorded runs in build/studies/crossings/.

The four crossings ran first with the block benches of commit 8bb792f and
missed two rows, both from the benches: dco_mismatch_backsteps, 3 at ss and
-40 C, where the bench took crossings of the ring's power-up for cycles of its
first code (DCO mismatch, "Start-up crossings"), and prescaler_reach, -70.7 %
at ff with passives at 1.2, where the bench stopped its fast counting run
0.05 ps before the last division's output edge (Prescaler and counters, "Reach
lost at ff, -40 C and passives at 1.2"). Both benches were repaired.

The table below is the second round, every block bench of commit b20b64a, at
signoff's -j 2 beside the wire-load study's -j 6, 20 to 26 CPU-minutes a
crossing. Both former misses are met: no backstep at ss and -40 C, and 25 %
of headroom at ff with passives at 1.2. Three rows are not:

- tdc, every row at ff with -40 C and passives at 1.2: the bench's first run
  stopped with a time step too small, so it gave no figure. With the first
  run stepped at 20 ps at most (TDC bench), the crossing reads a step of
  4.49 ps, an offset of -0.48 ps, codes 16 and 0 at 1 ns, no monotonic error
  and no bubble (``signoff sim`` of that bench alone).
- dco_fine_lsb_max, 0.1907 % at ff with 125 C and 0.665 V, against 0.19 %. It
  is one step of band 31, fine 7 to 8, where the steps either side read
  0.164 % and the band's first 14 steps 0.173 % on average, so code 7 reads
  low or code 8 high by about 5 % of a step. The bench reads a step to about 3 % of a step rms and 11 % at most
  in band 31 (CPU budget, dco bench), so the row's margin at this crossing lies
  within the bench's spread. The first round read 0.1834 % there, at band 31's
  former step.
- dco_mismatch_fine_lsb_max, 0.3013 % at ss with passives at 0.8, against
  0.30 %. It is seed 3301's major carry (fine 31 to 32) in band 23, a step the
  bench reads to about 0.02 %; the first round read 0.2807 %, before the
  bench's first code moved to its second full cycle.

Both dco rows stand in signoff/pending with their figures.

.. begin generated by studies/crossings.py (make crossings)

Runs of ``signoff sim signoff/goujon.toml`` with the block benches (dco,
prescaler, dco_mismatch, tdc, tdc_mismatch), one run a crossing:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command
     - Commit
     - Started, ended
     - CPU (min)
     - Exit status
   * - ss at -40 C
     - signoff sim signoff/goujon.toml dco prescaler dco_mismatch tdc tdc_mismatch --corner ss --at temp=-40 -j 2 --out build/studies/crossings/ss_cold
     - b20b64a5146f
     - 2026-12-21 18:08 UTC, 2026-12-21 18:22 UTC
     - 24.1
     - 0
   * - ff at 125 C and 0.665 V
     - signoff sim signoff/goujon.toml dco prescaler dco_mismatch tdc tdc_mismatch --corner ff --at temp=125 --at vdd=0.665 -j 2 --out build/studies/crossings/ff_hot_low
     - b20b64a5146f
     - 2026-12-21 18:22 UTC, 2026-12-21 18:36 UTC
     - 22.5
     - 1, see the run's log
   * - ss with passives at 0.8
     - signoff sim signoff/goujon.toml dco prescaler dco_mismatch tdc tdc_mismatch --corner ss --at temp=125 --at passive_scale=0.8 -j 2 --out build/studies/crossings/ss_passives
     - b20b64a5146f
     - 2026-12-21 18:36 UTC, 2026-12-21 18:47 UTC
     - 19.6
     - 1, see the run's log
   * - ff with passives at 1.2
     - signoff sim signoff/goujon.toml dco prescaler dco_mismatch tdc tdc_mismatch --corner ff --at temp=-40 --at passive_scale=1.2 -j 2 --out build/studies/crossings/ff_passives
     - b20b64a5146f
     - 2026-12-21 18:47 UTC, 2026-12-21 19:02 UTC
     - 25.6
     - 1, see the run's log

Each figure is the worst value of its run, on the schematic. A row that is not
met gives signoff's verdict beside its value, and a row left unmeasured gives
signoff's reason in its place.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss at -40 C
     - ff at 125 C and 0.665 V
     - ss with passives at 0.8
     - ff with passives at 1.2
   * - dco_low
     - at most 3 GHz
     - 1.799
     - 1.893
     - 1.487
     - 2.491
   * - dco_high
     - at least 4 GHz
     - 5.028
     - 6.687
     - 4.608
     - 8.515
   * - dco_overlap
     - at least 25 %
     - 54.55
     - 34.97
     - 47.63
     - 36.9
   * - prescaler_count
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - prescaler_reach
     - at least 0 %
     - 25
     - 25
     - 25
     - 25
   * - tdc_offset
     - at most 15 ps
     - 6.78
     - 5.39
     - 5.54
     - 2.08
   * - dco_fine_range
     - at least 10.5 %
     - 10.91
     - 10.88
     - 11.02
     - 10.74
   * - dco_fine_lsb_max
     - at most 0.19 %
     - 0.1867
     - 0.1907, missed
     - 0.1871
     - 0.1881
   * - dco_fine_lsb_min
     - at least 0.13 %
     - 0.1395
     - 0.1454
     - 0.1463
     - 0.1341
   * - dco_mismatch_backsteps
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - dco_mismatch_fine_lsb_max
     - at most 0.3 %
     - 0.2831
     - 0.2883
     - 0.3013, missed
     - 0.2768
   * - tdc_step
     - at most 10 ps
     - 6.41
     - 5.03
     - 6.79
     - not measured: 1 of 1 runs gave no value: at ff passive_scale=1.2 temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.63564e-09, timestep = 6.25e-23: trouble with node "refin", tran simulation(s) aborted
   * - tdc_monotonic
     - at most 0
     - 0
     - 0
     - 0
     - not measured: 1 of 1 runs gave no value: at ff passive_scale=1.2 temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.63564e-09, timestep = 6.25e-23: trouble with node "refin", tran simulation(s) aborted
   * - tdc_bubbles
     - at most 0
     - 0
     - 0
     - 0
     - not measured: 1 of 1 runs gave no value: at ff passive_scale=1.2 temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.63564e-09, timestep = 6.25e-23: trouble with node "refin", tran simulation(s) aborted
   * - tdc_early_code
     - at least 16
     - 16
     - 16
     - 16
     - not measured: 1 of 1 runs gave no value: at ff passive_scale=1.2 temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.63564e-09, timestep = 6.25e-23: trouble with node "refin", tran simulation(s) aborted
   * - tdc_late_code
     - at most 0
     - 0
     - 0
     - 0
     - not measured: 1 of 1 runs gave no value: at ff passive_scale=1.2 temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.63564e-09, timestep = 6.25e-23: trouble with node "refin", tran simulation(s) aborted

.. end generated

Planted faults
--------------

Three [[fault]] entries in signoff/goujon.toml plant a slip in a copy of the
project, rerun the benches of one row at every corner of that row and
require that row to fail by its figure. Each patch is in tests/faults/ and
begins by saying that it is a deliberate test bug. The runs below were made
in copies of commit e1aee02 with the patch applied (``patch -p1``) and
``make all`` run, from the copy's root, on an AMD EPYC machine shared with
other simulations. CPU times are user and system time of the whole
``signoff sim`` command. The clean figures are those of the sign-off run of
e1aee02. Every figure is from the schematic or from the model on the
schematic's tables.

.. list-table::
   :header-rows: 1

   * - Entry
     - Slip
     - Row
     - Clean
     - Faulted
     - Run (CPU, wall)
   * - fault_circuit_model
     - tdc_stage drawn at 52 nm instead of 20 nm
     - bandwidth_low (model), at ss
     - 5.467 MHz
     - 1.973 MHz, peaking 2.449 dB
     - ``signoff sim signoff/goujon.toml model --corner ss --out build/signoff/fault_circuit_model`` (43.7 s, 43.0 s)
   * - fault_circuit_block
     - sampler keeper Nk1 left out
     - tdc_bubbles, at ss
     - 0
     - 3
     - ``signoff sim signoff/goujon.toml tdc --corner ss --out build/signoff/fault_circuit_block`` (12.9 s, 12.2 s)
   * - fault_logic
     - top rail judged with the bottom rail's comparison
     - logic_bench
     - 0
     - 3
     - ``signoff sim signoff/goujon.toml logic --out build/signoff/fault_logic`` (7.4 s, 7.0 s)

TDC stage at 52 nm (fault_circuit_model). The line's inverter is drawn at
the length of the DCO's fine units, as happens when device lines are copied
from one cell to another with their length. The replica of the sampler clock
uses the same stage, so the code stays centred, and of the tdc bench's rows
only tdc_step fails (at ss and tt). The tdc bench reads a step of 16.03,
10.39 and 7.54 ps at ss, tt and ff (7.81, 5.47 and 3.76 clean). In the model
bench at ss the loop gain falls to G = 0.410 (0.840 clean), under the 0.36
times nominal below which the gain calibration keeps GAIN = 32, so every
ratio locks with GAIN = 32 (47 to 50 clean) at 1.97 to 2.06 MHz. tt (G =
0.610) and ff (0.871) calibrate and meet the row.

Sampler keeper left out (fault_circuit_block). Without Nk1 the precharged
node y of a sampler that did not evaluate is held high by its own charge
alone for the 2 ns of clk high, and a designer can judge so short a hold
safe without a keeper. At ss (125 C) the tdc bench reads three sampled words
that are not a thermometer code (1535, 383 and 5, where the clean run reads
1023, 255 and 1), and a step of 8.72 ps. tt and ff read no bubble.

Top rail judged as the bottom rail (fault_logic). ``rail_reaches`` in
rtl/band_search.sv is written as the bottom rail's test, a count under the
target, for both end bands. A target that band 31 reaches within its fine
range is then refused with band_fail, and one above band 31 passes the
search and is refused only when acquisition times out at the rail. The
logic bench fails band_kept_inside_top_rail, band_fail_top_lost_in_acquire
and drift_beyond_top_band, and reset_unknowns stays 0. ``make all`` in the
copy took 33.7 CPU-s.

Slips that were tried and not kept:

- The band bank's largest capacitor with one of its three units left out
  (Ns4out), the first choice for the model row. In the model bench at ff
  band 0 rose from 2.555 to 3.104 GHz at fine 0, above N = 12's 3.0 GHz, and
  bands 0 to 15 ran faster than band 16 from band 10 on. The bench's own band
  and fine searches ran through, but the model found no lock at N = 12 and
  exited non-zero, which is a crash and no catch (39.2 CPU-s, 39.2 s wall).
  Model runs on the e1aee02 tables, with the frequency of every band whose
  bit was cleared scaled as 1 / (C + C_par) for a part of band 4's, band 3's
  or band 2's capacitance taken away (C_par fitted to bands 0 and 31), read a
  lock_time of 4.33 us at most wherever every ratio still locked. That scaling
  underestimates the slip, since it put band 0 at ff 0.34 GHz higher where the
  bench read 0.55 GHz.
- The band search without its neighbour comparison. The logic bench passed
  85 of 87 cases with its two listed misses, because acquisition steps the
  band when the fine code stays at a rail, so the bench does not see this
  slip. Nor did the band search's own testbench (tb/tb_band_search.sv), whose
  checks allowed a band either side of the nearest. It now also searches for
  targets 1.3 % under twelve bands 6.5 % apart, from twelve phases, and
  requires the band itself: the clean logic passes all twelve, and with the
  comparison removed (in a copy, ``make test-logic``'s bench) nine fail.
- The TDC stage at 40 nm: 12.67 ps at ss, G = 0.517, which the calibration
  still corrects (bandwidth_low 5.373 MHz). In RVT devices: 10.18 ps at ss.
  With its wire load written as 1.5 fF: 32.07 ps at ss and 19.61 ps at tt,
  where G = 0.327 and the model lost lock in a warm start, a crash.
- The DCO's fine units at 20 nm: a fine range of 15.4 % at ff, too little to
  take G past the calibration's upper limit.

The TDC edge deck's operating point at ff. The model bench at ff stopped in
benches/pll/edge_noise.sh with "ngspice failed on tdc_edge" in the copy with
the 52 nm stage, and again in the copy with the fine units at 20 nm, whose
TDC is the clean one. The log read "source stepping failed" and "Transient
op failed, timestep too small" with the node voltages at nan. Cause: the
deck's options (noopiter, gminsteps=0) leave source stepping as the only way
to the operating point, and at ff it failed on both copies while it
converges on the clean tree. In the second copy the deck differs from the
clean one only in the divider edge that it plays back, which comes from the
DCO's gain run. With gmin stepping the first copy's deck converged in 1443
iterations. Fix: a deck whose source stepping fails is run once more with
gmin stepping, both runs are counted in its cost, and a file that the deck
appends to is emptied first. The faulted copy then ran through at ff
(tdc_edge 4.40 CPU-s, model bench 53.1 CPU-s, bandwidth_low 5.269 MHz). On
the clean tree no deck needed the second run, and the clean run of every
spec row below gave exactly the e1aee02 figures at every corner.

``signoff run signoff/goujon.toml --only faults -j 2`` caught all three:
fault_circuit_block by tdc_bubbles (3 at ss, 0 at tt and ff),
fault_circuit_model by bandwidth_low (1.973 MHz at ss, 5.338 and 5.269 MHz
at tt and ff) and fault_logic by logic_bench (3). The run took 978.5 CPU-s
(946.7 user, 31.8 system) and 841 s of wall time. Most of it was a clean run
of every spec row, which the faults check made with the spec check left out
of the run (faults/clean-spec in the run's folder). A whole sign-off was not
run, so whether the faults check reuses the spec check's figures there is
not known.

A fault's ``fails`` names a row, and the spec check's items are rows, never
corners, so each circuit fault reruns its bench at tt, ss and ff, and the
logic fault its bench once. The faulted runs of that sign-off run cost:

.. list-table::
   :header-rows: 1

   * - Entry
     - Bench
     - CPU at tt, ss, ff (s)
     - Whole entry
   * - fault_circuit_model
     - model
     - 41, 42, 51 (ngspice and model)
     - about 2.2 CPU-minutes
   * - fault_circuit_block
     - tdc
     - 11.5, 10.3, 12.5 (ngspice analysis)
     - about 0.6 CPU-minutes
   * - fault_logic
     - logic
     - 6 s of wall time (the whole bench, once)
     - about 0.6 CPU-minutes with ``make model`` (26 CPU-s)

In the e1aee02 sign-off run the clean benches cost 121, 125 and 145 CPU-s
at tt, ss and ff (model, ngspice and model) and 65, 51 and 65 s (tdc, ngspice
analysis), their ngspice runs about 3.7 times as long as here. At that run's
timing the three entries come to about 10 CPU-minutes, 6.5 of them the model
fault's.
