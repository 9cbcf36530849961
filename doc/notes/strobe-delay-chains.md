# Strobe delay chains

## Design

Both delay lines are chains of slvt inverters (2-fin NMOS, 3-fin PMOS) with switched loads. A load is a pair of lvt MOS gates (NMOS to vss, PMOS to vdd), reached through a transmission gate on the code bit. The gate pair keeps its capacitance nearly flat over the swing, and because it is gate capacitance it tracks the chain's own load over process. With ideal capacitors the step at ff, -40 C would be about 0.61 of the typical one (cap_scale 0.85 against faster devices); with gate loads it is about 0.82, so one design meets both the typical quarter-UI step and the fast-corner span.

delay_quarter has 16 inverters. Stages 1 to 8 carry q2, 9 to 12 carry q1 and 13 to 14 carry q0, one 26-fin pair (28 for q0) on each. Every bit sits on an even number of adjacent stages, so the extra delay of the rising and falling edges cancels in pairs.

delay_deskew has six loaded stages, two unloaded inverters and a complementary driver. code5 and code4 are spread over all six stages, code3 and code2 sit on stages 5 and 6, code1 is a bare 1-fin switch on stages 5 and 6, and code0 a bare switch on stage 6. The bare switches carry no gate load, only their own channel and the 0.15 fF wire of the switched net, which gives about 1 ps a stage at typical. The weights are redundant (close to 1, 2, 4, 9, 18 and 40 LSB at typical), so every MSB step stays positive by about 1 LSB or more over the corners. Each idle switched net is held at vss by a 1-fin NMOS. The driver splits the restored strobe into an inverter (clk_mid) and an always-on 2-fin pass gate (clkb_mid) and drives 8 fF on each output through 7-fin NMOS and 9-fin PMOS inverters.

| Cell | Port | Level |
|---|---|---|
| delay_quarter | in, out | CMOS, same polarity |
| delay_quarter | q2, q1, q0 | static CMOS, binary, change only while the gate is closed |
| delay_deskew | in | CMOS |
| delay_deskew | clk, clkb | CMOS, clk in phase with in, clkb its complement, 8 fF each assumed |
| delay_deskew | code5 to code0 | static CMOS, binary |

## Results (schematic)

delay_quarter, from a 2-fin inverter driving `in` to `out` loaded by a 2-fin inverter, 5 GHz (scratch testbench):

| Corner | q = 0 (ps) | Steps q 0 to 7 (ps) | q = 7 (ps) |
|---|---|---|---|
| tt, 25 C | 53.3 | 23.2 24.5 26.5 24.4 23.2 27.7 26.5 | 229.2 |
| ss, 125 C | 72.8 | 29.2 31.3 33.4 31.1 29.3 35.5 33.4 | 296.1 |
| ss, -40 C | 61.9 | 24.2 25.8 27.8 25.7 24.2 29.2 27.8 | 246.5 |
| ff, -40 C | 41.0 | 19.4 20.3 22.1 20.3 19.4 23.0 22.1 | 187.7 |
| ff, 125 C | 48.1 | 23.4 24.7 26.7 24.7 23.4 27.9 26.7 | 225.7 |

The rising and falling edges differ by at most 2.4 ps at any setting. At ff, -40 C the eight settings span 146.7 ps, more than one UI plus the largest step.


delay_deskew on its testbench (bench/deskew.sp, 5 GHz through an inverter, 8 fF on clk and clkb, all 64 codes). The step and range figures take the worse of the two clk edges, and the skew is the largest clk to clkb crossing difference on either edge over all codes.

| Corner | Code 0 (ps) | step_max_ps | range_ps | Smallest step (ps) | Skew (ps) |
|---|---|---|---|---|---|
| tt, 25 C | 51.1 | 3.68 | 84.7 | 0.70 | 0.93 |
| ss, 125 C | 71.9 | 3.55 | 108.7 | 0.79 | 1.47 |
| ss, -40 C | 60.2 | 2.17 | 92.1 | 0.37 | 0.24 |
| ff, -40 C | 38.2 | 4.03 | 69.3 | 0.61 | 0.89 |
| ff, 125 C | 45.2 | 5.39 | 82.0 | 0.78 | 1.56 |

The specification's rows (largest step at most 6 ps at ss, monotonic range at least 50 ps at ff) hold at both temperatures. The range also covers half the largest quarter-UI step plus 10 ps either way at every corner run (55.5 ps needed at ss, 125 C, 43 ps at ff, -40 C). The largest steps are the code5 and code4 transitions at the fast corner, where the gate loads are heaviest against the switches and wires of the small bits.

## Failures met

delay_quarter with equal 2-fin NMOS and PMOS at ss, 125 C (scratch testbench, 28-fin loads) delayed the rising edge 17 ps less than the falling edge at q = 7. Pairing the stages did not cancel it, because the PMOS is weaker there and each loaded stage hands the next one unequal slews. A 3-fin PMOS brought the difference under 2 ps at tt, ss and ff.

delay_deskew with a 1-fin gate pair behind each LSB switch gave a 1.8 ps LSB at typical, because the switched net's own wire and the switch add about as much as the gate pair. Varactors on the code lines (MOS gates on the chain node with their sources and drains on code_n and code_p) gave a fine LSB, but at ss, -40 C the operating point failed at five of the 64 codes (codes 12, 14, 15, 26, 38, deskew bench) after gmin and source stepping, also with the sparse solver, and the varactors were the part whose removal cured it. The two LSBs are now bare 1-fin switches with no gate load, about 1 ps each at typical, and every code converges at that corner.

With the driver hung directly on the last loaded stage, clk rose 10 ps later than it fell at ss, 125 C with code 63. The slow edge of the loaded stage met the driver's unequal input thresholds. Two unloaded inverters in front of the driver reduced it to 2 ps, at a cost of about 6 ps of fixed delay.

A 2-fin cross-coupled pair between clk_mid and clkb_mid was strong enough to hold its state against the pass gate, and at ss, 125 C, code 63 the edges were lost. A 1-fin pair worked but left the operating point hard to find, so the pair was dropped and the crossing is set by sizing alone (2-fin pass gate, 4-fin PMOS on the clk side).

With bare LSB switches the operating point still stalled at ss, -40 C. For code 15 the transient after a completed gmin stepping ran for more than ten minutes without progress (scratch copy of the deskew bench). The singular-matrix warnings point at internal nodes of the MOS gate loads (drain, source and bulk on one rail), which then have almost no DC path. `.options rshunt=1e12` in the testbench settles every code in a few seconds and adds 1 pA per volt to each node. Every deck that holds these cells, the lane included, needs the option. Holding the idle switched nets at vss (1-fin NMOS on code_n) is kept, so no net of the cells floats.

At ss, -40 C the step from code 31 to 32 came out at -0.4 ps with code5 at 11 and 12 fins, while it was +1.3 ps at typical. The gate loads shrink at the slow corner against the wire and switch capacitance of the small bits. code5 now has 12 and 13 fins a stage.

## Whole path

bench/strobe_tb.sp drives the gate through 40 ohm at 0.45 V common mode and 300 mV peak-to-peak differential with a preamble toggle, an 8-cycle burst, one postamble cycle and a stop, and prints the delay from the input crossing to the rising edge of clk. At tt, 25 C:

| Setting | Delay (ps) |
|---|---|
| q 0 to 7, code 0 | 135.2 158.4 182.8 209.3 233.9 257.1 284.7 311.2 |
| code 0, 16, 32, 48, 63, q 0 | 135.2 155.1 178.2 200.8 221.0 |

All ten input cycles reach clk whole and none after gate_en falls. With the gate_en edge swept over a low phase of the burst (eight places each for the rising and the falling edge, five of them within 40 ps of the closing edge), clk showed either a whole pulse or none. The fixed part (135 ps) is longer than the 90 ps of the plan, because the quarter chain needs 16 inverters to keep its per-stage load within a clean 5 GHz swing at ss and the deskew needs six loaded stages, two restoring inverters and the driver.
