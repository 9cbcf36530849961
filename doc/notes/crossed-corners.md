# Crossed corners

The locked corners tie slow devices to 125 C, the low supply and R and C 15% high, and fast devices to -40 C, the high supply and R and C 15% low. The specification's ranges also allow the crossings, so each block's shortest bench was run once at four of them with `make crossed` (bench/crossed.py), outside CI. The runner takes each deck as it stands and places the crossing's models, temperature, supply and passive scales after the deck's own, one ngspice process at a time. It exists because `signoff sim --at` sets a parameter only in a deck that names it, and most decks take res_scale and cap_scale through their blocks alone.

| Crossing | Models | Supply (V) | Temperature (C) | R and C scale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | -40 | 1.15 |
| ff_hot_low | ff | 0.665 | 125 | 0.85 |
| ss_low_rc | ss | 0.665 | 125 | 0.85 |
| ff_high_rc | ff | 0.735 | -40 | 1.15 |

Each figure is judged against the specification's limit where a locked row names it, the project's receiver rows, and zero misses for the benches that count their own. The deskew step and range limits are applied at every crossing, although the locked rows hold the step at ss and the range at ff only.

## Results

All figures are from the schematic, one run of each deck at each crossing, on the blocks of this revision (the deskew line before and after the fix described below).

| Bench (blocks) | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| term_rl (term), return loss (dB) | 14.74 | 17.15 | 17.93 | 15.23 |
| vref_dac_levels (vref_dac), span (mV) | 35.7 to 210.4 | 35.8 to 210.4 | 35.8 to 210.4 | 39.4 to 232.5 |
| vref_dac_levels, largest step (mV) | 2.77 | 2.79 | 2.78 | 3.07 |
| rx_ac (rx, rx_bias), DC gain (dB) | 18.01 | 13.35 | **10.39** | 20.68 |
| rx_ac, long mode at 5 GHz over DC (dB) | 9.64 | 5.13 | **4.35** | 9.46 |
| rx_ac, short mode at 5 GHz over DC (dB) | 0.86 | -0.11 | -0.08 | 0.48 |
| rx_ac, long-mode peak (GHz) | 4.37 | 5.77 | 5.64 | 4.37 |
| rx_ac, Cherry-Hooper compression (dB) | 0.47 | 0.86 | 0.86 | 0.61 |
| deskew (delay_deskew), largest step (ps) | 3.02 | 2.40 | 4.71 | 1.57 |
| deskew, monotonic range (ps) | 109.5 | 84.1 | 115.9 | **34.0**, 70.9 after the fix |
| sampler_tb (sampler), clk to q rising / falling (ps) | 60.1 / 48.4 | 44.1 / 35.3 | 63.5 / 50.6 | 36.8 / 29.9 |
| demux_tb (sampler, strobe_div, demux4), wrong reads | 0 | 0 | 0 | 0 |
| strobe_tb (strobe path), runt pulses and missing delays | 0 | 0 | 0 | 0 |

The DAC's largest step at ff_high_rc (3.07 mV) is the known supply-ratiometric miss of the plan's 3 mV step at the high supply, the same as at the ff corner, and not a specification row.

### The receiver of attempt 9

The receiver of attempt 9 (receiver offset note) was run again at the four crossings with `make crossed`, with the same decks. The receiver's rows and the return loss, which now sees the wider first-stage pair on the pad:

| Bench (blocks) | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| term_rl (term, rx), return loss (dB) | 14.56 | 16.85 | 17.62 | 15.02 |
| rx_ac (rx, rx_bias), DC gain (dB) | 16.99 | 13.49 | **8.13** | 18.67 |
| rx_ac, long mode at 5 GHz over DC (dB) | 8.72 | **4.98** | **4.21** | 8.79 |
| rx_ac, short mode at 5 GHz over DC (dB) | 0.11 | -0.28 | -0.32 | 0.04 |
| rx_ac, long-mode peak (GHz) | 4.18 | 5.64 | 5.38 | 4.18 |
| rx_ac, Cherry-Hooper compression (dB) | 0.30 | 0.89 | 0.74 | 0.56 |

The ss_low_rc crossing is 2.3 dB further from the DC gain row than before, and ff_hot_low (ff devices at 125 C on the low supply) now misses the long-mode row by 0.02 dB. The new first stage takes its tail and sink currents from vdd over a resistor, so with R 15% low they rise by 18% on slow devices at 125 C, while its gain-setting resistors fall by 15%. The cause of the extra loss at ss_low_rc was not looked into further.

## What failed

The receiver at ss devices with R and C 15% low (ss_low_rc) gives a DC gain of 10.39 dB against the project's 12 dB and a long-mode response at 5 GHz of 4.35 dB against the specification's 5 dB. Its gains are ratios of resistors to the transconductance of slow devices at 125 C, and the constant-gm bias holds gm R only where R and the devices move together, as they do at the locked corners. Low R with slow devices takes about 2.5 dB off the DC gain and with it the buffer's loop gain, which bounds the boost of the switched zero. It was not mended in this revision and stands in signoff/pending as crossed_rx_ss_low_rc.

The deskew line at ff devices with R and C 15% high (ff_high_rc) stepped back by 0.15 ps on the falling clk edge from code 31 to 32, so its monotonic run ended at code 31 with 34 ps. The largest step was 1.57 ps and the rest of the line was monotonic. A likely cause, not checked by a run, is that the lower codes' switched nets carry more of their load as wire capacitance, which grows with cap_scale, while the MSB's load is mostly device capacitance, which does not. The MSB's load on stage 3 was made one fin heavier (14, 14, 14, 13, 14, 14 fins), which adds about 0.5 ps to the 31 to 32 step everywhere. The crossing then gave a largest step of 1.57 ps and a monotonic range of 70.9 ps, and the locked rows held (largest step 4.77 ps at ss, 125 C, range 67.8 ps at ff, -40 C, `signoff sim` of bench/deskew.sp). The case is kept as the project's row deskew_range_high_c (ff devices at -40 C with cap_scale 1.15; the line has no resistors).

The locked corners are unchanged.
