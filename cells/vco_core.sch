v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core} -200 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=vtail}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=band0}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=band2}
C {devices/iopin.sym} -100 -400 0 0 {name=p8 lab=outp}
C {devices/iopin.sym} -100 -380 0 0 {name=p9 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.18u w=296u ng=148 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=vtail}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vtail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.18u w=296u ng=148 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l6 lab=vtail}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=vtail}
T {PMOS pair near twice the NMOS width of the vco_lp program; bulk on vtail removes body effect; 148 fingers of 2u, so each device splits about the centre line} 0 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.18u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=outp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.18u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l14 lab=outn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
T {NMOS pair near the vco_lp width, 72 fingers of 2u so each device splits about the centre line; l=0.18u for lower gds; start-up is checked by the derated start run} 0 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CCP model=cap_cmim w=25.9e-6 l=25.9e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l18 lab=gatep}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CCN model=cap_cmim w=25.9e-6 l=25.9e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l19 lab=outn}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l20 lab=gaten}
T {4 pF, the vco_lp coupling scaled with the varactor, about five times its capacitance to keep its span; four 25.9u squares, the largest the drawing's MIM generator takes} 400 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RGP w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 400 30 0 0 {name=l22 lab=gatep}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RGN w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 500 30 0 0 {name=l24 lab=gaten}
T {gates held at vss through 1.5 kohm, which settles them in about 7 ns with no divider noise; the gate's RC corner is near 20 MHz, and a larger resistor raises its noise at 1 MHz offset (15 kohm reads about 3 dB worse)} 400 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 600 -200 0 0 {name=MV1 l=0.3u w=216u ng=108 m=1 rfmode=1 model=sg13_lv_pmos lvs_model=rfpmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l25 lab=gatep}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l26 lab=vctrl}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l27 lab=vctrl}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l28 lab=vctrl}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 700 -200 0 0 {name=MV2 l=0.3u w=216u ng=108 m=1 rfmode=1 model=sg13_lv_pmos lvs_model=rfpmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l29 lab=gaten}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l30 lab=vctrl}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l31 lab=vctrl}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l32 lab=vctrl}
T {inversion-mode varactor with its well on vctrl, so frequency falls as vctrl rises; 2.35 times the vco_lp width for the band span, 108 fingers of 2u; rfmode=1 keeps its channel loss} 600 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CB0P model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l100 lab=outp}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l101 lab=bankp0}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=CB0N model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l102 lab=outn}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l103 lab=bankn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MS0 l=0.13u w=28.56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l104 lab=band0}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l105 lab=bankp0}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l106 lab=bankn0}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l107 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=CB1P model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l108 lab=outp}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l109 lab=bankp1}
C {sg13g2_pr/cap_cmim.sym} 1300 -400 0 0 {name=CB1N model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=l110 lab=outn}
C {devices/lab_pin.sym} 1300 -370 0 0 {name=l111 lab=bankn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MS1 l=0.13u w=28.56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l112 lab=band1}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l113 lab=bankp1}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l114 lab=bankn1}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l115 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=CB2P model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l116 lab=outp}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l117 lab=bankp1}
C {sg13g2_pr/cap_cmim.sym} 1600 -400 0 0 {name=CB2N model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l118 lab=outn}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l119 lab=bankn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=MS2 l=0.13u w=28.56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l120 lab=band1}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l121 lab=bankp1}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l122 lab=bankn1}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l123 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=CB3P model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l124 lab=outp}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l125 lab=bankp2}
C {sg13g2_pr/cap_cmim.sym} 1900 -400 0 0 {name=CB3N model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -430 0 0 {name=l126 lab=outn}
C {devices/lab_pin.sym} 1900 -370 0 0 {name=l127 lab=bankn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MS3 l=0.13u w=28.56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l128 lab=band2}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l129 lab=bankp2}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l130 lab=bankn2}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l131 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 -400 0 0 {name=CB4P model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -430 0 0 {name=l132 lab=outp}
C {devices/lab_pin.sym} 2100 -370 0 0 {name=l133 lab=bankp2}
C {sg13g2_pr/cap_cmim.sym} 2200 -400 0 0 {name=CB4N model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=l134 lab=outn}
C {devices/lab_pin.sym} 2200 -370 0 0 {name=l135 lab=bankn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -400 0 0 {name=MS4 l=0.13u w=28.56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l136 lab=band2}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l137 lab=bankp2}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l138 lab=bankn2}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l139 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -400 0 0 {name=CB5P model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l140 lab=outp}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l141 lab=bankp2}
C {sg13g2_pr/cap_cmim.sym} 2500 -400 0 0 {name=CB5N model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -430 0 0 {name=l142 lab=outn}
C {devices/lab_pin.sym} 2500 -370 0 0 {name=l143 lab=bankn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=MS5 l=0.13u w=28.56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l144 lab=band2}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l145 lab=bankp2}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l146 lab=bankn2}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l147 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 -400 0 0 {name=CB6P model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -430 0 0 {name=l148 lab=outp}
C {devices/lab_pin.sym} 2700 -370 0 0 {name=l149 lab=bankp2}
C {sg13g2_pr/cap_cmim.sym} 2800 -400 0 0 {name=CB6N model=cap_cmim w=8.17e-6 l=8.17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -430 0 0 {name=l150 lab=outn}
C {devices/lab_pin.sym} 2800 -370 0 0 {name=l151 lab=bankn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -400 0 0 {name=MS6 l=0.13u w=28.56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l152 lab=band2}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l153 lab=bankp2}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l154 lab=bankn2}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l155 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RB0P w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l47 lab=bankp0}
C {devices/lab_pin.sym} 900 30 0 0 {name=l48 lab=bandb0}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RB0N w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l49 lab=bankn0}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l50 lab=bandb0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 100 0 0 {name=XI0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1060 100 0 0 {name=l51 lab=band0}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l52 lab=bandb0}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RB1P w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l61 lab=bankp1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l62 lab=bandb1}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RB1N w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l63 lab=bankn1}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l64 lab=bandb1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 100 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1360 100 0 0 {name=l65 lab=band1}
C {devices/lab_pin.sym} 1440 100 0 1 {name=l66 lab=bandb1}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RB2P w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l75 lab=bankp2}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l76 lab=bandb2}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RB2N w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l77 lab=bankn2}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l78 lab=bandb2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 100 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1660 100 0 0 {name=l79 lab=band2}
C {devices/lab_pin.sym} 1740 100 0 1 {name=l80 lab=bandb2}
T {one bank unit, 1.5 times the vco_lp LSB (100 fF a side) to hold coverage over the corners; bits of 1, 2 and 4 units} 900 -490 0 0 0.15 0.15 {}
T {unit switch keeps the vco_lp ratio to its caps (Q 30 at slow); units of a bit share their bias nodes} 900 -470 0 0 0.15 0.15 {}
T {10 kohm bias holds an off branch at vdd so its junctions stay reverse biased under the swing} 900 60 0 0 0.15 0.15 {}
T {minimum inverters, the bias nodes only follow the code} 900 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CV model=cap_cmim w=18.24e-6 l=18.24e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l87 lab=vctrl}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l88 lab=vss}
T {1.0 pF returns the varactors' 6 GHz current inside the core; taken from the filter's C3; two squares, one each side} 2180 60 0 0 0.15 0.15 {}
