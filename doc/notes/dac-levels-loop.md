# Levels bench lost its loop state

## Seen

The first bench/vref_dac_levels.sp at the typical corner printed level 0 and then stopped with "RHS code + 1 invalid". The code counter, made with `let`, was gone after the first operating point.

## Cause

Each `op` opens a new plot, and `let` vectors stay in the plot where they were made, as with `ac` in the return-loss bench (design note Return-loss bench read the wrong sweep).

## Fix

The code counter, the previous level and the largest and smallest step are kept in control variables (`set`), which do not belong to a plot. The bit pattern is still worked out with `let` vectors, before the `op` of that code.

Note that every operating point of this deck falls back to gmin stepping from its zero start (about 0.3 s a code, 22 s a corner). The levels agree within 1 uV with a run that adds `rshunt`, so the fallback was left alone.
