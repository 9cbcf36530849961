# Training cost on the model

## Seen

The first full training on the model (tt, long channel, long mode, library of 01:08) took 283 s of CPU, and the logic bench runs ten trainings. Nearly all of it was in the model's receiver path: the link keeps the receiver output of a DQ sequence for its VREF code and offset in a 64-entry cache, so a dwell at a new VREF code costs sixteen new waveforms (about 11 ms each), while a dwell at a new deskew or quarter code reuses them.

## Fix

Step 1 now reads every VREF code at each quarter setting in turn, in place of a whole VREF sweep for each quarter setting, so each code's waveforms are made once. It keeps a run tracker for every bit and quarter setting (seq_run), and it steps VREF by two codes, because step 4 searches VREF again at one code a step. The bench DRAM starts its pattern again after an idle spell, so every dwell of a sweep carries the same bits and hits the cache. A training then took 15 to 19 s of CPU, and the bench 158 s.

## Open

The library of 02:08 keeps only the Cherry-Hooper output of a sequence and sums the buffer's taps at each sampling instant, a change made while the bench still sent a new DQ sequence with nearly every read. Now that a sweep repeats its sequence, every read at a new deskew code pays the sums again, and steps 2 and 3 are about 1100 of the 1360 dwells of a training. With the final sequencer (the duty trim's first pass reads every second deskew code, and the sweeps two quarter steps out run only when an edge is missing) a training in long mode costs 41 to 87 s of CPU with that library, and train_short_short took 2006 s. The bench stays above its budget of 5 minutes of CPU until the model keeps the whole output of a sequence between reads again, as the library of 01:08 did.
