#pragma once

#include "noise.hpp"
#include "tables.hpp"

#include <cstdint>

namespace goujon {

struct DividerOptions {
    // extra wait after div_rst falls before the first counted edge; it moves
    // the divider's phase against the reference over the whole period
    double release_delay = 0;
    double noise = 0;  // s rms on every edge of div_clk, white
    std::uint64_t seed = 5;
};

// N = 4P + S clk_out edges a divider cycle, P = 4 when ratio_p else 3; the
// ratio is loaded at the release and at every reload
class Divider {
public:
    enum class Action { none, rise, fall };

    Divider(const DividerTable& table, const DividerOptions& options);

    void set_ratio(bool ratio_p, int ratio_s);
    void hold();
    void release(double time);
    Action clock(double time);

    int ratio() const { return 4 * p_ + s_; }
    double delay() const { return table_.nearest(ratio()).delay; }

    // the delay of one div_clk edge, with its own draw of the noise
    double edge_delay() { return delay() + noise_(); }

    // div_clk is high for prescaler cycles 0 and 1, the first S of which divide by 5
    static int high_cycles(int ratio_s) { return (4 + (ratio_s > 0)) + (4 + (ratio_s > 1)); }

private:
    void load();

    const DividerTable& table_;
    DividerOptions options_;
    Gaussian noise_;
    bool held_ = true;
    double armed_from_ = 0;
    int count_ = 0;
    int fall_at_ = 0;
    int p_ = 3, s_ = 2;
    int next_p_ = 3, next_s_ = 2;
};

}  // namespace goujon
