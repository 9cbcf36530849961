# Lane bring-up

## Wrong slot order in the bit recovery

The first whole-lane run at tt (bench lane, codes vref 29, q 7, deskew 29) gave 36 errors in 127 bits although the eye at the receiver output was 746 mV and 0.835 UI. The bit recovery had been given a Gray order for the divider state (div4 div2 = 00, 01, 11, 10), while strobe_div counts in binary. Read again from the same waveforms with the binary order, the run had no error. The lane now passes the binary slot map, and reads the divider state 5 ps ahead of each strobe edge, because the divider moves 31 to 64 ps after a falling edge and the odd demux takes the state held through that edge.

## Divider state read too late at ff

The first run at ff (q 1, deskew 26) gave 29 errors with the divider state read 30 ps after each strobe edge. At ff and -40 C the divider moves 29 to 31 ps after a falling edge, so the odd bits were read against the next count. Read again from the same waveforms 5 ps ahead of each edge, the run had no error, and the clean-clone runs at every corner since have had none.

## Bit 0 with no strobe edge

The same run compared only 127 of the 128 data bits: the received run started at data bit 1. The code choice had put the sampling point about 350 ps after the data transitions (q 7). The preamble then gave two strobe edges ahead of bit 0, so a lag beyond two and a half UIs left bit 0 with no edge at all. This is the isolated-read case of the second design review seen at typical. The code choice was then held to a lag within two and a half UIs, and the next run (q 3, deskew 32, lag about 250 ps) compared all 128 bits with no error. That bound belonged to the preamble of the time. The read preamble now toggles for four cycles, and the lag is bounded at 4.5 UI (see First preamble pulses lost at ss, below).

## Cost of the strobe delay run

The lane's code choice first used bench/strobe_tb.sp, which also sweeps gate_en edges for runt pulses, and took 6 of the run's 15 CPU minutes at tt. bench/strobe_delays.sp measures only the thirteen delays that the choice needs, in 1.5 ns transients (1.7 ns since the last-edge measurement), and took about 1.7 minutes then.

## First preamble pulses lost at ss

The first lane runs with trained codes used a read preamble of two toggling strobe cycles. At ss the run compared only 124 of the 128 data bits, and at tt 127: the received run started at data bit 4 at ss and bit 1 at tt. Training had put the strobe 436 ps behind the data at ss (q 4, deskew 24) and 340 ps at tt, inside the 4.5 UI that two toggling cycles cover on paper. The DQS pad waveform at ss shows why they did not. After the long idle the long channel's pad sits at 0 V, and the first toggles reach only 136 and 157 mV against a DQS VREF of 132 mV (the strobe centring sets it near the pad's mean), so the receiver's output never gives the strobe gate a full pulse. The first deskewed clock edge came from the DQS edge of bit 0 itself. The model's strobe gate takes every zero crossing of the receiver output, so the logic's isolated-read case at ss passed on the model and missed nothing there.

The fixed part of the strobe path grew with the junction areas (253 ps at ss against 186), so no quarter-UI and deskew setting at ss has a lag under 2.5 UI, and the lane needs edges from at least the last two preamble cycles. The bench DRAM's read preamble now toggles for four strobe cycles after its static part, and the logic's bench sends the same preamble to the model. The gate still opens four UIs ahead of bit 0 in the logic's bench and in the static part in the lane, and the lag stays within 4.5 UI, so the last two toggling cycles carry the edges that bit 0 needs and the first two only bring the pad's mean up.
