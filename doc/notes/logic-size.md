# Logic size and the half-cycle slot path

## Seen

The logic mapped to 84,459 ASAP7 cells with 11,266 flops on the count in the logic design notes, and the design review of the landed training (finding RM5) timed the slot's upper half from a rising-edge div4 flop through the bit-slip multiplexer into the FIFO on the falling edge, a 400 ps path that missed by 136 ps at SS with ideal clocks. The flow's run time grows with the cell count.

## Cause

The sequencer kept 50 run trackers for every sweep point's window (both phases, each phase, and the bytes), 48 copies of the timing-centre arithmetic and 64 run trackers for step 1, one for every bit and quarter setting. Every flop had an asynchronous reset, which ASAP7 offers only as DFFASRHQNx1, and the FIFOs held eight words with full flags. The 31-position slip multiplexer sat between the rising-edge slot flops and the falling-edge FIFO write.

## Fix

The trackers are eight edge slots a bit in a ring that turns on every cycle, with one update unit and two copies of the centre arithmetic, and step 1 keeps the first and last passing VREF code of every bit and quarter setting. The FIFOs hold four entries without a full flag, the checker uses the last read word as its history and keeps error counts of eight bits and a flag for ones, and only the flops that need it keep an asynchronous reset. A slip of 8 or more is taken one falling edge earlier, so the history holds 15 positions, and slots 2 and 3 go to the FIFO unslipped and are placed on the clk_ctl side. The count is now 25,330 cells with 5,339 flops, and on a buffered mapping the worst setup slack at SS is 517 ps on clk_ctl and 225 ps on div4 (logic design notes, Synthesis and timing).

## Met on the way

The first shared tracker wrote its slots through a variable part-select, for which Yosys built a shifter on every write: 667 generic cells a bit. Constant slot indices brought it to 325.

A ring that turned only during scans needed a hold multiplexer on every one of its 1104 flops, about 3300 cells. A ring that turns on every cycle needs none on its value bits, and the count fell from 27,397 to 25,710 cells.

With the slip multiplexer moved ahead of the rising-edge flops, the static select between those flops and the others still mapped to four or five gates ahead of the FIFO's write enable, and the buffered mapping left 129 to 157 ps of slack on div4 against the 200 ps margin. Slots 2 and 3 now reach the FIFO through its write enable alone (225 ps).

The trim candidate code, a product of the candidate and TRIM_STEP, and the scan arithmetic from the ring to the residual sums left 177 ps on clk_ctl. The candidate code is registered and every scanned bit's results are registered before they are used (487 ps). Taking the checker's history from read_data then put the error count on the FIFO's read path, and clk_ctl fell to 400 ps. What each word adds is now registered, and the counts follow one cycle after the read as they did before (517 ps).

## Second pass

The design review of the landed flow (finding RF3) asked for at most 18,000 cells in the flow's synthesis, because the detailed router's time follows the logic's size. This pass brought the flow's synthesis from 29,742 to 28,777 cells and the flops from 5,339 to 5,083. The row logic_cells holds the count and stands in signoff/pending.

| Change | Effect |
|---|---|
| Slots 2 and 3 are taken on the rising edge already in their word places (placed[k mod 4] holds the bit for word bit k at every slip), and the FIFO words are 16 bits | 256 FIFO flops and the controller side's slip selection gone; the half-cycle paths from those flops to the FIFO keep 96.6 to 125.1 ps of setup slack at the slow corner with the derate (flow bench, CI run of commit 860ef12) |
| The trim residual table is written in a block of its own, through a clear and a write enable | 449 cells fewer in a Yosys count of the sequencer alone, 121 in the flow's synthesis |
| ABC's area script in place of the speed script | 27,159 cells, but the netlist of larger cells took the detailed router 171 CPU minutes against 127 for the speed script's (with M2 and M3 held back in global routing in the second run), so it was not kept |

Tried and not kept, each on a Yosys count with ABC's area script: the kept codes written in a block of their own like the table (348 cells more in the sequencer), the checker's popcounts as an adder tree (the same count) and the calibration compare folded into the checker's recurrence gates (17 cells more a checker). The bulk is left where the first pass put it: the tracker ring (1,104 flops), the trained codes held three times (the sequencer's, the quiet-gated outputs and the override registers) and the sixteen PRBS checkers of 38 flops each, each about 430 cells.

## Third pass

Yosys and ABC map the same function to very different cell counts depending on how the RTL states its selections, so this pass rewrote the widest ones in the form that maps to one or two cells a bit. Ports and cycle behaviour are unchanged, and every logic case gives the same checks and figures as before. The savings in the table were counted with Yosys on this machine, outside the project, with the flow's ABC speed script and the slow-corner libraries: a lane's modules with the hierarchy kept, regs and seq each synthesised alone, and the whole logic flattened with the flow's own synthesis steps (a flat count). These counts move by tens of cells with unrelated changes, because the mapping shifts; the flow's figures are those of its own synthesis. The flow's synthesis went from 28,777 to 24,032 cells, with 5,275 flops (192 more, for the FIFO's one-hot read selects and write-entry copies and the checker's split counts).

| Change | Cells saved |
|---|---|
| Register reads: the low four address bits decoded once, and each region's entries combined as an and-or on that decode, ahead of the region case | 968 in a count of regs alone (3,541 to 2,573) |
| FIFO: the write entry repeated in a second register, so that the write and hold enables are independent and every stored bit maps to one AO22; reads through four one-hot select flops; the read pointer kept in Gray code; no reset on the synchroniser, whose input the write reset holds at zero for the two edges of every reset | 130 a lane (384 to 254) |
| Checker: each phase's count split into full adders either side of its register, the phase swap after the register, the counts added without an enable | 39 a lane |
| Deserialiser: the slip select as one of four sources on slip bits 1 and 0, then the half on bit 2 | 12 a lane |
| Code outputs: no reset of their own, because the sequencer, the override flag and quiet are reset on the first edge of reset and the reset synchroniser holds reset for a second edge, which loads the defaults | about 500 in a flat count |
| The head bit's window pair chosen by a case on the pair instead of a variable part-select | about 100 in a count of seq alone |

The deserialiser was checked against the old one by a Yosys SAT proof, the FIFO over 300,000 clk_ctl edges with unrelated clocks and a reset part-way through, and the checker over 400,000 random cycles, in scratch benches outside the project.

Tried and not kept: the odd-phase timing centre shared with the even one over three scan rounds (38 cells fewer in a count of seq alone, because the odd centre with its phase fixed is already small), and the tracker ring cleared at its head during a whole turn instead of at every position (133 cells fewer in a flat count, at the cost of 16 cycles at every sweep). The ring, the codes held three times and the sequencer's arithmetic are where the rest of the way to 18,000 lies.

The detailed router did not get cheaper with this pass: its first iteration took as long as before and more violations were left for the iterations after it (logic flow note, The smaller logic did not route faster). The premise of finding RF3, that the router's time follows the logic's size, holds only loosely here, so the cell row stands for the logic's scope and the router's cost needs its own cause.
