# VREF DAC span against step size

The DAC is a string of 44 kohm from VDD to VSS: 30.08 kohm on top, 63 steps of 183.5 ohm, and 2.36 kohm at the foot. Every resistor moves with the same spread, so each level is a fixed fraction of the supply and does not move with resistor spread or temperature. It moves only with VDD.

## Seen

No set of taps on such a string gives both the span of 40 to 210 mV at every corner and a step of at most 3 mV. The lowest level must be at most 40 mV at 0.735 V (a ratio of 0.0544) and the highest at least 210 mV at 0.665 V (a ratio of 0.3158). The 63 steps must therefore cover a ratio of 0.2614, which is 3.05 mV a step at 0.735 V, even with no margin at either end.

## Cause

The supply tolerance of 5% either way widens the span in volts by 10.5% from the slow to the fast corner, and a 63-step span of 170 mV leaves only 1.7% between the step limit and the span. A transistor at the foot of the string, whose resistance falls as the supply rises, would pull the lowest level down at the fast corner. It was rejected because the resistor spread acts against it: the ratio of the transistor to the resistors is lower at the slow corner at -40 C than at the fast corner at 125 C, which is the wrong way round.

## Fix

The span is held at every corner with about 0.4 mV to spare at each end, and the step is allowed to reach 3.07 mV at the fast corner (3.08 mV at 125 C, where the tree's leakage adds to it). Half a step of quantisation error is then 1.54 mV in place of 1.5 mV in the pad-referred offset budget.

## Results

bench/vref_dac_levels.sp, schematic, code bits through 1 kohm, 3 fF on vref.

| Corner | Temp (C) | Level 0 (mV) | Level 63 (mV) | Largest step (mV) | Smallest step (mV) | Supply current (uA) |
|---|---|---|---|---|---|---|
| tt | 25 | 37.55 | 221.46 | 2.920 | 2.916 | 15.9 |
| tt | -40 | 37.55 | 221.46 | 2.920 | 2.919 | 15.9 |
| tt | 125 | 37.68 | 221.44 | 2.932 | 2.792 | 16.0 |
| ss | 125 | 35.78 | 210.37 | 2.782 | 2.674 | 13.2 |
| ss | -40 | 35.67 | 210.39 | 2.783 | 2.764 | 13.1 |
| ff | -40 | 39.42 | 232.53 | 3.066 | 3.065 | 19.7 |
| ff | 125 | 39.58 | 232.51 | 3.080 | 2.918 | 19.8 |

Every step is positive, so the DAC is monotonic at each corner. The spread of the steps at 125 C comes from the off pass gates' leakage into the selected path, and lvt gates keep it to about 0.15 mV.
