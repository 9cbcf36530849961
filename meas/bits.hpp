#pragma once

#include "wave.hpp"

#include <array>
#include <string>
#include <vector>

namespace galena {

// slot written for each state, indexed by div4 * 2 + div2
struct SlotMap {
    std::array<int, 4> even{};
    std::array<int, 4> odd{};
};

SlotMap parse_slot_map(const std::string& text);

struct BitsOptions {
    double vdd = 0.7;
    double read_delay = 250e-12;
    double state_delay = 30e-12;
    double from = 0.0;
};

struct Recovered {
    std::vector<int> bits;
    std::vector<double> edge;    // clk crossing that sampled each bit
    std::vector<int> slot;
    std::vector<bool> odd;
};

// even[k] and odd[k] are the demux outputs of slot k
Recovered recover_bits(const Wave& clk, const Wave& div2, const Wave& div4, const std::vector<Wave>& even,
                       const std::vector<Wave>& odd, const SlotMap& map, const BitsOptions& options);

struct Alignment {
    long errors = 0;
    long offset = 0;
    long ties = 0;   // other offsets with the same error count
};

// received must fit inside sent; the offset is where received[0] sits in sent
Alignment align_bits(const std::vector<int>& received, const std::vector<int>& sent);

}
