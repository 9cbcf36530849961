# Receiver offset beyond the VREF range

## Seen

The offset bench (`offset`, bench/offset.py) gives every transistor of the DQ receiver, its bias block and both samplers a seeded threshold shift, finds the VREF level at which each sampler's decision flips with the pad at its mean level, trains the DQ's VREF code to the middle of the two flips and takes the residual referred to the pad. With the receiver as built the worst residual over 20 seeds is 48.5 to 86.7 mV over the corners and temperature ends (48.5 mV at ff, -40 C, 67 mV or more everywhere else), against 12 mV (schematic, `signoff sim signoff/galena.toml offset --corner C` at tt, ss and ff, each at its own temperature and at -40 and 125 C).

The residual is small wherever training can reach the flip: at most 2.4 mV on every seed whose flips lie inside the DAC's span. It is large because the receiver's own offset, before training, has a sigma of 74 to 81 mV at the pad, so 4 to 7 of the 20 seeds put the flip beyond the DAC's 40 to 210 mV, and training stops at code 0 or 63. The samplers add little: half their difference has a sigma of 1.9 to 4.0 mV at the pad.

| Corner, temperature | Worst residual (mV) | Mean (mV) | Sigma (mV) | Seeds beyond the span | Receiver offset before training, sigma (mV) |
|---|---|---|---|---|---|
| tt, 25 C | 73.7 | -2.8 | 21.0 | 4 | 79.2 |
| tt, -40 C | 67.4 | -4.2 | 21.7 | 4 | 80.5 |
| tt, 125 C | 82.5 | -1.0 | 22.5 | 5 | 80.3 |
| ss, -40 C | 86.7 | -7.3 | 26.3 | 4 | 81.4 |
| ss, 125 C | 81.1 | -4.3 | 21.0 | 4 | 74.2 |
| ff, -40 C | 48.5 | 1.5 | 19.0 | 7 | 79.7 |
| ff, 125 C | 72.9 | 1.8 | 21.4 | 5 | 81.5 |

Mean and sigma are over the 40 sampler residuals of each run.

## Cause

Operating-point runs on the bench's circuit at tt, shifting one device at a time by its own sigma, put 78% of the offset power in the second Cherry-Hooper stage and the rest in the first. The largest terms, in mV at the pad for one sigma:

| Device | Fins | Offset (mV) |
|---|---|---|
| Nsink2p, Nsink2n (second TAS sinks) | 40 | 39.1 |
| Ntail3p, Ntail3n (second TAS tails) | 40 | 21.4 |
| Ntrim2p, Ntrim2n (second TIS trim) | 4 | 19.2 |
| Nsink1p, Nsink1n (first TAS sinks) | 72 | 18.4 |
| Ntail1p, Ntail1n (first TAS tails) | 72 | 13.5 |
| Nin2p, Nin2n (second TAS pair) | 48 | 10.3 |
| Nin1p, Nin1n (first TAS pair) | 96 | 3.2 |

The root sum of squares over every device is 80.7 mV, 90.5 mV at ss, 125 C and 76.4 mV at ff, -40 C, in line with the bench's seeds. Every current source runs in weak inversion at about 2.5 uA a fin (receiver note), where its current error for a threshold shift is the largest for its current. A TAS stage turns a current error into an input-referred error of the current over its degenerated transconductance, which is the stage's linear range over n Ut times the threshold shift, about 3.5 times the shift. The first stage then has a DC gain of only 0.44 from the pad at tt (0.28 at x1, 1.64 at ch, 7.27 at the output), so everything from the second TAS on is referred to the pad 2.3 times larger. These are the devices and the gain split behind the receiver's noise too (receiver noise note).

## Attempts

Each attempt was a copy of the receiver, judged first by the same one-device-at-a-time runs at tt, ss, 125 C and ff, -40 C, and by bench/rx_ac.sp at every corner and both temperature ends (the receiver's rows: DC gain at least 12 dB, compression at most 1 dB, long-mode peaking at least 5 dB, short-mode peaking under 1 dB). Sigma is the root sum of squares at the pad.

| Attempt | Change | Sigma tt / ss / ff (mV) | Receiver rows |
|---|---|---|---|
| 1 | first TAS degeneration 3 to 1.2 kohm, for more first-stage gain | 44.3 / 53.7 / 41.0 | compression 1.15 to 2.27 dB |
| 2 | every TAS sink and tail and the second trim as two devices in series, each of twice the fins | 50.6 / 63.5 / 45.2 | short-mode peaking 1.45 dB at ss, -40 C, DC gain 12.03 dB at ss, 125 C |
| 3 | 1 and 2 together, the degeneration at 1.8 kohm | 35.2 / 45.6 / 31.2 | short-mode peaking 1.07 dB at ss, -40 C |
| 4 | 3 with resistor sinks (2.1 kohm) in place of the second TAS sinks | 32.2 / 43.5 / 27.5 | DC gain 11.58 dB at ss, 125 C |
| 5 | 3 without the series tails, so the pair's sources keep their capacitance | 38.9 / 46.6 / 36.3 | compression up to 1.19 dB |

Attempt 3 also went through the offset bench, with its receiver in a copy of the project (20 seeds, schematic). Its worst residuals:

| Corner | 25 C or own | -40 C | 125 C |
|---|---|---|---|
| tt | 6.6 | 7.3 | 32.4 |
| ss | | 5.3 | 22.7 |
| ff | | 71.2 | 63.4 |

The receiver's offset before training falls to a sigma of 38 to 66 mV, but 1 to 4 seeds still lie beyond the DAC's span at tt, 125 C, at ss, 125 C and at both ends at ff. The one-device-at-a-time runs predicted 31 mV at ff, -40 C against the seeds' 52 mV, so the offset there is far from linear in the shifts. The cause of that was not looked into. The worst residual over every corner, 71.2 mV, is the best figure reached. Attempt 3 also misses the short-mode peaking row, so the receiver as built was kept.

## What would close it

The worst of 20 seeds lies near 2.2 sigma, so the DAC's reach of about 85 mV either side of the pad mean needs a receiver offset sigma under about 35 mV at ss, 125 C, where attempt 3 gets to 46 mV. A larger first-stage gain costs linearity in the first TAS, and larger current sources cost capacitance on the nodes that set the peaking. The likely way out is a per-bit offset trim in the receiver itself, a small current DAC on the first TIS input trained ahead of VREF, which leaves VREF for the pad's level. That is a change of architecture with its own review, and the offset row stays open until it is made.
