#include "arguments.hpp"
#include "figures.hpp"
#include "measure/edges.hpp"
#include "measure/jitter.hpp"
#include "modulation.hpp"
#include "scenarios.hpp"
#include "tables.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <vector>
#include <iostream>
#include <memory>
#include <random>
#include <string>

using namespace goujon;

namespace {

const char* usage =
    "usage: goujon-model COMMAND --tables DIR [options]\n"
    "commands:\n"
    "  figures --out DIR                      the model bench's figures; the tables' folder\n"
    "                                         must hold the noise tables too\n"
    "  noise                                  the noise tables as read\n"
    "  cold-start --ratio N                   reset, RATIO, CTRL = enable, until locked\n"
    "  warm-start --ratio N [--band B --fine F --gain G] [--band-offset B --fine-offset F]\n"
    "                                         reset, codes, CTRL = warm start, until locked;\n"
    "                                         the codes default to the table's nearest, and\n"
    "                                         the offsets are added to them\n"
    "  starts --ratio N --count K [--start cold|warm] [--seed S] [--band-offset B --fine-offset F]\n"
    "                                         K starts from seeded random phases; warm starts\n"
    "                                         take the codes of a cold start at --phase, plus\n"
    "                                         the offsets\n"
    "  stored-start --ratio N                 cold start, then power-down and a warm start\n"
    "                                         from the codes and gain read back\n"
    "  ratio-change --ratio N --to M          cold start at N, then RATIO = M while locked\n"
    "  drift --ratio N --rate R [--length S]  cold start, then the DCO drifts by R a second\n"
    "                                         (relative) for S seconds (default 40e-6)\n"
    "  step --ratio N --size R [--after C]    cold start, then the DCO's frequency moves by R\n"
    "                                         (relative) at once; until locked again; with\n"
    "                                         --after, C cycles after the CTRL write instead\n"
    "  power-down --ratio N [--off C]         cold start, CTRL = 0 for C cycles (default 64),\n"
    "                                         then a warm start from the codes read back\n"
    "  refused-writes --ratio N               cold start, refused RATIO and GAIN values,\n"
    "                                         STATUS writes, then a warm start\n"
    "  phase-step --ratio N [--lead S] [--fine-offset F] [--length C]\n"
    "             [--band B --fine F --gain G] [--band-table FILE] [--leads FILE]\n"
    "                                         warm start from the nearest codes plus F (default\n"
    "                                         -1), or from B, F and G, with the first compared\n"
    "                                         divider edge S early (default five mean TDC\n"
    "                                         steps), C cycles (default 40); the lead's spread\n"
    "                                         over the last 32. --band-table takes the DCO from\n"
    "                                         a table of one band and fails if the run leaves\n"
    "                                         it; --leads writes every compared edge's lead\n"
    "  modulation --ratio N [--start cold|warm|stored] [--amplitude S] [--frequencies F,F,..]\n"
    "             [--settle-cycles C] [--measure-cycles C] [--measure-periods P] [--out DIR]\n"
    "                                         reference phase modulation sweep; with --out,\n"
    "                                         each tone's edge streams\n"
    "  long-run --ratio N --out DIR [--start cold|warm|stored] [--length S]\n"
    "           [--vcd FILE [--vcd-cycles C]]\n"
    "                                         a locked run, its edge streams and its jitter;\n"
    "                                         --vcd writes the logic's ports from reset to\n"
    "                                         the end of the run's first C cycles (default\n"
    "                                         1000), and vcd_window_ps gives those cycles\n"
    "  frequency --band B --fine F            the DCO's frequency from the tables\n"
    "  tdc --lead S --width S                 the TDC's code for one divider pulse\n"
    "options of every run:\n"
    "  --phase S            starting phase, 0 to 4e-9: the DCO's start and the divider's\n"
    "                       release both wait S longer\n"
    "  --cycles C           longest wait for lock, in reference cycles (default 25000)\n"
    "  --code-delay S       ref_clk edge to new DCO frequency (default 100e-12)\n"
    "  --start-delay S      ref_clk edge to the DCO's phase zero (default 100e-12)\n"
    "  --reference-noise S, --tdc-noise S, --divider-noise S\n"
    "                       white time noise, s rms (default 0)\n"
    "  --white-fm H0, --flicker-fm H1      DCO frequency noise S_y = H0 + H1/f (default 0)\n"
    "  --settling A, --settling-time T, --table-age S\n"
    "                       the DCO's frequency rises by A (relative) after each start,\n"
    "                       as 1 - exp(-t / T), and the tables hold S after a start\n"
    "                       (default none)\n"
    "  --seed K             seed of every noise source (default 1)\n"
    "  --trace FILE         one line a cycle: cycle, rising edge (s), state, band, fine, e,\n"
    "                       tdc_q, dco_en, div_rst, locked, and the latest div_clk rise\n"
    "                       less that edge (ps)\n";

LoopOptions loop_options(const Arguments& arguments) {
    LoopOptions options;
    options.dco.code_delay = arguments.number("code-delay", options.dco.code_delay);
    options.dco.start_delay = arguments.number("start-delay", options.dco.start_delay);
    options.reference.noise = arguments.number("reference-noise", 0);
    options.tdc.noise = arguments.number("tdc-noise", 0);
    options.divider.noise = arguments.number("divider-noise", 0);
    options.dco.white_fm = arguments.number("white-fm", 0);
    options.dco.flicker_fm = arguments.number("flicker-fm", 0);
    options.dco.settling = arguments.number("settling", 0);
    options.dco.settling_time = arguments.number("settling-time", 0);
    options.dco.table_age = arguments.number("table-age", 0);
    if (options.dco.settling_time < 0) throw UsageError("--settling-time must not be negative");
    options = seeded(options, arguments.whole("seed", 1));
    double phase = arguments.number("phase", 0);
    if (phase < 0 || phase >= options.reference.period)
        throw UsageError("--phase must lie from 0 to under one reference period");
    return at_phase(options, phase);
}

int ratio_of(const Arguments& arguments, const char* name = "ratio") {
    long ratio = arguments.whole(name);
    if (ratio < 12 || ratio > 16) throw UsageError(std::string("--") + name + " must be 12 to 16");
    return int(ratio);
}

// cold: reset and search; warm: the table's nearest codes; stored: a cold
// start, power-down and a warm start from the codes read back
void begin(Session& session, const std::string& start, int ratio, const LoopOptions& options, long cycles) {
    if (start == "warm") {
        warm_start(session, ratio, nearest_codes(session.loop.dco(), ratio / options.reference.period), cycles);
    } else if (start == "cold" || start == "stored") {
        cold_start(session, ratio, cycles);
        if (start == "stored") restart_warm(session, stored_codes(session), 16, cycles);
    } else {
        throw UsageError("--start must be cold, warm or stored");
    }
}

double tdc_step(const TdcTable& table) {
    return (table.lead[tap_count - 1] - table.lead[0]) / (tap_count - 1);
}

std::vector<double> number_list(const std::string& text) {
    std::vector<double> values;
    std::size_t from = 0;
    while (from <= text.size()) {
        std::size_t comma = text.find(',', from);
        std::string word = text.substr(from, comma == std::string::npos ? std::string::npos : comma - from);
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (word.empty() || *end != '\0' || !(value > 0)) throw UsageError("not a positive number: " + word);
        values.push_back(value);
        if (comma == std::string::npos) break;
        from = comma + 1;
    }
    return values;
}

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }
void print(const char* name, int value) { std::printf("%s = %d\n", name, value); }
void print(const char* name, const std::string& value) { std::printf("%s = %s\n", name, value.c_str()); }

// `locked` says whether a lock came in the record, which starts at the reset,
// the warm restart or the ratio write; a record begun while locked shows none
void print(const Record& record, Session& session) {
    print("states", record.path());
    print("locked", int(record.locked()));
    if (record.locked()) print("lock_time_us", record.lock_time() * 1e6);
    if (record.quiet_from >= 0) print("quiet_time_us", (record.quiet_at - record.start) * 1e6);
    print("lock_lost", int(record.lock_lost));
    print("lost_after_lock", int(record.lost_after_lock));
    print("band_fail", int(record.band_fail));
    print("cal_fail", int(record.cal_fail));
    print("write_error", int(record.write_error));
    print("band_changes", record.band_changes);
    print("restarts", record.restarts);
    if (record.visited(SEARCH) && record.searched_band >= 0) {
        Outputs outputs = session.loop.outputs();
        int ratio = outputs.ratio_p ? 16 : 12 + outputs.ratio_s;
        double target = ratio / session.loop.reference().period();
        print("search_band", record.searched_band);
        print("search_error_pct", 100 * (session.loop.dco().frequency(record.searched_band, 32) / target - 1));
    }
    Codes codes = stored_codes(session);
    print("band", codes.band);
    print("fine", codes.fine);
    print("gain", codes.gain);
    print("error", session.loop.error());
}

void check_codes(const Codes& codes) {
    if (codes.band < 0 || codes.band >= band_count || codes.fine < 0 || codes.fine >= fine_count)
        throw UsageError("the codes with their offsets must lie in bands 0 to 31 and fine 0 to 63");
}

int status_bit(Session& session, int bit) { return (session.read(STATUS) >> bit) & 1; }

// many starts from seeded random phases, summed up; a warm start takes the
// codes and gain of a cold start at the options' own phase
int starts(const Tables& tables, const LoopOptions& options, const Arguments& arguments, int ratio, long cycles) {
    std::string start = arguments.text("start", "cold");
    long count = arguments.whole("count");
    long seed = arguments.whole("seed", 1);
    int band_offset = int(arguments.whole("band-offset", 0));
    int fine_offset = int(arguments.whole("fine-offset", 0));
    arguments.check_all_used();
    if (start != "cold" && start != "warm") throw UsageError("--start must be cold or warm");
    if (count < 1) throw UsageError("--count must be at least 1");

    Codes codes{};
    if (start == "warm") {
        Session session(tables, options);
        cold_start(session, ratio, cycles);
        if (!session.record.locked()) throw std::runtime_error("the cold start before the warm starts did not lock");
        codes = stored_codes(session);
        print("stored_band", codes.band);
        print("stored_fine", codes.fine);
        print("stored_gain", codes.gain);
        codes.band += band_offset;
        codes.fine += fine_offset;
        check_codes(codes);
    }

    std::mt19937_64 random{std::uint64_t(seed)};
    std::uniform_real_distribution<double> uniform(0, options.reference.period);
    long locked = 0, acquired = 0, restarts = 0, differing = 0, kept = 0;
    long lock_lost = 0, band_fail = 0, cal_fail = 0, write_error = 0;
    double worst = 0, worst_phase = 0, search_error = 0;
    int gain_min = 255, gain_max = 0;
    double target = ratio / options.reference.period;
    std::string path;
    for (long i = 0; i < count; ++i) {
        double phase = uniform(random);
        Session session(tables, at_phase(options, phase));
        if (start == "cold")
            cold_start(session, ratio, cycles);
        else
            warm_start(session, ratio, codes, cycles);
        const Record& record = session.record;
        if (i == 0) path = record.path();
        differing += record.path() != path;
        locked += record.locked();
        acquired += record.visited(ACQUIRE);
        restarts += record.restarts;
        lock_lost += record.lock_lost;
        band_fail += record.band_fail;
        cal_fail += record.cal_fail;
        write_error += record.write_error;
        double time = record.locked() ? record.lock_time() : INFINITY;
        if (time > worst) {
            worst = time;
            worst_phase = phase;
        }
        if (record.searched_band >= 0 && record.visited(SEARCH)) {
            double error = session.loop.dco().frequency(record.searched_band, 32) / target - 1;
            if (std::abs(error) > std::abs(search_error)) search_error = error;
        }
        int gain = session.read(GAIN);
        gain_min = std::min(gain_min, gain);
        gain_max = std::max(gain_max, gain);
        kept += gain == codes.gain;
    }
    print("runs", int(count));
    print("states", path);
    print("other_paths", int(differing));
    print("locked_runs", int(locked));
    if (locked == count) print("worst_lock_time_us", worst * 1e6);
    print("worst_phase_ns", worst_phase * 1e9);
    print("acquire_runs", int(acquired));
    if (start == "cold") print("largest_search_error_pct", 100 * search_error);
    print("restarts", int(restarts));
    print("lock_lost_runs", int(lock_lost));
    print("band_fail_runs", int(band_fail));
    print("cal_fail_runs", int(cal_fail));
    print("write_error_runs", int(write_error));
    print("gain_min", gain_min);
    print("gain_max", gain_max);
    if (start == "warm") print("gain_kept_runs", int(kept));
    return 0;
}

// refused values of RATIO and GAIN while locked: each must set write_error,
// leave the ratio and the lock alone, and only a one in STATUS bit 4 clears it
int refused_writes(Session& session, int ratio, long cycles) {
    cold_start(session, ratio, cycles);
    print("first_locked", int(session.record.locked()));
    auto divider_ratio = [&session]() {
        Outputs outputs = session.loop.outputs();
        return outputs.ratio_p ? 16 : 12 + outputs.ratio_s;
    };

    for (int value : {12, 80, 40}) {
        session.write(GAIN, value);
        print(("gain_" + std::to_string(value) + "_write_error").c_str(), status_bit(session, 4));
    }
    for (int value : {0, 11, 17, 28, 31, 44, 255}) {
        std::string name = "ratio_" + std::to_string(value);
        session.write(RATIO, value);
        session.run(2);
        print((name + "_write_error").c_str(), status_bit(session, 4));
        print((name + "_read").c_str(), session.read(RATIO));
        print((name + "_divider").c_str(), divider_ratio());
        print((name + "_locked").c_str(), status_bit(session, 0));
        session.write(STATUS, 0x10);
    }
    for (int value : {0, 11, 81, 255}) {
        std::string name = "gain_" + std::to_string(value);
        session.write(GAIN, value);
        session.run(2);
        print((name + "_write_error").c_str(), status_bit(session, 4));
        print((name + "_locked").c_str(), status_bit(session, 0));
        session.write(STATUS, 0x10);
    }

    session.write(GAIN, 11);
    session.write(STATUS, 0xef);
    print("write_error_after_other_bits", status_bit(session, 4));
    session.write(STATUS, 0x10);
    print("write_error_after_bit_4", status_bit(session, 4));

    // the last accepted GAIN, 40, is the one a warm start takes
    Codes codes = stored_codes(session);
    session.write(CTRL, 0);
    session.run(16);
    session.restart_record();
    session.write(BAND, codes.band);
    session.write(FINE, codes.fine);
    session.write(CTRL, ctrl_warm_start);
    session.run_until_locked(cycles);
    print("warm_locked", int(session.record.locked()));
    print("warm_gain", session.read(GAIN));
    print("warm_ratio", session.read(RATIO));
    print("warm_write_error", int(session.record.write_error));
    return 0;
}

// the transistor run's warm start and phase step; with --band-table the DCO
// comes from a table of one band, which the run must not leave
int phase_step_command(const Arguments& arguments) {
    std::string folder = arguments.text("tables");
    Tables tables;
    int hold_band = -1;
    if (arguments.has("band-table")) {
        BandTable band = read_band_table(arguments.text("band-table"));
        tables = {band.table, read_tdc_table(folder + "/tdc_table.txt"),
                  read_divider_table(folder + "/divider_table.txt")};
        hold_band = band.band;
    } else {
        tables = read_tables(folder);
    }

    LoopOptions options = loop_options(arguments);
    int ratio = ratio_of(arguments);
    double step = tdc_step(tables.tdc);
    double lead = arguments.number("lead", 5 * step);
    long length = arguments.whole("length", 40);
    Dco dco(tables.dco, options.dco);
    Codes codes = nearest_codes(dco, ratio / options.reference.period);
    if (hold_band >= 0) codes.band = hold_band;
    codes.band = int(arguments.whole("band", codes.band));
    if (arguments.has("fine") && arguments.has("fine-offset"))
        throw UsageError("--fine and --fine-offset exclude each other");
    codes.fine = arguments.has("fine") ? int(arguments.whole("fine")) : codes.fine + int(arguments.whole("fine-offset", -1));
    codes.gain = int(arguments.whole("gain", codes.gain));
    std::string trace = arguments.text("trace", "");
    std::string leads = arguments.text("leads", "");
    arguments.check_all_used();
    check_codes(codes);
    if (length < 34) throw UsageError("--length must be at least 34 cycles");
    if (hold_band >= 0 && codes.band != hold_band)
        throw UsageError("--band must be the band of --band-table, " + std::to_string(hold_band));

    std::unique_ptr<std::FILE, int (*)(std::FILE*)> trace_file(nullptr, std::fclose);
    if (!trace.empty()) {
        trace_file.reset(std::fopen(trace.c_str(), "w"));
        if (!trace_file) throw std::runtime_error(trace + ": cannot write");
    }
    PhaseStep result = phase_step(tables, options, ratio, codes, lead, length, 32, trace_file.get(), hold_band);
    if (!leads.empty()) {
        std::unique_ptr<std::FILE, int (*)(std::FILE*)> file(std::fopen(leads.c_str(), "w"), std::fclose);
        if (!file) throw std::runtime_error(leads + ": cannot write");
        std::fprintf(file.get(), "# compared divider edge: time_s lead_s (positive when the divider is early)\n");
        for (std::size_t i = 0; i < result.leads.size(); ++i)
            std::fprintf(file.get(), "%.12e %.6e\n", result.times[i], result.leads[i]);
        if (std::fflush(file.get()) != 0) throw std::runtime_error(leads + ": write error");
    }
    print("band", codes.band);
    print("fine", codes.fine);
    print("gain", codes.gain);
    print("states", result.record.path());
    print("first_lead_ps", result.first_lead * 1e12);
    print("first_lead_steps", result.first_lead / step);
    print("compared_edges", int(result.edges));
    print("wander_ps", result.wander * 1e12);
    print("lock_lost", int(result.record.lock_lost));
    return 0;
}

int run(const std::string& command, const Arguments& arguments) {
    if (command == "figures") {
        std::string tables = arguments.text("tables");
        std::string out = arguments.text("out");
        arguments.check_all_used();
        Tables read = read_tables(tables);
        return figures(read, read_noise_tables(tables), out);
    }
    if (command == "noise") {
        std::string tables = arguments.text("tables");
        arguments.check_all_used();
        NoiseTables noise = read_noise_tables(tables);
        print("white_fm", noise.dco.white_fm);
        print("flicker_fm", noise.dco.flicker_fm);
        print("frequency_hz", noise.dco.frequency);
        print("reference_s", noise.edges.reference);
        print("tdc_s", noise.edges.tdc);
        print("divider_s", noise.edges.divider);
        return 0;
    }
    if (command == "phase-step") return phase_step_command(arguments);

    Tables tables = read_tables(arguments.text("tables"));

    if (command == "frequency") {
        long band = arguments.whole("band");
        long fine = arguments.whole("fine");
        arguments.check_all_used();
        if (band < 0 || band >= band_count || fine < 0 || fine >= fine_count)
            throw UsageError("--band must be 0 to 31 and --fine 0 to 63");
        Dco dco(tables.dco, DcoOptions{});
        std::printf("frequency_hz = %.9e\n", dco.frequency(int(band), int(fine)));
        return 0;
    }
    if (command == "tdc") {
        double lead = arguments.number("lead");
        double width = arguments.number("width");
        arguments.check_all_used();
        Tdc tdc(tables.tdc, TdcOptions{});
        print("code", tdc.code(lead, width));
        return 0;
    }

    LoopOptions options = loop_options(arguments);
    long cycles = arguments.whole("cycles", 25000);
    int ratio = ratio_of(arguments);
    std::string trace = arguments.text("trace", "");
    std::unique_ptr<std::FILE, int (*)(std::FILE*)> trace_file(nullptr, std::fclose);
    if (!trace.empty()) {
        trace_file.reset(std::fopen(trace.c_str(), "w"));
        if (!trace_file) throw std::runtime_error(trace + ": cannot write");
    }

    if (command == "cold-start") {
        arguments.check_all_used();
        Session session(tables, options);
        session.trace_to(trace_file.get());
        cold_start(session, ratio, cycles);
        print(session.record, session);
        return 0;
    }
    if (command == "warm-start") {
        Dco dco(tables.dco, options.dco);
        Codes codes = nearest_codes(dco, ratio / options.reference.period);
        codes.band = int(arguments.whole("band", codes.band));
        codes.fine = int(arguments.whole("fine", codes.fine));
        codes.gain = int(arguments.whole("gain", codes.gain));
        codes.band += int(arguments.whole("band-offset", 0));
        codes.fine += int(arguments.whole("fine-offset", 0));
        check_codes(codes);
        arguments.check_all_used();
        Session session(tables, options);
        session.trace_to(trace_file.get());
        warm_start(session, ratio, codes, cycles);
        print(session.record, session);
        return 0;
    }
    if (command == "stored-start") {
        arguments.check_all_used();
        Session session(tables, options);
        session.trace_to(trace_file.get());
        begin(session, "stored", ratio, options, cycles);
        print(session.record, session);
        return 0;
    }
    if (command == "ratio-change") {
        int to = ratio_of(arguments, "to");
        arguments.check_all_used();
        Session session(tables, options);
        session.trace_to(trace_file.get());
        cold_start(session, ratio, cycles);
        print("first_locked", int(session.record.locked()));
        change_ratio(session, to, cycles);
        print(session.record, session);
        return 0;
    }
    if (command == "drift") {
        double rate = arguments.number("rate");
        double length = arguments.number("length", 40e-6);
        arguments.check_all_used();
        Session session(tables, options);
        session.trace_to(trace_file.get());
        cold_start(session, ratio, cycles);
        print("first_locked", int(session.record.locked()));
        session.restart_record();
        drift(session, rate, long(length / options.reference.period));
        session.run(1000);
        print("lock_lost", int(session.record.lock_lost));
        print("lost_after_lock", int(session.record.lost_after_lock));
        print("band_fail", int(session.record.band_fail));
        print("restarts", session.record.restarts);
        print("band_changes", session.record.band_changes);
        print("band", session.loop.outputs().band);
        print("fine", session.loop.outputs().fine);
        print("locked_after_drift", int(session.loop.outputs().locked));
        return 0;
    }
    if (command == "starts") return starts(tables, options, arguments, ratio, cycles);
    if (command == "step") {
        double size = arguments.number("size");
        long after = arguments.whole("after", -1);
        arguments.check_all_used();
        Session session(tables, options);
        session.trace_to(trace_file.get());
        if (after >= 0) {
            session.reset();
            session.write(RATIO, ratio);
            session.write(CTRL, ctrl_enable);
            session.run(after);
            print("state_at_step", state_name((session.read(STATUS) >> 5) & 7));
            frequency_step(session, size);
            session.run_until_locked(cycles);
            print(session.record, session);
            return 0;
        }
        cold_start(session, ratio, cycles);
        print("first_locked", int(session.record.locked()));
        session.run(64);
        session.restart_record();
        frequency_step(session, size);
        session.run_until_locked(cycles);
        print(session.record, session);
        session.run(64);
        print("lock_lost_held", status_bit(session, 1));
        session.write(STATUS, 0x10);
        print("lock_lost_after_bit_4", status_bit(session, 1));
        session.write(STATUS, 0x02);
        print("lock_lost_after_bit_1", status_bit(session, 1));
        print("locked_at_end", status_bit(session, 0));
        return 0;
    }
    if (command == "power-down") {
        long off = arguments.whole("off", 64);
        arguments.check_all_used();
        if (off < 1) throw UsageError("--off must be at least 1");
        Session session(tables, options);
        session.trace_to(trace_file.get());
        cold_start(session, ratio, cycles);
        print("first_locked", int(session.record.locked()));
        session.run(64);
        PowerDown down = power_down(session, off);
        print("stop_cycles", int(down.stop_cycles));
        print("off_cycles", int(down.cycles));
        print("off_dco_enabled", int(down.dco_enabled));
        print("off_divider_released", int(down.divider_released));
        print("off_code_changes", int(down.code_changes));
        print("off_locked", int(down.locked));
        print("off_output_edges", int(down.output_edges));
        print("off_divider_edges", int(down.divider_edges));
        print("off_state", state_name(down.state));
        Codes codes = stored_codes(session);
        session.restart_record();
        session.write(BAND, codes.band);
        session.write(FINE, codes.fine);
        session.write(GAIN, codes.gain);
        session.write(CTRL, ctrl_warm_start);
        session.run_until_locked(cycles);
        print(session.record, session);
        print("gain_kept", int(session.read(GAIN) == codes.gain));
        return 0;
    }
    if (command == "refused-writes") {
        arguments.check_all_used();
        Session session(tables, options);
        session.trace_to(trace_file.get());
        return refused_writes(session, ratio, cycles);
    }
    if (command == "long-run") {
        std::string start = arguments.text("start", "cold");
        double length = arguments.number("length", 400e-6);
        std::string out = arguments.text("out");
        std::string vcd = arguments.text("vcd", "");
        long vcd_cycles = arguments.whole("vcd-cycles", 1000);
        arguments.check_all_used();
        std::filesystem::create_directories(out);

        Session session(tables, options);
        session.trace_to(trace_file.get());
        std::unique_ptr<VcdWriter> writer;
        if (!vcd.empty()) {
            long run_cycles = long(std::ceil(length / options.reference.period));
            if (vcd_cycles < 1 || vcd_cycles > run_cycles)
                throw UsageError("--vcd-cycles must lie from 1 to the run's length in cycles");
            writer = std::make_unique<VcdWriter>(vcd, "goujon_logic", logic_ports());
            session.loop.dump_ports(writer.get());
        }
        begin(session, start, ratio, options, cycles);
        print(session.record, session);
        session.run(256);
        session.restart_record();
        long long window_start = writer ? writer->at_ps(session.loop.time()) : 0;
        if (writer) session.loop.end_dump_after(vcd_cycles);
        LongRun run = long_run(session, length);
        run.write(out, "model, N = " + std::to_string(ratio) + ", " + start + " start");
        print("long_run_cycles", double(run.cycles));
        print("long_run_cpu_s", run.cpu_seconds);
        print("locked_after_run", int(session.loop.outputs().locked));
        print("lost_after_lock", int(session.record.lost_after_lock));
        if (writer) {
            print("vcd_cycles", int(vcd_cycles));
            std::printf("vcd_window_ps = %lld %lld\n", window_start, writer->end_ps());
        }
        // with every noise input at zero the figure is quantisation alone
        std::vector<double> edges = measure::read_edges(out + "/output.txt");
        bool noiseless = options.reference.noise == 0 && options.tdc.noise == 0 && options.divider.noise == 0 &&
                         options.dco.white_fm == 0 && options.dco.flicker_fm == 0;
        print(noiseless ? "quantisation_jitter_ps" : "jitter_estimate_ps",
              measure::integrated_jitter(edges, 1e4, 1e8) * 1e12);
        return 0;
    }
    if (command == "modulation") {
        std::string start = arguments.text("start", "cold");
        SweepOptions sweep;
        sweep.amplitude = arguments.number("amplitude", 3 * tdc_step(tables.tdc));
        if (arguments.has("frequencies")) sweep.frequencies = number_list(arguments.text("frequencies"));
        sweep.settle_cycles = arguments.whole("settle-cycles", sweep.settle_cycles);
        sweep.measure_cycles = arguments.whole("measure-cycles", sweep.measure_cycles);
        sweep.measure_periods = arguments.number("measure-periods", sweep.measure_periods);
        sweep.out = arguments.text("out", "");
        arguments.check_all_used();
        if (!sweep.out.empty()) std::filesystem::create_directories(sweep.out);

        Session session(tables, options);
        session.trace_to(trace_file.get());
        begin(session, start, ratio, options, cycles);
        print(session.record, session);
        Response response = modulation_sweep(session, sweep);
        for (const auto& point : response.points)
            std::printf("gain_db_%.0fkhz = %.4f\n", point.frequency / 1e3, point.gain_db);
        print("bandwidth_mhz", response.bandwidth / 1e6);
        print("peaking_db", response.peaking_db);
        print("peak_frequency_mhz", response.peak_frequency / 1e6);
        print("locked_after_sweep", int(session.loop.outputs().locked));
        print("lost_after_lock", int(session.record.lost_after_lock));
        return 0;
    }
    throw UsageError("unknown command " + command);
}

}  // namespace

int main(int count, char** words) {
    if (count < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = words[1];
    if (command == "help" || command == "--help") {
        std::cout << usage;
        return 0;
    }
    try {
        Arguments arguments(count, words, 2);
        return run(command, arguments);
    } catch (const UsageError& error) {
        std::cerr << "goujon-model: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "goujon-model: " << error.what() << "\n";
        return 1;
    }
}
