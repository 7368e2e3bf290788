#pragma once

#include "noise.hpp"
#include "tables.hpp"

#include <cstdint>
#include <deque>

namespace goujon {

struct TdcOptions {
    double noise = 0;  // s rms on every sampled lead, white
    std::uint64_t seed = 3;
};

// recent edges of div_clk, low before the first
class Waveform {
public:
    void add(double time, bool level);
    bool level(double time) const;
    bool high() const { return !edges_.empty() && edges_.back().level; }

private:
    struct Edge {
        double time;
        bool level;
    };
    std::deque<Edge> edges_;
};

// Tap k reads div_clk as it was lead_k before the reference edge, so the
// word counts the taps with lead_k <= lead < lead_k + width for a pulse that
// rose lead before the reference and lasted width.
class Tdc {
public:
    Tdc(const TdcTable& table, const TdcOptions& options);

    double draw() { return noise_(); }

    // when every tap's sample is known: the latest is tap 1's
    double settled(double reference_time, double noise) const;

    std::uint16_t sample(double reference_time, double noise, const Waveform& divider) const;
    int code(double lead, double width) const;

private:
    const TdcTable& table_;
    Gaussian noise_;
};

int ones(std::uint16_t word);

}  // namespace goujon
