# Link model

The link model is C++ in model/. It is built by `make` into build/lib/libgalena-model.a, which the logic's Verilator bench links for `galena::model::Link::read` (model/link.hpp), and into the tool build/bin/galena-model, which the model bench calls. It uses the standard library only, with its own radix-2 FFT. The eye is measured with `galena::measure_eye` from meas/eye.cpp and the PRBS7 comes from meas/prbs.cpp, so the model and the transistor benches share both. Every parameter comes from one text file written by the model bench from block runs at one corner. Its format is given once, in model/params.hpp.

## Pad waveform

The bench DRAM is a Thevenin source (dram_source_ohm, 40 ohm) with its pad capacitance (dram_pad_f, 200 fF) across port 1 of the channel, and port 2 is loaded by the pad impedance pad_z (termination at code 8, pad capacitance and receiver input). With Z the channel's Z-parameters and Z_L = pad_z, the transfer from the open-circuit source voltage to the pad is

    Z_in = Z11 - Z12 Z21 / (Z22 + Z_L)
    H(f) = 1 / (1 + R_s (1 / Z_in + j w C_dram)) * Z21 Z_L / (Z11 (Z22 + Z_L) - Z12 Z21)

The file has no DC point, so H(0) is extrapolated from the two lowest points with the real part even in f, Re H(0) = (4 Re H(df) - Re H(2 df)) / 3, and the imaginary part zero.

The response to a source step that ramps linearly over dram_edge_s, centred on t = 0, is the running integral of the inverse transform of H(f) sinc(f t_edge). The pad waveform of a wire sequence is the sum of these edge responses, shifted to each level change and scaled by its step (plus or minus dram_swing_v). The wire is at 0 V before UI 0 and after its last UI, and each ramp is centred on its UI boundary, as the bench DRAM drives it. The pulse response (`galena-model pulse`) is the difference of two edge responses one UI apart.

The inverse transforms run over one period of 1/df (40 ns for a 25 MHz grid) on a power-of-two count of points, with a step of at most 1 ps (0.61 ps for a 25 MHz grid), and every waveform of the model is on that step. Every response is rolled off by a raised cosine over the top 30% of the grid, because a response cut off square at the top frequency rings over the whole period.

## Receiver

The receiver is followed in circuit order. VREF and the offset are DC terms and the first filter's DC gain is 1, so they are added after that filter:

| Step | Equation |
|---|---|
| input | v = pad + dq_offset - dac_v[code] |
| Cherry-Hooper response | x = v filtered by G1 = rx_ch / rx_ch(0) |
| Cherry-Hooper limiting | u = A1 tanh(g1 (x - offset1) / A1), from rx_ch_tanh |
| buffer transadmittance | z = Z(u), from rx_tas_tanh |
| buffer loop | e, m, q and out from the loop equations below |

The channel and G1 are applied together to each edge response, so the first tanh sees a sum of edge responses and needs no convolution. Both responses must have a positive DC value.

The buffer is a transadmittance stage feeding a transimpedance loop whose pair limits inside its own feedback. While the output is limited the loop is open and its input node (x3 in the netlist) swings far from its balance point, so the next transition starts late and a lone bit after a run comes out small. A linear buffer response followed by a tanh misses this, so the buffer is modelled by its nodes. With z the transadmittance output (s3p - s3n), e the loop input (x3p - x3n), m the middle node of the feedback T network, q its switched capacitor and w = out, every voltage differential and every time constant relative to the T network's resistance,

    tau_x de/dt = a z + (m - e) - gx e
    m = (e - w + q / rho) / (2 + 1 / rho)        long mode
    m = (e - w) / 2                              short mode
    tau_q dq/dt = (m - q) / rho                  long mode
    tau_o dw/dt = F(e) - w

Z and F are tanh fits (rx_tas_tanh, rx_loop_tanh) of the long-mode DC sweep, over the span of the input that the pad reaches. At DC q = m, so (e + w) / 2 = a z - gx e, and a and gx (rx_loop_dc) are its least-squares fit over the same sweep. The time constants (rx_loop_long, rx_loop_short) are fitted to the AC runs' e / u and w / u up to 20 GHz, both weighted alike, by damped Gauss-Newton on their logarithms. The mode selects its time constants, and the switched branch exists in long mode only.

The loop starts at its DC point for the first input value and is integrated on the model's step, in substeps of at most 0.2 over its fastest rate, by the midpoint rule for e and q. With the fitted constants that is one substep of the 0.61 ps step at tt and ss and two at ff, and four substeps of 0.15 ps changed the ss eye height by 0.04 mV. The output node is integrated exactly over each substep, because tau_o can be shorter than a substep. rx_out_long and rx_out_short still set the path's latency (below) and nothing else.

The DQ receiver takes the lane's mode. The DQS receiver's mode pin is tied to long in the lane, so the model's strobe always runs in long mode. Unpeaked, a strobe after a long idle on the long channel toggles about a baseline that is still rising, and its first cycles carry a duty error of a quarter UI (see the logic notes).

## Strobe and samplers

The DQS pad waveform comes from the same channel and pad model, and the DQS receiver is the same receiver model against the DQS VREF, with dqs_offset added at its pad. The strobe is the DQS receiver output's differential zero crossings. The strobe gate changes state only while the strobe is low, so at each rising crossing it takes the state of gate_en (high from gate_open_s until gate_close_s) and holds it through the high phase. A crossing that passes the gate gives a sampler clock edge at

    t_clk = t_crossing + quarter_s[q] + deskew(code) - deskew_s(0)

where deskew(code) is interpolated linearly between the measured codes. A falling crossing takes quarter_fall_s and deskew_fall_s in the same way, because the strobe path does not delay both edges alike (at ss it shortens a 94 ps high phase to 81 ps). Rising crossings clock the even sampler (clk) and falling crossings the odd one (clkb). The sampling instant is t_clk + sampler_delay_s, and the decision is 1 when the DQ receiver output, averaged over a window of sampler_aperture_s centred on that instant (Simpson's rule on five points), exceeds sampler_offset_v.

| Impairment | Applied as |
|---|---|
| dq_skew_s | the DQ receiver output is delayed by it |
| dq_offset_v | added at the DQ pad |
| dqs_offset_v | added at the DQS pad |
| duty_error_s | each rising DQS edge at the DRAM moves earlier and each falling edge later by half of it |

`Link::read` adds no noise or jitter. Each waveform runs from one UI before UI 0 until the receiver's latency plus 20 UI after the last UI, and holds its end values outside. Waveforms are kept for repeated requests, keyed by the wire sequence, the VREF code and the impairments that change them, so a sweep of the quarter or deskew code costs about 10 us a read after the first. For the DQ receiver only its Cherry-Hooper output is kept, and the buffer's convolution is taken at the points of each sampler's aperture alone, which puts a read of a new 200 UI burst with 170 samples at about 5 ms on a 25 MHz grid (tt parameters). Whole waveforms (the strobe, the eyes) go through the buffer by overlap-save in blocks of four times its taps, two blocks to a transform.

## Eye

The eye of a wire sequence is measured on the DQ receiver output by `measure_eye`, with a window that starts the path's latency after the first measured bit leaves the DRAM. The latency is the 50% point of the linear chain's edge response (channel, G1 and G2). The eye code finds the phase and the alignment itself.

The figures send what the lane sends: 10 idle UIs, one PRBS7 period (127 bits) and 12 idle UIs, measured from the first data bit over 127 UIs. The DQ VREF code is the one with the largest eye height over all 64 codes. A tie goes to the lower code, and a code whose eye the eye code can't align is skipped (its stderr line gives the count).

## Statistical eye and margin

The statistical eye uses the long channel in long mode at the VREF code of the long eye. Four PRBS7 periods are sent after idle bits and the third is measured, so that every bit has a period of history and of future around it. With the eye centre from `measure_eye`, the level of every bit is taken over one UI either side of the centre. The bit error rate at phase t is

    BER(t) = 1/127 sum_k sum_m w_m Q(s_k (y_k(t + tau_m) - y_th) / sigma)

with s_k = +1 for a one and -1 for a zero, and w_m Gaussian weights of the random jitter on a grid of a sixteenth of its rms over 10 rms either side. The bathtub width is the run of phases around the lowest BER where the BER is at most 1e-12, with its edges interpolated in log BER. The margin is

    margin = bathtub width - sampler_aperture_s - 4 ps (duty error after trim) - 6 ps (deskew quantisation and training error)

The noise is taken ahead of the loop's pair. rx_noise_v is a small-signal figure, and most of it is noise of the earlier stages amplified by the buffer, which the buffer stops amplifying where it limits. The sampler decides on the sign of out - V_th, and F maps both one to one back onto the pair's input, so the levels y_k are the output taken back through F (which keeps the output node's lag) and

    y_k = offset_F + (A_F / g_F) atanh(out_k / A_F),   y_th = offset_F + (A_F / g_F) atanh(V_th / A_F),   sigma = rx_noise_v / g_F

with V_th = sampler_offset_v. The same bathtub with the noise added at the output (levels out_k, threshold V_th, sigma = rx_noise_v) gives margin_output_noise_ui. It is the bound for noise that arises after the limiting, and it is printed beside margin_ui.

The rate is an estimate that holds only for the stated noise and jitter. Both are Gaussian and the jitter is between the data and the sampling instant. rx_noise_v is the long mode's and is used for no other mode.

## Command-line tool

Every figure is printed as `name = number` on stdout, and messages go to stderr. A missing or garbled parameter file, a bad option or an unusable result ends with exit status 2 and no figure.

| Subcommand | Options | Figures |
|---|---|---|
| figures | `--params FILE [--rj-ps 1.0] [--bathtub-csv OUT]` | height_long_mv, width_long_ui, vref_code_long, and the same for short (short channel, short mode), long_shortmode and short_longmode; bathtub_width_ui, margin_ui, margin_output_noise_ui, lowest_ber_log10, rj_ps, noise_mv, aperture_ps, duty_budget_ps, deskew_budget_ps |
| eye | `--params FILE --channel long\|short --mode long\|short --vref-code N --bits WIRE --first-bit K [--count N] [--csv OUT]` | eye_height_mv, eye_width_ui |
| trace | `--params FILE --channel --mode --vref-code N --bits WIRE --csv OUT` | points, latency_ps; the CSV holds time, pad, stages (u), loop_input (e) and out for the whole sequence |
| pulse | `--params FILE --channel long\|short [--mode long\|short] [--csv OUT]` | pulse_peak_mv, pulse_peak_ps, pad_delay_ps, pad_high_mv, latency_ps (DRAM edge to the 50% point of the receiver output's linear edge response, long mode by default) |
| read | `--params FILE --channel --mode --dq WIRE --dqs WIRE --gate-open S --gate-close S --dq-vref N --dqs-vref N --quarter Q --deskew D [--dq-skew S] [--dq-offset V] [--dqs-offset V] [--duty-error S]` | samples, then sampleK_time_ps, sampleK_rising, sampleK_bit |

The eye window of `eye` runs from wire bit K over N UIs, by default to the last one in WIRE, so that the idle bits after the data stay out. Its CSV holds time, outp and outn with outp = -outn = out / 2, because the model has no common mode, so bench/plot_eye.py draws it as it draws a lane dump. The bathtub CSV holds the phase from the eye centre and the BER.

## Limits

These are left out of the model, and each is a reason for it to differ from the transistor lane:

- The neighbours of the DQ line are terminated and idle, so there is no crosstalk. The DQS line uses the DQ line's Z-parameters, not those of the single line.
- The Cherry-Hooper stages are a small-signal response taken at the pad mean and a tanh. The buffer loop's time constants are small-signal too, fitted at its balance point, and its nonlinearity is only the two static tanh fits, so a capacitance or bias that moves with the signal is not modelled.
- The bench DRAM's edges are ideal linear ramps with no jitter.
- The strobe path from the DQS receiver output to clk is a fixed delay for each setting and edge, with no dependence on the strobe's slope or pattern. On transistors at ss a high phase under about 85 ps loses far more than the steady 10 ps in the quarter and deskew lines (55 and 74 ps pulses vanish and 83 ps leaves 16 ps), which the model does not show.

## Results

The figures below are from the model bench (`signoff sim signoff/galena.toml model` at each corner, model on block runs of the schematic), the runs that wrote the committed snapshots with `make snapshot`. The model bench's figures at sign-off supersede them.

| Figure | tt | ss | ff |
|---|---|---|---|
| eye height, long channel, long mode (mV) | 685.4 | 453.6 | 776.4 |
| eye width, long channel, long mode (UI) | 0.628 | 0.721 | 0.573 |
| DQ VREF code | 26 | 32 | 20 |
| eye height, short channel, short mode (mV) | 903.8 | 649.0 | 985.8 |
| eye width, short channel, short mode (UI) | 0.862 | 0.886 | 0.862 |
| eye height, long channel, short mode (mV) | 211.4 | 108.0 | 245.3 |
| eye height, short channel, long mode (mV) | 987.5 | 778.0 | 1068.3 |
| rx_noise_v at the output (mV rms) | 67.2 | 50.4 | 69.6 |
| sampler aperture (ps) | 10.0 | 14.5 | 7.0 |
| bathtub width at 1e-12 (UI) | 0 | 0 | 0.024 |
| lowest BER | 2.1e-12 | 3.6e-9 | 7.0e-13 |
| margin at 1e-12, 1 ps rms jitter (UI) | -0.200 | -0.245 | -0.146 |
| margin with the noise at the output (UI) | -0.200 | -0.245 | -0.170 |

The margin is set by the noise (receiver noise note). With the buffer loop the eyes are narrower than with the buffer as a filter and a tanh (0.826, 0.893 and 0.856 UI before), as the transistor lane's are, and the bathtub reaches 1e-12 only at ff.

## Tests

| File | Checks |
|---|---|
| tests/test_model_params.py | pad level for a series resistance and for a resistive pad, both channels read apart, the DRAM pad capacitance, the long line's delay, and every kind of bad parameter file and option |
| tests/test_model_link.py | `read` on a flat path: every strobe edge samples its own bit, quarter and deskew delays (interpolated) move the clock exactly, the sampler delay moves the decision, each impairment by its known amount and sign, the gate's opening and closing in either strobe phase, the channel taken in both orders, codes out of range |
| tests/test_model_receiver.py | tanh levels of a flat receiver with offsets, VREF from the DAC table, each mode's buffer, normalisation of the responses, best VREF code in both orders and on a tie, bathtub width from jitter alone against 64/127 Q(d / rj) = 1e-12, noise floor referred ahead of the buffer's tanh, the output-noise margin, and the sampler threshold of either sign |

tests/cases/model/flat.params is a flat test case (2 ohm channel, 40 ohm pad, flat receiver) on a 1 GHz grid, written by tests/test_model_params.py. The other test files are generated in the tests.
