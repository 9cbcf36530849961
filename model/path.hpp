#pragma once

#include "link.hpp"
#include "params.hpp"
#include "response.hpp"

#include <memory>
#include <vector>

namespace galena::model {

// a step of the DRAM's open-circuit voltage, ramped over the edge time and centred on time
struct Transition {
    double time = 0.0;
    double step = 0.0;
};

// level changes of a wire sequence that is at 0 V before UI 0 and after its last UI;
// rising edges move by rise_shift and falling edges by fall_shift
std::vector<Transition> transitions(const std::vector<int>& levels, double ui, double swing,
                                    double rise_shift = 0.0, double fall_shift = 0.0);

// one line from the DRAM through the channel to the pad, and the receiver behind it
class Path {
public:
    Path(const Params& params, Channel channel, Mode mode);

    const Params& params() const { return params_; }
    double step() const { return grid_.step(); }
    const Tanh& output_tanh() const { return buffer_tanh_; }

    double pad_delay() const { return pad_delay_; }
    double latency() const { return latency_; }
    // after the last edge the waveforms are kept this long; later creep moves no crossing
    double tail() const { return latency_ + 20 * params_.ui; }

    Trace pad(const std::vector<Transition>& edges, double from, double to) const;

    // receiver output (outp - outn) for v = pad + bias, where bias is the pad-referred
    // offset less VREF
    Trace output(const std::vector<Transition>& edges, double bias, double from, double to) const;

    // the same in two steps: the linear part ahead of the first tanh, which does not depend
    // on the bias, and the rest of the receiver from it
    Trace linear(const std::vector<Transition>& edges, double from, double to) const;
    Trace receive(const Trace& linear, double bias) const;

    // the buffer's signal ahead of its tanh, y in out = A tanh(g (y - offset) / A)
    Trace limiter_input(const Trace& linear, double bias) const;

    // the Cherry-Hooper output
    Trace stages(const Trace& linear, double bias) const;

    // pad response to one UI at the DRAM's swing
    Trace pulse(double from, double to) const;

private:
    Trace superpose(const Trace& edge, const std::vector<Transition>& edges, double bias, double from,
                    size_t count) const;

    Params params_;
    Grid grid_;
    Tanh buffer_tanh_;
    Trace pad_edge_;
    Trace first_edge_;
    std::unique_ptr<Taps> buffer_;
    double pad_delay_ = 0.0, latency_ = 0.0;
};

}
