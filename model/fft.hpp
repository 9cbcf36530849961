#pragma once

#include <complex>
#include <vector>

namespace galena::model {

// in place, radix 2; the size must be a power of two. The forward transform is
// sum x[n] exp(-j 2 pi k n / N) and the inverse has the opposite sign and no 1/N.
void fft(std::vector<std::complex<double>>& data, bool inverse);

size_t power_of_two_at_least(size_t count);

}
