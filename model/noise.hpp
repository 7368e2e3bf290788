#pragma once

#include <cstdint>
#include <random>

namespace goujon {

// seeded white Gaussian source; a zero sigma draws nothing
class Gaussian {
public:
    Gaussian(double sigma, std::uint64_t seed) : sigma_(sigma), engine_(seed) {}

    double operator()() { return sigma_ == 0 ? 0.0 : sigma_ * normal_(engine_); }

private:
    double sigma_;
    std::mt19937_64 engine_;
    std::normal_distribution<double> normal_;
};

}  // namespace goujon
