#pragma once

#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>
#include <utility>
#include <vector>

namespace measure {

// in-place forward transform, X_m = sum_k x_k exp(-2 pi i k m / size), size a power of two
inline void fft(std::vector<std::complex<double>>& data) {
    const std::size_t size = data.size();
    if (size == 0 || (size & (size - 1)) != 0) throw std::invalid_argument("fft size must be a power of two");

    for (std::size_t i = 1, j = 0; i < size; ++i) {
        std::size_t bit = size >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }

    std::vector<std::complex<double>> twiddle(size / 2);
    for (std::size_t k = 0; k < size / 2; ++k) twiddle[k] = std::polar(1.0, -2 * kPi * k / size);

    for (std::size_t length = 2; length <= size; length <<= 1) {
        const std::size_t half = length / 2;
        const std::size_t stride = size / length;
        for (std::size_t start = 0; start < size; start += length)
            for (std::size_t k = 0; k < half; ++k) {
                std::complex<double> odd = data[start + k + half] * twiddle[k * stride];
                data[start + k + half] = data[start + k] - odd;
                data[start + k] += odd;
            }
    }
}

// Hann window, zero-padded to a power of two M. With bins 1 / (M T) apart the
// one-sided variance in band is sum 2 |X_m|^2 / (M sum w^2), and a tone of
// amplitude A gives A^2 / 2 once its main lobe is in band. A rectangular window
// would leak a random walk's low-frequency wander and out-of-band tones into the band.
inline double integrated_jitter(const std::vector<double>& edges, double from_hz, double to_hz) {
    if (!(from_hz > 0 && to_hz > from_hz))
        throw std::invalid_argument("the band must rise from a positive frequency");
    LineFit line = fit_line(edges);
    const std::size_t n = edges.size();

    double span = edges.back() - edges.front();
    if (span * from_hz < 1)
        throw RecordError("record spans " + format(span) + " s, shorter than 1/" + format(from_hz) + " Hz");
    double nyquist = 0.5 / line.period_s;
    if (to_hz > nyquist)
        throw RecordError(format(to_hz) + " Hz is above the stream's Nyquist frequency of " + format(nyquist) +
                          " Hz");

    std::size_t size = 1;
    while (size < n) size <<= 1;
    std::vector<std::complex<double>> spectrum(size);
    double window_power = 0;
    for (std::size_t k = 0; k < n; ++k) {
        double w = std::sin(kPi * (k + 0.5) / n);
        w *= w;
        spectrum[k] = w * line.error_s[k];
        window_power += w * w;
    }
    fft(spectrum);

    const double bin_hz = 1 / (size * line.period_s);
    std::size_t first = static_cast<std::size_t>(std::ceil(from_hz / bin_hz));
    std::size_t last = std::min(static_cast<std::size_t>(std::floor(to_hz / bin_hz)), size / 2);
    if (last < first)
        throw RecordError("no frequency bin between " + format(from_hz) + " and " + format(to_hz) + " Hz");

    double variance = 0;
    for (std::size_t m = first; m <= last; ++m) variance += (m == size / 2 ? 1 : 2) * std::norm(spectrum[m]);
    return std::sqrt(variance / (size * window_power));
}

}  // namespace measure
