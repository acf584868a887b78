* vco: coil, core and tail

* The coil is the project's SPICE model and stays outside the drawn core. It is 2.0 nH, under
* the vco_lp 2.8 nH, because the pairs' large-signal capacitance is about 20 % above the
* small-signal figure that the program uses, and because the drawn core's wiring and fingers
* lowered every band 5 to 9 % at 2.31 nH. rlead is the drawn TopMetal2 trunk between the core's
* tank ports and the coil, each side, counted by hand: 139 um of an 11.5 um trunk at 11 mOhm/sq.
.subckt vco vdd vss vbn settle vctrl band0 band1 band2 outp outn
xtail vdd vss vbn settle vtail vco_tail
xcore vdd vss vtail vctrl band0 band1 band2 outp outn vco_core
xcoil outp outn vss coil lcoil=2.0n rlead=0.13
.ends vco
