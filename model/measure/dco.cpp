#include "table.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <string>
#include <utility>

namespace {

constexpr int kBands = 32;
constexpr int kFineCodes = 64;

// bands whose every fine code is measured: the slowest and the fastest
constexpr int kSweptBands[] = {0, 31};

using Code = std::pair<int, int>;

int whole(double value, int limit, const char* what) {
    double rounded = std::round(value);
    if (rounded != value || rounded < 0 || rounded >= limit)
        throw std::runtime_error(std::string(what) + " code out of range: " + std::to_string(value));
    return static_cast<int>(rounded);
}

class Frequencies {
public:
    explicit Frequencies(const std::string& path) {
        for (const auto& row : measure::read_table(path, 3)) {
            Code code{whole(row[0], kBands, "band"), whole(row[1], kFineCodes, "fine")};
            if (row[2] <= 0) throw std::runtime_error(path + ": frequency not positive at " + name(code));
            if (!table_.emplace(code, row[2]).second) throw std::runtime_error(path + ": " + name(code) + " appears twice");
        }
    }

    double at(int band, int fine) const {
        auto found = table_.find({band, fine});
        if (found == table_.end()) throw std::runtime_error("no run for " + name({band, fine}));
        return found->second;
    }

    static std::string name(const Code& code) {
        return "band " + std::to_string(code.first) + " fine " + std::to_string(code.second);
    }

private:
    std::map<Code, double> table_;
};

// Every step of both codes must raise the frequency.
bool monotonic(const Frequencies& f) {
    bool good = true;
    for (int fine : {0, kFineCodes - 1})
        for (int band = 0; band + 1 < kBands; ++band)
            if (f.at(band + 1, fine) <= f.at(band, fine)) {
                std::cerr << "band code not monotonic at fine " << fine << ": band " << band + 1
                          << " is not above band " << band << "\n";
                good = false;
            }
    for (int band : kSweptBands)
        for (int fine = 0; fine + 1 < kFineCodes; ++fine)
            if (f.at(band, fine + 1) <= f.at(band, fine)) {
                std::cerr << "fine code not monotonic at band " << band << ": code " << fine + 1
                          << " is not above code " << fine << "\n";
                good = false;
            }
    return good;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: measure-dco TABLE\n"
                     "  TABLE holds band, fine code and frequency in GHz, one row a code; every band at\n"
                     "  fine 0 and 63 and every fine code in bands 0 and 31\n";
        return 2;
    }
    try {
        Frequencies f(argv[1]);
        const int top = kFineCodes - 1;

        // a missing code fails the bench before anything is judged
        for (int band = 0; band < kBands; ++band) {
            static_cast<void>(f.at(band, 0));
            static_cast<void>(f.at(band, top));
        }
        for (int band : kSweptBands)
            for (int fine = 0; fine < kFineCodes; ++fine) static_cast<void>(f.at(band, fine));
        if (!monotonic(f)) return 1;

        double overlap = INFINITY;
        double coarse_step = 0;
        for (int band = 0; band + 1 < kBands; ++band) {
            double span = f.at(band, top) - f.at(band, 0);
            overlap = std::fmin(overlap, 100 * (f.at(band, top) - f.at(band + 1, 0)) / span);
            for (int fine : {0, top})
                coarse_step = std::fmax(coarse_step, 100 * (f.at(band + 1, fine) / f.at(band, fine) - 1));
        }

        double smallest_range = INFINITY;
        double largest_range = 0;
        for (int band = 0; band < kBands; ++band) {
            double range = 100 * (f.at(band, top) / f.at(band, 0) - 1);
            smallest_range = std::fmin(smallest_range, range);
            largest_range = std::fmax(largest_range, range);
        }

        // a step as a share of the frequency it starts from
        double smallest_lsb = INFINITY;
        double largest_lsb = 0;
        for (int band : kSweptBands)
            for (int fine = 0; fine < top; ++fine) {
                double lsb = 100 * (f.at(band, fine + 1) / f.at(band, fine) - 1);
                smallest_lsb = std::fmin(smallest_lsb, lsb);
                largest_lsb = std::fmax(largest_lsb, lsb);
            }

        std::printf("f_low_ghz = %.4f\n", f.at(0, 0));
        std::printf("f_high_ghz = %.4f\n", f.at(kBands - 1, top));
        std::printf("overlap_pct = %.2f\n", overlap);
        std::printf("fine_range_min_pct = %.3f\n", smallest_range);
        std::printf("fine_range_max_pct = %.3f\n", largest_range);
        std::printf("coarse_step_max_pct = %.3f\n", coarse_step);
        std::printf("fine_lsb_min_pct = %.4f\n", smallest_lsb);
        std::printf("fine_lsb_max_pct = %.4f\n", largest_lsb);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "measure-dco: " << error.what() << "\n";
        return 1;
    }
}
