# Device tables

The circuits are sized from tables that `make tables` sweeps from the ASAP7 models. Each device has one fin and L = 21 nm, and is swept at the tt, ss and ff model files and at -40, 25 and 125 C. The generator runs ngspice in batch mode, one thread and at most two processes at a time, in build/tables/. The whole sweep is 91 runs and takes about 7 s of wall time (15 CPU seconds). It exits non-zero and leaves the old tables in place if any run, measure or check fails.

| File | Contents |
|---|---|
| tables/gmid_<model>_<corner>.csv | temp_c, vgs_v, id_per_fin_ua, gm_over_id, gm_over_gds, ft_ghz for nmos_lvt, nmos_slvt, nmos_rvt, pmos_lvt, pmos_slvt and pmos_rvt |
| tables/fo4.csv | flavour, corner, temp_c, vdd_v, fall_ps, rise_ps, fo4_ps, fo4_wire_ps for lvt and slvt inverters |

## gm/ID tables

VGS is swept from 0 to 0.75 V in 25 mV steps at |VDS| = 0.35 V with source and body at ground. PMOS voltages and currents are given as magnitudes. The values gm, gds and Cgg are the BSIM-CMG operating-point values of the device. Cgg includes the overlap and fringe capacitance, and the generator checks it against the gate current of an AC run before writing (46.65 aF for nmos_lvt at VGS = 0.4 V, tt, 25 C, by both methods). The transit frequency is fT = gm / (2 pi Cgg). Self-heating is off in the model cards, so every row is at its stated temperature.

At tt and 25 C the devices compare as follows. The columns at gm/ID = 15 /V (moderate inversion) are interpolated between the 25 mV rows, and the last column is the current at VGS = 0.7 V with |VDS| still at 0.35 V.

| Device | VGS at gm/ID 15 (V) | ID per fin at gm/ID 15 (uA) | fT at gm/ID 15 (GHz) | gm/gds at gm/ID 15 | Peak fT (GHz) | ID per fin at VGS 0.7 V (uA) |
|---|---|---|---|---|---|---|
| nmos_lvt | 0.331 | 4.45 | 263 | 41 | 311 | 37.3 |
| nmos_slvt | 0.269 | 4.49 | 266 | 41 | 309 | 41.5 |
| nmos_rvt | 0.399 | 4.31 | 254 | 42 | 308 | 31.4 |
| pmos_lvt | 0.323 | 2.83 | 157 | 27 | 244 | 29.6 |
| pmos_slvt | 0.263 | 2.90 | 162 | 27 | 247 | 33.7 |
| pmos_rvt | 0.382 | 2.68 | 149 | 28 | 235 | 24.7 |

The weak-inversion limit of gm/ID is about 38 /V at 25 C, 49 /V at -40 C and 28 /V at 125 C for every device. The fT peak lies near a gm/ID of 8 /V for the NMOS and 6 /V for the PMOS.

## FO4 delay

A ramp drives two FO4 stages that shape the edge for the inverter under test. That inverter drives four copies of itself, whose joined output drives a 16-fin and then a 64-fin inverter so that the copies carry their own Miller load. Every inverter has one NMOS fin to one PMOS fin per size unit, and each corner runs at its own supply (tt 0.7 V, ss 0.665 V, ff 0.735 V). The delays are taken from 50% of the input to 50% of the output with a 0.5 ps step, and fall_ps is the delay of the falling output. The column fo4_wire_ps repeats the run with 0.15 fF times the corner's cap_scale on every net.

At 1:1 the rise is 5 to 13% slower than the fall. The next integer ratio (two PMOS fins to one NMOS fin) makes the fall 26% slower than the rise and raises the average (5.92 ps against 5.52 ps for lvt at tt and 25 C), so 1:1 is kept.

| Flavour | Corner | Temperature (C) | FO4 (ps) | FO4 with wire load (ps) |
|---|---|---|---|---|
| lvt | tt | 25 | 5.52 | 7.95 |
| slvt | tt | 25 | 5.01 | 6.98 |
| lvt | ss | 125 | 7.16 | 11.21 |
| slvt | ss | 125 | 6.35 | 9.60 |
| lvt | ff | -40 | 4.52 | 5.94 |
| slvt | ff | -40 | 4.24 | 5.41 |

## Temperature at the slow corner

The ss devices are slower at 125 C than at -40 C. No temperature inversion was found at the ss supply of 0.665 V for any flavour.

| Flavour | FO4 at -40 C (ps) | FO4 at 25 C (ps) | FO4 at 125 C (ps) | FO4 with wire load, -40 to 125 C (ps) |
|---|---|---|---|---|
| lvt | 5.89 | 6.46 | 7.16 | 9.46 to 11.21 |
| slvt | 5.21 | 5.71 | 6.35 | 8.01 to 9.60 |

The drive current falls with temperature as well. At ss and VGS = 0.675 V, nmos_lvt gives 30.1 uA per fin at -40 C and 26.4 uA at 125 C, and pmos_lvt gives 24.5 uA and 19.4 uA.

Note that this holds only above the zero-temperature-coefficient point, which is at a VGS of about 0.45 V for nmos_lvt, 0.40 V for nmos_slvt, 0.47 V for pmos_lvt and 0.41 V for pmos_slvt (0.52 V for both rvt devices). Below it the current at a fixed VGS rises with temperature. A bias held at a fixed VGS in moderate inversion therefore gets its least current at -40 C (nmos_lvt at ss and VGS = 0.35 V gives 3.64 uA per fin at -40 C and 5.23 uA at 125 C).
