# Termination switch share

The termination has four binary legs. Each leg is an ideal resistor from the pad to a slvt NMOS switch at VSS, and the leg for code3 alone gives 40 ohm at typical. The switch sees a drain voltage of at most about 40 mV, so it stays deep in the linear region and its resistance moves with mobility and threshold, not with the pad level.

The worst return loss sits at 5 GHz at the slow corner, where the resistors are 15% high, the switch is at its slowest and the pad capacitance is 15% high. A larger switch lowers its share of the leg but adds drain capacitance on the three legs that are off at code 8, and those hang on the pad through their resistors. An R parallel C estimate with the off legs' drain capacitance (0.041 fF a fin with the junction estimate below) gives this trade at the slow corner:

| Switch at typical (ohm) | Leg-3 fins | Slow-corner return loss (dB) |
|---|---|---|
| 2 | 2500 | 13.1 |
| 4 | 1250 | 13.9 |
| 6 | 833 | 14.2 |
| 8 | 625 | 14.3 |
| 12 | 416 | 14.2 |

The flat optimum lies between 6 and 8 ohm, and 800 fins (6.3 ohm, 16% of the leg) was taken, because a smaller share also keeps the code-8 resistance steadier over temperature.

## Junction estimate

The kit's models carry no junction area unless the instance gives one. Every device here gives `adej`, `asej` of 1.46e-15 m2 and `pdej`, `psej` of 61 nm per fin, which is one fin pitch (27 nm) by one contacted gate pitch (54 nm), with the perimeter of a 16-fin finger shared out per fin.

## Results

bench/term_rl.sp, schematic, code 8. The switch resistance and the code-8 resistance are from an operating point with the pad at its mean (0.25 V open-circuit through 40 ohm).

| Corner | Temp (C) | Switch (ohm) | Code 8 (ohm) | Pad mean (mV) | Return loss, mid bias (dB) | Return loss, idle (dB) |
|---|---|---|---|---|---|---|
| tt | 25 | 6.28 | 39.97 | 125.0 | 16.88 | 16.88 |
| tt | -40 | 5.73 | 39.43 | 124.1 | 16.94 | 16.92 |
| tt | 125 | 7.12 | 40.70 | 126.1 | 16.74 | 16.84 |
| ss | 125 | 8.69 | 47.35 | 135.5 | 14.26 | 14.41 |
| ss | -40 | 6.93 | 45.68 | 133.3 | 14.74 | 14.76 |
| ff | -40 | 4.82 | 33.47 | 113.9 | 16.79 | 16.76 |
| ff | 125 | 5.94 | 34.45 | 115.7 | 17.20 | 17.06 |

The specification asks for 12 dB from 0.1 to 5 GHz at every corner. The worst point is always 5 GHz.

The table above was taken with the termination alone on the pad. The bench now also places the receiver on the pad, in long mode with both samplers on its outputs and its VREF from the DAC at the code nearest the pad mean, which the deck finds from two operating points at the DAC's end codes (`signoff sim signoff/galena.toml term_rl` at each corner, schematic).

| Corner | Temp (C) | VREF code | Return loss, mid bias (dB) | Return loss, idle (dB) |
|---|---|---|---|---|
| tt | -40 | 30 | 16.87 | 16.85 |
| tt | 125 | 30 | 16.67 | 16.74 |
| ss | -40 | 35 | 14.71 | 14.69 |
| ss | 125 | 36 | 14.20 | 14.35 |
| ff | -40 | 24 | 16.74 | 16.70 |
| ff | 125 | 25 | 17.14 | 16.96 |

The receiver's input costs 0.05 to 0.10 dB at the worse of the two sweeps.
