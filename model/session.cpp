#include "session.hpp"

#include <cstdlib>

namespace goujon {

bool Record::visited(int state) const {
    for (const auto& visit : states)
        if (visit.state == state) return true;
    return false;
}

double Record::time_in(int state) const {
    double total = 0;
    double end = locked() ? locked_at : (states.empty() ? 0 : states.back().time);
    for (std::size_t i = 0; i < states.size(); ++i) {
        if (states[i].state != state) continue;
        double leave = i + 1 < states.size() ? states[i + 1].time : end;
        if (leave > end) leave = end;
        if (leave > states[i].time) total += leave - states[i].time;
    }
    return total;
}

std::string Record::path() const {
    std::string text;
    for (const auto& visit : states) {
        if (!text.empty()) text += " ";
        text += state_name(visit.state);
    }
    return text;
}

Session::Session(const Tables& tables, const LoopOptions& options) : loop(tables, options) {}

void Session::observe() {
    int status = loop.read(STATUS);
    int state = (status >> 5) & 7;
    long cycle = loop.count();
    double rise = loop.last_rise();

    if (state != last_state_) {
        if (state == IDLE && !record.states.empty()) ++record.restarts;
        record.states.push_back({state, cycle, rise});
    }
    if (state == ACQUIRE && record.searched_band < 0) record.searched_band = loop.outputs().band;
    last_state_ = state;

    bool locked = status & 1;
    if (!locked) record.unlocked_seen = true;
    if (locked && record.unlocked_seen && record.locked_cycle < 0) {
        record.locked_cycle = cycle;
        record.locked_at = rise;
    }
    if (was_locked_ && !locked) record.lost_after_lock = true;
    was_locked_ = locked;

    record.lock_lost |= bool(status & 2);
    record.band_fail |= bool(status & 4);
    record.cal_fail |= bool(status & 8);
    record.write_error |= bool(status & 16);

    int band = loop.outputs().band;
    if (last_band_ >= 0 && band != last_band_) ++record.band_changes;
    last_band_ = band;

    if (trace_) {
        Outputs outputs = loop.outputs();
        double lag = loop.last_divider_rise() < 0 ? 0 : loop.last_divider_rise() - rise;
        std::fprintf(trace_, "%ld %.12e %s %d %d %d %04x %d %d %d %.2f\n", cycle, rise, state_name(state),
                     outputs.band, outputs.fine, loop.error(), loop.word(), int(outputs.dco_en),
                     int(outputs.div_rst), int(locked), lag * 1e12);
    }

    if (std::abs(loop.error()) > 2)
        record.quiet_from = -1;
    else if (record.quiet_from < 0) {
        record.quiet_from = cycle;
        record.quiet_at = rise;
    }
}

void Session::cycle() {
    loop.cycle();
    observe();
}

void Session::run(long cycles) {
    for (long i = 0; i < cycles; ++i) cycle();
}

void Session::write(int address, int data) {
    loop.write(address, data);
    observe();
}

void Session::reset() {
    loop.set_reset(true);
    run(2);
    loop.set_reset(false);
    record.start = loop.time();
}

void Session::restart_record() {
    record = Record{};
    record.start = loop.time();
    last_state_ = -1;
    last_band_ = -1;
    was_locked_ = false;
}

bool Session::run_until_locked(long cycles) {
    for (long i = 0; i < cycles && !record.locked(); ++i) cycle();
    return record.locked();
}

bool Session::run_until_quiet(long span, long cycles) {
    for (long i = 0; i < cycles; ++i) {
        cycle();
        if (record.quiet_from >= 0 && loop.count() - record.quiet_from + 1 >= span) return true;
    }
    return false;
}

}  // namespace goujon
