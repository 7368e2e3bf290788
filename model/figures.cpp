#include "figures.hpp"

#include "measure/edges.hpp"
#include "measure/jitter.hpp"
#include "modulation.hpp"
#include "scenarios.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace goujon {

namespace {

constexpr int first_ratio = 12;
constexpr int last_ratio = 16;
constexpr int phase_count = 32;
constexpr int random_phase_count = 8;
constexpr long lock_limit = 25000;       // 100 us
constexpr long off_cycles = 16;          // power-down before a warm start
constexpr double long_run_length = 400e-6;
constexpr int drift_ratio = 14;
constexpr double drift_length = 40e-6;
constexpr double band_from = 1e4;
constexpr double band_to = 1e8;
// the phase noise's quantisation column comes from the noiseless long runs,
// so the noise runs must be as long
constexpr double noise_run_length = long_run_length;
constexpr long noise_seed = 1;
constexpr int offsets_per_decade = 10;

enum Source : unsigned { dco_white = 1, dco_flicker = 2, reference_noise = 4, tdc_noise = 8, divider_noise = 16 };
constexpr unsigned every_source = 31;

struct SourceRun {
    const char* name;
    unsigned sources;
};

const SourceRun single_sources[] = {{"dco_white", dco_white},
                                    {"dco_flicker", dco_flicker},
                                    {"reference", reference_noise},
                                    {"tdc", tdc_noise},
                                    {"divider", divider_noise}};

struct Figure {
    std::string name;
    double value;
};

class Figures {
public:
    void add(const std::string& name, double value) { list_.push_back({name, value}); }
    void print() const {
        for (const auto& figure : list_) std::printf("%s = %.6g\n", figure.name.c_str(), figure.value);
    }

private:
    std::vector<Figure> list_;
};

std::string at(int ratio) { return "_n" + std::to_string(ratio); }

std::string lower(std::string text) {
    for (char& c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double cpu_seconds() { return double(std::clock()) / CLOCKS_PER_SEC; }

// a run that must lock; the error names the run and what the logic did
void require_lock(const Session& session, const std::string& run) {
    if (!session.record.locked())
        throw std::runtime_error(run + ": no lock within " + std::to_string(lock_limit) +
                                 " reference cycles; states " + session.record.path());
}

void require_held(const Session& session, const std::string& run) {
    if (session.record.lost_after_lock || session.record.lock_lost || !session.loop.outputs().locked)
        throw std::runtime_error(run + ": lock was lost; states " + session.record.path());
}

struct Start {
    double time = -1;
    int ratio = 0;
    int phase = 0;
    Record record;
};

// a cold start, 256 cycles in lock, then `length` of edges, all in lock
LongRun locked_run(const Tables& tables, const LoopOptions& options, int ratio, double length,
                   const std::string& run) {
    Session session(tables, options);
    cold_start(session, ratio, lock_limit);
    require_lock(session, "cold start before the " + run + " at N = " + std::to_string(ratio));
    session.run(256);
    session.restart_record();
    LongRun result = long_run(session, length);
    require_held(session, run + " at N = " + std::to_string(ratio));
    return result;
}

LoopOptions with_noise(LoopOptions options, const NoiseTables& noise, unsigned sources) {
    if (sources & dco_white) options.dco.white_fm = noise.dco.white_fm;
    if (sources & dco_flicker) options.dco.flicker_fm = noise.dco.flicker_fm;
    if (sources & reference_noise) options.reference.noise = noise.edges.reference;
    if (sources & tdc_noise) options.tdc.noise = noise.edges.tdc;
    if (sources & divider_noise) options.divider.noise = noise.edges.divider;
    return seeded(options, noise_seed);
}

// log-spaced from band_from to band_to, each standing for the bins within
// half a step of it
std::vector<double> offsets() {
    std::vector<double> list;
    int decades = int(std::lround(std::log10(band_to / band_from)));
    for (int i = 0; i <= decades * offsets_per_decade; ++i)
        list.push_back(band_from * std::pow(10.0, double(i) / offsets_per_decade));
    return list;
}

struct Spectrum {
    double jitter = 0;
    double bin_hz = 0;
    std::vector<double> phase_noise;  // dBc/Hz at each offset
    std::vector<long> bins;           // averaged at each offset
};

Spectrum spectrum_of(const std::vector<double>& edges) {
    measure::TimeErrorSpectrum transform = measure::time_error_spectrum(edges);
    Spectrum result;
    result.jitter = measure::integrated_jitter(transform, band_from, band_to);
    result.bin_hz = transform.bin_hz;
    double half = std::pow(10.0, 0.5 / offsets_per_decade);
    for (double offset : offsets()) {
        auto [first, last] = measure::band_bins(transform, offset / half, offset * half);
        result.bins.push_back(long(last - first + 1));
        result.phase_noise.push_back(measure::phase_noise_dbc_hz(transform, offset / half, offset * half));
    }
    return result;
}

double at_offset(const Spectrum& spectrum, double offset) {
    std::vector<double> list = offsets();
    for (std::size_t i = 0; i < list.size(); ++i)
        if (std::abs(list[i] / offset - 1) < 1e-9) return spectrum.phase_noise[i];
    throw std::logic_error("no phase-noise offset at " + std::to_string(offset) + " Hz");
}

void write_phase_noise(const std::string& path, const std::string& comment,
                       const std::vector<std::pair<std::string, Spectrum>>& columns) {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw std::runtime_error(path + ": cannot write");
    std::fprintf(file, "# %s\n# offset_hz bins", comment.c_str());
    for (const auto& column : columns) std::fprintf(file, " %s", column.first.c_str());
    std::fprintf(file, "\n");
    std::vector<double> list = offsets();
    for (std::size_t i = 0; i < list.size(); ++i) {
        std::fprintf(file, "%.4e %ld", list[i], columns.front().second.bins[i]);
        for (const auto& column : columns) std::fprintf(file, " %.2f", column.second.phase_noise[i]);
        std::fprintf(file, "\n");
    }
    if (std::fclose(file) != 0) throw std::runtime_error(path + ": write failed");
}

}  // namespace

std::size_t largest(const std::vector<double>& values) {
    if (values.empty()) throw std::logic_error("no value to pick the largest of");
    std::size_t best = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i] > values[best]) best = i;
    return best;
}

int figures(const Tables& tables, const NoiseTables& noise, const std::string& out) {
    double begin = cpu_seconds();
    std::filesystem::create_directories(out);

    const LoopOptions options;
    const double period = options.reference.period;
    const double tdc_step = (tables.tdc.lead[tap_count - 1] - tables.tdc.lead[0]) / (tap_count - 1);
    SweepOptions sweep;
    sweep.amplitude = 3 * tdc_step;

    Figures figures;
    Figures extra;

    // cold start at every ratio from phases across the whole reference period
    Start worst;
    std::vector<Codes> stored(last_ratio + 1);
    for (int ratio = first_ratio; ratio <= last_ratio; ++ratio) {
        double ratio_worst = 0;
        for (int phase = 0; phase < phase_count; ++phase) {
            Session session(tables, at_phase(options, phase * period / phase_count));
            cold_start(session, ratio, lock_limit);
            require_lock(session, "cold start at N = " + std::to_string(ratio) + ", phase " + std::to_string(phase));
            double time = session.record.lock_time();
            ratio_worst = std::max(ratio_worst, time);
            if (time > worst.time) worst = {time, ratio, phase, session.record};
            if (phase == 0) stored[ratio] = stored_codes(session);
        }
        extra.add("lock_time" + at(ratio) + "_us", ratio_worst * 1e6);
    }
    figures.add("lock_time_us", worst.time * 1e6);
    extra.add("lock_time_worst_ratio", worst.ratio);
    extra.add("lock_time_worst_phase_ns", worst.phase * period / phase_count * 1e9);
    for (int state : {SETTLE, SEARCH, ACQUIRE, CALIBRATE, TRACK})
        extra.add("lock_time_worst_" + lower(state_name(state)) + "_us", worst.record.time_in(state) * 1e6);

    // modulation sweeps after a cold start and after a warm start from the
    // codes and gain read back
    double bw_min = INFINITY, bw_max = 0, peaking = -INFINITY;
    auto take = [&](const Response& response, const std::string& name) {
        bw_min = std::min(bw_min, response.bandwidth);
        bw_max = std::max(bw_max, response.bandwidth);
        peaking = std::max(peaking, response.peaking_db);
        extra.add("bw" + name + "_mhz", response.bandwidth / 1e6);
        extra.add("peaking" + name + "_db", response.peaking_db);
    };
    for (int ratio = first_ratio; ratio <= last_ratio; ++ratio) {
        std::string run = "modulation at N = " + std::to_string(ratio);
        Session session(tables, options);
        cold_start(session, ratio, lock_limit);
        require_lock(session, run + " after a cold start");
        Response cold = modulation_sweep(session, sweep);
        require_held(session, run + " after a cold start");
        take(cold, at(ratio) + "_cold");

        Codes codes = stored_codes(session);
        extra.add("gain_code" + at(ratio), codes.gain);
        restart_warm(session, codes, off_cycles, lock_limit);
        require_lock(session, run + ", warm start from the stored codes");
        extra.add("stored_lock_time" + at(ratio) + "_us", session.record.lock_time() * 1e6);
        Response warm = modulation_sweep(session, sweep);
        require_held(session, run + ", warm start from the stored codes");
        take(warm, at(ratio) + "_warm");
    }
    figures.add("bw_min_mhz", bw_min / 1e6);
    figures.add("bw_max_mhz", bw_max / 1e6);
    figures.add("peaking_db", peaking);

    // warm starts from random phases and from stale codes
    std::mt19937_64 random(1);
    std::uniform_real_distribution<double> uniform(0, period);
    double warm_worst = 0, stale_worst = 0;
    for (int ratio = first_ratio; ratio <= last_ratio; ++ratio) {
        for (int i = 0; i < random_phase_count; ++i) {
            double phase = uniform(random);
            Session session(tables, at_phase(options, phase));
            warm_start(session, ratio, stored[ratio], lock_limit);
            require_lock(session, "warm start at N = " + std::to_string(ratio) + ", phase " + std::to_string(phase));
            warm_worst = std::max(warm_worst, session.record.lock_time());
        }
        const Codes& codes = stored[ratio];
        const Codes stale[] = {{codes.band, std::max(codes.fine - 8, 0), codes.gain},
                               {codes.band, std::min(codes.fine + 8, top_fine), codes.gain},
                               {std::max(codes.band - 1, 0), codes.fine, codes.gain},
                               {std::min(codes.band + 1, band_count - 1), codes.fine, codes.gain}};
        for (const auto& start : stale) {
            Session session(tables, at_phase(options, uniform(random)));
            warm_start(session, ratio, start, lock_limit);
            require_lock(session, "warm start from stale codes at N = " + std::to_string(ratio) + ", band " +
                                      std::to_string(start.band) + " fine " + std::to_string(start.fine));
            stale_worst = std::max(stale_worst, session.record.lock_time());
        }
    }
    extra.add("warm_lock_time_us", warm_worst * 1e6);
    extra.add("stale_lock_time_us", stale_worst * 1e6);

    // ratio changes while locked
    double change_worst = 0;
    const std::pair<int, int> changes[] = {{12, 16}, {16, 12}, {14, 15}, {15, 13}};
    for (const auto& [from, to] : changes) {
        Session session(tables, options);
        cold_start(session, from, lock_limit);
        require_lock(session, "cold start at N = " + std::to_string(from));
        change_ratio(session, to, lock_limit);
        require_lock(session, "ratio change from " + std::to_string(from) + " to " + std::to_string(to));
        change_worst = std::max(change_worst, session.record.lock_time());
    }
    extra.add("ratio_change_lock_time_us", change_worst * 1e6);

    // drift by the fine range of the band in use while locked, both ways, so
    // that the fine code reaches a rail and the band steps
    int drift_losses = 0;
    for (int direction : {1, -1}) {
        Session session(tables, options);
        cold_start(session, drift_ratio, lock_limit);
        require_lock(session, "cold start before the drift");
        session.restart_record();
        double range = fine_range(session.loop.dco(), session.loop.outputs().band);
        drift(session, direction * range / drift_length, long(drift_length / period));
        session.run(1000);
        if (session.record.lost_after_lock || session.record.lock_lost || !session.loop.outputs().locked)
            ++drift_losses;
        extra.add(direction > 0 ? "drift_up_band_changes" : "drift_down_band_changes", session.record.band_changes);
    }
    extra.add("drift_lock_losses", drift_losses);

    // the long locked runs, noiseless, so their jitter is quantisation
    // alone; the worst ratio's streams are written and its figure is taken
    // from the file
    LongRun worst_run;
    double worst_jitter = -1, longest_cpu = 0;
    int worst_run_ratio = 0;
    std::vector<std::vector<double>> quiet_outputs(last_ratio + 1);
    for (int ratio = first_ratio; ratio <= last_ratio; ++ratio) {
        LongRun run = locked_run(tables, options, ratio, long_run_length, "long run");
        quiet_outputs[ratio] = run.output.times;
        double jitter = measure::integrated_jitter(run.output.times, band_from, band_to);
        extra.add("quantisation_jitter" + at(ratio) + "_ps", jitter * 1e12);
        longest_cpu = std::max(longest_cpu, run.cpu_seconds);
        if (jitter > worst_jitter) {
            worst_jitter = jitter;
            worst_run_ratio = ratio;
            worst_run = std::move(run);
        }
    }
    worst_run.write(out, "model, N = " + std::to_string(worst_run_ratio) + ", noiseless locked run of " +
                             std::to_string(int(long_run_length * 1e6)) + " us after a cold start");
    std::vector<double> edges = measure::read_edges(out + "/output.txt");
    figures.add("quantisation_jitter_ps", measure::integrated_jitter(edges, band_from, band_to) * 1e12);
    extra.add("quantisation_jitter_worst_ratio", worst_run_ratio);
    extra.add("long_run_us", long_run_length * 1e6);
    extra.add("long_run_cpu_s", longest_cpu);

    // Random jitter, an estimate: the same long runs with every noise source
    // of the tables on, from fixed seeds, and the worst ratio's figure. At that
    // ratio each source then runs alone with the same seeds, and the noiseless
    // run gives the TDC's and the fine code's quantisation, which every run
    // holds because the model can't switch it off.
    double noise_begin = cpu_seconds();
    std::vector<double> ratio_jitter;
    std::vector<Spectrum> ratio_spectra;
    for (int ratio = first_ratio; ratio <= last_ratio; ++ratio) {
        LongRun run = locked_run(tables, with_noise(options, noise, every_source), ratio, noise_run_length,
                                 "noise run");
        ratio_spectra.push_back(spectrum_of(run.output.times));
        ratio_jitter.push_back(ratio_spectra.back().jitter);
        extra.add("rj" + at(ratio) + "_ps", ratio_jitter.back() * 1e12);
    }
    std::size_t worst_index = largest(ratio_jitter);
    int noise_ratio = first_ratio + int(worst_index);
    const Spectrum& total = ratio_spectra[worst_index];
    figures.add("rj_ps", total.jitter * 1e12);
    figures.add("pn_1mhz_dbc_hz", at_offset(total, 1e6));
    figures.add("pn_10mhz_dbc_hz", at_offset(total, 1e7));
    extra.add("rj_worst_ratio", noise_ratio);

    std::vector<std::pair<std::string, Spectrum>> columns{{"total", total}};
    for (const auto& source : single_sources) {
        LongRun run = locked_run(tables, with_noise(options, noise, source.sources), noise_ratio, noise_run_length,
                                 std::string(source.name) + " noise run");
        columns.emplace_back(source.name, spectrum_of(run.output.times));
        extra.add(std::string("rj_") + source.name + "_ps", columns.back().second.jitter * 1e12);
    }
    columns.emplace_back("quantisation", spectrum_of(quiet_outputs[noise_ratio]));

    char resolution[200];
    std::snprintf(resolution, sizeof resolution,
                  "%d us locked runs after a cold start, Hann window, bins %.3g kHz apart, each offset the mean of "
                  "the bins within 1/%d decade of it",
                  int(noise_run_length * 1e6), total.bin_hz / 1e3, 2 * offsets_per_decade);
    write_phase_noise(out + "/phase_noise.txt",
                      "model, N = " + std::to_string(noise_ratio) +
                          ", phase noise L(f) of clk_out in dBc/Hz, an estimate from the noise tables; total has "
                          "every source, the next five one source each and quantisation none; " +
                          resolution,
                      columns);
    extra.add("noise_run_us", noise_run_length * 1e6);
    extra.add("noise_bin_khz", total.bin_hz / 1e3);
    extra.add("white_fm_per_hz", noise.dco.white_fm);
    extra.add("flicker_fm", noise.dco.flicker_fm);
    extra.add("dco_noise_frequency_ghz", noise.dco.frequency / 1e9);
    extra.add("reference_noise_fs", noise.edges.reference * 1e15);
    extra.add("tdc_noise_fs", noise.edges.tdc * 1e15);
    extra.add("divider_noise_fs", noise.edges.divider * 1e15);
    extra.add("noise_cpu_s", cpu_seconds() - noise_begin);

    // the divider's pulse as counted against the table's
    for (const auto& row : tables.divider.rows) {
        int ratio_s = row.ratio == 16 ? 0 : row.ratio - 12;
        double counted = Divider::high_cycles(ratio_s) * period / row.ratio;
        extra.add("divider_pulse_difference" + at(row.ratio) + "_ps", (counted - row.pulse) * 1e12);
    }

    extra.add("figures_cpu_s", cpu_seconds() - begin);
    figures.print();
    extra.print();
    return 0;
}

}  // namespace goujon
