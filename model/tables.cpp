#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace goujon {

namespace {

struct Row {
    int line;
    std::vector<double> values;
};

std::string place(const std::string& path, int line) {
    return path + ":" + std::to_string(line) + ": ";
}

// blank lines and lines starting with # are skipped; every other line must
// hold exactly `columns` finite numbers
std::vector<Row> read_rows(const std::string& path, std::size_t columns) {
    std::ifstream in(path);
    if (!in) throw TableError(path + ": cannot open");

    std::vector<Row> rows;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        std::size_t first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos || text[first] == '#') continue;

        std::istringstream fields(text);
        Row row{line, {}};
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw TableError(place(path, line) + "not a number: " + field);
            row.values.push_back(value);
        }
        if (row.values.size() != columns)
            throw TableError(place(path, line) + "expected " + std::to_string(columns) +
                             " columns, found " + std::to_string(row.values.size()));
        rows.push_back(row);
    }
    if (in.bad()) throw TableError(path + ": read error");
    if (rows.empty()) throw TableError(path + ": no data");
    return rows;
}

int whole(const std::string& path, int line, double value, int low, int high, const char* what) {
    if (std::round(value) != value || value < low || value > high) {
        char text[32];
        std::snprintf(text, sizeof text, "%g", value);
        throw TableError(place(path, line) + what + " " + text + " is not a whole number from " +
                         std::to_string(low) + " to " + std::to_string(high));
    }
    return static_cast<int>(value);
}

// lines of a name and one number, each of `names` exactly once and every
// value above zero, because a zero or missing noise would make a run quieter
// than the circuit
std::map<std::string, double> read_entries(const std::string& path, const std::vector<std::string>& names) {
    std::ifstream in(path);
    if (!in) throw TableError(path + ": cannot open");

    std::map<std::string, std::pair<double, int>> entries;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        std::size_t first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos || text[first] == '#') continue;

        std::istringstream fields(text);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word) words.push_back(word);
        if (words.size() != 2) throw TableError(place(path, line) + "expected a name and one number");
        if (std::find(names.begin(), names.end(), words[0]) == names.end())
            throw TableError(place(path, line) + "unknown name " + words[0]);

        char* end = nullptr;
        double value = std::strtod(words[1].c_str(), &end);
        if (end == words[1].c_str() || *end != '\0' || !std::isfinite(value))
            throw TableError(place(path, line) + "not a number: " + words[1]);
        if (value <= 0) throw TableError(place(path, line) + words[0] + " is not positive");
        auto added = entries.emplace(words[0], std::make_pair(value, line));
        if (!added.second)
            throw TableError(place(path, line) + words[0] + " already given on line " +
                             std::to_string(added.first->second.second));
    }
    if (in.bad()) throw TableError(path + ": read error");

    std::map<std::string, double> values;
    for (const auto& name : names) {
        auto found = entries.find(name);
        if (found == entries.end()) throw TableError(path + ": no " + name);
        values[name] = found->second.first;
    }
    return values;
}

// s(c) of one band from codes run in increasing order, linear in code between them
std::array<double, fine_count> shape(const std::vector<std::pair<int, double>>& points, double low, double high) {
    std::array<double, fine_count> result{};
    for (std::size_t i = 0; i + 1 < points.size(); ++i) {
        auto [c0, f0] = points[i];
        auto [c1, f1] = points[i + 1];
        for (int c = c0; c <= c1; ++c) {
            double f = f0 + (f1 - f0) * double(c - c0) / double(c1 - c0);
            result[c] = (f - low) / (high - low);
        }
    }
    return result;
}

}  // namespace

double DcoTable::shape(int band, int fine) const {
    auto above = swept.lower_bound(band);
    if (above != swept.end() && above->first == band) return above->second[fine];
    if (above == swept.begin()) return above->second[fine];
    auto below = std::prev(above);
    if (above == swept.end()) return below->second[fine];

    double weight = double(band - below->first) / double(above->first - below->first);
    return below->second[fine] + (above->second[fine] - below->second[fine]) * weight;
}

const DividerRow& DividerTable::nearest(int ratio) const {
    const DividerRow* best = &rows.front();
    for (const auto& row : rows)
        if (std::abs(row.ratio - ratio) < std::abs(best->ratio - ratio)) best = &row;
    return *best;
}

DcoTable read_dco_table(const std::string& path) {
    std::map<std::pair<int, int>, std::pair<double, int>> runs;
    for (const auto& row : read_rows(path, 3)) {
        int band = whole(path, row.line, row.values[0], 0, band_count - 1, "band");
        int fine = whole(path, row.line, row.values[1], 0, top_fine, "fine code");
        double frequency = row.values[2];
        if (frequency <= 0) throw TableError(place(path, row.line) + "frequency is not positive");
        auto added = runs.emplace(std::make_pair(band, fine), std::make_pair(frequency, row.line));
        if (!added.second)
            throw TableError(place(path, row.line) + "band " + std::to_string(band) + " fine " +
                             std::to_string(fine) + " already given on line " +
                             std::to_string(added.first->second.second));
    }

    DcoTable table;
    for (int band = 0; band < band_count; ++band) {
        for (int fine : {0, top_fine}) {
            auto found = runs.find({band, fine});
            if (found == runs.end())
                throw TableError(path + ": no row for band " + std::to_string(band) + " fine " +
                                 std::to_string(fine));
            (fine == 0 ? table.low : table.high)[band] = found->second.first;
        }
        if (table.high[band] <= table.low[band])
            throw TableError(place(path, runs[{band, top_fine}].second) + "band " + std::to_string(band) +
                             " is not faster at fine 63 than at fine 0");
    }

    // shape of each band run at codes other than the ends
    std::map<int, std::vector<std::pair<int, double>>> sweeps;
    for (const auto& [code, run] : runs)
        if (code.second != 0 && code.second != top_fine) sweeps[code.first];
    for (const auto& [code, run] : runs)
        if (sweeps.count(code.first)) sweeps[code.first].emplace_back(code.second, run.first);

    for (const auto& [band, points] : sweeps) table.swept[band] = shape(points, table.low[band], table.high[band]);
    if (table.swept.size() < 3 || !table.swept.count(0) || !table.swept.count(band_count - 1))
        throw TableError(path + ": the fine code must be swept in at least three bands, 0 and 31 among them");
    return table;
}

BandTable read_band_table(const std::string& path) {
    BandTable result;
    std::map<int, std::pair<double, int>> rows;
    for (const auto& row : read_rows(path, 3)) {
        int band = whole(path, row.line, row.values[0], 0, band_count - 1, "band");
        int fine = whole(path, row.line, row.values[1], 0, top_fine, "fine code");
        double frequency = row.values[2];
        if (frequency <= 0) throw TableError(place(path, row.line) + "frequency is not positive");
        if (result.band < 0) result.band = band;
        if (band != result.band)
            throw TableError(place(path, row.line) + "band " + std::to_string(band) + " in a table of band " +
                             std::to_string(result.band));
        auto added = rows.emplace(fine, std::make_pair(frequency, row.line));
        if (!added.second)
            throw TableError(place(path, row.line) + "fine " + std::to_string(fine) + " already given on line " +
                             std::to_string(added.first->second.second));
    }
    if (!rows.count(0) || !rows.count(top_fine)) throw TableError(path + ": no row for fine 0 or fine 63");

    double low = rows[0].first;
    double high = rows[top_fine].first;
    if (high <= low) throw TableError(path + ": fine 63 is not faster than fine 0");
    std::vector<std::pair<int, double>> points;
    for (const auto& [fine, row] : rows) points.emplace_back(fine, row.first);
    result.table.low.fill(low);
    result.table.high.fill(high);
    result.table.swept[result.band] = shape(points, low, high);
    return result;
}

TdcTable read_tdc_table(const std::string& path) {
    auto rows = read_rows(path, 2);
    std::array<int, tap_count> lines{};
    TdcTable table;
    for (const auto& row : rows) {
        int tap = whole(path, row.line, row.values[0], 1, tap_count, "tap");
        if (lines[tap - 1])
            throw TableError(place(path, row.line) + "tap " + std::to_string(tap) + " already given on line " +
                             std::to_string(lines[tap - 1]));
        lines[tap - 1] = row.line;
        table.lead[tap - 1] = row.values[1];
    }
    for (int tap = 1; tap <= tap_count; ++tap) {
        if (!lines[tap - 1]) throw TableError(path + ": no row for tap " + std::to_string(tap));
        if (tap > 1 && table.lead[tap - 1] <= table.lead[tap - 2])
            throw TableError(place(path, lines[tap - 1]) + "tap " + std::to_string(tap) +
                             " does not lead tap " + std::to_string(tap - 1));
    }
    return table;
}

DividerTable read_divider_table(const std::string& path) {
    DividerTable table;
    for (const auto& row : read_rows(path, 3)) {
        int ratio = whole(path, row.line, row.values[0], 12, 16, "ratio");
        for (const auto& other : table.rows)
            if (other.ratio == ratio)
                throw TableError(place(path, row.line) + "ratio " + std::to_string(ratio) + " given twice");
        if (row.values[1] < 0) throw TableError(place(path, row.line) + "delay is negative");
        if (row.values[2] <= 0) throw TableError(place(path, row.line) + "pulse is not positive");
        table.rows.push_back({ratio, row.values[1], row.values[2]});
    }
    return table;
}

Tables read_tables(const std::string& folder) {
    return {read_dco_table(folder + "/dco_table.txt"), read_tdc_table(folder + "/tdc_table.txt"),
            read_divider_table(folder + "/divider_table.txt")};
}

DcoNoiseTable read_dco_noise_table(const std::string& path) {
    auto values = read_entries(path, {"white_fm", "flicker_fm", "frequency_hz"});
    return {values["white_fm"], values["flicker_fm"], values["frequency_hz"]};
}

EdgeNoiseTable read_edge_noise_table(const std::string& path) {
    auto values = read_entries(path, {"reference_s", "tdc_s", "divider_s"});
    return {values["reference_s"], values["tdc_s"], values["divider_s"]};
}

NoiseTables read_noise_tables(const std::string& folder) {
    return {read_dco_noise_table(folder + "/dco_noise_table.txt"),
            read_edge_noise_table(folder + "/edge_noise_table.txt")};
}

}  // namespace goujon
