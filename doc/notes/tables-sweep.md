# Device table sweep

## Gate capacitance

The OSDI BSIM-CMG device in ngspice 45 exposes its capacitances as operating-point variables, so `@n1[cgg]` can be saved in a DC sweep like `@n1[gm]` and `@n1[gds]`. The value is the total gate capacitance (intrinsic cggi plus the overlap and fringe terms cgsext and cgdext). An AC run with 1 V on the gate gives the same value from the imaginary part of the gate current at 0.1, 1 and 10 GHz (46.65 aF for nmos_lvt, one fin, VGS = 0.4 V, VDS = 0.35 V, tt, 25 C). The generator repeats this comparison at 1 GHz on every sweep and fails if the two differ by more than 2%.

## Log checks

The model cards carry HSPICE parameters (version, coremod, capmod, nseg) that ngspice reports as unrecognized and ignores. Because shmod = 0 in every card, the thermal node of each device is left unconnected, and dynamic gmin stepping in the FO4 operating point can report a singular matrix on it (n.x1loadload.np#t) and then complete. That warning is accepted. Any line with error, abort, too small, not converge or failed stops the sweep, as does a DC data file without 31 finite rows, a transient that ends before 220 ps, or a missing measure.

## Inverter ratio

At lvt, tt and 25 C, with no wire load, the FO4 delays are as follows.

| NMOS fins : PMOS fins | Fall (ps) | Rise (ps) | Average (ps) |
|---|---|---|---|
| 1 : 1 | 5.27 | 5.77 | 5.52 |
| 1 : 2 | 6.59 | 5.25 | 5.92 |

The 1:1 inverter is the better balanced and the faster on average, and the tables use it.

## Zero-temperature-coefficient point

The VGS at which the ss current per fin is the same at -40 C and 125 C (|VDS| = 0.35 V, interpolated) is listed below. The tt and ff values lie within 25 mV of these.

| Device | VGS (V) |
|---|---|
| nmos_lvt | 0.455 |
| nmos_slvt | 0.397 |
| nmos_rvt | 0.517 |
| pmos_lvt | 0.470 |
| pmos_slvt | 0.412 |
| pmos_rvt | 0.524 |
