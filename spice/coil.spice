* coil: differential pi model of the tank inductor

* lcoil is the whole differential inductance. The series resistance sets Q = 10 at 3 GHz and
* 25 C and follows the top metal at 0.37 %/K; the kit has no inductor model, so this is SPICE.
.subckt coil p n vss lcoil=2n rlead=0
.param rseries={2*3.14159265*3e9*lcoil/10}

* trunk from the core's tank ports, each side
* The trunk is TopMetal2 like the coil, and no kit resistor reaches 0.2 Ohm, so it is a plain
* resistor with the coil's metal coefficient. Its value is counted by hand from the drawing.
rleadp p coilp rmetal r={max(rlead, 1e-6)}
rleadn n coiln rmetal r={max(rlead, 1e-6)}

* series branch, inductance split for symmetry
lhalfp coilp centre {lcoil/2}
rmetalp centre rmid rmetal r={rseries}
lhalfn coiln rmid {lcoil/2}
.model rmetal r tnom=25 tc1=3.7e-3

* oxide and substrate, each port; values estimated for a top-metal coil of this size
coxp coilp subp 40f
rsubp subp vss 400
csubp subp vss 15f
coxn coiln subn 40f
rsubn subn vss 400
csubn subn vss 15f
.ends coil
