#include "strobe.hpp"

namespace galena::model {

std::vector<Crossing> zero_crossings(const Trace& trace)
{
    std::vector<Crossing> out;
    for (size_t k = 1; k < trace.value.size(); ++k) {
        double before = trace.value[k - 1], after = trace.value[k];
        bool was_high = before > 0, is_high = after > 0;
        if (was_high == is_high)
            continue;
        double share = before / (before - after);
        out.push_back({trace.time(k - 1) + share * trace.step, is_high});
    }
    return out;
}

std::vector<Crossing> gate(const std::vector<Crossing>& crossings, double open_at, double close_at)
{
    std::vector<Crossing> passed;
    bool open = false;
    for (const Crossing& crossing : crossings) {
        if (crossing.rising)
            open = crossing.time >= open_at && crossing.time < close_at;
        if (open)
            passed.push_back(crossing);
    }
    return passed;
}

double aperture_mean(const std::function<double(double)>& wave, double t, double width)
{
    if (!(width > 0))
        return wave(t);
    const double weight[] = {1, 4, 2, 4, 1};
    double sum = 0.0;
    for (int k = 0; k <= 4; ++k)
        sum += weight[k] * wave(t - width / 2 + width * k / 4);
    return sum / 12;
}

}
