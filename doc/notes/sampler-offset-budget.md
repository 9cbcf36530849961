# Sampler: offset of the 16-fin input pair

## Seen

With 16-fin input devices and an 8-fin regenerative NMOS pair, one sigma of threshold mismatch on every device gave about 14 mV sigma at the sampler input at ss, 125 °C. With a pad-to-sampler gain of 2, the worst of 20 seeds after VREF training came to about 13 mV at the pad, above the specification's 12 mV.

## Cause

The input pair alone contributes 31 mV / √16 × √2 = 11 mV of sigma, and the rest of the latch, mostly the 8-fin regenerative NMOS pair, made up the difference to 14 mV. The pad budget allows 2.2 mV for half the difference between the two samplers over a gain of 4. Half the difference of two samplers has 1/√2 of the sigma of one, and the worst of 20 seeds lies near 2.2 sigma, so each sampler may have about 5.5 mV sigma at its input.

A 64-fin pair alone gives 5.5 mV, so 64 fins leave nothing for the latch. The first resize (64-fin pair, 16-fin regenerative NMOS, 40-fin tail) came to 6.5 mV sigma at tt, 25 °C and 6.9 mV at ss, 125 °C over 20 seeds of bench/sampler_offset.sp, about 2.7 mV at the pad. Doubling the regenerative NMOS to 32 fins cut the sigma by only 3 to 5% over the first 13 of the same seeds, because a shift on those devices moves the trip point by about 0.22 of itself at tt and the input pair carries the rest.

## Fix

The input devices are 80 fins and the regenerative NMOS 24 fins, with the tail doubled to 40 fins. The PMOS loads were cut to 8 fins because a shift on them moves the trip point by under 0.04 of itself. The offsets reached are given with the runs behind them in the design note Sampler, section Offset. The receiver must deliver its gain of at least 4 for the budget to close.
