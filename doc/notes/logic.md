# Control logic

taffrail_ctrl brings the loop up and keeps watch over it. It presets the loop filter, picks the oscillator's bank code, sets the pump code from a Kvco measurement, closes the loop, declares lock and starts spreading. It is synthesisable SystemVerilog on two clocks. The reference (ref_clk, 125 MHz) runs the sequencer, the registers and the lock detector. The divider output (fdiv) runs the modulator and a Gray-coded edge counter.

| file | module | contents |
|---|---|---|
| rtl/taffrail_ctrl.sv | taffrail_ctrl | top: resets, counter, registers, sequencer, overrides, spread_mod |
| rtl/ctrl_sequencer.sv | ctrl_sequencer | start-up sequence, count windows, lock detector, loss of lock |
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
| preset | out | 1 while the selected tap drives the filter; the top level also takes it to the detector's hold, which idles the pump |
| tap[2:0] | out | tap select: 0 is 0.30 V, 1 is 0.45 V, 2 is 0.55 V, 3 is 0.65 V, 4 is 0.80 V (fractions 6, 9, 11, 13 and 16 of 24 of vdd) |
| settle | out | 1 while the tail filter's switch is closed |
| p[3:0] | out | divider control in the fdiv domain, ratio 16 + p |
| locked, cal_done, cal_fail, icp_clamped | out | status, also in STATUS |

lock_lost and the slip count have no pin and are read in STATUS. The status outputs, preset and tap come straight from flip-flops clocked by ref_clk. band, icp and settle come from flip-flops in taffrail_ctrl placed after the OVERRIDE multiplexers, so a change of a force bit reaches the oscillator and pump without a decoding glitch, and p from a flip-flop clocked by fdiv.

## Start-up sequence

After reset the sequencer waits in IDLE with the loop preset to the 0.55 V tap and the tail switch closed. Setting CTRL.enable starts the sequence below. Every count is a window of 4096 reference cycles in which the fdiv edges are counted, and every count is preceded by a wait of TAP_SETTLE cycles after the tap or the code has changed. Each count from SEARCH to KVCO is taken with preset high, so the detector is held and the count is the frequency at the tap itself (doc/notes/pump.md, Preset hold).

| state | code | preset, tap | settle | band | duration (reference cycles) | at 125 MHz |
|---|---|---|---|---|---|---|
| IDLE | 0 | 1, 0.55 V | 1 | last chosen | until enabled | |
| BIAS | 1 | 1, 0.55 V | 1 | last chosen | 1024 | 8.2 us |
| PRESET | 2 | 1, 0.55 V | 1 | 4 | 2048, longer while the modulator drains | 16.4 us |
| SEARCH | 3 | 1, 0.55 V | 1 | trial | 3 x (2048 + 4096) = 18432 | 147.5 us |
| CHECK | 4 | 1, 0.30 then 0.80 V | 1 | each candidate | 4 x 6144 = 24576 | 196.6 us |
| KVCO | 5 | 1, 0.45 V, then 0.30 V, or 0.55 V and up | 1 | chosen | 2 to 4 x 6144, 12288 to 24576 | 98.3 to 196.6 us |
| OPEN | 6 | 1, 0.55 V | 0 | chosen | 4096 | 32.8 us |
| ACQUIRE | 7 | 0 | 0 | chosen | 2 to 8 windows, 8192 to 32768 | 65.5 to 262 us |
| LOCKED | 8 | 0 | 0 | chosen | while lock holds, spread_en low | |
| SPREADING | 9 | 0 | 0 | chosen | while lock holds, spread_en high | |
| FAILED | 10 | 1, 0.55 V | 1 | chosen | until restart or enable low | |
| RELOCK | 11 | 0 | 0 | chosen | after a loss of lock with auto_restart at 0, until lock holds again (2 windows at least), restart or enable low | |

From enable to locked takes 70 658 reference cycles (565 us) when the Kvco count takes two windows and the first two windows after closing hold no slip, and one window more (74 754 cycles, 598 us) when the pull-in after closing crosses the sampling edge once. The logic bench's lock cases show both: typical and fast lock after two windows, slow after three (run of 26 December 2026, see Logic bench). A lock point above the 0.55 V tap adds one Kvco window (6144 cycles), and one above 0.65 V two.

The waits come from measured figures. The preset reached 5 mV of its tap in 7.1, 9.3 and 5.0 us at typical, slow and fast (pump.md, schematic), a time constant of about 2 us at slow, because the tap's 4 kOhm and R1 charge C1 in series. TAP_SETTLE = 2048 cycles (16.4 us) adds 3.5 time constants to that, which leaves about 0.15 mV, or 0.1 count at 440 MHz/V. BIAS = 1024 cycles (8.2 us) covers the tail's fast-settle path (0.5 kOhm or less into at most 250 pF) many times over and the oscillator's 200 ns start.

### Band search

The search is binary over the three bits, with the control node at 0.55 V. A trial bit is kept when the count is at least 4086 (the spread's centre, N = 23.94, gives 4085.76), because the oscillator is then still at or above the target and a higher code lowers it. Codes 4, then 2 or 6, then an odd code are tried, and the result is the largest code whose count reaches the target. The result and its neighbour (the next code up, or code 6 when the result is 7) are then counted at 0.30 V and 0.80 V. A code holds the spread when its count at 0.30 V is at least 4096 (3.000 GHz) and its count at 0.80 V is at most 4075.5 (2.985 GHz). Its margin is the smaller of the two distances, in half counts:

- top margin = 2 x count(0.30 V) - 8192
- foot margin = 8151 - 2 x count(0.80 V)

The code with the larger margin is kept, the result of the search on a tie. If neither margin is zero or more, the sequencer stops in FAILED.

### Pump code

The pump code is set from the count difference between the two adjacent taps that bracket the lock point, so that it follows the oscillator's gain where the loop will lock. The varactor's curve is steep below 0.45 V and flattens above 0.55 V, and the lock point moves with the corner and the band (0.35 to 0.43 of vdd at the six corners in doc/notes/model_bench.md, Results), so no fixed pair of taps reads the gain at every lock point.

The count walks the taps from 0.45 V. A count there under 4096 (below 3.000 GHz) puts the lock below the tap, so the 0.30 V tap is counted next. Otherwise the walk climbs one tap at a time (0.55, 0.65, then 0.80 V) until a count falls under 4096 or the 0.80 V tap has been counted. The difference D is the count at the lower of the last two taps minus the count at the upper one, positive because the frequency falls as vctrl rises. Every corner's fit locks between 0.30 and 0.55 V, where the walk takes two counts.

The spans are not equal, so the ladder compares M = 12 D / s, where s is the span in twenty-fourths of vdd: 6 D on the 0.1 V spans (0.45 to 0.55 and 0.55 to 0.65 V) and 4 D on the 0.15 V spans (0.30 to 0.45 and 0.65 to 0.80 V). A 200 MHz/V oscillator gives M = 163.84 on any span, and at every supply, since the taps and the pump reference both scale with vdd. The code is round(16 - ln(M / 163.84) / ln(1.044)), set by a ladder of 33 comparisons against floor(163.84 x 1.044^(16.5 - code)). icp_clamped is set when the rounded code would be below 0 or above 31, and the code is then held at 0 or 31. The loop still closes.

| code | M | code | M |
|---|---|---|---|
| 0 | 320 and above (over 333 flagged) | 16 | 161 to 167 |
| 1 | 306 to 319 | 17 | 154 to 160 |
| 2 | 294 to 305 | 18 | 148 to 153 |
| 3 | 281 to 293 | 19 | 141 to 147 |
| 4 | 269 to 280 | 20 | 135 to 140 |
| 5 | 258 to 268 | 21 | 130 to 134 |
| 6 | 247 to 257 | 22 | 124 to 129 |
| 7 | 237 to 246 | 23 | 119 to 123 |
| 8 | 227 to 236 | 24 | 114 to 118 |
| 9 | 217 to 226 | 25 | 109 to 113 |
| 10 | 208 to 216 | 26 | 105 to 108 |
| 11 | 199 to 207 | 27 | 100 to 104 |
| 12 | 191 to 198 | 28 | 96 to 99 |
| 13 | 183 to 190 | 29 | 92 to 95 |
| 14 | 175 to 182 | 30 | 88 to 91 |
| 15 | 168 to 174 | 31 | 87 and below (84 and below flagged) |

One count of D moves M by 6 on a 0.1 V span and by 4 on a 0.15 V span, against about 7 for one code at code 16, so the count's one-edge resolution is worth about one code on the 0.1 V spans. From code 21 up a code spans fewer than 6, so on a 0.1 V span one count can step over a code, and code 29 is never reached there. A difference of zero or less (an oscillator that does not tune, or tunes the wrong way) gives code 31 with icp_clamped set.

### Closing the loop

In OPEN the tail switch is opened while the tap still holds the filter at 0.55 V, so the tail's filter settles for one window before the loop takes over. cal_done rises at the start of OPEN. At the end of OPEN the preset is released and the count windows run back to back.

## Lock

Lock is judged on the phase between fdiv and the reference, with the window count as the frequency check. The Gray count of fdiv edges is sampled on the reference's falling edge, half a period away from the rising edge that the loop aligns fdiv to. While the phase error stays inside that half period, the sampled count advances by exactly one every reference cycle, whatever the divider ratio. An advance of 0 or 2 means that an fdiv edge has crossed the sampling edge, so the phase error has passed half a reference period. It is flagged as a slip. An edge that lands in the sampling flip-flop's aperture reads as the old or the new count, which gives 0 then 2 or 2 then 0, and is flagged as well. The count reaches the sequencer through the two sampling flip-flops and the count register, so locked falls 5 reference cycles after the fdiv edge that slipped.

Lock is declared after two consecutive windows, each with a count within 2 of 4096 (4094 to 4098) and no slip in any of its cycles. A slip or a bad count ends the run of good windows, and the next window starts it again. In LOCKED and SPREADING one slip, or one window outside 4094 to 4098, loses lock. Note that a window without a slip counts exactly 4096, so the count test cannot fail on its own. It is kept as an independent frequency check.

A loop whose fdiv is e counts a window off frequency slips every 4096/e cycles. Two clean windows take 8192 cycles, so a loop more than half a count a window off (122 ppm) is never declared locked. A loop closer than that can pass two windows between slips and show locked until its next slip, which is then flagged and counted (see Loss of lock). The pull-in after the loop closes can cross the sampling edge once. The first window after closing then holds a slip, and lock comes one window later.

In lock the fdiv edge sits near the reference's rising edge. With spreading on, the MASH 1-1-1 residual moves it by at most two oscillator periods either way (0.67 ns, 1.3 ns from one extreme to the other), and the triangle's tracking error adds about 130 ps (design review, R7). The aperture is set by the reference's duty. At 50 % it is 4 ns each way, and at the 45 % that the detector bench drives, 3.6 ns one way and 4.4 ns the other, which still leaves more than 2.8 ns of margin with spreading on.

### Choice of phase detector

Two ways of judging phase were weighed: the count advance above, and a small cell of kit flip-flops that samples the detector's UP and DN with a delayed reference.

| | count advance | UP and DN sampled by a delayed reference |
|---|---|---|
| flags | a phase error past half a reference period (3.6 to 4.4 ns), so every slip | a phase error past the delay, about 1 ns |
| aperture set by | the reference's own edges | a delay cell, which moves with process, supply and temperature |
| spreading on | 0.8 ns of residual and ramp error against at least 3.6 ns | the same 0.8 ns, and the detector's reset pulse on both outputs every cycle (396 ps at typical with no delay cell, detector.md), against about 1 ns |
| hardware | no new cell; the sequencer compares the advance with one | a cell beside the detector, two more inputs to the logic, and timing constraints of its own |
| what the logic bench can exercise | the real detector in every case, since the testbench drives fdiv from the time model's edges | only UP and DN driven by the testbench; the cell's aperture is analog and needs a transistor bench |

The count advance was chosen. It sees every slip, which is what a memory controller that counts clock cycles needs, its aperture cannot drift, and the logic bench exercises it as built. It does not see a phase error that stays under half a period. The UP and DN cell would flag a drifting loop earlier, by the time the phase takes to move from 1 ns to 4 ns (about 30 000 cycles at 12 ppm, 1 250 at 300 ppm), but with spreading on the residual and the reset pulse together already reach about 1 ns.

## Loss of lock

A loss of lock sets STATUS.lock_lost. Every slip while the clock is in service (in LOCKED, SPREADING and RELOCK) adds one to STATUS.slips, which saturates at 255. Slips while the start-up's ACQUIRE pulls in are not counted. Both fields hold until you write 1 to STATUS bit 16, which clears them together on the edge after the write. A slip on that same edge leaves lock_lost set and the count at one. An fdiv edge that dithers across the sampling edge is counted at each crossing. What follows a loss depends on CTRL.auto_restart:

- With auto_restart at 0, its reset value, the sequencer goes to RELOCK. The loop stays closed on its band and pump code, with no preset and no search, and lock is judged again in place by the same rule, with no limit on the number of windows. locked rises again after two good windows. Spreading stops at its next triangle top in RELOCK and starts again once lock holds. You decide when the sequence restarts and write restart, for example with the DRAM in self-refresh.
- With auto_restart at 1 the loss counts as a failed lock and the sequence restarts from BIAS, which drops spreading and searches the band again.

An ACQUIRE in the sequence that has not locked after 8 windows also counts as a failed lock and restarts from BIAS, whatever auto_restart is. Three failed locks in a row with the same band code stop the sequencer in FAILED. Every good window after the first 16 of a lock (524 us) clears the count, as do a restart and enable going low. A loop that slips less often than every 16 windows therefore restarts at each slip with auto_restart at 1 but never reaches FAILED. lock_lost and the slip count show it.

cal_fail is set, with the loop preset and the tail switch closed, with either setting of auto_restart, when:

- neither candidate code holds the spread,
- fdiv makes no edge for 64 reference cycles (512 ns) in any state from PRESET to SPREADING or in RELOCK, which means fdiv is below about 2 MHz,
- three locks in a row fail on one code.

With fdiv stopped in lock, the first missing edge is a slip and drops lock 5 cycles later. With auto_restart at 0 the stall is seen in RELOCK and the sequencer stops in FAILED 69 cycles after the last edge. With auto_restart at 1 the restart holds BIAS for 1024 cycles, and PRESET then stops in FAILED at once.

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
| registers | CTRL 0, OVERRIDE 0, STATUS's lock_lost and slips 0 |

## Registers

Bits not listed read 0 and ignore writes. STATUS ignores writes except a 1 in bit 16.

| address | register | bits | field | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | rw | 0 | 1 runs the sequence; 0 returns to IDLE at once, preset, and clears the failed-lock count |
| 0 | CTRL | 1 | spread_en | rw | 0 | spread while locked |
| 0 | CTRL | 2 | restart | w, reads 0 | 0 | writing 1 restarts from BIAS from any state and clears the failed-lock count; ignored while enable is 0 |
| 0 | CTRL | 3 | auto_restart | rw | 0 | on a loss of lock, 1 restarts the sequence and 0 keeps the loop closed and judges lock again in RELOCK |
| 1 | STATUS | 0 | locked | r | 0 | |
| 1 | STATUS | 1 | cal_done | r | 0 | band and pump code chosen, cleared on a restart or a failure |
| 1 | STATUS | 2 | cal_fail | r | 0 | sequencer stopped in FAILED |
| 1 | STATUS | 3 | icp_clamped | r | 0 | pump code held at 0 or 31 |
| 1 | STATUS | 6:4 | band | r | 4 | band code on the output (after OVERRIDE) |
| 1 | STATUS | 11:7 | icp | r | 16 | pump code on the output (after OVERRIDE) |
| 1 | STATUS | 15:12 | state | r | 0 | sequencer state, codes as in the table above |
| 1 | STATUS | 16 | lock_lost | r, write 1 to clear | 0 | lock was lost since the bit was last cleared; writing 1 also clears slips |
| 1 | STATUS | 24:17 | slips | r | 0 | slips in LOCKED, SPREADING and RELOCK since lock_lost was last cleared, saturating at 255 |
| 2 | SPREAD | 17:0 | depth | r | 125829 | triangle depth in units of 2^-20 of the ratio (0.12) |
| 2 | SPREAD | 29:18 | period | r | 4000 | triangle period in reference cycles |
| 3 | OVERRIDE | 0 | force_band | rw | 0 | drive band from bits 3:1 and skip the band search |
| 3 | OVERRIDE | 3:1 | band | rw | 0 | |
| 3 | OVERRIDE | 4 | force_icp | rw | 0 | drive icp from bits 9:5 and skip the Kvco measurement |
| 3 | OVERRIDE | 9:5 | icp | rw | 0 | |
| 3 | OVERRIDE | 10 | force_settle | rw | 0 | drive settle from bit 11 |
| 3 | OVERRIDE | 11 | settle | rw | 0 | |

A write to CTRL sets enable, spread_en and auto_restart from the same word, so you restart with 5 (or 7 to spread once locked, and 8 more for automatic restarts). A write of 1 to lock_lost takes effect on the edge after the write, as restart does.

SPREAD is read-only. Its fields return the values that spread_mod is built with, and every write to it is ignored, so the old value is kept. spread_mod takes its depth and period as parameters, and making them run-time inputs would change its port list, which the co-simulation wrapper (spice/spread_mod_cosim.spice) depends on. No other field can be out of range, because every value of the 3-bit band and the 5-bit pump code is a valid code.

The OVERRIDE values reach the outputs on the reference edge after the write. force_band is read as the sequence leaves PRESET and force_icp as it leaves PRESET or CHECK, so you must set them before enabling or restarting. A band forced in the middle of a search still drives the oscillator, and the search then picks from counts that do not depend on the trial code. With force_icp set, icp_clamped stays 0.

## Parameters

| parameter | default | meaning |
|---|---|---|
| BIAS_SETTLE | 1024 | reference cycles in BIAS |
| TAP_SETTLE | 2048 | reference cycles after a change of tap or code before a count |
| FDIV_TIMEOUT | 64 | reference cycles without an fdiv edge that set cal_fail |
| LOCK_WINDOWS | 8 | windows allowed in ACQUIRE; RELOCK has no limit (ctrl_sequencer only) |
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

That run was of the flow's branch before it was merged with the phase-judged lock detector. The merged design (commit ea0cfa7) ran through the flow in the clean-clone CI run of 25 December 2026 (flow bench 12:36 to 12:49 UTC, 766 s of wall time and 1077 s of CPU time, beside the settle, cycles and logic benches and the loop):

| figure | slow | fast |
|---|---|---|
| worst setup slack | 0.2269 ns | 0.9421 ns |
| worst hold slack | 0.2025 ns | 0.0572 ns |
| flip-flops | 681 | 681 |

Routing and antenna violations were 0, the standard-cell area 100763 um^2 (core 210322 um^2), the cells 7144, and the power at the typical library 11.69 mW with OpenSTA's default activity. The rows read 0, 0.2269 and 0.0572 ns and were met. The fast corner's hold slack is only 0.0072 ns above the flow's 0.05 ns repair margin.

With the Kvco count walking to the taps that bracket the lock point, the flow bench (`python3 benches/flow.py`, 26 December 2026, 10:37 to 10:47 UTC, 599 s of wall time and 1026 s of CPU time, beside the model, loop gain and settle benches) routed with 0 routing and 0 antenna violations. The worst setup slack is 0.2580 ns at slow (0.9602 ns at fast) and the worst hold slack 0.0608 ns at fast (0.2130 ns at slow), with 7580 cells, 684 flip-flops, 105638 um^2 of standard cells (core 220936 um^2) and 10.97 mW at the typical library. The rows read 0, 0.2580 and 0.0608 ns and are met.

## Verification

`make ctrl-synth` runs `read_slang --top taffrail_ctrl rtl/*.sv; synth -top taffrail_ctrl; check -assert`, fails if any latch cell is left, writes a JSON netlist into build/rtl/ and checks that every output bit is driven and none is x or z. tests/test_ctrl_synth.py runs it on the design and on small latch, undriven, unknown, broken and missing sources, which must all fail.

`make ctrl-synth` on 25 December 2026 at 09:03 UTC (Yosys 0.69, generic cells, not mapped to the kit's library, no timing) gave 5567 cells and 674 flip-flops, 28 of them on the falling edge of ref_clk, with no latch and no check problem. spread_mod alone (09:20 UTC, `synth -top spread_mod`) is 3609 cells and 426 flip-flops. The figures of the mapped, placed and routed block are in Layout flow above.

tests/rtl/ctrl_smoke_tb.sv runs the logic in Icarus with BIAS_SETTLE = 64 and TAP_SETTLE = 256 to keep it short. tests/test_ctrl_smoke.py (or `make ctrl-smoke`) compiles and runs it, and expects `N passed, 0 failed`. The bench:

1. checks every output in reset before any clock, and on every reference edge after it,
2. reads and writes each register, including an ignored SPREAD write, auto_restart and a forced band,
3. runs fdiv at a fixed 125.1 MHz, which must walk IDLE, BIAS, PRESET, SEARCH, CHECK and end in FAILED, since no code then holds the spread,
4. restarts with a stand-in oscillator (100 MHz a code, -250 MHz/V, band 4 at 0.55 V is 2.970 GHz) whose fdiv follows the reference once the loop closes; it must lock on band 4 with pump code 11 and no clamp, and STATUS must read exactly that,
5. leaves out one fdiv pulse, which must drop lock within 8 cycles into RELOCK with the loop closed on band 4 and code 11 and STATUS showing lock_lost and one slip; lock must return within three windows with both still set, a STATUS write without bit 16 must leave them and a 1 in bit 16 must clear them,
6. sets spread_en and expects p to move while lock holds,
7. stops fdiv and expects loss of lock within 8 cycles, FAILED within 72 and lock_lost set,
8. with band 4 and code 11 forced and auto_restart set, locks again, stops fdiv and expects BIAS within 8 cycles and FAILED after BIAS,
9. clears enable and expects IDLE.

The pytest file also plants two faults in a copy of rtl/ (no reset on band, and the search's comparison inverted), which must fail, and checks that a missing or broken source gives no verdict. The full self-checking bench around the phase-domain model is benches/logic.py.

tests/faults/ctrl_lock_slip.patch makes the slip test take an advance of two edges in a cycle as good, as if it were a sampling artefact, so a loop whose fdiv runs fast gains edges without a flag. It applies with `patch -p1` from the repository's root, and the logic bench's railed_1p5_counts case (a loop railed 1.5 counts a window high) must fail with it. In a copy with the patch applied, railed_1p5_counts declared lock after 15 362 cycles and failed, while rtl/, run beside it, passed the case and ended in cal_fail after 119 810 cycles at 371.6 ppm (25 December 2026, 09:16 to 09:18 UTC, `benches/logic.py --test railed_1p5_counts` with and without `--rtl` on the copy). Before the advance test, the patch made ACQUIRE qualify a window on its count alone, against the accumulated count that the detector then kept. The smoke bench does not detect the fault, because its stand-in locks exactly.

tests/faults/ctrl_lock_never_drops.patch keeps lock once it is declared, whatever the count does. tests/test_logic_bench.py applies it to a copy of rtl/ and runs cold_to_hot and hot_to_cold on the copy and on rtl/ side by side, four simulators in all. With the patch both cases must fail the frequency check and the bound from the window's edge, and on rtl/ neither may fail a check. In the run of 25 December 2026 (09:18 to 09:19 UTC, 64 s) the patched copy failed 5 checks: both cases held lock with the frequency error over the last window beyond 488 ppm (up to 14 186 ppm in cold_to_hot) and past their bounds from the window's edge (1 594 and 1 695 cycles), and cold_to_hot also held lock with vctrl at 0.2776 V. rtl/ failed none and lost lock in both.

Runs of 25 December 2026, UTC, on this machine beside the flow's jobs: `python3 -m pytest -q tests/test_logic_bench.py tests/test_ctrl_smoke.py tests/test_ctrl_synth.py tests/test_rtl.py` gave 49 passed in 135 s (09:12 to 09:15). Of that, the never-drop test took 56 s, each run of the smoke bench 14 to 16 s and `make ctrl-synth` on the design 3.9 s.

## Logic bench

benches/logic.py builds rtl/*.sv with benches/logic_tb/logic_tb.sv in Icarus once and runs each cocotb case of benches/logic_tb/test_ctrl.py in a simulator of its own, four side by side, so that no case starts from the state that another left (cases/NAME/ in the run folder holds each case's log, record and results). The reference is a clock of exactly 8 ns. Each reference cycle the testbench reads band, icp, tap, preset and settle, advances the time model (TimeDomain) with the case's fit and drives the fdiv edges that it returns, with p read after each edge. Registers are read through the register port. The bench prints failures, cases, listed_misses and unknown_outputs. It exits non-zero when the RTL is missing or does not compile, cocotb writes no results, or a case leaves no record. A case that cannot be met stays in as a listed miss with its reason, and its checks still count. Limits are in reference cycles (110 000 for a calibration, 400 000 for a failure, 39 936 for one attempt of the sequence with band and code forced). LOGIC_SEED and LOGIC_STOP_RUNS set the seed and the number of spread stops. You run it with `make logic`.

| case | checks |
|---|---|
| lock_CORNER_spread_off, lock_CORNER_spread_on | locks with the fit of typical, slow and fast; the band holds 2.985 to 3.000 GHz, the code is within 1 of the fit's Kvco count, and lock holds for 3 windows |
| target_between_codes | the target sits between codes 3 and 4 at the 0.55 V tap, and one of the two neighbours is kept |
| railed_0p1pct, railed_0p075pct, railed_1p5_counts | a loop railed 0.1 % (4 counts), 0.075 % (3 counts) and 0.037 % (1.5 counts a window) high is never declared locked, and ends in cal_fail with the loop preset |
| railed_0p02pct_high, railed_0p02pct_low, railed_0p03pct_high, railed_0p03pct_low | a loop railed 0.02 % (0.82 counts a window) or 0.03 % (1.23 counts) high or low is never declared locked through its first 8 windows, after which the sequence gives up and presets the loop |
| steady_300ppm | a steady 300 ppm error after lock drops lock within 3 windows |
| fdiv_stopped | loss of lock, then cal_fail with the loop preset |
| lock_lost_hold | with auto_restart at 0, one fdiv pulse withheld from the logic while the model runs on: lock drops within 6 cycles, STATUS shows lock_lost, one slip and RELOCK, the loop stays closed on its band and code, lock returns within two windows with lock_lost and the count held, only a 1 in bit 16 clears them, and a restart written after a second loss goes to BIAS with the loop preset |
| lock_lost_restart | the same pulse with auto_restart at 1: lock drops within 6 cycles into BIAS with the loop preset, lock_lost and one slip, and the sequence runs BIAS, PRESET, OPEN, ACQUIRE and LOCKED again with both still set |
| slow_slip_0p05_counts | locked on band 5 at typical with no opening drift, the band moves up over two windows until it rails at 0.8 V with fdiv 12.2 ppm fast (0.05 counts a window): the window count never leaves 2 counts, lock drops with the phase within 0.1 ns of half a period, STATUS shows lock_lost, one slip and RELOCK with the loop closed, and the loss comes within the bound from the window's edge (below) |
| cal_bands_high_3pct | every band 3 % high, where bands 5 and 6 still hold the spread: the calibration locks in one of them at the code the fit's count gives, and lock holds for 2 windows |
| cal_impossible_8pct | every band 8 % high, where no code holds the spread: cal_fail with the loop preset |
| icp_clamp_code0, icp_clamp_code31 | the clamped code with icp_clamped set, and the loop still locks |
| spread_start_stop | 6 random starts and stops of spreading while locked; every stop at a top with the residual under 1/16 cycle, lock held |
| synchroniser_124mhz, synchroniser_126p08mhz | the sampled Gray value is the old or the new one at random within 50 ps of an fdiv edge; the count stays within 1 of the edges driven, and no lock is declared |
| unknown_outputs | no X or Z on any output after reset, with fdiv running and with fdiv stopped |
| cold_to_hot, hot_to_cold | calibrated with the fit of one temperature end at typical process, then run on the other's fit, moved over 8 windows and held for 2; the checks below hold in every locked cycle, and a loss of lock is a listed miss |

The lock_lost cases withhold the pulse from the logic alone, so the loop model stays locked and any effect on the logic is the detector's own.

In every locked cycle of cold_to_hot, hot_to_cold and slow_slip_0p05_counts:

- vctrl must lie within 0.3 to 0.8 V, or past an edge by no more than one detector pulse of half a reference period, the longest that lock allows, with its charge shared by C2, C3 and the control input (19.7 and 20.6 mV at the codes of cold_to_hot and hot_to_cold). The time model stops the pump only at the start of a detector pulse that finds vcp at or past the tap, so such a pulse carries vctrl past it while the loop pushes into the rail.
- The frequency error averaged over the last 4096 cycles, as the window count averages it, must lie within 2 counts (488 ppm).
- Once vctrl is within 1 mV of an edge of the window, or past it, lock must drop within a bound. From that cycle on the frequency at the edge is known from the fits and the case's schedule (the curves move linearly with the weight, and the opening drift has settled), so the open-loop phase is their sum. The bound is the number of cycles until that phase has moved one whole reference period, twice what the detector needs. The clock is not restarted when vctrl moves back from the edge, because a loop that has run out of range and slips pulls vctrl to and fro.
- Lock must not be lost before vctrl has reached an edge.

The bench run of 26 December 2026 (`python3 benches/logic.py`, 10:32:40 to 10:36:39 UTC, 239 s wall on four cores beside up to six ngspice runs) printed failures 0, cases 29, listed_misses 2 and unknown_outputs 0. The calibration set pump codes 7, 3 and 12 at typical, slow and fast, each the code of its fit's count between the taps that bracket the lock point. Its figures for the lock and loss cases:

| case | figures |
|---|---|
| lock_typical_spread_off, lock_slow_spread_off, lock_fast_spread_off | locked after 70 658, 74 754 and 70 658 cycles |
| railed_0p1pct, railed_0p075pct, railed_1p5_counts | never locked, cal_fail after 119 810 cycles, 1005.1, 752.9 and 372.2 ppm over the last closed window |
| railed_0p02pct_high, railed_0p02pct_low | never locked, preset again after 39 938 cycles, 195.8 and -128.0 ppm |
| railed_0p03pct_high, railed_0p03pct_low | never locked, preset again after 39 938 cycles, 309.0 and -264.2 ppm |
| steady_300ppm | lock lost 1 672 cycles after the error began |
| fdiv_stopped | cal_fail 69 cycles after fdiv stopped |
| lock_lost_hold | lock lost 5 cycles after the withheld pulse, locked again 8 190 cycles later |
| lock_lost_restart | lock lost after 5 cycles, locked again through the sequence 19 454 cycles later |
| slow_slip_0p05_counts | lock lost 44 316 cycles after vctrl reached 0.8 V (bound 81 971), at -4.0004 ns of phase, with one slip counted; the window count was at most 0.198 counts off |
| cold_to_hot | lock lost 18 003 cycles into the move, 1 188 cycles after vctrl reached 0.3 V (bound 1 594); the error over the last window was at most -122.9 ppm while locked |
| hot_to_cold | lock lost 29 575 cycles into the move, 1 208 cycles after vctrl reached 0.8 V (bound 1 696); at most 121.0 ppm while locked |

The two listed misses are these:

- cold_to_hot: calibrated at -40 C in band 6, lock was lost 18 003 cycles into the move to 125 C, where band 6 would need 0.144 V.
- hot_to_cold: calibrated at 125 C in band 4, lock was lost after 29 575 cycles, where band 4 would need 0.903 V.

Neither case relocked in RELOCK, and the checks above held in every locked cycle of both.

The oscillator moves about 126 MHz from -40 to 125 C at fixed vctrl, more than one band spans in the 0.3 to 0.8 V window (about 120 MHz), so the loop cannot follow a full temperature sweep on one code. signoff/pending carries it under taffrail:spec:temperature_hold.

The railed figures are means over the last closed window, because the detector's pulses move vctrl and the frequency every cycle. The model's rail is soft: at the 0.3 V edge the pulses hold vctrl a little below the tap on average, so railed_0p02pct_low ran 128 ppm low rather than 200 ppm, a slip about every 7 800 cycles, still under the 8 192 cycles of two windows.

Run in one simulator one after another, railed_0p1pct had printed 0.8005 V and 985.3 ppm and alone 0.8003 V and 989.7 ppm (22 December 2026), because its figures depended on the cases that ran before it in the same simulator, which is why each case has a simulator of its own.

## Design failures

| failure | cause | fix |
|---|---|---|
| `read_slang rtl/*.sv; synth -top spread_mod` found no spread_mod once taffrail_ctrl was added | slang keeps only the top-level units, and taffrail_ctrl instantiates spread_mod | `--top spread_mod` in `make rtl-synth` and in tests/test_rtl.py |
| the smoke bench counted unknown outputs on every cycle with none unknown | Icarus's $isunknown returns 1 for a concatenation wider than 32 bits | XOR-reduce the outputs and compare with x |
| the reset check saw unknown outputs in reset | rst_n started at 0 by its declaration, which gives no falling edge to the asynchronous resets | the bench drops rst_n 1 ns after the start |
| the logic bench passed the lock-window fault (window of 3 counts) | no case ran a loop between 2 and 4 counts a window off | the railed_0p075pct case, 3 counts a window off, must not lock |
| a loop railed 1.5 counts a window off was declared locked for about two windows | lock tested the two windows' counts alone, each within 2 | the accumulated count must stay within one through the qualifying windows; case railed_1p5_counts |
| loops railed 0.02 % off high and low were declared locked, and a slip in lock was tolerated and never reported | the accumulated count allowed one count either way over the qualifying windows and never reset in LOCKED | lock judged on the sampled count's advance of exactly one every cycle; cases railed_0p02pct_high and _low, railed_0p03pct_high and _low, slow_slip_0p05_counts |
| a loss of lock restarted the search with the loop open, with nothing but locked falling to show it | the sequencer treated every loss as a failed lock | lock_lost, the slip count, auto_restart and RELOCK; cases lock_lost_hold and lock_lost_restart |
| a lock detector that never drops passed the temperature cases | they checked only the cycle in which lock was lost | checks in every locked cycle and the bound from the window's edge; tests/faults/ctrl_lock_never_drops.patch |
| the new lock_lost cases read CTRL where they asked for STATUS | the testbench's read set the address 1 ns after an edge and sampled at that same edge's read-only phase, one cycle early; no case had read a register before | read samples at the edge after the one that sets the address |
| the loss of lock after a withheld pulse came 5 cycles later where the case allowed 4 | the case left out the count register and the output flop: the sampling flip-flops take two falling edges, then the count register, the state and locked one rising edge each | the cases allow 6 cycles |
| slow_slip_0p05_counts slipped after 9 100 cycles at the rail instead of about 41 000 | the blend kept the typical fit's opening drift (32 ppm) on top of the railed fit, which had none, so fdiv ran 43 ppm fast | both fits of the case carry no opening drift, and the bound includes the drift that the model holds |
| the vctrl check failed on the clean logic: slow_slip_0p05_counts with 1 mV allowed past the window (0.8012 V), then cold_to_hot with 10 mV (0.2880 V in its last two locked cycles) | the model stops the pump only at the start of a pulse, so a pulse carries vctrl past the tap, and further the longer the pulse | the allowance is one detector pulse of half a period, the longest that lock allows, into C2, C3 and the control input |
| with the never-drop fault, hot_to_cold passed the bound from the window's edge | the clock restarted whenever vctrl moved more than 2 mV back from the edge, which the slipping loop's pulses did | the clock runs from the first time the locked stretch reaches the edge |
| in the flow's first run the Gray-to-binary conversion missed setup by 0.44 ns at the slow corner | synthesis built it as a chain of 13 XORs (3.3 ns) inside the 3.6 ns low phase | a prefix tree of four XOR levels whose levels are kept through synthesis (rtl/ctrl_fdiv_counter.sv) |
| the released fdiv reset failed recovery by 6.1 ns at the floorplan | one flip-flop releases 449 registers over one unbuffered net | the flow's placement step buffers it under the fanout limit of 8, and recovery then holds |
| row 6 missed at fast, 1.26 V and 125 C: 1.409 MHz against 1.4 (code 19), and 1.329 and 1.380 MHz at fast, 1.14 V and typical at 125 C (`make loop-gain-hot`, 26 December 2026, 10:25 UTC) | the code came from the chord between the 0.45 and 0.65 V taps, which reads 1.22 to 1.32 times less gain than the slope at the hot corners' lock points, in the lower part of that span or below it | the count walks from 0.45 V to the two taps that bracket the lock point, and the ladder scales their difference by the span; the loop_gain rows at 125 C |
