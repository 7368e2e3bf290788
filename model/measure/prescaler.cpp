#include "table.hpp"

#include <algorithm>
#include <cstdio>
#include <iostream>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// the specification checks the prescaler from 2.7 GHz when the slowest band starts higher
constexpr double low_end_cap_ghz = 2.7;

// A sweep that stops short of an end by more than this share of it is not a check of that end.
// Every ratio must span the whole range and both moduli must reach its top. The ratios 12 and 16
// divide by 4 alone and 15 by 5 alone, so they also hold the moduli at its low end.
constexpr double coverage_tolerance = 0.02;

const int configs[] = {4, 5, 12, 13, 14, 15, 16};

struct Division {
    double freq_ghz;
    int expected;
    int measured;
};

int whole(double value, const std::string& what) {
    double rounded = static_cast<double>(static_cast<long>(value + (value < 0 ? -0.5 : 0.5)));
    if (value != rounded || value < 0)
        throw std::runtime_error(what + " is not a count: " + std::to_string(value));
    return static_cast<int>(rounded);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: measure-prescaler COUNTS RANGE\n"
                     "  COUNTS holds freq_ghz, config, expected and measured, one row a division, where\n"
                     "  config is a ratio (12 to 16) or a prescaler modulus (4 or 5);\n"
                     "  RANGE holds f_low_ghz and f_high_ghz of the DCO, one row\n";
        return 2;
    }
    try {
        auto range = measure::read_table(argv[2], 2);
        if (range.size() != 1) throw std::runtime_error(std::string(argv[2]) + ": expected one row");
        double f_low = range[0][0];
        double f_high = range[0][1];
        if (f_low <= 0 || f_high <= f_low)
            throw std::runtime_error(std::string(argv[2]) + ": the range must rise from a positive frequency");
        double from = std::min(f_low, low_end_cap_ghz);

        std::map<int, std::vector<Division>> runs;
        for (const auto& row : measure::read_table(argv[1], 4)) {
            int config = whole(row[1], "config");
            int expected = whole(row[2], "expected count");
            int measured = whole(row[3], "measured count");
            if (row[0] <= 0) throw std::runtime_error("frequency must be positive");
            if (std::find(std::begin(configs), std::end(configs), config) == std::end(configs))
                throw std::runtime_error("unknown ratio or modulus " + std::to_string(config));
            if (expected != config)
                throw std::runtime_error("expected count " + std::to_string(expected) + " does not match " +
                                         std::to_string(config));
            runs[config].push_back({row[0], expected, measured});
        }

        int miscounts = 0;
        int checked = 0;
        double reach = std::numeric_limits<double>::infinity();
        double modulus_reach = reach;
        double ratio_low = 0;
        double ratio_high = reach;
        for (int config : configs) {
            auto found = runs.find(config);
            if (found == runs.end())
                throw std::runtime_error("no divisions by " + std::to_string(config));
            auto& divisions = found->second;
            std::sort(divisions.begin(), divisions.end(),
                      [](const Division& a, const Division& b) { return a.freq_ghz < b.freq_ghz; });
            bool modulus = config < 12;
            if (!modulus && divisions.front().freq_ghz > from * (1 + coverage_tolerance))
                throw std::runtime_error("divisions by " + std::to_string(config) + " start at " +
                                         std::to_string(divisions.front().freq_ghz) + " GHz, above " +
                                         std::to_string(from) + " GHz");
            if (divisions.back().freq_ghz < f_high)
                throw std::runtime_error("divisions by " + std::to_string(config) + " stop at " +
                                         std::to_string(divisions.back().freq_ghz) + " GHz, below " +
                                         std::to_string(f_high) + " GHz");

            // highest frequency below which every division by this config was right
            double good = 0;
            bool failed = false;
            for (const auto& division : divisions) {
                if (division.freq_ghz < from * (1 - coverage_tolerance)) continue;
                bool right = division.measured == division.expected;
                if (division.freq_ghz <= f_high) {
                    ++checked;
                    if (!right) ++miscounts;
                }
                if (!right) failed = true;
                if (!failed) good = division.freq_ghz;
            }
            reach = std::min(reach, good);
            if (modulus) {
                modulus_reach = std::min(modulus_reach, good);
            } else {
                ratio_low = std::max(ratio_low, divisions.front().freq_ghz);
                ratio_high = std::min(ratio_high, divisions.back().freq_ghz);
            }
        }

        std::printf("miscounts = %d\n", miscounts);
        std::printf("headroom_pct = %.1f\n", 100.0 * reach / f_high - 100.0);
        std::printf("reach_ghz = %.3f\n", reach);
        std::printf("modulus_reach_ghz = %.3f\n", modulus_reach);
        std::printf("divisions = %d\n", checked);
        std::printf("ratio_low_ghz = %.3f\n", ratio_low);
        std::printf("ratio_high_ghz = %.3f\n", ratio_high);
    } catch (const std::exception& error) {
        std::cerr << "measure-prescaler: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
