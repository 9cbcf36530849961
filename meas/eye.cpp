#include "eye.hpp"

#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace galena {

namespace {

// min(v | 1) - max(v | 0), NaN when one level is absent
double opening(const std::vector<double>& samples, const std::vector<int>& bits, long shift, long first)
{
    double low_ones = std::numeric_limits<double>::infinity();
    double high_zeros = -std::numeric_limits<double>::infinity();
    for (size_t k = 0; k < samples.size(); ++k) {
        long index = first + static_cast<long>(k) + shift;
        if (index < 0 || index >= static_cast<long>(bits.size()))
            continue;
        if (bits[index])
            low_ones = std::min(low_ones, samples[k]);
        else
            high_zeros = std::max(high_zeros, samples[k]);
    }
    if (std::isinf(low_ones) || std::isinf(high_zeros))
        return std::numeric_limits<double>::quiet_NaN();
    return low_ones - high_zeros;
}

}

EyeResult measure_eye(const std::vector<double>& time, const std::vector<double>& value,
                      const std::vector<int>& bits, const EyeOptions& options)
{
    const double ui = options.ui;
    if (!(ui > 0) || !(options.step > 0) || options.step >= ui)
        throw std::runtime_error("eye: the UI and the phase step must be positive, the step below one UI");
    if (!(options.to > options.from))
        throw std::runtime_error("eye: empty window");
    Wave wave(time, value, "eye signal");
    if (options.from < wave.start() || options.to > wave.end())
        throw std::runtime_error("eye: window lies outside the simulated time");

    EyeResult result;
    const long uis = static_cast<long>(std::floor((options.to - options.from) / ui * (1 + 1e-12)));
    result.uis = uis;
    if (uis < options.min_uis)
        throw std::runtime_error("eye: window holds " + std::to_string(uis) + " UIs, fewer than "
                                 + std::to_string(options.min_uis));
    const long nbits = static_cast<long>(bits.size());
    if (nbits < uis)
        throw std::runtime_error("eye: window holds " + std::to_string(uis) + " UIs but only "
                                 + std::to_string(nbits) + " bits were given");
    if (std::count(bits.begin(), bits.end(), 1) == 0 || std::count(bits.begin(), bits.end(), 0) == 0)
        throw std::runtime_error("eye: the sent bits hold only one level");

    const long phases = static_cast<long>(std::floor(ui / options.step + 1e-9));
    auto sample_row = [&](double phase, long first, long count) {
        std::vector<double> row(count);
        for (long k = 0; k < count; ++k)
            row[k] = wave.at(options.from + (first + k) * ui + phase);
        return row;
    };

    // alignment
    // every phase is tried against every shift that keeps the window inside the sent bits,
    // largest mean |v| first; a shift is dropped once its mismatches pass the best so far,
    // which keeps long model runs fast, and ties go to the larger opening
    std::vector<std::vector<double>> rows(phases);
    std::vector<std::pair<double, long>> order;
    for (long p = 0; p < phases; ++p) {
        rows[p] = sample_row(p * options.step, 0, uis);
        double swing = 0;
        for (double v : rows[p])
            swing += std::fabs(v);
        order.push_back({-swing, p});
    }
    std::sort(order.begin(), order.end());

    long best_miss = uis + 1;
    double best_open = -std::numeric_limits<double>::infinity();
    long best_shift = 0;
    for (const auto& entry : order) {
        const auto& row = rows[entry.second];
        for (long shift = 0; shift + uis <= nbits; ++shift) {
            long miss = 0;
            for (long k = 0; k < uis && miss <= best_miss; ++k) {
                bool high = row[k] > 0;
                bool low = row[k] < 0;
                if (!(bits[k + shift] ? high : low))
                    ++miss;
            }
            if (miss > best_miss)
                continue;
            double open = opening(row, bits, shift, 0);
            if (std::isnan(open))
                continue;
            if (miss < best_miss || open > best_open) {
                best_miss = miss;
                best_open = open;
                best_shift = shift;
            }
        }
    }
    if (best_miss > uis)
        throw std::runtime_error("eye: no alignment sees both levels in the window");

    result.shift = best_shift;
    result.agreement = 1.0 - static_cast<double>(best_miss) / uis;

    // opening against phase
    // with the shift fixed, the phase runs from one UI before to two UIs after the window
    // grid, so an eye that straddles a UI boundary of the grid is scanned whole; past one UI
    // the bits are misaligned by one, which closes the eye of any non-periodic pattern
    const long span = 3 * phases;
    std::vector<double> open(span, std::numeric_limits<double>::quiet_NaN());
    for (long j = 0; j < span; ++j) {
        double phase = (j - phases) * options.step;
        long first = static_cast<long>(std::ceil(-phase / ui - 1e-9));
        long last = static_cast<long>(std::floor((options.to - options.from - phase) / ui + 1e-9));
        first = std::max(first, -best_shift);
        last = std::min(last, nbits - 1 - best_shift);
        if (last - first + 1 < options.min_uis)
            continue;
        open[j] = opening(sample_row(phase, first, last - first + 1), bits, best_shift, first);
    }

    long peak = -1;
    for (long j = 0; j < span; ++j)
        if (!std::isnan(open[j]) && (peak < 0 || open[j] > open[peak]))
            peak = j;
    if (peak < 0)
        throw std::runtime_error("eye: no phase gives an opening");

    if (result.agreement < options.min_agreement) {
        if (open[peak] > 0)
            throw std::runtime_error("eye: signs agree on only " + std::to_string(result.agreement * 100)
                                     + "% of UIs, yet the eye is open by " + std::to_string(open[peak] * 1e3)
                                     + " mV away from zero; alignment is undecidable");
        result.height = open[peak];
        result.width = 0.0;
        result.phase = (peak - phases) * options.step;
        return result;
    }

    result.height = open[peak];
    result.phase = (peak - phases) * options.step;
    if (open[peak] <= 0) {
        result.width = 0.0;
        return result;
    }

    // width between the zero crossings of the opening
    long left = peak, right = peak;
    while (left > 0 && !std::isnan(open[left - 1]) && open[left - 1] > 0)
        --left;
    while (right + 1 < span && !std::isnan(open[right + 1]) && open[right + 1] > 0)
        ++right;
    if (left == 0 || right == span - 1 || std::isnan(open[left - 1]) || std::isnan(open[right + 1]))
        throw std::runtime_error("eye: the opening stays positive to the end of the phase scan");
    double left_edge = (left - 1) + (0 - open[left - 1]) / (open[left] - open[left - 1]);
    double right_edge = right + open[right] / (open[right] - open[right + 1]);
    result.width = (right_edge - left_edge) * options.step / ui;
    result.open = true;
    return result;
}

}
