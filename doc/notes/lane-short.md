# Short-channel lane

The short-channel lane is the lane bench (bench/lane.py) run with `--channel short`, as the bench lane_short. It follows the long lane step for step: the block runs at the corner, the x16 training of the read logic on the model, and the whole lane on transistors from the bench DRAM to the demux outputs, with the model's eye for the same wire sequences and VREF code. DQ and its two neighbours go over channel_short and the strobe over channel_short_single (3.27 dB at 5 GHz). The DQ receiver's mode pin is tied low, so it reads in short mode. The DQS receiver stays in long mode, because lane_top ties its mode pin to the byte supply in every lane (design review TL2), and the model's strobe runs in long mode likewise.

| Setting | lane | lane_short |
|---|---|---|
| DQ and neighbours | channel_long | channel_short |
| DQS | channel_long_single | channel_short_single |
| DQ receiver mode pin | vdd_byte (long) | 0 (short) |
| DQS receiver mode pin | vdd_byte (long), in lane_top | vdd_byte (long), in lane_top |
| training and model eye | `--channel long --mode long` | `--channel short --mode short` |
| strobe latency for gate_en | `galena-model pulse --channel long` | `galena-model pulse --channel short` |
| start of the eye window | `galena-model pulse --channel long --mode long` | `galena-model pulse --channel short --mode short` |
| channel group delay at 5 GHz | 323 ps | 74 ps |

The group delays are v(far) over v(src) of the DQ line in the AC run of `signoff sim signoff/galena.toml channel --corner tt` (323.2 and 74.4 ps, and 323.6 and 74.5 ps for the single lines). The delay places the window of the energy a group delay after the DRAM's bit 0, where the bits cross the pad. The eye's window starts the model's DQ latency in the lane's mode after bit 0, where the model's own eye starts (design note Model against transistors: the buffer loop). The short lane's figures below were measured before that change, with the eye's window at the group delay. `wire_scale` is printed with the figures and gives the factor on the corner's wire load (1 in these runs).

## Gate placement

gate_en rises 4.5 UI ahead of bit 0 plus the model's strobe latency (DRAM edge to the receiver output's 50% point), on both channels. Before the transient the bench checks this against the timing that bench/dram.py writes (first_bit_s, ui_s, preamble_toggles): gate_en must rise inside the low phase before the third toggling preamble cycle, which lies 5 to 4 UIs ahead of bit 0 at the DRAM, shifted by the strobe latency. The latency must also exceed the channel's group delay, which catches a latency taken from the other channel. A timing file with a missing or unreadable entry, or fewer than three toggling cycles, fails the bench.

| Corner | tt | ss | ff |
|---|---|---|---|
| strobe latency, short channel (ps, model) | 122.8 | 131.9 | 116.4 |
| first clk high phase inside the gate (ps, transistors) | 97 | 93 | 95 |

On every corner the first clk pulse inside the gate is the third toggling cycle's. On the short channel the preamble pulses reach nearly full height from the first cycle on (221 mV at the DQS pad at ss against 234 mV for the fourth cycle), far above DQS VREF.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| PRBS7 errors (transistors) | 0 | 0 | 0 |
| bits compared (transistors) | 128 | 128 | 128 |
| eye height at the DQ receiver output (mV, differential, transistors) | 868.5 | 618.2 | 979.0 |
| eye width (UI, transistors) | 0.880 | 0.880 | 0.885 |
| eye height, same run in the model (mV) | 924.5 | 648.3 | 1019.8 |
| eye width, same run in the model (UI) | 0.899 | 0.900 | 0.905 |
| model against transistors, height / width (%) | 6.45 / 2.09 | 4.87 / 2.26 | 4.16 / 2.35 |
| energy per bit (pJ, transistors) | 0.277 | 0.285 | 0.287 |
| trained DQ VREF, DQS VREF, quarter-UI and deskew codes | 29, 28, 4, 31 | 32, 32, 3, 39 | 23, 24, 3, 31 |
| codes from the block runs alone (DQ VREF, quarter-UI, deskew) | 29, 1, 29 | 35, 1, 32 | 23, 4, 23 |
| strobe lag of the trained codes (ps) | 334.7 | 433.2 | 237.0 |
| training time at 625 MHz (us, model) | 85.31 | 85.31 | 133.74 |
| pad mean level (mV, block runs) | 121.7 | 132.4 | 110.6 |

Figures from `signoff sim signoff/galena.toml lane_short --corner CORNER` at each corner, with the three corners run side by side. The energy counts the same supplies and terminations as the long lane's. One run took 13.4 CPU minutes at tt, 5.5 of them in the block runs and most of the rest in the lane transient, and 15 minutes of wall time.

The pad mean and the block-run codes come from the block runs' DC run on the long channel. The short channel's lower DC resistance puts its pad mean about 2 mV higher (the model's pulse run gives a pad high level of 247.6 mV against 243.2 mV at tt), which is under one DAC step.

The transistor eye's window starts a group delay after bit 0, ahead of the receiver's own delay, so galena-meas names the idle bit ahead of bit 0 as the first UI of the transistor eye in both lanes, while the model's eye starts at bit 0. A window 26 to 76 ps later on the lane_short run at ss starts the transistor eye at bit 0 with exactly the same height and width. On the long lane at tt a window 50 to 100 ps later lowers the height by 0.9 mV and leaves the width unchanged (galena-meas eye rerun on the raw files).

## Doubled wire loads

`make lane-wires` runs the long lane at ss with GALENA_WIRE_SCALE=2, so every deck of the run, the block runs included, reads header_wires_2x.spice with cwire = 3e-16 in place of the corner's header. Its first run stopped in the block runs. With doubled wires the first strobe pulse after the gate opens died in the deskew line at code 63 (100 ps wide out of the quarter line, 76 ps at stage 5, 43 ps at stage 6, no clk pulse), and bench/strobe_delays.sp, which then paired the third input edge with the third clk edge, measured a delay one strobe cycle late (644 ps against about 444 ps). The deck now measures from the last input edges to the last clk edges of a four-cycle train and checks each stage group on the way (strobe first pulse note), and the run completes.

| Figure at ss (transistors, model where named) | 1x wires (lane) | 2x wires (make lane-wires) |
|---|---|---|
| PRBS7 errors / bits compared | 0 / 128 | 0 / 128 |
| eye height / width at the DQ receiver output | 378.3 mV / 0.712 UI | 399.0 mV / 0.720 UI |
| eye in the model, same run | 451.0 mV / 0.718 UI | 450.5 mV / 0.718 UI |
| model against transistors, height / width (%) | 19.2 / 0.8 | 12.9 / 0.2 |
| trained DQ VREF, DQS VREF, quarter-UI, deskew | 31, 33, 4, 28 | 31, 33, 2, 32 |
| strobe lag of the trained codes (ps) | 444.6 | 441.5 |
| energy per bit (pJ) | 0.271 | 0.274 |
| strobe path delay, q = 0 / q = 7 / deskew 63, rising (ps, block run) | 253.4 / 493.2 / 378.6 | 301.7 / 554.5 / 444.0 |

The doubled load slows the strobe path by 48 to 65 ps, and training takes it up with two quarter-UI codes less and four deskew codes more, for a lag within 3 ps of the 1x lane's. The DQ VREF codes do not move. The transistor eye opens by 20.7 mV. Comparing the two raw files, the pad waveforms agree to 0.03 mV and the difference at the receiver output is not a gain change but lies mostly in the 10 ps after each clk edge, where the samplers kick back, and clk itself comes 6 ps earlier on average. The cause was not pursued further.
