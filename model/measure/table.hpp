#pragma once

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

// Whitespace-separated numeric tables as the benches write them. A line that
// starts with '#' or a letter is a header; every other line must hold exactly
// `columns` finite numbers, so a truncated or garbled run is never read as data.
namespace measure {

using Row = std::vector<double>;

// a file that can't be read, or a line that can't be parsed; what() names the file and line
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline std::string where(const std::string& path, int line) {
    return path + ":" + std::to_string(line) + ": ";
}

inline bool is_blank(char c) {
    return c == ' ' || c == '\t' || c == '\r';
}

// first character that is not a blank, or '\0'
inline char first_mark(const std::string& line) {
    for (char c : line)
        if (!is_blank(c)) return c;
    return '\0';
}

inline bool is_header(const std::string& line) {
    char mark = first_mark(line);
    return mark == '\0' || mark == '#' || std::isalpha(static_cast<unsigned char>(mark));
}

// the whole of `text` must be one finite number
inline bool parse_number(const std::string& text, double& value) {
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && std::isfinite(value);
}

inline Row parse_row(const std::string& line, const std::string& path, int number) {
    Row row;
    const char* at = line.c_str();
    while (true) {
        while (is_blank(*at)) ++at;
        if (*at == '\0') break;
        char* end = nullptr;
        double value = std::strtod(at, &end);
        if (end == at || !(*end == '\0' || is_blank(*end)) || !std::isfinite(value)) {
            const char* stop = at;
            while (*stop != '\0' && !is_blank(*stop)) ++stop;
            throw InputError(where(path, number) + "not a number: " + std::string(at, stop));
        }
        row.push_back(value);
        at = end;
    }
    return row;
}

inline std::ifstream open_input(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw InputError(path + ": cannot open");
    return in;
}

inline std::vector<Row> read_table(const std::string& path, std::size_t columns) {
    auto in = open_input(path);
    std::vector<Row> rows;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (is_header(line)) continue;
        Row row = parse_row(line, path, number);
        if (row.size() != columns)
            throw InputError(where(path, number) + "expected " + std::to_string(columns) + " columns, got " +
                             std::to_string(row.size()));
        rows.push_back(row);
    }
    if (rows.empty()) throw InputError(path + ": no data");
    return rows;
}

}  // namespace measure
