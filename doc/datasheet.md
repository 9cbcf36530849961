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
| eye height at the DQ receiver output (mV, differential, transistors) | 668.1 | 378.3 | 784.3 | at least 100 at ss |
| eye width at the DQ receiver output (UI, transistors) | 0.653 | 0.712 | 0.614 | at least 0.6 at ss |
| eye height, same run in the model (mV) | 687.2 | 451.0 | 736.8 | |
| eye width, same run in the model (UI) | 0.662 | 0.718 | 0.621 | |
| model against transistors, height (%) | 2.9 | 19.2 | 6.0 | at most 20 |
| model against transistors, width (%) | 1.4 | 0.8 | 1.2 | at most 20 |
| energy per bit (pJ) | 0.263 | 0.271 | 0.273 | at most 1.2 at tt |
| pad mean level (mV) | 121.7 | 132.4 | 110.6 | |
| trained DQ VREF, DQS VREF, quarter-UI and deskew codes | 25, 28, 5, 20 | 31, 33, 4, 28 | 20, 22, 4, 20 | |
| codes from the block runs alone (DQ VREF, quarter-UI, deskew) | 29, 1, 29 | 35, 1, 32 | 23, 4, 23 | |
| strobe lag of the trained codes (ps) | 343.4 | 444.6 | 247.1 | at most 450 |
| training time at 625 MHz (us) | 115.8 | 89.6 | 149.4 | |

Figures from `signoff sim signoff/galena.toml lane --corner CORNER` at each corner on this revision (transistors, and the model where named). The energy counts the DQ supply, the DQ termination's dissipation, and one eighth of the strobe path's supply and termination, over the 128 data bits at the pad. In the run at tt the block runs took 6.8 CPU minutes (5.5 of them in the strobe delay runs, which go in three parts side by side) and 3 minutes of wall time, the training 38 s and the lane transient 8.7 minutes, 12.3 minutes in all, on a machine shared with the other two lane runs.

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

The offset bench, the short-channel lane, the doubled wire loads, the OpenROAD flow and the planted faults are not built yet, so their rows have no figure. signoff/pending lists each with its reason, with the rows that are measured and unmet.
