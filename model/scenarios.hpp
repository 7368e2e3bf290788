#pragma once

#include "session.hpp"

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

}  // namespace goujon
