#include "loop.hpp"

#include <stdexcept>

namespace goujon {

LoopOptions seeded(LoopOptions options, long seed) {
    options.reference.seed = seed * 8 + 1;
    options.dco.seed = seed * 8 + 2;
    options.tdc.seed = seed * 8 + 4;
    options.divider.seed = seed * 8 + 5;
    return options;
}

bool Loop::Event::operator>(const Event& other) const {
    if (time != other.time) return time > other.time;
    if (kind != other.kind) return kind > other.kind;
    return sequence > other.sequence;
}

Loop::Loop(const Tables& tables, const LoopOptions& options)
    : options_(options),
      reference_(options.reference),
      dco_(tables.dco, options.dco),
      divider_(tables.divider, options.divider),
      tdc_(tables.tdc, options.tdc) {
    logic_.set_reset(true);
    outputs_ = logic_.outputs();
    dco_.set_code(0, outputs_.band, outputs_.fine);
    divider_.set_ratio(outputs_.ratio_p, outputs_.ratio_s);
    schedule(reference_.rise(0), Kind::reference_rise);
}

void Loop::schedule(double time, Kind kind, int first, int second) {
    events_.push({time, kind, sequence_++, first, second});
}

void Loop::cycle() {
    cycle_done_ = false;
    while (!cycle_done_) step();
    if (writer_ && dump_left_ > 0 && --dump_left_ == 0) {
        writer_->finish(time_);
        logic_.dump_to(nullptr, nullptr);
        writer_ = nullptr;
    }
}

void Loop::dump_ports(VcdWriter* writer) {
    writer_ = writer;
    dump_left_ = 0;
    logic_.dump_to(writer, &time_);
}

void Loop::end_dump_after(long cycles) {
    if (!writer_) throw std::logic_error("no port dump to end");
    if (cycles < 1) throw std::invalid_argument("a port dump must end at least one cycle on");
    dump_left_ = cycles;
}

void Loop::run(long cycles) {
    for (long i = 0; i < cycles; ++i) cycle();
}

// the write is on the bus for exactly one rising edge
void Loop::write(int address, int data) {
    logic_.set_bus(true, address, data);
    cycle();
    logic_.set_bus(false, address, 0);
}

// a DCO edge at the same time as an event comes after it
void Loop::step() {
    if (!events_.empty() && events_.top().time <= dco_.next_edge()) {
        Event event = events_.top();
        events_.pop();
        process(event);
    } else {
        dco_edge();
    }
}

void Loop::dco_edge() {
    double time = dco_.edge();
    output_edges.add(time);
    switch (divider_.clock(time)) {
        case Divider::Action::rise:
            schedule(time + divider_.edge_delay(), Kind::divider_rise, generation_);
            break;
        case Divider::Action::fall:
            schedule(time + divider_.edge_delay(), Kind::divider_fall, generation_);
            break;
        case Divider::Action::none:
            break;
    }
}

void Loop::process(const Event& event) {
    time_ = event.time;
    switch (event.kind) {
        case Kind::reference_rise:
            reference_rise(event.time);
            break;

        case Kind::reference_fall:
            logic_.set_reference(false);
            word_ = sampled_;
            logic_.set_tdc(word_);
            schedule(reference_.rise(cycle_ + 1), Kind::reference_rise);
            cycle_done_ = true;
            break;

        case Kind::tdc_sample:
            sampled_ = tdc_.sample(rise_, tdc_noise_, waveform_);
            break;

        case Kind::divider_rise:
        case Kind::divider_fall: {
            if (event.first != generation_) break;
            bool level = event.kind == Kind::divider_rise;
            waveform_.add(event.time, level);
            if (level) {
                divider_edges.add(event.time);
                last_divider_rise_ = event.time;
            }
            logic_.set_divider(level);
            break;
        }

        case Kind::dco_code:
            dco_.set_code(event.time, event.first, event.second);
            break;
        case Kind::dco_start:
            dco_.start(event.time);
            break;
        case Kind::dco_stop:
            dco_.stop(event.time);
            break;
    }
}

// outputs change just after the rising edge, and the DCO follows them after
// its code delay
void Loop::reference_rise(double time) {
    ++cycle_;
    rise_ = time;
    last_rise_ = time;
    reference_edges.add(time);

    tdc_noise_ = tdc_.draw();
    double settled = tdc_.settled(time, tdc_noise_);
    if (settled >= time + reference_.period() / 2)
        throw std::runtime_error("the TDC's taps reach past the falling edge of ref_clk");
    schedule(settled, Kind::tdc_sample);
    schedule(time + reference_.period() / 2, Kind::reference_fall);

    logic_.set_reference(true);
    Outputs now = logic_.outputs();
    const double code_delay = options_.dco.code_delay;

    if (now.band != outputs_.band || now.fine != outputs_.fine)
        schedule(time + code_delay, Kind::dco_code, now.band, now.fine);
    if (now.dco_en && !outputs_.dco_en) schedule(time + options_.dco.start_delay, Kind::dco_start);
    if (!now.dco_en && outputs_.dco_en) schedule(time + code_delay, Kind::dco_stop);

    divider_.set_ratio(now.ratio_p, now.ratio_s);
    if (now.div_rst && !outputs_.div_rst) {
        divider_.hold();
        ++generation_;
        if (waveform_.high()) schedule(time + divider_.edge_delay(), Kind::divider_fall, generation_);
    }
    if (!now.div_rst && outputs_.div_rst) divider_.release(time);

    outputs_ = now;
}

}  // namespace goujon
