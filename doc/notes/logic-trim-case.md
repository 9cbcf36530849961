# Duty-trim case that passed without a trim

## Seen

The design review of the landed training (finding RM4) froze the trim step's DQS VREF at step 0's code, and the duty_trim case still passed all seven checks.

## Cause

Its checks hold by construction or accept either outcome: the kept residual is compared with the smallest entry of the table it was taken from, and trim_residual is only checked against that residual. Its duty error of 3.5 ps lies under the 4 ps flag limit, so an untrimmed strobe passes as well.

## Fix

duty_trim_large trains with an 8 ps duty error, well over the flag limit. The bench reads each byte's DQS VREF from BYTE_CODE while step 1 or 2 runs, which is step 0's kept code, and the case requires no flag at all (so trim_residual clear), a kept DQS VREF other than step 0's and a kept residual within TRIM_LIMIT in each byte, and error-free reads after training. duty_trim stays as it was. On the final RTL duty_trim_large passed all 55 checks, and the trim moved both bytes from step 0's DQS VREF 29 to 31 (`galena-logic train --params bench/logic/snapshot/tt.params --channel long --mode long --duty-error-ps 8 --trace`).

## Check with a frozen trim

In a scratch copy outside the repository, seq.sv was changed so that step 3 keeps step 0's DQS VREF: its sweeps run at the kept code and the end of the step leaves that code alone. `galena-logic cases --case duty_trim --case duty_trim_large` on the copy's build printed:

```
case duty_trim corner=tt cycles=77318 bound=200000 checks=7 failed=0
case duty_trim_large corner=tt cycles=77448 bound=200000 checks=55 failed=5
failed check: duty_trim_large: flags: trim_residual, none expected (trim_residual limit 43)
failed check: duty_trim_large: byte 0: kept DQS VREF 29, step 0's 29, a trimmed code expected
failed check: duty_trim_large: byte 0: kept residual 77 against limit 43
failed check: duty_trim_large: byte 1: kept DQS VREF 29, step 0's 29, a trimmed code expected
failed check: duty_trim_large: byte 1: kept residual 85 against limit 43
```

The old case still passes on the frozen trim and the new one fails on it.
