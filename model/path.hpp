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

// One of the receiver's loop stages (the second Cherry-Hooper stage, the buffer): input u, its
// transadmittance output z, the loop input node e and the output w, m the feedback network's
// middle node and q its switched capacitor, every voltage differential and every time
// constant relative to the feedback network's resistance:
//
//   z = Z(u)
//   (tau_x + tau_g) de/dt + tau_g dw/dt = a z + (m - e) - gx e
//   tau_h de/dt + (tau_o + tau_h) dw/dt = F(e) - w
//   m = (e - w + q / rho) / (2 + 1 / rho), or (e - w) / 2 with no switched branch
//   tau_q dq/dt = (m - q) / rho
//
// tau_g and tau_h are the pair's gate-drain coupling of the loop input and the output. The
// stage starts at its DC point for the first input value. Returns e and w on u's time axis.
struct LoopRun {
    Trace e, w;
};
LoopRun run_loop(const LoopStage& stage, const Loop& loop, const Trace& u);

// run_loop in stretches, so that a run can stop and carry on from a kept state
class LoopStepper {
public:
    // z is the transadmittance output at the last point run
    struct State {
        double e = 0.0, w = 0.0, q = 0.0, z = 0.0;
    };

    LoopStepper(const LoopStage& stage, const Loop& loop, double step);

    // the DC point for the first input
    State settle(double u) const;
    // the points u[0] to u[count - 1] after the state; e may be null
    void run(State& state, const double* u, std::size_t count, double* w, double* e = nullptr) const;

private:
    LoopStage stage_;
    Loop loop_;
    double left_ = 0.0, right_ = 0.0, det_ = 0.0, h_ = 0.0;
    int substeps_ = 1;
};

// Path::receive in stretches, with the state of both loops
class ReceiverStepper {
public:
    struct State {
        LoopStepper::State second, buffer;
    };

    ReceiverStepper(const Tanh& first, double bias, LoopStepper second, LoopStepper buffer);

    // the output at the first point is state.buffer.w
    State settle(double linear) const;
    void run(State& state, const double* linear, std::size_t count, double* out) const;

private:
    Tanh first_;
    double bias_;
    LoopStepper second_, buffer_;
};

// one line from the DRAM through the channel to the pad, and the receiver behind it
class Path {
public:
    Path(const Params& params, Channel channel, Mode mode);

    const Params& params() const { return params_; }
    double step() const { return grid_.step(); }
    // the buffer loop's pair and output node at DC as measured, which the statistical eye maps
    // through; the loop itself runs on the tanh fit
    const Transfer& loop_transfer() const { return params_.rx_loop_transfer; }

    double pad_delay() const { return pad_delay_; }
    double latency() const { return latency_; }
    // after the last edge the waveforms are kept this long; later creep moves no crossing
    double tail() const { return latency_ + 20 * params_.ui; }

    // neighbours: the level changes of up to two neighbour lines (n1, n2), whose far-end
    // crosstalk is added at the pad
    using Neighbours = std::vector<std::vector<Transition>>;

    Trace pad(const std::vector<Transition>& edges, double from, double to, const Neighbours& neighbours = {}) const;

    // receiver output (outp - outn) for v = pad + bias, where bias is the pad-referred
    // offset less VREF
    Trace output(const std::vector<Transition>& edges, double bias, double from, double to) const;

    // the same in two steps: the linear part ahead of the first tanh, which does not depend
    // on the bias, and the rest of the receiver from it
    Trace linear(const std::vector<Transition>& edges, double from, double to,
                 const Neighbours& neighbours = {}) const;
    Trace receive(const Trace& linear, double bias) const;
    // the same in stretches, for a linear part of this step
    ReceiverStepper receiver(double bias, double step) const;

    // the buffer loop's input node e, which the output follows through F
    Trace loop_input(const Trace& linear, double bias) const;

    // the Cherry-Hooper output: the first stage's tanh, then the second stage's loop
    Trace stages(const Trace& linear, double bias) const;

    // pad response to one UI at the DRAM's swing
    Trace pulse(double from, double to) const;

private:
    Trace superpose(const Trace& edge, const std::vector<Transition>& edges, double bias, double from,
                    size_t count) const;
    void add_crosstalk(Trace& out, const Trace& edge, const Neighbours& neighbours) const;

    Params params_;
    Grid grid_;
    Loop loop_, second_loop_;
    Trace pad_edge_;
    Trace first_edge_;
    Trace crosstalk_pad_edge_;
    Trace crosstalk_first_edge_;
    double pad_delay_ = 0.0, latency_ = 0.0;
};

}
