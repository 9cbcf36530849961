# Demux testbench: operating point at ss, −40 °C

## Seen

bench/demux_tb.sp at ss, −40 °C (±5 mV input) stopped before the transient with "Transient op failed, timestep too small" and "trouble with node clkd". Every bit then read as missing, so the check failed as it should. The same deck passed at tt, at ss, 125 °C and at ff, −40 °C.

## Cause

The deck holds about 40 bistable loops (two SR latches, the divider's flops, the select and slot latches), all balanced at the start. The operating point search has to pick a side for each of them, and at the slow, cold corner the gmin stepping did not converge.

## Fix

The transient starts from zero (`uic`). The supply is present from the first step, every latch settles to one side within a few picoseconds, and `open` does not rise until 300 ps. The sampler testbench has two StrongARM latches only and converges without this.
