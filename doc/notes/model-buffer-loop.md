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

First, `galena-model eye` on the old lane runs' wire and VREF code, with parameters refitted from the same corner's receiver deck (model against transistors), e and w weighted three to one in the AC fit:

| | tt | ss |
|---|---|---|
| eye height, model / transistors (mV) | 707.0 / 668.3 | 462.6 / 394.9 |
| eye width, model / transistors (UI) | 0.633 / 0.656 | 0.711 / 0.708 |
| height / width error (%) | 5.8 / 3.5 | 17.1 / 0.5 |

The weight of three on e had no reason behind it. With both nodes weighted alike the AC fit's residual fell from 8 to 15% to 3 to 6% of the DC gain, and the lone one at ss from 0.196 to 0.187 V against the transistors' 0.174 V (the rerun receiver above).

The lane bench at every corner, with codes trained on the final model (`signoff sim signoff/galena.toml lane`, transistors against model):

| | tt | ss | ff |
|---|---|---|---|
| eye height, transistors / model (mV) | 647.0 / 670.9 | 376.5 / 449.3 | 755.2 / 763.2 |
| eye width, transistors / model (UI) | 0.654 / 0.587 | 0.713 / 0.690 | 0.615 / 0.535 |
| height / width error (%) | 3.7 / 10.3 | 19.3 / 3.3 | 1.1 / 12.9 |

The height at ss is the nearest to the specification's 20%. The model's lone one after the idle preamble is still about 0.05 V high there, and the static tanh of the pair puts its flat levels about 10 mV beyond the transistors'. The model is now narrower than the transistors at tt and ff.
