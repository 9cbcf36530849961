# Receiver and its bias

The receiver (`rx`) compares the pad (`inp`) with VREF (`inn`) and drives the samplers or the strobe gate with a differential signal. It follows the limiting-amplifier structure of "Effect of Output Buffer Design on 40Gb/s Limiting Amplifiers Designed with InP HBT Technology" (section 3): two Cherry-Hooper transadmittance-transimpedance (TAS-TIS) stages and an active-load transimpedance output buffer. As in section 5 of that paper, the peaking is set in the buffer by the position of its feedback zero. Here the zero is the buffer's source-degeneration capacitor, which `long` switches in.

## Signal path

| Stage | Devices | Bias at tt | Role |
|---|---|---|---|
| first TAS | PMOS lvt pair, split tails, 3 kohm degeneration | 2 x 120 uA | takes the 125 mV common mode |
| first TIS | PMOS slvt pair, 10 kohm feedback, 1.6 kohm loads to vss | 250 uA | output near 0.2 V |
| second TAS | PMOS lvt pair, split tails, 3 kohm degeneration | 2 x 100 uA | drain near 0.4 V |
| second TIS | NMOS slvt pair, 10 kohm feedback, 1.5 kohm loads to vdd | 230 uA | lifts the signal to about 0.5 V for the buffer |
| buffer TAS | NMOS slvt pair, split tails, 6 kohm degeneration, 2 x 120 fF switched by `long` | 2 x 380 uA | the switchable zero |
| buffer TIS | NMOS slvt pair, 10 kohm feedback, PMOS active loads | 450 uA | gain and limiting |
| common-mode loop | 20 kohm sense resistors, NMOS error pair, PMOS mirror into the active loads | 60 uA | holds the output at 0.643 vdd |

The TAS drains of the Cherry-Hooper stages carry NMOS current sinks on nbias beside their bias resistors, so the resistors shunt little of the signal current. The buffer's TAS drains are fed the same way from pbias. The common-mode target is a resistor divider of vdd (0.45 V at 0.7 V), so the output common mode moves 22 mV either way with the supply.

`long` high closes two 32-fin NMOS switches that put 120 fF from each buffer source to vss. Their on resistance must stay well below the capacitor's 270 ohm at 5 GHz, or the boost is lost (see rx-bring-up.md).

## Bias

`rx_bias` is a beta multiplier (4-fin NMOS diode, 16-fin NMOS with 2.4 kohm, PMOS mirror) with about 33 uA at tt. A 200 kohm pull-up and a weak rvt sense device hold an injector on until nbias is near its final value. nbias and pbias carry 10 fF of decoupling each. One `rx_bias` feeds both receivers of a byte.

## Ports and levels

| Port | Level |
|---|---|
| inp | pad, 0 to 0.25 V |
| inn | VREF, about 125 mV, high impedance |
| outp, outn | differential, common mode 0.43 to 0.49 V, outp high when inp is above inn |
| long | CMOS level, high for peaking |
| nbias | NMOS gate bias from `rx_bias`, about 0.38 V |
| pbias | PMOS gate bias from `rx_bias`, 0.23 to 0.31 V |

Each output was loaded with 6 fF in every bench.

## Results (schematic)

Small-signal figures come from bench/rx_ac.sp (DC over 1 MHz, peaking as the 5 GHz response over DC). The limits are the specification's: long-mode peaking at least 5 dB, short-mode peaking from -3 to +1 dB.

| Corner | DC gain (dB) | Long peaking (dB) | Short peaking (dB) | Output common mode (V) | Supply current (mA) |
|---|---|---|---|---|---|
| tt, 25 C | 16.8 | 9.6 | -0.48 | 0.462 | 2.2 |
| tt, -40 C | 19.3 | 11.9 | -0.45 | 0.460 | 1.9 |
| tt, 125 C | 9.8 | 6.6 | -0.45 | 0.461 | 2.5 |
| ss, 125 C | 6.0 | 7.0 | -0.64 | 0.436 | 1.9 |
| ss, -40 C | 18.0 | 11.8 | -0.63 | 0.437 | 1.6 |
| ff, -40 C | 19.9 | 11.4 | -0.32 | 0.483 | 2.5 |
| ff, 125 C | 12.5 | 5.7 | -0.32 | 0.486 | 3.3 |

The supply current is one receiver with its own `rx_bias` (the bias is about 0.07 mA of it), so the typical power is about 1.5 mW.

A PRBS7 of 147 bits (0 to 0.25 V, 20 ps edges) was sent through 40 ohm and two RC sections (40 ohm, 0.85 pF each, 10 dB down at 5 GHz) with VREF at 125 mV and `long` high, after a supply ramp of 1 ns with no initial conditions. The eye was read at the best sampling delay from bit 12 on, with the width taken as the span of delays where the eye is open.

| Corner | Eye height (mV diff) | Eye width (ps) | Output swing (mV p-p diff) |
|---|---|---|---|
| tt, 25 C | 742 | 93 | 920 |
| ss, 125 C | 334 | 90 | 507 |
| ss, -40 C | 743 | 90 | 983 |
| ff, 125 C | 557 | 89 | 630 |

Start-up of `rx_bias` with two receivers on its lines, nbias within 1% of its final value after the supply reaches vdd: 1.55 ns at tt, 1.77 ns at ss 125 C, 2.33 ns at ss -40 C, 0.99 ns at ff -40 C, 1.23 ns at ff 125 C.

## Open items

- The DC gain from pad to output is below 4 (12 dB) at 125 C at tt and ss (3.1 and 2.0). Long-mode peaking and the eye still meet their figures there.
- The Cherry-Hooper stages are not linear over the whole pad swing. Their gain is 2.7 at tt, not 1.5, and they compress by 1 dB at 75 mV from VREF and by 4.2 dB at 125 mV (2.4 dB at ss 125 C). The model's tanh fit at the buffer input must take this into account until the stages are reworked.
- Each single-ended output swings from about 0.22 to 0.68 V when limiting at tt, wider than the 0.35 to 0.55 V input range of the sampler pairs, although the common mode stays inside it.
- The ff corner at 125 C has the least long-mode margin (5.7 dB against 5).
- Not run: mismatch, noise, short mode with a PRBS, the doubled wire load, and ff at 25 C.
