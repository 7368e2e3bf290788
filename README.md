# goujon

goujon is an all-digital PLL IP that synthesises 3.0 to 4.0 GHz in 250 MHz
steps (N = 12 to 16) from a 250 MHz reference, for the clock of a low-voltage
transceiver. It is designed in ASAP7 low-threshold FinFETs at 0.7 V (5 % either
way) from -40 to 125 C. The analog blocks are hand-written SPICE subcircuits,
the logic is SystemVerilog, and the whole loop is simulated on transistors in
ngspice with the logic co-simulated through d_cosim. Its distinctive block is
an extended true-single-phase-clock (E-TSPC) 4/5 prescaler that runs at the
full DCO rate from 0.7 V.

```
 ref_in ──► refbuf ──ref_clk──┬──────────────────────► logic (ref_clk domain)
 (50 Ω)                       │                          loop filter, registers
                              ▼                            │        │
                   ┌──────► tdc ──tdc_q[15:0]──────────────┘        │ band[4:0], fine[5:0],
                   │      (16 stages, TSPC samplers,               │ dco_en, div_rst, p, s[1:0]
                   │       falling-edge retiming)                  ▼
               div_clk                                      dco (3-stage ring, 5-bit
                   │                                        switched-FinFET bank,
                   │                                        6-bit tri-state fine array)
                   │                                               │
                   └── counters ◄── prescaler45 ◄── dco_buffer ────┴──► clk_out (10 fF)
                      (P, S TSPC)   (E-TSPC 4/5)
```

## Results

Every figure below is from a schematic simulation (no layout is drawn on this
kit) and names the run that made it. Rows not met yet, and every part not
built yet, are listed in [signoff/pending](signoff/pending).

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| DCO lowest frequency, band 0 fine 0 (GHz) | 1.945 | 1.349 | 2.634 | at most 3.0 | dco bench, schematic |
| DCO highest frequency, band 31 fine 63 (GHz) | 6.329 | 4.417 | 9.038 | at least 4.0 | dco bench, schematic |
| Least overlap of adjacent bands (%) | 61.1 | 64.2 | 52.1 | at least 25 | dco bench, schematic |
| Least fine range of a band (%) | 14.7 | 15.6 | 13.7 | at least 10.5 (plan) | dco bench, schematic |
| DCO power near 3.5 GHz (3.45, 3.57, 3.52 GHz) (mW) | 4.04 | 2.48 | 6.72 | | dco bench, schematic |
| Prescaler and counter miscounts, -40/25/125 C | 0 | 0 | 0 | 0 | prescaler bench, schematic |
| Prescaler headroom over the fastest band (%) | at least 25 | at least 25 | at least 25 | at least 0 | prescaler bench, schematic (25 is the sweep's top) |
| TDC step (ps) | 5.14 | 8.25 | 3.75 | at most 10 (plan) | tdc bench, schematic |
| TDC offset (ps) | 1.40 | -3.17 | -0.09 | | tdc bench, schematic |
| TDC code, divider 1 ns early / late | 16 / 0 | 16 / 0 | 16 / 0 | 16 / 0 | tdc bench, schematic |
| Lock wander, last 32 of 40 cycles (ps) | 32.98 | 33.97 | 11.25 | at most 50 | loop bench, schematic |
| Analog power in lock (mW) | 3.898 | 2.364 | 6.447 | at most 32 (tt) | loop bench, schematic |

The loop figures come from one transistor run at each corner, warm-started
with the fine code one LSB low and five TDC steps of phase error; they are
noiseless runs, so they say nothing of random jitter. A tighter solver
tolerance moved the tt figure to 21.70 ps, so the wander carries about 11 ps
of numerical uncertainty. The jitter, bandwidth,
peaking, lock time and spur rows need the C++ loop model, which is not built
yet; they stand in the pending list with the logic's flow and power. How each
figure was made, and every failure met on the way, is in
[doc/notes.rst](doc/notes.rst); the plan's review and the cases found since are
in [doc/design_review.rst](doc/design_review.rst).

## Use

The main job, the closed loop on transistors at the typical corner:

    make loop

The tests, ending with the whole sign-off:

    make test

`make tables` writes the sizing tables, and `make synth-logic` synthesises
the logic with Yosys.

## Tools

The project needs ngspice 45 with its XSPICE code models and d_cosim, the
ASAP7 kit under `$PDK_ROOT` (BSIM-CMG compiled for OSDI), Icarus Verilog 13,
Verilator 5, g++ with C++17, GNU make, and `signoff`, the project's sign-off
tool. `signoff run signoff/goujon.toml` runs every bench at the tt, ss and ff
corners and judges each figure against the specification's limits in
signoff/goujon.limits.toml. Only a run that ends in SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the sources

| folder | contents |
|---|---|
| analog/ | one subcircuit a block, and goujon_analog.sp, which wires them |
| rtl/ | the logic, and the d_cosim wrapper goujon_cosim.sv |
| tb/ | logic testbenches and the co-simulation smoke deck |
| benches/ | ngspice benches and the loop bench's script and decks |
| model/measure/ | C++ measurement programs that the benches call |
| sizing/ | the gm/ID and inverter-delay table decks |
| tests/ | measurement test cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |
