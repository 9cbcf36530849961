#include "channel.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>

namespace galena {

namespace {

const double pi = 3.14159265358979323846;

std::string file_of(const RawFile& raw)
{
    return raw.path.empty() ? std::string("raw file") : raw.path;
}

// the grid must start at DC and be uniform, because the synthesis is a
// Fourier series with the grid's step as its fundamental
double uniform_step(const std::vector<double>& freq)
{
    if (freq.size() < 3)
        throw std::runtime_error("AC sweep has fewer than 3 points");
    double step = freq[1] - freq[0];
    if (!(step > 0))
        throw std::runtime_error("AC sweep is not increasing");
    if (std::abs(freq[0]) > 1e-6 * step)
        throw std::runtime_error("AC sweep must start at 0 Hz for the pulse check");
    for (size_t k = 1; k < freq.size(); ++k)
        if (std::abs(freq[k] - freq[k - 1] - step) > 1e-6 * step)
            throw std::runtime_error("AC sweep is not linear (needed for the pulse check)");
    return step;
}

}

Transfer transfer(const RawFile& ac, const std::string& prefix)
{
    if (!ac.complex)
        throw std::runtime_error(file_of(ac) + ": not an AC plot (no complex data)");
    Transfer t;
    t.freq = ac.vec("frequency");
    const auto& far = ac.cvec("v(" + prefix + "_far)");
    const auto& source = ac.cvec("v(" + prefix + "_src)");
    t.gain.resize(far.size());
    for (size_t k = 0; k < far.size(); ++k) {
        if (std::abs(source[k]) == 0)
            throw std::runtime_error(file_of(ac) + ": source " + prefix + "_src is zero");
        t.gain[k] = far[k] / source[k];
    }
    return t;
}

double s21_db(const Transfer& t, double freq)
{
    const auto& f = t.freq;
    if (f.empty() || freq < f.front() || freq > f.back())
        throw std::runtime_error("frequency " + std::to_string(freq) + " Hz is outside the AC sweep");
    size_t k = std::upper_bound(f.begin(), f.end(), freq) - f.begin();
    if (k == f.size())
        k = f.size() - 1;
    if (k == 0)
        k = 1;
    auto db = [&](size_t i) { return 20 * std::log10(2 * std::abs(t.gain[i])); };
    double share = (freq - f[k - 1]) / (f[k] - f[k - 1]);
    double value = db(k - 1) + share * (db(k) - db(k - 1));
    if (!std::isfinite(value))
        throw std::runtime_error("S21 is not finite at " + std::to_string(freq) + " Hz");
    return value;
}

std::vector<double> synthesise(const Transfer& t, const std::vector<double>& time,
                               const std::vector<double>& source, const std::vector<double>& at)
{
    double step = uniform_step(t.freq);
    if (time.size() < 2 || time.size() != source.size())
        throw std::runtime_error("source waveform is empty or its length differs from time");
    if (time.back() - time.front() > 1 / step * (1 + 1e-9))
        throw std::runtime_error("transient window is longer than 1 / (AC step); refine the sweep");

    // source spectrum by the trapezoid rule on the transient's own grid
    size_t bins = t.freq.size();
    std::vector<std::complex<double>> spectrum(bins);
    for (size_t k = 0; k < bins; ++k) {
        double w = 2 * pi * t.freq[k];
        std::complex<double> sum = 0;
        for (size_t n = 1; n < time.size(); ++n) {
            double dt = time[n] - time[n - 1];
            sum += 0.5 * dt * (source[n - 1] * std::polar(1.0, -w * time[n - 1])
                               + source[n] * std::polar(1.0, -w * time[n]));
        }
        spectrum[k] = sum * t.gain[k];
    }

    // real inverse: DC once, the other bins twice, the last at half weight
    std::vector<double> out(at.size());
    for (size_t n = 0; n < at.size(); ++n) {
        double sum = spectrum[0].real();
        for (size_t k = 1; k < bins; ++k) {
            double weight = k + 1 == bins ? 1.0 : 2.0;
            sum += weight * (spectrum[k] * std::polar(1.0, 2 * pi * t.freq[k] * at[n])).real();
        }
        out[n] = sum * step;
    }
    return out;
}

double pulse_error_pct(const Transfer& t, const std::vector<double>& time,
                       const std::vector<double>& source, const std::vector<double>& far)
{
    if (far.size() != time.size())
        throw std::runtime_error("far-end waveform length differs from time");
    std::vector<double> expected = synthesise(t, time, source, time);
    double peak = 0, worst = 0;
    for (size_t n = 0; n < time.size(); ++n) {
        peak = std::max(peak, std::abs(far[n]));
        worst = std::max(worst, std::abs(far[n] - expected[n]));
    }
    if (!(peak > 0))
        throw std::runtime_error("transient pulse response is zero");
    return 100 * worst / peak;
}

}

using namespace galena;

namespace {

std::map<std::string, std::string> parse(int argc, char** argv)
{
    std::map<std::string, std::string> options;
    for (int k = 1; k < argc; ++k) {
        std::string name = argv[k];
        if (name.size() < 3 || name.compare(0, 2, "--") != 0)
            throw std::runtime_error("unexpected argument '" + name + "'");
        name = name.substr(2);
        if (name != "ac" && name != "tran" && name != "freq")
            throw std::runtime_error("unknown option --" + name);
        if (k + 1 >= argc)
            throw std::runtime_error("option --" + name + " needs a value");
        options[name] = argv[++k];
    }
    for (const char* name : {"ac", "tran"})
        if (!options.count(name))
            throw std::runtime_error(std::string("missing option --") + name
                                     + " (usage: galena-meas channel --ac F --tran F [--freq HZ])");
    return options;
}

double number(const std::string& text, const std::string& what)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error("bad number for " + what + ": '" + text + "'");
    return value;
}

}

int channel_main(int argc, char** argv)
{
    try {
        auto options = parse(argc, argv);
        double freq = options.count("freq") ? number(options["freq"], "--freq") : 5e9;

        RawFile ac = read_raw(options["ac"]);
        RawFile tran = read_raw(options["tran"]);
        if (tran.complex)
            throw std::runtime_error(options["tran"] + ": not a transient plot");

        Transfer longer = transfer(ac, "long");
        Transfer shorter = transfer(ac, "short");
        double loss_long = -s21_db(longer, freq);
        double loss_short = -s21_db(shorter, freq);

        const auto& time = tran.vec("time");
        double pulse = 0;
        for (auto* channel : {&longer, &shorter}) {
            std::string prefix = channel == &longer ? "long" : "short";
            double error = pulse_error_pct(*channel, time, tran.vec("v(" + prefix + "_src)"),
                                           tran.vec("v(" + prefix + "_far)"));
            pulse = std::max(pulse, error);
        }

        // each neighbour must meet the floor, so the stronger coupling is kept
        double fext = std::min(s21_db(transfer(ac, "fext1"), freq), s21_db(transfer(ac, "fext2"), freq));

        for (double value : {loss_long, loss_short, pulse, fext})
            if (!std::isfinite(value))
                throw std::runtime_error("a channel figure is not finite");
        std::printf("loss_long_db = %.4f\n", loss_long);
        std::printf("loss_short_db = %.4f\n", loss_short);
        std::printf("pulse_error_pct = %.4f\n", pulse);
        std::printf("fext_long_db = %.4f\n", fext);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "galena-meas channel: %s\n", error.what());
        return 2;
    }
}
