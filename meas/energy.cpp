#include "energy.hpp"

#include "wave.hpp"

#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace galena {

namespace {

std::vector<std::string> split3(const std::string& text, const std::string& what)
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
    if (fields.size() != 3 || fields[0].empty() || fields[1].empty() || fields[2].empty())
        throw std::runtime_error(what + " '" + text + "' needs three fields separated by ':'");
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
    auto fields = split3(text, "--supply");
    PowerTerm term;
    term.supply = true;
    term.volts = number(fields[0], "--supply volts");
    term.current = fields[1];
    term.weight = number(fields[2], "--supply weight");
    return term;
}

PowerTerm parse_term(const std::string& text)
{
    auto fields = split3(text, "--term");
    PowerTerm term;
    term.supply = false;
    term.voltage = fields[0];
    term.current = fields[1];
    term.weight = number(fields[2], "--term weight");
    return term;
}

PowerResult mean_power(const RawFile& raw, const std::vector<PowerTerm>& terms, double from, double to)
{
    if (terms.empty())
        throw std::runtime_error("energy: no supply or termination given");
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
    }
    return result;
}

}
