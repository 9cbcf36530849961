# Receiver and its bias

The receiver (`rx`) compares the pad (`inp`) with VREF (`inn`) and drives the two samplers, or the strobe gate, with a differential signal. It follows the limiting amplifier of "Effect of Output Buffer Design on 40Gb/s Limiting Amplifiers Designed with InP HBT Technology" (section 3): two Cherry-Hooper transadmittance-transimpedance (TAS-TIS) stages and an active-load transimpedance output buffer. As in section 5 of that paper, the long-mode peaking is set by a zero in the buffer's own negative feedback.

## Signal path

| Stage | Devices | Current at tt, 25 C | Level it sets |
|---|---|---|---|
| first TAS | PMOS lvt pair (320 fins), one tail for both sides from a vdd·k/R reference, 180 ohm source resistors, NMOS sinks (400 fins) on the same reference beside 540 ohm resistors | 1.04 mA | x1 near 0.12 V |
| first TIS | PMOS rvt pair (216 fins) on a fixed tail and a common-mode tail, 820 ohm feedback, NMOS loads (180 fins) | 2 x 600 uA | y1 at 0.357 vdd |
| second TAS | PMOS slvt pair (48 fins), split tails (100 fins), 5 kohm degeneration, 450 ohm resistors to one common-mode device | 2 x 210 uA | x2 at the Nfb2 gate level |
| second TIS | NMOS slvt pair (144 fins) without a tail, 3 kohm feedback, PMOS current-source loads (180 fins) | 2 x 410 uA | chp, chn at 0.643 vdd |
| buffer TAS | NMOS slvt pair (40 fins), split tails, 0.6 kohm degeneration, PMOS sources ratioed to the tails | 2 x 97 uA | x3 near 0.40 V |
| buffer TIS | NMOS slvt pair (128 fins), T feedback network (2.5 + 2.5 kohm), PMOS active loads (180 fins) | 1 mA | outp, outn at 0.58 vdd |

The Cherry-Hooper output stays on chp and chn (the buffer input).

The first stage is sized for offset and noise rather than for bias density (receiver offset note, attempt 9, with the allocation by source). Its tail and sinks take their current from a local reference that holds vdd times a resistor ratio across a resistor, so x1 stays at 0.11 to 0.13 V over every corner and temperature end, and the sinks follow the tail. Most of the first TAS current leaves x1 through the NMOS sinks, whose output resistance is about three times that of the 540 ohm resistors beside them, so they take little of the signal current from the TIS. The first stage's gain from the pad is 1.08 to 1.86.

Every other bias current comes from `rx_bias`. A level that depends on a difference of currents is held by a local common-mode loop. Three loops act through one device each: y1 (PMOS error pair, target 0.357 vdd, on the first TIS's second tail Ncm1), ch (NMOS error pair, target 0.643 vdd, on Nk2, which takes both second TAS currents through matched resistors) and the output (NMOS error pair, target 0.58 vdd, on the active loads through the Nmirror diode). The ch loop has 150 fF of compensation and a small error pair on 76 uA: with 50 fF it oscillated at -40 C once the second TIS was widened, and with 300 fF it came up too slowly from zero volts for the strobe delay bench. At the pad mean the smallest drain-source voltage of any tail is 121 mV (ss, -40 C). The smallest drain-source voltage of any other current source is 43 mV, on Nk2 at ff, 125 C, where Nk2 works as a controlled resistor for the common mode (61 mV at tt, 125 C and 90 mV at ss, 125 C, 109 mV or more at -40 C).

### Switched zero

The buffer TIS feedback is a T network: outp to mp through 2.5 kohm, mp to x3n through 2.5 kohm. `long` high turns on a 32-fin NMOS (Nz) between zp and zn, so 47.5 fF from each of mp and mn meets at a virtual ground. Above the zero the feedback current is shunted off and the buffer gain rises towards its open-loop value. In short mode zp and zn float (100 kohm to vss for their DC level), and the response stays flat. One differential switch needs half the width of two grounded switches for the same on resistance, which halves the capacitance left on the T network in short mode.

The boost is bounded by one plus the buffer's loop gain. Above the zero the open-loop gain is gm of Nfb3 into the device output resistance in parallel with the outer T resistor, with both samplers as a fixed load. The buffer TIS therefore runs at 1 mA at the same current density as the other stages, so the fixed loads take a small share of the output conductance. The 2.5 kohm T resistors and 47.5 fF place the boost near 5 GHz. The second TIS uses 3 kohm of feedback to keep the Cherry-Hooper bandwidth, and the 0.6 kohm buffer TAS degeneration keeps the DC gain above 12 dB. The buffer TAS pair is 40 fins to keep the load on chp and chn small.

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

From bench/rx_ac.sp, run by `signoff sim signoff/galena.toml rx_ac --corner C` for C = tt, ss, ff, which runs -40 and 125 C at each corner. The bench drives the pad from a 40 ohm source at 0.25 V open circuit into the termination at code 8, so the pad sits at each corner's own mean. VREF comes from the DAC at the code nearest that mean. Both samplers load the outputs with their clocks held low. DC gain and peaking are from pad to sampler input, and the Cherry-Hooper figures are from the DC sweep of the pad around VREF (compression is the larger of the two signs at 125 mV, secant gain against small-signal gain). The noise is the output noise from 0.1 to 20 GHz in long mode over the DC gain.

| Corner | DC gain (dB) | Cherry-Hooper gain (dB) | Compression at 125 mV (dB) | Short mode at 5 GHz (dB) | Long mode at 5 GHz (dB) | Peak at (GHz) | Output common mode (mV) | Output at +-125 mV (mV diff) | Smallest tail Vds (mV) | Noise at the pad (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 17.14 | 2.53 | 0.24 | 0.07 | 8.99 | 5.02 | 399 | 1040 | 141 | 3.40 |
| tt, 125 C | 13.39 | 0.08 | 0.84 | -0.31 | 5.71 | 4.69 | 401 | 781 | 135 | 4.12 |
| ss, -40 C | 16.99 | 2.68 | 0.30 | 0.11 | 8.72 | 4.18 | 378 | 1007 | 121 | 3.49 |
| ss, 125 C | 12.85 | -0.33 | 0.98 | -0.38 | 5.23 | 3.81 | 376 | 756 | 122 | 4.28 |
| ff, -40 C | 17.44 | 2.60 | 0.35 | 0.02 | 7.27 | 6.32 | 420 | 1069 | 153 | 3.19 |
| ff, 125 C | 13.67 | 0.32 | 0.95 | -0.26 | 5.11 | 5.77 | 423 | 801 | 146 | 3.99 |

The supply of the rx_ac deck, which feeds one receiver with its own `rx_bias`, the DAC and both samplers, is 5.15 mA at tt and 25 C (3.6 mW), from the operating point at the pad mean.

### PRBS through a lossy channel

A PRBS7 of 147 bits (0 to 0.25 V, 20 ps edges) was sent through 40 ohm, 0.85 pF, 40 ohm, 0.85 pF and 40 ohm into the pad, with VREF at 125 mV through 3 kohm and 200 fF, `long` high and both samplers on the outputs. These runs were made on the previous buffer (0.5 mA, 3 + 3 kohm, 65 fF) at ss, 125 C and ff, -40 C, and have not been repeated on the present one. They gave eye heights of 480 and 961 mV differential and eye widths of 71 and 84 ps, with each output between 0.13 and 0.69 V. The deck is not kept in the repository.

## Open items

- The long-mode peak lies at 3.81 GHz at ss, 125 C, below the 4 GHz limit. The ratio of the two extreme peak frequencies stays near 1.62 against the 1.625 that the window allows, because the zero follows the passive spread and the loop crossover follows the loop gain, which is highest at ff, -40 C.
- The long-mode response at ff, 125 C is 5.11 dB against 5, and the DC gain at ss, 125 C 12.85 dB against 12.
- The Cherry-Hooper gain runs from -0.33 dB (ss, 125 C) to 2.68 dB (ss, -40 C), because the first stage's transconductance and TIS loop gain fall at 125 C. It stays linear (at most 0.98 dB of compression).
- The receiver's offset sigma (20.5 to 25.3 mV) and its noise at the pad (3.19 to 4.28 mV) miss the plan's 15 and 1.5 mV (receiver offset note).
- The limited output swings wider than the 0.35 to 0.55 V input range that the sampler bench covers.
- Not rerun on the present netlist: the PRBS deck and start-up at ss, -40 C.
