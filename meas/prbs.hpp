#pragma once

#include <string>
#include <vector>

namespace galena {

// PRBS7, x^7 + x^6 + 1, Fibonacci form from the all-ones seed; each bit is the feedback bit
std::vector<int> prbs7(size_t count);

std::string bit_string(const std::vector<int>& bits);
std::vector<int> parse_bits(const std::string& text, const std::string& what);

}
