# Pump, bias, filter and preset

Five leaf cells sit between the detector and the oscillator. bias_cgm gives the constant-gm bias that the other blocks mirror. icp_ref and cp make the pump current from a tap of the preset divider, so that Icp times R1 is a ratio of like resistors times the supply. lpf is the passive third-order loop filter, and preset holds the filter at one of five taps while the loop is open. All five are xschem schematics in cells/ with estimated wire loads (cap_cpara). The kit computes each device's junction areas from w and ng, so devices wider than 8 um are split into fingers of 6 um or less, and the steering switches use two fingers that share one drain. Nothing here has been drawn, so every figure below comes from the schematic.

| cell | ports | what it does |
|---|---|---|
| bias_cgm | vdd vss pd vbn vbp | constant-gm bias with a 20 uA unit, whose pd pulls vbn to vss and vbp to vdd |
| icp_ref | vdd vss pd vtap iref | forces vtap across 15 kOhm and sources the current (20 uA) out of iref |
| cp | vdd vss pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 iref vcp | sinks iref into its own diode and pumps 40 uA at code 16 |
| lpf | vcp vctrl vss | R1 C1 C2 with R3 C3 |
| preset | vdd vss en sel0 sel1 sel2 vcp vtap | rppd divider whose selected tap drives vcp while en is high, with the 0.3 V tap on vtap |

## Bias

M1 (NMOS, w=2u l=1u) and M3 (PMOS, w=4u l=1u) are exactly the interface's unit devices, so any block that copies them gets 20 uA at typical. M2 is four times M1 and R1 (rppd, 6.0 kOhm) sets gm of M1. The start-up path is a weak PMOS (M5, on while pd is low) that pulls node kick high until the core runs and M6 pulls it down again. While kick is high, M7 injects current from vbp into vbn. In power-down, M9 and M10 clamp vbn to vss and vbp to vdd, M5 turns off and M8 holds kick low. vbn and vbp carry 0.6 pF of cap_cmim each and 100 fF of estimated wire.

## Pump reference

icp_ref is a PMOS-input amplifier (tail of about 5 uA from an rppd bias of its own) that drives the PMOS M8 so that its drain sits at vtap. R2 (rppd, w=1u, 15 kOhm) is the same width as R1 of the filter, so the current vtap/R2 follows R1 over process and temperature. M9 copies M8 into iref. Both take their source through M10, which opens in power-down while M11 turns the tail off. The amplifier's offset at the three corners is 1 to 6 mV, which is 0.3 to 2 % of the current.

The 0.3 V tap was chosen because its low common mode leaves headroom for the PMOS pair and for M9 at 1.14 V. With vtap at a quarter of the supply, Icp at code 16 is twice vtap/R2, and Icp times R1 is 0.43 times the supply (0.52 V at 1.2 V).

## Charge pump

The pump is current steering. Each source stays on and its switch pair sends the current either to vcp or to a dump node that a unity-gain buffer holds at vcp. The switch pair for UP is PMOS (M30 to vcp, M31 to dump) and for DN is NMOS (M32, M33), so the common node of each source keeps its voltage when the switch changes over and an off switch sees almost no drain voltage.

The current is scaled in three cascaded mirrors. The result is a geometric code of about 4.4 % a step:

1. iref enters M1 (20 units of 1 uA). The fine stage copies it with (18 + k) / 18 units, where k is icp[2:0].
2. M11 receives that current, and the icp3 stage copies it with 16 / 11 units (a factor of 1.41 once the stage's compression is counted).
3. M16, with the stacked diode M72 above it for the cascode bias, sets each 20 uA segment. icp4 adds a second segment to UP and to DN, which doubles the current.

The fine base of 18 rather than 20 units and the 16 / 11 ratio offset the compression of the mirrors. The step from one code to the next then stays between 3.2 and 5.1 % at every corner, and the current rises with every code.

UP and DN are matched by a replica. M34 to M39 and M64 to M67 copy the UP and DN segments with their switches held on, and the amplifier M40 to M49 and M68 to M71 compares the replica's midpoint (rep) with vcp. It trims the UP master M20 until the replica's UP and DN currents are equal at the voltage of vcp. The amplifier and the dump buffer each have an NMOS pair for the upper half of the window and a PMOS pair for the lower half, because no single pair works from 0.3 to 0.8 V at 1.14 V. The replica loop's dominant pole is C1 (2 pF) on rep. The dump buffer drives C2 (2 pF) and has 20 uA in each tail. C5 (2 pF) on nc keeps the segments' gate from following the DN drain when the dump node moves.

Every code switch sits at the source of its mirror device and has an always-on copy in the base device, so the base and the switched parts see the same drop. Note that while the pump is idle no static current flows into vcp, because the dump buffer holds each off switch at almost zero drain voltage. The steering PMOS M30 is kept at 4 um because its gate-induced drain leakage grows with width at 125 C.

| code | Icp, typical |
|---|---|
| 0 | 20.1 uA |
| 16 | 39.8 uA |
| 31 | 75.9 uA |

pd high grounds iref and nc and pulls nb and vpu to vdd. The pump draws 262 uW at code 16 and typical, icp_ref not included.

## Loop filter

The filter follows the loop plan. The crossover near 0.68 MHz comes from Icp times R1 times Kvco (40 uA, 13 kOhm, 200 MHz/V, N = 24). The zero sits 7 times below it, C2's pole 7 times above and the third pole, R3 with C3 and the oscillator's control input, 8 to 11 times above. The filter was sized against a control input of about 1.7 pF behind 0.77 kOhm (ac run of the schematic vco_core at the typical lock point), and the calculation took 1.2 to 2.4 pF to cover its range. A linear calculation of the loop with these values and that load (not a simulation) gives a closed-loop bandwidth of 1.04 MHz, 57 to 62 degrees of phase margin and 1.04 to 1.18 dB of peaking. The drawn and extracted core's control input is larger, 2.44 pF behind 270 Ohm at the typical lock point (2.35 and 2.46 pF at slow and fast, tuning runs of 24 December 2026 22:23 to 22:56 UTC, doc/notes/model.md), at the top of that range. The model with a 2.4 pF input gives 1.03 MHz, 1.19 dB and 57.6 degrees (doc/notes/model.md, Linear model, Results).

| part | device | value | reason |
|---|---|---|---|
| R1 | rppd w=1u l=50.5u | 13.0 kOhm | sets the crossover with Icp and Kvco |
| C1 | cap_cmim 30u x 30u, m=96 | 130 pF | zero at 94 kHz, 7 times below the crossover |
| C2 | cap_cmim 42.4u x 42.4u | 2.7 pF | pole at 4.5 MHz, 7 times above the crossover |
| C4 | cparasitic | 50 fF | estimated wire load from the pump to the filter, on vcp |
| R3 | rppd w=1u l=31u | 8.0 kOhm | with C3 and the control input, a pole at 5 to 7 MHz |
| C3 | cap_cmim 18.3u x 18.3u | 0.505 pF | with the core's local cap on vctrl and its control input, the third pole stays near 6 MHz |
| C5 | cparasitic | 0.1 pF | estimated wire load from the filter to the oscillator, on vctrl beside C3 |

The first cut had R3 = 11.7 kOhm and C3 = 2.0 pF against an input of 9.2 pF, which left 37 degrees of margin and 4 dB of peaking in the same calculation. C3 was later cut from 1.5 pF to 0.505 pF (the kit's typical model, ac run at 1 MHz), when the oscillator gained about 1 pF of local cap on vctrl. vctrl therefore carries 0.605 pF of C3 and wire load, which the model bench's filter measurement reads, while scripts/fit_corner.py types C3 as 0.5 pF (`fits-from-simulation` in signoff/pending). Any capacitance of the oscillator's vctrl input adds to C3 and moves the third pole down, so a change of the varactors must be checked against this table.

## Preset

Twenty-four equal rppd units (745 Ohm each, 17.9 kOhm in all) divide the supply, so the taps are exact ratios of it. The divider draws 67 uA at 1.2 V. A kit nor4 per tap decodes en and sel[2:0], and the codes are these:

| sel[2:0] | tap | fraction of vdd | at 1.2 V |
|---|---|---|---|
| 0 | vtap | 6/24 | 0.30 V |
| 1 | tap1 | 9/24 | 0.45 V |
| 2 | tap2 | 11/24 | 0.55 V |
| 3 | tap3 | 13/24 | 0.65 V |
| 4 | tap4 | 16/24 | 0.80 V |
| 5 to 7 | none | | |

The three low taps pass through NMOS switches and the two high taps through PMOS switches. Transmission gates were tried first, and the drains of their five PMOS devices leaked 1.15 nA into vcp at the slow corner, so each tap now has one switch. While en is low every gate has a negative gate drive of at least 0.3 V. While en is high the pump must stay idle, because the tap's source resistance is about 4 kOhm and 40 uA of one-sided pump current would move vcp by 0.16 V. pd can't idle it, since pd also stops the bias of the oscillator and the dividers. The top level therefore takes en to the detector's hold input, which keeps up and dn low (doc/notes/detector.md).

### Preset hold

The preset hold bench, benches/preset_hold.py, checks that the filter stays on a tap while the reference and fdiv run. You run it with `make preset-hold CORNER=typical` (or slow, fast), or all three with `make preset-hold-corners`, and the whole design's configuration runs it at every corner as bench preset_hold for the project's row preset_hold. Its deck takes refbuf, pfd, cp, icp_ref, bias_cgm, preset and lpf from the body of spice/pll.spice, as the settling bench does, with preset_en high, the tap's select code and pump code 16, each behind 1 kOhm. The oscillator is the settling bench's stand-in (benches/behavioural/vco_fitted_behav.spice) on a straight line of -300 MHz/V through 3.000 GHz at the 0.55 V tap, so each count tap lies 1 % from the target, with the extracted core's control input at typical (2.44 pF behind 270 Ohm). The fitted divider stand-in divides it by 24 into fdiv, and the reference comes from a 50 Ohm source with 100 ps edges. Every filter node starts on the tap. The bench holds the 0.45 V and the 0.65 V tap (fractions 9 and 13 of 24 of vdd) in two runs side by side of 1 us each, with 50 ps steps at most, and averages over the last 0.5 us. The logic also counts on the 0.30, 0.55 and 0.80 V taps (band search, spread check and the Kvco count's walk), which the bench does not run. The hold acts on the detector's flip-flops, whatever the tap.

| figure | meaning |
|---|---|
| vcp_error_tapN_mv, vctrl_error_tapN_mv | mean of vcp or vctrl less the tap, for tap 1 (0.45 V) and tap 3 (0.65 V) |
| count_error_tapN | fdiv edges in one 4096-cycle window at the stand-in's mean frequency, less those at the tap's own frequency on its line |
| pulses_tapN | rising edges of up and dn over the run |
| vctrl_error_mv, count_error | the larger magnitude of the two taps; count_error is the row's figure, at most 0.5 |

The row's limit of half a count is half the resolution of the logic's window count, about 1.2 mV of vctrl on the stand-in's line. The last row of the table below is the same bench on the top level before the hold was wired, where the loop pulls the stand-in to 3.000 GHz. It shows what the row catches.

| netlist | corner | tap 1 vctrl, counts | tap 3 vctrl, counts | detector pulses | wall time |
|---|---|---|---|---|---|
| the design | typical | -0.0003 mV, +0.0001 | -0.0003 mV, +0.0001 | 0, 0 | 83 s (02:37:49 to 02:39:12) |
| the design | slow | +0.0027 mV, -0.0011 | +0.0034 mV, -0.0014 | 0, 0 | 87 s (02:39:20 to 02:40:47) |
| the design | fast | -0.0003 mV, +0.0001 | -0.0004 mV, +0.0002 | 0, 0 | 85 s (02:40:48 to 02:42:13) |
| top level before the hold (commit 2398c41) | typical | +89.95 mV, -36.84 | -101.98 mV, +41.77 | 249, 248 | 106 s (02:36:15 to 02:38:01) |

The runs are `make preset-hold` on 26 December 2026 (UTC in the table) on the schematic cells, whose deck holds no oscillator core, each ngspice on one thread beside other benches. The last row ran the same bench script in a checkout of that commit with its netlist. The design's errors lie more than two decades under the row's limit. The bench does not separate the pump's leakage from the run's numerical error in them.

## Using the bench

Run `make pump CORNER=typical` (or `slow`, `fast`), or `make pump-corners` for all three. The bench, benches/pump.py, reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes its decks and logs into $SIGNOFF_DIR or build/run/pump-CORNER/, and prints its figures as `name = number`. It exits non-zero when ngspice fails, when a transient stops early or when a measure finds no value. The tests of taffrail/pump.py run with `python3 -m pytest -q tests/test_pump.py`.

With `--nominal-only` (`make pump-nominal CORNER=...`) the bench runs the code-16 pump transient at vcp 0.55 V alone and prints icp_up_ua, icp_dn_ua and icp_nominal_ua, the one of the two that lies farther from the loop plan's 40 uA. The deck is the full bench's own, so both currents equal the full bench's figures at 0.55 V. A pump that sinks on UP reads as a negative current in this mode and does not stop the run, so that the row judges it. The whole design's configuration runs it at typical as bench pump_nominal, which the project's row pump_current_typical reads (Nominal current below).

The pump is driven by PWL sources behind 200 Ohm into a kit inv_1 and inv_2 for each of up, upb, dn and dnb, and drives the filter. vcp is held at each voltage of the window by a source behind 10 Ohm. The pump decks run with reltol=1e-4, because at the default the hot corner stopped on a vanishing time step at some pulse edges.

| figure | definition |
|---|---|
| icp_up_ua, icp_dn_ua | current on the flat top (last 1.5 ns) of a 4 ns pulse of UP or DN alone at code 16 and vcp 0.55 V (suffix _030 and _080 for 0.3 and 0.8 V) |
| icp_net_ua | UP minus DN with both pulsed together, as in lock: charge of three 2.5 ns pulses minus three 1 ns pulses, over the width difference |
| mismatch_pct | largest magnitude of UP minus DN over their mean, over the three voltages |
| net_pct | largest magnitude of icp_net_ua over the mean current |
| icp_code0_ua, icp_code31_ua | mean of UP and DN at vcp 0.55 V |
| icp_nominal_ua | with `--nominal-only`: icp_up_ua or icp_dn_ua, whichever is farther from 40 uA |
| icp_step_min_pct, icp_step_max_pct | smallest and largest step between neighbouring codes, UP held on, operating points |
| leakage_na | largest current into vcp from the pump with UP and DN low, 0.3 to 0.8 V, operating points |
| preset_leak_na | the same for the preset with en low |
| icp_cold_ua, icp_hot_ua | code 16 at the corner's process and supply, junction at -40 and 125 C |
| icp_r1_hot_over_cold | Icp times R1 at 125 C over the same at -40 C, R1 from a copy of the filter's resistor |
| ibias_ua, ibias_p_ua | current of the unit NMOS and PMOS load, drain at 0.6 V, after the supply ramps up in 1 us |
| bias_start_us | time for the NMOS load to reach 90 % of its final current |
| ibias_restart_ua | NMOS load current 1.5 us after pd falls again |
| ibias_pd_na | NMOS load current with pd high |
| bias_supply_pd_na | supply current of bias_cgm with pd high |
| pump_pd_na | supply current of cp and icp_ref with pd high |
| bias_power_uw, pump_power_uw, preset_power_uw | supply power of bias_cgm, cp and preset |
| preset_error_mv | vcp minus the tap 20 us after en rises, worst of 0.8 to 0.3 V (tap 0) and 0.3 to 0.8 V (tap 4), pump idle |
| preset_settle_us | time from en to within 5 mV of the tap, the slower of the two |

## Results

All figures come from the schematics, from `make pump CORNER=typical`, `slow` and `fast` (benches/pump.py on build/cells.spice).

| figure | typical | slow | fast |
|---|---|---|---|
| icp_up_ua / icp_dn_ua at 0.3 V | 36.80 / 36.71 | 30.84 / 30.77 | 44.63 / 44.57 |
| icp_up_ua / icp_dn_ua at 0.55 V | 39.80 / 39.78 | 32.88 / 32.92 | 48.82 / 48.88 |
| icp_up_ua / icp_dn_ua at 0.8 V | 40.53 / 40.66 | 33.26 / 33.50 | 50.38 / 50.08 |
| mismatch_pct | 0.31 | 0.72 | 0.58 |
| net_pct | 0.25 | 0.22 | 0.26 |
| icp_code0_ua | 20.14 | 16.68 | 24.67 |
| icp_code31_ua | 75.88 | 62.55 | 93.47 |
| icp_step_min_pct / max | 3.17 / 5.10 | 3.49 / 5.06 | 3.20 / 5.11 |
| leakage_na | 0.014 | 0.33 | 0.030 |
| preset_leak_na | 0.002 | 0.32 | 0.004 |
| pump_pd_na | 16 | 262 | 13 |
| ibias_ua / ibias_p_ua | 20.3 / 19.6 | 23.0 / 22.8 | 20.0 / 18.9 |
| ibias_pd_na | 0.43 | 6.6 | 0.05 |
| bias_supply_pd_na | 2.7 | 39 | 0.46 |
| bias_start_us | 0.86 | 0.93 | 0.84 |
| ibias_restart_ua | 20.3 | 23.0 | 20.0 |
| preset_error_mv | 0.06 | 0.20 | 0.004 |
| preset_settle_us | 7.1 | 9.3 | 5.0 |
| bias_power_uw | 49 | 54 | 51 |
| pump_power_uw | 262 | 204 | 336 |
| preset_power_uw | 80 | 65 | 99 |

Icp moves with R1 over the corners (33 to 49 uA at code 16), as intended, because the calibration holds Icp times R1 times Kvco. ibias_pd_na at the slow corner is the off current of the 2 um load device itself at 125 C.

### Nominal current

The project's row pump_current_typical holds icp_nominal_ua between 35.2 and 44.8 uA at typical, which is the loop plan's 40 uA within the 12 % calibration residual of the architecture's bandwidth budget. The calibration chooses the pump code from the counted Kvco alone and never sees the pump's current, so an error of that current at typical goes straight into the loop gain. At slow and fast the current follows R1 by design (about 33 and 49 uA, above), so the row stands at typical alone, and loop_bandwidth holds the loop at every corner. The row is the target of the pump reference's fault and, beside loop_bandwidth_typical, of the pump's polarity fault, so each of them reruns one pump transient at typical.

| netlist | icp_up_ua | icp_dn_ua | icp_nominal_ua | wall time |
|---|---|---|---|---|
| the design | 39.80 | 39.79 | 39.79 | 11.5 s |
| tests/faults/icp_ref_wrong_resistor.patch applied | 9.20 | 9.23 | 9.20 | 11.3 s |
| tests/faults/cp_up_down_swapped.patch applied | -39.82 | -39.72 | -39.82 | 10.6 s |

Each row is one run of `python3 benches/pump.py --nominal-only` at typical with the environment that `make pump-nominal` sets, on 25 December 2026 between 13:08:29 and 13:09:02 UTC, on the schematics of commit e53df9b, one ngspice thread. The two faults ran in copies of the tree with the patch applied and `make netlist` run again, outside signoff, so signoff's own faults check of the new target has not been run. Both fall outside the row's band, and the design's figures equal the full bench's code-16 figures at 0.55 V (Results) within 0.02 uA. Through signoff, `signoff sim signoff/taffrail.toml pump_nominal --corner typical` (13:52:07 to 13:52:17 UTC) printed the same three currents and judged pump_current_typical met at 39.7902 uA.

### Code held from -40 C to 125 C

| corner | Icp at -40 C | Icp at 125 C | Icp R1, 125 C over -40 C |
|---|---|---|---|
| typical | 39.99 uA | 40.04 uA | 1.031 |
| slow | 32.05 uA | 33.07 uA | 1.062 |
| fast | 49.22 uA | 48.53 uA | 1.015 |

The ratiometric reference holds Icp times R1 within 6.2 % over the whole temperature range. What remains comes from the mirrors of cp, whose drain voltages differ by 0.1 to 0.25 V and whose error grows when hot. Longer units (1u x 8u NMOS, 8u x 4u PMOS) brought the slow corner from 7.3 % to about 6 %.

### Crossings

`make pump-crossings` runs the bench once at four crossings of the corners, with headers that sed makes from the slow and fast ones. Every figure kept its sense there. Note that the constant-gm current falls to 13 uA at the slow process when cold and rises to 32 uA at the fast process when hot, which the blocks that mirror vbn and vbp must allow for. In power-down the pump and its reference leak 1.5 uA at the fast process when hot.

| crossing | ibias_ua | Icp at 0.55 V | mismatch_pct | leakage_na + preset_leak_na | icp_step_min_pct / max |
|---|---|---|---|---|---|
| ss, 1.14 V, -40 C, res and cap wcs | 13.0 | 31.9 | 0.33 | 0.004 | 2.16 / 5.11 |
| ff, 1.14 V, 125 C, res and cap bcs | 32.3 | 42.8 | 0.75 | 0.82 | 3.74 / 5.03 |
| ss, 1.14 V, 125 C, res and cap bcs | 28.1 | 38.9 | 0.69 | 0.65 | 3.46 / 5.06 |
| ff, 1.26 V, -40 C, res and cap wcs | 15.4 | 41.2 | 0.27 | 0.03 | 3.42 / 5.10 |

### Bench wall time

One ngspice runs at a time on one core. A corner took 89 to 92 s in the runs above (92 s typical, 90 s slow, 89 s fast). Of that, the five pump transients take 12 to 17 s each, the code sweep 10 to 12 s, the two preset steps 7 to 9 s each and the rest about 6 s together.

## Design notes

- The fine mirror ran 13 % high because its units sat in weak inversion (w=1u l=2u at 1 uA), where the 0.3 V difference in drain voltage shows through DIBL. The units became 1u x 8u.
- The icp3 stage first had NMOS switches on the drain side at about 0.8 V. With 1.2 V on the gate they barely conducted, and the pump gave 27 uA instead of 44 uA. The switches are now PMOS at the source, driven by icp3b.
- The UP master's copy M18 ran 15 % above M16 because its drain sat at 0.7 V against 0.36 V. The replica amplifier had to correct that and was left 40 mV off at 0.3 V. M18 got the cascode M73 from the stacked diode M72, and the replica then settled within 5 mV.
- The PMOS half of the replica amplifier drove vpu (0.7 V) straight from the pair, which left the pair in triode at vcp = 0.3 V. Its output now folds through M68 to M71.
- icp_ref first turned M8 and M9 off by pulling their gate to vdd. That drove the gate node above the amplifier's tail, the output side of the pair conducted backwards, and 63 uA flowed in power-down. M8 and M9 now take their source through M10, which opens instead.
- The preset's transmission gates leaked 1.15 nA at the slow corner through the drains of their PMOS devices, as noted under Preset.
- Long one-sided test pulses (40 ns) let the dump node collapse and showed 5 % mismatch that the pump does not have in lock. Pulse trains at the reference rate also moved the dump node more in the long-pulse phase than in the short one, so the edge charge did not cancel. The bench now measures the net current with UP and DN pulsed together first, and UP and DN alone on the flat top of a pulse.
- With the dump node moving, the DN drains kicked nc through their gate-drain capacitance and moved the UP current by 1.3 % at the fast corner. C5 (2 pF) on nc brought that to 0.6 %.
- The code step between 15 and 16 was 8.5 % because the fine and icp3 stages compress at their top codes. The fine base of 18 units and the 16 / 11 icp3 ratio brought every step to 3.2 to 5.1 %.
- Open: in the whole-loop cycles run at typical (loop bench's cycles, 24 December 2026, 06:02 to 06:20 UTC, schematic, code 16) the charge of each pump pulse rang after the start. Taken from 2 ns before to 2.5 ns after each reference edge, it was 57, 92, 109, 82, 36, 12, 7, 20, 40 and 49 fC over the first ten cycles at errors of -1000 to -757 ps, a period of about seven reference cycles, and about 35 uA times the error from cycle 18 on. Less than 1 uA flowed between pulses. The pump bench's pulse trains did not show this. The cause (replica amplifier, dump buffer, icp_ref, or the start state of their nodes in the loop benches) is not found yet. It is the likely reason why the loop bench's model comparison reads least at 1.3 to 1.45 times the pump current (doc/notes/loop.md, Model comparison).
- At the slow corner ngspice stopped on a vanishing time step at pulse edges (at default reltol and 20 ps maximum step). reltol=1e-4 cured it. Decks that hold this pump may need the same.

## Not run

No mismatch samples were run on the pump, so mismatch_pct covers systematic mismatch only. Stability of the replica loop, the dump buffer and icp_ref was checked only by the transients above, which show no ringing, and not by a loop-gain analysis. The pump's noise has not been computed here.
