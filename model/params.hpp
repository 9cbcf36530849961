#pragma once

#include <complex>
#include <string>
#include <vector>

// The parameter file is written by the model bench from block runs at one corner, and read
// here. It is plain text with one entry a line: a name, then its values separated by
// spaces. A line starting with # is a comment and blank lines are ignored. The first line
// is a comment naming the generator, its runs and the corner. Units are SI (V, s, Hz, ohm,
// F). Responses are given on the grid freq_hz as re im pairs, so they hold 2N values for N
// frequencies. The grid is linear from df to N df without DC. Write every number with at
// least 10 significant digits, because the channel's Z-parameters are large and nearly
// equal at low frequency and the model takes their differences.
//
// | Name | Values | Meaning |
// |---|---|---|
// | corner | 1 word | tt, ss or ff |
// | vdd_v, temp_c, ui_s | 1 each | supply, temperature, unit interval |
// | dram_source_ohm, dram_pad_f, dram_swing_v, dram_edge_s | 1 each | bench DRAM: source resistance, pad capacitance at the DRAM side, open-circuit swing, 0 to 100% edge time |
// | freq_hz | N | frequency grid, df to N df |
// | channel_long_z11, _z12, _z21, _z22 | 2N each | Z-parameters of the long channel's DQ line, port 1 at the DRAM, port 2 at the pad, neighbours terminated |
// | channel_short_z11, _z12, _z21, _z22 | 2N each | the same for the short channel |
// | fext_long, fext_short | 2N each | V(DQ pad) over a neighbour DRAM's open-circuit voltage, every DRAM end a 40 ohm source with its pad, the neighbours' far ends in 40 ohm, the DQ pad in the termination at code 8; both neighbours couple alike |
// | pad_z | 2N | impedance into the DQ pad, termination at code 8, receiver attached |
// | rx_ch1_long, rx_ch1_short | 2N each | (y1p - y1n) / (inp - inn), the first Cherry-Hooper stage in each mode |
// | rx_out_long, rx_out_short | 2N each | (outp - outn) / (inp - inn) in each mode |
// | rx_ch1_tanh | 3 | A, g, offset: y1p - y1n = A tanh(g (v - offset) / A), v = inp - inn |
// | rx_ch2_tas_tanh, rx_ch2_dc, rx_ch2_tanh | 3, 2, 3 | the second Cherry-Hooper stage as a loop (see path.hpp), from y1 to u = chp - chn: its transadmittance (sa2 - sb2), a and gx, and its pair (x2p - x2n to u) |
// | rx_ch2_loop_long, rx_ch2_loop_short | 4 each | tau_x, tau_o, tau_g, tau_h of that loop, which has no switched branch |
// | rx_tas_tanh | 3 | A, g, offset: the buffer's transadmittance output z = Z(u), u = chp - chn |
// | rx_loop_dc | 2 | a, gx: the buffer loop's input node at DC, (e + w) / 2 = a z - gx e |
// | rx_loop_tanh | 3 | A, g, offset: the loop's pair and output node at DC, w = F(e) |
// | rx_loop_transfer | 2K | e w pairs, K at least 8: the same transfer as measured on the sweep that gives rx_loop_tanh, both rising strictly, w crossing 0 |
// | rx_loop_long | 6 | tau_x, tau_q, rho, tau_o, tau_g, tau_h: the loop's time constants, switched-capacitor branch and gate-drain coupling in long mode |
// | rx_loop_short | 4 | tau_x, tau_o, tau_g, tau_h: the same in short mode, with no switched branch |
// | rx_noise_v | 1 | rms noise at outp - outn, long mode |
// | dqs_rx_ch1_long, dqs_rx_out_long | 2N each | the DQS receiver in long mode, its outputs on the strobe gate, as rx_ch1_long and rx_out_long |
// | dqs_rx_ch1_tanh, dqs_rx_ch2_tas_tanh, dqs_rx_ch2_dc, dqs_rx_ch2_tanh, dqs_rx_ch2_loop_long | 3, 3, 2, 3, 4 | the same receiver's first stage and second stage, as the rx_ entries |
// | dqs_rx_tas_tanh, dqs_rx_loop_dc, dqs_rx_loop_tanh, dqs_rx_loop_long | 3, 2, 3, 6 | the same receiver's buffer loop, as the rx_ entries |
// | sampler_offset_v | 1 | sampler input-referred offset, nominal devices |
// | sampler_delay_s | 1 | clk crossing at half supply to the effective sampling instant |
// | sampler_aperture_s | 1 | width of the sampler's sensitivity window |
// | quarter_s | 8 | DQS receiver output rising zero crossing to clk rising, q = 0 to 7, deskew code 0 |
// | quarter_fall_s | 8 | the same for the falling crossing and clk falling |
// | deskew_code | M | codes of the deskew measurements, rising from 0 to 63 |
// | deskew_s | M | rising strobe delay at those codes, q = 0 |
// | deskew_fall_s | M | falling strobe delay at those codes, q = 0 |
// | dac_v | 64 | VREF DAC level at each code |
// | pad_mean_v | 1 | DQ pad mean level, DRAM driving, termination at code 8 |
//
// A reader fails, naming the entry, on a missing entry, a duplicate, an unknown name, a
// wrong count of values, or a number that does not parse or is not finite. rx_loop_transfer
// may be missing, because snapshots written before it still serve the link, which runs the
// buffer on rx_loop_tanh; the statistical eye fails without it. The dqs_ entries may be
// missing all together, for snapshots written before the DQS receiver had its own run; the
// strobe path then runs on the DQ receiver's long-mode entries.

namespace galena::model {

using Spectrum = std::vector<std::complex<double>>;

struct Tanh {
    double amplitude = 1.0;
    double gain = 1.0;
    double offset = 0.0;

    double operator()(double x) const;
};

// A measured transfer, output against input, both rising strictly, with the output crossing 0
class Transfer {
public:
    Transfer() = default;
    Transfer(std::vector<double> input, std::vector<double> output);

    bool empty() const { return input_.empty(); }
    const std::vector<double>& input() const { return input_; }
    const std::vector<double>& output() const { return output_; }

    // the slope between the two points around the output's zero crossing, or between the
    // neighbours of a point that lies on it
    double slope_at_balance() const;
    // the slope from the first point to the last
    double mean_slope() const;
    // the input for an output by monotone cubic interpolation (Fritsch-Carlson), clamped to the
    // table's ends
    double input_at(double output) const;

private:
    std::vector<double> input_, output_, tangent_;
};

// The time constants of one of the receiver's loop stages, in its own normalised node
// voltages (see path.hpp).
struct Loop {
    double tau_x = 0, tau_q = 0, rho = 0, tau_o = 0, tau_g = 0, tau_h = 0;
    bool switched = false;   // long mode: the feedback zero's capacitor branch is connected
};

// A transadmittance stage into a transimpedance loop: static parts and both modes' constants.
struct LoopStage {
    Tanh tas, pair;
    double a = 0, gx = 0;
    Loop loop_long, loop_short;
};

struct ZParameters {
    Spectrum z11, z12, z21, z22;
};

struct Params {
    std::string source;   // the file's first comment line
    std::string corner;
    double vdd = 0, temp_c = 0, ui = 0;
    double dram_source_ohm = 0, dram_pad_f = 0, dram_swing_v = 0, dram_edge_s = 0;
    std::vector<double> freq;
    ZParameters channel_long, channel_short;
    Spectrum fext_long, fext_short;
    Spectrum pad_z;
    Spectrum rx_ch1_long, rx_ch1_short, rx_out_long, rx_out_short;
    Tanh rx_ch1_tanh;
    LoopStage rx_ch2, rx_buffer;
    Transfer rx_loop_transfer;   // empty when the file has none
    double rx_noise_v = 0;
    // the DQS receiver in long mode, whose loop stages have no short-mode constants
    bool has_dqs_rx = false;
    Spectrum dqs_rx_ch1_long, dqs_rx_out_long;
    Tanh dqs_rx_ch1_tanh;
    LoopStage dqs_rx_ch2, dqs_rx_buffer;
    double sampler_offset_v = 0, sampler_delay_s = 0, sampler_aperture_s = 0;
    std::vector<double> quarter_s, quarter_fall_s;
    std::vector<double> deskew_code, deskew_s, deskew_fall_s;
    std::vector<double> dac_v;
    double pad_mean_v = 0;

    double df() const { return freq.front(); }

    // strobe delay from the DQS receiver output's crossing to clk's edge of the same
    // direction at (q, code)
    double strobe_delay(int quarter, int deskew, bool rising = true) const;

    // a copy whose long-mode receiver is the DQS receiver, for the strobe path; the same
    // parameters where the file has no dqs_ entries
    Params strobe_receiver() const;
};

Params read_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& source_name);

}
