# galena-strobe

galena-strobe is the read path of one DQ bit of an LPDDR-style memory interface at 10 Gb/s, with its
forwarded DQS strobe, from the pad to a 16-bit word at 625 MHz. It is designed on the ASAP7
predictive FinFET kit at 0.7 V and simulated in ngspice. It reads a short package-on-package
channel (3 dB at 5 GHz) and a long board channel (10 dB at 5 GHz). Its receiver is two
Cherry-Hooper transadmittance-transimpedance stages and an active-load transimpedance output
buffer whose feedback zero sets the peaking: flat for the short channel, peaked at Nyquist for
the long one.

```
 DQ pad  --+-- term (40 ohm, 200 fF)                                        per bit
           +-- rx DQ --+-- sampler even --- demux4 even --+
 vref_dac DQ ---^      +-- sampler odd  --- demux4 odd  --+-- 8 bits, 1.25 GHz --> logic
                              ^ clk           ^ clkb      ^ div2, div4
 DQS pad --+-- term           |               |           |                 per byte
           +-- rx DQS -- strobe_gate -- delay_quarter ==> delay_deskew -- strobe_div
 vref_dac DQS --^            ^ gate_en                          (per bit from here on)
 rx_bias --> both receivers
```

## Results

The figures below are those of the clean-clone CI run of commit e2fa60d, which the run of commit b79fc67 repeated in every row compared (`make check`, which writes every row's figure to build/signoff/galena/spec/table.md and values.csv), except where the source says otherwise. The lane figures come from bench lane at each corner. It runs the blocks that give the link model its parameters, trains an x16 interface on the model with the read logic in Verilator, and then runs the lane with the codes found for its own bit, every block of the data path as transistors in one ngspice deck from the bench DRAM through the long channel to the demux outputs. The block figures come from their own decks on the schematic at both ends of the temperature range, and the worse of the two is given. The datasheet gives every row of the specification with its figure at each corner and temperature end and the run that made it.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors, long channel, long mode | 0 | 0 | 0 | 0 | bench lane, transistors |
| bits compared in the run | 128 | 128 | 128 | at least 127 | bench lane, transistors |
| eye height at the DQ receiver output (mV, differential) | 617.2 | 368.0 | 612.5 | at least 100 at ss | bench lane, transistors |
| eye width at the DQ receiver output (UI) | 0.660 | 0.691 | 0.644 | at least 0.6 at ss | bench lane, transistors |
| model against transistors, eye height / width (%) | 5.25 / 3.45 | 17.39 / 4.50 | 10.08 / 3.37 | at most 20 | bench lane, model and transistors |
| energy per bit, DQ slice with termination and one eighth of the strobe path (pJ) | 0.468 | 0.457 | 0.513 | at most 1.2 at tt | bench lane, transistors |
| PRBS7 errors, short channel, short mode | 0 | 0 | 0 | 0 (stretch) | bench lane_short, transistors |
| eye height at the DQ receiver output, short channel (mV) | 839.2 | 607.2 | 882.6 | | bench lane_short, transistors |
| eye height / width with every wire load doubled (mV / UI) | | 378.4 / 0.678 | | at least 100 / 0.6 at ss (stretch) | bench rx_wires, schematic |
| worst offset at the pad after VREF training, 20 seeds, -40 / 125 C (mV) | 2.51 / 4.33 | 2.16 / 3.11 | 3.33 / 3.33 | at most 12 | bench offset, schematic |
| receiver's own offset before training, sigma (mV) | 24.94 | 25.40 | 25.67 | at most 15 (project row) | bench offset, schematic |
| receiver noise at the pad, 0.1 to 20 GHz (mV rms) | 4.12 | 4.28 | 3.99 | at most 1.5 (project row) | bench rx_ac, schematic |
| eye height / width, long channel, long mode (mV / UI) | 662.6 / 0.722 | 438.7 / 0.759 | 703.4 / 0.705 | at least 100 / 0.6 | bench model, model |
| timing margin at 1e-12, 1 ps rms jitter (UI) | 0.218 | 0.170 | 0.267 | at least 0.2 (stretch) | bench model, model estimate |
| logic cases run / failed checks / unknown after reset | 19 / 0 / 0 | | | at least 8 / 0 / 0 | bench logic, model and Icarus; sixteen checks of ff_duty_trim_large are listed misses, under the row ff_duty_trim |
| routed logic: violations / worst setup slack / worst hold slack, 5% derate, slow and fast corners (ps) | 0 / 34.9 / 18.5 | | | 0 / at least 0 / at least 0 | bench flow, routed database of `make flow` |
| logic cells in the flow's synthesis | 24,236 | | | at most 18,000 (project row) | bench flow |
| return loss, 0.1 to 5 GHz, code 8, receiver on the pad (dB) | 16.48 | 14.08 | 16.57 | at least 12 | bench term_rl, schematic |
| receiver response at 5 GHz, long mode (dB) | 5.71 | 5.23 | 5.10 | at least 5 | bench rx_ac, schematic |
| receiver response at 5 GHz, short mode (dB) | 0.08 | 0.11 | 0.02 | -3 to 1 | bench rx_ac, schematic |
| receiver DC gain, pad to sampler input (dB) | 13.40 | 12.82 | 13.65 | at least 12 | bench rx_ac, schematic |
| long-mode peak (GHz) | 4.69 to 5.02 | 3.81 to 4.18 | 5.77 to 6.32 | 4 to 6.5 | bench rx_ac, schematic |
| largest deskew step at ss (ps) | | 4.77 | | at most 6 | bench deskew, schematic |
| monotonic deskew range at ff (ps) | | | 67.8 | at least 50 | bench deskew, schematic |
| long and short channel loss at 5 GHz (dB) | 10.25, 3.27 | | | 10 to 10.5, 3 to 3.5 | bench channel |
| far-end crosstalk, long channel (dB) | -30.1 | | | at least -35 | bench channel |

A run of 128 bits shows that the lane carries the pattern. It proves no low error rate, because ngspice's devices are silent in a transient. The receiver's offset after VREF training meets its limit at every corner and temperature end, because the receiver's own offset spread (20.7 to 25.7 mV sigma at the pad) now keeps every seed inside the VREF DAC's range (design note Receiver offset beyond the VREF range, attempt 9). The receiver's own offset and noise still miss the plan's 15 and 1.5 mV, its long-mode peak at ss, 125 C lies at 3.81 GHz against 4, the strobe path loses the first short strobe pulses after an idle line at ss, and the logic has no read-gate training. Each stands in signoff/pending with its reason. The logic (24,236 cells in the flow's synthesis, over its own row of 18,000) goes through the stock OpenROAD flow in every CI run, beside the benches, and routes clean at 625 MHz and 1.25 GHz (0 violations, 34.9 ps of setup and 18.5 ps of hold slack with a 5% derate, 582.8 ps on the bounded clock crossings). In the clean-clone CI run of commit e2fa60d on this machine `make check` took 3,808 s and the whole run 3,895 s (CI cost note). That run failed its faults check on long_zero_control, whose patch no longer applied to the new receiver; the patch was remade and the fault group alone was run again on that clone (design note Circuit faults). Two circuit faults, a logic fault and a damaged routed database are planted as patches in tests/faults/ and caught by the rows that they move (design notes Circuit faults, Read logic and Logic flow).

## Use

| Command | What it does |
|---|---|
| `make` | builds the measurement tool (build/bin/galena-meas), the link model (build/bin/galena-model and its library) and the logic's Verilator bench and Icarus reset test (build/bin/galena-logic) |
| `make tables` | sweeps the device tables in tables/ |
| `make lane` | runs the transistor lane at typical: block runs, training on the model, the lane, the agreement; 32 minutes inside the CI run of commit 860ef12, beside the other benches (1,378 CPU s, and 1,369 in the run of commit 19827d8) |
| `make lane-wires` | runs the transistor lane at ss with every wire load doubled, block runs and training included (outside CI) |
| `make check` | runs `make flow`, the tests and `signoff run signoff/galena.toml` side by side (the flow bench waits for the flow) and prints signoff/pending; 71 minutes on eight cores in the clean-clone CI run of commit 19827d8 |
| `make flow` | runs the logic through the stock OpenROAD flow on ASAP7 into build/flow/ (flow/flow.sh); 28 minutes alone on eight cores, in a run outside CI |
| `make snapshot` | reruns the model bench's block runs at each corner into bench/logic/snapshot/, which the logic bench reads |
| `make crossed` | runs each block's shortest bench at the crossed corners (outside CI) |
| `make scan` | runs the transistor lane at typical with its sampling point and DQ VREF moved, beside the model's prediction, and draws doc/margin_scan_tt.png (outside CI, 30 minutes on four cores; pass PYTHON=.venv/bin/python for the plot) |
| `make plots` | redraws the eyes, the bathtub and the training trace from the runs that `make check` left |

`make check` is the test command, and `.ci/run` runs it on a clean clone.

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 kit under
`$PDK_ROOT/asap7`, g++ and make, Verilator 5 and Icarus Verilog 13, Python 3 with numpy, matplotlib
and pytest (`.ci/run` installs the Python packages into `.venv`), Yosys with read_slang, OpenROAD
and the OpenROAD flow scripts under `$FLOW_HOME` for `make flow`, and `signoff`, the sign-off
command. `signoff run` judges every
row of the specification at every corner and ends in one verdict line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its
reason, which is where the rows not yet met stand.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits |
| bench/ | ngspice decks, the lane top, the channel and DRAM generators, the bench scripts, and bench/logic/ (the logic's Verilator bench, reset test and parameter snapshots) |
| meas/ | the measurement code in C++ (waveform reader, eye, bit recovery, energy, channel figures) |
| model/ | the link model in C++: channel and termination, receiver stages in circuit order, strobe path, statistical eye |
| rtl/ | the read logic in SystemVerilog: rd_deser, rd_fifo, prbs, rl_gate, the training sequencer and the registers |
| flow/ | the OpenROAD flow's script, design configuration and SDC, with the demux outputs' input delays generated from transistor runs |
| tables/ | gm/ID and FO4 tables swept from the kit, with their generator |
| tests/ | pytest tests, with tests/cases/ for inputs the project writes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review, design notes and plots |
