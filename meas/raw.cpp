#include "raw.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace galena {

namespace {

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text)
{
    size_t begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos)
        return "";
    size_t end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

// v(x) and x are the same node; vdd#branch and i(vdd) the same current
std::string canonical(const std::string& name)
{
    std::string key = lower(trim(name));
    if (key.size() > 3 && key.compare(0, 2, "v(") == 0 && key.back() == ')'
        && key.find(',') == std::string::npos)
        return key.substr(2, key.size() - 3);
    const std::string branch = "#branch";
    if (key.size() > branch.size()
        && key.compare(key.size() - branch.size(), branch.size(), branch) == 0)
        return "i(" + key.substr(0, key.size() - branch.size()) + ")";
    return key;
}

// quoted file text, cut short and with unprintable bytes replaced
std::string quote(const std::string& text)
{
    std::string shown = text.substr(0, 40);
    for (auto& c : shown)
        if (!std::isprint(static_cast<unsigned char>(c)))
            c = '?';
    return "'" + shown + (text.size() > 40 ? "...'" : "'");
}

[[noreturn]] void fail(const std::string& path, const std::string& what)
{
    throw std::runtime_error(path + ": " + what);
}

struct Cursor {
    const std::string& data;
    size_t pos = 0;

    bool done() const { return pos >= data.size(); }

    std::string line()
    {
        size_t end = data.find('\n', pos);
        if (end == std::string::npos)
            end = data.size();
        std::string text = data.substr(pos, end - pos);
        pos = std::min(end + 1, data.size());
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        return text;
    }

    std::string token()
    {
        while (pos < data.size() && std::isspace(static_cast<unsigned char>(data[pos])))
            ++pos;
        size_t begin = pos;
        while (pos < data.size() && !std::isspace(static_cast<unsigned char>(data[pos])))
            ++pos;
        return data.substr(begin, pos - begin);
    }
};

bool parse_double(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size();
}

bool parse_count(const std::string& text, long& value)
{
    std::string digits = trim(text);
    if (digits.empty() || !std::all_of(digits.begin(), digits.end(),
                                       [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
        return false;
    value = std::strtol(digits.c_str(), nullptr, 10);
    return true;
}

void check_finite(const std::string& path, const RawFile& raw, size_t var, size_t point, double value)
{
    if (!std::isfinite(value))
        fail(path, "non-finite value in vector '" + raw.names[var] + "' at point " + std::to_string(point));
}

RawFile read_plot(Cursor& in, const std::string& path)
{
    RawFile raw;
    raw.path = path;
    long variables = -1;
    long points = -1;
    bool have_flags = false;
    bool binary = false;

    // header
    for (;;) {
        if (in.done())
            fail(path, "header ends before 'Binary:' or 'Values:'");
        std::string text = in.line();
        if (trim(text).empty())
            continue;
        size_t colon = text.find(':');
        if (colon == std::string::npos)
            fail(path, "not an ngspice raw file (header line " + quote(text) + ")");
        std::string key = lower(trim(text.substr(0, colon)));
        std::string value = trim(text.substr(colon + 1));

        if (key == "plotname") {
            raw.plot = value;
        } else if (key == "flags") {
            std::string flags = lower(value);
            raw.complex = flags.find("complex") != std::string::npos;
            have_flags = true;
        } else if (key == "no. variables") {
            if (!parse_count(value, variables) || variables < 1)
                fail(path, "bad variable count " + quote(value));
        } else if (key == "no. points") {
            if (!parse_count(value, points))
                fail(path, "bad point count " + quote(value));
        } else if (key == "variables") {
            if (variables < 1)
                fail(path, "'Variables:' comes before 'No. Variables:'");
            std::string first = value;
            for (long k = 0; k < variables; ++k) {
                std::string entry = (k == 0 && !first.empty()) ? first : in.line();
                std::istringstream fields(entry);
                std::string index, name, type;
                fields >> index >> name >> type;
                long number = -1;
                if (!parse_count(index, number) || number != k || name.empty())
                    fail(path, "bad entry " + std::to_string(k) + " in the variable list: " + quote(trim(entry)));
                raw.names.push_back(lower(name));
            }
        } else if (key == "binary" || key == "values") {
            binary = key == "binary";
            break;
        }
    }
    if (!have_flags)
        fail(path, "no 'Flags:' line");
    if (variables < 1 || points < 0)
        fail(path, "no variable or point count in the header");
    if (static_cast<long>(raw.names.size()) != variables)
        fail(path, "variable list does not match 'No. Variables:'");

    size_t nvar = static_cast<size_t>(variables);
    size_t npoint = static_cast<size_t>(points);
    if (raw.complex)
        raw.cplx.assign(nvar, std::vector<std::complex<double>>(npoint));
    else
        raw.real.assign(nvar, std::vector<double>(npoint));

    // values
    if (binary) {
        size_t width = raw.complex ? 16 : 8;
        size_t bytes = nvar * npoint * width;
        if (in.data.size() - in.pos < bytes)
            fail(path, "binary data truncated: header gives " + std::to_string(npoint) + " points of "
                           + std::to_string(nvar) + " vectors, the file holds "
                           + std::to_string((in.data.size() - in.pos) / (nvar * width)));
        const char* base = in.data.data() + in.pos;
        for (size_t p = 0; p < npoint; ++p) {
            for (size_t v = 0; v < nvar; ++v) {
                double pair[2] = {0.0, 0.0};
                std::memcpy(pair, base + (p * nvar + v) * width, width);
                check_finite(path, raw, v, p, pair[0]);
                if (raw.complex) {
                    check_finite(path, raw, v, p, pair[1]);
                    raw.cplx[v][p] = {pair[0], pair[1]};
                } else {
                    raw.real[v][p] = pair[0];
                }
            }
        }
        in.pos += bytes;
    } else {
        for (size_t p = 0; p < npoint; ++p) {
            std::string index = in.token();
            if (index.empty())
                fail(path, "ASCII values end after " + std::to_string(p) + " of " + std::to_string(npoint) + " points");
            long number = -1;
            if (!parse_count(index, number) || static_cast<size_t>(number) != p)
                fail(path, "ASCII values: expected point index " + std::to_string(p) + ", found " + quote(index));
            for (size_t v = 0; v < nvar; ++v) {
                std::string item = in.token();
                if (item.empty())
                    fail(path, "ASCII values end inside point " + std::to_string(p));
                double re = 0.0, im = 0.0;
                bool good;
                if (raw.complex) {
                    size_t comma = item.find(',');
                    good = comma != std::string::npos && parse_double(item.substr(0, comma), re)
                           && parse_double(item.substr(comma + 1), im);
                } else {
                    good = parse_double(item, re);
                }
                if (!good)
                    fail(path, "ASCII values: unreadable value " + quote(item) + " for '" + raw.names[v]
                                   + "' at point " + std::to_string(p));
                check_finite(path, raw, v, p, re);
                check_finite(path, raw, v, p, im);
                if (raw.complex)
                    raw.cplx[v][p] = {re, im};
                else
                    raw.real[v][p] = re;
            }
        }
        in.line();
    }

    // real view of purely real vectors in a complex plot (the frequency scale)
    if (raw.complex) {
        raw.real.assign(nvar, {});
        for (size_t v = 0; v < nvar; ++v) {
            bool pure = std::all_of(raw.cplx[v].begin(), raw.cplx[v].end(),
                                    [](const std::complex<double>& z) { return z.imag() == 0.0; });
            if (pure)
                for (const auto& z : raw.cplx[v])
                    raw.real[v].push_back(z.real());
        }
    }
    return raw;
}

}

int RawFile::find(const std::string& name) const
{
    std::string wanted = lower(trim(name));
    for (size_t k = 0; k < names.size(); ++k)
        if (names[k] == wanted)
            return static_cast<int>(k);
    wanted = canonical(wanted);
    for (size_t k = 0; k < names.size(); ++k)
        if (canonical(names[k]) == wanted)
            return static_cast<int>(k);
    return -1;
}

static std::string vector_list(const RawFile& raw)
{
    std::string list;
    for (size_t k = 0; k < raw.names.size() && k < 24; ++k)
        list += (k ? ", " : "") + raw.names[k];
    if (raw.names.size() > 24)
        list += ", ...";
    return list;
}

const std::vector<double>& RawFile::vec(const std::string& name) const
{
    int k = find(name);
    if (k < 0)
        throw std::runtime_error(path + ": no vector '" + name + "' in plot '" + plot + "' (has " + vector_list(*this) + ")");
    if (complex && real[k].empty() && !cplx[k].empty())
        throw std::runtime_error(path + ": vector '" + name + "' in plot '" + plot + "' is complex");
    return real[k];
}

const std::vector<std::complex<double>>& RawFile::cvec(const std::string& name) const
{
    int k = find(name);
    if (k < 0)
        throw std::runtime_error(path + ": no vector '" + name + "' in plot '" + plot + "' (has " + vector_list(*this) + ")");
    if (!complex)
        throw std::runtime_error(path + ": vector '" + name + "' is in the real plot '" + plot + "'");
    return cplx[k];
}

std::vector<RawFile> read_raw_plots(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error(path + ": cannot open raw file");
    std::ostringstream buffer;
    buffer << file.rdbuf();
    std::string data = buffer.str();
    if (data.empty())
        fail(path, "raw file is empty");

    Cursor in{data};
    std::vector<RawFile> plots;
    for (;;) {
        while (!in.done() && std::isspace(static_cast<unsigned char>(data[in.pos])))
            ++in.pos;
        if (in.done())
            break;
        plots.push_back(read_plot(in, path));
    }
    if (plots.empty())
        fail(path, "no plot in raw file");
    return plots;
}

RawFile read_raw(const std::string& path)
{
    return read_raw_plots(path).back();
}

}
