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

## Attempts

Each attempt below is a model rerun on the same blocks, then `make snapshot`, the logic bench and the lane bench at every corner with codes trained on that model (transistors against model, height and width error in %).

| Model | tt | ss | ff | Result |
|---|---|---|---|---|
| buffer as a response and a tanh (the first trained lanes) | 15.7 / 27.0 | 49.3 / 15.2 | 13.3 / 28.0 | three misses |
| buffer loop, AC fit weighting e three times w | 6.3 / 3.5 | 20.7 / 0.2 | 7.9 / 6.0 | height at ss |
| buffer loop, e and w weighted alike | 3.7 / 10.3 | 19.3 / 3.3 | 1.1 / 12.9 | every agreement row met, but the model's own eye width at ff fell to 0.573 UI against the specification's 0.6 (model bench, CI run of 8c61fec) |
| buffer loop with the pair's gate-drain coupling (tau_g, tau_h) | 7.0 / 3.5 | not run (a logic fault gave VREF 63) | 0.8 / 3.2 | the AC fit's residual fell from 4 to 10% to 0.5 to 2% of the DC gain |
| the same, and the second Cherry-Hooper stage as its loop | 5.0 / 2.7 | 20.9 / 2.3 | 2.3 / 2.2 | height at ss |
| the same, with the lane's neighbour patterns as far-end crosstalk at the pad | 2.9 / 1.4 | 19.2 / 0.8 | 6.0 / 1.2 | kept; every agreement row met |

The weight of three on e had no reason behind it, and the coupling came from the output node's response: x3 to out is a clean 19 ps pole in short mode, while the fit without coupling put tau_o at 6 to 12 ps. The second stage went from 3.8 mV to 1.6 mV of error in the lone one's 15 mV peak at the Cherry-Hooper output (receiver alone at ss, VREF code 30). The first stage did not fit the loop form (its regression gave a negative gx) and stays a response and a tanh; it is within 10% of linear over the pad's span.

## Results

The lane bench at every corner, with codes trained on the kept model (`signoff sim signoff/galena.toml lane`, transistors against model):

| | tt | ss | ff |
|---|---|---|---|
| eye height, transistors / model (mV) | 668.1 / 687.2 | 378.3 / 451.0 | 784.3 / 736.8 |
| eye width, transistors / model (UI) | 0.653 / 0.662 | 0.712 / 0.718 | 0.614 / 0.621 |
| height / width error (%) | 2.9 / 1.4 | 19.2 / 0.8 | 6.0 / 1.2 |

The height at ss is 0.8 inside the specification's 20%. The eye there is set by the lone one after the idle preamble (bit 6), which reaches 0.245 V in the model without the neighbours and 0.203 V on transistors. The neighbours take 4 mV of it on transistors: the same lane deck with the neighbours held low gave 0.207 V and an eye of 384.2 mV, and its pad then matched the model's within 0.24 mV rms (3.7 mV with the neighbours), so the crosstalk block run and the neighbours' patterns were added to the model's eye (the link model's notes). The rest is the receiver: run alone at VREF code 30 on the lane's pad waveform, the transistors' lone one was 0.228 V and the model's loops, driven by the transistors' own Cherry-Hooper output, gave 0.247 V. The loops' time constants are fitted at balance, while this bit starts from a long limited run, and the first stage stays a response and a tanh.

## Which runs chose the model

Each model in the attempts table was judged by the agreement rows of the long-channel lane (agree_height and agree_width, bench lane at tt, ss and ff), and the one kept is the last, which met both rows at every corner while the model's own eye rows held too. Those rows therefore show the choice of the model as well as its agreement, and the height at ss (19.2% against 20) most of all. The short-channel lane (bench lane_short) played no part in the choice. Its agreement (6.5 / 2.1, 4.9 / 2.3 and 4.2 / 2.4% at tt, ss and ff, datasheet) is the only agreement figure of the kept model that had no part in choosing it.

## Eye windows

Every lane figure above was measured with the transistor eye's window starting a channel group delay (323 ps) after bit 0 left the DRAM, while the model's eye started at its own latency (395 ps at tt), so the transistor window opened 72 ps, most of a UI, ahead of the model's. The lane bench now starts the transistor eye's window at the model's latency for the DQ path in the lane's mode (`galena-model pulse --mode`), so both eyes cover the same 128 UIs. The energy is still taken over the 128 UIs that start a channel delay after bit 0, when the bits cross the pad.

| Lane at tt (bench lane, transistors and model) | Window a channel delay after bit 0 | Window at the model's latency |
|---|---|---|
| eye height, transistors / model (mV) | 668.1 / 687.2 | 657.3 / 687.2 |
| eye width, transistors / model (UI) | 0.653 / 0.662 | 0.653 / 0.662 |
| height / width error (%) | 2.9 / 1.4 | 4.6 / 1.3 |
| trained codes (DQ VREF, DQS VREF, quarter-UI, deskew) | 25, 28, 5, 20 | 25, 28, 5, 22 |

The run at the model's latency also has the strobe delays of the DQS receiver feed (design review RM7), which moved the trained deskew code by two and the energy from 0.2632 to 0.2634 pJ. The eye is taken at the DQ receiver output, ahead of the samplers. The lane at ss and ff and the short lane have not been run with the aligned window.
