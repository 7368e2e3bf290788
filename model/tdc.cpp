#include "tdc.hpp"

#include <algorithm>

namespace goujon {

void Waveform::add(double time, bool level) {
    edges_.push_back({time, level});
    if (edges_.size() > 16) edges_.pop_front();
}

bool Waveform::level(double time) const {
    for (auto edge = edges_.rbegin(); edge != edges_.rend(); ++edge)
        if (edge->time <= time) return edge->level;
    return false;
}

Tdc::Tdc(const TdcTable& table, const TdcOptions& options) : table_(table), noise_(options.noise, options.seed) {}

double Tdc::settled(double reference_time, double noise) const {
    return std::max(reference_time, reference_time + noise - table_.lead[0]);
}

std::uint16_t Tdc::sample(double reference_time, double noise, const Waveform& divider) const {
    std::uint16_t word = 0;
    for (int k = 0; k < tap_count; ++k)
        if (divider.level(reference_time + noise - table_.lead[k])) word |= std::uint16_t(1u << k);
    return word;
}

int Tdc::code(double lead, double width) const {
    int count = 0;
    for (double tap : table_.lead)
        if (tap <= lead && lead < tap + width) ++count;
    return count;
}

int ones(std::uint16_t word) {
    int count = 0;
    for (; word; word &= word - 1) ++count;
    return count;
}

}  // namespace goujon
