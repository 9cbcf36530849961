#include "analysis.hpp"
#include "link.hpp"
#include "params.hpp"
#include "path.hpp"
#include "prbs.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace galena::model;

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& known)
    {
        for (int k = 2; k < argc; ++k) {
            std::string name = argv[k];
            if (name.size() < 3 || name.compare(0, 2, "--") != 0)
                throw UsageError("unexpected argument '" + name + "'");
            name = name.substr(2);
            if (!known.count(name))
                throw UsageError("unknown option --" + name);
            if (k + 1 >= argc)
                throw UsageError("option --" + name + " needs a value");
            if (values_.count(name))
                throw UsageError("option --" + name + " given twice");
            values_[name] = argv[++k];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }

    const std::string& text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("missing option --" + name);
        return found->second;
    }

    double number(const std::string& name, double fallback) const
    {
        if (!has(name))
            return fallback;
        const std::string& value = text(name);
        char* end = nullptr;
        double parsed = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(parsed))
            throw UsageError("--" + name + ": '" + value + "' is not a number");
        return parsed;
    }

    double number(const std::string& name) const
    {
        text(name);
        return number(name, 0.0);
    }

    long whole(const std::string& name, long low, long high) const
    {
        const std::string& value = text(name);
        char* end = nullptr;
        long parsed = std::strtol(value.c_str(), &end, 10);
        if (value.empty() || end != value.c_str() + value.size() || parsed < low || parsed > high)
            throw UsageError("--" + name + ": '" + value + "' is not a whole number from " + std::to_string(low)
                             + " to " + std::to_string(high));
        return parsed;
    }

    Channel channel() const
    {
        const std::string& value = text("channel");
        if (value == "long")
            return Channel::Long;
        if (value == "short")
            return Channel::Short;
        throw UsageError("--channel must be long or short, not '" + value + "'");
    }

    Mode mode() const
    {
        const std::string& value = text("mode");
        if (value == "long")
            return Mode::Long;
        if (value == "short")
            return Mode::Short;
        throw UsageError("--mode must be long or short, not '" + value + "'");
    }

private:
    std::map<std::string, std::string> values_;
};

// figures are collected and printed only once everything has worked
class Figures {
public:
    void add(const std::string& name, double value)
    {
        if (!std::isfinite(value))
            throw std::runtime_error("result " + name + " is not finite");
        char text[64];
        std::snprintf(text, sizeof text, "%.9g", value);
        lines_.push_back(name + " = " + text);
    }

    void add(const std::string& name, long value) { lines_.push_back(name + " = " + std::to_string(value)); }

    void print() const
    {
        for (const auto& line : lines_)
            std::printf("%s\n", line.c_str());
    }

private:
    std::vector<std::string> lines_;
};

class Csv {
public:
    explicit Csv(const std::string& path) : path_(path), file_(std::fopen(path.c_str(), "w"))
    {
        if (!file_)
            throw std::runtime_error("cannot write " + path);
    }
    ~Csv()
    {
        if (file_)
            std::fclose(file_);
    }
    std::FILE* get() { return file_; }
    void close()
    {
        std::FILE* file = file_;
        file_ = nullptr;
        if (std::fclose(file) != 0)
            throw std::runtime_error("cannot finish " + path_);
    }

private:
    std::string path_;
    std::FILE* file_;
};

const char* name_of(Channel channel)
{
    return channel == Channel::Long ? "long" : "short";
}

const char* name_of(Mode mode)
{
    return mode == Mode::Long ? "long" : "short";
}

// the model has no common mode, so the plots get the difference split evenly about zero
void write_output(const std::string& path, const Trace& output, double from, double to)
{
    Csv csv(path);
    std::fprintf(csv.get(), "time,outp,outn\n");
    for (size_t k = 0; k < output.value.size(); ++k) {
        double t = output.time(k);
        if (t < from || t > to)
            continue;
        std::fprintf(csv.get(), "%.6e,%.6e,%.6e\n", t, output.value[k] / 2, -output.value[k] / 2);
    }
    csv.close();
}

// --neighbours N1,N2: up to two neighbour wires, each as long as the wire sent
std::vector<std::vector<int>> neighbour_wires(const Options& options, size_t length)
{
    std::vector<std::vector<int>> out;
    if (!options.has("neighbours"))
        return out;
    std::string text = options.text("neighbours");
    size_t begin = 0;
    while (true) {
        size_t comma = text.find(',', begin);
        out.push_back(galena::parse_bits(text.substr(begin, comma - begin), "--neighbours"));
        if (out.back().size() != length)
            throw UsageError("--neighbours: each neighbour needs " + std::to_string(length) + " bits");
        if (comma == std::string::npos)
            break;
        begin = comma + 1;
    }
    if (out.size() > 2)
        throw UsageError("--neighbours takes at most two wires");
    return out;
}

int run_figures(int argc, char** argv)
{
    Options options(argc, argv, {"params", "rj-ps", "bathtub-csv"});
    const double rj = options.number("rj-ps", 1.0) * 1e-12;
    if (rj < 0)
        throw UsageError("--rj-ps must not be negative");
    Params params = read_params(options.text("params"));
    const double ui = params.ui;
    std::fprintf(stderr, "figures: parameters%s\n", params.source.c_str());

    // one PRBS7 period after idle bits, as the lane sends it
    const long lead = 10, period = 127;
    std::vector<int> wire(lead, 0);
    std::vector<int> pattern = galena::prbs7(period);
    wire.insert(wire.end(), pattern.begin(), pattern.end());
    wire.insert(wire.end(), 12, 0);

    struct Case {
        Channel channel;
        Mode mode;
        const char* height;
        const char* width;
        const char* code;
    };
    const Case cases[] = {
        {Channel::Long, Mode::Long, "height_long_mv", "width_long_ui", "vref_code_long"},
        {Channel::Short, Mode::Short, "height_short_mv", "width_short_ui", "vref_code_short"},
        {Channel::Long, Mode::Short, "height_long_shortmode_mv", "width_long_shortmode_ui", "vref_code_long_shortmode"},
        {Channel::Short, Mode::Long, "height_short_longmode_mv", "width_short_longmode_ui", "vref_code_short_longmode"},
    };

    Figures figures;
    int long_code = -1;
    for (const Case& item : cases) {
        Path path(params, item.channel, item.mode);
        WireRun run(path, wire, lead, period);
        BestCode best = best_vref(run);
        std::fprintf(stderr, "figures: %s channel, %s mode: VREF code %d (%.1f mV), phase %.1f ps, %d codes unmeasurable\n",
                     name_of(item.channel), name_of(item.mode), best.code, params.dac_v[best.code] * 1e3,
                     best.eye.eye.phase * 1e12, best.closed_codes);
        figures.add(item.height, best.eye.eye.height * 1e3);
        figures.add(item.width, best.eye.eye.width);
        figures.add(item.code, static_cast<long>(best.code));
        if (item.channel == Channel::Long && item.mode == Mode::Long)
            long_code = best.code;
    }

    // statistical eye, long channel in long mode
    Path path(params, Channel::Long, Mode::Long);
    StatisticalOptions statistical;
    statistical.rj = rj;
    statistical.noise = params.rx_noise_v;
    statistical.threshold = params.sampler_offset_v;
    Bathtub tub = statistical_eye(path, long_code, statistical);
    statistical.noise_at = NoiseAt::output;
    Bathtub output_tub = statistical_eye(path, long_code, statistical);
    const double duty = 4e-12, deskew = 6e-12;
    const double budget = params.sampler_aperture_s + duty + deskew;
    const Transfer& transfer = path.loop_transfer();
    const double slope = transfer.slope_at_balance();
    std::fprintf(stderr,
                 "figures: statistical eye over one PRBS7 period (%ld bits) at VREF code %d, long channel, long mode, "
                 "threshold %.2f mV, Gaussian jitter %.2f ps rms between data and sampling instant, Gaussian noise "
                 "%.2f mV rms at the receiver output (small signal), referred to the input of the buffer's pair over "
                 "the slope of its measured DC transfer at balance (%.3f, against %.3f from end to end and %.3f for "
                 "the tanh fit), %.2f mV rms there, so that limiting compresses it; margin at 1e-12 is the bathtub "
                 "width less the sampler aperture (%.2f ps), duty error after trim (4 ps) and deskew quantisation and "
                 "training error (6 ps); with the noise added at the output instead the bathtub is %.3f UI wide\n",
                 tub.bits, long_code, params.sampler_offset_v * 1e3, rj * 1e12, params.rx_noise_v * 1e3, slope,
                 transfer.mean_slope(), params.rx_buffer.pair.gain, params.rx_noise_v / slope * 1e3,
                 params.sampler_aperture_s * 1e12, output_tub.width / ui);
    figures.add("bathtub_width_ui", tub.width / ui);
    figures.add("margin_ui", (tub.width - budget) / ui);
    figures.add("margin_output_noise_ui", (output_tub.width - budget) / ui);
    figures.add("lowest_ber_log10", std::log10(std::max(tub.lowest, 1e-300)));
    figures.add("rj_ps", rj * 1e12);
    figures.add("noise_mv", params.rx_noise_v * 1e3);
    figures.add("balance_slope", slope);
    figures.add("noise_referred_mv", params.rx_noise_v / slope * 1e3);
    figures.add("aperture_ps", params.sampler_aperture_s * 1e12);
    figures.add("duty_budget_ps", duty * 1e12);
    figures.add("deskew_budget_ps", deskew * 1e12);

    if (options.has("bathtub-csv")) {
        Csv csv(options.text("bathtub-csv"));
        std::fprintf(csv.get(), "phase_s,ber\n");
        for (size_t k = 0; k < tub.phase.size(); ++k)
            std::fprintf(csv.get(), "%.6e,%.6e\n", tub.phase[k], tub.ber[k]);
        csv.close();
    }
    figures.print();
    return 0;
}

int run_eye(int argc, char** argv)
{
    Options options(argc, argv, {"params", "channel", "mode", "vref-code", "bits", "first-bit", "count", "csv",
                                 "neighbours"});
    Channel channel = options.channel();
    Mode mode = options.mode();
    int code = static_cast<int>(options.whole("vref-code", 0, 63));
    std::vector<int> wire = galena::parse_bits(options.text("bits"), "--bits");
    long first = options.whole("first-bit", 0, static_cast<long>(wire.size()) - 1);
    long count = 0;
    if (options.has("count")) {
        count = options.whole("count", 1, static_cast<long>(wire.size()) - first);
    } else {
        // to the last one sent, so that the idle bits after the data stay out
        long last = static_cast<long>(wire.size()) - 1;
        while (last >= first && wire[last] == 0)
            --last;
        count = last - first + 1;
        if (count < 1)
            throw UsageError("no data bit at or after --first-bit");
    }
    Params params = read_params(options.text("params"));

    Path path(params, channel, mode);
    WireRun run(path, wire, first, count, neighbour_wires(options, wire.size()));
    WireEye result = run.at_code(code);
    std::fprintf(stderr, "eye: %s channel, %s mode, VREF code %d (%.1f mV), %ld UIs from wire bit %ld, "
                         "first UI is sent bit %ld, best phase %.1f ps, sign agreement %.1f%%%s\n",
                 name_of(channel), name_of(mode), code, params.dac_v[code] * 1e3, result.eye.uis, first,
                 result.eye.shift, result.eye.phase * 1e12, result.eye.agreement * 100,
                 result.eye.open ? "" : " (closed)");
    if (options.has("csv"))
        write_output(options.text("csv"), result.output, result.from - params.ui, result.to + params.ui);
    Figures figures;
    figures.add("eye_height_mv", result.eye.height * 1e3);
    figures.add("eye_width_ui", result.eye.width);
    figures.print();
    return 0;
}

int run_pulse(int argc, char** argv)
{
    Options options(argc, argv, {"params", "channel", "mode", "csv"});
    Channel channel = options.channel();
    Mode mode = options.has("mode") ? options.mode() : Mode::Long;
    Params params = read_params(options.text("params"));
    Path path(params, channel, mode);

    const double ui = params.ui;
    Trace pulse = path.pulse(-ui, path.pad_delay() + 40 * ui);
    size_t peak = 0;
    for (size_t k = 0; k < pulse.value.size(); ++k)
        if (pulse.value[k] > pulse.value[peak])
            peak = k;
    Trace edge = path.pad({{0.0, params.dram_swing_v}}, -ui, path.pad_delay() + 40 * ui);

    if (options.has("csv")) {
        Csv csv(options.text("csv"));
        std::fprintf(csv.get(), "time,pad\n");
        for (size_t k = 0; k < pulse.value.size(); ++k)
            std::fprintf(csv.get(), "%.6e,%.6e\n", pulse.time(k), pulse.value[k]);
        csv.close();
    }
    Figures figures;
    figures.add("pulse_peak_mv", pulse.value[peak] * 1e3);
    figures.add("pulse_peak_ps", pulse.time(peak) * 1e12);
    figures.add("pad_delay_ps", path.pad_delay() * 1e12);
    figures.add("pad_high_mv", edge.value.back() * 1e3);
    figures.add("latency_ps", path.latency() * 1e12);
    figures.print();
    return 0;
}

int run_read(int argc, char** argv)
{
    Options options(argc, argv,
                    {"params", "channel", "mode", "dq", "dqs", "gate-open", "gate-close", "dq-vref", "dqs-vref",
                     "quarter", "deskew", "dq-skew", "dq-offset", "dqs-offset", "duty-error"});
    Burst burst;
    burst.dq = galena::parse_bits(options.text("dq"), "--dq");
    burst.dqs = galena::parse_bits(options.text("dqs"), "--dqs");
    burst.gate_open_s = options.number("gate-open");
    burst.gate_close_s = options.number("gate-close");
    Codes codes;
    codes.dq_vref = static_cast<int>(options.whole("dq-vref", 0, 63));
    codes.dqs_vref = static_cast<int>(options.whole("dqs-vref", 0, 63));
    codes.quarter = static_cast<int>(options.whole("quarter", 0, 7));
    codes.deskew = static_cast<int>(options.whole("deskew", 0, 63));
    Impairment impairment;
    impairment.dq_skew_s = options.number("dq-skew", 0.0);
    impairment.dq_offset_v = options.number("dq-offset", 0.0);
    impairment.dqs_offset_v = options.number("dqs-offset", 0.0);
    impairment.duty_error_s = options.number("duty-error", 0.0);
    Channel channel = options.channel();
    Mode mode = options.mode();

    Link link(options.text("params"), channel, mode);
    std::vector<Sample> samples = link.read(burst, codes, impairment);
    Figures figures;
    figures.add("samples", static_cast<long>(samples.size()));
    for (size_t k = 0; k < samples.size(); ++k) {
        std::string prefix = "sample" + std::to_string(k) + "_";
        figures.add(prefix + "time_ps", samples[k].time_s * 1e12);
        figures.add(prefix + "rising", static_cast<long>(samples[k].rising));
        figures.add(prefix + "bit", static_cast<long>(samples[k].bit));
    }
    figures.print();
    return 0;
}

int run_trace(int argc, char** argv)
{
    Options options(argc, argv, {"params", "channel", "mode", "vref-code", "bits", "csv", "neighbours"});
    Channel channel = options.channel();
    Mode mode = options.mode();
    int code = static_cast<int>(options.whole("vref-code", 0, 63));
    std::vector<int> wire = galena::parse_bits(options.text("bits"), "--bits");
    std::string file = options.text("csv");
    Params params = read_params(options.text("params"));

    Path path(params, channel, mode);
    const double ui = params.ui;
    const double from = -ui, to = static_cast<double>(wire.size()) * ui + path.tail();
    auto edges = transitions(wire, ui, params.dram_swing_v);
    Path::Neighbours neighbours;
    for (const auto& neighbour : neighbour_wires(options, wire.size()))
        neighbours.push_back(transitions(neighbour, ui, params.dram_swing_v));
    const double bias = -params.dac_v[code];
    Trace pad = path.pad(edges, from, to, neighbours);
    Trace linear = path.linear(edges, from, to, neighbours);
    Trace stages = path.stages(linear, bias);
    Trace loop = path.loop_input(linear, bias);
    Trace out = path.receive(linear, bias);

    // every stage in circuit order on the pad's time axis, for comparison with a transistor run
    Csv csv(file);
    std::fprintf(csv.get(), "time,pad,stages,loop_input,out\n");
    for (size_t k = 0; k < pad.value.size(); ++k) {
        double t = pad.time(k);
        std::fprintf(csv.get(), "%.6e,%.6e,%.6e,%.6e,%.6e\n", t, pad.value[k], stages.at(t), loop.at(t), out.at(t));
    }
    csv.close();
    Figures figures;
    figures.add("points", static_cast<long>(pad.value.size()));
    figures.add("latency_ps", path.latency() * 1e12);
    figures.print();
    return 0;
}

void usage()
{
    std::fprintf(stderr,
                 "usage: galena-model figures --params FILE [--rj-ps PS] [--bathtub-csv OUT]\n"
                 "       galena-model eye --params FILE --channel long|short --mode long|short --vref-code N\n"
                 "                        --bits 0101... --first-bit K [--count N] [--csv OUT]\n"
                 "                        [--neighbours 0101...,0101...]\n"
                 "       galena-model pulse --params FILE --channel long|short [--mode long|short] [--csv OUT]\n"
                 "       galena-model trace --params FILE --channel long|short --mode long|short --vref-code N\n"
                 "                          --bits 0101... --csv OUT [--neighbours 0101...,0101...]\n"
                 "       galena-model read --params FILE --channel long|short --mode long|short --dq 0101...\n"
                 "                         --dqs 0101... --gate-open S --gate-close S --dq-vref N --dqs-vref N\n"
                 "                         --quarter Q --deskew D [--dq-skew S] [--dq-offset V]\n"
                 "                         [--dqs-offset V] [--duty-error S]\n");
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        usage();
        return 2;
    }
    std::string command = argv[1];
    try {
        if (command == "figures")
            return run_figures(argc, argv);
        if (command == "eye")
            return run_eye(argc, argv);
        if (command == "pulse")
            return run_pulse(argc, argv);
        if (command == "read")
            return run_read(argc, argv);
        if (command == "trace")
            return run_trace(argc, argv);
        std::fprintf(stderr, "galena-model: unknown subcommand '%s'\n", command.c_str());
        usage();
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "galena-model %s: %s\n", command.c_str(), error.what());
        return 2;
    }
}
