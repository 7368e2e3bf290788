#include "transfer.hpp"

#include <cstdio>
#include <iostream>

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: measure-transfer REF_EDGES OUT_EDGES FREQ_HZ\n"
                     "  each file holds one rising-edge time in seconds a line;\n"
                     "  prints the output's time-error gain over the reference's at FREQ_HZ\n";
        return 2;
    }
    try {
        double freq = measure::frequency_argument(argv[3], "FREQ_HZ");
        auto ref = measure::read_edges(argv[1]);
        auto out = measure::read_edges(argv[2]);
        measure::on_file(argv[1], [&] { measure::require_tone_record(ref, freq); });
        measure::on_file(argv[2], [&] { measure::require_tone_record(out, freq); });
        std::printf("gain_db = %.3f\n", measure::transfer_db(ref, out, freq));
    } catch (const std::exception& error) {
        std::cerr << "measure-transfer: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
