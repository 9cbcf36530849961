# Margin scan

The margin scan runs the whole lane on transistors at tt (long channel, long mode) with its sampling point and its DQ VREF moved away from the trained codes, and counts the errors at each point beside the model's prediction for exactly the same codes. The eye rows compare the model with the transistors on the eye alone. The scan compares them on the sampling margin as well, which is what the samplers see.

## Method

`make scan` runs outside CI. It first runs `signoff sim signoff/galena.toml model --corner tt --out build/scan/blocks`, which gives the corner's header and netlist and the block runs of bench model (the same block_runs that bench lane calls). bench/margin_scan.py then works from that run folder. It reads the corner's models, supply, temperature and resistor scale from the header that signoff wrote, uses the netlist cells.spice of the same folder, trains the x16 logic on the model with `galena-logic train` as bench lane does, and builds each point's deck with lane_body from bench/lane.py. Each point is therefore the lane deck of bench lane with four bursts (64 bits of PRBS7) in place of eight and its own codes. It runs in its own folder under build/scan/points, with at most four ngspice runs at once.

| Point | Codes moved | Values |
|---|---|---|
| trained | none | DQ VREF 25, DQS VREF 28, quarter-UI 5, deskew 20, strobe lag 343.4 ps |
| time | quarter-UI and deskew | lag moved by -45, -30, -15, +15, +30 and +45 ps |
| vref | DQ VREF | -12, -8, -4, +4, +8 and +12 codes |

The lag of a setting is tq[q] + td(code) - td(0) from the block runs' rising delays, with td interpolated between the measured deskew codes, as bench lane computes it. The scan keeps the setting whose lag is nearest the target. Lags within half a deskew step (0.78 ps at tt) of the nearest count as equal, and of those the quarter-UI setting nearest the trained one is kept, so that the shifts from -15 to +45 ps move the deskew line alone and those of -30 and -45 ps take quarter-UI setting 4. Every achieved shift lies within 0.7 ps of its target.

Errors are counted as bench lane counts them. galena-meas bits reads the demux outputs from gate_en onwards and slides the 70 recovered bits along the wire sequence (idle bits, data, idle bits) to the offset with the fewest errors. For the model, `galena-model read` gets the same DQ and DQS wire sequences, the same gate_en time on its own time axis (from the start of the preamble), the gate left open to the end, and the point's codes. Its 70 sampler decisions are aligned freely along the same wire in bench/margin_scan.py (align_errors), which takes the first offset with the fewest errors as galena-meas does. The eye at the DQ receiver output is measured at every point as in bench lane, and a point whose eye can't be measured keeps its error count.

A window is the run of error-free points that holds the trained point. Its edges are the outermost error-free points, so the scan's step (15 ps, and 4 codes or 11.7 mV at the pad) is its resolution.

## Results

| Point | Shift (ps) | VREF (mV) | q, deskew | Errors, transistors | Errors, model | Eye, transistors (mV / UI) |
|---|---|---|---|---|---|---|
| time-45ps | -45.0 | 0 | 4, 6 | 11 | 9 | 680.3 / 0.677 |
| time-30ps | -29.6 | 0 | 4, 17 | 3 | 0 | 684.2 / 0.688 |
| time-15ps | -14.3 | 0 | 5, 10 | 0 | 0 | 694.2 / 0.689 |
| trained | 0 | 0 | 5, 20 | 0 | 0 | 682.8 / 0.692 |
| time+15ps | +14.9 | 0 | 5, 30 | 0 | 0 | 662.0 / 0.693 |
| time+30ps | +30.4 | 0 | 5, 40 | 0 | 0 | 682.1 / 0.689 |
| time+45ps | +44.4 | 0 | 5, 49 | 3 | 8 | 681.0 / 0.676 |
| vref-12 | 0 | -35.0 | 5, 20 | 3 | 1 | 347.2 / 0.710 |
| vref-8 | 0 | -23.4 | 5, 20 | 1 | 0 | 493.1 / 0.705 |
| vref-4 | 0 | -11.7 | 5, 20 | 0 | 0 | 620.7 / 0.694 |
| vref+4 | 0 | +11.7 | 5, 20 | 0 | 0 | 653.9 / 0.699 |
| vref+8 | 0 | +23.4 | 5, 20 | 1 | 0 | 545.3 / 0.702 |
| vref+12 | 0 | +35.0 | 5, 20 | 2 | 1 | 413.3 / 0.716 |

Every point compared 70 bits (64 data bits). The VREF shifts are DAC levels from the block runs, referred to the trained code's 110.5 mV. The transistor eye's height moves with VREF because the eye is measured about zero at the receiver output.

| Window | Low edge | High edge | Centre | Width |
|---|---|---|---|---|
| sampling shift, transistors | -14.3 ps | +30.4 ps | +8.0 ps | 44.7 ps |
| sampling shift, model | -29.6 ps | +30.4 ps | +0.4 ps | 60.0 ps |
| DQ VREF, transistors | -11.7 mV | +11.7 mV | 0 mV | 23.4 mV |
| DQ VREF, model | -23.4 mV | +23.4 mV | 0 mV | 46.7 mV |

Figures from one `make scan` (build/scan/points, transistors for the lane and the model where named). The scan took 27.0 minutes of wall time and 4,997 CPU s: 315 s of block runs, 4,653 s in the 13 lane transients (332 to 374 s each) and the rest in the training and the model. The centres of the sampling windows differ by 7.7 ps, under one step, and those of the VREF windows agree. The widths differ by 25% and 50%, so the cause was looked for.

The plot of the latest scan is in the section On the receiver of attempt 9.

## Why the windows differ

The transistors sample about 8 to 10 ps earlier against the data than the model does, and the scan's coarse steps turn that shift into a narrower transistor window on both axes. The lag that the model takes from the block runs is 3 to 4 ps too long in the DQS receiver and 3.4 ps too long in the strobe gate and delay lines. The rest comes from the DQ receiver, whose output is 1 to 3 ps later on transistors than in the model.

The strobe path was taken apart on a copy of the trained point's deck that also saves the DQS receiver output (xlane.dqs_p, xlane.dqs_n), the gated strobe and the quarter-UI line's output, run by hand to 7.5 ns (about 30 UIs of data). Its crossings were compared with `galena-model trace` of the same wire sequences and with `galena-model read` of the trained codes.

| Stage (trained point) | Rising edges | Falling edges |
|---|---|---|
| DQS pad crossing of DQS VREF, transistors against the model (whole point, 37 edges each) | +0.3 ps | +0.2 ps |
| DQS receiver output crossing, transistors against the model | -3.2 ps | -4.0 ps |
| DQS receiver output to clk, transistors | 340.0 ps | 337.2 ps |
| the same from the block runs (tq5 + td(20) - td(0)) | 343.4 ps | 340.7 ps |
| clk, transistors against the model | -6.6 ps | -7.5 ps |
| DQ receiver output crossing, transistors against the model (whole point, 14 crossings each) | +2.7 ps (sd 3.2) | +1.1 ps (sd 2.6) |

The spread of every figure from the DQS receiver output onwards is under 0.6 ps over its 16 to 18 edges. The DQS VREF in the lane is 119.4 mV against the block runs' 119.3 mV, so the DQS threshold and the channel are ruled out, and with them the model's use of the DQ line's Z-parameters for the strobe.

The strobe delays of the block runs (bench/strobe_delays.sp) drive the strobe gate from an ideal source, 300 mV peak to peak differential through 40 ohm at a 0.45 V common mode with 20 ps edges (15 mV/ps). In the lane the DQS receiver drives it with about 900 mV peak to peak at 0.395 V, 21.5 mV/ps at the crossing. Settings 4 to 7 of the block runs' deck were run again by hand with swing = 0.225 and cm = 0.395. tq5 came out at 312.3 ps against 315.2 ps and tqf5 at 310.0 ps against 312.7 ps, so the gate's drive accounts for 2.9 and 2.7 ps of the 3.4 and 3.5 ps. The rest is within the deskew line's interpolation between codes 16 and 32.

The model runs the DQS receiver with the DQ receiver's parameters, which the block runs fit with both samplers as the load. On transistors the DQS receiver drives the strobe gate instead and is 3 to 4 ps ahead of the model, while the DQ receiver is 1 to 3 ps behind it. No receiver run with the strobe gate as load was made, so the load is a likely cause and not a shown one.

The errors bear the shift out. Three more transistor points were run with the committed script (`--shifts=-22,37 --vref-steps=6`, build/scan/extra2), and the model alone was stepped by hand through every second picosecond of shift and every VREF code with the scan's own functions.

| Figure | Transistors | Model |
|---|---|---|
| errors at -22.6 ps | 2 (data bits 6 and 54) | 0 |
| errors at +36.6 ps | 0 | 1 |
| errors at +17.5 mV | 0 | 0 |
| error-free shifts, finest known | edges between -22.6 and -14.3 ps and between +36.6 and +44.4 ps | -32.5 to +33.5 ps (2 ps steps) |
| error-free VREF codes at the trained timing | edges between 17 and 21 and between 31 and 33 | 17 to 34 (-23.4 to +26.3 mV) |
| error-free VREF codes with the sampling 6 to 9 ps earlier | | 18 to 33 (-20.4 to +23.4 mV) |

The transistor window is thus 51 to 67 ps wide against the model's 66 ps, and its centre lies 6.5 to 14.5 ps later in shift than the model's (+0.5 ps), which matches the 8 to 10 ps measured along the paths. At -45 ps the transistors' sampling point lies more than half a UI ahead of the eye centre. The free alignment then places it one UI off (first bit 12 against 13) and reports the error pattern of the late side of the previous bit, which the model shows from +44 to +47 ps.

The same bits set the VREF edges in both. The low edge fails data bit 54, a lone zero after five ones, and the high edge fails data bit 6, the first one after the idle line. With the sampling 9 ps earlier the model fails bit 54 at code 17 exactly as the transistors do. At code 33 the transistors fail bit 6 where the model is still clean, so the transistors' first one after the idle line is lower than the model's by up to one code (about 3 mV at the pad), the same difference that is larger at ss. Each edge therefore moves by one code at most, and the 4-code step turns that into 23.4 against 46.7 mV.

The sampler's delay (8.0 ps) and aperture (10.0 ps) from the block runs are not separated from the rest. The measured clk and DQ timing (8 to 10 ps) matches the shift that the errors show to within the scan's resolution, so the sampler's delay on transistors can differ from its block run by a few picoseconds at most. gate_en is driven differently in the lane (a ramp through 200 ohm) and in the strobe delay bench (a logic-sized inverter), but it is static while the measured edges pass and so does not enter the steady delays.

## Fix not applied

The gate's drive in bench/strobe_delays.sp is clearly at the cause of 2.9 ps. The change would move the block runs' strobe delays at every corner, and with them the trained codes, the committed logic snapshots and the lane rows, which need the model bench, `make snapshot` and the lanes run again at all three corners. It is therefore left as a proposal: drive the strobe delay deck with the DQS receiver's output swing and common mode at each corner, or from a DQS receiver. A DQS receiver fitted with the strobe gate as its load is the second proposal. Neither was tried beyond the hand runs above.

## After the strobe gate took the receiver's output

The block runs now drive the strobe gate from the DQS receiver, the second proposal's first half. A second scan on commit 74d78f3 trained deskew 22 in place of 20 and gave the same timing windows to the step: -14.5 to +30.5 ps on transistors (centre +8.0 ps, 45.0 ps wide) against -29.8 to +30.5 ps in the model (centre +0.4 ps, 60.3 ps). The transistors' VREF window widened to -11.7 to +23.4 mV (35.0 mV, centre +5.8 mV) against the model's -23.4 to +23.4 mV. The timing centres still differ by 7.6 ps, under one step, and the widths by 25%, so the part of the strobe lag that the DQS receiver's own delay carries (3 to 4 ps, the model's DQS path using the DQ receiver's parameters with the samplers as load) and the DQ receiver's 1 to 3 ps remain. The scan took 4,816 CPU s.

## The receivers' loads

Both receivers are the same cell, but the DQ receiver drives the two samplers, whose input pairs have 80 fins a device, while the DQS receiver drives the strobe gate, whose input devices have 4. The model ran both on one set of entries, fitted with the samplers on the outputs and both sampler clocks held low. In the lane the two clocks are complementary, so one sampler is always evaluating with its input pair conducting, while with its clock low a pair's tail floats up until the pair barely conducts.

The loads were compared on a block deck run by hand at tt (transistors). The receiver run's netlist, with the bench DRAM behind 40 ohm and 200 fF, the long channel's single line, the termination at code 8 and VREF at code 29, carried 6 idle bits, 6 strobe cycles and 40 bits of PRBS7 from 1 ns, with the supplies ramped from zero. Its 28 output crossings were compared between loads and with `galena-model trace` of the same wire at code 29 on the block runs' entries before and after the change below. A positive figure means that the transistors cross later.

| Load on the receiver outputs | Against both clocks low | Against the model, old entries (all, strobe cycles, PRBS) | Against the model, new entries (all, strobe cycles, PRBS) |
|---|---|---|---|
| both samplers, clocks held low (the old block run) | 0 | -0.25, -1.12, +0.30 ps | |
| both samplers, clocked at 5 GHz at the lane's sampling phase | +2.42 ps | +2.16, +1.41, +2.65 ps | -0.17, -1.07, +0.40 ps |
| both samplers, clk_even held high and clk_odd low | +1.42 ps | +1.16, +0.37, +1.68 ps | -1.17, -2.11, -0.57 ps |
| strobe gate, held open | -1.63 ps | -1.88, -2.83, -1.26 ps | +0.48, -0.24, +0.94 ps |

The spread between loads is under 0.3 ps over the 28 crossings, and that against the model 1.2 to 1.8 ps. The new entries are the DQ receiver's with clk_even held high for the sampler rows and the DQS receiver's own (dqs_ entries) for the gate row. With the old entries the DQS receiver came out 1.9 ps late in the model (2.8 ps on the strobe cycles) and the DQ receiver 2.2 ps early, which matches the 3 to 4 ps and 1 to 3 ps measured along the lane. With the sampler clock edges at the data crossings instead of mid-eye the clocked load gave +1.97 ps. With the DRAM straight at the pad (20 ps edges at the receiver) the gate gave -1.0 ps and the clocked samplers +1.2 ps.

The block runs now fit the DQS receiver with the strobe gate on its outputs, and the DQ receiver with clk_even held high (design note Block runs for the link model). The model's strobe path takes the dqs_ entries, and the DQ path keeps its own code. A held clock is a static stand-in for the clocked samplers. In a transient it gives +1.42 of the clocked +2.42 ps. The rest most likely comes from the sampler in reset, whose pair may not have cut off again 50 ps after its clock falls, which was not measured. The AC fit around the held clock's operating point, where that sampler's latch sits balanced, loads the receiver more than the held transient, and on this deck it lands within 0.2 ps of the clocked samplers. The trained point moved from deskew 22 to 25 (4.5 ps of strobe lag later), because the model's strobe now arrives earlier and its data later. Bench lane at tt on these block runs gave an eye of 635.0 mV and 0.654 UI on transistors against the model's 669.8 mV and 0.666 UI (5.5% and 1.9%), where the run before the change gave 657.3 mV and 0.653 UI against 687.2 mV and 0.662 UI (4.6% and 1.3%).

The margin scan was run again on commit dd39760 with `make scan PYTHON=.venv/bin/python`. The training gave VREF 25, DQS VREF 28, quarter 5 and deskew 25, a strobe lag of 348.1 ps.

| Point | Shift (ps) | VREF (mV) | q, deskew | Errors, transistors | Errors, model | Eye, transistors (mV / UI) |
|---|---|---|---|---|---|---|
| time-45ps | -45.6 | 0 | 4, 11 | 10 | 9 | 680.5 / 0.679 |
| time-30ps | -30.1 | 0 | 5, 4 | 2 | 0 | 687.8 / 0.689 |
| time-15ps | -14.8 | 0 | 5, 15 | 0 | 0 | 695.2 / 0.691 |
| trained | 0 | 0 | 5, 25 | 0 | 0 | 645.0 / 0.693 |
| time+15ps | +15.1 | 0 | 5, 35 | 0 | 0 | 680.9 / 0.692 |
| time+30ps | +30.7 | 0 | 5, 45 | 0 | 0 | 681.4 / 0.679 |
| time+45ps | +44.4 | 0 | 5, 54 | 8 | 8 | 680.7 / 0.677 |
| vref-12 | 0 | -35.0 | 5, 25 | 1 | 1 | 342.3 / 0.711 |
| vref-8 | 0 | -23.4 | 5, 25 | 0 | 0 | 480.5 / 0.705 |
| vref-4 | 0 | -11.7 | 5, 25 | 0 | 0 | 588.8 / 0.695 |
| vref+4 | 0 | +11.7 | 5, 25 | 0 | 0 | 617.3 / 0.699 |
| vref+8 | 0 | +23.4 | 5, 25 | 0 | 0 | 523.8 / 0.703 |
| vref+12 | 0 | +35.0 | 5, 25 | 1 | 1 | 394.9 / 0.716 |

| Window | Before (commit 74d78f3) | After (commit dd39760) |
|---|---|---|
| sampling shift, transistors | -14.5 to +30.5 ps, centre +8.0 ps, width 45.0 ps | -14.8 to +30.7 ps, centre +7.9 ps, width 45.5 ps |
| sampling shift, model | -29.8 to +30.5 ps, centre +0.4 ps, width 60.3 ps | -30.1 to +30.7 ps, centre +0.3 ps, width 60.8 ps |
| DQ VREF, transistors | -11.7 to +23.4 mV, centre +5.8 mV, width 35.0 mV | -23.4 to +23.4 mV, centre 0 mV, width 46.7 mV |
| DQ VREF, model | -23.4 to +23.4 mV, centre 0 mV, width 46.7 mV | -23.4 to +23.4 mV, centre 0 mV, width 46.7 mV |

The VREF windows now agree in centre and width. On transistors code 17 (vref-8) is now error-free, because the lane samples its data 4.5 ps later than before. The sampling windows did not move at the scan's step. Their centres differ by 7.6 ps, within one step, and their widths by 25%, over the 10% asked for.

Two more transistor points were run with the committed script on the same block runs (`--shifts=-22,37 --vref-steps=6 --only time-22ps,time+37ps`, build/scan/extra), and the model alone was stepped through every deskew code near 2 ps apart and every VREF code with the scan's own functions.

| Figure | Transistors | Model |
|---|---|---|
| errors at -21.8 ps | 0 | 0 |
| errors at +36.9 ps | 3 | 1 |
| error-free shifts, finest known | edges between -30.1 and -21.8 ps and between +30.7 and +36.9 ps | -31.5 to +35.4 ps (errors at -34.3 and +38.4 ps) |
| error-free VREF codes at the trained timing | edges between codes 13 and 17 and between 33 and 37 | 17 to 34 (-23.4 to +26.3 mV) |

Before the change the transistors' finest-known window was centred 6.5 to 14.5 ps later than the model's. It is now centred between +0.3 and +7.6 ps against the model's +2.0 ps, so the two overlap, and its width lies between 52.5 and 67.0 ps against the model's 66.9 to 72.7 ps. At the 15 ps step the transistors still fail at -30.1 ps, 8.3 ps or less beyond their edge, where the model is clean by more than 1.4 ps. A width agreement within 10% at this step needs both edges on the same side of the -30 ps point, which the scan's resolution cannot show for a difference of a few picoseconds.

The scan took 6,154 CPU s and 32.0 minutes of wall time on a shared machine: 701 s in the block runs (with the two receiver runs) and 5,453 s in the points, of which 5,413 s in the 13 lane transients (374 to 453 s each, against 332 to 374 s in the first scan). The two extra points took 664 CPU s.

The plot of this scan was replaced by that of the next section.

Problems met on the way:

- A hand deck of the DQS receiver on the strobe gate behind the long channel failed its operating point (gmin and source stepping failed, trouble at the DRAM node) with the DRAM low. It ran with the supplies ramped from zero and `uic`. The block run, with the DRAM straight at the pad, reaches its operating point at every corner.
- A `.nodeset` of the held sampler's latch to a decided state was not followed. The operating point came out with outm and outp both at 0.312 V and the same fit as without it, so it was dropped.
- The DQS receiver's buffer loop fit failed at ff from the usual start (5.35% residual against 5%). It now also starts from the DQ receiver's constants (design note Block runs for the link model).
- The extra points' run ended with exit 1, because its summary looks for the trained point, which `--only` left out. Its table of points was written before that.

## On the receiver of attempt 9

The scan was run again on the receiver of attempt 9 (receiver offset note), with `make scan PYTHON=.venv/bin/python` on commit 0fd7cc1 carrying the model bench change of commit b1cf532, which changes only how the noise run's total is read. Two rx_wires runs and a model bench run shared the machine during its first part. The training gave VREF 25, DQS VREF 28, quarter 5 and deskew 23, a strobe lag of 345.1 ps.

| Point | Shift (ps) | VREF (mV) | q, deskew | Errors, transistors | Errors, model | Eye, transistors (mV / UI) |
|---|---|---|---|---|---|---|
| time-45ps | -45.3 | 0 | 4, 9 | 12 | 12 | 646.3 / 0.693 |
| time-30ps | -29.9 | 0 | 5, 2 | 2 | 0 | 655.1 / 0.706 |
| time-15ps | -14.6 | 0 | 5, 13 | 0 | 0 | 662.8 / 0.707 |
| trained | 0 | 0 | 5, 23 | 0 | 0 | 631.2 / 0.710 |
| time+15ps | +15.0 | 0 | 5, 33 | 0 | 0 | 642.8 / 0.709 |
| time+30ps | +30.6 | 0 | 5, 43 | 0 | 0 | 647.7 / 0.695 |
| time+45ps | +44.4 | 0 | 5, 52 | 6 | 6 | 646.6 / 0.691 |
| vref-12 | 0 | -35.0 | 5, 23 | 2 | 1 | 351.8 / 0.724 |
| vref-8 | 0 | -23.4 | 5, 23 | 0 | 0 | 485.3 / 0.720 |
| vref-4 | 0 | -11.7 | 5, 23 | 0 | 0 | 586.2 / 0.712 |
| vref+4 | 0 | +11.7 | 5, 23 | 0 | 0 | 594.5 / 0.704 |
| vref+8 | 0 | +23.4 | 5, 23 | 0 | 0 | 483.9 / 0.705 |
| vref+12 | 0 | +35.0 | 5, 23 | 2 | 1 | 343.3 / 0.717 |

| Window (scan's step) | Receiver built before attempt 9 (commit dd39760) | Receiver of attempt 9 |
|---|---|---|
| sampling shift, transistors | -14.8 to +30.7 ps, centre +7.9 ps, width 45.5 ps | -14.6 to +30.6 ps, centre +8.0 ps, width 45.2 ps |
| sampling shift, model | -30.1 to +30.7 ps, centre +0.3 ps, width 60.8 ps | -29.9 to +30.6 ps, centre +0.3 ps, width 60.5 ps |
| DQ VREF, transistors | -23.4 to +23.4 mV, centre 0 mV, width 46.7 mV | -23.4 to +23.4 mV, centre 0 mV, width 46.7 mV |
| DQ VREF, model | -23.4 to +23.4 mV, centre 0 mV, width 46.7 mV | -23.4 to +23.4 mV, centre 0 mV, width 46.7 mV |

The scan took 5,777 CPU s (587 s in the block runs, 5,116 s in the 13 lane transients of 348 to 420 s each) and 29.8 minutes of wall time. At the scan's step the VREF windows agree, and the sampling windows' centres differ by 7.7 ps, within one step, but their widths by 25%, because the transistors fail at -29.9 ps (received bits 7 and 57: the lone one after the idle line and the lone zero after five ones) where the model is clean.

![errors against sampling shift and DQ VREF, transistors and model, tt](../margin_scan_tt.png)

Three more transistor points were run with the committed script (`--shifts=-22,-26,37 --only time-22ps,time-26ps,time+37ps --jobs 3`, build/scan/extra, 1,153 CPU s; it ended with exit 1 as before, after writing its table), and the model alone was stepped through every quarter-UI and deskew setting from -40 to +45 ps and every VREF code from 10 to 40 with the scan's own functions.

| Figure | Transistors | Model |
|---|---|---|
| errors at -25.7 / -21.6 / +36.8 ps | 0 / 0 / 0 | 0 / 0 / 0 |
| error-free shifts, finest known | edges between -29.9 and -25.7 ps and between +36.8 and +44.4 ps | -29.9 to +38.4 ps (errors at -31.3 and +39.9 ps) |
| width and centre, finest known | 62.5 to 74.3 ps, +3.5 to +9.4 ps | 68.3 to 71.2 ps, +4.2 to +4.3 ps |
| error-free VREF codes at the trained timing | edges between codes 13 and 17 and between 33 and 37 | 17 to 34 (-23.4 to +26.3 mV) |

At the finest steps run, the two windows overlap in width (62.5 to 74.3 against 68.3 to 71.2 ps), and the model's centre lies within the range of the transistors' (+3.5 to +9.4 ps). The transistors' low edge lies between -29.9 and -25.7 ps and the model's between -31.3 and -29.9 ps, less than 5.6 ps apart, and that is enough to put them on either side of the scan's -30 ps point.

### Where the few picoseconds come from

The failing bits are lone bits after runs, so the DQ receiver's data-dependent timing was compared stage by stage. The lane's pad waveform at the trained point (galena-meas dump of build/scan/points/trained/lane.raw, 0.2 ps step) was replayed as a voltage source at the pad of a block deck built from the block runs' receiver deck: termination at code 8, the DAC at code 25, the DQ receiver in long mode and both samplers with clk_even high and clk_odd low, at tt (transistors, 2.8 to 3 CPU minutes a run, none of it committed). Its output crossings lie 0.80 ps (sd 0.40) before the lane's own over all 28, so the deck stands for the lane. `galena-model trace` of the same wire sequences with the neighbours at code 25 gives the model's second-stage output (stages), buffer loop input (loop_input) and output. Each of the 28 crossings was classed by the run of equal bits before it; the figures are transistors less model, in ps, after aligning the pads (they agree within 0.38 ps over 28 crossings).

| Node | All | After one bit (13) | After two (5) | After three or more (10) | Rising | Falling |
|---|---|---|---|---|---|---|
| second stage output, chp - chn | +0.20 | +0.03 | +0.12 | +0.47 | +0.58 | -0.17 |
| buffer loop input, x3p - x3n | +0.80 | -0.71 | +0.82 | +2.75 | +1.55 | +0.05 |
| receiver output, outp - outn | -1.74 | -3.64 | -1.46 | +0.60 | -0.85 | -2.62 |
| receiver output, the same deck in short mode (model in short mode) | +0.50 | -0.20 | +0.21 | +1.55 | +0.67 | +0.32 |

Up to the second stage the model holds to 0.5 ps whatever came before. In the buffer, a crossing after one bit comes 3.6 ps earlier on transistors than in the model and one after a run 0.6 ps later, so a lone bit after a run is 4 to 5 ps narrower on transistors. That is the size of the difference at the early edge. In short mode the spread is 1.75 ps in place of 4.24, so most of it comes with the long-mode branch of the buffer's feedback. On transistors the limited output also droops by about 30 mV during a run (from about 430 to 400 mV differential), while the model's stays flat at 460 mV, and the loop input swings less far past each transition (100 against 125 mV after a rising edge).

Runs of the same deck with one part changed ruled out four causes (output crossings after one bit / after three or more, ps against the model):

| Change on the block deck | After one bit | After three or more |
|---|---|---|
| none | -3.64 | +0.60 |
| the active loads' gate held at its operating point (0.374 V), so the output common-mode loop does not act | -3.68 | +0.78 |
| the zero switch Nz replaced by its on resistance at the operating point (166 ohm) | -3.65 | +0.60 |
| the loop pair's tail Ntail6 replaced by an ideal 0.913 mA source, without its 432 fins of drain capacitance | -3.11 | +1.03 |
| none; the buffer's transadmittance output s3p - s3n against the model's Z of the measured chp - chn | 0.95 mV rms, 3.3 mV at most, over a ±40 mV swing | |

So neither the output common-mode loop, nor the switch's nonlinearity, nor the tail node's charge, nor the transadmittance stage sets it. What is left is the buffer's transimpedance loop in limiting with its long-mode branch: the model's loop (link model note) limits its output by a static tanh of the loop input, F(e), with time constants fitted to small-signal runs at balance, and its output equation has no term for the current that the T network draws from the output. On transistors a limited output is the active load's current into the T network, whose switched capacitor goes on charging during a run, which would give the droop and the narrow lone bits. That last step was not shown by a run.

The model's own buffer loop was then run outside the model, in a Python copy of its equations and integration (scratch, not committed; it reproduces `galena-model trace` to 0.013 mV rms on the output), driven by the transistors' own transadmittance output s3p - s3n from the block deck, so that everything ahead of the loop is the transistors'. Its loop input still follows x3p - x3n within 6.0 mV rms, and its output crossings still come 2.37 ps early after one bit and 1.21 ps late after three or more (29.2 mV rms on the output). The loop's equations with the AC fit's time constants therefore carry the difference by themselves. Scaling one time constant at a time: tau_o at 0.6 of its fitted value takes the spread between those two classes from 3.6 to 1.0 ps but moves every crossing 4 to 5 ps later, and tau_h, tau_g and tau_x move all crossings together more than they change the spread. A coordinate search over the four time constants against this transient's crossings (five rounds, not converged) reached tau_x, tau_o, tau_g and tau_h at 1.02, 0.83, 1.21 and 0.57 of the AC fit's values, with the crossings' rms from 3.06 to 1.36 ps, the spread from 3.6 to 2.2 ps and the output's rms error from 29.2 to 22.8 mV. Time constants fitted at balance thus describe the loop's large-signal transitions less well than a fit on a transient does, and even the transient's fit leaves 2 ps of the spread, which the loop's form (a static tanh of its input at the output) does not reach.

### Fix not applied

The fix at its cause is in the model and its block runs: the buffer loop's time constants fitted on a large-signal transient block run of the receiver as well as on the AC runs at balance, and an output equation whose limited output follows the active load's current into the T network rather than a static tanh of the loop input. It changes the model's equations, the block runs at every corner, the trained codes and the lane and agreement rows, and was not made in this session. The sampling windows therefore still differ by 25% in width at the scan's step, while at the finest steps run they overlap.

## Running it

`make scan PYTHON=.venv/bin/python` runs the block runs, the 13 points and the plot (doc/margin_scan_tt.png, written by bench/plot_margin_scan.py from build/scan/points/margin_scan.csv). The plot needs matplotlib, which the project's venv holds. `--only` runs some of the points, and `--shifts` and `--vref-steps` give other steps. The scan stays out of CI and of signoff/galena.toml. A point whose lane run fails is reported with its model errors and the scan exits non-zero. The pytest file tests/test_margin_scan.py covers the lag picker, the error count on a known sequence with a known shift (tests/cases/margin_scan/shifted_read.txt) and the window edges.
