* vco: coil, core and tail

* The coil is the project's SPICE model and stays outside the drawn core. It is 2.31 nH, under
* the vco_lp 2.8 nH, because the pairs' large-signal capacitance is about 20 % above the
* small-signal figure that the program uses. At 2.35 nH the drawable core's extra wiring put the
* slow corner's lock point at 0.48 V, on the varactors' steepest slope (-471 MHz/V), and the
* spread-off jitter there at 1.52 ps. rlead is the drawing's budget for the TopMetal2 trunk between
* the core's tank ports and the coil, each side.
.subckt vco vdd vss vbn settle vctrl band0 band1 band2 outp outn
xtail vdd vss vbn settle vtail vco_tail
xcore vdd vss vtail vctrl band0 band1 band2 outp outn vco_core
xcoil outp outn vss coil lcoil=2.0n rlead=0.13
.ends vco
