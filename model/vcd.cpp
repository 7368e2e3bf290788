#include "vcd.hpp"

#include <cmath>
#include <stdexcept>

namespace goujon {

namespace {

std::string identifier(std::size_t index) {
    std::string code;
    do {
        code += char('!' + index % 94);
        index /= 94;
    } while (index > 0);
    return code;
}

}  // namespace

VcdWriter::VcdWriter(const std::string& path, const std::string& scope, const std::vector<Signal>& signals)
    : file_(std::fopen(path.c_str(), "w")), path_(path), signals_(signals) {
    if (!file_) throw std::runtime_error("cannot write " + path);
    std::fprintf(file_, "$timescale 1ps $end\n$scope module %s $end\n", scope.c_str());
    for (std::size_t i = 0; i < signals_.size(); ++i) {
        if (signals_[i].width < 1 || signals_[i].width > 32)
            throw std::runtime_error("signal " + signals_[i].name + " must be 1 to 32 bits wide");
        codes_.push_back(identifier(i));
        if (signals_[i].width == 1)
            std::fprintf(file_, "$var wire 1 %s %s $end\n", codes_[i].c_str(), signals_[i].name.c_str());
        else
            std::fprintf(file_, "$var wire %d %s %s [%d:0] $end\n", signals_[i].width, codes_[i].c_str(),
                         signals_[i].name.c_str(), signals_[i].width - 1);
    }
    std::fprintf(file_, "$upscope $end\n$enddefinitions $end\n");
}

VcdWriter::~VcdWriter() {
    if (file_) std::fclose(file_);
}

void VcdWriter::sample(double time, const std::vector<std::uint32_t>& values) {
    if (finished_) return;
    if (values.size() != signals_.size()) throw std::logic_error("a VCD sample must hold every signal");
    if (!started_) {
        origin_ = time;
        started_ = true;
    }
    long long at = at_ps(time);
    if (has_pending_ && at < pending_time_) throw std::logic_error("VCD samples must come in time order");
    if (has_pending_ && at != pending_time_) write_pending();
    pending_ = values;
    pending_time_ = at;
    has_pending_ = true;
}

void VcdWriter::finish(double time) {
    if (finished_ || !started_) return;
    long long at = at_ps(time);
    if (has_pending_) write_pending();
    if (at > last_time_) std::fprintf(file_, "#%lld\n", at);
    end_ps_ = at > last_time_ ? at : last_time_;
    finished_ = true;
    if (std::fclose(file_) != 0) {
        file_ = nullptr;
        throw std::runtime_error("cannot finish " + path_);
    }
    file_ = nullptr;
}

long long VcdWriter::at_ps(double time) const {
    return std::llround((time - origin_) * 1e12);
}

void VcdWriter::write_pending() {
    bool first = last_time_ < 0;
    bool changed = first;
    for (std::size_t i = 0; !changed && i < pending_.size(); ++i) changed = pending_[i] != written_[i];
    if (!changed) {
        has_pending_ = false;
        return;
    }
    std::fprintf(file_, "#%lld\n", pending_time_);
    if (first) std::fprintf(file_, "$dumpvars\n");
    for (std::size_t i = 0; i < pending_.size(); ++i)
        if (first || pending_[i] != written_[i]) write_value(i, pending_[i]);
    if (first) std::fprintf(file_, "$end\n");
    written_ = pending_;
    last_time_ = pending_time_;
    has_pending_ = false;
}

void VcdWriter::write_value(std::size_t index, std::uint32_t value) {
    int width = signals_[index].width;
    if (width == 1) {
        std::fprintf(file_, "%u%s\n", value & 1u, codes_[index].c_str());
        return;
    }
    std::string bits;
    for (int bit = width - 1; bit >= 0; --bit) bits += (value >> bit) & 1u ? '1' : '0';
    std::fprintf(file_, "b%s %s\n", bits.c_str(), codes_[index].c_str());
}

}  // namespace goujon
