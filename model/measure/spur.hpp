#pragma once

#include "edges.hpp"

#include <cmath>
#include <vector>

namespace measure {

// A time-error tone of amplitude a at offset f phase-modulates the carrier f_c by
// beta = 2 pi f_c a, which puts beta / 2 of the carrier into each sideband.
inline double spur_dbc(const std::vector<double>& edges, double offset_hz) {
    ToneFit tone = fit_tone(edges, offset_hz);
    double beta = 2 * kPi * tone.amplitude_s / tone.period_s;
    if (!(beta > 0)) throw RecordError("no time error at " + format(offset_hz) + " Hz");
    return 20 * std::log10(beta / 2);
}

}  // namespace measure
