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

## Attempts on the revised plan

The revised plan asks for a first stage with a gain of at least 1.5 from the pad, the two Cherry-Hooper stages together at 1.5 to 2, every source that reaches one side of a signal node sized from an offset and noise allocation or made a resistor, and common-mode loops that act through one device. Three more receivers were built to it as copies of rx.sp, keeping its node names and its buffer. Each was judged at all seven corner and temperature points by a scratch copy of bench/rx_ac.sp with the first stage's gain and compression and the noise run of the rx_noise_pad row added, and at tt by one-device-at-a-time operating points (each device shifted by its own sigma, output referred to the pad over the DC gain, root sum of squares). These runs are schematic runs made here and are not part of the project's benches.

Attempt 6 gives the first stage one tail for both sides with a source resistor on each side (its noise and mismatch are common mode), resistor sinks at x1 in place of the NMOS sinks, NMOS loads at y1 with the common-mode loop acting on a second PMOS tail of the transimpedance pair, an rvt transimpedance pair so that y1 has room above x1, and y1 held at 0.357 vdd. The second stage keeps its split tails and trims but gets resistor sinks and an slvt pair.

| Point | First stage gain | First stage compression (dB) | CH gain (dB) | CH compression (dB) | DC gain (dB) | Long-mode peaking (dB) | Peak (GHz) | Noise at the pad (mV) |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 1.83 | 0.69 | 4.71 | 1.01 | 17.66 | 7.89 | 5.02 | 2.92 |
| tt, -40 C | 2.02 | 0.69 | 4.14 | 1.87 | 17.35 | 8.85 | 5.14 | 2.80 |
| tt, 125 C | 1.47 | 1.64 | 4.44 | 1.76 | 16.78 | 5.51 | 4.69 | 2.99 |
| ss, -40 C | 1.94 | 0.76 | 2.81 | 2.01 | 15.71 | 8.56 | 4.27 | 3.12 |
| ss, 125 C | 1.39 | 1.28 | 4.17 | 1.57 | 16.17 | 5.16 | 3.90 | 3.08 |
| ff, -40 C | 2.09 | 0.66 | 4.02 | 2.45 | 17.42 | 6.97 | 6.32 | 2.70 |
| ff, 125 C | 1.53 | 2.02 | 4.43 | 2.05 | 16.94 | 4.79 | 5.77 | 2.89 |

The receiver as built gives 0.34 to 0.51 for the first stage and 7.4 to 11.3 mV of noise at the pad on the same runs. The one-device runs give 20.3 mV at 125 C and 21.6 mV at -40 C against 80.2 mV as built, with the second stage's transimpedance devices, split tails and loads on top (6 to 8 mV each). The offset bench (`signoff sim signoff/galena.toml offset --corner tt` in a copy of the project) gave a worst residual of 2.1 mV at 125 C with every seed inside the DAC's span and an untrained sigma of 20.0 mV, but 128.5 mV at -40 C, where 6 of 20 seeds had no zero from 0 to 350 mV: the second stage's common-mode loop ran its 4-fin trims to the rail and the second stage lost its gain. The compression row misses at every point but tt, 25 C, and the long-mode peaking row at ff, 125 C.

Attempt 7 takes the second stage's sinks to one node through matched resistors and one NMOS, whose gate the loop drives, in place of the trims. The loop keeps its range, but the second stage's gain falls with the resistors' lower value, and at ss, 125 C the first stage's gain is 1.39, its compression 1.28 dB and the Cherry-Hooper compression 1.66 to 1.86 dB. The cause of the first stage's loss is its level: the tail current follows the constant-gm bias and rises 1.7 times from -40 to 125 C, so x1 (the current times the sink resistance) rises to 0.17 V while the pair's gate-source voltage falls, and the pair leaves saturation at the low end of the pad swing.

Attempt 8 takes the first stage's tail from a local reference of vdd times a resistor ratio over a resistor (an OTA holds the ratio on a resistor and a PMOS mirror copies its current), so x1 stays at 0.106 to 0.138 V at every point, with 1.2 mA in the first transadmittance stage.

| Point | First stage gain | CH compression (dB) | DC gain (dB) | Long-mode peaking (dB) | Noise at the pad (mV) |
|---|---|---|---|---|---|
| tt, 25 C | 1.66 | 0.87 | 14.99 | 7.60 | 3.74 |
| tt, -40 C | 1.97 | 0.95 | 15.66 | 8.54 | 3.41 |
| tt, 125 C | 1.22 | 1.09 | 12.55 | 5.64 | 4.29 |
| ss, -40 C | 1.87 | 0.83 | 15.79 | 8.36 | 3.48 |
| ss, 125 C | 1.13 | 0.98 | 11.84 | 5.13 | 4.53 |
| ff, -40 C | 2.05 | 1.22 | 15.58 | 6.76 | 3.25 |
| ff, 125 C | 1.30 | 1.23 | 13.22 | 5.03 | 4.05 |

The one-device runs give 28.4, 30.5 and 29.9 mV at tt, ss, 125 C and ff, -40 C, led by the second stage's loads (10.9 mV), its transimpedance pair (10.4 mV) and its split tails (8.1 mV), which the lower first-stage gain at these points no longer divides down. The first stage's gain still spreads from 1.13 to 2.05. Operating points at ss, -40 and 125 C show why: the pair's transconductance falls from 9.1 to 6.4 mS at the same current, the transimpedance pair's loop gain from 6.6 to 4.0 as its output conductances double, and the sink resistor takes 52% and then 63% of the signal current. The DC gain row misses at ss, 125 C and the compression row at both ff points.

## What stands in the way

The first transadmittance stage is a PMOS pair whose gates sit on the pad, which is at 0 V for a low bit. Its drains must therefore sit at or under about 0.12 V at 125 C, and its whole current must leave them through a sink with that voltage across it. A resistor sink carries no mismatch, but its conductance is its current over 0.12 V, and the current is set by the linear range (about 1.3 times the signal current at 135 mV). So the share of the signal current that the sink takes from the transimpedance stage, Rb / (Rb + Rf / (1 + A)), does not depend on the stage's size, only on the transimpedance loop gain A, which a single stage at 0.7 V cannot hold above about 4 to 7 over temperature. The same sink sets a noise floor of about 4 to 5 nV per root hertz at the pad, and the long-mode peaking gives the receiver an effective noise bandwidth near 28 GHz, so the first stage alone uses most of the 1.5 mV budget. A first stage whose gain holds within the plan's window of 1.5 to 2 at every point, with a second stage near unity, was not reached.

## What would close it

The worst of 20 seeds lies near 2.2 sigma, so the DAC's reach of about 85 mV either side of the pad mean needs a receiver offset sigma under about 35 mV at ss, 125 C, where attempt 3 gets to 46 mV. A larger first-stage gain costs linearity in the first TAS, and larger current sources cost capacitance on the nodes that set the peaking. The likely way out is a per-bit offset trim in the receiver itself, a small current DAC on the first TIS input trained ahead of VREF, which leaves VREF for the pad's level. That is a change of architecture with its own review, and the offset row stays open until it is made. Attempts 6 to 8 add that the first stage's gain needs a transimpedance loop gain well above what one stage holds at 0.7 V, or a first stage whose drains are not pinned near ground by the pad's level: for example a level shift ahead of an NMOS pair, or a supply above 0.7 V for the receiver's front end. The trim would take the offset, not the noise. The rows rx_offset_sigma, rx_noise_pad and offset stay pending with the receiver as built.
