#pragma once

#include "params.hpp"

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

}
