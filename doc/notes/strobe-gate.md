# Strobe gate

## Design

The DQS receiver output is turned into CMOS levels by two five-transistor amplifiers, one for each polarity, each with a PMOS mirror load and an NMOS tail whose gate is tied to vdd. Each amplifier drives a 2-fin inverter, and a weak cross-coupled pair between the two inverter outputs pulls their crossings together. This gives `strobe_p` (high while DQS is high) and `strobe_n`.

The gate is a static latch followed by a NOR. The NOR output `clk` is high only while the late strobe (`late3`, three inverters after `strobe_p`, inverted) is low and the latch node `shut` is low. The latch is transparent only while both the early strobe and the late strobe are low, so it closes on the early rising edge, ahead of the edge that the NOR passes, and opens only after `late3` already holds `clk` low. `open` is the latch state, buffered by its own inverter.

| Port | Level | Note |
|---|---|---|
| inp, inn | DQS receiver output, about 0.40 V common mode and 0.13 to 0.65 V a side at tt | outp above outn while DQS is high |
| gate_en | CMOS | raised in the preamble's static low, dropped after the postamble |
| clk | CMOS | gated strobe, same polarity as DQS, drives the quarter chain (2-fin input) |
| open | CMOS | latch state, to the strobe divider |

## Operating point

With the DQS receiver driving the gate and its pad held on VREF, both inputs sit at the receiver's output common mode. The pair drains and tail currents then read as follows (operating points of a scratch deck with the termination, DAC, receiver with its bias and strobe_gate at each corner, schematic, VREF at the code nearest the pad mean).

| Corner | Input common mode (V) | Pair drains (V) | Tail current (uA) |
|---|---|---|---|
| tt, 25 C | 0.399 | 0.343 | 51.3 |
| ss, 125 C | 0.376 | 0.338 | 35.9 |
| ff, -40 C | 0.420 | 0.360 | 73.7 |

Fed at 0.45 V from ideal sources, as the strobe delay bench fed it before, the pair drains sat at 0.319 V at tt and the tail drew 63.1 uA.

## Results (schematic)

From the input crossing to `clk` with a 300 mV differential input through 40 ohm, loaded by a 2-fin inverter (scratch testbench):

| Corner | Delay, rising (ps) | Delay, falling (ps) | Supply current (uA) |
|---|---|---|---|
| tt, 25 C | 23.9 | 25.4 | 131 |
| ss, 125 C | 31.9 | 34.0 | 105 |
| ss, -40 C | 27.0 | 28.4 | 103 |
| ff, -40 C | 18.9 | 20.1 | 170 |
| ff, 125 C | 22.0 | 23.8 | 173 |

These figures were taken with two late inverters, before the third was added, and without junction areas, and are low. The path figures are in the strobe delay chain notes.

With junction areas and the real clock loads (bench/strobe_tb.sp on copies under /tmp/strobe/ at the corner's models, supply, temperature and scales, without its twelve delay settings, which bench/strobe_delays.sp covers), the whole pattern and the `gate_en` sweep gave:

| Corner | Whole pattern (clk pulses for 10 input cycles) | gate_en edges swept | Runts |
|---|---|---|---|
| ss, 125 C | 10 whole, 10 starts | 16 | 0 |
| ss, -40 C | 10 whole, 10 starts | 16 | 0 |
| ff, -40 C | 10 whole, 10 starts | 16 | 0 |

`gate_en` rising at the eight places from 1.29 to 1.42 ns let three or two whole clk pulses through and `gate_en` falling there let four or five, with the count changing between 1.35 and 1.38 ns at ss, 125 C and between 1.38 and 1.39 ns at ff, -40 C. Every clk start was a whole pulse. The testbench was not run at tt or at ff, 125 C after the junction areas were added.

## Failures met

A latch clocked by the early strobe and a NOR fed by a strobe delayed by two or three inverters left a hazard at the opening edge. With `gate_en` raised during a high phase, the latch opened on the early falling edge while the delayed strobe was still high, and `clk` showed a 117 mV runt at typical (scratch sweep of the `gate_en` edge over one strobe cycle). Opening the latch only once the late strobe is also low (series pass gates on `strobe_p` and `late4`, parallel hold gates) removed it. The same sweep in 0.5 ps steps across the closing edge then showed either a whole pulse or none, at worst a pulse 1 ps short.
