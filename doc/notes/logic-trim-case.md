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

## The residual from the bench's own link

The design review of the landed logic and flow (finding RF4) found that duty_trim_large still took the kept residual from the logic itself, so a residual path stuck at zero could pass while the reads stay clean. The case now measures what the trim leaves on its own: for each byte it gives the link of that byte's first bit, with the injected duty error, a steady toggling strobe at the kept codes and averages half the difference of the high and low phases of the sampler clock over a 24-period burst, its first and last four periods left out (Bench::sampler_duty_error_ps). The duty error left must be within 4 ps, the limit that the case programs into TRIM_LIMIT, and at step 0's DQS VREF it must be over 4 ps, so the case shows that the trim moved it. The residual register is no longer judged. At tt the bench measured 0.70 and 0.71 ps at the kept codes and 6.59 and 6.60 ps at step 0's (a debug print of one run, `galena-logic cases --case duty_trim_large`, model).

The same case at ff, ff_duty_trim_large, fails: the kept codes leave -4.41 and -4.66 ps at the samplers of bits 0 and 8, and -4.29 to -4.72 ps over the sixteen bits since the case checks every bit (logic bench at tt, model), while the logic's residual stays within its limit and raises no flag. It stays in the logic bench as a listed miss, with the pending row ff_duty_trim, and the cause has not been traced.

## A crash under the planted time-out fault

The first CI run with these cases stopped the logic bench with a segmentation fault in the faults check (deskew_timeout), so the fault gave no figure and was not caught. With the dwell time-out gone, training stalls in strobe centring, and the codes at the case's end pass too few strobe edges for the measurement. The loop over the edges subtracted the skipped edges from the edge count as an unsigned number, which wrapped below zero, and read past the end. The loop bound is now written without the subtraction, and fewer than eight periods give no figure, which fails the check. On a copy with the fault applied the bench then printed failures 112 with the stalled cases failing on their bounds and on this check.

## Byte 1 at tt on the receiver-fed strobe delays

The strobe delay runs now feed the gate from the DQS receiver, and snapshots written by `make snapshot` from them (strobe delays at q = 0 of 180.4 ps rising and 180.3 ps falling at tt, against 183.2 and 182.8 ps before) make duty_trim_large fail at tt. The trim keeps DQS VREF codes that leave -5.64 to -5.33 ps of duty error at the samplers of bits 8 to 15, against the 4 ps limit, while bits 0 to 7 pass (`galena-logic cases --case duty_trim_large` on the written snapshots). ff_duty_trim_large fails as before, at -4.12 to -4.59 ps over the sixteen bits. The cause was not traced. The trim's seven candidates span a fixed number of DQS VREF codes around step 0's code, and a smaller duty change a code with the receiver's steeper edges at the gate would leave the best candidate short of the limit, but that was not measured. The written snapshots were not committed, and the item stands in signoff/pending as snapshot_duty_trim.
