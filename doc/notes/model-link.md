# Link model

The link model is C++ in model/. It is built by `make` into build/lib/libgalena-model.a, which the logic's Verilator bench links for `galena::model::Link::read` (model/link.hpp), and into the tool build/bin/galena-model, which the model bench calls. It uses the standard library only, with its own radix-2 FFT. The eye is measured with `galena::measure_eye` from meas/eye.cpp and the PRBS7 comes from meas/prbs.cpp, so the model and the transistor benches share both. Every parameter comes from one text file written by the model bench from block runs at one corner. Its format is given once, in model/params.hpp.

## Pad waveform

The bench DRAM is a Thevenin source (dram_source_ohm, 40 ohm) with its pad capacitance (dram_pad_f, 200 fF) across port 1 of the channel, and port 2 is loaded by the pad impedance pad_z (termination at code 8, pad capacitance and receiver input). With Z the channel's Z-parameters and Z_L = pad_z, the transfer from the open-circuit source voltage to the pad is

    Z_in = Z11 - Z12 Z21 / (Z22 + Z_L)
    H(f) = 1 / (1 + R_s (1 / Z_in + j w C_dram)) * Z21 Z_L / (Z11 (Z22 + Z_L) - Z12 Z21)

The file has no DC point, so H(0) is extrapolated from the two lowest points with the real part even in f, Re H(0) = (4 Re H(df) - Re H(2 df)) / 3, and the imaginary part zero.

The response to a source step that ramps linearly over dram_edge_s, centred on t = 0, is the running integral of the inverse transform of H(f) sinc(f t_edge). The pad waveform of a wire sequence is the sum of these edge responses, shifted to each level change and scaled by its step (plus or minus dram_swing_v). The wire is at 0 V before UI 0 and after its last UI, and each ramp is centred on its UI boundary, as the bench DRAM drives it. The pulse response (`galena-model pulse`) is the difference of two edge responses one UI apart.

The neighbours' far-end crosstalk is added at the pad in the same way: each neighbour's wire sequence gives level changes, and each change adds the edge response of fext_long (or fext_short) scaled by its step. The ladders are symmetric about the DQ line, so both neighbours take the same spectrum; the block run drives n2 on every hundredth point of the grid and fails if it couples differently. The crosstalk runs through the receiver like the DQ line's own signal. Only `eye` and `trace` take neighbour sequences (--neighbours); training, `figures` and `read` run with quiet neighbours. The DQ pad of the crosstalk run is loaded by the termination alone, not by the receiver's input as in pad_z.

The inverse transforms run over one period of 1/df (40 ns for a 25 MHz grid) on a power-of-two count of points, with a step of at most 1 ps (0.61 ps for a 25 MHz grid), and every waveform of the model is on that step. Every response is rolled off by a raised cosine over the top 30% of the grid, because a response cut off square at the top frequency rings over the whole period.

## Receiver

The receiver is followed in circuit order. VREF and the offset are DC terms and the first filter's DC gain is 1, so they are added after that filter:

| Step | Equation |
|---|---|
| input | v = pad + dq_offset - dac_v[code] |
| first Cherry-Hooper stage, response | x = v filtered by G1 = rx_ch1 / rx_ch1(0) |
| first Cherry-Hooper stage, limiting | y1 = A1 tanh(g1 (x - offset1) / A1), from rx_ch1_tanh |
| second Cherry-Hooper stage | u = chp - chn from the loop equations below with the rx_ch2 parameters, input y1 |
| buffer | out from the loop equations below with the buffer's parameters, input u |

The channel and G1 are applied together to each edge response, so the first tanh sees a sum of edge responses and needs no convolution. The first stage stays within 10% of linear over the pad's span and its response is flat within 2% up to 10 GHz at ss, so a response and a tanh describe it.

The second stage and the buffer are each a transadmittance stage feeding a transimpedance loop whose pair limits inside its own feedback. While the output is limited the loop is open and its input node (x2 or x3 in the netlist) swings far from its balance point, so the next transition starts late and a lone bit after a run comes out small. A linear response followed by a tanh misses this, so both are modelled by their nodes. With z the transadmittance output (sa2 - sb2, s3p - s3n), e the loop input (x2p - x2n, x3p - x3n), m the middle node of the feedback network, q the buffer's switched capacitor and w the stage's output, every voltage differential and every time constant relative to the feedback network's resistance,

    (tau_x + tau_g) de/dt + tau_g dw/dt = a z + (m - e) - gx e
    tau_h de/dt + (tau_o + tau_h) dw/dt = F(e) - w
    m = (e - w + q / rho) / (2 + 1 / rho)        buffer, long mode
    m = (e - w) / 2                              buffer in short mode, and the second stage
    tau_q dq/dt = (m - q) / rho                  buffer, long mode

with z = Z(input). tau_g and tau_h carry the pair's gate-drain capacitance, which couples the loop input to the output. The second stage's feedback is one resistor, which has the same form as the buffer's T network with its branch switched off. Z and F are tanh fits (rx_ch2_tas_tanh and rx_ch2_tanh, rx_tas_tanh and rx_loop_tanh) of the long-mode DC sweep, over the span of the input that the pad reaches. At DC q = m, so (e + w) / 2 = a z - gx e, and a and gx (rx_ch2_dc, rx_loop_dc) are its least-squares fit over the same sweep. The time constants (rx_ch2_loop_long and _short, rx_loop_long and _short) are fitted to the AC runs' e / input and w / input up to 20 GHz, both weighted alike, by damped Gauss-Newton on their logarithms. The mode selects the time constants, and the switched branch exists in the buffer's long mode only.

Each loop starts at its DC point for the first input value and is integrated on the model's step, by the midpoint rule in substeps of at most 0.2 over its fastest rate (the larger eigenvalue of its e and w equations at balance, or the switched branch). rx_out_long and rx_out_short set the path's latency (below) and nothing else.

The DQ receiver takes the lane's mode. The DQS receiver's mode pin is tied to long in the lane, so the model's strobe always runs in long mode. Unpeaked, a strobe after a long idle on the long channel toggles about a baseline that is still rising, and its first cycles carry a duty error of a quarter UI (see the logic notes).

## Strobe and samplers

The DQS pad waveform comes from the same channel and pad model, and the DQS receiver is the same receiver model against the DQS VREF, with dqs_offset added at its pad. It runs in long mode on its own entries (dqs_rx_*), fitted with the strobe gate on its outputs, because the gate loads it far less than the two samplers load the DQ receiver. A parameter file without them (the committed snapshots) runs it on the DQ receiver's long-mode entries. The strobe is the DQS receiver output's differential zero crossings. The strobe gate changes state only while the strobe is low, so at each rising crossing it takes the state of gate_en (high from gate_open_s until gate_close_s) and holds it through the high phase. A crossing that passes the gate gives a sampler clock edge at

    t_clk = t_crossing + quarter_s[q] + deskew(code) - deskew_s(0)

where deskew(code) is interpolated linearly between the measured codes. A falling crossing takes quarter_fall_s and deskew_fall_s in the same way, because the strobe path does not delay both edges alike (at ss it shortens a 94 ps high phase to 81 ps). Rising crossings clock the even sampler (clk) and falling crossings the odd one (clkb). The sampling instant is t_clk + sampler_delay_s, and the decision is 1 when the DQ receiver output, averaged over a window of sampler_aperture_s centred on that instant (Simpson's rule on five points), exceeds sampler_offset_v.

| Impairment | Applied as |
|---|---|
| dq_skew_s | the DQ receiver output is delayed by it |
| dq_offset_v | added at the DQ pad |
| dqs_offset_v | added at the DQS pad |
| duty_error_s | each rising DQS edge at the DRAM moves earlier and each falling edge later by half of it |

`Link::read` adds no noise or jitter. Each waveform runs from one UI before UI 0 until the receiver's latency plus 20 UI after the last UI, and holds its end values outside. The strobe's crossings are kept for repeated requests, keyed by the wire sequence, the DQS VREF code and the impairments that change them.

The DQ receiver output is integrated only as far as the request's last sampler aperture reaches, and the run is kept with its wire sequence and its bias (dq_offset less the VREF level). A later request with the same sequence and bias carries that run on where it stopped. The output at a point depends on the linear waveform up to that point alone, so a request whose linear waveform starts like that of a kept run at the same bias takes the points before the first one that differs, and its loops carry on from the state kept at or before that point (one every 128 points). The last 1024 runs are kept, because the later training steps come back to runs made up to a thousand runs earlier. A loop step that leaves its loop's state unchanged to the bit is not repeated while its input stays the same, which passes over the flat lead-in of a sequence. The output is the same to the bit as that of one integration over the whole sequence, and a sweep of the quarter or deskew code integrates little beyond its first dwell.

## Eye

The eye of a wire sequence is measured on the DQ receiver output by `measure_eye`, with a window that starts the path's latency after the first measured bit leaves the DRAM. The latency is the 50% point of the linear chain's edge response (channel, G1 and rx_out / rx_ch1 normalised to 1 at DC). The eye code finds the phase and the alignment itself. The lane bench starts the transistor eye's window at the same latency, read from `galena-model pulse` in the lane's mode, so both eyes cover the same bits. The model's structure was chosen on the long-channel lane's agreement rows and not on the short lane's (design note Model against transistors: the buffer loop).

The figures send what the lane sends: 10 idle UIs, one PRBS7 period (127 bits) and 12 idle UIs, measured from the first data bit over 127 UIs. The DQ VREF code is the one with the largest eye height over all 64 codes. A tie goes to the lower code, and a code whose eye the eye code can't align is skipped (its stderr line gives the count).

## Statistical eye and margin

The statistical eye uses the long channel in long mode at the VREF code of the long eye. Four PRBS7 periods are sent after idle bits and the third is measured, so that every bit has a period of history and of future around it. With the eye centre from `measure_eye`, the level of every bit is taken over one UI either side of the centre. The bit error rate at phase t is

    BER(t) = 1/127 sum_k sum_m w_m Q(s_k (y_k(t + tau_m) - y_th) / sigma)

with s_k = +1 for a one and -1 for a zero, and w_m Gaussian weights of the random jitter on a grid of a sixteenth of its rms over 10 rms either side. The bathtub width is the run of phases around the lowest BER where the BER is at most 1e-12, with its edges interpolated in log BER. The margin is

    margin = bathtub width - sampler_aperture_s - 4 ps (duty error after trim) - 6 ps (deskew quantisation and training error)

The noise is taken ahead of the buffer's pair. rx_noise_v is a small-signal figure at balance, and most of it is noise of the earlier stages amplified by the buffer, which the buffer stops amplifying where it limits. The sampler decides on the sign of out - V_th, and the pair's measured DC transfer T (rx_loop_transfer, x3p - x3n to outp - outn) maps both one to one back onto the pair's input. The levels y_k are the output taken back through T (which keeps the output node's lag), and

    y_k = T^-1(out_k),   y_th = T^-1(V_th),   sigma = rx_noise_v / T'(balance)

with V_th = sampler_offset_v. T^-1 is the monotone cubic (Fritsch-Carlson) through the table's points with the output as abscissa, held at the table's end inputs beyond its outputs. T'(balance) is the slope between the two points around the output's zero crossing (between the neighbours of a point that lies on it), which the bench's even output steps place 2 to 3 mV apart in input at tt. The tanh fit rx_loop_tanh is not used here, because its gain is a mean over the whole sweep (8.75 at tt, against 10.29 at balance) and would refer too much noise. The loops themselves still run on the tanh. A threshold outside the table's outputs or a parameter file without the table stops `figures`. The same bathtub with the noise added at the output (levels out_k, threshold V_th, sigma = rx_noise_v) gives margin_output_noise_ui. It is the bound for noise that arises after the limiting, and it is printed beside margin_ui.

The rate is an estimate that holds only for the stated noise and jitter. Both are Gaussian and the jitter is between the data and the sampling instant. rx_noise_v is the long mode's and is used for no other mode.

## Command-line tool

Every figure is printed as `name = number` on stdout, and messages go to stderr. A missing or garbled parameter file, a bad option or an unusable result ends with exit status 2 and no figure.

| Subcommand | Options | Figures |
|---|---|---|
| figures | `--params FILE [--rj-ps 1.0] [--bathtub-csv OUT]` | height_long_mv, width_long_ui, vref_code_long, and the same for short (short channel, short mode), long_shortmode and short_longmode; bathtub_width_ui, margin_ui, margin_output_noise_ui, lowest_ber_log10, rj_ps, noise_mv, balance_slope (T'(balance)), noise_referred_mv (sigma at the pair's input), aperture_ps, duty_budget_ps, deskew_budget_ps |
| eye | `--params FILE --channel long\|short --mode long\|short --vref-code N --bits WIRE --first-bit K [--count N] [--csv OUT] [--neighbours N1,N2]` | eye_height_mv, eye_width_ui; each neighbour wire is as long as WIRE |
| trace | `--params FILE --channel --mode --vref-code N --bits WIRE --csv OUT [--neighbours N1,N2]` | points, latency_ps; the CSV holds time, pad, stages (u), loop_input (e) and out for the whole sequence |
| pulse | `--params FILE --channel long\|short [--mode long\|short] [--csv OUT]` | pulse_peak_mv, pulse_peak_ps, pad_delay_ps, pad_high_mv, latency_ps (DRAM edge to the 50% point of the receiver output's linear edge response, long mode by default) |
| read | `--params FILE --channel --mode --dq WIRE --dqs WIRE --gate-open S --gate-close S --dq-vref N --dqs-vref N --quarter Q --deskew D [--dq-skew S] [--dq-offset V] [--dqs-offset V] [--duty-error S]` | samples, then sampleK_time_ps, sampleK_rising, sampleK_bit |

The eye window of `eye` runs from wire bit K over N UIs, by default to the last one in WIRE, so that the idle bits after the data stay out. Its CSV holds time, outp and outn with outp = -outn = out / 2, because the model has no common mode, so bench/plot_eye.py draws it as it draws a lane dump. The bathtub CSV holds the phase from the eye centre and the BER.

## Limits

These are left out of the model, and each is a reason for it to differ from the transistor lane:

- Training, `figures` and `read` run with the neighbours of the DQ line quiet. The DQS line uses the DQ line's Z-parameters, not those of the single line.
- The first Cherry-Hooper stage is a small-signal response taken at the pad mean and a tanh. The loops' time constants are small-signal too, fitted at their balance points, and their nonlinearity is only their static tanh fits, so a capacitance or bias that moves with the signal is not modelled.
- The bench DRAM's edges are ideal linear ramps with no jitter.
- The strobe path from the DQS receiver output to clk is a fixed delay for each setting and edge, with no dependence on the strobe's slope or pattern. On transistors at ss a high phase under about 85 ps loses far more than the steady 10 ps in the quarter and deskew lines (55 and 74 ps pulses vanish and 83 ps leaves 16 ps), which the model does not show.

## Results

The figures below are from the model bench (`signoff sim signoff/galena.toml model` at each corner, model on block runs of the schematic). The eyes and the first block of statistical figures are from the runs that wrote the committed snapshots with `make snapshot`, when the noise was referred over the tanh's gain. The last block is from the model bench on the blocks of commit e36e354 with the noise referred over the measured transfer's slope at balance, whose eyes equal the snapshot runs' to the printed digit. The model bench's figures at sign-off supersede them.

| Figure | tt | ss | ff |
|---|---|---|---|
| eye height, long channel, long mode (mV) | 704.8 | 458.4 | 769.2 |
| eye width, long channel, long mode (UI) | 0.702 | 0.756 | 0.654 |
| DQ VREF code | 26 | 32 | 21 |
| eye height, short channel, short mode (mV) | 928.9 | 653.8 | 1023.8 |
| eye width, short channel, short mode (UI) | 0.904 | 0.905 | 0.910 |
| eye height, long channel, short mode (mV) | 182.0 | 95.1 | 224.4 |
| eye height, short channel, long mode (mV) | 969.6 | 773.0 | 1048.1 |
| rx_noise_v at the output (mV rms) | 67.2 | 50.4 | 69.6 |
| sampler aperture (ps) | 10.0 | 14.5 | 7.0 |
| bathtub width at 1e-12 (UI) | 0.021 | 0 | 0.100 |
| lowest BER | 8.2e-13 | 2.8e-9 | 1.0e-14 |
| margin at 1e-12, 1 ps rms jitter (UI) | -0.179 | -0.245 | -0.070 |
| margin with the noise at the output (UI) | -0.200 | -0.245 | -0.170 |
| slope of the measured transfer at balance (tanh gain) | 10.29 (8.75) | 7.11 (6.23) | 11.77 (10.80) |
| noise at the pair's input, over that slope (mV rms) | 6.53 | 7.09 | 5.91 |
| bathtub width at 1e-12, measured slope (UI) | 0.129 | 0 | 0.123 |
| lowest BER, measured slope | 4.4e-17 | 1.4e-10 | 3.6e-17 |
| margin at 1e-12, measured slope (UI) | -0.071 | -0.245 | -0.047 |

The margin is set by the noise (receiver noise note). The buffer-loop models put the long eye at 0.63 to 0.76 UI, against 0.83 to 0.89 UI with the buffer as a filter and a tanh, and the transistor lane agrees with the narrower figure (lane bench, datasheet).

## Tests

| File | Checks |
|---|---|
| tests/test_model_params.py | pad level for a series resistance and for a resistive pad, both channels read apart, the DRAM pad capacitance, the long line's delay, and every kind of bad parameter file and option, a measured transfer that does not rise strictly, has fewer than 8 points or an odd count, or does not cross 0 among them; a file without the transfer serves `pulse` and stops `figures` |
| tests/test_model_link.py | `read` on a flat path: every strobe edge samples its own bit, quarter and deskew delays (interpolated) move the clock exactly, the sampler delay moves the decision, each impairment by its known amount and sign, the gate's opening and closing in either strobe phase, the channel taken in both orders, codes out of range |
| tests/test_model_receiver.py | tanh levels of a flat receiver with offsets, VREF from the DAC table, each mode's buffer, normalisation of the responses, best VREF code in both orders and on a tie, bathtub width from jitter alone against 64/127 Q(d / rj) = 1e-12, noise floor referred ahead of the buffer's pair through a tabulated tanh, the output-noise margin, the sampler threshold of either sign, and a known answer on a transfer in straight pieces whose slope at balance (10) is neither its mean slope nor the tanh's gain: slope, referred noise and lowest BER as worked by hand with the threshold at 0 and at a table point |

tests/cases/model/flat.params is a flat test case (2 ohm channel, 40 ohm pad, flat receiver) on a 1 GHz grid, written by tests/test_model_params.py. The other test files are generated in the tests.
