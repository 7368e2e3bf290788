#include "reference.hpp"

#include <cmath>
#include <stdexcept>

namespace goujon {

Reference::Reference(const ReferenceOptions& options) : options_(options), noise_(options.noise, options.seed) {}

double Reference::rise(long k) {
    if (k < drawn_) throw std::logic_error("reference edges must be asked for in order");
    if (k > drawn_) {
        jitter_ = noise_();
        drawn_ = k;
    }

    double ideal = double(k + 1) * options_.period;
    double modulation = 0;
    if (options_.modulation_amplitude != 0)
        modulation = options_.modulation_amplitude *
                     std::sin(2 * M_PI * options_.modulation_frequency * (ideal - modulation_start_));
    double step = options_.step_edge >= 0 && k >= options_.step_edge ? options_.step_time : 0;
    return ideal + modulation + jitter_ + step;
}

void Reference::modulate(double amplitude, double frequency, double from) {
    options_.modulation_amplitude = amplitude;
    options_.modulation_frequency = frequency;
    modulation_start_ = from;
}

}  // namespace goujon
