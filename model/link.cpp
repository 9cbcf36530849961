#include "link.hpp"

#include "params.hpp"
#include "path.hpp"
#include "strobe.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <mutex>
#include <stdexcept>
#include <tuple>

namespace galena::model {

namespace {

void check_code(int value, int top, const char* name)
{
    if (value < 0 || value > top)
        throw std::invalid_argument(std::string(name) + " " + std::to_string(value) + " outside 0 to "
                                    + std::to_string(top));
}

// repeated requests (a dwell reads the same burst many times) take their waveforms from
// here; a full cache is emptied, which is enough for the sweep order of the training
template <typename Key, typename Value>
class Cache {
public:
    template <typename Make>
    std::shared_ptr<const Value> get(const Key& key, Make make)
    {
        {
            std::lock_guard<std::mutex> guard(lock_);
            auto found = entries_.find(key);
            if (found != entries_.end())
                return found->second;
        }
        auto made = std::make_shared<const Value>(make());
        std::lock_guard<std::mutex> guard(lock_);
        if (entries_.size() >= 64)
            entries_.clear();
        entries_[key] = made;
        return made;
    }

private:
    std::mutex lock_;
    std::map<Key, std::shared_ptr<const Value>> entries_;
};

}

struct Link::State {
    State(const std::string& file, Channel channel, Mode mode)
        // the strobe receiver's mode is tied to long in every lane
        : params(read_params(file)), path(params, channel, mode), strobe_path(params, channel, Mode::Long)
    {
    }

    Params params;
    Path path;
    Path strobe_path;
    Cache<std::tuple<std::vector<int>, int, double>, Trace> data;
    Cache<std::tuple<std::vector<int>, int, double, double>, std::vector<Crossing>> strobe;
};

Link::Link(const std::string& parameter_file, Channel channel, Mode mode)
    : state_(std::make_unique<State>(parameter_file, channel, mode))
{
}

Link::~Link() = default;
Link::Link(Link&&) noexcept = default;
Link& Link::operator=(Link&&) noexcept = default;

double Link::ui() const
{
    return state_->params.ui;
}

double Link::strobe_latency() const
{
    return state_->strobe_path.latency();
}

std::vector<Sample> Link::read(const Burst& burst, const Codes& codes, const Impairment& impairment) const
{
    const Params& p = state_->params;
    const Path& path = state_->path;
    check_code(codes.dq_vref, 63, "DQ VREF code");
    check_code(codes.dqs_vref, 63, "DQS VREF code");
    check_code(codes.quarter, 7, "quarter-UI setting");
    check_code(codes.deskew, 63, "deskew code");
    for (double value : {impairment.dq_skew_s, impairment.dq_offset_v, impairment.dqs_offset_v,
                         impairment.duty_error_s, burst.gate_open_s, burst.gate_close_s})
        if (!std::isfinite(value))
            throw std::invalid_argument("read: an impairment or gate time is not finite");
    if (std::fabs(impairment.duty_error_s) >= p.ui - p.dram_edge_s)
        throw std::invalid_argument("read: duty error leaves no high or low phase");

    // each waveform runs from a UI ahead of the sequence to the path's tail after it, and
    // holds its end values outside
    auto span_end = [&](size_t levels) { return levels * p.ui + path.tail(); };

    // the whole DQ output of a sequence goes through one FFT convolution, which is cheaper
    // than the buffer's sum at every instant once a dwell samples it a few hundred times
    auto data = state_->data.get({burst.dq, codes.dq_vref, impairment.dq_offset_v}, [&] {
        return path.output(transitions(burst.dq, p.ui, p.dram_swing_v),
                           impairment.dq_offset_v - p.dac_v[codes.dq_vref], -p.ui, span_end(burst.dq.size()));
    });
    auto crossings = state_->strobe.get(
        {burst.dqs, codes.dqs_vref, impairment.dqs_offset_v, impairment.duty_error_s}, [&] {
            Trace strobe = state_->strobe_path.output(
                transitions(burst.dqs, p.ui, p.dram_swing_v, -impairment.duty_error_s / 2,
                            impairment.duty_error_s / 2),
                impairment.dqs_offset_v - p.dac_v[codes.dqs_vref], -p.ui, span_end(burst.dqs.size()));
            return zero_crossings(strobe);
        });

    const double rising_delay = p.strobe_delay(codes.quarter, codes.deskew, true);
    const double falling_delay = p.strobe_delay(codes.quarter, codes.deskew, false);
    std::vector<Sample> samples;
    for (const Crossing& crossing : gate(*crossings, burst.gate_open_s, burst.gate_close_s)) {
        Sample sample;
        sample.time_s = crossing.time + (crossing.rising ? rising_delay : falling_delay);
        sample.rising = crossing.rising;
        double instant = sample.time_s + p.sampler_delay_s - impairment.dq_skew_s;
        double level = aperture_mean([&](double t) { return data->at(t); }, instant,
                                     p.sampler_aperture_s);
        sample.bit = level - p.sampler_offset_v > 0 ? 1 : 0;
        samples.push_back(sample);
    }
    return samples;
}

}
