# Control logic

taffrail_ctrl brings the loop up and keeps watch over it. It presets the loop filter, picks the oscillator's bank code, sets the pump code from a Kvco measurement, closes the loop, declares lock and starts spreading. It is synthesisable SystemVerilog on two clocks. The reference (ref_clk, 125 MHz) runs the sequencer, the registers and the lock detector. The divider output (fdiv) runs the modulator and a Gray-coded edge counter.

| file | module | contents |
|---|---|---|
| rtl/taffrail_ctrl.sv | taffrail_ctrl | top: resets, counter, registers, sequencer, overrides, spread_mod |
| rtl/ctrl_sequencer.sv | ctrl_sequencer | start-up sequence, count windows, lock detector |
| rtl/ctrl_fdiv_counter.sv | ctrl_fdiv_counter | Gray counter on fdiv and its synchroniser into the reference domain |
| rtl/ctrl_gain_code.sv | ctrl_gain_code | pump code from the Kvco count difference |
| rtl/ctrl_registers.sv | ctrl_registers | CTRL, STATUS, SPREAD and OVERRIDE |
| rtl/ctrl_reset_sync.sv | ctrl_reset_sync | asynchronous assert, synchronous release |
| rtl/spread_mod.sv | spread_mod | triangle and modulator (see modulator.md) |

## Ports

| port | direction | meaning |
|---|---|---|
| ref_clk | in | 125 MHz reference |
| fdiv | in | divider output, about 125 MHz |
| rst_n | in | asynchronous reset, active low |
| reg_write, reg_addr[1:0], reg_wdata[31:0] | in | register port, synchronous to ref_clk; a write takes effect on the rising edge where reg_write is high |
| reg_rdata[31:0] | out | combinational read of reg_addr |
| band[2:0] | out | bank code; frequency falls as the code rises |
| icp[4:0] | out | pump code, 16 nominal, about 4.4 % a step |
| preset | out | 1 while the selected tap drives the filter (pump idle) |
| tap[2:0] | out | tap select: 0 is 0.30 V, 1 is 0.45 V, 2 is 0.55 V, 3 is 0.65 V, 4 is 0.80 V (fractions 6, 9, 11, 13 and 16 of 24 of vdd) |
| settle | out | 1 while the tail filter's switch is closed |
| p[3:0] | out | divider control in the fdiv domain, ratio 16 + p |
| locked, cal_done, cal_fail, icp_clamped | out | status, also in STATUS |

The status outputs, preset and tap come straight from flip-flops clocked by ref_clk. band, icp and settle come from flip-flops in taffrail_ctrl placed after the OVERRIDE multiplexers, so a change of a force bit reaches the oscillator and pump without a decoding glitch, and p from a flip-flop clocked by fdiv.

## Start-up sequence

After reset the sequencer waits in IDLE with the loop preset to the 0.55 V tap and the tail switch closed. Setting CTRL.enable starts the sequence below. Every count is a window of 4096 reference cycles in which the fdiv edges are counted, and every count is preceded by a wait of TAP_SETTLE cycles after the tap or the code has changed.

| state | code | preset, tap | settle | band | duration (reference cycles) | at 125 MHz |
|---|---|---|---|---|---|---|
| IDLE | 0 | 1, 0.55 V | 1 | last chosen | until enabled | |
| BIAS | 1 | 1, 0.55 V | 1 | last chosen | 1024 | 8.2 us |
| PRESET | 2 | 1, 0.55 V | 1 | 4 | 2048, longer while the modulator drains | 16.4 us |
| SEARCH | 3 | 1, 0.55 V | 1 | trial | 3 x (2048 + 4096) = 18432 | 147.5 us |
| CHECK | 4 | 1, 0.30 then 0.80 V | 1 | each candidate | 4 x 6144 = 24576 | 196.6 us |
| KVCO | 5 | 1, 0.45 then 0.65 V | 1 | chosen | 2 x 6144 = 12288 | 98.3 us |
| OPEN | 6 | 1, 0.55 V | 0 | chosen | 4096 | 32.8 us |
| ACQUIRE | 7 | 0 | 0 | chosen | 2 to 8 windows, 8192 to 32768 | 65.5 to 262 us |
| LOCKED | 8 | 0 | 0 | chosen | while lock holds, spread_en low | |
| SPREADING | 9 | 0 | 0 | chosen | while lock holds, spread_en high | |
| FAILED | 10 | 1, 0.55 V | 1 | chosen | until restart or enable low | |

From enable to locked takes 70656 reference cycles (565 us) when the first two windows after closing are good. This was read from the Icarus run of the smoke bench with the default parameters (a throwaway copy of tests/rtl/ctrl_smoke_tb.sv, 22 December 2026 19:44 UTC).

The waits come from measured figures. The preset reached 5 mV of its tap in 7.1, 9.3 and 5.0 us at typical, slow and fast (pump.md, schematic), a time constant of about 2 us at slow, because the tap's 4 kOhm and R1 charge C1 in series. TAP_SETTLE = 2048 cycles (16.4 us) adds 3.5 time constants to that, which leaves about 0.15 mV, or 0.1 count at 440 MHz/V. BIAS = 1024 cycles (8.2 us) covers the tail's fast-settle path (0.5 kOhm or less into at most 250 pF) many times over and the oscillator's 200 ns start.

### Band search

The search is binary over the three bits, with the control node at 0.55 V. A trial bit is kept when the count is at least 4086 (the spread's centre, N = 23.94, gives 4085.76), because the oscillator is then still at or above the target and a higher code lowers it. Codes 4, then 2 or 6, then an odd code are tried, and the result is the largest code whose count reaches the target. The result and its neighbour (the next code up, or code 6 when the result is 7) are then counted at 0.30 V and 0.80 V. A code holds the spread when its count at 0.30 V is at least 4096 (3.000 GHz) and its count at 0.80 V is at most 4075.5 (2.985 GHz). Its margin is the smaller of the two distances, in half counts:

- top margin = 2 x count(0.30 V) - 8192
- foot margin = 8151 - 2 x count(0.80 V)

The code with the larger margin is kept, the result of the search on a tie. If neither margin is zero or more, the sequencer stops in FAILED.

### Pump code

The Kvco count difference D is count(0.45 V) minus count(0.65 V), positive because the frequency falls as vctrl rises. The target is D = 54.6 (200 MHz/V across the 0.2 V between the taps at 1.2 V), and it holds at every supply, since the taps and the pump reference both scale with vdd. The code is round(16 - ln(D / 54.613) / ln(1.044)), set by a ladder of 33 comparisons. icp_clamped is set when the rounded code would be below 0 or above 31, and the code is then held at 0 or 31. The loop still closes.

| code | D | code | D |
|---|---|---|---|
| 0 | 107 and above (over 111 flagged) | 16 | 54 to 55 |
| 1 | 102 to 106 | 17 | 52 to 53 |
| 2 | 98 to 101 | 18 | 50 to 51 |
| 3 | 94 to 97 | 19 | 47 to 49 |
| 4 | 90 to 93 | 20 | 45 to 46 |
| 5 | 86 to 89 | 21 | 44 |
| 6 | 83 to 85 | 22 | 42 to 43 |
| 7 | 79 to 82 | 23 | 40 to 41 |
| 8 | 76 to 78 | 24 | 38 to 39 |
| 9 | 73 to 75 | 25 | 37 |
| 10 | 70 to 72 | 26 | 35 to 36 |
| 11 | 67 to 69 | 27 | 34 |
| 12 | 64 to 66 | 28 | 32 to 33 |
| 13 | 61 to 63 | 29 | 31 |
| 14 | 59 to 60 | 30 | 30 |
| 15 | 56 to 58 | 31 | 29 and below (28 and below flagged) |

A difference of zero or less (an oscillator that does not tune, or tunes the wrong way) gives code 31 with icp_clamped set.

### Closing the loop

In OPEN the tail switch is opened while the tap still holds the filter at 0.55 V, so the tail's filter settles for one window before the loop takes over. cal_done rises at the start of OPEN. At the end of OPEN the preset is released and the count windows run back to back.

## Lock

Lock is declared after two consecutive windows whose count is within 2 of 4096 (4094 to 4098) and through which the accumulated difference between fdiv edges and reference cycles stays within one. The sum starts at zero when the loop closes, runs on across a window that qualifies, and starts again at zero after a slip or a window that does not qualify, which also clears the run of good windows. A loop railed 1.5 counts a window off passes the count test every window but never locks, because its sum reaches two within the second window. Before 23 December 2026 only the window count was tested, and such a loop was declared locked for about two windows before the slip rule below dropped it (railed_1p5_counts). Once locked, lock is lost on one window outside that range, or as soon as the accumulated difference between fdiv edges and reference cycles since lock moves by more than one. The second rule catches a stopped or slipping fdiv within a few cycles, long before the window ends. Both rules hold with spreading on, because fdiv follows the reference in lock whatever the ratio.

A lost lock counts as a failed lock and restarts the sequence from BIAS, which drops spreading. So does an ACQUIRE that has not locked after 8 windows. Three failed locks in a row with the same band code stop the sequencer in FAILED. Every good window after the first 16 of a lock (524 us) clears the count, as do a restart and enable going low.

cal_fail is set, with the loop preset and the tail switch closed, when:

- neither candidate code holds the spread,
- fdiv makes no edge for 64 reference cycles (512 ns) in any state from PRESET to SPREADING, which means fdiv is below about 2 MHz,
- three locks in a row fail on one code.

With fdiv stopped in lock, the slip rule drops lock within two cycles, the restart holds BIAS for 1024 cycles, and PRESET then stops in FAILED at once.

## Modulator drain

spread_mod stops only at a triangle top with no phase residual, which can take one triangle period (4002 fdiv cycles) after its request falls. While it drains, p still moves, so a count would be wrong. Whenever spreading is withdrawn, the sequencer loads a drain of 8192 fdiv edges, and PRESET does not end until that has run out.

## Counting fdiv across the clock boundary

A 14-bit binary counter on fdiv feeds a registered Gray code, so exactly one bit of the bus changes per fdiv edge. Two flip-flops clocked on the falling edge of ref_clk sample it. In lock the fdiv edges sit near the rising edges of the reference, so the sample is taken half a period away from them. A sample caught during a change reads the old or the new value, never anything else. The second flip-flop's output is converted to binary and registered on the rising edge of ref_clk. The conversion has only the reference's low phase, so it is a prefix tree of XORs, four levels for 14 bits, whose levels carry a keep attribute. Without it synthesis folds the tree into a chain of 13 gates, which missed the low phase at the slow corner (Design failures). The logic bench passed with the tree (22 cases, failures 0, run of 25 December 2026, 09:24 to 09:31 UTC, three cases side by side). The full cycle between the two falling-edge flip-flops is the metastability settling time, and the flow times it as an ordinary path. Counts are differences of that register modulo 2^14, so the counter never needs clearing and a window can hold up to 16383 edges.

## Reset

rst_n clears every flip-flop at once, in both domains, so every output is defined while either clock is stopped. Release is synchronous, through two flip-flops in each domain (ctrl_reset_sync on ref_clk and on fdiv, and spread_mod's own on fdiv). After rst_n rises, the reference domain runs from its third rising edge. A register write in the first two cycles is lost.

The released resets are ordinary synchronous nets in their own domains, timed for recovery and removal. Synthesis merges the fdiv synchroniser with spread_mod's, so one flip-flop releases 449 registers, and the reference's releases 219, 28 of them on the falling edge. Unbuffered, the fdiv release failed recovery by 6.1 ns before placement. The flow buffers both nets under the library's fanout limit of 8.

| output | value in reset |
|---|---|
| band, icp | 4, 16 |
| preset, tap, settle | 1, 2 (0.55 V), 1 |
| p | 8 (N = 24) |
| locked, cal_done, cal_fail, icp_clamped | 0 |
| registers | CTRL 0, OVERRIDE 0 |

## Registers

Bits not listed read 0 and ignore writes. STATUS ignores writes.

| address | register | bits | field | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | rw | 0 | 1 runs the sequence; 0 returns to IDLE at once, preset, and clears the failed-lock count |
| 0 | CTRL | 1 | spread_en | rw | 0 | spread while locked |
| 0 | CTRL | 2 | restart | w, reads 0 | 0 | writing 1 restarts from BIAS and clears the failed-lock count; ignored while enable is 0 |
| 1 | STATUS | 0 | locked | r | 0 | |
| 1 | STATUS | 1 | cal_done | r | 0 | band and pump code chosen, cleared on a restart or a failure |
| 1 | STATUS | 2 | cal_fail | r | 0 | sequencer stopped in FAILED |
| 1 | STATUS | 3 | icp_clamped | r | 0 | pump code held at 0 or 31 |
| 1 | STATUS | 6:4 | band | r | 4 | band code on the output (after OVERRIDE) |
| 1 | STATUS | 11:7 | icp | r | 16 | pump code on the output (after OVERRIDE) |
| 1 | STATUS | 15:12 | state | r | 0 | sequencer state, codes as in the table above |
| 2 | SPREAD | 17:0 | depth | r | 125829 | triangle depth in units of 2^-20 of the ratio (0.12) |
| 2 | SPREAD | 29:18 | period | r | 4000 | triangle period in reference cycles |
| 3 | OVERRIDE | 0 | force_band | rw | 0 | drive band from bits 3:1 and skip the band search |
| 3 | OVERRIDE | 3:1 | band | rw | 0 | |
| 3 | OVERRIDE | 4 | force_icp | rw | 0 | drive icp from bits 9:5 and skip the Kvco measurement |
| 3 | OVERRIDE | 9:5 | icp | rw | 0 | |
| 3 | OVERRIDE | 10 | force_settle | rw | 0 | drive settle from bit 11 |
| 3 | OVERRIDE | 11 | settle | rw | 0 | |

A write to CTRL sets enable and spread_en from the same word, so you restart with 5 (or 7 to spread once locked).

SPREAD is read-only. Its fields return the values that spread_mod is built with, and every write to it is ignored, so the old value is kept. spread_mod takes its depth and period as parameters, and making them run-time inputs would change its port list, which the co-simulation wrapper (spice/spread_mod_cosim.spice) depends on. No other field can be out of range, because every value of the 3-bit band and the 5-bit pump code is a valid code.

The OVERRIDE values reach the outputs on the reference edge after the write. force_band is read as the sequence leaves PRESET and force_icp as it leaves PRESET or CHECK, so you must set them before enabling or restarting. A band forced in the middle of a search still drives the oscillator, and the search then picks from counts that do not depend on the trial code. With force_icp set, icp_clamped stays 0.

## Parameters

| parameter | default | meaning |
|---|---|---|
| BIAS_SETTLE | 1024 | reference cycles in BIAS |
| TAP_SETTLE | 2048 | reference cycles after a change of tap or code before a count |
| FDIV_TIMEOUT | 64 | reference cycles without an fdiv edge that set cal_fail |
| LOCK_WINDOWS | 8 | windows allowed in ACQUIRE (ctrl_sequencer only) |
| HOLD_WINDOWS | 16 | locked windows that clear the failed-lock count (ctrl_sequencer only) |
| DRAIN_EDGES | 8192 | fdiv edges allowed for the modulator to stop (ctrl_sequencer only) |

The window length (4096) and the count targets are fixed, since they follow from the frequency plan. ctrl_sequencer refuses at elaboration a parameter that its counters cannot hold: BIAS_SETTLE and TAP_SETTLE 1 to 8192 (13-bit timer), FDIV_TIMEOUT 1 to 127 (7-bit stall count), LOCK_WINDOWS 2 to 16, HOLD_WINDOWS 1 to 31 and DRAIN_EDGES 0 to 16383. Before 23 December 2026 a larger value was cut to the counter's width without a word. tests/test_ctrl_smoke.py elaborates the counters' end values and one value past three of them.

## Layout flow

`make flow` takes taffrail_ctrl through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2) and prints the flow bench's figures. flow/run.sh empties build/flow/, runs ORFS from synthesis to the final layout with flow/config.mk and flow/taffrail_ctrl.sdc, and then times the routed block at each library corner in an OpenROAD session of its own (flow/corner_timing.tcl). Each session loads that corner's Liberty alone, the final database, the SDC with the tree built and the flow's extracted parasitics (6_final.spef, from the platform's RCX rules), and writes build/flow/timing/CORNER.rpt with its slacks, the SDC as read (CORNER.sdc) and its worst paths (CORNER.paths). benches/flow.py runs the script, reads those reports and the flow's own route and antenna reports, and prints the figures. signoff runs it as the bench `flow` for the rows flow_violations, flow_setup_slack and flow_hold_slack. A missing, empty or unreadable report, or a figure that does not parse, fails the bench with no figure printed. `make flow-reports` reads the last run again.

Synthesis reads rtl/*.sv with read_slang, as the logic checks do. The flow's settings that differ from the platform's are these:

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | repair at both library corners, not at one |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | repair a little past zero |
| ABC_CLOCK_PERIOD_IN_PS | 6250 | the fdiv cycle less its uncertainty, the shortest full-cycle budget |
| CORE_UTILIZATION, PLACE_DENSITY | 45 %, 0.60 | routes with no violation left |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | 8, 60 um, 100 um | the library's fanout limit of 8 binds clock nets too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again once the tree is built, so that port budgets count from it, and timing is repaired after that |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1 to Metal5 tracks at 0.48 um across and 0.42 um along, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 2 | CI runs the flow beside the simulations |

tests/test_flow.py runs the report reader on small reports in tests/cases/flow/. It checks a clean run with a known answer, the slow and fast figures swapped, a negative slack that stays negative, and two shorts and an antenna net that add up to 3. Missing, empty, garbled and truncated reports, a slack of 1e30 ns (OpenSTA's figure when nothing is timed), an SDC without the derate, and DRC or antenna reports that disagree with the router's count must all fail. It also runs `benches/flow.py --reports-only` on a good and on a garbled folder, and the latter must exit non-zero with no figure printed.

### Constraints

flow/taffrail_ctrl.sdc names only the ports ref_clk, fdiv, rst_n, reg_rdata and p, and leaf pins by patterns (gray_meta, gray_sampled) that survive added registers. Every other input is taken as part of the register port and every other output as a reference output, so new register bits or status ports are constrained without a change. Its constraints are these:

| constraint | value | reason |
|---|---|---|
| ref_clk | 8 ns, high from 0 to 4.4 ns | the reference's duty is 50 +- 5 %, and 55 % high leaves the least low phase (3.6 ns) for the fall-to-rise paths, the second Gray sample through the conversion into the binary register |
| ref_clk rise to fall | 0.95 ns setup uncertainty | the only rise-to-fall paths are the released reset's recovery into the 28 falling-edge flip-flops, which are worst at 45 % high; 0.8 ns more than the plain uncertainty gives them the same 3.6 ns |
| fdiv | 6.5 ns | the shortest fdiv cycle is ratio 20 (23 less the modulator's 3), 6.67 to 6.70 ns between 3.000 and 2.985 GHz, and 6.5 ns stays below it |
| clock uncertainty | setup 0.15 ns (ref_clk), 0.25 ns (fdiv); hold 0.05 ns | comes off each period, so fdiv's setup budget is 6.25 ns |
| derate | early 0.95, late 1.05, every cell and net | the library corners are at 1.08 and 1.32 V |
| ports | driven by sg13g2_buf_4, 10 fF on outputs | |
| every input but the clocks and rst_n (reg_write, reg_addr, reg_wdata) | input delay 3.2 ns max, 0.4 ns min, to ref_clk | the register port is synchronous to ref_clk, and 40 % of the cycle is left outside |
| reg_rdata | output delay 3.2 ns max, 0 min, to ref_clk | the combinational read of reg_addr keeps 1.6 ns |
| every other output (band, icp, preset, tap, settle, locked, cal_done, cal_fail, icp_clamped) | output delay 4.0 ns max, 0 min, to ref_clk | they leave from reference flip-flops, and half a cycle is left to the analog blocks |
| p | output delay 3.25 ns max, 0 min, to fdiv | it leaves from an fdiv flip-flop, and half an fdiv cycle is left to the divider |
| rst_n | set_max_delay -ignore_clock_latency 3 ns, set_false_path -hold | asynchronous, and it reaches only the synchronisers' reset pins |
| ref_clk to fdiv, fdiv to ref_clk | set_max_delay -ignore_clock_latency 6 ns, set_false_path -hold | every crossing stays bounded below one fdiv cycle |
| Gray bus | set_max_delay -ignore_clock_latency 3 ns from fdiv to the gray_meta D pins | its skew stays well under one fdiv cycle; the bound ends at the first sampling flip-flops, because synthesis merges the top Gray bit into the binary counter |

Port delays count from the mean clock arrival at the registers once the tree is built (at_mean_arrival from /opt/signoff/sdc.tcl), and from the ideal clock before it. No crossing or reset has a plain false path or a clock group. check_setup lists rst_n as the one input without an input delay, since it belongs to no clock and only its set_max_delay bounds it. The derate is set in the SDC, so every repair step of the flow applies it, as does each corner's timing session, whose CORNER.sdc must show it or the bench fails. The released resets are timed for recovery and removal in their own domains, and the flow buffers them.

The 28 falling-edge flip-flops are sg13g2_dfrbpq cells behind inverters of ref_clk, because the library has no falling-edge flip-flop. The clock-tree step clones the inverter beside each of them, which adds about 0.05 ns of insertion delay at the slow corner, and that delay is inside every half-cycle path's slack below.

### Library corners

| library | supply | temperature | stands for |
|---|---|---|---|
| sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C | the specification's low supply (1.14 V) and hot end, for setup |
| sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | -40 C | the specification's high supply (1.26 V) and cold end, for hold |

The specification's supply is 1.2 V +-5 % over -40 to 125 C. The kit has no library at 1.14 or 1.26 V, and each library lies a further 0.06 V (5 % of 1.2 V) beyond the specification's end at the same temperature, so the slow library is slower and the fast library faster than the specification's ends. The 5 % derate is added on top. The flow's parasitics are the platform's nominal extraction at both corners.

### Results

The figures below come from `signoff sim signoff/taffrail.toml flow --corner typical`, started on 25 December 2026 at 09:47:49 UTC on this 8-core machine with no other simulation beside it. The flow took 789 s of wall time and 1427 s of CPU time (NUM_CORES = 2, at nice 10), of which detailed routing took 564 s. It routed clean after four iterations (2117, 654, 539 and 0 violations). Two earlier runs of the same design and constraints (before the SDC's port lists were written as patterns, which select the same ports) printed the same figures: the same command at 09:11:45 UTC in 607 s of wall time and 1104 s of CPU time, and `make flow` at 09:35 UTC in 733 s and 1315 s, beside a pytest run for its first minute. The time varies by a third from run to run on this machine, and detailed routing takes three quarters of it.

| figure | slow | fast |
|---|---|---|
| worst setup slack (reg_addr to reg_rdata) | 0.2977 ns | 0.9691 ns |
| worst hold slack | 0.2165 ns | 0.0609 ns (sequencer's icp_code into icp) |
| worst fdiv setup slack (modulator, e1 into correction) | 0.441 ns | |
| Gray conversion, fall to rise, in the 3.6 ns low phase | 1.737 ns | 2.748 ns |
| released reset into the falling-edge flip-flops, rise to fall | 2.009 ns | 2.841 ns |
| Gray bus against its 3 ns bound | 2.441 ns | 2.773 ns |

| figure | value |
|---|---|
| routing violations after detailed routing | 0 |
| antenna violations | 0 |
| standard-cell area | 101055 um^2 (fill cells aside) |
| core and die area | 211200 um^2, 247143 um^2 (45 % utilisation) |
| cells | 7167 (fill cells aside), 164 of them clock buffers and 65 clock inverters |
| flip-flops | 674 |
| power at the typical library (1.2 V, 25 C) | 10.48 mW, OpenSTA's default activity with no workload |

The rows flow_violations, flow_setup_slack and flow_hold_slack read the worst of the two corners (0, 0.2977 and 0.0609 ns) and were met in that run. The slack figures of single paths are from build/flow/timing/CORNER.paths of the same run.

## Verification

`make ctrl-synth` runs `read_slang --top taffrail_ctrl rtl/*.sv; synth -top taffrail_ctrl; check -assert`, fails if any latch cell is left, writes a JSON netlist into build/rtl/ and checks that every output bit is driven and none is x or z. tests/test_ctrl_synth.py runs it on the design and on small latch, undriven, unknown, broken and missing sources, which must all fail.

`make ctrl-synth` on 25 December 2026 at 09:03 UTC (Yosys 0.69, generic cells, not mapped to the kit's library, no timing) gave 5567 cells and 674 flip-flops, 28 of them on the falling edge of ref_clk, with no latch and no check problem. spread_mod alone (09:20 UTC, `synth -top spread_mod`) is 3609 cells and 426 flip-flops. The figures of the mapped, placed and routed block are in Layout flow above.

tests/rtl/ctrl_smoke_tb.sv runs the logic in Icarus with BIAS_SETTLE = 64 and TAP_SETTLE = 256 to keep it short. tests/test_ctrl_smoke.py (or `make ctrl-smoke`) compiles and runs it, and expects `N passed, 0 failed`. The bench:

1. checks every output in reset before any clock, and on every reference edge after it,
2. reads and writes each register, including an ignored SPREAD write and a forced band,
3. runs fdiv at a fixed 125.1 MHz, which must walk IDLE, BIAS, PRESET, SEARCH, CHECK and end in FAILED, since no code then holds the spread,
4. restarts with a stand-in oscillator (100 MHz a code, -250 MHz/V, band 4 at 0.55 V is 2.970 GHz) whose fdiv follows the reference once the loop closes; it must lock on band 4 with pump code 11 and no clamp,
5. sets spread_en and expects p to move while lock holds,
6. stops fdiv and expects loss of lock within 8 cycles and FAILED after BIAS,
7. clears enable and expects IDLE.

The pytest file also plants two faults in a copy of rtl/ (no reset on band, and the search's comparison inverted), which must fail, and checks that a missing or broken source gives no verdict. The full self-checking bench around the phase-domain model is benches/logic.py.

tests/faults/ctrl_lock_slip.patch makes ACQUIRE qualify a window on its count alone, as the detector did before the slip sum ran through ACQUIRE. It applies with `patch -p1` from the repository's root, and the logic bench must fail with it: in a copy with the patch applied, railed_1p5_counts declared lock and failed (23 December 2026, 23:12 UTC), while the unpatched logic passed it (23:12 UTC) and the logic of commit b8d5ef2 failed it in the same way as the patched copy (cycles_to_cal_fail 55367, 358.0 ppm). The fault it replaces, tests/faults/ctrl_lock_window.patch, widened the window's count test to 3 counts. With the slip sum in ACQUIRE that test can no longer decide anything: a window whose count is 3 off has moved the sum by 3, so it has already failed the sum, and no case can tell the widened window from the right one. The smoke bench does not detect either fault, because its stand-in locks exactly.

Runs of 22 December 2026, UTC, on this machine with other jobs running: tests/test_ctrl_synth.py 8 passed in 3.8 s (`make ctrl-synth` on the design alone takes 3.9 s), tests/test_ctrl_smoke.py 5 passed in 26 s (the smoke bench alone takes 8 s).

## Logic bench

benches/logic.py builds rtl/*.sv with benches/logic_tb/logic_tb.sv in Icarus once and runs each cocotb case of benches/logic_tb/test_ctrl.py in a simulator of its own, four side by side, so that no case starts from the state that another left (cases/NAME/ in the run folder holds each case's log, record and results). Run in one simulator one after another, railed_0p1pct had printed 0.8005 V and 985.3 ppm and alone 0.8003 V and 989.7 ppm, because its figures depended on the cases that ran before it in the same simulator. The bench run of 23 December 2026 (22:13 to 22:16 UTC, 191 s wall with up to four other ngspice runs on the machine) printed failures 0, cases 21, listed_misses 3 and unknown_outputs 0, and 0.8004 V and 988.6 ppm for railed_0p1pct. With the slip sum through ACQUIRE, the registered overrides, cal_bands_high_3pct, the temperature cases' edge check and railed_1p5_counts (run of 23:13 to 23:18 UTC, 313 s on two cores beside a CI run) it printed failures 0, cases 22, listed_misses 2 and unknown_outputs 0; railed_1p5_counts never locked and ended in cal_fail after 119 810 cycles at 364.3 ppm, and cold_to_hot and hot_to_cold lost lock with vctrl 0.1 mV and 0.0 mV from the window's edge in their last locked cycle. lock_typical_spread_off locked after 70 658 cycles, as in the run of 22:13 UTC. The reference is a clock of exactly 8 ns. Each reference cycle the testbench reads band, icp, tap, preset and settle, advances the time model (TimeDomain) with the case's fit and drives the fdiv edges that it returns, with p read after each edge. The bench prints failures, cases, listed_misses and unknown_outputs. It exits non-zero when the RTL is missing or does not compile, cocotb writes no results, or a case leaves no record. A case that cannot be met stays in as a listed miss with its reason. Limits are in reference cycles (110 000 for a calibration, 400 000 for a failure). LOGIC_SEED and LOGIC_STOP_RUNS set the seed and the number of spread stops. You run it with `make logic`.

| case | checks |
|---|---|
| lock_CORNER_spread_off, lock_CORNER_spread_on | locks with the fit of typical, slow and fast; the band holds 2.985 to 3.000 GHz, the code is within 1 of the fit's Kvco count, and lock holds for 3 windows |
| target_between_codes | the target sits between codes 3 and 4 at the 0.55 V tap, and one of the two neighbours is kept |
| railed_0p1pct, railed_0p075pct, railed_1p5_counts | a loop railed 0.1 % (4 counts), 0.075 % (3 counts) and 0.037 % (1.5 counts a window) off is never declared locked, and ends in cal_fail with the loop preset |
| steady_300ppm | a steady 300 ppm error after lock drops lock within 3 windows |
| fdiv_stopped | loss of lock, then cal_fail with the loop preset |
| cal_bands_high_3pct | every band 3 % high, where bands 5 and 6 still hold the spread: the calibration locks in one of them at the code the fit's count gives, and lock holds for 2 windows |
| cal_impossible_8pct | every band 8 % high, where no code holds the spread: cal_fail with the loop preset |
| icp_clamp_code0, icp_clamp_code31 | the clamped code with icp_clamped set, and the loop still locks |
| spread_start_stop | 6 random starts and stops of spreading while locked; every stop at a top with the residual under 1/16 cycle, lock held |
| synchroniser_124mhz, synchroniser_126p08mhz | the sampled Gray value is the old or the new one at random within 50 ps of an fdiv edge; the count stays within 1 of the edges driven, and no lock is declared |
| unknown_outputs | no X or Z on any output after reset, with fdiv running and with fdiv stopped |
| cold_to_hot, hot_to_cold | calibrated with the fit of one temperature end at typical process, then run on the other's fit for 8 windows; a loss of lock must come with vctrl within 10 mV of the window's edge in the last locked cycle, and is then a listed miss |

The run of 22 December 2026 (20:13 to 20:21 UTC, 472 s on one core with other jobs running, before the 0.075 % case was added) printed failures 0, cases 20, listed_misses 3 and unknown_outputs 0. The three listed misses are these:

- cal_impossible_3pct: with every band 3 % high, bands 5 and 6 still hold 2.985 to 3.000 GHz, so the calibration succeeds in band 6. The 8 % case is the one that cannot calibrate. Since 23 December 2026 the case is cal_bands_high_3pct, which checks that lock in band 6 (or 5), and is no longer a miss.
- cold_to_hot: calibrated at -40 C, lock was lost 13 616 cycles into the move to 125 C, where band 5 would need 0.056 V.
- hot_to_cold: calibrated at 125 C, lock was lost after 29 440 cycles, where band 3 would need 1.085 V.

The oscillator moves about 126 MHz from -40 to 125 C at fixed vctrl, more than one band spans in the 0.3 to 0.8 V window (about 120 MHz), so the loop cannot follow a full temperature sweep on one code. signoff/pending carries it under temperature-recalibration.

The railed_0p075pct case was added with the lock-window fault of 22 December (since replaced, see above). The bench without it passed the fault (failures 0 with tests/faults/ctrl_lock_window.patch applied, 20:27 UTC), because a loop 0.1 % off misses the window by 4 counts either way. With both railed cases run alone (20:35 UTC), the clean logic passed both, and the patched logic declared lock on the 0.075 % loop (742.6 ppm) and failed the case.

## Design failures

| failure | cause | fix |
|---|---|---|
| `read_slang rtl/*.sv; synth -top spread_mod` found no spread_mod once taffrail_ctrl was added | slang keeps only the top-level units, and taffrail_ctrl instantiates spread_mod | `--top spread_mod` in `make rtl-synth` and in tests/test_rtl.py |
| the smoke bench counted unknown outputs on every cycle with none unknown | Icarus's $isunknown returns 1 for a concatenation wider than 32 bits | XOR-reduce the outputs and compare with x |
| the reset check saw unknown outputs in reset | rst_n started at 0 by its declaration, which gives no falling edge to the asynchronous resets | the bench drops rst_n 1 ns after the start |
| the logic bench passed the lock-window fault (window of 3 counts) | no case ran a loop between 2 and 4 counts a window off | the railed_0p075pct case, 3 counts a window off, must not lock |
| a loop railed 1.5 counts a window off was declared locked for about two windows | lock tested the two windows' counts alone, each within 2 | the accumulated count must stay within one through the qualifying windows; case railed_1p5_counts |
| in the flow's first run the Gray-to-binary conversion missed setup by 0.44 ns at the slow corner | synthesis built it as a chain of 13 XORs (3.3 ns) inside the 3.6 ns low phase | a prefix tree of four XOR levels whose levels are kept through synthesis (rtl/ctrl_fdiv_counter.sv) |
| the released fdiv reset failed recovery by 6.1 ns at the floorplan | one flip-flop releases 449 registers over one unbuffered net | the flow's placement step buffers it under the fanout limit of 8, and recovery then holds |
