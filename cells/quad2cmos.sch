v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature CML to CMOS converter} -400 -560 0 0 0.4 0.4 {}
T {Two resistor-loaded pairs amplify the divider output with little offset. The second pair's yp output is AC-coupled into an inverter that is biased at its own threshold through RA. yn is left unloaded.} -400 -520 0 0 0.2 0.2 {}
T {The CK and DQS rising edges come from the falling edge of ab (MNA) and the rising edge of out (MPO). Every device on that path is at twice the minimum length or wide, because the kit's 2 nm length spread does not shrink with area.} -400 -490 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -400 -350 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -300 -440 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT1 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 20 270 0 1 {name=l2 lab=tail1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {16 units of the 2u/1u reference, 320 uA} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.26u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 lab=xn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=tail1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {first pair, 10u x 0.26u for about 2.4 mV of offset} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2 l=0.26u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 220 70 0 1 {name=l10 lab=xp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l11 lab=tail1}
C {devices/lab_pin.sym} 220 100 0 1 {name=l12 lab=vss}
T {matches M1} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RL1 w=2e-6 l=11.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l14 lab=xn}
T {1.5 kohm, fast with the second pair's gates} 20 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RL2 w=2e-6 l=11.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l16 lab=xp}
T {matches RL1} 220 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MT2 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 520 270 0 1 {name=l18 lab=tail2}
C {devices/lab_pin.sym} 520 330 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 300 0 1 {name=l20 lab=vss}
T {320 uA} 540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M3 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} 520 70 0 1 {name=l22 lab=yp}
C {devices/lab_pin.sym} 520 130 0 1 {name=l23 lab=tail2}
C {devices/lab_pin.sym} 520 100 0 1 {name=l24 lab=vss}
T {second pair, 0.26u against the length spread, its offset divided by the first gain} 540 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M4 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 100 0 0 {name=l25 lab=xp}
C {devices/lab_pin.sym} 720 70 0 1 {name=l26 lab=yn}
C {devices/lab_pin.sym} 720 130 0 1 {name=l27 lab=tail2}
C {devices/lab_pin.sym} 720 100 0 1 {name=l28 lab=vss}
T {matches M3} 740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=RL3 w=2e-6 l=15.4e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l30 lab=yp}
T {2 kohm, 0.6 V swing} 520 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RL4 w=2e-6 l=15.4e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l32 lab=yn}
T {matches RL3} 720 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=CA model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l33 lab=yp}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l34 lab=a}
T {300 fF, the inverter's Miller load is four times that of a 0.13u pair} 1020 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1250 -100 0 0 {name=RA w=0.5e-6 l=40e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -130 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 1250 -70 0 0 {name=l38 lab=ab}
T {about 20 kohm, so a settles before the bench's 8 ns window} 1270 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MPA l=0.26u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l41 lab=a}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l43 lab=ab}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l44 lab=vdd}
T {0.26u, its length sets the threshold with MNA} 1540 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNA l=0.26u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l45 lab=a}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l46 lab=ab}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l48 lab=vss}
T {its Vt sets the ab fall, 20u x 0.26u for 1.7 mV sigma} 1540 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -100 0 0 {name=MPO l=0.35u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1930 -100 0 0 {name=l57 lab=ab}
C {devices/lab_pin.sym} 1970 -130 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1970 -70 0 1 {name=l59 lab=out}
C {devices/lab_pin.sym} 1970 -100 0 1 {name=l60 lab=vdd}
T {0.35u, its length spread sets the out rise against a slow ab fall; 0.5u broke the duty} 1990 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 100 0 0 {name=MNO l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1930 100 0 0 {name=l61 lab=ab}
C {devices/lab_pin.sym} 1970 70 0 1 {name=l62 lab=out}
C {devices/lab_pin.sym} 1970 130 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1970 100 0 1 {name=l64 lab=vss}
T {wide, so out's threshold sits near the centre of ab and CK keeps its duty} 1990 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -100 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=l65 lab=a}
C {devices/lab_pin.sym} 2200 -70 0 0 {name=l66 lab=vss}
T {gate wire} 2220 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -100 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -130 0 0 {name=l69 lab=ab}
C {devices/lab_pin.sym} 2400 -70 0 0 {name=l70 lab=vss}
T {about 15 um} 2420 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l74 lab=vss}
T {output wire, about 30 um} 2620 -10 0 0 0.15 0.15 {}
