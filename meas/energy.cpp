#include "energy.hpp"

#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace galena {

namespace {

std::vector<std::string> split_fields(const std::string& text, const std::string& what)
{
    std::vector<std::string> fields;
    size_t begin = 0;
    for (;;) {
        size_t colon = text.find(':', begin);
        fields.push_back(text.substr(begin, colon == std::string::npos ? std::string::npos : colon - begin));
        if (colon == std::string::npos)
            break;
        begin = colon + 1;
    }
    if (fields.size() < 3 || fields.size() > 4 || fields[0].empty() || fields[1].empty() || fields[2].empty())
        throw std::runtime_error(what + " '" + text + "' needs three fields separated by ':', and a block name after them if any");
    if (fields.size() == 4) {
        const std::string& block = fields[3];
        bool word = !block.empty();
        for (char c : block)
            word = word && ((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_');
        if (!word)
            throw std::runtime_error(what + " '" + text + "': block name '" + block
                                     + "' must be lower-case letters, digits and _");
    }
    return fields;
}

double number(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

}

PowerTerm parse_supply(const std::string& text)
{
    auto fields = split_fields(text, "--supply");
    PowerTerm term;
    term.supply = true;
    term.volts = number(fields[0], "--supply volts");
    term.current = fields[1];
    term.weight = number(fields[2], "--supply weight");
    if (fields.size() == 4)
        term.block = fields[3];
    return term;
}

PowerTerm parse_term(const std::string& text)
{
    auto fields = split_fields(text, "--term");
    PowerTerm term;
    term.supply = false;
    term.voltage = fields[0];
    term.current = fields[1];
    term.weight = number(fields[2], "--term weight");
    if (fields.size() == 4)
        term.block = fields[3];
    return term;
}

PowerResult mean_power(const RawFile& raw, const std::vector<PowerTerm>& terms, double from, double to)
{
    if (terms.empty())
        throw std::runtime_error("energy: no supply or termination given");
    size_t named = std::count_if(terms.begin(), terms.end(), [](const PowerTerm& term) { return !term.block.empty(); });
    if (named != 0 && named != terms.size())
        throw std::runtime_error("energy: " + std::to_string(terms.size() - named) + " of " + std::to_string(terms.size())
                                 + " terms name no block, so the split would not add up to the total");
    const auto& time = raw.vec("time");
    check_time_grid(time, raw.path);

    PowerResult result;
    for (const auto& term : terms) {
        const auto& current = raw.vec(term.current);
        double part;
        if (term.supply) {
            part = -term.volts * mean_product(time, current, nullptr, from, to);
        } else {
            const auto& voltage = raw.vec(term.voltage);
            part = mean_product(time, voltage, &current, from, to);
        }
        result.parts.push_back(part);
        result.power += term.weight * part;
        if (term.block.empty())
            continue;
        auto block = std::find_if(result.blocks.begin(), result.blocks.end(),
                                  [&](const auto& entry) { return entry.first == term.block; });
        if (block == result.blocks.end())
            result.blocks.emplace_back(term.block, term.weight * part);
        else
            block->second += term.weight * part;
    }
    return result;
}

}
