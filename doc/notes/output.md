# Output divider and drivers

The output path divides the 3 GHz tank by two in quadrature and drives CK and DQS at 1.5 GHz to the DRAM interface's clock distribution. It is spice/outdiv.spice, which holds one CML divide-by-two (cells/div2_quad.sch), two quad2cmos converters (cells/quad2cmos.sch) and two CMOS drivers (cells/outbuf.sch). CK comes from the master latch and DQS from the slave. The slave copies the master half a tank period later, so DQS rises 90 degrees after CK.

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbn | in | bias_cgm's NMOS gate (20 uA into a 2u/1u unit) |
| clkp, clkn | in | tank nodes, through the divider's own coupling caps |
| ck | out | 1.5 GHz clock, CMOS |
| dqs | out | 1.5 GHz strobe, 90 degrees after ck, CMOS |

## Divider

div2_quad is two CML latches in a loop with one inversion. Each latch has a 300 uA tail copied from vbn (15 fingers of the 2u/1u reference, so the mirror matches by construction), a clock pair, a 4u data pair, an 8u cross-coupled pair and 2 kOhm rppd loads, which gives a 0.6 V single-ended swing below vdd. The cross-coupled pair is twice the data pair so that the loop, left to itself, runs near 1.8 GHz at its output. That keeps its best sensitivity close to the 3 GHz input. The master is transparent while clkp is high and the slave while clkn is high.

The tank reaches the clock pairs through 75 fF cap_cmim couplings (7 um square). Each gate is biased through 20 kOhm of rppd from vclk, a rppd divider at 2/3 of the supply. The coupling cap and the clock gates form a divider, so the gates see about 0.74 of the tank swing. Every tank node sees the series combination plus 3 fF of wire, and the oscillator's band edges hold only while that load stays within 25 fF at every corner. The quadrature bench prints it as tank_load_p_ff and tank_load_n_ff (see Quadrature bench):

| corner | load on each tank node, nominal | largest of 30 mismatch samples | gate swing / tank swing |
|---|---|---|---|
| typical | 23.76 fF | 24.05 fF | 0.74 |
| slow | 24.40 fF | 24.64 fF | 0.76 |
| fast | 22.77 fF | 23.16 fF | 0.72 |

The nominal loads come from the runs of 24 December 2026 at 07:35 UTC and the sample loads from the mismatch runs of 07:29 to 07:35 UTC (see Mismatch). The gate ratios were read from the same deck with the gate node written out (07:35 UTC, schematic).

The clock pairs are 4u/0.26u (two 2u fingers). Their offset shifts the instants at which the master and slave hand over, so in time it goes as the pair's Vt spread over the share of the tank swing at its gates. With the tank's load held at its budget, a small pair behind a large cap does better than a large pair behind a small cap, because the cap then passes more of the swing for the same series load. The 0.26u length keeps the kit's length spread (see Mismatch) small in the pair's offset. For comparison, 12u/0.13u pairs behind 31 fF saw 0.43 of the swing at 21.8 fF, and 8u/0.26u pairs behind the same cap saw 0.39 at 23.0 fF.

Note that the divider has a balanced DC point. The quadrature bench starts the master from one state with `.ic v(xdut.ip)=1.1 v(xdut.in)=0.7`. A typical run without that line also starts dividing within the settling time. A loop bench that has no such line must allow for the start.

## Converters and drivers

Each half has its own quad2cmos converter, with inputs ip/in and qp/qn, followed by an outbuf. outbuf is two inverters. The first has a 16u/0.13u PMOS and a 12u/0.13u NMOS, and the second a 40u/0.26u PMOS and a 10u/0.13u NMOS. MN1 sets the falling edge of mid and MP2 the rising edge of CK, so MN1 is wide for its Vt and MP2 is at twice the minimum length against the length spread. MP1 is as wide as it is to keep the first stage's threshold near mid-rail, which holds CK's duty cycle. The converter is described in its own section below. The feedback divider keeps the cml2cmos cell, which is not used on this path any more.

## Quadrature bench

You run the bench at one corner with `make quadrature CORNER=typical` (or slow, fast), or at all three with `make quadrature-corners`. It writes its deck and log to build/run/quadrature-CORNER/ and prints these figures:

| figure | meaning |
|---|---|
| phase_error_rise_deg | mean delay from each CK rising edge to the next DQS rising edge, as a share of the mean CK period, less 90 degrees |
| phase_error_fall_deg | the same from CK's falling edges to DQS's falling edges |
| phase_error_deg | whichever of the two lies further from zero, with its sign (the quadrature row's figure) |
| duty_ck_pct, duty_dqs_pct | mean high time of CK and of DQS over each cycle's own period |
| power_mw | the divider supply's mean current times its voltage |
| tank_load_p_ff, tank_load_n_ff | capacitive part of each tank node's load at 3 GHz |

Every edge is taken at vdd/2. A positive error means that DQS is late. Data moves on both edges at 3000 MT/s, so the row reads the worse edge. The falling-edge error equals the rising-edge error plus 360 degrees times the difference of the two duty cycles (DQS's less CK's), so a duty mismatch of 1.1 % between the paths costs 4 degrees on the falling edge.

The deck drives clkp and clkn as the tank does. Each node carries a 3.0 GHz sinusoid of 0.8 V peak-to-peak around 0.6 V, in antiphase, through a rppd of about 100 Ohm (w = 4u, l = 1.2u). That is the least swing that the oscillator is sized for (a differential amplitude of 0.8 V at the slow corner). vbn comes from bias_cgm on its own supply. Each output drives the DRAM interface's clock distribution input, modelled as a kit sg13g2_inv_4 with 50 fF of cparasitic wiring. The divider has a supply of its own, and power_mw is its mean current times the supply.

The transient uses trap integration with a 3.33 ps step (100 steps a tank cycle) for 20 ns. The figures are taken from 8 ns on, over 17 strobe edges. With cml2cmos, running on to 26 ns moved the phase by under 0.01 degrees. The step was 1.67 ps (200 a cycle) before 23 December 2026: on four mismatch samples at typical, run with both steps from the same sample headers of `signoff sim ... quadrature --samples 4`, the phase error moved by +0.0020, +0.0009, -0.0011 and -0.0011 degrees (2.2154, 1.4627, -0.1575 and 3.2102 degrees at 1.67 ps) and each run took 6 to 9 s instead of 13 to 17 s. Ending the window at 16 ns instead moved the same samples by +0.03 to +0.07 degrees, so the window was kept. tank_load_p_ff and tank_load_n_ff come from the fundamental of the current that the source drives into the node, over the fundamental of the node voltage, taken over whole tank cycles from 8 ns on. They include an estimated 0.3 fF of the source resistor's own capacitance. Read this way, the second attempt's divider loaded each node with 21.8 fF at typical, where the hand measurement in the earlier notes gave 21.4 fF. The measurement is taffrail/quadrature.py, whose tests are tests/test_quadrature.py (`make test-quadrature`). Before 25 December 2026 the bench paired rising edges only, and every figure below from an earlier run is a rising-edge figure.

The bench takes its models only from $SIGNOFF_HEADER and sets no seed, so the mismatch samples come from the header's _mismatch sections and seed. It instantiates bias_cgm, div2_quad, quad2cmos and outbuf from $SIGNOFF_NETLIST, so its cell list must name all four.

## Results

Schematic (transistor) figures without mismatch on both edges, from `make quadrature CORNER=...` at commit c8901e2 on 25 December 2026 from 13:04:26 to 13:04:50 UTC, with the sizes of the third attempt (see Mismatch):

| corner | phase_error_rise_deg | phase_error_fall_deg | phase_error_deg | duty_ck_pct | duty_dqs_pct | power_mw | tank_load_p_ff | wall time |
|---|---|---|---|---|---|---|---|---|
| typical | -0.088 | -0.148 | -0.148 | 57.41 | 57.39 | 4.49 | 23.76 | 5 s |
| slow | -0.029 | -0.233 | -0.233 | 58.82 | 58.76 | 3.97 | 24.40 | 4 s |
| fast | -0.097 | -0.164 | -0.164 | 57.40 | 57.38 | 5.38 | 22.77 | 4 s |

Without mismatch the falling edges sit within a quarter of a degree, and both paths run at the same duty cycle. The rising-edge figures, the duty cycle, the power and the load equal those of the rising-edge run of 24 December 2026 at 07:35 UTC below, which was made with the same sizes:

| corner | phase_error_deg (rising edges) | duty_ck_pct | power_mw | tank_load_p_ff | wall time |
|---|---|---|---|---|---|
| typical | -0.088 | 57.4 | 4.49 | 23.76 | 5 s |
| slow | -0.029 | 58.8 | 3.97 | 24.40 | 5 s |
| fast | -0.097 | 57.4 | 5.38 | 22.77 | 5 s |

The path now draws 4.49 mW at typical, about 12 % over the 4 mW that the plan allows it, and 5.38 mW at fast. The larger inverters in the converter draw more current while they sit at their threshold. The whole-loop benches (cycles, loop, settle and model) include this path and were not rerun with it, so the power row's 8.75 mW predates it.

With the drive changed in a copy of the deck (07:35 UTC), the divider divides at half the tank swing (0.4 V peak-to-peak a node) at all three corners. At 0.3 V peak-to-peak it divides at typical and fast but not at slow, where the second attempt's divider still divided. At the full swing it divides at 2.7 and 3.3 GHz at slow and fast. The third attempt at the crossings is under Crossings below.

The second attempt (12u/0.13u clock pairs behind 31 fF, the older quad2cmos and outbuf) gave these figures on 2026-12-22 at 20:35 UTC:

| corner | phase_error_deg | duty_ck_pct | power_mw | wall time |
|---|---|---|---|---|
| typical | 0.083 | 52.4 | 3.40 | 12 s |
| slow | 0.217 | 51.8 | 3.17 | 12 s |
| fast | 0.023 | 52.4 | 3.99 | 10 s |

Its two converters drew 1.74 mA of the 2.83 mA at typical (2.09 mW of 3.40 mW, measured with the converters on a supply of their own in a copy of the deck). The figures below, down to the crossings, are from the cml2cmos version of the path and were not rerun.

Earlier figures with cml2cmos, from `make quadrature CORNER=...`:

| corner | phase_error_deg | duty_ck_pct | power_mw | wall time |
|---|---|---|---|---|
| typical | -0.041 | 50.0 | 2.08 | 11 s |
| slow | -0.058 | 53.3 | 1.92 | 13 s |
| fast | -0.062 | 48.2 | 2.27 | 13 s |

The wall times were taken on a shared machine, one ngspice at a time. A mismatch sample takes about as long, so 30 samples at each of three corners take about 18 minutes of one core. The power is under the 3 to 4 mW that the plan allows.

The same bench was run once with cml2cmos at the crossings that the specification's ranges allow, by pointing SIGNOFF_HEADER at a header of that process, supply, temperature and passive corner:

| crossing | phase_error_deg | duty_ck_pct | power_mw |
|---|---|---|---|
| ss, 1.14 V, -40 C, passives wcs | -0.110 | 53.7 | 1.51 |
| ff, 1.14 V, 125 C, passives bcs | -0.038 | 49.8 | 2.44 |
| ss, 1.14 V, 125 C, passives bcs | -0.028 | 54.3 | 2.03 |
| ff, 1.26 V, -40 C, passives wcs | -0.082 | 47.3 | 2.03 |

With the drive changed in the deck, the divider divides at half the tank swing (0.4 V peak-to-peak a node) at all three corners and all four crossings, and at 0.3 V peak-to-peak at slow, fast and the fast, hot, 1.14 V crossing. At 0.2 V peak-to-peak it still divides at slow and fails at the fast, hot crossing. At the full swing it divides from 2.7 to 3.3 GHz at slow, fast, slow and cold (2.7 GHz) and fast and hot (3.3 GHz).

## Crossings

The crossings pair the slow process with cold and the fast process with heat, at the low supply. You run the bench nominal at both with `make quadrature-crossings`, which takes its headers from mk/pump.mk (slow and cold: ss, wcs, 1.14 V, -40 C; fast and hot: ff, bcs, 1.14 V, 125 C), runs the second even when the first fails, and then fails. Runs of 25 December 2026 at 13:04:41 and 13:04:45 UTC at commit c8901e2 (`make quadrature CORNER=slow_cold`, `fast_hot_low`), schematic:

| crossing | phase_error_rise_deg | phase_error_fall_deg | duty_ck_pct | duty_dqs_pct | power_mw | result |
|---|---|---|---|---|---|---|
| slow and cold | none | none | none | none | not printed | no CK or DQS edge after 8 ns, so the bench stops with "the clock has 0 rising edges after 8e-09 s, and 9 are needed" |
| fast and hot | -0.138 | -0.321 | 55.79 | 55.75 | 5.40 | works, tank load 23.76 fF |

At slow and cold the divider still divides at 1.5 GHz, but the converters no longer drive their outputs across outbuf's threshold. CK and DQS make three rising edges before 6 ns and then stay between 1.12 and 1.15 V. A copy of the bench's deck that also writes the inner nodes of the CK half was run at each case (13:11 UTC, schematic). From 8 ns on, these are the ranges of each node:

| node | typical | slow and cold | fast and hot |
|---|---|---|---|
| ip, divider output | 0.681 to 1.176 V | 0.795 to 1.132 V | 0.594 to 1.047 V |
| yp, second pair's output | 0.692 to 1.068 V | 0.793 to 1.052 V | 0.462 to 0.929 V |
| a | 0.331 to 0.611 V | 0.383 to 0.589 V | 0.262 to 0.596 V |
| ab | 0.142 to 0.836 V | 0.315 to 0.666 V | 0.090 to 0.859 V |
| ck_cmos, converter output | -0.006 to 1.246 V | 0.427 to 1.176 V | -0.006 to 1.179 V |
| CK | -0.084 to 1.349 V | 1.116 to 1.154 V | -0.063 to 1.270 V |

ip - in crosses zero 18 times in the 12 ns from 8 ns on in all three, so the divider runs at 1.5 GHz. At slow and cold each stage's swing shrinks (ip 0.34 V against 0.50 V at typical, ab 0.35 V against 0.69 V), and ck_cmos falls only to 0.43 V.

Every tail in div2_quad and quad2cmos copies vbn from bias_cgm. The pump bench prints bias_cgm's unit current as ibias_ua (the 2u/1u NMOS load with its drain at 0.6 V, `make pump CORNER=...`, 25 December 2026 from 13:11 to 13:18 UTC, schematic):

| case | ibias_ua | ibias_p_ua |
|---|---|---|
| typical | 20.29 | 19.61 |
| slow | 22.99 | 22.78 |
| fast | 19.97 | 18.90 |
| slow and cold | 13.04 | 12.52 |
| fast and hot | 32.29 | 31.64 |

A constant-gm current goes as 1/(mu R^2) and a CML swing as 1/(mu R). The sign-off corners pair wcs resistors with 125 C, so the two terms cancel there, and at the crossings they add. The same bias stops the feedback divider at both crossings (doc/notes/divider.md, Crossings). The repair is a tail bias referenced to the swing (a supply tap forced across an rppd of the loads' type) for div2_quad and quad2cmos as for div23_cml and cml2cmos. It is not in this design.

## Mismatch

Under signoff the bench runs 30 mismatch samples at each corner, and the specification holds the CK-to-DQS error within 4 degrees at 3 sigma about the mean, so the figure is the mean plus or minus 3 sigma, whichever is further from zero. Read on both edges, the row is missed at every corner after the third attempt (5.61, 7.85 and 4.89 degrees at typical, slow and fast). The third attempt had met it on rising edges alone, with 0.26 degrees to spare at slow, but only on the seeds that CI draws.

### Both edges

signoff ran the bench on both edges with CI's seeds (1 to 30 at each corner) on 25 December 2026 from 13:04:50 to 13:07:16 UTC, with `signoff sim signoff/taffrail.toml quadrature --corner typical,slow,fast --samples 30 -j 3 --out build/run/signoff-quadrature` at commit c8901e2, on the schematic of bias_cgm, div2_quad, cml2cmos, outbuf and quad2cmos. It reported the row missed at slow with -7.85 degrees. The statistics of each edge below were taken from each sample's printed figures with the bench's own spread function (taffrail/quadrature.py):

| corner | edge | mean | sigma | figure (3 sigma about the mean) | samples outside 4 degrees | furthest samples (seed, degrees) |
|---|---|---|---|---|---|---|
| typical | rising | -0.23 | 1.02 | -3.29 | 0 | 23 (-2.32), 1 (-2.29), 4 (+1.77) |
| typical | falling | -0.11 | 1.65 | -5.06 | 0 | 19 (-3.64), 21 (-2.92), 17 (+2.84) |
| typical | worse edge (the row) | -0.22 | 1.79 | -5.61 | 0 | as falling |
| slow | rising | -0.28 | 1.15 | -3.74 | 0 | 1 (-2.73), 23 (-2.30), 20 (-1.93) |
| slow | falling | -0.19 | 2.40 | -7.40 | 3 | 19 (-5.99), 21 (-4.32), 17 (+4.31) |
| slow | worse edge (the row) | -0.39 | 2.49 | -7.85 | 3 | as falling |
| fast | rising | -0.16 | 0.93 | -2.95 | 0 | 23 (-2.04), 1 (-1.98), 4 (+1.86) |
| fast | falling | -0.13 | 1.42 | -4.38 | 0 | 19 (-3.02), 17 (+2.58), 21 (-2.50) |
| fast | worse edge (the row) | -0.20 | 1.56 | -4.89 | 0 | as falling |

| corner | duty_ck_pct, mean and sigma | duty_dqs_pct, mean and sigma | power_mw, mean |
|---|---|---|---|
| typical | 57.38, 0.28 | 57.42, 0.33 | 4.50 |
| slow | 58.76, 0.55 | 58.79, 0.59 | 3.97 |
| fast | 57.38, 0.23 | 57.39, 0.29 | 5.38 |

The rising-edge figures equal the third attempt's signoff run below. Each path's duty cycle scatters on its own, and the falling-edge error carries the difference. The falling edges are also set by devices at the minimum length (outbuf MN2 10u/0.13u and MP1 16u/0.13u, quad2cmos MNO 20u/0.13u), which the third attempt left alone.

### Second seed set and 100 samples

You run these at slow with `make quadrature-seeds-second` (seeds 20001 to 20030) and `make quadrature-seeds-hundred` (seeds 30001 to 30100), or both with `make quadrature-seeds`. scripts/quadrature_seeds.py runs the bench once for each seed, three at a time, with the corner's header turned into a mismatch header (every MOS, resistor, capacitor and HBT section swapped for its _mismatch section, and `.option seed=N`). It writes build/run/quadrature-seeds-*/samples.csv and prints each figure's spread and furthest samples, and it fails when any sample fails. On seeds 1 to 3 at slow it gave the same figures as signoff's samples 1 to 3, to the fourth decimal (13:11 UTC).

Runs of 25 December 2026 at commit c8901e2, schematic, every sample ran: seeds 20001 to 20030 from 13:07:16 to 13:08:02 UTC and seeds 30001 to 30100 from 13:08:20 to 13:11:01 UTC, about 5 s a sample:

| seeds | edge | samples | mean | sigma | figure (3 sigma about the mean) | samples outside 4 degrees | furthest samples (seed, degrees) |
|---|---|---|---|---|---|---|---|
| 20001 to 20030 | rising | 30 | -0.07 | 1.45 | -4.43 | 1 | 20027 (+4.53), 20015 (+2.70), 20019 (-2.32) |
| 20001 to 20030 | falling | 30 | -0.50 | 2.88 | -9.14 | 4 | 20027 (+6.67), 20030 (-5.68), 20019 (-5.39) |
| 20001 to 20030 | worse edge | 30 | -0.46 | 2.98 | -9.39 | 4 | as falling |
| 30001 to 30100 | rising | 100 | -0.10 | 1.11 | -3.43 | 0 | 30027 (+3.57), 30061 (-2.52), 30064 (-2.22) |
| 30001 to 30100 | falling | 100 | -0.35 | 2.20 | -6.95 | 9 | 30038 (-6.24), 30036 (-6.14), 30023 (-4.93) |
| 30001 to 30100 | worse edge | 100 | -0.44 | 2.30 | -7.34 | 9 | as falling |

| seeds | duty_ck_pct, mean and sigma | duty_dqs_pct, mean and sigma | highest duty_ck_pct and duty_dqs_pct |
|---|---|---|---|
| 20001 to 20030 | 58.91, 0.57 | 58.79, 0.59 | 59.96 (20022), 60.35 (20006) |
| 30001 to 30100 | 58.95, 0.69 | 58.88, 0.68 | 61.62 (30036), 61.25 (30096) |

The rising edge alone meets the row on CI's seeds (3.74) and on the 100 samples (3.43) but not on the second set (4.43, seed 20027 outside). From 100 samples the 95 % interval on sigma runs from about 0.88 to 1.16 times the estimate, so the rising edge's upper end at slow is about 1.29 degrees, or 3.97 degrees at 3 sigma with the mean. The rising edge is therefore not called met. The falling edge misses on every set (7.40, 9.14 and 6.95 degrees). Over the 130 samples outside CI the difference between the two paths' duty cycles has a sigma of 0.64 %, which is 2.29 degrees on the falling edge by itself.


The kit's mismatch model draws, for every MOS instance, a threshold shift of 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over the root of the area, and also a length spread of 2 nm and a width spread of 4 nm that do not shrink with area. The length spread is drawn once for an instance, whatever its number of fingers. At 0.13 um it moves a PMOS's drain current by 2.1 % and an NMOS's by 0.25 % (one sigma, at full gate drive, 24 December 2026 at typical). For a PMOS this acts like 10 mV of threshold at 0.13 um and about 3 mV at 0.26 um, where the current moves by 0.63 %. In the second attempt, the output PMOS of quad2cmos (8u/0.13u) and outbuf's MP2 (20u/0.13u) got most of their share from it. Devices were never split into repeated instances to average this spread, because the fingers of one drawn device need not vary independently.

### Third attempt

Every device that sets the CK and DQS rising edges was moved to twice the minimum length or widened:

| cell | device | second attempt | third attempt |
|---|---|---|---|
| div2_quad | clock pairs MCKM1, MCKM2, MCKS1, MCKS2 | 12u/0.13u behind 31 fF | 4u/0.26u behind 75 fF |
| quad2cmos | second pair M3, M4 | 8u/0.13u | 8u/0.26u |
| quad2cmos | coupling cap CA | 150 fF | 300 fF |
| quad2cmos | bias resistor RA | about 40 kOhm | about 20 kOhm |
| quad2cmos | inverter MPA, MNA | 8u/0.13u, 10u/0.13u | 16u/0.26u, 20u/0.26u |
| quad2cmos | output inverter MPO, MNO | 8u/0.13u, 4u/0.13u | 26u/0.35u, 20u/0.13u |
| quad2cmos | inverter on yn (MPB, MNB, CB, RB) | a matching load | removed |
| outbuf | MP1, MN1 | 8u/0.13u, 4u/0.13u | 16u/0.13u, 12u/0.13u |
| outbuf | MP2 | 20u/0.13u | 40u/0.26u |

signoff ran the bench with 30 samples at each corner (`signoff sim signoff/taffrail.toml quadrature --corner C --samples 30 -j 2`, commit 8b0e0ea, 24 December 2026, typical 07:30 to 07:31, slow 07:31 to 07:33 and fast 07:33 to 07:35 UTC, schematic). The bench then read rising edges only, so "met" below is a rising-edge status:

| corner | mean | sigma | figure (3 sigma about the mean) | status | duty_ck_pct, mean and sigma | power_mw, mean |
|---|---|---|---|---|---|---|
| typical | -0.23 | 1.02 | 3.29 | met | 57.4, 0.28 | 4.50 |
| slow | -0.28 | 1.15 | 3.74 | met | 58.8, 0.55 | 3.97 |
| fast | -0.16 | 0.93 | 2.95 | met | 57.4, 0.23 | 5.38 |

With MPO at 20u/0.26u (commit 83183d6, 07:08 to 07:13 UTC) the same runs gave 3.93, 4.18 and 3.35 degrees, so slow missed. MPO then had the largest share at slow (see the table below), and at 0.35u its length spread moves its current by 0.48 % instead of 0.63 %.

The shares at typical come from copies of the deck in which mm_ok=0 holds every device outside one group at nominal, with the same headers and seeds 1 to 30 (07:36 to 07:40 UTC, commit 8b0e0ea). The same scripts with every group on gave the signoff figures exactly at the earlier commit. Each split draws its own values, so the splits are separate estimates, and their root sum of squares (1.09) falls within the scatter of 30 samples of the full run's 1.02:

| mismatch left on | samples | mean | sigma (degrees) |
|---|---|---|---|
| both quad2cmos converters | 30 | -0.02 | 0.83 |
| div2_quad and both outbufs | 30 | -0.20 | 0.70 |
| bias_cgm | 30 | -0.09 | 0.02 |
| everything (signoff run) | 30 | -0.23 | 1.02 |

To size the devices, each MOS on the CK side was moved in turn by 5 mV of threshold (a source in series with its gate) and by 4 nm of length, in copies of the deck, and each step was scaled to one sigma of the kit's model. This linear estimate leaves out the mobility term and the passives (a split with only the passives' mismatch on gave 0.10 degrees sigma at typical for the second attempt's path, 24 December 2026 at 06:00 UTC). Run on the final sizes (07:40 to 07:46 UTC), it gives 0.49 degrees for the divider and 0.59 degrees for each converter and outbuf at typical, 0.97 degrees in all against the 1.02 of the Monte Carlo. At slow it gives 0.46 and 0.72, 1.11 degrees in all against 1.15. With MPO at 20u/0.26u the same estimate gave 1.04 at typical and 1.15 at slow, so it moved less than the Monte Carlo did (1.30 and 1.36 then). Part of that improvement is probably the scatter of 30 samples. The largest terms (degrees, one sigma, per device):

| device | typical | slow | what sets it |
|---|---|---|---|
| quad2cmos MPO | 0.31 | 0.38 | length spread, against the ab fall of 3.4 V/ns (0.37 and 0.43 at 20u/0.26u) |
| quad2cmos MNA | 0.29 | 0.33 | threshold, which sets how fast a small swing at a pulls ab down |
| outbuf MN1 | 0.20 | 0.28 | threshold |
| outbuf MP2 | 0.19 | 0.25 | length spread |
| div2_quad MCKM2, MCKS2 | 0.24 | 0.19 | threshold, against the clock's slope at the gates |
| outbuf MP1 | 0.17 | 0.17 | length spread, through the first stage's threshold |
| quad2cmos MNO | 0.15 | 0.22 | threshold and length |
| quad2cmos MPA | 0.16 | 0.09 | length spread, through the inverter's threshold |
| div2_quad MCKM1, MCKS1 | 0.16 | 0.13 | threshold |
| div2_quad data pairs | 0.09 to 0.16 | 0.04 to 0.24 | threshold |

The yp node limits what the converter can do. It carries 0.38 V peak-to-peak at 1.9 to 2.2 V/ns at typical, because the inverter's Miller load through CA loads it, while the unloaded yn swings 0.64 V at 7 V/ns. a then moves only 0.28 V peak-to-peak at 1.7 to 1.8 V/ns, and ab swings from 0.14 to 0.83 V at 2.8 V/ns rising and 3.4 V/ns falling (nominal run of 07:50 UTC). Every threshold after that turns into time at those slopes, and the self-bias loop cancels only part of the inverter's own offset. A larger CA (17u or 20u square) or a stronger second pair (480 uA into 1.33 kOhm) moved the slopes at a by 20 % or less and did not lower the linear estimate. Making the rest of the path faster at the same length costs power that the path no longer has.

Slow keeps the least margin, and 30 samples estimate sigma only to about 13 %. If more margin is needed, the next steps are a duty-cycle correction on each converter, whose slow integrator can use large devices and which removes the threshold terms (MNA, MPA, MT2, MNO and the first outbuf stage), and a converter input stage that drives a without loading yp. Both must settle within the bench's 8 ns or the bench must start from a warm state.

### Second attempt

With quad2cmos, run on 2026-12-22 from 20:21 to 20:31 UTC, two runs at a time (about 10 s each, 3.5 minutes a corner), from local runs of benches/quadrature.py with SIGNOFF_HEADER pointed at a copy of the corner's build header that loads the kit's _mismatch sections and sets `.option seed=N` for seeds 1 to 30:

| corner | samples | mean | sigma | 3 sigma about the mean | duty_ck_pct, mean and sigma | power_mw |
|---|---|---|---|---|---|---|
| typical | 30 | 0.59 | 1.73 | 5.76 | 52.4, 0.27 | 3.41 |
| slow | 30 | 0.83 | 1.86 | 6.40 | 51.8, 0.28 | 3.17 |
| fast | 30 | 0.46 | 1.44 | 4.78 | 52.4, 0.27 | 4.00 |

The row is still not met, although the error is about a third of what it was with cml2cmos. To find the shares at typical, mismatch was turned off in groups of devices (mm_ok=0 on their instances in a copy of the netlist), with seeds 1 to 16 (20:31 UTC):

| mismatch left on | samples | sigma (degrees) |
|---|---|---|
| quad2cmos alone | 16 | 1.04 |
| div2_quad, outbuf and bias_cgm | 16 | 0.93 |

The converter pair and the rest contributed about equally, so the row needed both halves cut. In quad2cmos the NMOS of the self-biased inverter (MNA) dominates. In the previous version with a 6u MNA, a 5 mV step on its gate moved the phase by 0.63 degrees, against 0.28 degrees for the output PMOS and under 0.06 degrees for any device of the two pairs. Because ab is slewed by MNA alone with a small overdrive, its Vt sets the delay of the edge that becomes the CK and DQS rising edge, and the self-bias loop does not remove that. ### First attempt

The cml2cmos figures that led to the new converter are kept below. They were taken with the same method:

| corner | samples | mean | sigma | mean + 3 sigma | duty_ck_pct, mean and sigma |
|---|---|---|---|---|---|
| typical | 30 | -0.15 | 4.22 | 12.8 | 49.8, 2.1 |
| slow | 10 | 3.42 | 3.92 | 15.2 | 54.2, 2.2 |
| fast | 10 | 3.19 | 4.13 | 15.6 | 48.1, 2.0 |

| mismatch left on | samples | sigma (degrees) |
|---|---|---|
| cml2cmos alone | 8 | 4.3 |
| cml2cmos followers and their sinks | 6 | 1.9 |
| cml2cmos PMOS pair and tail | 6 | 2.3 |
| cml2cmos NMOS mirror | 6 | 3.3 |
| everything but cml2cmos | 12 | 1.20 (3.63 at 3 sigma) |
| div2_quad clock pairs alone | 8 | 0.81 |
| div2_quad latches, loads and tails alone | 8 | 0.55 |
| outbuf alone | 8 | 0.53 |

The cml2cmos delay was about 240 ps. Its single-ended mirror node x was slewed by an 80 uA tail, so an offset there or at the first inverter became a large time shift.

## Converter (quad2cmos)

quad2cmos takes the divider's CML outputs (0.50 V single-ended swing around 0.94 V at typical) and gives a CMOS clock in phase with inp. Two resistor-loaded NMOS pairs amplify the differential signal, where the slope is twice that of one side. The second pair's yp output is AC-coupled through 300 fF of cap_cmim into an inverter that is biased at its own threshold by about 20 kOhm of rppd from its output. That inverter (a to ab) drives the output inverter. yn carries only its wire, because the second pair's offset does not depend on how yn is loaded. Both tails copy vbn (20 uA into the 2u/1u reference).

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbn | in | bias_cgm's NMOS gate |
| inp, inn | in | CML outputs of div2_quad |
| out | out | CMOS clock to outbuf |

| device | size | reason |
|---|---|---|
| MT1, MT2 | 32u/1u, 16 fingers | 320 uA for each pair, 16 units of the reference |
| M1, M2 | 10u/0.26u, 4 fingers | about 2.4 mV of Vt sigma, and the length spread kept small |
| RL1, RL2 | rppd 2u x 11.5u (1.5 kOhm) | fast into the second pair's gates |
| M3, M4 | 8u/0.26u, 4 fingers | twice the minimum length, and the offset is divided by the first pair's gain |
| RL3, RL4 | rppd 2u x 15.4u (2 kOhm) | about 0.64 V of swing where unloaded, as far as the pair stays out of triode |
| CA | cap_cmim 14u x 14u (300 fF) | the inverter's gate and Miller load are about four times those of the second attempt |
| RA | rppd 0.5u x 40u (about 20 kOhm) | a settles before the measured window at every corner, with little feedback at 1.5 GHz |
| MPA, MNA | 16u/0.26u and 20u/0.26u | MNA's threshold sets the falling edge of ab, 1.7 mV sigma. MPA is long against the PMOS length spread, which moves the inverter's threshold |
| MPO, MNO | 26u/0.35u and 20u/0.13u | MPO makes the rising edge of out against a slow ab fall, and at 0.35u its length spread moves its current by 0.48 % instead of 2.1 % at 0.13u. MNO is wide so that out's threshold sits near the centre of ab, which holds CK's duty cycle |

Junction areas are left to the kit, which computes them from w and ng. The schematic carries estimated wire loads of 2 fF on a and ab and 5 fF on out. Each first-pair gate adds load to the CML output it senses. That load was not measured.

In the typical nominal run, a swings 0.28 V peak-to-peak at about 1.7 V/ns, and ab swings from 0.14 to 0.83 V at 2.8 V/ns rising and 3.4 V/ns falling, so ab no longer reaches the rails and out squares it. The self-bias loop holds the average of ab to the average of a (0.48 V), below mid-rail, so CK's duty cycle is 57.4 %, against 52.4 % in the second attempt. No row limits it, but a DRAM clock's duty cycle matters, so this is noted as a regression.

The bench starts the divider from `.ic` on ip and in, so CA charges to that state in the operating point, and a must settle when the divider starts. With the 20 kOhm RA the CK-to-DQS phase of single edges is within 0.03 degrees of its final value by 6.2 ns at typical and 7.4 ns at fast. At slow the first edges come at 5.0 ns, and the phase is 0.21 degrees off its final value at 8.3 ns and within 0.03 degrees from 10.3 ns, which moves the slow figure by about 0.08 degrees (runs of 07:35 UTC). The loop bench starts the output divider from a warm run's state, so this start does not apply there.

## Design failures

1. The first divider had a tail source under the clock pair, 22 fF coupling caps, 4u clock devices and 1.2 kOhm loads. The tail node fell to 0.1 V, out of saturation, and at 0.4 V peak-to-peak a node (then the bench's drive) the outputs stayed at the balanced point. With 12u clock pairs and 2 kOhm loads the divider divides at that drive, which is now the half-swing check.
2. A variant with the clock devices as the tails (no current source, gates biased from a replica) held no state at slow with 4u latch pairs. With 6u pairs it ran as a ring near 1.25 GHz at the output instead of dividing. It was dropped.
3. The first bench drove 0.8 V peak-to-peak differential (0.4 V a node). The oscillator is sized for a differential amplitude of at least 0.8 V, so the bench now drives 0.8 V peak-to-peak a node and the divider is checked at half of that.
4. A 600 uA version with 1 kOhm loads, 16u clock pairs and 47 fF couplings loaded each tank node with 29 fF, over its 25 fF budget. It also stopped dividing at half the tank swing at slow and fast, and its faster edges did not reduce the skew under mismatch. The tails went back to 300 uA, the coupling caps to 31 fF and the clock pairs to 12u (about 21 fF).
5. The first outbuf (3u/1.5u, then 9u/4.5u) added about 0.7 degrees rms of skew under mismatch in 8 samples. It was widened to 8u/4u and 20u/10u.
6. At the fast, hot, 1.14 V crossing the divider failed at 0.6 V peak-to-peak a node. With 4u cross-coupled pairs the loop free-ran near 3 GHz at its output, twice the wanted rate, so 3 GHz was far from its best sensitivity. Doubling the cross-coupled pairs to 8u brought the free-running rate to about 1.8 GHz, and the divider now divides at 0.3 V peak-to-peak there.
7. The CK-to-DQS error under mismatch missed its row by a factor of four because of cml2cmos. It was replaced by quad2cmos on this path only, because cml2cmos also serves the feedback divider.
8. The first quad2cmos was a pair of AC-coupled self-biased inverters on ip and in, with a weak cross-coupled pair between their outputs and no preamplifier. The inverters saw about 0.37 V of swing and switched over about 200 ps, and the converter pair alone gave 3.5 degrees sigma in 16 samples at typical. The inverters' own devices gave 1.9 degrees, and the cross-coupled pair and output inverter the rest, because the pair fought each edge. It was dropped, and an NMOS pair with rppd loads now comes first.
9. With one pair (160 uA, 3 kOhm loads) ahead of 4u/2u self-biased inverters, the converter pair alone gave 2.3 degrees sigma. The pair itself gave 0.33 degrees. The rest came from the inverters and the output inverter, whose inputs slewed at 4 to 8 V/ns. A self-bias loop with a saturated output holds only the average of the output to that of the input. It therefore shrinks the inverter's offset by an estimated factor of 2.5 instead of cancelling it, and it turns edge asymmetry into a time shift. Larger tails, a second pair and wider inverters raised the slew rate. Widening the output inverter to 16u/8u made the error worse, because it slowed ab.
10. A longer inverter NMOS (4u/0.26u) gave 1.56 degrees against 0.84 degrees for 6u/0.13u in 10 samples, because the slower edge outweighed the better Vt matching. The final cell uses 10u/0.13u.
11. With quad2cmos the row was still missed: 5.8, 6.4 and 4.8 degrees at 3 sigma at typical, slow and fast. The kit's length spread, which does not shrink with area, made every 0.13u PMOS on the rising-edge path act like 10 mV of threshold. The third attempt moved those devices to 0.26u or widened them (see Mismatch).
12. The third attempt's first divider had 8u/0.26u clock pairs behind the 31 fF caps. Their gates saw only 0.39 of the tank swing at 23.0 fF, so their terms fell only from 0.37 to 0.30 degrees. Smaller 4u/0.26u pairs behind 75 fF see 0.74 of the swing.
13. With CA at 300 fF and RA at 40 kOhm, a settled so slowly from the bench's start that the slow window held about 1 degree of drift (nominal 0.98 degrees, settling to -0.07). The drift is common to every sample, so it probably hid part of the mismatch too, and that version's typical figure (3.26 degrees in a local 30-sample run, with a smaller MNO and MP1) read low. RA was halved.
14. 4u/0.26u data pairs in div2_quad cut the divider's output swing at slow from 0.37 to 0.28 V peak-to-peak, with 0.5 V/ns edges. 6u/0.13u data pairs together with a 24u/0.2u MP1 raised sigma to 1.36 degrees at typical and 1.58 at slow. Both went back to 4u/0.13u.
15. A 16u/0.26u MP1 in outbuf loaded out four times as much and raised the linear estimate of each converter and outbuf from 0.60 to 0.65 degrees. MP1 stays at 0.13u.
16. Dropping quad2cmos's output inverter (a taken from yn, ab straight into outbuf) slowed the edge into MN1, whose term rose to 0.50 degrees. Dropping outbuf's first stage instead gave 3.60 degrees at typical and 4.42 at slow, with 52.8 % duty and 4.07 mW. It was not kept, because slow is the corner that misses.
17. Widening MN1 and lengthening MP2 pushed CK's duty cycle to 64 to 67 %, because ab is centred at 0.48 V, below the later thresholds. A 20u MNO and a 16u MP1 brought it back to 55.7 %, and the longer MPO of item 19 moved it to 57.4 %.
18. A source follower from the first pair into CA, in place of the second pair, fell at only 1.8 V/ns because its sink limited it, and gave a 1.2-degree systematic error. It was dropped.
19. With MPO at 20u/0.26u the third attempt still missed at slow (3.93, 4.18 and 3.35 degrees at typical, slow and fast), because MPO's length spread, against ab's slow fall, was the largest term there. MPO went to 26u/0.35u, which gives 3.29, 3.74 and 2.95 degrees. At 34u/0.5u ab and out lost their balance at slow, CK's duty cycle rose to 81 % and the clock period varied by more than 10 %.
20. CK's duty cycle is 57.4 % at typical and 58.8 % at slow, against 52.4 and 51.8 % in the second attempt (see Converter). This is open.
21. The third attempt met the row on rising edges only, because the bench paired rising edges alone. On both edges the row misses at every corner (5.61, 7.85 and 4.89 degrees at typical, slow and fast, see Both edges). Each path's duty cycle scatters on its own, and the falling edges come from minimum-length devices (outbuf MN2 and MP1, quad2cmos MNO). The bench now reads both edges. The repair, twice the minimum length on the falling-edge devices and a duty correction in each path, is not in this design, so the row stays missed.
22. The third attempt's last change (MPO to 26u/0.35u) was chosen against the seeds that CI draws. On seeds 20001 to 20030 the rising edge gives 4.43 degrees at slow (see Second seed set and 100 samples). A size is now judged on a second seed set and on 100 samples before the row is called met.
23. At the slow and cold crossing CK and DQS stop after three edges, because bias_cgm's unit current falls to 13 uA there and every swing in the path shrinks with it (see Crossings). The repair, a swing-referenced tail bias, is not in this design.
