# Oscillator

The oscillator is a complementary cross-coupled LC oscillator at 3.0 GHz. An NMOS pair and a PMOS pair share the tank, and the PMOS pair's sources are fed from a PMOS tail source (vco_tail). The tank holds the coil, two inversion-mode PMOS varactors and a 3-bit switched cap_cmim bank. spice/vco.spice ties the three parts together:

```
.subckt vco vdd vss vbn settle vctrl band0 band1 band2 outp outn
```

The coil is the project's differential pi model in spice/coil.spice, because the kit has no inductor model. It stays outside the drawn core (cells/vco_core.sch). The series resistance sets Q = 10 at 3 GHz and 25 C and follows the top metal's temperature coefficient (tc1 = 0.37 %/K, referred to 25 C). Each port has an oxide capacitance of 40 fF into 400 Ohm and 15 fF of substrate. Those branches are estimates, and they bring the whole model's Q at 3 GHz to 9.4 at 25 C, 7.0 at 125 C and 12.3 at -40 C (2.35 nH, ngspice ac).

The coil model also carries the trunk from the core's tank ports to the coil as a lead resistance on each side (rlead). spice/vco.spice sets it to 0.13 Ohm, the drawn TopMetal2 trunk counted by hand (Layout), under the budget of 0.2 Ohm, so every bench that holds the oscillator through spice/vco.spice has it. Each tank node carries about 16 mA circulating, and extraction is capacitance only, so the drawn trunk's resistance must be counted by hand. No kit resistor reaches 0.2 Ohm, so the lead is a plain SPICE resistor with the top metal's temperature coefficient, like the coil's own series resistance. Its default of zero keeps the sizing program's coil data as they were.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbn | in | bias_cgm NMOS gate (20 uA in 2u/1u) |
| settle | in | CMOS; high closes the tail filter's fast-settle switch |
| vctrl | in | control voltage, 0.3 to 0.8 V; frequency falls as it rises |
| band0, band1, band2 | in | CMOS bank code, band0 the LSB |
| outp, outn | out | tank nodes, about 1.3 V peak-to-peak differential |

A bank bit that is high switches its capacitance in, so frequency falls as the code rises. Code 0 is the highest band and code 7 the lowest. The dividers load each tank node with at most 25 fF each through their own coupling caps, and the core carries 50 fF of estimated wiring on each tank node, which is the drawing's budget for added wiring.

## Design

The varactors are sg13_lv_pmos devices in rfmode=1 whose source, drain and well are tied to vctrl. Each gate is AC-coupled to its tank node through a 4 pF cap_cmim and held at vss through 1.5 kOhm of rppd, which settles the gate in about 7 ns. A larger resistor raises the gate's noise at 1 MHz offset, because the gate's RC corner then moves toward 1 MHz (Gate resistors, under Phase-noise results). As vctrl rises the gate falls further below the channel, the varactor goes deeper into inversion, its capacitance rises and the frequency falls. The loop therefore crosses up and down into the pump at the top level. With the gates on vss there is no bias divider whose noise would reach the varactors at full Kvco, and none that follows the supply. sg13g2_svaricap is not used, because it stops a transient above 50 C.

The control input carries the varactors' channel and well, about 1.7 pF behind 0.77 kOhm at the typical lock point (ac run at code 4 and 0.544 V, 22 December 05:05 UTC), and the local 1.0 pF described below. The first cut put the gates on vctrl through their coupling caps, and vctrl then carried 9.2 pF behind 0.82 kOhm, which pulled the filter's third pole down to 1.2 MHz. The filter's R3 and C3 are chosen with the lighter load (doc/notes/pump.md).

The bank is built from one unit, a 100 fF cap_cmim (8.17 um square) on each side with a 28.6u / 0.13u sg13_lv_nmos switch in 14 fingers between them. Bits 0, 1 and 2 hold 1, 2 and 4 units, so the binary ratio does not depend on how each bit is wired. The units of a bit share their two inner nodes. A kit inverter drives 10 kOhm of rppd to each side of each bit, so an off branch sits at vdd and its junctions stay reverse biased under the swing, and an on branch sits at vss.

vco_tail has a reference of its own. An NMOS mirror copies bias_cgm's unit current 40 times into a PMOS diode (800 uA), and the 440u/1u tail copies the diode 2.75 times (about 2.2 mA). The tail's gate is filtered by 150 kOhm of rppd into a thick-oxide PMOS gate cap of about 200 pF at typical, drawn in 2 um fingers, which puts the corner near 5 kHz. At 1 MHz the reference's and bias_cgm's noise reach the phase 12 to 20 dB under the tail device's own (Phase-noise results).

A transmission gate across the filter resistor is closed while settle is high, through start-up and calibration. The diode (1/gm of about 0.23 kOhm) then drives the gate cap with a time constant of about 70 ns (lock run), so the oscillator is within 100 ppm of its final frequency inside 200 ns of its start. When settle opens, the gate moves by the tail's gate tunnelling across the filter resistor and by the switch's charge injection, and settles with the filter's 30 us time constant. The filter was 300 kOhm and 100 pF before. Half the resistor halves the tunnelling's offset (3 to 4 nA, which the tail's gate gain in oscillation of 1.2 MHz/mV at typical and 2.8 MHz/mV at fast turned into 1 to 3 MHz), and twice the cap keeps the corner. The reference's current doubled so that the diode settles the larger cap as fast as before. A thick-oxide tail was tried and not taken (see Temperature). A thin-oxide gate cap was tried first and leaked about 8 pA/um2, which moved the gate 24 mV across the resistor, so the cap is a thick-oxide device (no gate current in the model). Its first cut used 20 um fingers, whose channel resistance made half of the oscillator's noise at fast through PSP's induced gate noise. The 2 um fingers take that share to 0.6 to 9 % (Phase-noise results).

A 1.0 pF cap_cmim from vctrl to vss sits inside vco_core. The varactors draw about 1 mA at twice the oscillation frequency from vctrl, and the local cap returns it before it reaches the control route and the filter. The filter's C3 gave up the same 1.0 pF (it is 0.5 pF now), so the third pole stays where it was.

The sizes start from the linear program's report in doc/notes/vco_sizing.md (run of 22:38 UTC). The pairs' length, the varactor length and bias, and the switch-to-cap ratio are the program's, and the pairs are its widths rounded to an even number of 2 um fingers. The tail, the coil, the varactor and the bank were changed after simulation, and the schematic says so beside each device. Every paired device has an even finger count so that it splits about the core's centre line, and the bank is built from one unit:

| device | size | from the program | reason for the change |
|---|---|---|---|
| NMOS pair, each | 144u / 0.18u, 72 fingers | 146.8u | even finger count, so each device splits about the centre line |
| PMOS pair, each | 296u / 0.18u, 148 fingers | 293.7u | even finger count |
| tail | 440u / 1u, 44 fingers (2.2 mA) | 3.04 mA | at 3.04 mA the swing neared 2 V, and the pairs' capacitance in deep triode put the fast corner lowest, with 16 % overlap |
| tail reference | 160u / 1u diode, 800 uA | none | 1/gm of about 0.23 kOhm drives the 200 pF gate cap with a time constant of about 70 ns while settle is high |
| tail gate filter | 150 kOhm rppd, 32000u / 2u thick-oxide PMOS in 1600 fingers | none | corner near 5 kHz; half the tunnelling offset of the first filter, and short fingers for little induced gate noise |
| varactor, each | 216u / 0.3u, 108 fingers | 92.1u | the program's width gave 70 MHz bands (Kvco near 140 MHz/V); even finger count |
| coupling cap, each | four 25.9 um squares (4.0 pF) | 1.92 pF | kept near five times the varactor; 30 um is the largest square that Magic's generator draws |
| bank unit cap, each side | 8.17 um square (100 fF), 1, 2 and 4 units a bit | 6.67 um | widens coverage for the corner spread |
| bank unit switch | 28.56u / 0.13u, 14 fingers of 2.04u, 1, 2 and 4 units a bit | 19.0u | same ratio to the cap as the program's |
| vctrl cap | two 18.24 um squares (1.0 pF), one a side | none | returns the varactors' 6 GHz current inside the core |
| coil | 2.0 nH | 2.8 nH | the pairs' large-signal capacitance is about 20 % above the program's small-signal figure (2.8 nH ran at 2.66 to 2.97 GHz), and the drawn core's wiring lowered every band 5 to 9 % at 2.31 nH (Layout) |

## Layout

layout/vco_core.tcl draws the core in Magic from the kit's device generators and places every wire by coordinates (`make layout`, then `make extracted`). The cell is 152.8 um by 172.0 um (26274 um2 in signoff's figure) and is mirrored about its vertical centre line, outp on the left and outn on the right.

![drawn core](../img/vco_core_layout.png)

From the bottom up:

| rows | contents |
|---|---|
| NMOS pair | one row of four 36-finger units in the order MN1, MN2, MN2, MN1, so each device's centroid is on the centre line; a substrate tap strip under the row |
| PMOS pair | two rows of four 37-finger units in the same order, in one n-well on vtail with a well tap strip under each row |
| varactors | two rows of 54-finger halves, MV1 on the left and MV2 on the right, in one n-well on vctrl |
| caps | the coupling caps as 2 by 2 squares of 25.9 um on each side, the bank in the middle column, the vctrl caps and gate resistors beside the varactors |
| bank bias | six 10 kOhm rppd resistors above the bank and the three code inverters, drawn from kit devices |

Each pair unit has its sources on one Metal3 rail over the lower half of its fingers and its drains on a Metal3 rail over the upper half, with the gates joined below the device. The two rails are 0.76 and 0.73 um high and 0.24 um apart, the kit's space beside a line wider than 0.39 um over a run of more than 1.0 um (Mn.e); a bank switch's rails are drawn the same way. The kit's KLayout deck, which signoff's drc check runs, reports no Mn.e pair even where the rails stood 0.21 um apart, so the rule was checked on build/layout/vco_core.gds with a KLayout space check of its own at 0.24 um over projections longer than 1.0 um, keeping the pairs with an edge on metal wider than 0.39 um: 0 on Metal1 to Metal5 (27 December 2026; 19 on Metal3 before the rails moved). That check is not in CI. The kit's run_drc.py with its defaults (27 December 2026) also reports the minimum densities of Metal1 to Metal4 and of Activ and GatPoly filler, which signoff runs only on cells marked for density; the core is not filled. The drains rise on Metal4 to two Metal5 buses above the row, one a tank node, and the gates drop to two Metal3 buses below it. Every bus meets its tank trunk through a stack of vias at the trunk. The trunks are TopMetal2, 11.5 um wide and 140.6 um long from the coil's ports at the top to the lowest bus, and the coupling caps' top plates join them through TopMetal2 strips, each under 30 um wide so that no slits are needed. The bank caps lie under the trunks and reach them through TopVia2. A bank unit's switch sits on the centre line between its two caps, and each bit's two inner nodes run on their own Metal4 line, so the 1, 2 and 4 units of a bit share them as in the schematic.

Extraction is capacitance only, so the trunk's resistance is counted by hand. The farthest tap, the NMOS row's lower gate bus, is 139 um of 11.5 um TopMetal2 from the port, 12.1 squares at 11 mOhm/sq, or 0.13 Ohm a side, which spice/vco.spice carries as rlead (the budget was 0.2 Ohm). Most of the circulating current flows to the caps, which sit within 74 um of the ports. The Metal3 and Metal5 buses between a trunk and the far end of a row are not in any bench (signoff/pending, core-branch-resistance). Counted by hand from layout/vco_core.tcl at the kit's 88 mOhm/sq for Metal2 to Metal5, a pair unit at a row's far end sees 1.9 Ohm (NMOS row, 47.6 um of 2.2 um Metal5 from its trunk's tap) to 2.0 Ohm (PMOS row, 50 um) of drain bus. Each row's sources share one Metal3 rail 0.76 um high, tied to vss or vtail only by the Metal1 straps at the row's two ends, which measures 10.2 Ohm (NMOS, 88.4 um between the straps) and 10.8 Ohm (PMOS, 93.2 um) end to end. The A units sit at the ends and the B units in the middle, so the pair's fundamental current crosses about 2.5 Ohm of rail from an A unit's centre to its B neighbour's, and from their centres the B units' sources sit about 2.4 Ohm from the straps and the A units' about 1.2 Ohm (NMOS row). By hand, the drain bus in series with the pair's drain capacitance and the pair's current through the rails cost about 1 to 1.5 % of the tank's Q together, under 0.15 dB of phase noise. None of this is simulated.

Magic writes one instance a finger, 760 in all. `scripts/merge_fingers.py` merges the fingers of each device into one instance with ng fingers and the summed junction areas, sums the parasitic capacitors between each pair of nets, and names each device after its schematic device (the benches probe XMN1 and XMP1 and group the noise by name). signoff checks the merged netlist against the schematic and against Magic's capacitance. With the fingers apart the bands-only sweep ran more than 2.5 times as long (stopped after 20 CPU minutes, against 321 s merged, typical, 24 December 2026 21:33 to 21:54 UTC). Simulate the merged netlist. Magic's netlist of one instance a finger is not a valid view of the drawn devices, because the kit's MOS models apply their per-instance terms (among them the RF varactor's length term for one or two fingers and its outer fringe divided by ng) to every finger. That puts more capacitance on the tank, and every band reads several per cent low. The band-edge margins in this note, in README.md and in signoff/pending are those of the merged netlist, in which each device's drawn units are one instance. With one instance per drawn unit (each varactor two units of 54 fingers, each NMOS of the pair two units of 36 and each PMOS four of 37) the top band edge reads lower.

### Extracted capacitance

The extracted netlist (`make extracted`, 27 December 2026) carries 1225 fF of wiring capacitance in all. Each tank node carries about 495 fF, against the 50 fF a node that the schematic estimated:

| between | fF |
|---|---|
| outp and outn | 217.5 |
| outp and vtail | 143.8 (outn 146.4) |
| outp and vss | 110.2 (outn 108.2) |
| gatep and vctrl, gatep and vss | 56.9, 44.6 (gaten the same) |
| vctrl and vss | 7.4 |

The runs in this note up to 26 December 2026, and the fits in taffrail/model/fits/, were made on the extraction before the source and drain rails were drawn 0.24 um apart (0.21 um before). That extraction carried 1235 fF in all, 499 and 500 fF on outp and outn, and 146.6 (149.2) and 111.6 (109.5) fF in the two rows above. The 4.3 fF taken off each tank node is 0.18 % of its 2.4 pF. On the present extraction `signoff run signoff/vco_core.toml` (27 December 2026, 08:22 to 08:24 UTC) printed core_band_overlap 57.2, 58.3 and 51.2 % at typical, slow and fast, with f_min_ghz and f_max_ghz 2.8834 and 3.2887, 2.8497 and 3.3167, and 2.8674 and 3.2009, each band end 2.1 to 4.4 MHz above the window-ends runs of e53df9b in the table under Window ends and bands only (57.4, 58.5 and 51.5 %).

The full tuning bench on the present extraction, in the clean-clone CI run of 16c786e (27 December 2026, `--no-openings`), printed at typical, slow and fast: f_min_ghz 2.8834, 2.8497 and 2.8674, f_max_ghz 3.2887, 3.3167 and 3.2009, overlap_min_pct 57.4, 58.7 and 51.4, lock code 5, 5 and 4 at 0.519, 0.445 and 0.528 V with -292.6, -367.0 and -224.0 MHz/V, hold_margin_v -0.302, -0.097 and -0.500, supply_hold_v 0.211, 0.143 and 0.209, startup_derated_ns 2.6, 12.5 and 1.8, and the cold sweep's low edge 2.9008, 2.8990 and 2.8674 GHz with the hot sweep's high edge 3.2165, 3.3167 and 3.1034 GHz (f_min_worst_temperature_ghz, f_max_worst_temperature_ghz).

Most of it is the finger wiring of the pairs, whose gates carry one tank node and drains the other, 440 fingers in all. The kit's MOS models add their own estimate of that fringe capacitance while pre_layout is 1, as in the schematic, and drop it in the extracted netlist, where pre_layout is 0, so the net change is smaller than the table.

### Frequency shift

Each band's edges (GHz at vctrl 0.8 and 0.3 V) with the 2.0 nH coil, on the schematic without its old wiring estimates (`signoff sim signoff/vco_core.toml core_tuning --schematic`, 24 December 2026, 22:14 to 22:21 UTC) and on the extracted core (tuning bench under `signoff sim signoff/taffrail.toml vco_tuning`, 21:58 to 22:11 UTC). The shift is that of the lower and upper edge. The fixed capacitance weighs most in the top bands, so they move most.

| code | typical, schematic | typical, extracted | shift | slow, schematic | slow, extracted | shift | fast, schematic | fast, extracted | shift |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.506 to 3.660 | 3.164 to 3.284 | -9.8, -10.3 % | 3.518 to 3.715 | 3.171 to 3.312 | -9.9, -10.8 % | 3.429 to 3.529 | 3.107 to 3.197 | -9.4, -9.4 % |
| 1 | 3.430 to 3.578 | 3.115 to 3.232 | -9.2, -9.7 % | 3.433 to 3.622 | 3.114 to 3.251 | -9.3, -10.2 % | 3.363 to 3.461 | 3.065 to 3.153 | -8.9, -8.9 % |
| 2 | 3.360 to 3.505 | 3.069 to 3.184 | -8.6, -9.1 % | 3.354 to 3.537 | 3.062 to 3.195 | -8.7, -9.7 % | 3.303 to 3.400 | 3.026 to 3.113 | -8.4, -8.4 % |
| 3 | 3.293 to 3.433 | 3.030 to 3.142 | -8.0, -8.5 % | 3.280 to 3.456 | 3.017 to 3.147 | -8.0, -8.9 % | 3.245 to 3.339 | 2.992 to 3.078 | -7.8, -7.8 % |
| 4 | 3.232 to 3.371 | 2.989 to 3.101 | -7.5, -8.0 % | 3.211 to 3.383 | 2.970 to 3.098 | -7.5, -8.4 % | 3.193 to 3.288 | 2.959 to 3.044 | -7.3, -7.4 % |
| 5 | 3.173 to 3.307 | 2.950 to 3.058 | -7.0, -7.5 % | 3.146 to 3.310 | 2.925 to 3.049 | -7.0, -7.9 % | 3.140 to 3.233 | 2.924 to 3.008 | -6.9, -7.0 % |
| 6 | 3.118 to 3.249 | 2.913 to 3.020 | -6.5, -7.0 % | 3.084 to 3.244 | 2.884 to 3.004 | -6.5, -7.4 % | 3.092 to 3.184 | 2.893 to 2.976 | -6.4, -6.5 % |
| 7 | 3.065 to 3.192 | 2.881 to 2.986 | -6.0, -6.5 % | 3.027 to 3.181 | 2.848 to 2.965 | -5.9, -6.8 % | 3.045 to 3.134 | 2.865 to 2.946 | -5.9, -6.0 % |

At 2.31 nH the same extraction took typical from 2.814 to 3.343 GHz on the schematic with its estimates to 2.674 to 3.048 GHz (bands only, 21:48 to 21:54 UTC), and the highest band missed 3.07 GHz, so the coil went to 2.0 nH. Its series resistance follows the inductance at Q = 10.

## Tuning bench

You run the bench with `make vco-tuning CORNER=typical|slow|fast` (add PLOT=1 to redraw doc/img/vco_tuning.png), or all three corners in turn with `make vco-tuning-corners`. `make test-tuning` runs the tests of taffrail/tuning.py and of the bench's own timing and parsing (tests/test_tuning.py and tests/test_tuning_hold.py).

benches/vco_tuning.py writes its decks into build/run/vco_tuning-CORNER/ (or $SIGNOFF_DIR). The oscillator's vbn comes from bias_cgm, and settle is driven high through 1 kOhm, as the sequencer holds it through calibration. The bank code comes from kit inverters, and vctrl from a source through 59 Ohm of rppd with 2.4 pF, as the loop filter's large capacitors hold it. A 0 V source between that network and the vctrl pin carries the control input's current. Each tank node carries two 25 fF cap_cmim loads into 1 pF inputs held at mid-supply through 10 kOhm, which stand in for the two dividers. The oscillator alone is on vdd, so the power is its own.

The bench runs its decks side by side as ngspice subprocesses, one thread each and never more than four at once, nor more than the machine has cores free (taffrail/cores.py), and prints the wall time of each deck and of its parts as they finish. The start-up deck and the three sweeps start together, and the start run follows the start-up deck. The lock run and the fine-step opening need the lock point, so they wait for the sweep at the corner's own temperature. The bench therefore takes about one sweep plus the opening deck. Every transient except the opening deck uses a 6 ps time step, about 50 steps a cycle, with trap integration, and takes frequency from the rising zero crossings of outp - outn.

| deck | contents | starts after |
|---|---|---|
| tuning.cir | sweep at the corner's own temperature (sweep.txt) | |
| sweep_m40.cir, sweep_25.cir, sweep_125.cir | the same sweep at each of -40, 25 and 125 C that is not the corner's own (`option temp`) | |
| startup.cir | start-up gain of every code, two trial resistors | |
| start.cir | start run with the tank derated | startup.cir |
| lock.cir | control input load, then the lock transient | tuning.cir |
| open.cir | the settle switch's opening at a 2 ps step | tuning.cir |

CI runs the bench with `--no-openings`, which leaves out open.cir and the lock run's 1 us opening, since no row reads either. The lock run then holds settle high throughout, and its supply steps start 50 ns after the tail steps, so the deck is 1530 ns long instead of 2530 ns. The bench then prints no open_step_ppm, open_drift_ppm_per_us, open_step_2ps_ppm or open_drift_2ps_ppm_per_us, and every row's figure is as before (`doc/notes/ci.md`, Openings left out of CI). `make vco-tuning` still runs both openings.

### Window ends and bands only

The drawn core's configuration (`signoff/vco_core.toml`) runs the bench as core_tuning with `--window-ends`. That mode visits each code at the control window's two ends alone (0.3 and 0.8 V) in one transient at the corner's own temperature, and prints the band figures from it (each code's edges, each adjacent overlap, f_min_ghz, f_max_ghz, overlap_min_pct and overlap_min_code). Its timing is the sweep's, a 300 ns first step and then 35 ns steps read over their last 15 ns, and vctrl rises on even codes and falls on odd ones, so that a change of code keeps the control level. Its 16 steps make an 825 ns transient, against 2225 ns for the 56 steps of the full sweep. `--bands-only` runs the full sweep (tuning.cir) alone in the same way. Neither mode gives a lock, start-up, temperature or supply figure.

The two ends give a code's band only while its curve is monotonic in vctrl. The full bench therefore prints nonmonotonic_codes, the number of codes in its three temperature sweeps whose frequency does not move the same way at every step from 0.3 to 0.8 V, and its log names them for each temperature. It also prints f_min_over_temperature_ghz and f_max_over_temperature_ghz, the lowest and highest frequency that any code reaches in any of its three sweeps, and its log gives the temperature of each. These are figures for the band plan and no row reads them.

Under the drawn core's configuration the $SIGNOFF_NETLIST holds vco_core alone. For each of vco_core, vco_tail and bias_cgm that the netlist defines no `.subckt` for, the bench includes the schematic netlist from build/cells/ (built by `make netlist`) through a netlist.spice in the run folder, and it stops with an error if such a file is missing. Under the whole design's configuration and `make vco-tuning` the netlist holds every block, so nothing is added.

On the extracted core the window ends give the full sweep's f_min_ghz and f_max_ghz at every corner, and an overlap_min_pct 0.2 to 0.4 points lower, always at codes 0 and 1:

| corner | overlap_min_pct, window ends | overlap_min_pct, full sweep | difference | f_min_ghz, f_max_ghz (both) |
|---|---|---|---|---|
| typical | 57.4 | 57.7 | -0.3 | 2.8813, 3.2844 |
| slow | 58.5 | 58.9 | -0.4 | 2.8476, 3.3123 |
| fast | 51.5 | 51.7 | -0.2 | 2.8653, 3.1970 |

The window ends ran as `make vco-window-ends CORNER=...` runs them, and the full sweep is the corner's own sweep (tuning.cir) inside the full bench with `--no-openings`, as CI runs it, with the environment of `make vco-tuning` and TAFFRAIL_CORES=1, two benches at a time and beside up to two simulator runs of other work. All six runs were made on 25 December 2026 at commit e53df9b, on the extracted core that `make extracted` builds (the same merged netlist as CI's) with the 2.0 nH coil and the schematic tail and bias: window ends 13:04:16 to 13:05:41 UTC (typical), 13:05:41 to 13:07:04 (slow) and 13:07:04 to 13:08:29 (fast), full bench 13:04:16 to 13:18:44 (typical), 13:09:02 to 13:23:09 (slow) and 13:18:44 to 13:32:48 UTC (fast).

The difference follows the order of the steps. In the window-ends run each odd code's upper edge is read at 0.3 V 20 to 35 ns after vctrl has fallen 0.5 V, and it reads 0.2 to 0.4 MHz low at typical and fast and 0.9 to 1.0 MHz low at slow, where the full sweep comes from 0.4 V. Each even code's lower edge reads up to 0.2 MHz high for the same reason after the 0.5 V rise. Both errors narrow the overlap, so the short bench errs toward a lower figure, and every adjacent overlap agrees within 0.4 points.

Through signoff, `signoff sim signoff/vco_core.toml core_tuning --corner typical` (25 December 2026, 13:52:19 to 13:53:46 UTC, extracted core) printed the same 25 band lines as the run above and judged core_band_overlap met at 57.4 %. Slow and fast were not run through signoff.

core_tuning ran `--bands-only` before the window-ends mode existed. On the schematic, `signoff sim signoff/vco_core.toml core_tuning --corner typical --schematic` (24 December 2026, 20:57:28 to 21:03:29 UTC, beside two decks of the full bench) printed f_min_ghz 2.8144, f_max_ghz 3.3428 and overlap_min_pct 50.9 at code 0. The full bench at typical on the same schematic (`make vco-tuning CORNER=typical` with TAFFRAIL_CORES=2, 21:00:49 to 21:18:33 UTC) printed the same 25 band lines, and its other figures equal the typical row of the runs with the 2.31 nH coil (Results).

### Sweep

One transient visits every code at every control level. vctrl steps up through 0.3, 0.4, 0.5, 0.55, 0.6, 0.7 and 0.8 V on even codes and back down on odd ones, so no step is larger than 0.1 V. Each change has a 1 ns ramp on vctrl or on the inverters' inputs. The first step lasts 300 ns, because the oscillator starts in it, and the others 35 ns. The frequency and the oscillator's supply current are taken over the last 15 ns of each step. With the tail's own reference the start is within 100 ppm after about 150 ns (settle_ns below), so 300 ns leaves a few tens of ppm on the first point. The step was 600 ns while the tail's bias took microseconds to recover, and the shorter step moved f_max_ghz at typical by 0.1 MHz. Within the one transient, a change of code or control level only needs the varactor gates to settle (about 7 ns). A first version that dropped vctrl from 0.8 to 0.3 V at each change of code read the 0.3 V points high.

The same sweep runs at -40, 25 and 125 C with the corner's own models and supply. The corner's own temperature is one of the three, so its sweep gives the band figures, the lock point and that temperature's tables.

### Start-up gain

The start-up deck takes the start-up loop gain of every code at vctrl = 0.55 V. It solves the balanced operating point, reads gm of one NMOS and one PMOS of the pairs, and finds the real part of the differential admittance at the small-signal resonance with an ac run. The tank conductance G is that real part plus (gmn + gmp)/2, and the figure is (gmn + gmp)/2G. The tail is in triode at the balanced point, so startup_gain is kept for information and the start run below replaces it as the start-up check.

The deck also reads the slope of the differential susceptance through resonance, which is twice the tank's differential capacitance per rad/s, and the resistance of two rppd resistors 2 um wide and 2 and 10 um long on nodes of their own, each fed 10 uA at the operating point.

### Start run

The start run takes the code with the smallest startup_gain at vctrl = 0.55 V and derates its tank 1.5 times. An rppd resistor 2 um wide across outp and outn adds half of that code's G. Its length comes from the straight line through the two trial resistors, so the corner's sheet resistance, contacts and temperature are those of the kit. The deck checks the derating with its own op and ac, and the bench fails unless the derated conductance is 1.5 times G within 5 %.

The transient starts from the balanced operating point with settle high. A 10 ps differential current pulse into outp and out of outn then leaves 20 mV across the tank (its charge is 20 mV times the measured tank capacitance), and the run lasts 300 ns. A start from `.ic` with 20 mV across the tank would be no small kick, because the operating point then drives 20 mV across the coil's few ohms, and the coil's current leaves about ten times that across the tank when it is released. Each cycle's swing is its peak-to-peak between rising crossings of outp - outn, and the final swing is the mean over the last 20 ns. The bench fails when the final swing is under 0.2 V or differs by more than 5 % from the mean of the 20 ns before, which means that the oscillator has not started within the run.

### Lock run

The lock deck holds lock_code and lock_vctrl_v, the 3.000 GHz point of the corner's sweep. It first runs ac at 1 MHz from the vctrl source, at lock_vctrl_v and at 0.3 and 0.8 V. The control input's impedance (the voltage at the pin over the probe's current) is reported as a series capacitance and resistance. This is the load at the balanced operating point, without oscillation.

One transient of 2530 ns then runs the following sequence:

| time (ns) | stimulus | measured over |
|---|---|---|
| 0 | start from an operating point with outp and outn held 0.2 V apart, settle high | 10 ns windows from 0 to 800 ns against the mean of 750 to 800 ns |
| 800 | +22 uA test current into vtail, 1 ns ramp | 825 to 840 ns |
| 840 | -22 uA | 865 to 880 ns |
| 880 | test current off | |
| 930 | settle falls in 100 ps | reference 915 to 930 ns, then 10 ns windows every 5 ns up to 1930 ns |
| 1930 | settle rises again, and vdd steps +30 mV in 1 ns | 2215 to 2230 ns |
| 2230 | vdd steps to -30 mV | 2515 to 2530 ns |

Holding the tank nodes apart in the operating point also drives a current through the coil's few ohms, which is released at the start, so this is a large kick. The first cycle swings about 2.2 V peak-to-peak at typical, well above the 1.3 V of swing_v. The test current is about 1 % of the 2.2 mA tail. It comes from a current source of the bench on the oscillator's internal tail node, which ngspice names xvco.vtail, and the bench checks that this node sits at a biased voltage before it trusts the pushing. For the supply steps only vdd moves, so bias_cgm and the code drivers stay where they were.

The supply holds are 300 ns because, with the switch closed, a supply step reaches the tail gate through the tail's reference and its filter capacitor with a time constant of about 70 ns. About a third of the change appears at once and the rest over the next 300 ns, so a hold of a few tens of ns reads about half the pushing. At typical the frequency still moved about 2 ppm in the last 20 ns of each hold, and supply_pushing_mhz_per_v is estimated to read about 2 % low.

For the opening, a straight line is fitted to the window frequencies from 100 ns after the edge to the end of the open part. open_step_ppm is that line at 100 ns, relative to the frequency just before the edge, and open_drift_ppm_per_us is its slope.

The oscillator's supply current over the last 15 ns of each supply hold gives tail_supply_pct_per_v, the dependence of the tail and its reference on the supply with the switch closed.

The deck writes the vctrl pin (behind the bench's 0 V probe) beside outp - outn. Over the whole cycles of outp - outn between 750 and 800 ns, a single DFT bin at exactly twice the measured frequency gives vctrl_2f_mv. A bin at 125 MHz over the six reference periods from 750 ns gives vctrl_ref_mv. The bench has no reference clock and no pump, so vctrl_ref_mv is only the floor beside which a loop run's reference tone can be read.

### Opening at a 2 ps step

At the 6 ps step the trapezoidal rule's residue on the varactors' large charge swing makes most of open_drift_ppm_per_us (see Control input leakage under Open points). A deck of its own therefore repeats the opening at a 2 ps step, at lock_code and lock_vctrl_v. Settle is high from the start (which is the lock run's) and falls in 100 ps at 300 ns, and the run ends 700 ns later. The frequency just before the edge is taken over 285 to 300 ns, and the line is fitted to 10 ns windows every 5 ns from 400 ns to the end, as in the lock run. This is the bench's longest deck.

### Temperature and supply holds

Every temperature figure is read at lock_code and lock_vctrl_v of the corner's own sweep, interpolated linearly between the sweep points at each temperature. The drift therefore no longer carries a start-up creep. The tail current is the oscillator's supply current at that point. It holds the tail and its reference (0.4 mA of 2.5 mA in commit b37582e, 0.8 mA of 2.9 mA since the reference doubled), because the tail node is internal to spice/vco.spice and a probe cannot be placed there from the bench. drift_tail_mhz therefore overstates the tail's part by the reference's share. The split is also of first order, because it uses the tail pushing of the lock run, at the corner's own temperature, for the whole change.

For each hold figure the code is chosen at one temperature as the logic chooses it, which is the code whose band over 0.3 to 0.8 V holds 2.985 to 3.000 GHz with the larger margin (a tie keeps the lower code). The choice is made on frequencies, without the count's quantization. At the other temperature the same code's curve gives the vctrl for 2.985 GHz and for 3.000 GHz, and the figure is the smaller distance of the two from 0.3 V or 0.8 V, negative outside. A vctrl beyond the sweep is extrapolated along the end segment, which understates how far outside it lies, because the curves flatten toward both ends. A frequency that the code cannot reach, a distance of more than the window's width outside it, and a calibration that finds no code all read -0.500 V. The junction passes through 25 C on its way from one end to the other, so hold_margin_v takes the two holds at 25 C as well.

For the supply hold, supply_pushing_mhz_per_v times 5 % of the corner's supply moves the lock frequency each way. The lock code's curve then gives the vctrl that returns it to 3.000 GHz. The pushing is measured over 30 mV each way and is taken as linear to 5 %.

| figure | meaning |
|---|---|
| f_min_ghz, f_max_ghz | lowest and highest frequency of any code over the window |
| overlap_min_pct, overlap_min_code | smallest overlap of adjacent codes as a share of the narrower band, and the lower code of that pair |
| lock_code, lock_vctrl_v | code whose band holds 3.000 GHz with the larger margin, and the vctrl for 3.000 GHz |
| kvco_mhz_per_v | mean gain of lock_code from 0.3 to 0.8 V |
| kvco_lock_mhz_per_v | gain of lock_code between the two steps around lock_vctrl_v |
| swing_v | smallest differential peak-to-peak of lock_code; swing_min_v is the smallest of every code |
| power_mw | oscillator supply power, mean over lock_code's steps |
| startup_gain, startup_gain_code | smallest start-up loop gain gm/G at the balanced point and its code, for information |
| drift_mhz | the larger change from 25 C to -40 C or 125 C at lock_code and lock_vctrl_v, from the sweeps (drift_cold_mhz and drift_hot_mhz each end) |
| codeN_f_low_ghz, codeN_f_high_ghz, overlap_codeN_M_pct | each band and each overlap |
| f_min_over_temperature_ghz, f_max_over_temperature_ghz | lowest f_min and highest f_max of the three temperature sweeps, whose temperatures the log gives |
| f_min_worst_temperature_ghz, f_max_worst_temperature_ghz | highest f_min and lowest f_max of the three temperature sweeps (the span that every temperature covers), whose temperatures the log gives |
| nonmonotonic_codes | codes whose curve does not move the same way at every step, counted over the three temperature sweeps |
| input_load_pf, input_load_kohm | control input's load at lock_vctrl_v and 1 MHz, as a capacitance behind a series resistance |
| input_load_030_pf, input_load_030_kohm, input_load_080_pf, input_load_080_kohm | the same at 0.3 and 0.8 V |
| settle_ns | time from the start after which every 10 ns window up to 800 ns is within 100 ppm of the final frequency; a window that the oscillation does not yet fill counts as outside |
| settle_200ns_ppm | error of the window centred on 200 ns |
| tail_pushing_mhz_per_ma | frequency change over the test current, from -22 uA to +22 uA |
| supply_pushing_mhz_per_v | frequency change over vdd, from -30 mV to +30 mV, with the switch closed |
| open_step_ppm | change from just before settle falls to 100 ns after |
| open_drift_ppm_per_us | slope of the frequency from 100 ns to 1000 ns after settle falls |
| tail_ma_m40, tail_ma_25, tail_ma_125 | oscillator supply current (tail and its reference) at lock_code and lock_vctrl_v at each temperature |
| tail_tc_ppm_per_k | that current's change from -40 C to 125 C over 165 K, relative to 25 C |
| drift_tail_cold_mhz, drift_tail_hot_mhz | that current's change from 25 C at each end times tail_pushing_mhz_per_ma; drift_tail_mhz is the larger |
| drift_rest_cold_mhz, drift_rest_hot_mhz | the rest of drift_cold_mhz and drift_hot_mhz; drift_rest_mhz is the larger |
| hold_cold_to_hot_v, hold_hot_to_cold_v | hold at 125 C after calibration at -40 C, and at -40 C after calibration at 125 C |
| hold_cold_to_mid_v, hold_hot_to_mid_v | hold at 25 C after calibration at -40 C and at 125 C |
| hold_cold_to_hot_code, hold_hot_to_cold_code, hold_cold_to_mid_code, hold_hot_to_mid_code | code that each calibration chooses |
| hold_margin_v | smallest of the four holds |
| supply_shift_high_v, supply_shift_low_v | vctrl shift that holds 3.000 GHz at +5 % and -5 % of supply |
| supply_hold_v | smaller distance of the two shifted lock points from 0.3 V or 0.8 V |
| tail_supply_pct_per_v | change of the oscillator's supply current over vdd from -30 mV to +30 mV, with the switch closed, in % of its mean per V |
| startup_derate_ratio | tank conductance with the derating resistor over G, at the start run's code |
| startup_derated_ns | time from the start run's start at which a cycle's swing first reaches 90 % of the final swing |
| startup_derated_swing_v | final differential peak-to-peak of the start run |
| open_step_2ps_ppm, open_drift_2ps_ppm_per_us | open_step_ppm and open_drift_ppm_per_us of the 2 ps deck (the slope from 100 ns to 700 ns after settle falls) |
| vctrl_2f_mv | amplitude of vctrl at twice the oscillation frequency, 750 to 800 ns of the lock run |
| vctrl_ref_mv | amplitude of vctrl at 125 MHz, 750 to 798 ns of the lock run |
| run_seconds | wall time of the whole bench |

The curves and supply currents of every sweep, the lock run's figures and window series, the start run and the 2 ps opening go into tuning.json in the run folder. The bench exits non-zero when ngspice fails or prints an error, a result file is missing, a window holds fewer than ten cycles or under 0.2 V of swing, a measure or a printed figure is missing, no code reaches 3.000 GHz, the tail node reads outside 0.2 V to vdd, the control input does not read as a passive capacitive load, the oscillator is still outside 100 ppm at the end of the settling part, or a window after the opening holds no frequency. It also fails when the derating misses 1.5 times G by more than 5 %, when the start run's oscillator does not start or is still changing at the end of the run, when the lock code's curve gives no single vctrl for a shifted supply, or when a deck runs over 30 minutes. A failing deck stops the decks still running.

### Lock run results

Schematic with estimated wire loads, from benches/vco_tuning.py at each corner, run one after another on 22 December 2026 (typical 06:03 to 06:15 UTC, slow 06:15 to 06:26 UTC, fast 06:26 to 06:36 UTC). These runs came before the temperature sweeps, and their drift was read 200 ns after a start at each temperature.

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

### Temperature, supply and start-up results

One run of this version of the bench at typical, on the schematic of commit b37582e (netlist and header copied before the run), 23 December 2026, 04:36 to 04:46 UTC. Every figure that the previous version printed came out as in the runs above, except drift_mhz, which the sweeps now give as +39.7 and -86.2 MHz against +39.8 and -86.5 MHz from the 200 ns points.

| figure | typical |
|---|---|
| tail_ma_m40, tail_ma_25, tail_ma_125 | 2.030, 2.519, 3.405 |
| tail_tc_ppm_per_k | 3307 |
| drift_tail_cold_mhz, drift_tail_hot_mhz | +44.8, -81.2 |
| drift_rest_cold_mhz, drift_rest_hot_mhz | -5.1, -5.1 |
| hold_cold_to_hot_v (code) | -0.244 (5) |
| hold_hot_to_cold_v (code) | -0.424 (3) |
| hold_cold_to_mid_v, hold_hot_to_mid_v | +0.035, -0.132 |
| hold_margin_v | -0.424 |
| supply_shift_high_v, supply_shift_low_v | -0.0110, +0.0110 |
| supply_hold_v | 0.216 |
| tail_supply_pct_per_v | 36.9 |
| startup_derate_ratio | 1.500 (code 7, 2.58 um of rppd) |
| startup_derated_ns, startup_derated_swing_v | 2.3, 0.871 |
| open_step_2ps_ppm, open_drift_2ps_ppm_per_us | +7.2, -16.7 |
| vctrl_2f_mv, vctrl_ref_mv | 10.18, 0.0003 |

Calibrated at -40 C, code 5 needs about 0.06 V for 3.000 GHz at 125 C, and calibrated at 125 C, code 3 is out of the window at -40 C by more than 0.4 V (both extrapolated), as design review finding 29 describes. The split gives almost the whole drift to the tail current, where the review's run with a fixed tail current left -12 and -35 MHz. The supply current holds the reference's share, and the small-signal pushing at 25 C is used for changes of 0.5 to 0.9 mA, so the split can only say that the tail current dominates.

Phase noise and jitter are not estimated by this bench. Every figure above comes from the schematic, because nothing is drawn yet.

| run | wall time |
|---|---|
| vco_tuning, typical, this version (decks side by side: sweeps 268 to 276 s, start-up 1 s, start run 38 s, lock run 292 s, 2 ps opening 320 s; load average 3.3 to 4.2 from other work) | 9 min 54 s |
| vco_tuning, typical, previous version (sweep 301 s, start-up 1 s, lock run 393 s) | 11 min 36 s |
| vco_tuning, slow, previous version (sweep 279 s, start-up 1 s, lock run 342 s) | 10 min 22 s |
| vco_tuning, fast, previous version (sweep 287 s, start-up 1 s, lock run 343 s) | 10 min 31 s |

The previous version's runs shared the machine with four to six other ngspice runs. This version's wall time is the corner's sweep followed by the 2 ps opening, and its decks take about 24 minutes of processor time in all.

## Results

### Drawn core

The extracted core (layout/vco_core.tcl, `make extracted`) with the 2.0 nH coil and its 0.13 Ohm leads, from benches/vco_tuning.py with `--no-openings` under `signoff sim signoff/taffrail.toml vco_tuning --corner typical,slow,fast` on 24 December 2026, 21:58 to 22:11 UTC, the three corners side by side. The tail and bias are schematics.

| corner | f_min_ghz | f_max_ghz | overlap_min_pct | lock_code, lock_vctrl_v | kvco_lock_mhz_per_v | swing_v | power_mw | settle_ns | startup_derated_ns | drift_mhz (cold, hot) | hold_margin_v | supply_hold_v | vctrl_2f_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 2.8813 | 3.2844 | 57.7 | 5, 0.510 | -292.2 | 1.323 | 3.50 | 82 | 2.6 | +26.6, -64.4 | -0.271 | 0.202 | 7.73 |
| slow | 2.8476 | 3.3123 | 58.9 | 5, 0.438 | -366.5 | 1.144 | 3.54 | 63 | 12.8 | +27.1, -64.3 | +0.013 | 0.136 | 6.92 |
| fast | 2.8653 | 3.1970 | 51.7 | 4, 0.516 | -223.7 | 1.447 | 3.76 | 60 | 1.8 | +29.3, -66.4 | -0.500 | 0.196 | 6.74 |

Every band row holds at every corner after extraction: the lowest band at typical keeps 49 MHz below 2.93 GHz and the highest band at fast 127 MHz above 3.07 GHz, against 116 and 155 MHz on the schematic with the 2.31 nH coil. The smaller coil gives the same relative range from more fixed capacitance, so the gain at lock fell by a sixth to a third. The temperature hold stays missed at typical and fast and meets at slow. The drawn core's own configuration prints overlap_min_pct from each code at the control window's two ends at each corner (core_band_overlap, at least 30 %).

### Band edges over temperature

The full bench sweeps every code at -40, 25 and 125 C with each corner's process and supply. Each sweep's f_min and f_max on the extracted core with the 2.0 nH coil, in GHz (the full bench runs named under Window ends and bands only):

| corner | 25 C | -40 C | 125 C |
|---|---|---|---|
| typical | 2.8813 to 3.2844 | 2.8986 to 3.3175 | 2.8337 to 3.2125 |
| slow | 2.8852 to 3.3862 | 2.8967 to 3.4206 | 2.8476 to 3.3123 |
| fast | 2.8431 to 3.1665 | 2.8653 to 3.1970 | 2.7911 to 3.0998 |

| corner | lowest f_min | highest f_max | span that every temperature covers | margin below 2.93 GHz | margin above 3.07 GHz |
|---|---|---|---|---|---|
| typical | 2.8337 GHz at 125 C | 3.3175 GHz at -40 C | 2.8986 to 3.2125 GHz | 31.4 MHz (1.07 %) | 142.5 MHz (4.64 %) |
| slow | 2.8476 GHz at 125 C | 3.4206 GHz at -40 C | 2.8967 to 3.3123 GHz | 33.3 MHz (1.14 %) | 242.3 MHz (7.89 %) |
| fast | 2.7911 GHz at 125 C | 3.1970 GHz at -40 C | 2.8653 to 3.0998 GHz | 64.7 MHz (2.21 %) | 29.8 MHz (0.97 %) |

The bench prints the lowest f_min and the highest f_max as f_min_over_temperature_ghz and f_max_over_temperature_ghz. They say how far the bands reach, but the margin to the specification's span over the junction range is set by the other two edges, the highest f_min (the cold sweep at every corner) and the lowest f_max (the hot sweep), which the bench prints as f_min_worst_temperature_ghz and f_max_worst_temperature_ghz. The runs of e53df9b printed the first pair. The bench of commit d81d785 prints both, and its runs at typical, slow and fast (13:23:13 to 13:37:04, 13:32:53 to 13:46:37 and 13:37:04 to 13:51:28 UTC, the same command and conditions) printed the span in the table and every other figure exactly as the runs of e53df9b. No code's curve turned back at any temperature (nonmonotonic_codes = 0 at each corner), so each code's band is its value at the window's two ends.

The low end keeps about 1 % at typical and slow, both at -40 C, and the high end about 1 % at fast at 125 C, so the bands hold the specification's 2.93 to 3.07 GHz at each process corner over -40 to 125 C, but with both ends tight across the corners. A 2 % error in the coil's inductance moves every band by about 1 %, which takes all of either margin, and no single coil value gives 3 % at both ends. The plan mends it with a fourth bank bit and the coil re-centred, aiming at 3 % or more at each end, which is not built.

doc/img/vco_tuning.png shows the extracted core's typical curves at 25 C from the sweep of the clean-clone CI run of 16c786e (27 December 2026), drawn by the bench's plot function from that run's tuning.json.

![tuning curves at typical, extracted core](../img/vco_tuning.png)

### Schematic

Schematic with estimated wire loads at the drawing's budgets (50 fF of wiring on each tank node and a 0.2 Ohm lead on each side of the coil), from benches/vco_tuning.py at each corner on 24 December 2026 (typical 05:54 to 06:11 UTC, slow 06:06 to 06:25 UTC, fast 06:25 to 06:43 UTC). The slow run started before the typical run ended, and every run shared three simulators with the noise, spur and settle benches, beside other work on the machine. The core has 72 and 148 pair fingers, 108 varactor fingers and the unit bank.

| corner | f_min_ghz | f_max_ghz | overlap_min_pct | lock_code, lock_vctrl_v | kvco_lock_mhz_per_v | swing_v | power_mw | settle_ns | startup_derated_ns | drift_mhz (cold, hot) | hold_margin_v | supply_hold_v | vctrl_2f_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 2.7889 | 3.3116 | 51.0 | 4, 0.500 | -334.5 | 1.265 | 3.50 | 122 | 2.3 | +39.9, -88.6 | -0.330 | 0.190 | 8.39 |
| slow | 2.7539 | 3.3594 | 56.6 | 4, 0.463 | -456.0 | 1.126 | 3.54 | 83 | 13.7 | +39.0, -86.2 | -0.132 | 0.159 | 6.86 |
| fast | 2.7663 | 3.1937 | 38.8 | 3, 0.456 | -217.7 | 1.374 | 3.76 | 92 | 1.5 | +42.5, -89.6 | -0.500 | 0.128 | 8.63 |

Every corner meets the specification's coverage and overlap (2.93 to 3.07 GHz, 30 %), the supply hold and the derated start. The smallest overlap is 38.8 % at fast, under the plan's aim of 50 %, because the tail's reference gives the fast corner more current and swing. The highest band at fast keeps 124 MHz above 3.07 GHz. The oscillator's gain is steepest near 0.5 V and flattens above 0.7 V, so the gain in lock spreads from -218 to -456 MHz/V over the corners. The control input reads 2.58 to 2.63 pF behind 0.27 to 0.30 kOhm at the lock point.

The previous core (73 and 147 pair fingers, 107 varactor fingers, bank bits of three squares, 30 fF of wiring and no lead) gave these figures in the runs of 23 December 2026, 05:17 to 05:29 UTC. Each cell reads before and after.

| figure | typical | slow | fast |
|---|---|---|---|
| f_min_ghz | 2.7972, 2.7889 | 2.7708, 2.7539 | 2.7689, 2.7663 |
| f_max_ghz | 3.3156, 3.3116 | 3.3716, 3.3594 | 3.1939, 3.1937 |
| overlap_min_pct | 47.4, 51.0 | 54.2, 56.6 | 34.3, 38.8 |
| lock vctrl for 3.000 GHz in the fit (V) | 0.5250, 0.4995 | 0.5017, 0.4632 | 0.4683, 0.4588 |
| kvco_lock_mhz_per_v | -334.4, -334.5 | -411.4, -456.0 | -196.9, -217.7 |
| swing_v | 1.30, 1.265 | 1.18, 1.126 | 1.41, 1.374 |
| power_mw | 3.50, 3.50 | 3.54, 3.54 | 3.76, 3.76 |
| settle_ns | 126, 122 | 86, 83 | 94, 92 |
| startup_derated_ns | 2.3, 2.3 | 7.8, 13.7 | 1.1, 1.5 |
| drift_mhz (cold, hot) | +39.8 and -86.0, +39.9 and -88.6 | +38.1 and -83.3, +39.0 and -86.2 | +43.0 and -87.0, +42.5 and -89.6 |
| hold_margin_v | -0.419, -0.330 | -0.113, -0.132 | -0.500, -0.500 |
| supply_hold_v | 0.214, 0.190 | 0.196, 0.159 | 0.133, 0.128 |
| vctrl_2f_mv | 7.69, 8.39 | 6.24, 6.86 | 8.02, 8.63 |

The lock vctrl row interpolates each run's curve of the lock code with the model's fit (taffrail/model/fits/), so before and after are read the same way. The oscillator runs lower at a given vctrl, so the lock point moved 9 to 39 mV lower. The 20 fF of added wiring on each tank node alone lowers the frequency by about 12 MHz (a calculation from the tank's 2.4 pF a side). The swing is 3 to 5 % lower, and the derated start at slow takes 13.7 ns against 7.8 ns and ends at 0.36 V, which is still inside the row's 50 ns. The runs do not separate the lead, the wiring and the resizing.

The model's fits in taffrail/model/fits/ were regenerated with scripts/fit_corner.py from these three runs and from runs at typical with the header at -40 C (06:43 to 06:57 UTC) and at 125 C (06:57 to 07:08 UTC), listed in doc/notes/model.md. Those two print f_min_ghz 2.8132 and 2.7268, f_max_ghz 3.3639 and 3.2108, and overlap_min_pct 53.3 and 51.0.

### Coil at 2.31 nH

With the drawable core and the 2.35 nH coil the slow corner locked at 0.48 V, where the varactors' slope is steepest. The model bench then read -471 MHz/V at lock and 1.516 ps of spread-off jitter at slow, over the specification's 1.5 ps, where the previous core had -429 MHz/V at 0.52 V and 1.428 ps (model bench runs at slow, 24 December 2026 07:13 to 07:42 UTC, schematic). The pump and the filter resistors make nine tenths of that jitter, and after calibration both grow with the gain at lock. Fewer varactor fingers moved it too little (1.491 ps with 106 fingers, 1.477 ps with 104). The coil sets where in the curve the lock falls, and the model bench at slow read:

| lcoil | band, lock vctrl | gain at lock (MHz/V) | jitter_off_ps |
|---|---|---|---|
| 2.35 nH | 4, 0.482 V | -471.4 | 1.516 |
| 2.33 nH | 4, 0.492 V | -465.5 | 1.508 |
| 2.32 nH | 4, 0.507 V | -454.9 | 1.492 |
| 2.31 nH | 4, 0.522 V | -428.0 | 1.453 |
| 2.30 nH | 5, 0.400 V | -414.8 | 1.421 |
| 2.26 nH | 5, 0.462 V | -469.3 | 1.504 |

The coil is 2.31 nH. 2.30 nH reads less jitter, but it locks at 0.40 V, far from the loop's preset, where a settle run of an earlier attempt at 0.379 V missed lock_corner_phase. At typical the model now calibrates into band 5 at 0.416 V (-298 MHz/V), so the loop and cycles benches start there.

The tuning bench with the 2.31 nH coil (benches/vco_tuning.py as `make vco-tuning`, the switch's opening included, 24 December 2026, every run started at 07:52 UTC and ended at 08:13, 08:04 and 08:09 UTC for typical, slow and fast, with five tuning benches and the loop's start-state search on the machine) gave:

| corner | f_min_ghz | f_max_ghz | overlap_min_pct | lock_code, lock_vctrl_v | kvco_lock_mhz_per_v | swing_v | power_mw | settle_ns | startup_derated_ns | drift_mhz (cold, hot) | hold_margin_v | supply_hold_v | vctrl_2f_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 2.8144 | 3.3428 | 50.9 | 4, 0.577 | -338.9 | 1.259 | 3.50 | 100 | 2.3 | +36.9, -83.4 | -0.500 | 0.216 | 6.36 |
| slow | 2.7785 | 3.3905 | 56.5 | 4, 0.523 | -436.1 | 1.119 | 3.54 | 68 | 14.7 | +35.9, -82.4 | -0.162 | 0.223 | 5.42 |
| fast | 2.7925 | 3.2245 | 38.3 | 3, 0.573 | -266.5 | 1.368 | 3.76 | 80 | 1.5 | +44.6, -89.0 | -0.500 | 0.208 | 5.55 |

Every corner still meets the coverage, overlap, supply-hold and derated-start rows. The highest band at fast keeps 155 MHz above 3.07 GHz and the lowest band at typical 116 MHz below 2.93 GHz. The bench's lock run picks its own code, so at typical it reads band 4 at 0.577 V where the calibration picks band 5. The temperature hold is still missed (row temperature_hold, pending), now at -0.500 V at typical, because a 25 C calibration into band 5 leaves 125 C with no code in reach. The runs at typical with the header at -40 C and 125 C (same times, ending 08:13 and 08:10 UTC) gave f_min_ghz 2.8387 and 2.7521, f_max_ghz 3.3957 and 3.2411 and overlap_min_pct 53.4 and 50.7, and the five runs regenerated the model's fits.

The noise bench with the 2.31 nH coil (`make vco-noise`, 24 December 2026, 08:15 to 08:20 UTC, the three corners side by side beside two settle runs, an estimate from the impulse sensitivity function and .noise device noise) gave -112.82, -111.91 and -111.22 dBc/Hz at 1 MHz at typical, slow and fast, with the gate resistors at 13.45, 26.63 and 4.67 % of the noise.


## Temperature

One calibration must hold lock from -40 to 125 C, because the junction heats after the band search. With the code and vctrl held the oscillator moves about +40 MHz at -40 C and -86 MHz at 125 C from 25 C, at every corner's process (Temperature, supply and start-up results), while the chosen code keeps only 28 to 51 MHz to the nearer end of its band. The tuning bench's hold figures show the result: a code chosen at one end needs a vctrl outside 0.3 to 0.8 V at the other end at every corner, and hold_margin_v reads -0.419, -0.113 and -0.500 V at typical, slow and fast (-0.500 V stands for a point that the code cannot reach). The split by cause is first order only, because it scales the 25 C pushing by changes of 0.6 to 1.9 mA (at fast it gives -180 MHz for the tail and +93 MHz for the rest). The row temperature_hold (hold_margin_v of at least 0 V) therefore stands in signoff/pending.

The drift has two parts. The tail copies bias_cgm's constant-gm current, which rises about 3300 ppm/K (the oscillator's supply current, tail and its 0.8 mA reference, is 2.35, 2.92 and 3.95 mA at -40, 25 and 125 C at typical). That rise holds the swing nearly constant (1.37 to 1.40 V), because the coil's Q falls as the current rises, and the devices and the coil then lower the frequency by about 0.76 MHz/K. With a fixed reference current in a study deck (an ideal 400 uA source in place of the reference mirror, a diagnostic and not the product) the swing falls from 1.58 V at -40 C to 1.12 V at 125 C and the drift becomes -10 and -35 MHz, because the pairs' large-signal capacitance falls with the swing and cancels most of the devices' slope. What remains is mostly curvature.

These options were evaluated on the schematic (study decks of 23 December 2026, 04:11 to 04:27 UTC, typical unless stated, code 4 and vctrl 0.527 V held, 300 ns from the start; tuning bench runs as named):

| option | figures | result |
|---|---|---|
| near-zero-coefficient tail: a constant-gm core of the tail's own whose resistor is 10 % rppd and 90 % rsil by value | core current 20.56, 20.03 and 20.67 uA at -40, 25 and 125 C (typical process), 16.0 to 16.3 uA (slow), 25.9 to 26.7 uA (fast); drift -16.7 and -39.2 MHz (typical), +2.0 and -63.7 MHz (slow process), -35.0 and -17.3 MHz (fast process). Tuning bench at the corners (b37582e's bench, 04:31 to 04:43 UTC): fast f_max_ghz 3.0739, overlap 32.9 %, swing 1.69 V, lock code 1; slow swing 0.90 V, gain at lock -576 MHz/V, start-up gain 1.51. This bench (05:29 to 05:43 UTC): hold_margin_v +0.117 V at typical (77 ppm/K) and -0.220 V at fast (code 1, supply_hold_v 0.013 V); at slow the start run with the tank derated 1.5 times never started (0.096 V peak-to-peak after 300 ns). | not taken. The sign-off corners pair wcs resistors with 125 C and bcs with -40 C, and a constant-gm current goes as 1/R^2, so without its temperature rise the tail spreads from 0.81 to 1.3 times typical over the corners. The fast corner keeps 4 MHz above the 3.07 GHz row, with no room for the drawn core, and the slow corner's gain would raise the filter resistors' jitter. At slow the oscillator no longer starts with the tank derated 1.5 times, and at fast the code chosen hot cannot reach 3.000 GHz cold. |
| thick-oxide tail and reference diode (sg13_hv_pmos, 2, 4 and 8 times the width) | at 4 times the width the diode leaves 0.235 V across the NMOS mirror at slow (1.14 V); at 8 times the width the oscillator's supply current still differs from the thin-oxide copy's by -4.5 to +2.8 % over the corners | not taken; the filter resistor was halved and its cap doubled instead |
| varactor gate bias that follows the PMOS threshold | calculated from the drifts above and the gain at lock: the gates would need +2.3 mV/K with the constant-gm tail (0.38 V over the range), which moves the C-V step out of the control window; with a near-zero-coefficient tail +0.46 mV/K removes the linear part and leaves about 21 MHz peak to peak at typical, with a different shape at each process | not taken |
| fourth bank bit with the search on inner taps | halves the step between bands, which raises the worst-case margin from about 17 to about 30 MHz (a calculation from the band widths and overlaps) | not enough alone for 126 MHz |
| slow centring loop: an auxiliary varactor whose well an integrator drives so that vctrl sits at the 0.55 V tap, reset to the tap while settle is high | an auxiliary pair of 65u (30 % of the main varactor) on the main gates spans 70 MHz over 0.2 to 0.9 V and lowers every band by 93 MHz at its mid-point; 130u spans 116 MHz and lowers them by 163 MHz | chosen as the next step |

The centring loop is chosen because its range does not depend on the drift's shape, on the band placement or on the process, and because the tail keeps the constant-gm current that holds the swing over temperature and corners. The integrator is reset while settle is high, so the band search, the Kvco count and the transistor loop benches (which hold settle high) see a fixed auxiliary varactor. The loop's crossover must sit at least two decades under the main loop's 0.68 MHz. An integrator of about 2 uS into 100 pF with an auxiliary gain of 0.7 times Kvco puts it near 2 kHz, where its own noise reaches the phase near -143 dBc/Hz at 1 MHz (a calculation). To cover 126 MHz with margin the auxiliary varactor must span about 150 MHz, which needs about 150u a side, and the coil and bank must be rebalanced for the capacitance it adds. It was built on a side branch, centring-loop, that this repository no longer holds, and not merged (next section).

The supply holds. A 5 % step of the supply moves the lock point by about 11 mV at typical, and supply_hold_v keeps 0.13 to 0.21 V to the window's edges (row supply_hold).

### Centring loop (side branch, not kept)

The centring loop was built on a side branch, centring-loop, that this repository no longer holds; this section is its record: a centring varactor pair (200u/0.3u a side on the main varactors' gates, well on vcen), a Gm-C integrator (cells/centring.sch, with its bench benches/centring.py) that holds vctrl at the 0.55 V tap and is reset to 0.40 V while settle is high, a 2.10 nH coil, the tuning bench's holds with the integrator acting, and the time model and logic bench with a centring record. It is not on main, because each cut so far breaks a row that main meets. All figures below are from the schematic, in runs outside signoff on 23 December 2026.

| cut | change | hold_margin_v (typical, slow, fast) | what breaks |
|---|---|---|---|
| first (attempt 2) | centring pair, 440u tail | +0.038 V at typical, fast -0.500 V (tuning runs of 11:46 to 12:50 UTC) | at slow the oscillator does not start with the tank derated 1.5 times (gm/G 1.44 against 1.68), so vco_startup_derated fails |
| second (attempt 3) | tail 30 % wider (572u), integrator output copies 0.7u/4u | +0.009, -0.015 and -0.500 V (tuning runs of 15:30 to 16:26 UTC); derated start 2.3, 13.3 and 1.1 ns; phase noise -111.61, -110.82 and -110.73 dBc/Hz (estimate, 16:31 to 16:36 UTC); model jitter spread off 0.785, 1.212 and 0.616 ps | the settle bench at slow reads 59.97 ps against the 50 ps of lock_corner_phase (run of 16:41 to 16:52 UTC; typical 36.25 ps and fast 35.05 ps, 17:27 to 17:40 UTC) |

In the second cut the settle bench's calibration at slow chooses band 4 with vctrl at 0.379 V, 144 mV under the preset tap, against band 4 at 0.487 V on main. The larger swing flattens the tuning curves above about 0.6 V, so the rule (the band whose 6/24 and 16/24 taps hold 2.985 to 3.000 GHz with the larger margin) prefers low lock points, and bands 3 and 4 at slow are within 6 MHz of each other in that margin (25.2 against 30.8 MHz). The loop then has more to acquire from the preset, overshoots to 117 ps and is left at 60 ps after 2 us. A uniform shift of the bands by -0.5 % would move slow to band 3 at 0.494 V but leave fast with 4.7 MHz of calibration margin (a calculation on the settle bench's own curves), so no placement of the bands serves all three corners. A tail 20 % wider instead of 30 % (23.1 ns derated start at slow in a study deck) keeps less swing, but the settle bench still reads 57.99 ps at slow (band 4 at 0.407 V), 44.38 ps at typical and 30.38 ps at fast (runs of 17:34 to 17:45 UTC), so the tail current alone does not decide it. The next cut must give the calibration a lock point near the preset at slow, for example by counting the band's margin on taps around the preset (the loop issue's Kvco work touches the same rule) or by a centring pair that leaves the curves' upper half steeper.

## Open points

Start-up. The program reports gm/G = 3.99 at slow, but the balanced point that gm/G is read at has the tail in triode, so the bench's 1.59 at slow says little. The start run replaces it: with the tank's conductance derated 1.5 times, the swing reaches 90 % of its final value 2.3, 13.7 and 1.5 ns after a 20 mV kick at typical, slow and fast (runs of 24 December 2026, 05:54 to 06:43 UTC, Results), and the row vco_startup_derated holds it under 50 ns.

Temperature. One calibration does not yet hold lock over -40 to 125 C (see Temperature).

The crossings were run once on this design with the bench's previous version, which started every code from its operating point and measured after 100 ns, and so read 20 to 30 MHz low. Both meet the coverage and overlap rows:

| crossing | f_min_ghz | f_max_ghz | overlap_min_pct | startup_gain | power_mw | drift_mhz (cold, hot) |
|---|---|---|---|---|---|---|
| slow and cold (ss, 1.14 V, -40 C, wcs) | 2.884 | 3.535 | 47.9 | 2.86 | 1.74 | +38.2, -72.2 |
| fast and hot (ff, 1.14 V, 125 C, bcs) | 2.694 | 3.132 | 64.1 | 2.40 | 3.86 | +58.8, -82.6 |

The high edge at fast and hot has the least margin (62 MHz), which the extracted core's extra capacitance will take from.

Switch opening. At a 2 ps step, with the filter resistor halved and its cap doubled, the frequency drifts -2.0, +0.6 and +9.7 ppm/us after the switch opens at typical, slow and fast, against -16.7, +0.7 and +20.4 ppm/us with the first filter (runs of 23 December 2026, 04:36 to 05:29 UTC). Over the filter's 30 us that is an estimated -60, +18 and +290 ppm, so fast still exceeds the 100 ppm that the opening should cost. The drawable core reads -5.4, +0.7 and +9.9 ppm/us (runs of 24 December 2026, Results), about the same. The 6 ps lock run reads -37 to -55 ppm/us, most of it the integration's residue. The loop and cycles benches hold the switch closed, so they do not see this.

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

On the extracted core with the 2.0 nH coil and its 0.13 Ohm leads (`signoff sim signoff/taffrail.toml vco_noise model --corner typical,slow,fast`, 24 December 2026, 22:59 to 23:05 UTC, the six benches side by side; estimates from the impulse sensitivity, the measured pushing and .noise device noise):

| corner | pn_1mhz_dbc | swing_v | gain at lock | tail | gate resistors | PMOS pair | NMOS pair | coil | varactors |
|---|---|---|---|---|---|---|---|---|---|
| typical | -114.33 | 1.397 | -294.4 MHz/V | 34.9 % | 15.2 % | 14.1 % | 13.2 % | 11.8 % | 6.7 % |
| slow | -113.42 | 1.242 | -371.1 MHz/V | 10.4 % | 28.4 % | 20.9 % | 14.2 % | 17.6 % | 7.1 % |
| fast | -112.94 | 1.522 | -224.0 MHz/V | 55.0 % | 5.0 % | 8.8 % | 8.0 % | 6.0 % | 4.5 % |

Every corner meets the row with 6.9 dB or more, 1.5 to 1.7 dB better than the schematic with the 2.31 nH coil below, because the gain at lock fell and the swing rose with the smaller coil. The same runs' model bench reads 0.773, 1.218 and 0.574 ps of spread-off jitter at typical, slow and fast. The resistance of the Metal3 and Metal5 buses inside the core is not in these runs (Layout).

### Phase-noise results on the schematic

The figures come from benches/vco_noise.py at each corner on 24 December 2026 (typical 05:54 to 06:04 UTC, slow 06:06 to 06:11 UTC, fast 06:11 to 06:15 UTC), with at most three ngspice runs of this work at once and other work on the machine. They are estimates from the impulse sensitivity, the measured pushing and device noise, on the schematic of the drawable core (Design): even finger counts, the unit bank, 50 fF of wiring on each tank node and the 0.2 Ohm lead on each side of the coil. The figure in parentheses is the previous core's, from the runs of 23 December 2026 (slow and fast 04:24 to 04:27 UTC, typical 04:28 to 04:32 UTC), which had odd finger counts, a bank of three squares, 30 fF of wiring and no lead.

| figure | typical | slow | fast |
|---|---|---|---|
| pn_1mhz_dbc | -112.02 (-111.95) | -111.55 (-111.83) | -110.29 (-110.09) |
| freq_ghz | 3.0005 (3.0004) | 3.0008 (3.0005) | 3.0004 (3.0004) |
| lock_code, lock_vctrl_v | 4, 0.5064 (4, 0.5325) | 4, 0.4677 (4, 0.5069) | 3, 0.4725 (3, 0.4828) |
| kvco_lock_mhz_per_v | -358.6 (-334.9) | -462.5 (-419.2) | -240.0 (-219.5) |
| swing_v | 1.360 (1.386) | 1.236 (1.267) | 1.497 (1.528) |
| tail_pushing_mhz_per_ma | -86.50 (-90.02) | -47.60 (-49.71) | -134.56 (-138.95) |
| isf_tail_pushing_mhz_per_ma | -84.73 (-87.45) | -47.23 (-48.67) | -135.23 (-142.10) |
| gate_pushing_mhz_per_v | 181.8 (171.6) | 231.9 (212.7) | 117.6 (109.6) |
| tail_noise_pa_rthz | 26.01 (26.00) | 27.17 (27.18) | 26.41 (26.40) |
| pn_tail_path_dbc | -115.97 (-115.62) | -120.78 (-120.40) | -112.00 (-111.72) |
| pn_gate_path_dbc | -121.07 (-121.65) | -117.12 (-117.94) | -126.43 (-127.03) |
| drift_share_pct | 1.6 (1.5) | 5.3 (4.8) | 0.6 (0.1) |
| run_seconds | 559 (183) | 275 (181) | 249 (182) |

The run times include waits for a free simulator, because the tuning runs shared the same three.

| share (%) | typical | slow | fast |
|---|---|---|---|
| tail (XM1) | 41.32 (43.63) | 14.25 (16.26) | 59.26 (60.03) |
| gate resistors | 13.37 (11.64) | 28.73 (25.55) | 3.06 (2.64) |
| NMOS pair | 10.73 (11.09) | 12.37 (13.47) | 6.50 (6.45) |
| PMOS pair | 11.23 (11.03) | 19.13 (19.33) | 6.64 (6.67) |
| coil, with the lead | 9.58 (8.73) | 14.44 (13.85) | 4.67 (4.24) |
| varactors | 8.65 (8.48) | 9.31 (9.61) | 5.72 (5.58) |
| XMC (tail filter cap) | 2.71 (2.88) | 0.49 (0.57) | 8.47 (8.62) |
| bias_cgm | 1.22 (1.30) | 0.15 (0.18) | 3.93 (4.00) |
| XRF | 0.48 (0.51) | 0.08 (0.09) | 1.50 (1.52) |
| bank resistors | 0.35 (0.35) | 0.38 (0.41) | 0.11 (0.11) |
| bank switches | 0.33 (0.33) | 0.62 (0.64) | 0.11 (0.11) |
| XMR, XMD, settle switch, bank inverters and caps, coupling caps, local vctrl cap | 0.05 or less | 0.05 or less | 0.05 or less |
| pairs' flicker (within the pairs' shares) | 0.81 (0.73) | 0.86 (0.78) | 0.61 (0.63) |

Every corner meets the row with 4.2 dB or more, and the aim of -109 dBc/Hz on the schematic holds at every corner. The swing is 2 to 2.5 % lower than the previous core's, and the estimate moved by 0.3 dB or less. The lock point moved 10 to 39 mV lower in vctrl, where the curves are steeper, so the gates' pushing and the gate resistors' share rose. The 20 um fingers of the first filter cap made 27.8 % of the noise at typical and 50.6 % at fast (runs of 22 December 06:04 to 06:15 UTC, -110.65, -111.62 and -107.30 dBc/Hz). With 2 um fingers the tail device itself leads at typical and fast, and the varactors' gate resistors at slow, where Kvco is highest.

#### Gate resistors

The gate path is the thermal noise of RGP and RGN at the varactor gates. At typical the gate noise at 1 MHz is entirely theirs (network deck of the typical run), and their loading of the tank adds under 1 % of the total. Below the gate node's corner (about 4.5 pF against the resistor, near 24 MHz at 1.5 kOhm) the noise voltage at the gate is sqrt(4kTR), so the gate path grows in proportion to R. A larger resistor helps only where the corner falls well below 1 MHz, which needs about 1 MOhm and settles the gates in microseconds.

A copy with 15 kOhm (rppd 1u / 57.5u, test current into the gates cut to 0.33 uA to keep about 5 mV) was run at typical on 24 December 2026, 06:01 to 06:05 UTC. The bench stopped: the gates' time constant of about 70 ns exceeds its 40 ns lock search, which read 3.000 GHz at 0.4217 V against 0.5064 V at 1.5 kOhm, and the kick run then read 3.0073 GHz. Scaled from the runs above, which is a calculation and not a simulation, 15 kOhm would give these figures:

| | typical | slow | fast |
|---|---|---|---|
| gate path at 15 kOhm (dBc/Hz) | -111.1 | -107.1 | -116.4 |
| pn_1mhz_dbc at 15 kOhm (dBc/Hz) | -108.8 to -109.2 | -106.1 to -106.7 | -109.5 to -109.6 |
| gate resistors' share at 15 kOhm | 55 to 59 % | 77 to 80 % | 18 to 20 % |

The first figure of each range counts the pushing at DC, as the bench does, and the second includes the gate node's roll-off at 1 MHz. The resistors therefore stay at 1.5 kOhm. A value of 15 kOhm would cost about 3 dB at typical and leave the slow corner within 0.7 dB of the row, and every bench that measures within 100 ns of a change (the tuning sweep's 35 ns steps, the noise bench's 40 ns search, the loop benches' 60 ns tuning runs) would read an unsettled gate.

The kicks agree with the pushing. The mean of the tail node's kick sensitivity is within 3 % of the pushing from the test currents at every corner. A check run at typical with 10 fC kicks (22 December, 05:59 to 06:03 UTC, first filter cap) gave -110.61 dBc/Hz against -110.65 dBc/Hz with 20 fC, so the kicks are small enough.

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
| program's start-up margin not seen | gm/G was read at balance, where the tail is in triode | a start run with the tank derated 1.5 times replaces it |
| control input loaded the loop filter with 9.2 pF behind 0.82 kOhm (peaking 4 to 5.5 dB) | the varactor gates sat on vctrl through 1.5 kOhm, so vctrl carried both 4 pF coupling caps | varactor well on vctrl and gates held at vss, 1.7 pF; R3 and C3 re-chosen; pump sense crossed at the top level |
| frequency crept for about 1.7 us after start (370 ns time constant) and the tail's bias put phase noise near -91 dBc/Hz | the tail copied bias_cgm 110 times through a 0.7 MHz filter, and its gate charge returned slowly through that filter and bias_cgm's diode | own 400 uA reference, 300 kOhm and 100 pF gate filter, fast-settle switch driven by the diode |
| tail gate 24 mV off its reference with the settle switch open | a thin-oxide MOS gate cap leaked about 40 nA across the 600 kOhm filter resistor then tried | thick-oxide gate cap and 300 kOhm; the tail's own gate leakage still moves the gate about 0.75 mV |
| phase noise at fast -107.3 dBc/Hz, half of it from one capacitor | PSP's induced gate noise in the 20 um fingers of the tail filter's MOS cap | 2 um fingers, -110.1 dBc/Hz at fast |
| the oscillator moved 1 to 3 MHz after the settle switch opened | the thin-oxide tail's gate tunnelling across the 300 kOhm filter resistor, times the tail's gate gain in oscillation | 150 kOhm and twice the cap, with the reference at 800 uA to keep the settling |
| one calibration could not hold lock from -40 to 125 C | the oscillator moves about 126 MHz at held code and vctrl | not fixed; see Temperature |
| about 10 mV at 6 GHz on vctrl | the varactors' current at twice the oscillation frequency returned through the control route | 1.0 pF local cap in vco_core, taken from C3 |
| the core could not be drawn symmetric, and the bank's binary ratio depended on its wiring | the pairs had 73 and 147 fingers and the varactors 107, and the bank bits were three different squares with switches of 14, 29 and 57 fingers of unequal width | 72, 148 and 108 fingers of 2 um, and a bank of one unit cap pair and one unit switch repeated 1, 2 and 4 times |
| the loop's first tuning run read vctrl 60 mV below its preset | the new local cap's inner node was not preset and took its charge from vctrl | the loop bench presets it with the filter |
| first drawing: 656 Metal2 area and 428 Metal1 spacing errors | the generator's default contacts on both ends of each gate put small pads 0.13 um apart at the devices' tops | gate contacts at the bottom only (topc 0), joined by a Metal1 bar and a Metal2 plate |
| TopVia1 enclosure, TopMetal2 width and TopMetal1 spacing errors | a via box gives TopMetal1 only 0.1 um around a TopVia1; one TopMetal2 plate over the 54 um coupling caps; the caps' top plates 1.6 um apart | TopMetal1 grown by 0.35 um at each stack; TopMetal2 strips of 25 um; caps 0.2 um further apart, with their Metal5 bottom plates joined |
| 19 places where a pair unit's or a bank switch's Metal3 source and drain rails ran 0.21 um apart (KLayout space check, Mn.e) | both rails are over 0.39 um wide and run the unit's length, where the kit asks 0.24 um, not Metal3's plain 0.21 um; the kit's KLayout deck, which signoff's drc check runs, reported none of them | the drain rail starts 0.24 um above the source rail (rail_space in layout/vco_core.tcl) |
| LVS saw no rppd and one vctrl cap on its own | Magic writes rppd without its EXTBlock layer, and the right vctrl cap's Metal3 stub stopped 0.36 um short of the varactor rail | layout/extblock.py adds EXTBlock over each rppd body; the stub reaches the rail |
| the tuning bench failed at start-up on the extracted core, and the sweep ran more than 2.5 times as long | Magic names and writes every finger as its own device, and the bench probes XMN1 and XMP1 | scripts/merge_fingers.py merges the fingers and takes the schematic's names |
| the bands keep only about 1 % over -40 to 125 C at one end at each corner (31.4 and 33.3 MHz below 2.93 GHz cold at typical and slow, 29.8 MHz above 3.07 GHz hot at fast) | each band edge moves 49 to 108 MHz from -40 to 125 C, and the span of the eight bands at one temperature leaves little more than that at both ends across the corners | not fixed; a fourth bank bit with the coil re-centred is planned (Band edges over temperature) |
| every band fell 5 to 9 % after extraction (typical 2.674 to 3.048 GHz against 2.814 to 3.343 GHz on the schematic, 2.31 nH) | about 500 fF of wiring on each tank node, 218 fF of it between them in the pairs' fingers, against the 50 fF that the schematic estimated | coil 2.0 nH, bands 2.881 to 3.284 GHz at typical |

## Run times

| run | wall time |
|---|---|
| vco_tuning, one corner, its decks sharing three simulators with the noise, spur and settle benches (24 December) | 16 min 9 s to 18 min 25 s |
| vco_noise, one corner, sharing the same three simulators (24 December) | 4 min 9 s to 9 min 19 s |
| vco_tuning with its decks side by side, one corner (three corners at once, 7 to 11 other ngspice runs on the machine, 23 December) | 11 min 41 s to 11 min 53 s |
| vco_tuning, typical, with its decks side by side (load average 3.3 to 4.2) | 9 min 53 s |
| vco_tuning, typical (repaired core, decks one after another, 4 to 6 other ngspice runs on the machine) | 11 min 36 s |
| vco_noise, one corner (5 to 7 other ngspice runs, 23 December) | 3 min 1 s to 3 min 3 s |
| vco_tuning, typical, first cut | 5 min 6 s |
| vco_tuning, slow, first cut | 5 min 16 s |
| vco_tuning, fast, first cut | 5 min 17 s |
| vco_tuning, slow and cold (previous bench version) | 4 min 10 s |
| vco_tuning, fast and hot at 1.14 V (previous bench version) | 4 min 35 s |
| core_tuning (bands only), typical, beside two other ngspice runs (24 December) | 6 min 1 s |
| core_tuning on the extracted core, one corner, in the clean-clone CI run of 5c651eb beside the whole design's sign-off (24 December) | 541 to 591 s |
| core_tuning on the extracted core with its fingers apart (Magic's netlist as written), typical | stopped after 20 CPU minutes |
| core_tuning with `--window-ends` on the extracted core, one corner, one thread, beside one other bench and up to two other simulator runs (25 December) | 83 to 85 s (83 to 85 s of CPU) |
| vco_tuning with `--no-openings` on the extracted core, one corner, its decks one after another (TAFFRAIL_CORES=1), on the same machine (25 December) | 845 to 867 s (844 to 866 s of CPU), with each sweep 208 to 234 s, start run 28 to 29 s, lock run 146 to 157 s |
| tests/test_tuning.py (24 December) | about 5 s |
