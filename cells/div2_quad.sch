v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML quadrature divide-by-two} -400 -560 0 0 0.4 0.4 {}
T {Master gives I and slave gives Q. The slave copies the master half an input cycle later, so Q lags I by 90 degrees.} -400 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -400 -350 0 0 {name=p4 lab=clkp}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=clkn}
C {devices/opin.sym} -300 -440 0 0 {name=p6 lab=ip}
C {devices/opin.sym} -300 -410 0 0 {name=p7 lab=in}
C {devices/opin.sym} -300 -380 0 0 {name=p8 lab=qp}
C {devices/opin.sym} -300 -350 0 0 {name=p9 lab=qn}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CC1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l1 lab=clkp}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l2 lab=gp}
T {75 fF, passes 0.74 of the tank swing to the clock gates; the tank sees 23.8 fF with the wire} -380 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -400 -40 0 0 {name=CC2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l3 lab=clkn}
C {devices/lab_pin.sym} -400 -10 0 0 {name=l4 lab=gn}
T {matches CC1} -380 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -150 -200 0 0 {name=RB1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -150 -230 0 0 {name=l5 lab=gp}
C {devices/lab_pin.sym} -150 -170 0 0 {name=l6 lab=vclk}
T {20 kohm, corner near 100 MHz with the gate load} -130 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -150 -40 0 0 {name=RB2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -150 -70 0 0 {name=l7 lab=gn}
C {devices/lab_pin.sym} -150 -10 0 0 {name=l8 lab=vclk}
T {matches RB1} -130 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RD1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l10 lab=vclk}
T {top of a 1:2 divider, vclk near 2/3 vdd at about 20 uA} 120 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 -40 0 0 {name=RD2 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l11 lab=vclk}
C {devices/lab_pin.sym} 100 -10 0 0 {name=l12 lab=vss}
T {bottom of the divider} 120 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 350 -120 0 0 {name=CD model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -150 0 0 {name=l13 lab=vclk}
C {devices/lab_pin.sym} 350 -90 0 0 {name=l14 lab=vss}
T {150 fF holds vclk against clock feedthrough} 370 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 550 -200 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 550 -230 0 0 {name=l15 lab=clkp}
C {devices/lab_pin.sym} 550 -170 0 0 {name=l16 lab=vss}
T {tank wire, about 20 um} 570 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 550 -40 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 550 -70 0 0 {name=l17 lab=clkn}
C {devices/lab_pin.sym} 550 -10 0 0 {name=l18 lab=vss}
T {tank wire, about 20 um} 570 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 -200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 750 -230 0 0 {name=l19 lab=gp}
C {devices/lab_pin.sym} 750 -170 0 0 {name=l20 lab=vss}
T {gate wire} 770 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 -40 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 750 -70 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 750 -10 0 0 {name=l22 lab=vss}
T {gate wire} 770 -50 0 0 0.15 0.15 {}
T {master latch, transparent while clkp is high} -400 100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -400 200 0 0 {name=RLM1 w=2e-6 l=15.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 170 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -400 230 0 0 {name=l24 lab=in}
T {2 kohm, 0.6 V single-ended swing at 300 uA} -380 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=RLM2 w=2e-6 l=15.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -200 230 0 0 {name=l26 lab=ip}
T {matches RLM1} -180 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MDM1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 350 0 0 {name=l27 lab=qn}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 lab=in}
C {devices/lab_pin.sym} 20 380 0 1 {name=l29 lab=trackm}
C {devices/lab_pin.sym} 20 350 0 1 {name=l30 lab=vss}
T {data pair, 4u as two fingers sharing the output drain} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 350 0 0 {name=MDM2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 350 0 0 {name=l31 lab=qp}
C {devices/lab_pin.sym} 270 320 0 1 {name=l32 lab=ip}
C {devices/lab_pin.sym} 270 380 0 1 {name=l33 lab=trackm}
C {devices/lab_pin.sym} 270 350 0 1 {name=l34 lab=vss}
T {matches MDM1} 290 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=MLM1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 350 0 0 {name=l35 lab=ip}
C {devices/lab_pin.sym} 520 320 0 1 {name=l36 lab=in}
C {devices/lab_pin.sym} 520 380 0 1 {name=l37 lab=holdm}
C {devices/lab_pin.sym} 520 350 0 1 {name=l38 lab=vss}
T {latch pair, twice the data pair so the loop free-runs near 1.8 GHz and locks on half the tank swing} 540 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 350 0 0 {name=MLM2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 350 0 0 {name=l39 lab=in}
C {devices/lab_pin.sym} 770 320 0 1 {name=l40 lab=ip}
C {devices/lab_pin.sym} 770 380 0 1 {name=l41 lab=holdm}
C {devices/lab_pin.sym} 770 350 0 1 {name=l42 lab=vss}
T {matches MLM1} 790 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 550 0 0 {name=MCKM1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 550 0 0 {name=l43 lab=gp}
C {devices/lab_pin.sym} 120 520 0 1 {name=l44 lab=trackm}
C {devices/lab_pin.sym} 120 580 0 1 {name=l45 lab=tailm}
C {devices/lab_pin.sym} 120 550 0 1 {name=l46 lab=vss}
T {clock pair, 0.26u against the length spread and small, so the coupling cap passes most of the swing within the tank's 25 fF} 140 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MCKM2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 550 0 0 {name=l47 lab=gn}
C {devices/lab_pin.sym} 620 520 0 1 {name=l48 lab=holdm}
C {devices/lab_pin.sym} 620 580 0 1 {name=l49 lab=tailm}
C {devices/lab_pin.sym} 620 550 0 1 {name=l50 lab=vss}
T {matches MCKM1} 640 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 750 0 0 {name=MTM l=1u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 330 750 0 0 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 370 720 0 1 {name=l52 lab=tailm}
C {devices/lab_pin.sym} 370 780 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 370 750 0 1 {name=l54 lab=vss}
T {15 fingers of the 2u/1u reference, 300 uA} 390 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 950 200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 950 170 0 0 {name=l55 lab=ip}
C {devices/lab_pin.sym} 950 230 0 0 {name=l56 lab=vss}
T {I wire to the slave and a converter, about 40 um} 970 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l57 lab=in}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l58 lab=vss}
T {as CW5} 1120 190 0 0 0.15 0.15 {}
T {slave latch, transparent while clkn is high} -400 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -400 1000 0 0 {name=RLS1 w=2e-6 l=15.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 970 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -400 1030 0 0 {name=l60 lab=qn}
T {matches RLM1} -380 990 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -200 1000 0 0 {name=RLS2 w=2e-6 l=15.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 970 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -200 1030 0 0 {name=l62 lab=qp}
T {matches RLM1} -180 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MDS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l63 lab=ip}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l64 lab=qn}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l65 lab=tracks}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l66 lab=vss}
T {matches MDM1} 40 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1150 0 0 {name=MDS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 1150 0 0 {name=l67 lab=in}
C {devices/lab_pin.sym} 270 1120 0 1 {name=l68 lab=qp}
C {devices/lab_pin.sym} 270 1180 0 1 {name=l69 lab=tracks}
C {devices/lab_pin.sym} 270 1150 0 1 {name=l70 lab=vss}
T {matches MDM1} 290 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1150 0 0 {name=MLS1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1150 0 0 {name=l71 lab=qp}
C {devices/lab_pin.sym} 520 1120 0 1 {name=l72 lab=qn}
C {devices/lab_pin.sym} 520 1180 0 1 {name=l73 lab=holds}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l74 lab=vss}
T {matches MLM1} 540 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1150 0 0 {name=MLS2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 1150 0 0 {name=l75 lab=qn}
C {devices/lab_pin.sym} 770 1120 0 1 {name=l76 lab=qp}
C {devices/lab_pin.sym} 770 1180 0 1 {name=l77 lab=holds}
C {devices/lab_pin.sym} 770 1150 0 1 {name=l78 lab=vss}
T {matches MLM1} 790 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1350 0 0 {name=MCKS1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1350 0 0 {name=l79 lab=gn}
C {devices/lab_pin.sym} 120 1320 0 1 {name=l80 lab=tracks}
C {devices/lab_pin.sym} 120 1380 0 1 {name=l81 lab=tails}
C {devices/lab_pin.sym} 120 1350 0 1 {name=l82 lab=vss}
T {matches MCKM1} 140 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1350 0 0 {name=MCKS2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l83 lab=gp}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l84 lab=holds}
C {devices/lab_pin.sym} 620 1380 0 1 {name=l85 lab=tails}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l86 lab=vss}
T {matches MCKM1} 640 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1550 0 0 {name=MTS l=1u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 330 1550 0 0 {name=l87 lab=vbn}
C {devices/lab_pin.sym} 370 1520 0 1 {name=l88 lab=tails}
C {devices/lab_pin.sym} 370 1580 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 370 1550 0 1 {name=l90 lab=vss}
T {matches MTM} 390 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 950 1000 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 950 970 0 0 {name=l91 lab=qp}
C {devices/lab_pin.sym} 950 1030 0 0 {name=l92 lab=vss}
T {Q wire to the master and a converter, about 40 um} 970 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1000 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l93 lab=qn}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l94 lab=vss}
T {as CW7} 1120 990 0 0 0.15 0.15 {}
