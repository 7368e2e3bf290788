#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>

namespace goujon {

LoopOptions at_phase(LoopOptions options, double phase) {
    options.dco.start_delay += phase;
    options.divider.release_delay += phase;
    return options;
}

// the band judged at the middle fine code, then the nearest code in it
Codes nearest_codes(const Dco& dco, double target) {
    Codes best{0, 0, 32};
    for (int band = 1; band < band_count; ++band)
        if (std::abs(dco.frequency(band, 32) - target) < std::abs(dco.frequency(best.band, 32) - target))
            best.band = band;
    for (int fine = 1; fine < fine_count; ++fine)
        if (std::abs(dco.frequency(best.band, fine) - target) < std::abs(dco.frequency(best.band, best.fine) - target))
            best.fine = fine;
    return best;
}

void cold_start(Session& session, int ratio, long cycles) {
    session.reset();
    session.write(RATIO, ratio);
    session.write(CTRL, ctrl_enable);
    session.run_until_locked(cycles);
}

void warm_start(Session& session, int ratio, const Codes& codes, long cycles) {
    session.reset();
    session.write(RATIO, ratio);
    session.write(BAND, codes.band);
    session.write(FINE, codes.fine);
    session.write(GAIN, codes.gain);
    session.write(CTRL, ctrl_warm_start);
    session.run_until_locked(cycles);
}

Codes stored_codes(Session& session) {
    return {session.read(BAND), session.read(FINE), session.read(GAIN)};
}

void restart_warm(Session& session, const Codes& codes, long off, long cycles) {
    session.write(CTRL, 0);
    session.run(off);
    session.restart_record();
    session.write(BAND, codes.band);
    session.write(FINE, codes.fine);
    session.write(GAIN, codes.gain);
    session.write(CTRL, ctrl_warm_start);
    session.run_until_locked(cycles);
}

// the new lock is the first after STATUS.locked has fallen
void change_ratio(Session& session, int ratio, long cycles) {
    session.restart_record();
    session.write(RATIO, ratio);
    session.run_until_locked(cycles);
}

void drift(Session& session, double rate, long cycles) {
    session.loop.dco().drift(session.loop.time(), rate);
    session.run(cycles);
    session.loop.dco().drift(session.loop.time(), 0);
}

LongRun long_run(Session& session, double length) {
    Loop& loop = session.loop;
    long cycles = long(std::ceil(length / loop.reference().period()));
    loop.reference_edges.start();
    loop.divider_edges.start();
    loop.output_edges.start();
    std::clock_t started = std::clock();
    session.run(cycles);
    double cpu = double(std::clock() - started) / CLOCKS_PER_SEC;

    LongRun run{cpu, cycles, {}, {}, {}};
    std::swap(run.reference, loop.reference_edges);
    std::swap(run.divider, loop.divider_edges);
    std::swap(run.output, loop.output_edges);
    run.reference.stop();
    run.divider.stop();
    run.output.stop();
    return run;
}

void LongRun::write(const std::string& out, const std::string& comment) const {
    reference.write(out + "/reference.txt", "reference rising edges, " + comment);
    divider.write(out + "/divider.txt", "div_clk rising edges, " + comment);
    output.write(out + "/output.txt", "clk_out rising edges, " + comment);
}

double fine_range(const Dco& dco, int band) {
    return dco.frequency(band, top_fine) / dco.frequency(band, 0) - 1;
}

}  // namespace goujon
