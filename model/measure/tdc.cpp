#include "table.hpp"
#include "thermometer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace {

using measure::bits;
using measure::Sample;
using measure::whole;

constexpr double saturation_ps = 500;

// Worst delay from a falling ref edge to a retimed bit. Every bit must change after
// every listed edge, so a missing row is a stuck bit.
double worst_clk_to_q(const std::string& path) {
    std::set<std::pair<int, int>> seen;
    std::set<int> edges;
    double worst = 0;
    for (const auto& row : measure::read_table(path, 3)) {
        int edge = whole(row[0], 1, 1000, "edge");
        int bit = whole(row[1], 0, bits - 1, "bit");
        if (!(row[2] > 0)) throw std::runtime_error("not a valid delay: " + std::to_string(row[2]));
        if (!seen.insert({edge, bit}).second)
            throw std::runtime_error("bit " + std::to_string(bit) + " listed twice after edge " +
                                     std::to_string(edge));
        edges.insert(edge);
        worst = std::max(worst, row[2]);
    }
    for (int edge : edges)
        for (int bit = 0; bit < bits; ++bit)
            if (seen.count({edge, bit}) == 0)
                throw std::runtime_error("bit " + std::to_string(bit) + " did not change after edge " +
                                         std::to_string(edge));
    return worst;
}

std::string reading(const Sample& sample) {
    char text[64];
    std::snprintf(text, sizeof text, "%d at %.2f ps", sample.code, sample.offset_ps);
    return text;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: measure-tdc TABLE (offset_ps code word) CLKQ (edge bit delay_ps)\n";
        return 2;
    }
    try {
        std::vector<Sample> sweep;
        int early = -1;
        int late = -1;
        int bubbles = 0;
        for (const auto& row : measure::read_table(argv[1], 3)) {
            Sample sample = measure::sample(row[0], row[1], row[2]);
            if (!measure::is_thermometer(sample)) ++bubbles;

            // the worst reading of each saturated side
            if (sample.offset_ps <= -saturation_ps)
                early = early < 0 ? sample.code : std::min(early, sample.code);
            else if (sample.offset_ps >= saturation_ps)
                late = std::max(late, sample.code);
            else
                sweep.push_back(sample);
        }
        if (early < 0 || late < 0) throw std::runtime_error("no row 1 ns early and 1 ns late");
        if (sweep.size() < 2) throw std::runtime_error("fewer than two sweep rows");

        std::stable_sort(sweep.begin(), sweep.end(),
                         [](const Sample& a, const Sample& b) { return a.offset_ps < b.offset_ps; });
        if (sweep.front().code != bits)
            throw std::runtime_error("sweep starts at code " + reading(sweep.front()) + ", not code 16");
        if (sweep.back().code != 0)
            throw std::runtime_error("sweep ends at code " + reading(sweep.back()) + ", not code 0");

        // a later divider edge must never raise the code
        int monotonic_errors = 0;
        for (std::size_t i = 1; i < sweep.size(); ++i)
            if (sweep[i].code > sweep[i - 1].code) ++monotonic_errors;

        double first = measure::transition(sweep, bits);
        double last = measure::transition(sweep, 1);
        double step = (last - first) / (bits - 1);
        double offset = measure::transition(sweep, bits / 2);
        double clk_to_q = worst_clk_to_q(argv[2]);

        std::printf("step_ps = %.2f\n", step);
        std::printf("offset_ps = %.2f\n", offset);
        std::printf("code_early_1ns = %d\n", early);
        std::printf("code_late_1ns = %d\n", late);
        std::printf("monotonic_errors = %d\n", monotonic_errors);
        std::printf("bubble_codes = %d\n", bubbles);
        std::printf("clk_to_q_ps = %.2f\n", clk_to_q);
    } catch (const std::exception& error) {
        std::cerr << "measure-tdc: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
