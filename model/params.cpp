#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace galena::model {

double Tanh::operator()(double x) const
{
    return amplitude * std::tanh(gain * (x - offset) / amplitude);
}

Transfer::Transfer(std::vector<double> input, std::vector<double> output)
    : input_(std::move(input)), output_(std::move(output))
{
    const size_t count = input_.size();
    if (count < 2 || output_.size() != count)
        throw std::invalid_argument("a transfer needs matching inputs and outputs at two points or more");
    for (size_t k = 1; k < count; ++k)
        if (!(input_[k] > input_[k - 1]) || !(output_[k] > output_[k - 1]))
            throw std::invalid_argument("a transfer must rise strictly in input and output");
    if (!(output_.front() < 0 && output_.back() > 0))
        throw std::invalid_argument("a transfer's output must cross 0");

    // tangents of the input against the output: weighted harmonic means of the neighbouring
    // secants inside, which keep the cubic monotonic, and the end secants at the ends
    std::vector<double> width(count - 1), secant(count - 1);
    for (size_t k = 0; k + 1 < count; ++k) {
        width[k] = output_[k + 1] - output_[k];
        secant[k] = (input_[k + 1] - input_[k]) / width[k];
    }
    tangent_.assign(count, 0.0);
    tangent_.front() = secant.front();
    tangent_.back() = secant.back();
    for (size_t k = 1; k + 1 < count; ++k) {
        double before = 2 * width[k] + width[k - 1], after = width[k] + 2 * width[k - 1];
        tangent_[k] = (before + after) / (before / secant[k - 1] + after / secant[k]);
    }
}

double Transfer::slope_at_balance() const
{
    size_t k = std::upper_bound(output_.begin(), output_.end(), 0.0) - output_.begin();
    size_t low = k - 1, high = k;
    if (output_[low] == 0)
        --low;
    return (output_[high] - output_[low]) / (input_[high] - input_[low]);
}

double Transfer::mean_slope() const
{
    return (output_.back() - output_.front()) / (input_.back() - input_.front());
}

double Transfer::input_at(double output) const
{
    if (output <= output_.front())
        return input_.front();
    if (output >= output_.back())
        return input_.back();
    size_t k = std::upper_bound(output_.begin(), output_.end(), output) - output_.begin() - 1;
    const double h = output_[k + 1] - output_[k];
    const double t = (output - output_[k]) / h;
    const double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * input_[k] + (t3 - 2 * t2 + t) * h * tangent_[k]
           + (-2 * t3 + 3 * t2) * input_[k + 1] + (t3 - t2) * h * tangent_[k + 1];
}

namespace {

enum class Count { one, two, grid, pairs, three, four, six, eight, codes, sixty_four, table };

const size_t transfer_points = 8;

const std::map<std::string, Count>& layout()
{
    static const std::map<std::string, Count> names = {
        {"corner", Count::one}, {"vdd_v", Count::one}, {"temp_c", Count::one}, {"ui_s", Count::one},
        {"dram_source_ohm", Count::one}, {"dram_pad_f", Count::one}, {"dram_swing_v", Count::one},
        {"dram_edge_s", Count::one}, {"freq_hz", Count::grid},
        {"channel_long_z11", Count::pairs}, {"channel_long_z12", Count::pairs},
        {"channel_long_z21", Count::pairs}, {"channel_long_z22", Count::pairs},
        {"channel_short_z11", Count::pairs}, {"channel_short_z12", Count::pairs},
        {"channel_short_z21", Count::pairs}, {"channel_short_z22", Count::pairs},
        {"fext_long", Count::pairs}, {"fext_short", Count::pairs},
        {"pad_z", Count::pairs}, {"rx_ch1_long", Count::pairs}, {"rx_ch1_short", Count::pairs},
        {"rx_out_long", Count::pairs}, {"rx_out_short", Count::pairs},
        {"rx_ch1_tanh", Count::three}, {"rx_ch2_tas_tanh", Count::three}, {"rx_ch2_dc", Count::two},
        {"rx_ch2_tanh", Count::three}, {"rx_ch2_loop_long", Count::four}, {"rx_ch2_loop_short", Count::four},
        {"rx_tas_tanh", Count::three}, {"rx_loop_dc", Count::two},
        {"rx_loop_tanh", Count::three}, {"rx_loop_transfer", Count::table},
        {"rx_loop_long", Count::six}, {"rx_loop_short", Count::four},
        {"rx_noise_v", Count::one},
        {"dqs_rx_ch1_long", Count::pairs}, {"dqs_rx_out_long", Count::pairs},
        {"dqs_rx_ch1_tanh", Count::three}, {"dqs_rx_ch2_tas_tanh", Count::three}, {"dqs_rx_ch2_dc", Count::two},
        {"dqs_rx_ch2_tanh", Count::three}, {"dqs_rx_ch2_loop_long", Count::four},
        {"dqs_rx_tas_tanh", Count::three}, {"dqs_rx_loop_dc", Count::two}, {"dqs_rx_loop_tanh", Count::three},
        {"dqs_rx_loop_long", Count::six},
        {"sampler_offset_v", Count::one}, {"sampler_delay_s", Count::one},
        {"sampler_aperture_s", Count::one}, {"quarter_s", Count::eight}, {"quarter_fall_s", Count::eight},
        {"deskew_code", Count::codes}, {"deskew_s", Count::codes}, {"deskew_fall_s", Count::codes},
        {"dac_v", Count::sixty_four}, {"pad_mean_v", Count::one},
    };
    return names;
}

bool strobe_entry(const std::string& name)
{
    return name.compare(0, 4, "dqs_") == 0;
}

struct Entry {
    int line = 0;
    std::vector<std::string> words;
};

class Reader {
public:
    Reader(const std::string& text, const std::string& name) : name_(name)
    {
        std::istringstream stream(text);
        std::string line;
        int number = 0;
        while (std::getline(stream, line)) {
            ++number;
            if (!line.empty() && line.back() == '\r')
                line.pop_back();
            std::istringstream words(line);
            std::string word;
            Entry entry;
            entry.line = number;
            while (words >> word)
                entry.words.push_back(word);
            if (entry.words.empty())
                continue;
            if (entry.words.front()[0] == '#') {
                if (source.empty())
                    source = line.substr(line.find('#') + 1);
                continue;
            }
            std::string key = entry.words.front();
            entry.words.erase(entry.words.begin());
            if (!layout().count(key))
                fail(entry.line, "unknown entry '" + key + "'");
            if (entries_.count(key))
                fail(entry.line, "duplicate entry '" + key + "' (first on line "
                                     + std::to_string(entries_[key].line) + ")");
            entries_[key] = entry;
        }
        // the dqs_ entries come all or none
        bool strobe = false;
        for (const auto& item : entries_)
            strobe = strobe || strobe_entry(item.first);
        for (const auto& item : layout()) {
            bool optional = item.first == "rx_loop_transfer" || (!strobe && strobe_entry(item.first));
            if (!entries_.count(item.first) && !optional)
                throw std::runtime_error(name_ + ": missing entry '" + item.first + "'");
        }

        size_t points = entries_["freq_hz"].words.size();
        size_t codes = entries_["deskew_code"].words.size();
        for (const auto& item : layout()) {
            if (!entries_.count(item.first))
                continue;
            const Entry& entry = entries_[item.first];
            if (item.second == Count::table) {
                if (entry.words.size() % 2 != 0 || entry.words.size() < 2 * transfer_points)
                    fail(entry.line, "'" + item.first + "' has " + std::to_string(entry.words.size())
                                         + " values, expected input and output pairs for at least "
                                         + std::to_string(transfer_points) + " points");
                continue;
            }
            size_t expected = 0;
            switch (item.second) {
            case Count::one: expected = 1; break;
            case Count::two: expected = 2; break;
            case Count::grid: expected = points; break;
            case Count::pairs: expected = 2 * points; break;
            case Count::three: expected = 3; break;
            case Count::four: expected = 4; break;
            case Count::six: expected = 6; break;
            case Count::eight: expected = 8; break;
            case Count::codes: expected = codes; break;
            case Count::sixty_four: expected = 64; break;
            case Count::table: break;
            }
            if (entry.words.size() != expected)
                fail(entry.line, "'" + item.first + "' has " + std::to_string(entry.words.size())
                                     + " values, expected " + std::to_string(expected));
        }
    }

    bool has(const std::string& key) const { return entries_.count(key) != 0; }

    std::string word(const std::string& key) { return entries_.at(key).words.front(); }

    std::vector<double> numbers(const std::string& key)
    {
        const Entry& entry = entries_.at(key);
        std::vector<double> values;
        values.reserve(entry.words.size());
        for (size_t k = 0; k < entry.words.size(); ++k) {
            const std::string& text = entry.words[k];
            char* end = nullptr;
            errno = 0;
            double value = std::strtod(text.c_str(), &end);
            if (end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
                fail(entry.line, "'" + key + "' value " + std::to_string(k + 1) + " ('" + text
                                     + "') is not a finite number");
            values.push_back(value);
        }
        return values;
    }

    double number(const std::string& key) { return numbers(key).front(); }

    Spectrum spectrum(const std::string& key)
    {
        auto values = numbers(key);
        Spectrum out(values.size() / 2);
        for (size_t k = 0; k < out.size(); ++k)
            out[k] = {values[2 * k], values[2 * k + 1]};
        return out;
    }

    Tanh tanh(const std::string& key)
    {
        auto values = numbers(key);
        Tanh out{values[0], values[1], values[2]};
        if (!(out.amplitude > 0) || !(out.gain > 0))
            fail(entries_.at(key).line, "'" + key + "' needs a positive amplitude and gain");
        return out;
    }

    // time constants must be positive and couplings (the last two) at least 0; rho sits in
    // the third place of a switched stage's constants
    Loop loop(const std::string& key, bool switched)
    {
        auto values = numbers(key);
        for (size_t k = 0; k < values.size(); ++k)
            if (!(values[k] > 0) && !(k + 2 >= values.size() && values[k] == 0))
                fail(key, "needs positive time constants and couplings of at least 0");
        if (switched)
            return Loop{values[0], values[1], values[2], values[3], values[4], values[5], true};
        return Loop{values[0], 0.0, 0.0, values[1], values[2], values[3], false};
    }

    // input and output pairs
    Transfer transfer(const std::string& key)
    {
        auto values = numbers(key);
        std::vector<double> input, output;
        for (size_t k = 0; k + 1 < values.size(); k += 2) {
            input.push_back(values[k]);
            output.push_back(values[k + 1]);
        }
        for (size_t k = 1; k < input.size(); ++k)
            if (!(input[k] > input[k - 1]) || !(output[k] > output[k - 1]))
                fail(key, "must rise strictly in input and output, point " + std::to_string(k + 1)
                              + " does not");
        if (!(output.front() < 0 && output.back() > 0))
            fail(key, "must have an output that crosses 0");
        return Transfer(input, output);
    }

    LoopStage loop_stage(const std::string& tas, const std::string& dc, const std::string& pair,
                         const std::string& long_key, const std::string& short_key, bool switched)
    {
        LoopStage out;
        out.tas = tanh(tas);
        out.pair = tanh(pair);
        auto values = numbers(dc);
        out.a = values[0];
        out.gx = values[1];
        if (!(out.a > 0) || out.gx < 0)
            fail(dc, "needs a positive a and a gx of at least 0");
        out.loop_long = loop(long_key, switched);
        if (!short_key.empty())
            out.loop_short = loop(short_key, false);
        return out;
    }

    [[noreturn]] void fail(int line, const std::string& message)
    {
        throw std::runtime_error(name_ + ":" + std::to_string(line) + ": " + message);
    }

    [[noreturn]] void fail(const std::string& key, const std::string& message)
    {
        fail(entries_.at(key).line, "'" + key + "' " + message);
    }

    std::string source;

private:
    std::string name_;
    std::map<std::string, Entry> entries_;
};

}

double Params::strobe_delay(int quarter, int deskew, bool rising) const
{
    if (quarter < 0 || quarter >= static_cast<int>(quarter_s.size()))
        throw std::invalid_argument("quarter-UI setting " + std::to_string(quarter) + " outside 0 to 7");
    if (deskew < 0 || deskew > 63)
        throw std::invalid_argument("deskew code " + std::to_string(deskew) + " outside 0 to 63");
    const std::vector<double>& at_q = rising ? quarter_s : quarter_fall_s;
    const std::vector<double>& line = rising ? deskew_s : deskew_fall_s;
    size_t k = 1;
    while (k + 1 < deskew_code.size() && deskew_code[k] < deskew)
        ++k;
    double share = (deskew - deskew_code[k - 1]) / (deskew_code[k] - deskew_code[k - 1]);
    double at_code = line[k - 1] + share * (line[k] - line[k - 1]);
    return at_q[quarter] + at_code - line.front();
}

Params Params::strobe_receiver() const
{
    Params out = *this;
    if (!has_dqs_rx)
        return out;
    out.rx_ch1_long = dqs_rx_ch1_long;
    out.rx_out_long = dqs_rx_out_long;
    out.rx_ch1_tanh = dqs_rx_ch1_tanh;
    out.rx_ch2 = dqs_rx_ch2;
    out.rx_ch2.loop_short = rx_ch2.loop_short;
    out.rx_buffer = dqs_rx_buffer;
    out.rx_buffer.loop_short = rx_buffer.loop_short;
    return out;
}

Params parse_params(const std::string& text, const std::string& source_name)
{
    Reader reader(text, source_name);
    Params p;
    p.source = reader.source;

    p.corner = reader.word("corner");
    if (p.corner != "tt" && p.corner != "ss" && p.corner != "ff")
        reader.fail("corner", "is '" + p.corner + "', not tt, ss or ff");
    p.vdd = reader.number("vdd_v");
    p.temp_c = reader.number("temp_c");
    p.ui = reader.number("ui_s");
    p.dram_source_ohm = reader.number("dram_source_ohm");
    p.dram_pad_f = reader.number("dram_pad_f");
    p.dram_swing_v = reader.number("dram_swing_v");
    p.dram_edge_s = reader.number("dram_edge_s");
    if (!(p.ui > 0))
        reader.fail("ui_s", "must be positive");
    if (!(p.dram_source_ohm > 0))
        reader.fail("dram_source_ohm", "must be positive");
    if (p.dram_pad_f < 0)
        reader.fail("dram_pad_f", "must not be negative");
    if (!(p.dram_edge_s > 0) || p.dram_edge_s >= p.ui)
        reader.fail("dram_edge_s", "must lie between 0 and one UI");

    p.freq = reader.numbers("freq_hz");
    if (p.freq.size() < 4)
        reader.fail("freq_hz", "needs at least 4 points");
    double df = p.freq.front();
    if (!(df > 0))
        reader.fail("freq_hz", "must start above 0 Hz");
    for (size_t k = 0; k < p.freq.size(); ++k)
        if (std::fabs(p.freq[k] - (k + 1) * df) > 1e-6 * df)
            reader.fail("freq_hz", "point " + std::to_string(k + 1) + " is not " + std::to_string(k + 1)
                                       + " times the first; the grid must be linear from df");

    auto z = [&](const std::string& channel) {
        return ZParameters{reader.spectrum(channel + "_z11"), reader.spectrum(channel + "_z12"),
                           reader.spectrum(channel + "_z21"), reader.spectrum(channel + "_z22")};
    };
    p.channel_long = z("channel_long");
    p.channel_short = z("channel_short");
    p.fext_long = reader.spectrum("fext_long");
    p.fext_short = reader.spectrum("fext_short");
    p.pad_z = reader.spectrum("pad_z");
    p.rx_ch1_long = reader.spectrum("rx_ch1_long");
    p.rx_ch1_short = reader.spectrum("rx_ch1_short");
    p.rx_out_long = reader.spectrum("rx_out_long");
    p.rx_out_short = reader.spectrum("rx_out_short");
    p.rx_ch1_tanh = reader.tanh("rx_ch1_tanh");
    p.rx_ch2 = reader.loop_stage("rx_ch2_tas_tanh", "rx_ch2_dc", "rx_ch2_tanh", "rx_ch2_loop_long", "rx_ch2_loop_short",
                                 false);
    p.rx_buffer = reader.loop_stage("rx_tas_tanh", "rx_loop_dc", "rx_loop_tanh", "rx_loop_long", "rx_loop_short", true);
    if (reader.has("rx_loop_transfer"))
        p.rx_loop_transfer = reader.transfer("rx_loop_transfer");
    p.has_dqs_rx = reader.has("dqs_rx_ch1_long");
    if (p.has_dqs_rx) {
        p.dqs_rx_ch1_long = reader.spectrum("dqs_rx_ch1_long");
        p.dqs_rx_out_long = reader.spectrum("dqs_rx_out_long");
        p.dqs_rx_ch1_tanh = reader.tanh("dqs_rx_ch1_tanh");
        p.dqs_rx_ch2 = reader.loop_stage("dqs_rx_ch2_tas_tanh", "dqs_rx_ch2_dc", "dqs_rx_ch2_tanh",
                                         "dqs_rx_ch2_loop_long", "", false);
        p.dqs_rx_buffer = reader.loop_stage("dqs_rx_tas_tanh", "dqs_rx_loop_dc", "dqs_rx_loop_tanh",
                                            "dqs_rx_loop_long", "", true);
    }

    p.rx_noise_v = reader.number("rx_noise_v");
    // a noise run that failed silently gives zero, which would credit the statistical eye
    if (!(p.rx_noise_v > 0))
        reader.fail("rx_noise_v", "must be positive");
    p.sampler_offset_v = reader.number("sampler_offset_v");
    p.sampler_delay_s = reader.number("sampler_delay_s");
    p.sampler_aperture_s = reader.number("sampler_aperture_s");
    if (p.sampler_aperture_s < 0 || p.sampler_aperture_s >= p.ui)
        reader.fail("sampler_aperture_s", "must lie between 0 and one UI");

    p.quarter_s = reader.numbers("quarter_s");
    p.quarter_fall_s = reader.numbers("quarter_fall_s");
    p.deskew_code = reader.numbers("deskew_code");
    p.deskew_s = reader.numbers("deskew_s");
    p.deskew_fall_s = reader.numbers("deskew_fall_s");
    if (p.deskew_code.size() < 2)
        reader.fail("deskew_code", "needs at least two codes");
    for (size_t k = 0; k < p.deskew_code.size(); ++k) {
        double code = p.deskew_code[k];
        if (code != std::floor(code) || (k > 0 && code <= p.deskew_code[k - 1]))
            reader.fail("deskew_code", "must be whole numbers, rising");
    }
    if (p.deskew_code.front() != 0 || p.deskew_code.back() != 63)
        reader.fail("deskew_code", "must start at 0 and end at 63");

    p.dac_v = reader.numbers("dac_v");
    p.pad_mean_v = reader.number("pad_mean_v");
    return p;
}

Params read_params(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error(path + ": cannot read the parameter file");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw std::runtime_error(path + ": read error");
    return parse_params(text.str(), path);
}

}
