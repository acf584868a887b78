# Multi-modulus divider

The divider counts the oscillator down to the detector's 125 MHz. It is a chain of four 2/3 cells, so the ratio is N = 16 + p0 + 2 p1 + 4 p2 + 8 p3 (16 to 31, of which 20 to 28 are used). Cell 1 runs on the tank and is current-mode logic (div23_cml). A converter (cml2cmos) turns its output into a CMOS clock for cells 2 to 4, which are true single-phase clock cells (div23_tspc). Kit flip-flops in mmd_retime retime P[3:0] and a kit buffer drives fdiv. The chain is spice/mmd.spice.

Each cell divides its input by 2, or by 3 once per fdiv period when its p bit is set. The swallow request (modulus) runs from cell 4, whose modulus input is tied high, back to cell 1. Every cell clocks the next one on the falling edge of its Q1 (cell 1 on the master copy of Q1, half a tank period earlier), so a modulus bit returned by the next cell has two input periods of this cell to settle.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbn | in | bias_cgm NMOS gate (20 uA in 2u/1u) |
| clkp, clkn | in | tank nodes, AC-coupled inside |
| p0 to p3 | in | CMOS ratio bits, written just after each fdiv rising edge |
| fdiv | out | CMOS, one rising edge every N tank cycles |

The tank sees each input through a 24 fF cap_cmim in series with the cell's gates, so the load is under 24 fF a side. The inputs are biased through 20 kOhm rppd resistors at three quarters of vdd.

## Ratio timing

The word on P[3:0] when fdiv rises at edge k sets the length of the period from edge k + 1 to edge k + 2. A word written just after edge k therefore sets the period from edge k + 2 to edge k + 3. P must not change in the last 0.2 ns before an fdiv rising edge, because the flip-flops are clocked about 50 ps ahead of the buffered fdiv (an estimate from the kit cells' delays, not swept). In the bench P changes about 0.3 ns after each edge.

The retiming flip-flops are clocked on the fdiv edge that comes just after cell 1 has taken its swallow decision. Cell 4, the first to use the new word, decides N - 14 tank cycles later (6 cycles for N = 20, from a cycle-level model of the chain that is not kept in the tree). Cells 2 to 4 read their bit directly from the flip-flops. Cell 1 takes a CMOS swallow request mb = NAND(modulus of cell 2, p0) from one kit NAND gate.

## Cells

div23_cml holds four CML latches (two flip-flops, Q1 and Q2) with the next state Q1 = NOR(Q1, Q2) and Q2 = Q1 AND NOT mb. Every latch has a 160 uA tail and 2.8 kOhm rppd loads, which gives a 0.45 V swing. Both logic inputs are differential pairs on the primary input (Q1). The second input (Q2 in the L1 master, mb in the L3 master) is a single transistor three times as wide on one side, which takes 3/4 of the current when its gate is high. It only needs to win in states where that is so, so the primary input keeps its full swing. The tails copy a local diode of low current density (4u/0.5u per 20 uA), fed from vbn through a PMOS mirror, because a direct copy of the 2u/1u reference needs 0.3 V of headroom at the slow corner. The cell's output to the converter is the master copy of Q1, half a tank period ahead of Q1, which gives mb from cell 2 time to settle before the next decision.

cml2cmos drops its inputs by one Vgs in NMOS followers, feeds a PMOS pair with an NMOS mirror load, and restores levels with two inverters. An NMOS pair fed with levels near vdd could not pull its output below the inverter threshold, which the followers avoid. It expects resistor-loaded CML levels (high at vdd, 0.3 to 0.45 V of swing) and draws 180 uA in copies of vbn (two 40 uA followers, a 20 uA PMOS reference and an 80 uA tail). Its ports (vdd vss vbn inp inn out) are also used by the output path.

div23_tspc holds three rising-edge TSPC flip-flops with the logic in their first stage: Q1 = NOR(Q1, Q2), Q2 = Q1 AND modin AND p, Q3 = Q1 AND modin. Its out is NOT Q1 and its modout is Q3.

## Bench

`make mmd CORNER=typical|slow|fast` runs benches/mmd.py, and `make mmd-corners` runs all three in turn. The tank stand-in is two sine sources 180 degrees apart, each 0.2 V in amplitude around 0.6 V (0.8 V peak-to-peak differential), behind 200 Ohm a side. bias_cgm supplies vbn. fdiv drives a clock pin and a data pin of two kit flip-flops. An XSPICE ring of flip-flops clocked by fdiv writes P 150 ps after each fdiv edge, through 1 kOhm into kit buffers. The ring holds 24, then 20, 20, 24, 24, 28, 28, then 20, 28, 21, 27, 24.

The operating point does not converge at the fast corner, so every run starts from zero with uic and ramps the divider's supply in 2 ns. bias_cgm takes about 100 ns to settle from power-up at the fast corner, so the bench first runs it alone for 1 us and starts the divider run from its final node voltages. From all-zero nodes the chain runs two or three short periods (8, then 16 tank cycles) before it counts, so periods that start in the first 25 ns are not checked.

The bench counts tank cycles between fdiv rising edges (taffrail/counting.py). It takes the tank's phase at each fdiv edge from the rising zero crossings of clkp - clkn and rounds the difference, so fdiv delay that wanders by less than 0.35 of a tank period cannot move a cycle into the next period. A period further than that from a whole count is an error. Each count is compared with the word on P at the fdiv edge before the period's start.

The main run is at 3.0 GHz. A shorter run (24, 20, 28, 21, 27, 24) follows at 3.7 GHz, which is 1.2 times the highest tank frequency, and then one more at 4.2 GHz if 3.7 GHz passed or 3.35 GHz if it failed. The supply current of the divider alone is averaged over the checked periods of the main run.

| figure | meaning |
|---|---|
| count_errors | periods of the 3.0 GHz run whose count differs from the commanded ratio |
| periods_checked | periods compared in that run |
| fmax_ok | 1 when every period at 3.7 GHz is right |
| fmax_ghz | highest frequency tried with every period right |
| power_mw | divider supply power in the 3.0 GHz run |
| fdiv_shift_ps | largest difference between a checked fdiv period and its whole number of tank periods |

## Results

Schematic with estimated wire loads, from benches/mmd.py at each corner.

| corner | count_errors | periods_checked | fmax_ok | fmax_ghz | power_mw | fdiv_shift_ps | bench wall time |
|---|---|---|---|---|---|---|---|
| typical | 0 | 14 | 1 | 4.20 | 1.351 | 12.8 | 314 s |
| slow | 0 | 14 | 1 | 3.70 | 1.257 | 19.0 | 298 s |
| fast | 0 | 13 | 1 | 4.20 | 1.535 | 11.6 | 311 s |

Each run is one `make mmd CORNER=...` on one core, and its wall time includes the 1 us bias_cgm run and three divider runs. 4.2 GHz fails at the slow corner (fdiv rose once), so its fmax is 3.7 GHz.

## Design failures

1. Latches stopped toggling at the slow corner, even at 1 GHz. The tails copied the 2u/1u reference directly, whose overdrive at ss and 125 C left about 0.15 V for the tail and the clock switches. The tails now copy a local 4u/0.5u diode, the clock switches are 4 um wide, and the clock common mode is 0.75 vdd instead of 0.67 vdd.
2. Division by 3 failed at 3.7 GHz at the slow corner. The logic inputs compared one side of Q1 and Q2 with a reference half a swing below vdd, so they saw half of a swing that was already short at that speed. Each logic input is now a differential pair plus a wider override transistor, and the reference is gone.
3. The converter's output stuck high at the slow corner. The small CML swing of failure 2, with unequal loads on the two outputs, left the follower outputs 0.1 V apart. The fix of failure 2 made the loads equal and the swing larger.
4. Odd ratios lost their extra cycle in the chain (21 counted 20). The swallow request reached cell 1 only about 150 ps before the decision edge, through the converter (240 ps), cell 2 (120 ps) and a NAND gate and inverter (140 ps). The converter now takes the master copy of Q1, half a period earlier, and the inverter is gone because the L3 master needs only mb.
5. The first bench run reported a count error in most periods. The counts were compared with the word on P at the start of the same period, one period too early for the retiming. The comparison now uses the word at the previous fdiv edge.
6. The fast corner's operating point did not converge. Runs now start from zero with uic and a 2 ns supply ramp. bias_cgm then needed about 100 ns to settle (vbn 0.37 V at 10 ns and 0.445 V at 200 ns), so the CML swing was still growing in the checked periods. It is now settled in a separate run first.
7. At the fast corner 3.7 GHz still showed 27 counted as 26. The divider was right, but fdiv delay varies by about 20 ps with the swallow pattern (one period lasted 26.94 tank periods), and that fdiv edge sat on a tank zero crossing, so counting edges moved a cycle into the neighbouring period. The count now comes from the tank phase at each fdiv edge.
8. At the crossings the chain stops (see Crossings). bias_cgm's unit current is 13 uA at ss, 1.14 V and -40 C and 32 uA at ff, 1.14 V and 125 C (20 to 23 uA at the three corners), and the CML swing follows it. At the cold crossing the converter cannot follow a 0.18 V swing. At the hot one, in decks of cell 1 alone, the cell fails with 0.65 V of swing and also races on the slow sine edges. This is not mended in the design above.

## Crossings

The crossings are run outside CI with the same bench and with headers made from the slow and fast ones by mk/pump.mk (slow and cold: ss, wcs, 1.14 V, -40 C; fast and hot: ff, bcs, 1.14 V, 125 C). You run both with `make mmd-crossings`, which runs the second even when the first fails and then fails itself. The divider fails at both.

`make mmd-crossings` on 25 December 2026 from 13:11:13 to 13:17:22 UTC, schematic:

| crossing | count_errors | periods_checked | fmax_ok | fmax_ghz | power_mw | fdiv_shift_ps | result |
|---|---|---|---|---|---|---|---|
| slow and cold | not printed | 0 | not printed | not printed | not printed | not printed | fdiv rose once at 3.0 GHz (run of 99 s), so the bench stopped with "the divider does not divide at 3.0 GHz" |
| fast and hot | 16 | 16 | 0 | 0.00 | 1.640 | 61.9 | wrong in every period at 3.0 GHz (110 s), 4 of 6 wrong at 3.7 GHz (78 s), 5 wrong at 3.35 GHz (81 s) |

The figures equal those of the runs of 22 December 2026 below. At typical, `make mmd CORNER=typical` on the same netlists (13:15:13 to 13:20:01 UTC) gave the figures of the Results table again (0 errors in 14 periods, fmax 4.20 GHz, 1.351 mW, 12.8 ps). To see where the chain stops, a copy of each case's 3.0 GHz deck was run to 40 ns with cell 1's outputs (c1p, c1n), the converter's output (clk2), cell 2's output (clk3) and fdiv written out (13:12 to 13:20 UTC, schematic, typical from the deck of `make mmd CORNER=typical` at 13:15 UTC). Over 25 to 40 ns:

| node | typical | slow and cold | fast and hot |
|---|---|---|---|
| c1p, single-ended | 0.874 to 1.141 V | 0.949 to 1.100 V | 0.812 to 0.964 V |
| c1p - c1n | 1.5 GHz (23 rising crossings) | 1.5 GHz (22 rising crossings) | 42 rising crossings at a mean period of 0.357 ns, close to the tank's, so cell 1 does not divide |
| clk2 | rail to rail, 23 rising edges | 1.129 to 1.149 V, no edge | rail to rail, 4 rising edges |
| fdiv | 2 rising edges | no edge | 1 rising edge |

At slow and cold cell 1 still divides, but with 0.15 V of swing on each side against 0.27 V at typical, and cml2cmos does not follow it, so cells 2 to 4 never see a clock. At fast and hot neither output of cell 1 reaches vdd, and its output follows the tank instead of dividing, which fits the race on the sine edges of failure 8. bias_cgm's unit current (`make pump CORNER=...`, ibias_ua, 13:11 to 13:18 UTC) is 13.04 uA at slow and cold and 32.29 uA at fast and hot, against 20.29, 22.99 and 19.97 uA at typical, slow and fast. The constant-gm current goes as 1/(mu R^2), so a CML swing, that current times an rppd load, goes as 1/(mu R). The sign-off corners pair wcs resistors with 125 C and the two terms cancel there, while at the crossings they add. The repair is a tail bias referenced to the swing (a supply tap forced across an rppd of the loads' type), which is not in this design.

The runs of 22 December 2026 (19:14 and 19:17 UTC) gave:

| crossing | count_errors | periods_checked | fmax_ok | fmax_ghz | power_mw | bench wall time | result |
|---|---|---|---|---|---|---|---|
| slow and cold | not printed | 0 | not printed | not printed | not printed | 118 s | fdiv rose once at 3.0 GHz, so the bench stopped with an error |
| fast and hot | 16 | 16 | 0 | none | 1.640 | 308 s | wrong in every period at 3.0 GHz, 4 of 6 wrong at 3.7 GHz, wrong at 3.35 GHz |

A candidate fix was tried and is not in the tree. It sets the tail current to (vdd - Vgs) / RBIAS (rppd) instead of copying vbn, so that the swing is a ratio of rppd values times vdd - Vgs (estimated at 0.38 to 0.49 V over every case). It makes the track switches 3 um and the hold switches 5 um wide so that master and slave are never transparent together on a slow sine edge, lowers the clock common mode to 0.68 vdd, and raises the converter's currents by half. In decks of cell 1 and the converter alone it divided by 2 and 3 at 3.7 GHz in all five cases. Its runs in the chain, with the short sequence unless noted:

| candidate run | result |
|---|---|
| RBIAS 39 kOhm, typical, whole bench | no error, fmax 4.2 GHz, 1.45 mW |
| RBIAS 39 kOhm, slow, whole bench | 3.0 and 3.35 GHz right, fdiv stopped after seven edges at 3.7 GHz |
| RBIAS 39 kOhm, fast, whole bench | 3.0 and 3.7 GHz right (4.2 GHz not finished) |
| RBIAS 33 kOhm, slow, 3.7 GHz | right |
| RBIAS 33 kOhm, fast and hot, 3.0 and 3.7 GHz | right |
| RBIAS 33 kOhm, slow and cold, 3.0 and 3.7 GHz | wrong (the count failed at 3.0 GHz, 4 of 9 periods wrong at 3.7 GHz) |

So the hot crossing is mended by the candidate and the cold one is not. The cold crossing still needs a converter that follows the smaller swing at ss and -40 C, and the whole candidate then needs all five cases again.

## Limits

Development decks of cell 1 and the converter alone (not kept in the tree), with 0.4 V amplitude a side, divided by 2 and by 3 from 1 GHz to 5 GHz at the slow corner (the converter stopped above 4.3 GHz). Below about 0.5 GHz the slow sine edges let the master and slave latches race, which the tank never produces. In the chain at the slow corner fdiv stops between 3.7 and 4.2 GHz.

fdiv delay moves by up to fdiv_shift_ps with the swallow pattern. That is deterministic and repeats with P, so the detector sees it as a small ratio-dependent phase offset.

The counts come from noiseless transient runs, so they say nothing about random jitter on fdiv.
