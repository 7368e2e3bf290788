#pragma once

#include "table.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace measure {

constexpr double kPi = 3.14159265358979323846;

// a record too short or too sparse for what was asked of it
struct RecordError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline std::string format(double value, int digits = 6) {
    char text[32];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

// one edge time in seconds a line, comment lines start with '#'
inline std::vector<double> read_edges(const std::string& path) {
    auto in = open_input(path);
    std::vector<double> edges;
    std::string line;
    int number = 0;
    int previous = 0;
    while (std::getline(in, line)) {
        ++number;
        char mark = first_mark(line);
        if (mark == '\0' || mark == '#') continue;
        Row row = parse_row(line, path, number);
        if (row.size() != 1)
            throw InputError(where(path, number) + "expected one edge time, got " + std::to_string(row.size()) +
                             " numbers");
        if (!edges.empty() && row[0] <= edges.back())
            throw InputError(where(path, number) + "edge at " + format(row[0], 12) + " s is not later than line " +
                             std::to_string(previous) + "'s at " + format(edges.back(), 12) + " s");
        edges.push_back(row[0]);
        previous = number;
    }
    if (edges.empty()) throw InputError(path + ": no edges");
    return edges;
}

// edge k is expected at middle + period * (k - (n - 1) / 2)
struct LineFit {
    double middle_s;
    double period_s;
    std::vector<double> error_s;
};

inline LineFit fit_line(const std::vector<double>& edges) {
    const std::size_t n = edges.size();
    if (n < 3) throw RecordError("record holds " + std::to_string(n) + " edges, at least 3 needed");
    const double centre = 0.5 * (n - 1);

    double middle = 0;
    for (double t : edges) middle += t;
    middle /= n;

    // sum of (k - centre)^2 over the record is n (n^2 - 1) / 12
    double covariance = 0;
    for (std::size_t k = 0; k < n; ++k) covariance += (k - centre) * (edges[k] - middle);
    double period = covariance / (n * (double(n) * n - 1) / 12);

    std::vector<double> error(n);
    for (std::size_t k = 0; k < n; ++k) error[k] = edges[k] - middle - period * (k - centre);
    return {middle, period, error};
}

inline std::vector<double> time_error(const std::vector<double>& edges) {
    return fit_line(edges).error_s;
}

inline void require_tone_record(const std::vector<double>& edges, double freq_hz) {
    if (!(freq_hz > 0)) throw std::invalid_argument("frequency must be positive");
    if (edges.size() < 3)
        throw RecordError("record holds " + std::to_string(edges.size()) + " edges, at least 3 needed");
    double span = edges.back() - edges.front();
    if (span * freq_hz < 1)
        throw RecordError("record spans " + format(span) + " s, shorter than one period of " + format(freq_hz) +
                          " Hz");
    double nyquist = 0.5 * (edges.size() - 1) / span;
    if (freq_hz >= nyquist)
        throw RecordError(format(freq_hz) + " Hz is not below the stream's Nyquist frequency of " + format(nyquist) +
                          " Hz");
}

// x_k = a + b u_k + c cos(w k T) + d sin(w k T) fitted to the time error by least
// squares, u_k = (k - centre) / centre, so the line's frequency and phase are refitted
// together with the tone
struct ToneFit {
    double amplitude_s;
    double phase_rad;
    double period_s;
};

inline ToneFit fit_tone(const std::vector<double>& edges, double freq_hz) {
    require_tone_record(edges, freq_hz);
    LineFit line = fit_line(edges);
    const std::size_t n = edges.size();
    const double centre = 0.5 * (n - 1);
    const double scale = 1 / centre;
    const double step = 2 * kPi * freq_hz * line.period_s;

    // normal equations on the fitted edge times
    constexpr int kTerms = 4;
    double normal[kTerms][kTerms + 1] = {};
    for (std::size_t k = 0; k < n; ++k) {
        double angle = step * k;
        double basis[kTerms] = {1, (k - centre) * scale, std::cos(angle), std::sin(angle)};
        for (int i = 0; i < kTerms; ++i) {
            for (int j = 0; j < kTerms; ++j) normal[i][j] += basis[i] * basis[j];
            normal[i][kTerms] += basis[i] * line.error_s[k];
        }
    }

    // gaussian elimination with partial pivoting
    for (int col = 0; col < kTerms; ++col) {
        int pivot = col;
        for (int row = col + 1; row < kTerms; ++row)
            if (std::fabs(normal[row][col]) > std::fabs(normal[pivot][col])) pivot = row;
        if (std::fabs(normal[pivot][col]) < 1e-9 * n)
            throw RecordError("the tone at " + format(freq_hz) + " Hz can't be told from the line fit");
        for (int j = 0; j <= kTerms; ++j) std::swap(normal[col][j], normal[pivot][j]);
        for (int row = 0; row < kTerms; ++row) {
            if (row == col) continue;
            double factor = normal[row][col] / normal[col][col];
            for (int j = col; j <= kTerms; ++j) normal[row][j] -= factor * normal[col][j];
        }
    }
    double slope = normal[1][kTerms] / normal[1][1];
    double c = normal[2][kTerms] / normal[2][2];
    double d = normal[3][kTerms] / normal[3][3];

    return {std::hypot(c, d), std::atan2(c, d), line.period_s + slope * scale};
}

// runs a measurement on one file's record and names the file if the record falls short
template <class Measurement>
auto on_file(const std::string& path, Measurement measurement) -> decltype(measurement()) {
    try {
        return measurement();
    } catch (const RecordError& error) {
        throw RecordError(path + ": " + error.what());
    }
}

inline double frequency_argument(const std::string& text, const std::string& name) {
    double value;
    if (!parse_number(text, value) || value <= 0)
        throw std::invalid_argument(name + " must be a positive frequency in Hz, not '" + text + "'");
    return value;
}

}  // namespace measure
