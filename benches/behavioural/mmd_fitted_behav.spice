* Behavioural stand-in of mmd, fitted per corner by benches/settle.py: fixed ratio, counted on the oscillator's phase

* fdiv rises each time the phase, less the fitted delay, passes a multiple of the ratio, and falls half a
* ratio later. The edges are linear ramps of the given length, centred on the crossing, and nothing is
* driven before the first one.
.subckt mmd_fitted_behav vdd vss phase fghz fdiv ratio=24 delay=0.3n edge=30p rout=100

* Phase seen at the output, in cycles, with the ramp's width in cycles
blag lag vss v={v(phase) - 1e9 * v(fghz) * delay + 0.5e9 * v(fghz) * edge}
bwidth width vss v={1e9 * v(fghz) * edge}
bcount count vss v={v(lag) - ratio * floor(v(lag) / ratio)}

* Output level
bdrive drive vss v={v(lag) < 0 ? 0 : v(vdd) * (v(count) < v(width) ? v(count) / v(width)
+ : (v(count) < ratio / 2 ? 1 : max(1 - (v(count) - ratio / 2) / v(width), 0)))}
rdrive drive fdiv {rout}
.ends mmd_fitted_behav
