#pragma once

#include <cmath>
#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

// The TDC's 16-bit thermometer code as the benches tabulate it, one row a reference cycle.
namespace measure {

constexpr int bits = 16;

struct Sample {
    double offset_ps;
    int code;
    unsigned word;
};

inline int whole(double value, int low, int high, const char* what) {
    double rounded = std::round(value);
    if (rounded != value || rounded < low || rounded > high)
        throw std::runtime_error(std::string("not a valid ") + what + ": " + std::to_string(value));
    return static_cast<int>(rounded);
}

inline int ones(unsigned word) {
    int count = 0;
    for (; word != 0; word >>= 1) count += word & 1u;
    return count;
}

// one table row (offset_ps, code, word), with the code checked against the word
inline Sample sample(double offset_ps, double code, double word) {
    Sample row{offset_ps, whole(code, 0, bits, "code"),
               static_cast<unsigned>(whole(word, 0, (1 << bits) - 1, "word"))};
    if (ones(row.word) != row.code)
        throw std::runtime_error("code " + std::to_string(row.code) + " does not match word " +
                                 std::to_string(row.word));
    return row;
}

inline bool is_thermometer(const Sample& row) {
    return row.word == (1u << row.code) - 1;
}

// Offset where the code drops below `threshold` in a sweep sorted by offset, taken at the last
// crossing so that a glitch earlier in the sweep does not move it. `index`, when given, receives
// the row just before the crossing.
inline double transition(const std::vector<Sample>& sweep, int threshold, std::size_t* index = nullptr) {
    for (std::size_t i = sweep.size() - 1; i-- > 0;) {
        if (sweep[i].code >= threshold && sweep[i + 1].code < threshold) {
            if (index != nullptr) *index = i;
            return (sweep[i].offset_ps + sweep[i + 1].offset_ps) / 2;
        }
    }
    throw std::runtime_error("sweep never crosses code " + std::to_string(threshold));
}

}  // namespace measure
