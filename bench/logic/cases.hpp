#pragma once

#include "bench.hpp"

#include <string>
#include <vector>

namespace galena::logic {

struct Outcome {
    std::string name;
    std::string corner;
    long cycles = 0;
    long bound = 0;
    int checks = 0;
    std::vector<std::string> failed;
};

int training_limit_code(double lsb_ps);
bool train(Bench& bench, long bound);
std::vector<Outcome> run_cases(const std::string& snapshots, const std::vector<std::string>& only);

}
