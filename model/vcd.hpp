#pragma once

#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

namespace goujon {

struct Signal {
    std::string name;
    int width;
};

// a value change dump of one scope's vectors, times in ps from the first
// sample; of several samples at one time only the last is written
class VcdWriter {
public:
    VcdWriter(const std::string& path, const std::string& scope, const std::vector<Signal>& signals);
    ~VcdWriter();
    VcdWriter(const VcdWriter&) = delete;
    VcdWriter& operator=(const VcdWriter&) = delete;

    void sample(double time, const std::vector<std::uint32_t>& values);

    // the last time of the dump; nothing is written after it
    void finish(double time);

    // a time in the dump's ps, and the time that finish wrote
    long long at_ps(double time) const;
    long long end_ps() const { return end_ps_; }

private:
    void write_pending();
    void write_value(std::size_t index, std::uint32_t value);

    std::FILE* file_;
    std::string path_;
    std::vector<Signal> signals_;
    std::vector<std::string> codes_;
    std::vector<std::uint32_t> written_;
    std::vector<std::uint32_t> pending_;
    bool started_ = false;
    bool has_pending_ = false;
    bool finished_ = false;
    double origin_ = 0;
    long long pending_time_ = 0;
    long long last_time_ = -1;
    long long end_ps_ = -1;
};

}  // namespace goujon
