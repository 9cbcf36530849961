# CI cost

CI runs `make all` and then `make check`. `make check` starts the tests (`python3 -m pytest -q tests`, one core), the flow (`make flow`, in the background, holding build/flow.lock) and `signoff run signoff/galena.toml` at once. The lock's rows put the flow's rows first, so the spec check queues the flow bench first, and the bench waits on the lock until the flow has ended before it reads the routed database. Every other bench run starts in the first minute beside the flow. `.ci/run` prints its own wall time and the wall and CPU time of `make check` with its children.

## The clean-clone run of commit b79fc67

The clean-clone CI run of commit b79fc67 (`bash .ci/run`, CI=true, an empty HOME, this 8-core machine) ended with exit 0 and SIGNOFF OPEN after 4,345 s of wall time, 745 s over the hour on this machine. Beside it ran one scratch Python process at nice 19 (47 CPU s in its first 32 minutes, ended 52 minutes in). `make check` took 4,263 s and 29,852 s of user CPU with its children. The spec check took 3,454 s, the faults check 808 s and pytest 691 s (408 cases) on its one core. The flow took 3,327 s, of which detailed routing took 2,062 s and 8,418 CPU s, and it ended the spec check as before: every other bench run had ended 2,882 s in. The table is from doc/ci_cost.py on that run's folders.

| Check | Bench | Point | Start (s) | End (s) | Wall (s) | CPU (s) |
|---|---|---|---|---|---|---|
| spec | flow | tt | 1 | 3455 | 3454 | 778 |
| spec | lane | tt / ss / ff | 1 | 1929 / 1872 / 2036 | 1928 / 1871 / 2034 | 1439 / 1398 / 1504 |
| spec | lane_short | tt / ss / ff | 1 | 1754 / 1675 / 1843 | 1753 / 1674 / 1842 | 1351 / 1300 / 1416 |
| spec | model | tt / ss / ff | 1929 / 2036 / 2195 | 2431 / 2610 / 2738 | 502 / 575 / 543 | 616 / 672 / 648 |
| spec | rx_wires | ss | 2340 | 2882 | 542 | 481 |
| long_zero_control | model | tt | 3460 | 4262 | 802 | 986 |
| long_zero_control | model | ss | 3460 | 3866 | 406 | 598 |
| long_zero_control | model | ff | 3866 | 4059 | 193 | 631 |
| deskew_wrong_bit | deskew | ff, -40 / 125 C | 3460 | 3796 / 3785 | 337 / 325 | 487 / 470 |
| routed_db | flow | tt | 3464 | 3810 | 346 | 733 |
| deskew_timeout | logic | tt | 3574 | 3663 | 89 | 79 |

The faults check is 538 s longer than in the run of commit e2fa60d, where long_zero_control's patch failed to apply, and 84 s shorter than in the run of commit 460699a (892 s, on the receiver built before attempt 9). Its model run at tt now runs to its end: before the model bench's fix of commit b1cf532 it stopped at the noise total after about 600 CPU s (link model problems note, ngspice's noise total with the zero switch off). It took 986 CPU s in 802 s of wall time beside the other faults' runs, against 598 s at ss, and it ends the check. No cut was made in this session; the critical path is still the flow and then that run.

## The receiver of attempt 9

The clean-clone CI run of commit e2fa60d (`bash .ci/run`, CI=true, an empty HOME, this 8-core machine with nothing else running) took 3,895 s of wall time, 295 s over the hour on this machine. `make check` took 3,808 s and 28,497 s of user CPU with its children. The spec check took 3,538 s and the faults check 270 s, pytest 698 s (408 cases) on its one core, and the flow 3,400 s, of which detailed routing took 2,189 s and 8,961 CPU s (stage times from the flow's logs by doc/ci_cost.py). The run folders of the bench runs were emptied by the faults-only run made afterwards on the same clone, so the table by bench run was not made for this run. A training at tt on entries with the second Cherry-Hooper stage's loop node held at 2 ps took 67 s in a run by hand, against about 40 s before, because the model's loop stepper takes that node in several substeps (design note Block runs for the link model). Two runs before it were stopped: one when its lanes stopped at the second stage's DC fit, and one whose trainings at tt and ff had run for 12 minutes on a loop node of 1e-14 s.

## The DQS receiver's own run

The block runs gained a run of the DQS receiver with the strobe gate as its load (design note Block runs for the link model). In the model bench runs made for the change it took 9.3, 7.2 and 10.3 CPU s at tt, ss and ff, under 2% of the bench's 493 to 595 s, and 13.0 s in the block runs of the margin scan on commit dd39760, which ran beside three more ngspice processes. Every lane, short lane and model bench and the faults check's model runs repeat the block runs, 15 sets in CI, so it adds about 2.5 CPU minutes. The DQ receiver's run, now with one sampler clock held high, took 19.6, 10.4 and 20.3 s against 12.9 s at tt with both clocks low, on a machine shared with other work, so that difference is not firm. pytest gained 11 cases.

## Landing of the review's repairs

The submission that ended at commit 3e5e692 (the read FIFO's synchroniser reset, the control-margin check, the derate in the SDC and the logic bench's listed misses) passed CI in 2,006 s at its landing, 33.4 minutes, on the landing machine. Its run folders are not kept here.

The revision after it adds cost in two places and cuts nothing. The strobe delay deck feeds the gate from the DQS receiver, with its DAC and the termination, and starts the strobe 0.5 ns later so that the receiver has settled. That took the deck's three parts from 70 to 76 CPU s each to 148 to 158 s at tt, and one model bench's block runs from 283 to 528 CPU s. Every lane, short lane and model bench and the faults check's model runs repeat those block runs, 15 in all. The flow bench reads the parasitics of every net, and the logic bench checks the duty error at every bit, which cost little.

The clean-clone run of commit 80724de (`bash .ci/run`, CI=true, empty HOME, on this 8-core machine with no other work) took 3,932 s, 65.5 minutes, and ended with SIGNOFF OPEN: 36 of 42 spec items passed, every failure on the pending list, and the faults check caught 4 of 4. `make check` took 3,847 s of wall time and 28,426 CPU seconds with its children (27,960 user, 466 system), which would fill eight cores for 59.2 minutes, four for 118 and two for 237. The hour is missed by 332 s on this machine. pytest passed 394 cases in 730 s beside the rest.

The flow set the length. It took 3,140 s (build/flow/wall_time.txt), 1,957 s of it and 8,053 CPU s in detailed routing, whose violations after each iteration were 5,877, 662, 385, 6 and 0, the same counts as the runs outside CI of the same RTL. The flow bench then waited no time and ended at 3,267 s, and the faults check ran from 3,271 to 3,847 s. Every other bench run had ended by 2,674 s. The lanes took 1,369 to 1,403 CPU s and the short lanes 1,276 to 1,305, as in the run of commit 19827d8, and the model benches 610 to 666 CPU s against 423 to 476, the strobe deck's extra cost. The next cut is therefore in the flow's detailed routing or in the logic's size (the cell row), not in the benches.

| Check | Bench | Point | Start (s) | End (s) | Wall (s) | CPU (s) |
|---|---|---|---|---|---|---|
| spec | flow | tt | 1 | 3267 | 3266 | 790 |
| spec | deskew | ss_temp_-40 | 1 | 497 | 496 | 576 |
| spec | lane | tt | 1 | 1814 | 1813 | 1369 |
| spec | lane | ff | 1 | 1874 | 1873 | 1403 |
| spec | lane | ss | 1 | 1808 | 1807 | 1398 |
| spec | lane_short | ff | 1 | 1690 | 1689 | 1292 |
| spec | lane_short | tt | 1 | 1610 | 1609 | 1276 |
| spec | lane_short | ss | 1 | 1655 | 1654 | 1305 |
| spec | deskew | ss_temp_125 | 497 | 788 | 291 | 524 |
| spec | deskew | ff_temp_-40 | 788 | 970 | 182 | 502 |
| spec | deskew | ff_temp_125 | 970 | 1176 | 206 | 492 |
| spec | offset | tt_temp_-40 | 1177 | 1637 | 460 | 264 |
| spec | offset | tt_temp_125 | 1610 | 2008 | 398 | 207 |
| spec | offset | ss_temp_-40 | 1637 | 2182 | 545 | 253 |
| spec | offset | ss_temp_125 | 1655 | 2155 | 500 | 235 |
| spec | offset | ff_temp_-40 | 1690 | 2207 | 517 | 226 |
| spec | offset | ff_temp_125 | 1808 | 2412 | 605 | 230 |
| spec | model | tt | 1815 | 2369 | 555 | 632 |
| spec | model | ss | 1874 | 2469 | 595 | 666 |
| spec | model | ff | 2009 | 2524 | 516 | 610 |
| spec | rx_wires | ss | 2155 | 2674 | 519 | 452 |
| spec | logic | tt | 2182 | 2497 | 314 | 390 |
| spec | term_rl | tt_temp_-40 | 2207 | 2229 | 21 | one ngspice run |
| spec | term_rl | tt_temp_125 | 2229 | 2240 | 11 | one ngspice run |
| spec | term_rl | ss_temp_-40 | 2240 | 2265 | 25 | one ngspice run |
| spec | term_rl | ss_temp_125 | 2265 | 2303 | 38 | one ngspice run |
| spec | term_rl | ff_temp_-40 | 2303 | 2326 | 23 | one ngspice run |
| spec | term_rl | ff_temp_125 | 2326 | 2335 | 9 | one ngspice run |
| spec | rx_ac | tt_temp_-40 | 2335 | 2368 | 33 | one ngspice run |
| spec | rx_ac | tt_temp_125 | 2368 | 2393 | 25 | one ngspice run |
| spec | rx_ac | ss_temp_-40 | 2370 | 2403 | 33 | one ngspice run |
| spec | rx_ac | ss_temp_125 | 2393 | 2414 | 21 | one ngspice run |
| spec | rx_ac | ff_temp_-40 | 2403 | 2426 | 23 | one ngspice run |
| spec | rx_ac | ff_temp_125 | 2413 | 2427 | 15 | one ngspice run |
| spec | channel | tt | 2414 | 2507 | 93 | 37 |
| spec | deskew | ff_cap_scale_1.15_temp_-40 | 2426 | 2652 | 226 | 455 |
| deskew_wrong_bit | deskew | ff_temp_-40 | 3271 | 3605 | 334 | 483 |
| deskew_wrong_bit | deskew | ff_temp_125 | 3271 | 3597 | 326 | 469 |
| long_zero_control | model | tt | 3271 | 3678 | 407 | 597 |
| long_zero_control | model | ss | 3271 | 3684 | 413 | 616 |
| routed_db | flow | tt | 3275 | 3620 | 345 | 741 |
| deskew_timeout | logic | tt | 3379 | 3471 | 92 | 78 |
| long_zero_control | model | ff | 3678 | 3847 | 169 | 531 |

bench runs: 43; CPU printed by 31, 19101 s in all; 12 single ngspice runs, 278 s of wall time in all

| Flow stage | Wall (s) | CPU (s) |
|---|---|---|
| 1_1_yosys_canonicalize | 4 | 3 |
| 1_2_yosys | 332 | 98 |
| 1_synth | 30 | 10 |
| 2_1_floorplan | 140 | 44 |
| 2_2_floorplan_macro | 22 | 7 |
| 2_3_floorplan_tapcell | 24 | 9 |
| 2_4_floorplan_pdn | 30 | 10 |
| 3_1_place_gp_skip_io | 50 | 21 |
| 3_2_place_iop | 20 | 9 |
| 3_3_place_gp | 157 | 155 |
| 3_4_place_resized | 28 | 30 |
| 3_5_place_dp | 30 | 22 |
| 4_1_cts | 88 | 103 |
| 5_1_grt | 109 | 168 |
| 5_2_route | 1957 | 8053 |
| 5_3_fillcell | 8 | 8 |
| 6_1_fill | 7 | 7 |
| 6_1_merge | 6 | 6 |
| 6_report | 51 | 65 |

flow stages: 3093 s of wall time, 8829 CPU s

## Smaller logic and shorter bench runs

The clean-clone run of commit 19827d8 (`bash .ci/run`, CI=true, empty HOME, on this 8-core machine with no other work) took 4,399 s, 73.3 minutes, and ended with SIGNOFF FAIL: its faults check missed routed_db (below). `make check` took 4,282 s of wall time and 31,948 CPU seconds with its children (31,434 user, 514 system), which would fill eight cores for 66.6 minutes, four for 133 minutes and two for 266. The hour is not reached, and the run took 218 s longer than the run of commit 860ef12 below.

| Part | Wall time |
|---|---|
| packages, venv, `make clean all` | 117 s |
| `make flow`, beside the spec check | 3,619 s (build/flow/wall_time.txt), detailed routing 2,396 s and 10,542 CPU s |
| pytest, beside both | 598 s, 359 passed |
| spec check | 3,785 s, 34 of 37 items passed, the three failures pending (offset, rx_peak_frequency, logic_cells) |
| faults check | 496 s, 3 of 4 caught |

This revision carries the logic of the second pass of finding RF3 (24,032 cells against 28,777), block runs whose strobe delay settings stop after their last clk edge and whose channel runs keep only their probes (Shorter block runs), a link model that integrates the DQ receiver only as far as the samplers look (the logic bench took 410 CPU s against 883), and OpenROAD's worker threads waiting passively. 113 of the 116 row figures of values.csv are the same as in the run of commit 860ef12, and the other three are the flow's setup slack (12.2 ps against 10.5), hold slack (0.1 ps against 4.5) and the cell count.

The detailed router took 10,542 CPU s against 8,844, and the flow's stages 11,389 against 10,024, because more violations were left after the router's first iteration (5,789, 585, 388, 4, 2, 2 and 0, against 5,536, 457, 145, 1 and 0; logic flow note, The smaller logic did not route faster). Every bench run but the flow bench had ended when the router reached its third iteration, 52 minutes in, so the router, the flow bench and the faults check set the run's length as before. The benches' own CPU times rose beside the router where nothing in them changed: the five deskew points of the spec check took 3,396 CPU s against 2,849, and the six lane runs 8,037 against 7,809 although each of their block runs is about 65 CPU s shorter. The same work therefore costs up to a fifth more CPU time on a loaded machine, and CPU totals of two runs compare only to that accuracy.

The run folders of this run were copied before the faults check was run again (below), and the copy did not keep the files' times, so the table gives each bench run's CPU time as the bench printed it, without its start and end.

| Check | Bench | Point | CPU (s) |
|---|---|---|---|
| spec | flow | tt | 1004 |
| spec | lane | tt | 1369 |
| spec | lane | ss | 1357 |
| spec | lane | ff | 1484 |
| spec | lane_short | ss | 1248 |
| spec | lane_short | tt | 1265 |
| spec | lane_short | ff | 1314 |
| spec | deskew | ss_temp_-40 | 657 |
| spec | deskew | ss_temp_125 | 728 |
| spec | deskew | ff_temp_-40 | 711 |
| spec | deskew | ff_temp_125 | 658 |
| spec | deskew | ff_cap_scale_1.15_temp_-40 | 642 |
| spec | offset | tt_temp_-40 | 337 |
| spec | offset | tt_temp_125 | 261 |
| spec | offset | ss_temp_-40 | 328 |
| spec | offset | ss_temp_125 | 298 |
| spec | offset | ff_temp_-40 | 278 |
| spec | offset | ff_temp_125 | 272 |
| spec | model | tt | 423 |
| spec | model | ss | 463 |
| spec | model | ff | 476 |
| spec | rx_wires | ss | 578 |
| spec | logic | tt | 410 |
| spec | term_rl | tt_temp_-40 | one ngspice run |
| spec | term_rl | tt_temp_125 | one ngspice run |
| spec | term_rl | ss_temp_-40 | one ngspice run |
| spec | term_rl | ss_temp_125 | one ngspice run |
| spec | term_rl | ff_temp_-40 | one ngspice run |
| spec | term_rl | ff_temp_125 | one ngspice run |
| spec | rx_ac | tt_temp_-40 | one ngspice run |
| spec | rx_ac | tt_temp_125 | one ngspice run |
| spec | rx_ac | ss_temp_-40 | one ngspice run |
| spec | rx_ac | ss_temp_125 | one ngspice run |
| spec | rx_ac | ff_temp_-40 | one ngspice run |
| spec | rx_ac | ff_temp_125 | one ngspice run |
| spec | channel | tt | 44 |
| deskew_wrong_bit | deskew | ff_temp_125 | 611 |
| deskew_wrong_bit | deskew | ff_temp_-40 | 625 |
| deskew_timeout | logic | tt | 107 |
| routed_db | flow | tt | 891 |
| long_zero_control | model | ss | 456 |
| long_zero_control | model | tt | 458 |
| long_zero_control | model | ff | 332 |

The routed_db fault moved _38284_ onto _38285_, and the moved register's pin shorted a wire of net1708. The flow bench's parasitic extraction stopped on it (ODB-0391, order_wires failed), the bench exited with no figure, and the faults check found no value of flow_violations, so the fault counted as missed. The bench now counts the violations without the extraction: when the extraction or a timing session fails, it prints the violation figures, leaves out the slack and period figures, whose rows then fail for want of a value, and says why on its error output. On a copy of the run's project with the fault's patch applied and its build step run by hand (it moved _38284_ onto _38285_ again), the fixed bench gave violations 13 (7 markers that every tiling found, 46 at the first tiling, 4 open nets and 2 placement violations) in 149 s and 846 CPU s, and no slack figure, so flow_violations fails as the fault expects. `signoff run --only faults` on the run's project was started to show the same through the faults check, but it first runs a clean spec check of its own, whose flow bench ran beside the fault's; the two benches' rule checks filled the machine's memory, one openroad session was killed, and the run was stopped. The faults check has therefore not been run again in whole with the fixed bench.

## Leaner flow and split deskew

The clean-clone run of commit 860ef12 (`bash .ci/run`, CI=true, empty HOME, on this 8-core machine with no other work) took 4,181 s, 69.7 minutes, and passed with SIGNOFF OPEN. `make check` took 4,087 s of wall time and 30,620 CPU seconds with its children (30,099 user, 521 system), which would fill eight cores for 63.8 minutes, four for 128 minutes and two for 255. The hour is not reached.

| Part | Wall time |
|---|---|
| packages, venv, `make clean all` | 94 s |
| `make flow`, beside the spec check | 3,416 s (build/flow/wall_time.txt) |
| pytest, beside both | 840 s, 357 passed |
| spec check | 3,565 s, 34 of 37 items passed, the three failures pending (offset, rx_peak_frequency, logic_cells) |
| faults check | 521 s, 4 of 4 caught |

Against the run of commit 3401bc5 below, this one carries the deskew sweep in four processes a point, a flow bench whose sessions run side by side, a smaller logic (28,777 cells against 29,742), a flow without stage metrics or IR-drop report and with M2 and M3 held back in global routing, two more logic cases at ff and the control-change check in every case. The flow alone, on the machine with no other work, took 1,698 s against 2,207 s before, but beside the benches it took 3,416 s, 11% longer than the 3,115 s of the run below: its synthesis and placement ran on less than a core for long stretches (Yosys took 349 s of wall time for 100 CPU s), and the detailed router spent 8,844 CPU s against 7,878 in the run before this one (commit 309e87b, same flow, 3,162 s beside the benches, 3,894 s in all) and 7,627 alone. The CPU total rose by 4,410 s, so the run was no shorter.

Bench runs of both checks, in seconds from the start of `make check` (the run folders' first and last files), with the CPU time that each bench printed for itself and its children (doc/ci_cost.py, generated from this run's build folder). Deck benches run one ngspice process each and print no CPU time.

| Check | Bench | Point | Start (s) | End (s) | Wall (s) | CPU (s) |
|---|---|---|---|---|---|---|
| spec | flow | tt | 1 | 3566 | 3565 | 925 |
| spec | deskew | ss_temp_-40 | 1 | 479 | 477 | 570 |
| spec | lane_short | tt | 1 | 1695 | 1694 | 1246 |
| spec | lane | ff | 1 | 2081 | 2079 | 1443 |
| spec | lane_short | ss | 1 | 1578 | 1576 | 1171 |
| spec | lane_short | ff | 1 | 1699 | 1698 | 1271 |
| spec | lane | tt | 1 | 1922 | 1921 | 1378 |
| spec | lane | ss | 1 | 1817 | 1816 | 1300 |
| spec | deskew | ss_temp_125 | 479 | 702 | 223 | 504 |
| spec | deskew | ff_temp_-40 | 702 | 913 | 211 | 548 |
| spec | deskew | ff_temp_125 | 913 | 1162 | 249 | 640 |
| spec | offset | tt_temp_-40 | 1162 | 1771 | 609 | 370 |
| spec | offset | tt_temp_125 | 1578 | 2112 | 534 | 282 |
| spec | offset | ss_temp_-40 | 1695 | 2422 | 727 | 330 |
| spec | offset | ss_temp_125 | 1699 | 2307 | 607 | 291 |
| spec | offset | ff_temp_-40 | 1772 | 2397 | 626 | 276 |
| spec | offset | ff_temp_125 | 1818 | 2510 | 693 | 284 |
| spec | model | tt | 1923 | 2255 | 333 | 479 |
| spec | model | ss | 2081 | 2476 | 395 | 503 |
| spec | model | ff | 2112 | 2526 | 414 | 533 |
| spec | rx_wires | ss | 2255 | 2864 | 608 | 524 |
| spec | logic | tt | 2307 | 2878 | 571 | 883 |
| spec | term_rl | tt_temp_-40 | 2397 | 2398 | 0 | one ngspice run |
| spec | term_rl | tt_temp_125 | 2398 | 2398 | 0 | one ngspice run |
| spec | term_rl | ss_temp_-40 | 2398 | 2398 | 0 | one ngspice run |
| spec | term_rl | ss_temp_125 | 2398 | 2398 | 0 | one ngspice run |
| spec | term_rl | ff_temp_-40 | 2398 | 2398 | 0 | one ngspice run |
| spec | term_rl | ff_temp_125 | 2398 | 2398 | 0 | one ngspice run |
| spec | rx_ac | tt_temp_-40 | 2398 | 2445 | 47 | one ngspice run |
| spec | rx_ac | tt_temp_125 | 2422 | 2459 | 37 | one ngspice run |
| spec | rx_ac | ss_temp_-40 | 2445 | 2489 | 44 | one ngspice run |
| spec | rx_ac | ss_temp_125 | 2459 | 2487 | 28 | one ngspice run |
| spec | rx_ac | ff_temp_-40 | 2476 | 2518 | 42 | one ngspice run |
| spec | rx_ac | ff_temp_125 | 2487 | 2516 | 29 | one ngspice run |
| spec | channel | tt | 2489 | 2614 | 125 | 55 |
| spec | deskew | ff_cap_scale_1.15_temp_-40 | 2511 | 2828 | 317 | 587 |
| deskew_wrong_bit | deskew | ff_temp_-40 | 3574 | 3982 | 408 | 572 |
| deskew_wrong_bit | deskew | ff_temp_125 | 3574 | 3985 | 411 | 565 |
| long_zero_control | model | tt | 3574 | 3945 | 371 | 463 |
| long_zero_control | model | ss | 3574 | 3971 | 397 | 459 |
| routed_db | flow | tt | 3582 | 3997 | 415 | 942 |
| deskew_timeout | logic | tt | 3674 | 3891 | 216 | 157 |
| long_zero_control | model | ff | 3945 | 4087 | 142 | 441 |

The flow's stages in this run (its logs):

| Flow stage | Wall (s) | CPU (s) |
|---|---|---|
| 1_1_yosys_canonicalize | 15 | 4 |
| 1_2_yosys | 349 | 100 |
| 1_synth | 36 | 10 |
| 2_1_floorplan | 34 | 16 |
| 2_2_floorplan_macro | 12 | 7 |
| 2_3_floorplan_tapcell | 12 | 8 |
| 2_4_floorplan_pdn | 11 | 8 |
| 3_1_place_gp_skip_io | 69 | 114 |
| 3_2_place_iop | 11 | 7 |
| 3_3_place_gp | 285 | 409 |
| 3_4_place_resized | 41 | 37 |
| 3_5_place_dp | 39 | 29 |
| 4_1_cts | 83 | 81 |
| 5_1_grt | 145 | 226 |
| 5_2_route | 2117 | 8844 |
| 5_3_fillcell | 12 | 12 |
| 6_1_fill | 12 | 12 |
| 6_1_merge | 11 | 11 |
| 6_report | 71 | 89 |

Every bench run but the flow bench had ended 2,878 s in. The detailed router then ran alone until the flow ended at 3,416 s, the flow bench took 150 s after it, and the faults check 521 s, ended by long_zero_control's model run at ff, which started when its tt run ended. The critical path is therefore the flow, its bench and the faults check, as before.

The CPU total sets the floor: 30,620 CPU s is 63.8 minutes of eight cores, so no order of the same runs fits the hour. The largest terms are the detailed router (8,844 CPU s), the six lane runs (7,809 CPU s, of which each run's block runs at its corner take about 400 to 500), the seven deskew sweeps (3,986), the offset bench (1,833), the model bench and its fault (2,878), and the flow bench and its fault (1,867). The way to 60 and then 30 minutes lies in these terms: the logic at the size of finding RF3 for the router, block runs that are not repeated by lane, lane_short and model at each corner, and faults aimed at shorter runs. None of them was made in this revision.

## The flow beside sign-off

The clean-clone run of commit 3401bc5 (`bash .ci/run`, CI=true, empty HOME, on this 8-core machine with no other work) took 4,121 s, 68.7 minutes, and passed with SIGNOFF OPEN. `make check` took 4,045 s of wall time and 26,210 CPU seconds with its children (25,695 user, 515 system), 437 CPU minutes, which would fill eight cores for 54.6 minutes.

| Part | Wall time |
|---|---|
| packages, venv, `make clean all` | 76 s |
| `make flow`, beside the spec check | 3,115 s (build/flow/wall_time.txt): synthesis 343 s, floorplan 70, placement 360, clock tree 108, global routing 145, detailed routing 1,899 (8,517 CPU s), fill 22, final report and GDS 131 (the flow's own logs) |
| pytest, beside both | 618 s, 346 passed |
| spec check | 3,376 s, 34 of 36 items passed, the two failures pending |
| goals | 0 s |
| faults check | 552 s, 4 of 4 caught |

Bench runs of the spec check and the faults check, in seconds from the start of `make check` (first and last file written in each run folder).

| Run | Start | End | Length |
|---|---|---|---|
| flow (waits 2,999 s for the flow, then 377 s of bench) | 1 | 3,493 | 3,492 |
| lane tt, ss, ff | 1 | 1,075, 1,062, 1,220 | 1,061 to 1,219 |
| lane_short tt, ss, ff | 1 | 972, 963, 1,024 | 962 to 1,023 |
| deskew ss -40 C, ss 125 C | 1, 698 | 698, 1,243 | 697, 545 |
| deskew ff -40 C, ff 125 C | 964, 972 | 1,947, 1,871 | 983, 899 |
| offset, six points | 1,024 to 1,370 | 1,370 to 1,951 | 345 to 584 |
| model tt, ss, ff | 1,435 to 1,729 | 1,729 to 2,016 | 275 to 294 |
| rx_wires ss | 1,769 | 2,207 | 438 |
| logic | 1,804 | 2,172 | 369 |
| term_rl, rx_ac, channel (13 runs) | 1,871 | 2,025 | under 80 each |
| deskew ff -40 C, capacitors 15% high | 1,949 | 2,507 | 558 |
| faults: long_zero_control, deskew_wrong_bit, routed_db, deskew_timeout | 3,501 to 3,553 | 3,667 to 4,044 | 114 to 544 |

Every bench run but the flow's ended 2,507 s in. From there until the flow ended at 3,115 s only the detailed router ran, on about 4.5 cores, so the critical path is the flow (3,115 s), the flow bench after it (377 s) and the faults check (552 s, ended by deskew_wrong_bit). The flow took 12% longer than in the run below, where it ran alone, and its detailed router spent 8,517 CPU seconds against 6,619 in the design review's run, where the flow ran alone. Its router counts after every iteration were the same as before (6,951, 661, 423, 9, 5, 5, 0), and the flow bench gave the same figures to the printed digit: violations 0, 58 markers at one tiling only, setup slack 4.7 ps at the slow corner and hold slack 4.4 ps at the fast corner. routed_db gave flow_violations 16 as before.

The run took 2,575 s less than the clean-clone run of commit 460699a below (6,696 s), which may have been on another machine. Further cuts must come from the flow's own length, which sets the critical path, and from the CPU total, which sets the floor of about 55 minutes on eight cores: the logic's size, the flow bench's three rule checks, the block runs that lane, lane_short and model repeat at every corner, and the single-process deskew runs.

## The flow ahead of sign-off

Before commit 3401bc5, `make check` ran `make flow` before `signoff run`, with the tests beside it. The clean-clone run of commit 460699a (`bash .ci/run`, CI=true, empty HOME, on this machine with no other work) took 6,696 s, 111.6 minutes, and passed with SIGNOFF OPEN:

| Part | Wall time |
|---|---|
| packages, venv, `make clean all` | about 1.6 minutes (the flow's first log closed 102 s after the start) |
| `make flow` (build/flow/wall_time.txt) | 2,791 s: synthesis 105 s, floorplan 69, placement 427, clock tree 117, global routing 175, detailed routing 1,613, fill 20, final report and GDS 211 (the flow's own table) |
| pytest, beside the flow | 357 s, 345 passed |
| spec check | 2,916 s, 34 of 36 items passed, the two failures pending; the flow bench ran from about 33 to 46 minutes into it |
| goals | 0 s |
| faults check | 892 s, 4 of 4 caught; its copies ended after 3.5 (deskew_timeout), 7.7 (long_zero_control), 12.6 (routed_db) and 14.7 minutes (deskew_wrong_bit) |

The flow took 24% longer than the same flow run outside CI (2,248 s), in every stage; the tests ran beside it for its first six minutes, and how much of the difference they or anything else caused was not measured. The spec check took 48.6 minutes; the five deskew runs, queued behind the lanes, started 27 to 35 minutes into it, and the last of them ended it. The margin to the 120-minute limit is 8.4 minutes. Clean-clone runs of one revision have taken 44 to 68 minutes here without the flow, so the next cuts are the flow's size (fewer cells in the bit slices) and the block runs that lane, lane_short and model repeat at each corner.

## Scheduling

signoff runs its checks side by side, and the faults check after all of them. The spec check lists every bench run that its rows need, one for each bench and set of conditions, in the order of the rows (the locked rows first, then those of signoff/galena.toml). It gives the list to a pool of as many threads as the machine has cores, and each run holds one of as many core tokens for its whole life, whatever it starts inside it. At most eight runs therefore go at once on 8 cores. A run of lane, lane_short or model holds one token and starts four ngspice processes during its block runs (three parts of the strobe delays, and the other block runs in turn).

A row with `at` temperatures and a row at the corner's own temperature are different points even where the temperatures are equal, so the offset bench runs at nine points, with ss at 125 C and ff at -40 C run twice. The queue starts with lane at tt, ss and ff, lane_short at tt, ss and ff and model at tt and ss. Model at ff, term_rl (6 points), rx_ac (6), offset (9), deskew (4), rx_wires at ss, channel, logic and the crossed deskew point follow as workers free up.

The faults check plants each fault in a copy of the project and runs `signoff run --only =spec -j 4` there, both faults side by side. long_zero_control reruns the model bench at tt, ss and ff at once, and deskew_wrong_bit rebuilds the delay chains and reruns deskew at ff at -40 and 125 C.

For the first minutes of the spec check the six lanes and two model runs do their block runs, 32 ngspice processes on 8 cores. The check as a whole is close to CPU-bound (about 200 CPU minutes on 8 cores, 25 minutes at best), so the longest single bench does not set its length. A processor-sharing model of the queue, with the CPU times below, gives 29 minutes for the spec check (26 in CI), with the lanes done after about 20 minutes and the deskew runs, queued behind them, ending the check. A CPU minute cut anywhere in the spec check saves about an eighth of a minute of wall time, until the single-process deskew runs (about 6 CPU minutes each) set the end. The model was a scratch script and is not kept in the project.

A whole `signoff run` on this machine, at a later revision that holds the cuts below and with other work on the machine during its first minutes, bears this out. Its spec check took 39.3 minutes. The lanes ended 23 to 27 minutes in, and the five deskew runs started 25 to 29 minutes in, took 10 minutes each and ended the check. In its faults check (10.8 minutes) the model reruns of long_zero_control ended after 6.2 minutes and the deskew reruns of deskew_wrong_bit after 10.7. The clean-clone run of commit 47d33ce, on a machine with no other work, took longer: 51.6 minutes in the spec check, 13.9 in the faults check and 67.8 in all (4,067 s). Its benches and time-outs are those of the run before it, and the cause of the longer spec check was not found; its bench-by-bench times were not read.

## Where the CPU time goes

The runs behind this note were made with `signoff sim` on a copy of the project while other work shared the machine, which made them about 1.6 times slower than CI (the lane's block runs at tt took 649 CPU seconds here against 6.8 minutes in CI). CPU seconds are ngspice's own, from the benches' `cpu seconds` lines or from /proc. The CI estimates below divide by 1.6 where CI gave no figure, and their sum (about 235 CPU minutes) is within the estimates' error of the 216 measured.

| Term | Runs in one CI run | CPU minutes each (CI) | CPU minutes in all |
|---|---|---|---|
| block runs of lane, lane_short and model | 9, and 3 in the faults check | about 7, 5.5 of them in the strobe delays | about 84 |
| lane transient of lane and lane_short | 6 | 8.7 at tt, about 9.5 at ss | about 55 |
| offset | 9 | 3.5 | about 32 |
| deskew | 5, and 2 in the faults check | about 6 | about 42 |
| rx_wires | 1 | 4.6 to 6.7 | about 6 |
| logic | 1 | about 6 | about 6 |
| training on the model in lane and lane_short | 6 | 0.6 | about 4 |
| pytest | 1 | about 4 | about 4 |
| term_rl, rx_ac, channel and `galena-model figures` | 19 | under 0.2 | about 2 |

Phases of one lane run of the committed bench, before the cuts, with wall times from the run folder.

| Phase | tt | ss |
|---|---|---|
| block runs | 649 CPU s, 3.3 min (strobe delays 502 CPU s in parts of 4, 4 and 5 settings) | 590 CPU s, 3.5 min (strobe delays 459) |
| training on the model | 63 s | 64 s |
| lane transient | about 840 CPU s, 14.0 min | about 900 CPU s, 14.2 min |
| measurements and the model's eye | under 1 s | under 1 s |

The lane transient runs 18.2 ns at a maximum step of 1 ps. At tt the first 3.9 ns (the supply ramp, the settling and the static preamble) took 139 CPU seconds and the rest about 55 CPU seconds for each simulated nanosecond. The supply currents and the DQ receiver's output settle by about 3.1 ns (i(vbit) is -2.3505 mA at 3.1 ns and -2.3511 mA at 3.5 ns), and the toggling preamble reaches the DQS pad at 3.55 ns. The last clk edge comes at 17.63 ns, and the bit that it samples is read 250 ps later, 0.32 ns before the end of the run. Every part of the run is read by a measurement or spent settling.

One strobe delay setting (q = 0 at tt, run alone) took 4.0 CPU seconds to 0.21 ns (the start from zero with the supply up), 23.0 seconds to 1.1 ns (the four strobe cycles), 26.0 to 1.3 ns and 25.8 to 1.7 ns. These CPU times could not tell the spans apart on the loaded machine, but the Newton iterations can, because the load of the BSIM-CMG models is about 90% of the CPU time and each iteration loads every device once. The setting takes 4,077 iterations to 1.3 ns and 4,950 to 1.7 ns, so the quiet span after its last clk edge (1.28 ns) costs about 18% of it (Shorter block runs).

An offset point at tt, 25 C spent 28 CPU seconds on the DAC levels, 3 on the known-answer sweeps, 27 on the 20 sweeps, 227 on the fine staircases, 28 on the wide staircases and the fine ones after them, and 6 on the gains of the seeds beyond the DAC's span. A fine staircase deck spends about 3 CPU seconds up to 0.3 ns, its operating points among them, and about 12 in the rest of its transient. A deskew point takes about 10 minutes here (9.4 minutes of wall time at ff, 125 C in a run of its own), one ngspice process for its 64 codes.

`python3 -m pytest -q tests` took 6.2 minutes of wall time here. The slow tests are in tests/test_model_receiver.py (twelve of about 20 s, each a whole `galena-model figures` run on parameters of its own) and tests/test_logic.py (the training trace, 68 s). They test different things, so none was cut. The bench and measurement tests (test_lane_codes, test_model_bench, test_offset, test_rx_wires and test_meas_*) take about 6 s together.

## Shorter block runs

The block runs that lane, lane_short and model repeat at every corner were cut by about 13% at tt without moving a figure. Every value of the parameter file and every printed figure of `signoff sim signoff/galena.toml model` are the same before and after at tt, ss and ff, and so are the raw files of the channel, receiver and sampler runs, apart from their date lines. The strobe delays are also the same at ss with doubled wires (the three parts of bench/strobe_delays.sp run by hand with that header).

| Cut | Run | Before | After |
|---|---|---|---|
| Each strobe delay setting ends just after its last clk fall, not at 1.7 ns | strobe_delays_0, _4 and _8 | 60,523 Newton iterations, 396 and 370 CPU s | 51,607 iterations, 337 and 321 CPU s |
| The channels' AC runs keep only their probes (`.save`) | channel_z | 26.9 CPU s, 526 MB | 21.4 CPU s, 30 MB |
| | channel_fext | 27.7 CPU s, 530 MB | 23.3 CPU s, 30 MB |
| The receiver's operating point is read from the one that its long-mode AC run keeps (`.options keepopinfo`), not solved once more ahead of it | receiver | 8 operating points, 20.0 CPU s | 7, 17.9 CPU s |
| Code 0's operating point also gives the supply current in bench/vref_dac_levels.sp | vref_dac_levels | 65 operating points | 64 |

The CPU times are at tt, from the decks of one block run before and after, run side by side in pairs on the loaded machine: the mean of three pairs for the channel and receiver runs, and two pairs of all three strobe parts. The bench's own `cpu seconds` lines move by 15% or more with the load. Two runs before and two after, on a lighter load, gave 485.6 and 498.2 CPU s for the block runs before and 357.6 (without the receiver cut) and 352.0 after, of which the strobe parts took 383.3 and 392.8 before and 274.1 and 271.9 after. The one operating point of 65 that the DAC levels save is below the noise (15.7 against 16.0 CPU s), and it is saved again in each offset point and in rx_wires. At about 65 CPU s for each of the 12 block runs, one CI run saves about 13 CPU minutes.

### The stop in the strobe delay deck

A setting's transient stops at the first time point where strobe_div has started (xdiv.run above 0.5 V), the input is low and every even node of the path is below 50 mV: gated, the even stages of the quarter-UI line, quarter, the even stages of the deskew line, xdeskew.restore2 and clk. From the first clk edge on, a pulse is always in the path, because a pulse is wider than two stages and the path from the input to clk (138 to 555 ps over the corners and wire loads) is longer than a low phase (100 ps). The stop therefore comes after the last pulse has left clk, 8 ps after the last clk fall at tt. The span saved is the 590 ps from the last input edge to 1.7 ns less the setting's delay, so it is largest at ff and smallest at ss, where q = 7 ends at 1.60 ns.

The stop names no time and the run is never resumed. A stop on time sets a breakpoint there, which moved tqf0 at tt from 182.817 to 182.813 ps with a stop at 1.12 ns. A pause at a point count (`stop after 1000`) with a resume kept every time point, but v(clk) differed by up to 62 nV from the pause on, which moves the seventh printed digit of any delay that lies close to a rounding step.

A stop before the last clk edge would leave some stage group with last edges of two different pulses, which the deck already counts. Such a setting is run again from zero to 1.7 ns without the stop, and only that run's problems count. No setting was run again at tt, ss or ff, or at ss with doubled wires. ngspice logs a stopped transient as "doAnalyses: pause requested", and the bench does not take that line for a failure.

## Cuts

| Cut | Saving | Effect on the figures |
|---|---|---|
| The strobe delay deck ran deskew code 0 at q = 0 twice, as its first and its ninth setting. The ninth is dropped and td0 is tq0. | one setting of 13 in every block run, about 5 CPU minutes in one CI run; the deskew part runs four settings like the others, not five | the block-run delays are the same to the last digit |
| `.options noopiter` in bench/vref_dac_levels.sp. The plain Newton start fails on every code at tt, ss and ff, and gmin stepping follows. | 26.3 to 13.2 CPU seconds at tt, about 3 CPU minutes over the 22 runs in one CI run (12 block runs, 9 offset points and rx_wires) | levels move by at most 1 uV, one unit of the sixth printed digit |
| The offset bench's wide staircase and the fine one after it leave out the gains, whose ratio was thrown away. | about 1 CPU second a deck, about 1 CPU minute in one CI run | the staircase transients are the same to the last digit |
| The lane transient keeps only the vectors that it writes (`.save`). | memory from 1.32 GB to 45 MB a lane run; no CPU time that could be told from the load | none |

The cuts save about 9 CPU minutes of the 216, under a minute of wall time by the model of the queue (29.0 to 28.3 minutes for the spec check), because the deskew runs at the back of the queue keep their length. The lane transients, the largest single term, have no idle span to cut.

## Figures before and after

Before is a run of the committed benches on the same copy of the project where one was made, and the datasheet (the last CI) elsewhere. After is `signoff sim signoff/galena.toml BENCH --corner CORNER` with the cuts, on a copy of the project at the revision before the cuts with only the changed benches and measurement code put in, so that work in progress elsewhere in the tree could not move the training.

Lane (bench lane, transistors, and the model where named).

| Figure | tt before | tt after | ss before | ss after | ff before (datasheet) | ff after |
|---|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0, 128 | 0, 128 | 0, 128 | 0, 128 | 0, 128 | 0, 128 |
| eye height (mV) | 668.08 | 668.08 | 378.34 | 378.34 | 773.4 | 773.40 |
| eye width (UI) | 0.653 | 0.653 | 0.712 | 0.712 | 0.614 | 0.614 |
| energy (pJ) | 0.2632 | 0.2632 | 0.2713 | 0.2713 | 0.273 | 0.2726 |
| model eye height (mV) | 687.22 | 687.22 | 451.01 | 451.01 | 730.6 | 730.64 |
| model eye width (UI) | 0.662 | 0.662 | 0.718 | 0.718 | 0.619 | 0.619 |
| model against transistors, height (%) | 2.87 | 2.87 | 19.21 | 19.21 | 5.5 | 5.53 |
| model against transistors, width (%) | 1.41 | 1.41 | 0.76 | 0.76 | 0.8 | 0.82 |
| trained DQ VREF, DQS VREF, quarter-UI and deskew codes | 25, 28, 5, 20 | 25, 28, 5, 20 | 31, 33, 4, 28 | 31, 33, 4, 28 | 19, 22, 4, 20 | 19, 22, 4, 20 |
| strobe lag (ps) | 343.4 | 343.4 | 444.6 | 444.6 | 247.1 | 247.1 |

A tt run with a supply branch on every block, the quarter-UI line's included, moved the DQ receiver output by at most 80 uV anywhere in the run, and the eye by 0.0003 mV and 0.000004 UI, below the printed digits. That is the run-to-run noise of an equivalent netlist here.

Short lane (bench lane_short), before from the datasheet.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0, 128 | 0, 128 | 0, 128 | 0, 128 | 0, 128 | 0, 128 |
| eye height (mV) / width (UI) | 868.5 / 0.880 | 868.49 / 0.880 | 618.2 / 0.880 | 618.21 / 0.880 | 979.0 / 0.885 | 979.00 / 0.885 |
| model eye height (mV) / width (UI) | 924.5 / 0.899 | 924.49 / 0.899 | 648.3 / 0.900 | 648.33 / 0.900 | 1019.8 / 0.905 | 1019.80 / 0.905 |
| model against transistors, height / width (%) | 6.45 / 2.09 | 6.45 / 2.09 | 4.87 / 2.26 | 4.87 / 2.26 | 4.16 / 2.35 | 4.16 / 2.35 |
| energy (pJ) | 0.277 | 0.2771 | 0.285 | 0.2849 | 0.287 | 0.2869 |
| trained codes | 29, 28, 4, 31 | 29, 28, 4, 31 | 32, 32, 3, 39 | 32, 32, 3, 39 | 23, 24, 3, 31 | 23, 24, 3, 31 |

Model (bench model). At tt all 20 printed figures of a run of the committed bench are the same after, to every printed digit.

| Figure | tt before and after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|
| long channel, long mode: height (mV) / width (UI) | 704.822 / 0.701941 | 458.4 / 0.756 | 458.36 / 0.75614 | 769.2 / 0.654 | 769.16 / 0.65441 |
| short channel, short mode: height (mV) / width (UI) | 928.917 / 0.90351 | 653.8 / 0.905 | 653.82 / 0.90525 | 1023.8 / 0.910 | 1023.8 / 0.90975 |
| height, long channel in short mode / short channel in long mode (mV) | 181.951 / 969.607 | 95.1 / 773.0 | 95.081 / 773.02 | 224.4 / 1048.1 | 224.41 / 1048.1 |
| margin at 1e-12 (UI) | -0.178953 | -0.245 | -0.24495 | -0.070 | -0.069723 |
| receiver noise (mV) / sampler aperture (ps) | 67.2039 / 9.99905 | 50.4 / 14.5 | 50.403 / 14.495 | 69.6 / 7.0 | 69.579 / 6.993 |

The block-run parameters are the same to the last digit except dac_v, where 5 levels at tt, 1 at ss and 4 at ff moved by 1 uV. The committed snapshots in bench/logic/snapshot/ were not regenerated.

Offset (bench offset, schematic). At tt every printed figure of a run of the committed bench at 25, -40 and 125 C is the same after, and the residuals of single seeds in offset_seeds.csv differ by at most 0.2 uV (seeds 8, 9, 13 and 18). Every point prints seeds = 20, avt_mv_um = 1.2 and check_shift_mv = 10 (9.999 at tt, 125 C, before and after).

| Point | Worst residual (mV) | Mean (mV) | Sigma (mV) | Untrained sigma (mV) | Seeds beyond the span | Before (datasheet) |
|---|---|---|---|---|---|---|
| tt, 25 C | 73.66 | -2.754 | 21.011 | 79.211 | 4 | the same (run) |
| tt, -40 C | 67.426 | -4.246 | 21.721 | 80.518 | 4 | the same (run) |
| tt, 125 C | 82.462 | -0.958 | 22.458 | 80.275 | 5 | the same (run) |
| ss, -40 C | 86.743 | -7.312 | 26.307 | 81.399 | 4 | 86.7, -7.3, 26.3, 81.4, 4 |
| ss, 125 C | 81.111 | -4.34 | 21.006 | 74.207 | 4 | 81.1, -4.3, 21.0, 74.2, 4 |
| ff, -40 C | 48.519 | 1.47 | 18.972 | 79.69 | 7 | 48.5, 1.5, 19.0, 79.7, 7 |
| ff, 125 C | 72.942 | 1.814 | 21.425 | 81.457 | 5 | 72.9, 1.8, 21.4, 81.5, 5 |

Doubled wires (bench rx_wires, schematic), before from the datasheet.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| eye height at 1x / 2x (mV) | 648.1 / 660.5 | 648.14 / 660.48 | 397.1 / 403.9 | 397.13 / 403.91 | 749.1 / 759.7 | 749.07 / 759.73 |
| eye width at 1x / 2x (UI) | 0.663 / 0.670 | 0.663 / 0.670 | 0.694 / 0.698 | 0.694 / 0.698 | 0.619 / 0.624 | 0.619 / 0.624 |
| VREF code | | 29 | | 35 | | 23 |

## Tried and not kept

A supply branch in series with the quarter-UI line's supply, for the energy split, made the lane at ss crawl through the supply ramp: near 0.8 ns the time step fell below 0.1 ps, and the transient had reached 0.84 ns after 410 CPU seconds (the run without it passes 1.2 ns in about 60). Runs to 1.2 ns with one group of branches at a time showed that this branch alone does it, alone or shared with the strobe gate, while a branch in its ground return does not. The quarter-UI line stays on vdd_byte, and its share is what vdd_byte gives beyond the other branches there. The tt run with that branch in place passed and gave the same figures.

Ending each strobe delay setting at its last clk edge, with ngspice breakpoints (`stop when time > T` and `resume` every 20 ps from 1.2 ns), took 313 CPU seconds for one setting against 30, and moved tqf0 from 182.817 to 182.692 ps. It was dropped. A time condition sets a breakpoint, and the resume changes the node voltages, so each of them moves the edges on its own (Shorter block runs). The settings now end on a stop condition that names no time and are never resumed.

KLU in the strobe delay decks gave the same delays and was not faster (37.8 against 29.5 CPU seconds for one setting, on a loaded machine).

Setting the strobe delay codes with `alter` on their sources, in place of `alterparam` and `reset`, gave the same delays but saved nothing (2.1 CPU s for four settings of 2 ps either way).

Keeping only the written vectors in the receiver run (`.save`, where onoise_total must be named or the noise run keeps no total) gave the same raw files and took memory from 119 to 20 MB, but its CPU time in four pairs side by side (15.4 to 18.0 s against 13.8 to 22.1 s) was within the noise, so it was not kept. The strobe delay decks were not given a `.save` either, because the stop reads sixteen vectors and one pair of runs showed no saving.

Taking the pad level from the first point of each offset sweep in place of its own operating point gave the same figures and saves 0.01 s a sweep, so it was not made.

Starting the lane's bench DRAM earlier or ending the run sooner would cut at most 0.4 ns of settling margin at tt (less at ss) or 0.15 ns after the last read at ss. The settling costs about 36 CPU seconds a nanosecond, and the span after the last read much less.

More parallel parts in the block runs (four strobe parts, or the channel runs beside the receiver runs) would shorten a lone bench, but not the spec check, whose block runs share fully loaded cores.
