# Spread modulator

The modulator sets the divider ratio N = 16 + P on every fdiv cycle. A profile generator makes the ratio 24 + f, with f on a triangle of 4000 reference cycles (31.25 kHz) from 0 down to -0.12 and back, so the oscillator spreads 0.5 % downward. A MASH 1-1-1 on a 20-bit fraction turns that into integers, adding -3 to +4 to the integer part. The module is rtl/spread_mod.sv. Everything in it runs on fdiv, and every register takes an asynchronous reset released synchronously, so the output is defined while fdiv is stopped.

With spread_en low the modulator is bypassed and N is exactly 24 (P = 8). Spreading starts at the triangle's top with the modulator cleared, and stops only at a top, where the phase residual of the ratios sent is a whole number of oscillator cycles and is cancelled by one corrected ratio.

## Ports and parameters

| port | direction | meaning |
|---|---|---|
| fdiv | in | divider output, the only clock |
| rst_n | in | asynchronous reset, active low, released after two fdiv edges |
| spread_en | in | spreading request, synchronised by two flip-flops |
| p[3:0] | out | P = N - 16, registered on the rising edge of fdiv |

| parameter | default | meaning |
|---|---|---|
| HALF_PERIOD | 2000 | reference cycles in each ramp |
| DEPTH | 125829 | triangle depth in units of 2^-20 (0.12 of a ratio step) |
| EMPHASIS | 3951 | pre-emphasis at the start of a turn-around, 2^-20 units (157 ppm of N = 24) |
| EMPHASIS_TAU | 211 | pre-emphasis time constant in reference cycles (R1 C1 = 13 kOhm x 130 pF = 1.69 us) |
| DITHER_SEED | 23'h2B5A3C | seed of the 23-bit LFSR that dithers the fraction's LSB |

HALF_PERIOD must be at least 1029 so that the correction window fits in a ramp. Elaboration stops with an error otherwise.

## Ratio path

The generator holds a ramp counter, the triangle's magnitude (stepped by DEPTH / HALF_PERIOD with the remainder carried, so the magnitude after k steps is exactly floor(DEPTH k / HALF_PERIOD)) and the decaying pre-emphasis. The down ramp is 24 - magnitude - emphasis, and the up ramp is 24 - DEPTH + magnitude + emphasis. The pre-emphasis restarts at every turn-around and pushes the ratio into the range (down at the top, up at the bottom), so f stays within -0.12 and 0. It decays by a factor (1 - 311 / 2^16) per cycle with its product registered, which gives a time constant near 211 cycles. The first ramp after a start uses half the term, because leaving a flat ratio is half a turn-around.

The word 24 + f is split into an integer part and a 20-bit fraction. The integer part is 23 for f below 0 and 24 at f = 0, so the ratios run 20 to 27 at the bottom and 21 to 28 at the top. The fraction, plus one LSB of LFSR dither, feeds the first of three accumulators. Each accumulator adds the previous stage's register, so no carry ripples through more than one 20-bit adder in a cycle. The carries are recombined as c1(n-2) + c2(n-1) - c2(n-2) + c3(n) - 2 c3(n-1) + c3(n-2), which matches the pipelined stages and gives the output z^-2 X minus third-order shaped noise.

A ratio leaves the modulator six fdiv cycles after the generator produces it. After rst_n rises with spread_en already high, the first modulated ratio is registered on the ninth rising edge of fdiv.

## Starting and stopping

While spreading is off the generator is parked at the top, the three accumulators and the pipeline are held clear, and the residual register is zero. When the synchronised request rises, the generator starts at the top on the next cycle.

The phase residual is the sum of the ratios sent minus the sum of the words fed in, in oscillator cycles. The loop follows the words, so this residual is the phase step that it would see if the ratio went to 24 there. The ratios are integers, so its fraction is the negative of the first accumulator's content. Left alone, that fraction is the same at every top (about 0.40 cycle after a start with half pre-emphasis), and a stop condition of "residual under 1/16" may never come true.

So every up ramp lands the first accumulator on zero at the next top:

1. During the down ramp, the generator sums the up ramp that will follow (both ramps use one magnitude and emphasis sequence, so the up ramp's sum is known in advance).
2. Two cycles into the up ramp, once the first accumulator holds the whole down ramp, the correction C = -(accumulator + predicted up-ramp sum + expected dither) is taken modulo 2^20 and centred, so |C| is at most half a cycle.
3. C is spread evenly over the next 1024 cycles, at most 512 LSB (20 ppm of the ratio) a cycle. After the first period after a start the correction is a few hundred LSB in all.
4. The last input of the up ramp is trimmed so that the first accumulator lands exactly on zero. The trim only removes the dither's deviation from its expected sum, a few tens of LSB.

Every top therefore has a residual that is exactly a whole number of cycles, which the output stage tracks in a 26-bit register. When the top reaches the output and the request is low, that cycle sends N = 24 minus the residual (clamped to 20..28 and repeated if needed, though only -1, 0 and +1 occur) and the modulator is bypassed from the next cycle. The switch comes at most one triangle period after the request leaves the synchroniser, which is 4002 fdiv cycles after spread_en falls at the pin. A request that is withdrawn before the top does not stop the spread.

When spreading stops, the slope changes from rising to flat, which is half a turn-around. No pre-emphasis is applied there because N must be exactly 24 in integer-N mode, so the loop overshoots by about half the turn-around figure (about 70 ppm) and settles.

## Timing constraint

fdiv is as short as 20 / 2.985 GHz = 6.70 ns. The flow constrains the fdiv clock to 6.5 ns with 0.25 ns of setup uncertainty, with every register-to-register path single-cycle and no multicycle exceptions. spread_en and rst_n are asynchronous to fdiv and synchronised inside, so their paths are bounded with set_max_delay -ignore_clock_latency and have no hold check. They are not cut. The constraints and the flow's slacks are in logic.md (Layout flow).

A pre-layout estimate (yosys and abc mapping to the kit's sg13g2_stdcell_slow_1p08V_125C library, OpenSTA with ideal clock and no wire load, run by hand outside the flow) gives +0.33 ns of setup slack at 6.5 ns. The longest path is the constant multiply of the pre-emphasis decay. The released reset (reset_sync[1]) drives about 370 flip-flops and fails its recovery check until the flow buffers it. This is not the flow's result.

## Co-simulation in ngspice

`make rtl` compiles rtl/*.sv with `iverilog -g2012 -s spread_mod` into build/rtl/spread_mod_cosim.vvp, which d_cosim loads through ivlng. The image is rebuilt from source and never committed, and `make all` builds it.

spice/spread_mod_cosim.spice holds `.subckt spread_mod_cosim vdd vss fdiv rst_n spread_en p0 p1 p2 p3`. fdiv, rst_n and spread_en enter through one adc_bridge with a single threshold at vdd/2 and 5 ps delays. The four codes leave through dac_bridge outputs (60 ps edges) into sg13g2_buf_1 kit buffers, whose outputs p0..p3 carry an estimated 15 fF route each. The bridges are referred to ground, so vss must be the deck's ground.

The subcircuit uses a model that the deck defines, because the image's path must be absolute and only the script that writes the deck knows it. Write this line into the deck, with ROOT the project's absolute path:

```
.model spread_mod_logic d_cosim simulation="ivlng" sim_args=["ROOT/build/rtl/spread_mod_cosim.vvp"] delay=100p
```

The delay is a flip-flop's clock-to-output time. Without it d_cosim delays its outputs by 1 ns. Icarus keeps the module's port order, inputs then outputs, so the instance in the subcircuit lists fdiv, rst_n, spread_en and then p[3] down to p[0].

## Verification

`python3 tests/rtl/run_bench.py` (or `make rtl-test`) compiles tests/rtl/spread_mod_tb.sv with the sources and runs it in Icarus. The bench drives four instances with different dither seeds from one 125 MHz fdiv and prints `N passed, N failed`. The runner exits non-zero on any failure or a missing summary. tests/test_rtl.py runs the bench, the planted faults below, the synthesis check and the co-simulation check's measurement code.

| check | limit |
|---|---|
| output defined in reset with fdiv stopped, and never unknown after | 0 unknown cycles |
| integer-N for 6000 cycles | N = 24 on every cycle |
| ratio on every cycle | 20 to 28 |
| every start | at a top, accumulators and residual clear |
| mean of 10 periods from the first top | within 1.5e-4 of 24 - 0.06 |
| depth from quarter-period means, averaged over 10 periods | within 0.003 of 0.1184 (0.12 less the pre-emphasis in the first quarter) |
| direction | ratio falls after each top and rises after each bottom |
| period from the drift of the fundamental's phase | within 5 cycles of 4000 |
| sum of N - 24 - f against the model triangle with pre-emphasis | within 4 cycles |
| first accumulator at every top | exactly zero |
| every stop | residual under 1/16 cycle, switch within 4002 cycles of the request |
| correction and trim | at most 520 LSB a cycle, and under 1/16 cycle in any 125 cycles |

Stop requests come at random times (fixed seeds) on three instances and at -4 to +4 cycles either side of an output top on the fourth, which also withdraws one request and asks for spreading for three cycles only.

Results of the bench run (RTL in Icarus):

| figure | value |
|---|---|
| checks | 85 passed, 0 failed |
| starts, stops | 31, 31 (12 needed a cancelling ratio) |
| tops checked | 100 |
| residual at the switch, worst | 0 |
| switch after the request, worst | 4002 cycles |
| mean ratio error over 10 periods | 2.5e-5 |
| depth | 0.1187 |
| triangle period | 3999.7 cycles |
| model phase error, worst | 2.78 cycles |
| correction step, worst | 408 LSB |
| correction in 125 cycles, worst | 0.049 cycle |

Each of the patches in tests/rtl/faults/, applied to a copy of rtl/, must make the bench fail. Swapping the ramps fails the direction, depth and model checks. Removing the correction and the trim leaves a residual of about 0.40 cycle at every stop. Removing the ratio register's reset leaves the output unknown in reset.

`make rtl-synth` runs `yosys -p "read_slang --top spread_mod rtl/*.sv; synth -top spread_mod"` with `check -assert`. It passes with no latch and 3609 generic cells.

`make cosim-check CORNER=...` runs benches/cosim_check.py, a deck with the kit's header and $SIGNOFF_NETLIST. A 125 MHz pulse behind 200 Ohm drives a kit inverter whose output is fdiv, rst_n and spread_en come from kit inverters driven by PWL sources behind 1 kOhm, and each code drives a kit flip-flop (sg13g2_dfrbpq_1) as the divider's retiming input does. The code is read half a period after each fdiv edge. It must read 8 on every spread-off cycle and take at least three values within 4 to 12 once spreading runs.

| corner | spread-off cycles not 8 | spread-on codes | wall time |
|---|---|---|---|
| typical | 0 of 24 | 6 to 10, 5 values in 29 cycles | 20 s |
| slow | 0 of 24 | 6 to 10, 5 values in 29 cycles | 16 s |
| fast | 0 of 24 | 6 to 10, 5 values in 29 cycles | 16 s |

The codes are the same at every corner, as they should be for logic. The check runs 620 ns, so it does not reach a stop, which only the Icarus bench covers.

Wall times: the Icarus bench takes 8 s, tests/test_rtl.py 36 s and the synthesis check 1 s.

## Design failures

| failure | cause | fix |
|---|---|---|
| the co-simulated modulator ran two cycles for each fdiv cycle | an adc_bridge with in_low below in_high passes through an unknown state, and Icarus counts both 0 to x and x to 1 as rising edges | one threshold (in_low = in_high = vdd/2) |
| correction of a negative landing error stepped by +1022 LSB a cycle | the shifted word was added to an unsigned carry bit, so the arithmetic shift became a logical one | signed operands on both sides |
| `read_slang rtl/*.sv` found no spread_mod | a wrapper module with vector ports made spread_mod a child, and slang kept only the wrapper as top | wrapper dropped, Icarus keeps the scalar port order |
| profile-to-input path 0.57 ns over 6.5 ns in the estimate | correction step and profile were formed in the same cycle as the input word | profile and correction step registered, one more pipeline stage |
| shadow sum path 0.6 ns over in the estimate | counter compare, restart and a three-input add in one cycle | term and restart registered a cycle ahead |
