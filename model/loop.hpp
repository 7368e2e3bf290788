#pragma once

#include "dco.hpp"
#include "divider.hpp"
#include "edges.hpp"
#include "logic.hpp"
#include "reference.hpp"
#include "tables.hpp"
#include "tdc.hpp"

#include <cstdint>
#include <queue>
#include <vector>

namespace goujon {

struct LoopOptions {
    ReferenceOptions reference;
    DcoOptions dco;
    DividerOptions divider;
    TdcOptions tdc;
};

// every noise source seeded from one number, each with its own stream
LoopOptions seeded(LoopOptions options, long seed);

// The reference, the DCO, the divider and the TDC around the Verilated logic,
// run event by event. Control returns to the caller after every falling edge
// of ref_clk, where the bus may be driven and read.
class Loop {
public:
    Loop(const Tables& tables, const LoopOptions& options);

    void cycle();
    void run(long cycles);
    void write(int address, int data);
    int read(int address) { return logic_.read(address); }
    void set_reset(bool active) { logic_.set_reset(active); }

    // the logic's ports into `writer` from now on, until the falling edge of
    // ref_clk that ends the cycle `cycles` after a call of end_dump_after
    void dump_ports(VcdWriter* writer);
    void end_dump_after(long cycles);

    double time() const { return time_; }
    double last_rise() const { return last_rise_; }
    double last_divider_rise() const { return last_divider_rise_; }
    long count() const { return cycle_; }
    int error() const { return ones(word_) - 8; }
    std::uint16_t word() const { return word_; }
    Outputs outputs() const { return outputs_; }

    Reference& reference() { return reference_; }
    Dco& dco() { return dco_; }
    Divider& divider() { return divider_; }

    EdgeStream reference_edges;
    EdgeStream divider_edges;
    EdgeStream output_edges;

private:
    enum class Kind { divider_fall, divider_rise, tdc_sample, dco_stop, dco_start, dco_code, reference_fall, reference_rise };

    struct Event {
        double time;
        Kind kind;
        long sequence;
        int first;   // band, divider generation
        int second;  // fine
        bool operator>(const Event& other) const;
    };

    void schedule(double time, Kind kind, int first = 0, int second = 0);
    void step();
    void process(const Event& event);
    void reference_rise(double time);
    void dco_edge();

    LoopOptions options_;
    Logic logic_;
    Reference reference_;
    Dco dco_;
    Divider divider_;
    Tdc tdc_;
    Waveform waveform_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    long sequence_ = 0;
    long cycle_ = -1;
    bool cycle_done_ = false;
    double time_ = 0;
    double last_rise_ = 0;
    double rise_ = 0;
    double last_divider_rise_ = -1;
    Outputs outputs_{};
    int generation_ = 0;
    double tdc_noise_ = 0;
    std::uint16_t sampled_ = 0;
    std::uint16_t word_ = 0;
    VcdWriter* writer_ = nullptr;
    long dump_left_ = 0;
};

}  // namespace goujon
