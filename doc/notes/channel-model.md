# Bench channels and DRAM driver

The channels are the project's own single-ended 40 ohm lines, modelled as RLGC ladders. The long channel is a board trace between the DRAM package and the PHY package, and the short channel is a package-on-package trace. Each channel is a victim (DQ) with one coupled neighbour on either side. The strobe runs on a single uncoupled line with the same per-length values. No compliance with a standard is claimed. bench/channel.py writes the subcircuits at run time from bench/channel.toml.

## Ladder

Each section is a symmetric pi, with half of the shunt admittance at each end. The series arm holds the DC resistance, the external inductance and four parallel R-L branches in series. The branches are fitted by least squares to R(f) = sqrt(rdc^2 + rac^2 f / 1 GHz) from 0.3 to 40 GHz, with poles at 0.5, 3, 15 and 80 GHz. The shunt arm holds the ground capacitance and three series R-C branches, fitted to G(f) = 2 pi f C tan(delta) from 0.3 to 40 GHz with poles at 1, 10 and 100 GHz.

A section holds at most 2.5 ps of delay, an eighth of the 20 ps edge, so the ladder's cut-off is near 127 GHz. At 20 GHz the long ladder is within 0.33 dB and 11 degrees (1.5 ps) of a distributed line with the same per-length values. The impedance is 40 ohm at high frequency. The skin branches add inductance at low frequency, so it is about 43 ohm at 5 GHz and about 50 ohm at 1 GHz, as for any line this lossy.

The victim couples to each neighbour through a mutual inductance (coefficient kl in every section) and a capacitance of kc times the line capacitance. Each line's ground capacitance is reduced by its coupling capacitors, so every line keeps its total capacitance. The two neighbours couple to each other only through an inductance of kl squared.

| Parameter | Long | Short | Unit |
|---|---|---|---|
| length | 45 | 10 | mm |
| delay at high frequency | 6.7 per mm, 301.5 in all | 6.7 per mm, 67 in all | ps |
| group delay at 5 GHz (AC run) | 323 | 74 | ps |
| sections | 121 | 27 | |
| high-frequency impedance | 40 | 40 | ohm |
| rdc | 0.05 | 0.08 | ohm/mm |
| rac at 1 GHz | 0.915 | 1.48 | ohm/mm |
| tan(delta) | 0.02 | 0.015 | |
| kl | 0.068 | 0.06 | |
| kc | 0.04 | 0.04 | |

The DC resistance is 2.25 ohm on the long channel and 0.8 ohm on the short one. With a 40 ohm termination the pad's DC high level is therefore 243 mV (long) and 248 mV (short) for the driver's 0.5 V swing.

## Subcircuits

| Subcircuit | Ports |
|---|---|
| channel_long, channel_short | near_n1 near_dq near_n2 far_n1 far_dq far_n2 gnd |
| channel_long_single, channel_short_single | near far gnd |

The near end is the DRAM side and the far end is the PHY's pad. `python3 bench/channel.py --out DIR` writes all four into DIR/channels.sp.

## Channel bench

bench/channel_bench.py writes the channels into $SIGNOFF_DIR and runs two ngspice decks of plain R, L, C and K with KLU. The AC deck drives each channel's near port through 40 ohm with every other port in 40 ohm, and sweeps 801 linear points from 0 to 100 GHz. The 125 MHz step gives the synthesis a period of 8 ns, which covers the 3 ns transient. The transient deck drives the DQ line of each channel with a one-UI pulse (1 V, 20 ps edges, 100 ps between the half-swing points) through 40 ohm at a 0.5 ps step. `galena-meas channel --ac ac.raw --tran tran.raw` then prints the figures.

The pulse check takes the source's spectrum from the transient's own source node, multiplies it by the AC transfer to the far end, and sums the inverse Fourier series at every transient time point. The error is the largest difference from the transient's far end, as a share of the transient's peak. The crosstalk figure is the lower of |S(victim far, neighbour near)| for the two neighbours.

| Figure | Value | Specification |
|---|---|---|
| loss_long_db | 10.25 dB | 10.0 to 10.5 dB |
| loss_short_db | 3.27 dB | 3.0 to 3.5 dB |
| pulse_error_pct | 0.077 % | at most 5 % |
| fext_long_db | -30.10 dB (both neighbours) | at least -35 dB |

The single lines lose 10.16 dB (long) and 3.26 dB (short) at 5 GHz. The bench takes about 28 s on one thread. doc/channel_loss.png is drawn from the bench's AC raw file by `bench/plot_channel.py --ac DIR/ac.raw`.

## DRAM driver

bench/dram.py writes the bench DRAM as a flat SPICE include. Every lane has an ideal PWL source of 0.5 V open-circuit swing with 20 ps edges behind 40 ohm, and a 200 fF pad capacitor at the DRAM side. The DRAM does not move with the corner, so its parts carry no scale parameters.

| Node | Signal | Pattern |
|---|---|---|
| dram_dq | DQ | the PRBS7 of `galena-meas prbs7` (x^7 + x^6 + 1 from all ones), 16 bits per burst |
| dram_dqs | DQS | preamble, a toggle on every bit, postamble |
| dram_n1 | neighbour 1 | PRBS15 (x^15 + x^14 + 1), seed 0x1D3B |
| dram_n2 | neighbour 2 | PRBS15, seed 0x6A55 |

Each edge is a linear ramp centred on its nominal time, so every signal crosses half swing exactly on the bit boundary. The preamble starts at --start and lasts --preamble-cycles strobe cycles (two UI each). DQS is low for all of them except the last, which is one toggle (high for one UI, low for one UI). Bit 0 of the first burst starts at the end of the preamble. DQS rises at the start of every even bit and falls at the start of every odd bit, so it is edge-aligned with DQ. The bursts follow back to back. After the last bit DQS makes one postamble cycle and then stays at 0 V, where the termination also holds an idle pad. DQ and the neighbours are 0 V outside the bursts, and the neighbours switch on the same UI grid as DQ.

The driver also writes a JSON file beside the include (same name, suffix .json) with the times it used.

| Key | Meaning |
|---|---|
| preamble_start_s | start of the preamble at the DRAM source |
| first_bit_s | start of bit 0 at the DRAM source (half-swing crossing) |
| ui_s | unit interval |
| bits, bursts | DQ bits sent and the number of BL16 bursts |
| last_strobe_fall_s | the postamble's falling edge |
| postamble_end_s | end of the postamble cycle |
| dq_bits, neighbour_bits | the bits sent on each lane, in order |

The times are at the ideal source. The DRAM pad crosses half swing about 5 ps later (the 40 ohm source and the 200 fF pad on the line), and the channel adds its group delay (323 ps long and 74 ps short at 5 GHz).
