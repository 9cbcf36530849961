# Doubled wire loads

No analog block is drawn, so every local net of every block carries an estimated wire load of {cwire*cap_scale}, with cwire = 0.15 fF at every corner. The doubled-wire testbench (bench/rx_wires.py, bench rx_wires) runs the DQ path twice at its corner, once as it stands and once with cwire = 0.3 fF, and measures the eye at the receiver output in both runs. The two runs are separate ngspice processes that run side by side.

## Testbench

The deck holds the DQ path from the bench DRAM to the samplers, with every block as transistors. It contains no strobe path and no demux.

| Part | Setting |
|---|---|
| bench DRAM | bench/dram.py, 40 ohm source, 0.5 V open-circuit swing, 20 ps edges, 200 fF pad |
| DQ pattern | 144 bits of PRBS7 from `galena-meas prbs7` (nine BL16 bursts), first bit leaving the DRAM at 3.2 ns |
| neighbours | their own seeded patterns from the bench DRAM over the same UIs, each ending in 40 ohm |
| channel | channel_long from the channels.sp that bench/channel.py writes into the run folder |
| termination | term at code 8 |
| VREF | vref_dac at the code whose level lies nearest the pad mean |
| receiver | rx in long mode, biased by rx_bias |
| samplers | two samplers on rxp and rxn, clocked by clk and clkb |
| clocks | 5 GHz on opposite phases, each through two inverters (2 and 3 fins) from a 16 ps source edge |
| sampler loads | 1.5 fF on q for the demux data input, one wire load on qb |
| supply | one rail, ramped from 0.1 ns to 1.1 ns with no initial conditions |
| transient | 1 ps step limit, KLU, one thread |

The post-cursors of the long channel stay under 1% of the main cursor from the 13th UI on, so 140 bits carry one whole PRBS7 period after the memory of the channel has filled, and 144 is the next whole number of bursts. The VREF code comes from the two block runs of the model bench that it needs, the DAC levels (bench/vref_dac_levels.sp) and the pad mean level, both at the corner.

The rerun takes the header of the corner with cwire doubled (Corner.header_for in bench/model_bench.py). Every wire load in term, vref_dac, rx, rx_bias and sampler doubles, and so do the loads on the clock and sampler output nets of the testbench. The pad capacitance, the decoupling capacitors and the other drawn capacitors keep their values.

The clocks are placed from the delay of the receiver and of the clock inverters at tt, so that each rising edge reaches its sampler in the middle of a bit. The clock source corners lie on whole picoseconds, because corners on half picoseconds stopped a run with a time step too small at one of them.

## Measurement

The eye is measured by `galena-meas eye` on rxp - rxn over the 144 data bits, in a window that opens one channel delay (323 ps) after bit 0 leaves the DRAM, with the idle bits before it in the sent sequence, as in the lane. Height and width are given for both wire loads, with the changes from 1x to 2x.

The bench exits non-zero with its reason on stderr when any of these checks fails:

| Check | Limit |
|---|---|
| ngspice exit status, failure messages and end marker in each log | none found, marker present |
| time reached by each transient | its stop time |
| change of the mean of rxp - rxn over the 600 ps before bit 0 reaches the pad, first clock period against last | at most 2 mV |
| first rising edge of clk and of clkb at the sampler pin after the window opens, against the eye centre that the measurement finds | within 0.25 UI |
| eye height, width and best phase printed by galena-meas | all present |

## Results

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| eye height, 1x wire load (mV, differential) | 648.14 | 397.13 | 749.07 | |
| eye width, 1x wire load (UI) | 0.663 | 0.694 | 0.619 | |
| eye height, 2x wire load (mV, differential) | 660.48 | 403.91 | 759.73 | at least 100 at ss (stretch) |
| eye width, 2x wire load (UI) | 0.670 | 0.698 | 0.624 | at least 0.6 at ss (stretch) |
| height change, 2x less 1x (mV) | 12.34 | 6.78 | 10.67 | |
| width change, 2x less 1x (UI) | 0.007 | 0.005 | 0.005 | |
| DQ VREF code | 29 | 35 | 23 | |
| pad mean level / VREF level at the code (mV) | 121.66 / 122.20 | 132.40 / 132.64 | 110.57 / 109.92 | |
| clk and clkb edges from the eye centre, 1x / 2x (ps) | 0.9 / 2.6 | -0.6 / 1.0 | 5.7 / 6.8 | within 25 |
| CPU time of the corner (s) | 345 | 277 | 400 | |

Figures from `signoff sim signoff/galena.toml rx_wires --corner CORNER` at each corner on this revision. They come from the schematic, with every block of the DQ path as transistors and the estimated wire loads, and not from a layout. Both stretch rows are met at ss.

Doubling the wire loads opens the eye slightly at every corner, by 7 to 12 mV in height and 0.005 to 0.007 UI in width. The cause has not been looked into by a run.

The 1x eye is near the eye of the lane (397.1 mV and 0.694 UI here against 378.3 mV and 0.712 UI from bench lane at ss), but it is not the same run. VREF here takes the code from the block runs and not the trained one, and the samplers are clocked by inverters and not by the strobe path.

The CPU time counts both transients and the DAC level run (12 to 19 s), with 2.5 to 3.7 minutes of wall time. The machine was shared with other runs, and earlier runs of the same deck at tt and ff took 282 and 353 s with the same figures. Each transient has about 20,000 time points, close to one for each picosecond of its 18 ns. In 3 ns trials of the deck at tt, an ideal VREF source in place of the DAC or resistors in place of the channel each cut the run time by about 40%, so those two parts take most of each time point. Neither is done in the bench.

## On the receiver of attempt 9

The table above was made on the receiver built before attempt 9 (receiver offset note). The bench was run again at tt and ff on the present receiver, with `signoff sim signoff/galena.toml rx_wires --corner tt` and `--corner ff` on commit b1cf532 (schematic), while a margin scan shared the machine. The ss figures are from the bench's log in the clean-clone CI run of commit b79fc67.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| eye height, 1x wire load (mV, differential) | 598.98 | 371.96 | 647.37 | |
| eye width, 1x wire load (UI) | 0.653 | 0.674 | 0.627 | |
| eye height, 2x wire load (mV, differential) | 611.18 | 378.38 | 656.39 | at least 100 at ss (stretch) |
| eye width, 2x wire load (UI) | 0.659 | 0.678 | 0.632 | at least 0.6 at ss (stretch) |
| height change, 2x less 1x (mV) | 12.19 | 6.42 | 9.02 | |
| width change, 2x less 1x (UI) | 0.006 | 0.004 | 0.004 | |
| DQ VREF code | 29 | | 23 | |
| clk and clkb edges from the eye centre, 1x / 2x (ps) | 4.4 / 6.1 | 1.4 / 3.0 | 10.2 / 11.2 | within 25 |
| CPU time of the corner (s) | 518 | 480 | 509 | |

Doubling the wire loads still opens the eye slightly, by 9 to 12 mV and 0.004 to 0.006 UI. At 1x the eye is 49 mV lower at tt and 102 mV lower at ff than on the old receiver, and its width moved by -0.010 and +0.008 UI; the cause of the lower height was not looked into.
