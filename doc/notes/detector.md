# Reference buffer and phase-frequency detector

The reference buffer (cells/refbuf.sch) squares up the 125 MHz CMOS reference from the pad with two kit inverters, an sg13g2_inv_2 that keeps the load on the pad line small and an sg13g2_inv_4 that drives the ref wire. Its output carries an estimated 10 fF of wire to the detector and the logic.

The detector (cells/pfd.sch) is the usual tri-state design. Two sg13g2_dfrbp_1 flip-flops are clocked by ref and fdiv. An sg13g2_nand2_1 of their Q outputs drives both RESET_B pins through one sg13g2_dlygate4sd1_1. up is asserted while ref leads fdiv, and dn while fdiv leads.

The top level drives the detector's hold input from the preset's enable. An sg13g2_inv_1 gives both D pins the complement of hold, so D is high in normal operation. While hold is high each flip-flop clocks in a low at its next edge and stays clear, so the pump idles while a tap holds the filter and the calibration counts the tap's own frequency. A pulse already in flight when hold rises ends at its flip-flop's next clock edge. The reset path does not see hold, so the reset pulse and the detector's gain keep their timing.

Each Q output feeds its own driver, which makes the true and complement outputs with matched delay for the current-steering pump. The true path is two inverters. The complement path is an always-on pass gate followed by one inverter, and a weak cross-coupled inverter pair between the two inner nodes pulls their crossings together. The kit flop's own Q_N is not used because it is one inverter ahead of Q. With the pump's switches as load, every complement edge lands within 7 ps of its true edge at every corner.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| refbuf | vdd, vss | supply | 1.2 V supply |
| refbuf | refin | in | 125 MHz reference from the pad, 50 ± 5 % duty |
| refbuf | ref | out | buffered reference |
| pfd | vdd, vss | supply | 1.2 V supply |
| pfd | ref | in | buffered reference |
| pfd | fdiv | in | divider output |
| pfd | hold | in | the preset's enable; high keeps up and dn low from each flip-flop's next clock edge |
| pfd | up, upb | out | pump source switch and its complement, up high sources current into vcp |
| pfd | dn, dnb | out | pump sink switch and its complement |

## Sizes

Every device in the detector has ng=1, so the kit computes AS, AD, PS and PD for one finger with a full diffusion at each end. Each output carries 5 fF of estimated wire to the pump.

| device | size | reason |
|---|---|---|
| first inverter, PMOS | 1.5 um / 0.13 um | widened so that its rising edge keeps pace with the pass gate's falling edge |
| first inverter, NMOS | 0.5 um / 0.13 um | light load on the flop's Q |
| pass gate | 0.7 um NMOS, 1.4 um PMOS | about one inverter delay |
| cross-coupled pair | 0.5 um NMOS and PMOS | weak enough to let the drivers switch, strong enough to align the crossings |
| output inverters | 2 um PMOS, 1 um NMOS | drive a pump switch gate (4 um PMOS or 2 um NMOS) and 5 fF of wire in about 30 ps |
| reset delay | sg13g2_dlygate4sd1_1 | shortest kit delay cell |
| hold inverter | sg13g2_inv_1 | smallest kit inverter, it drives two D pins and switches only when the preset does |
| refbuf input | sg13g2_inv_2 | small load on the pad line |
| refbuf output | sg13g2_inv_4 | drives the ref wire, the detector's clock pin and the logic's clock input |

## Reset path

The reset pulse is longer than the 200 ps first aimed at, because the kit flop clears Q through its master latch and transfer gate. From RESET_B to Q takes four to five gate delays, and with no delay cell at all the narrowest output pulse at typical is already 396 ps. The delay cell adds 50 to 100 ps. It is kept as margin against a reset race. A flop whose clock is low clears in two gate delays, while one whose clock is high needs the longer path, so the fast flop could release RESET_B before the slow one has flipped its master and leave that output high for a cycle. The race was not seen in simulation. With the delay cell shorted, the detector bench at fast and slow gave reset pulses of 287 and 551 ps, gains of 1.012 and 1.022 and the right frequency detection, with no stuck output in the beat. The spur figures below include the longer pulse, and the dead zone stays under 2 ps.

## Detector bench

You run the detector bench with `make pfd CORNER=typical` (or slow, fast), or all three with `make pfd-corners`. benches/pfd.py feeds ref through a 50 Ohm PWL source with 100 ps edges and 45 % duty, 100 fF of pad and 20 fF of wire into refbuf. fdiv comes through the same network and a second refbuf, which stands in for the divider's CMOS output, so that both detector inputs see equal edges. Each output is loaded with a copy of the pump switch that it drives (sg13_lv_pmos 4 um, ng=2, on up and upb, and sg13_lv_nmos 2 um on dn and dnb). hold is tied low. The hold itself is checked in the loop's wiring by the preset hold bench (doc/notes/pump.md, Preset hold).

The first run holds one reference cycle at each offset, since the detector returns to its idle state after each. The offsets are -500, -100, 0, +100 and +500 ps for the gain and ±2 to ±50 ps for the dead zone. The widths of up and dn are taken at half the supply in a window of one period around each reference edge. The second run drives fdiv at 126 MHz against the 125 MHz reference for one whole beat (126 cycles).

| figure | meaning |
|---|---|
| reset_pulse_ps | narrowest up or dn pulse at zero offset |
| pfd_gain | slope of up width minus dn width against the offset at the pins, from the ±100 and ±500 ps cycles |
| pfd_sign | 1 when the up width grows as ref leads |
| static_offset_ps | offset at which up and dn widths are equal |
| dead_zone_ps | smallest offset magnitude from which the local gain stays within 25 % of pfd_gain, an estimate bounded by the finest step (2 ps) |
| freq_detect_sign | 1 when a 126 MHz fdiv gives net dn over a beat |
| freq_detect_slip_cycles | cycles of the beat with net up, when an fdiv edge falls inside the reset pulse |
| freq_detect_mean_net_ps | mean of up width minus dn width over the beat |
| complement_skew_ps | largest time between an edge of up or dn and the opposite edge of its complement, at zero offset |
| power_uw | detector and buffer from their own supplies, at zero offset |

## Detector results

From the schematic (kit flops, own transistors, estimated wire loads), benches/pfd.py run at each corner.

| figure | typical | slow | fast |
|---|---|---|---|
| reset_pulse_ps | 457.0 | 652.7 | 334.0 |
| pfd_gain | 1.027 | 1.032 | 1.018 |
| pfd_sign | 1 | 1 | 1 |
| static_offset_ps | 1.35 | 2.11 | 0.33 |
| dead_zone_ps | 2.0 | 2.0 | 2.0 |
| complement_skew_ps | 6.4 | 6.6 | 4.7 |
| freq_detect_sign | 1 | 1 | 1 |
| freq_detect_slip_cycles | 15 | 22 | 11 |
| freq_detect_mean_net_ps | -3036 | -2596 | -3287 |
| pfd_power_uw | 52.7 | 46.6 | 59.2 |
| refbuf_power_uw | 6.5 | 6.0 | 7.2 |
| power_uw | 59.2 | 52.6 | 66.4 |

With the hold inverter and hold tied low the bench gave every figure of the table again within its last digit, with reset pulses of 457.1, 652.7 and 334.0 ps (`make pfd-corners`, 26 December 2026, 02:37 to 02:44 UTC).

The detector and buffer together draw 66 uW at most, against the budget of 0.3 mW. Note that the frequency detector slips for about one cycle in eight of the beat, when an fdiv edge falls inside the reset pulse and is lost. The net output over the beat still has the right sign at every corner, at 65 to 82 % of the -4 ns that an ideal detector gives.

## Spur bench

You run the spur bench with `make spur CORNER=typical`, or `make spur-corners`. benches/spur.py measures its own corner's oscillator gain first. It runs spice/vco.spice with bias_cgm, the lock code on the bank and settle asserted (the tail's filter switch closed), all driven from kit inverters. The tank carries the top level's 8 fF wires and the tuning bench's divider loads (25 fF into an input held at mid-supply), and vctrl is set by a test source behind a kit resistor and capacitor. Two 120 ns transients hold vctrl 20 mV either side of a first guess at the lock point. The frequency of each is taken from the rising zero crossings between 80 and 120 ns, and the straight line through the two points gives Kvco and the vctrl of 3.000 GHz. When that vctrl lies more than 10 mV from the centre of the pair, the pair is run again around it, three times at most. The bench fails when frequency rises with vctrl, because the top level crosses the pump's inputs.

The detector (its hold on the preset's enable, which is low), the pump (cp at code 16, with icp_ref and the preset's tap, preset disabled) and the filter are then held at that lock point. The pump is connected as xcp in spice/pll.spice, so the detector's up drives the pump's sink. vctrl is loaded by vco_core and vco_tail from the netlist under test, with bias_cgm, the lock code on the bank and the filter switch open as in lock. A kit rppd of about 7 Ohm across the tank stands in for the coil's DC path, so the pairs sit at their operating point and cannot oscillate. vctrl then sees the varactors' channel and well, the 4 pF coupling caps to the tank and the 1.5 kOhm gate resistors exactly as the netlist has them. The bench fails when the held core swings more than 20 mV across its tank. The ref and fdiv networks are those of the detector bench, and every filter node starts at the lock voltage by .ic.

Note that signoff passes a bench only the netlists of the cells in its cell list. The spur bench needs bias_cgm, vco_tail and vco_core in that list in signoff/taffrail.toml, besides its six detector and pump cells. Without them it stops at its first deck, as `signoff sim signoff/taffrail.toml spur --corner typical` did on 22 December 2026 at 06:20 UTC.

The bench then finds the static phase offset that makes the net charge zero. It measures the drift of the capacitance-weighted mean of the filter voltages over six cycles at zero offset and six at a 50 ps ref lead, and takes the zero of the straight line through them. A ref lead must lower the filter, and the bench fails when it does not. Then it runs 8 cycles to settle and 16 to measure at that offset with a constant fdiv period (spread off). The spread-on run uses the same offset, and its fdiv edges follow a 2.985 GHz oscillator divided by 23 plus a MASH 1-1-1 sequence at 0.88 (20-bit accumulators, seed 11), 8 cycles to settle and 32 to measure. The ripple is the 125 MHz component of vctrl, taken by correlation under a Hann window after a straight line is removed. It is converted to a spur at the oscillator as spur_dbc = 20 log10(|Kvco| A / (2 f_ref)). Time steps are held to 20 ps.

| figure | meaning |
|---|---|
| kvco_mhz_per_v | oscillator gain at the lock point, signed |
| lock_code, lock_v | bank code and vctrl of 3.000 GHz |
| static_offset_ps | ref lead at zero net charge, negative when fdiv leads |
| ripple_off_uv, ripple_on_uv | peak 125 MHz ripple on vctrl |
| spur_off_dbc, spur_on_dbc | reference spur from the vctrl ripple, the figures that the rows hold |
| spur_varactor_off_dbc, spur_varactor_on_dbc | the same from the ripple across the varactors (vctrl less the gate) |
| gain_wall_s, wall_s | wall time of the gain transients and of the whole bench |

The spurs are estimates. They assume:

- a narrow-band FM sideband, with |Kvco| from the 3.000 GHz lock point for both runs, since the spread-on run starts its filter at the same voltage,
- the whole ripple on vctrl acting on the varactors, while their gates follow part of it through the coupling caps, so the varactor figures are 1.2 to 1.6 dB lower,
- a still core, whose varactors are not averaged over the oscillation as they are in the loop,
- an ideal divider, with the detector inputs driven from sources,
- the pump code held at 16, with no calibration,
- a spread-on ripple from one short, seeded modulator sequence, with the net charge nulled for spread off only.

## Spur results

From the schematic with estimated wire loads, benches/spur.py run once at each corner outside signoff, with the corner headers and the netlist of every leaf that `make bench-setup` wrote. The runs started on 22 December 2026 at the UTC times in the first row. Every figure is far inside the specification's -40 dBc and the -45 dBc stretch row.

| figure | typical | slow | fast |
|---|---|---|---|
| run started (UTC) | 06:04 | 06:09 | 06:13 |
| lock_code | 4 | 4 | 3 |
| lock_v | 0.5092 | 0.4877 | 0.4447 |
| kvco_mhz_per_v | -328.0 | -425.8 | -191.8 |
| static_offset_ps | -8.11 | -12.74 | -1.14 |
| ripple_off_uv | 1.359 | 1.480 | 1.160 |
| ripple_on_uv | 3.082 | 1.764 | 5.657 |
| spur_off_dbc | -115.0 | -112.0 | -121.0 |
| spur_on_dbc | -107.9 | -110.4 | -107.3 |
| spur_varactor_off_dbc | -116.4 | -113.2 | -122.6 |
| spur_varactor_on_dbc | -109.3 | -111.7 | -108.8 |
| wall_s | 251 | 235 | 263 |

With the drawable oscillator core (doc/notes/vco.md, Results), a run at typical (24 December 2026, 06:11 to 06:19 UTC, schematic, sharing three simulators with the oscillator benches) locked at code 4 and 0.4833 V with -349.1 MHz/V and printed static_offset_ps -6.91, ripple_off_uv 1.351, ripple_on_uv 3.065, spur_off_dbc -114.5 and spur_on_dbc -107.4 (spur_varactor_off_dbc -115.9, spur_varactor_on_dbc -108.8). Slow and fast were not rerun.

The slow corner has the highest Kvco and the worst spread-off spur. The spread-on figure depends on the modulator sequence, and no other seed was run on this core. A run at typical with the header and netlist that signoff wrote for the bench, with bias_cgm, vco_tail and vco_core appended to that netlist, gave the same figures (started at 06:20 UTC).

Earlier runs of the same bench with 10 ps steps, started at 05:39 (typical), 05:45 (slow) and 05:53 UTC (fast), gave the same lock points and Kvco within 0.5 MHz/V. Their other figures show what the 20 ps step costs.

| figure | typical | slow | fast |
|---|---|---|---|
| static_offset_ps | -8.21 | -12.89 | -2.54 |
| ripple_off_uv | 1.377 | 1.503 | 1.132 |
| ripple_on_uv | 3.014 | 1.756 | 5.442 |
| spur_off_dbc | -114.9 | -111.8 | -121.2 |
| spur_on_dbc | -108.1 | -110.5 | -107.6 |
| wall time of the probe and ripple runs | 337 s | 343 s | 372 s |

## Crossings

Both benches were run once outside CI at the crossings that the specification's ranges allow, with headers made from the slow and fast ones by changing only the temperature, the supply or the passives' corner. The results are from the schematic.

| crossing | models | reset_pulse_ps | pfd_gain | dead_zone_ps | freq_detect_sign | power_uw | spur_off_dbc | spur_on_dbc |
|---|---|---|---|---|---|---|---|---|
| slow and cold | ss, 1.14 V, -40 C, passives wcs | 632.2 | 1.033 | 2.0 | 1 | 52.0 | -117.8 | -110.0 |
| fast and hot at low supply | ff, 1.14 V, 125 C, passives bcs | 437.9 | 1.020 | 2.0 | 1 | 56.1 | -116.6 | -105.1 |
| slow with fast passives | ss, 1.14 V, 125 C, passives bcs | 652.4 | 1.032 | 2.0 | 1 | 51.6 | -112.7 | -104.4 |
| fast with slow passives | ff, 1.26 V, -40 C, passives wcs | 334.1 | 1.018 | 2.0 | 1 | 67.6 | -122.7 | -110.0 |

The spur columns come from the bench as it was before the oscillator's repair, with a hand copy of the older core's control input and a Kvco of 200 MHz/V. The crossings were not run again with the present bench.

## Design failures

| failure | cause | fix |
|---|---|---|
| reset pulse 396 ps with no delay cell, against about 200 ps aimed at | the kit flop clears Q through its master latch | none with kit flops, so the pulse is recorded and the delay cell kept as margin |
| up and upb edges 9.5 ps apart on the rise and 6.5 ps on the fall, with 2 um gate loads | the first inverter's PMOS was slower than the pass gate | first PMOS widened to 1.5 um, pass gate to 0.7 and 1.4 um, cross-coupled pair to 0.5 um (3.9 and 2 ps) |
| 15 cycles of net up in the 126 MHz beat at typical | an fdiv edge inside the reset pulse is lost, so up follows | none needed, since the mean is dn at every corner, and the count is printed |
| spur bench stopped before its first ripple run | the last fdiv fall ran past the stop time | stop moved to 0.75 period after the last reference edge |
| spur bench took 376 to 479 s a corner once it measured Kvco and held vco_core | 10 ps steps, and first guesses at the lock point up to 135 mV off, which took up to three gain pairs | 20 ps steps, within 0.3 dB of 10 ps, and first guesses at the lock points that the bench found |
| the pump ran while the preset held the filter, so the loop pulled the oscillator to 3.000 GHz through the tap's source resistance: the preset hold bench read vctrl 89.9 mV above the 0.45 V tap and 102.0 mV below the 0.65 V tap at typical (-36.8 and +41.8 counts), and the logic bench on a time model with the pump running during preset chose pump code 31 against the fit's 9 at typical, 31 against 15 at fast and 15 against 7 at slow (runs of 26 December 2026 on commit 2398c41) | the detector had no reset or enable input, so nothing idled the pump between BIAS and OPEN, and every earlier bench held the pump idle during preset | hold input on the preset's enable at the top level; bench preset_hold reads 0.0001 counts at typical |
| the first hold, an sg13g2_a21oi_1 in place of the reset NAND with hold on B1, lengthened the reset pulse from 457.0 to 485.8 ps at typical, 652.7 to 692.3 ps at slow and 334.0 to 355.2 ps at fast (detector bench, 26 December 2026) | with A1 and A2 high and B1 low the falling output also discharges the inner node of the gate's PMOS stack | hold reaches the D pins through an inverter, and the reset path is unchanged |

## Run times

Wall times of one run on one core.

| bench | typical | slow | fast |
|---|---|---|---|
| pfd | 122 s | 129 s | 122 s |
| spur (runs of 22 December 2026 from 06:04 UTC) | 251 s | 235 s | 263 s |
