#include "arguments.hpp"
#include "figures.hpp"
#include "measure/edges.hpp"
#include "measure/jitter.hpp"
#include "modulation.hpp"
#include "scenarios.hpp"
#include "tables.hpp"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <vector>
#include <iostream>
#include <memory>
#include <string>

using namespace goujon;

namespace {

const char* usage =
    "usage: goujon-model COMMAND --tables DIR [options]\n"
    "commands:\n"
    "  figures --out DIR                      the model bench's figures\n"
    "  cold-start --ratio N                   reset, RATIO, CTRL = enable, until locked\n"
    "  warm-start --ratio N [--band B --fine F --gain G]\n"
    "                                         reset, codes, CTRL = warm start, until locked;\n"
    "                                         the codes default to the table's nearest\n"
    "  stored-start --ratio N                 cold start, then power-down and a warm start\n"
    "                                         from the codes and gain read back\n"
    "  ratio-change --ratio N --to M          cold start at N, then RATIO = M while locked\n"
    "  drift --ratio N --rate R [--length S]  cold start, then the DCO drifts by R a second\n"
    "                                         (relative) for S seconds (default 40e-6)\n"
    "  modulation --ratio N [--start cold|warm|stored] [--amplitude S] [--frequencies F,F,..]\n"
    "             [--settle-cycles C] [--measure-cycles C] [--measure-periods P] [--out DIR]\n"
    "                                         reference phase modulation sweep; with --out,\n"
    "                                         each tone's edge streams\n"
    "  long-run --ratio N --out DIR [--start cold|warm|stored] [--length S]\n"
    "                                         a locked run, its edge streams and its jitter\n"
    "  frequency --band B --fine F            the DCO's frequency from the tables\n"
    "  tdc --lead S --width S                 the TDC's code for one divider pulse\n"
    "options of every run:\n"
    "  --phase S            starting phase, 0 to 4e-9: the DCO's start and the divider's\n"
    "                       release both wait S longer\n"
    "  --cycles C           longest wait for lock, in reference cycles (default 25000)\n"
    "  --code-delay S       ref_clk edge to new DCO frequency (default 100e-12)\n"
    "  --start-delay S      ref_clk edge to the DCO's phase zero (default 100e-12)\n"
    "  --reference-noise S, --tdc-noise S  white time noise, s rms (default 0)\n"
    "  --white-fm H0, --flicker-fm H1      DCO frequency noise S_y = H0 + H1/f (default 0)\n"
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
    options.dco.white_fm = arguments.number("white-fm", 0);
    options.dco.flicker_fm = arguments.number("flicker-fm", 0);
    long seed = arguments.whole("seed", 1);
    options.reference.seed = seed * 8 + 1;
    options.dco.seed = seed * 8 + 2;
    options.tdc.seed = seed * 8 + 4;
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
    Codes codes = stored_codes(session);
    print("band", codes.band);
    print("fine", codes.fine);
    print("gain", codes.gain);
    print("error", session.loop.error());
}

int run(const std::string& command, const Arguments& arguments) {
    if (command == "figures") {
        std::string tables = arguments.text("tables");
        std::string out = arguments.text("out");
        arguments.check_all_used();
        return figures(read_tables(tables), out);
    }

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
        print("band_changes", session.record.band_changes);
        print("band", session.loop.outputs().band);
        print("fine", session.loop.outputs().fine);
        print("locked_after_drift", int(session.loop.outputs().locked));
        return 0;
    }
    if (command == "long-run") {
        std::string start = arguments.text("start", "cold");
        double length = arguments.number("length", 400e-6);
        std::string out = arguments.text("out");
        arguments.check_all_used();
        std::filesystem::create_directories(out);

        Session session(tables, options);
        session.trace_to(trace_file.get());
        begin(session, start, ratio, options, cycles);
        print(session.record, session);
        session.run(256);
        session.restart_record();
        LongRun run = long_run(session, length);
        run.write(out, "model, N = " + std::to_string(ratio) + ", " + start + " start");
        print("long_run_cycles", double(run.cycles));
        print("long_run_cpu_s", run.cpu_seconds);
        print("locked_after_run", int(session.loop.outputs().locked));
        print("lost_after_lock", int(session.record.lost_after_lock));
        // with every noise input at zero the figure is quantisation alone
        std::vector<double> edges = measure::read_edges(out + "/output.txt");
        bool noiseless = options.reference.noise == 0 && options.tdc.noise == 0 && options.dco.white_fm == 0 &&
                         options.dco.flicker_fm == 0;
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
