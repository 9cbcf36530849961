# Strobe delay chains

## Design

Both delay lines are chains of slvt inverters (2-fin NMOS, 3-fin PMOS) with switched loads. A load is a pair of lvt MOS gates (NMOS to vss, PMOS to vdd), reached through a transmission gate on the code bit. The gate pair keeps its capacitance nearly flat over the swing, and because it is gate capacitance it tracks the chain's own load over process. With ideal capacitors the step at ff, -40 C would be about 0.61 of the typical one (cap_scale 0.85 against faster devices); with gate loads it is about 0.82, so one design meets both the typical quarter-UI step and the fast-corner span.

delay_quarter has 16 inverters. Stages 1 to 8 carry q2, 9 to 12 carry q1 and 13 to 14 carry q0, one 26-fin pair (28 for q0) on each. Every bit sits on an even number of adjacent stages, so the extra delay of the rising and falling edges cancels in pairs.

delay_deskew has six loaded stages, two unloaded inverters and a complementary driver. code5 and code4 are spread over all six stages, code3 and code2 sit on stages 5 and 6, code1 is a bare 1-fin switch on stages 5 and 6, and code0 a bare switch on stage 6. The bare switches carry no gate load, only their own channel and the 0.15 fF wire of the switched net, which gives about 1 ps a stage at typical. The weights are redundant (close to 1, 2, 4, 9, 18 and 37 LSB), so every MSB step stays positive by about 1 LSB or more. Each idle switched net is held at vss by a 1-fin NMOS. The driver splits the restored strobe into an inverter (clk_mid) and an always-on 2-fin pass gate (clkb_mid) and drives 8 fF on each output through 7-fin NMOS and 9-fin PMOS inverters.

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
| tt, 25 C | 53.3 | 23.1 24.4 26.4 24.3 23.1 27.5 26.4 | 228.6 |
| ff, -40 C | 41.0 | 19.4 20.3 22.1 20.2 19.4 22.9 22.1 | 187.2 |

With equal steps of 26 fins the fast corner gave steps of 18.3 to 24.0 ps and the slow corner (ss, 125 C) 27.7 to 36.8 ps.

## Failures met

delay_quarter with equal 2-fin NMOS and PMOS at ss, 125 C (scratch testbench, 28-fin loads) delayed the rising edge 17 ps less than the falling edge at q = 7. Pairing the stages did not cancel it, because the PMOS is weaker there and each loaded stage hands the next one unequal slews. A 3-fin PMOS brought the difference under 2 ps at tt, ss and ff.

delay_deskew with a 1-fin gate pair behind each LSB switch gave a 1.8 ps LSB at typical, because the switched net's own wire and the switch add about as much as the gate pair. Varactors on the code lines (MOS gates on the chain node with their sources and drains on code_n and code_p) gave a fine LSB, but at ss, -40 C the operating point failed at five of the 64 codes (codes 12, 14, 15, 26, 38, deskew bench) after gmin and source stepping, also with the sparse solver, and the varactors were the part whose removal cured it. The two LSBs are now bare 1-fin switches with no gate load, about 1 ps each at typical, and every code converges at that corner.

With the driver hung directly on the last loaded stage, clk rose 10 ps later than it fell at ss, 125 C with code 63. The slow edge of the loaded stage met the driver's unequal input thresholds. Two unloaded inverters in front of the driver reduced it to 2 ps, at a cost of about 6 ps of fixed delay.

A 2-fin cross-coupled pair between clk_mid and clkb_mid was strong enough to hold its state against the pass gate, and at ss, 125 C, code 63 the edges were lost. A 1-fin pair worked but left the operating point hard to find, so the pair was dropped and the crossing is set by sizing alone (2-fin pass gate, 4-fin PMOS on the clk side).
