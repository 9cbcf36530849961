# Sampler

## Design

The sampler is a StrongARM latch with an NMOS input pair, followed by an inverter on each output and a NOR SR latch, so q and qb hold for the whole cycle. While clk is low the outputs (outm, outp) and the pair drains are reset to vdd. On the rising edge the tail turns on, the side whose input is higher discharges first, and the cross-coupled pairs regenerate. outm falls when inp is above inn, which sets q high.

| Device | Type | Fins | Role |
|---|---|---|---|
| Ntail | nmos_lvt | 20 | clocked tail |
| Ninp, Ninn | nmos_lvt | 16 | input pair, first cut |
| Nlatp, Nlatn | nmos_lvt | 8 | regenerative pair |
| Nloadm, Nloadp | pmos_lvt | 6 | regenerative pair |
| Nrstm, Nrstp | pmos_lvt | 4 | output reset |
| Nrsxp, Nrsxn | pmos_lvt | 2 | pair drain reset |
| Nbuf* | lvt | 2 | output inverters |
| SR latch | lvt | 4 P, 2 N | NOR gates, q drives the demux |

The tail peaks at 0.19 mA at typical (0.14 mA at ss, 125 °C, 0.25 mA at ff, −40 °C) and averages 12 µA at 5 GHz. The outputs recover to 80% of the supply 10 ps after clk falls at typical and 15 ps at ss, 125 °C.

The input pair is a first cut. The offset budget assumes 64-fin pairs, which will raise the input capacitance about four times and slow the first phase of the decision.

## Results

From bench/sampler_tb.sp (schematic). The input changes sign every cycle (±vdm/2 on each side) from a 40 ohm source, and q carries 1.5 fF. Delays are from clk to q at half supply for ±5 mV differential.

| Corner | Common mode | q rising | q falling | Supply power at 5 GHz |
|---|---|---|---|---|
| tt, 25 °C | 0.35 / 0.45 / 0.55 V | 40 / 37 / 37 ps | 33 / 29 / 29 ps | 20 µW |
| ss, 125 °C | 0.35 / 0.45 / 0.55 V | 57 / 54 / 54 ps | 45 / 42 / 42 ps | 19 µW |
| ss, −40 °C | 0.35 / 0.45 / 0.55 V | 53 / 47 / 47 ps | 43 / 37 / 37 ps | 16 µW |
| ff, −40 °C | 0.35 / 0.45 / 0.55 V | 30 / 26 / 26 ps | 25 / 21 / 21 ps | 23 µW |
| ff, 125 °C | 0.35 / 0.45 / 0.55 V | 33 / 31 / 31 ps | 27 / 24 / 24 ps | 27 µW |

At ±150 mV the delay is 32 ps (rising) at typical and 23 ps at ff, −40 °C.

| Quantity | tt, 25 °C | ss, 125 °C | ff, −40 °C |
|---|---|---|---|
| input capacitance per side, clk low | 0.32 fF | 0.30 fF | 0.34 fF |
| input capacitance per side, clk high | 0.98 fF | 0.82 fF | 1.22 fF |
| clk pin, charge of one rising edge over the supply | 1.72 fF | 1.53 fF | 2.04 fF |
| kickback, differential, 40 ohm source | 0.2 mV | 0.14 mV | 0.35 mV |
| kickback, common mode, 40 ohm source | −1.5 mV | −1.1 mV | −2.0 mV |
| kickback, differential, 1 kohm source | 4.8 mV | 3.1 mV | |
| kickback, common mode, 1 kohm source | −33 mV | −25 mV | |

The input capacitance is taken at 1 GHz with the clock held, at a 0.45 V common mode. The kickback is the largest departure of the sampler's inputs from the source over the 100 ps after a rising edge. It peaks 10 to 20 ps after the edge, once the decision is under way, and has decayed below 1 µV by the next edge of the other sampler even from 1 kohm.

## Larger input pair

The same bench was run on a copy with 64-fin input devices and a 40-fin tail, the rest unchanged. It is not the block as written.

| Corner | q rising at 0.35 / 0.45 V | Input capacitance per side, clk low / high | clk pin |
|---|---|---|---|
| tt, 25 °C | 36 / 35 ps | 1.19 / 3.9 fF | 2.75 fF |
| ss, 125 °C | 51 / 51 ps | 1.12 / 3.3 fF | 2.37 fF |
| ss, −40 °C | 46 / 45 ps | 1.12 / 3.4 fF | 2.33 fF |
| ff, −40 °C | 26 / 24 ps | 1.26 / 4.9 fF | 3.29 fF |

The receiver output should be sized for about 5 fF per side from each sampler, two samplers per output, with the larger pair.
