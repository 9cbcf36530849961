#include "path.hpp"

#include <algorithm>
#include <cmath>
#include <cstring>
#include <stdexcept>
#include <utility>

namespace galena::model {

namespace {

// the model's time step; the eye code interpolates between points
const double largest_step = 1e-12;

bool same_bits(double a, double b)
{
    return std::memcmp(&a, &b, sizeof a) == 0;
}

double crossing_time(const Trace& edge, double level)
{
    for (size_t k = 1; k < edge.value.size(); ++k)
        if ((edge.value[k - 1] - level) * (edge.value[k] - level) <= 0 && edge.value[k] != edge.value[k - 1]) {
            double share = (level - edge.value[k - 1]) / (edge.value[k] - edge.value[k - 1]);
            return edge.time(k - 1) + share * edge.step;
        }
    throw std::runtime_error("edge response never reaches half its final value");
}

}

std::vector<Transition> transitions(const std::vector<int>& levels, double ui, double swing,
                                    double rise_shift, double fall_shift)
{
    std::vector<Transition> out;
    int previous = 0;
    for (size_t k = 0; k <= levels.size(); ++k) {
        int level = k < levels.size() ? levels[k] : 0;
        if (level != 0 && level != 1)
            throw std::invalid_argument("wire level " + std::to_string(level) + " at UI " + std::to_string(k)
                                        + " is not 0 or 1");
        if (level != previous) {
            double shift = level > previous ? rise_shift : fall_shift;
            out.push_back({static_cast<double>(k) * ui + shift, (level - previous) * swing});
        }
        previous = level;
    }
    return out;
}

LoopStepper::LoopStepper(const LoopStage& stage, const Loop& loop, double step) : stage_(stage), loop_(loop)
{
    // the two coupled derivatives come from a 2 x 2 system; substeps are kept short against
    // the fastest rate of the loop, for the midpoint rule
    const double gx = stage.gx;
    left_ = loop.tau_x + loop.tau_g;
    right_ = loop.tau_o + loop.tau_h;
    det_ = left_ * right_ - loop.tau_g * loop.tau_h;
    if (!(det_ > 0))
        throw std::runtime_error("buffer loop: its time constants leave no solution for the derivatives");
    // fastest rate: the larger eigenvalue of the (e, w) system at its balance point, or the
    // switched branch
    const double share = loop.switched ? 1 / (2 + 1 / loop.rho) : 0.5;
    const double input_e = share - 1 - gx, input_w = -share, output_e = stage.pair.gain, output_w = -1;
    const double jee = (right_ * input_e - loop.tau_g * output_e) / det_;
    const double jew = (right_ * input_w - loop.tau_g * output_w) / det_;
    const double jwe = (left_ * output_e - loop.tau_h * input_e) / det_;
    const double jww = (left_ * output_w - loop.tau_h * input_w) / det_;
    const double trace = jee + jww, product = jee * jww - jew * jwe;
    const double discriminant = trace * trace / 4 - product;
    double rate = discriminant >= 0 ? std::fabs(trace) / 2 + std::sqrt(discriminant) : std::sqrt(std::fabs(product));
    if (loop.switched)
        rate = std::max(rate, 1 / (loop.rho * loop.tau_q));
    substeps_ = static_cast<int>(std::max(1.0, std::ceil(step * rate / 0.2)));
    if (substeps_ > 100000)
        throw std::runtime_error("buffer loop: a time constant is too short for the model's step");
    h_ = step / substeps_;
}

LoopStepper::State LoopStepper::settle(double u) const
{
    // DC point: (e + F(e)) / 2 + gx e = a z rises with e, so bisection finds it
    const Tanh& pair = stage_.pair;
    const double a = stage_.a, gx = stage_.gx;
    const double z0 = stage_.tas(u);
    auto balance = [&](double e) { return (e + pair(e)) / 2 + gx * e - a * z0; };
    double low = -1.0, high = 1.0;
    while (balance(low) > 0 && low > -1e6)
        low *= 2;
    while (balance(high) < 0 && high < 1e6)
        high *= 2;
    for (int k = 0; k < 200; ++k) {
        double mid = 0.5 * (low + high);
        (balance(mid) < 0 ? low : high) = mid;
    }
    State state;
    state.e = 0.5 * (low + high);
    state.w = pair(state.e);
    state.q = (state.e - state.w) / 2;
    state.z = z0;
    return state;
}

void LoopStepper::run(State& state, const double* u, std::size_t count, double* w_out, double* e_out) const
{
    const Tanh& tas = stage_.tas;
    const Tanh& pair = stage_.pair;
    const double a = stage_.a, gx = stage_.gx;
    const Loop& loop = loop_;
    const double left = left_, right = right_, det = det_, h = h_;
    const int substeps = substeps_;

    auto middle = [&](double e, double w, double q) {
        return loop.switched ? (e - w + q / loop.rho) / (2 + 1 / loop.rho) : (e - w) / 2;
    };
    auto rates = [&](double e_now, double w_now, double q_now, double z, double& de, double& dw, double& dq) {
        double m = middle(e_now, w_now, q_now);
        double input = a * z + (m - e_now) - gx * e_now;
        double output = pair(e_now) - w_now;
        de = (right * input - loop.tau_g * output) / det;
        dw = (left * output - loop.tau_h * input) / det;
        dq = loop.switched ? (m - q_now) / (loop.rho * loop.tau_q) : 0.0;
    };

    // a point that leaves the state as it was, bit for bit, does so again for the same input,
    // so flat stretches are copied rather than stepped
    double e = state.e, w = state.w, q = state.q, z_before = state.z;
    bool still = false;
    for (std::size_t n = 0; n < count; ++n) {
        if (!(still && same_bits(u[n], u[n - 1]))) {
            const double e_was = e, w_was = w, q_was = q, z_was = z_before;
            double z_after = tas(u[n]);
            for (int k = 0; k < substeps; ++k) {
                double z_start = z_before + (z_after - z_before) * k / substeps;
                double z_mid = z_before + (z_after - z_before) * (k + 0.5) / substeps;
                double de, dw, dq;
                rates(e, w, q, z_start, de, dw, dq);
                double e_half = e + 0.5 * h * de, w_half = w + 0.5 * h * dw, q_half = q + 0.5 * h * dq;
                rates(e_half, w_half, q_half, z_mid, de, dw, dq);
                e += h * de;
                w += h * dw;
                q += h * dq;
            }
            z_before = z_after;
            still = same_bits(e, e_was) && same_bits(w, w_was) && same_bits(q, q_was) && same_bits(z_before, z_was);
        }
        w_out[n] = w;
        if (e_out)
            e_out[n] = e;
    }
    state.e = e;
    state.w = w;
    state.q = q;
    state.z = z_before;
}

LoopRun run_loop(const LoopStage& stage, const Loop& loop, const Trace& u)
{
    LoopRun out;
    out.e.start = out.w.start = u.start;
    out.e.step = out.w.step = u.step;
    if (u.value.empty())
        return out;

    LoopStepper stepper(stage, loop, u.step);
    LoopStepper::State state = stepper.settle(u.value.front());
    out.e.value.resize(u.value.size());
    out.w.value.resize(u.value.size());
    out.e.value[0] = state.e;
    out.w.value[0] = state.w;
    stepper.run(state, u.value.data() + 1, u.value.size() - 1, out.w.value.data() + 1, out.e.value.data() + 1);
    return out;
}

ReceiverStepper::ReceiverStepper(const Tanh& first, double bias, LoopStepper second, LoopStepper buffer)
    : first_(first), bias_(bias), second_(std::move(second)), buffer_(std::move(buffer))
{
}

ReceiverStepper::State ReceiverStepper::settle(double linear) const
{
    State state;
    state.second = second_.settle(first_(linear + bias_));
    state.buffer = buffer_.settle(state.second.w);
    return state;
}

void ReceiverStepper::run(State& state, const double* linear, std::size_t count, double* out) const
{
    constexpr std::size_t block = 256;
    double first[block], second[block];
    for (std::size_t from = 0; from < count; from += block) {
        std::size_t size = std::min(block, count - from);
        for (std::size_t n = 0; n < size; ++n)
            first[n] = first_(linear[from + n] + bias_);
        second_.run(state.second, first, size, second);
        buffer_.run(state.buffer, second, size, out + from);
    }
}

Path::Path(const Params& params, Channel channel, Mode mode) : params_(params)
{
    grid_ = grid_for(params_, largest_step);
    const bool long_mode = mode == Mode::Long;
    const Spectrum& ch = long_mode ? params_.rx_ch1_long : params_.rx_ch1_short;
    const Spectrum& out = long_mode ? params_.rx_out_long : params_.rx_out_short;
    const std::string suffix = long_mode ? "_long" : "_short";
    loop_ = long_mode ? params_.rx_buffer.loop_long : params_.rx_buffer.loop_short;
    second_loop_ = long_mode ? params_.rx_ch2.loop_long : params_.rx_ch2.loop_short;

    // channel and termination
    Spectrum pad = pad_transfer(params_, channel == Channel::Long ? params_.channel_long : params_.channel_short);

    // the first Cherry-Hooper stage; the whole receiver's measured response sets only the
    // latency, because the second stage and the buffer run as their loops
    Spectrum stages = normalised(with_dc(ch), "rx_ch1" + suffix);
    double floor = 1e-9 * std::abs(with_dc(ch).front());
    Spectrum ratio(ch.size());
    for (size_t k = 0; k < ch.size(); ++k)
        ratio[k] = std::abs(ch[k]) > floor ? out[k] / ch[k] : 0.0;
    Spectrum buffer = normalised(with_dc(ratio), "rx_out" + suffix + " / rx_ch1" + suffix);

    Spectrum first(pad.size()), whole(pad.size());
    for (size_t k = 0; k < pad.size(); ++k) {
        first[k] = pad[k] * stages[k];
        whole[k] = first[k] * buffer[k];
    }

    const double edge = params_.dram_edge_s;
    pad_edge_ = edge_response(pad, grid_, edge);
    first_edge_ = edge_response(first, grid_, edge);

    // a neighbour's crosstalk at the pad, and through the first stage's response; both
    // neighbours couple alike
    Spectrum fext = with_dc(channel == Channel::Long ? params_.fext_long : params_.fext_short);
    Spectrum fext_first(fext.size());
    for (size_t k = 0; k < fext.size(); ++k)
        fext_first[k] = fext[k] * stages[k];
    crosstalk_pad_edge_ = edge_response(fext, grid_, edge);
    crosstalk_first_edge_ = edge_response(fext_first, grid_, edge);

    Trace linear = edge_response(whole, grid_, edge);
    pad_delay_ = crossing_time(pad_edge_, 0.5 * pad_edge_.value.back());
    latency_ = crossing_time(linear, 0.5 * linear.value.back());
}

Trace Path::superpose(const Trace& edge, const std::vector<Transition>& edges, double bias, double from,
                      size_t count) const
{
    const double h = edge.step;
    const long size = static_cast<long>(edge.value.size());
    const double final_value = edge.value.back();
    Trace out;
    out.start = from;
    out.step = h;
    out.value.assign(count, bias);
    std::vector<double> settled(count + 1, 0.0);

    for (const auto& transition : edges) {
        // output point n sits at edge position n + offset, so the interpolation share is
        // the same for every point of one transition
        double offset = (from - transition.time - edge.start) / h;
        double whole = std::floor(offset);
        double share = offset - whole;
        long shift = static_cast<long>(whole);
        long begin = std::max(0L, -shift);
        long end = std::min(static_cast<long>(count), size - 1 - shift);
        for (long n = begin; n < end; ++n) {
            long k = n + shift;
            out.value[n] += transition.step * (edge.value[k] + share * (edge.value[k + 1] - edge.value[k]));
        }
        settled[std::min(std::max(end, begin), static_cast<long>(count))] += transition.step * final_value;
    }

    double running = 0.0;
    for (size_t n = 0; n < count; ++n) {
        running += settled[n];
        out.value[n] += running;
    }
    return out;
}

Trace Path::pad(const std::vector<Transition>& edges, double from, double to, const Neighbours& neighbours) const
{
    size_t count = static_cast<size_t>(std::ceil((to - from) / step())) + 1;
    Trace out = superpose(pad_edge_, edges, 0.0, from, count);
    add_crosstalk(out, crosstalk_pad_edge_, neighbours);
    return out;
}

void Path::add_crosstalk(Trace& out, const Trace& edge, const Neighbours& neighbours) const
{
    if (neighbours.size() > 2)
        throw std::invalid_argument("at most two neighbour lines");
    for (size_t n = 0; n < neighbours.size(); ++n) {
        Trace coupled = superpose(edge, neighbours[n], 0.0, out.start, out.value.size());
        for (size_t k = 0; k < out.value.size(); ++k)
            out.value[k] += coupled.value[k];
    }
}

Trace Path::linear(const std::vector<Transition>& edges, double from, double to, const Neighbours& neighbours) const
{
    size_t count = static_cast<size_t>(std::ceil((to - from) / step())) + 1;
    Trace out = superpose(first_edge_, edges, 0.0, from, count);
    add_crosstalk(out, crosstalk_first_edge_, neighbours);
    return out;
}

Trace Path::stages(const Trace& linear, double bias) const
{
    Trace first = linear;
    for (double& v : first.value)
        v = params_.rx_ch1_tanh(v + bias);
    return run_loop(params_.rx_ch2, second_loop_, first).w;
}

Trace Path::loop_input(const Trace& linear, double bias) const
{
    return run_loop(params_.rx_buffer, loop_, stages(linear, bias)).e;
}

Trace Path::receive(const Trace& linear, double bias) const
{
    return run_loop(params_.rx_buffer, loop_, stages(linear, bias)).w;
}

ReceiverStepper Path::receiver(double bias, double step) const
{
    return ReceiverStepper(params_.rx_ch1_tanh, bias, LoopStepper(params_.rx_ch2, second_loop_, step),
                           LoopStepper(params_.rx_buffer, loop_, step));
}

Trace Path::output(const std::vector<Transition>& edges, double bias, double from, double to) const
{
    return receive(linear(edges, from, to), bias);
}

Trace Path::pulse(double from, double to) const
{
    const double swing = params_.dram_swing_v;
    return pad({{0.0, swing}, {params_.ui, -swing}}, from, to);
}

}
