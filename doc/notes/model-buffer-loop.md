# Model against transistors: the buffer loop

## Failure

The first lane runs with trained codes put the model's eye above the transistors' by 15.7, 49.3 and 13.3% in height and by 27.0, 15.2 and 28.0% in width at tt, ss and ff, against the specification's 20%. The eye was set by the lone one after the idle preamble, which reached 0.28 V at the model's output and 0.16 V on transistors at ss.

## Cause

The receiver was rerun alone at ss (schematic, the receiver deck of the block runs with a transient added) with the lane's own pad waveform as its input. Its output matched the lane's within a few millivolts, so neither the neighbours' crosstalk nor the samplers' kickback set the difference. The model's pad waveform matched the lane's within 3.7 mV rms, and its Cherry-Hooper output (chp - chn) matched the transistors' within about 5 mV over the whole burst. The difference arose in the buffer.

The buffer's transimpedance pair limits inside its own feedback. During a run of zeros the output sits at its limit, the loop is open, and the loop's input node x3 swings to about 120 mV from its balance point (about 50 mV at the edge of the pair's linear range). The next transition must first carry x3 back, so a lone bit comes out late and small. The model's buffer was a linear response, fitted at the balance point, followed by a tanh, which has no such memory: a lone bit got the full small-signal peaking.

Moving the limiting ahead of the buffer's response in the model, a quick test in the same setting, overshot every transition by 0.1 V and was no closer.

## Fix

The buffer is modelled by its nodes (the link model's notes give the equations): a static transadmittance, the loop input node with its time constant, the T network's middle node with the switched capacitor in long mode, and the pair's static transfer followed by the output node's time constant. The static parts come from the receiver's DC sweep (two tanh fits and a linear fit at DC), and the time constants from its AC runs, with x3 and s3 now probed in both. No transient run is needed.

Run on the ss input above, the loop's x3 followed the transistors' within a few millivolts through the whole burst, and its output put the lone one at 0.21 V against 0.16 V.

## Results

`galena-model eye` on the old lane runs' wire and VREF code, with parameters from the same corner's receiver deck (model against transistors):

| | tt | ss |
|---|---|---|
| eye height, model / transistors (mV) | 707.0 / 668.3 | 462.6 / 394.9 |
| eye width, model / transistors (UI) | 0.633 / 0.656 | 0.711 / 0.708 |
| height / width error (%) | 5.8 / 3.5 | 17.1 / 0.5 |

The AC fit leaves 8 to 15% rms of the DC gain over 0 to 20 GHz, largest in long mode at ff, and the lone one is still 0.05 V high at ss. Fixing the output node's time constant at the 19 ps that x3 to out shows in short mode made the AC fit worse (12 to 14%), so it was left free.
