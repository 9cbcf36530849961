# Deskew steps with junction areas

## Seen

Once every device carried junction areas from its fin count, the deskew bench missed the specification's step row at the slow corner. Sign-off (`signoff sim signoff/galena.toml deskew --corner ss`, 8 fF ideal loads) gave a largest step of 10.44 ps at 125 C and 7.05 ps at -40 C against 6 ps. With the real clock loads at ss, 125 C (scratch copy of bench/deskew.sp, codes 0 to 4, 7, 8, 15, 16, 31, 32, 47, 48 and 63) the steps were:

| Step | clk rising (ps) | clk falling (ps) |
|---|---|---|
| 15 to 16 | 4.8 | 5.7 |
| 31 to 32 | -0.9 | 1.7 |
| 47 to 48 | 5.6 | 11.7 |

## Cause

A drain junction adds about 31 aF a fin at 0 V (a single device in an AC run at tt, 25 C, 42 aF with the areas against 11 aF without), close to the 47 aF of a gate fin. Every switched net gained the junctions of its 3-fin transmission gate and its park device whatever its gate load, so the light code4 load grew by about 40% while code5 grew by a seventh, and code4 ended 2 to 3 LSB above the codes below it.

The second fault was in code3 and code2, which sat on stages 5 and 6 only. Their 15 LSB concentrated on two stages slowed the edges there, and with code5 on they delayed the falling clk edge about 6 ps more than the rising one (code 47, stage 6 already 7.8 ps apart). The same bit then weighed differently on the two edges, and no single weight held both edges' steps between 0 and 6 ps.

## Fix

code4 takes a 2-fin switch with 4 and 5 fins of load, so its switch junctions shrink with its load as they do for code5. code3 is spread over stages 3 to 6 behind 1-fin switches, which keeps the two edges within 2 ps of each other at the 47 to 48 step. code5 was trimmed to 14 and 13 fins to keep the mid-scale step under 1 LSB. The loads are now drain pairs, so each switched net carries junction and wire capacitance like the bare-switch LSBs. On its own that change moved the steps by less than 1.2 ps at ss, 125 C (scratch runs), and the weights and the spread of code3 made the fix. The results are in the strobe delay chain note.

The loads' latches also made the bench's operating point fail for some codes at ss and ff, -40 C ("timestep too small" after gmin and source stepping, codes 1 and 31 at ff, -40 C), even with their outputs set by `.ic`. bench/deskew.sp now starts every run from zero (`uic`) and measures the first edge, 300 ps after the power-up, and bench/strobe_delays.sp does the same.
