# Read FIFO after a short reset

The write pointer's synchroniser in rd_fifo had no reset, on the argument that the write reset
holds wgray at zero for two clk_ctl edges. That holds only when the reset reaches wgray a setup
time ahead of the first clk_ctl edge after rst rises. A warm reset shorter than one clk_ctl
period whose clear reaches wgray after that edge left the old pointer in the first stage. The
second stage then took it after the release, ready rose, and the read pointer ran eight words
ahead of the write tags.

Both synchroniser stages now take the same asynchronous reset as wgray, which holds for any
reset width. The Icarus test bench/logic/fifo_reset_tb.sv gives the FIFO three words, a 200 ps
reset 300 ps ahead of a clk_ctl edge with the write reset a further 300 ps late, and four more
words. The unreset synchroniser took 10 words there, all wrong. The reset one takes the four
words once each.

The bench's control check could not fail for rearm. rearm falls in the evaluation that opens the
gate, before the new period's div4 edges are queued, so nothing was moving when the check ran.
The time from rearm's fall, or a reset's end, to the first div4 edge of the period is now
checked once those edges are queued, against 200 ps. The cases show about 650 ps. A scratch
build with rearm taken from its flop alone, which falls one clk_ctl edge later, failed
single_read on this check.
