# Settling at every corner

The whole transistor loop takes over an hour a corner, so lock at each corner is shown by a settling run in which the oscillator and the divider are behavioural stand-ins fitted at that corner, and every other analog block is transistors: bias_cgm, icp_ref, refbuf, pfd, cp, lpf and preset. benches/settle.py fits the stand-ins from short transistor runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then closes the loop with spreading off at N = 24 from a preset state with the detector about 680 ps from lock. The rows lock_corner_phase (50 ps) and lock_corner_frequency (100 ppm) are judged on its figures.

You run it with the corner's environment, as the other command benches:

```
SIGNOFF_HEADER=$PWD/build/header-slow.spice SIGNOFF_NETLIST=$PWD/build/cells.spice SIGNOFF_CORNER=slow \
SPICE_USERINIT_DIR=$PWD/build/spiceinit SIGNOFF_DIR=/tmp/settle-slow python3 benches/settle.py
```

`--stop` sets the length of the settling run (2 us by default). Decks, logs, waveforms and the fit (settle_fit.json) go into $SIGNOFF_DIR, or build/run/settle-CORNER/. `python3 -m pytest -q tests/test_settle.py` runs the tests of the fits and the measurements.

## Stand-ins

Both stand-ins are in benches/behavioural/ and take their fitted values as instance parameters.

| file | model |
|---|---|
| vco_fitted_behav.spice | frequency from a table of 31 points of vctrl (0.25 to 0.85 V, 20 mV apart), straight at the end slopes beyond it, integrated into a phase node in oscillator cycles; the control input as a series R and C to ground |
| mmd_fitted_behav.spice | fdiv rises when the phase, less the fitted delay, passes each multiple of 24 and falls 12 cycles later, with linear edges centred on the crossing whose 20 to 80 % part is the fitted rise time (the ramp is that time over 0.6), behind 100 Ohm |

The oscillator stand-in has no tail, so the tail's gate filter and its settle switch are not in the run. The tail's reference draws nothing from vbn but gate current, so bias_cgm carries only the top level's wire load on vbn. No tank waveform is simulated, and the divider counts the phase directly, so the run needs no 3 GHz time step.

## Fits

Each fit runs at the corner's own models, supply and temperature.

| fit | run | result |
|---|---|---|
| tuning curve | the tuning bench's deck (vco_tuning.BENCH: oscillator with bias_cgm, code inverters, vctrl from 59 Ohm and 2.4 pF, two 25 fF divider loads a side) with the top level's 8 fF of wire on each tank node. One staircase visits 6, 8, 9, 10, 11, 12, 13, 14 and 16 twenty-fourths of vdd on the lock band of pll.LOCK and both neighbours (300 ns first step, then 35 ns steps, frequency over the last 15 ns of each) | the band kept by the calibration's rule, and a monotone cubic (PCHIP) through that band's nine points, sampled onto the table |
| band | the calibration's final rule on those points | the band whose range between the outer taps (6/24 and 16/24 of vdd) holds 2.985 to 3.000 GHz with the larger margin |
| lock point and gain | the table | vctrl at 3.000 GHz and the table's slope there; the pump code follows as the logic's calibration sets it: the floored counts at the two preset taps that bracket the lock count, walked from the 0.45 V tap, and their difference scaled by the span through the logic's ladder (settle.count_code, with taffrail.model.calibrate's gain_taps and pump_code) |
| control input | ac run at 1 MHz of the same deck at the lock point, as the tuning bench takes it | series capacitance and resistance |
| divider delay | bias_cgm settled for 1 us, then spice/mmd.spice at ratio 24 from two 3 GHz sines behind 200 Ohm at the fitted swing (a quarter of the differential peak-to-peak on each side), fdiv loaded with the pfd cell and 25 fF of wire, 89 ns at 50 steps a cycle with a 2 ns supply ramp | the lag of each fdiv rising edge behind the last rising zero crossing of clkp - clkn, averaged after 25 ns, and fdiv's mean 20 to 80 % rise time over the same edges |

Whole oscillator periods of divider delay cannot be told apart at the divider's ports, and they would only move the phase origin of the stand-in. The delay is therefore taken within one period, averaged on the circle so that a delay near a whole period does not split, and the fit fails if the fdiv edges wander by more than a tenth of a period or a divider period holds other than 24 oscillator periods. The rise time is fitted because the detector's fdiv input does not switch at half the supply: at slow the stand-in's former fixed 30 ps ramp (23 ps from 20 to 80 %) against the divider's 90 ps moved the loop's static error by about 29 ps (Design failures).

## Settling run

The run places the body of spice/pll.spice in the deck as pll.py does, drops the oscillator, both dividers and the modulator with their tank and P wire loads, and instances the two stand-ins. The supply is one source at {vdd}. The static controls (pd, preset_en, sel, icp) are levels behind 1 kOhm, with preset off and the fitted pump code. The reference is pll.py's PWL source, 100 ps edges behind 50 Ohm into refbuf, with its first rising edge at 8 ns.

The run starts from its own operating point with .ic holding the filter nodes (vcp, vctrl, the zero node, the internal nodes of the three cap_cmim and the stand-in's input node) at the fitted lock vctrl, the detector's outputs idle, and the phase node at the value that puts the first fdiv edge 600 ps ahead of the first reference edge at the source. The detector then sees that lead plus refbuf's delay, about 680 ps. The operating point converges at every corner after dynamic gmin stepping, which warns of a singular matrix in the preset's resistor on its way (a warning that the loop bench's runner accepts and the tuning bench's does not, so the settling run uses the loop bench's). The run uses trap with a 20 ps maximum step, and KLU. A 100 ns slice at typical moved the detector error by at most 1.5 ps against a 10 ps step and took half the time.

| figure | definition |
|---|---|
| phase_error_ps, phase_error_signed_ps | mean of fdiv's edge minus the reference's at the detector inputs over the last 32 reference edges at least half a period before the end (taffrail/measure.py), its magnitude and its signed value |
| freq_error_ppm, freq_error_signed_ppm | oscillator frequency over the last 32 reference periods against 3.000 GHz, from the times at which the phase node passes each whole cycle; magnitude and signed value |
| start_phase_error_ps | detector error at the first reference edge; the bench fails under 500 ps |
| fit_band, fit_band_margin_mhz | band used and its margin on 2.985 to 3.000 GHz |
| fit_vctrl_v, fit_kvco_mhz_per_v, pump_code | lock point, the table's gain there and the pump code |
| fit_f_low_tap_ghz, fit_f_high_tap_ghz | the band's frequency at the 6/24 and 16/24 taps |
| fit_input_pf, fit_input_kohm | control input |
| fit_divider_delay_ps | divider delay within one oscillator period |
| fit_divider_rise_ps | fdiv's 20 to 80 % rise time in the divider run, which the stand-in's edge takes |
| run_seconds | wall time of the whole bench |

The bench exits non-zero when ngspice fails, a result file or figure is missing, the band's curve does not fall at every step, no band holds the spread, the table misses 3.000 GHz, the divider miscounts or wanders or its rising edges disagree by more than a tenth, the start is under 500 ps from lock, or fewer than 32 reference cycles have an fdiv edge beside them.

## Results

On the extracted oscillator core with the 2.0 nH coil, with the pump code from the counts at the two taps that bracket the lock point and the divider stand-in's edge fitted at the corner (settle bench in the clean-clone CI run of 16c786e, 27 December 2026, 10:24 to 10:33 UTC, 524 to 532 s each):

| corner | band, margin | lock vctrl | gain, chord | pump code | fdiv rise, 20 to 80 % | phase_error_ps | freq_error_ppm |
|---|---|---|---|---|---|---|---|
| typical | 5, 37.0 MHz | 0.5043 V | -293.4, -292.2 MHz/V | 7 | 60.4 ps | 20.60 | 23.03 |
| slow | 5, 51.0 MHz | 0.4321 V | -371.8, -361.6 MHz/V | 3 | 89.9 ps | 17.60 | 17.25 |
| fast | 4, 28.6 MHz | 0.5109 V | -222.4, -222.2 MHz/V | 12 | 40.3 ps | 22.61 | 27.13 |

Every corner keeps more than 27 ps under lock_corner_phase's 50 ps. The error at 2.0 us is the slow tail of the zero at R1 C1 plus the loop's static error, which depends on fdiv's edge at the detector's input. At slow the linear model leaves about 41 ps of tail from the same start (a calculation with taffrail/model/linear.py from the slow fit's filter and this run's code, gain and control input), and the static error there is about -21 ps (Design failures). Every signed error is positive.

Before the fitted edge, with the stand-in's fixed 30 ps ramp, the runs on the core as drawn before its rails moved read 38.87, 49.57 and 33.25 ps at codes 7, 4 and 12 (`python3 benches/settle.py` at each corner, three side by side, 26 December 2026, 10:47 to 10:56 UTC), and the CI run of 5925fc8 after the move read 38.12, 50.58 and 32.52 ps at codes 7, 3 and 12 (Design failures).

With the code from the slope at the lock point (codes 7, 2 and 14), the CI run of 5c651eb read 38.88, 55.50 and 30.34 ps, and slow missed lock_corner_phase (Design failures).

The clean-clone CI run of d573356 (25 December 2026, settle 01:41 to 02:02 UTC) printed the same phase and frequency errors at every corner.

These are schematic figures with estimated wire loads for the transistor blocks and stand-ins fitted from schematic runs. The runs were made on 22 December 2026, one bench per corner on one core each, with four to six other ngspice runs on the machine. Typical ran from 19:59 to 20:09 UTC, slow from 19:48 to 19:58 UTC and fast from 19:54 to 20:04 UTC.

| corner | band, margin | lock vctrl | gain | pump code | control input | divider delay | start | phase_error_ps (signed) | freq_error_ppm (signed) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 4, 44.5 MHz | 0.5109 V | -334.3 MHz/V | 4 | 1.639 pF, 0.771 kOhm | 5.2 ps | -677.0 ps | 36.77 (+36.77) | 15.90 (+15.90) |
| slow | 4, 53.3 MHz | 0.4883 V | -428.5 MHz/V | 0 | 1.512 pF, 0.831 kOhm | 174.5 ps | -702.4 ps | 41.50 (+41.50) | 6.37 (+6.37) |
| fast | 3, 21.4 MHz | 0.4473 V | -190.1 MHz/V | 17 | 1.646 pF, 0.717 kOhm | 215.1 ps | -659.7 ps | 32.18 (+32.18) | 20.88 (+20.88) |

With the oscillator's 150 kOhm and 200 pF tail filter, 800 uA reference and 1.0 pF local vctrl cap (C3 now 0.5 pF), the same bench printed these figures on 23 December 2026 (typical 06:03 to 06:12 UTC, slow and fast side by side 06:14 to 06:23 UTC, with three to nine other ngspice runs on the machine):

| corner | band, margin | lock vctrl | gain | pump code | control input | phase_error_ps (signed) | freq_error_ppm (signed) | wall time |
|---|---|---|---|---|---|---|---|---|
| typical | 4, 44.9 MHz | 0.5090 V | -327.1 MHz/V | 5 | 2.638 pF, 0.296 kOhm | 36.10 (+36.10) | 12.08 (+12.08) | 505 s |
| slow | 4, 53.6 MHz | 0.4872 V | -428.5 MHz/V | 0 | 2.613 pF, 0.277 kOhm | 41.56 (+41.56) | 6.41 (+6.41) | 525 s |
| fast | 3, 21.2 MHz | 0.4450 V | -191.6 MHz/V | 17 | 2.542 pF, 0.298 kOhm | 32.37 (+32.37) | 20.81 (+20.81) | 534 s |

With the drawable oscillator core (doc/notes/vco.md, Results), a run at typical (24 December 2026, 06:26 to 06:43 UTC, schematic, sharing three simulators with the oscillator benches) chose band 4 with 54.5 MHz of margin, locked at 0.4844 V with -350.3 MHz/V in the fit (pump code 3, control input 2.602 pF behind 290 Ohm, divider delay 5.1 ps) and printed phase_error_ps 37.77 and freq_error_ppm 19.19 from a -677.0 ps start. Slow and fast were not rerun.

Every corner meets both rows. The calibration's rule keeps the same bands as pll.LOCK: band 4 at typical and slow, and band 3 at fast. An earlier typical run of the same decks (19:41 to 19:51 UTC) printed the same figures. That run differed only in the names of the tap figures. Every run read the cell netlist build/cells.spice as it was built at 14:00 UTC, so it has the div23_cml schematic from before that cell's change at 19:58 UTC. The divider's delay only sets where the start is placed, and the start is measured (start_phase_error_ps), so the lock figures do not depend on that change.

The error settles the same way at every corner. It crosses zero after 0.38 to 0.45 us and overshoots to between 100 and 111 ps at 0.66 to 0.72 us. It then decays through the zero at R1 C1. The slow corner is left with the most error at 2 us, because its pump code is clamped at 0 and its loop gain is about 8 % above nominal. The typical run in detail:

| time | detector error | frequency, 40 ns window | vctrl, one reference period |
|---|---|---|---|
| 8 ns | -677.0 ps | -440 ppm | 0.5116 V |
| 88 ns | -610.5 ps | -1807 ppm | 0.5257 V |
| 328 ns | -141.1 ps | -1474 ppm | 0.5250 V |
| 488 ns | +38.4 ps | -601 ppm | 0.5169 V |
| 808 ns | +98.0 ps | +93 ppm | 0.5101 V |
| 1288 ns | +56.1 ps | +45 ppm | 0.5105 V |
| 1928 ns | +35.9 ps | +11 ppm | 0.5108 V |

The whole transistor loop at typical (doc/notes/loop.md) printed 20.66 ps and 27.57 ppm from a -560 ps start. It used pump code 2, from the -362 MHz/V that its tuning runs measured 1.1 mV apart. Here the fitted curve gives -334 MHz/V and code 4, which is about 9 % less loop gain. The start is also 120 ps further out, so more of the slow tail is left at 2 us.

The fit puts 3.000 GHz at 0.511 V at typical, but the transistor loop locked at 0.544 V. The fit's oscillator carries the tuning bench's divider loads (two 25 fF caps into 1 pF a side) instead of the real dividers' inputs. Its tail also runs from its own bias_cgm. Together these move the lock point by about 10 MHz of tuning. The loop's figures depend on the gain and the filter, not on where the lock point sits.

With the drawable core and the 2.31 nH coil (`make settle CORNER=...`, 24 December 2026, slow 08:02 to about 08:15 UTC, typical and fast side by side from 08:15 to about 08:28 UTC, schematic) the bench fitted band 5 at typical, 4 at slow and 3 at fast, and printed:

| corner | phase_error_ps | freq_error_ppm |
|---|---|---|
| typical | 45.23 | 30.28 |
| slow | 40.57 | 11.35 |
| fast | 28.69 | 23.00 |

Every corner meets lock_corner_phase and lock_corner_frequency, with typical closest at 4.8 ps under the 50 ps.

## Run times

Wall times were taken on this machine with one ngspice per bench and four to six other ngspice runs beside it.

| part | typical | slow | fast |
|---|---|---|---|
| oscillator fit, 1210 ns | 149 s | 152 s | 155 s |
| control input (op and ac) | under 1 s | under 1 s | under 1 s |
| bias settling and divider fit | 94 s | 96 s | 98 s |
| settling run, 2 us (about 104 000 points, 2.5 iterations a point) | 334 s | 353 s | 338 s |
| whole bench | 578 s | 603 s | 593 s |

## Design failures

No design failure was found by this bench. These faults of the bench itself were fixed:

| failure | cause | fix |
|---|---|---|
| the slow corner read 55.50 ps against 50 ps after the oscillator core was drawn (CI run of 5c651eb, 24 December 2026) | the bench set the pump code from the table's slope at the lock point (-368.4 MHz/V at 0.425 V, code 2), where the logic's calibration counts the chord between its 0.45 V and 0.65 V taps, which is shallower on the extracted core's curves and gives a higher code (the model bench's calibration chose code 7 at slow) | the pump code comes from the chord between the count taps |
| the slow corner read 50.58 ps against 50 ps after the core's drain rails moved 0.03 um (CI run of 5925fc8, 27 December 2026) | the bands rose about 2 MHz, so the lock point at slow rose from 0.4248 to 0.4321 V, above the 0.45 V tap (0.4275 V at 1.14 V); the calibration then counts the steeper 0.45 to 0.55 V chord (-361.6 against -346.4 MHz/V) and sets code 3, not 4. Beneath that, the divider stand-in's fixed 30 ps ramp (23 ps from 20 to 80 %) was four times faster than the divider's own fdiv at slow (90 ps), and the detector's fdiv input does not switch at half the supply: with the pump, detector and filter alone at slow and code 3, fdiv from a 30 ps or a 150 ps ramp behind 100 Ohm, the loop's static error is +8.1 or -20.7 ps (diagnostic decks outside the bench, 27 December 2026 09:40 to 09:52 UTC) | the stand-in takes fdiv's 20 to 80 % rise time from the divider run at its corner (fit_divider_rise_ps) |
| the first settling deck stopped on "Warning: singular matrix" | the operating point passes through dynamic gmin stepping, which warns about an internal node of the preset's rppd, and the tuning bench's runner counts every singular-matrix line as a failure | the settling run uses the loop bench's runner, which fails on errors, aborts and time steps too small; the operating point then completes |
