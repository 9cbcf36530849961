#pragma once

#include "raw.hpp"

#include <string>
#include <utility>
#include <vector>

namespace galena {

// supply: power = -volts * mean(i), i being ngspice's source current (into the + node)
// term: power = mean(v * i), i from a 0 V sense source between the termination's vss and ground
// block: optional fourth field, the part of the split that the term adds to
struct PowerTerm {
    bool supply = true;
    double volts = 0.0;
    std::string voltage;
    std::string current;
    double weight = 1.0;
    std::string block;
};

PowerTerm parse_supply(const std::string& text);
PowerTerm parse_term(const std::string& text);

struct PowerResult {
    double power = 0.0;           // W, weighted sum
    std::vector<double> parts;    // W, each term before its weight
    std::vector<std::pair<std::string, double>> blocks;    // W, weighted, in order of first mention
};

// either every term names its block or none does, so that the split always adds up to the total
PowerResult mean_power(const RawFile& raw, const std::vector<PowerTerm>& terms, double from, double to);

}
