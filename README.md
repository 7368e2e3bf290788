# goujon

goujon is an all-digital PLL IP that synthesises 3.0 to 4.0 GHz in 250 MHz
steps (N = 12 to 16) from a 250 MHz reference, for the clock of a low-voltage
transceiver. It is designed in ASAP7 low-threshold FinFETs at 0.7 V (5 % either
way) from -40 to 125 C. The analog blocks are hand-written SPICE subcircuits,
the logic is synthesisable SystemVerilog, and the whole loop is simulated on
transistors in ngspice with the logic co-simulated through d_cosim. An
event-driven loop model in C++17 runs the Verilated logic against tables that
the benches characterise at each corner, for lock time, bandwidth and peaking.
The logic searches the DCO's band, acquires phase, calibrates its own loop gain
and tracks with a proportional-integral filter.

```
 ref_in ──► refbuf ──ref_clk──┬──────────────────────► logic (ref_clk domain)
 (50 Ω)                       │                          sequencer, band search,
                              ▼                          loop filter, gain
                   ┌──────► tdc ──tdc_q[15:0]──────────► calibration, lock detect,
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
```

## Results

Every figure below but the routed logic's comes from the sign-off run of
commit ab6e85f (`signoff run signoff/goujon.toml`, which CI ends with, on a
clean clone) on the schematic: no analog layout is drawn on this kit. The
routed logic's timing, area and power come from the flow bench run of commit
a279a42 (`signoff sim signoff/goujon.toml flow`; design notes, "Logic flow").
Random jitter and phase noise are estimates
from device noise and impulse sensitivities, made by the model from tables
the model bench measures; the loop rows are noiseless transistor runs, so
none of them is a random-jitter figure. Rows not met yet, and every part not
built yet, are listed in [signoff/pending](signoff/pending).

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| DCO lowest frequency, band 0 fine 0 (GHz) | 1.959 | 1.437 | 2.555 | at most 3.0 | dco bench |
| DCO highest frequency, band 31 fine 63 (GHz) | 6.234 | 4.202 | 9.224 | at least 4.0 | dco bench |
| Least overlap of adjacent bands (%) | 44.3 | 51.1 | 32.9 | at least 25 | dco bench |
| Least fine range of a band (%) | 10.88 | 10.82 | 10.91 | at least 10.5 | dco bench |
| Fine step, least / most, bands 0 and 31 (%) | 0.145 / 0.185 | 0.138 / 0.186 | 0.144 / 0.185 | 0.13 to 0.19 | dco bench |
| Prescaler and counter miscounts, -40 / 25 / 125 C | 0 | 0 | 0 | 0 | prescaler bench |
| Prescaler headroom over the fastest band (%) | 25 | 25 | 25 | at least 0 | prescaler bench (25 is the sweep's top) |
| TDC step (ps) | 5.47 | 7.81 | 3.76 | at most 10 | tdc bench |
| TDC offset, no mismatch (ps) | -2.44 | 0.93 | -0.11 | | tdc bench |
| TDC code, divider 1 ns early / late | 16 / 0 | 16 / 0 | 16 / 0 | 16 / 0 | tdc bench |
| TDC offset over 25 mismatch seeds, worst magnitude (ps) | 3.50 | 3.72 | 2.67 | at most 15 | tdc_mismatch bench |
| DCO fine code over 25 mismatch seeds: backsteps, largest step (%) | 0, 0.273 | 0, 0.279 | 0, 0.281 | 0, at most 0.30 | dco_mismatch bench |
| Lock time from reset, worst ratio and phase (us) | 3.446 | 3.654 | 3.294 | at most 5 | model bench |
| Bandwidth after calibration, least / most (MHz) | 5.11 / 5.65 | 5.47 / 5.68 | 5.28 / 5.58 | 4 to 8 | model bench |
| Peaking after calibration, worst (dB) | 1.32 | 1.18 | 1.28 | at most 2 | model bench |
| Random jitter, 10 kHz to 100 MHz, worst ratio (ps, estimate) | 1.91 | 1.85 | 2.05 | at most 5 | model bench |
| Quantisation jitter, noiseless, 10 kHz to 100 MHz (ps) | 1.81 | 1.72 | 2.00 | | model bench |
| DCO free-running L(f) at 1 / 10 MHz (dBc/Hz, estimate) | -100.9 / -122.8 | -98.4 / -119.5 | -102.8 / -125.3 | | model bench |
| DCO flicker corner (kHz, estimate) | 620 | 345 | 949 | | model bench |
| Edge noise, refbuf / TDC / divider (fs rms, estimate) | 120 / 537 / 393 | 159 / 834 / 601 | 89 / 347 / 257 | | model bench |
| Lock wander on transistors, last 32 of 36 cycles (ps) | 19.57 | 23.70 | 29.13 (settling run) | at most 50 | loop bench |
| Reference spur at 250 MHz (dBc) | -53.77 | -51.94 | -52.27 (settling run) | at most -35 | loop bench |
| Model against transistors after a phase step, rms (% of the step) | 16.54 | 7.96 | 11.74 (settling run) | at most 20 | loop bench |
| Analog power in lock (mW) | 4.679 | 2.857 | 7.680 (eight-cycle run) | at most 32 (tt) | loop bench |
| Logic bench failures, reset unknowns | 0, 0 | | | 0, 0 | logic bench (RTL, run once); two drift cases on the fast description are listed misses in tests/misses.txt |
| Routed logic, worst setup slack at the kit's slow / fast cells (ns) | | -1.894 (slow) | -0.083 (fast) | at least 0: missed | flow bench of commit a279a42, routed layout |
| Routed logic, worst hold slack at the kit's slow / fast cells (ns) | | 0.039 (slow) | 0.023 (fast) | at least 0 | flow bench of commit a279a42, routed layout |
| Routed logic: routing violations, cell area (um2), power at tt (mW) | 0, 968.29, 0.402 | | | 0, -, at most 32 | flow bench of commit a279a42, routed layout |

The model figures come from the C++ loop model running the Verilated logic
against tables that the model bench characterises on transistors at each
corner, with the DCO's frequency noise from charge kicks and .noise at the
cycle's bias points and the other blocks' edge noise from .noise at their
switching points. The jitter is the worst ratio's 400 us locked run with every
source on; quantisation of the TDC and of the fine code dominates it, and its
phase noise by source is [doc/phase_noise.png](doc/phase_noise.png). The loop
figures come from one transistor run at tt and ss, warm started with the fine
code one LSB low and the divider five TDC steps early; at ff the wander, the
spur and the comparison are from the two-run form's settling run (oscillator
and divider behavioural) and the power from its eight-cycle transistor run. At
half the maximum time step (3 ps) the tt run found the next fine code and gain
and its wander was 26.09 ps, so these figures carry 7 to 15 ps of numerical
spread. At the crossings of the corners two fine-step rows miss by about a
bench's spread (design notes, "Crossings"). With the wire loads doubled, the
fine step at the carries, the mismatch row and the TDC step at ss are missed
([doc/datasheet.rst](doc/datasheet.rst), "Wire loads"). The routed logic
misses setup at both of the kit's cell corners, on the paths from the TDC's
falling-edge retiming flops through the loop filter's arithmetic (design
notes, "Logic flow"). These, and the CI's CPU budget, are open in the pending
list. How each figure was made, and every
failure met on the way, is in [doc/notes.rst](doc/notes.rst); the plan's
review and the cases found since are in
[doc/design_review.rst](doc/design_review.rst).

## Use

The main job, the closed loop on transistors at the typical corner:

    make loop

The tests of the logic, the loop model and the measurement programs:

    make test

CI then runs the whole sign-off, `signoff run signoff/goujon.toml`. The loop
model runs on its own once built (`make model`), for example
`build/bin/goujon-model cold-start --ratio 14 --tables DIR` on the tables a
model bench leaves in its run folder. Its `figures` command also needs the DCO
and edge noise tables there, and writes the phase noise by source, which
`doc/plots/phase_noise.py` draws (it needs matplotlib, which nothing else
uses). `make tables` writes the sizing tables,
`make synth-logic` synthesises the logic with Yosys, `make flow` runs it
through the kit's OpenROAD flow and its sign-off timing and power into
build/flow (the flow bench's script, flow/run.sh), `make dco-mismatch` runs
the dco's mismatch bench at one corner (`CORNER=tt` unless given) and
`make loop-half-step` the tt loop at half its time step. Two studies run outside CI:
`make wire-study` reruns every bench with doubled wire loads into
doc/wire_study.rst, and `make crossings` runs the block benches at the crossings
of the corners into doc/notes.rst.

## Tools

The project needs ngspice 45 with its XSPICE code models and d_cosim, the
ASAP7 kit under `$PDK_ROOT` (BSIM-CMG compiled for OSDI), Icarus Verilog 13,
Verilator 5, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under
`$FLOW_HOME`, g++ with C++17, GNU make, and `signoff`, the project's
sign-off tool. `signoff run signoff/goujon.toml` runs every bench at the tt,
ss and ff corners and judges each figure against the specification's limits
in signoff/goujon.limits.toml. Only a run that ends in SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the sources

| folder | contents |
|---|---|
| analog/ | one subcircuit a block, and goujon_analog.sp, which wires them |
| rtl/ | the logic, one module a file, and the d_cosim wrapper goujon_cosim.sv |
| tb/ | logic testbenches and the co-simulation smoke deck |
| model/ | the C++ loop model around the Verilated logic |
| model/measure/ | C++ edge-stream measurements (jitter, spur, transfer) and the benches' readers |
| benches/ | ngspice benches, the model and loop bench's script and decks, the logic bench |
| sizing/ | the gm/ID and inverter-delay table decks |
| tests/ | test cases, their generators and the list of known misses |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| studies/ | the scripts of the wire-load study and the crossings |
| doc/ | the datasheet, the wire-load table, design notes, the design review and the phase-noise plot with its script |
