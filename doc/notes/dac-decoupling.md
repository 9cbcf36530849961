# VREF decoupling in code-switched segments

## Seen

A single capacitor from vref to VSS cannot meet both the kick and the settling needs. With 20 uA in the string, a tap near 125 mV has a source resistance of about 6.5 kohm at typical, and the pass-gate tree adds 2 to 5 kohm. A degenerated slvt PMOS pair of 32 fins on the receiver's other input, toggled from 0 to 0.25 V at 5 GHz, needs about 150 fF on vref for a 1 mV peak-to-peak kick, and a 64-fin pair about 300 fF. At 300 fF the time constant is near 3 ns, so vref would still be tens of millivolts low 2 ns after a supply ramp.

## Cause

The string's current, and with it the tap's resistance, is set by the power budget, so the RC cannot be made short enough with the capacitance that the kick needs.

## Fix

The 300 fF is split so that it divides the supply in the same ratio as the string at every code. A fixed part goes to VDD, a fixed part to VSS, and six binary segments (1.25 fF times 2 to the bit) go to the buffered code bits, so that a segment sits on VDD when its bit is high. A supply ramp then moves vref to its level at once, and only the mismatch with the tree's own capacitance is left to settle through the string. The two fixed parts were trimmed by about 10 fF for that capacitance from the ramp response. The segments also move vref at once on a code change, apart from a short glitch while the bits switch.

## Results

Schematic, scratch decks with the DAC alone (3 fF on vref) and with the receiver (`rx` and `rx_bias` from spice/, pad driven at 5 GHz through 40 ohm with the termination at code 8).

Supply ramp from 0 in 100 ps, code bits tied to the ramping supply, error of vref from its final level 2 ns after the ramp:

| Corner | Code 0 (mV) | Code 33 (mV) | Code 63 (mV) |
|---|---|---|---|
| tt, 25 C | -0.8 | -0.4 | -0.2 |
| ss, 125 C | -2.1 | -0.5 | -0.1 |
| ff, -40 C | +0.6 | +1.0 | +0.7 |

Kick on vref at code 30 with the receiver toggled at 5 GHz (peak to peak, after 20 ns):

| Corner | Kick (mV) |
|---|---|
| tt, 25 C | 0.13 |
| ss, 125 C | 0.08 |
| ff, -40 C | 0.23 |

With the estimated 32-fin slvt pair in place of the receiver the kick was 0.5 to 0.95 mV, and with 64 fins 1.0 to 1.8 mV, over the same three corners.

A code step from 31 to 32 at typical dips to 85 mV for about 0.2 ns while the bits pass each other, then lies within 1.2 mV of the new level 1 ns after the step and within 0.2 mV 9 ns after it.
