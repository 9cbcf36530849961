# Training cost on the model

## Seen

The first full training on the model (tt, long channel, long mode, library of 01:08) took 283 s of CPU, and the logic bench runs ten trainings. Nearly all of it was in the model's receiver path: the link keeps the receiver output of a DQ sequence for its VREF code and offset in a 64-entry cache, so a dwell at a new VREF code costs sixteen new waveforms (about 11 ms each), while a dwell at a new deskew or quarter code reuses them.

## Fix

Step 1 now reads every VREF code at each quarter setting in turn, in place of a whole VREF sweep for each quarter setting, so each code's waveforms are made once. It keeps a run tracker for every bit and quarter setting (seq_run), and it steps VREF by two codes, because step 4 searches VREF again at one code a step. The bench DRAM starts its pattern again after an idle spell, so every dwell of a sweep carries the same bits and hits the cache. A training then took 15 to 19 s of CPU, and the bench 158 s.

## Since then

The model keeps the whole receiver output of a sequence again: both loop stages are integrated once over the sequence, and the strobe's crossings are kept per sequence. Step 6 reads isolated bursts whose data carry on from read to read, so each of its reads makes sixteen new waveforms, and it was the largest cost of a training (59 s of 60 at tt while the loop ran four substeps a step). With one substep a training on the long channel in long mode took 18.7 s of CPU at tt (`galena-logic train`), and `galena-logic cases` took 197 s of CPU for all fifteen cases. The second Cherry-Hooper stage's loop and the coupling terms doubled that: the last `galena-logic cases` on the committed snapshots took 370 s of CPU.
