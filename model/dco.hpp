#pragma once

#include "noise.hpp"
#include "tables.hpp"

#include <cstdint>
#include <limits>
#include <vector>

namespace goujon {

struct DcoOptions {
    double code_delay = 100e-12;  // from the ref_clk edge to the new frequency, s
    double start_delay = 100e-12; // from the ref_clk edge that raises dco_en to phase zero, s
    double white_fm = 0;          // h0 of S_y(f) = h0 + h_-1/f, 1/Hz
    double flicker_fm = 0;        // h_-1, dimensionless
    double settling = 0;          // relative frequency gained from a start, exponentially
    double settling_time = 0;     // its time constant, s
    double table_age = 0;         // time after a start at which the table's frequencies hold, s
    std::uint64_t seed = 2;
};

// Phase, in cycles, advances by the integral of the frequency; a rising edge
// falls at every whole cycle. Frequency noise and drift are drawn once a
// cycle, as a fractional deviation held for that cycle.
class Dco {
public:
    Dco(const DcoTable& table, const DcoOptions& options);

    double frequency(int band, int fine) const;

    void set_code(double time, int band, int fine);
    void start(double time);
    void stop(double time);
    void drift(double time, double rate);  // relative frequency change per second, from `time`
    void step(double time, double relative);  // a lasting frequency change, from the next cycle

    double next_edge() const { return next_edge_; }

    // steps past the next edge and returns its time
    double edge();

private:
    void advance(double time);
    void draw();
    double deviation();

    const DcoTable& table_;
    DcoOptions options_;
    int band_ = 16;
    int fine_ = 32;
    bool running_ = false;
    double mark_ = 0;              // time at which phase_ holds
    double phase_ = 0;             // cycles since the last edge
    double cycle_frequency_ = 1;   // frequency for the cycle in progress, with noise and drift
    double next_edge_ = std::numeric_limits<double>::infinity();
    double drift_level_ = 0;
    double drift_rate_ = 0;
    double drift_from_ = 0;
    double started_at_ = 0;
    double noise_ = 0;

    Gaussian white_;
    struct Pole {
        double corner;
        double state;
        double decay;       // a cycle's, for a pole drawn every cycle
        double innovation;
        double hold;        // s between draws, zero for every cycle
        double drawn_at;    // s
    };
    std::vector<Pole> poles_;
    double stepped_at_ = 0;
    Gaussian flicker_;
    double pole_sigma_ = 0;
};

}  // namespace goujon
