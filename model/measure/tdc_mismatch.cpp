#include "table.hpp"
#include "thermometer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using measure::bits;
using measure::Sample;

// seed 0 is the run without offsets
constexpr long nominal = 0;

struct Chip {
    std::vector<Sample> cycles;
    double offset_ps = 0;
    double bracket_ps = 0;
};

long seed_of(double value) {
    if (!(value >= 0 && value < 1e9) || std::round(value) != value)
        throw std::runtime_error("not a valid seed: " + std::to_string(value));
    return static_cast<long>(value);
}

std::string name(long seed) {
    return seed == nominal ? std::string("the nominal run") : "seed " + std::to_string(seed);
}

// The offset as the tdc bench defines it, on the cycles of one search. The two cycles around
// the crossing must lie within `resolution` of each other.
void resolve(long seed, Chip& chip, double resolution) {
    std::stable_sort(chip.cycles.begin(), chip.cycles.end(),
                     [](const Sample& a, const Sample& b) { return a.offset_ps < b.offset_ps; });
    std::size_t at = 0;
    try {
        chip.offset_ps = measure::transition(chip.cycles, bits / 2, &at);
    } catch (const std::exception& error) {
        throw std::runtime_error(name(seed) + ": " + error.what());
    }
    chip.bracket_ps = chip.cycles[at + 1].offset_ps - chip.cycles[at].offset_ps;
    if (chip.bracket_ps > resolution) {
        char text[160];
        std::snprintf(text, sizeof text, "%s: search ended with code %d at %.2f ps and %d at %.2f ps, %.2f ps apart",
                      name(seed).c_str(), chip.cycles[at].code, chip.cycles[at].offset_ps,
                      chip.cycles[at + 1].code, chip.cycles[at + 1].offset_ps, chip.bracket_ps);
        throw std::runtime_error(text);
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 5) {
        std::cerr << "usage: measure-tdc_mismatch SEARCH (seed offset_ps code word) STAGES (seed tap delay_ps) "
                     "SEEDS RESOLUTION_PS\n";
        return 2;
    }
    try {
        double seeds_given = 0;
        double resolution = 0;
        if (!measure::parse_number(argv[3], seeds_given) || seeds_given < 1 || std::round(seeds_given) != seeds_given)
            throw std::runtime_error(std::string("not a seed count: ") + argv[3]);
        if (!measure::parse_number(argv[4], resolution) || !(resolution > 0))
            throw std::runtime_error(std::string("not a resolution: ") + argv[4]);

        std::map<long, Chip> chips;
        int cycles = 0;
        int bubbles = 0;
        for (const auto& row : measure::read_table(argv[1], 4)) {
            Sample sample = measure::sample(row[1], row[2], row[3]);
            if (!measure::is_thermometer(sample)) ++bubbles;
            chips[seed_of(row[0])].cycles.push_back(sample);
            ++cycles;
        }
        if (chips.count(nominal) == 0) throw std::runtime_error("no cycles of the nominal run");
        long seeds = static_cast<long>(chips.size()) - 1;
        if (seeds != static_cast<long>(seeds_given))
            throw std::runtime_error("cycles of " + std::to_string(seeds) + " seeds, expected " +
                                     std::to_string(static_cast<long>(seeds_given)));

        double bracket_max = 0;
        for (auto& [seed, chip] : chips) {
            resolve(seed, chip, resolution);
            bracket_max = std::max(bracket_max, chip.bracket_ps);
        }

        // spread over the seeds
        double sum = 0;
        double worst = -1;
        long worst_seed = nominal;
        for (const auto& [seed, chip] : chips) {
            if (seed == nominal) continue;
            sum += chip.offset_ps;
            if (std::fabs(chip.offset_ps) > worst) {
                worst = std::fabs(chip.offset_ps);
                worst_seed = seed;
            }
        }
        double mean = sum / seeds;
        double square = 0;
        for (const auto& [seed, chip] : chips)
            if (seed != nominal) square += (chip.offset_ps - mean) * (chip.offset_ps - mean);
        double sigma = seeds > 1 ? std::sqrt(square / (seeds - 1)) : 0;

        // line stages near the middle
        double stage_min = std::numeric_limits<double>::infinity();
        double stage_max = 0;
        std::map<long, int> staged;
        for (const auto& row : measure::read_table(argv[2], 3)) {
            long seed = seed_of(row[0]);
            measure::whole(row[1], 1, bits - 1, "tap");
            if (chips.count(seed) == 0) throw std::runtime_error("stage delays of " + name(seed) + ", which has no cycles");
            if (!(row[2] > 0)) throw std::runtime_error("not a valid stage delay: " + std::to_string(row[2]));
            ++staged[seed];
            if (seed == nominal) continue;
            stage_min = std::min(stage_min, row[2]);
            stage_max = std::max(stage_max, row[2]);
        }
        for (const auto& [seed, chip] : chips)
            if (staged.count(seed) == 0) throw std::runtime_error("no stage delays of " + name(seed));

        std::printf("offset_ps = %.2f\n", worst);
        std::printf("worst_seed = %ld\n", worst_seed);
        std::printf("offset_worst_ps = %.2f\n", chips[worst_seed].offset_ps);
        std::printf("offset_mean_ps = %.2f\n", mean);
        std::printf("offset_sigma_ps = %.2f\n", sigma);
        std::printf("offset_nominal_ps = %.2f\n", chips[nominal].offset_ps);
        std::printf("bracket_max_ps = %.2f\n", bracket_max);
        std::printf("stage_min_ps = %.2f\n", stage_min);
        std::printf("stage_max_ps = %.2f\n", stage_max);
        std::printf("bubble_codes = %d\n", bubbles);
        std::printf("cycles = %d\n", cycles);
    } catch (const std::exception& error) {
        std::cerr << "measure-tdc_mismatch: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
