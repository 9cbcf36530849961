# Receiver bring-up

The figures below come from schematic runs of bench/rx_ac.sp or from operating-point decks of the receiver alone, at the corner and temperature named.

## Levels set by a difference of currents

The first receiver set the Cherry-Hooper drain levels by the difference between the pbias tails and the nbias sinks. At ss, 125 C the second TIS tail sat at 48 mV and the DC gain fell to 6 dB, against 19.9 dB at ff, -40 C. The stages were rebuilt so that no level rests on a current difference alone. Sinks and sources that carry a TAS current are ratioed to its tail, and the residue goes to a local common-mode loop on y1, ch and the output. The second TIS lost its tail, and its input now sits at its own gate level. Every tail now keeps at least 123 mV at every corner and temperature end.

## Start-up injector left on

With the beta-multiplier core moved into weak inversion, the 1-fin rvt sense device first had its gate on the core diode node, near 0.29 V. It could not pull its node low against the 200 kohm pull-up at ss, -40 C, so the injector kept feeding pbias into the core and the two core branches carried 15 and 20 uA instead of equal currents. Moving its gate to nbias was enough while nbias sat near 0.38 V, but once nbias moved to 2.5 uA per fin (0.30 V) the rvt device failed again (41 and 47 uA at tt, 44 and 62 uA at ff, -40 C). The sense device is now a 2-fin lvt device on nbias, and the branches agree within 10% at every corner.

## Constant-gm bias that was not constant

The landed beta multiplier (4-fin diode, 16-fin wide device, 2.4 kohm) ran at 8 uA per fin, and its diode's gm times R ranged from 0.69 (ss, 125 C) to 0.92 (ff, -40 C). In weak inversion the law gm = ln K / R holds at any temperature, so the core was moved to about 2.5 uA per fin with K = 8 (16 and 128 fins, 2.1 kohm). Its gm times R now stays within 1.56 to 1.75 at tt 25 C, ss and ff at both ends. A separate PMOS copy and a 16-fin diode make nbias.

## Current sources near triode at 125 C

With every tail and load at 8 uA per fin, the PMOS loads and tails showed gm/gds of 1.4 to 3 at ss, 125 C, because their saturation voltage nearly used up the 0.2 to 0.25 V they had. The Cherry-Hooper gain at ss fell from 2.35 at -40 C to 1.02 at 125 C. Every current source now runs at about 2.5 uA per fin, four times the fins for the same current, and its gm/gds at ss, 125 C is about 5 to 25.

## First TAS in triode at a 0 V pad

With pmos_slvt inputs and x1 at 0.15 V, the input device on the pad side went into triode when the pad fell to 0 V (source 0.35 V, drain 0.21 V at tt). The small-signal gain of the first stage fell by 3.7 dB at that end. The pair is now pmos_lvt, whose higher threshold keeps it saturated, and x1 is held lower (y1 at 0.171 vdd, x1 near 0.13 V). The Cherry-Hooper compression at 125 mV is 0.82 dB or less at every corner.

## Common-mode trim out of range at ff, 125 C

The ch loop first drove 48-fin lvt sinks alone. At ff, 125 C the error amplifier's output could not go below 0.30 V, where those sinks still took 236 uA, so ch stood 30 to 80 mV above its target and the buffer TAS went into triode. The sinks were split into a fixed part ratioed to the second TAS tails and a 4-fin rvt trim, which now holds ch within 9 mV of its target at every corner.

## Output common-mode offset

The output loop left outp and outn 50 to 60 mV off target, in either direction depending on the mirror ratio. The loop balances only when Nloadp over Nmirror equals half of Ntail6 over half of Ntail7, because both sides of the error pair carry currents ratioed from nbias. Nmirror is 20 fins against 180-fin loads, with Ntail7 at 48 fins against Ntail6 at 432.

## Zero switch and its off-state capacitance

A MOS capacitor driven by an inverter of `long` was tried as the switched element. In its off state the device kept enough capacitance to peak the short mode by up to 1.8 dB at tt. It was replaced by ideal capacitors and a switch. Grounded 24-fin switches then limited the long-mode boost at 125 C. Widening them to 64 fins raised the long-mode figure at ff, 125 C from 4.5 to 5.0 dB, but the added off-state capacitance raised the short mode at the cold end. One 32-fin switch between the two capacitors gives the same on resistance per side with half the off-state capacitance.

## Long-mode boost at 125 C and peak below 4 GHz

The first buffer (0.5 mA, 64-fin pair, 3 + 3 kohm T network, 65 fF) reached only 4.38 dB at 5 GHz in long mode at ss, 125 C, and its peak lay at 3.1 to 3.7 GHz at ss and at tt, 125 C. Its short mode reached 1.33 dB at ss, -40 C. Splitting the response at chp and chn showed that the Cherry-Hooper stages lose only 0.5 dB at 5 GHz at ss, 125 C, so the buffer set both the peak and its frequency. In long mode the T midpoint is grounded above the zero, and the outer T resistor then loads the output in parallel with the device output resistance. The two samplers add a fixed load of their own. Together they held the open-loop gain at 5 GHz, and with it the boost, near 5 dB at 125 C.

The buffer TIS current was doubled to 1 mA with the pair, loads and the output common-mode loop scaled to match, so the fixed loads take a smaller share and the loop gain rises. The T network went to 2.5 + 2.5 kohm and the zero capacitors to 45 fF, which moves the peak up. The second TIS feedback went from 12 to 9 kohm, so the Cherry-Hooper stages lose 0.2 dB instead of 0.5 dB at 5 GHz at ss, 125 C, and the second TAS degeneration (2.6 kohm) and buffer TAS degeneration (0.9 kohm) recover the DC gain. The buffer TAS pair went from 60 to 40 fins to take capacitance off chp and chn. The long mode at 5 GHz is now 5.23 dB or more at every corner and temperature end, and the short mode is 0.86 dB at most.

A feedback capacitor across the outer T resistor, a resistor across x3 or across the outputs, lower x3 pull-ups, lvt or rvt buffer devices, a wider buffer pair and a 1.5 mA buffer were also tried, and each lowered the long-mode figure at 125 C. MOS capacitors in place of the 45 fF capacitors held the peak frequency within 4.9 to 5.9 GHz, because their capacitance does not follow the passive spread, but their junction capacitance stays on the T network with `long` low and peaked the short mode by 2 to 10 dB. The peak frequency at ss, 125 C stays at 3.99 GHz. Its ratio to the peak at ff, -40 C is near 1.62 in every sizing tried, against the 1.625 that the 4 to 6.5 GHz window allows.

## Instance names

ASAP7 transistors are OSDI devices, and ngspice takes a PMOS line that begins with P as something else and fails with "Unable to find definition of model 4". Every transistor line, PMOS included, begins with N.
