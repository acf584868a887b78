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
