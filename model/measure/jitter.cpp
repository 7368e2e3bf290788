#include "jitter.hpp"

#include <cstdio>
#include <iostream>

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: measure-jitter EDGES FROM_HZ TO_HZ\n"
                     "  EDGES holds one rising-edge time in seconds a line;\n"
                     "  prints the rms time error from FROM_HZ to TO_HZ\n";
        return 2;
    }
    try {
        double from = measure::frequency_argument(argv[2], "FROM_HZ");
        double to = measure::frequency_argument(argv[3], "TO_HZ");
        auto edges = measure::read_edges(argv[1]);
        double jitter = measure::on_file(argv[1], [&] { return measure::integrated_jitter(edges, from, to); });
        std::printf("rj_ps = %.4f\n", jitter * 1e12);
    } catch (const std::exception& error) {
        std::cerr << "measure-jitter: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
