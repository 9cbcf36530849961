# Read logic

## Design

The read logic takes the sixteen DQ bits of an x16 interface from their demux outputs to 16-bit words on the controller clock, and trains every code of the read path. It is synthesisable SystemVerilog in rtl/ with galena_logic as its top. clk_ctl is the controller's free-running 625 MHz clock. Every bit also has its own strobe domain, clocked by the div4 output of its own strobe_div after its own deskew.

| Module | Clock | Function |
|---|---|---|
| rd_deser | div4 of its bit, both edges | the eight demux outputs to a slipped 16-bit word, with slots 2 and 3 taken on the rising edge already in their word places, burst framing |
| rd_fifo | div4 falling edge to clk_ctl | asynchronous FIFO, 4 entries of 16 bits, Gray write pointer with a two-flop synchroniser |
| rl_gate | clk_ctl | gate_en from the read latency, read slots, the framing re-arm, the quiet signal for code changes |
| prbs_gen, prbs_check | clk_ctl | PRBS7 generator, and per bit a self-synchronising checker with error counts and a ones flag for each phase, a word count and the dwell pass |
| seq, seq_track, seq_centre | clk_ctl | training sequencer, steps 0 to 6, its window tracker update unit and its timing centre arithmetic |
| regs | clk_ctl | register block |
| galena_logic | all | top: sixteen rd_deser, rd_fifo and prbs_check sets, the slot placement, the code outputs, the read slots |

| Port | Direction | Width | Use |
|---|---|---|---|
| clk_ctl | in | 1 | controller clock |
| rst | in | 1 | reset, asserted at once, released on clk_ctl |
| div4 | in | 16 | each bit's div4 |
| even, odd | in | 64 each | demux outputs, bit b's q[j] at 4b + j |
| host_read, host_calibrate | in | 1 each | a read from the controller while no training runs, and its kind |
| reg_address, reg_write_data, reg_write, reg_read_data | in, in, in, out | 8, 16, 1, 16 | register bus, written on clk_ctl, read combinationally |
| gate_en | out | 2 | to each byte's strobe_gate |
| read_command, read_calibrate | out | 1 each | read to the DRAM, and whether it asks for the calibration burst |
| vref_code, deskew_code | out | 96 each | six bits a DQ bit |
| dqs_vref_code, quarter_code | out | 12, 6 | six and three bits a byte |
| read_data, read_valid | out | 256, 16 | each bit's last word and a one-cycle valid for a read's word |
| prbs_word | out | 16 | generator word, stepped on every read command |
| train_busy, train_done, train_pass | out | 1 each | training state |

## Word path

### Slot capture and framing

rd_deser follows the demux slot rule (see the demux slot rule notes). On the rising edge of div4 it takes slots 2 and 3 of both demux instances, which then hold the previous group of four strobe cycles. On the falling edge it reads slots 0 and 1 live, appends the eight positions of the group in time order to its history, and counts the edge. A word is written on the third falling edge after the gate opens and on every second one after it.

The strobe after the gate opens carries two preamble cycles, eight cycles for every burst and one postamble cycle. The divider counts 8n + 3 cycles for n bursts, so it ends in state 3 with div4 high, and the reset that strobe_div applies when the gate closes pulls div4 low. That falling edge is the one that writes the last word of every burst. It takes slots 0 and 1 from the held demux outputs, which no later strobe edge disturbs. An isolated BL16 read therefore reaches clk_ctl about four clocks after its gate closes, without a later read.

The framing count is cleared by rearm from rl_gate. rearm rises half a clk_ctl cycle after gate_en falls, after the divider's reset edge, and falls as soon as gate_en rises again, in the static part of the next preamble. No div4 edge comes near either of its edges.

### Bit slip

A word is the sixteen positions that end slip positions before the newest one. With the gate opening four and a half UIs ahead of bit 0's strobe edge at the gate, in the low phase before the third of the four toggling preamble cycles, the first rising strobe edge it passes is 4 UI before bit 0, so a strobe lag of L UI from a DQS edge to its sampler clock puts bit 0 at position 4 - floor(L) of the burst, and the slip for aligned data is floor(L). A lag of up to 4.5 UI keeps bit 0 on the first preamble edge. During steps 0 to 4 the slip is held at 4, so every word of a read train but the first holds only data. Step 6 runs at the slip that step 5 found.

Every falling edge brings eight positions, so a slip of 8 or more is taken one falling edge earlier with 8 less: the word is then written on the second falling edge after the gate opens and on every second one after it. The history therefore holds 15 positions, and with the eight of the newest group every slip from 0 to 15 is deliverable for an isolated read. Slots 2 and 3 (positions 4 to 7) come from rising-edge flops and leave half a div4 cycle for the falling edge that writes the FIFO. The slip moves the four of them together, so they are taken already in their word places: the flop for word bit k holds bit k mod 4 of the group at every slip. Between these flops and the falling edge there is only the static choice of source of each word bit and the FIFO's write gate.

Word bit k comes from the even sampler when k + slip is even. The checkers split the phases by this rule, so their even and odd counts always belong to clk and clkb.

### FIFO, read slots and valid words

Each bit's rd_fifo is written on the falling edge of div4 and read on clk_ctl whenever it is not empty. It holds four entries and has no full flag. A word is written at most once a clk_ctl cycle (one BL16 burst). Its write pointer passes two synchroniser flops and the word is read on the third clk_ctl edge after the write, or the fourth when the write comes too close before the first, so within three cycles of the write either way, and an entry is free a cycle before the fourth write after it. The read pointer is therefore not synchronised back into the strobe domain.

Reads up to two clocks apart share one gate period, because the bench DRAM keeps DQS toggling through a one-burst gap, and the gap then yields a word of its own. rl_gate marks every open cycle but the postamble one as a slot and records whether a read was sent into it. The marks go into a 16-entry ring, each bit pops its own mark with each word, and only a read's word is loaded into read_data and raised on read_valid, so read_data holds the bit's last read word. A flush (sequencer or register) moves every read pointer to its write pointer while the logic is quiet.

### Read latency and codes

A read command is driven for one cycle and taken by the DRAM and by rl_gate on the next edge. gate_en rises READ_LATENCY edges after that edge and stays high for two cycles, the data cycle and the postamble, and windows of reads two clocks apart or closer merge. quiet is high when no read is in flight and the gate is closed. The code outputs are registers loaded from the sequencer, or from the override registers, only while quiet is high, so every code changes only with the gate closed.

## PRBS

prbs_gen is x^7 + x^6 + 1 from all ones, sixteen bits a step with bit 0 first. Every second bit of PRBS7 is PRBS7 again, so in the interleaved stream of a bit each position must equal the positions 14 and 12 earlier added. prbs_check tests the sixteen positions of every read word against the word before it (read_data), counts the failures of the even and the odd positions in their own phase's error count, and swaps the two with the slip's parity. An error at one bit of a phase therefore counts three times in that phase only (the bit and the two that use it). What a word adds is registered, and the counts follow one cycle after the read. After a clear the first two words of a PRBS dwell only fill the history, because the first word of a train at slip 4 holds preamble samples, and the first calibration word is skipped likewise. In a calibration dwell the even error count counts the words that differ from CAL_PATTERN.

A dwell passes for a bit and phase when at least MIN_WORDS words were compared, no error was counted, and a one was received in that phase. A stream that keeps the recurrence is PRBS7 or all zeros, so with no error a single one means PRBS7, whose share of ones over eight words lies near one half, and an undriven line, a stuck line or a VREF outside the swing fails. Calibration dwells pass when every compared word equals CAL_PATTERN.

## Training sequence

One dwell is run at every sweep point. The sequencer waits for quiet, lets the codes settle for four cycles, flushes the FIFOs and clears the checkers, issues DWELL_READS reads back to back (four cycles apart in step 6), and waits until every bit has all its words or DWELL_TIMEOUT cycles have passed. The DRAM starts its pattern again after an idle spell, so every dwell of a sweep carries the same bits.

| Step | Swept | Sweep points | Kept | Flag when nothing passes |
|---|---|---|---|---|
| 0 strobe centring | each byte's DQS VREF, 0 to 63 | 64 | midpoint of the codes where every bit of the byte got all its words | dqs_no_window |
| 1 VREF search | each bit's VREF, 0 to 62 in steps of 2, each code at quarter settings 2 to QUARTER_MAX - 2 in turn, deskew at 32 | 32 x 4 | the byte's quarter setting where most bits have a window and, among those, the narrowest is widest, and each bit's window centre there | vref_no_window |
| 2 per-bit deskew | deskew 0 to 63 at the quarter setting one below and one above, then two below and two above when an edge is still missing | 128 to 256 | each bit's centre of the common window of both phases | deskew_no_window, deskew_timeout when a dwell gets no word |
| 3 duty trim | the DQS VREF at step 0's code and TRIM_STEP, 2 TRIM_STEP codes either side, then one code apart around the best; at each code the four deskew sweeps of step 2 per phase | 320 to 1920 | the code with the smallest even-odd difference of window centres, and the deskew centres found there | trim_no_window, trim_residual when the residual exceeds TRIM_LIMIT |
| 4 VREF re-centre | each bit's VREF, 0 to 63, at its final timing | 64 | window centre | recentre_no_window |
| 5 word alignment | each bit's slip, 0 to 15, on the calibration burst | 16 | the first slip at which every word matches | align_fail, which ends training |
| 6 isolated VREF re-centre | each bit's VREF, 0 to 63, at its final timing and slip, on reads four cycles apart | 64 | window centre | recentre_no_window |

Steps 0 to 4 read trains, so every burst but the first follows data. A burst after an idle line starts from the termination's low level, and on the long channel read in short mode its first bits sit lower than any bit of a train. The VREF that step 4 centres on trains then leaves isolated reads about 6 mV of margin on one side only. Step 6 reads every burst after an idle line of its own (its own gate period, with the found slip), so that the kept VREF is the centre of the window that isolated reads leave. The DRAM's pattern carries on across reads that close, so the checkers see one PRBS stream.

A VREF, DQS VREF or slip window is kept as its first and last passing points, and its centre is their mean. A window that begins at the first point of its sweep or is still passing at the last is unresolved, and no centre is taken from it. Step 1 keeps one such window for every bit and quarter setting, and scores a setting by the number of bits with a window, then by the narrowest of them (last minus first, in points). A step whose window is unresolved keeps the code it had (after a start VREF 32, DQS VREF 32, quarter setting 3, deskew 32, slip 0) and sets its bit in UNRESOLVED, which is not a failure. A step in which nothing passes keeps its code and sets its no-window flag. Training continues after a no-window flag, so a VREF out of range ends with the no-window flags of steps 1, 2 and 4 set. A step-2 dwell in which some bit receives no word sets deskew_timeout and ends training at once, so a missing strobe ends there.

### Timing windows from several quarter settings

On the model a timing eye is about 80 ps wide at typical against a deskew range of 85 ps, so one deskew sweep rarely holds both edges. Steps 2 and 3 therefore take the left edge of a window from the sweep one quarter step early and the right edge from the sweep one quarter step late. Each is the run through an anchor code that maps near the chosen setting's mid-scale point (48 one step early, 16 one step late, a quarter step being about 18 deskew codes at every corner). Because the two sweeps sit symmetrically about the chosen setting, the centre in deskew codes at that setting is half the sum of the two edge codes, whatever the quarter step is. When an edge lies outside both near sweeps, the sweeps two steps away are run too (anchors 62 and 0). Mixed pairs need the quarter step in deskew codes, which the sequencer measures as the mean shift of every edge seen in two adjacent sweeps. Step 1 keeps the quarter setting between 2 and QUARTER_MAX - 2 so that all four sweeps exist.

### Duty trim

The residual is the magnitude of the mean even-minus-odd difference of the window centres over the bits of the byte where both are resolved, in sixteenths of a deskew code. A code counts only when at least four bits of the byte resolve both windows, and a bit that does not keeps its step-2 deskew. TRIM_LIMIT is set by the host to 4 ps in those units (the bench divides 4 ps by the model's mean deskew step). The coarse pass with a step of six codes covers about 35 mV of strobe offset either way, which step 0 cannot take out when its window runs off an end of the DAC, and the fine pass then settles on the smallest residual. Both passes are bounded, so the trim never oscillates. TRIM_RESIDUAL and the trim table hold what the fine pass measured. A byte whose fine pass resolves no code keeps the best coarse code (step 0's when the coarse pass resolved none either), because its deskew codes were taken there.

### Trackers

Every bit has eight edge slots of six bits with a hit and a found flag each. A VREF, DQS VREF or slip sweep uses slot 2p for the first and slot 2p + 1 for the last passing code of pair p (the quarter setting less 2 in step 1, 0 otherwise). A timing sweep uses slot 4 x phase + half for the edge of the run through the anchor: its start in halves 0 and 1, its last code in halves 2 and 3. The window of both phases is where the two phases' runs through an anchor overlap, so its edges are the larger start and the smaller last code, hit when both phases passed at the anchor and found when either run ended inside the sweep.

The slots of the sixteen bits sit in a ring that turns on every clk_ctl cycle, so that they need no hold multiplexer. A phase counter names the bit at position 0. After every dwell the sequencer spends sixteen cycles in an update state, in which one update unit at position 0 applies the dwell's pass results to each bit as it passes. After the last dwell of a sweep a scan reads every bit once at position 0, registers what it gives and acts on it in the next cycle: the centres of steps 0, 4, 5 and 6, the scores and then the window centres of step 1, and for steps 2 and 3 the quarter step, the residual and the deskew centres. Two copies of the centre arithmetic give the even and the odd centre of a bit in the same cycle.

### Step time-out

Every cycle of training counts against the step's limit, STEP_LIMIT x 16 cycles, and the count restarts at each new step. When it reaches the limit the sequencer sets step_timeout and goes to the finishing state, which clears busy, raises done and returns to idle, so the time-out acts once. STEP_LIMIT 0 times out on the first cycle of training, which then ends with step_timeout alone.

### Bounds

Every dwell is bounded by DWELL_TIMEOUT, every step by STEP_LIMIT x 16 cycles, and the number of dwells of every step is fixed. A full training takes about 1360 dwells and 77,000 to 105,000 cycles (124 to 168 us at 625 MHz) on the bench's training cases, depending on how many far sweeps are needed, and 129,000 cycles when every step runs to its end without a window. The update state adds sixteen cycles to every dwell.

## Synthesis and timing

Counted with Yosys 0.69 on the SS RVT NLDM libraries of ASAP7 (AO, INVBUF, OA, SIMPLE and SEQ 220123, unzipped) by `read_slang rtl/*.sv --top galena_logic; synth -top galena_logic; dfflibmap -liberty SEQ.lib; abc -liberty SIMPLE.lib -liberty AO.lib -liberty OA.lib -liberty INVBUF.lib -liberty SEQ.lib; stat`, the logic maps to 25,330 cells, of which 5,339 are flops (86 DFFASRHQNx1, 3,733 DFFHQx4 and 1,520 DFFLQx4). The same count gave 84,459 cells and 11,266 flops for the logic before the sequencer was rebuilt around its ring of trackers (see the logic size notes). With the hierarchy kept (read_slang --keep-hierarchy) the blocks come to 26,634 cells, because flattening lets ABC work across them.

| Block | Cells | Instances |
|---|---|---|
| seq with seq_track and seq_centre | 6,371 | 1 |
| galena_logic (code outputs, read words, slot placement, read slots) | 3,974 | 1 |
| regs | 2,007 | 1 |
| rd_fifo | 426 | 16 |
| prbs_check | 323 | 16 |
| rd_deser | 124 | 16 |
| rl_gate | 272 | 1 |
| prbs_gen | 42 | 1 |

Setup timing was checked in OpenSTA at SS with ideal clocks and no wires: clk_ctl at 1600 ps and each div4 at 800 ps, every clock asynchronous to every other, and no input or output delay. The count's netlist has no buffers, and its reset and state nets drive up to about 3,000 pins, so its worst slack is -5161 ps on clk_ctl and 121 ps on div4. Mapped again with ABC's buffering and sizing (`abc -D 1600 -constr` with a BUFx2 driver and a 3.898 fF load, and without the xp and x1p cells that the OpenROAD flow's ASAP7 platform does not use), the netlist has 27,695 cells and its worst setup slack is 517 ps on clk_ctl (32% of the period) and 225 ps on every div4 (28%). The half-cycle path from the rising-edge slot flops through the FIFO's write enable arrives 155 ps after the rising edge, with 380 ps required. Under the flow's constraints (flow/galena_logic.sdc, 480 ps outside the block at each end of the register bus) the same netlist leaves -0.4 to 63 ps on the combinational read from reg_address to reg_read_data, against 124 to 135 ps for the logic before these changes on the same mapping. In both the read takes five cells after the address decode, and the difference lies in the chains of buffers that ABC builds on the decoded address. The flow's own figures, with wires and clock trees, are in the flow notes.

## Clock-domain crossings

| Signal | From | To | Method |
|---|---|---|---|
| words | div4 falling edge of each bit | clk_ctl | rd_fifo, Gray write pointer, two-flop synchroniser; the entry read is at least two cycles old |
| rearm | clk_ctl (falling-edge flop and gate_en) | each bit's framing count | asynchronous clear, asserted half a cycle after the gate closes and released as it opens, away from every div4 edge (timing exception) |
| slip | clk_ctl code register | rd_deser | static while the gate is open and while its words are in the FIFO (timing exception) |
| rst | pad | every domain | asserted at once, released on clk_ctl while the gate is closed |
| gate_en | clk_ctl | strobe_gate | the gate changes state only while the strobe is low |

Only gate_en, read_command, read_calibrate, the reset synchroniser, the framing re-arm flop and the strobe-domain framing counts and write pointers have an asynchronous reset. The strobe domains do not run during reset, and the rest of clk_ctl is reset synchronously while the clock runs. The FIFO entries, the slot flops, the history and the tracker ring have no reset, because nothing is read from them before it is written.

## Register map

All registers are 16 bits. Pulses and addresses that are not in the table read as 0.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0 | 0 start (pulse), 1 override, 2 check (PRBS checkers on host reads), 3 flush (pulse), 4 clear counts (pulse) |
| 0x01 | STATUS | ro | 0 | 0 busy, 1 done, 2 pass, 6:4 step |
| 0x02 | FLAGS | ro | 0 | 0 dqs_no_window, 1 vref_no_window, 2 deskew_no_window, 3 deskew_timeout, 4 trim_no_window, 5 trim_residual, 6 recentre_no_window, 7 align_fail, 8 step_timeout |
| 0x03 | UNRESOLVED | ro | 0 | bit n: step n met an unresolved window and kept the code it had |
| 0x04 | READ_LATENCY | rw | 12 | 4:0, clamped to 2 to 30 |
| 0x05 | DWELL_READS | rw | 10 | 4:0 |
| 0x06 | MIN_WORDS | rw | 8 | 4:0 |
| 0x07 | DWELL_TIMEOUT | rw | 40 | 7:0, cycles after the last read of a dwell |
| 0x08 | STEP_LIMIT | rw | 0x4000 | 15:0, units of 16 cycles; 0 ends training at once with step_timeout |
| 0x09 | QUARTER_MAX | rw | 7 | 2:0 |
| 0x0a | TRIM_SPAN | rw | 2 | 1:0, candidates either side |
| 0x0b | TRIM_LIMIT | rw | 48 | 9:0, sixteenths of a deskew code |
| 0x0c | CAL_PATTERN | rw | 0x8e35 | the calibration burst, bit 0 first |
| 0x0d, 0x0e | TRIM_RESIDUAL0, 1 | ro | 0x3ff | 9:0, kept residual of each byte |
| 0x0f | TRIM_STEP | rw | 6 | 3:0, codes between coarse candidates |
| 0x10 + b | CODE | ro | | trained codes of bit b: 15:12 slip, 11:6 deskew, 5:0 VREF |
| 0x20 + b | OVERRIDE | rw | 0x0820 | same fields, used while CONTROL.override is set |
| 0x30 + B | BYTE_CODE | ro | | trained codes of byte B: 8:6 quarter setting, 5:0 DQS VREF |
| 0x32 + B | BYTE_OVERRIDE | rw | 0x0e0 | same fields |
| 0x40 + 2b + p | ERRORS | ro | 0 | 7:0, errors of bit b, phase p (0 even, 1 odd), saturating; in a calibration dwell the even count holds the words that differed |
| 0x60 + 2b + p | ONES | ro | 0 | 0: a one was received in bit b, phase p |
| 0x80 + b | WORDS | ro | 0 | 15:8 words received, 7:0 words compared (received less the warm-up words) |
| 0xa0 + 7B + k | TRIM_TABLE | ro | 0x3ff | residual of fine candidate k of byte B, 0x3ff when unresolved |

The calibration pattern has bit 0 and bit 15 set and sixteen distinct rotations, so no slip of an isolated or repeated burst matches it but the right one.

## Verilator bench

build/bin/galena-logic wraps the Verilated top in an event loop on a ps time axis. clk_ctl has a period of 1600 ps. The bench DRAM takes a read command on the clock edge after it is driven and sends bit 0 twelve clocks later, timed so that bit 0's strobe edge reaches the strobe gate 450 ps after the clock edge that raises gate_en. With READ_LATENCY 12 the gate therefore opens half a UI into the low phase before the third toggling preamble cycle as the gate sees it. The bench takes the strobe's flight (the model's DQS latency, DRAM edge to the 50% point of the receiver output's edge response, about 4 UI) off the DRAM's launch, which stands for a read latency set to the round trip. The logic has no read-gate training, so in a system the round trip must be known to within about half a UI. A read is a static low, four toggling preamble cycles with rising edges 8, 6, 4 and 2 UI before bit 0, sixteen bits with DQS edge-aligned, and one postamble cycle. Reads up to two clocks apart keep DQS toggling through the gap. Each bit carries its own PRBS7 stream, which starts again after 20 idle clocks.

At every gate period the bench builds one Burst for each bit from the DRAM's wire sequences and the gate times, and passes it to galena::model::Link::read with that bit's codes (from the logic's code outputs) and its Impairment. One Link per channel and mode serves all sixteen bits. Bit 0 is the model's own lane and carries no impairment. Bits 1 to 15 carry skews drawn uniformly from -10 to 10 ps and offsets from -5 to 5 mV (splitmix64, seed 0x5eed0016). The gated sampler edges and decisions go through the demux slot rule: a slot is written 50 ps after its sampling edge, div4 moves 40 ps after the falling edge of clk, and the divider is reset 20 ps after the gate closes. The demux outputs are applied in time order and the model is evaluated at every div4 edge.

The makefile deletes Verilator's own binary before each build, because Verilator's make does not see the model library and kept its old link after a change to model/ (the first strobe-mode test ran the old library that way). `galena-logic train --params FILE --channel long|short --mode long|short [--trace CSV]` trains the sixteen bits at that corner and prints bit 0's codes and the training time. The trace has one row for every bit and dwell with the swept field and code, the quarter setting and DQS VREF in force, and the pass of each phase (for step 0 the byte's word arrival). It is taken in the sequencer's evaluation state (state 6), the one cycle in which a dwell's pass results are first read.

bench/logic_bench.py runs `galena-logic cases` on the snapshots in bench/logic/snapshot/ (or --snapshots DIR, or the folder in GALENA_LOGIC_SNAPSHOTS) and the Icarus reset test, and prints failures, listed_misses, cases and unknown_after_reset. It fails on a missing binary or snapshot, a crash or a line it cannot read. A case named in LISTED_MISSES fails today and has a pending row; its failed checks are printed as listed misses and counted in listed_misses, not in failures.

| Case | Corner | Bound (cycles) | Pass when |
|---|---|---|---|
| train_long_long, train_short_short, train_long_short, train_short_long | tt | 200,000 | training ends with no flag, every bit reads without error with its trained codes moved by 3 deskew codes or 2 VREF codes either way, and 12 PRBS reads after training give no error and every word as sent |
| single_read | tt, after train_long_long | 2,000 | one isolated read gives exactly one word on every bit, equal to the one sent |
| close_reads | tt, after train_long_long | 2,000 | reads one clock apart, then two clocks apart, give four words on every bit, as sent |
| prbs_checker | tt, after train_long_long | 4,000 | one flipped bit in the even stream counts 3 even errors and no odd one, then likewise for the odd stream, and the generator follows PRBS7 |
| strobe_absent | tt | 60,000 | training ends with deskew_timeout |
| vref_out_of_range | tt, DQ offset 300 mV | 200,000 | training ends with the no-window flags of steps 1, 2 and 4 and no time-out |
| dq_absent | tt, DQ held low | 200,000 | training ends with vref_no_window, and reads then give no error and no ones |
| strobe_offset | tt, DQS offset 40 mV | 200,000 | as a training case, without the margin check |
| duty_trim | tt, duty error 3.5 ps | 200,000 | the kept residual is the smallest of the fine table, at least three codes resolved, trim_residual set exactly when it exceeds TRIM_LIMIT, no other flag |
| duty_trim_large | tt, duty error 8 ps | 200,000 | training ends with no flag, each byte keeps a DQS VREF other than the one step 0 found (read from BYTE_CODE while step 1 or 2 runs), the duty error left at the samplers, measured on the bench's own link at the kept codes, is within 4 ps and at step 0's code over 4 ps, and 12 PRBS reads after training give no error and every word as sent |
| ff_duty_trim_large | ff, duty error 8 ps | 200,000 | as duty_trim_large; a listed miss (pending row ff_duty_trim) |
| ff_train_long_long | ff | 200,000 | as train_long_long, where the deskew range is narrower than the eye |
| step_timeout | tt, strobe absent | 600 | with STEP_LIMIT 1 and then 0, each training ends within 300 cycles with step_timeout, done alone in STATUS and no pass |
| data_late | tt, DQ 100 ps late | 200,000 | as a training case, without the margin check; the words come back in order |
| ss_isolated_late | ss, DQ 15 ps late | 200,000 | training ends with no flag and an isolated read gives all sixteen bits on every bit |
| registers | tt | 3,000 | every writable register reads back four patterns, and override codes reach the code outputs |

A case that runs past its bound fails by name, so a sequencer that hangs is caught without waiting for the bench's time limit. Every case also fails if slip_code, rearm or the reset changes while a div4 moves or an edge of a burst is still queued, or slip_code while the gate is open, because these reach the strobe domains untimed (logic flow note, Constraints).

## Reset test

bench/logic/reset_tb.sv holds reset for four clocks, releases it, runs eight clocks of clk_ctl with div4 and the demux outputs low, and counts output bits that are x or z (521 bits). make compiles it to build/logic/reset_tb.vvp with iverilog -g2012.

## Results

Model results, not transistors. The last run was `signoff sim signoff/galena.toml logic --corner tt --out build/logic/final2` on the final RTL and the committed snapshots (written by `make snapshot` from the model bench with both loop stages and the strobe path's separate rise and fall delays). It gave failures 0, cases 17 and unknown_after_reset 0 in 12 min 37 s of wall time (742 s of CPU, on a shared machine). Before the changes in the logic size notes `python3 bench/logic_bench.py` ran fifteen cases in 10 min 15 s (612 s of CPU). On the new logic the same command took 11 min 43 s (701 s), of which the two cases added since take 70 s, so the fifteen earlier cases took about 630 s. The bench now runs its cases in twelve groups, four at a time (the read cases stay with the long-channel training whose bench they use), and `python3 bench/logic_bench.py` gave the same figures in 3 min 46 s of wall time (671 s of CPU, on a shared machine).

| Case | Corner | Checks | Failed | Cycles |
|---|---|---|---|---|
| train_long_long | tt | 242 | 0 | 104,787 |
| single_read | tt | 16 | 0 | 102 |
| close_reads | tt | 16 | 0 | 166 |
| prbs_checker | tt | 33 | 0 | 203 |
| train_short_short | tt | 242 | 0 | 77,523 |
| train_long_short | tt | 242 | 0 | 84,691 |
| train_short_long | tt | 242 | 0 | 80,851 |
| strobe_absent | tt | 3 | 0 | 14,213 |
| vref_out_of_range | tt | 2 | 0 | 128,837 |
| dq_absent | tt | 3 | 0 | 128,966 |
| strobe_offset | tt | 50 | 0 | 97,544 |
| duty_trim | tt | 7 | 0 | 80,646 |
| duty_trim_large | tt | 55 | 0 | 80,776 |
| step_timeout | tt | 8 | 0 | 76 |
| data_late | tt | 50 | 0 | 104,200 |
| ss_isolated_late | ss | 18 | 0 | 80,620 |
| registers | tt | 130 | 0 | 168 |

The trace of train_long_long (`galena-logic train --params bench/logic/snapshot/tt.params --channel long --mode long --trace`) matched the one from the logic before these changes in every dwell's step, field, code, quarter setting, DQS VREF and pass of each bit, and differed only in the cycle column.

With tests/faults/deskew_timeout.patch applied to a copy of the project and `make build/bin/galena-logic build/logic/reset_tb.vvp`, `python3 bench/logic_bench.py` exited 0 after 2 min 45 s and printed failures 110, cases 17 and unknown_after_reset 0. strobe_absent failed on its cycle bound, and so did every other long-channel training, whose strobe centring meets dwells with missing words (train_long_long, train_long_short, vref_out_of_range, dq_absent, strobe_offset, both duty-trim cases, data_late and ss_isolated_late), together with the three read cases that run on train_long_long's untrained logic. train_short_short, train_short_long, step_timeout and registers passed.

The reset test gives unknown_after_reset = 0 of 521 output bits.

This session's logic (16-bit FIFO words with the slip taken on the rising edge, the trim table's own enables) and bench (the control-change check in every case, the duty error measured at the samplers, the two ff cases) gave, with `python3 bench/logic_bench.py` on this machine: failures 0, listed_misses 2, cases 19 and unknown_after_reset 0, in 4 min 52 s of wall time (895 s of CPU). Each of the seventeen earlier cases ran the same number of cycles as in the table above and one check more, the control-change check (duty_trim_large three more, with its residual checks replaced by the four duty-error checks). ff_train_long_long passed 243 checks in 134,995 cycles, and ff_duty_trim_large failed 2 of 58 in 134,408 cycles (the duty error left at the samplers, -4.41 and -4.66 ps against 4). With the deskew_timeout fault applied to a copy, the bench printed failures 112 and listed_misses 5.

When the sequencer reached done, the code outputs still held the last swept VREF for a cycle or two, because the swept field left them only in the finishing state; a bench that read them at once saw code 63 (the lane at ss did, and its eye failed). Every path to the finishing state now clears the swept field first, so the outputs hold the kept codes by the edge that raises done.

train_long_short failed in three ways before it passed. With the strobe receiver in the byte's mode, the unpeaked strobe after an idle line toggled about a rising baseline, its first gated cycles carried a quarter UI of duty error, and training ended with align_fail. With the strobe receiver tied to long mode, training passed, but isolated reads failed at VREF two codes above the trained one on up to 13 bits, because VREF had been centred on read trains only; step 6 removed that. In between, the buffer-loop model moved the strobe's first gated sampler edge after idle about 0.3 UI later at the same codes, and with the bench's old gate timing, which opened the gate 4 UI ahead of bit 0 on the DRAM's time axis and so on the first toggling cycle's edge at the gate, every training case misframed; the bench now times the gate from the strobe's flight.
