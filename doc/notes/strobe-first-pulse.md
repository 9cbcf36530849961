# First strobe pulses after an idle line

## Failure

The lane at ss with the codes trained on the buffer-loop model (DQ VREF 31, DQS VREF 36, quarter 4, deskew 28) read bit 0 of the first burst wrong: 1 error in 128 bits. Every earlier lane at ss, with DQS VREF 34 and 35, had read all 128.

## Cause

The lane was rerun to 5.6 ns with the strobe path's nodes saved (transistors, same deck). The bench DRAM's toggling preamble starts after a long idle low, and on the long channel the first toggles ride on a baseline that is still rising, so their high phases at the pad, above DQS VREF 36, last 12, 59, 74 and 82 ps. The DQS receiver widens them to 57, 75, 83 and 88 ps, and strobe_gate passes them unchanged. The quarter line at q = 4 and the deskew line then shorten every high phase, by about 10 ps in steady state but by far more when it is short: the first two pulses vanish, and the third (83 ps) leaves the quarter line as 54 ps and reaches clk as 16 ps. With a strobe lag of 4.45 UI that third pulse is the one that samples bit 0.

The same run with DQS VREF 33 gave 20 ps for the second preamble pulse and 75 ps for the third at clk, and with 31 every pulse at clk was at least 71 ps wide.

The model did not see this. Its strobe path was one delay for both edges, so the duty trim balanced the even and odd windows as if the lines kept the high phase, and at ss it settled on 36.

## Fix

bench/strobe_delays.sp now measures the falling edge as well, and the model gives falling crossings their own quarter and deskew delays (quarter_fall_s, deskew_fall_s). At ss the path shortens a 100 ps high phase by 4.5 ps at q = 4 and deskew code 0, and by up to 3 ps more at the higher deskew codes, and training on the new snapshot gives DQS VREF 33 at ss, 28 at tt and 22 at ff.

The next lane at ss (DQ VREF 31, DQS VREF 33, deskew 28) again counted one error, this time on an idle bit ahead of bit 0: the second preamble pulse reached clk as 20 ps and clocked the even sampler into a wrong decision. The lane raised gate_en in the static part of the preamble, so every toggling cycle passed the gate, while the read logic expects the gate to open before the third toggling cycle and frames each burst on the last two. The lane now raises gate_en where the logic expects it (a strobe latency of the model after the DRAM, half a UI into the low phase before the third cycle), and the first two cycles stay outside the gate. The lane at ss with the same codes then read all 128 bits with no error (signoff sim of the lane bench).

This moves the trim and the gate, not the cause. High phases under about 85 ps still shrink steeply in the lines at ss, and the first pulse after an idle line is the shortest, so it stays open in signoff/pending as strobe_first_pulse. A line whose stages keep a 50 ps pulse at ss, or a receiver that recovers faster from its idle overdrive, would close it.

## Delay measurement

bench/strobe_delays.sp drives the strobe path with four DQS cycles at 5 GHz from 0.4 ns and then holds the line low, in a 1.7 ns transient. Each rising and falling delay runs from the last input crossing to the last clk crossing at half the supply, which makes it the fourth cycle's delay however many of the earlier pulses the lines lose. The deck used to pair the third input edge with the third clk edge after the gate opened. In the first `make lane-wires` run, with doubled wire loads at ss and deskew code 63, the first pulse died in the deskew line (100 ps wide out of the quarter line, 43 ps at stage 6, block runs on the schematic). The third clk edge then came from the fourth input cycle, the rising delay read 644 ps against 444 ps, and the third falling clk edge fell after the end of the run.

The deck also takes the last edges at gated, xquarter.stage4, xquarter.stage8, xquarter.stage12, quarter and xdeskew.stage4. Every group of stages between two neighbouring nodes of this list, from the input to clk, must delay an edge by less than the 200 ps strobe period. A step of 0 or less, or of 200 ps or more, means that the last edges at its two ends come from different pulses, and the deck counts it in problems. The longest group delay in any setting is 116 ps at ss with the corner's own wire load and 133 ps with doubled wires (xdeskew.stage4 to clk at code 63, in the runs of the tables below). A run of the deck at q = 7 with doubled wires at ss (ngspice on a copy of the block-run deck), cut to 1.5 ns while the last pulse was still in the line, counted two problems (at quarter and clk), where the last edges alone would have given 354.8 ps in place of 554.5 ps.

The fourth cycle is settled. Runs of the old deck with the toggling kept up to 2 ns (ngspice on copies of the block-run deck at ss with doubled wires, schematic) give a rising delay of 449.8, 444.9, 444.0 and 443.9 ps over cycles 2 to 5 at code 63, where the first pulse is lost, and 557.6, 554.8, 554.6 and 554.6 ps at q = 7.

| Change from the third-edge deck, corner's own wire load (ps, schematic) | tt | ss | ff |
|---|---|---|---|
| largest change of a rising delay | 0.02 | 0.06 | 0.02 |
| largest change of a falling delay | 0.16 | 0.23 | 0.15 |

The figures compare the block runs of `signoff sim signoff/galena.toml model --corner CORNER` with the old deck and with the new one, on the same cells. The falling delays at q = 4 to 7 moved most, by 0.10 to 0.23 ps, because no rising edge follows the last falling edge into the quarter line. The fourth falling edge of an unbroken train at q = 7 with doubled wires comes 0.2 ps after the last one of the new deck. The model's eyes, margins and codes came out the same at all three corners.

| Strobe path delay at ss, rising / falling (ps, schematic) | 1x wires | 2x wires |
|---|---|---|
| q = 0, deskew 0 | 253.4 / 250.7 | 301.7 / 298.3 |
| q = 7, deskew 0 | 493.2 / 486.2 | 554.5 / 541.1 |
| deskew 48, q = 0 | 351.6 / 348.0 | 411.6 / 406.5 |
| deskew 63, q = 0 | 378.5 / 372.7 | 444.0 / 428.0 |

The 1x column is from the model bench at ss and the 2x column from the block runs of `make lane-wires`, both with the new deck. Every setting of the doubled-wire run passed the check, and its lane at ss read all 128 bits with no error (transistors).
