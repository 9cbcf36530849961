#include "fft.hpp"

#include <cmath>
#include <stdexcept>

namespace galena::model {

size_t power_of_two_at_least(size_t count)
{
    size_t size = 1;
    while (size < count)
        size <<= 1;
    return size;
}

void fft(std::vector<std::complex<double>>& data, bool inverse)
{
    const size_t size = data.size();
    if (size == 0 || (size & (size - 1)) != 0)
        throw std::invalid_argument("fft: size " + std::to_string(size) + " is not a power of two");

    // bit-reversed order
    for (size_t i = 1, j = 0; i < size; ++i) {
        size_t bit = size >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }

    // butterflies, with one table of twiddles for the size kept between calls
    thread_local std::vector<std::complex<double>> table;
    if (table.size() != size / 2) {
        const double pi = 3.14159265358979323846;
        table.resize(size / 2);
        for (size_t k = 0; k < size / 2; ++k)
            table[k] = std::polar(1.0, -2 * pi * static_cast<double>(k) / static_cast<double>(size));
    }
    for (size_t length = 2; length <= size; length <<= 1) {
        size_t half = length / 2;
        size_t stride = size / length;
        for (size_t start = 0; start < size; start += length) {
            for (size_t k = 0; k < half; ++k) {
                std::complex<double> twiddle = inverse ? std::conj(table[k * stride]) : table[k * stride];
                std::complex<double> even = data[start + k];
                std::complex<double> odd = data[start + k + half] * twiddle;
                data[start + k] = even + odd;
                data[start + k + half] = even - odd;
            }
        }
    }
}

}
