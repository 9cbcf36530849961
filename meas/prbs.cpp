#include "prbs.hpp"

#include <stdexcept>

namespace galena {

std::vector<int> prbs7(size_t count)
{
    std::vector<int> bits;
    bits.reserve(count);
    unsigned state = 0x7f;
    for (size_t k = 0; k < count; ++k) {
        unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | feedback) & 0x7f;
        bits.push_back(static_cast<int>(feedback));
    }
    return bits;
}

std::string bit_string(const std::vector<int>& bits)
{
    std::string text;
    text.reserve(bits.size());
    for (int bit : bits)
        text.push_back(bit ? '1' : '0');
    return text;
}

std::vector<int> parse_bits(const std::string& text, const std::string& what)
{
    if (text.empty())
        throw std::runtime_error(what + ": empty bit string");
    std::vector<int> bits;
    bits.reserve(text.size());
    for (size_t k = 0; k < text.size(); ++k) {
        if (text[k] != '0' && text[k] != '1')
            throw std::runtime_error(what + ": character " + std::to_string(k) + " ('" + text.substr(k, 1)
                                     + "') is not 0 or 1");
        bits.push_back(text[k] - '0');
    }
    return bits;
}

}
