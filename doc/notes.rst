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

The ring has three stages of 393 fins at 40 nm, the first a NAND with the
enable. Each band bit switches an nmos on each node whose own channel is the
capacitor (930 fins for the LSB, binary to 14880 for the MSB); its source
floats through 1 Mohm, so with the switch off only the drain side loads the
ring. A fixed 115 fF on each node sets the fastest band. Each band bit has its
own driver inside the dco, one 12-fin inverter for bits 0 to 2 and three
stages ending in 32 and 64 fins for bits 3 and 4, so a band input presents
0.5 to 1.4 fF (gate capacitance from the sizing tables; the Miller share was
not measured).

The fine array has six binary weights of tri-state drivers, and every weight
drives all three stages through its own input pairs, so that the added drive
is spread evenly and the frequency is linear in it. One fin a stage is the
LSB. Weights 1, 2 and 4 have one input pair a stage of 1, 2 and 4 fins;
weights 8, 16 and 32 are one, two and four repeated 8-fin pairs a stage, so
the MSB is twelve units. Each weight has one p and one n enable at the rails,
16 fins for each fin of one stage, shared by its three stages, and a local
inverter pair, so a fine input presents 0.7 fF. A footer of 3000 fins, off
with the enable, cuts every fine pull-down, because the fine drivers on the
NAND stage would otherwise keep the stopped ring oscillating. An nmos
varactor on each weight, 19 fins an LSB with its source and drain on the
weight's own enable line, loads the ring while the weight is off, so that
turning a weight on removes about as much load as its own input gates add
(below). The dco has 150 devices (53 before):

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - ring and enable buffer
     - 12
   * - band switches and band drivers
     - 15 + 18
   * - fine input pairs (30 instances)
     - 60
   * - fine enables, local inverters, varactors, footer
     - 12 + 24 + 8 + 1

Design runs (development decks, not kept in the repository, schematic, tt
unless stated, fine range = f(63)/f(0) - 1):

* One weight on one stage, as before, saturates the period; spread evenly the
  sum of the stage delays is C V / (I + dI) at every stage, so f is linear in
  dI. Sharing one enable pair between a weight's three stages costs nothing
  in linearity and saves 24 devices.
* Enables on the output side gave 15.1 % in band 0 and 11.0 % in band 31.
  Enables at the rails gave 11.7 % and 10.3 %. With fixed loads only, the
  range rose from 6.8 % at 10 fF to 10.8 % at 600 fF, as if turning a weight
  on added about 5.9 fF a node. Cause: an off weight's floating rails
  inject charge into the rising node and lighten its gate load, so the
  weight is worth less where the ring is lightly loaded. Fix: the varactors,
  which bring the band spread from 11.9 / 10.4 % to 12.6 / 12.3 % (4.5 fins an
  LSB a node); lumped on one node they work the same, because only the sum of
  the node loads enters the period.
* Fine inputs at 20 nm gave 16.2 / 14.1 %, the same spread; pmos band
  switches gave 12.5 / 10.4 %, worse than nmos.
* Weak band drivers (12 to 14 fins on a line of up to 2.7 pF) let the line
  drift with the ring's rectified coupling for about 15 cycles after every
  band change and after start-up; 100-fin drivers settled in two. Hence the
  three-stage drivers of bits 3 and 4.
* Fine range at band 0 / band 31, varactor 19 fins, ring 385 fins (gen2 h5):
  11.08 / 10.98 % at ss, 11.61 / 11.44 % at tt, 11.92 / 11.65 % at ff. The
  committed ring of 393 fins was chosen to bring the ff figure under 11.7 %,
  and was not rerun at ss and ff.

The fine range moves about 7 % between ss and ff, so 10.5 to 12 % leaves
little room: a band 0 range of 11.9 % at ff gives a first step of 0.189 %.

Bench. ``benches/dco.sp`` steps the codes inside a few transients instead of
one start-up a code: the slowest code first, then the bands in groups of
eight at fine 0 and at fine 63, then every fine code in bands 0, 16 and 31,
each code held for about 1.8 to 2.3 periods. A code's period runs from the
first crossing of the ring node, rising or falling, 0.3 period after the
change to the next crossing the same way. measure-dco reads the table and
prints fine_lsb_max_pct and fine_lsb_min_pct over the three swept bands. The
prescaler is left out of this bench: behind dco_buffer it is a 0.6 fF load.

Failures met with the bench (schematic, tt):

* Trap at 30 points a cycle left 0.05 % of numerical jitter on each period,
  a third of a fine step (12 ps step, band 16); 6 ps gave 0.015 %, and
  reltol = 1e-4 or gear 0.003 %, at 50 to 100 points a cycle. Gear was kept;
  it costs about 0.37 s of CPU a ring cycle with 156 devices, so 250 codes at
  two cycles each already reach about 190 s, over the 150 s a corner
  allowed.
* Time step too small at 0.97 ns in band 0 with a 20 ps maximum step; 10 and
  14 ps ran.
* A fine jump from 0 to 63 inside a run stopped it with time step too small
  at the first ring node (node en when the enable came from the logic
  stand-in, node xdco.a with an ideal enable); removing the varactors did not
  help. The band sweeps now hold the fine code. The fine sweeps of bands 0
  and 16 still stopped the same way (9.5 and 5.7 ns), so the last tt run
  (build/signoff/goujon.sim.dco, 51 s of analysis time) gave no figures: its
  rows are not measured. Its band 31 sweep ran but its steps scatter from
  -0.20 to 0.63 %, alternating high and low, which is the measurement
  (settling or the rising and falling periods), not the design: the same
  codes taken one start-up each gave smooth ranges.
* The operating point with the ring stopped reported 1.15 mA of supply
  current (off_current_na); it was not investigated, and may be a false
  operating point like the one noted for the first ring below.

Band ends from that run, tt, fine 0: 2.028 GHz (band 0) to 5.759 GHz (band
31); fine 63: 2.301 GHz (band 1) to 6.394 GHz (band 31). Power near 3.5 GHz
(band 17, fine 63, 3.489 GHz) 5.03 mW. The ss and ff corners of the bench
were not run.

Mismatch run. ``make dco-mismatch`` runs ``benches/dco_mismatch.sh`` through
``signoff sim`` at tt: each of 25 fixed seeds gives every dco device a
delvtrand drawn with 15 mV sigma, then runs fine codes 15, 16, 23 to 40, 47
and 48 in band 19 and bands 7, 8, 15, 16, 23 and 24 at fine 0. The instance
counts follow from a current error of about 3 % a device: the step 31 to 32
then has a sigma of about 0.27 LSB (3.5 %: 0.31), from weights of 3, 3, 3, 3,
6 and 12 instances, and over 25 seeds its worst should stay within the 0.8
LSB between a 0.17 % step and 0.30 %. The first run stopped at the third
seed (3301) on time step too small. Of the two complete seeds, 2207 had no
backstep and a largest step of 0.348 % (31 to 32); 1103 gave -0.25 % at 29 to
30 and -0.26 % at 33 to 34, each followed by +0.55 to 0.59 %, the same
alternating pattern as the band 31 sweep, so the run does not yet separate
mismatch from the measurement. Its band steps (6 to 24 %) are not settled
values. Each seed took about 35 s of CPU.

CPU in the transistor loop. One transient of dco, dco_buffer and
prescaler45 near 3.5 GHz at tt (a development deck in the form of
benches/loop/frequency.sp without the counters, trap, 5 ps maximum step,
5 ns): the first dco (band 19, fine 30, 3.494 GHz, 86
devices with buffer and prescaler) took 5.61 s, 1016 points and 3820
iterations, 1.12 s a ns; this dco (band 19, fine 24, 3.526 GHz, 183 devices)
took 10.06 s, 1016 points and 3952 iterations, 2.01 s a ns, 1.79 times as
much.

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

Closed loop
-----------

``benches/loop.sh`` is a command bench with every leaf block in its cell
list. At its corner it finds the band and fine code for N = 14 (3.5 GHz) by a
binary search over short DCO runs under the divider's real load
(benches/loop/frequency.sp, 5 ns each), warm-starts the logic in d_cosim with
the fine code one LSB low, and runs 40 reference cycles after the divider's
release. A start run of ten reference cycles first finds where the first
compared divider edge falls with no phase step (0.76 ns after the reference
at tt); the closed run then moves every reference edge from the ninth on, so
that this edge arrives five TDC steps early (5.14, 8.25 and 3.75 ps a step at
tt, ss and ff, from the tdc bench). measure-wander takes the peak-to-peak
reference-to-divider offset over the last 32 cycles. The decks use trap,
rshunt = 1e10, the default charge tolerance and a 5 ps maximum step (3 ps at
ff, below); ngspice's ``.options acct`` figures are copied into the bench's
log.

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
