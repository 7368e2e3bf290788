#pragma once

#include "noise.hpp"

#include <cstdint>

namespace goujon {

struct ReferenceOptions {
    double period = 4e-9;
    double modulation_amplitude = 0;  // s, peak phase modulation as time
    double modulation_frequency = 0;  // Hz
    double noise = 0;                 // s rms on every edge, white
    long step_edge = -1;              // every rising edge from this one on moves by step_time
    double step_time = 0;             // s, positive later
    std::uint64_t seed = 1;
};

// rising edge k at (k + 1) T plus the modulation, the noise and any phase
// step, the falling edge half a period after it
class Reference {
public:
    explicit Reference(const ReferenceOptions& options);

    double rise(long k);
    double fall(long k) { return rise(k) + options_.period / 2; }

    // the modulation's phase counts from `from`, so a new tone starts at zero
    void modulate(double amplitude, double frequency, double from);

    double period() const { return options_.period; }

private:
    ReferenceOptions options_;
    double modulation_start_ = 0;
    Gaussian noise_;
    long drawn_ = -1;
    double jitter_ = 0;
};

}  // namespace goujon
