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

// X_m for m = 0 to M/2 of a real record of M, a power of two, from one
// complex transform of M/2: z_k = x_2k + i x_2k+1 gives the even and odd
// halves' transforms E_m = (Z_m + conj Z_-m) / 2 and O_m = (Z_m - conj Z_-m) / 2i.
inline std::vector<std::complex<double>> real_fft(const std::vector<double>& x) {
    const std::size_t size = x.size();
    if (size < 2 || (size & (size - 1)) != 0) throw std::invalid_argument("fft size must be a power of two");
    const std::size_t half = size / 2;
    std::vector<std::complex<double>> z(half);
    for (std::size_t k = 0; k < half; ++k) z[k] = {x[2 * k], x[2 * k + 1]};
    fft(z);

    std::vector<std::complex<double>> result(half + 1);
    for (std::size_t m = 0; m <= half; ++m) {
        std::complex<double> ahead = z[m % half];
        std::complex<double> mirror = std::conj(z[(half - m) % half]);
        std::complex<double> even = 0.5 * (ahead + mirror);
        std::complex<double> odd = std::complex<double>(0, -0.5) * (ahead - mirror);
        result[m] = even + std::polar(1.0, -2 * kPi * m / size) * odd;
    }
    return result;
}

// Hann window, zero-padded to a power of two M. With bins 1 / (M T) apart the
// one-sided variance in bin m is 2 |X_m|^2 / (M sum w^2) (the bin at 1 / (2T)
// counts once), and a tone of amplitude A gives A^2 / 2 once its main lobe is
// in band. A rectangular window would leak a random walk's low-frequency
// wander and out-of-band tones into the band.
struct TimeErrorSpectrum {
    double period_s;
    double span_s;
    double bin_hz;
    std::vector<double> power;  // s^2 in bins 0 to M / 2
};

inline TimeErrorSpectrum time_error_spectrum(const std::vector<double>& edges) {
    LineFit line = fit_line(edges);
    const std::size_t n = edges.size();

    std::size_t size = 1;
    while (size < n) size <<= 1;
    std::vector<double> windowed(size);
    double window_power = 0;
    for (std::size_t k = 0; k < n; ++k) {
        double w = std::sin(kPi * (k + 0.5) / n);
        w *= w;
        windowed[k] = w * line.error_s[k];
        window_power += w * w;
    }
    std::vector<std::complex<double>> transform = real_fft(windowed);

    TimeErrorSpectrum spectrum{line.period_s, edges.back() - edges.front(), 1 / (size * line.period_s), {}};
    spectrum.power.resize(size / 2 + 1);
    for (std::size_t m = 0; m <= size / 2; ++m)
        spectrum.power[m] = (m == 0 || m == size / 2 ? 1 : 2) * std::norm(transform[m]) / (size * window_power);
    return spectrum;
}

// the bins from from_hz to to_hz, which must lie within what the record resolves
inline std::pair<std::size_t, std::size_t> band_bins(const TimeErrorSpectrum& spectrum, double from_hz,
                                                     double to_hz) {
    if (!(from_hz > 0 && to_hz > from_hz))
        throw std::invalid_argument("the band must rise from a positive frequency");
    if (spectrum.span_s * from_hz < 1)
        throw RecordError("record spans " + format(spectrum.span_s) + " s, shorter than 1/" + format(from_hz) +
                          " Hz");
    double nyquist = 0.5 / spectrum.period_s;
    if (to_hz > nyquist)
        throw RecordError(format(to_hz) + " Hz is above the stream's Nyquist frequency of " + format(nyquist) +
                          " Hz");

    std::size_t first = static_cast<std::size_t>(std::ceil(from_hz / spectrum.bin_hz));
    std::size_t last = std::min(static_cast<std::size_t>(std::floor(to_hz / spectrum.bin_hz)),
                                spectrum.power.size() - 1);
    if (last < first)
        throw RecordError("no frequency bin between " + format(from_hz) + " and " + format(to_hz) + " Hz");
    return {first, last};
}

inline double integrated_jitter(const TimeErrorSpectrum& spectrum, double from_hz, double to_hz) {
    auto [first, last] = band_bins(spectrum, from_hz, to_hz);
    double variance = 0;
    for (std::size_t m = first; m <= last; ++m) variance += spectrum.power[m];
    return std::sqrt(variance);
}

inline double integrated_jitter(const std::vector<double>& edges, double from_hz, double to_hz) {
    if (!(from_hz > 0 && to_hz > from_hz))
        throw std::invalid_argument("the band must rise from a positive frequency");
    return integrated_jitter(time_error_spectrum(edges), from_hz, to_hz);
}

// Single-sideband phase noise of the stream's own carrier 1/T, from the mean
// density of the bins from from_hz to to_hz: L = (2 pi / T)^2 S_x / 2, in dBc/Hz.
inline double phase_noise_dbc_hz(const TimeErrorSpectrum& spectrum, double from_hz, double to_hz) {
    auto [first, last] = band_bins(spectrum, from_hz, to_hz);
    double power = 0;
    for (std::size_t m = first; m <= last; ++m) power += spectrum.power[m];
    double density = power / ((last - first + 1) * spectrum.bin_hz);
    double carrier = 2 * kPi / spectrum.period_s;
    return 10 * std::log10(carrier * carrier * density / 2);
}

}  // namespace measure
