#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace goujon {

constexpr int band_count = 32;
constexpr int fine_count = 64;
constexpr int top_fine = fine_count - 1;
constexpr int tap_count = 16;

// what() names the file, and the line where there is one
struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct DcoTable {
    std::array<double, band_count> low{};   // f(b, 0)
    std::array<double, band_count> high{};  // f(b, 63)

    // shape s(b, c) of each fine-swept band, linear in code between the codes run
    std::map<int, std::array<double, fine_count>> swept;

    double shape(int band, int fine) const;
};

struct TdcTable {
    std::array<double, tap_count> lead{};  // lead_k of taps 1 to 16, s
};

struct DividerRow {
    int ratio;
    double delay;  // clk_out edge completing the count to div_clk's rise, s
    double pulse;  // div_clk high time, s
};

struct DividerTable {
    std::vector<DividerRow> rows;
    const DividerRow& nearest(int ratio) const;
};

struct Tables {
    DcoTable dco;
    TdcTable tdc;
    DividerTable divider;
};

struct DcoNoiseTable {
    double white_fm;    // h0 of S_y(f) = h0 + h_-1/f, 1/Hz
    double flicker_fm;  // h_-1
    double frequency;   // where the coefficients were estimated, Hz
};

// white time noise, s rms
struct EdgeNoiseTable {
    double reference;  // every rising edge of ref_clk
    double tdc;        // every sampled lead
    double divider;    // every edge of div_clk
};

// A DCO table of one band, rows "band fine frequency_hz" with fine 0 and 63
// among them, shaped as read_dco_table shapes a swept band. Every band of the
// table returned reads that band, so it serves only a run held in the band.
struct BandTable {
    int band = -1;
    DcoTable table;
};

struct NoiseTables {
    DcoNoiseTable dco;
    EdgeNoiseTable edges;
};

DcoTable read_dco_table(const std::string& path);
BandTable read_band_table(const std::string& path);
TdcTable read_tdc_table(const std::string& path);
DividerTable read_divider_table(const std::string& path);
Tables read_tables(const std::string& folder);

DcoNoiseTable read_dco_noise_table(const std::string& path);
EdgeNoiseTable read_edge_noise_table(const std::string& path);
NoiseTables read_noise_tables(const std::string& folder);

}  // namespace goujon
