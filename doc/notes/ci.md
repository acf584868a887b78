# CI run time

`.ci/run` builds every netlist and the co-simulation image, runs `make test`, then `signoff run signoff/taffrail.toml` whole on the 8 cores of this machine. signoff runs the benches of every corner and mismatch sample in parallel, then plants the fault in a copy and runs the ten-cycle bench again at every corner.

| part | wall time |
|---|---|
| netlists and co-simulation image | about 3 s |
| `make test` (227 pytest tests, with the modulator's Icarus bench) | 38 s |
| spec check: vco_tuning, vco_noise, spur, quadrature (90 mismatch samples) and cycles at three corners | 1318 s (22 minutes) |
| faults check: the pump fault, cycles at three corners again | 800 s (13 minutes) |
| whole run of `.ci/run` | 2157 s (36 minutes), ending SIGNOFF OPEN |

The spec and faults figures come from the clean-clone runs of 22 December 2026 (02:01 and 02:27 UTC). The first of those stopped the cycles bench at typical: an inverter load added to ck and dqs kept the operating point from converging, so the loads went back to route capacitance alone.

The loop bench is not in the configuration. A whole transistor run of the loop is estimated at about 70 to 76 minutes (1.7 to 2.0 s a simulated ns), and the loop does not lock yet, so it runs only as `make loop`. Once it is added, CI will take about 80 minutes, well over the 30 minutes that CI aims at.

Bench wall times of one corner on one core, from each block's notes:

| bench | wall time |
|---|---|
| vco_tuning | 5 min |
| vco_noise | 1 to 1.2 min |
| spur | 4 to 4.5 min |
| quadrature, one sample | 11 to 13 s |
| cycles | 8 to 13 min (fast stops at the operating point after about 5 min) |
| pump, pfd, mmd (make targets only) | 1.5, 2 and 5 min |

## With the loop bench

A clean-clone run of `.ci/run` on 22 December 2026 (commit d62b216, started 06:48 UTC) took 5244 s (87 minutes) in all: `make test` with 307 tests in 39 s, the spec check 4678 s and the faults check 517 s. The loop bench ran beside the corner benches, which had all finished within about 15 minutes, and its 2 us run alone took 63.7 minutes after three tuning runs, so it sets CI's length. The run ended SIGNOFF FAIL, because the lock rows had been taken off the pending list before the loop's result was known; the loop missed them (-253.4 ps, -165.7 ppm), and they are back on the list. Every other row gave the same figure as the runs recorded in the block notes, and the planted pump fault was caught. No clean-clone run of the later commits has been made.

## With the loop locking

A clean-clone run of `.ci/run` on 22 December 2026 (commit b1d2e55, started 15:46 UTC, with nothing beside the clone) took 5709 s (95 minutes) and ended SIGNOFF OPEN with exit 0. `make test` passed 307 tests in 37 s, the spec check took 5039 s and the faults check 630 s. The loop bench ran from about 15:48 to 17:11 UTC, with its 2 us run taking 69.7 minutes at 2.09 s a simulated ns while the corner benches shared the machine in its first quarter hour. It printed 20.66 ps and 27.57 ppm, exactly as the run outside CI. The warm run adds about 1.5 minutes to each loop and cycles bench, so the faults check also grew, from 517 to 630 s. With the signoff lock check run without ../shared beside the clone, that check read "not applicable".

95 minutes leaves 5 minutes under the 100 that CI must stay within. The loop bench's 2 us run sets that length, and any further bench run after the spec check, or a slower machine, would cross it.

## With the logic, the model and the settle bench

A clean-clone run of `.ci/run` on 22 December 2026 (commit ee1daea, started 20:55 UTC, beside a copy of the shared folder, so the lock check ran and passed) took 5570 s (92.8 minutes). It ended SIGNOFF OPEN with exit 0.

| part | wall time |
|---|---|
| netlists, co-simulation image and `make test` (487 tests) | about 2 minutes, with 67 s for the tests |
| spec check: every corner bench, 90 quadrature samples, model and settle at three corners, logic once, and the loop | 4506 s (75 minutes) |
| faults check: the pump fault (cycles at three corners), the pump reference's resistor (model at three corners) and the lock window (logic) | 994 s (16.6 minutes) |

The corner benches, model, settle and logic had all finished within about 22 minutes. After that the loop ran alone. Its three tuning runs took about 17 minutes under the early load, and its 1.8 us run 59.8 minutes at 1.993 s a simulated ns. The faults check grew from 630 s to 994 s, because the model bench runs again at every corner under its fault.

92.8 minutes leaves 7 minutes under the 100 that CI must stay within. The loop bench still sets the spec check's length, and the faults check now adds about 17 minutes after it. A fourth tuning run, or a model bench that takes longer under its fault, would use most of that margin.

## Runs side by side

CI must stay under 85 minutes on this machine when it is idle, with the faults check under 10 minutes. The loop and model benches now run their independent ngspice runs side by side, three at a time with one thread each, and one planted fault is caught by a shorter bench.

| part | what changed |
|---|---|
| loop and cycles benches (benches/pll.py) | three 60 ns tuning runs side by side at -20, 0 and +20 mV from the first guess, then, only when none is within tolerance, three more about the interpolated point (`doc/notes/loop.md`). The gain comes from the tuning line through runs at least 20 mV apart. Each bench prints run_s_per_ns and run_minutes for its main run, and `--tune-only` (`make loop-tune`) stops after the start state |
| model bench (benches/model.py) | the tuning staircase and the oscillator's noise bench start at once, and the filter, pump, detector and modulator run beside them, so the bench takes about as long as its staircase. Every figure is the same as before |
| pump fault (cp_up_down_swapped) | aimed at spec:loop_bandwidth. The model bench reads the pump's polarity in its first 20 s, and a pump that sinks on UP stops it with pump_polarity = -1 and no loop figures |
| bench minutes | unchanged: loop 160, cycles 30 and model 20 are each over twice the idle wall times below (about 65, 8 and 4.3 minutes) |

signoff runs the corners of a bench side by side, and the three faults side by side. Each fault's rerun gets 8 // 3 = 2 cores, so it runs two corners at a time and the third after them: a fault costs twice its bench's wall time. A command bench takes one core in signoff's count, whatever it runs inside, so while the corner benches run at the start of the spec check the machine has more threads than cores.

The logic bench still runs its cases one after another. Split into four Icarus runs side by side it took 157 s instead of 538 s, but railed_0p1pct and railed_0p075pct then printed other figures (closed_vctrl_v 0.8 against 0.8005 V, closed_freq_error_ppm 998.8 against 985.3), because those cases depend on the cases that ran before them in the same simulator. Run alone, railed_0p1pct prints 0.8003 V and 989.7 ppm. Every check still passed in both runs.

### Measured wall times

Every run below was made on 23 December 2026 at typical, on a copy of commit b37582e, so that both sides saw the same schematic netlists (nothing is extracted yet). Each was one bench run outside signoff, one ngspice thread a run, with other work on the machine: 2 to 9 ngspice runs in all and a load average of 2 to 8, unless the row says otherwise.

| bench part | before | after |
|---|---|---|
| model bench, whole | 479 s (04:13:50 to 04:21:51 UTC, idle until 04:20) | 257 s (05:05:06 to 05:09:23 UTC, load 2.4 to 4.9) |
| model bench: staircase, oscillator noise | 252 s, 197 s one after the other | 255 s, 172 s side by side |
| loop bench, start state (operating point, 40 ns warm run, tuning runs) | 400 s: warm run 74 s, three tuning runs one after another 107 to 109 s each (04:33:08 to 04:39:48 UTC, load 4.8 to 7, beside the cycles bench's run) | 289 s: warm run 62 s, three tuning runs side by side 102 to 107 s, three more 116 to 118 s (05:09:23 to 05:14:14 UTC, load 3.7 to 4.9) |
| cycles bench, whole | 508 s: warm run 72 s, one tuning run 108 s, 186 ns run 324 s at 1.733 s a simulated ns (04:33:08 to 04:41:36 UTC) | 467 s: warm run 63 s, three tuning runs side by side 98 to 100 s, 186 ns run 301 s at 1.608 s a simulated ns (04:47:43 to 04:55:30 UTC) |
| model bench under the pump fault | not run: the bench stops after its pump run on "a pump code gives no UP or no DN current" and exits 1, which signoff counts as an error and not as a catch | 19 s, exit 0, pump_polarity = -1 (05:00:11 to 05:00:30 UTC) |
| model bench under the pump reference's fault | | 267 s, bandwidth_mhz = 0.278 (05:00:39 to 05:05:06 UTC) |
| logic bench | 538 s (04:20:24 to 04:29:22 UTC) | unchanged |
| model bench through `signoff sim signoff/taffrail.toml model --corner typical` | | 255 s, the same rows (05:18:21 to 05:22:36 UTC). In the copy with the pump fault it took 20 s and gave every loop row of the model no value |

The model bench's 72 figures and its fit were the same in both runs, but for the fit's time stamp. The cycles bench printed count_errors = 0, correction_sign = 1 (+743.0 fC) and power_mw = 8.275 in both, from the same start state, since at typical its first guess is within 1000 ppm. Its three tuning runs take the time of one, so it gains one run's time (about 2 minutes) only where the old search needed two runs, as at fast in the runs of 22 December 14:26 UTC.

The loop bench's 1.8 us run was not made. At the 1.993 s a simulated ns of the last CI clean-clone run it takes 59.8 minutes, so the whole loop bench is expected to take about 65 minutes idle, against about 77 minutes in that run under the early load.

### Expected CI time

No clean-clone run of `.ci/run` and no faults check was made with these changes, since the faults check alone reruns the whole spec check when it runs without it. From the runs above, on an idle machine:

| part | expected wall time |
|---|---|
| netlists, co-simulation image and `make test` | about 2 minutes |
| spec check, set by the loop bench | about 66 minutes (start state about 5 minutes under the corner benches' load, 1.8 us run 59.8 minutes) |
| faults check: the pump reference's fault (model, two rounds of corners) | about 9 minutes |
| faults check: the lock window (logic, once) | about 8 to 9 minutes, beside the above |
| faults check: the pump fault (model, two rounds of 20 s) | about 1 minute, beside the above |
| whole run | about 77 minutes |

The faults check is set by the model bench under the pump reference's fault and by the logic bench, both close to 9 minutes, so a slower staircase or a longer logic case would take it over 10 minutes.

## With the oscillator's repairs and the benches side by side

A clean-clone run of `.ci/run` on 23 December 2026 (commit 753092f, started 06:32 UTC, beside a copy of the shared folder, with an empty HOME and nothing else running on the machine) took 4877 s (81.3 minutes) of wall time and 295 CPU-minutes (`time`: real 81m17s, user 295m15s, sys 2m0s). It ended SIGNOFF OPEN with exit 0. The lock check passed, and every failed item of the spec check is on the pending list.

| part | wall time |
|---|---|
| netlists, co-simulation image and `make test` (577 tests) | about 2 minutes, with 74 s for the tests |
| spec check | 4269 s (71.2 minutes) |
| faults check: the pump fault (model), the pump reference's resistor (model) and the lock window (logic), side by side | 530 s (8.8 minutes), 3 of 3 caught |

The loop bench sets the spec check's length, and it starts late. signoff dispatches the runs in the order of the rows, eight at a time, and the loop's first row (model_agreement) comes after 103 corner runs of the tuning, noise, spur, quadrature, model and cycles benches. The loop therefore started about 11 minutes into the spec check. Its tuning took about 8 minutes, and its 1.8 us run 51.3 minutes at 1.710 s a simulated ns. The other benches took, at each corner under the early load, 16.5 to 16.8 minutes (vco_tuning, which runs up to four decks at once), 10.5 to 11 minutes (settle), 7.5 to 7.6 minutes (model) and 5.1 to 5.6 minutes (vco_noise).

81.3 minutes leaves 3.7 minutes under the 85 that CI must stay within on an idle machine. The loop's late start costs about 11 minutes of that, so lighter corner benches ahead of it in the rows' order (the tuning bench's four decks at three corners, the 90 quadrature samples) would give the most room.


## The run of e23fb7a, and what was cut after it

A clean-clone run of `.ci/run` on 23 December 2026 (commit e23fb7a, started 17:45:50 UTC, with an empty HOME and nothing beside the clone, so the lock check read "not applicable"; both limits files were compared with the lock by hand and are equal) took 6347 s (105.8 minutes) of wall time and 358 CPU-minutes (`time`: real 105m47s, user 357m52s). It ended SIGNOFF OPEN with exit 0: the spec check passed 23 of 29 items in 5675 s, every failed item on the pending list, and the faults check caught 3 of 3 in 593 s. The loop bench's 1.8 us run ran at 2.383 CPU seconds a simulated ns, against 1.710 in the run of 753092f, on the same loop code, and printed the same figures (24.66 ps, 28.51 ppm, step mismatch 21.07 %). It started about 13 minutes into the spec check. The cause of the slower loop was not found; the CPU time of the same deck rises with the other runs on the machine (a 50 ns slice read 90.8 s alone and 107.9 s beside two other ngspice runs, 23 December 21:53 UTC), and the corner benches beside it run several ngspice each while signoff counts one core a bench.

Cut after it, none of which changes a loop figure:

| part | change | measured |
|---|---|---|
| every bench but the loop (signoff/taffrail.toml) | runs under `nice -n 10`, so that the loop's simulators keep their cores while the corner, model, settle and cycles benches share the machine | no figure changes with priority |
| loop and cycles benches' first guess at typical (benches/pll.py LOCK) | 0.5451 V instead of 0.547 V, the preset that held 3.000 GHz within 2 ppm in the loop's tuning of 21:50 UTC | the first round's middle run read -14 ppm, inside the 50 ppm tolerance, so the second round is gone: 250 s for the whole start state beside three model benches (22:19 to 22:23 UTC) against 310 s alone with two rounds (21:49 to 21:54 UTC); pump code 4 from -336.1 MHz/V as before |
| quadrature samples (benches/quadrature.py) | 3.33 ps step instead of 1.67 ps | 6 to 9 s a sample instead of 13 to 17 s; the phase error moved by 0.002 degrees or less (`doc/notes/output.md`) |
| logic bench (benches/logic.py) | one simulator a case, four side by side | 191 s instead of 538 s; failures 0, cases 21, three listed misses (`doc/notes/logic.md`) |
| model bench (benches/model.py) | the tuning staircase as two transients of four codes side by side | 230 to 239 s each with up to 18 threads on the machine, against 301 s for one transient with 10; figures in `doc/notes/model_bench.md` |

The faults check reruns the model bench at every corner under the pump reference's fault, two corners at a time, so the staircase's cut shortens it by about two of the old staircase's minutes where cores are free. The loop bench's 1.8 us run itself is unchanged: at about 1.7 CPU seconds a simulated ns alone (3.49 Newton iterations a step, 152 steps a ns, 90 % of the time in the devices' evaluation, 2954 equations) it takes about 51 minutes, and `.option bypass=1` gave the same iteration count and time (50 ns slices of 21:53 UTC).

## With the cuts

A clean-clone run of `.ci/run` on 23 December 2026 (commit b8d5ef2, started 22:34:28 UTC, beside a copy of the shared folder, with an empty HOME) took 4767 s (79.4 minutes) of wall time and 312 CPU-minutes (`time`: real 79m27s, user 311m57s, sys 2m15s). It ended SIGNOFF OPEN with exit 0. The lock check passed, the spec check passed 23 of 29 items in 4238 s (70.6 minutes) with every failed item on the pending list, and the faults check caught 3 of 3 in 438 s (7.3 minutes). `make test` passed 580 tests in 87 s.

The machine was not left idle for the whole run: from 22:36 to 22:52 UTC pytest runs of the control logic's tests ran at nice 19 on one core, and from 23:11 to 23:22 UTC single logic cases, a logic bench run and pytest runs ran at nice 19, the longer ones held to cores 2 and 3 with taskset while the loop's ngspice ran on another core.

| part | start | wall time |
|---|---|---|
| spec check | 22:35:59 | 4238 s |
| vco_tuning, three corners (up to four decks each, nice 10) | 22:35:59 | 1168 to 1183 s |
| vco_noise, three corners | 22:35:59 | 358 to 375 s |
| spur, three corners | 22:35:59 (fast 22:41:57) | 400 to 440 s |
| quadrature, 90 samples | 22:42 to 22:46 | 9 to 11 s a sample |
| model, three corners | 22:46:19 | 465 to 471 s (staircases 380 to 398 s, oscillator noise 461 to 466 s) |
| cycles | 22:46:24 (typical), 22:55:27 (slow, fast) | 634 to 992 s |
| loop | 22:49:18 | 3438 s: start state 189 s with one round of tuning runs (-14 ppm at the first guess), 1.8 us run 54.1 minutes at 1.803 CPU seconds a simulated ns and 3.55 iterations a step, then the model comparison |
| settle, three corners | 22:54:07 | 734 to 747 s |
| logic | 22:55:42 | 262 s |
| faults check: the pump fault (model), the pump reference's resistor (model) and the lock window (logic), side by side | after the spec check | 438 s |

The loop bench printed phase_error_ps = 25.00, freq_error_ppm = 28.66 and step_mismatch_pct = 21.38 (against 24.66, 28.51 and 21.07 from the start 3 mV lower in the earlier runs). The loop still starts about 13 minutes into the spec check: its turn came at 22:46:24, when the last quadrature samples had been handed out, but all eight of signoff's workers were busy until spur at fast ended at 22:49:17. Its 1.8 us run ran without losing its core to the corner benches (0.97 CPU seconds a wall second over its first two minutes, 22:52 to 22:55 UTC, with the others at nice 10). The spec check's length is the loop's: 13 minutes of waiting, 3 minutes of start state and 54 minutes of run.

## With the lock detector and the spur decks side by side

A clean-clone run of `.ci/run` on 24 December 2026 (commit f1887be, started 00:06:01 UTC, beside a copy of the shared folder, with an empty HOME and nothing else running on the machine) took 4173 s (69.6 minutes) of wall time and 287 CPU-minutes (`time`: real 69m33s, user 287m3s, sys 2m2s). It ended SIGNOFF OPEN with exit 0. The lock check passed, the spec check passed 23 of 29 items in 3688 s (61.5 minutes) with every failed item on the pending list, and the faults check caught 3 of 3 in 406 s (6.8 minutes): the new slip fault (tests/faults/ctrl_lock_slip.patch) failed the logic bench through railed_1p5_counts. `make test` passed 584 tests in 76 s.

| part | start | wall time |
|---|---|---|
| spec check | 00:07:21 | 3688 s |
| vco_tuning | 00:07:21 | 1134 s at typical |
| vco_noise | 00:07:21 | 352 s at typical |
| spur | 00:07:21 (fast 00:12:16) | 311 s at typical, 285 s at fast, its spread-off and spread-on runs side by side |
| quadrature, 90 samples | 00:12:41 to 00:16:51 | |
| model | 00:16:43 | 448 s at typical (staircases 385 to 397 s, oscillator noise 445 to 456 s at the three corners) |
| loop | 00:17:02 | 3107 s: start state 175 s, 1.8 us run 48.8 minutes at 1.626 CPU seconds a simulated ns and 3.55 iterations a step, ended 01:08:49 |
| settle, cycles, logic | 00:16:51 to 00:26:15 | 675 s, 565 to 900 s, 266 s |
| faults check | after the spec check | 406 s |

Against the run of b8d5ef2 the loop got its worker 3.7 minutes sooner (9.7 minutes into the spec check instead of 13.4), because spur at fast, which held the last busy worker, ended sooner with its two ripple runs side by side. Its run was also faster, 1.626 against 1.803 CPU seconds a simulated ns, on the same deck with the same figures (25.00 ps, 28.66 ppm, 21.38 %); the earlier run shared the machine with the test runs listed above. The spec check's length is still the loop's: 9.7 minutes of waiting, 3 of start state and 49 of run.

## CPU time

CI must stay under 240 CPU-minutes, because a later machine may have only 2 cores, and every row, corner and mismatch sample stays in. The clean-clone run of f1887be used 289.1 CPU-minutes (user 287.1, sys 2.0). This section gives each bench's share of that, what was cut, and what CI is expected to use now.

### Simulators and cores

signoff counts one core for each bench run, whatever the bench starts inside it, and it tells a bench nothing about the cores it may use (a command bench's environment holds the corner's settings alone). Before these changes the corner benches ran up to 19 ngspice runs at once on 8 cores, which costs processor time as well as wall time. taffrail/cores.py now holds every bench that starts runs side by side to the cores that are free: vco_tuning's decks, the model bench's staircases, noise bench and block runs, spur's two ripple runs and the logic bench's Icarus cases. A bench's first run always starts. Each further run waits until the bench holds fewer runs than the cores it may use (its affinity, or TAFFRAIL_CORES where set), and until the ngspice and vvp processes on the machine, the bench's own included, number fewer than the machine's cores. On a 2-core machine a bench therefore never runs 4 decks at once, and on a full machine it runs one at a time. The order in which the decks finish changes, and no figure does. The model bench now reads the pump's polarity before it starts its long runs, so that a reversed pump still stops it within 20 s when it has a single core.

benches/pll.py (the loop and cycles benches) still starts its three tuning runs side by side without this check.

### Each bench's share

Every run below was made on 24 December 2026 at typical on the schematic netlists of commit 3e2f9f9 (nothing is extracted). Each was one bench run outside signoff (`make BENCH CORNER=typical`, or the bench's command for the runs after the cuts) with `/usr/bin/time -v` around it, held to two cores with taskset at nice 5. CPU time is the user and system time of the bench and every simulator it started. Other work shared the machine, with a load average of 3.5 to 10.7. The loop bench's 1.8 us run was not made, and its figure comes from the 1.626 CPU s a simulated ns of the f1887be run. The slip fault's logic run was not made either, and is taken as the logic bench's.

The runs add up to 326.0 CPU-minutes, 13 % more than CI's 289.1, because they shared the machine with other work and because several benches ran more simulators than their two cores (vco_tuning four, the model bench five, the logic bench four, the loop and cycles benches three), while f1887be ran on an idle machine. The shares below are scaled by 289.1 / 326.0, so that they add up to CI's total.

| bench | CPU-min a run | run (UTC) | runs in CI | share of CI | runs after | share after |
|---|---|---|---|---|---|---|
| loop, 1.8 us run | 48.78 | CI run of f1887be, 1.626 CPU s a simulated ns | 1 | 43.3 | 1 | 43.3 |
| loop, start state (`make loop-tune`) | 7.52 | 07:12:39 to 07:17:06 | 1 | 6.7 | 1 | 6.7 |
| vco_tuning | 26.79 | 05:54:13 to 06:08:58 | 3 | 71.3 | 19.36 x 3 | 51.5 |
| cycles | 12.53 | 07:02:44 to 07:12:39 | 3 | 33.3 | 3 | 33.3 |
| settle | 11.06 | 06:40:15 to 06:51:19 | 3 | 29.4 | 3 | 29.4 |
| model | 10.68 | 06:27:57 to 06:34:24 | 3 | 28.4 | 3 | 28.4 |
| spur | 3.46 | 06:54:27 to 06:57:06 | 3 | 9.2 | 3 | 9.2 |
| vco_noise | 3.12 | 06:51:19 to 06:54:27 | 3 | 8.3 | 3 | 8.3 |
| quadrature, one sample | 0.10 | 06:57:06 to 06:57:12 | 90 | 8.0 | 90 | 8.0 |
| logic | 10.66 | 06:57:12 to 07:02:44 | 1 | 9.5 | 1 | 9.5 |
| faults: model under the pump reference's fault | 10.48 | 06:34:29 to 06:40:15 | 3 | 27.9 | 1 | 9.3 |
| faults: model under the pump fault | 1.23 | 07:17:06 to 07:17:49 | 3 | 3.3 | 0.31 x 1 | 0.3 |
| faults: logic under the slip fault (as the logic bench) | 10.66 |  | 1 | 9.5 | 1 | 9.5 |
| `make test` | 1.37 | 07:32:14 to 07:33:40 | 1 | 1.2 | 1 | 1.2 |
| all, as measured | | | | 326.0 | | 279.4 |
| all, scaled to CI | | | | 289.1 | | 247.8 |

The largest shares are vco_tuning at three corners, the loop bench, the model bench with its reruns under the faults, and the cycles and settle benches.

### Cuts

| part | change | before | after |
|---|---|---|---|
| vco_tuning | CI runs it with `--no-fine-opening`, which leaves out open.cir, the switch's opening at a 2 ps step. No row reads it, and `make vco-tuning` still runs it (`doc/notes/vco.md`) | 26.79 CPU-min (05:54:13 to 06:08:58 UTC) | 19.36 CPU-min (07:17:49 to 07:32:14 UTC) |
| pump reference's fault | aimed at loop_bandwidth_typical, a row of the project's own with loop_bandwidth's bounds at typical alone. signoff reruns a fault's row at that row's corners only, so the model bench runs once under the fault instead of three times | 3 runs of 10.48 CPU-min | 1 run |
| pump fault | aimed at the same row, and the model bench reads the pump before it starts its long runs | 3 runs of 1.23 CPU-min (07:17:06 to 07:17:49 UTC) | 1 run of 0.31 CPU-min (07:21:25 to 07:21:43 UTC, one core) |

Both vco_tuning runs printed the same figures, but for the two 2 ps figures that the second leaves out (open_step_2ps_ppm = 12.0 and open_drift_2ps_ppm_per_us = -2.0 in the first) and its run_seconds:

| figure | before | after |
|---|---|---|
| f_min_ghz | 2.7972 | 2.7972 |
| f_max_ghz | 3.3156 | 3.3156 |
| overlap_min_pct | 47.4 | 47.4 |
| hold_margin_v | -0.419 | -0.419 |
| supply_hold_v | 0.214 | 0.214 |
| startup_derated_ns | 2.3 | 2.3 |
| the other 73 figures | the same | the same |

The model bench under the pump reference's fault printed bandwidth_mhz = 0.278 at typical (06:34:29 to 06:40:15 UTC), against 1.147 without it (06:27:57 to 06:34:24 UTC), so the typical row catches the fault. The pump fault stops the bench with pump_polarity = -1 as before. How signoff treats a row with fewer corners was tried on a small configuration with a bench that prints its corner's supply (24 December, 06:58 UTC). Its spec check ran the bench once at each corner for both the full row and its typical copy, and the planted fault reran it at typical alone. In a copy with the pump fault, `signoff sim signoff/taffrail.toml model --corner typical` left loop_bandwidth_typical with no value, which fails it (07:39 UTC). The faults check of taffrail.toml itself was not run. Through signoff the spur bench, whose ripple runs now take slots, printed the same spur_off_dbc = -114.9 and spur_on_dbc = -107.9 at typical as the run outside it (07:36 to 07:39 UTC).

One cut was tried and not taken. A lock run without its 1 us opening, with the supply steps 50 ns after the tail steps (1530 ns instead of 2530 ns), took vco_tuning to 19.65 CPU-min (06:09:03 to 06:27:57 UTC). It moved supply_pushing_mhz_per_v from -59.4 to -59.1, supply_shift_high_v from -0.0107 to -0.0106 and tail_supply_pct_per_v from 34.40 to 34.61, although supply_hold_v stayed 0.214 V.

### Expected CI time

| part | before | after |
|---|---|---|
| faults check, as measured | 45.8 | 21.5 |
| whole, as measured | 326.0 | 279.4 |
| whole, scaled to CI | 289.1 | 248 |

CI is therefore expected to use about 248 CPU-minutes, which is still over the 240 that it must stay under, and well over the 210 to 220 that would leave room for the loop's longer start and the resized oscillator. The runs side by side that filled the machine at the start of the spec check are gone too, which should bring CI's figure below the scaled one, but no clean-clone run of `.ci/run` was made to measure it. Most of what is left is in benches/pll.py (the loop's 50 and the cycles bench's 33 CPU-minutes, scaled), in the three benches at each corner whose every run feeds a row (vco_tuning, settle and model), and in the logic bench, which runs whole in the spec check and again under the slip fault.

The faults check now reruns the model bench once, where it ran two rounds of corners, so it should end with the logic bench under the slip fault (about 5 minutes with its cases side by side). While the machine is full the corner benches may take longer, since they no longer run more decks than there are cores. vco_tuning, the longest, holds about 19 CPU-minutes of decks a corner, so it should still end well before the loop bench, which sets the spec check's length.

## With the drawable core and the 2.31 nH coil

A clean-clone run of `.ci/run` on 24 December 2026 (commit ce84c78, started 08:46 UTC, beside a copy of the shared folder, with an empty HOME and nothing else running on the machine) took 5238 s (87.3 minutes) of wall time and 288 CPU-minutes (`time`: real 87m18s, user 288m1s, sys 2m13s). It ended SIGNOFF FAIL with exit 1. `make test` passed 642 tests with one listed miss, the lock check passed, and the faults check caught 3 of 3 in 268 s, with the pump faults on loop_bandwidth_typical and the slip fault on its one logic case.

The spec check failed on lock_typical_phase alone. The loop bench started in band 5 at 0.4386 V (+28 ppm in its first tuning round, -319.1 MHz/V, pump code 5, start state 3.7 minutes, 200 ns drift run 7.3 minutes beside the main run), and its 1.8 us run took 66.7 minutes at 2.222 s a simulated ns. It printed phase_error_ps = 68.18 against 50 and freq_error_ppm = 58.81, on a tail whose fitted final value is 22.38 ps with a time constant of 0.784 us, against 12.13 ps and 0.549 us in band 4 with the previous core. step_mismatch_pct read 11.91, and 16.29 and 8.66 with the model's pump current at 0.9 and 1.1 times. Every other row printed the figures of the runs outside signoff in README.md.

After this run the loop's typical start moved back to band 4 at a 0.5895 V preset (benches/pll.py LOCK), from a start-state search of 10:20 to 10:27 UTC. The 1.8 us run from that start has not been made, in the loop bench or in CI. The run's 87.3 minutes and 288 CPU-minutes are over the 85 minutes and 240 CPU-minutes that CI must keep to. The loop's main run took 66.7 minutes against 48.8 in the run of f1887be, at 2.222 against 1.626 CPU seconds a simulated ns, with the corner benches held to free cores and nothing else on the machine for most of it. The cause of the slower run was not found.

## Openings left out of CI

CI now runs the tuning bench with `--no-openings`, which replaces `--no-fine-opening`. Besides open.cir it leaves out the lock run's 1 us opening of the settle switch, which feeds open_step_ppm and open_drift_ppm_per_us and no row. Without it the lock run holds settle high, its supply steps start 50 ns after the tail steps, and the deck is 1530 ns long instead of 2530 ns. `make vco-tuning` runs both openings as before.

Two runs of the bench at typical on the schematic netlists of 4e56e4a were compared, both with the 2 ps deck left out and with other work on the machine (24 December 2026):

| figure | lock run with its opening (15:10:10 to 15:21:14 UTC) | without it (15:27:39 to 15:38:12 UTC) |
|---|---|---|
| f_min_ghz | 2.8144 | 2.8144 |
| f_max_ghz | 3.3428 | 3.3428 |
| overlap_min_pct | 50.9 | 50.9 |
| hold_margin_v | -0.500 | -0.500 |
| supply_hold_v | 0.216 | 0.216 |
| startup_derated_ns | 2.3 | 2.3 |
| supply_pushing_mhz_per_v | -38.6 | -38.4 |
| tail_supply_pct_per_v | 34.40 | 34.36 |
| lock.cir wall time | 347 s | 269 s |

Every other figure but run_seconds and the two opening figures was the same. The supply steps now start from a switch that has stayed closed, where before they started 1 us after it reopened, which explains the small move of the pushing. No row reads either figure, and supply_hold_v, which is computed from the pushing, did not move.

### A shorter sweep step, tried and not taken

The sweep's 35 ns steps, with the frequency read over their last 15 ns, were also tried at 20 ns with a 10 ns window (the run of 15:10:10 to 15:19:29 UTC beside the first run above). Each sweep took 210 to 215 s against 316 to 330 s, but figures moved: code4_f_high_ghz from 3.0903 to 3.0945, overlap_min_pct from 50.9 to 50.6 and hold_hot_to_mid_v from -0.330 to -0.347 V. The step from code 3 to code 4 changes all three bank bits, and in the 35 ns sweep the frequency after it still moves 0.6, -0.1 and -0.5 MHz in the 5 ns windows from 20 to 35 ns, so a shorter step reads that point before it has settled. The step stays 35 ns.

## With the loop started in band 4

A clean-clone run of `.ci/run` on 24 December 2026 (commit 2ffa127, started 15:43:27 UTC, beside a copy of the shared folder, with an empty HOME and nothing else running on the machine) took 5440 s (90.7 minutes) of wall time and 311.5 CPU-minutes (`time`: real 90m40s, user 309m1s, sys 2m29s). It ended SIGNOFF OPEN with exit 0. `make test` passed 644 tests with one listed miss in 98 s, the lock check passed, the spec check passed 27 of 31 items in 5062 s with every failed item on the pending list, and the faults check caught 3 of 3 in 275 s.

| part | start (UTC) | end (UTC) | simulator time |
|---|---|---|---|
| `make test` | 15:43:27 | 15:45:10 | |
| vco_tuning, three corners | 15:45:10 | 15:58:20 (slow), 16:01:03 (typical), 16:05:14 (fast) | 1607 to 1672 s a corner (sweeps 397 to 464 s each, lock run 268 to 277 s) |
| vco_noise, three corners | 15:45:10 | 15:50:17 to 15:50:44 | 307 to 334 s a corner |
| spur | 15:45:10 (fast 15:50:17) | 15:51:30 to 15:57:30 | |
| quadrature, 90 samples | 15:50:43 | 15:54:29 | about 10 s a sample |
| model, three corners | 15:54:21 | 16:07:20 to 16:08:05 | 430 to 447 s a corner in the staircases and noise runs |
| cycles | 15:54:29 (typical), 16:07:20 (slow, fast) | 16:07:58 to 16:19:24 | 638 to 802 s a corner |
| settle | 15:58:20 to 16:05:15 | 16:11:26 to 16:17:44 | 325 to 353 s a corner in the settling run |
| logic, logic_slip | 16:07:58, 16:08:05 | 16:13:43, 16:09:00 | |
| loop | 15:57:30 | 17:09:31 | 5082 s: start state 4.0 minutes, 200 ns drift run 8.3 minutes at 2.480 s a simulated ns, 1.8 us run 68.0 minutes at 2.266 s a simulated ns and 3.41 iterations a step |
| faults check | 17:09:32 | 17:14:07 | |

Simulator time is the sum of each bench's ngspice wall times as the bench printed them. Every simulator runs one thread, so it bounds the CPU time of those runs from above.

The loop bench printed phase_error_ps = 7.94 and freq_error_ppm = 9.46 from a -560.0 ps start in band 4 (preset 0.5895 V, +14 ppm in its middle tuning run, -327.7 MHz/V, pump code 5), with a tail whose fitted final value is -10.03 ps and whose time constant is 0.335 us, and step_mismatch_pct = 14.07 (17.64 and 11.29 with the model's pump current at 0.9 and 1.1 times, 15.92 without the drift). The loop got its worker 12.3 minutes into the spec check, when spur at fast ended, as in the earlier runs.

### Against the limits

The run is over both of CI's limits: 90.7 minutes against 85 and 311.5 CPU-minutes against 240. The same benches ran slower than in the run of ce84c78 (87.3 minutes, 288 CPU-minutes): the tuning bench's sweeps took 397 to 464 s against 364 to 419 s, and the loop's 1.8 us run 2.266 against 2.222 s a simulated ns. A 15 ns slice of the loop's deck took 29.0 s of CPU alone on the machine (15:06 UTC) and 31.6 to 38.5 s, 19 % more on average, as one of eight copies side by side (15:25 UTC), so the corner benches beside the loop raise its CPU time by about a fifth while they run. Why the same decks ran slower than on the morning of the same day was not found. The lock run without its opening saved about 150 s of simulator time at each corner (268 to 277 s against 420 to 440 s in the run of ce84c78).

What is left is set by the rows themselves. The loop bench's runs hold about 85 of the 311 minutes, almost all in the 1.8 us run at 50 steps a cycle, which the lock rows and the model comparison need. The tuning bench holds about 82, in three full sweeps at each corner for the band, overlap and temperature-hold rows and the lock run for the supply hold. The model, settle and cycles benches hold about 22, 17 and 36 in simulators at three corners, and the quadrature bench's 90 samples, the noise and spur benches, the logic bench and the faults check the rest. No row, corner or sample was dropped, and benches share no results, so CI's CPU time stays on the pending list as `ci-cpu-time`.

## With the drawn core's configuration

`.ci/run` now starts `signoff run signoff/vco_core.toml` in the background at the same moment as the whole design's run. Each writes its own folder (build/signoff/taffrail and build/signoff/vco_core) and its own log under build/ci/, and CI prints both logs and both verdicts once both have ended, then fails if either run failed. The core's run adds the drawn checks and one bands-only sweep at each of three corners. At about 6 minutes a sweep (the typical run on the schematic, 24 December 2026, 20:57 to 21:03 UTC), that is an estimated 20 CPU-minutes more, which puts `ci-cpu-time` further over its limit. The wall time should not grow, because the loop bench sets it.

## With the drawn core in every bench

### The run of 5c651eb, which missed the lock rows

The clean-clone `.ci/run` of 5c651eb (25 December 2026, from 23:15 UTC on 24 December, empty HOME, the shared folder beside the clone) ran both configurations side by side on the extracted core with the 2.0 nH coil. It took 99.8 minutes of wall time and 359.3 CPU-minutes (356.4 user, 2.9 system) and exited 1. The whole design's spec check passed 24 of 31 items in 5551 s, and the faults check caught 3 of 3 in 326 s.

- signoff/vco_core.toml ended **SIGNOFF PASS**: drc, lvs and pex clean, core_band_overlap 57.7, 58.9 and 51.7 % at typical, slow and fast (core_tuning 569, 541 and 591 s), and the layout fault caught by LVS.
- The whole design's run met the band, hold, noise, model, spur, quadrature and cycles rows. Two rows met before were missed:
  - lock_corner_phase at slow, 55.50 ps against 50 ps (settle bench, pump code 2 from the slope at the lock point). Commit ced3438's settle bench takes the code from the chord between the count taps, as the calibration does, and read 36.29, 43.13 and 30.34 ps at typical, slow and fast (runs of 25 December 00:02 to 00:15 UTC). This was not run in CI then; the CI run of d573356 below read the same figures.
  - lock_typical_phase and lock_typical_frequency: the whole transistor loop read 300.86 ps and 234.50 ppm at 1.8 us (band 5, preset 0.5219 V at -28 ppm, pump code 7 for -294.0 MHz/V). Its tail's fitted final value was 29.01 ps with a time constant of 1.163 us, against 0.335 us on the schematic. The drift run read 2.747 s a simulated ns and the main run 2.484 s (74.5 minutes).
  - The comparison against the model read 10.81 % at the model's pump current, 15.32 % at 0.9 times and 19.93 % at 1.1 times, so on this run it tells a wrong gain. Without the drift it read 100.36 %, so the pump-idle drift of the oscillator dominates the start.
  - The pump-idle drift run shows the cause's size but not the cause. Its oscillator ran about 2200 ppm slow after 200 ns (2.2 ps a ns in step_case.txt), where the tuning run read -28 ppm at 40 ns. That is what a 22 mV rise of vctrl would do at -294 MHz/V.
  - One candidate: the vctrl cap is now two squares (XCV and XCV1), and the loop bench preset only xvco.xcore.xcv.1. The run's start state holds xvco.xcore.xcv.1 at 0.5515 V but xvco.xcore.xcv1.1 at 0.110 V. The loop bench now presets both nodes.
  - A short loop run with that change (`benches/pll.py loop --stop 3e-7`, typical, 25 December 2026, from 01:01 UTC, extracted core) supports the candidate. Its first tuning round, from the same 0.5515 V preset, read 3.000 GHz only 26.5 mV lower, at a 0.525 V preset (+17 ppm, -290.0 MHz/V, 344 s).
  - So in the CI run the unpreset cap drew its charge from the filter's small caps within the first nanoseconds, and vctrl sat about 26 mV low while the tuning run measured. It then recovered toward C1's level through R1 over the following hundreds of ns, which is the 22 mV rise seen in the drift.
  - Over its 300 ns (ended 01:22 UTC) the pump-idle drift reached +50 ps at the 36th reference edge, against +460 ps in the CI run, and the error rose from -560 ps to -82 ps, where the CI run had already passed +320 ps. The first guess at typical is now 0.525 V. The loop had not yet been run to 1.8 us with both caps preset; the run of d573356 below did so.
- Commit d573356 differs from 5c651eb in the loop bench's presets and first guess, the settle bench's pump code with its test, the notes, and layout/vco_core.tcl, where one procedure now draws the rail that two did; the GDS before and after that change holds the same shapes on every layer (an XOR of each layer in KLayout, 25 December 01:23 UTC).

### The run of d573356

A clean-clone run of `.ci/run` on 25 December 2026 (commit d573356, started 01:24:15 UTC, beside a copy of the shared folder, with an empty HOME and nothing else running on the machine) took 87.8 minutes of wall time and 344.8 CPU-minutes (`time`: real 87m49s, user 342m2s, sys 2m48s). It exited 0. `make test` passed 663 tests with one listed miss in 99 s. signoff/taffrail.toml ended SIGNOFF OPEN: the spec check passed 27 of 31 items in 4893 s, with the three flow rows and temperature_hold failing and on the pending list, and the faults check caught 3 of 3 in 265 s. signoff/vco_core.toml ended SIGNOFF PASS: drc, lvs and pex clean, core_band_overlap 57.7, 58.9 and 51.7 % at typical, slow and fast (spec check 576 s), and the layout fault caught by LVS.

| part | start (UTC) | end (UTC) | notes |
|---|---|---|---|
| `make test` | 01:24:15 | 01:26:03 | |
| vco_core.toml | 01:26:03 | about 01:36 | drc, lvs, pex, core_tuning at three corners, the layout fault |
| vco_tuning, three corners | 01:26:03 | 01:41:55 (slow), 01:44:55 (typical), 01:50:23 (fast) | |
| vco_noise, three corners | 01:26:03 | 01:33:26 to 01:33:55 | |
| spur | 01:26:03 (fast 01:33:26) | 01:34:47 to 01:41:33 | |
| quadrature, 90 samples | 01:33:47 | 01:38:21 | |
| model, three corners | 01:38:11 | 01:52:59 to 01:53:10 | |
| cycles | 01:38:21 (typical), 01:53:00 (slow, fast) | 01:53:28 to 02:05:50 | |
| settle | 01:41:55 to 01:50:23 | 01:55:53 to 02:02:01 | |
| logic, logic_slip | 01:53:10, 01:53:29 | 02:00:04, 01:54:18 | |
| loop | 01:41:33 | 02:47:36 | start state 4.2 minutes (one round of three tuning runs, 157 s), 200 ns drift run 8.4 minutes at 2.494 s a simulated ns, 1.8 us run 61.8 minutes at 2.058 s a simulated ns and 3.47 iterations a step |
| faults check | 02:47:37 | 02:52:02 | |

Start and end times are those of each run folder's first and last files. The loop got its worker 15.5 minutes into the spec check, when spur at fast ended; signoff hands out its workers in the order of the rows (seen in this run's folders, and on a small configuration of four sleeping benches, where the included file's rows ran before the configuration's own), and the locked file lists the loop's rows after the tuning, noise, spur, quadrature, model and power rows. The 1.8 us run ran faster than in the run of 5c651eb (2.058 against 2.484 s a simulated ns), since from 02:06, when the last corner bench ended, it had the machine to itself.

The loop locked on the extracted core: phase_error_ps = 30.26 and freq_error_ppm = 29.41 from a -560.0 ps start in band 5 (preset 0.525 V, -14 ppm in the middle tuning run, -294.1 MHz/V, pump code 7), with a tail whose fitted final value is 16.70 ps and whose time constant is 0.553 us. step_mismatch_pct read 11.33 (15.07 and 8.60 with the model's pump current at 0.9 and 1.1 times, 16.53 without the drift). The pump-idle drift reached +16.6 ps at edge 12 and +35.4 ps at edge 24, against +460 ps at edge 36 in the run of 5c651eb. doc/notes/loop.md has the run.

signoff's tables label the whole design's rows "on the schematic", since only vco_core has a layout; the netlist that it hands every bench (build/signoff/taffrail/netlists/vco_core.spice) is the merged extracted core, headed "vco_core, extracted by the project". The core's own configuration labels its row "layout".

A second clean-clone run, of 9d6fa47 (25 December 2026, started 03:16 UTC, same conditions), which adds the plots' core label and the notes to d573356, took 86.5 minutes of wall time and 333.2 CPU-minutes (`time`: real 86m28s, user 330m29s, sys 2m41s) and exited 0, with 666 tests passed and one listed miss. Both configurations printed the same figures as the run of d573356 at every corner, the loop's included; the loop's 1.8 us run took 62.1 minutes at 2.067 s a simulated ns, its drift run 7.5 minutes, and the faults check 240 s.

Against the limits, both runs are under 100 minutes and under the 120 after which nothing lands, but over CI's 85 minutes and 240 CPU-minutes, which stay on the pending list as `ci-cpu-time`. Against the run of 2ffa127 (311.5 CPU-minutes) they add the core's own configuration (its three bands-only sweeps, about 20 CPU-minutes) and simulate the extracted core, with its 165 capacitors, in every bench; how much of the difference each accounts for was not measured.


## The run of ea0cfa7

A clean-clone run of `.ci/run` on 25 December 2026 (commit ea0cfa7, the logic through the OpenROAD flow with the phase-judged lock detector, started 11:57:20 UTC, empty HOME, nothing beside the clone) took 62.1 minutes of wall time and 282.9 CPU-minutes (`/usr/bin/time -v`: elapsed 1:02:04, user 16800.9 s, system 171.6 s) and exited 0. CI's own line read 3724 s of wall time and 280.0 and 2.9 CPU-minutes for its finished children. `make test` passed 690 tests with one listed miss in 139 s. signoff/taffrail.toml ended SIGNOFF OPEN: the spec check passed 30 of 31 items in 3363 s, with temperature_hold failing and on the pending list, and the faults check caught 3 of 3 in 204 s. signoff/vco_core.toml ended SIGNOFF PASS (spec check 734 s).

The machine was not idle. From about 12:02 UTC a loop bench of a later change ran beside CI in its own worktree, with one to three ngspice at a time (its tuning runs, then its main runs), and two other worktrees were edited and ran single test files. The load average stayed between 6 and 16 on the 8 cores.

| part | start (UTC) | end (UTC) | notes |
|---|---|---|---|
| `make test` | 11:57:20 | about 11:59:50 | |
| vco_core.toml | 11:59:58 | 12:12:09 | core_tuning 11.9 to 12.2 minutes a corner |
| vco_tuning, three corners | 11:59:57 | 12:16:46 (typical), 12:22:26 (slow), 12:28:50 (fast) | |
| model, three corners | 11:59:58 | 12:18:29 to 12:18:42 | each runs the oscillator's noise bench, which the phase-noise row reads |
| spur | 11:59:58 (typical), 12:12:26 (slow), 12:16:46 (fast) | 12:12:26 to 12:22:42 | |
| quadrature, 90 samples | 12:17:27 | 12:21:24 | |
| settle | 12:21:21 | 12:36:19 to 12:36:51 | |
| cycles | 12:21:19 to 12:22:42 | 12:36:53 to 12:41:57 | |
| logic, logic_slip | 12:28:50, 12:36:25 | 12:42:28, 12:37:24 | 29 cases, two listed misses |
| flow | 12:36:19 | 12:49:06 | 766 s wall, 1077 s CPU |
| loop | 11:59:58 | 12:55:58 | start state 3.0 minutes, 200 ns drift run 6.1 minutes at 1.816 s a simulated ns, 1.8 us run 53.0 minutes at 1.765 s a simulated ns |
| faults check | about 12:56 | 12:59:20 | |

Unlike the runs of d573356 and 9d6fa47, the loop got its worker when the spec check started, so it ran beside the corner benches from the first minute and ended 4 minutes after the flow. Every figure of the oscillator, model, spur, settle, cycles, quadrature and loop rows equals that of the run of d573356. The wall time is under CI's 85 minutes; the CPU time is over its 240 CPU-minutes, and `ci-cpu-time` stays on the pending list.

## Repeats removed

Three runs that the clean-clone run of d573356 made twice, or made where a row could learn nothing from them, are gone. Design review finding 67 read their cost from that run, and those figures stand in the second column. The clean-clone run of 31e79db below is the first with these changes.

| repeat | its cost in the run of d573356 | what replaced it |
|---|---|---|
| core_tuning ran the tuning bench's corner sweep (`--bands-only`), the same deck as vco_tuning's tuning.cir, at each corner | about 25 CPU-minutes (494 to 500 s a corner) | core_tuning runs `--window-ends`: each bank code at 0.3 and 0.8 V alone, 16 steps in one 825 ns transient against 56 steps in 2225 ns (`doc/notes/vco.md`, Window ends and bands only) |
| the oscillator's noise bench ran as a bench of its own and again, on the same decks, inside the model bench at each corner | about 19 CPU-minutes | the phase-noise row reads model.pn_1mhz_dbc, and the noise bench left the configuration with commit 4d6eae3. `make vco-noise` still runs it |
| the pump reference's fault reran the model bench at typical, whose oscillator runs the fault cannot change | about 10 CPU-minutes | the fault aims at the project's row pump_current_typical, so it reruns the pump bench's nominal mode (bench pump_nominal), one pump transient (`doc/notes/pump.md`, Nominal current) |

The pump's polarity fault still reruns the model bench, which stops after its pump run (0.31 CPU-minutes at typical, CPU time above), and now also reruns pump_nominal, whose currents it turns negative.

The replacements were timed on this machine on 25 December 2026 at commit e53df9b, outside signoff and CI, on the extracted core, one ngspice thread a run, two benches at a time and beside up to two simulator runs of other work. Each ran with its make target's command and environment, except the full tuning bench, which ran with `--no-openings` as CI runs it and with TAFFRAIL_CORES=1. CPU time is the user and system time of the bench and its simulators (`/usr/bin/time`).

| run (UTC) | wall time | CPU time |
|---|---|---|
| core_tuning's mode (`make vco-window-ends`), typical, slow and fast (13:04:16 to 13:08:29) | 84.6, 82.9 and 84.9 s | 84.6, 83.0 and 85.0 s |
| the corner sweep that core_tuning ran before, timed as tuning.cir inside the full bench below | 226, 219 and 232 s | one thread, so about the same |
| the full tuning bench with `--no-openings`, decks one after another, typical, slow and fast (13:04:16 to 13:32:48) | 867, 847 and 845 s | 866, 846 and 844 s |
| pump_nominal (`make pump-nominal`), typical (13:08:29 to 13:08:40) | 11.5 s | 11.4 s |
| pump_nominal in a copy with tests/faults/icp_ref_wrong_resistor.patch (13:08:40 to 13:08:52) | 11.3 s | 11.2 s |
| pump_nominal in a copy with tests/faults/cp_up_down_swapped.patch (13:08:52 to 13:09:02) | 10.6 s | 10.5 s |
| `signoff sim signoff/vco_core.toml core_tuning --corner typical` at d81d785 (13:52:19 to 13:53:46) | 87.0 s | 87.3 s |
| `signoff sim signoff/taffrail.toml pump_nominal --corner typical` at d81d785 (13:52:07 to 13:52:17) | 9.6 s | 10.1 s |

At three corners the core's row therefore takes about 4.2 CPU-minutes on a quiet machine where the sweep it replaced took about 11.3, and the pump reference's fault about 0.2 CPU-minutes where the model bench took 10.48 (CPU time above). Under CI's load both take longer, as the 494 to 500 s of the old sweep show.

## The run of 31e79db

A clean-clone run of `.ci/run` on 25 December 2026 (commit 31e79db, with the repeats removed, the quadrature on both edges and the loop's settled start, started 14:14:41 UTC, empty HOME, nothing beside the clone and nothing else running on the machine) took 61.5 minutes of wall time and 254.7 CPU-minutes (`/usr/bin/time -v`: elapsed 1:01:28, user 15131.1 s, system 149.9 s) and exited 0. `make test` passed 771 tests with three listed misses in 148 s. signoff/taffrail.toml ended SIGNOFF OPEN: the spec check passed 28 of 32 items in 3512 s, with temperature_hold, quadrature_error, lock_typical_phase and model_agreement failing and on the pending list, and the faults check caught 4 of 4 in 20 s. signoff/vco_core.toml ended SIGNOFF PASS (spec check 244 s, core_band_overlap 57.4, 58.5 and 51.5 %).

| part | start (UTC) | end (UTC) | simulator wall-minutes |
|---|---|---|---|
| `make test` | 14:14:41 | about 14:17:15 | |
| core_tuning, three corners | 14:17:18 | 14:21:11 to 14:21:20 | 11.8 |
| vco_tuning, three corners | 14:17:18 | 14:28:51 (slow), 14:28:59 (fast), 14:33:58 (typical) | 126.4 |
| model, three corners | 14:17:18 | 14:30:01 to 14:30:23 | 38.5 |
| spur | 14:17:18 (typical), 14:25:45 (slow), 14:28:52 (fast) | 14:25:45 to 14:32:42 | 16.3 |
| quadrature, 90 samples | 14:28:59 | 14:31:35 | not counted |
| settle | 14:31:32 | 14:40:18 to 14:40:26 | 26.4 |
| cycles | 14:31:31 to 14:32:42 | 14:40:29 to 14:43:26 | 39.5 |
| logic, logic_slip | 14:33:58, 14:40:26 | 14:42:27, 14:41:07 | |
| pump_nominal | 14:40:26 | 14:40:37 | 0.2 |
| flow | 14:40:18 | 14:51:03 | 1088 s of CPU by its own count |
| loop | 14:17:18 | 15:15:48 | 65.9 (start state 4.9 minutes, 2.0 us run 53.6 minutes at 1.607 s a simulated ns) |
| faults check | 15:15:49 | 15:16:09 | 0.7 |

Simulator wall-minutes are, for each deck that a bench wrote, the time from the deck file to its ngspice log's last write, summed over the bench's folders. They add up to 325.7 minutes, more than the run's 254.7 CPU-minutes, because up to 16 simulators shared the 8 cores in the first 15 minutes. Read as shares, the tuning bench's three corners hold about 39 %, the loop about 20 %, cycles and the model bench 12 % each, the settle bench 8 %, spur 5 % and the core's row 4 %. The quadrature samples, the logic bench and `make test` were not counted this way.

Against the run of ea0cfa7 (282.9 CPU-minutes), the core's row fell from 11.9 to 12.2 minutes a corner to 3.9 to 4.0, the faults check from 204 s to 20 s, and the loop lost its 200 ns drift run but runs 0.2 us longer. The wall time is under CI's 85 minutes. The CPU time is 14.7 CPU-minutes over its 240, so `ci-cpu-time` stays on the pending list; the tuning bench's full sweeps at three temperatures, which the band, overlap, hold and margin figures read, are the largest share.

A further clean-clone run of b71f9d0, which adds only these records and pending texts to 31e79db (25 December 2026, started 15:26 UTC, nothing else on the machine), took 58.2 minutes of wall time and 250.8 CPU-minutes (`/usr/bin/time -v`: elapsed 58:09, user 14900.0 s, system 149.1 s) and exited 0, with the same verdicts: 771 tests passed with three listed misses, the spec check passed 28 of 32 items in 3310 s with the same four pending rows failing, the faults check caught 4 of 4 in 22 s, and the core ended SIGNOFF PASS. It is 10.8 CPU-minutes over CI's 240.

## The run of e85b01e, on a slower machine

A clean-clone run of `.ci/run` on 26 December 2026 (commit e85b01e, with the preset hold bench and the detector's hold input, started 03:49:31 UTC, empty HOME, nothing beside the clone and nothing else running on the machine) took 99.9 minutes of wall time (5996 s) and 407.5 CPU-minutes (bash `time`: real 99m56s, user 403m52s, system 3m37s) and exited 0. `make test` passed 781 tests with three listed misses in 232 s. signoff/taffrail.toml ended SIGNOFF OPEN: the spec check passed 29 of 33 items in 5706 s, with the same four rows as before failing and on the pending list (temperature_hold, quadrature_error, lock_typical_phase, model_agreement), and the faults check caught 4 of 4 in 31 s. signoff/vco_core.toml ended SIGNOFF PASS (spec check 350 s). Every figure is the one that the run of 31e79db printed, except preset_hold's new row (0.0001, 0.0014 and 0.0002 counts), the loop's frequency error (35.61 against 35.50 ppm, and 173.29 against 172.9 ppm before the step) and spur_on_dbc at fast (-106.0 against -106.1 dBc).

| part | start (UTC) | end (UTC) |
|---|---|---|
| `make test` | 03:49:31 | about 03:53:50 |
| vco_tuning, model, spur, loop start state | 03:53:53 | 04:12:14 (model), 04:17:20 (spur), 04:18:17 (vco_tuning) |
| quadrature, settle, cycles, logic | 04:11:22 to 04:18:17 | 04:15:05 to 04:35:26 |
| pump_nominal, preset_hold, flow | 04:29:03 to 04:29:32 | 04:29:33, 04:32:21, 04:45:34 |
| loop | 03:53:54 | 05:28:56 (start state 7.5 minutes, 2.0 us run 87.5 minutes at 2.624 s a simulated ns) |
| faults check | after 05:28:56 | 31 s later |

The run is 38 minutes longer than that of 31e79db because this session's machine runs the same decks more slowly, not because the design changed. The loop's 2.0 us run took 2.624 s a simulated ns against 1.607. The cycles bench at typical, run idle at 05:32 UTC in two clones side by side, took 2.702 s a simulated ns on commit a8e6ab2, before the hold, and 2.761 on e85b01e (28306 points and 3.40 and 3.41 iterations a point in both, `make cycles CORNER=typical`), against 1.608 in the run of 23 December 04:47 UTC. The preset hold bench at typical took 113 s idle (05:30 UTC) against about 85 s beside other benches on 26 December at 02:37 UTC, on the same deck text. On this machine the wall time is 14.9 minutes over CI's 85 and the CPU time 167.5 CPU-minutes over its 240, so `ci-cpu-time` stays on the pending list. The loop's 2.0 us run sets the wall time, as before.

A further clean-clone run, of 40142df, which adds to e85b01e only these records and one shared helper for the benches' control levels (deck text unchanged), ran beside a copy of the shared folder with CI=true and an empty HOME (26 December 2026, started 05:56:44 UTC, nothing else running on the machine). It took 106.8 minutes of wall time (6407 s) and 452.2 CPU-minutes (bash `time`: real 106m47s, user 448m19s, system 3m53s) and exited 0, with the same verdicts and figures: 781 tests passed with three listed misses in 232 s, the lock check passed, the spec check passed 29 of 33 items in 6128 s with the same four pending rows failing, the faults check caught 4 of 4 in 33 s, and the core ended SIGNOFF PASS. The loop's 2.0 us run took 95.2 minutes at 2.854 s a simulated ns, and the cycles bench ran at 3.60 to 4.17 s a simulated ns beside the other corner benches. It is 21.8 minutes over CI's 85 and 212.2 CPU-minutes over its 240.

## The run of 0875de2, with the loop gain bench

A clean-clone run of `.ci/run` on 26 December 2026 (commit 0875de2, with the loop gain bench at 125 C and the Kvco count on the taps that bracket the lock point, started 11:06:02 UTC, empty HOME, nothing beside the clone and nothing else running on the machine) took 60.8 minutes of wall time (3647 s) and 286.0 CPU-minutes (bash `time`: real 60m47s, user 284m26s, system 1m37s) and exited 0. `make test` passed 787 tests with three listed misses in 168 s. signoff/taffrail.toml ended SIGNOFF OPEN: the spec check passed 33 of 37 items in 3447 s, with the same four pending rows failing (temperature_hold, quadrature_error, lock_typical_phase, model_agreement), and the faults check caught 4 of 4 in 23 s. signoff/vco_core.toml ended SIGNOFF PASS (spec check 246 s). The machine ran the decks at the earlier speed again: the loop's 2.0 us run took 53.2 minutes at 1.594 s a simulated ns.

| part | runs | last log written (UTC) |
|---|---|---|
| vco_tuning, model, spur, quadrature | 3, 3, 3, 90 | 11:28:05, 11:22:38, 11:23:29, 11:23:21 |
| settle, cycles | 3, 3 | 11:32:53, 11:34:33 |
| pump_nominal, preset_hold, logic_slip, logic | 1, 3, 1, 1 | 11:34:16, 11:37:46, 11:37:25, 11:39:02 |
| loop_gain (fast at 125 C and 1.14 and 1.26 V, typical at 125 C) | 3 | 11:40:15 (412 to 445 s each) |
| flow | 1 | 11:44:24 |
| loop | 1 | 12:06:26 (start state 4.2 minutes) |

Against the run of 31e79db (61.5 minutes and 254.7 CPU-minutes on a machine of the same speed) the CPU time grew by 31.3 CPU-minutes, mostly the loop gain bench's three runs of two tuning staircases each and the model bench's staircase, which visits nine levels a code instead of seven. The wall time is under CI's 85 minutes, and the CPU time 46.0 CPU-minutes over its 240, so `ci-cpu-time` stays on the pending list.

Every figure that the runs outside signoff printed on 26 December 2026 came out the same here: the model bench's codes 7, 3 and 12, bandwidth 1.048, 1.042 and 1.087 MHz and peaking 1.08, 0.95 and 1.22 dB; the loop gain bench's 1.048, 1.086 and 1.113 MHz with 1.22, 1.19 and 1.02 dB; the settle bench's 38.87, 49.57 and 33.25 ps; the logic bench's 0 failures of 29 cases; and the flow's 0.2580 and 0.0608 ns. The rows that did not change read as in the run of e85b01e.

A further clean-clone run, of a9775dd, which adds to 0875de2 these records, two notes' wording and one refactor of the model bench and the calibration replay (deck text and figures unchanged), ran beside a copy of the shared folder with CI=true and an empty HOME (26 December 2026, 12:29:01 to 13:27:52 UTC, nothing else running on the machine). It took 58.8 minutes of wall time (3531 s) and 276.7 CPU-minutes (bash `time`: real 58m50s, user 275m14s, system 1m31s) and exited 0. make test passed 788 tests with three listed misses, the lock check passed, the spec check passed 33 of 37 items in 3332 s with the same four pending rows failing, the faults check caught 4 of 4 in 21 s, and the core ended SIGNOFF PASS. Every figure is the one that the run of 0875de2 printed; the loop's 2.0 us run took 51.4 minutes at 1.540 s a simulated ns. It is under CI's 85 minutes and 36.7 CPU-minutes over its 240.


## The run of 16c786e, after the core's rails moved

The core's drain rails were moved 0.03 um up so that each pair unit's and bank switch's Metal3 source and drain rails stand 0.24 um apart (commit 5925fc8). A clean-clone run of that commit beside a copy of the shared folder, with CI=true and an empty HOME (27 December 2026, 08:27:36 to 09:27:41 UTC, nothing else running on the machine), took 60.1 minutes of wall time (3605 s) and 273.2 CPU-minutes (the children's user and system time as CI prints it, 270m46s and 2m27s) and exited 1. make test passed 788 tests with three listed misses, the lock check passed, signoff/vco_core.toml ended SIGNOFF PASS, and signoff/taffrail.toml ended SIGNOFF FAIL: the spec check passed 32 of 37 items, with the four pending rows failing and lock_corner_phase missed at slow, 50.58 ps against 50 (typical 38.12 ps, fast 32.52 ps). The settle bench's fix is in doc/notes/settle.md, Design failures.

A clean-clone run of 16c786e, which adds the settle bench's fitted fdiv edge, beside a copy of the shared folder with CI=true and an empty HOME (27 December 2026, 10:07:48 to 11:12:08 UTC, nothing else running on the machine), took 64.3 minutes of wall time (3860 s) and 281.1 CPU-minutes (`/usr/bin/time -v`: elapsed 1:04:19, user 16705.9 s, system 158.0 s) and exited 0. make test passed 792 tests with three listed misses in 157 s. signoff/taffrail.toml ended SIGNOFF OPEN: the spec check passed 33 of 37 items in 3672 s, with temperature_hold, quadrature_error, lock_typical_phase and model_agreement failing and on the pending list, and the faults check caught 4 of 4 in 20 s. signoff/vco_core.toml ended SIGNOFF PASS (spec check 197 s, core_band_overlap 57.2, 58.3 and 51.2 %).

| part | runs | last log written (UTC) |
|---|---|---|
| spur, model, quadrature | 3, 3, 90 | 10:23:46, 10:23:08, 10:24:25 |
| vco_tuning | 3 | 10:29:13 |
| settle, cycles | 3, 3 | 10:33:16, 10:37:23 |
| pump_nominal, preset_hold, logic_slip, logic | 1, 3, 1, 1 | 10:35:01, 10:39:03, 10:39:14, 10:39:48 |
| loop_gain | 3 | 10:40:43 |
| flow | 1 | 10:45:40 |
| loop | 1 | 11:11:48 (start state 4.8 minutes, 2.0 us run 56.3 minutes at 1.688 s a simulated ns) |

The settle bench now reads 20.60, 17.60 and 22.61 ps at typical, slow and fast. The figures that the rails' move changed are in README.md and the notes that name this run. The wall time is under CI's 85 minutes, and the CPU time 41.1 CPU-minutes over its 240, so `ci-cpu-time` stays on the pending list. Against the run of a9775dd (58.8 minutes, 276.7 CPU-minutes) the loop's 2.0 us run took 56.3 minutes at 1.688 s a simulated ns against 51.4 at 1.540.

A further clean-clone run, of 09dfffa, which adds to 16c786e only records (README, notes, the design review's R73 and R74, the pending list's figures and the tuning plot redrawn from the run of 16c786e), ran beside a copy of the shared folder with CI=true and an empty HOME (27 December 2026, 11:20:50 to 12:20:19 UTC, nothing else running on the machine). It took 59.5 minutes of wall time (3569 s) and 268.2 CPU-minutes (`/usr/bin/time -v`: elapsed 59:28, user 15945.8 s, system 144.0 s) and exited 0. make test passed 792 tests with three listed misses in 150 s, the lock check passed, the spec check passed 33 of 37 items in 3390 s with the same four pending rows failing, the faults check caught 4 of 4 in 20 s, and the core ended SIGNOFF PASS (spec check 219 s). Every figure that signoff judged is the one that the run of 16c786e printed; the loop's 2.0 us run took 51.7 minutes at 1.550 s a simulated ns. It is under CI's 85 minutes and 28.2 CPU-minutes over its 240.
