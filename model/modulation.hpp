#pragma once

#include "session.hpp"

#include <string>
#include <vector>

namespace goujon {

struct SweepOptions {
    double amplitude = 15e-12;  // peak reference phase modulation as time, s
    long settle_cycles = 500;   // after each change of tone, and at least settle_periods
    double settle_periods = 3;
    long measure_cycles = 2000; // recorded, and at least measure_periods
    double measure_periods = 16;
    std::vector<double> frequencies{0.5e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6,
                                    10e6, 12e6, 16e6, 20e6, 25e6, 32e6, 40e6, 50e6};
    std::string out;  // when set, each tone's streams go to reference_FkHz.txt and output_FkHz.txt there
};

struct Point {
    double frequency;
    double gain_db;  // output time error over the reference's
};

struct Response {
    std::vector<Point> points;  // in frequency order
    double bandwidth = 0;       // Hz, where the gain last falls through -3 dB
    double peaking_db = 0;      // largest gain measured
    double peak_frequency = 0;
};

// one tone of reference phase modulation, settled, then recorded and measured
double measure_tone(Session& session, const SweepOptions& options, double frequency);

// the grid, then two more tones beside the largest gain and two bisections of
// the -3 dB crossing, which is read between its neighbours linearly in dB
// against log f
Response modulation_sweep(Session& session, const SweepOptions& options);

}  // namespace goujon
