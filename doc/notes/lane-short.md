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
| channel group delay at 5 GHz | 323 ps | 74 ps |

The group delays are v(far) over v(src) of the DQ line in the AC run of `signoff sim signoff/galena.toml channel --corner tt` (323.2 and 74.4 ps, and 323.6 and 74.5 ps for the single lines). The delay places the window of the eye and of the energy a group delay after the DRAM's bit 0. `wire_scale` is printed with the figures and gives the factor on the corner's wire load (1 in these runs).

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

`make lane-wires` runs the long lane at ss with GALENA_WIRE_SCALE=2, so every deck of the run, the block runs included, reads header_wires_2x.spice with cwire = 3e-16 in place of the corner's header. The run stopped in the block runs: bench/strobe_delays.sp printed no falling delay at quarter code 0 and deskew code 63 (problems = 1), so no parameters, training or lane followed.

The deck's deskew codes 48 and 63 were rerun at both wire loads with the deskew line's stage outputs written. With doubled wires the first strobe pulse after the gate opens leaves the quarter line 100 ps wide, shrinks to 76 ps at stage 5 and 43 ps at stage 6 of the deskew line, and gives no clk pulse. The later pulses reach stage 6 as 81 to 89 ps, and stage 6 swings no higher than 0.53 V at code 63. The bench measures the third clk edge after the gate opens, so with one pulse lost its rising delay came out one strobe cycle late (644 ps against about 444 ps), and the third falling edge lies past the end of the 1.5 ns transient. With the corner's own wire load the same pulse reaches clk as 82 ps. The settled delays at the other codes grew with the wire load.

| Strobe path delay at ss, rising (ps, schematic) | 1x wires | 2x wires |
|---|---|---|
| q = 0, deskew 0 | 253.4 | 301.7 |
| q = 7, deskew 0 | 493.2 | 554.8 |
| deskew 48, q = 0 | 351.6 | 411.6 |
| deskew 63, q = 0 | 378.6 | 644.0 (one cycle late) |

The 1x column is from the block runs of lane_short at ss and the 2x column from those of `make lane-wires`. The bench and the line are unchanged, so the doubled-wire lane has no figures yet. The lost pulse is the first-pulse loss of the strobe lines at ss made worse by the wire load.
