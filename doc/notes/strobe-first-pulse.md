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
