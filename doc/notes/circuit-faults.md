# Circuit faults

Two planted faults show that the specification's rows see a wiring slip in the receiver and in the deskew line. Each is a patch in tests/faults/ that the faults check of `signoff run` applies with `patch -p1` to a copy of the project, after which it reruns the named row at that row's corners. The row must fail in the copy. A bench that stops without a figure does not count as a catch.

| Fault | Patch | Build in the copy | Row |
|---|---|---|---|
| long_zero_control | tests/faults/long_zero_control.patch | none | model_width (bench model) |
| deskew_wrong_bit | tests/faults/deskew_wrong_bit.patch | `make chains` | deskew_range (bench deskew) |

## Receiver zero switch on the wrong control

The patch wires the gate of Nz, the switch that closes the buffer's feedback zero in long mode, to vss instead of the mode pin `long`, so the switch stays off in both modes. Before the receiver of attempt 9 it wired the gate to `low`, the first-stage common-mode reference, which was 12/70 of vdd; in that receiver `low` is 0.357 vdd, the old patch no longer applied to rx.sp, and the CI run of commit e2fa60d stopped its faults check on it. With the remade patch, `signoff sim signoff/galena.toml model` on a patched copy gave model_width 0.358 UI and model_height 91.2 mV at ss, against 0.6 UI and 100 mV. At tt and ff the patched copy's model bench stopped with "receiver run printed no receiver_noise_total", and the clean-clone CI run of commit 0fd7cc1 failed its faults check on that (2 of 3 runs gave no value). ngspice's own noise total is NaN with the switch off at zero bias, while the spectrum that the bench integrates is whole (link model problems note, ngspice's noise total with the zero switch off). The bench no longer needs that total, and on a patched copy at tt it then gave model_width 0.389 UI. The faults check of the clean-clone CI run of commit b79fc67 caught the fault with model_width at 0.358 to 0.400 UI over the three corners (the model bench's three runs in the copy took 406, 802 and 193 s of wall time, the tt run beside the other faults' runs). Long mode then has the short-mode response. The leakage of the switch at 125 C adds up to 0.8 dB at 5 GHz, and short mode stays within its row.

The figures are the receiver's response at 5 GHz over DC, from `signoff sim signoff/galena.toml rx_ac --corner C` on the schematic, in a clean copy and in a copy with the patch applied.

| Corner | Temperature (C) | Long mode, clean (dB) | Long mode, fault (dB) | Short mode, clean (dB) | Short mode, fault (dB) |
|---|---|---|---|---|---|
| tt | -40 | 9.49 | 0.60 | 0.58 | 0.60 |
| tt | 125 | 6.04 | 0.50 | -0.08 | 0.50 |
| ss | -40 | 9.64 | 0.86 | 0.86 | 0.86 |
| ss | 125 | 5.66 | 0.31 | -0.03 | 0.31 |
| ff | -40 | 7.40 | 0.38 | 0.36 | 0.38 |
| ff | 125 | 5.23 | 0.73 | -0.11 | 0.73 |

peaking_long (at least 5 dB) fails at all six points. The fault also moves the long-mode peak (rx_peak_frequency) out of its 4 to 6.5 GHz range, to 1.5 to 8.1 GHz.

The fault is judged on the model's eye width on the long channel in long mode (model_width, at least 0.6 UI at every corner), so that the slip is seen where it matters, in the link. With the patch the model bench's receiver runs carry the short-mode response in long mode, and the buffer loop's long-mode fit has no zero to find. At first that fit ran its zero branch to a series ratio of 1.5e-11 (tt) or into a singular network (ff), and the model bench stopped at ff. The fit is now done again within bounds whenever the long-mode residual or the branch's series ratio leaves its range, from the usual start and from the short-mode constants with the branch cut off, and the closer of the two is kept (model bench, LOOP_RHO_RANGE). On the clean receiver the first fit stays in range at every corner, so its constants are those of the committed snapshots (model bench rerun at tt and ff, parameter files identical).

| Corner | model_width, clean (UI) | model_width, fault (UI) | Buffer loop, long mode, fault |
|---|---|---|---|
| tt | 0.702 | 0.422 | bounded refit, 0.72% residual |
| ss | 0.756 | 0.428 | first fit, series ratio 4.4, 0.66% residual |
| ff | 0.654 | 0.420 | bounded refit from the short form, 2.02% residual |

The fault figures are from `signoff sim signoff/galena.toml model --corner C` in a copy of the project with the patch applied (model, on block runs of the patched schematic). For comparison, the long channel read in short mode on the clean receiver gives 0.422, 0.371 and 0.419 UI.

Two other wrong controls were tried on rx_ac at tt. With the gate on `nbias` (about 0.30 V) or `pbias` the switch is partly on in both modes, and short mode peaks by 4.9 to 8.7 dB, so neither leaves the zero open.

## Deskew load on the wrong code bit

The patch swaps the bit names of the two loads that spice/gen/delay_chains.py hangs on stages 5 and 6 for code2 and code1. The 4-fin drain pairs then sit behind the code1 switches and code2 keeps only its bare switches, so code1 and code2 trade weights. The delay falls from every code ending in binary 011 to the next (3 to 4, 11 to 12, up to 59 to 60), on both clk edges. The monotonic run ends at code 3.

spice/delay_deskew.sp is generated, so the patch edits the generator and the fault's build regenerates the netlists with `make chains`. On the clean tree `make chains` reproduces both committed netlists exactly, so delay_quarter.sp is unchanged in the copy.

The figures come from `signoff sim signoff/galena.toml deskew --corner C` on the schematic, all 64 codes, in a clean copy and in a patched copy after `make chains`. At ss, cap_scale is already 1.15, so the crossed run repeats the run at -40 C.

| Corner | Run | Step, clean (ps) | Step, fault (ps) | Range, clean (ps) | Range, fault (ps) |
|---|---|---|---|---|---|
| ff | -40 C | 1.86 | 3.41 | 67.85 | 4.40 |
| ff | 125 C | 2.18 | 3.87 | 78.57 | 5.32 |
| ff | -40 C, cap_scale 1.15 | 1.57 | 3.56 | 70.91 | 4.71 |
| ss | -40 C | 3.03 | 5.77 | 109.81 | 7.42 |
| ss | 125 C | 4.77 | 6.72 | 118.28 | 9.02 |

deskew_range (at least 50 ps at ff) fails at both temperatures, and so does the project's deskew_range_high_c. At ss the step row (at most 6 ps) also fails at 125 C, by a small margin, so the fault names the range row. Measured on the line, code1 weighs 3.2 to 3.3 times the average step and code2 1.9 to 2.0 times at every run above.

## Faults check

`signoff run` applies each patch to its own copy and reruns the named row there: the model bench at every corner for long_zero_control, the deskew deck at its corners for deskew_wrong_bit. The clean figures above are from the runs of the committed design. In the CI run of this revision the faults check caught both in 446 s: model_width came out at 0.420 to 0.428 UI at the three corners, and deskew_range at 4.4 and 5.3 ps at ff, -40 and 125 C.
