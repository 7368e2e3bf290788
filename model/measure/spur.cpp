#include "spur.hpp"

#include <cstdio>
#include <iostream>

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: measure-spur EDGES OFFSET_HZ\n"
                     "  EDGES holds one rising-edge time in seconds a line;\n"
                     "  prints the sideband at OFFSET_HZ from the carrier\n";
        return 2;
    }
    try {
        double offset = measure::frequency_argument(argv[2], "OFFSET_HZ");
        auto edges = measure::read_edges(argv[1]);
        double spur = measure::on_file(argv[1], [&] { return measure::spur_dbc(edges, offset); });
        std::printf("spur_dbc = %.3f\n", spur);
    } catch (const std::exception& error) {
        std::cerr << "measure-spur: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
