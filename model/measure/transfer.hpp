#pragma once

#include "edges.hpp"

#include <cmath>
#include <vector>

namespace measure {

// Each stream is fitted on its own edges, so the output may run at N times the reference's rate.
inline double transfer_db(const std::vector<double>& ref, const std::vector<double>& out, double freq_hz) {
    double input = fit_tone(ref, freq_hz).amplitude_s;
    double output = fit_tone(out, freq_hz).amplitude_s;
    if (!(input > 0)) throw RecordError("reference has no time error at " + format(freq_hz) + " Hz");
    if (!(output > 0)) throw RecordError("output has no time error at " + format(freq_hz) + " Hz");
    return 20 * std::log10(output / input);
}

}  // namespace measure
