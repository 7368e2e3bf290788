#include "table.hpp"

#include <algorithm>
#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

// Rising crossings of one column through a threshold, linearly interpolated.
static std::vector<double> rising_edges(const std::vector<measure::Row>& rows, std::size_t column,
                                        double threshold) {
    std::vector<double> edges;
    for (std::size_t i = 1; i < rows.size(); ++i) {
        double before = rows[i - 1][column];
        double after = rows[i][column];
        if (before < threshold && after >= threshold) {
            double t0 = rows[i - 1][0];
            double t1 = rows[i][0];
            edges.push_back(t0 + (threshold - before) * (t1 - t0) / (after - before));
        }
    }
    return edges;
}

int main(int argc, char** argv) {
    if (argc < 4 || argc > 6) {
        std::cerr << "usage: measure-wander TABLE THRESHOLD_V LAST_CYCLES [FROM_S [OFFSETS]]\n"
                     "  TABLE holds time, reference and divider voltages, one row a time point;\n"
                     "  divider edges before FROM_S are left out; OFFSETS gets each divider\n"
                     "  edge's time and offset\n";
        return 2;
    }
    try {
        double threshold = std::stod(argv[2]);
        int last = std::stoi(argv[3]);
        double from = argc >= 5 ? std::stod(argv[4]) : -1e300;
        if (last < 1) throw std::runtime_error("LAST_CYCLES must be at least 1");
        auto rows = measure::read_table(argv[1], 3);
        for (std::size_t i = 1; i < rows.size(); ++i)
            if (rows[i][0] <= rows[i - 1][0])
                throw std::runtime_error("time does not increase at row " + std::to_string(i + 1));

        auto reference = rising_edges(rows, 1, threshold);
        auto divider = rising_edges(rows, 2, threshold);
        divider.erase(divider.begin(), std::lower_bound(divider.begin(), divider.end(), from));
        if (reference.empty()) throw std::runtime_error("no reference edge");

        // offset of each divider edge from its nearest reference edge; positive is late
        std::vector<double> offsets;
        for (double edge : divider) {
            auto next = std::lower_bound(reference.begin(), reference.end(), edge);
            double nearest = next == reference.end() ? reference.back() : *next;
            if (next != reference.begin() && (next == reference.end() || edge - *(next - 1) < *next - edge))
                nearest = *(next - 1);
            offsets.push_back(edge - nearest);
        }
        if (static_cast<int>(offsets.size()) < last)
            throw std::runtime_error("only " + std::to_string(offsets.size()) + " divider edges, " +
                                     std::to_string(last) + " needed");

        if (argc == 6) {
            std::FILE* file = std::fopen(argv[5], "w");
            if (!file) throw std::runtime_error(std::string(argv[5]) + ": cannot write");
            std::fprintf(file, "# divider edge: time_s offset_s from the nearest reference edge (positive late)\n");
            for (std::size_t i = 0; i < offsets.size(); ++i) std::fprintf(file, "%.12e %.6e\n", divider[i], offsets[i]);
            if (std::fclose(file) != 0) throw std::runtime_error(std::string(argv[5]) + ": write error");
        }

        std::vector<double> tail(offsets.end() - last, offsets.end());
        auto [low, high] = std::minmax_element(tail.begin(), tail.end());
        std::printf("lock_wander_ps = %.2f\n", (*high - *low) * 1e12);
        std::printf("first_edge_ns = %.4f\n", divider.front() * 1e9);
        std::printf("first_offset_ps = %.2f\n", offsets.front() * 1e12);
        std::printf("final_offset_ps = %.2f\n", tail.back() * 1e12);
        std::printf("divider_edges = %zu\n", offsets.size());
    } catch (const std::exception& error) {
        std::cerr << "measure-wander: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
