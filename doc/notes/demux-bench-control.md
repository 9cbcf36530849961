# Demux testbench: comparisons in the ngspice control language

## Seen

The first run of bench/demux_tb.sp at typical reported 89 wrong bits and 39 unread ones, while the waveforms showed every bit in its slot.

## Cause

In an ngspice .control block the characters `>` and `<` redirect output and input, as in a shell. A line such as `let got = val > half` wrote to a file named `half` and left `got` undefined.

## Fix

The checks use the operators `gt`, `lt` and `ne`. The unread test also allows for the few tens of microvolts below zero that a low output settles to, because a sentinel of 0 counted those reads as missing. The check was confirmed to fail when the even and odd outputs are swapped in the read rule.
