#include "bits.hpp"
#include "energy.hpp"
#include "eye.hpp"
#include "prbs.hpp"
#include "raw.hpp"
#include "wave.hpp"

// meas.mk defines GALENA_CHANNEL once meas/channel.cpp exists
#ifdef GALENA_CHANNEL
#include "channel.hpp"
#endif

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace galena;

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// --name value pairs; names listed in repeatable may appear more than once
class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& known, const std::set<std::string>& repeatable)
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
            if (values_.count(name) && !repeatable.count(name))
                throw UsageError("option --" + name + " given twice");
            values_[name].push_back(argv[++k]);
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }

    const std::string& text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("missing option --" + name);
        return found->second.front();
    }

    std::vector<std::string> all(const std::string& name) const
    {
        auto found = values_.find(name);
        return found == values_.end() ? std::vector<std::string>{} : found->second;
    }

    double number(const std::string& name) const
    {
        const std::string& value = text(name);
        char* end = nullptr;
        double parsed = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(parsed))
            throw UsageError("--" + name + ": '" + value + "' is not a number");
        return parsed;
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    long count(const std::string& name) const
    {
        const std::string& value = text(name);
        char* end = nullptr;
        long parsed = std::strtol(value.c_str(), &end, 10);
        if (value.empty() || end != value.c_str() + value.size() || parsed < 0)
            throw UsageError("--" + name + ": '" + value + "' is not a whole number");
        return parsed;
    }

private:
    std::map<std::string, std::vector<std::string>> values_;
};

void figure(const char* name, double value)
{
    if (!std::isfinite(value))
        throw std::runtime_error(std::string("result ") + name + " is not finite");
    std::printf("%s = %.9g\n", name, value);
}

void figure(const char* name, long value)
{
    std::printf("%s = %ld\n", name, value);
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::istringstream stream(text);
    std::string part;
    while (std::getline(stream, part, separator))
        parts.push_back(part);
    if (!text.empty() && text.back() == separator)
        parts.push_back("");
    return parts;
}

int run_prbs7(int argc, char** argv)
{
    Options options(argc, argv, {"bits"}, {});
    long count = options.count("bits");
    if (count < 1)
        throw UsageError("--bits must be at least 1");
    std::printf("%s\n", bit_string(prbs7(static_cast<size_t>(count))).c_str());
    return 0;
}

int run_eye(int argc, char** argv)
{
    Options options(argc, argv, {"raw", "pos", "neg", "ui", "from", "to", "bits"}, {});
    EyeOptions eye;
    eye.ui = options.number("ui");
    eye.from = options.number("from");
    eye.to = options.number("to");
    auto sent = parse_bits(options.text("bits"), "--bits");
    RawFile raw = read_raw(options.text("raw"));

    const auto& time = raw.vec("time");
    const auto& pos = raw.vec(options.text("pos"));
    const auto& neg = raw.vec(options.text("neg"));
    std::vector<double> diff(time.size());
    for (size_t k = 0; k < time.size(); ++k)
        diff[k] = pos[k] - neg[k];

    EyeResult result = measure_eye(time, diff, sent, eye);
    std::fprintf(stderr, "eye: %ld UIs, first UI is sent bit %ld, best phase %.1f ps, sign agreement %.1f%%%s\n",
                 result.uis, result.shift, result.phase * 1e12, result.agreement * 100,
                 result.agreement < eye.min_agreement ? " (closed)" : "");
    figure("eye_height_mv", result.height * 1e3);
    figure("eye_width_ui", result.width);
    return 0;
}

std::vector<Wave> waves(const RawFile& raw, const std::vector<double>& time, const std::string& list,
                        const std::string& option)
{
    auto names = split(list, ',');
    if (names.size() != 4)
        throw UsageError("--" + option + " needs four outputs Q0,Q1,Q2,Q3, got '" + list + "'");
    std::vector<Wave> out;
    for (const auto& name : names) {
        if (name.empty())
            throw UsageError("--" + option + ": empty output name in '" + list + "'");
        out.emplace_back(time, raw.vec(name), name);
    }
    return out;
}

int run_bits(int argc, char** argv)
{
    Options options(argc, argv,
                    {"raw", "clk", "div2", "div4", "even", "odd", "slot-map", "read-delay", "state-delay", "sent",
                     "from", "vdd"},
                    {});
    BitsOptions settings;
    settings.vdd = options.number("vdd", settings.vdd);
    settings.read_delay = options.number("read-delay", settings.read_delay);
    settings.state_delay = options.number("state-delay", settings.state_delay);
    settings.from = options.number("from", -INFINITY);
    SlotMap map = parse_slot_map(options.text("slot-map"));
    auto sent = parse_bits(options.text("sent"), "--sent");
    RawFile raw = read_raw(options.text("raw"));

    const auto& time = raw.vec("time");
    Wave clk(time, raw.vec(options.text("clk")), options.text("clk"));
    Wave div2(time, raw.vec(options.text("div2")), options.text("div2"));
    Wave div4(time, raw.vec(options.text("div4")), options.text("div4"));
    auto even = waves(raw, time, options.text("even"), "even");
    auto odd = waves(raw, time, options.text("odd"), "odd");

    Recovered got = recover_bits(clk, div2, div4, even, odd, map, settings);
    if (got.bits.size() < 16)
        throw std::runtime_error("bits: only " + std::to_string(got.bits.size()) + " bits recovered, fewer than 16");
    Alignment aligned = align_bits(got.bits, sent);

    std::fprintf(stderr, "bits: received %s\n", bit_string(got.bits).c_str());
    if (aligned.ties > 0)
        std::fprintf(stderr, "bits: %ld other offsets give the same error count; the first is reported\n",
                     aligned.ties);
    figure("errors", aligned.errors);
    figure("bits", static_cast<long>(got.bits.size()));
    figure("first_bit", aligned.offset);
    return 0;
}

int run_energy(int argc, char** argv)
{
    Options options(argc, argv, {"raw", "from", "to", "bitrate", "supply", "term"}, {"supply", "term"});
    double from = options.number("from");
    double to = options.number("to");
    double bitrate = options.number("bitrate");
    if (!(bitrate > 0))
        throw UsageError("--bitrate must be positive");
    std::vector<PowerTerm> terms;
    for (const auto& text : options.all("supply"))
        terms.push_back(parse_supply(text));
    for (const auto& text : options.all("term"))
        terms.push_back(parse_term(text));
    if (terms.empty())
        throw UsageError("energy needs at least one --supply or --term");
    RawFile raw = read_raw(options.text("raw"));

    PowerResult result = mean_power(raw, terms, from, to);
    for (size_t k = 0; k < terms.size(); ++k)
        std::fprintf(stderr, "energy: %s %s: %.6g mW, weight %g%s%s\n", terms[k].supply ? "supply" : "term",
                     terms[k].current.c_str(), result.parts[k] * 1e3, terms[k].weight,
                     terms[k].block.empty() ? "" : ", block ", terms[k].block.c_str());
    for (const auto& [block, power] : result.blocks)
        figure(("energy_" + block + "_pj").c_str(), power / bitrate * 1e12);
    figure("energy_pj", result.power / bitrate * 1e12);
    figure("power_mw", result.power * 1e3);
    return 0;
}

// value of one vector at a point of the plot's scale, interpolated linearly
int run_probe(int argc, char** argv)
{
    Options options(argc, argv, {"raw", "vector", "at"}, {});
    double at = options.number("at");
    RawFile raw = read_raw(options.text("raw"));
    if (raw.names.empty())
        throw std::runtime_error(raw.path + ": plot has no vectors");
    const std::string scale = raw.names.front();
    const auto& axis = raw.vec(scale);
    if (axis.empty())
        throw std::runtime_error(raw.path + ": plot '" + raw.plot + "' has no points");
    check_time_grid(axis, raw.path + " " + scale);
    if (at < axis.front() || at > axis.back())
        throw std::runtime_error("--at " + options.text("at") + " lies outside the " + scale + " range of " + raw.path);
    size_t k = 1;
    while (k + 1 < axis.size() && axis[k] < at)
        ++k;
    double fraction = axis[k] == axis[k - 1] ? 1.0 : (at - axis[k - 1]) / (axis[k] - axis[k - 1]);

    if (raw.complex) {
        const auto& values = raw.cvec(options.text("vector"));
        auto value = values[k - 1] + (values[k] - values[k - 1]) * fraction;
        figure("real", value.real());
        figure("imag", value.imag());
    } else {
        const auto& values = raw.vec(options.text("vector"));
        figure("value", values[k - 1] + (values[k] - values[k - 1]) * fraction);
    }
    return 0;
}

// vectors resampled on a uniform grid, as CSV for the plots
int run_dump(int argc, char** argv)
{
    Options options(argc, argv, {"raw", "vectors", "from", "to", "step", "out"}, {});
    double from = options.number("from");
    double to = options.number("to");
    double step = options.number("step");
    if (!(step > 0) || !(to > from))
        throw UsageError("dump needs --step above zero and --to after --from");
    auto names = split(options.text("vectors"), ',');
    RawFile raw = read_raw(options.text("raw"));
    const auto& time = raw.vec("time");
    check_time_grid(time, raw.path + " time");
    if (from < time.front() || to > time.back())
        throw std::runtime_error("dump window lies outside the time range of " + raw.path);
    std::vector<Wave> columns;
    for (const auto& name : names) {
        if (name.empty())
            throw UsageError("--vectors: empty name in '" + options.text("vectors") + "'");
        columns.emplace_back(time, raw.vec(name), name);
    }

    std::FILE* out = std::fopen(options.text("out").c_str(), "w");
    if (!out)
        throw std::runtime_error("cannot write " + options.text("out"));
    std::fprintf(out, "time");
    for (const auto& name : names)
        std::fprintf(out, ",%s", name.c_str());
    std::fprintf(out, "\n");
    long points = static_cast<long>(std::floor((to - from) / step + 1e-6)) + 1;
    for (long k = 0; k < points; ++k) {
        double t = std::min(from + step * static_cast<double>(k), to);
        std::fprintf(out, "%.6e", t);
        for (const auto& column : columns)
            std::fprintf(out, ",%.6e", column.at(t));
        std::fprintf(out, "\n");
    }
    if (std::fclose(out) != 0)
        throw std::runtime_error("cannot finish " + options.text("out"));
    figure("points", points);
    return 0;
}

void usage()
{
    std::fprintf(stderr,
                 "usage: galena-meas prbs7 --bits N\n"
                 "       galena-meas eye --raw F --pos NODE --neg NODE --ui S --from S --to S --bits 0101...\n"
                 "       galena-meas bits --raw F --clk NODE --div2 NODE --div4 NODE --even Q0,Q1,Q2,Q3\n"
                 "                        --odd Q0,Q1,Q2,Q3 --slot-map MAP --sent 0101... [--read-delay S]\n"
                 "                        [--state-delay S] [--vdd V] [--from S]\n"
                 "       galena-meas energy --raw F --from S --to S --bitrate HZ [--supply V:I:W[:BLOCK] ...]\n"
                 "                          [--term V:I:W[:BLOCK] ...]\n"
                 "       galena-meas probe --raw F --vector NAME --at X\n"
                 "       galena-meas dump --raw F --vectors A,B,... --from S --to S --step S --out FILE.csv\n"
#ifdef GALENA_CHANNEL
                 "       galena-meas channel ...\n"
#endif
    );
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
        if (command == "prbs7")
            return run_prbs7(argc, argv);
        if (command == "eye")
            return run_eye(argc, argv);
        if (command == "bits")
            return run_bits(argc, argv);
        if (command == "energy")
            return run_energy(argc, argv);
        if (command == "probe")
            return run_probe(argc, argv);
        if (command == "dump")
            return run_dump(argc, argv);
#ifdef GALENA_CHANNEL
        if (command == "channel")
            return channel_main(argc - 1, argv + 1);
#endif
        std::fprintf(stderr, "galena-meas: unknown subcommand '%s'\n", command.c_str());
        usage();
        return 2;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "galena-meas %s: %s\n", command.c_str(), error.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "galena-meas %s: %s\n", command.c_str(), error.what());
        return 2;
    }
}
