#pragma once

#include "loop.hpp"

#include <cstdio>
#include <string>
#include <vector>

namespace goujon {

struct Visit {
    int state;
    long cycle;
    double time;  // rising edge after which STATUS first showed the state, s
};

// what the logic did in one run, as STATUS and the outputs showed it
struct Record {
    std::vector<Visit> states;
    double start = 0;          // reset release or the later restart, s
    double locked_at = -1;     // first rising edge with STATUS.locked, s
    long locked_cycle = -1;
    bool lock_lost = false;    // each flag: seen set at any cycle
    bool band_fail = false;
    bool cal_fail = false;
    bool write_error = false;
    bool lost_after_lock = false;  // STATUS.locked fell after it had risen
    bool unlocked_seen = false;    // a lock counts only after STATUS.locked has read 0
    int band_changes = 0;
    int restarts = 0;              // returns to IDLE after the first state seen
    int searched_band = -1;        // band in use on the first cycle of ACQUIRE
    long quiet_from = -1;          // first cycle of the latest run of |e| <= 2
    double quiet_at = -1;

    bool locked() const { return locked_cycle >= 0; }
    double lock_time() const { return locked_at - start; }
    bool visited(int state) const;
    double time_in(int state) const;  // until lock, s
    std::string path() const;
};

// a loop and the record of its logic, read through STATUS after every cycle
class Session {
public:
    Session(const Tables& tables, const LoopOptions& options);

    void cycle();
    void run(long cycles);
    void write(int address, int data);
    int read(int address) { return loop.read(address); }

    // rst_n low for two cycles, then released between edges
    void reset();

    // a new record whose times count from now, for a second start in one run
    void restart_record();

    // runs until STATUS.locked, at most `cycles`; false when it never came
    bool run_until_locked(long cycles);

    // runs until |e| <= 2 has held for `span` cycles, at most `cycles`
    bool run_until_quiet(long span, long cycles);

    // one line a cycle: cycle, rising edge (s), state, band, fine, e, word,
    // dco_en, div_rst, locked, latest div_clk rise less that edge (ps)
    void trace_to(std::FILE* file) { trace_ = file; }

    Loop loop;
    Record record;

private:
    void observe();

    std::FILE* trace_ = nullptr;
    int last_state_ = -1;
    int last_band_ = -1;
    bool was_locked_ = false;
};

}  // namespace goujon
