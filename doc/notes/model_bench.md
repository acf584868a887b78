# Model bench

benches/model.py measures the loop's blocks at one corner, writes the corner's fit file, replays the logic's calibration on it and runs the linear model (taffrail/model/linear.py) at the calibrated state. Every block is simulated as schematic transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the bench lists every leaf cell, and its figures come from the model with schematic parameters. Random jitter is an estimate from simulated device noise and the model's transfer functions, since ngspice has no periodic noise analysis.

You run it as the other command benches:

```
SIGNOFF_HEADER=$PWD/build/header-slow.spice SIGNOFF_NETLIST=$PWD/build/cells.spice SIGNOFF_CORNER=slow \
SPICE_USERINIT_DIR=$PWD/build/spiceinit SIGNOFF_DIR=/tmp/model-slow python3 benches/model.py
```

Decks, logs, the oscillator noise bench's own folder (vco_noise/) and fit.json go into $SIGNOFF_DIR, or build/run/model-CORNER/. The bench exits non-zero when a simulation fails, a result is missing, the calibration fails (it then prints cal_fail = 1) or the fit is refused. A pump that sinks current on UP and sources it on DN at every code is a circuit that fails, not a bench that can't run: with the top level's crossing the loop then has positive feedback and no lock. The bench then stops its other runs, prints pump_polarity = -1 and no loop figures, and exits 0, so that signoff reports the loop rows as missed. `python3 -m pytest -q tests/test_model_bench.py tests/test_model_calibrate.py tests/test_model_side_by_side.py` runs the tests of its measurements, of the calibration replay and of the runs side by side.

With `--loop-only` the bench measures only what row 6 needs: the filter, the pump currents, the detector's reset pulse and the tuning staircases, then the calibration, the control input at the lock point and the linear loop. It prints bandwidth_mhz, peaking_db, phase_margin_deg and the calibrated state, and leaves out the oscillator's noise bench, the modulator and the pump's mismatch and noise, so it takes about as long as one staircase. Sign-off runs it as the bench loop_gain at 125 C, with fast transistors at both supply ends and with typical ones (`make loop-gain-hot` runs the same three outside signoff).

The independent runs go side by side, three at a time with one ngspice thread each. The tuning staircase and the oscillator's noise bench start at once, and the filter, pump currents, detector and modulator run one after another beside them. The control input, the pump's currents at the calibrated code and its noise follow the calibration, again side by side. Every deck is the same as in a run one after another, so the figures are too.

## Measurements

| quantity | run | result |
|---|---|---|
| tuning curves | the tuning bench's deck (vco_tuning.BENCH) with one staircase over every code at 6, 7, 8, 9, 10, 11, 12, 13 and 16 twenty-fourths of vdd, 300 ns first step and 35 ns steps, frequency over the last 15 ns of each | the fit's bands. The five taps (6, 9, 11, 13 and 16) are the levels that the calibration counts at, and the other four sit between them, where the bands lock (0.35 to 0.43 of vdd at the six corners below) |
| control input | ac run at 1 MHz of the same deck at the calibrated band and lock voltage (vco_tuning.LOAD) | series C and R |
| pump currents | operating points of cp with icp_ref and the preset (benches/pump.py's pump_core), UP alone and DN alone at every code, vcp held at 0.55 V | icp_a, the mean of UP and DN, and pump_polarity (1 when UP sources and DN sinks at every code, -1 when every code does the reverse) |
| pump mismatch | the same at the calibrated code with vcp at the lock voltage | (UP - DN) / mean |
| pump noise | .noise with UP and DN both on at the calibrated code, read across a 1 Ohm sense to a held vcp at 10 kHz and 10 MHz | white level and flicker corner of S(f) = W (1 + fc / f) |
| filter | the lpf subcircuit is read from $SIGNOFF_NETLIST and each element is sorted by where it connects (R1 from vcp to the zero node, C1 on that node, C2 on vcp, R3 from vcp to vctrl, C3 on vctrl). Each element is then simulated alone, a resistor by an operating point from 1 V and a capacitor by an ac run at 1 MHz | R1, C1, C2, R3, C3 at the corner's passives, wire estimates included |
| detector reset pulse | refbuf on each input from a 50 Ohm source and 120 fF of pad, pfd loaded by copies of the pump's switch gates, five cycles at zero offset with a 5 ps step | narrowest UP or DN pulse of the last three cycles |
| oscillator noise | benches/vco_noise.py, run whole in its own folder | pn_1mhz_dbc and each share, kept as a source each. The pairs' flicker share is taken out of the nmos and pmos shares and given back as their flicker corner |
| divider ratios | rtl/spread_mod.sv in Icarus (benches/model_tb/spread_ratios_tb.sv), 13100 fdiv cycles from reset with spreading on | one ratio a reference cycle for the triangle error |

The calibration (taffrail/model/calibrate.py) replays the logic on the fit: counts are floored fdiv counts over 4096 reference cycles at N = 24, the binary search on the 0.55 V tap aims at 4085.76, the search's code and its neighbour are checked at 0.3 and 0.8 V in half counts as rtl/ctrl_sequencer.sv does, and the pump code comes from the count difference between the two taps that bracket the lock count, walked from the 0.45 V tap as rtl/ctrl_sequencer.sv walks them, scaled by their span through the ladder of rtl/ctrl_gain_code.sv. The lock voltage is where the band's curve gives 3.000 GHz, and the loop gain is the curve's slope there.

## Not measured

| quantity | value used | from |
|---|---|---|
| reference path floor (source and refbuf) | set so that the path gives its budget of 0.3 ps rms at CK in the calibrated loop (about -137 dBc/Hz at 125 MHz) | architecture's jitter budget |
| output path floor (div2_quad, cml2cmos, outbuf) | set so that the path gives its budget of 0.1 ps rms (-141.5 dBc/Hz at 1.5 GHz) | architecture's jitter budget |
| settle switch's opening | -3000 ppm with a 32 us time constant | doc/notes/vco.md, estimate |
| preset source resistance | 4 kOhm | doc/notes/pump.md |

The bench prints reference_measured = 0 and output_measured = 0 while those two floors stand in. The last two values are in the fit for the time model and do not enter the linear figures.

## Results

On the drawn and extracted oscillator core with the 2.0 nH coil and every other block as schematic, with the Kvco count on the two taps that bracket the lock point. Runs of 26 December 2026 outside signoff: `make model` at each corner (three side by side, 10:35:53 UTC, 260 to 369 s each, beside the logic and flow benches) and `make loop-gain-hot` (three side by side, 10:32:40 UTC, 276 to 342 s).

| figure | typical | slow | fast | fast, 1.26 V, 125 C | fast, 1.14 V, 125 C | typical, 125 C |
|---|---|---|---|---|---|---|
| band, icp_code | 5, 7 | 5, 3 | 4, 12 | 1, 12 | 2, 11 | 4, 8 |
| vctrl_lock_v | 0.510 | 0.438 | 0.516 | 0.5375 | 0.4839 | 0.4229 |
| taps counted | 0.45, 0.55 V | 0.45, 0.55 V | 0.45, 0.55 V | 0.45, 0.55 V | 0.45, 0.55 V | 0.45, 0.30 V |
| kvco_lock_mhz_per_v (counted) | -295.3 (-293.0) | -372.2 (-362.4) | -222.2 (-223.2) | -213.1 (-223.2) | -259.2 (-262.1) | -295.0 (-283.2) |
| icp_ua | 27.40 | 19.28 | 42.39 | 41.43 | 35.29 | 28.55 |
| bandwidth_mhz | 1.048 | 1.042 | 1.087 | 1.048 | 1.086 | 1.113 |
| peaking_db | 1.08 | 0.95 | 1.22 | 1.22 | 1.19 | 1.02 |
| phase_margin_deg | 60.3 | 59.1 | 60.9 | 61.0 | 60.9 | 59.8 |
| bandwidth_mhz at code -1 / +1 | 1.009 / 1.098 | 0.997 / 1.085 | 1.040 / 1.134 | | | |
| jitter_off_ps, jitter_on_ps | 0.796, 0.811 | 1.303, 1.309 | 0.587, 0.619 | | | |
| triangle_error_ppm | 47.5 | 52.1 | 40.8 | | | |
| pn_1mhz_dbc | -114.33 | -113.42 | -112.94 | | | |

The taps are named by their value at 1.2 V (9, 11 and 6 twenty-fourths of vdd). The counted gain lies within 5 % of the slope at the lock point at every one of the six corners, so the bandwidth stays within 1.04 to 1.11 MHz. The three columns at 125 C come from the `--loop-only` bench, which prints no jitter.

The table's runs were made on the core as drawn before its source and drain rails were drawn 0.24 um apart, which raised the bands by about 2 to 4 MHz (doc/notes/vco.md, Extracted capacitance). On the present core the clean-clone CI run of 16c786e (27 December 2026) printed codes 7, 3 and 12 at typical, slow and fast with bandwidth 1.050, 1.046 and 1.097 MHz, peaking 1.08, 0.95 and 1.21 dB, jitter 0.797, 1.306 and 0.586 ps off and 0.811, 1.312 and 0.618 ps on, triangle error 47.5, 52.0 and 40.4 ppm and -114.38, -113.44 and -113.02 dBc/Hz. At 125 C the staircase now keeps band 2 at fast and 1.26 V (lock at 0.401 V, code 10, 1.149 MHz, 1.15 dB) and band 3 at fast and 1.14 V (0.376 V, code 10, 1.139 MHz, 1.15 dB), and typical reads as before (band 4, code 8, 1.113 MHz, 1.03 dB). The counted gain still lies within 5 % of the slope at lock at all six corners (gain_ratio 1.014 to 1.032).

The sections below are earlier runs, kept for the record. From the schematic with estimated wire loads. Runs of 22 December 2026 in /tmp/runs/M2/CORNER, typical and slow together from 19:50 UTC and fast from 20:01 UTC, with four to seven other ngspice runs on the machine. A second typical run from 20:16 UTC, after the fit's source text and the switch-opening value had changed, printed the same figures in 442 s.

| figure | typical | slow | fast |
|---|---|---|---|
| band, icp_code | 4, 6 | 4, 2 | 3, 12 |
| vctrl_lock_v | 0.527 | 0.502 | 0.471 |
| kvco_lock_mhz_per_v (counted) | -336.0 (-307.6) | -428.5 (-385.5) | -195.0 (-223.2) |
| icp_ua | 26.39 | 18.45 | 42.39 |
| bandwidth_mhz | 1.146 | 1.137 | 0.953 |
| peaking_db | 1.06 | 0.99 | 1.33 |
| phase_margin_deg | 58.4 | 56.6 | 61.2 |
| third_pole_ratio | 8.6 | 7.8 | 11.5 |
| bandwidth_mhz at code -1 / +1 | 1.104 / 1.188 | 1.089 / 1.183 | 0.911 / 0.994 |
| peaking_db at code -1 / +1 | 1.08 / 1.05 | 0.98 / 1.00 | 1.36 / 1.30 |
| jitter_off_ps | 0.901 | 1.436 | 0.786 |
| jitter_on_ps | 0.915 | 1.442 | 0.803 |
| triangle_error_ppm | 44.1 | 49.3 | 48.5 |
| R1, C1, C2 | 13.04 kOhm, 130.1 pF, 2.75 pF | 14.63 kOhm, 143.1 pF, 3.03 pF | 11.64 kOhm, 117.1 pF, 2.48 pF |
| R3, C3 | 8.03 kOhm, 1.60 pF | 9.00 kOhm, 1.76 pF | 7.17 kOhm, 1.44 pF |
| control input | 1.663 pF, 772 Ohm | 1.534 pF, 831 Ohm | 1.703 pF, 720 Ohm |
| reset_pulse_ps | 457.1 | 652.8 | 334.1 |
| pump_mismatch_pct | -0.04 | -0.02 | -0.03 |
| pump noise, flicker corner | 6.29 pA/rtHz, 55 kHz | 7.48 pA/rtHz, 17 kHz | 5.86 pA/rtHz, 123 kHz |
| pn_1mhz_dbc | -110.7 | -111.6 | -107.3 |
| wall time | 521 s | 511 s | 508 s |

With the oscillator's 2 um-finger tail filter, 150 kOhm filter resistor, 800 uA reference and local vctrl cap, and the bench's runs side by side (runs of 23 December 2026, typical 06:03 to 06:07 UTC, slow and fast side by side 06:09 to 06:13 UTC, with two to nine other ngspice runs on the machine), the figures become:

| figure | typical | slow | fast |
|---|---|---|---|
| band, icp_code | 4, 6 | 4, 2 | 3, 12 |
| kvco_lock_mhz_per_v (counted) | -336.6 (-311.3) | -428.9 (-385.5) | -194.6 (-223.2) |
| bandwidth_mhz | 1.148 | 1.138 | 0.950 |
| peaking_db | 1.06 | 0.99 | 1.33 |
| third_pole_ratio | 8.6 | 7.8 | 11.5 |
| jitter_off_ps | 0.875 | 1.428 | 0.660 |
| jitter_on_ps | 0.889 | 1.434 | 0.680 |
| triangle_error_ppm | 44.1 | 49.3 | 48.6 |
| pn_1mhz_dbc | -111.95 | -111.83 | -110.09 |
| jitter shares: pump, R1, R3, tail device, tail filter cap (%) | 38.5, 19.4, 13.2, 6.9, 0.5 | 58.5, 17.9, 12.3, 1.0, 0.04 | 14.6, 9.5, 6.3, 27.8, 4.0 |
| wall time | 249 s | 240 s | 246 s |

The loop figures barely move, because the filter's third pole keeps its capacitance and the oscillator's gain in lock is unchanged. Spread-off jitter at fast falls from 0.786 to 0.660 ps with the short-finger filter cap, and at slow it is still 1.428 ps against 1.5, set by the pump and the filter resistors.

With the staircase cut in two transients of four codes each, run side by side (benches/model.py, STAIRCASES), the clean-clone CI run of commit b8d5ef2 (23 December 2026, model benches from 22:46 to 22:54 UTC, beside the tuning, spur, cycles and loop benches) printed, against the morning's single staircase above:

| figure | typical | slow | fast |
|---|---|---|---|
| band, icp_code | 4, 6 | 4, 2 | 3, 12 |
| kvco_lock_mhz_per_v | -336.38 (-336.6) | -428.76 (-428.9) | -194.58 (-194.6) |
| bandwidth_mhz | 1.1475 (1.148) | 1.1373 (1.138) | 0.9505 (0.950) |
| peaking_db | 1.061 (1.06) | 0.988 (0.99) | 1.331 (1.33) |
| jitter_off_ps | 0.8748 (0.875) | 1.4277 (1.428) | 0.6596 (0.660) |
| jitter_on_ps | 0.8891 (0.889) | 1.4335 (1.434) | 0.6799 (0.680) |
| triangle_error_ppm | 44.09 (44.1) | 49.29 (49.3) | 48.63 (48.6) |

Every figure is within the rounding of the morning's. Each staircase took 380 to 398 s and the oscillator's noise bench 461 to 466 s there, with some 25 ngspice threads on the 8 cores; on an idle machine the cut bench is set by the noise bench (172 s in the morning's runs) rather than by the staircase (255 s).

Runs of the bench outside signoff at slow and fast on 23 December 2026 from 22:16 UTC are not used: the script that ran them set SIGNOFF_VDD to 1.2 V, which the benches take before the header's supply, so the slow and fast corners ran their sources at 1.2 V instead of 1.14 and 1.26 V and printed other codes (3 and 13).

The table below is from the runs of 22 December. Shares of the spread-off jitter variance, in percent:

| source | typical | slow | fast |
|---|---|---|---|
| pump | 36.9 | 58.7 | 10.4 |
| R1 | 18.3 | 17.6 | 6.7 |
| R3 | 12.4 | 12.1 | 4.5 |
| reference (budget) | 11.1 | 4.4 | 14.6 |
| oscillator tail device and the tail filter's MOS capacitor (xm1, xmc of vco_tail) | 12.1 | 1.4 | 50.8 |
| oscillator pairs | 3.4 | 2.1 | 4.5 |
| other oscillator sources | 4.6 | 3.2 | 6.9 |
| output (budget) | 1.2 | 0.5 | 1.6 |

Spread on, the modulator's shaped quantisation adds 0.8 to 4.3 % of the variance, and its fold through the pump's mismatch is under 0.01 %, because the replica loop holds UP and DN within 0.05 %.

Every corner meets the specification's rows 5 to 7 in the model (1.5 and 3 ps, 0.6 to 1.4 MHz with peaking under 1.5 dB, 200 ppm). The slow corner's spread-off jitter is within 0.07 ps of its limit. The pump's noise while it is on is the largest share there, because the 653 ps reset pulse keeps both sources on for 8 % of each period and the calibration's code 2 gives only 18 uA, so the pump's noise is large against its signal. A shorter reset pulse or a lower-noise pump reference would give the most margin. At fast, the tail device and the MOS capacitor of the tail's gate filter take half of the variance.

In those runs the counted gain differed from the gain at lock by -8.4 % at typical, -10.0 % at slow and +14.5 % at fast, because the calibration then counted a secant between the 0.45 and 0.65 V taps and the curve is steeper or flatter at the lock point. At fast that was more than the ±12 % that the architecture allows for the whole calibration residual, which is why the bandwidth there was 0.95 MHz.

The staircase takes about 255 s and the oscillator's noise bench about 175 s, and everything else under 40 s. Side by side the bench takes about as long as its staircase: 257 s at typical against 479 s with every run after the other (23 December 2026, 05:05 and 04:13 UTC, on the same netlists, with two to five other ngspice runs on the machine in the first and none for most of the second). Both printed the same 72 figures and the same fit, but for its time stamp. A pump that sinks on UP (the planted fault cp_up_down_swapped) stops the bench after 19 s with pump_polarity = -1 (05:00 UTC).

## Model against transistors

The loop bench (benches/pll.py loop) compares its per-cycle detector error, as a share of the start error, with linear.phase_step_response_sampled at its own loop parameters: the gain it measured at its start state, the pump code that it set, the pump's current at that code (operating points as above, at the start's vctrl), the filter read from the netlist and the control input at the start state. It prints step_mismatch_pct, the largest gap over the run in percent of the start step, and writes the errors to step_errors.txt in its folder.

The comparison was made on the transistor loop run of 22 December 2026 (benches/pll.py loop at typical, 19:05 to 20:13 UTC, 63.4 min for the 2 us run), whose loop.raw was read after the run with the same functions. That run started in band 4 at 0.546 V, measured -362.1 MHz/V and set code 2. The model took 22.31 uA at code 2 and 0.546 V, the filter as in the typical column above, and 1.687 pF behind 775 Ohm for the control input. Its closed-loop bandwidth is 1.05 MHz with 1.11 dB of peaking. The comparison gives step_mismatch_pct = 18.51 over the 250 reference cycles, against the specification's 20 %. tests/cases/loop_step_errors.txt keeps that run's errors and parameters for the tests.

| cycle | transistors | model | gap, % of the step |
|---|---|---|---|
| 0 | -560.0 ps | -560.0 ps | 0 |
| 12 | -398.1 ps | -482.1 ps | -15.0 |
| 22 (largest gap) | -246.9 ps | -350.6 ps | -18.5 |
| 40 | -46.1 ps | -124.0 ps | -13.9 |
| 80 | +84.2 ps | +77.7 ps | -1.1 |
| 160 | +41.2 ps | +51.7 ps | +1.9 |
| 240 | +19.0 ps | +32.1 ps | +2.3 |

The transistors close the first 300 ps faster than the model, and after the overshoot the two agree within 2.3 % of the step. The loop's notes record the oscillator 2550 ppm slow over its first 40 ns, while the varactors draw their start-up charge from vctrl. At 3 GHz that moves fdiv by about 100 ps toward the reference (calculation), which is the size of the largest gap, and the model, which starts in frequency lock, does not see it. With the pump current doubled or halved the same run reads 25.9 and 47.3 %, so the figure does resolve a loop gain that is off by a factor of 2.
