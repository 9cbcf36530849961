#pragma once

#include "eye.hpp"
#include "path.hpp"

#include <vector>

namespace galena::model {

struct WireEye {
    Trace output;
    galena::EyeResult eye;
    double from = 0.0;   // window on the output, s
    double to = 0.0;
};

// Receiver output for a wire sequence (one level a UI from UI 0, 0 V outside it) at a DQ
// VREF code, and its eye from wire bit first over count UIs. The window starts the
// path's latency after the bit leaves the DRAM, and the eye code finds the phase.
class WireRun {
public:
    // neighbours: up to two neighbour wires of the same length as wire, whose crosstalk is added
    WireRun(const Path& path, const std::vector<int>& wire, long first, long count,
            const std::vector<std::vector<int>>& neighbours = {});

    WireEye at_code(int vref_code) const;

private:
    const Path& path_;
    std::vector<int> wire_;
    Trace linear_;
    double from_ = 0.0, to_ = 0.0;
};

struct BestCode {
    int code = 0;
    WireEye eye;
    int closed_codes = 0;   // codes whose eye could not be measured
};

// the DQ VREF code with the largest eye height; a tie goes to the lower code
BestCode best_vref(const WireRun& run);

// the best of a list of heights, first index on a tie; NaN counts as no eye
int best_index(const std::vector<double>& heights);

struct Bathtub {
    std::vector<double> phase;   // s from the centre of the measured eye
    std::vector<double> ber;
    double width = 0.0;          // s, around the lowest BER, where the BER is at most the target
    double lowest = 1.0;
    long bits = 0;
};

// where the Gaussian noise is added: at the receiver output, or at the input of the
// buffer loop's pair, divided by the slope of its measured DC transfer at balance, so that
// limiting compresses it
enum class NoiseAt { output, limiter };

struct StatisticalOptions {
    double rj = 1e-12;          // s rms, between data and sampling instant
    double noise = 0.0;         // V rms at the receiver output, small signal
    double threshold = 0.0;     // V at the receiver output
    NoiseAt noise_at = NoiseAt::limiter;
    double target = 1e-12;
    double step = 0.5e-12;      // s, coarsest phase step; finer with small jitter
};

// BER against phase from the levels of every bit of one PRBS7 period at each phase, with
// Gaussian noise on the level and Gaussian jitter on the phase
Bathtub statistical_eye(const Path& path, int vref_code, const StatisticalOptions& options);

// the same from given levels: level[k][j] is bit k's output at phase[j], on a uniform grid
Bathtub bathtub(const std::vector<std::vector<double>>& level, const std::vector<int>& bits,
                const std::vector<double>& phase, const StatisticalOptions& options);

// width of the run around the lowest point where ber <= target, edges interpolated in log BER
double width_at(const std::vector<double>& phase, const std::vector<double>& ber, double target);

}
