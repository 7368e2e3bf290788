#include "modulation.hpp"

#include "measure/transfer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace goujon {

namespace {

long cycles_for(long cycles, double periods, double frequency, double reference_period) {
    return std::max(cycles, long(std::ceil(periods / (frequency * reference_period))));
}

void add(Response& response, double frequency, double gain) {
    auto place = std::lower_bound(response.points.begin(), response.points.end(), frequency,
                                  [](const Point& point, double f) { return point.frequency < f; });
    response.points.insert(place, {frequency, gain});
}

// index of the last point at or above -3 dB that is followed by one below
long crossing(const Response& response) {
    const auto& points = response.points;
    for (long i = long(points.size()) - 2; i >= 0; --i)
        if (points[i].gain_db >= -3 && points[i + 1].gain_db < -3) return i;
    return -1;
}

}  // namespace

double measure_tone(Session& session, const SweepOptions& options, double frequency) {
    Loop& loop = session.loop;
    double period = loop.reference().period();

    loop.reference().modulate(options.amplitude, frequency, double(loop.count() + 2) * period);
    session.run(cycles_for(options.settle_cycles, options.settle_periods, frequency, period));

    loop.reference_edges.start();
    loop.output_edges.start();
    session.run(cycles_for(options.measure_cycles, options.measure_periods, frequency, period));
    loop.reference_edges.stop();
    loop.output_edges.stop();

    if (!options.out.empty()) {
        char name[64];
        std::snprintf(name, sizeof name, "%.0fkhz.txt", frequency / 1e3);
        std::string comment = "model, reference phase modulation of " + std::to_string(options.amplitude * 1e12) +
                              " ps at " + std::to_string(frequency / 1e6) + " MHz";
        loop.reference_edges.write(options.out + "/reference_" + name, "reference rising edges, " + comment);
        loop.output_edges.write(options.out + "/output_" + name, "clk_out rising edges, " + comment);
    }
    double gain = measure::transfer_db(loop.reference_edges.times, loop.output_edges.times, frequency);
    loop.reference_edges.times.clear();
    loop.output_edges.times.clear();
    return gain;
}

Response modulation_sweep(Session& session, const SweepOptions& options) {
    Response response;
    for (double frequency : options.frequencies) add(response, frequency, measure_tone(session, options, frequency));

    auto peak = std::max_element(response.points.begin(), response.points.end(),
                                 [](const Point& a, const Point& b) { return a.gain_db < b.gain_db; });
    std::vector<double> beside;
    if (peak != response.points.begin()) beside.push_back(std::sqrt(peak->frequency * std::prev(peak)->frequency));
    if (std::next(peak) != response.points.end()) beside.push_back(std::sqrt(peak->frequency * std::next(peak)->frequency));
    for (double frequency : beside) add(response, frequency, measure_tone(session, options, frequency));

    for (int i = 0; i < 2; ++i) {
        long at = crossing(response);
        if (at < 0) break;
        double middle = std::sqrt(response.points[at].frequency * response.points[at + 1].frequency);
        add(response, middle, measure_tone(session, options, middle));
    }
    session.loop.reference().modulate(0, 0, 0);

    long at = crossing(response);
    if (at < 0 || response.points.front().gain_db < -3)
        throw std::runtime_error("modulation sweep: the gain does not fall through -3 dB inside " +
                                 std::to_string(options.frequencies.front() / 1e6) + " to " +
                                 std::to_string(options.frequencies.back() / 1e6) + " MHz");
    const Point& low = response.points[at];
    const Point& high = response.points[at + 1];
    double fraction = (low.gain_db + 3) / (low.gain_db - high.gain_db);
    response.bandwidth = low.frequency * std::pow(high.frequency / low.frequency, fraction);

    peak = std::max_element(response.points.begin(), response.points.end(),
                            [](const Point& a, const Point& b) { return a.gain_db < b.gain_db; });
    response.peaking_db = peak->gain_db;
    response.peak_frequency = peak->frequency;
    return response;
}

}  // namespace goujon
