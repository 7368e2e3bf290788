#include "table.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>
#include <string>

// Integral of a density that runs as a power law from (f1, s1) to (f2, s2).
static double power_law(double f1, double s1, double f2, double s2) {
    double slope = std::log(s2 / s1) / std::log(f2 / f1);
    if (std::fabs(slope + 1) < 1e-6) return s1 * f1 * std::log(f2 / f1);
    return s1 * f1 / (slope + 1) * (std::pow(f2 / f1, slope + 1) - 1);
}

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: measure-noise SPECTRUM\n"
                     "  SPECTRUM holds frequency, output noise and input-referred noise (V/sqrt(Hz)),\n"
                     "  one row a frequency, from one .noise run of a stage at its threshold\n";
        return 2;
    }
    try {
        auto rows = measure::read_table(argv[1], 3);
        if (rows.size() < 2) throw std::runtime_error(std::string(argv[1]) + ": fewer than two frequencies");
        for (std::size_t i = 0; i < rows.size(); ++i) {
            if (rows[i][0] <= 0 || rows[i][1] <= 0 || rows[i][2] <= 0)
                throw std::runtime_error(std::string(argv[1]) + ": row " + std::to_string(i + 1) +
                                         " is not positive");
            if (i > 0 && rows[i][0] <= rows[i - 1][0])
                throw std::runtime_error(std::string(argv[1]) + ": frequency does not increase at row " +
                                         std::to_string(i + 1));
        }

        // A stage at its threshold amplifies, so a lower gain means the stage
        // sat at a rail or the columns are swapped.
        double gain = rows[0][1] / rows[0][2];
        if (gain < 2)
            throw std::runtime_error(std::string(argv[1]) + ": gain " + std::to_string(gain) +
                                     " at the first frequency, under 2");

        // output noise power up to the -3 dB point, found on a log scale
        double target = gain / std::sqrt(2.0);
        double power = 0;
        double bandwidth = 0;
        for (std::size_t i = 1; i < rows.size() && bandwidth == 0; ++i) {
            double f1 = rows[i - 1][0], f2 = rows[i][0];
            double s1 = rows[i - 1][1] * rows[i - 1][1], s2 = rows[i][1] * rows[i][1];
            double g1 = rows[i - 1][1] / rows[i - 1][2], g2 = rows[i][1] / rows[i][2];
            if (g2 >= target) {
                power += power_law(f1, s1, f2, s2);
                continue;
            }
            double share = std::log(target / g1) / std::log(g2 / g1);
            bandwidth = std::exp(std::log(f1) + share * std::log(f2 / f1));
            power += power_law(f1, s1, bandwidth, std::exp(std::log(s1) + share * std::log(s2 / s1)));
        }
        if (bandwidth == 0) throw std::runtime_error(std::string(argv[1]) + ": the gain never falls by 3 dB");

        std::printf("gain = %.3f\n", gain);
        std::printf("bandwidth_ghz = %.5f\n", bandwidth / 1e9);
        std::printf("noise_mv = %.5f\n", std::sqrt(power) * 1e3);
    } catch (const std::exception& error) {
        std::cerr << "measure-noise: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
