#pragma once

#include "session.hpp"

#include <cstdio>
#include <string>
#include <vector>

namespace goujon {

struct Codes {
    int band;
    int fine;
    int gain;
};

constexpr int ctrl_enable = 1;
constexpr int ctrl_warm_start = 9;

// The DCO's start and the divider's release both wait `phase` longer, which
// moves the whole DCO side against the reference by that much. A start delay
// alone would move the divider only within one DCO period, because the
// divider counts from the first DCO edge after its release.
LoopOptions at_phase(LoopOptions options, double phase);

// the band and fine code nearest ratio times the reference, from the table
Codes nearest_codes(const Dco& dco, double target);

// reset, RATIO, then CTRL = enable; runs until locked, at most `cycles`
void cold_start(Session& session, int ratio, long cycles);

// reset, RATIO, BAND, FINE, GAIN, then CTRL = enable and warm start
void warm_start(Session& session, int ratio, const Codes& codes, long cycles);

// BAND, FINE and GAIN as the logic reads them back
Codes stored_codes(Session& session);

// CTRL = 0 for `off` cycles, the codes written back, then a warm start
void restart_warm(Session& session, const Codes& codes, long off, long cycles);

// RATIO written while running; the record restarts at the write
void change_ratio(Session& session, int ratio, long cycles);

// the DCO drifts at `rate` (relative, per second) for `cycles`, then holds
void drift(Session& session, double rate, long cycles);

struct LongRun {
    double cpu_seconds;  // the run alone
    long cycles;
    EdgeStream reference;
    EdgeStream divider;
    EdgeStream output;

    // reference.txt, divider.txt and output.txt under `out`
    void write(const std::string& out, const std::string& comment) const;
};

// the DCO's frequency moves by `relative` and stays there
void frequency_step(Session& session, double relative);

// what the outputs did while powered down, from the first cycle with dco_en low
struct PowerDown {
    long stop_cycles = -1;       // cycles from the CTRL write to dco_en low
    long cycles = 0;
    long dco_enabled = 0;        // cycles with dco_en high
    long divider_released = 0;   // cycles with div_rst low
    long code_changes = 0;       // cycles whose band or fine differ from the first
    long locked = 0;             // cycles with locked high
    long output_edges = 0;       // DCO edges
    long divider_edges = 0;      // div_clk rises
    int state = -1;              // from STATUS at the end
};

// CTRL = 0, then `cycles` cycles powered down
PowerDown power_down(Session& session, long cycles);

// The transistor run's start on the model: a warm start with `codes`, the
// reference edge nearest the first compared divider edge (the first after
// half a period from the release) and every later one moved so that this
// divider edge leads by `lead`, then `cycles` cycles from the release.
struct PhaseStep {
    double first_lead = 0;      // s, positive when the divider is early
    double wander = 0;          // peak-to-peak lead of the last `last` edges, s
    long edges = 0;             // divider edges compared in the run
    std::vector<double> times;  // of every compared edge, s
    std::vector<double> leads;  // of every compared edge, s
    Record record;
};

// With `hold_band` at zero or above, the run fails as soon as the logic's
// band leaves it after the warm start's CTRL write.
PhaseStep phase_step(const Tables& tables, const LoopOptions& options, int ratio, const Codes& codes,
                     double lead, long cycles, int last, std::FILE* trace = nullptr, int hold_band = -1);

// the reference, divider and output edges of `length` seconds
LongRun long_run(Session& session, double length);

// f(b, 63) / f(b, 0) - 1
double fine_range(const Dco& dco, int band);

}  // namespace goujon
