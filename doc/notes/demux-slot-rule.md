# Demux slot rule and timing

## Design

Each sampler output goes to its own demux4. The even instance is clocked by clk and the odd instance by clkb, and both take div2 and div4 from the one strobe_div, which runs on clk. The divider counts on the falling edge of clk. Each demux4 takes the divider state into a select latch on the rising edge of its own clock and opens one of four slot latches while its own clock is high. A bit is therefore stored within half a strobe cycle of the edge that sampled it, and no later edge is needed to keep it.

Because the divider moves on the falling edge of clk, the even bit (clk rising) and the odd bit of the same strobe cycle (clk falling) see the same state and go to slots with the same number.

## Slot rule

Cycle k is the k-th rising edge of clk after `open` rises (k = 1, 2, ...), with the falling edge that follows it. The divider is held at state 0 until the first rising edge and counts on every falling edge after it.

| Output | Even bit of cycle k | Odd bit of cycle k | div4 div2 at the sampling edge |
|---|---|---|---|
| q0 | k mod 4 = 1 | k mod 4 = 1 | 0 0 |
| q1 | k mod 4 = 2 | k mod 4 = 2 | 0 1 |
| q2 | k mod 4 = 3 | k mod 4 = 3 | 1 0 |
| q3 | k mod 4 = 0 | k mod 4 = 0 | 1 1 |

For the even instance the levels in the last column hold for the whole high phase of clk after the edge. For the odd instance the divider moves on the same edge, so the levels in the table are the ones held through the edge, and the levels that settle after it (58 ps later at ss, 125 °C) are one count higher: q0 for 0 1, q1 for 1 0, q2 for 1 1 and q3 for 0 0.

With bit 0 the even bit of cycle 1, even q[j] carries bits 8m + 2j and odd q[j] carries bits 8m + 2j + 1, so the eight outputs in the order even q0, odd q0, even q1, odd q1, and so on, are eight consecutive bits.

## Hold windows

A slot changes during the high phase of its own clock after the edge that sampled its bit, and keeps that bit until the same phase four cycles later (800 ps). The outputs change at staggered times, so each slot is read in the middle of its own window. bench/demux_tb.sp reads every slot 150, 450 and 790 ps after its own sampling edge, and 450 ps is the middle of the window.

The word logic can take slots 0 and 1 on the falling edge of div4 and slots 2 and 3 on its rising edge. Either edge comes one divider delay after a falling edge of clk, 300 ps or more after the last of its four bits was written. The first of the four bits is overwritten one sampler and latch delay after the next rising edge of clk, so the logic has a hold margin of 100 ps plus the sampler delay less the divider delay, about 90 ps at every corner run.

## End of a burst

After the last data bit the strobe makes one postamble cycle and stops with clk low and clkb high. The postamble cycle is the first cycle of a new group of four, so its two samples (the idle line) are written into q0 of both instances. Outputs q1, q2 and q3 of both instances keep the last six bits of the burst indefinitely, and q0 keeps the postamble sample. The last group's q0 pair has already been held for its full window, and div4 fell on the last data cycle's falling edge. The last group's q2 and q3 get no later div4 rising edge and must be taken from the held outputs.

When `open` falls the divider is reset at once. The even select latch follows the reset state while clk is low, but no slot latch opens without a clock edge, so the outputs do not move.

## Timing limits

The odd instance takes the divider state on the rising edge of clkb, and the divider moves on the falling edge of clk. clkb must therefore rise before the divider output moves, which is 29 ps after the falling edge of clk at ff, −40 °C and 58 ps at ss, 125 °C. With clkb delayed against clk in bench/demux_tb.sp at ff, −40 °C (±5 mV), a lag of 25 ps passes and a lag of 40 ps puts 93 reads in the wrong slot. A lead of 25 ps passes, and a lag of 25 ps passes at ss, 125 °C. The clock driver should keep the skew between clk and clkb within ±15 ps.

A slot latch closes two gate delays after its own clock falls. The sampler must have resolved and q must have passed the latch by then. At ss, 125 °C a ±5 mV input reaches q 54 ps after the edge, well inside the 100 ps high phase, but a smaller input takes longer and is stored as whatever q shows when the latch closes.

## Clock loads

Measured in bench/demux_tb.sp as the charge drawn through one rising edge, divided by the supply.

| Pin | Load | tt, 25 °C | ss, 125 °C | ff, −40 °C |
|---|---|---|---|---|
| clk | sampler (even) | 1.72 fF | 1.52 fF | 2.03 fF |
| clk | strobe_div | 0.36 fF | 0.32 fF | 0.42 fF |
| clk | demux4 (even) | 0.24 fF | 0.21 fF | 0.28 fF |
| clkb | sampler (odd) | 1.72 fF | 1.52 fF | 2.03 fF |
| clkb | demux4 (odd) | 0.24 fF | 0.21 fF | 0.28 fF |

clk carries 2.3 fF and clkb 2.0 fF at typical, plus wire. With 64-fin input pairs each sampler adds about 1 fF more.

## Results

bench/demux_tb.sp drives both samplers from one 40 ohm source per side at a 0.45 V common mode with 128 bits of PRBS7 (eight BL16 bursts), one postamble cycle and the strobe stopped low. Every bit is read in its slot 150, 450 and 790 ps after its own sampling edge, and the eight outputs are read again after `open` has fallen. All figures are from the schematic.

| Corner | Input | Wrong reads (of 384) | Held outputs wrong (of 8) | clk rise, 20 to 80% | div2 after clk falls | Supply power |
|---|---|---|---|---|---|---|
| tt, 25 °C | ±5 mV | 0 | 0 | 11 ps | 40 ps | 78 µW |
| tt, 25 °C | ±150 mV | 0 | 0 | 11 ps | 40 ps | 76 µW |
| ss, 125 °C | ±5 mV | 0 | 0 | 16 ps | 58 ps | 71 µW |
| ss, 125 °C | ±150 mV | 0 | 0 | 16 ps | 58 ps | 69 µW |
| ss, −40 °C | ±5 mV | 0 | 0 | 11 ps | 49 ps | 64 µW |
| ss, −40 °C | ±150 mV | 0 | 0 | 11 ps | 49 ps | 64 µW |
| ff, −40 °C | ±5 mV | 0 | 0 | 9 ps | 29 ps | 91 µW |
| ff, −40 °C | ±150 mV | 0 | 0 | 9 ps | 29 ps | 90 µW |
| ff, 125 °C | ±5 mV | 0 | 0 | 11 ps | 34 ps | 103 µW |

The supply power includes the testbench's clock and `open` drivers. The table above predates the junction areas and the 80-fin sampler.

With junction areas on every device and the 80-fin sampler (40-fin tail), bench/demux_tb.sp at ±5 mV, run with plain ngspice on copies under /tmp/strobe/ at each corner's models, supply, temperature and scales, gave:

| Corner | Wrong reads (of 384) | Held outputs wrong (of 8) | clk rise, 20 to 80% | div2 after clk falls | Sampler clk pin | Supply power |
|---|---|---|---|---|---|---|
| tt, -40 °C | 0 | 0 | 15 ps | 46 ps | 3.13 fF | 167 µW |
| tt, 125 °C | 0 | 0 | 20 ps | 54 ps | 3.14 fF | 184 µW |
| ss, -40 °C | 0 | 0 | 17 ps | 62 ps | 2.62 fF | 143 µW |
| ss, 125 °C | 0 | 0 | 24 ps | 72 ps | 2.52 fF | 157 µW |
| ff, -40 °C | 0 | 0 | 13 ps | 36 ps | 3.79 fF | 197 µW |
| ff, 125 °C | 0 | 0 | 18 ps | 42 ps | 3.83 fF | 219 µW |

The divider's clk pin is 0.30 to 0.42 fF and each demux's 0.20 to 0.28 fF over these runs. The clock drivers of the testbench (4-fin lvt) were sized for the 16-fin sampler, so the clk edges are slower than in the lane, where delay_deskew drives clk through 7-fin and 9-fin slvt devices.
