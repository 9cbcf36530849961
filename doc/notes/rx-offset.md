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

## Attempt 9, the receiver as built

Attempt 9 starts from attempt 8 and changes the one element that the bound above rests on, the resistor sink at x1. Most of the first TAS current now leaves x1 through a 400-fin NMOS source (Nsk1p, Nsk1n, 450 uA at tt) whose gate copies the tail's own vdd·k/R reference, so the sinks follow the tail at every corner. A 540 ohm resistor on each side carries the rest and sets x1 near 0.12 V. The source's output resistance is about three times the resistor's, so the share of the signal current that the sinks take falls, and the first stage's gain from the pad rises from 1.13 to 2.05 (attempt 8) to 1.08 to 1.86 with 180 ohm of source degeneration and 820 ohm of feedback in place of 150 and 1100 ohm. The larger gain paid for more degeneration, so the first TAS stays linear at ff, 125 C, where attempt 8 compressed. The second TIS pair and its loads went from 72 to 144 and 180 fins at the same current density, which halved their offset at the pad, and the second stage's feedback fell to 3 kohm to keep the long-mode peaking at 5 GHz. The buffer TAS degeneration went from 900 to 600 ohm and the zero's capacitors from 45 to 47.5 fF.

The wider second TIS raised the gain of the second stage's common-mode loop. With its 50 fF compensation the loop oscillated at about 2.7 GHz at tt and ff, -40 C, which the offset bench showed first: at tt, -40 C one seed's decisions repeated the pattern 110 whatever the pad level, and the bench stopped on "the flip moved between the wide and the fine staircase". A transient of the receiver alone at the pad mean showed the oscillation growing from the operating point. With Cc2 at 300 fF the loop was stable, and the offset bench below ran every seed on it. The model bench's strobe delay run, which starts the DQS receiver from zero volts, then failed at every corner, because the loop took 2.3 ns to bring ch up and the strobe's four cycles had passed. Cc2 is now 150 fF, and the loop's error pair is 8 fins on a 76 uA tail (24 fins on 38 uA before), so it slews four times as fast as with 300 fF for about the same gain-bandwidth. With a 30 uA, 50 ps common-mode current kick into y1, ch and the first TIS tail, every point of tt, ss and ff at -40 and 125 C settles within 5 ns, and from zero volts ch comes up at 0.93 ns at tt in the strobe delay deck.

Every figure below is from the schematic. The receiver rows come from `signoff sim signoff/galena.toml rx_ac --corner C` and the offset rows from `signoff sim signoff/galena.toml offset --corner C` at tt, ss and ff on this netlist.

| Point | DC gain (dB) | CH compression (dB) | Long mode at 5 GHz (dB) | Short mode at 5 GHz (dB) | Peak (GHz) | Noise at the pad (mV) |
|---|---|---|---|---|---|---|
| tt, -40 C | 17.14 | 0.24 | 8.99 | 0.07 | 5.02 | 3.40 |
| tt, 125 C | 13.39 | 0.84 | 5.71 | -0.31 | 4.69 | 4.12 |
| ss, -40 C | 16.99 | 0.30 | 8.72 | 0.11 | 4.18 | 3.49 |
| ss, 125 C | 12.85 | 0.98 | 5.23 | -0.38 | 3.81 | 4.28 |
| ff, -40 C | 17.44 | 0.35 | 7.27 | 0.02 | 6.32 | 3.19 |
| ff, 125 C | 13.67 | 0.95 | 5.11 | -0.26 | 5.77 | 3.99 |

| Point | Worst residual after training (mV) | Receiver offset before training, sigma (mV) | Worst untrained (mV) | Seeds beyond the DAC's span |
|---|---|---|---|---|
| tt, -40 C | 2.51 | 22.1 | 43.0 | 0 |
| tt, 125 C | 4.33 | 24.9 | 48.7 | 0 |
| ss, -40 C | 2.16 | 20.7 | 42.7 | 0 |
| ss, 125 C | 3.11 | 25.4 | 48.2 | 0 |
| ff, -40 C | 3.33 | 23.4 | 48.0 | 0 |
| ff, 125 C | 3.33 | 25.7 | 49.6 | 0 |

The offset figures are those of the clean-clone CI run of commit e2fa60d, on the final netlist with the 150 fF loop. The same bench on the 300 fF loop had given worst residuals of 1.80 to 4.39 mV and sigmas of 20.5 to 25.3 mV.

The specification's offset row (12 mV) is met at every corner and temperature end, because every seed's flip now lies inside the DAC's span. The receiver's own sigma of 20.7 to 25.7 mV still misses the plan's 15 mV, the noise at the pad (3.19 to 4.28 mV) misses its 1.5 mV, and the long-mode peak at ss, 125 C lies at 3.81 GHz against 4 (3.99 GHz before, the next point of the bench's frequency grid lower). The DC gain, compression and peaking rows hold with the least margin at ss, 125 C (12.85 dB, 0.98 dB) and ff, 125 C (5.11 dB).

### Allocation

One-device-at-a-time operating points of the bench's circuit (each device shifted by its own sigma, the output referred to the pad over the DC gain) give the offset of each matched pair at the pad. The noise shares come from ngspice's noise summary of the rx_ac deck in long mode, 0.1 to 20 GHz, at tt, 25 C and ss, 125 C. The first stage draws about 2.4 mA at tt and 25 C, and the rx_ac deck's supply, which feeds the receiver, its bias, the DAC and both samplers, 5.15 mA there (2.59 mA with the receiver built before attempt 9).

| Source | Fins or ohms | Current at tt, 25 C | Offset at the pad, pair (mV), range over the seven points | Share of the output noise power, tt 25 C / ss 125 C |
|---|---|---|---|---|
| second TAS split tails Ntail3p, Ntail3n | 100 | 210 uA each | 10.0 to 16.4 | 18.1 / 12.6% |
| second TIS pair Nfb2p, Nfb2n | 144 | 340 uA each | 11.6 to 13.8 | 8.2 / 9.2% |
| second TIS loads Nl2p, Nl2n | 180 | 410 uA each | 10.1 to 11.0 | 8.1 / 7.9% |
| second TAS resistors Rb2p, Rb2n | 450 ohm | 290 uA each | none (ideal) | 27.9 / 27.7% |
| second TIS feedback Rf2p, Rf2n | 3 kohm | | none (ideal) | 8.1 / 8.2% |
| first TAS sinks Nsk1p, Nsk1n | 400 | 450 uA each | 6.1 to 8.4 | 5.5 / 4.3% |
| buffer TAS sources Nsrc3p, Nsrc3n | 40 | 97 uA each | 6.6 to 9.0 | 4.1 / 5.5% |
| buffer TAS pair Nin3p, Nin3n | 40 | 97 uA each | 5.1 to 7.2 | |
| first TIS loads Nl1p, Nl1n | 180 | 440 uA each | 3.4 to 6.2 | |
| second TAS pair Nin2p, Nin2n | 48 | 210 uA each | 3.4 to 5.8 | |
| first TIS pair Nfb1p, Nfb1n | 216 | 600 uA each | 3.4 to 5.0 | |
| first TAS pair Nin1p, Nin1n | 320 | 520 uA each | 2.5 | |
| root sum of squares, every device | | | 24.8 to 28.3 | |

The largest three offset terms are the second stage's split tails, its TIS pair and its loads. The largest noise term is the second TAS's pair of 450 ohm resistors to the common-mode device Nk2, which carry the TAS current and the feedback current at x2 with only about 0.13 V across them, so their noise current is large for the current they carry. A 1% mismatch between the two resistors of each matched pair would add 4.7 to 7.4 mV at the pad (root sum over the pairs, operating points at tt, -40, 25 and 125 C, ss, 125 C and ff, -40 C, outside the benches), most of it from Rb2p and Rb2n.

## What stood in the way of attempts 6 to 8

The first transadmittance stage is a PMOS pair whose gates sit on the pad, which is at 0 V for a low bit. Its drains must therefore sit at or under about 0.12 V at 125 C, and its whole current must leave them through a sink with that voltage across it. A resistor sink carries no mismatch, but its conductance is its current over 0.12 V, and the current is set by the linear range (about 1.3 times the signal current at 135 mV). So the share of the signal current that the sink takes from the transimpedance stage, Rb / (Rb + Rf / (1 + A)), does not depend on the stage's size, only on the transimpedance loop gain A, which a single stage at 0.7 V cannot hold above about 4 to 7 over temperature. The same sink sets a noise floor of about 4 to 5 nV per root hertz at the pad, and the long-mode peaking gives the receiver an effective noise bandwidth near 28 GHz, so the first stage alone uses most of the 1.5 mV budget. A first stage whose gain holds within the plan's window of 1.5 to 2 at every point, with a second stage near unity, was not reached.

## What would close it

The offset row is closed by attempt 9. The plan's 15 mV for the receiver's own sigma needs about 1.7 times less offset from the second stage, whose split tails, TIS pair and loads give 10 to 16 mV each at the pad behind a first-stage gain of 1.08 to 1.86. Widening them again at the same current density costs capacitance on x2 and ch, which already sets the long-mode peaking at ff, 125 C (5.11 dB against 5). A first stage with a gain near 2.5 at every point would divide them down instead, but its gain still falls by 40% from -40 to 125 C, because its transconductance and its TIS loop gain both fall with temperature. The same holds for the noise, where the second TAS's resistors to Nk2, its tails and its TIS take 70% of the output noise power. A per-bit offset trim would not help the noise. The rows rx_offset_sigma, rx_noise_pad and rx_peak_frequency stay pending with their best figures.
