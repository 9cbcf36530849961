# Sampler

## Design

The sampler is a StrongARM latch with an NMOS input pair, followed by an inverter on each output and a NOR SR latch, so q and qb hold for the whole cycle. While clk is low the outputs (outm, outp) and the pair drains (xp, xn) are reset to vdd. On the rising edge the tail turns on, the side whose input is higher discharges first, and the cross-coupled pairs regenerate. outm falls when inp is above inn, which sets q high.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | receiver output, common mode near 0.45 V |
| clk | in | rising edge samples, low resets |
| q, qb | out | decision, q high when inp was above inn, held until the next decision |
| vdd, vss | supply | |

The input pair and the regenerative NMOS pair are sized for offset, and everything else for speed at ss, 125 °C. The decision time is set mostly by the output inverters and the SR latch, so the larger pair costs no delay, only input and clock capacitance.

| Device | Type | Fins | Reason |
|---|---|---|---|
| Ntail | nmos_lvt | 40 | keeps the larger pair as fast as the 16-fin first cut |
| Ninp, Ninn | nmos_lvt | 80 | 3.5 mV sigma each, most of the input-referred offset |
| Nlatp, Nlatn | nmos_lvt | 24 | a shift on one moves the trip point by 0.27 of itself at ss, 125 °C |
| Nloadm, Nloadp | pmos_lvt | 8 | a shift on one moves the trip point by under 0.03 of itself |
| Nrstm, Nrstp | pmos_lvt | 6 | outputs back to 80% of the supply within 45 ps at ss, 125 °C, under half the low phase |
| Nrsxp, Nrsxn | pmos_lvt | 4 | pair drains back to 80% within 53 ps at ss, 125 °C |
| Nbuf* | lvt | 2 | output inverters, equal loads on outm and outp during reset |
| SR latch | lvt | 4 P, 2 N | NOR gates, q drives the demux |

The inverters between the latch and the SR latch are explained in the design note Sampler: SR latch loading the StrongARM outputs, and the offset that led to the present pair in the design note Sampler: offset of the 16-fin input pair.

## Offset

Mismatch is a threshold shift on every device, given through the BSIM-CMG instance parameter DELVTRAND. Its sigma is A_VT over the root of the gate area, with A_VT = 1.2 mV µm, a fin width of 2 hfin + tfin = 70.5 nm and L = 21 nm, which gives 31 mV for one fin and 31 mV / √n for n fins. The kit model takes the parameter: shifting Ninp alone by 10 mV moves the trip point by −10.0 mV at every corner below (a positive DELVTRAND strengthens the device).

bench/sampler_offset.sp measures the input differential at which the decision flips. Each run ramps the differential from −60 to 60 mV at 3 mV per clock cycle to find the trip point roughly, then ramps it up and back down at 0.25 mV per cycle around that point. The trip point is the mean of the up and down flips and the hysteresis their difference. Run 0 has no mismatch, run 1 shifts Ninp alone, and runs 2 to 21 draw every device from ngspice's generator after `setseed` with the run number, so every size and corner sees the same normal draws. A flip outside its ramp, or a measure that fails, is counted in `failed` and printed as an error line, so the log must show `failed = 0` and the closing line `offset analysis done`.

| Corner | Sigma | Mean | Worst of 20 | Worst hysteresis | Run |
|---|---|---|---|---|---|
| tt, 25 °C | 5.70 mV | −0.17 mV | 12.7 mV | 0.29 mV | bench/sampler_offset.sp as written |
| ss, 125 °C | 5.99 mV | −0.28 mV | 13.0 mV | 0.44 mV | the same deck with 7nm_SS.pm, 125 °C, vdd 0.665 V, res_scale and cap_scale 1.15 |
| ss, −40 °C | 5.63 mV | −0.14 mV | 12.6 mV | 0.30 mV | the same deck with 7nm_SS.pm, −40 °C, vdd 0.665 V, res_scale and cap_scale 1.15 |
| ff, −40 °C | 5.56 mV | −0.02 mV | 12.1 mV | 0.28 mV | the same deck with 7nm_FF.pm, −40 °C, vdd 0.735 V, res_scale and cap_scale 0.85 |

All figures are at the sampler input, from the schematic. With a 0.25 mV step the up flip may lie up to 0.5 mV above the down flip without any hysteresis, and at tt it does by 0.29 mV at most. At ss, 125 °C the down flip lies up to 0.44 mV above the up flip, a small hysteresis against the previous decision, which the mean of the two cancels.

Half the difference of two samplers has sigma/√2, and the worst of 20 seeds lies near 2.2 sigma. At ss, 125 °C this gives 9.3 mV at the sampler input and 2.3 mV at the pad with a pad-to-sampler gain of 4 (2.2 mV at tt). The offset bench of the receiver and both samplers gives the figure that counts.

The share of each device was taken at ss, 125 °C from a copy of the offset deck that shifts one device at a time by 10 mV.

| Device shifted by 10 mV | Trip point moves by | Sigma of the pair at the input |
|---|---|---|
| Ninp (80 fins) | −10.0 mV | 4.9 mV |
| Nlatp (24 fins) | −2.7 mV | 2.4 mV |
| Nloadm (8 fins) | under 0.25 mV | under 0.4 mV |
| Nrsxp, Nrstm | under 0.25 mV | |
| Ntail, Nbufmp | no change | |

The fine ramp resolves 0.25 mV, so the smaller shares are bounds. The pairs add up to 5.5 mV against the 6.0 mV of the 20 seeds, which is within the spread of a 20-seed estimate (about 16% on sigma).

## Results

Each figure is from one run of bench/sampler_tb.sp (schematic) on a copy set to the corner's model file, temperature, supply and passive scale, with vcm, vdm and rsource as stated. The input changes sign every cycle (the hardest case for hysteresis), q carries 1.5 fF, and clk comes from two inverters. Unless stated, the common mode is 0.45 V and the source 40 ohm. Delays are from clk to q at half the supply, and the reset time from the falling clk edge to outm at 80% of the supply. The supply power includes the bench's clock inverters.

| Corner | q rising / falling at ±5 mV | q rising at ±2 mV | q rising / falling at ±300 mV | Outputs reset | Supply power at 5 GHz |
|---|---|---|---|---|---|
| tt, 25 °C | 48 / 39 ps | 50 ps | 43 / 33 ps | 27 ps | 62 µW |
| tt, −40 °C | 45 / 36 ps | | 40 / 31 ps | 24 ps | 60 µW |
| tt, 125 °C | 51 / 41 ps | | 46 / 35 ps | 31 ps | 67 µW |
| ss, 125 °C | 69 / 55 ps | 72 ps | 62 / 48 ps | 40 ps | 57 µW |
| ss, −40 °C | 60 / 48 ps | 63 ps | 54 / 42 ps | 30 ps | 51 µW |
| ff, −40 °C | 34 / 28 ps | 35 ps | 30 / 24 ps | 20 ps | 70 µW |
| ff, 125 °C | 39 / 32 ps | | 35 / 27 ps | 25 ps | 79 µW |

In every run q took the sign of the input in both measured cycles (q_high and q_low in the log). The common mode moves the delay as follows (q rising and falling at ±5 mV).

| Corner | 0.35 V | 0.45 V | 0.55 V |
|---|---|---|---|
| tt, 25 °C | 54 / 44 ps | 48 / 39 ps | 48 / 38 ps |
| ss, 125 °C | 74 / 59 ps | 69 / 55 ps | 70 / 55 ps |
| ss, −40 °C | 71 / 59 ps | 60 / 48 ps | 60 / 48 ps |
| ff, −40 °C | 41 / 34 ps | 34 / 28 ps | 34 / 27 ps |

| Quantity | tt, 25 °C | ss, 125 °C | ss, −40 °C | ff, −40 °C | ff, 125 °C |
|---|---|---|---|---|---|
| input capacitance per side, clk low | 1.70 fF | 1.60 fF | 1.60 fF | 1.80 fF | 1.80 fF |
| input capacitance per side, clk high | 4.86 fF | 4.07 fF | 4.30 fF | 6.07 fF | 5.57 fF |
| clk pin, charge of one rising edge | 2.17 fC | 1.63 fC | 1.72 fC | 2.78 fC | 2.79 fC |
| clk pin, the same over the supply | 3.10 fF | 2.45 fF | 2.58 fF | 3.78 fF | 3.80 fF |
| kickback, differential, 40 ohm source | +0.47 / −0.34 mV | +0.27 / −0.21 mV | +0.57 / −0.30 mV | +0.76 / −0.51 mV | +0.41 / −0.34 mV |
| kickback, common mode, 40 ohm source | −3.1 mV | −2.4 mV | −2.7 mV | −3.8 mV | −3.3 mV |
| kickback, differential, 1 kohm source | +6.5 / −3.2 mV | +4.5 / −2.6 mV | | +9.2 / −3.9 mV | |
| kickback, common mode, 1 kohm source | −51 mV | −45 mV | | −57 mV | |

The input capacitance is taken at 1 GHz with the clock held, at a 0.45 V common mode. The kickback is the largest departure of the sampler's inputs from the source over the 100 ps after a rising edge at ±5 mV. At ±300 mV the differential kickback from 40 ohm reaches −5.1 mV at tt and −6.7 mV at ff, −40 °C. From 1 kohm the differential kickback is still 0.05 mV at tt and 0.39 mV at ss, 125 °C, 980 ps into the run (about 60 ps after the edge), so the receiver's output impedance sets how much of it reaches the other sampler's next edge.

Each receiver output carries two samplers, one evaluating while the other resets, so it sees about 6.6 fF at tt, 25 °C and 7.9 fF at ff, −40 °C, before wiring. The clock pin needs about 1 fC more per edge than the 16-fin first cut (1.19 fC at tt, 25 °C).
