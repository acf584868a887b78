# Oscillator

The oscillator is a complementary cross-coupled LC oscillator at 3.0 GHz. An NMOS pair and a PMOS pair share the tank, and the PMOS pair's sources are fed from a PMOS tail source (vco_tail). The tank holds the coil, two inversion-mode PMOS varactors and a 3-bit switched cap_cmim bank. spice/vco.spice ties the three parts together:

```
.subckt vco vdd vss vbn settle vctrl band0 band1 band2 outp outn
```

The coil is the project's differential pi model in spice/coil.spice, because the kit has no inductor model. It stays outside the drawn core (cells/vco_core.sch). The series resistance sets Q = 10 at 3 GHz and 25 C and follows the top metal's temperature coefficient (tc1 = 0.37 %/K, referred to 25 C). Each port has an oxide capacitance of 40 fF into 400 Ohm and 15 fF of substrate. Those branches are estimates, and they bring the whole model's Q at 3 GHz to 9.4 at 25 C, 7.0 at 125 C and 12.3 at -40 C (2.35 nH, ngspice ac).

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbn | in | bias_cgm NMOS gate (20 uA in 2u/1u) |
| settle | in | CMOS; high closes the tail filter's fast-settle switch |
| vctrl | in | control voltage, 0.3 to 0.8 V; frequency falls as it rises |
| band0, band1, band2 | in | CMOS bank code, band0 the LSB |
| outp, outn | out | tank nodes, about 1.3 V peak-to-peak differential |

A bank bit that is high switches its capacitance in, so frequency falls as the code rises. Code 0 is the highest band and code 7 the lowest. The dividers load each tank node with at most 25 fF each through their own coupling caps, and the core carries 30 fF of estimated wiring on each tank node.

## Design

The varactors are sg13_lv_pmos devices in rfmode=1 whose source, drain and well are tied to vctrl. Each gate is AC-coupled to its tank node through a 4 pF cap_cmim and held at vss through 1.5 kOhm of rppd. As vctrl rises the gate falls further below the channel, the varactor goes deeper into inversion, its capacitance rises and the frequency falls. The loop therefore crosses up and down into the pump at the top level. With the gates on vss there is no bias divider whose noise would reach the varactors at full Kvco, and none that follows the supply. sg13g2_svaricap is not used, because it stops a transient above 50 C.

The control input carries the varactors' channel and well, about 1.7 pF behind 0.77 kOhm at the typical lock point (ac run at code 4 and 0.544 V, 22 December 05:05 UTC). The first cut put the gates on vctrl through their coupling caps, and vctrl then carried 9.2 pF behind 0.82 kOhm, which pulled the filter's third pole down to 1.2 MHz. The filter's R3 and C3 are chosen with the lighter load (doc/notes/pump.md).

Each bank bit is a cap_cmim on each side with an sg13_lv_nmos switch between them. A kit inverter drives 10 kOhm of rppd to each side, so an off branch sits at vdd and its junctions stay reverse biased under the swing, and an on branch sits at vss.

vco_tail has a reference of its own. An NMOS mirror copies bias_cgm's unit current 20 times into a PMOS diode (400 uA), and the 440u/1u tail copies the diode 5.5 times (about 2.2 mA). The tail's gate is filtered by 300 kOhm of rppd into a thick-oxide PMOS gate cap of 74 to 115 pF over the corners (about 100 pF at typical), which puts the corner near 5 kHz. At 1 MHz the filter resistor's noise then reaches the tail about 11 dB below the tail's own, and the reference's and bias_cgm's noise about 45 dB below what it was through the first cut's 0.7 MHz filter.

A transmission gate across the filter resistor is closed while settle is high, through start-up and calibration. The diode (1/gm of 0.46 kOhm) then drives the gate cap with a time constant of about 50 ns, so the oscillator is within 100 ppm of its final frequency well inside 200 ns of its start (the tuning bench reads 109 to 148 ns, and -20 to -52 ppm at 200 ns, over the corners). When settle opens, the gate was expected to move only by the tail's DC gate leakage across the filter resistor (2.5 to 4 nA, about 1 mV) and by the switch's charge injection, settling with the filter's 30 us time constant. The tuning bench shows more than that: about 30 nA leaves the gate node while the oscillator runs, and the frequency falls about 100 ppm/us after the opening (see Tuning bench). That drift is an open point. A thin-oxide gate cap was tried first and leaked about 8 pA/um2, which moved the gate 24 mV across the resistor, so the cap is a thick-oxide device (3.1 fF/um2, no gate current in the model).

The sizes start from the linear program's report in doc/notes/vco_sizing.md (run of 22:38 UTC). The pairs, their length, the varactor length and bias, and the switch-to-cap ratio are the program's. The tail, the coil, the varactor and the bank were changed after simulation, and the schematic says so beside each device:

| device | size | from the program | reason for the change |
|---|---|---|---|
| NMOS pair, each | 146.8u / 0.18u, 73 fingers | same | |
| PMOS pair, each | 293.7u / 0.18u, 147 fingers | same | |
| tail | 440u / 1u, 44 fingers (2.2 mA) | 3.04 mA | at 3.04 mA the swing neared 2 V, and the pairs' capacitance in deep triode put the fast corner lowest, with 16 % overlap |
| tail reference | 80u / 1u diode, 400 uA | none | 1/gm of 0.46 kOhm settles the gate cap in about 50 ns while settle is high |
| tail gate filter | 300 kOhm rppd, 1600u / 20u thick-oxide PMOS | none | corner near 5 kHz with the resistor's noise about 11 dB under the tail's own at 1 MHz |
| coil | 2.35 nH | 2.8 nH | the pairs' large-signal capacitance is about 20 % above the program's small-signal figure, and 2.8 nH ran at 2.66 to 2.97 GHz |
| varactor, each | 214.7u / 0.3u, 107 fingers | 92.1u | the program's width gave 70 MHz bands (Kvco near 140 MHz/V) |
| coupling cap, each | 51.8 um square (4.0 pF) | 1.92 pF | kept near five times the varactor |
| bank LSB cap, each side | 8.17 um square (100 fF) | 6.67 um | widens coverage for the corner spread |
| bank switches | 28.6u, 57.1u, 114.2u / 0.13u | 19.0u LSB | same ratio to the cap as the program's |

## Tuning bench

You run the bench with `make vco-tuning CORNER=typical|slow|fast` (add PLOT=1 to redraw doc/img/vco_tuning.png), or all three corners in turn with `make vco-tuning-corners`. `make test-tuning` runs the tests of taffrail/tuning.py and of the bench's own timing and parsing.

benches/vco_tuning.py writes its decks into build/run/vco_tuning-CORNER/ (or $SIGNOFF_DIR). The oscillator's vbn comes from bias_cgm, and settle is driven high through 1 kOhm, as the sequencer holds it through calibration. The bank code comes from kit inverters, and vctrl from a source through 59 Ohm of rppd with 2.4 pF, as the loop filter's large capacitors hold it. A 0 V source between that network and the vctrl pin carries the control input's current. Each tank node carries two 25 fF cap_cmim loads into 1 pF inputs held at mid-supply through 10 kOhm, which stand in for the two dividers. The oscillator alone is on vdd, so the power is its own.

The bench makes three ngspice runs (sweep, start-up and lock run) and prints the wall time of each part as it finishes. Every transient uses a 6 ps time step, about 50 steps a cycle, with trap integration, and takes frequency from the rising zero crossings of outp - outn.

### Sweep

One transient visits every code at every control level. vctrl steps up through 0.3, 0.4, 0.5, 0.55, 0.6, 0.7 and 0.8 V on even codes and back down on odd ones, so no step is larger than 0.1 V. Each change has a 1 ns ramp on vctrl or on the inverters' inputs. The first step lasts 300 ns, because the oscillator starts in it, and the others 35 ns. The frequency is taken over the last 15 ns of each step. With the tail's own reference the start is within 100 ppm after about 150 ns (settle_ns below), so 300 ns leaves a few tens of ppm on the first point. The step was 600 ns while the tail's bias took microseconds to recover, and the shorter step moved f_max_ghz at typical by 0.1 MHz. Within the one transient, a change of code or control level only needs the varactor gates to settle (about 7 ns). A first version that dropped vctrl from 0.8 to 0.3 V at each change of code read the 0.3 V points high.

### Start-up gain

A second deck takes the start-up loop gain of every code at vctrl = 0.55 V. It solves the balanced operating point, reads gm of one NMOS and one PMOS of the pairs, and finds the real part of the differential admittance at the small-signal resonance with an ac run. The tank conductance G is that real part plus (gmn + gmp)/2, and the figure is (gmn + gmp)/2G.

### Lock run

The third deck holds lock_code and lock_vctrl_v, the 3.000 GHz point of the sweep. It first runs ac at 1 MHz from the vctrl source, at lock_vctrl_v and at 0.3 and 0.8 V. The control input's impedance (the voltage at the pin over the probe's current) is reported as a series capacitance and resistance. This is the load at the balanced operating point, without oscillation.

One transient of 2530 ns then runs the following sequence:

| time (ns) | stimulus | measured over |
|---|---|---|
| 0 | start from the operating point with a 0.2 V differential kick, settle high | 10 ns windows from 0 to 800 ns against the mean of 750 to 800 ns |
| 800 | +22 uA test current into vtail, 1 ns ramp | 825 to 840 ns |
| 840 | -22 uA | 865 to 880 ns |
| 880 | test current off | |
| 930 | settle falls in 100 ps | reference 915 to 930 ns, then 10 ns windows every 5 ns up to 1930 ns |
| 1930 | settle rises again, and vdd steps +30 mV in 1 ns | 2215 to 2230 ns |
| 2230 | vdd steps to -30 mV | 2515 to 2530 ns |

The test current is about 1 % of the 2.2 mA tail. It comes from a current source of the bench on the oscillator's internal tail node, which ngspice names xvco.vtail, and the bench checks that this node sits at a biased voltage before it trusts the pushing. For the supply steps only vdd moves, so bias_cgm and the code drivers stay where they were.

The supply holds are 300 ns because, with the switch closed, a supply step reaches the tail gate through the tail's reference and its filter capacitor with a time constant of about 70 ns. About a third of the change appears at once and the rest over the next 300 ns, so a hold of a few tens of ns reads about half the pushing. At typical the frequency still moved about 2 ppm in the last 20 ns of each hold, and supply_pushing_mhz_per_v is estimated to read about 2 % low.

For the opening, a straight line is fitted to the window frequencies from 100 ns after the edge to the end of the open part. open_step_ppm is that line at 100 ns, relative to the frequency just before the edge, and open_drift_ppm_per_us is its slope.

The lock run's window from 185 to 200 ns serves as the drift point at the corner's own temperature. After the lock transient the deck runs 200 ns at each of the other two of 25, -40 and 125 C, with the corner's own models. Each drift reading still carries the start-up creep (settle_200ns_ppm, up to about -50 ppm), which is taken to cancel in the differences.

| figure | meaning |
|---|---|
| f_min_ghz, f_max_ghz | lowest and highest frequency of any code over the window |
| overlap_min_pct, overlap_min_code | smallest overlap of adjacent codes as a share of the narrower band, and the lower code of that pair |
| lock_code, lock_vctrl_v | code whose band holds 3.000 GHz with the larger margin, and the vctrl for 3.000 GHz |
| kvco_mhz_per_v | mean gain of lock_code from 0.3 to 0.8 V |
| kvco_lock_mhz_per_v | gain of lock_code between the two steps around lock_vctrl_v |
| swing_v | smallest differential peak-to-peak of lock_code; swing_min_v is the smallest of every code |
| power_mw | oscillator supply power, mean over lock_code's steps |
| startup_gain, startup_gain_code | smallest start-up loop gain gm/G and its code |
| drift_mhz | the larger change from 25 C to -40 C or 125 C at fixed code and vctrl (drift_cold_mhz and drift_hot_mhz each end) |
| codeN_f_low_ghz, codeN_f_high_ghz, overlap_codeN_M_pct | each band and each overlap |
| input_load_pf, input_load_kohm | control input's load at lock_vctrl_v and 1 MHz, as a capacitance behind a series resistance |
| input_load_030_pf, input_load_030_kohm, input_load_080_pf, input_load_080_kohm | the same at 0.3 and 0.8 V |
| settle_ns | time from the start after which every 10 ns window up to 800 ns is within 100 ppm of the final frequency; a window that the oscillation does not yet fill counts as outside |
| settle_200ns_ppm | error of the window centred on 200 ns |
| tail_pushing_mhz_per_ma | frequency change over the test current, from -22 uA to +22 uA |
| supply_pushing_mhz_per_v | frequency change over vdd, from -30 mV to +30 mV, with the switch closed |
| open_step_ppm | change from just before settle falls to 100 ns after |
| open_drift_ppm_per_us | slope of the frequency from 100 ns to 1000 ns after settle falls |

The curves, the lock run's figures and its window series go into tuning.json in the run folder. The bench exits non-zero when ngspice fails or prints an error, a result file is missing, a window holds fewer than ten cycles or under 0.2 V of swing, a measure or a printed figure is missing, no code reaches 3.000 GHz, the tail node reads outside 0.2 V to vdd, the control input does not read as a passive capacitive load, the oscillator is still outside 100 ppm at the end of the settling part, or a window after the opening holds no frequency.

### Lock run results

Schematic with estimated wire loads, from benches/vco_tuning.py at each corner, run one after another on 22 December 2026 (typical 06:03 to 06:15 UTC, slow 06:15 to 06:26 UTC, fast 06:26 to 06:36 UTC).

| corner | lock_code, lock_vctrl_v | input_load_pf, kohm | at 0.3 V | at 0.8 V | settle_ns | settle_200ns_ppm | tail_pushing_mhz_per_ma | supply_pushing_mhz_per_v | open_step_ppm | open_drift_ppm_per_us |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 4, 0.527 V | 1.663, 0.773 | 0.819, 0.799 | 1.821, 0.830 | 148 | -51.9 | -91.6 | -61.4 | -4.3 | -106.4 |
| slow | 4, 0.503 V | 1.535, 0.831 | 0.923, 0.847 | 1.728, 0.862 | 127 | -44.2 | -50.3 | -39.4 | +22.6 | -89.1 |
| fast | 3, 0.468 V | 1.697, 0.720 | 0.848, 0.757 | 1.913, 0.840 | 109 | -19.9 | -142.3 | -105.2 | -22.9 | -102.4 |

The same runs print these band figures, which meet their rows at every corner:

| corner | f_min_ghz | f_max_ghz | overlap_min_pct | kvco_lock_mhz_per_v | drift_mhz (cold, hot) |
|---|---|---|---|---|---|
| typical | 2.7976 | 3.3160 | 47.4 | -333.8 | +39.8, -86.5 |
| slow | 2.7711 | 3.3719 | 54.2 | -412.2 | +37.8, -83.1 |
| fast | 2.7691 | 3.1941 | 34.3 | -195.5 | +43.3, -88.0 |

The oscillator is within 100 ppm 109 to 148 ns after its start at every corner, inside the 200 ns that the plan requires. The control input is largest at 0.8 V (1.7 to 1.9 pF behind 0.83 to 0.86 kOhm), and the loop filter must be chosen with that figure.

The switch's opening is not the small step that the design expects. Within 100 ns the change is -23 to +23 ppm, and its sign differs between corners. After that, the frequency keeps falling at about 90 to 106 ppm/us for the whole microsecond followed. Diagnostic runs of the same deck at typical (code 4, 0.527 V, 22 December 2026, 06:39 to 06:45 UTC, the last with the switch opened 300 ns after the start and sense sources on the gate node) show where it comes from. Averaged over 10 to 20 ns, the tail gate falls 56 uV in the 200 ns after opening, about 0.28 mV/us, and the frequency follows it. The gate node holds 107 pF (ac at the operating point, switch open), so about 30 nA leaves it. The tail's gate tunnelling in the model is only about 4 nA there (igs, igd, igcs and igcd of the operating point and of the transient), so most of the current is not the leakage that the design accounts for, and its source has not been found. If that current holds, the gate settles about 9 mV away with the filter's time constant of about 32 us, which is an estimated 3000 ppm against the 100 ppm that the opening was meant to cost. The loop bench runs with the switch closed and does not see this.

Phase noise and jitter are not estimated by this bench. Every figure above comes from the schematic, because nothing is drawn yet.

| run | wall time |
|---|---|
| vco_tuning, typical (sweep 301 s, start-up 1 s, lock run 393 s) | 11 min 36 s |
| vco_tuning, slow (sweep 279 s, start-up 1 s, lock run 342 s) | 10 min 22 s |
| vco_tuning, fast (sweep 287 s, start-up 1 s, lock run 343 s) | 10 min 31 s |

These runs shared the machine with four to six other ngspice runs. The previous version of the bench took 7 min 29 s at typical in the same conditions (22 December 2026, 05:39 UTC), and the run times below record 5 min 6 s for it on an idle machine with the first cut of the oscillator, so this version should take roughly 7 to 8 min a corner on an idle core.

## Results

Schematic with estimated wire loads, from benches/vco_tuning.py at each corner (runs of 22 December, 06:03 to 06:36 UTC, one after another, with the varactors' well on vctrl and the tail's own reference).

| corner | f_min_ghz | f_max_ghz | overlap_min_pct | kvco_mhz_per_v | kvco_lock_mhz_per_v | swing_v | power_mw | startup_gain | drift_mhz (cold, hot) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 2.798 | 3.316 | 47.4 | -241 | -334 | 1.30 | 3.02 | 2.44 | +39.8, -86.5 |
| slow | 2.771 | 3.372 | 54.2 | -297 | -412 | 1.18 | 3.05 | 1.68 | +37.8, -83.1 |
| fast | 2.769 | 3.194 | 34.3 | -171 | -196 | 1.40 | 3.25 | 3.19 | +43.3, -88.0 |

At typical, 3.000 GHz is reached at code 4 with vctrl = 0.527 V. doc/img/vco_tuning.png shows the typical curves (drawn from that run's tuning.json).

![tuning curves at typical](../img/vco_tuning.png)

Every corner meets the specification's coverage and overlap (2.93 to 3.07 GHz, 30 %). The smallest overlap is 34.3 % at fast, under the plan's aim of 50 % and 10 points below the first cut, because the tail's new reference gives the fast corner more current and swing. The oscillator's gain is steepest near 0.5 V and flattens above 0.7 V, so the gain in lock spreads from -196 to -412 MHz/V over the corners. The oscillator draws 3.0 to 3.3 mW with its reference.

## Open points

Start-up loop gain. The program reports gm/G = 3.99 at slow, but the bench measures 1.90 at slow (2.64 at typical and 3.12 at fast), worst at code 7. At slow and code 7 the bench finds (gmn + gmp)/2 = 10.7 mS and G = 5.6 mS, where the program has about 15.2 mS and 3.8 mS. The program takes gm at 3.04 mA with 0.1 V across the tail, but at the balanced point the tail is in triode and the pairs pass much less. G is higher because of the bias resistors, the divider loads and the smaller coil. Every transient at every corner starts and reaches full swing, but the plan's constraint (gm/G of at least 3 at slow) is not met, and no fix within the headroom was found.

Temperature drift. With code and vctrl held, the frequency moves by +40 MHz at -40 C and -87 MHz at 125 C at typical (-83 and -88 MHz hot at slow and fast), against about 17 MHz of band margin in the plan (`benches/vco_tuning.py`, 22 December 05:10 to 05:17 UTC, with the tail's own reference). The first cut moved +47 and -86 MHz. The main cause is the tail current, which follows bias_cgm upward with temperature and raises the swing, and the pairs' and varactors' capacitance grows with the swing. An earlier revision (2.25 nH, 800u tail) with an ideal 20 uA bias drifted the other way, -32 MHz cold and +15 MHz hot, so a tail reference with a smaller temperature coefficient than bias_cgm's should cancel much of it. Until then, a code chosen at one end of the temperature range can run out of control range at the other, and the loop then relies on its loss-of-lock restart to choose again.

The crossings were run once on this design with the bench's previous version, which started every code from its operating point and measured after 100 ns, and so read 20 to 30 MHz low. Both meet the coverage and overlap rows:

| crossing | f_min_ghz | f_max_ghz | overlap_min_pct | startup_gain | power_mw | drift_mhz (cold, hot) |
|---|---|---|---|---|---|---|
| slow and cold (ss, 1.14 V, -40 C, wcs) | 2.884 | 3.535 | 47.9 | 2.86 | 1.74 | +38.2, -72.2 |
| fast and hot (ff, 1.14 V, 125 C, bcs) | 2.694 | 3.132 | 64.1 | 2.40 | 3.86 | +58.8, -82.6 |

The high edge at fast and hot has the least margin (62 MHz), which the extracted core's extra capacitance will take from.

Switch opening. With settle low the tail gate loses about 30 nA while the oscillator runs (at the 6.7 ps step), which is several times the model's DC gate tunnelling, and the frequency falls about 100 ppm/us after the opening at every corner. If it holds, the gate settles about 9 mV away, an estimated 3000 ppm, against the band margin of about 17 MHz (5700 ppm). The source has not been found. One candidate is charge pumped through the tail's gate-drain capacitance, which changes with the drain's swing over each cycle. A cascoded tail or a capacitor that holds vtail at twice the oscillation frequency would remove that path, and a thick-oxide tail would remove the tunnelling. The loop and cycles benches hold the switch closed, so they do not see it. At a 2 ps step the drift falls to -18.6 ppm/us at typical (see Control input leakage below), so most of it is the integration's residue, and the remainder of an estimated 600 ppm is still open.

Not run yet: the extracted core, and the crossings on the repaired core.

Control input leakage. The varactors' gate tunnelling, the model's own gate current (ige) of both devices averaged over whole cycles, is 0.58 nA at the typical lock point's operating point (code 4, 0.527 V) and 1.0 nA while the oscillator runs (0.93 nA at a 2 ps step), and 0.39 nA at slow. That sits at the 1 nA that the plan allows the filter. An earlier reading of 0.17 uA came from the mean current of a 0 V source at the vctrl pin at the benches' 6.7 ps step, and that figure is not a leak. It scatters by 50 to 70 nA between 100 ns blocks and reads the same with a thick-oxide varactor that has no gate current in the model. With vctrl fed through 10 MOhm, the pin node drifts 7 to 10 mV/us at a 6 ps step and 0.6 to 2.2 mV/us at 2 ps, so it comes from the integration of the varactors' large charge swing and shrinks with the step. In the loop bench, which runs at the 6.7 ps step, that residue acts as 25 to 40 nA on vctrl, an estimated 9 to 15 ps of static phase error at the typical pump current (calculation, not a simulation). The switch opening's drift has the same signature. The tuning bench at a 2 ps step (typical, a copy with STEP set to 2p, 22 December 16:00 to 16:34 UTC) reads -18.6 ppm/us for it against -106.4 at 6 ps, with +5.3 ppm for the opening step itself. The same run reads f_min_ghz 2.8000 and f_max_ghz 3.3199, 2.4 and 3.9 MHz above the 6 ps figures, which is the trapezoidal rule's frequency error of about (2 pi f h)^2 / 12, and the same 47.4 % overlap. Slow and fast have not been run at 2 ps. These oscillator-alone runs were made on 22 December 2026 between 14:16 and 14:50 UTC with a study script outside the project, on the schematic.

### Thick-oxide varactor trial

A copy of the core with sg13_hv_pmos varactors (392u / 0.4u in 196 fingers, rfmode=1, the same coupling, gate bias and well connection) was run through the tuning and noise benches at the three corners on 22 December 2026 between 14:23 and 14:39 UTC, on the schematic. Its gate current is zero in the kit's model, and the varactor's loss at 3 GHz is 25 to 30 % lower, so the swing rises 0.1 to 0.17 V. The gain stays negative.

| corner | f_min_ghz | f_max_ghz | overlap_min_pct | lock code, vctrl | gain at lock | input load | pn_1mhz_dbc |
|---|---|---|---|---|---|---|---|
| typical | 2.8232 | 3.3711 | 57.5 | 5, 0.563 V | -307 MHz/V | 1.12 pF, 0.79 kOhm | -108.91 |
| slow | 2.7987 | 3.4404 | 62.3 | 5, 0.555 V | -391 MHz/V | 1.20 pF, 0.85 kOhm | -111.15 |
| fast | 2.7787 | 3.2350 | 55.5 | 3, 0.637 V | -288 MHz/V | 1.53 pF, 0.67 kOhm | -106.89 |

Every band row holds with more margin than the present core (overlap 55.5 % against 34.3 % at fast), and the gain spreads less (-288 to -391 against -196 to -412 MHz/V). The phase-noise margin at fast falls from 1.3 to 0.9 dB, because the larger swing raises the tail pushing. A width of 330u gives bands of the present widths (102 to 182 MHz) with 50.2 % overlap at fast, but leaves 0.4 dB of noise margin at fast. The trial was not taken into the core, because the whole loop, the spur bench and the crossings have not run with it, and the tail current would be trimmed with it. The kit's sg13_hv_svaricap was not tried.

## Phase noise

benches/vco_noise.py estimates the oscillator's phase noise at 1 MHz offset for the row vco_phase_noise (at most -106 dBc/Hz). ngspice has no periodic noise analysis, so the figure is an estimate. It combines the impulse sensitivity found by charge kicks, the frequency pushing measured with small test currents, and .noise device noise at the cycle's operating points. Every figure below comes from the schematic with estimated wire loads, because nothing is drawn yet.

You run the bench with `make vco-noise CORNER=typical|slow|fast`, and signoff runs it at each corner. It writes its decks and logs into build/run/vco_noise-CORNER/ (or $SIGNOFF_DIR). `make test-sizing` runs its tests.

### Bench

Each deck holds one or more copies of the oscillator. A copy has its own bias_cgm, kit inverters for the bank code and for settle, vctrl from a source through 59 Ohm of rppd with 2.4 pF, and the tuning bench's two divider loads on each tank node. Settle is low, so the tail filter's switch is open as in lock. Every deck starts from the DC operating point, which is already the settled state of the tail filter, because its 100 pF would need tens of microseconds from any other start. The bench flattens vco_core into each copy so that it can reach the varactor gates and the bank nodes.

The bench finds the lock point and then measures there, in four steps:

1. Two copies at the guess below, 30 mV either side, run 40 ns at 50 steps a cycle. Their frequencies over the last 10 ns are carried over to the kick run's 200 steps a cycle with the trapezoidal rule's known frequency error, (2 pi f h)^2 / 12, and vctrl for 3.000 GHz is interpolated between them. When the guess misses, a second run is aimed by the measured slope, and it moves to the next code beyond the 0.3 to 0.8 V range.
2. Eight copies at the lock point run 35 ns at 50 steps a cycle, each with a constant test current from the operating point on. The test currents are 20 uA each way into the tail node, 3.3 uA each way into both varactor gates (about 5 mV), and 5 uA into both nodes of one bank bit. Each copy's frequency over the last 10 ns, less the undisturbed copy's, gives the pushing in Hz/A. The tail and gate readings must bend by less than 20 % of their span.
3. Three copies run 60 ns and then 149 cycles at 1.67 ps steps. One stays undisturbed, one takes 20 kicks of 20 fC at outp and one 20 kicks at the tail node. The kicks are seven cycles apart, and each falls 1/20 of a cycle later in the cycle than the one before. Each phase shift is read against the undisturbed copy four cycles after the kick, which cancels the drift that the copies share. The remaining drift must also be small, so the change of frequency over the kick window, taken as phase over one kick's seven cycles, must stay under 10 % of the tank kicks' rms phase shift.
4. Each pair device and the tail device are held alone at 32 points of the last cycle for .noise at 1 MHz and 1 GHz, which separates flicker from white noise. A second deck takes .noise of three networks and lists each device's part. The tail with its reference and bias_cgm, with the tail node held at its mean voltage in the cycle, gives the tail current's Norton noise at 1 MHz. The core without its pairs, with the tank nodes held at their means, gives the Norton noise at each varactor gate and bank node at 1 MHz. The core without its pairs but with the coil gives the tank's differential Norton noise at the first five harmonics.

| corner | code | vctrl guess |
|---|---|---|
| typical | 4 | 0.53 V |
| slow | 4 | 0.51 V |
| fast | 3 | 0.49 V |

Each source reaches the phase by its own path:

| source | path |
|---|---|
| NMOS and PMOS pairs | noise over the cycle through the tank's sensitivity (for the PMOS, the tank's less the tail node's), flicker through its mean |
| tail XM1 | noise at 1 MHz through the tail pushing, noise at the harmonics through the tail node's sensitivity |
| XMR, XMD, XRF, XMC, settle switch, bias_cgm | their part of the tail current's noise at 1 MHz through the tail pushing |
| XRGP, XRGN, varactors | noise at each gate at 1 MHz through half of the gates' pushing, and loading of the tank at the harmonics |
| bank resistors, switches and inverters | noise at each bank node at 1 MHz through half of that bit's pushing, and loading of the tank |
| coil | loading of the tank |

A slow source adds L(f) = (K i_n)^2 / (2 f^2), where K is the pushing at its node in Hz/A and i_n its Norton current density at 1 MHz. A source across the tank adds the sum over n of P_n S_n / (2 (2 pi f)^2), where P_n is the power in the n-th harmonic of the differential sensitivity s(phi) - s(phi + pi) and S_n the source's density at the n-th harmonic. The tail's harmonic part leaves out its own baseband term, because the pushing already counts it.

The estimate leaves out the divider loads and the vctrl source, which belong to the bench, and the supply and the loop. The varactors and the bank are taken at their mean bias for their tank loading, and the tank nodes' common-mode sensitivity is neglected for the core's passive parts.

| figure | meaning |
|---|---|
| pn_1mhz_dbc | phase noise at 1 MHz offset, every source |
| freq_ghz, lock_code, lock_vctrl_v | frequency of the kick run's undisturbed copy, and the code and vctrl used |
| kvco_lock_mhz_per_v | slope between the lock search's two copies |
| swing_v | differential peak-to-peak over the kick window, as the tuning bench takes it |
| tail_pushing_mhz_per_ma | tail pushing K_I from the test currents |
| isf_tail_pushing_mhz_per_ma | the same from the mean of the tail node's kick sensitivity, as a check |
| gate_pushing_mhz_per_v, bankN_pushing_mhz_per_ma | pushing of one varactor gate in MHz/V, and of each bank bit |
| tail_noise_pa_rthz | Norton noise of the tail current at 1 MHz |
| pn_tail_path_dbc, pn_gate_path_dbc | phase noise through the tail pushing and through the gates' pushing |
| drift_ppm, drift_share_pct | frequency change over the kick window, and its phase as a share of the kicks' |
| share_SOURCE_pct | each source's share of pn_1mhz_dbc; share_pair_flicker_pct is the pairs' flicker |
| run_seconds | wall time of the whole bench |

The bench exits non-zero when ngspice fails or prints an error, a result is missing or garbled, no code reaches 3.000 GHz, the kick run reads more than 2 MHz from it, a pushing reading bends, the kicks leave more than pi/4 of the cycle unsampled or drift too much, or a noise plot's devices do not add up to its total.

### Phase-noise results

The figures come from benches/vco_noise.py at each corner, run one after another on 22 December (typical 06:04 to 06:08 UTC, slow 06:08 to 06:11 UTC, fast 06:11 to 06:15 UTC) while five or six other simulations shared the eight cores. They are estimates from the impulse sensitivity, the measured pushing and device noise, on the schematic.

| figure | typical | slow | fast |
|---|---|---|---|
| pn_1mhz_dbc | -110.65 | -111.62 | -107.30 |
| freq_ghz | 3.0004 | 3.0005 | 3.0004 |
| lock_code, lock_vctrl_v | 4, 0.5342 | 4, 0.5077 | 3, 0.4861 |
| kvco_lock_mhz_per_v | -334.3 | -419.3 | -219.1 |
| swing_v | 1.385 | 1.268 | 1.524 |
| tail_pushing_mhz_per_ma | -90.08 | -49.73 | -138.76 |
| isf_tail_pushing_mhz_per_ma | -87.28 | -48.51 | -141.72 |
| gate_pushing_mhz_per_v | 171.5 | 212.7 | 110.5 |
| tail_noise_pa_rthz | 35.05 | 31.76 | 40.17 |
| pn_tail_path_dbc | -113.02 | -119.04 | -108.09 |
| pn_gate_path_dbc | -121.65 | -117.94 | -126.96 |
| drift_share_pct | 1.3 | 4.8 | 0.3 |
| run_seconds | 218 | 211 | 206 |

| share (%) | typical | slow | fast |
|---|---|---|---|
| tail (XM1) | 32.28 | 15.45 | 31.38 |
| XMC (tail filter cap) | 27.78 | 5.34 | 50.64 |
| gate resistors | 8.61 | 24.27 | 1.41 |
| NMOS pair | 8.25 | 12.91 | 3.39 |
| PMOS pair | 8.06 | 18.35 | 3.52 |
| coil | 6.43 | 13.16 | 2.23 |
| varactors | 6.24 | 9.13 | 2.94 |
| bias_cgm | 1.03 | 0.18 | 2.48 |
| XRF | 0.79 | 0.17 | 1.88 |
| bank resistors | 0.26 | 0.39 | 0.06 |
| bank switches | 0.24 | 0.60 | 0.06 |
| XMR, XMD, settle switch, bank inverters and caps, coupling caps | under 0.05 | under 0.05 | under 0.05 |
| pairs' flicker (within the pairs' shares) | 0.53 | 0.74 | 0.33 |

Every corner meets the row, fast with the least margin (1.3 dB). At typical and fast the tail current's noise at 1 MHz dominates, about equally from XM1 itself and from its gate cap XMC, and fast has the largest tail pushing. At slow the tail pushing is small and the varactor gates lead, because Kvco is highest there.

bias_cgm now reaches the phase at about -130 dBc/Hz at typical (-123 dBc/Hz at fast), where the review's hand figure for the first cut was -91 dBc/Hz, because the tail's gate is filtered near 5 kHz. XMR and XMD stay at 0.01 % or less for the same reason. XMC is the largest single part behind the tail. Its .noise is PSP's induced gate noise, which at 1 MHz gives its gate 4.8e-18 V^2/Hz at typical, as much as about 290 Ohm in series with its 102 pF. The model's own ac admittance shows only 22 Ohm there, but a hand estimate of the distributed channel resistance of its 20 um fingers in moderate inversion gives about 200 Ohm, so the noise is taken as the model gives it (an ac and .noise run of XMC alone at typical, 22 December 05:40 UTC). A gate cap with shorter fingers would cut this share.

The kicks agree with the pushing. The mean of the tail node's kick sensitivity is within 4 % of the pushing from the test currents at every corner. A check run of the same bench at typical with 10 fC kicks (22 December, 05:59 to 06:03 UTC) gave -110.61 dBc/Hz, against -110.65 dBc/Hz with 20 fC in the typical run above, so the kicks are small enough.

## Design failures

| failure | cause | fix |
|---|---|---|
| coil Q came out near 18 | the series resistor held half of its value | the resistor carries the whole value |
| pairs of 20u and 40u passed 0.8 mA | two stacked gate-source voltages need about 1.3 V for 3 mA at 1.2 V | wider pairs, then the program's |
| tuning flat from 0.3 to 0.5 V | varactor source, drain and well on vdd put the C-V step near 0.9 V | vvar at 0.775 vdd from an rppd divider |
| program's sizes ran at 2.66 to 2.97 GHz with 70 MHz bands | the program's small-signal capacitance misses the pairs' large-signal capacitance, and the varactor spans less at full swing | coil 2.35 nH, varactor and bank scaled up |
| fast corner lowest, overlap 16 % at fast | swing near 2 V drove the pairs into deep triode, whose capacitance grows with swing, and flattened the varactor curve | tail cut to 2.2 mA (about 1.3 V of swing) |
| frequencies read 20 to 45 MHz low | each point started from the operating point and was measured 5 to 16 ns later, while the varactor gates, vctrl (5 kOhm source) and the tail's bias were still recovering from the start | gate bias 1.5 kOhm, vctrl source 59 Ohm, and one running transient for all codes with a 600 ns first step and steps of at most 0.1 V |
| a dying oscillation gave a frequency | zero crossings alone were counted | the last quarter of each window must swing 0.2 V |
| a stale tuning.json could outlive a failed run | the file was only written on success | the bench deletes it first |
| program's start-up margin not seen | see Open points | none yet |
| control input loaded the loop filter with 9.2 pF behind 0.82 kOhm (peaking 4 to 5.5 dB) | the varactor gates sat on vctrl through 1.5 kOhm, so vctrl carried both 4 pF coupling caps | varactor well on vctrl and gates held at vss, 1.7 pF; R3 and C3 re-chosen; pump sense crossed at the top level |
| frequency crept for about 1.7 us after start (370 ns time constant) and the tail's bias put phase noise near -91 dBc/Hz | the tail copied bias_cgm 110 times through a 0.7 MHz filter, and its gate charge returned slowly through that filter and bias_cgm's diode | own 400 uA reference, 300 kOhm and 100 pF gate filter, fast-settle switch driven by the diode |
| tail gate 24 mV off its reference with the settle switch open | a thin-oxide MOS gate cap leaked about 40 nA across the 600 kOhm filter resistor then tried | thick-oxide gate cap and 300 kOhm; the tail's own gate leakage still moves the gate about 0.75 mV |

## Run times

| run | wall time |
|---|---|
| vco_tuning, typical (repaired core, new figures, 4 to 6 other ngspice runs on the machine) | 11 min 36 s |
| vco_tuning, slow (same) | 10 min 22 s |
| vco_tuning, fast (same) | 10 min 31 s |
| vco_noise, one corner (same load) | 3 min 26 s to 3 min 38 s |
| vco_tuning, typical, first cut | 5 min 6 s |
| vco_tuning, slow, first cut | 5 min 16 s |
| vco_tuning, fast, first cut | 5 min 17 s |
| vco_tuning, slow and cold (previous bench version) | 4 min 10 s |
| vco_tuning, fast and hot at 1.14 V (previous bench version) | 4 min 35 s |
| tests/test_tuning.py | under 1 s |
