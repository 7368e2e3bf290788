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
    double cpu_seconds;  // the run alone, not the writing of its streams
    long cycles;
};

// records the reference, divider and output edges for `length` seconds and
// writes them to reference.txt, divider.txt and output.txt under `out`
LongRun long_run(Session& session, double length, const std::string& out, const std::string& comment);

// the relative step from the band in use to its neighbour, at the middle code
double band_step(const Dco& dco, int band, int direction);

}  // namespace goujon
