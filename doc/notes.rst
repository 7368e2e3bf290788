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
fins each), which the mismatch run below needs. Each weight has two local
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

Mismatch offsets ignored. The first mismatch run appended delvtrand after each
device's size comment, where ngspice ignores it, so every seed simulated the
nominal dco; that is why its two seeds showed the same steps. The offsets now
go ahead of the comment.

Bench. ``benches/dco.sp`` steps the codes inside seven transients from pulse
sources behind 2 kohm: a start-up at band 0 fine 0 for the first period, the
band ends in four groups of eight bands (fine 0 and 63 in turn), and every fine
code in bands 0 and 31. The first full period after a change is a settling
period (a major carry leaves 0.1 % in it), so a band end is the next period and
a swept code the mean of the next two, taken between rising crossings of the
ring node. Each transient's step is the smaller of an 80th of its slowest
period and a 48th of its fastest, and its hold comes from the periods already
measured. Against a 2 ps reference, trap at a 64th of the period gave steps
within 1.3 % of a step rms and 3.3 % at most from one period, and an 80th
within 0.8 % and 1.2 % (development runs, band 0, tt); gear needed an 85th for
the same.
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
by up to 40 % of a step, and the middle sweep alone cost 59 s.

Mismatch run. ``make dco-mismatch`` runs ``benches/dco_mismatch.sh`` at tt
through ``signoff sim``: each of 25 fixed seeds gives every dco device a
delvtrand drawn with 15 mV sigma, then steps fine codes 15, 16, 23 to 40, 47
and 48 in band 19 (3.35 to 3.54 GHz) and the band carries 15-16, 19-20 and
23-24 at fine 0 and 63, each code held for a settling period and a measured
one. A single offset of 15 mV moved the frequency by 6 % of its unit's share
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
   * - 1, 1, 1, 2, 4, 8, as committed (make dco-mismatch)
     - 0
     - 0.293
     - 0.075
     - 0.057
     - none

In the committed run the nominal steps are 0.166 to 0.180 %, the largest step
of every seed lies between 0.176 % (7703) and 0.293 % (6607, at 31-32), and the
smallest between 0.075 % (1103) and 0.156 % (14407). The carries 15-16 and
47-48 have a sigma of 0.043 and 0.040 %. The band code has no backstep; its
15-16 step at fine 0 is 3.00 % with a sigma of 1.18 % and at least 1.13 %, and
the least overlap at the three carries is 49.9 %, so one switch a node a bit
keeps the band code monotonic with margin and the band bank needs no more
instances. The largest fine step passes 0.30 % by 0.007 %: with more seeds one
will miss. 1, 1, 2, 4, 8, 16 units would bring the 31-32 sigma to about
0.041 % at 90 more devices. The run took 1383 s.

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
