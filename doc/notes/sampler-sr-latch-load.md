# Sampler: SR latch loading the StrongARM outputs

## Seen

The first cut hung a NAND SR latch straight on the StrongARM outputs (outm, outp). With an input that changed sign every cycle (±5 mV, 40 ohm source, 0.45 V common mode, typical and fast corners at −40 °C), outm fell on every evaluation and q stayed high.

## Cause

The NAND inputs see a gate capacitance that depends on the state of the latch, because the Miller charge and the series stack node differ between the side whose output is high and the side whose output is low. The outputs of the StrongARM therefore carried unequal loads set by the previous decision, a hysteresis far larger than 5 mV.

## Fix

An inverter of two fins now buffers each StrongARM output, and the SR latch is built from NOR gates on the inverted outputs. Both inverters are in the same state during reset, so the regeneration starts from equal loads. With the 16-fin first cut the same bench resolved ±5 mV in 45 ps (rising q) at typical and 63 ps at ss, 125 °C.
