#pragma once

#include "session.hpp"

#include <string>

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

// the reference, divider and output edges of `length` seconds
LongRun long_run(Session& session, double length);

// f(b, 63) / f(b, 0) - 1
double fine_range(const Dco& dco, int band);

}  // namespace goujon
