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

The tank reaches the clock pairs through 31 fF cap_cmim couplings. Each gate is biased through 20 kOhm of rppd from vclk, a rppd divider at 2/3 of the supply. The coupling cap and the clock gates form a divider, so the gates see about 0.44 of the tank swing. Every tank node sees the series combination plus 3 fF of wire. This load was measured from the fundamental of the source current in the quadrature bench deck:

| corner | load on each tank node | gate swing / tank swing |
|---|---|---|
| typical | 21.4 fF | 0.44 |
| slow | 22.4 fF | 0.47 |
| fast | 20.4 fF | 0.41 |

Larger clock pairs would match better but load the tank beyond its 25 fF budget, so the clock pairs (12u, six 2u fingers) and the coupling cap are sized together.

Note that the divider has a balanced DC point. The quadrature bench starts the master from one state with `.ic v(xdut.ip)=1.1 v(xdut.in)=0.7`. A typical run without that line also starts dividing within the settling time. A loop bench that has no such line must allow for the start.

## Converters and drivers

Each half has its own quad2cmos converter, with inputs ip/in and qp/qn, followed by an outbuf. outbuf is two inverters, 8u/4u and then 20u/10u, sized to drive the next stage at a fan-out of about 2.5. The first stage is wide because its delay adds straight into the CK-to-DQS skew. The converter is described in its own section below. The feedback divider keeps the cml2cmos cell, which is not used on this path any more.

## Quadrature bench

You run the bench at one corner with `make quadrature CORNER=typical` (or slow, fast), or at all three with `make quadrature-corners`. It writes its deck and log to build/run/quadrature-CORNER/ and prints phase_error_deg, duty_ck_pct and power_mw.

The deck drives clkp and clkn as the tank does. Each node carries a 3.0 GHz sinusoid of 0.8 V peak-to-peak around 0.6 V, in antiphase, through a rppd of about 100 Ohm (w = 4u, l = 1.2u). That is the least swing that the oscillator is sized for (a differential amplitude of 0.8 V at the slow corner). vbn comes from bias_cgm on its own supply. Each output drives the DRAM interface's clock distribution input, modelled as a kit sg13g2_inv_4 with 50 fF of cparasitic wiring. The divider has a supply of its own, and power_mw is its mean current times the supply.

The transient uses trap integration with a 3.33 ps step (100 steps a tank cycle) for 20 ns. The figures are taken from 8 ns on, over 17 strobe edges. With cml2cmos, running on to 26 ns moved the phase by under 0.01 degrees. The step was 1.67 ps (200 a cycle) before 23 December 2026: on four mismatch samples at typical, run with both steps from the same sample headers of `signoff sim ... quadrature --samples 4`, the phase error moved by +0.0020, +0.0009, -0.0011 and -0.0011 degrees (2.2154, 1.4627, -0.1575 and 3.2102 degrees at 1.67 ps) and each run took 6 to 9 s instead of 13 to 17 s. Ending the window at 16 ns instead moved the same samples by +0.03 to +0.07 degrees, so the window was kept. phase_error_deg is the mean delay from each CK rising edge to the next DQS rising edge at vdd/2, as a share of the mean CK period, less 90 degrees. A positive value means that DQS is late. duty_ck_pct is the mean CK high time at vdd/2. The measurement is taffrail/quadrature.py, whose tests are tests/test_quadrature.py (`make test-quadrature`).

The bench takes its models only from $SIGNOFF_HEADER and sets no seed, so the mismatch samples come from the header's _mismatch sections and seed. It instantiates bias_cgm, div2_quad, quad2cmos and outbuf from $SIGNOFF_NETLIST, so its cell list must name all four.

## Results

Schematic (transistor) figures without mismatch, from benches/quadrature.py with the build headers, run on 2026-12-22 at 20:35 UTC with quad2cmos in place:

| corner | phase_error_deg | duty_ck_pct | power_mw | wall time |
|---|---|---|---|---|
| typical | 0.083 | 52.4 | 3.40 | 12 s |
| slow | 0.217 | 51.8 | 3.17 | 12 s |
| fast | 0.023 | 52.4 | 3.99 | 10 s |

The two converters draw 1.74 mA of the 2.83 mA at typical (2.09 mW of 3.40 mW, measured with the converters on a supply of their own in a copy of the deck). The power is inside the 3 to 4 mW that the plan allows, with the fast corner at its top. The figures below, down to the crossings, are from the cml2cmos version of the path and were not rerun.

Earlier figures with cml2cmos, from `make quadrature CORNER=...`:

| corner | phase_error_deg | duty_ck_pct | power_mw | wall time |
|---|---|---|---|---|
| typical | -0.041 | 50.0 | 2.08 | 11 s |
| slow | -0.058 | 53.3 | 1.92 | 13 s |
| fast | -0.062 | 48.2 | 2.27 | 13 s |

The wall times were taken on a shared machine, one ngspice at a time. A mismatch sample takes about as long, so 30 samples at each of three corners take about 18 minutes of one core. The power is under the 3 to 4 mW that the plan allows.

The same bench was run once at the crossings that the specification's ranges allow, by pointing SIGNOFF_HEADER at a header of that process, supply, temperature and passive corner:

| crossing | phase_error_deg | duty_ck_pct | power_mw |
|---|---|---|---|
| ss, 1.14 V, -40 C, passives wcs | -0.110 | 53.7 | 1.51 |
| ff, 1.14 V, 125 C, passives bcs | -0.038 | 49.8 | 2.44 |
| ss, 1.14 V, 125 C, passives bcs | -0.028 | 54.3 | 2.03 |
| ff, 1.26 V, -40 C, passives wcs | -0.082 | 47.3 | 2.03 |

With the drive changed in the deck, the divider divides at half the tank swing (0.4 V peak-to-peak a node) at all three corners and all four crossings, and at 0.3 V peak-to-peak at slow, fast and the fast, hot, 1.14 V crossing. At 0.2 V peak-to-peak it still divides at slow and fails at the fast, hot crossing. At the full swing it divides from 2.7 to 3.3 GHz at slow, fast, slow and cold (2.7 GHz) and fast and hot (3.3 GHz).

## Mismatch

Under signoff the bench runs 30 mismatch samples at each corner, and the specification holds the CK-to-DQS error to 4 degrees at 3 sigma. The figures come from local runs of benches/quadrature.py, with SIGNOFF_HEADER pointed at a copy of the corner's build header that loads the kit's _mismatch sections for MOS, resistors and capacitors and sets `.option seed=N` for seeds 1 to 30. They are schematic figures.

With quad2cmos, run on 2026-12-22 from 20:21 to 20:31 UTC, two runs at a time (about 10 s each, 3.5 minutes a corner):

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

The converter pair and the rest now contribute about equally, so the row needs both halves cut. In quad2cmos the NMOS of the self-biased inverter (MNA) dominates. In the previous version with a 6u MNA, a 5 mV step on its gate moved the phase by 0.63 degrees, against 0.28 degrees for the output PMOS and under 0.06 degrees for any device of the two pairs. Because ab is slewed by MNA alone with a small overdrive, its Vt sets the delay of the edge that becomes the CK and DQS rising edge, and the self-bias loop does not remove that. The next steps are a faster ab edge (a larger swing at a, or a second AC-coupled stage) and, in div2_quad, clock pairs that match better within the tank's 25 fF load budget.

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

quad2cmos takes the divider's CML outputs (0.51 V single-ended swing around 0.93 V at typical) and gives a CMOS clock in phase with inp. Two resistor-loaded NMOS pairs amplify the differential signal, where the slope is twice that of one side. Each output of the second pair is AC-coupled through 150 fF of cap_cmim into an inverter that is biased at its own threshold by about 40 kOhm of rppd from its output. The inverter on the ip side (a to ab) drives the output inverter, and the one on the other side is a matching load for the second pair. Both tails copy vbn (20 uA into the 2u/1u reference).

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbn | in | bias_cgm's NMOS gate |
| inp, inn | in | CML outputs of div2_quad |
| out | out | CMOS clock to outbuf |

| device | size | reason |
|---|---|---|
| MT1, MT2 | 32u/1u, 16 fingers | 320 uA for each pair, 16 units of the reference |
| M1, M2 | 10u/0.26u, 4 fingers | about 2.4 mV of Vt sigma, 0.7 of that of a 0.13u pair of the same width |
| RL1, RL2 | rppd 2u x 11.5u (1.5 kOhm) | fast into the second pair's gates |
| M3, M4 | 8u/0.13u, 4 fingers | its offset is divided by the first pair's gain |
| RL3, RL4 | rppd 2u x 15.4u (2 kOhm) | about 0.57 V swing, as far as the pair stays out of triode |
| CA, CB | cap_cmim 10u x 10u (150 fF) | keeps 0.38 V of swing at a (typical) against the inverter's Miller load |
| RA, RB | rppd 0.5u x 80u (about 40 kOhm) | little feedback at 1.5 GHz. The bias settles with a time constant of about 3 ns |
| MPA, MNA (MPB, MNB) | 8u/0.13u and 10u/0.13u | MNA alone makes the falling edge of ab that becomes the rising output edge, so it is widened for its Vt |
| MPO, MNO | 8u/0.13u and 4u/0.13u | drives outbuf's 8u/4u input at a fan-out of about one |

Junction areas are left to the kit, which computes them from w and ng. The schematic carries estimated wire loads of 2 fF on a, b, ab and bb and 5 fF on out. Each first-pair gate adds load to the CML output it senses. That load was not measured.

In the typical nominal run, a slews at 3.1 V/ns rising and 4.2 V/ns falling, and ab at 9.3 V/ns both ways. The self-bias loop holds the average of ab to the average of a, and the CK duty cycle moves to about 52.4 % because the ab edges are not symmetric.

The bench starts the divider from `.ic` on ip and in, so the coupling caps charge to that state in the operating point. The average of a then rises from 0.45 V at 1 ns to 0.555 V at 8 ns and 0.567 V at 18 ns, so about 12 mV of the settling falls inside the measured window from 8 ns. Both converters settle together (the CK and DQS sides differ by under 1 mV from 4 ns on), so the phase error is hardly affected, but the duty figure is taken before the bias has settled. A shorter RA would settle faster at the cost of more feedback at 1.5 GHz. That trade was not run. The loop bench starts the output divider from a warm run's state, so this start does not apply there.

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
11. With quad2cmos the row is still missed: 5.8, 6.4 and 4.8 degrees at 3 sigma at typical, slow and fast (see Mismatch). This is open. Both the converter and the divider with its drivers must improve.
