#include "dco.hpp"

#include <cmath>

namespace goujon {

namespace {

// flicker FM as a sum of first-order processes, two corners a decade from
// 100 Hz to 1 GHz; equal variances give S_y = variance / (f ln r) between them
constexpr double lowest_corner = 100;
constexpr double corner_ratio = 3.1622776601683795;
constexpr int corner_count = 15;

// A pole with its corner under 2 MHz is drawn again only once 1/(1000 f_c)
// has passed, exactly for the time since its last draw, and held between
// draws. The hold adds under 1 % to S_y and saves about half of the draws.
constexpr double every_cycle_corner = 2e6;
constexpr double hold_fraction = 1e-3;

}  // namespace

Dco::Dco(const DcoTable& table, const DcoOptions& options)
    : table_(table), options_(options), white_(1, options.seed), flicker_(1, options.seed + 1) {
    if (options_.flicker_fm > 0) {
        pole_sigma_ = std::sqrt(options_.flicker_fm * std::log(corner_ratio));
        double corner = lowest_corner;
        for (int i = 0; i < corner_count; ++i, corner *= corner_ratio) {
            double hold = corner < every_cycle_corner ? hold_fraction / corner : 0;
            poles_.push_back({corner, pole_sigma_ * flicker_(), 0, 0, hold, 0});
        }
    }
}

double Dco::frequency(int band, int fine) const {
    double f0 = table_.low[band];
    double f63 = table_.high[band];
    return f0 + (f63 - f0) * table_.shape(band, fine);
}

void Dco::advance(double time) {
    if (running_) phase_ += cycle_frequency_ * (time - mark_);
    mark_ = time;
}

double Dco::deviation() {
    double drift = drift_level_ + drift_rate_ * (mark_ - drift_from_);
    if (options_.settling_time > 0)
        drift += options_.settling * (std::exp(-options_.table_age / options_.settling_time) -
                                      std::exp(-(mark_ - started_at_) / options_.settling_time));
    return (1 + drift) * (1 + noise_);
}

void Dco::set_code(double time, int band, int fine) {
    advance(time);
    band_ = band;
    fine_ = fine;
    if (!running_) return;
    cycle_frequency_ = frequency(band_, fine_) * deviation();
    next_edge_ = mark_ + (1 - phase_) / cycle_frequency_;
}

void Dco::start(double time) {
    if (running_) return;
    running_ = true;
    mark_ = time;
    started_at_ = time;
    phase_ = 0;
    draw();
}

void Dco::stop(double time) {
    advance(time);
    running_ = false;
    next_edge_ = std::numeric_limits<double>::infinity();
}

// the drift reached so far is kept, and the new rate acts from the next cycle
void Dco::drift(double time, double rate) {
    drift_level_ += drift_rate_ * (time - drift_from_);
    drift_rate_ = rate;
    drift_from_ = time;
}

void Dco::step(double time, double relative) {
    drift(time, drift_rate_);
    drift_level_ += relative;
}

double Dco::edge() {
    double time = next_edge_;
    mark_ = time;
    phase_ = 0;
    draw();
    return time;
}

// white FM averaged over one cycle has variance h0 f / 2; a pole drawn every
// cycle is stepped by one cycle of the nominal frequency
void Dco::draw() {
    double nominal = frequency(band_, fine_);
    double y = 0;
    if (options_.white_fm > 0) y += white_() * std::sqrt(options_.white_fm * nominal / 2);
    if (!poles_.empty() && nominal != stepped_at_) {
        stepped_at_ = nominal;
        for (auto& pole : poles_) {
            if (pole.hold > 0) continue;
            pole.decay = std::exp(-2 * M_PI * pole.corner / nominal);
            pole.innovation = pole_sigma_ * std::sqrt(1 - pole.decay * pole.decay);
        }
    }
    for (auto& pole : poles_) {
        if (pole.hold == 0) {
            pole.state = pole.decay * pole.state + pole.innovation * flicker_();
        } else if (mark_ - pole.drawn_at >= pole.hold) {
            double decay = std::exp(-2 * M_PI * pole.corner * (mark_ - pole.drawn_at));
            pole.state = decay * pole.state + pole_sigma_ * std::sqrt(1 - decay * decay) * flicker_();
            pole.drawn_at = mark_;
        }
        y += pole.state;
    }
    noise_ = y;
    cycle_frequency_ = nominal * deviation();
    next_edge_ = mark_ + (1 - phase_) / cycle_frequency_;
}

}  // namespace goujon
