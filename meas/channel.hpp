#pragma once

#include "raw.hpp"

#include <complex>
#include <string>
#include <vector>

namespace galena {

struct Transfer {
    std::vector<double> freq;
    std::vector<std::complex<double>> gain;  // v(far) over the open-circuit source
};

// v(PREFIX_far) / v(PREFIX_src) from an AC plot
Transfer transfer(const RawFile& ac, const std::string& prefix);

// |S21| with matched ports is twice the gain, interpolated in dB at freq
double s21_db(const Transfer& t, double freq);

// far-end response to the sampled source, synthesised from the gain on its
// uniform grid from DC, at the given times
std::vector<double> synthesise(const Transfer& t, const std::vector<double>& time,
                               const std::vector<double>& source, const std::vector<double>& at);

// largest |transient - synthesised| over the transient's peak, in percent
double pulse_error_pct(const Transfer& t, const std::vector<double>& time,
                       const std::vector<double>& source, const std::vector<double>& far);

}

int channel_main(int argc, char** argv);
