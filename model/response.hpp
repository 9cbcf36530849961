#pragma once

#include "params.hpp"

#include <map>
#include <memory>
#include <mutex>
#include <vector>

namespace galena::model {

// uniform samples from start; outside them the end values hold
struct Trace {
    double start = 0.0;
    double step = 1.0;
    std::vector<double> value;

    double time(size_t k) const { return start + static_cast<double>(k) * step; }
    double at(double t) const;
    std::vector<double> times() const;
};

// the inverse transforms run on a period of 1 / df with a power-of-two count of points
struct Grid {
    double df = 0.0;
    size_t points = 0;   // frequencies above DC in the parameter file
    size_t size = 0;     // points of the period

    double period() const { return 1.0 / df; }
    double step() const { return period() / static_cast<double>(size); }
};

Grid grid_for(const Params& params, double largest_step);

// a response given above DC, with DC put in front from the two lowest points: the real
// part is taken as even in f (a + b f^2) and the imaginary part as odd, so it is zero at DC
Spectrum with_dc(const Spectrum& above_dc);

// V(pad) over the DRAM's open-circuit voltage, DC first
Spectrum pad_transfer(const Params& params, const ZParameters& channel);

// response divided by its DC value, which must be positive
Spectrum normalised(const Spectrum& with_dc_first, const std::string& name);

// response to a unit step at the DRAM source that ramps linearly over edge, centred on t = 0
Trace edge_response(const Spectrum& transfer, const Grid& grid, double edge);

// impulse response sampled on the grid step, truncated where its energy has died away;
// tap k weights the input at (first + k) steps earlier
class Taps {
public:
    Taps(const Spectrum& transfer, const Grid& grid);

    long first() const { return first_; }
    long last() const { return first_ + static_cast<long>(value_.size()) - 1; }
    const std::vector<double>& reversed() const { return reversed_; }

    // y[n] = sum_k tap[k] u[n + last - first - k], which is 'valid' linear convolution: the
    // input runs last - first points longer than the output
    std::vector<double> convolve(const std::vector<double>& input) const;

private:
    long first_ = 0;
    std::vector<double> value_;
    std::vector<double> reversed_;
    mutable std::mutex lock_;
    mutable std::map<size_t, std::shared_ptr<const Spectrum>> transforms_;
};

}
