# Return-loss bench read the wrong sweep

## Seen

The first bench/term_rl.sp at the typical corner warned that the vector `rlmid` was not available and printed the idle-pad figure as `rl_min_db`, whatever the mid-bias figure was.

## Cause

Every `ac` in a control block opens a new plot, and a vector made with `let` lives in the plot that was current when it was made. After the second sweep the first figure was out of scope, so the comparison failed and fell through to its `else` branch.

## Fix

The bench reads the first figure back as `ac1.rlmid` before it compares the two sweeps. The deck also echoes both figures (in a form that is not `name = number`), so a wrong pick is visible in the log.
