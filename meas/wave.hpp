#pragma once

#include <string>
#include <vector>

namespace galena {

// sampled waveform on a non-decreasing time grid
struct Wave {
    const std::vector<double>& time;
    const std::vector<double>& value;
    std::string name;

    Wave(const std::vector<double>& t, const std::vector<double>& v, std::string label);
    double start() const { return time.front(); }
    double end() const { return time.back(); }
    double at(double t) const;
};

enum class Edge { rising, falling };

// times where the waveform crosses level in the given direction, within [from, to]
std::vector<double> crossings(const Wave& wave, double level, Edge edge, double from, double to);

// trapezoidal mean of a product of two waveforms on the same grid over [from, to]
double mean_product(const std::vector<double>& time, const std::vector<double>& a,
                    const std::vector<double>* b, double from, double to);

void check_time_grid(const std::vector<double>& time, const std::string& source);

}
