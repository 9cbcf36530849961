# Block runs for the link model

The model bench (bench/model_bench.py, bench `model` in signoff/galena.toml) simulates the blocks at one corner through signoff's header and cell netlist, writes the parameter file CORNER.params in its run folder, and then runs `galena-model figures` on that file and prints the model's figures. The file format is documented once, in model/params.hpp. The lane bench imports `Corner` and `block_runs` from this module, so both benches take their parameters from the same runs.

Every run uses the blocks as they stand in spice/, one ngspice process at a time with one thread. Each log is checked for the end of its analysis and for ngspice's failure messages, and each raw file for its length and frequency grid, so that an aborted run fails the bench even when ngspice exits with 0.

## Runs

| Run | Deck | Analysis | Entries |
|---|---|---|---|
| DAC levels | bench/vref_dac_levels.sp | 64 operating points | dac_v |
| pad level | pad_level.sp | operating point, DRAM at 0.5 V through the long channel into term at code 8 | pad_mean_v (half the pad's high level) |
| channels | channel_z.sp | AC, 1 A into the DQ line at one port, the other port open | channel_long_z*, channel_short_z* |
| crosstalk | channel_fext.sp | AC, 1 V behind 40 ohm at n1's DRAM end (n2's on every hundredth point, to confirm that it couples alike), every other DRAM end 40 ohm and 200 fF to ground, the neighbours' far ends in 40 ohm, the DQ pad in term at code 8 at the pad mean | fext_long, fext_short |
| receiver | receiver.sp | operating point, AC in both modes, noise, DC sweep (long mode), with every stage's inner nodes probed | pad_z, rx_ch1_*, rx_ch2_*, rx_out_*, rx_tas_tanh, rx_loop_*, rx_noise_v |
| DQS receiver | strobe_receiver.sp | operating point, AC and DC sweep in long mode, the outputs on the strobe gate | dqs_rx_* |
| sampler | sampler_trip.sp, sampler_coarse.sp, sampler_fine.sp | transient | sampler_offset_v, sampler_delay_s, sampler_aperture_s |
| strobe delays | bench/strobe_delays.sp | transient at 12 settings, the strobe gate fed by the DQS receiver from the pad, each ended just after its last clk fall, in three parts side by side | quarter_s, quarter_fall_s, deskew_code, deskew_s, deskew_fall_s |

Every response is on the linear grid of 4000 points from 25 MHz to 100 GHz.

### Channels

channel.py writes the coupled ladders. Both neighbours are terminated in 40 ohm at both ends, and each DQ port leaks 1 Tohm to ground, because the DQ line has no DC path of its own. Only port 1 (the DRAM end) is driven over the whole grid, and Z22 and Z12 are taken from Z11 and Z21. The ladders are built symmetric end to end and are reciprocal, and a drive at port 2 on every hundredth grid point confirms this to 1e-5 in every run, or the bench fails. A full drive of both ports agreed to 5e-11, and the shortcut halves the run. Both channel runs keep only their probes, which takes each from about 530 MB to 30 MB.

### Receiver

The bench DRAM drives the pad through its 40 ohm source, with the termination at code 8. VREF comes from the DQ DAC at the code nearest the pad mean, and the DRAM's DC level is trimmed in three operating points until the pad sits on VREF within 0.1 mV, so both inputs are at the corner's pad mean to within half a DAC step. That check and the output common mode read the operating point that the long-mode AC run keeps (`.options keepopinfo`). Both samplers load the outputs as lane_top wires them, with 1.5 fF on each q. clk_even is held high through 100 ohm and clk_odd low, because the two clocks are complementary in the lane, so one sampler is always in its evaluation phase with its input pair conducting. At the balanced operating point that sampler's latch settles between its two states, with the pair's drains near ground as after a decision, so the pair loads the receiver with the gate capacitance of a conducting channel as it does in the lane. With both clocks held low, as before, the fitted receiver was 2.2 ps faster than the receiver on transistors with clocked samplers (design note Margin scan, The receivers' loads). Responses are formed from the probed nodes, (y1p - y1n) / (inp - inn) and (outp - outn) / (inp - inn), so the input network does not enter them. The code pins of the termination and the DAC go through 1 kohm to vdd or ground.

pad_z comes from the same long-mode AC run. With 1 V of AC behind the DRAM's 40 ohm, the pad takes (1 - v(pad)) / 40, so pad_z = 40 v(pad) / (1 - v(pad)). It includes the pad capacitance, the termination at code 8 and the receiver's input at the pad mean. A separate run with 1 A into the pad (held at the DAC level through a 1 H inductor) agreed with it to 2e-6 at tt.

The DC sweep steps the DRAM source so that inp - inn covers at least ±250 mV (the range comes from the pad level run). The first stage's y1p - y1n is fitted against inp - inn with A tanh(g (x - offset) / A). The offset is the measured zero crossing of the transfer, because the samplers decide on its sign. With the offset left free, the uneven compression of the first stages at ss pulled it to -9.6 mV while the transfer crossed zero within 0.1 mV. A and g come from damped Gauss-Newton in numpy over ±150 mV about the crossing, which is as far as the pad can move (ground to its high level, plus margin).

The second Cherry-Hooper stage and the buffer are loops (link model note), and their static parts come from the points of the same sweep within that span. For each stage the transadmittance output (sa2 - sb2, s3p - s3n) is fitted against its input as a tanh (rx_ch2_tas_tanh, rx_tas_tanh), the pair's output against the loop input node (x2p - x2n to chp - chn, x3p - x3n to outp - outn) as a tanh (rx_ch2_tanh, rx_loop_tanh), and a and gx (rx_ch2_dc, rx_loop_dc) come from a least-squares fit of (e + w) / 2 = a z - gx e. The buffer's pair is also kept as measured (rx_loop_transfer): of the sweep's points, sorted by x3p - x3n, the 41 nearest to even steps of outp - outn, which puts them closest together in input around balance, where the slope is steepest. In the model bench at tt on the blocks of commit e36e354 (schematic), its slope there is 10.29, against 8.75 for the tanh and 2.56 from end to end of the table. The bench fails when a tanh's rms residual exceeds 5% of the largest fitted output, or when the pair's transfer does not rise strictly or its output does not cross 0. The loops' time constants are fitted to the AC runs of both modes.

The noise run (long mode, default solver) covers 0.1 to 20 GHz on the 25 MHz grid, and rx_noise_v is the root of the integrated output spectrum. It includes the DRAM's source resistance, the termination and the DAC, as in the lane.

### DQS receiver

The DQS receiver is the same cell as the DQ receiver, but in the lane it drives the strobe gate, whose input pairs have 4 fins a device, in place of the samplers' 80-fin pairs. Its run is the receiver run in long mode alone, with the mode pin tied to the supply as in lane_top and the strobe gate on the outputs, held open through 200 ohm, with the wire load on the gate's outputs. The pad level run drives the strobe's own single line, so the VREF code nearest its pad mean serves the DQS pad as well. The run has the DRAM trim, the long-mode AC and the DC sweep, and the dqs_ entries come from the same fits as the DQ receiver's. The noise, the short mode and the measured transfer are left out, because the strobe path does not use them. Each loop is fitted from the usual start and again from the DQ receiver's long-mode constants, and the closer fit is kept. The model's strobe path runs on the dqs_ entries, and on the DQ receiver's long-mode entries in a file that has none.

### Sampler

One sampler is clocked at 5 GHz by a square wave with 15 ps edges through two inverters (2 and 3 fins), with 1.5 fF on q. Its inputs come from two PWL sources through 40 ohm each, at the receiver's output common mode from the receiver run. A decision is read 10 ps before the next rising edge.

The trip point is found on a staircase of ±1 mV in 0.125 mV steps, swept up and then down after a polarity check at ±20 mV, and sampler_offset_v is the mean of the two flip levels. Its resolution is 0.06 mV.

For the timing, the differential input sits at -(1 - s) 20 mV before a 2 ps step to +s 20 mV, where s is 0.1, 0.5 or 0.9. With a linear sensitivity h(t), the decision flips where the share of the integrated sensitivity ahead of the step equals s, so the step times of the flips give the 10, 50 and 90% points. One cycle is spent for each step time, first on a 5 ps grid from -30 to +45 ps, then on a 0.5 ps grid across the flip. The times are taken against each cycle's own clk crossing at half supply. sampler_delay_s is the 50% point and sampler_aperture_s the span from 10 to 90%. A maximum step of 1 ps gave the same figures as 0.5 ps within 0.02 ps at tt on the first-cut (16-fin) sampler, at half the CPU time.

### Strobe delays and DAC levels

The two standalone decks run as the lane bench runs them: their own models, cells and corner parameters are dropped, and the printed figures are read. A strobe delay setting stops on its own condition once the last pulse has left clk, and a setting that stopped short of its last edges is run again to 2.3 ns (CI cost note, Shorter block runs). deskew_code lists every td figure that the deck prints.

The strobe delay deck drives the DQS pad from the bench DRAM through 40 ohm into the termination at code 8, and the DQS receiver (rx and rx_bias, long mode) feeds the strobe gate, so that the gate sees the receiver's own swing and common mode. Its VREF comes from the DAC at the code nearest the pad mean, which the DAC levels and pad level runs give, so these two runs come first and the strobe delays start after them. Each delay is taken from the receiver output's differential crossing, where the model's strobe crossing is, to clk. The receiver starts from zero with the rest of the deck and takes about 0.6 ns to settle at ss, so the gate opens at 0.7 ns and the four strobe cycles start at 0.9 ns, 0.5 ns later than with the ideal sources that fed the gate before. The receiver and the later start doubled the deck's cost (the three parts took 148 to 158 CPU s each at tt against 70 to 76 s, on a shared machine).

## Snapshot for the logic bench

When GALENA_SNAPSHOT names a file, `block_runs` also writes the parameter file there, with a first line saying that `make snapshot` generated it. `make snapshot` runs the bench at tt, ss and ff into bench/logic/snapshot/. The last comment line of every parameter file gives the git blob id of each block netlist that the runs used. The committed snapshots were written before rx_loop_transfer existed. The link and the logic bench run the buffer on its tanh and read them as they are, while `galena-model figures` on them stops on the missing transfer until `make snapshot` is run again. They were also written before the DQS receiver had its own run and before the held sampler clock, so the logic bench's strobe path runs on the DQ receiver's entries fitted with both sampler clocks low.

## Results

Block figures at each corner's own temperature, read from the committed snapshots (bench/logic/snapshot/CORNER.params, schematic block runs of `make snapshot`) by doc/model_block_runs.py, which prints the table below. The snapshots name their netlists in their last comment line, and the term, rx_bias and strobe_gate netlists in spice/ have changed since they were written, as the script also reports. Gains and peaking are read from rx_out_long and rx_out_short on the grid, so they sit at 25 MHz steps.

| Figure | tt, 25 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| pad mean (mV) | 121.7 | 132.4 | 110.6 |
| VREF code nearest the pad mean (level, mV) | 29 (122.2) | 35 (132.6) | 23 (109.9) |
| pad impedance at 100 MHz and 5 GHz (ohm) | 40.0, 38.3 | 47.6, 44.1 | 33.5, 32.7 |
| receiver gain at 25 MHz, inp - inn to outp - outn (dB) | 17.24 | 12.95 | 19.40 |
| long mode, 5 GHz over 25 MHz (dB) | 8.38 | 5.67 | 7.41 |
| long mode, frequency of the peak (GHz) | 5.12 | 3.98 | 6.50 |
| short mode, 5 GHz over 25 MHz (dB) | 0.35 | -0.05 | 0.35 |
| rx_ch1_tanh, A (mV) and g | 194, 0.438 | 123, 0.342 | 230, 0.509 |
| rx_ch2_tanh, A (mV) and g | 445, 7.46 | 379, 6.43 | 444, 7.33 |
| rx_tas_tanh, A (mV) and g | 82, 0.458 | 90, 0.415 | 75, 0.495 |
| rx_loop_dc, a and gx | 5.71, 0.161 | 5.87, 0.256 | 5.67, 0.154 |
| rx_loop_tanh, A (mV) and g | 497, 8.75 | 407, 6.23 | 537, 10.80 |
| rx_loop_long, tau_x, tau_q and tau_o (ps), rho | 16.6, 108, 17.0, 0.047 | 18.4, 151, 14.1, 0.064 | 14.5, 73, 19.2, 0.037 |
| output noise, 0.1 to 20 GHz (mV rms) | 67.2 | 50.4 | 69.6 |
| DQS receiver on the strobe gate, 5 GHz over 25 MHz (dB) | not in the snapshot | not in the snapshot | not in the snapshot |
| dqs_rx_loop_long, tau_x, tau_q and tau_o (ps), rho | not in the snapshot | not in the snapshot | not in the snapshot |
| sampler offset (mV) | 0.00 | 0.00 | 0.00 |
| sampler delay after the clk crossing (ps) | 8.03 | 10.04 | 5.72 |
| sampler aperture, 10 to 90% (ps) | 10.00 | 14.50 | 6.99 |
| quarter_s at q = 0 and q = 7 (ps) | 183.2, 372.9 | 253.4, 493.2 | 138.3, 295.0 |
| deskew range, code 0 to 63 (ps) | 93.6 | 125.1 | 68.5 |
| DAC span (mV) | 37.5 to 221.5 | 35.8 to 210.4 | 39.4 to 232.5 |

The buffer's DC transfer is the same in both modes, because the long-mode zero is a switched capacitor.

The snapshots predate the DQS receiver's run and the held sampler clock. The model bench on this revision (`signoff sim signoff/galena.toml model --corner CORNER`, schematic) gave the figures below. The runs at tt and ss were made before the DQS receiver's loop fit got its second start, and a refit of their raw files with it gave the same entries. The load changes the buffer loop's output time constant and little else, and the tanh fits of the DC transfers agree between the two runs within 0.1%.

| Figure | tt, 25 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| DQ receiver, long mode, 5 GHz over 25 MHz (dB) | 8.48 | 5.58 | 7.73 |
| DQS receiver on the strobe gate, long mode, 5 GHz over 25 MHz (dB) | 8.18 | 5.70 | 7.14 |
| rx_loop_long, tau_x, tau_q and tau_o (ps), rho | 17.1, 109, 22.4, 0.049 | 18.5, 151, 16.5, 0.064 | 14.7, 73, 23.6, 0.037 |
| dqs_rx_loop_long, tau_x, tau_q and tau_o (ps), rho | 16.3, 108, 14.1, 0.050 | 18.3, 151, 11.3, 0.066 | 13.8, 73, 16.0, 0.040 |
| output noise, 0.1 to 20 GHz (mV rms) | 66.4 | 49.8 | 68.6 |

With both sampler clocks held low the same run at tt gave tau_o 17.0 ps, 8.38 dB and 67.2 mV.

On the receiver of the first repair pass, a noise summary for each device of the tt receiver deck put 43% of the output noise power in the second transadmittance stage's current sinks (Nsink2p, Nsink2n), 20% in its split tails (Ntail3p, Ntail3n) and 8% in its degeneration resistor (Rdeg2). rx_noise_v is small-signal at the balanced operating point, so it overstates the noise at the output when the buffer limits, and the statistical eye refers it to the buffer pair's input over the measured transfer's slope at balance.

## Cost

CPU seconds of each run in the snapshot runs, on a shared machine.

| Run | tt | ss | ff |
|---|---|---|---|
| DAC levels | 20.0 | 32.2 | 22.5 |
| pad level | 0.1 | 0.1 | 0.1 |
| channels | 25.7 | 33.3 | 33.3 |
| receiver (with the pad impedance) | 15.2 | 13.8 | 29.3 |
| sampler, three transients | 16.1 | 18.2 | 25.5 |
| strobe delays | 379.4 | 431.6 | 447.5 |
| total | 456 | 529 | 558 |

In the same model bench runs (two cores of a shared machine) the DQS receiver's run took 9.3, 7.2 and 10.3 CPU s at tt, ss and ff, under 2% of the bench's 493 to 595 s, and the DQ receiver's run 19.6, 10.4 and 20.3 s. The runs of this bench take 57 to 88 s at a corner. The strobe delay deck, with its clock loads from the samplers, divider and demuxes, takes 6 to 7.5 minutes on its own, so the whole set is well over the 3 minutes it should take.

## Problems met

**Noise spectrum not found.** ngspice numbers its plots across every analysis of a run, so after two operating points, an AC and a DC sweep the noise plots were noise4 and noise5, and `setplot noise1` failed. The spectrum is now taken with `setplot previous` from the integrated plot that the noise analysis leaves current.

**DC sweep short at ff.** The first sweep range assumed a pad level of half the DRAM level, and at ff (term near 34 ohm) inp - inn reached only 232 mV. The range now comes from the ratio of pad level to DRAM level in the pad level run, with 50 mV to spare either side.

**Singular-matrix warnings.** The strobe delay deck prints singular-matrix warnings on floating deskew and quarter-UI nodes during gmin stepping, which then completes. Those warnings are not treated as failures, while a failed gmin or source stepping, a failed transient operating point or an aborted analysis is.

**Strobe delay deck failing its operating point.** In one tt run, made while the samplers, divider and demuxes were being added to bench/strobe_delays.sp as clock loads, the transient operating point failed for q = 7 and for deskew code 16 (gmin and source stepping failed, trouble at gate_en). The deck printed -1 for those delays, and the bench stopped there, as it must. Later runs of the deck as committed passed at every corner.

**Sampler decisions out of order near the trip point.** With the 80-fin input pair at ss, 125 C, the staircase gave 0 0 1 0 1 1 across the trip point on the way up (and the mirror image on the way down), because an input of 0.1 mV does not resolve within the clock's high phase and the SR latch keeps the previous decision. The first flip found no single change and failed the run. A flip is now placed by counting the decisions on each side, which allows up to two of them out of order, and the run still fails on a scattered sweep or when both ends of a sweep agree.

**DQS buffer loop fit at ff.** The first model bench run at ff with the DQS receiver's own run fitted its buffer loop from the usual start to rho 2e20 with a residual of 32.9%, and to 5.35% within bounds, and the bench failed. The fit now also starts from the DQ receiver's long-mode constants, with every time constant raised to at least 1e-14 s, because a coupling fitted to nothing (1e-102 s at ff) cannot move in its logarithm. That fit reached 2.05% at ff, and tt and ss came out as before.

**Second Cherry-Hooper stage with gx below zero.** With the receiver of attempt 9 (receiver offset note) every lane run stopped at the second stage's DC fit with gx from -0.39 to -3.03 (tt, ss and ff), where the loop input node x2 carries a 450 ohm resistor to the common-mode device on each side and should give gx near Rf2 / (2 Rb2), about 3. The stage stays linear over the whole sweep, so z and e keep a fixed ratio and the sweep fixes only a z - gx e: the columns of the regression have singular values 0.006 to 0.015 of each other (0.010 for the receiver built before, whose split happened to come out positive, and 0.07 to 0.11 for the buffer loop). An operating point at tt, 25 C balanced x2's currents with a = 1.04 and gx = 3.33 once the split tails' output conductance was counted. Where the two columns are closer than 0.02, the bench now keeps the DC line a = a0 + k gx and takes gx from the AC fits, at the grid point (0 to 8) whose worse residual over the stage's modes is smallest. The second stage came out at gx 2.0, 0.75 and 6.0 at tt, ss and ff with 0.65 to 3.27% residual, every time constant within the fit limit. Two pytest cases cover the deferred split and the pick on known responses. The AC fits of this stage then drove its loop-node time constant tau_x towards zero (1e-119 s and exact zeros), which the parameter reader refuses, and the model's loop stepper, which takes substeps against the loop's fastest rate, would need hundreds a step: a CI run with tau_x held at 1e-14 s spent more than 12 minutes in one training at tt and ff against about 40 s. Where tau_x fits under 2 ps the fit is now made again with tau_x held at 2 ps or more. The residuals rise from 0.49 to 3.28% to 1.24 to 3.53% (tt, ss and ff, both modes), and a training at tt on those entries took 67 s.
