# Step time-out that never ended training

## Seen

The design review of the landed training (finding RM3) ran the logic in Verilator with STEP_LIMIT 1 and no strobe. The step_timeout flag was set at cycle 18, but done rose only at cycle 16,777,218, when the 24-bit step timer wrapped, and with STEP_LIMIT 0 training never ended. No logic case set a short step limit.

## Cause

The time-out branch ran ahead of the state case on every busy cycle whose step timer had reached the limit, and set the state to the finishing state. Nothing cleared the timer or busy, so the branch fired again on the next cycle, and the finishing state, the only one that clears busy and raises done, never ran.

## Fix

The branch fires only outside the finishing state, so the finishing state runs on the next cycle, clears busy and raises done. The timer is 20 bits, enough for STEP_LIMIT x 16 cycles at its largest, and restarts at every new step. STEP_LIMIT 0 times out on the first cycle of training, which then ends with step_timeout alone.

The step_timeout case trains with the strobe absent at STEP_LIMIT 1 and then at 0, each with a bound of 300 cycles, and requires step_timeout, done without busy and no pass. On the final RTL both trainings took 76 cycles together and all eight checks passed.
