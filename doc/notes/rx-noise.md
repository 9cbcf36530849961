# Receiver noise

## Seen

The model bench's noise run of the DQ receiver (long mode, 0.1 to 20 GHz, with the DRAM's source, the termination at code 8, the DAC and both samplers attached) gave 85.3, 62.8 and 89.7 mV rms at the receiver output at tt, ss and ff on the receiver of the first repair pass. The statistical eye then closed to a margin of -0.005, -0.24 and -0.17 UI at 1e-12. On the final receiver the model bench gives 67.2, 50.4 and 69.6 mV rms at tt, ss and ff. Referred to the buffer pair's input over the slope of its measured DC transfer at balance (10.29, 7.11 and 11.77), that is 6.53, 7.09 and 5.91 mV rms, and the statistical eye's margin at 1e-12 is -0.071, -0.245 and -0.047 UI (model bench on the blocks of commit e36e354, schematic). The final receiver was rerun at tt, 25 C in the same deck (a scratch copy of the model bench's receiver deck with the new rx, rx_bias and sampler netlists): 64.3 mV rms at the output and 16.7 mV rms referred to the DRAM's open-circuit source, so about 8 mV rms at the pad. The output spectrum is white noise at the receiver's input shaped by the long-mode response. In the model bench's noise run at tt (blocks of commit e36e354, schematic), the output density is 0.35 uV per root hertz at 0.1 GHz, rises with the long-mode peak to 0.89 uV at 5.1 GHz and falls to 0.08 uV at 20 GHz. Divided by |rx_out_long| it stays between 44 and 48 nV per root hertz over the whole band, and divided by the part of the response behind the first stage (|rx_out_long / rx_ch1_long|) between 20.6 and 21.0 nV. The noise is white where it enters, behind the first stage, so it is thermal and not flicker noise.

A single nmos_lvt with a 2 kohm load in the same kit and simulator gives 5.1 nV per root hertz at its gate (150 uA), close to 4kT gamma over gm, so the device noise model reads as expected and the receiver's figure is its own.

## Cause

The noise summary of the first-pass deck put 43% of the output noise power in the second transadmittance stage's current sinks (Nsink2p and Nsink2n), 20% in its split tails (Ntail3p and Ntail3n) and 8% in its degeneration resistor. The levels repair runs every current source at about 2.5 uA a fin, in weak inversion, so that it keeps its saturation at 125 C with about 120 mV across it. A source in weak inversion has the highest gm for its current, and its noise current (4kT gamma gm) enters the stage's output directly, where the degenerated pair's transconductance of about 0.35 mS refers it back to the input. The second stage sees the first stage's gain of only about 1, so its sinks are referred to the pad almost unattenuated.

## Fix

Not made in this revision. The ways out are a source degeneration resistor under each sink and tail (which needs headroom that the 0.665 V supply does not leave at 2.5 uA a fin), fewer fins at a higher current density for the sinks with the levels loop taking the difference, or more gain in the first stage so that the second stage's noise is divided by it. Each moves the levels that the repair set, so it needs the rx_ac rows and the lane rerun. The item stands in signoff/pending as rx_noise, and the model's margin row (a stretch row) is printed unmet meanwhile.
