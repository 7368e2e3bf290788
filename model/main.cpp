#include "arguments.hpp"
#include "figures.hpp"
#include "scenarios.hpp"
#include "tables.hpp"

#include <cstdio>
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
    "  drift --ratio N --rate R               cold start, then the DCO drifts by R a second\n"
    "                                         (relative) for --length S seconds\n"
    "  modulation --ratio N [--start cold|warm] [--amplitude S] [--frequencies F,F,..]\n"
    "                                         reference phase modulation sweep\n"
    "  long-run --ratio N [--length S] [--out DIR]\n"
    "                                         a locked run, its edge streams and its jitter\n"
    "  frequency --band B --fine F            the DCO's frequency from the tables\n"
    "  tdc --lead S --width S                 the TDC's code for one divider pulse\n"
    "options of every run:\n"
    "  --phase S            divider release delay, 0 to 4e-9, sets the starting phase\n"
    "  --cycles C           longest wait for lock, in reference cycles (default 25000)\n"
    "  --code-delay S       ref_clk edge to new DCO frequency (default 100e-12)\n"
    "  --start-delay S      ref_clk edge to the DCO's phase zero (default 100e-12)\n"
    "  --reference-noise S, --tdc-noise S  white time noise, s rms (default 0)\n"
    "  --white-fm H0, --flicker-fm H1      DCO frequency noise S_y = H0 + H1/f (default 0)\n"
    "  --seed K             seed of every noise source (default 1)\n"
    "  --trace FILE         one line a cycle: cycle, time, state, band, fine, e, tdc_q,\n"
    "                       dco_en, div_rst, locked\n";

LoopOptions loop_options(const Arguments& arguments) {
    LoopOptions options;
    options.dco.code_delay = arguments.number("code-delay", options.dco.code_delay);
    options.dco.start_delay = arguments.number("start-delay", options.dco.start_delay);
    options.divider.release_delay = arguments.number("phase", 0);
    options.reference.noise = arguments.number("reference-noise", 0);
    options.tdc.noise = arguments.number("tdc-noise", 0);
    options.dco.white_fm = arguments.number("white-fm", 0);
    options.dco.flicker_fm = arguments.number("flicker-fm", 0);
    long seed = arguments.whole("seed", 1);
    options.reference.seed = seed * 8 + 1;
    options.dco.seed = seed * 8 + 2;
    options.tdc.seed = seed * 8 + 4;
    if (options.divider.release_delay < 0 || options.divider.release_delay >= options.reference.period)
        throw UsageError("--phase must lie from 0 to under one reference period");
    return options;
}

int ratio_of(const Arguments& arguments, const char* name = "ratio") {
    long ratio = arguments.whole(name);
    if (ratio < 12 || ratio > 16) throw UsageError(std::string("--") + name + " must be 12 to 16");
    return int(ratio);
}

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }
void print(const char* name, int value) { std::printf("%s = %d\n", name, value); }
void print(const char* name, const std::string& value) { std::printf("%s = %s\n", name, value.c_str()); }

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
