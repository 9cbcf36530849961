# Training cost on the model

## Seen

The first full training on the model (tt, long channel, long mode, library of 01:08) took 283 s of CPU, and the logic bench runs ten trainings. Nearly all of it was in the model's receiver path: the link keeps the receiver output of a DQ sequence for its VREF code and offset in a 64-entry cache, so a dwell at a new VREF code costs sixteen new waveforms (about 11 ms each), while a dwell at a new deskew or quarter code reuses them.

## Fix

Step 1 now reads every VREF code at each quarter setting in turn, in place of a whole VREF sweep for each quarter setting, so each code's waveforms are made once. It keeps a run tracker for every bit and quarter setting (seq_run), and it steps VREF by two codes, because step 4 searches VREF again at one code a step. The bench DRAM starts its pattern again after an idle spell, so every dwell of a sweep carries the same bits and hits the cache. A training then took 15 to 19 s of CPU, and the bench 158 s.

## Since then

The model keeps the whole receiver output of a sequence again: both loop stages are integrated once over the sequence, and the strobe's crossings are kept per sequence. Step 6 reads isolated bursts whose data carry on from read to read, so each of its reads makes sixteen new waveforms, and it was the largest cost of a training (59 s of 60 at tt while the loop ran four substeps a step). With one substep a training on the long channel in long mode took 18.7 s of CPU at tt (`galena-logic train`), and `galena-logic cases` took 197 s of CPU for all fifteen cases. The second Cherry-Hooper stage's loop and the coupling terms doubled that: the last `galena-logic cases` on the committed snapshots took 370 s of CPU.

## Runs kept by sequence and bias

The logic bench then took 862 CPU s for its nineteen cases (`bench/logic_bench.py`, four workers). In a profile of train_short_short (68 s of CPU), the DQ receiver's two loops and their tanh took 90% of the time, the linear waveforms 4.5%, and Verilator and the bench less than 2%. That training asked the link for 12,800 DQ waveforms, 11,377 of them different, and each was integrated over its whole length of 62 or 196 UI. The samplers of an isolated read look no further than about half of that, and the reads of one dwell share the start of their sequences.

The link now integrates the DQ output only as far as the samplers look, and a request carries on from a kept run with the same bias where the two sequences part (model-link note). train_short_short integrates 66 million points of DQ output in place of 147 million, and 7% of the loop steps are copies of a step that left the state unchanged. In runs taken in turn on the same loaded machine the bench took 378 and 398 CPU s against 910 and 950 for commit 1ed325e, and the deskew_timeout fault's run took 90 CPU s against 149. Both printed the same lines as before. A build that compared every sampler level and strobe crossing, bit for bit, with the integration of commit 1ed325e passed all nineteen cases and the fault's run. The loop steps still take about 85% of the time, and each of their tanh and divisions is needed for the same result. A bench process now grows to about 280 MB, most of it kept runs.
