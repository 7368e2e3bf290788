#pragma once

#include "vcd.hpp"

#include <cstdint>
#include <memory>
#include <vector>

class VerilatedContext;
class Vgoujon_logic;

namespace goujon {

enum Register { CTRL = 0, RATIO = 1, BAND = 2, FINE = 3, GAIN = 4, STATUS = 5 };

enum State { IDLE = 0, SETTLE = 1, SEARCH = 2, ACQUIRE = 3, CALIBRATE = 4, TRACK = 5, OVERRIDE = 6 };
const char* state_name(int state);

struct Outputs {
    int band;
    int fine;
    bool dco_en;
    bool div_rst;
    bool ratio_p;
    int ratio_s;
    bool locked;

    bool operator==(const Outputs& other) const;
    bool operator!=(const Outputs& other) const { return !(*this == other); }
};

// the Verilated goujon_logic; every setter evaluates the model
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reference(bool level);
    void set_divider(bool level);
    void set_tdc(std::uint16_t word);
    void set_reset(bool active);
    void set_bus(bool write, int address, int data);
    int read(int address);

    Outputs outputs() const;

    // every port after every evaluation, at the time `clock` points to, s;
    // a null writer stops
    void dump_to(VcdWriter* writer, const double* clock);

private:
    void sample();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vgoujon_logic> top_;
    VcdWriter* writer_ = nullptr;
    const double* clock_ = nullptr;
};

// the ports of goujon_logic, named and ordered as the VCD writes them
std::vector<Signal> logic_ports();

}  // namespace goujon
