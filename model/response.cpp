#include "response.hpp"

#include "fft.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace galena::model {

namespace {

const double pi = 3.14159265358979323846;

double sinc(double x)
{
    if (std::fabs(x) < 1e-12)
        return 1.0;
    return std::sin(pi * x) / (pi * x);
}

// Real signal from its spectrum at k df, k = 0 .. points, scaled by df: the inverse
// Fourier integral on the period. The top 30% of the grid is rolled off by a raised cosine,
// because a response cut off square at the top frequency rings for the whole period.
std::vector<double> inverse(const Spectrum& spectrum, const Grid& grid)
{
    std::vector<std::complex<double>> data(grid.size);
    const double top = static_cast<double>(spectrum.size() - 1);
    for (size_t k = 0; k < spectrum.size(); ++k) {
        double place = (static_cast<double>(k) / top - 0.7) / 0.3;
        double taper = place <= 0 ? 1.0 : 0.5 * (1 + std::cos(pi * std::min(place, 1.0)));
        data[k] = spectrum[k] * taper;
        if (k > 0)
            data[grid.size - k] = std::conj(data[k]);
    }
    fft(data, true);
    std::vector<double> out(grid.size);
    for (size_t n = 0; n < grid.size; ++n)
        out[n] = data[n].real() * grid.df;
    return out;
}

}

double Trace::at(double t) const
{
    if (value.empty())
        throw std::logic_error("trace has no samples");
    double position = (t - start) / step;
    if (position <= 0)
        return value.front();
    size_t k = static_cast<size_t>(position);
    if (k + 1 >= value.size())
        return value.back();
    double share = position - static_cast<double>(k);
    return value[k] + share * (value[k + 1] - value[k]);
}

std::vector<double> Trace::times() const
{
    std::vector<double> out(value.size());
    for (size_t k = 0; k < out.size(); ++k)
        out[k] = time(k);
    return out;
}

Grid grid_for(const Params& params, double largest_step)
{
    Grid grid;
    grid.df = params.df();
    grid.points = params.freq.size();
    size_t needed = static_cast<size_t>(std::ceil(grid.period() / largest_step));
    grid.size = power_of_two_at_least(std::max(needed, 4 * (grid.points + 1)));
    return grid;
}

Spectrum with_dc(const Spectrum& above_dc)
{
    Spectrum out;
    out.reserve(above_dc.size() + 1);
    out.push_back({(4 * above_dc[0].real() - above_dc[1].real()) / 3, 0.0});
    out.insert(out.end(), above_dc.begin(), above_dc.end());
    return out;
}

Spectrum pad_transfer(const Params& params, const ZParameters& channel)
{
    const size_t points = params.freq.size();
    Spectrum above(points);
    for (size_t k = 0; k < points; ++k) {
        const std::complex<double> z11 = channel.z11[k], z12 = channel.z12[k];
        const std::complex<double> z21 = channel.z21[k], z22 = channel.z22[k];
        const std::complex<double> load = params.pad_z[k];
        const double w = 2 * pi * params.freq[k];

        // port 2 into the pad, port 1 with the DRAM pad capacitance across it
        std::complex<double> across = z11 * (z22 + load) - z12 * z21;
        std::complex<double> through = z21 * load / across;   // V2 / V1
        std::complex<double> input = across / (z22 + load);    // into port 1
        std::complex<double> admittance = 1.0 / input + std::complex<double>(0, w * params.dram_pad_f);
        std::complex<double> near = 1.0 / (1.0 + params.dram_source_ohm * admittance);   // V1 / Vopen
        above[k] = near * through;
        if (!std::isfinite(above[k].real()) || !std::isfinite(above[k].imag()))
            throw std::runtime_error("pad transfer is not finite at " + std::to_string(params.freq[k]) + " Hz");
    }
    return with_dc(above);
}

Spectrum normalised(const Spectrum& with_dc_first, const std::string& name)
{
    double dc = with_dc_first.front().real();
    if (!(dc > 0))
        throw std::runtime_error(name + ": DC value " + std::to_string(dc) + " is not positive");
    Spectrum out(with_dc_first.size());
    for (size_t k = 0; k < out.size(); ++k)
        out[k] = with_dc_first[k] / dc;
    return out;
}

Trace edge_response(const Spectrum& transfer, const Grid& grid, double edge)
{
    // the ramp's derivative is a pulse of unit area and width edge, so the derivative of
    // the response comes back from transfer * sinc, and its running integral is the edge
    Spectrum slope(transfer.size());
    for (size_t k = 0; k < transfer.size(); ++k)
        slope[k] = transfer[k] * sinc(static_cast<double>(k) * grid.df * edge);
    std::vector<double> derivative = inverse(slope, grid);

    // one period from -T/8, where the response is taken to be quiet
    const size_t lead = grid.size / 8;
    const double h = grid.step();
    std::vector<double> edge_value(grid.size);
    double sum = 0.0;
    double previous = derivative[grid.size - lead];
    for (size_t n = 0; n < grid.size; ++n) {
        double current = derivative[(grid.size - lead + n) % grid.size];
        if (n > 0)
            sum += 0.5 * h * (previous + current);
        edge_value[n] = sum;
        previous = current;
    }

    // trimmed to where it moves by more than 1e-4 of its final value, and the ends hold
    // outside; the extrapolated DC point leaves a creep of about 1e-5 over the period
    double final_value = transfer.front().real();
    double scale = std::max(std::fabs(final_value), 1e-30);
    size_t first = 0, last = edge_value.size() - 1;
    while (first + 1 < last && std::fabs(edge_value[first + 1]) < 1e-4 * scale)
        ++first;
    while (last > first + 1 && std::fabs(edge_value[last - 1] - final_value) < 1e-4 * scale)
        --last;
    Trace out;
    out.step = h;
    out.start = (static_cast<double>(first) - static_cast<double>(lead)) * h;
    out.value.assign(edge_value.begin() + first, edge_value.begin() + last + 1);
    out.value.front() = 0.0;
    out.value.back() = final_value;
    return out;
}

}
