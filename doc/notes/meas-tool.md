# Measurement tool

galena-meas reads ngspice raw files and prints figures for the benches and the lane. It is built by `make build/bin/galena-meas` from every source in meas/, with the standard library only. Each figure goes to stdout as one `name = number` line. Messages go to stderr. A missing file or vector, a garbled file, an empty window, an unparsable argument or an undecidable result ends with exit status 2 and prints no figure.

## Raw files

The reader takes binary and ASCII raw files as ngspice 45 writes them with `write` or `-r`, real or complex. A file holding several plots yields its last plot. Vector names are matched without regard to case, and a node can be named with or without `v( )` (ngspice 45 writes `v(out)` in every case checked). A source current can be named `i(vdd)` or `vdd#branch`. A non-finite value, a short data block and a broken header are errors. In a complex plot only the frequency scale can be read as a real vector.

## Subcommands

| subcommand | options | figures |
| --- | --- | --- |
| prbs7 | `--bits N` | the bits as one line of 0 and 1 |
| eye | `--raw F --pos NODE --neg NODE --ui S --from S --to S --bits STRING` | `eye_height_mv`, `eye_width_ui` |
| bits | `--raw F --clk NODE --div2 NODE --div4 NODE --even Q0,Q1,Q2,Q3 --odd Q0,Q1,Q2,Q3 --slot-map MAP --sent STRING` and optionally `--read-delay S` (250e-12), `--state-delay S` (30e-12), `--vdd V` (0.7), `--from S` | `errors`, `bits`, `first_bit` |
| energy | `--raw F --from S --to S --bitrate HZ`, one or more `--supply VOLTS:CURRENT:WEIGHT` and `--term VOLTAGE:CURRENT:WEIGHT` | `energy_pj`, `power_mw` |
| probe | `--raw F --vector NAME --at X` | `value`, or `real` and `imag` in a complex plot |
| channel | see the channel notes | |

Times are in seconds, in plain decimal or exponent form (`100e-12`); SPICE suffixes are not accepted.

### prbs7

The generator is x^7 + x^6 + 1 in Fibonacci form, seeded with all ones, and each output is the feedback bit. The sequence starts `0000001000001100001010001111` and repeats every 127 bits. The DRAM driver of the benches takes its DQ bits from it.

### eye

The signal is v(pos) - v(neg), interpolated linearly, and only the window [from, to] is used. The window must hold at least 16 whole UIs and no more UIs than the bit string has bits. The sampling phase steps through one UI in 0.5 ps steps with one sample per UI. The bit alignment is the shift of the sent bits against the UI index whose signs agree best with the bits over all phases. At that alignment the opening min(v over ones) - max(v over zeros) is computed at every phase, over one UI either side as well, so an eye that straddles a UI boundary of the window is scanned whole.

| figure | definition |
| --- | --- |
| eye_height_mv | largest opening over the phases, differential |
| eye_width_ui | distance between the zero crossings of the opening either side of that phase, interpolated between steps |

If no alignment agrees on 90% of the UIs the eye is closed: the height is the opening at the best alignment (negative) and the width is 0. A closed eye with at least 90% agreement is also reported with width 0. Note that the opening does not depend on a threshold, so a one that sits low but above every zero leaves the eye open.

The same code serves the model through meas/eye.hpp, which takes sample vectors.

### bits

Even bits are sampled at the rising crossings of clk through vdd/2 and odd bits at the falling crossings. At each crossing the levels of div4 and div2 are read at the crossing plus the state delay, and the slot map gives the slot written. The slot map has the form

    even:00=0,01=1,11=2,10=3;odd:00=0,01=1,11=2,10=3

with each key giving div4 then div2. Each group must map the four states onto the four slots. The bit is read from that slot's output at the crossing plus the read delay, thresholded at vdd/2, and the bits are ordered by crossing time.

When the read time lies past the end of the record, the slot is read at the last sample, provided the record runs at least half the read delay past the crossing. Later crossings are dropped. The read delay must be shorter than four clk periods, because the slot is written again then. A read delay shorter than the write delay of the demux reads the word before, which shows as `first_bit` eight lower than expected.

The received bits are aligned with the sent bits at the offset with the fewest mismatches, and the received run must lie inside the sent one. `first_bit` is that offset (the first offset when several tie, noted on stderr). Fewer than 16 recovered bits is an error.

### energy

Each term is averaged over [from, to] by the trapezoidal rule on the simulator's time grid, weighted and summed.

| term | power |
| --- | --- |
| `--supply VOLTS:I:WEIGHT` | -VOLTS x mean(I) |
| `--term V:I:WEIGHT` | mean(V x I) |

ngspice gives a source current as positive into its + node, so a supply that delivers power has a negative current and a positive power. For a termination the current must come from a 0 V sense source from the termination's vss port to ground, written `Vsense term_vss 0 0` with the termination's vss on term_vss. The current into the pad leaves through vss into the + node of Vsense, so a dissipating termination gives a positive i(vsense), and the term is `--term v(pad):i(vsense):1`. The term figure assumes that the termination draws no current from its vdd port, since such a current would also leave through vss. Per-byte blocks are entered with a weight of 0.125.

`energy_pj` is the weighted power divided by the bit rate, in pJ per bit, and `power_mw` is the weighted power in mW.
