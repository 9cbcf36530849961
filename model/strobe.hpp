#pragma once

#include "response.hpp"

#include <functional>
#include <vector>

namespace galena::model {

struct Crossing {
    double time = 0.0;
    bool rising = true;
};

// zero crossings of a differential waveform, in time order
std::vector<Crossing> zero_crossings(const Trace& trace);

// The strobe gate follows gate_en only while the strobe is low, so it takes the state of
// gate_en at each rising crossing and keeps it through the high phase. gate_en is high
// from open_at until close_at.
std::vector<Crossing> gate(const std::vector<Crossing>& crossings, double open_at, double close_at);

// mean of a waveform over a window of the given width centred on t, by Simpson's rule on
// four intervals
double aperture_mean(const std::function<double(double)>& wave, double t, double width);

}
