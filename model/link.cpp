#include "link.hpp"

#include "params.hpp"
#include "path.hpp"
#include "strobe.hpp"

#include <algorithm>
#include <cmath>
#include <cstring>
#include <list>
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

bool same_bits(double a, double b)
{
    return std::memcmp(&a, &b, sizeof a) == 0;
}

struct DataLinear {
    std::vector<int> levels;
    Trace trace;
};

constexpr std::size_t mark_spacing = 128;

// The receiver output of one DQ sequence at one bias, run only as far as the samplers have
// looked. The output at a point depends on the linear part up to that point and no further.
// A run that starts like an earlier one at the same bias therefore takes the points the two
// share from it, and carries on from the last loop state kept before they part.
class DataRun {
public:
    DataRun(std::shared_ptr<const DataLinear> linear, double bias, const Path& path)
        : linear_(std::move(linear)), bias_(bias), stepper_(path.receiver(bias, linear_->trace.step))
    {
    }

    const DataLinear& linear() const { return *linear_; }
    std::shared_ptr<const DataLinear> linear_shared() const { return linear_; }
    double bias() const { return bias_; }
    std::size_t size() const { return base_ + own_.size(); }

    void start()
    {
        state_ = stepper_.settle(linear_->trace.value.front());
        own_.push_back(state_.buffer.w);
        marks_.push_back(state_);
    }

    // points 0 to shared - 1 are those of the earlier run
    void resume(const std::shared_ptr<DataRun>& earlier, std::size_t shared)
    {
        std::shared_ptr<DataRun> owner = earlier;
        std::size_t last = shared - 1;
        if (shared == earlier->size()) {
            state_ = earlier->state_;
        } else {
            last = last / mark_spacing * mark_spacing;
            while (last < owner->base_)
                owner = owner->parent_;
            state_ = owner->marks_[(last - first_mark(owner->base_)) / mark_spacing];
        }
        while (last < owner->base_)
            owner = owner->parent_;
        parent_ = owner;
        base_ = last + 1;
    }

    // Trace::at on the whole run
    double at(double t)
    {
        const Trace& linear = linear_->trace;
        double position = (t - linear.start) / linear.step;
        if (position <= 0)
            return point(0);
        const std::size_t whole = linear.value.size();
        if (size() < whole)
            run_to(position < static_cast<double>(whole) ? std::min(static_cast<std::size_t>(position) + 2, whole)
                                                         : whole);
        std::size_t k = static_cast<std::size_t>(position);
        if (k + 1 >= size())
            return point(size() - 1);
        double share = position - static_cast<double>(k);
        double low = point(k), high = point(k + 1);
        return low + share * (high - low);
    }

private:
    static std::size_t first_mark(std::size_t base) { return (base + mark_spacing - 1) / mark_spacing * mark_spacing; }

    double point(std::size_t k) const
    {
        const DataRun* run = this;
        while (k < run->base_)
            run = run->parent_.get();
        return run->own_[k - run->base_];
    }

    void run_to(std::size_t end)
    {
        while (size() < end) {
            std::size_t from = size();
            std::size_t mark = first_mark(from);
            std::size_t to = std::min(end, mark + 1);
            own_.resize(to - base_);
            stepper_.run(state_, linear_->trace.value.data() + from, to - from, own_.data() + (from - base_));
            if (to == mark + 1)
                marks_.push_back(state_);
        }
    }

    std::shared_ptr<const DataLinear> linear_;
    double bias_;
    ReceiverStepper stepper_;
    ReceiverStepper::State state_;
    std::shared_ptr<DataRun> parent_;
    std::size_t base_ = 0;
    std::vector<double> own_;
    std::vector<ReceiverStepper::State> marks_;
};

// runs by sequence and bias, latest first
class DataStore {
public:
    template <typename Make>
    std::shared_ptr<DataRun> run(const std::vector<int>& levels, double bias, const Path& path, Make make)
    {
        std::shared_ptr<const DataLinear> linear;
        auto best = runs_.end();
        std::size_t best_levels = 0;
        for (auto entry = runs_.begin(); entry != runs_.end(); ++entry) {
            const DataRun& run = **entry;
            const std::vector<int>& known = run.linear().levels;
            bool same_bias = same_bits(run.bias(), bias);
            if (known == levels) {
                if (same_bias) {
                    runs_.splice(runs_.begin(), runs_, entry);
                    return runs_.front();
                }
                linear = run.linear_shared();
            }
            if (!same_bias)
                continue;
            std::size_t common = std::mismatch(known.begin(), known.begin() + std::min(known.size(), levels.size()),
                                               levels.begin()).first - known.begin();
            if (best == runs_.end() || common > best_levels
                || (common == best_levels && run.size() > (*best)->size())) {
                best = entry;
                best_levels = common;
            }
        }
        if (!linear)
            linear = std::make_shared<const DataLinear>(DataLinear{levels, make()});

        auto made = std::make_shared<DataRun>(linear, bias, path);
        std::size_t shared = 0;
        if (best != runs_.end()) {
            const Trace& earlier = (*best)->linear().trace;
            std::size_t limit = std::min((*best)->size(), linear->trace.value.size());
            while (shared < limit && same_bits(earlier.value[shared], linear->trace.value[shared]))
                ++shared;
        }
        if (shared > 0)
            made->resume(*best, shared);
        else
            made->start();
        // the later training steps come back to runs made up to a thousand runs earlier
        runs_.push_front(made);
        if (runs_.size() > 1024)
            runs_.pop_back();
        return made;
    }

private:
    std::list<std::shared_ptr<DataRun>> runs_;
};

}

struct Link::State {
    State(const std::string& file, Channel channel, Mode mode)
        // the strobe receiver's mode is tied to long in every lane
        : params(read_params(file)), path(params, channel, mode),
          strobe_path(params.strobe_receiver(), channel, Mode::Long)
    {
    }

    Params params;
    Path path;
    Path strobe_path;
    std::mutex data_lock;
    DataStore data;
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

    // the DQ output runs only as far as the samplers look into it
    std::lock_guard<std::mutex> guard(state_->data_lock);
    auto data = state_->data.run(burst.dq, impairment.dq_offset_v - p.dac_v[codes.dq_vref], path, [&] {
        return path.linear(transitions(burst.dq, p.ui, p.dram_swing_v), -p.ui, span_end(burst.dq.size()));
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
