#include "divider.hpp"

namespace goujon {

Divider::Divider(const DividerTable& table, const DividerOptions& options)
    : table_(table), options_(options), noise_(options.noise, options.seed) {}

void Divider::set_ratio(bool ratio_p, int ratio_s) {
    next_p_ = ratio_p ? 4 : 3;
    next_s_ = ratio_s;
}

void Divider::load() {
    p_ = next_p_;
    s_ = next_s_;
}

void Divider::hold() {
    held_ = true;
    count_ = 0;
    fall_at_ = 0;
}

void Divider::release(double time) {
    if (!held_) return;
    held_ = false;
    armed_from_ = time + options_.release_delay;
    count_ = 0;
    fall_at_ = 0;
    load();
}

Divider::Action Divider::clock(double time) {
    if (held_ || time <= armed_from_) return Action::none;

    ++count_;
    if (count_ == fall_at_) {
        fall_at_ = 0;
        return Action::fall;
    }
    if (count_ == ratio()) {
        count_ = 0;
        load();
        fall_at_ = high_cycles(s_);
        return Action::rise;
    }
    return Action::none;
}

}  // namespace goujon
