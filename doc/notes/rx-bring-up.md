# Receiver bring-up

## Long-mode boost limited by the zero switch

In bench/rx_ac.sp at tt, the long-mode response at 5 GHz stayed near 5 dB above DC whatever the degeneration capacitor. The 8-fin NMOS switch in series with the capacitor had an on resistance near 1 kohm, far above the 320 ohm of a 100 fF capacitor at 5 GHz, so the zero never formed. The switches were widened to 32 fins, which raised the long-mode peaking to 8 to 9 dB at tt.

## Cherry-Hooper gain collapse at 125 C

At ss and 125 C the DC gain fell to 3 to 4 dB while tt at 25 C gave 15 dB. The operating point showed the second stage's TIS tail at 48 mV drain-source voltage, deep in triode, and its input node at 0.29 V. The TAS drain level is set by the difference between the PMOS tail current (pbias) and the NMOS sink current (nbias), and that difference moves with temperature and corner, so the level is fragile. More bias current made the gain worse. Reducing the first stage's sink from 14 to 11 fins and moving its input pair to lvt restored 6 dB at ss 125 C. The gain at 125 C is still short of the target, and a stage with a level set by resistors alone is the next step.

## Slow start of the bias

After a 1 ns supply ramp, nbias needed 3.7 ns to come within 1% of its final value at tt. Once the start-up injector switched off, the beta multiplier crept up slowly while charging 30 fF of decoupling on each line plus the receivers' gates. The decoupling was cut to 10 fF and the start-up sense device was made a 1-fin rvt device, so the injector stays on longer. The settling time fell to 1.55 ns at tt and 2.33 ns at ss -40 C.

## Instance names

ASAP7 transistors are OSDI devices, and ngspice takes a PMOS line that begins with P as something else and fails with "Unable to find definition of model 4". Every transistor line, PMOS included, begins with N.
