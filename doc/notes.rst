Design notes
============

Each entry gives the symptom, its cause, the fix and the run that showed it.
Figures come from schematic simulations in ngspice 45 with the ASAP7 BSIM-CMG
models unless an entry says otherwise; nothing here is extracted from a layout.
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

Gains. The loop latency is one reference cycle: the TDC samples on edge k, the
logic takes tdc_q on edge k+1 without an input register, and the fine code
leaves on that edge. The sampled loop is
L(z) = G z^-1 (alpha + rho z/(z-1))/(z-1) with G = 0.7 code per LSB at
nominal. Gains are in 2^-10 LSB per TDC code at GAIN = 32:

.. list-table::
   :header-rows: 1

   * - Gear
     - alpha
     - rho
     - 0.4 G
     - 1.0 G
     - 2.5 G
   * - tracking
     - 140
     - 3
     - 2.44 MHz, 2.40 dB
     - 5.50 MHz, 1.26 dB
     - 18.2 MHz, 0.66 dB
   * - acquisition
     - 280
     - 16
     - 5.70 MHz, 3.17 dB
     - 14.6 MHz, 1.84 dB
     - 48.8 MHz, 3.78 dB

These come from a script of the sampled loop, not from a simulation of
circuits. rho = 4/1024 would already peak 1.79 dB, so rho = 3/1024 is the
largest step that stays under the 1.5 dB target. After a GAIN correction the
tracking gear holds 5.4 to 5.6 MHz and 1.06 to 1.33 dB at 0.4, 1 and 2.5 times
nominal G.

Warm start in the tracking gear settles too slowly. Symptom: in
tb/tb_goujon_logic.sv a warm start five codes off with the fine code one LSB
off reached abs(e) <= 1 only after 74 to 84 codes at nominal G, 115 at 0.4 G
and 216 at 2.5 G; a discrete model of the 40-cycle transistor run gave 5.1
codes of peak-to-peak wander over its last 32 cycles, about 41 ps at an 8 ps
step, against the 50 ps row. Cause: with rho = 3/1024 the integral path takes
about 50 cycles to absorb one LSB of frequency error, and the proportional
path alone needs 7 codes of phase to hold it. Fix: a warm start runs the
acquisition gear for its first 16 codes and then shifts to tracking, the
integrator absorbing the proportional step (WARM_ACQUIRE_CODES in
rtl/goujon_logic.sv). The same model then gives 3.9 codes, and the testbench
settles in 12 codes at nominal G.

Acquisition at 2.5 G keeps abs(e) = 2. Symptom: the loop filter testbench's
30-cycle closed-loop check missed abs(e) <= 1 at 2.5 times nominal G in the
acquisition gear. Cause: one fine LSB then moves the phase by 1.75 codes a
cycle, so the delta-sigma's own steps reach two codes. Fix: none in the
filter; that case is bounded at 2 in the testbench, with the reason beside it.

The tracking gear can stay at saturation. A frequency error larger than the
proportional path's reach at full scale (8 alpha = 1.09 LSB at GAIN = 32)
leaves e at -8 with the integrator held. This is the behaviour that
lock_detect must catch, and it is listed with it in signoff/pending.

Divider reset with the DCO stopped. Symptom: the counters' first output came
at an arbitrary phase after a warm start (the 10-cycle transistor run needed
a reference step of 1.5 ns to put the first compared edge five TDC steps
early). Cause: the counters' reset is synchronous to their own clock, and the
logic released div_rst on the same edge that started the DCO, so the reset
never saw a clock. Fix: dco_en rises one reference cycle before div_rst falls
(rtl/goujon_logic.sv, tb/tb_goujon_logic.sv and tb/cosim_smoke.sp check it).

Logic tool notes. A missing .vvp makes ngspice's d_cosim hang rather than
fail, so the make rule of the smoke test depends on the .vvp. d_cosim's outputs
read zero until about 61 ps after t = 0. Icarus 13's $isunknown returned 1 on
a fully known concatenation; the testbench uses a reduction XOR compared with
x instead.

DCO
---

The ring has three stages of 320 fins at 40 nm, the first a NAND with the
enable. Each band bit switches a PMOS on each node whose own channel is the
capacitor: with the bit high its source floats through a 1 Mohm resistor and
only the drain side loads the ring, which gives about 4.1 times more
capacitance on than off, where a gate used directly as a capacitor gives only
about 3 to 1 and could not reach a 3.3 to 1 range. A fixed 60 fF on each node
sets the fastest band. The fine array is six binary-weighted enables at the
rails feeding a shared input pair of 768 fins on the second node.

Range found by the dco bench against the plan's 1.9 to 6.4 GHz at tt
(``signoff sim signoff/goujon.toml dco``, schematic, band 0 fine 0 to band 31
fine 63):

.. list-table::
   :header-rows: 1

   * - Corner
     - f_low (GHz)
     - f_high (GHz)
     - Overlap (%)
     - Least fine range (%)
     - Fine LSB at band 16 (%)
     - Power near 3.5 GHz (mW)
     - CPU (s)
   * - tt
     - 1.945
     - 6.329
     - 61.1
     - 14.7
     - 0.124 to 0.375
     - 4.04
     - 160
   * - ss
     - 1.349
     - 4.417
     - 64.2
     - 15.6
     - 0.124 to 0.424
     - 2.48
     - 139
   * - ff
     - 2.634
     - 9.038
     - 52.1
     - 13.7
     - 0.130 to 0.328
     - 6.72
     - 160

At tt the range falls short of the plan's 1.9 to 6.4 GHz by 45 MHz at the
bottom and 71 MHz at the top. What the plan's range was for still holds: at
ss the fastest band reaches 4.42 GHz, over the 4.0 GHz of dco_high, and at ff
the slowest band starts at 2.63 GHz, under the 3.0 GHz of dco_low, and every
band overlaps its neighbour by at least 52 %.

The fine LSB is not uniform: codes near 0 step about three times as far as
codes near 63. The loop's gain therefore moves with the fine code, which the
gain calibration (not built yet) must absorb. band4 presents about 2.2 pF to
its driver and each fine line up to about 6 fF, which the logic's output
drivers must hold.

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

Prescaler bench (``signoff sim signoff/goujon.toml prescaler``, schematic),
nine runs at -40, 25 and 125 C at each corner: no miscount in any run, and the
sweep's top, 1.25 times the fastest band, divides correctly at every ratio
(headroom_pct = 25, the top of the sweep rather than the failure point). The
prescaler alone divides correctly up to 9.2 GHz at ss and 125 C and 19.2 GHz at
ff and -40 C. It draws 29 uW at 4 GHz at tt (limit 150 uW). Each run took 55
to 78 s of CPU. The crossing at ff, 125 C and 0.665 V also counted no error.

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
holds rst for ten input cycles, and the logic now starts the DCO one reference
cycle before it releases the divider.

"Timestep too small" at a maximum step of 5 ps and, in one ff run, at 4 ps.
Fix: a 3 ps maximum step and reltol 1e-4 in this bench. The DC operating point
at ff and -40 C was singular because stack nodes had no DC path; rshunt = 1e10
(100 pS on every node) fixed it.

Not covered by the bench: ratios 12, 13 and 14 at the slowest band (15 and 16
are divided there, and all five at 1.25 times the top band), a mismatch run,
and the counters' power.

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

TDC bench (``signoff sim signoff/goujon.toml tdc``, schematic):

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
     - 5.14
     - 1.40
     - 16
     - 0
     - 0
     - 31.5
     - 12.5 / 11.2
     - 95
   * - ss
     - 8.25
     - -3.17
     - 16
     - 0
     - 0
     - 47.4
     - 20.7 / 17.1
     - 84
   * - ff
     - 3.75
     - -0.09
     - 16
     - 0
     - 0
     - 21.5
     - 8.0 / 7.7
     - 107

The four crossings (ss at -40 C, ff at 125 C and 0.665 V, passive_scale 0.8
at ss and 1.2 at ff) also read 16 and 0 at 1 ns with no bubble; this is a
single run of the TDC bench, not of every block. A hold check at ss and 125 C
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

Open: code widths alternate at ss (10.5 and 4.5 ps) because the rising and
falling taps' sampling skew is +3.8 ps at ss, +1.2 ps at tt and -0.6 ps at ff,
which one clkb timing cannot null at every corner. There is no bubble, but
the narrow codes leave little margin for mismatch.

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
     - Every band at fine 0 and 63, and fine codes 1 to 4, 7, 8, 12, 15, 16,
       24, 31, 32, 40, 47, 48, 56 and 62 in bands 31, 16 and 0, in one run.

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

Closed loop
-----------

The loop bench (``benches/pll.sh loop``) runs the band and fine search, the
gain and divider run and the TDC transfer of the characterisation above, then
the closed loop with the logic in d_cosim (benches/pll/closed.sp). GAIN is
written as round(32 G_nominal / G), with G = K T_ref / (f dt) from the
measured fine step K at the found code, its frequency f and the TDC step dt,
and G_nominal = 1.3, the logic's nominal; a value outside GAIN's 12 to 80
stops the bench. The registers are written on a 1 ns reference while the DCO
is stopped (RATIO, BAND, FINE with the found code one LSB low, GAIN, then
CTRL = enable and warm start); from edge 7, where the warm start enables the
DCO one reference cycle before it releases the divider, the reference runs at
250 MHz. A start run, identical to the closed run up to the release, ends
2 ns after edge 9 and gives where the first compared divider edge falls
(0.70 to 0.81 ns after edge 9). The closed run moves the reference from that
edge on so that the divider edge arrives five TDC steps early, and runs 40
reference cycles after the release. measure-wander takes the peak-to-peak
reference-to-divider offset over the last 32 cycles; the analog power is the
supply's over the same cycles. The decks use trap, rshunt = 1e10,
chgtol = 1e-13 and a 5 ps maximum step (4 ps at ff).

At ff the bench takes the two-run form of the plan (below). The settling run
is the same 40 cycles with the oscillator and the divider behavioural, fitted
at the corner (d_osc to the fine codes of the band every eight and the five
around the found code, d_fdiv to the divider's delay and pulse), and refbuf,
tdc and the logic kept. The lock run is ten reference cycles on the whole
transistor deck from the found code, two TDC steps early, with the default
charge tolerance. It must bring a divider edge every reference cycle, its
first fine-code change must be downward, and it measures the DCO's fine step
under its real load from the clk_out periods at the two codes it holds, which
is printed beside the characterisation's step (lock_fine_step_mhz,
table_fine_step_mhz, fine_step_difference_pct).

Figures of the loop bench (``benches/pll.sh loop``, schematic). tt and ss are
the whole transistor run; at ff lock_wander and the offsets are the settling
run's (oscillator and divider behavioural) and the power the lock run's:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, fine; warm start at fine
     - 19, 31; 30
     - 28, 25; 24
     - 9, 28; 27 (settling), 28 (lock)
   * - Loop gain G, GAIN
     - 1.548, 27
     - 1.265, 33
     - 2.098, 20
   * - lock_wander (ps)
     - 21.95
     - 28.48
     - 17.89 (settling)
   * - First / final offset (ps)
     - -26.82 / -4.02
     - -38.91 / -0.68
     - -19.31 / 2.92 (settling)
   * - Analog power (mW)
     - 3.899
     - 2.364
     - 6.447 (lock)
   * - Lock run: divider edges, first correction
     -
     -
     - 10 in 10 cycles, down
   * - Lock run: fine step under load against the table's (MHz)
     -
     -
     - 7.185 against 7.258 (-1.01 %)
   * - CPU (s): characterisation, start, closed
     - 112, 73, 1061
     - 113, 74, 1026
     - 178 (with the fit), settling 68 + 560, lock 186 + 575
   * - Closed runs: points, iterations
     - 35311, 137089
     - 35334, 131448
     - settling 44233, 101768; lock 19871, 72242
   * - Bench CPU, wall time (min)
     - 20.8, 20.9
     - 20.2, 20.4
     - 26.1, 27.1

Every corner locks within the 50 ps of lock_typical and lock_corners. The runs
shared the machine with four to six other simulations. An earlier tt run of
the same bench (through ``signoff sim``, before the reference fix below) gave
21.77 ps, -26.92 / -2.22 ps and 3.899 mW, and lock_typical and lock_corners
met.

GAIN follows the logic's nominal of 1.3 code per LSB. The logic these runs
used still has its gains set for 0.7 (loop filter notes above), so until its
nominal is recentred the warm start runs at 1.86 times the gain the filter was
designed for, which the sampled loop holds stable (18 MHz at 2.5 times nominal
in the tracking gear).

With the DCO grown by about 120 devices, weighting each run's iterations by
its devices (630 in the transistor loop, 750 then; 406 in the TDC and
behavioural runs; the DCO runs half again) at the 7.9 us a device-iteration of
the first bench's timing gives about 16.6, 16.0 and 17.7 CPU-minutes at tt, ss
and ff, within the 18 of the CI budget. The bench's time-out is 85 minutes,
three times the longest wall time above.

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
