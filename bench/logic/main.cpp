#include "bench.hpp"
#include "cases.hpp"

#include <cmath>
#include <cstdio>
#include <cstring>
#include <exception>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace galena::logic;

namespace {

struct Arguments {
    std::map<std::string, std::string> values;
    std::vector<std::string> only;

    Arguments(int argc, char** argv, const std::vector<std::string>& known)
    {
        for (int k = 2; k < argc; ++k) {
            std::string key = argv[k];
            if (key.rfind("--", 0) != 0 || k + 1 >= argc)
                throw std::runtime_error("bad argument '" + key + "'");
            key = key.substr(2);
            bool found = false;
            for (const auto& name : known)
                found = found || name == key;
            if (!found)
                throw std::runtime_error("unknown option --" + key);
            if (key == "case")
                only.push_back(argv[++k]);
            else
                values[key] = argv[++k];
        }
    }

    std::string get(const std::string& key) const
    {
        auto it = values.find(key);
        if (it == values.end())
            throw std::runtime_error("--" + key + " is required");
        return it->second;
    }

    bool has(const std::string& key) const { return values.count(key) != 0; }
};

galena::model::Channel channel_of(const std::string& text)
{
    if (text == "long")
        return galena::model::Channel::Long;
    if (text == "short")
        return galena::model::Channel::Short;
    throw std::runtime_error("channel must be long or short, not '" + text + "'");
}

galena::model::Mode mode_of(const std::string& text)
{
    if (text == "long")
        return galena::model::Mode::Long;
    if (text == "short")
        return galena::model::Mode::Short;
    throw std::runtime_error("mode must be long or short, not '" + text + "'");
}

int run_cases_command(int argc, char** argv)
{
    Arguments arguments(argc, argv, {"snapshots", "case"});
    auto outcomes = run_cases(arguments.get("snapshots"), arguments.only);
    for (const Outcome& outcome : outcomes) {
        std::printf("case %s corner=%s cycles=%ld bound=%ld checks=%d failed=%zu\n", outcome.name.c_str(),
                    outcome.corner.c_str(), outcome.cycles, outcome.bound, outcome.checks, outcome.failed.size());
        for (const std::string& what : outcome.failed)
            std::printf("failed check: %s: %s\n", outcome.name.c_str(), what.c_str());
    }
    return 0;
}

int run_train_command(int argc, char** argv)
{
    Arguments arguments(argc, argv, {"params", "channel", "mode", "trace", "dq-skew-ps", "dqs-offset-mv",
                                     "duty-error-ps"});
    Scenario scenario;
    scenario.parameters = arguments.get("params");
    scenario.channel = channel_of(arguments.get("channel"));
    scenario.mode = mode_of(arguments.get("mode"));
    if (arguments.has("dq-skew-ps"))
        scenario.dq_skew_s = std::stod(arguments.get("dq-skew-ps")) * 1e-12;
    if (arguments.has("dqs-offset-mv"))
        scenario.dqs_offset_v = std::stod(arguments.get("dqs-offset-mv")) * 1e-3;
    if (arguments.has("duty-error-ps"))
        scenario.duty_error_s = std::stod(arguments.get("duty-error-ps")) * 1e-12;
    Bench bench(scenario);

    std::FILE* trace = nullptr;
    if (arguments.has("trace")) {
        trace = std::fopen(arguments.get("trace").c_str(), "w");
        if (!trace)
            throw std::runtime_error("cannot write " + arguments.get("trace"));
        std::fprintf(trace, "dwell,cycle,step,field,code,quarter,dqs_vref,bit,pass_even,pass_odd\n");
        bench.trace_to(trace);
    }
    bench.write(reg::trim_limit, training_limit_code(bench.deskew_lsb_ps()));
    long start = bench.cycles();
    bool done = train(bench, 400000);
    long cycles = bench.cycles() - start;
    if (trace)
        std::fclose(trace);
    if (!done)
        throw std::runtime_error("training did not end within 400000 cycles");

    BitCodes codes = bench.codes(0);
    int flags = bench.read(reg::flags);
    std::printf("vref_code = %d\n", codes.vref);
    std::printf("dqs_vref_code = %d\n", codes.dqs_vref);
    std::printf("quarter_code = %d\n", codes.quarter);
    std::printf("deskew_code = %d\n", codes.deskew);
    std::printf("slip = %d\n", codes.slip);
    std::printf("training_us = %.2f\n", cycles * 1.6e-3);
    std::printf("flags = %d\n", flags);
    for (int k = 0; k < 9; ++k)
        if (flags & (1 << k))
            std::printf("flag: %s\n", flag_names[k]);
    return 0;
}

// the slot rule alone: edges "time_ps rising bit" on standard input
int run_slots_command(int argc, char** argv)
{
    Arguments arguments(argc, argv, {"reset"});
    double reset = arguments.has("reset") ? std::stod(arguments.get("reset")) : INFINITY;
    std::vector<Edge> edges;
    std::string line;
    while (std::getline(std::cin, line)) {
        if (line.empty())
            continue;
        std::istringstream fields(line);
        Edge edge;
        int rising = 0;
        if (!(fields >> edge.time_ps >> rising >> edge.bit))
            throw std::runtime_error("bad edge line '" + line + "'");
        edge.rising = rising != 0;
        edges.push_back(edge);
    }
    static const char* const kinds[] = {"div4", "even", "odd"};
    for (const SlotEvent& event : slot_events(edges, reset))
        std::printf("%.1f %s %d %d\n", event.time_ps, kinds[event.kind], event.slot, event.level);
    return 0;
}

int run_impairments_command(int argc, char** argv)
{
    Arguments arguments(argc, argv, {"seed"});
    std::uint64_t seed = arguments.has("seed") ? std::stoull(arguments.get("seed"), nullptr, 0) : impairment_seed;
    auto impairments = seeded_impairments(seed);
    for (int b = 0; b < 16; ++b)
        std::printf("%d %.4f %.4f\n", b, impairments[b].skew_ps, impairments[b].offset_mv);
    return 0;
}

void usage()
{
    std::fprintf(stderr,
                 "usage: galena-logic cases --snapshots DIR [--case NAME ...]\n"
                 "       galena-logic train --params FILE --channel long|short --mode long|short [--trace CSV]\n"
                 "                          [--dq-skew-ps PS] [--dqs-offset-mv MV] [--duty-error-ps PS]\n"
                 "       galena-logic slots [--reset PS] < edges\n"
                 "       galena-logic impairments [--seed N]\n");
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
        if (command == "cases")
            return run_cases_command(argc, argv);
        if (command == "train")
            return run_train_command(argc, argv);
        if (command == "slots")
            return run_slots_command(argc, argv);
        if (command == "impairments")
            return run_impairments_command(argc, argv);
        usage();
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "galena-logic: %s\n", error.what());
        return 1;
    }
}
