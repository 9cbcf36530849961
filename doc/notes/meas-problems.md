# Measurement tool: problems met

## Channel subcommand without its source

The first build keyed the channel subcommand on `__has_include("channel.hpp")`. The header was present before meas/channel.cpp, so the link failed on an undefined `channel_main`. meas.mk now defines GALENA_CHANNEL for galena_meas.cpp only when meas/channel.cpp exists, and rebuilds that object when either channel file appears.

## Eye opening near the crossings

Two eye tests first expected the opening of the settled levels and got more. A low one between two strong ones rises toward them near the UI edges, so with 20 ps ramps the largest opening lay at the edge of the UI (115.5 mV against 100 mV expected). A one held at -20 mV also left the eye open by 80 mV, because the opening min(v | 1) - max(v | 0) has no threshold. The tests now use 2 ps ramps or a weak bit between opposite bits, where the settled levels set the answer.

## Read delay shorter than the write

With `--read-delay 20e-12` against a demux that writes 40 ps after the edge, every slot still held the bit of the word before. `bits` reported two errors (slots not yet written at the start) with `first_bit` eight lower. A test holds this shift, because a bench with a short read delay otherwise looks clean.
