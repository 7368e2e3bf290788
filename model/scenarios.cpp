#include "scenarios.hpp"

#include <cmath>

namespace goujon {

// the band judged at the middle fine code, then the nearest code in it
Codes nearest_codes(const Dco& dco, double target) {
    Codes best{0, 0, 32};
    for (int band = 1; band < band_count; ++band)
        if (std::abs(dco.frequency(band, 32) - target) < std::abs(dco.frequency(best.band, 32) - target))
            best.band = band;
    for (int fine = 1; fine < fine_count; ++fine)
        if (std::abs(dco.frequency(best.band, fine) - target) < std::abs(dco.frequency(best.band, best.fine) - target))
            best.fine = fine;
    return best;
}

void cold_start(Session& session, int ratio, long cycles) {
    session.reset();
    session.write(RATIO, ratio);
    session.write(CTRL, ctrl_enable);
    session.run_until_locked(cycles);
}

void warm_start(Session& session, int ratio, const Codes& codes, long cycles) {
    session.reset();
    session.write(RATIO, ratio);
    session.write(BAND, codes.band);
    session.write(FINE, codes.fine);
    session.write(GAIN, codes.gain);
    session.write(CTRL, ctrl_warm_start);
    session.run_until_locked(cycles);
}

Codes stored_codes(Session& session) {
    return {session.read(BAND), session.read(FINE), session.read(GAIN)};
}

void restart_warm(Session& session, const Codes& codes, long off, long cycles) {
    session.write(CTRL, 0);
    session.run(off);
    session.restart_record();
    session.write(BAND, codes.band);
    session.write(FINE, codes.fine);
    session.write(GAIN, codes.gain);
    session.write(CTRL, ctrl_warm_start);
    session.run_until_locked(cycles);
}

}  // namespace goujon
