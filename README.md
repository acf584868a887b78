# taffrail-spread

taffrail-spread is a 3.0 GHz LC fractional-N spread-spectrum PLL in IHP SG13G2 1.2 V CMOS. It clocks the DRAM interface of a memory controller at 3000 MT/s: the oscillator's output, divided by two in quadrature, gives a 1.5 GHz CK and a strobe 90 degrees after it. The clock spreads 0.5 % downward on a 31.25 kHz triangle to meet emission limits. A register turns spreading off, and the loop then runs integer-N at N = 24 with the modulator bypassed.

A 125 MHz reference drives a tri-state phase-frequency detector and a current-steering charge pump into a passive third-order filter. The filter tunes a complementary LC oscillator with a 3-bit switched bank, sized by a linear program at the worst tank conductance. A four-cell 2/3 divider (one CML cell, three TSPC cells) closes the loop, and a MASH 1-1-1 modulator driven by the triangle profile sets its ratio from 20 to 28.

```
 ref 125M -> refbuf -> pfd => cp --> lpf (R1 C1 C2, R3 C3) --> vctrl
                        ^                                        |
                        | fdiv                                   v
   mmd_retime <- P[3:0] <- MASH 1-1-1 <- triangle     +---- vco: vco_core + coil + vco_tail
      |                    (spread_mod, on fdiv)      |        band[2:0]
      v                                               v
   mmd: div23_cml -> cml2cmos -> 3 x div23_tspc     outdiv: div2_quad -> 2 x quad2cmos -> outbuf -> ck, dqs
 bias_cgm -> every analog block        preset and icp_ref: control-voltage taps and the pump's reference
 taffrail_ctrl (ref and fdiv domains): sequencer, band search, Kvco count, pump code, lock detector, registers
```

## Results

The oscillator core is drawn (`layout/vco_core.tcl`), and every bench simulates its extracted netlist with the 2.0 nH coil; every other block is a schematic. The figures below are those that signoff printed in the clean-clone CI run of 16c786e (27 December 2026, 10:07 to 11:12 UTC), which ended SIGNOFF OPEN for the whole design and SIGNOFF PASS for the drawn core, after the core's source and drain rails were drawn 0.24 um apart (the kit's wide-line Metal3 space) and the settle bench's divider stand-in took fdiv's edge from the corner's divider run. Phase noise is an estimate from the impulse sensitivity function, the measured pushing and .noise device noise, the spurs are estimates from the detector and pump bench with the oscillator's own gain, and the jitter is the model's estimate from those sources.

| row | limit | worst figure | corner | status |
|---|---|---|---|---|
| lowest band edge (`vco_tuning.f_min_ghz`) | at most 2.93 GHz | 2.883 GHz | typical | met (slow 2.850, fast 2.867) |
| highest band edge (`vco_tuning.f_max_ghz`) | at least 3.07 GHz | 3.201 GHz | fast | met (typical 3.289, slow 3.317) |
| band overlap (`vco_tuning.overlap_min_pct`) | at least 30 % | 51.4 % | fast | met (typical 57.4, slow 58.7); the core's own configuration holds the same bound on each code at the control window's two ends (`core_band_overlap`) |
| phase noise at 1 MHz (`model.pn_1mhz_dbc`) | at most -106 dBc/Hz | -113.0 dBc/Hz | fast | met (estimate; typical -114.4, slow -113.4) |
| reference spur, spread off (`spur.spur_off_dbc`) | at most -40 dBc | -112.9 dBc | slow | met (estimate) |
| reference spur, spread on (`spur.spur_on_dbc`) | at most -40 dBc | -106.1 dBc | fast | met (estimate) |
| CK-to-strobe error on both edges (`quadrature.phase_error_deg`) | within 4 degrees, 3 sigma | 7.85 degrees | slow | missed (typical 5.61, fast 4.89, 30 mismatch samples a corner, falling edges worse; rising edges alone 3.29, 3.74 and 2.95, but 4.43 at slow on a second seed set; `doc/notes/output.md`, Mismatch; CK's duty cycle is 57.4 to 58.8 %, listed as `output-duty`) |
| divider count errors, ten cycles over ratios 20 to 28 (`cycles.count_errors`) | 0 | 0 | every corner | met |
| pump correction sign (`cycles.correction_sign`) | 1 | 1 | every corner | met |
| power, spread on (`cycles.power_mw`) | at most 36 mW | 9.84 mW | typical | met |
| lock at typical on the whole transistor loop (`loop.phase_error_ps`, `loop.freq_error_ppm`) | 50 ps, 100 ppm | 62.7 ps, 34.3 ppm | typical | phase missed, from the settled start with fdiv made 560 ps late (tail's final value -40.0 ps, time constant 0.71 us), while the oscillator was still 151.4 ppm fast at the step; pending as `lock_typical_phase`; the earlier start from presets with fdiv leading read 30.3 ps and 29.4 ppm (CI run of d573356) |
| random jitter, spread off (`model.jitter_off_ps`) | at most 1.5 ps | 1.306 ps | slow | met (model estimate; reference and output path at their budget shares, not measured) |
| random jitter, spread on (`model.jitter_on_ps`) | at most 3.0 ps | 1.312 ps | slow | met (model estimate, as above) |
| loop bandwidth after calibration (`model.bandwidth_mhz`) | 0.6 to 1.4 MHz | 1.046 to 1.097 MHz | slow, fast | met (model; 1.113 to 1.149 MHz at 125 C, rows below) |
| loop peaking after calibration (`model.peaking_db`) | at most 1.5 dB | 1.21 dB | fast | met (model) |
| triangle error (`model.triangle_error_ppm`) | at most 200 ppm | 52.0 ppm | slow | met (model) |
| model against transistors on the phase step (`loop.step_mismatch_pct`) | at most 20 % | none | typical | not met: the oscillator was 151.4 ppm fast at the step, so the bench prints no figure (8.03 % in its log, 13.83 and 4.94 % with the model's pump current at 0.9 and 1.1 times, same run), pending as `model_agreement` and `model-discrimination` (`doc/notes/loop.md`, Design failures) |
| lock at every corner, oscillator and divider fitted at the corner (`settle.phase_error_ps`, `settle.freq_error_ppm`) | 50 ps, 100 ppm | 22.6 ps, 27.1 ppm | fast | met (typical 20.6 ps, slow 17.6 ps; the divider stand-in's edge is fdiv's rise time in the corner's divider run, `doc/notes/settle.md`) |
| logic bench (`logic.failures`, `logic.cases`, `logic.unknown_outputs`) | 0, at least 6, 0 | 0, 29, 0 | | met (two listed misses, cold_to_hot and hot_to_cold, in `doc/notes/logic.md`) |
| logic through the OpenROAD flow: route and antenna violations, setup and hold slack with a 5 % derate (`flow.violations`, `flow.setup_slack_ns`, `flow.hold_slack_ns`) | 0, at least 0 ns, at least 0 ns | 0, 0.258 ns, 0.061 ns | slow (setup), fast (hold) | met (hold at slow 0.213 ns, setup at fast 0.960 ns; 7580 cells, 684 flops, 105638 um2 of cells; `doc/notes/logic.md`, Layout flow) |

The project adds three rows of its own on the tuning bench, at every corner:

| row | limit | worst figure | corner | status |
|---|---|---|---|---|
| temperature hold (`vco_tuning.hold_margin_v`): vctrl's distance from 0.3 or 0.8 V after a band choice at one end of -40 to 125 C and a run at the other end or at 25 C | at least 0 V | -0.500 V | fast | missed, pending after three attempts (extracted core: typical -0.302, slow -0.097; the centring loop, built on a side branch that was not kept, gave +0.009, -0.015 and -0.500 V but is not merged; `doc/notes/vco.md`, Temperature) |
| supply hold (`vco_tuning.supply_hold_v`): the lock point's distance from the window's edges at 5 % above or below the supply | at least 0 V | 0.143 V | slow | met (extracted core) |
| derated start (`vco_tuning.startup_derated_ns`): 90 % of the final swing from a 20 mV kick with the tank's conductance derated 1.5 times | at most 50 ns | 12.5 ns | slow | met (extracted core) |

A fourth row of the project's own, pump_current_typical (`pump_nominal.icp_nominal_ua`), holds the pump's UP and DN currents at code 16 and vcp 0.55 V within 35.2 to 44.8 uA at typical, because the calibration never sees that current. It reads 39.79 uA on the schematic. It is the short target of the pump faults (`doc/notes/pump.md`, Nominal current).

A fifth row, preset_hold (`preset_hold.count_error`), holds the filter on the 0.45 V and 0.65 V taps, two of the five on which the logic counts, while the reference and fdiv run through the detector and pump as the top level wires them, and allows at most half a count of error in a 4096-cycle window at every corner. The top level takes the preset's enable to the detector's hold input, so the pump idles while a tap holds the filter. It reads 0.0001, 0.0014 and 0.0002 counts at typical, slow and fast on the schematic cells, with no detector pulse in either run, where the top level before the hold read 41.77 counts (`make preset-hold`, 26 December 2026, 02:36 to 02:42 UTC) (`doc/notes/pump.md`, Preset hold).

Four rows hold row 6's bounds at 125 C, where the bands lock lowest on their curves: loop_bandwidth_fast_hot and loop_peaking_fast_hot with fast transistors and passives at 1.14 and 1.26 V, and loop_bandwidth_typical_hot and loop_peaking_typical_hot with typical ones (bench loop_gain, the model bench's loop part alone). They read 1.149 MHz and 1.15 dB at fast and 1.26 V (band 2, code 10), 1.139 MHz and 1.15 dB at fast and 1.14 V (band 3, code 10), and 1.113 MHz and 1.03 dB at typical (band 4, code 8) (model with block parameters from the extracted core and schematic cells). The calibration counts the oscillator's gain between the two preset taps that bracket the lock point, so the counted gain lies within 5 % of the slope at lock at all six corners (`doc/notes/logic.md`, Pump code; `doc/notes/model_bench.md`, Results).

The bands hold 2.93 to 3.07 GHz at every process corner over -40 to 125 C, but with about 1 % to spare at one end at each corner: the cold sweep's low edge at typical and slow (2.9008 and 2.8990 GHz) and the hot sweep's high edge at fast (3.1034 GHz), on the extracted core (`doc/notes/vco.md`, Band edges over temperature). These are the margins of the merged netlist, in which each device's drawn units are one instance. One instance per drawn unit reads the top band edge lower.

The whole transistor loop runs at typical on the extracted core. The loop bench runs in lock from its presets for 25 reference cycles and then moves the reference 560 ps earlier. From that step the error overshoots to 107 ps past its settled value and reads a mean of -62.7 ps and -34.3 ppm over the last 32 reference cycles at 2.0 us, on a tail whose fitted final value is -40.0 ps with a time constant of 0.71 us (loop bench in the CI run of 16c786e, 1.688 s a simulated ns). The oscillator was still 151.4 ppm fast at the step, for a cause not yet fully found (`doc/notes/loop.md`, Design failures), so the bench prints no step_mismatch_pct. The earlier start from presets, with fdiv 560 ps ahead, read 30.3 ps and 29.4 ppm at 1.8 us (CI run of d573356). The bench starts the dividers from the state of a short warm run, because a start from zero kicked the bias and made every tuning run misread the oscillator by about 4000 ppm, and it presets the inner nodes of every cap on vctrl, both of the core's squares among them. `doc/img/lock_transient.png` is the plot of a run of the same bench outside signoff (25 December 2026, 12:24 UTC, on the core as drawn before its rails moved, which read 65.6 ps), drawn by the loop bench's plot function from the run's waveform, and `doc/notes/loop.md` records it with the earlier runs.

![lock transient at typical](doc/img/lock_transient.png)

The oscillator was repaired after its first cut. The varactors' well now sits on vctrl with their gates AC-coupled to the tank and held at vss, so the control input carried about 1.7 pF instead of 9.2 pF on the schematic (2.44 pF behind 270 Ohm on the drawn and extracted core at typical, doc/notes/model.md, Fits) and frequency falls as vctrl rises (the top level crosses up and down into the pump). The tail has a reference of its own behind a 5 kHz gate filter with a fast-settle switch, so the oscillator is within 100 ppm of its final frequency 86 to 126 ns after it starts. The filter's cap is drawn in short fingers, and a local cap on vctrl inside the core returns the varactors' 6 GHz current. With code and vctrl held the oscillator still moves about 126 MHz from -40 to 125 C, so one calibration does not yet hold lock over temperature (row temperature_hold, pending). The core was then made drawable and drawn: even finger counts split each pair and varactor about the centre line, and the bank is one unit switch and one unit capacitor repeated 1, 2 and 4 times. Magic's extraction put about 500 fF on each tank node, against the 50 fF that the schematic had estimated, so the coil went from 2.31 to 2.0 nH, and the TopMetal2 trunks' 0.13 Ohm a side, counted by hand, is in the coil's model. `doc/notes/vco.md` (Layout) and `doc/design_review.rst` (R15 to R69) give the details.

`doc/img/vco_tuning.png` shows the extracted core's eight bands at typical and 25 C, drawn by the tuning bench's plot function from the sweep that the same CI run kept (its tuning.json), and `doc/img/vco_core_layout.png` the drawn core (`make layout-plot`).

![tuning curves at typical](doc/img/vco_tuning.png)

![drawn oscillator core](doc/img/vco_core_layout.png)

## Control logic

taffrail_ctrl (`rtl/`) runs the start-up and calibration on the reference clock and the modulator on fdiv. After enable it settles the bias with the tail's filter switch closed, searches the bank code on fdiv counts over 4096 reference cycles, counts the oscillator's gain between the two preset taps that bracket the lock point, sets the pump code from it, opens the switch, closes the loop and declares lock after two windows within 2 counts of 4096 in which the fdiv count, sampled half a reference period from the locked edges, advances by exactly one every cycle. Lock takes about 565 to 600 us from enable. A loss of lock sets a sticky flag and counts the slip, and the loop stays closed on its band and code until you restart it, unless automatic restart is set. `doc/notes/logic.md` gives the states, the lock and failure rules and the synchroniser.

The register port is synchronous to the reference (reg_write, reg_addr, reg_wdata, with reg_rdata read combinationally).

| register | address | fields |
|---|---|---|
| CTRL | 0 | bit 0 enable, bit 1 spread_en, bit 2 restart (write 1, reads 0), bit 3 auto_restart (reset 0: a loss of lock keeps the loop closed and waits for restart) |
| STATUS | 1 | bit 0 locked, 1 cal_done, 2 cal_fail, 3 icp_clamped, 6:4 band, 11:7 pump code (both as driven, after OVERRIDE), 15:12 sequencer state, 16 lock_lost (sticky, write 1 to clear it and the slip count), 24:17 slips while in service (saturating at 255); every other bit is read-only |
| SPREAD | 2 | read-only: bits 17:0 depth in 2^-20 of the ratio (125829 is 0.12), bits 29:18 period in reference cycles (4000); writes are ignored and the built-in values kept |
| OVERRIDE | 3 | bit 0 force_band, 3:1 band, 4 force_icp, 9:5 icp, 10 force_settle, 11 settle; every field value is valid, and unlisted bits read 0 |

Only a row that `signoff run` reports as met is signed off. What is not met or not built yet is listed, with its reason, in `signoff/pending`.

## Getting started

You need the tools of this machine: ngspice, xschem, Icarus Verilog, Yosys and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). The project also needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Each of these two commands does all of its own set-up on a fresh machine (Python packages, netlists, the co-simulation image):

| command | what it does |
|---|---|
| `make loop` | the main job: the whole transistor loop at typical, spread off, in lock from a preset state for 25 reference cycles and then a 560 ps step of the reference, for 2.0 us, with a timed 50 ns slice beside it and `doc/img/lock_transient.png` at the end (about 65 minutes) |
| `make test` | builds everything from source and runs the tests that CI runs |

CI (`.ci/run`) runs `make test`, then `signoff run signoff/taffrail.toml` and `signoff run signoff/vco_core.toml` side by side, and prints both verdicts and `signoff/pending`. `signoff/vco_core.toml` signs off the drawn oscillator core alone, on one row: the band overlap of the extracted core with the coil, tail and bias (bench `core_tuning`, the tuning bench with `--window-ends`, which runs each bank code at 0.3 and 0.8 V alone). The loop bench runs beside the corner benches and sets CI's length: the clean-clone run of 26 December 2026 (commit 0875de2) took 60.8 minutes and 286.0 CPU-minutes and ended SIGNOFF OPEN for the whole design and SIGNOFF PASS for the core. The wall time is under CI's limit of 85 minutes, and the CPU time is over its 240 CPU-minutes, which stays on the pending list as `ci-cpu-time`. Earlier that day a slower machine ran the same decks 1.6 to 1.7 times slower, and CI took 99.9 to 106.8 minutes there (`doc/notes/ci.md`).

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted by `make netlist` into `build/cells/` |
| `spice/` | hand-written SPICE levels above the leaves (coil, vco, mmd, outdiv, the loop's top level, the modulator's co-simulation) |
| `rtl/` | SystemVerilog of the control logic (taffrail_ctrl and its ctrl_ blocks) and of the modulator, triangle profile and spread select |
| `flow/` | the control logic's flow settings, constraints and scripts for ORFS |
| `benches/` | command benches that signoff runs, one script a bench |
| `taffrail/` | measurement code, the oscillator's linear program and its phase-noise expression, and the phase-domain model (`taffrail/model/`: time part, linear part, calibration replay and the per-corner fits) |
| `tests/` | pytest tests, the modulator's Icarus bench, test cases and planted faults |
| `signoff/` | the sign-off configurations (the whole design, and the drawn oscillator core), the locked limits and the list of open items |
| `doc/` | the design review, design notes and plots |

## Make targets

| target | what it runs |
|---|---|
| `make setup` | Python packages, every netlist and the modulator's co-simulation image |
| `make test` | the pytest suite, including the modulator's Icarus bench and its planted faults |
| `make signoff` | `signoff run signoff/taffrail.toml`, whole |
| `make layout` | the oscillator core from `layout/vco_core.tcl` in Magic, into `build/layout/vco_core.gds` (`make setup` runs it once the script exists) |
| `make extracted` | Magic's capacitance-only netlist of the drawn core (`signoff extract`) with its fingers merged and its devices named as in the schematic (`scripts/merge_fingers.py`), into `build/extracted/vco_core_merged.spice`, which both configurations and every bench simulate (`make setup` runs it). Simulate this merged netlist. Magic's own netlist of one instance a finger is not a valid view, because the kit's models apply their per-instance terms to every finger and the bands then read several per cent low |
| `make layout-plot` | `doc/img/vco_core_layout.png` from the drawn core |
| `make loop` | the whole transistor loop at typical and `doc/img/lock_transient.png` |
| `make loop-tune CORNER=...` | the loop bench's start-state search alone (three tuning runs side by side) |
| `make loop-start` | the pump's charge over the first cycles after a start from presets, with its inner nodes from three operating points (typical, about 8 minutes) |
| `make cycles CORNER=...` | ten reference cycles on transistors, spread on |
| `make vco-tuning CORNER=...` | every bank code over the control window at -40, 25 and 125 C with the band edges over temperature, the temperature and supply holds, the derated start run and the switch opening at a 2 ps step (`PLOT=1` redraws `doc/img/vco_tuning.png`) |
| `make vco-window-ends CORNER=...` | every bank code at 0.3 and 0.8 V alone, the band figures that the core's configuration reads |
| `make vco-noise CORNER=...` | the oscillator's phase-noise estimate |
| `make vco-lp` | the oscillator's linear program, which rewrites the results part of `doc/notes/vco_sizing.md` |
| `make pump CORNER=...` | pump currents, mismatch, code range, leakage and bias |
| `make pump-nominal CORNER=...` | the pump's UP and DN currents at code 16 and vcp 0.55 V alone |
| `make preset-hold CORNER=...` | the filter held on the 0.45 V and 0.65 V taps by the preset while the reference and fdiv run, with the detector and pump wired as at the top level |
| `make pfd CORNER=...`, `make spur CORNER=...` | the detector's reset pulse, gain and dead zone, and the reference spur |
| `make mmd CORNER=...` | divider counts over changing ratios, its speed and power |
| `make quadrature CORNER=...` | CK-to-strobe phase error, duty cycle and power |
| `make cosim-check` | the modulator running in ngspice through d_cosim |
| `make model CORNER=...` | block measurements, calibration and the linear model (bandwidth, peaking, jitter by source, triangle error) |
| `make loop-gain CORNER=...`, `make loop-gain-hot` | bandwidth and peaking alone from the model bench's loop part, at one corner or at 125 C with fast transistors at 1.14 and 1.26 V and with typical ones |
| `make settle CORNER=...` | lock with the oscillator and divider fitted at the corner and every other block on transistors |
| `make logic` | the control logic in Icarus with cocotb, closed around the time model |
| `make ctrl-synth`, `make ctrl-smoke` | the control logic through Yosys (no latch) and its short Icarus smoke bench |
| `make flow` | the control logic through the kit's stock OpenROAD flow into `build/flow/`, timed at the slow and fast library corners (10 to 13 minutes on 2 threads) |
| `make flow-reports` | the flow bench's figures read again from the last run |

Targets that take a corner default to `CORNER=typical`. Each writes its decks and logs under `build/run/`. The design notes for each block are in `doc/notes/`, and the design review is `doc/design_review.rst`.
