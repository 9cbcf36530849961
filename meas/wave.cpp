#include "wave.hpp"

#include <algorithm>
#include <stdexcept>

namespace galena {

void check_time_grid(const std::vector<double>& time, const std::string& source)
{
    if (time.size() < 2)
        throw std::runtime_error(source + ": fewer than two time points");
    for (size_t k = 1; k < time.size(); ++k)
        if (time[k] < time[k - 1])
            throw std::runtime_error(source + ": time decreases at point " + std::to_string(k));
}

Wave::Wave(const std::vector<double>& t, const std::vector<double>& v, std::string label)
    : time(t), value(v), name(std::move(label))
{
    if (time.size() != value.size())
        throw std::runtime_error("vector '" + name + "' and its time scale differ in length");
    check_time_grid(time, name);
}

double Wave::at(double t) const
{
    // grid arithmetic can land a hair outside the record; clamp that, refuse the rest
    double slack = 1e-9 * (time.back() - time.front());
    if (t < time.front() && t > time.front() - slack)
        t = time.front();
    if (t > time.back() && t < time.back() + slack)
        t = time.back();
    if (t < time.front() || t > time.back())
        throw std::runtime_error("time " + std::to_string(t) + " is outside the waveform of '" + name + "'");
    size_t k = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (k >= time.size())
        return value.back();
    if (k == 0)
        return value.front();
    double t0 = time[k - 1], t1 = time[k];
    if (t1 == t0)
        return value[k];
    return value[k - 1] + (value[k] - value[k - 1]) * (t - t0) / (t1 - t0);
}

std::vector<double> crossings(const Wave& wave, double level, Edge edge, double from, double to)
{
    std::vector<double> found;
    const auto& t = wave.time;
    const auto& v = wave.value;

    // a sample sitting exactly on the level belongs to the segment that leaves it
    for (size_t k = 1; k < t.size(); ++k) {
        double a = v[k - 1] - level, b = v[k] - level;
        bool hit = edge == Edge::rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
        if (!hit)
            continue;
        double when = t[k] == t[k - 1] ? t[k] : t[k - 1] + (t[k] - t[k - 1]) * a / (a - b);
        if (when >= from && when <= to)
            found.push_back(when);
    }
    return found;
}

double mean_product(const std::vector<double>& time, const std::vector<double>& a,
                    const std::vector<double>* b, double from, double to)
{
    if (!(to > from))
        throw std::runtime_error("empty averaging window");
    if (from < time.front() || to > time.back())
        throw std::runtime_error("averaging window lies outside the simulated time");

    auto value = [&](size_t k) { return b ? a[k] * (*b)[k] : a[k]; };
    auto at = [&](double t) {
        size_t k = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        if (k >= time.size())
            return value(time.size() - 1);
        if (k == 0)
            return value(0);
        double span = time[k] - time[k - 1];
        if (span == 0)
            return value(k);
        // the product is interpolated, not the factors, to match the samples' own trapezoid
        return value(k - 1) + (value(k) - value(k - 1)) * (t - time[k - 1]) / span;
    };

    double sum = 0.0;
    double previous_t = from, previous_y = at(from);
    for (size_t k = 0; k < time.size(); ++k) {
        if (time[k] <= from)
            continue;
        if (time[k] >= to)
            break;
        sum += 0.5 * (previous_y + value(k)) * (time[k] - previous_t);
        previous_t = time[k];
        previous_y = value(k);
    }
    sum += 0.5 * (previous_y + at(to)) * (to - previous_t);
    return sum / (to - from);
}

}
