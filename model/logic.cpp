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
}

void Logic::set_divider(bool level) {
    top_->div_clk = level;
    top_->eval();
}

void Logic::set_tdc(std::uint16_t word) {
    top_->tdc_q = word;
    top_->eval();
}

void Logic::set_reset(bool active) {
    top_->rst_n = !active;
    top_->eval();
}

void Logic::set_bus(bool write, int address, int data) {
    top_->bus_write = write;
    top_->bus_address = address & 7;
    top_->bus_data = data & 0xff;
    top_->eval();
}

int Logic::read(int address) {
    int held = top_->bus_address;
    top_->bus_address = address & 7;
    top_->eval();
    int value = top_->read_data;
    top_->bus_address = held;
    top_->eval();
    return value;
}

Outputs Logic::outputs() const {
    return {top_->band, top_->fine, bool(top_->dco_en), bool(top_->div_rst),
            bool(top_->ratio_p), top_->ratio_s, bool(top_->locked)};
}

}  // namespace goujon
