# galena-strobe datasheet

galena-strobe is the read path of one DQ bit of an LPDDR-style interface at 10 Gb/s with its forwarded strobe. The DQ and DQS pads are terminated to VSS by a segmented 40 ohm termination. Each pad drives a receiver that compares it with its own VREF from a 6-bit resistor-string DAC. The strobe is gated from the read latency, delayed by a quarter-UI line and a per-bit deskew line, and clocks two StrongARM samplers on its two edges. Each sampler feeds a 1:4 demux, so the block delivers eight bits every 800 ps to the logic, which completes the 1:16 word at 625 MHz.

The design is pre-layout. Every figure below names the run that made it and whether it comes from the schematic of one block, from the whole lane on transistors (the lane is also a schematic, with every block as transistors), or from the link model. None comes from an extracted layout.

## Operating conditions

| Corner | Models | Supply (V) | Temperature (C) | R and C scale | Wire load per net (fF) |
|---|---|---|---|---|---|
| tt | 7nm_TT | 0.700 | 25 | 1.00 | 0.15 |
| ss | 7nm_SS | 0.665 | 125 | 1.15 | 0.1725 |
| ff | 7nm_FF | 0.735 | -40 | 0.85 | 0.1275 |

Block benches also run at both ends of the temperature range (-40 and 125 C) at every corner. The crossed corners (slow devices cold, fast devices hot at the low supply, the passive spread against the devices) are in doc/notes/crossed-corners.md.

## Read interface

The bench DRAM stands for the memory. Its DQ and DQS drivers have a 40 ohm source, a 0.5 V open-circuit swing, 20 ps edges and a 200 fF pad, and the termination holds both lines low while they are idle.

| Phase | DQS | DQ |
|---|---|---|
| idle | low | low |
| read preamble, static part | low for at least one strobe cycle | low |
| read preamble, toggling part | four strobe cycles, high then low for one UI each | low |
| data | edge-aligned with DQ, rising at bit 0, BL16 (eight strobe cycles a burst) | one bit a UI |
| postamble | one more strobe cycle | low |

Reads up to two controller clocks apart keep DQS toggling between their bursts. After an idle period the long channel leaves the first toggling cycles short or too small to cross VREF at ss, so only the last two are counted on. The read logic expects gate_en to rise half a UI into the low phase before the third toggling cycle, as the strobe gate sees it, and frames each burst on the two preamble cycles after it. The read latency must place it there, because the logic has no read-gate training (signoff/pending). The transistor lane raises gate_en at the same place, a strobe latency of the model after the DRAM, so that the first two toggling cycles, which reach clk short or not at all at ss, stay outside the gate.

## Lane on transistors

The lane carries eight BL16 bursts (128 bits of PRBS7, one full period and one bit more) after the read preamble above. The bench DRAM drives DQ, DQS and two neighbours with their own seeded patterns through the long channel (10.25 dB at 5 GHz) into the pads. The DQ receiver is in long mode, and the DQS receiver's mode pin is tied to long in every lane. The lane bench first runs the block simulations that give the link model its parameters at the corner, trains the sixteen bits of an x16 interface on the model with the read logic in Verilator, and drives the transistor lane with the codes that the logic found for the lane's own bit. That bit carries no seeded skew or offset. The bits are read from the demux outputs, each slot in the middle of its own hold window, and compared in order with the bits sent. The eye is measured at the DQ receiver output from the first data bit, with the idle bits before it in the sent sequence, and the model's eye for exactly the same wire sequence and VREF code is measured with the same code.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | 0 |
| bits compared | 128 | 128 | 128 | at least 127 |
| eye height at the DQ receiver output (mV, differential, transistors) | 668.1 | 378.3 | 773.4 | at least 100 at ss |
| eye width at the DQ receiver output (UI, transistors) | 0.653 | 0.712 | 0.614 | at least 0.6 at ss |
| eye height, same run in the model (mV) | 687.2 | 451.0 | 730.6 | |
| eye width, same run in the model (UI) | 0.662 | 0.718 | 0.619 | |
| model against transistors, height (%) | 2.9 | 19.2 | 5.5 | at most 20 |
| model against transistors, width (%) | 1.4 | 0.8 | 0.8 | at most 20 |
| energy per bit (pJ) | 0.263 | 0.271 | 0.273 | at most 1.2 at tt |
| pad mean level (mV) | 121.7 | 132.4 | 110.6 | |
| trained DQ VREF, DQS VREF, quarter-UI and deskew codes | 25, 28, 5, 20 | 31, 33, 4, 28 | 19, 22, 4, 20 | |
| codes from the block runs alone (DQ VREF, quarter-UI, deskew) | 29, 1, 29 | 35, 1, 32 | 23, 4, 23 | |
| strobe lag of the trained codes (ps) | 343.4 | 444.6 | 247.1 | at most 450 |
| training time at 625 MHz (us) | 115.8 | 89.6 | 149.4 | |

Figures from the lane bench of `signoff run` at each corner on this revision (transistors, and the model where named). At ff the trained DQ VREF is one code lower than before the strobe delays were measured on the last edges (a change of at most 0.23 ps in the block runs' delays), which moved the eye height there from 784.3 to 773.4 mV. The energy counts the DQ supply, the DQ termination's dissipation, and one eighth of the strobe path's supply and termination, over the 128 data bits at the pad. In the run at tt the block runs took 6.8 CPU minutes (5.5 of them in the strobe delay runs, which go in three parts side by side) and 3 minutes of wall time, the training 38 s and the lane transient 8.7 minutes, 12.3 minutes in all, on a machine shared with the other two lane runs.

The model agrees with the transistors within 20% on height and width at every corner, with the neighbours' patterns of the lane's own bench DRAM added as crosstalk. The nearest is the height at ss (19.2%), where the model's lone one after the idle preamble still comes out about 0.04 V above the transistors' (model buffer loop note). The trained DQ VREF lies 3 to 4 codes below the block runs' choice (the code nearest the pad mean), because the last training step centres VREF on isolated reads, whose first bits follow an idle line.

The eyes at tt and ss are plotted in lane_eye_tt.png and lane_eye_ss.png, and the training at ss in training_trace_ss.png (code against dwell, pass and fail for each bit and phase). A run of 128 bits shows that the lane carries the pattern with its real edges and ISI. It proves no low error rate, because ngspice's devices are silent in a transient.

## Link model

The model follows the read path in circuit order at each corner, from parameters that the model bench takes from block simulations at that corner: the channels' Z-parameters and each neighbour's far-end crosstalk at the DQ pad, the pad impedance with the termination at code 8 and the receiver attached, the first Cherry-Hooper stage's response in both modes with a tanh fit of its DC transfer, the second Cherry-Hooper stage and the buffer as their feedback loops (static transfers from the DC sweep, time constants and gate-drain coupling fitted to the AC runs), its output noise from a .noise run, the sampler's offset, delay and aperture, the strobe path's rising and falling delays against code, and the DAC's levels (doc/notes/model-link.md, doc/notes/model-block-runs.md). Each eye is measured on a PRBS7 period sent after idle bits at the VREF code that gives the largest height.

| Figure (model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| long channel, long mode: eye height (mV) / width (UI) | 704.8 / 0.702 | 458.4 / 0.756 | 769.2 / 0.654 | at least 100 / 0.6 |
| short channel, short mode: eye height (mV) / width (UI) | 928.9 / 0.904 | 653.8 / 0.905 | 1023.8 / 0.910 | stretch, at least 100 / 0.6 |
| long channel read in short mode: eye height (mV) | 182.0 | 95.1 | 224.4 | stretch, printed |
| short channel read in long mode: eye height (mV) | 969.6 | 773.0 | 1048.1 | stretch, printed |
| timing margin at 1e-12 (UI) | -0.179 | -0.245 | -0.070 | stretch, at least 0.2 |
| assumed random jitter (ps rms) | 1 | 1 | 1 | |
| receiver output noise, 0.1 to 20 GHz (mV rms) | 67.2 | 50.4 | 69.6 | |
| sampler aperture (ps) | 10.0 | 14.5 | 7.0 | |

Figures from `signoff sim signoff/galena.toml model --corner CORNER` (the runs behind the committed snapshots in bench/logic/snapshot/). The margin is the bathtub's width at 1e-12 less the sampler aperture, 4 ps of duty error after trim and 6 ps of deskew quantisation and training error. The noise is referred to the input of the buffer loop's pair, so that the pair's limiting compresses it. The receiver's noise (about 8 mV rms at the pad) closes the margin at every corner (doc/notes/rx-noise.md): the bathtub reaches 1e-12 for 0.021 UI at tt and 0.100 UI at ff, and not at ss. The row is a stretch row. The bathtub at ss is plotted in bathtub_ss.png.

## Training logic

The read logic (rtl/, doc/notes/logic-design.md) trains sixteen bits at x16: strobe centring, VREF search, per-bit deskew, duty trim, VREF re-centre, word alignment and a last VREF re-centre on isolated reads, each step bounded by a time-out. Its bench closes the loops around the model in Verilator, with the lane's bit free of added impairments and the other fifteen with seeded skews and offsets.

| Figure | Value | Limit |
|---|---|---|
| cases run | 15 | at least 8 |
| failed checks | 0 | 0 |
| outputs unknown after reset (Icarus) | 0 of 521 | 0 |

Figures from `signoff sim signoff/galena.toml logic` on the committed snapshots (model). Every case passes: training on both channels in both modes, strobe absent (ends in the deskew time-out flag), VREF out of range, DQ absent, a 40 mV strobe offset, a duty error between codes, data one UI late, a single BL16 read, reads one and two clocks apart, the isolated read at ss with DQ 15 ps late, the registers and the PRBS checker. Each training case also reads isolated bursts with its codes moved by 3 deskew codes and by 2 VREF codes either way. The cases take about 6 CPU minutes.

## Blocks on their own benches (schematic)

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| return loss, 0.1 to 5 GHz, code 8 (dB) | 16.88 | 14.25 | 16.76 | at least 12 | bench/term_rl.sp |
| receiver DC gain, pad to sampler input (dB), -40 / 125 C | 18.74 / 13.38 | 18.01 / 12.96 | 19.40 / 13.63 | at least 12 | bench/rx_ac.sp |
| receiver response at 5 GHz, long mode (dB), -40 / 125 C | 9.49 / 6.04 | 9.64 / 5.66 | 7.40 / 5.23 | at least 5 | bench/rx_ac.sp |
| receiver response at 5 GHz, short mode (dB), -40 / 125 C | 0.58 / -0.08 | 0.86 / -0.03 | 0.36 / -0.11 | -3 to 1 | bench/rx_ac.sp |
| long-mode peak (GHz), -40 / 125 C | 5.26 / 4.80 | 4.37 / 3.99 | 6.47 / 5.90 | 4 to 6.5 | bench/rx_ac.sp |
| Cherry-Hooper compression at 125 mV (dB), -40 / 125 C | 0.42 / 0.80 | 0.47 / 0.76 | 0.46 / 0.88 | at most 1 | bench/rx_ac.sp |
| largest deskew step (ps), -40 / 125 C | | 3.03 / 4.77 | | at most 6 | bench/deskew.sp |
| monotonic deskew range (ps), -40 / 125 C | | | 67.8 / 78.6 | at least 50 | bench/deskew.sp |
| strobe path delay, q = 0 to 7 at deskew 0 (ps) | 183 to 373 | 253 to 493 | 138 to 295 | | bench/strobe_delays.sp |
| sampler offset sigma at its input, 20 seeds (mV) | 5.70 | 5.99 | 5.56 (-40 C) | | bench/sampler_offset.sp |
| sampler clock to q, 5 mV input (ps) | 48 | 69 | 34 | | bench/sampler_tb.sp |
| VREF DAC level at code 0 / 63 (mV) | 37.55 / 221.46 | 35.78 / 210.37 | 39.42 / 232.53 | at most 40 / at least 210 | bench/vref_dac_levels.sp |
| VREF DAC largest step (mV) | 2.92 | 2.78 | 3.07 | at most 3 (plan) | bench/vref_dac_levels.sp |

The receiver and deskew rows come from `signoff sim` of bench/rx_ac.sp and bench/deskew.sp at each corner and both temperature ends. The strobe path delays and the sampler figures come from plain ngspice runs of the named decks at each corner's own temperature (strobe delay chain note and sampler note). The receiver draws 2.48 mA at tt (1.74 mW) with its own bias. The long-mode peak misses its 4 GHz floor by 0.01 GHz at ss, 125 C (signoff/pending). The return loss and DAC rows are from the first revision's runs. term has not changed since, and vref_dac only by the junction areas of its switches, which do not move its DC levels.

## Short channel on transistors

The short-channel lane (bench lane_short, bench/lane.py with `--channel short`) runs the same flow on the short channel (3.27 dB at 5 GHz). DQ and its neighbours go over channel_short and DQS over channel_short_single. The DQ receiver is in short mode and the codes are trained on the model in short mode. The DQS receiver stays in long mode, as lane_top ties it in every lane.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | 0 (stretch) |
| bits compared | 128 | 128 | 128 | |
| eye height / width at the DQ receiver output (mV / UI, transistors) | 868.5 / 0.880 | 618.2 / 0.880 | 979.0 / 0.885 | |
| eye height / width, same run in the model (mV / UI) | 924.5 / 0.899 | 648.3 / 0.900 | 1019.8 / 0.905 | |
| model against transistors, height / width (%) | 6.5 / 2.1 | 4.9 / 2.3 | 4.2 / 2.4 | |
| energy per bit (pJ) | 0.277 | 0.285 | 0.287 | |
| trained DQ VREF, DQS VREF, quarter-UI and deskew codes | 29, 28, 4, 31 | 32, 32, 3, 39 | 23, 24, 3, 31 | |
| training time at 625 MHz (us, model) | 85.3 | 85.3 | 133.7 | |

Figures from `signoff sim signoff/galena.toml lane_short --corner CORNER` (transistors, and the model where named). One run takes 13.4 CPU minutes at tt. The gate opens before the third toggling preamble cycle on this channel too, and on every corner the first clk pulse inside the gate is the third cycle's, 93 to 97 ps high (short-channel lane note).

## Offset and mismatch (schematic)

Mismatch is a seeded threshold shift (DELVTRAND) on every transistor of the DQ receiver, its bias block and both samplers, 105 devices. Its sigma is A_VT over the root of the gate area, with A_VT = 1.2 mV um, a fin 70.5 nm wide (2 hfin + tfin) and L = 21 nm, so one fin has 31.2 mV and a device of n fins 31.2 mV over the root of n. Seeds 1 to 20 draw the shifts in netlist order. For each seed the offset bench (bench offset, bench/offset.py) holds the pad at the DRAM's mean level through 40 ohm with the termination at code 8, steps VREF around the receiver's zero at 0.5 mV a strobe cycle with both samplers clocked, and finds where each sampler's decision flips. The DQ's VREF code is trained to the DAC level nearest the middle of the two flips, with the DAC's own levels at the corner, and the residual of each sampler is referred to the pad. A known-answer run moves the receiver's zero by exactly the 10 mV given to its pad-side input device.

| Corner, temperature | Worst residual (mV) | Mean (mV) | Sigma (mV) | Receiver offset before training, sigma (mV) | Seeds beyond the DAC's span |
|---|---|---|---|---|---|
| tt, 25 C | 73.7 | -2.8 | 21.0 | 79.2 | 4 |
| tt, -40 C | 67.4 | -4.2 | 21.7 | 80.5 | 4 |
| tt, 125 C | 82.5 | -1.0 | 22.5 | 80.3 | 5 |
| ss, -40 C | 86.7 | -7.3 | 26.3 | 81.4 | 4 |
| ss, 125 C | 81.1 | -4.3 | 21.0 | 74.2 | 4 |
| ff, -40 C | 48.5 | 1.5 | 19.0 | 79.7 | 7 |
| ff, 125 C | 72.9 | 1.8 | 21.4 | 81.5 | 5 |

Figures from `signoff sim signoff/galena.toml offset --corner CORNER` at each corner, which runs the bench at the corner's own temperature and at -40 and 125 C. Mean and sigma are over the 40 sampler residuals of a run. The limit is 12 mV at every corner and temperature end, and the row is not met. Wherever training reaches the flip the residual is under 2.4 mV, and half the difference between the two samplers has a sigma of 1.9 to 4.0 mV at the pad. The receiver's own offset has a sigma of about 80 mV at the pad, mostly from its weak-inversion current sources behind a first stage with a DC gain of 0.44, so 4 to 7 seeds of 20 put the flip beyond the DAC's 40 to 210 mV and training stops at an end code. Five receiver changes were tried, and the best reaches 71.2 mV (receiver offset note). Each seed takes about 10 CPU seconds, a run about 3.5 CPU minutes.

## Doubled wire loads

No analog block is drawn, so the estimated wire load of every local net stands in for the layout. The doubled-wire bench (bench rx_wires, bench/rx_wires.py) drives the DQ path from the bench DRAM over the long channel into the termination, the DQ receiver in long mode and both clocked samplers, 144 bits of PRBS7, once with the corner's wire load and once with cwire doubled to 0.3 fF on every local net of every block in the path.

| Figure (schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| eye height at 1x / 2x wire load (mV) | 648.1 / 660.5 | 397.1 / 403.9 | 749.1 / 759.7 | at least 100 at 2x, ss (stretch) |
| eye width at 1x / 2x wire load (UI) | 0.663 / 0.670 | 0.694 / 0.698 | 0.619 / 0.624 | at least 0.6 at 2x, ss (stretch) |
| change from 1x to 2x, height (mV) / width (UI) | +12.3 / +0.007 | +6.8 / +0.005 | +10.7 / +0.005 | |

Figures from `signoff sim signoff/galena.toml rx_wires --corner CORNER`. Doubling the wire loads leaves the eye at the receiver output as it is within 2% on height and 1% on width, and slightly more open at every corner.

The whole lane was also run at ss with every wire load doubled, the block runs and the training included (`make lane-wires`, outside CI, transistors).

| Figure at ss | 1x (lane) | 2x (make lane-wires) |
|---|---|---|
| PRBS7 errors / bits compared | 0 / 128 | 0 / 128 |
| eye height / width at the DQ receiver output (transistors) | 378.3 mV / 0.712 UI | 399.0 mV / 0.720 UI |
| model against transistors, height / width (%) | 19.2 / 0.8 | 12.9 / 0.2 |
| trained DQ VREF, DQS VREF, quarter-UI and deskew codes | 31, 33, 4, 28 | 31, 33, 2, 32 |
| strobe lag of the trained codes (ps) | 444.6 | 441.5 |
| strobe path delay at q = 0, deskew 0 (ps, block run) | 253.4 | 301.7 |

The doubled load slows the strobe path by 48 to 65 ps over the quarter-UI and deskew settings. Training takes that up with two quarter-UI codes less and four deskew codes more, and the DQ and DQS VREF codes do not move.

## Devices

The blocks are sized from the gm/ID and FO4 tables in tables/ (doc/tables.md). The ss devices are slower at 125 C than at -40 C: the FO4 delay of an lvt inverter at ss is 5.89 ps at -40 C and 7.16 ps at 125 C, with no temperature inversion at 0.665 V. Below the zero-temperature-coefficient point (VGS near 0.45 V for nmos_lvt) the current at a fixed VGS rises with temperature, so biases held at a fixed VGS are weakest at ss and -40 C, which no lane corner covers and the block benches reach.

## Channels (bench parts)

| Figure | Value | Limit | Run |
|---|---|---|---|
| long channel loss at 5 GHz (dB) | 10.25 | 10 to 10.5 | bench channel |
| short channel loss at 5 GHz (dB) | 3.27 | 3 to 3.5 | bench channel |
| pulse against the inverse FFT of S21 (% of peak) | 0.08 | at most 5 | bench channel |
| far-end crosstalk from each neighbour, long (dB) | -30.1 | at least -35 | bench channel |

The loss and crosstalk are plotted in channel_loss.png. The channels are the project's own RLGC ladders, and no compliance with a standard is claimed.

## Not yet measured

The OpenROAD flow and the logic and layout faults are not built yet, so their rows have no figure. signoff/pending lists each with its reason, with the rows that are measured and unmet.
