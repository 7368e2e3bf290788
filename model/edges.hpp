#pragma once

#include <string>
#include <vector>

namespace goujon {

// rising-edge times, kept while `on`
struct EdgeStream {
    bool on = false;
    std::vector<double> times;

    void add(double time) {
        if (on) times.push_back(time);
    }
    void start() {
        on = true;
        times.clear();
    }
    void stop() { on = false; }

    // one time in seconds a line, with every digit a double holds
    void write(const std::string& path, const std::string& comment) const;
};

}  // namespace goujon
