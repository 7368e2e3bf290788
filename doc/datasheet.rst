======================
goujon all-digital PLL
======================

goujon synthesises 3.0 to 4.0 GHz in 250 MHz steps (N = 12 to 16) from a
250 MHz reference, in ASAP7 low-threshold FinFETs at 0.7 V (5 % either way)
from -40 to 125 C. A three-stage ring DCO with a 5-bit band bank and a 6-bit
fine array is divided by an E-TSPC 4/5 prescaler and TSPC counters, compared
with the buffered reference in a 16-stage TDC, and closed by the logic on the
reference clock, which searches the band, acquires phase, calibrates its loop
gain and tracks. The IP is delivered as the analog top goujon_analog
(hand-written SPICE, analog/) and the logic goujon_logic (synthesisable
SystemVerilog, rtl/), with a C++17 loop model around the Verilated logic
(model/) for system simulation.

This is a pre-layout design. Every analog figure below comes from schematic
simulations in ngspice 45 with the kit's BSIM-CMG models and estimated wire
loads, or from the loop model on tables that the benches measure on those
schematics. No analog block is drawn on this kit. Random jitter and phase
noise are estimates from simulated sensitivities and device noise.

.. code-block:: text

    ref_in ──► refbuf ──ref_clk──┬──────────────────────► goujon_logic (ref_clk domain)
    (50 Ω)                       │                          sequencer, band search,
                                 ▼                          loop filter, gain
                      ┌──────► tdc ──q[15:0]───────────────► calibration, lock detect,
                      │      (16 stages, TSPC samplers)     registers
                      │                                       │        │ band[4:0], fine[5:0],
                  div_clk ───────────────────────────────────►│        │ dco_en, div_rst, p, s[1:0]
                      │                                                ▼
                      │                                 dco (3-stage ring, 5-bit
                      │                                 switched-FinFET bank with
                      │                                 local drivers, 6-bit
                      │                                 tri-state fine array)
                      │                                                │
                      └── counters ◄── prescaler45 ◄── dco_buffer ─────┴──► clk_out (10 fF)
                         (P, S TSPC)   (E-TSPC 4/5)

Operation
---------

The reference buffer (refbuf) squares the reference into ref_clk, which
clocks the logic and starts the TDC. The TDC delays div_clk through 16
inverter stages and samples the taps with TSPC flops clocked by ref_clk
through a replica of eight stages, so that code 8 falls at coincidence. The
code is retimed on the falling edge of ref_clk and taken by the logic on the
next rising edge as an error e = code - 8, positive when the divider is early.
Codes 0 and 16 are saturation, read when the divider edge is more than about
eight stages late or early.

The DCO is a ring of three inverters. The band code switches binary-weighted
FinFET capacitors on each ring node through local drivers, and the fine code
enables binary-weighted tri-state drivers beside each stage. A higher code of
either kind gives a higher frequency, and band 31 is the fastest. dco_buffer
isolates the ring and drives clk_out and the prescaler. The prescaler divides
by 4 or 5 and the counters count P = 3 or 4 prescaler cycles, S of them by 5,
so that N = 4P + S.

The logic runs a cold start as a sequence of phases. SETTLE waits 16 cycles.
SEARCH finds the band by counting div_clk over windows of 64 reference
cycles, in five binary steps and a comparison with the neighbouring band.
ACQUIRE pulls in phase with the wide gear of the proportional-integral
filter, extending the error by whole slipped divider cycles. CALIBRATE
dithers the fine code and scales the loop gain to its nominal value, so that
the bandwidth holds over corners. TRACK runs the narrow gear, and the
fine code's fraction is carried by a first-order delta-sigma modulator.
STATUS.locked is set after 32 cycles with abs(e) of 2 or less. A fine code
held at a rail steps the band, and saturation or a rail that a band step
cannot clear is a loss of lock, which restarts the loop cold.

.. list-table:: Frequency plan
   :header-rows: 1

   * - N (RATIO)
     - Output (GHz)
     - P (ratio_p)
     - S (ratio_s)
   * - 12
     - 3.00
     - 3 (0)
     - 0
   * - 13
     - 3.25
     - 3 (0)
     - 1
   * - 14
     - 3.50
     - 3 (0)
     - 2
   * - 15
     - 3.75
     - 3 (0)
     - 3
   * - 16
     - 4.00
     - 4 (1)
     - 0

Ports
-----

The analog top, goujon_analog in analog/goujon_analog.sp, wires the six leaf
blocks. Each block has its own supply pin, so that a block's supply current
can be measured on its own. The pins may be tied to one 0.7 V supply, as
every bench ties them to one voltage. The loads and drives in the table are
those of the transistor loop run (benches/pll/closed.sp).

.. list-table:: goujon_analog
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Load or drive in the loop run
   * - vdd_refbuf, vdd_tdc, vdd_dco, vdd_dco_buffer, vdd_prescaler45, vdd_counters
     - supply
     - 0.7 V, 5 % either way, one pin a block
     - one source each at the corner's supply
   * - vss
     - ground
     -
     -
   * - ref_in
     - input
     - 250 MHz reference
     - 50 ohm source with 50 ps edges
   * - ref_clk
     - output
     - buffered reference, the logic's clock
     - the logic's clock tree (5 fF) and the TDC
   * - dco_en
     - input
     - runs the ring when high
     - logic output, 20 ps edges
   * - band0 to band4
     - input
     - band code, band0 the LSB
     - logic outputs, 20 ps edges
   * - fine0 to fine5
     - input
     - fine code, fine0 the LSB
     - logic outputs, 20 ps edges
   * - div_rst
     - input
     - holds the counters in reset when high; it acts on the counters' own clock
     - logic output
   * - ratio_p, ratio_s0, ratio_s1
     - input
     - P = 3 + ratio_p and S = ratio_s (frequency plan)
     - logic outputs
   * - div_clk
     - output
     - divided clock, one rising edge every N DCO cycles
     - one flop input of the logic (0.5 fF)
   * - q0 to q15
     - output
     - TDC thermometer code, q0 the first tap, retimed on the falling edge of ref_clk
     - one flop input of the logic each (0.5 fF)
   * - clk_out
     - output
     - the DCO's output
     - 10 fF, the next stage's load

The logic, goujon_logic in rtl/goujon_logic.sv, runs entirely on ref_clk.
The TDC code reaches the loop filter without a register, so the fine code
leaves on the edge that takes the code and the loop latency is one cycle.

.. list-table:: goujon_logic
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk
     - input
     - clock, 250 MHz, from refbuf
   * - rst_n
     - input
     - asynchronous reset, active low
   * - tdc_q[15:0]
     - input
     - the TDC code (q0 to q15), taken on the rising edge of ref_clk
   * - div_clk
     - input
     - divided clock, counted by a Gray-coded counter and read through a synchroniser
   * - bus_write, bus_address[2:0], bus_data[7:0]
     - input
     - register write, taken on the rising edge of ref_clk when bus_write is high
   * - read_data[7:0]
     - output
     - the register at bus_address, combinational
   * - band[4:0], fine[5:0]
     - output
     - DCO codes, registered
   * - dco_en, div_rst
     - output
     - DCO enable and divider reset, registered
   * - ratio_p, ratio_s[1:0]
     - output
     - divider controls from RATIO
   * - locked
     - output
     - lock indicator, as STATUS bit 0

Registers
---------

The register port is the 8-bit bus above, synchronous to ref_clk, so the
reference must run for a write to take effect. Addresses 6 and 7 read as zero
and ignore writes. A refused value leaves its register unchanged and sets
STATUS.write_error.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Reset
     - Notes
   * - 0
     - CTRL
     - 0
     - enable
     - 0
     - 0 powers down: the ring stops and the divider is held in reset
   * -
     -
     - 1
     - override
     - 0
     - the DCO codes follow BAND and FINE, and the loop is open
   * -
     -
     - 2
     - restart
     - 0
     - a one-cycle pulse that sends the loop back through IDLE; reads as 0
   * -
     -
     - 3
     - warm start
     - 0
     - a start enters TRACK with BAND, FINE and GAIN in place of a cold start
   * - 1
     - RATIO
     - 4:0
     - N
     - 14
     - values 12 to 16; any other byte is refused. A write while running restarts cold
   * - 2
     - BAND
     - 4:0
     - band code
     - 16
     - for override and warm start; reads back the band in use
   * - 3
     - FINE
     - 5:0
     - fine code
     - 32
     - for override and warm start; reads back the fine code in use
   * - 4
     - GAIN
     - 7:0
     - gain scale in 32nds
     - 32
     - values 12 to 80 for warm start and override; other values are refused.
       Reads back the gain in use, the calibrated one after a cold start
   * - 5
     - STATUS
     - 0
     - locked
     - 0
     - read only
   * -
     -
     - 1
     - lock_lost
     - 0
     - sticky, cleared by writing 1 to this bit
   * -
     -
     - 2
     - band_fail
     - 0
     - no band reaches the target; cleared by the next start
   * -
     -
     - 3
     - cal_fail
     - 0
     - the measured gain lay outside 0.36 to 2.72 times nominal, so the
       nominal gain was kept; cleared by the next cold start
   * -
     -
     - 4
     - write_error
     - 0
     - sticky, cleared by writing 1 to this bit
   * -
     -
     - 7:5
     - state
     - 0
     - 0 IDLE, 1 SETTLE, 2 SEARCH, 3 ACQUIRE, 4 CALIBRATE, 5 TRACK, 6 OVERRIDE

Note that BAND, FINE and GAIN read back the values in use, not the values
written. Writes to BAND and FINE keep the low bits of the byte, and
reserved bits of CTRL are ignored.

Operating modes
---------------

Each sequence starts from reset or from a stopped loop (CTRL = 0) and is
written on the register bus, one write a reference cycle or slower. The
sequences are those of rtl/registers.sv and rtl/sequencer.sv, and the loop
model (model/scenarios.cpp) and the logic bench run them. Every start passes
through IDLE, so the divider is always reset first, and the DCO runs one
reference cycle before the divider is released.

.. list-table::
   :header-rows: 1

   * - Mode
     - Writes
     - Result
   * - Cold start
     - RATIO = N, then CTRL = 0x01
     - SETTLE, SEARCH, ACQUIRE, CALIBRATE and TRACK; STATUS.locked when locked.
       GAIN then reads the calibrated gain
   * - Warm start
     - RATIO = N, BAND, FINE and GAIN, then CTRL = 0x09
     - TRACK from the written codes and gain, with the wide gear for the first
       16 codes; four saturated codes among them send the loop to ACQUIRE.
       After a ratio change while running or a loss of lock, the next start
       is cold whatever CTRL says
   * - Override
     - BAND and FINE, then CTRL = 0x03; later writes to BAND and FINE take
       effect on the next cycle
     - the ring runs at the written codes with the divider released and the
       loop open (state 6). CTRL = 0x01 or 0x09 ends it with a cold or warm start
   * - Power-down
     - CTRL = 0x00
     - the ring stops (dco_en low) and the divider is held in reset; the codes
       and gain in use hold and STATUS.locked falls
   * - Power-up from stored codes
     - before the power-down read BAND, FINE and GAIN; to restart write them
       back, then CTRL = 0x09
     - a warm start from the codes in use before the power-down
   * - Ratio change
     - RATIO = M while running
     - the loop restarts cold at the new ratio
   * - Restart
     - CTRL = 0x05 (cold) or 0x0D (warm)
     - the loop restarts through IDLE

The times below are the loop model's, on the tables of each corner. A warm
start from codes read back locks in a tenth of a cold start.

.. include:: tables/modes.rst

A drift of one fine range in 40 us (2.8 % a microsecond) steps the band while
locked, but at ff the model lost lock once, because the tracking error of the
ramp takes about 6 of the fast TDC's 8 codes (design notes, "Loop filter
logic"). The same drift on the fast description is a listed miss of the logic
bench (tests/misses.txt). Such a rate lies far beyond a supply or temperature
drift. A frequency step of 0.2 % while locked also loses lock and restarts
cold.

Figures
-------

The figures of this section come from the sign-off run of commit e1aee02
(``signoff run signoff/goujon.toml``, the whole sign-off on a clean clone)
unless a table names another run. "Schematic" means ngspice on the hand-written
netlists with estimated wire loads, "model" the loop model on tables that the
model bench measures on those schematics at the same corner, and "routed
layout" the logic's OpenROAD flow. The loop bench runs the whole loop on
transistors at tt and ss. At ff its lock, spur and comparison figures come
from a settling run with the oscillator and divider behavioural (fitted to
the transistor blocks at ff) and its power from an eight-cycle run on
transistors, because the whole transistor run at ff does not fit the CPU
budget of CI (design notes, "Closed loop"). The logic's rows come from the
flow bench run of commit a279a42 (``signoff sim signoff/goujon.toml flow``,
routed layout), which times the routed logic at the kit's slow and fast cell
corners and reads its power at tt: the rows table gives the slack at the
slow corner under ss and at the fast corner under ff. Each margin is the
distance of the worst figure from the limit, in the row's unit, and a
negative margin is a missed row.

The rows of the specification:

.. include:: tables/rows.rst

The design targets of the project, held as rows of signoff/goujon.toml:

.. include:: tables/targets.rst

The power goals add the analog and logic rows:

.. include:: tables/goals.rst

Power
-----

The analog power is read in lock at N = 14 (3.5 GHz), over the last 32
reference cycles of the transistor loop run at tt (0.7 V, 25 C), with each
block on its own supply source. The per-block figures come from the loop
bench run of commit 74185a2 (``signoff sim signoff/goujon.toml loop --corner
tt``, schematic), which is commit e1aee02 with the supply split. Its total,
4.679 mW, is the sign-off run's. The logic's power, 0.402 mW, comes from
OpenSTA at tt on the routed logic, with the switching activity of the loop
model's locked run at N = 14 replayed on the routed netlist (flow bench run of
commit a279a42; design notes, "Logic flow"). The replay has no delays and
counts no glitches, so the logic's combinational part is a lower bound.

.. include:: tables/power.rst

The DCO takes almost all of the analog power, because its ring is sized for
its phase noise and fine range. The E-TSPC prescaler draws 28.5 uW at 3.5 GHz.
The total, 5.081 mW, is 16 % of the 32 mW row and 32 % of the 16 mW
stretch row.

Jitter
------

The jitter is an estimate. The model runs 400 us in lock after a cold start
at each ratio with every noise source on, seeded, and the worst ratio gives
the row. At that ratio each source then runs alone with the same seeds, and
a noiseless run gives the quantisation of the TDC and of the fine code, which
every run holds because the model cannot switch it off. The DCO's white and
flicker FM come from its impulse sensitivity and .noise at the cycle's bias
points, and the reference buffer, TDC and divider noise from .noise at their
switching points (design notes, "DCO phase noise" and "Edge noise").

Each cell gives the integrated jitter from 10 kHz to 100 MHz of the run, and
in parentheses the part beyond quantisation, the root of the difference of
squares. "Not resolved" means that the run with the source on read no more
than the noiseless run. The plan's budget (goujon architecture, "Budgets") is
given for ss.

.. include:: tables/jitter.rst

Quantisation dominates at every corner. The noiseless figure is not random
jitter. Its phase noise peaks near 16 MHz at tt, near 25 MHz at ss and near
1.3 MHz at ff (the quantisation column of the same run's phase-noise tables,
one value every tenth of a decade), where the loop's limit cycles show as
tones, and an earlier run at tt put most of the noiseless jitter in a tone at
15.47 MHz (design notes, "Noise in the model"). The random part adds 0.44 to
0.67 ps in quadrature, and its largest single parts are the DCO's white FM
and the TDC's noise.
The fine code's quantisation grows with its step at the lock code, and the
plan puts it at 3.5 to 3.9 ps for the 0.30 % step that the mismatch row
allows there. No run has measured that case.

.. image:: phase_noise.png

Lock time
---------

The cold start of the worst ratio and reference phase at each corner, by
phase of the sequencer, from the model (us). The idle column is the time from
the release of reset, through the RATIO and CTRL writes, to the first cycle
of SETTLE. The plan's budget is in reference cycles
at ss, shown in microseconds.

.. include:: tables/lock_time.rst

CALIBRATE takes 275 cycles against the plan's 128, because each of its 64
pulses is read with the half step after it, four cycles a pulse (design
notes, "Loop filter logic"). SEARCH and ACQUIRE are shorter than planned.
The worst cold start, N = 16 at ss, is drawn below from the loop model on the
ss tables of the same run (``goujon-model cold-start --ratio 16 --phase
0.375e-9``).

.. image:: lock_transient.png

DCO tuning
----------

The DCO's tuning curves under the divider's load at each corner, from the
model bench's tables of the same run. Fine 0 of every band is run, fine 63 of
bands 0, 8, 16, 24 and 31, and the carries 15 to 16, 31 to 32 and 47 to 48 of
bands 0, 16 and 31. The curve between those codes follows the table's shape,
as in the loop model, so a code not run is interpolated, not measured.

.. image:: tuning_curves.png

Spurs and sidebands
-------------------

The loop bench measures the sidebands of clk_out over the last 32 reference
cycles of its run (448 rising edges) at the reference frequency and its first
two subharmonics. The runs are noiseless, so each figure is the deterministic
sideband of the loop's code changes and of the reference's coupling, not a
noise estimate.

.. include:: tables/sidebands.rst

The subharmonic sidebands are not rows of the specification. Their level
depends on the fine code's repeating pattern in lock, which changes with
where the target falls between two fine codes, so the figures of one run
bound no other corner, ratio or temperature. The ff column comes from the
settling run's behavioural oscillator.

Area
----

The analog area is an estimate from the fin counts of the netlists, made by
``doc/plots/area.py analog``. Each FinFET is counted as a run of the kit's
7.5-track library rows (0.054 um gate pitch, 0.270 um row, half a row for
each polarity), three fins a finger, with two more gate pitches of diffusion
break and edge, as the library's inverters are drawn. A gate longer than
20 nm counts as that many 20 nm gates in series, rounded up. The estimate
holds the devices alone: routing, wells, taps, guard rings and the ideal
capacitors and resistors of the netlists are not in it, so a drawn layout will
be larger.

.. include:: tables/area.rst

The band bank's switches, FinFETs used as capacitors, hold 86490 of the
DCO's fins.

The logic's area comes from its routed layout in ASAP7 LVT cells, laid out by
the kit's OpenROAD flow and timed by OpenSTA at the kit's slow corner (SS
cells at 0.63 V and 100 C) and fast corner (FF cells at 0.77 V and 0 C) with
a 5 % derate:

.. include:: tables/logic.rst

The routed logic misses logic_setup at both corners. Its worst paths run
from tdc_q, which the TDC's retiming flops launch on the falling edge of ref,
through the loop filter's arithmetic into its fine, integrator and residue
registers, about 4 ns at the slow corner in half a reference period (design
notes, "Logic flow"). Hold, routing and the logic's power meet their rows.
The die is 48.74 by 48.74 um. The layout below, metals M1 to M6, is drawn
from the same run's routed GDS by doc/plots/logic_layout.py.

.. image:: logic_layout.png

Wire loads
----------

Every local net of the analog blocks carries 0.15 fF times passive_scale
times wire_scale, which stands in for layout: no analog block is drawn on
this kit. The wire-load study (``make wire-study``) ran every bench of the
sign-off at tt, ss and ff with wire_scale = 1 and with wire_scale = 2, on the
schematics of commit b20b64a (two ``signoff run --only spec,goals``, 18:08 to
19:27 UTC on 2026-12-21, 176 and 171 CPU-minutes). The whole table, every row
nominal against doubled with its margin, follows this section.

With doubled wire loads the DCO's range, the prescaler, the TDC's offset
under mismatch, every model row (lock time, bandwidth, peaking and the jitter
estimate) and the analog power stay met at every corner. These rows are
missed:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Doubled, tt / ss / ff
     - Nominal, tt / ss / ff
   * - dco_fine_lsb_max (%)
     - at most 0.19
     - 0.2236 / 0.2376 / 0.2167
     - 0.1853 / 0.1857 / 0.1849
   * - dco_fine_lsb_min (%)
     - at least 0.13
     - 0.1379 / 0.1292 / 0.1376
     - 0.1449 / 0.1376 / 0.1443
   * - dco_mismatch_fine_lsb_max (%)
     - at most 0.30
     - 0.3044 / 0.3496 / 0.2905
     - 0.2731 / 0.2794 / 0.2807
   * - tdc_step (ps)
     - at most 10
     - 6.74 / 10.70 / 4.64
     - 5.47 / 7.81 / 3.76

The fine array's steps grow at its carries. At tt the largest steps of band 31
are 31 to 32 (0.2236 %), 15 to 16 and 7 to 8, where the nominal run's largest is
0.1817 % and not at a carry, while the band's mean step stays at 0.164 % (0.163 % doubled). Each
fine bit's local nets carry the same wire load whatever the bit's weight, so
the load weighs more on the small drivers than on the large ones and the
binary weights lose their ratio. That reading comes from the tables of this
study alone, and no run has tested it. The mismatch row misses for the same
reason, at the major carry. The TDC's stages slow by 23 to 37 %, so its step
at ss passes 10 ps. None of these is repaired yet: each needs the fine array's
or the delay line's devices resized, which moves the DCO's range, the loop
gain and the power, so every bench would have to run again.

The loop rows are not measured with doubled loads, because the loop bench
stopped at ff. Its eight-cycle transistor run held fine codes 35 and 34 for
fewer than the three cycles each that the bench needs to measure the fine step
under load, and the bench exits on that. The figures it printed before the
stop meet their rows. At tt and ss the lock wander was 19.56 and 23.36 ps, the
reference spur -53.11 and -51.68 dBc, the model comparison 9.90 and 8.62 % and
the analog power 4.685 and 2.865 mW. At ff the settling run read 30.41 ps,
-53.78 dBc and 11.78 %, and the lock run 7.687 mW.

.. include:: wire_study.rst

Open items
----------

These parts and rows are open, as signoff/pending lists them:

- logic_setup is missed at the kit's slow and fast corners: the routed
  logic's worst setup slack is -1.894 ns at the slow corner and -0.083 ns at
  the fast one, on the paths from tdc_q into the loop filter (Area, above).
- With doubled wire loads the fine step at the carries, the DCO's mismatch
  step and the TDC step at ss miss their rows, and the loop rows are not
  measured (Wire loads, above).
- CI's CPU time is over its budget of 1.5 times that of commit e1aee02 on the
  same machine: 125.4 CPU-minutes against 54.5, 2.30 times, and 27.6 minutes
  of wall time on 8 cores (design notes, "CPU budget").
- At the crossing of ff with 125 C and 0.665 V, the largest fine step read
  0.1907 % against 0.19 %, one step of band 31 within the bench's spread. At
  the crossing of ss with passives at 0.8, the DCO's mismatch step read
  0.3013 % against 0.30 %, at one seed's major carry (design notes,
  "Crossings").

The logic bench lists two cases as misses (tests/misses.txt): a drift of one
fine range in 40 us on the fast description, up and down, loses lock
(Operating modes, above).
