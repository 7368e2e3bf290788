#include "dco.hpp"
#include "divider.hpp"
#include "figures.hpp"
#include "loop.hpp"
#include "measure/jitter.hpp"
#include "reference.hpp"
#include "scenarios.hpp"
#include "tables.hpp"
#include "tdc.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <random>
#include <string>
#include <vector>

using namespace goujon;

namespace {

int passed = 0;
int failed = 0;

void check(bool condition, const std::string& what) {
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

bool near(double value, double expected, double tolerance) {
    return std::abs(value - expected) <= tolerance;
}

std::string text(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

// DCO

// a table whose shape is known in closed form: s = (c/63)^2 in band 0,
// c/63 in band 16 and sqrt(c/63) in band 31
DcoTable curved_table() {
    DcoTable table;
    for (int band = 0; band < band_count; ++band) {
        table.low[band] = 2e9 + 1e8 * band;
        table.high[band] = table.low[band] * 1.1;
    }
    std::array<double, fine_count> square{}, straight{}, root{};
    for (int c = 0; c < fine_count; ++c) {
        double x = c / 63.0;
        square[c] = x * x;
        straight[c] = x;
        root[c] = std::sqrt(x);
    }
    table.swept[0] = square;
    table.swept[16] = straight;
    table.swept[31] = root;
    return table;
}

void test_dco_equation(const Tables& tables) {
    Dco ideal(tables.dco, DcoOptions{});
    for (int band : {0, 7, 16, 31})
        for (int fine : {0, 1, 31, 32, 62, 63}) {
            double f0 = tables.dco.low[band], f63 = tables.dco.high[band];
            check(near(ideal.frequency(band, fine), f0 + (f63 - f0) * fine / 63.0, 1),
                  "linear table, band " + std::to_string(band) + " fine " + std::to_string(fine));
        }

    DcoTable curved = curved_table();
    Dco dco(curved, DcoOptions{});
    for (int fine : {0, 9, 40, 63}) {
        double x = fine / 63.0;
        double range = curved.high[8] - curved.low[8];
        double shape = x * x + (x - x * x) * 8 / 16.0;
        check(near(dco.frequency(8, fine), curved.low[8] + range * shape, 1e-3),
              "band 8 takes its shape halfway between bands 0 and 16, fine " + std::to_string(fine));
        range = curved.high[24] - curved.low[24];
        shape = x + (std::sqrt(x) - x) * 8 / 15.0;
        check(near(dco.frequency(24, fine), curved.low[24] + range * shape, 1e-3),
              "band 24 takes its shape between bands 16 and 31, fine " + std::to_string(fine));
    }
    check(near(dco.frequency(31, 16), curved.low[31] + (curved.high[31] - curved.low[31]) * std::sqrt(16 / 63.0), 1e-3),
          "a swept band keeps its own shape");
}

void test_dco_phase(const Tables& tables) {
    Dco dco(tables.dco, DcoOptions{});
    dco.set_code(0, 16, 0);
    check(std::isinf(dco.next_edge()), "a stopped DCO has no edge");

    double f1 = dco.frequency(16, 0);
    double f2 = dco.frequency(16, 63);
    dco.start(1e-9);
    check(near(dco.edge(), 1e-9 + 1 / f1, 1e-18), "first edge one period after phase zero");
    check(near(dco.edge(), 1e-9 + 2 / f1, 1e-18), "second edge");

    // a code change a third of the way through a cycle
    double change = 1e-9 + 2 / f1 + 1 / (3 * f1);
    dco.set_code(change, 16, 63);
    check(near(dco.edge(), change + (2.0 / 3.0) / f2, 1e-18), "the phase is the integral of f across a code change");
    double last = dco.next_edge() - 1 / f2;
    check(near(dco.edge(), last + 1 / f2, 1e-18), "the new period after the change");

    dco.stop(20e-9);
    check(std::isinf(dco.next_edge()), "stopped");
    dco.start(30e-9);
    check(near(dco.edge(), 30e-9 + 1 / f2, 1e-18), "restart at phase zero");

    // drift: each cycle runs at f (1 + rate (t - t0)) taken at its start
    Dco drifting(tables.dco, DcoOptions{});
    drifting.set_code(0, 16, 32);
    drifting.start(0);
    double f = drifting.frequency(16, 32);
    drifting.drift(0, 1000);
    double t = drifting.edge();
    double expected = t + 1 / (f * (1 + 1000 * t));
    check(near(drifting.edge(), expected, 1e-18), "drift scales the next cycle");

    // a step adds to the drift reached so far and holds from the next cycle
    Dco stepped(tables.dco, DcoOptions{});
    stepped.set_code(0, 16, 32);
    stepped.start(0);
    double first = stepped.edge();
    stepped.step(first, 0.01);
    double second = stepped.edge();
    check(near(second, first + 1 / f, 1e-18), "a step leaves the cycle in progress");
    check(near(stepped.edge(), second + 1 / (1.01 * f), 1e-18), "a step of 1 % from the next cycle");
    stepped.step(stepped.next_edge(), -0.02);
    double third = stepped.edge();
    check(near(stepped.edge(), third + 1 / (0.99 * f), 1e-18), "steps add up");

    // settling: the table holds at table_age after the start, and each cycle
    // runs at f (1 + A (exp(-age / tau) - exp(-t / tau))) taken at its start
    DcoOptions settling_options;
    settling_options.settling = 50e-6;
    settling_options.settling_time = 10e-9;
    settling_options.table_age = 3e-9;
    Dco settling(tables.dco, settling_options);
    settling.set_code(0, 16, 32);
    settling.start(1e-9);
    auto rise = [&](double age) { return 50e-6 * (std::exp(-0.3) - std::exp(-age / 10e-9)); };
    double start_edge = settling.edge();
    check(near(start_edge, 1e-9 + 1 / (f * (1 + rise(0))), 1e-18), "settling starts below the table");
    check(near(settling.edge(), start_edge + 1 / (f * (1 + rise(start_edge - 1e-9))), 1e-18), "settling rises with age");
}

void test_dco_noise(const Tables& tables) {
    DcoOptions options;
    options.white_fm = 1e-21;
    Dco dco(tables.dco, options);
    dco.set_code(0, 16, 32);
    dco.start(0);
    double f = dco.frequency(16, 32);
    double previous = dco.edge();
    double sum = 0, square = 0;
    const int count = 200000;
    for (int i = 0; i < count; ++i) {
        double t = dco.edge();
        double deviation = (t - previous) * f - 1;
        sum += deviation;
        square += deviation * deviation;
        previous = t;
    }
    double sigma = std::sqrt(square / count - (sum / count) * (sum / count));
    double expected = std::sqrt(options.white_fm * f / 2);
    check(near(sigma / expected, 1, 0.02), "white FM period deviation " + text(sigma) + " against " + text(expected));

    Dco same(tables.dco, options), other(tables.dco, [&] {
        DcoOptions changed = options;
        changed.seed = 99;
        return changed;
    }());
    for (Dco* d : {&same, &other}) {
        d->set_code(0, 16, 32);
        d->start(0);
    }
    Dco again(tables.dco, options);
    again.set_code(0, 16, 32);
    again.start(0);
    double a = 0, b = 0, c = 0;
    for (int i = 0; i < 100; ++i) {
        a = same.edge();
        b = again.edge();
        c = other.edge();
    }
    check(a == b, "one seed, one edge stream");
    check(a != c, "another seed, another edge stream");

    // flicker FM: the Allan variance is 2 ln 2 h-1 at every averaging time
    // between the corners, here 1000 cycles (about 0.26 us)
    DcoOptions flicker;
    flicker.flicker_fm = 1e-14;
    Dco pink(tables.dco, flicker);
    pink.set_code(0, 16, 32);
    pink.start(0);
    const int block = 1000, blocks = 2000;
    std::vector<double> averages;
    double begin = pink.edge();
    for (int i = 0; i < blocks; ++i) {
        double end = begin;
        for (int k = 0; k < block; ++k) end = pink.edge();
        averages.push_back((end - begin) * f / block - 1);
        begin = end;
    }
    double allan = 0;
    for (int i = 1; i < blocks; ++i) allan += (averages[i] - averages[i - 1]) * (averages[i] - averages[i - 1]);
    allan /= 2 * (blocks - 1);
    double expected_allan = 2 * std::log(2.0) * flicker.flicker_fm;
    check(near(allan / expected_allan, 1, 0.15),
          "flicker FM Allan variance " + text(allan) + " against " + text(expected_allan));
}

// phase noise of a stream, against L = (2 pi)^2 sigma^2 f0 for white time
// error of rms sigma at f0

void test_phase_noise_measure() {
    const double f0 = 3.5e9, sigma = 1e-12;
    std::mt19937_64 random(7);
    std::normal_distribution<double> normal(0, sigma);
    std::vector<double> edges;
    for (int k = 0; k < (1 << 20); ++k) edges.push_back(1e-6 + k / f0 * 1.0002 + normal(random));
    measure::TimeErrorSpectrum spectrum = measure::time_error_spectrum(edges);

    double expected = 10 * std::log10(4 * M_PI * M_PI * sigma * sigma * f0);
    for (double offset : {1e6, 1e7, 1e8}) {
        double level = measure::phase_noise_dbc_hz(spectrum, offset / 1.5, offset * 1.5);
        check(near(level, expected, 0.5), "white time error at " + text(offset) + " Hz: " + text(level) +
                                               " dBc/Hz against " + text(expected));
    }
    double band = 1e8 - 1e6;
    check(near(measure::integrated_jitter(spectrum, 1e6, 1e8), sigma * std::sqrt(2 * band / f0), 0.02e-12),
          "white time error integrated from the spectrum");
    check(measure::integrated_jitter(spectrum, 1e6, 1e8) == measure::integrated_jitter(edges, 1e6, 1e8),
          "the spectrum's jitter is the stream's");

    auto fails = [&](double from, double to) {
        try {
            measure::phase_noise_dbc_hz(spectrum, from, to);
        } catch (const measure::RecordError&) {
            return true;
        } catch (const std::invalid_argument&) {
            return true;
        }
        return false;
    };
    check(fails(1e3, 2e3), "a band below the record's span fails");
    check(fails(1e6, 1e6 + 100), "a band between two bins fails");
    check(fails(1e6, 3e9), "a band above the Nyquist frequency fails");
    check(fails(2e6, 1e6), "a reversed band fails");

    check(largest({1, 2}) == 1 && largest({2, 1}) == 0 && largest({1, 3, 2}) == 1, "largest, either order");
}

// A free-running DCO: white FM gives L(f) = f0^2 h0 / (2 f^2) and flicker FM
// f0^2 h_-1 / (2 f^3). Each level is the mean over the bins within a quarter
// decade of the offset, which is the point's own for 1/f^2 and (a + 1/a) / 2
// times it for 1/f^3, a = 10^(1/4).

std::vector<double> free_running(const Tables& tables, const DcoOptions& options, int edges) {
    Dco dco(tables.dco, options);
    dco.set_code(0, 16, 32);
    dco.start(0);
    std::vector<double> times;
    for (int k = 0; k < edges; ++k) times.push_back(dco.edge());
    return times;
}

void test_dco_phase_noise(const Tables& tables) {
    const double quarter = std::pow(10.0, 0.25);
    double f0 = Dco(tables.dco, DcoOptions{}).frequency(16, 32);

    DcoOptions white;
    white.white_fm = 2e-19;
    measure::TimeErrorSpectrum spectrum = measure::time_error_spectrum(free_running(tables, white, 1 << 21));
    for (double offset : {3e5, 1e6, 1e7}) {
        double level = measure::phase_noise_dbc_hz(spectrum, offset / quarter, offset * quarter);
        double expected = 10 * std::log10(f0 * f0 * white.white_fm / (2 * offset * offset));
        check(near(level, expected, 1), "white FM at " + text(offset) + " Hz: " + text(level) + " dBc/Hz against " +
                                            text(expected));
    }

    DcoOptions flicker;
    flicker.flicker_fm = 1e-13;
    spectrum = measure::time_error_spectrum(free_running(tables, flicker, 1 << 21));
    double band_mean = (quarter + 1 / quarter) / 2;
    std::vector<double> levels;
    for (double offset : {1e5, 1e6, 1e7}) {
        levels.push_back(measure::phase_noise_dbc_hz(spectrum, offset / quarter, offset * quarter));
        double expected = 10 * std::log10(band_mean * f0 * f0 * flicker.flicker_fm / (2 * offset * offset * offset));
        check(near(levels.back(), expected, 1.5), "flicker FM at " + text(offset) + " Hz: " + text(levels.back()) +
                                                      " dBc/Hz against " + text(expected));
    }
    check(near(levels[0] - levels[1], 30, 1.5) && near(levels[1] - levels[2], 30, 1.5),
          "flicker FM falls 30 dB a decade: " + text(levels[0] - levels[1]) + ", " + text(levels[1] - levels[2]));
}

// TDC

void test_tdc(const Tables& tables) {
    Tdc tdc(tables.tdc, TdcOptions{});
    const double wide = 2e-9;
    struct Case {
        double lead, width;
        int code;
        const char* what;
    };
    const Case cases[] = {
        {0, wide, 8, "coincidence"},
        {2.4e-12, wide, 8, "inside the middle bin"},
        {2.5e-12, wide, 9, "on tap 9's edge"},
        {-2.6e-12, wide, 7, "just late"},
        {-37.5e-12, wide, 1, "tap 1's edge"},
        {-40e-12, wide, 0, "late saturation"},
        {40e-12, wide, 16, "early saturation"},
        {1e-9, wide, 16, "1 ns early with a long pulse"},
        {1e-9, 300e-12, 0, "1 ns early after a 300 ps pulse ended reads late"},
        {80e-12, 100e-12, 12, "a pulse that ended under taps 1 to 4"},
        {2e-9, wide, 8, "a pulse ending at the middle taps"},
    };
    for (const auto& c : cases) {
        int code = tdc.code(c.lead, c.width);
        check(code == c.code, std::string("tdc code, ") + c.what + ": " + std::to_string(code) + " against " +
                                  std::to_string(c.code));
    }

    // the word from a waveform samples the real pulse
    for (const auto& c : cases) {
        Waveform divider;
        double reference = 100e-9;
        divider.add(reference - c.lead, true);
        divider.add(reference - c.lead + c.width, false);
        std::uint16_t word = tdc.sample(reference, 0, divider);
        check(ones(word) == c.code, std::string("tdc word, ") + c.what);
    }
    Waveform ended;
    ended.add(100e-9 - 80e-12, true);
    ended.add(100e-9 + 20e-12, false);
    check(tdc.sample(100e-9, 0, ended) == 0xfff0, "the taps whose pulse ended read low");

    Waveform late;
    late.add(100e-9 + 20e-12, true);
    late.add(102e-9, false);
    check(tdc.sample(100e-9, 0, late) == 0x000f, "a divider edge 20 ps late reaches taps 1 to 4");
    check(near(tdc.settled(100e-9, 0), 100e-9 + 37.5e-12, 1e-18), "the word is known once tap 1 has sampled");

    // noise adds to the lead
    check(tdc.sample(100e-9, -5e-12, late) == 0x0007, "negative noise reads later");
    check(tdc.sample(100e-9, 5e-12, late) == 0x001f, "positive noise reads earlier");
}

// divider

struct Counted {
    std::vector<int> rises, falls;
};

Counted count_edges(Divider& divider, int edges, double period, double from) {
    Counted result;
    for (int k = 1; k <= edges; ++k) {
        auto action = divider.clock(from + k * period);
        if (action == Divider::Action::rise) result.rises.push_back(k);
        if (action == Divider::Action::fall) result.falls.push_back(k);
    }
    return result;
}

void test_divider(const Tables& tables) {
    for (int ratio = 12; ratio <= 16; ++ratio) {
        bool p = ratio == 16;
        int s = p ? 0 : ratio - 12;
        Divider divider(tables.divider, DividerOptions{});
        divider.set_ratio(p, s);
        check(count_edges(divider, 40, 1e-10, 0).rises.empty(), "held divider stays low");

        divider.release(0.05e-9);
        auto counted = count_edges(divider, 3 * ratio, 1e-10, 0);
        std::vector<int> expected{ratio, 2 * ratio, 3 * ratio};
        check(counted.rises == expected, "N = " + std::to_string(ratio) + " counts N edges a cycle");
        int high = (4 + (s > 0)) + (4 + (s > 1));
        check(divider.high_cycles(s) == high, "high cycles at N = " + std::to_string(ratio));
        check(!counted.falls.empty() && counted.falls[0] == ratio + high,
              "div_clk falls after prescaler cycles 0 and 1 at N = " + std::to_string(ratio));

        // table's pulse against the count at the target frequency
        double pulse = high / (ratio * 250e6);
        check(near(pulse, tables.divider.nearest(ratio).pulse, 1e-15), "synthetic pulse_s at N = " + std::to_string(ratio));
    }

    Divider divider(tables.divider, DividerOptions{});
    divider.set_ratio(false, 2);
    divider.release(0);
    count_edges(divider, 20, 1e-10, 0);
    divider.hold();
    check(count_edges(divider, 30, 1e-10, 2e-9).rises.empty(), "div_rst holds the count");
    divider.release(10e-9);
    auto counted = count_edges(divider, 80, 1e-10, 5e-9 - 0.5e-10);
    // the edges at or before the release are not counted: the first counted is k = 51
    check(!counted.rises.empty() && counted.rises[0] == 50 + 14, "counting starts on the first edge after the release");

    DividerOptions delayed;
    delayed.release_delay = 1e-9;
    Divider late(tables.divider, delayed);
    late.set_ratio(false, 2);
    late.release(0);
    counted = count_edges(late, 40, 1e-10, 0);
    check(!counted.rises.empty() && counted.rises[0] == 10 + 14, "a release delay waits before the first count");

    // a new ratio is loaded at the reload, not at once
    Divider changing(tables.divider, DividerOptions{});
    changing.set_ratio(false, 2);
    changing.release(0);
    count_edges(changing, 5, 1e-10, 0);
    changing.set_ratio(true, 0);
    counted = count_edges(changing, 40, 1e-10, 5e-10);
    check(counted.rises.size() >= 2 && counted.rises[0] == 9 && counted.rises[1] == 25, "ratio change at the reload");

    check(tables.divider.nearest(13).ratio == 13 && near(tables.divider.nearest(13).delay, 150e-12, 1e-18),
          "divider delay of the nearest ratio");
    DividerTable one{{{14, 120e-12, 2.8e-9}}};
    check(one.nearest(12).ratio == 14 && one.nearest(16).ratio == 14, "one row serves every ratio");
}

// divider noise: the same override run with and without it, in which only
// div_clk may move

std::vector<double> override_run(const Tables& tables, double divider_noise, std::uint64_t seed,
                                 std::vector<double>& output) {
    LoopOptions options;
    options.divider.noise = divider_noise;
    options.divider.seed = seed;
    Loop loop(tables, options);
    loop.set_reset(true);
    loop.run(2);
    loop.set_reset(false);
    loop.write(RATIO, 13);
    loop.write(BAND, 12);
    loop.write(FINE, 20);
    loop.write(CTRL, 3);
    loop.run(10);
    loop.divider_edges.start();
    loop.output_edges.start();
    loop.run(4000);
    output = loop.output_edges.times;
    return loop.divider_edges.times;
}

void test_divider_noise(const Tables& tables) {
    std::vector<double> quiet_output, noisy_output, again_output, other_output;
    std::vector<double> quiet = override_run(tables, 0, 5, quiet_output);
    std::vector<double> noisy = override_run(tables, 1e-12, 5, noisy_output);
    std::vector<double> again = override_run(tables, 1e-12, 5, again_output);
    std::vector<double> other = override_run(tables, 1e-12, 6, other_output);
    if (quiet.size() < 3900 || noisy.size() != quiet.size()) {
        check(false, "one div_clk rise a cycle with and without divider noise");
        return;
    }
    check(noisy_output == quiet_output, "divider noise leaves clk_out alone");

    double sum = 0, square = 0, product = 0;
    for (std::size_t i = 0; i < quiet.size(); ++i) {
        double error = noisy[i] - quiet[i];
        sum += error;
        square += error * error;
        if (i > 0) product += error * (noisy[i - 1] - quiet[i - 1]);
    }
    double count = double(quiet.size());
    check(near(std::sqrt(square / count), 1e-12, 0.05e-12), "divider noise rms " + text(std::sqrt(square / count)));
    check(std::abs(sum / count) < 0.1e-12, "divider noise mean " + text(sum / count));
    check(std::abs(product / square) < 0.1, "successive div_clk rises draw apart");
    check(again == noisy, "seeded divider noise repeats");
    check(other != noisy, "another seed, other divider noise");
}

// reference

void test_reference() {
    ReferenceOptions options;
    Reference plain(options);
    check(near(plain.rise(0), 4e-9, 1e-21) && near(plain.rise(9), 40e-9, 1e-21), "rising edges at (k + 1) T");
    check(near(plain.fall(9), 42e-9, 1e-21), "falling edge half a period later");

    Reference modulated(options);
    modulated.modulate(10e-12, 5e6, 4e-9);
    for (long k : {0L, 1L, 10L, 37L}) {
        double ideal = (k + 1) * 4e-9;
        double expected = ideal + 10e-12 * std::sin(2 * M_PI * 5e6 * (ideal - 4e-9));
        check(near(modulated.rise(k), expected, 1e-21), "phase modulation at edge " + std::to_string(k));
    }

    ReferenceOptions moved = options;
    moved.step_edge = 5;
    moved.step_time = 0.7e-9;
    Reference stepped(moved);
    check(near(stepped.rise(4), 20e-9, 1e-21), "edges before the phase step stay");
    check(near(stepped.rise(5), 24.7e-9, 1e-21), "the edge of the phase step moves");
    check(near(stepped.fall(5), 26.7e-9, 1e-21), "the falling edge moves with its rising edge");
    check(near(stepped.rise(8), 36.7e-9, 1e-21), "later edges move too");

    options.noise = 1e-12;
    Reference noisy(options), again(options);
    double square = 0;
    bool repeats = true;
    for (long k = 0; k < 20000; ++k) {
        double error = noisy.rise(k) - (k + 1) * 4e-9;
        square += error * error;
        repeats &= noisy.rise(k) == again.rise(k);
    }
    check(repeats, "seeded reference noise repeats");
    check(near(std::sqrt(square / 20000), 1e-12, 0.03e-12), "reference noise rms");
}

// the whole loop in override: the divider's period is N over the table's frequency

void test_loop_override(const Tables& tables) {
    LoopOptions options;
    Loop loop(tables, options);
    loop.set_reset(true);
    loop.run(2);
    loop.set_reset(false);
    loop.write(RATIO, 13);
    loop.write(BAND, 12);
    loop.write(FINE, 20);
    loop.write(CTRL, 3);
    loop.run(10);
    check(loop.outputs().dco_en && !loop.outputs().div_rst, "override runs the DCO and the divider");

    loop.divider_edges.start();
    loop.output_edges.start();
    loop.run(50);
    const auto& divided = loop.divider_edges.times;
    const auto& output = loop.output_edges.times;
    double f = loop.dco().frequency(12, 20);
    bool steady = divided.size() > 10;
    for (std::size_t i = 1; i < divided.size(); ++i) steady &= near(divided[i] - divided[i - 1], 13 / f, 1e-16);
    check(steady, "divider period 13/f in override");
    bool regular = output.size() > 100;
    for (std::size_t i = 1; i < output.size(); ++i) regular &= near(output[i] - output[i - 1], 1 / f, 1e-16);
    check(regular, "output period 1/f in override");

    // a FINE write reaches the DCO its code delay after the rising edge
    // where the fine output changes
    loop.output_edges.start();
    loop.write(FINE, 40);
    for (int i = 0; i < 4 && loop.outputs().fine != 40; ++i) loop.cycle();
    check(loop.outputs().fine == 40, "FINE reaches the fine output in override");
    double change = loop.last_rise() + options.dco.code_delay;
    loop.run(3);
    double f40 = loop.dco().frequency(12, 40);
    const auto& after = loop.output_edges.times;
    std::size_t first = 0;
    while (first < after.size() && after[first] <= change) ++first;
    if (first < 2 || first + 2 >= after.size()) {
        check(false, "output edges around the code change");
        return;
    }
    check(near(after[first - 1] - after[first - 2], 1 / f, 1e-16), "old period before the code delay");
    check(near(after[first + 2] - after[first + 1], 1 / f40, 1e-16), "new period after the code delay");
    double phase = (change - after[first - 1]) * f;
    check(near(after[first], change + (1 - phase) / f40, 1e-16), "the change mid-cycle keeps the phase");
}

// power-down from override: the DCO stops, the divider is held, the codes stay

void test_power_down(const Tables& tables) {
    Session session(tables, LoopOptions{});
    session.reset();
    session.write(BAND, 12);
    session.write(FINE, 20);
    session.write(CTRL, 3);
    session.run(10);
    PowerDown down = power_down(session, 20);
    check(down.stop_cycles == 1, "dco_en falls one cycle after the CTRL write");
    check(down.cycles == 20 && down.dco_enabled == 0 && down.divider_released == 0, "stopped and held");
    check(down.code_changes == 0 && down.locked == 0, "codes static while powered down");
    check(down.output_edges == 0 && down.divider_edges == 0, "no edge while powered down");
    check(down.state == IDLE, "IDLE while powered down");
}

// the transistor run's start: the first compared edge leads by what was asked

void test_phase_step(const Tables& tables) {
    LoopOptions options;
    Dco dco(tables.dco, options.dco);
    Codes codes = nearest_codes(dco, 14 / options.reference.period);
    for (double lead : {25e-12, -10e-12, 0.0}) {
        PhaseStep result = phase_step(tables, options, 14, codes, lead, 40, 32);
        check(near(result.first_lead, lead, 1e-15), "first compared edge leads by " + text(lead));
        check(result.edges >= 39 && result.edges <= 41, "one compared edge a cycle");
        check(result.record.visited(TRACK) && !result.record.visited(SEARCH), "a warm start");
    }
}

}  // namespace

int main(int count, char** words) {
    if (count != 2) {
        std::fprintf(stderr, "usage: model-tests TABLES_DIR\n");
        return 2;
    }
    try {
        Tables tables = read_tables(words[1]);
        test_dco_equation(tables);
        test_dco_phase(tables);
        test_dco_noise(tables);
        test_phase_noise_measure();
        test_dco_phase_noise(tables);
        test_tdc(tables);
        test_divider(tables);
        test_divider_noise(tables);
        test_reference();
        test_loop_override(tables);
        test_power_down(tables);
        test_phase_step(tables);
    } catch (const std::exception& error) {
        std::printf("FAIL %s\n", error.what());
        ++failed;
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
