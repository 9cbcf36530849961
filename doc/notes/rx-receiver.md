# Receiver and its bias

The receiver (`rx`) compares the pad (`inp`) with VREF (`inn`) and drives the two samplers, or the strobe gate, with a differential signal. It follows the limiting amplifier of "Effect of Output Buffer Design on 40Gb/s Limiting Amplifiers Designed with InP HBT Technology" (section 3): two Cherry-Hooper transadmittance-transimpedance (TAS-TIS) stages and an active-load transimpedance output buffer. As in section 5 of that paper, the long-mode peaking is set by a zero in the buffer's own negative feedback.

## Signal path

| Stage | Devices | Current at tt, 25 C | Level it sets |
|---|---|---|---|
| first TAS | PMOS lvt pair (96 fins), split tails, 3 kohm degeneration, NMOS sinks ratioed to the tails | 2 x 170 uA | x1 near 0.13 V |
| first TIS | PMOS slvt pair (72 fins), 1.4 kohm feedback, NMOS loads plus a common-mode trim | 290 uA | y1 at 0.171 vdd |
| second TAS | PMOS lvt pair (48 fins), split tails, 2.6 kohm degeneration, NMOS sinks ratioed to the tails | 2 x 95 uA | x2 at the Nfb2 gate level |
| second TIS | NMOS slvt pair without a tail, 9 kohm feedback, PMOS current-source loads, common-mode trim on x2 | 2 x 110 uA | chp, chn at 0.643 vdd |
| buffer TAS | NMOS slvt pair (40 fins), split tails, 0.9 kohm degeneration, PMOS sources ratioed to the tails | 2 x 97 uA | x3 near 0.40 V |
| buffer TIS | NMOS slvt pair (128 fins), T feedback network (2.5 + 2.5 kohm), PMOS active loads (180 fins) | 1 mA | outp, outn at 0.58 vdd |

The Cherry-Hooper output stays on chp and chn (the buffer input).

Every bias current comes from `rx_bias`, so the TAS sinks and sources are ratios of the tails they follow. A level that depends on a difference of currents is held by a local common-mode loop, never by the difference alone. Three loops do this: y1 (PMOS error pair, target 0.171 vdd), ch (NMOS error pair, target 0.643 vdd, acting on an rvt trim beside the fixed x2 sinks) and the output (NMOS error pair, target 0.58 vdd, acting on the active loads through the Nmirror diode). The x2 node of the second TIS sits at the gate level of its tail-less NMOS pair, so the second stage has no tail to lose. The levels hold at every corner and temperature end (ch within 9 mV of its target). At the pad mean the smallest drain-source voltage of any tail is 121 mV (ss, -40 C) and that of any other current source is 115 mV (the y1 loads at ss, -40 C), from the runs named under Results.

Every current source and sink runs at about 2.5 uA per fin, in weak inversion, so its saturation voltage stays small at 125 C. The first TAS pair is lvt so it stays saturated when its gate is at a 0 V pad with x1 at 0.13 V.

### Switched zero

The buffer TIS feedback is a T network: outp to mp through 2.5 kohm, mp to x3n through 2.5 kohm. `long` high turns on a 32-fin NMOS (Nz) between zp and zn, so 45 fF from each of mp and mn meets at a virtual ground. Above the zero the feedback current is shunted off and the buffer gain rises towards its open-loop value. In short mode zp and zn float (100 kohm to vss for their DC level), and the response stays flat. One differential switch needs half the width of two grounded switches for the same on resistance, which halves the capacitance left on the T network in short mode.

The boost is bounded by one plus the buffer's loop gain. Above the zero the open-loop gain is gm of Nfb3 into the device output resistance in parallel with the outer T resistor, with both samplers as a fixed load. The buffer TIS therefore runs at 1 mA at the same current density as the other stages, so the fixed loads take a small share of the output conductance. The 2.5 kohm T resistors and 45 fF place the boost near 5 GHz. The second TIS uses 9 kohm of feedback so the Cherry-Hooper stages lose only 0.2 dB at 5 GHz at ss, 125 C, and the 2.6 kohm second TAS and 0.9 kohm buffer TAS degeneration keep the DC gain above 12 dB. The buffer TAS pair is 40 fins to keep the load on chp and chn small.

## Bias

`rx_bias` is a beta multiplier whose core (Ncore 16 fins, Nwide 128 fins, 2.1 kohm) runs in moderate inversion: Ncore's gm/ID is 19.5 /V at tt 25 C and 14 to 25 /V over the corners and temperature ends, and the eight times wider Nwide sits in weak inversion (operating points of the schematic). Ncore's gm holds within 0.5% from -40 to 125 C at tt, and the core's gm times Rgm stays within 1.56 to 1.75 at tt 25 C, ss and ff at -40 and 125 C (operating points of the schematic). The PMOS diode sets pbias at about 40 uA at tt, and a third PMOS copy feeds a 16-fin NMOS diode for nbias, so every receiver device on either line runs at about 2.5 uA per fin. A 200 kohm pull-up and a 2-fin lvt sense device on nbias hold an injector on until nbias is near its final value. nbias and pbias carry 10 fF of decoupling each. One `rx_bias` feeds both receivers of a byte.

## Ports and levels

| Port | Level |
|---|---|
| inp | pad, 0 to 0.25 V, mean 114 to 136 mV with the termination at code 8 |
| inn | VREF, high impedance |
| outp, outn | differential, common mode 0.38 to 0.43 V, outp high when inp is above inn |
| long | CMOS level, high for peaking |
| nbias | NMOS gate bias from `rx_bias`, about 0.30 V |
| pbias | PMOS gate bias from `rx_bias`, about 0.39 V at tt |

## Results (schematic)

From bench/rx_ac.sp, run by `signoff sim signoff/galena.toml rx_ac --corner C --out /tmp/rx2/fin2_C` for C = tt, ss, ff, which runs -40 and 125 C at each corner, with the sampler netlist in the tree (80-fin input pairs). The bench drives the pad from a 40 ohm source at 0.25 V open circuit into the termination at code 8, so the pad sits at each corner's own mean. VREF comes from the DAC at the code nearest that mean. Both samplers load the outputs with their clocks held low. DC gain and peaking are from pad to sampler input, and the Cherry-Hooper figures are from the DC sweep of the pad around VREF (compression is the larger of the two signs at 125 mV, secant gain against small-signal gain).

| Corner | DC gain (dB) | Cherry-Hooper gain (dB) | Compression at 125 mV (dB) | Short mode at 5 GHz (dB) | Long mode at 5 GHz (dB) | Long-mode peak (dB) | Peak at (GHz) | Output common mode (mV) | Output at +-125 mV (mV diff) | Smallest tail Vds (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 18.74 | 5.53 | 0.42 | 0.58 | 9.49 | 9.57 | 5.26 | 399 | 1060 | 142 |
| tt, 125 C | 13.38 | 1.27 | 0.80 | -0.08 | 6.04 | 6.06 | 4.80 | 400 | 803 | 137 |
| ss, -40 C | 18.01 | 5.05 | 0.47 | 0.86 | 9.64 | 10.08 | 4.37 | 377 | 1018 | 121 |
| ss, 125 C | 12.96 | 1.01 | 0.76 | -0.03 | 5.66 | 6.28 | 3.99 | 376 | 781 | 125 |
| ff, -40 C | 19.40 | 6.00 | 0.46 | 0.36 | 7.40 | 8.78 | 6.47 | 420 | 1103 | 155 |
| ff, 125 C | 13.63 | 1.57 | 0.88 | -0.11 | 5.23 | 5.53 | 5.90 | 423 | 814 | 147 |

The smallest drain-source voltage of any other current source is 115 mV (the y1 loads at ss, -40 C).

The supply current of one receiver with its own `rx_bias` is 2.48 mA at tt and 25 C (1.74 mW), from an operating point of the schematic with the pad at 125 mV and VREF at DAC code 0, where the output is limited. The tails are fixed by the bias, so the figure does not depend on the input.

### PRBS through a lossy channel

A PRBS7 of 147 bits (0 to 0.25 V, 20 ps edges) was sent through 40 ohm, 0.85 pF, 40 ohm, 0.85 pF and 40 ohm into the pad, with VREF at 125 mV through 3 kohm and 200 fF, `long` high and both samplers on the outputs. These runs were made on the previous buffer (0.5 mA, 3 + 3 kohm, 65 fF) at ss, 125 C and ff, -40 C, and have not been repeated on the present one. They gave eye heights of 480 and 961 mV differential and eye widths of 71 and 84 ps, with each output between 0.13 and 0.69 V. The deck is not kept in the repository.

## Open items

- The long-mode peak lies at 3.99 GHz at ss, 125 C, just below the 4 GHz limit. Every other point lies within 4.37 to 6.47 GHz. A smaller zero capacitor moves the slow corner into the window but takes ff, -40 C above 6.5 GHz and lowers the long mode at ff, 125 C. The ratio of the two peak frequencies stays near 1.62 against the 1.625 that the window allows, because the zero follows the passive spread and the loop crossover follows the loop gain, which is highest at ff, -40 C.
- The long-mode response at ff, 125 C is 5.23 dB, below the 5.5 dB aimed for.
- The Cherry-Hooper gain runs from 1.12 (ss, 125 C) to 2.00 (ff, -40 C) instead of staying near 1.5, because the first TIS loop gain falls at 125 C. It stays linear (at most 0.88 dB of compression).
- The limited output swings wider than the 0.35 to 0.55 V input range that the sampler bench covers.
- Not run on the present netlist: the PRBS deck, mismatch, noise, the doubled wire load, start-up at ss, -40 C, and the receiver in the lane or the model bench.
