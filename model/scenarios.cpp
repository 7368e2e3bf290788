#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>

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

void frequency_step(Session& session, double relative) {
    session.loop.dco().step(session.loop.time(), relative);
}

PowerDown power_down(Session& session, long cycles) {
    PowerDown result;
    Loop& loop = session.loop;
    session.write(CTRL, 0);
    for (long i = 1; i <= 4 && loop.outputs().dco_en; ++i) {
        session.cycle();
        if (!loop.outputs().dco_en) result.stop_cycles = i;
    }
    if (loop.outputs().dco_en) return result;

    Outputs held = loop.outputs();
    loop.output_edges.start();
    loop.divider_edges.start();
    for (long i = 0; i < cycles; ++i) {
        session.cycle();
        Outputs now = loop.outputs();
        ++result.cycles;
        result.dco_enabled += now.dco_en;
        result.divider_released += !now.div_rst;
        result.code_changes += now.band != held.band || now.fine != held.fine;
        result.locked += now.locked;
    }
    result.output_edges = long(loop.output_edges.times.size());
    result.divider_edges = long(loop.divider_edges.times.size());
    loop.output_edges.stop();
    loop.divider_edges.stop();
    result.state = (session.read(STATUS) >> 5) & 7;
    return result;
}

namespace {

struct Compared {
    double release = 0;
    std::vector<double> edges;
    std::vector<double> references;  // every rising edge, indexed by cycle
    Record record;
};

// reset, the codes, CTRL = warm start, then `cycles` from the divider's release
Compared warm_edges(const Tables& tables, const LoopOptions& options, int ratio, const Codes& codes, long cycles,
                    std::FILE* trace, int hold_band) {
    Session session(tables, options);
    session.trace_to(trace);
    Loop& loop = session.loop;
    loop.reference_edges.start();
    loop.divider_edges.start();
    session.reset();
    session.write(RATIO, ratio);
    session.write(BAND, codes.band);
    session.write(FINE, codes.fine);
    session.write(GAIN, codes.gain);
    session.write(CTRL, ctrl_warm_start);
    auto step = [&]() {
        session.cycle();
        int band = loop.outputs().band;
        if (hold_band >= 0 && band != hold_band)
            throw std::runtime_error("the warm start left band " + std::to_string(hold_band) + " for band " +
                                     std::to_string(band) + " at cycle " + std::to_string(loop.count()) +
                                     ", and the one-band table holds no other band");
    };
    for (int i = 0; i < 4 && loop.outputs().div_rst; ++i) step();
    if (loop.outputs().div_rst) throw std::runtime_error("the divider was not released after a warm start");

    Compared compared;
    compared.release = loop.last_rise();
    for (long i = 0; i < cycles; ++i) step();
    double period = loop.reference().period();
    double stop = compared.release + cycles * period + period / 4;
    for (double edge : loop.divider_edges.times)
        if (edge > compared.release + period / 2 && edge <= stop) compared.edges.push_back(edge);
    compared.references = loop.reference_edges.times;
    compared.record = session.record;
    return compared;
}

std::size_t nearest(const std::vector<double>& times, double time) {
    auto next = std::lower_bound(times.begin(), times.end(), time);
    if (next == times.end()) return times.size() - 1;
    if (next != times.begin() && time - *(next - 1) < *next - time) --next;
    return std::size_t(next - times.begin());
}

}  // namespace

PhaseStep phase_step(const Tables& tables, const LoopOptions& options, int ratio, const Codes& codes,
                     double lead, long cycles, int last, std::FILE* trace, int hold_band) {
    Compared probe = warm_edges(tables, options, ratio, codes, 4, nullptr, hold_band);
    if (probe.edges.empty()) throw std::runtime_error("no divider edge after a warm start");
    std::size_t first = nearest(probe.references, probe.edges.front());

    LoopOptions stepped = options;
    stepped.reference.step_edge = long(first);
    stepped.reference.step_time = probe.edges.front() + lead - probe.references[first];
    Compared run = warm_edges(tables, stepped, ratio, codes, cycles, trace, hold_band);
    if (long(run.edges.size()) < last) throw std::runtime_error("too few divider edges after a warm start");

    PhaseStep result;
    result.times = run.edges;
    for (double edge : run.edges) result.leads.push_back(run.references[nearest(run.references, edge)] - edge);
    result.first_lead = result.leads.front();
    result.edges = long(run.edges.size());
    auto tail = result.leads.end() - last;
    result.wander = *std::max_element(tail, result.leads.end()) - *std::min_element(tail, result.leads.end());
    result.record = run.record;
    return result;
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
