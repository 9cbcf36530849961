# galena-strobe datasheet

galena-strobe is the read path of one DQ bit of an LPDDR-style interface at 10 Gb/s with its forwarded strobe. The DQ and DQS pads are terminated to VSS by a segmented 40 ohm termination. Each pad drives a receiver that compares it with its own VREF from a 6-bit resistor-string DAC. The strobe is gated from the read latency, delayed by a quarter-UI line and a per-bit deskew line, and clocks two StrongARM samplers on its two edges. Each sampler feeds a 1:4 demux, so the block delivers eight bits every 800 ps to the logic, which completes the 1:16 word at 625 MHz.

The design is pre-layout. Every figure below names the run that made it and whether it comes from the schematic of one block or from the whole lane on transistors (the lane is also a schematic, with every block as transistors). No figure comes from the model yet, and none from an extracted layout.

## Operating conditions

| Corner | Models | Supply (V) | Temperature (C) | R and C scale | Wire load per net (fF) |
|---|---|---|---|---|---|
| tt | 7nm_TT | 0.700 | 25 | 1.00 | 0.15 |
| ss | 7nm_SS | 0.665 | 125 | 1.15 | 0.1725 |
| ff | 7nm_FF | 0.735 | -40 | 0.85 | 0.1275 |

Block benches also run at both ends of the temperature range (-40 and 125 C) at every corner.

## Lane on transistors

The lane carries eight BL16 bursts (128 bits of PRBS7, one full period and one bit more) after a static preamble with one toggle, and a postamble of one strobe cycle after which DQS stops. The bench DRAM drives DQ, DQS and two neighbours with their own seeded patterns through the long channel (10.25 dB at 5 GHz) into the pads. Both receivers are in long mode. The codes come from the lane's own block runs at the corner: the VREF code nearest the pad's mean level, and the quarter-UI and deskew codes that put the strobe mid-eye with at most two and a half UIs of lag (bench/strobe_delays.sp). The bits are read from the demux outputs, each slot in the middle of its own hold window, and compared in order with the bits sent. The eye is measured at the DQ receiver output.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | 0 |
| bits compared | 128 | 128 | 128 | at least 127 |
| eye height at the DQ receiver output (mV, differential) | 744.9 | 352.6 | 878.9 | at least 100 at ss |
| eye width at the DQ receiver output (UI) | 0.835 | 0.864 | 0.822 | at least 0.6 at ss |
| energy per bit (pJ) | 0.237 | 0.203 | 0.265 | at most 1.2 at tt |
| pad mean level (mV) | 121.7 | 132.4 | 110.6 | |
| VREF code | 29 | 35 | 23 | |
| quarter-UI code | 3 | 0 | 1 | |
| deskew code | 30 | 36 | 25 | |

Figures from bench lane in `signoff run signoff/galena.toml` on a clean clone, one run at each corner (transistors). The energy counts the DQ supply, the DQ termination's dissipation, and one eighth of the strobe path's supply and termination, over the 128 data bits at the pad. One lane run takes about 10.5 CPU minutes at tt, of which the two block runs for the codes take about 2.

The eyes at tt and ss are plotted in lane_eye_tt.png and lane_eye_ss.png. A run of 128 bits shows that the lane carries the pattern with its real edges and ISI. It proves no low error rate, because ngspice's devices are silent in a transient.

## Blocks on their own benches (schematic)

| Figure | tt | ss, 125 C | ff, -40 C | Limit | Run |
|---|---|---|---|---|---|
| return loss, 0.1 to 5 GHz, code 8 (dB) | 16.88 | 14.25 | 16.76 | at least 12 | bench/term_rl.sp |
| termination at code 8 (ohm) | 39.97 | 47.35 | 33.47 | | bench/term_rl.sp |
| receiver peaking at 5 GHz, long mode (dB) | 9.6 | 7.0 | 11.4 | at least 5 | bench/rx_ac.sp |
| receiver peaking at 5 GHz, short mode (dB) | -0.48 | -0.64 | -0.32 | -3 to 1 | bench/rx_ac.sp |
| receiver DC gain (dB) | 16.8 | 6.0 | 19.9 | | bench/rx_ac.sp |
| receiver output common mode (V) | 0.462 | 0.436 | 0.483 | | bench/rx_ac.sp |
| VREF DAC level at code 0 (mV) | 37.55 | 35.78 | 39.42 | at most 40 | bench/vref_dac_levels.sp |
| VREF DAC level at code 63 (mV) | 221.46 | 210.37 | 232.53 | at least 210 | bench/vref_dac_levels.sp |
| VREF DAC largest step (mV) | 2.92 | 2.78 | 3.07 | at most 3 | bench/vref_dac_levels.sp |
| sampler clock to q, 5 mV input (ps) | 37 | 54 | 26 | | bench/sampler_tb.sp |

The figures in this table come from runs of the named decks at each corner's own temperature while the blocks were designed. Sign-off reruns bench/term_rl.sp, bench/rx_ac.sp and bench/deskew.sp at both ends of the temperature range at every corner it needs; bench/vref_dac_levels.sp runs inside every lane run, and bench/sampler_tb.sp is not part of sign-off. The receiver rows at the other temperatures and corners are in the receiver's note, and the return loss at every corner and temperature is in signoff's table. The DAC's largest step misses 3 mV at ff by 0.07 mV: a supply-ratiometric string cannot hold both ends of the 40 to 210 mV span and a 3 mV step over the 0.665 to 0.735 V supply range (see the DAC note).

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

The link model, the training logic, the offset bench, the short-channel lane, the doubled wire loads, the OpenROAD flow and the planted faults are not built yet, so their rows have no figure. signoff/pending lists each with its reason.
