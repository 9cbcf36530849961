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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | builds the measurement tool (build/bin/galena-meas) |
| `make tables` | sweeps the device tables in tables/ |
| `make lane` | runs the transistor lane at typical and prints errors, bits, the eye and the energy |
| `make check` | runs the tests, then `signoff run signoff/galena.toml`, and prints signoff/pending |

`make check` is the test command, and `.ci/run` runs it on a clean clone.

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 kit under
`$PDK_ROOT/asap7`, g++ and make, Python 3 with numpy, matplotlib and pytest (`.ci/run` installs the
Python packages into `.venv`), and `signoff`, the sign-off command. `signoff run` judges every
row of the specification at every corner and ends in one verdict line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its
reason, which is where the rows not yet met stand.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits |
| bench/ | ngspice decks, the lane top, the channel and DRAM generators, and the bench scripts |
| meas/ | the measurement code in C++ (waveform reader, eye, bit recovery, energy, channel figures) |
| tables/ | gm/ID and FO4 tables swept from the kit, with their generator |
| tests/ | pytest tests, with tests/cases/ for inputs the project writes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review, design notes and plots |
