#include "analysis.hpp"

#include "prbs.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace galena::model {

namespace {

// probability that a level v is read on the wrong side of the threshold
double error_probability(double v, double threshold, bool one, double noise)
{
    double distance = one ? v - threshold : threshold - v;
    if (noise > 0)
        return 0.5 * std::erfc(distance / (noise * std::sqrt(2.0)));
    return distance > 0 ? 0.0 : distance < 0 ? 1.0 : 0.5;
}

}

WireRun::WireRun(const Path& path, const std::vector<int>& wire, long first, long count,
                 const std::vector<std::vector<int>>& neighbours)
    : path_(path), wire_(wire)
{
    const double ui = path.params().ui;
    if (first < 0 || count < 1 || first + count > static_cast<long>(wire.size()))
        throw std::invalid_argument("eye window of " + std::to_string(count) + " UIs from wire bit "
                                    + std::to_string(first) + " does not lie within the "
                                    + std::to_string(wire.size()) + " bits sent");
    from_ = static_cast<double>(first) * ui + path.latency();
    to_ = from_ + static_cast<double>(count) * ui;

    // the eye code looks up to a UI before and two after the window
    double start = std::min(-ui, from_ - 2 * ui);
    double end = std::max(static_cast<double>(wire.size()) * ui + path.tail(), to_ + 3 * ui);
    Path::Neighbours coupled;
    for (const auto& neighbour : neighbours) {
        if (neighbour.size() != wire.size())
            throw std::invalid_argument("a neighbour wire of " + std::to_string(neighbour.size())
                                        + " bits beside " + std::to_string(wire.size()) + " bits sent");
        coupled.push_back(transitions(neighbour, ui, path.params().dram_swing_v));
    }
    linear_ = path.linear(transitions(wire_, ui, path.params().dram_swing_v), start, end, coupled);
}

WireEye WireRun::at_code(int vref_code) const
{
    const Params& p = path_.params();
    if (vref_code < 0 || vref_code > 63)
        throw std::invalid_argument("VREF code " + std::to_string(vref_code) + " outside 0 to 63");
    WireEye out;
    out.output = path_.receive(linear_, -p.dac_v[vref_code]);
    out.from = from_;
    out.to = to_;
    galena::EyeOptions options;
    options.ui = p.ui;
    options.from = from_;
    options.to = to_;
    out.eye = galena::measure_eye(out.output.times(), out.output.value, wire_, options);
    return out;
}

int best_index(const std::vector<double>& heights)
{
    int best = -1;
    for (size_t k = 0; k < heights.size(); ++k)
        if (!std::isnan(heights[k]) && (best < 0 || heights[k] > heights[best]))
            best = static_cast<int>(k);
    return best;
}

BestCode best_vref(const WireRun& run)
{
    std::vector<double> heights(64, std::numeric_limits<double>::quiet_NaN());
    BestCode out;
    for (int code = 0; code < 64; ++code) {
        try {
            heights[code] = run.at_code(code).eye.height;
        } catch (const std::runtime_error&) {
            ++out.closed_codes;
        }
    }
    out.code = best_index(heights);
    if (out.code < 0)
        throw std::runtime_error("no VREF code gives a measurable eye");
    out.eye = run.at_code(out.code);
    return out;
}

double width_at(const std::vector<double>& phase, const std::vector<double>& ber, double target)
{
    if (phase.size() != ber.size() || phase.size() < 2)
        throw std::invalid_argument("bathtub needs matching phase and BER lists");
    size_t low = std::min_element(ber.begin(), ber.end()) - ber.begin();
    if (!(ber[low] <= target))
        return 0.0;
    auto log_ber = [&](size_t k) { return std::log10(std::max(ber[k], 1e-300)); };
    const double level = std::log10(target);
    size_t left = low, right = low;
    while (left > 0 && ber[left - 1] <= target)
        --left;
    while (right + 1 < ber.size() && ber[right + 1] <= target)
        ++right;
    if (left == 0 || right + 1 == ber.size())
        throw std::runtime_error("the bathtub stays below the target BER to the end of the phase scan");
    auto edge = [&](size_t outside, size_t inside) {
        double a = log_ber(outside), b = log_ber(inside);
        double share = a == b ? 0.0 : (a - level) / (a - b);
        return phase[outside] + share * (phase[inside] - phase[outside]);
    };
    return edge(right + 1, right) - edge(left - 1, left);
}

Bathtub bathtub(const std::vector<std::vector<double>>& level, const std::vector<int>& bits,
                const std::vector<double>& phase, const StatisticalOptions& options)
{
    if (level.size() != bits.size() || bits.empty())
        throw std::invalid_argument("bathtub: one level row per bit is needed");
    if (phase.size() < 3)
        throw std::invalid_argument("bathtub: too few phases");
    const double step = phase[1] - phase[0];
    const long reach = options.rj > 0 ? static_cast<long>(std::ceil(10 * options.rj / step)) : 0;
    const long phases = static_cast<long>(phase.size());
    if (phases < 2 * reach + 3)
        throw std::invalid_argument("bathtub: the phase scan is shorter than the jitter's reach");

    // errors summed over the bits at each phase, then spread by the jitter; both are linear,
    // so the order does not matter and the bits are summed first
    std::vector<double> errors(phases, 0.0);
    for (size_t k = 0; k < bits.size(); ++k) {
        if (static_cast<long>(level[k].size()) != phases)
            throw std::invalid_argument("bathtub: a level row does not match the phases");
        for (long j = 0; j < phases; ++j)
            errors[j] += error_probability(level[k][j], options.threshold, bits[k] != 0, options.noise);
    }

    std::vector<double> weight(2 * reach + 1, 1.0);
    if (reach > 0) {
        double sum = 0;
        for (long m = -reach; m <= reach; ++m) {
            double x = m * step / options.rj;
            weight[m + reach] = std::exp(-0.5 * x * x);
            sum += weight[m + reach];
        }
        for (double& w : weight)
            w /= sum;
    }

    Bathtub out;
    out.bits = static_cast<long>(bits.size());
    for (long j = reach; j < phases - reach; ++j) {
        double total = 0;
        for (long m = -reach; m <= reach; ++m)
            total += weight[m + reach] * errors[j + m];
        out.phase.push_back(phase[j]);
        out.ber.push_back(total / static_cast<double>(bits.size()));
    }
    out.lowest = *std::min_element(out.ber.begin(), out.ber.end());
    out.width = width_at(out.phase, out.ber, options.target);
    return out;
}

Bathtub statistical_eye(const Path& path, int vref_code, const StatisticalOptions& options)
{
    const Params& p = path.params();
    const double ui = p.ui;
    const long period = 127, lead = 10, periods = 4;

    // four periods after idle bits; the third is measured, with a period of history and
    // one of future around it
    std::vector<int> wire(lead, 0);
    std::vector<int> pattern = galena::prbs7(period);
    for (long k = 0; k < periods; ++k)
        wire.insert(wire.end(), pattern.begin(), pattern.end());
    wire.insert(wire.end(), 12, 0);
    WireRun run(path, wire, lead + 2 * period, period);
    // a closed eye still gives its alignment and best phase, and a bathtub that never
    // reaches the target, so its width is 0
    WireEye measured = run.at_code(vref_code);

    // the sampler decides on the sign of the output less its threshold; the pair's measured DC
    // transfer maps both one to one back onto its input, where the noise is referred over the
    // transfer's slope at balance, because the noise is a small-signal figure there. The output
    // node's lag is kept, because the output itself is mapped back.
    Trace signal = measured.output;
    StatisticalOptions referred = options;
    if (options.noise_at == NoiseAt::limiter) {
        const Transfer& transfer = path.loop_transfer();
        if (transfer.empty())
            throw std::runtime_error("statistical eye: the parameters have no rx_loop_transfer, the buffer "
                                     "pair's measured DC transfer; rerun the model bench");
        if (!(options.threshold > transfer.output().front() && options.threshold < transfer.output().back()))
            throw std::runtime_error("statistical eye: the threshold lies outside the buffer's measured swing");
        for (double& v : signal.value)
            v = transfer.input_at(v);
        referred.threshold = transfer.input_at(options.threshold);
        referred.noise = options.noise / transfer.slope_at_balance();
    }

    // levels from a UI and the jitter's reach either side of the measured eye's centre, on
    // a grid fine enough for the jitter's tails
    const double step = options.rj > 0 ? std::min(options.step, options.rj / 16) : options.step;
    const long reach = options.rj > 0 ? static_cast<long>(std::ceil(10 * options.rj / step)) : 0;
    const long half = static_cast<long>(std::ceil(ui / step)) + reach;
    std::vector<double> phase;
    for (long j = -half; j <= half; ++j)
        phase.push_back(j * step);
    std::vector<std::vector<double>> level(period, std::vector<double>(phase.size()));
    std::vector<int> bits(period);
    for (long k = 0; k < period; ++k) {
        bits[k] = wire[k + measured.eye.shift];
        double centre = measured.from + k * ui + measured.eye.phase;
        for (size_t j = 0; j < phase.size(); ++j)
            level[k][j] = signal.at(centre + phase[j]);
    }
    return bathtub(level, bits, phase, referred);
}

}
