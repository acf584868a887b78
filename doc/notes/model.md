# Loop model

The model has a time part, which steps the loop one reference cycle at a time, and a linear part, which gives bandwidth, peaking, the step response, the jitter budget and the triangle error. taffrail/model/time_domain.py is the time part and taffrail/model/fits.py reads the per-corner fit that gives it the blocks' figures. The logic bench (benches/logic.py) runs the time part under cocotb around the RTL, and the model bench (benches/model.py) writes the same fit at its own corner and runs the linear part (taffrail/model/linear.py).

## Time model

TimeDomain holds the detector's state, the filter's node voltages, the oscillator's settle offset and the divider's phase. You give it the logic's controls with `set_controls` and each divider word with `push_p`, and call `reference_edge(t)` and `advance(t)` with absolute times in seconds. `advance` returns the fdiv rising edges on the way.

| part | how it is modelled |
|---|---|
| detector | tri-state; up set by the reference edge, dn by the fdiv edge, both cleared `detector_reset_s` after both are set; an edge that arrives while the reset is pending is lost; while preset is high each edge clears its own output and sets none, as the top level's hold on the D pins does |
| pump | detector up sinks and dn sources, as the top level crosses them for the negative oscillator gain; source Icp (1 + m/2), sink Icp (1 - m/2) with m = `pump_mismatch`; no current beyond the control window (tap 0 to tap 4) in the direction that would leave it |
| filter | C1 behind R1, C2 on vcp, R3 to vctrl on C3, and the control input's capacitance behind its series resistance; solved exactly for piecewise-constant current in the network's modal form |
| preset | the selected tap drives vcp through `preset_source_ohm` |
| oscillator | `Fit.frequency(band, v)` of the control input's inner node, times (1 + offset) |
| settle switch | the offset relaxes to `settle_open_ppm` with `settle_open_tau_s` when settle falls, and back to zero with 50 ns when it rises (the tail reference's diode drives the gate filter then) |
| divider | ratio 16 + p; p read after an fdiv edge sets the cycle that starts two edges later, as the transistor divider retimes it |

The filter is written as C dv/dt = -G v + b i. Its symmetric form C^-1/2 G C^-1/2 gives real rates and an orthonormal basis, so each stretch of constant current is advanced exactly by exponentials, and the floating network's zero rate keeps the charge. Within a stretch the control voltage is a constant, a ramp and a sum of exponentials. The oscillator's phase is the integral of the tuning curve linearised at the stretch's start, taken exactly, plus the curvature's remainder by three-point Gauss-Legendre. Each fdiv edge is found by Newton steps on that phase, kept inside a bisection bracket.

The tuning curve is a shape-preserving cubic (Fritsch and Carlson) through the fit's points and a straight line past the end points. A band's frequency must fall as vctrl rises, or the fit is refused.

With the measured 0.31 % mismatch and the 457 ps reset pulse, the typical loop settles with a static error of m times the reset pulse (1.4 ps, fdiv late). That figure comes from the model, not from a transistor run.

Run `python3 -m pytest -q tests/test_model_time.py` for the model's tests. They take a hand-made fit with straight tuning lines and check the open-loop divider period against N/f, a charge packet against Q over the total capacitance, the sign of the correction, settling from a 500 ps step to under 1 ps, the mismatch's static error, the preset with the detector held, the settle offset, the ratio's latency and a set of garbled fits.

## Fits

Each fit in taffrail/model/fits/ is a generated file. scripts/fit_corner.py writes it from the tuning.json of a benches/vco_tuning.py run, and its first line names the command. Run the tuning bench at the conditions in the table (with SIGNOFF_DIR set), then, for example:

    python3 scripts/fit_corner.py typical RUN/tuning.json --run "typical, 24 December 2026 05:54 to 06:11 UTC"

vco_tuning.py takes its temperature from the header's .temp and does not read SIGNOFF_TEMP. The cold and hot runs therefore used copies of build/header-typical.spice with `.temp -40` and `.temp 125`.

| fit | process, supply, temperature | tuning run (extracted core) | tuning bench's lock code, vctrl | its gain at lock | control input | opening drift, settle_open_ppm |
|---|---|---|---|---|---|---|
| typical | tt, 1.2 V, 25 C | 24 December 2026 22:23 to 22:56 UTC | 5, 0.510 V | -292.2 MHz/V | 2.439 pF, 270 Ohm | 1.0 ppm/us, +32 ppm |
| slow | ss, 1.14 V, 125 C, passives wcs | 24 December 2026 22:23 to 22:51 UTC | 5, 0.438 V | -366.5 MHz/V | 2.346 pF, 235 Ohm | 0.9 ppm/us, +28 ppm |
| fast | ff, 1.26 V, -40 C, passives bcs | 24 December 2026 22:23 to 22:55 UTC | 4, 0.516 V | -223.7 MHz/V | 2.457 pF, 297 Ohm | 7.3 ppm/us, +232 ppm |
| typical_cold | tt, 1.2 V, -40 C | 24 December 2026 22:23 to 22:56 UTC | 6, 0.470 V | -287.8 MHz/V | 2.340 pF, 249 Ohm | 0.2 ppm/us, +6 ppm |
| typical_hot | tt, 1.2 V, 125 C | 24 December 2026 22:23 to 22:51 UTC | 4, 0.423 V | -290.4 MHz/V | 2.338 pF, 259 Ohm | 3.4 ppm/us, +108 ppm |

Every run is of the drawn oscillator core as extracted (`make extracted`) before its source and drain rails were drawn 0.24 um apart, which has since taken 4.3 fF (0.18 %) off each tank node and raised the band edges at the control window's two ends by 2.1 to 4.4 MHz at typical, slow and fast (doc/notes/vco.md, Extracted capacitance); the fits were not made again. The runs had the 2.0 nH coil and its 0.13 Ohm leads, the tail and bias as schematics (doc/notes/vco.md, Layout), and the five ran side by side with the full tuning bench (`benches/vco_tuning.py` with both openings, three ngspice each at most) beside other simulations on the machine. The lock code and vctrl in the table are the tuning bench's own lock run; the calibration chooses on the fit itself. The tuning curves, the control input's load at the lock point and the switch's opening come from the run. The other keys are recorded figures, and each file's source text names them:

| key | value | from |
|---|---|---|
| icp_a | geometric through codes 0, 16 and 31 at 0.55 V (typical 20.14, 39.79 and 75.88 uA); the cold and hot fits scale the typical table to code 16 at -40 C and 125 C | doc/notes/pump.md |
| pump_mismatch | 0.31, 0.72 and 0.58 % (typical, slow, fast); the cold and hot fits take typical | doc/notes/pump.md |
| detector_reset_s | 457.0, 652.7 and 334.0 ps | doc/notes/detector.md |
| filter | R1 13.0 kOhm, C1 130 pF, C2 2.7 pF, R3 8.0 kOhm, C3 1.5 pF at typical; rppd scaled by the kit's sheet resistance (260, 286, 234 Ohm/sq) and its tc1 and tc2, cap_cmim by 1.0, 1.1 and 0.9 | doc/notes/pump.md, kit corner libraries |
| preset_source_ohm | 4 kOhm | doc/notes/pump.md |
| settle_open_tau_s | 32 us, the tail gate filter's time constant | doc/notes/vco.md |

settle_open_ppm is the drift rate of the tuning bench's opening deck at a 2 ps step times 32 us, which gives -173 to +316 ppm over the five fits. The noise key is left empty, because the model bench writes it.

## Design failures

| failure | cause | fix |
|---|---|---|
| lock lost when a loop calibrated at -40 C is warmed to 125 C, and the reverse (logic bench, cold_to_hot and hot_to_cold, model) | at fixed vctrl the oscillator moves about 126 MHz from -40 C to 125 C (+39.8 and -86.5 MHz about 25 C), which is more than one band spans over the 0.3 to 0.8 V window (120 MHz for code 4 at typical); band 5 chosen cold needs 0.056 V when hot, band 3 chosen hot needs 1.085 V when cold | open; either the sequencer recalibrates when vctrl nears a window edge, or the varactor's bias or the bank plan must hold the drift over the full range |

## Linear model

taffrail/model/linear.py is the small-signal part of the model. It takes the loop's fitted parts at one corner (pump current at the calibrated code, the oscillator's gain in lock, the filter and the control input's series R and C) and gives the loop's bandwidth, peaking, phase margin and step response, the random-jitter budget with each source's share, and the error against the ideal spread triangle. It uses numpy and scipy only. The tests cross-check it against python-control, which requirements.txt installs as `control`.

You build the parameters with `LoopParameters(...)`, or with `parameters_from_fit(fit, code, kvco)` from a fit that taffrail/model/fits.py has read. The oscillator's gain is negative in this design, but the pump's sense is crossed at the top level, so the loop uses its magnitude.

### Loop gain

The pump drives the node vcp, which carries C2 and the series R1 C1 to ground. R3 leads from vcp to vctrl, which carries C3 and the oscillator's control input (a series R and C). The filter's transimpedance Z(s) is vctrl over the pump current. The detector and pump give Icp/2π amperes per radian, the oscillator 2π Kvco/s radians per volt-second, and the divider 1/N, so the loop gain is L(s) = Icp |Kvco| Z(s) / (N s). The closed loop H = L/(1 + L) takes the reference phase to the output phase over N. The detector's error follows 1 - H.

| function | result |
|---|---|
| `open_loop`, `closed_loop`, `error_transfer`, `filter_impedance` | (num, den) in s, highest power first |
| `crossover_hz` | where \|L\| falls through 1 |
| `phase_margin_deg` | 180 degrees plus the angle of L there, summed over its zeros and poles, so that it never wraps |
| `bandwidth_hz` | first frequency above DC where \|H\| falls to -3 dB |
| `peaking_db` | largest \|H\| in dB, 0 when there is no peak |
| `third_pole_hz`, `third_pole_ratio` | pole of R3 with C3 and the control input, driven from a stiff vcp, and its ratio to the crossover |
| `filter_poles_hz` | the filter's own poles, which R3 pulls apart from C2's |
| `scaled_to_bandwidth` | a copy with Icp scaled to a given bandwidth |

The third pole is taken as the notes and the design review take it. With the indicative filter the network's own poles sit at 1.79 and 16.0 MHz, against C2's pole of 4.6 MHz and the third pole of 6.05 MHz taken one section at a time.

### Step response

`phase_step_response(params, times)` is the detector's error after a unit reference phase step, from the continuous model. `phase_step_response_sampled(params, cycles)` gives the error at each reference edge from a model that pumps each cycle's error as one charge at the edge. That model holds while the pump pulses are short against the 8 ns period. The two agree within 0.013 of the step for the indicative loop. They part when the loop is wide, by 0.16 at 12.5 MHz, where the sampling delay is no longer small.

### Noise budget

`noise_budget(params, sources, spread)` integrates each source's output phase density from 10 kHz to 62.5 MHz and returns its rms jitter in seconds at CK, its share of the variance, and the root sum of squares. Jitter in seconds is the same at the oscillator and at CK. A level L in dBc/Hz is taken as 2·10^(L/10) rad²/Hz of phase.

| source | given as | path to the output |
|---|---|---|
| oscillator, one line per source | white level at 1 MHz and a flicker corner, L(f) = L(1 MHz)·(1 MHz/f)²·(1 + corner/f) | 1 - H |
| pump | current density while both sources are on, its flicker corner, and the on-time share | (2π N / Icp)·H, white part times the on-time share, flicker part times its square |
| R1 | 4kTR1 in series with C1 | vctrl through the filter, Kvco/f, then 1 - H |
| R3 | 4kTR3 in series between vcp and vctrl | the same |
| reference | floor at 125 MHz (source and reference buffer) | N·H |
| output path | floor at CK | none, flat over the band |
| modulator quantisation, spread on | third-order shaping, (2π)²·2/(12 fref)·(2 sin(π f/fref))⁴ | H |
| modulator fold, spread on | pump mismatch ε | H |

The model bench fills the fit file's noise section, which `NoiseSources.from_dict` reads:

| key | meaning | where the number comes from |
|---|---|---|
| oscillator | list of name, dbc_per_hz_1mhz, flicker_corner_hz | benches/vco_noise.py, its total times each share_*_pct, at the corner's lock point |
| pump_current_a2_per_hz, pump_flicker_corner_hz | pump output noise while on | .noise of cp and icp_ref, to be measured (no pump noise run exists yet) |
| pump_on_fraction | reset pulse times the reference frequency (`pump_on_fraction(params)`) | the detector bench's reset_pulse_ps |
| reference_dbc_per_hz | floor of the reference source and refbuf | to be measured |
| output_dbc_per_hz | floor of div2_quad and the drivers at CK | to be measured |
| pump_mismatch | (up - dn)/mean, else the fit's own pump_mismatch | the pump bench's mismatch_pct |
| temperature_k | for R1 and R3 | the corner's temperature |

The fold comes from the pump's uneven gain. A detector error t gives a charge Icp·t + (ε/2)·Icp·|t|, so the modulator's phase residual reaches the loop a second time through its magnitude, whose low-frequency part the shaping no longer removes. The model runs the profile and the MASH 1-1-1 for 16 triangle periods, takes the residual's magnitude, removes its slow part that repeats with the triangle (the triangle is removed from the judged jitter), and takes the rest's spectrum by Welch. The fold's jitter is proportional to |ε|. The control input's series resistance is not a separate source, because its noise is in the oscillator bench's varactor share.

### Triangle error

`triangle_error_ppm(params, ratios)` gives the largest error, in ppm of 3.0 GHz, of the output frequency averaged over 8 reference cycles against the ideal 31.25 kHz triangle from 24 down to 23.88. ratios are the divider ratios that the modulator sent, one per reference cycle. The loop starts locked at N = 24. The accumulated ratios drive the sampled loop above as a phase command, and each window compares the output's phase advance over its 8 cycles with the ideal triangle's over the same cycles. On a ramp a type II loop has no frequency error, so what remains is the turn-arounds and the modulator's noise.

The first 1000 reference cycles (8 us, about five times R1 C1) are skipped, because they hold the loop's response to the start of spreading. The sequence must cover one triangle period after them. The ideal triangle's top is fitted to the ratios, first on the smoothed ratios and then on the accumulated phase, both over the last half of every ramp where the pre-emphasis has decayed. You can also give the top with `top_index`. Ratios that are empty, not finite or outside the divider's 16 to 31 raise ValueError.

With ratios None, the function makes them with `modulator_ratios`. It runs the profile of rtl/spread_mod.sv (magnitude floor(DEPTH k/2000), pre-emphasis of 3951 LSB or 157 ppm decaying with 211 cycles, half of it on the first ramp, with or without it as `emphasis` says), and a MASH 1-1-1 on 20-bit fractions with the LSB dithered by the module's LFSR. The RTL's up-ramp correction, a few hundred LSB a period, is left out.

### Results

Every figure below comes from the linear model (taffrail/model/linear.py, computed 22 December 2026 at 20:01 UTC). None comes from a schematic or layout run. `python3 -m pytest -q -s tests/test_model_linear.py` prints them again.

Loops at 125 MHz and N = 24:

| loop | Icp | bandwidth | peaking | phase margin | crossover | third pole over crossover |
|---|---|---|---|---|---|---|
| indicative: 13 kOhm, 130 pF, 2.7 pF, 8 kOhm, 1.5 pF, input 1.7 pF behind 770 Ohm, 200 MHz/V | 40 uA | 1.032 MHz | 1.10 dB | 60.0 degrees | 0.629 MHz | 9.6 |
| the same, input 1.2 pF | 40 uA | 1.028 MHz | 1.05 dB | 61.9 degrees | 0.637 MHz | 11.3 |
| the same, input 2.4 pF | 40 uA | 1.029 MHz | 1.19 dB | 57.6 degrees | 0.617 MHz | 8.0 |
| the first cut's input, 9.2 pF behind 820 Ohm | 40 uA | 0.858 MHz | 3.02 dB | 41.9 degrees | 0.511 MHz | 3.4 |
| second order for the tests: 6.5 kOhm, 130 pF, no C2, R3 or C3 | 40 uA | 0.515 MHz | 2.22 dB | 63.9 degrees | 0.384 MHz | none |

The loop bench's start state (code 2, about 22 uA, at -362 MHz/V) has the same loop gain as the indicative loop. From -560 ps the model's error crosses zero after 0.45 us, overshoots to +82 ps at 0.77 us and is +31 ps at 2 us, with a mean of +34 ps over the last 32 reference cycles. The transistor loop crossed zero after 0.37 us, overshot to +84 ps and printed a mean of +20.7 ps (doc/notes/loop.md).

Triangle error with the bandwidth forced by scaling Icp, from `modulator_ratios` with the top at cycle 0:

| bandwidth | Icp | peaking | with pre-emphasis | without |
|---|---|---|---|---|
| 0.6 MHz | 23.6 uA | 1.51 dB | 93.4 ppm | 214.6 ppm |
| 1.032 MHz (indicative) | 40.0 uA | 1.10 dB | 47.2 ppm | 150.0 ppm |
| 1.4 MHz | 55.1 uA | 1.03 dB | 64.0 ppm | 122.8 ppm |

With pre-emphasis every case is within the specification's 200 ppm. Without it the 0.6 MHz loop is not, as the design review found. The modulator's noise in the 8-cycle averages is 3.4 ppm rms at 1 MHz (the difference between the MASH ratios and the words that fed them).

Noise with the inputs that have been recorded, Icp·Kvco held at 40 uA × 200 MHz/V (an exact calibration, without its code step), spread on. The oscillator is one white source at the vco_noise bench's total at 1 MHz. Pump, reference and output path are not in these figures, because their densities have not been measured.

| corner | inputs | oscillator | R1 | R3 | quantisation | fold |
|---|---|---|---|---|---|---|
| typical | -110.65 dBc/Hz, -334 MHz/V, 25 C, mismatch 0.31 % | 0.417 ps | 0.402 ps | 0.330 ps | 0.147 ps | 0.041 ps |
| slow | -111.62 dBc/Hz, -419 MHz/V, 125 C, mismatch 0.72 % | 0.373 ps | 0.582 ps | 0.478 ps | 0.147 ps | 0.095 ps |
| fast | -107.30 dBc/Hz, -219 MHz/V, -40 C, mismatch 0.58 % | 0.613 ps | 0.233 ps | 0.191 ps | 0.147 ps | 0.077 ps |

At 200 MHz/V and 300 K, R1 and R3 give 0.34 ps together, as the design review computed. Because calibration holds Icp·Kvco, their jitter grows in proportion to Kvco, to 0.52 ps at typical and 0.75 ps at slow. That is over the 0.5 ps budget line for the filter resistors at typical and at slow (design review, finding 26), before pump, detector and reference are counted. The fold is 0.092 ps at 0.7 % mismatch and 0.26 ps at 2 %, inside the 0.1 to 0.3 ps that the budget allows for spread on.

### Tests

`python3 -m pytest -q tests/test_model_linear.py` runs 54 tests in about 8 s. The answers are known by hand:

| case | known answer |
|---|---|
| second-order type II loop (C2, R3, C3 and input zero) | natural frequency sqrt(Icp Kvco/(N C1)), damping R1 C1 ωn/2, and the closed forms of bandwidth, peaking, crossover, margin and step response |
| Icp or Kvco doubled | crossover from the closed form, and 1.6 to 2.1 times for the indicative loop, the same for either |
| python-control | margin, crossover and bandwidth from `control.margin` and `control.bandwidth` on three loops |
| oscillator at -110 dBc/Hz, loop open | 2.372 ps from 10 kHz to 62.5 MHz |
| the same through the second-order loop | the integral of \|1 - H\|²/f² is π²/(2ζωn) |
| white pump noise | noise bandwidth (ωn/2)(ζ + 1/(4ζ)) |
| R1 in the second-order loop | 4kTR1·Kvco²·π²/(2ζωn) |
| Kvco raised with Icp·Kvco held | R1 and R3 grow in proportion |
| MASH 1-1-1 phase residual | variance 0.5 cycle² |
| ideal triangle through a 10 MHz loop | under 4 ppm |
| second-order turn-around | a/ωd·exp(-ζωn t)·sin(ωd t) at its peak |
| two bumps in either order | the same largest error |

Note that `pytest.approx` adds an absolute tolerance of 1e-12 unless you give one, which passes any jitter written in seconds. Every comparison in this file sets abs.

### Not covered

No fit file from a corner run existed when these figures were made, so every input above is a recorded figure of the notes. The continuous model's phase margin leaves out the sampling delay, which the sampled step response includes. The fold assumes that the detector's error is the modulator's residual alone, which holds while the loop's own error is small against a third of an oscillator period.

### Design failures

| failure | cause | fix |
|---|---|---|
| the sampled loop diverged | the state-space form was scaled by the reference frequency instead of its period | scaled time in units of the reference period |
| the triangle's top fitted 383 cycles away with pre-emphasis off | the fit's cost held the MASH noise power in the fitted window, which moves with the fraction | fit on ratios smoothed over 65 cycles, then on the accumulated phase with a constant per ramp |
| jitter tests passed with R1's noise halved | `pytest.approx` passes anything within 1e-12 by default | abs set in every comparison |

## Model bench

benches/model.py measures the blocks at each corner, writes that corner's fit, replays the calibration and runs the linear model. doc/notes/model_bench.md describes its measurements and gives its figures at every corner.
