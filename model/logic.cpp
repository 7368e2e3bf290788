#include "logic.hpp"

#include "Vgoujon_logic.h"
#include "verilated.h"

namespace goujon {

const char* state_name(int state) {
    static const char* names[] = {"IDLE", "SETTLE", "SEARCH", "ACQUIRE", "CALIBRATE", "TRACK", "OVERRIDE", "STATE7"};
    return names[state & 7];
}

bool Outputs::operator==(const Outputs& other) const {
    return band == other.band && fine == other.fine && dco_en == other.dco_en && div_rst == other.div_rst &&
           ratio_p == other.ratio_p && ratio_s == other.ratio_s && locked == other.locked;
}

// unknown bits start from a fixed seed, so every run begins alike
Logic::Logic() : context_(new VerilatedContext) {
    context_->randReset(2);
    context_->randSeed(1);
    top_.reset(new Vgoujon_logic(context_.get(), "goujon_logic"));
    top_->ref_clk = 0;
    top_->div_clk = 0;
    top_->tdc_q = 0;
    top_->rst_n = 0;
    top_->bus_write = 0;
    top_->bus_address = 0;
    top_->bus_data = 0;
    top_->eval();
}

Logic::~Logic() {
    top_->final();
}

void Logic::set_reference(bool level) {
    top_->ref_clk = level;
    top_->eval();
    sample();
}

void Logic::set_divider(bool level) {
    top_->div_clk = level;
    top_->eval();
    sample();
}

void Logic::set_tdc(std::uint16_t word) {
    top_->tdc_q = word;
    top_->eval();
    sample();
}

void Logic::set_reset(bool active) {
    top_->rst_n = !active;
    top_->eval();
    sample();
}

void Logic::set_bus(bool write, int address, int data) {
    top_->bus_write = write;
    top_->bus_address = address & 7;
    top_->bus_data = data & 0xff;
    top_->eval();
    sample();
}

int Logic::read(int address) {
    int held = top_->bus_address;
    top_->bus_address = address & 7;
    top_->eval();
    sample();
    int value = top_->read_data;
    top_->bus_address = held;
    top_->eval();
    sample();
    return value;
}

Outputs Logic::outputs() const {
    return {top_->band, top_->fine, bool(top_->dco_en), bool(top_->div_rst),
            bool(top_->ratio_p), top_->ratio_s, bool(top_->locked)};
}

void Logic::dump_to(VcdWriter* writer, const double* clock) {
    writer_ = writer;
    clock_ = clock;
    sample();
}

void Logic::sample() {
    if (!writer_) return;
    writer_->sample(*clock_, {top_->ref_clk, top_->rst_n, top_->tdc_q, top_->div_clk, top_->bus_write,
                              top_->bus_address, top_->bus_data, top_->read_data, top_->band, top_->fine,
                              top_->dco_en, top_->div_rst, top_->ratio_p, top_->ratio_s, top_->locked});
}

std::vector<Signal> logic_ports() {
    return {{"ref_clk", 1},     {"rst_n", 1},    {"tdc_q", 16},     {"div_clk", 1}, {"bus_write", 1},
            {"bus_address", 3}, {"bus_data", 8}, {"read_data", 8},  {"band", 5},    {"fine", 6},
            {"dco_en", 1},      {"div_rst", 1},  {"ratio_p", 1},    {"ratio_s", 2}, {"locked", 1}};
}

}  // namespace goujon
