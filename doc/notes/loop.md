# Closed loop

The top level, spice/pll.spice, connects the blocks as the block diagram shows and adds estimated wire loads (cap_cpara) on the nets that run between blocks. benches/pll.py places the body of that subcircuit in its own decks, so that `.probe` can reach the pump's output pin, and runs two benches on it.

| bench | command | what it prints |
|---|---|---|
| loop | `make loop` (`python3 benches/pll.py loop --plot`) | start_state_minutes, settled_phase_error_ps, settled_freq_ppm, settled_charge_pct, start_phase_error_ps, start_charge_ratio, phase_error_ps, freq_error_ppm, step_mismatch_pct (with step_mismatch_icp_0p9_pct and step_mismatch_icp_1p1_pct), overshoot_ps, model_overshoot_ps, phase_error_final_ps, phase_error_tau_us, run_s_per_ns, and doc/img/lock_transient.png |
| cycles | `make cycles CORNER=typical` (`python3 benches/pll.py cycles`) | ratio_min, ratio_max, ratios_seen, count_errors, correction_sign, power_mw, run_s_per_ns |

Both read $SIGNOFF_HEADER and $SIGNOFF_NETLIST, include coil, vco, mmd, outdiv and spread_mod_cosim from spice/, and work in $SIGNOFF_DIR (else build/run/BENCH-CORNER/). They exit non-zero when ngspice fails, when a measure finds no event, or when the start state can't be found. `make test-measure` runs the tests of taffrail/measure.py, and `python3 -m pytest -q tests/test_loop_tuning.py` those of the tuning search.

Both benches print run_s_per_ns, the CPU seconds of ngspice for each simulated ns of the main run, and run_minutes, its wall time. The tuning runs of a round go side by side, one ngspice each. Set PLL_JOBS to run at most that many at once when the machine is shared. With `--tune-only` (`make loop-tune` for the loop bench) a bench stops once it has found its start state and prints the band, the preset's vctrl, the gain, the pump code (loop bench) and tuning_s, the wall time of the search.

## Sources and loads

The supply is one source at {vdd}, so every block's current is in i(vsupply). The reference is a PWL source with 100 ps edges behind 50 Ohm into refbuf. Every static control (pd, rst_n, spread_en, preset_en, sel, band, icp, settle) is a level behind 1 kOhm. settle is held high, so the tail's filter switch stays closed: a noiseless transient needs no tail filter, and the open filter would take tens of microseconds to settle. The switch's opening step is measured on the tuning bench instead.

The varactors' well is on vctrl, so the oscillator's gain is negative. spice/pll.spice crosses the detector's up and down into the pump's dn and up inputs, and the benches expect a negative gain. rst_n is pulsed low from 0.1 to 0.5 ns, because the modulator's registers clear only on a falling edge and a level that starts low gives them none. CK and DQS drive 50 fF each. The modulator runs its RTL in Icarus through d_cosim with a 100 ps output delay.

Every deck uses trap with a maximum step of 1/50 of the oscillator period, KLU, and three options that the divider and the modulator need:

| option | reason |
|---|---|
| `optran 1 1 1 1n 100n 0` | the divider's latches defeat every stepping method of the operating point, and the transient fallback at its default 100 ns step runs for over 6 minutes; at 1 ns it takes about 90 s |
| `rshunt=1e12` | gives the divider's dynamic nodes a DC path; it leaks 0.6 pA from the filter |
| `xtrtol=7` | d_cosim otherwise cuts trtol to 1, which doubled the time points |

## Start state

The loop starts at its lock point with a phase error, not from a cold start. The bench finds that state before the main run, with the pump's switch inputs tied off so that it holds the filter:

1. The operating point is found for the analog blocks alone (bias, pump reference, pump, filter, preset and oscillator), with the pump idle, vcp held at the first guess of vctrl by a source (Design failures), and the tank damped by a resistor that carries no current at the balanced point. The clocked blocks (reference buffer, detector, dividers and modulator) are left out, because their latches defeat every method of finding an operating point, and the fast corner found none at all with them in.
2. Every node of the whole deck is listed from one short step of a transient. Each node takes its operating-point voltage, or zero in the clocked blocks. The filter nodes (with the internal nodes of their cap_cmim, which hold the charge behind 55 mOhm, and of the oscillator core's local cap on vctrl) are set to the first guess of vctrl, and the two varactor gates are set 10 mV either side of their bias, which starts the oscillator.
3. A warm run of 40 ns from that state, with the pump idle, gives the dividers' nodes (mmd, outdiv, fdiv, ck and dqs) a running state. Every later run starts them from the warm run's last time point. The dividers' mirrors hang on vbn, and when they started from zero they kicked vbn up 19 mV, which bias_cgm took about 150 ns to pull back. The tail's reference follows vbn, so the oscillator crept 4000 ppm over 300 ns, and every tuning run ended before it settled.
4. Every run holds every node at those values with .ic (without uic) for its own operating point, so the devices' internal nodes start consistent with them. A start with uic left those internal nodes at zero, and the varactors' wells, now on vctrl, then drew about 1 pC from the filter in the first nanoseconds.
5. Tuning runs of 60 ns, with the pump idle, move the filter nodes by one shift each. Three run side by side, one ngspice each, at -20, 0 and +20 mV from the first guess of vctrl. Each gives the frequency and the mean vctrl over its last 12 ns. The gain is the slope of the least-squares line of frequency against those vctrl values, which must spread over at least 20 mV. The run nearest 3.000 GHz is kept when it is within 50 ppm (1000 ppm for the cycles bench). Otherwise the line of frequency against shift, stepped from the nearest run, gives the shift for 3.000 GHz, and a second round of three runs sits at that shift and 1.5 tolerance widths either side of it, so that one of them lands within tolerance where the curve bends. A band gets at most three rounds. If the line puts 3.000 GHz outside the control window, the bench moves one bank code and starts again, at most twice. These runs also give the reference's delay from source to detector input. A gain of the wrong sign stops the bench.
6. The gain is taken against the runs' own vctrl and not against the shift. The varactors draw their start-up charge from the filter, so over the last 12 ns vctrl sits 2 to 4 mV below its preset level and moves 1.05 times the shift (typical, schematic, tuning runs of 23 December 05:09 UTC). Against the shift the same runs read -352.1 MHz/V, and against vctrl -335.7 MHz/V, as the tuning and model benches read the curve there. The loop bench sets the pump code from that gain as the loop-gain calibration does, so that Icp times the gain is 40 uA times 200 MHz/V (code 16 is 40 uA, about 4.4 % a step, clamped to 0 to 31).
7. The main run starts from the same node voltages as the kept run, with two changes. The pump's inner nodes come from a second operating point with vcp held at the kept preset and the pump at the run's own code. C1 (its top node and the internal node of its cap_cmim) moves so that the filter's charge, shared out over C1, C2, C3 and the control input at the end of the kept run, sits where the tuning line puts 3.000 GHz (`recentre`). The kept run reads 3.000 GHz while vctrl still sits a few mV under C1, and without the move the filter settled about 200 ppm away over the next 200 ns. Only C1 moves, so the tank and the dividers start exactly as in the kept run.

8. The divider leaves its operating point with one or two short cycles (8 and 16 tank cycles) before it counts N, and an extra fdiv edge before the first reference edge would hold dn for most of a period. In the cycles bench the reference's first edges follow the divider edges of the kept run at the preset lag, and from the first full divider cycle the reference runs at exactly 8 ns. The detector then sees the preset error from its first edge.

9. The loop bench starts in lock instead (`settled_edges`). Its reference follows every divider edge of the kept run, so that it carries the divider's start-up cycles and the phase that the oscillator gathers while the varactors draw their start-up charge, and then runs at exactly 8 ns. The reference meets fdiv at the error that the loop holds in lock (lock_error in LOCK of benches/pll.py, fdiv late positive), because a loop started exactly in phase takes several hundred ns to build that error. From reference edge 25 (STEP_CYCLE) on, every edge comes 560 ps earlier, which is the step. The count is fixed in advance, and the bench checks from the run itself that the loop had settled before it (Measurements). In the runs of 25 December it had not (Design failures).

| bench | start | error at the detector |
|---|---|---|
| loop | in lock from the presets; reference edges 560 ps earlier from edge 25 on | +560 ps from the settled error (fdiv lags) |
| cycles | the preset error from the first edge, reference late | -1 ns, so the pump must sink charge |

Phase errors are fdiv's edge minus the reference's edge at the detector inputs, so they are positive when fdiv lags.

## Measurements

taffrail/measure.py takes edges at mid-supply (ref, fdiv) or at the zero crossing of outp - outn, interpolated between time points.

| figure | definition |
|---|---|
| settled_phase_error_ps | mean error over the four reference edges before the step (edges 21 to 24). The loop bench takes every later error from it |
| settled_freq_ppm | oscillator edges over the four reference periods before the step's edge, (count - 1) / span, against 24 x 125 MHz. Over 20 ppm, the step counts as unsettled |
| settled_charge_pct | largest gap, over the four cycles before the step, between the pump's charge in a cycle and the charge that the cycle's error asks for (Icp times the error from the settled one, in the sense that corrects it), in % of Icp times the step. Over 10 %, the step counts as unsettled |
| start_phase_error_ps | error at the step's reference edge, from the settled error. The loop bench stops when it is under 500 ps |
| start_charge_ratio | the pump's charge over the ten cycles from the step on, against Icp times each cycle's error summed over them, in the sense that corrects it. A pump that delivers its current reads 1, and one that pumps the wrong way reads -1 |
| overshoot_ps, model_overshoot_ps | largest error past zero, on the side away from the step, from the step to the end of the run, for the transistors and for the model from the same step |
| phase_error_ps | mean error over the last 32 reference edges that are at least half a period before the end |
| freq_error_ppm | oscillator edges over the last 32 reference periods, (count - 1) / span, against 24 x 125 MHz |
| phase_error_final_ps, phase_error_tau_us | final value and time constant of final + A exp(-t/tau), fitted by least squares to the error at every reference edge of the run's second half. The fit fails when its best time constant lies at either end of 1/50 to 20 times the window, or when it leaves more than half the spread about the mean |
| step_mismatch_pct | largest gap between the error at each reference edge from the step on and the model's, in % of the start error (Model comparison). It is not printed after an unsettled step, so that model_agreement fails, and the log gives its value |
| ratio_min, ratio_max, ratios_seen | lowest and highest ratio among the checked cycles, and how many of 20 to 28 they include. The cycles bench stops when one of 20 to 28 is missing |
| count_errors | divider cycles whose length in oscillator cycles differs from 16 + P. The length is the oscillator's phase at one fdiv edge minus its phase at the one before, rounded, and a length more than 0.35 cycle from a whole count matches no ratio. P is read 2 ns after an fdiv edge and sets the cycle that starts two edges later, as the divider retimes it. The first two cycles of a run are left out because their P was written before the run |
| correction_sign | 1 when the integral of the pump's output current over the run, times the sign of the oscillator's gain (negative), has the sign of the preset error, with fdiv late taken as positive |
| power_mw | mean of vdd x supply current over the last ten reference periods |

The cycles bench drives a fixed ratio sequence through the co-simulation in place of the modulator (benches/rtl/ratio_sequence.sv, built by `make rtl` into build/rtl/ratio_sequence_cosim.vvp). Its ports and reset are the modulator's, and like the modulator it holds N = 24 until the ninth fdiv edge after its reset. It then sends 20, 28, 21, 27, 22, 26, 23, 25, 24, 24 and holds 24 again. Each short cycle comes before its long partner, so fdiv never falls behind where a run of 24 would put it and the pump's charge keeps the sign of the preset error. The run covers the nine cycles of start-up and then the ten cycles of the sequence, with the same stop as before, and it counts every divider cycle of the run after the first two. The modulator itself starts at the triangle's top, where the run reaches only 23, 24 and 26 (24 eight times, then 23, 26, 23, then 24 nine times at typical), so the earlier runs never ran 20, 21, 22, 25, 27 or 28 on transistors. Its co-simulation is checked on kit flip-flops by `make cosim-check` (doc/notes/modulator.md), and the loop bench still runs it, with spreading off.

## Results on transistors

### Ten cycles over the whole ratio range

The cycles bench with the ratio sequence, every block as schematic transistors with estimated wire loads and today's oscillator core, run outside signoff with `PLL_JOBS=1 make cycles CORNER=...` on 24 December 2026, beside the loop bench's main run, with about twelve ngspice runs on the machine (load average near 10 on 8 cores). Each run counted 24 through the start-up, then 20, 28, 21, 27, 22, 26, 23, 25, 24, 24, then 24, and every count matched its commanded ratio.

| corner | UTC | start state | ratios seen | count_errors | correction_sign | power_mw | preset error, first and last | cycles run | wall time |
|---|---|---|---|---|---|---|---|---|---|
| typical | 06:02 to 06:20 | band 4, 0.5451 V, -14 ppm, -336.1 MHz/V | 20 to 28 (9) | 0 | 1 (+880 fC) | 8.744 | -1000 ps, -158 ps | 8.4 min, 2.693 s a simulated ns | 18.1 min |
| slow | 06:11 to 06:26 | band 4, 0.521 V, -165 ppm, -419.6 MHz/V | 20 to 28 (9) | 0 | 1 (+631 fC) | 8.376 | -1000 ps, -312 ps | 5.6 min, 1.828 s a simulated ns | 15.0 min |
| fast | 06:25 to 06:44 | band 3, 0.504 V, -563 ppm, -221.7 MHz/V | 20 to 28 (9) | 0 | 1 (+1039 fC) | 9.885 | -1000 ps, -199 ps | 8.4 min, 2.730 s a simulated ns | 18.3 min |

The planted pump swap (tests/faults/cp_up_down_swapped.patch, applied to a copy of the project) still reads correction_sign = 0 with the sequence: -1232 fC, a last error of -1775 ps, and count_errors = 0 over 20 to 28 (typical, 24 December 2026, 06:50 to 07:01 UTC, `PLL_JOBS=2 make cycles`).

The tuning runs went one at a time in these runs (PLL_JOBS=1), which added about 5 minutes to each against three side by side. The run's stop is unchanged, so signoff's cycles bench takes as long as before.

With the drawable core, the 2.31 nH coil and the third output path, the same bench (`make cycles CORNER=...`, 24 December 2026, the three corners side by side from 08:16 to about 08:28 UTC, beside two settle runs, three noise runs and the logic bench) starts from the first guess alone and gave:

| corner | start state | ratios seen | count_errors | correction_sign | power_mw | cycles run |
|---|---|---|---|---|---|---|
| typical | band 5, 0.4386 V, +28 ppm, one tuning run | 20 to 28 (9) | 0 | 1 | 9.825 | 5.1 min |
| slow | band 4, 0.5419 V, -772 ppm, one tuning run | 20 to 28 (9) | 0 | 1 | 9.159 | 4.5 min |
| fast | band 3, 0.5908 V, -475 ppm, three tuning runs (the first guess of 0.6108 V read -2306 ppm) | 20 to 28 (9) | 0 | 1 | 11.263 | 5.1 min |

Power rose by about 1.1 to 1.4 mW with the output path's third attempt (doc/notes/output.md). The fast first guess is now the preset of the run that was kept.

### Earlier runs

Every block as schematic transistors with estimated wire loads and the modulator in d_cosim, with the repaired oscillator (varactors' well on vctrl, the tail's own reference with settle held high) and the dividers started from the warm run's state. Runs of 22 December between 14:26 and 14:41 UTC, each with five to seven other ngspice runs on the machine. The start state gives the filter's preset level, the tuning run's error and the gain measured where the search made two runs.

| run | corner | start state | count_errors | correction_sign | power_mw | preset error, first and last | wall time |
|---|---|---|---|---|---|---|---|
| `benches/pll.py cycles` | typical | band 4, 0.547 V, -112 ppm | 0 | 1 (+758 fC) | 6.790 | -1000 ps, -234 ps | 10.1 min |
| `benches/pll.py cycles` | slow | band 4, 0.521 V, -15 ppm, -436 MHz/V | 0 | 1 (+546 fC) | 6.484 | -1000 ps, -415 ps | 12.8 min |
| `benches/pll.py cycles` | fast | band 3, 0.507 V, -586 ppm, -221 MHz/V | 0 | 1 (+887 fC) | 7.479 | -1000 ps, -284 ps | 14.4 min |

Before the warm run, the same bench set the start states 30 to 110 mV lower (0.507, 0.510 and 0.394 V), because each tuning run read the oscillator while the dividers' start was still pulling on vbn. The runs of 06:10 to 06:35 UTC from those states also passed (count_errors 0 and correction_sign 1 at every corner, 6.882 mW at typical), and the planted pump fault read 0 there (-1150 fC at typical).

The fast corner now runs, since the operating point leaves the clocked blocks out. The modulator commanded 23, 26 and 23 in the cycles it reached at every corner, and every count matched. With the oscillator's gain negative, positive charge slows it, which is what a divider that leads (a negative error) needs. The planted swap pumps the other way and reads 0.

The loop bench locks. From a -560 ps start (fdiv leading) it printed a mean error of +20.66 ps and +27.57 ppm over the last 32 reference cycles, against 50 ps and 100 ppm (`benches/pll.py loop --plot` at typical, 22 December 14:26 to 15:44 UTC, 65.2 min for the 2 us run at 1.955 s a simulated ns, with up to seven other ngspice runs on the machine). It started in band 4 with the filter at 0.547 V, 23 ppm above 3.000 GHz, measured -362 MHz/V there and set the pump to code 2 (about 22 uA). It was the plot in doc/img/lock_transient.png until the run of 24 December.

| time | phase error at the detector | frequency error, 40 ns windows | vctrl, time average |
|---|---|---|---|
| 0 | -560.0 ps | -2550 ppm | 0.540 V |
| 87 ns | -429.0 ps | -1938 ppm (50 to 90 ns) | 0.561 V |
| 327 ns | -46.1 ps | -1054 ppm (300 to 340 ns) | 0.554 V |
| 407 ns | +20.2 ps | | |
| 647 ns | +84.2 ps | +43 ppm (700 to 740 ns) | 0.544 V |
| 1047 ns | +56.9 ps | +85 ppm (1000 to 1040 ns) | 0.544 V |
| 1527 ns | +31.0 ps | +37 ppm (1500 to 1540 ns) | 0.544 V |
| 1927 ns | +19.0 ps | +27 ppm (1950 to 1990 ns) | 0.544 V |

The error crosses zero after 0.37 us, overshoots to 84 ps and then decays through the zero at R1 C1, as the behavioural loop does (below). The first 40 ns run slow while the varactors draw their start-up charge from vctrl, which the pump's first corrections add to.

Two earlier runs missed the rows, and both started from states that the tuning runs had misread:

| attempt | start | phase_error_ps | freq_error_ppm | run |
|---|---|---|---|---|
| 1 | band 4, 0.508 V, code 4; detector outputs and every clocked node from zero | -265.6 and -253.4 (signed) | -176.0 and -165.7 | `make loop`, 22 December 06:28 to 07:32 UTC, and the CI clean-clone run of the same deck |
| 2 | band 4, 0.507 V, code 5; detector outputs idle, the other clocked nodes from zero | -253.39 | -165.71 | `benches/pll.py loop`, 22 December 14:00 to 15:08 UTC |
| 3 | band 4, 0.547 V, code 2; dividers from the warm run's state | +20.66 | +27.57 | as above |

In the first two runs the loop began about 2500 ppm slow and settled near 0.546 V, 40 mV above its start. The dividers' start from zero had kicked vbn, and every tuning run read the oscillator before the tail current had come back (see the design failures below). Starting the detector's outputs idle changed nothing measurable. With the dividers started from the warm run, vbn holds and the tuning finds the state that the loop keeps.

The varactors' gate current, from the model, is about 1.0 nA while the oscillator runs at typical (doc/notes/vco.md), which is an estimated 0.4 ps of static error at 22 uA (calculation). An earlier estimate of 0.17 uA and -57 ps came from the mean current at the vctrl pin, which at the 6.7 ps step is a residue of the integration and not a leak. That residue, 25 to 40 nA in oscillator-alone runs, is also in this bench and is worth an estimated 9 to 15 ps of the mean error.

## Behavioural loop

Before the blocks existed the loop was closed on stand-ins in benches/behavioural/ (`--stand-in` lists them): an ideal tuning line of 200 MHz/V at 3.000 GHz and 0.55 V, a divide-by-24 of XSPICE gates, a tri-state detector of XSPICE flip-flops with a 150 ps reset, an ideal 40 uA pump, and the filter of ideal parts at R1 = 13 kOhm, C1 = 130 pF, C2 = 2.7 pF, R3 = 10 kOhm and C3 = 2.34 pF (pole at 6.8 MHz). From 560 ps (fdiv leading) it gives:

| run | start_phase_error_ps | phase_error_ps | freq_error_ppm | wall time |
|---|---|---|---|---|
| `pll.py loop --stand-in` every block, 2 us, typical, pulse reference | -600.2 | 31.8 | 25.4 | 20 s |
| the same with the PWL reference and the start search of the final bench | -560.0 | 38.9 | 22.2 | 19 s |
| the same after the repair: a tuning line of -200 MHz/V with the control input's 1.7 pF behind 770 Ohm, R3 = 8 kOhm, C3 = 1.5 pF, pump crossed at the top level | -560.0 | 38.9 | 20.6 | 19 s |

The error crosses zero after about 0.3 us, overshoots to about 85 ps and then decays slowly through the zero at R1 C1, so less than a fifth of the 50 ps row is left at 2 us. A linear calculation of the same loop (not a simulation) gives 34 ps for the mean over the last 32 reference cycles at 2 us, 26 ps with 20 % more loop gain and 22 ps with 40 % more.

The cycles bench on the same stand-ins, with the modulator in d_cosim and the stand-in divider fixed at 24, printed count_errors = 3 (the modulator's first 23, 26, 23 against 24 counted), correction_sign = 1 (-779 fC against a -1000 ps start) and power_mw = 0.063 (the stand-ins' bias only). With P also held at 8 by the modulator's stand-in it printed count_errors = 0. That pair shows the count check catching a divider that ignores P.

## Swap record

Blocks went from stand-in to transistors at the typical corner, in this order.

| swap | what moved | what broke | fix |
|---|---|---|---|
| refbuf, pfd | the reference reaches the detector 131 ps after the source (81 ps in the later refbuf) | start error read -691 ps instead of -560 ps | the short runs measure the delay and the start subtracts it |
| vco (first cut) | lock near 0.42 V in band 4 | frequency drifted by about 4000 ppm over 120 ns; the tank kick about vdd/2 moved its common mode by 90 mV | varactor gates preset against the tank's running common mode, frequency measured late in each run |
| lpf | R1, C1, C2, R3, C3 from the cell | nothing | |
| bias_cgm, icp_ref, cp, preset | the real bias moved the oscillator up 3 % at 0.55 V | 3.000 GHz outside the window in band 3 | band 4 for that cut |
| mmd, outdiv | 3 s a simulated ns against 0.85 without them | the divider left its operating point with cycles of 8 and 16 tank cycles, so an extra fdiv edge came before the first reference edge | the reference's first edges followed the divider's start-up edges |
| mmd (00:04 cut) | | no operating point by any stepping method; a kick across the tank gave 3 kA in the coil at the operating point | transient fallback at 1 ns, every run started from the operating point's node voltages with uic, and the kick moved to the varactor gates |

## Run length and the model comparison

The loop bench in signoff runs for 2.0 us (`--stop 2.0e-6`, also used by `make loop`). The step comes at 0.2 us, so the response after it is as long as the whole run was before the settled start. Until then the bench ran for 1.8 us. With the model, settle and logic benches added, a 2 us run would leave CI only a minute or two under its 100-minute cap. A second 2 us run of the same deck (`benches/pll.py loop` at typical, 22 December 19:05 to 20:13 UTC, 63.4 min at 1.903 s a simulated ns) repeated the figures above exactly, and its waveform gives the figures that shorter runs would have printed, each taken over the last 32 reference cycles before the stop:

| stop | phase_error_ps | freq_error_ppm |
|---|---|---|
| 1.4 us | 42.5 | 53.4 |
| 1.6 us | 33.4 | 37.9 |
| 1.8 us | 26.5 | 31.0 |
| 2.0 us | 20.7 | 27.6 |

At 1.8 us the error is still falling by about 3 ps every 100 ns, and both rows keep more than 20 units of margin. The run length is a choice of CI time, and the lock rows are unchanged.

The CI clean-clone run of 22 December (started 20:55 UTC) ran the 1.8 us deck with the output path's new converter (quad2cmos), whose bias copies load vbn. Its three tuning runs read -317, +58 and -4 ppm and put the start at band 4, 0.5357 V, where it measured -379.4 MHz/V and chose pump code 1 (21.3 uA). The 1.8 us run took 59.8 min at 1.993 s a simulated ns with the machine otherwise idle for most of it. It printed +23.68 ps and +30.08 ppm, and step_mismatch_pct = 18.33. The error crossed zero at 0.39 us and overshot to +73.6 ps at 0.68 us. Its loop.raw gave doc/img/lock_transient.png until the run of 24 December.

A run of the bench outside signoff on 23 December 2026 (05:30 to 06:24 UTC, typical, with the oscillator's 2 um-finger tail filter, 150 kOhm filter resistor, 800 uA reference and local vctrl cap, the tuning runs side by side) kept band 4 at 0.5451 V after two rounds of three tuning runs (the first round read -229 ppm at the first guess), measured -336.3 MHz/V on the tuning line and set pump code 4 (24.3 uA). The 1.8 us run took 47.0 minutes at 1.568 s a simulated ns with four to eleven other ngspice runs on the machine. It printed start_phase_error_ps = -560.0, phase_error_ps = 24.66 and freq_error_ppm = 28.51. The error crossed zero at 0.34 us and overshot to +92.8 ps at 0.59 us. The bench then stopped in the model comparison, because benches/model.py had been changed after the run started, and the comparison was finished from the same run's waveform with the bench's own functions: step_mismatch_pct = 21.07, over the row's 20 %. doc/img/lock_transient.png was drawn from this run's loop.raw until the run of 24 December, which drew it anew (Model comparison).

With the drawable oscillator core (doc/notes/vco.md, Results), the start-state search alone (`make loop-tune`, outside signoff, 24 December 2026, 06:26 to 06:45 UTC, schematic, sharing three simulators with the tuning bench) kept band 4 from the first round at a preset of 0.5196 V, whose middle run read -50 ppm. Its tuning line put 3.000 GHz 0.4 mV lower at -358.6 MHz/V (pump code 2), so the typical first guess in benches/pll.py is 0.5192 V. A second search from that guess (06:45 to 06:56 UTC) read -3 ppm in the first round's middle run and took 599 s. The slow and fast guesses moved by the tuning bench's shift of the lock point (-38.5 and -9.5 mV, to 0.4825 and 0.4945 V). Neither the loop run nor the cycles benches were run on this core.

Until 24 December the comparison started the model in frequency lock. On the 19:05 UTC run it gave 18.51 %, with the largest gap at cycle 22 (transistors -247 ps, model -351 ps), and after the overshoot the two agreed within 2.3 % of the step. The early gap came from the oscillator's first 40 ns, which ran about 2550 ppm slow while the varactors took their start-up charge, and which the model did not see. On those recorded errors (tests/cases/loop_step_errors.txt) the figure fell as the model's pump current rose (22.47 % at 0.9 times, 15.40 % at 1.1 times, 9.16 % at 1.45 times), so the row could not tell a wrong loop gain. The comparison now starts both from the same state (Model comparison).

## Model comparison

The loop bench compares the transistors' error at each reference edge from the step on with the linear model's (taffrail/model/linear.py, `phase_step_response_sampled`) at the run's own loop parameters. These are the gain from the tuning line through runs at least 20 mV apart, the pump current at the run's code from an operating point of cp with icp_ref, the filter read from the netlist and the control input from an ac run at the start state. Both start from the same step: the transistors' errors are taken from the settled error before the step, and the model starts from the step's own error. step_mismatch_pct is the largest gap, in % of the start error.

The bench also prints the figure with the model's pump current scaled by 0.9 and 1.1 (step_mismatch_icp_0p9_pct, step_mismatch_icp_1p1_pct). A comparison that can tell a wrong loop gain reads more at 0.9 and 1.1 than at 1.0. overshoot_ps and model_overshoot_ps compare the two responses' overshoots, which should agree within 15 %. `python3 -m pytest -q tests/test_loop_comparison.py` checks the settled start's edges and checks, the overshoots, the start-error refusal, and the discrimination on recorded errors (tests/cases/, written by the bench's write_step_case). Each loop run leaves start.json (band, code, preset, gain and the step's edge) and step_case.txt (the error at each edge from the step on, with the model's parameters) in its run folder, so that the comparison can be redone from the run's waveforms.

Until the settled start, the comparison started at the preset itself, with the oscillator still drifting after the varactors' start-up draw and the pump delivering up to 2.8 times its charge (Design failures). A second run of the kept start with the pump idle for 200 ns (the drift run) gave the oscillator's lateness against an ideal 3.000 GHz clock at each edge, and the model took it as an open-loop disturbance of the divider's phase. Past 200 ns that drift was carried on at the last period's frequency. In the recorded case of 24 December it reads +36.6 ps at edge 24, near the end of the drift run, and then +78.0 ps at edge 50 and +355.6 ps at edge 224, none of which was simulated. The drift run is gone, and step_mismatch_pct keeps its drift argument only for the recorded case of 24 December (tests/cases/loop_step_same_start.txt). The runs below up to the CI run of d573356 used that method.

### Run of 24 December 2026

`make loop` at typical, every block as schematic transistors with estimated wire loads and today's oscillator core (cells/vco_core.sch as on this branch, before the core is resized), 05:56 to 07:10 UTC, beside the cycles runs with about twelve ngspice runs on the machine.

| step | UTC | figures |
|---|---|---|
| start state | 05:56 to 06:00 (4.3 min) | one round of three tuning runs side by side: band 4, preset 0.5451 V, vctrl 0.5419 V over the kept run's last 12 ns, -14 ppm, -336.1 MHz/V on the line through runs 42 mV apart, pump code 4 (24.34 uA) |
| 50 ns slice | 06:00 to 06:03 | 2.720 s a simulated ns, start error -560.0 ps |
| drift run, 200 ns, pump idle | 06:00 to 06:10 (9.2 min) | 2.738 s a simulated ns |
| main run, 1.8 us | 06:03 to 07:10 (67.7 min) | 2.255 s a simulated ns, 3.55 iterations a step |

| figure | value |
|---|---|
| start_phase_error_ps | -560.0 |
| phase_error_ps (signed) | 25.00 (+25.00) |
| freq_error_ppm (signed) | 28.66 (+28.66) |
| phase_error_final_ps, phase_error_tau_us | 12.13, 0.549 |
| step_mismatch_pct | 16.17, largest gap at edge 22 (transistors -230.7 ps, model -321.2 ps) |
| step_mismatch_icp_0p9_pct, step_mismatch_icp_1p1_pct | 20.00, 13.10 |
| step_mismatch_no_drift_pct | 21.38 |

In the drift run vctrl averaged 516.9 mV over the first reference cycle, 0.532 V over the second, 0.5416 V at 40 to 48 ns and 0.5444 V at 190 to 200 ns. The oscillator's phase fell 11.9 ps behind an ideal 3.000 GHz clock in the first cycle and then about 1 ps a cycle, rising to 1.6 ps a cycle (200 ppm slow) by 200 ns, as vctrl recovered toward the level held on C1. The tuning run had read -14 ppm over 48 to 60 ns, before that recovery. The drift reached +19.6 ps at edge 12 and +36.6 ps at edge 24, and the extrapolation at the last period's frequency gives +317 ps at edge 200. Holding the drift at its 200 ns value instead gives 16.70 % (21.63 and 13.10 % at 0.9 and 1.1 times), a calculation on the same waveforms.

The row's 20 % is met at 16.17 %, with 3.8 points of margin. The comparison still does not discriminate, though. The figure falls as the model's pump current rises (29.95, 24.61, 20.00, 16.17, 13.10, 10.66 and 8.73 % at 0.7, 0.8, 0.9, 1.0, 1.1, 1.2 and 1.3 times, up again to 10.59 % at 1.45 times), so the test of discrimination in tests/test_loop_comparison.py stays in as a listed miss (xfail). The transistors close the error faster than the model in the first 30 cycles (about 16 ps a cycle at edges 5 to 10, against 9 ps for the model). The oscillator's gain there is not the cause, because the main run's vctrl and frequency against the drift run's read -317 to -339 MHz/V over edges 1 to 24. The pump is the likely cause, although this has not been checked on the loop run, whose deck saves no pump current. In the cycles run at typical (24 December 06:02 UTC, code 16, about 40 uA) the charge of each pump pulse rang after the start: 57, 92, 109, 82, 36, 12, 7, 20, 40 and 49 fC over the first ten cycles at errors of -1000 to -757 ps, against about 35 uA times the error from cycle 18 on, with less than 1 uA between pulses. Over those ten cycles the pump gave 504 fC, 1.6 times what its settled 35 uA would give (1.4 times at 40 uA), which is about where the comparison reads least (doc/notes/pump.md). The pump-idle drift run can't carry this. The next step is to probe the pump's output in the loop bench and find the ringing's source in the pump, or, failing that, to hand the measured charge to the model as the drift is.

### CI run of 2ffa127

The clean-clone CI run of 2ffa127 (24 December 2026, loop bench 15:57:30 to 17:09:31 UTC, schematic, with the drawable core and the 2.31 nH coil) started from the band 4 preset of 0.5895 V. Its middle tuning run read +14 ppm, the tuning line gave -327.7 MHz/V and pump code 5 (25.56 uA in the model).

| figure | value |
|---|---|
| start_phase_error_ps | -560.0 |
| phase_error_ps (signed) | 7.94 (-7.94) |
| freq_error_ppm (signed) | 9.46 (+9.46) |
| phase_error_final_ps, phase_error_tau_us | -10.03, 0.335 |
| step_mismatch_pct | 14.07 |
| step_mismatch_icp_0p9_pct, step_mismatch_icp_1p1_pct | 17.64, 11.29 |
| step_mismatch_no_drift_pct | 15.92 |
| drift with the pump idle | +16.8 ps at edge 12, +14.0 ps at edge 24 |
| run time | 68.0 min for the 1.8 us run at 2.266 s a simulated ns, 8.3 min for the drift run |

The error crossed zero at 0.44 us and overshot to +30.9 ps at 0.62 us. Both lock rows are met, with 42 ps and 91 ppm of margin, and the model comparison with 5.9 points. The figure again falls as the model's pump current rises, so the comparison still does not discriminate. doc/img/lock_transient.png is drawn from this run's loop.raw by the bench's plot function.

### CI run of d573356, on the extracted core

The clean-clone CI run of d573356 (25 December 2026, loop bench 01:41:33 to 02:47:36 UTC) simulated the drawn core's extracted netlist with the 2.0 nH coil. It started from the band 5 preset of 0.525 V, with both of the core's vctrl cap squares preset. Its middle tuning run read -14 ppm, the tuning line gave -294.1 MHz/V and pump code 7 (27.26 uA in the model).

| figure | value |
|---|---|
| start_phase_error_ps | -560.0 |
| phase_error_ps (signed) | 30.26 (+30.26) |
| freq_error_ppm (signed) | 29.41 (+29.41) |
| phase_error_final_ps, phase_error_tau_us | 16.70, 0.553 |
| step_mismatch_pct | 11.33 |
| step_mismatch_icp_0p9_pct, step_mismatch_icp_1p1_pct | 15.07, 8.60 |
| step_mismatch_no_drift_pct | 16.53 |
| drift with the pump idle | +16.6 ps at edge 12, +35.4 ps at edge 24 |
| run time | 61.8 min for the 1.8 us run at 2.058 s a simulated ns, 8.4 min for the drift run |

The error crossed zero at 0.37 us and overshot to +92.1 ps at 0.63 us, three times the overshoot of the run of 2ffa127, and then fell on a 0.553 us tail. Both lock rows are met, with 19.7 ps and 70.6 ppm of margin, and the model comparison with 8.7 points. The figure again falls as the model's pump current rises, so the comparison still does not discriminate. doc/img/lock_transient.png is drawn from this run's loop.raw by the bench's plot function, whose title now says whether the netlist holds the extracted core.

### Pump charge after a start from presets

benches/loop_start.py repeats the start of the CI run of d573356 for 64 ns (band 5, code 7, the filter at 0.525 V, the reference 560 ps late, the extracted core) with the pump's output current probed. Its three runs differ only in the pump's inner nodes. `make loop-start` runs it in build/run/loop_start-typical/ (about 8 minutes). The charge into vcp in each cycle, from the midpoint before its reference edge to the one after, reads as follows against Icp times the error (27.26 uA, 15.3 to 14.0 fC), at typical on the extracted core (25 December 2026, 12:15 to 12:23 UTC):

| pump's inner nodes from | charge in cycles 0 to 5, fC | against Icp times the error |
|---|---|---|
| an operating point with vcp free, at the lock table's code 16 (the old start) | 31.8, 40.0, 41.7, 32.9, 18.0, 8.9 | 2.09, 2.68, 2.83, 2.26, 1.26, 0.64 |
| vcp held at 0.525 V, code 16 | 21.0, 10.1, 5.2, 4.9, 7.8, 11.7 | 1.38, 0.68, 0.35, 0.33, 0.53, 0.80 |
| vcp held at 0.525 V, code 7 (the run's) | 14.8, 13.5, 14.0, 14.7, 15.0, 14.7 | 0.97, 0.91, 0.95, 1.00, 1.02, 1.01 |

The first row repeats the charge that the CI run's loop deck showed (30.8, 39.8, 41.5, 32.3, 17.7 and 8.8 fC) within 1 fC. With nothing holding vcp, the operating point left it to the pump's own leakage and found it at 0.110 V, with the dump node at 0.132 V and the replica's rep at 0.137 V. Every run set the filter back to the preset with .ic but kept the pump's nodes, so the dump buffer and the replica amplifier started 390 mV below vcp, each with 2 pF to charge. The dump node reached 0.308 V at 7 ns and 0.574 V at 24 ns. Until then each change-over of the switches shared charge from the dump side into the filter, and the replica trimmed UP for the wrong voltage. With vcp held but the pump at code 16, the segments' gate (nc) started at 330 mV instead of the 355 mV of code 7, and its 2 pF held it low for tens of ns (340.6 mV at 48 ns). In all three runs vctrl fell to 510.6 mV at 7 ns, so that dip is the varactors' start-up draw (Start state) and not the pump.

### Settled start on the extracted core

`make loop CORNER=typical` ran twice outside signoff on 25 December 2026, on the extracted core, beside a CI clean-clone run and other benches (load average about 15 on 8 cores). The first run (12:03 to 13:07 UTC) took the pump's nodes from an operating point at the lock table's code 16. The second (`SIGNOFF_DIR=build/run/loop-typical-2 PLL_JOBS=2`, 12:24 to 13:30 UTC) ran the bench of 8727c01, whose operating point uses the run's code 7. Both kept the same start: band 5, tune5_4 at +5 ppm (shift +0.81 mV), -294.1 MHz/V, code 7 (27.26 uA), and C1 moved by -4.309 mV. Each printed every figure and then exited non-zero on the frequency check. The bench now withholds step_mismatch_pct after an unsettled step instead (Measurements).

| figure | code 16 operating point | 8727c01 |
|---|---|---|
| settled_phase_error_ps | -15.12 | -15.62 |
| settled_freq_ppm | 170.98 | 172.91 |
| settled_charge_pct | 1.09 | 1.10 |
| start_phase_error_ps | 556.7 | 556.6 |
| start_charge_ratio | 1.021 | 1.022 |
| phase_error_ps (signed) | 65.61 (-65.61) | 65.58 (-65.58) |
| freq_error_ppm (signed) | 35.59 (-35.59) | 35.50 (-35.50) |
| phase_error_final_ps, phase_error_tau_us | -41.10, 0.723 | -41.30, 0.718 |
| step_mismatch_pct | 8.68 | 8.67 |
| step_mismatch_icp_0p9_pct, step_mismatch_icp_1p1_pct | 14.49, 5.12 | 14.48, 5.04 |
| overshoot_ps, model_overshoot_ps | 108.59, 80.03 | 108.17, 80.03 |
| main run | 58.1 min, 1.743 s a simulated ns | 57.3 min, 1.718 s a simulated ns |

The pump now delivers its charge after the step. In the second run it gave 15.0, 15.4, 15.6, 15.5 and 15.3 fC over the first five cycles at errors of 541 to 527 ps, and 1.022 times Icp times the error over ten cycles. Before the step its charge matched Icp times the error within 1.1 % of Icp times the step.

The oscillator had not settled, though. It ran 172.9 ppm fast over the four cycles before the step, and the error fell by 1.4 ps a cycle, from +16.4 ps at the first edge to -17.7 ps at edge 24. That drift carries on past the step and makes the loop look faster than the model. The transistors cross zero at the 49th edge after the step and the model at the 56th, and the first run's recorded errors read least near 1.1 to 1.2 times the model's pump current (8.68, 5.12 and 6.62 % at 1.0, 1.1 and 1.2 times, a calculation on its step_case.txt). These figures are therefore not a comparison from a settled state. The second run's errors are kept as tests/cases/loop_step_settled_extracted.txt, and its discrimination and overshoot tests stay in as listed misses.

The lock row is missed at 65.58 ps. The step now makes fdiv late, so the error overshoots to about -124 ps and decays toward its static value on the slow tail of the zero at R1 C1. Over the last 32 cycles of the first run the pump's charge sits 0.47 fC a cycle below Icp times the error, a sink of about 58 nA, which would hold the error near -17 ps, on the same side as the overshoot (a calculation with measure.cycle_charges on the probe's current in that run's loop.raw). In the CI run of d573356 fdiv led at the start, the overshoot was positive, and the tail ran toward +16.70 ps. The oscillator was still slow at the end as well (-77, -46 and -36 ppm over 200 ns windows from 1.2, 1.5 and 1.75 us, the same calculation).

The clean-clone CI run of 31e79db (loop bench 14:17 to 15:16 UTC, nothing else on the machine) printed every figure of the second column again, with the 2.0 us run at 1.607 s a simulated ns (53.6 minutes). signoff judged lock_typical_frequency met and lock_typical_phase missed, and model_agreement failed for want of its figure, as the bench intends after an unsettled step.

After the core's source and drain rails were drawn 0.24 um apart (4.3 fF less on each tank node, doc/notes/vco.md, Extracted capacitance), the clean-clone CI run of 16c786e (27 December 2026, start state 4.8 minutes, 2.0 us run 56.3 minutes at 1.688 s a simulated ns, nothing else on the machine) printed settled_freq_ppm 151.40, settled_charge_pct 2.02, start_phase_error_ps 557.0, start_charge_ratio 1.031, phase_error_ps 62.70 (-62.70), freq_error_ppm 34.28 (-34.28), phase_error_final_ps -39.96 with phase_error_tau_us 0.706, and overshoot_ps 107.10 against the model's 80.27. Its log gives step_mismatch_pct as 8.03 %, and 13.83 and 4.94 % at 0.9 and 1.1 times the model's pump current. The verdicts are those of 31e79db.

## Design failures

The first CI run with the drawable core and the 2.31 nH coil started the loop in band 5 at 0.4386 V, where the model's calibration locks at typical. The error settled with a 0.784 us tail toward 22.4 ps and read 68.18 ps over the last 32 cycles at 1.8 us, against the 50 ps of lock_typical_phase (CI run of ce84c78, 24 December 2026 08:58 to 10:10 UTC). In band 5 the lock sits at 0.43 V, and the pump-idle drift was larger than in band 4 (25.94 % without it against 21.38 %). The typical start went back to band 4, where the previous core had locked at 25.0 ps. A start-state search there (`make loop-tune`, 24 December 2026 10:20 to 10:27 UTC) put 3.000 GHz at a 0.5895 V preset (+21 ppm, -314.8 MHz/V), which is the first guess now. The CI run of 2ffa127 locked from it at 7.94 ps (CI run of 2ffa127 above).

| failure | cause | fix |
|---|---|---|
| the step comparison read less as the model's pump current rose (22.47, 18.51 and 15.40 % at 0.9, 1.0 and 1.1 times on the 22 December run), so it could not tell a wrong loop gain | the oscillator drifted after the preset (vctrl 25 mV under its preset over the first cycle) before the loop acted, which the model, started in frequency lock, did not have | the pump-idle drift from the same start reaches the model as a disturbance (16.17 % on the run of 24 December 05:56 UTC). It still does not discriminate (20.00 and 13.10 % at 0.9 and 1.1 times), probably through the pump's own start-up charge (Model comparison), which is open |
| on the extracted core the loop read 300.86 ps and 234.50 ppm at 1.8 us, with the pump-idle oscillator 2200 ppm slow after 200 ns (CI run of 5c651eb, 24 December 2026) | the drawn core's vctrl cap is two squares, and the bench preset the inner node of one; the other's took 0.110 V from the operating point and drew its charge from vctrl, which sat about 26 mV low while the tuning runs measured and then recovered through R1 | both squares' inner nodes are preset, and the first guess at typical moved to 0.525 V; the CI run of d573356 locked at 30.26 ps and 29.41 ppm (doc/notes/ci.md) |
| the pump delivered 2.0 to 2.8 times Icp times the error over the first four cycles of the loop run, and the model comparison followed that start rather than the loop gain (CI run of d573356) | the operating point left vcp floating at 0.110 V and set the dump buffer and the replica amplifier for it, so each run started them 390 mV under vcp. It also took the lock table's pump code (16), where the run used 7 | the operating point holds vcp at the preset with a source and takes the run's code, which gives 0.91 to 1.02 times from the same start (Pump charge after a start from presets). The loop bench also steps from a settled lock |
| the loop bench's step at edge 25 found the oscillator 172.9 ppm fast against the 20 ppm of a settled step, so the comparison rests on a moving start (Settled start on the extracted core) | the oscillator's own frequency still moves after the 60 ns tuning runs have read it. The operating point is found with the tank damped, and once the oscillator runs, vbn falls 0.54 mV and vbp rises 0.50 mV by 300 ns, while the tail's vref rises 0.7 mV and vtail falls 0.85 mV by 700 ns. At the tuning line's lock voltage the oscillator then runs about 80 ppm fast from 250 ns on. With only C1 moved, vctrl also recovers from the varactors' draw through R1 and sits 2.6 mV under its lock level at 40 to 48 ns (+240 ppm). The reference also starts at lock_error (+16.7 ps, the final value of the old start's run), while this start holds about -17 ps. These figures come from the second run's loop.spice, edited by hand and run with ngspice at 12:36 to 13:29 UTC: 240 ns as it is, then 240 ns and 700 ns with the pump's switch inputs tied off as in the tuning runs and the bias and oscillator nodes saved | not fixed, and the cause is not fully found. A trial that started the nodes of bias_cgm, icp_ref and vco_tail from the end of a 400 ns warm run, as the dividers' nodes start, read +316.7 ppm at the step instead (the bench with WARM_UP_RUN and the warm run's node list changed by a script that was not kept, `--stop 3.1e-7`, 25 December 2026 13:37 to 14:00 UTC, extracted core; settled_charge_pct 2.07, start_charge_ratio 0.995). Until the start settles, the bench withholds step_mismatch_pct |
| lock_typical_phase missed at 65.58 ps with the settled start (Settled start on the extracted core) | probably the slow tail after a 108 ps overshoot on the side of the static error, which a 58 nA sink at the pump's output in lock holds near -17 ps, together with the oscillator's unsettled start. The source of the sink was not found | not fixed |
| behavioural oscillator stuck at its operating point | ngspice's u(0) is 0.5, so the phase integrator's operating point ran to 1e21 V | integrate only for time > 0 |
| modulator output stayed at P = 8 for 4000 cycles | rst_n held high from t = 0 gave the asynchronous reset no edge, so the registers stayed unknown | rst_n pulsed low at the start |
| cycles run lost most of its first period to dn | the divider's first edge came at 0.03 ns, before the reference could lead it | preset error taken with the reference late, as in the loop run |
| .probe found no pump current | ngspice's .probe reaches only instances at the deck's top level | the top level's body is placed in each deck instead of an instance of pll |
| the main run's divider edges came 1.34 ns after those of the short run it was aligned to, so a -1 ns preset read +336 ps | the divider leaves its balanced operating point through metastable latches, and the reference's breakpoints in the short run alone changed the time steps enough to move that | the short runs give the reference edges only in their last two periods, after the main run's first reference edge |
| tuning oscillated between two control voltages | the slope guess of 200 MHz/V was half the first-cut oscillator's local gain | secant steps |
| reltol=2e-3 (30 % faster) lost the operating point | Newton no longer converged at the looser tolerance | left at 1e-3 |
| uic with .ic on the filter's nodes left C1 at 0 V | cap_cmim holds its charge on an internal node behind 55 mOhm | the cap's internal nodes are preset too |
| the first tuning run at typical read vctrl 0.488 V for a 0.547 V preset (6000 ppm fast) once the core had its local vctrl cap | that cap's internal node took the operating point's 0.087 V and drew its charge from vctrl | the core's local cap is preset with the filter (0.544 V and -229 ppm in the same run after the fix, 23 December 05:30 UTC) |
| with the repaired core the operating point took over 10 minutes and then aborted, cycling through gmin stepping, source stepping and the transient fallback | the fallback's 100 ns ended with the oscillator running and the tail's 100 pF gate cap still charging, so no Newton step from there converged | the operating point covers the analog blocks alone, with the tank damped by a resistor that carries no current at balance (1.4 s) |
| vctrl dipped 120 mV in the first 2 ns of each run and the frequency crept 1 MHz a ns for 60 ns | uic starts the devices' internal nodes at 0 V, and the varactors' wells, now on vctrl, charged theirs from the filter | every node of the deck is given by .ic without uic, so each run's own operating point sets the internal nodes |
| the typical start state landed at 0.77 V in band 3, where the gain is -100 MHz/V | band 3 cannot reach 2.985 GHz at typical, so the band that the calibration keeps is band 4 | start bands per corner as the band search would choose them |
| the tuning runs set the typical start at 0.507 V, but the loop settled near 0.546 V, and it began 2000 ppm slow | the dividers started from zero and kicked vbn 19 mV up, which moved the tail current for about 300 ns, so each 60 ns tuning run read the oscillator 4000 ppm away from its settled frequency | the dividers start from the running state of a warm run, and vbn then holds within 0.5 mV |

## Open problems

1. The model comparison has no valid figure. From the settled start on the extracted core the pump delivers its charge (start_charge_ratio 1.022), but the oscillator runs 172.9 ppm fast at the step, the figure reads 8.67 % and still falls as the model's pump current rises (14.48 and 5.04 % at 0.9 and 1.1 times), and the overshoot is 108.17 ps against the model's 80.03 ps. The oscillator's start must settle before the step, and starting the bias from a longer warm run did not do it (Design failures). The lock row lock_typical_phase reads 65.58 ps from the same start.
2. The tail gate drifts when the settle switch opens (doc/notes/vco.md), which the loop bench does not see because it holds the switch closed.
3. The gain in lock spreads from -221 to -436 MHz/V over the corners (cycles start states), so the pump code runs from 14 at fast down to 0 at slow, where the gain asks for about 2 codes less current than code 0 gives, and the filter resistors' jitter must be closed at each corner's gain.
4. The bench's 6.7 ps step leaves a residue of 25 to 40 nA on vctrl (see Results on transistors).

The top level's wire loads (spice/pll.spice) sit on nets whose cells already carry their own route estimates for some of them (fdiv in mmd_retime, ref in refbuf, up and dn in pfd, p0 to p3 in spread_mod_cosim, vbn and vbp in bias_cgm, vctrl in lpf and vco_core). Those nets are counted twice, which errs on the heavy side until the top level is drawn.

## Run times

Wall times on this machine with one ngspice. The first rows timed the closed transistor loop in the cycles run, which is the same deck with the modulator spreading, before the loop bench's own 50 ns slice ran on transistors.

| run | blocks as transistors | seconds a simulated ns | iterations a step | steps a ns |
|---|---|---|---|---|
| behavioural loop, 2 us | none | 0.008 | 3.0 | 154 |
| behavioural cycles | none (modulator in d_cosim) | 0.046 | 3.0 | |
| 100 ns slice | all but mmd and outdiv | 0.85 | 3.3 | 165 |
| 36 ns short runs, before xtrtol | all | 3.0 to 4.1 | 3.3 | 250 to 285 |
| 300 ns settling run, with xtrtol | all | 1.99 | 3.48 | 150 |
| 36 ns short runs, with xtrtol | all | 1.7 | 3.45 | 153 |
| 60 ns short runs, with xtrtol | all | 1.75 | 3.46 | 151 |
| closed loop, cycles run of 212 ns, typical | all | 1.85 | 3.50 | 151 |
| operating point by the 1 ns transient fallback | all | about 90 s a deck | | |
| operating point of the analog blocks alone, repaired core | analog only | 1.4 s a deck | | |
| 60 ns short runs, repaired core, 4 to 6 other runs on the machine | all | 2.0 to 2.4 | 3.46 | 151 |
| 50 ns slice of the loop bench, repaired core, same load | all | 2.315 | 3.46 | 152 |
| whole 2 us loop run, repaired core (`make loop`) | all | 1.966 | 3.50 | 152 |
| whole 2 us loop run in the CI clean-clone run | all | 1.911 | 3.50 | 152 |
| 40 ns warm run, 5 to 7 other runs on the machine | all | 1.7 to 2.2 | 3.16 to 3.61 | 151 |
| whole 2 us loop run from the warm run's state, 1 to 7 other runs | all | 1.955 | 3.50 | 152 |
| 60 ns tuning runs, three side by side, 2 to 5 ngspice runs on the machine (23 December 05:09 UTC) | all | 1.70 to 1.96 (wall) | 3.47 to 3.54 | 151 |
| 186 ns cycles run at typical, 2 to 5 ngspice runs on the machine (23 December 04:51 UTC) | all | 1.608 | 3.47 | 152 |
| 50 ns slice of the loop bench, about twelve ngspice runs on the machine (24 December 06:00 UTC) | all | 2.720 | 3.49 | 152 |
| 200 ns drift run with the pump idle, same load (24 December 06:00 UTC) | all | 2.738 | 3.54 | 152 |
| whole 1.8 us loop run from the same start, same load (24 December 06:03 to 07:10 UTC, 67.7 min) | all | 2.255 | 3.55 | 152 |
| cycles runs with the ratio sequence, typical, slow and fast, same load (24 December 06:02 to 06:44 UTC) | all | 2.693, 1.828, 2.730 | 3.49, 3.24, 3.68 | about 150 |
| whole 1.8 us loop run on the extracted core in the CI run of d573356, corner benches beside it for its first 20 minutes (25 December 01:46 to 02:47 UTC, 61.8 min) | all, the core extracted | 2.058 | 3.47 | 152 |
| 200 ns drift run beside it (same run, 8.4 min) | all, the core extracted | 2.494 | 3.48 | 152 |
| whole 2.0 us loop run from the settled start on the extracted core, beside a CI clean-clone run (25 December 12:33 to 13:30 UTC, 57.3 min) | all, the core extracted | 1.718 | 3.49 | 152 |

From these, the loop bench at typical needs about 65 minutes: operating point and warm run about 1 minute, two rounds of three tuning runs side by side about 4 (289 s in all in the run of 23 December 05:09 UTC, against 400 s for three runs one after another on the same netlists at 04:33 UTC), and the 2.0 us run about 57 at the 1.718 s a simulated ns of the settled-start runs of 25 December (about 66 at the 1.993 of the CI clean-clone run of 22 December). The 50 ns slice runs beside the main run and adds no wall time. Each bench prints run_s_per_ns and run_minutes for its main run. signoff gives the loop bench 160 minutes, more than twice that. The cycles bench takes about 8 minutes a corner (467 s at typical at 04:47 UTC: warm run 63 s, one round of tuning runs 100 s, the 186 ns run 301 s), or about 2 more minutes when the first round misses and about 5 more when it has to move one bank code.

The start states of those runs at typical were the same: the old search kept its third run (shift -2.68 mV, -4 ppm) and the new one its round-two centre (shift -2.70 mV, -1 ppm). The old search took its gain from its last two runs, 0.49 mV apart, and read -379.4 MHz/V (pump code 1). The new line through the six runs reads -335.8 MHz/V (code 4).
