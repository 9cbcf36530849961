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

The figures below are those of the clean-clone CI run of commit 19827d8 (`make check`, which writes every row's figure to build/signoff/galena/spec/table.md and values.csv). The lane figures come from bench lane at each corner. It runs the blocks that give the link model its parameters, trains an x16 interface on the model with the read logic in Verilator, and then runs the lane with the codes found for its own bit, every block of the data path as transistors in one ngspice deck from the bench DRAM through the long channel to the demux outputs. The block figures come from their own decks on the schematic at both ends of the temperature range, and the worse of the two is given. The datasheet gives every row of the specification with its figure at each corner and temperature end and the run that made it.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors, long channel, long mode | 0 | 0 | 0 | 0 | bench lane, transistors |
| bits compared in the run | 128 | 128 | 128 | at least 127 | bench lane, transistors |
| eye height at the DQ receiver output (mV, differential) | 668.1 | 378.3 | 773.4 | at least 100 at ss | bench lane, transistors |
| eye width at the DQ receiver output (UI) | 0.653 | 0.712 | 0.614 | at least 0.6 at ss | bench lane, transistors |
| model against transistors, eye height / width (%) | 2.9 / 1.4 | 19.2 / 0.8 | 5.5 / 0.8 | at most 20 | bench lane, model and transistors |
| energy per bit, DQ slice with termination and one eighth of the strobe path (pJ) | 0.263 | 0.271 | 0.273 | at most 1.2 at tt | bench lane, transistors |
| PRBS7 errors, short channel, short mode | 0 | 0 | 0 | 0 (stretch) | bench lane_short, transistors |
| eye height at the DQ receiver output, short channel (mV) | 868.5 | 618.2 | 979.0 | | bench lane_short, transistors |
| eye height / width with every wire load doubled (mV / UI) | 660.5 / 0.670 | 403.9 / 0.698 | 759.7 / 0.624 | at least 100 / 0.6 at ss (stretch) | bench rx_wires, schematic |
| worst offset at the pad after VREF training, 20 seeds, -40 / 125 C (mV) | 67.4 / 82.5 | 86.7 / 81.1 | 48.5 / 72.9 | at most 12 | bench offset, schematic |
| eye height / width, long channel, long mode (mV / UI) | 704.8 / 0.702 | 458.4 / 0.756 | 769.2 / 0.654 | at least 100 / 0.6 | bench model, model |
| timing margin at 1e-12, 1 ps rms jitter (UI) | -0.179 | -0.245 | -0.070 | at least 0.2 (stretch) | bench model, model estimate |
| logic cases run / failed checks / unknown after reset | 19 / 0 / 0 | | | at least 8 / 0 / 0 | bench logic, model and Icarus; two checks of ff_duty_trim_large are listed misses, under the row ff_duty_trim |
| routed logic: violations / worst setup slack / worst hold slack, 5% derate, slow and fast corners (ps) | 0 / 34.9 / 18.5 | | | 0 / at least 0 / at least 0 | bench flow, routed database of `make flow`, run outside CI |
| logic cells in the flow's synthesis | 24,236 | | | at most 18,000 (project row) | bench flow, run outside CI |
| return loss, 0.1 to 5 GHz, code 8 (dB) | 16.74 | 14.25 | 16.76 | at least 12 | bench term_rl, schematic |
| receiver response at 5 GHz, long mode (dB) | 6.04 | 5.66 | 5.23 | at least 5 | bench rx_ac, schematic |
| receiver response at 5 GHz, short mode (dB) | 0.58 | 0.86 | 0.36 | -3 to 1 | bench rx_ac, schematic |
| receiver DC gain, pad to sampler input (dB) | 13.38 | 12.96 | 13.63 | at least 12 | bench rx_ac, schematic |
| long-mode peak (GHz) | 4.80 to 5.26 | 3.99 to 4.37 | 5.90 to 6.47 | 4 to 6.5 | bench rx_ac, schematic |
| largest deskew step at ss (ps) | | 4.77 | | at most 6 | bench deskew, schematic |
| monotonic deskew range at ff (ps) | | | 67.8 | at least 50 | bench deskew, schematic |
| long and short channel loss at 5 GHz (dB) | 10.25, 3.27 | | | 10 to 10.5, 3 to 3.5 | bench channel |
| far-end crosstalk, long channel (dB) | -30.1 | | | at least -35 | bench channel |

Two bench changes made after that run move figures of this table (design review, Review of the landed receiver and model). The return-loss bench now has the receiver on the pad, which gives 16.67, 14.20 and 16.70 dB at tt, ss and ff (`signoff sim`, schematic). The lane now takes the transistor eye over the same bits as the model's, which at tt gives 657.3 mV, 0.653 UI and 4.6 / 1.3% of agreement (`signoff sim`, transistors and model). The other corners of the lane have not been rerun.

A run of 128 bits shows that the lane carries the pattern. It proves no low error rate, because ngspice's devices are silent in a transient. The receiver's offset after VREF training is far over its limit, because the receiver's own offset spread (about 80 mV sigma at the pad) reaches beyond the VREF DAC's range on 4 to 7 seeds of 20 (design note Receiver offset beyond the VREF range). The receiver's long-mode peak at ss, 125 C and its noise are measured and not met yet, the strobe path loses the first short strobe pulses after an idle line at ss, and the logic has no read-gate training. Each stands in signoff/pending with its reason. The logic (24,236 cells in the flow's synthesis, over its own row of 18,000) goes through the stock OpenROAD flow in every CI run, beside the benches, and routes clean at 625 MHz and 1.25 GHz (0 violations, 34.9 ps of setup and 18.5 ps of hold slack with a 5% derate, 582.8 ps on the bounded clock crossings, in a flow run outside CI on this revision). In the clean-clone CI run of commit 19827d8 on this machine the flow took 3,619 s on eight cores and the whole run 4,399 s (73.3 minutes), and CI passed in 2,006 s at the landing of commit 3e5e692 (CI cost note). That run's faults check missed routed_db, because the flow bench stopped at the damaged database's extraction; the bench now counts the violations without the extraction (logic flow note). Two circuit faults, a logic fault and a damaged routed database are planted as patches in tests/faults/ and caught by the rows that they move (design notes Circuit faults, Read logic and Logic flow).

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
| `make scan` | runs the transistor lane at typical with its sampling point and DQ VREF moved, beside the model's prediction, and draws doc/margin_scan_tt.png (outside CI, 27 minutes on four cores; pass PYTHON=.venv/bin/python for the plot) |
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
