#pragma once

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

// Whitespace-separated numeric tables as the benches write them. A line that
// starts with '#' or a letter is a header; every other line must hold exactly
// `columns` finite numbers, so a truncated or garbled run is never read as data.
namespace measure {

using Row = std::vector<double>;

inline bool is_header(const std::string& line) {
    for (char c : line) {
        if (c == ' ' || c == '\t') continue;
        return c == '#' || std::isalpha(static_cast<unsigned char>(c));
    }
    return true;
}

inline std::vector<Row> read_table(const std::string& path, std::size_t columns) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::vector<Row> rows;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (is_header(line)) continue;
        std::istringstream fields(line);
        Row row;
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": not a number: " + field);
            row.push_back(value);
        }
        if (row.size() != columns)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected " +
                                     std::to_string(columns) + " columns, got " + std::to_string(row.size()));
        rows.push_back(row);
    }
    if (rows.empty()) throw std::runtime_error(path + ": no data");
    return rows;
}

}  // namespace measure
