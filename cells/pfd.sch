v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -540 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -510 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 -490 0 0 {name=p4 lab=fdiv}
C {devices/ipin.sym} -400 -470 0 0 {name=p9 lab=hold}
C {devices/opin.sym} -300 -510 0 0 {name=p5 lab=up}
C {devices/opin.sym} -300 -490 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -300 -470 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -300 -450 0 0 {name=p8 lab=dnb}
T {Edge flip-flops} -100 -480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -400 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 -420 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -90 -400 0 0 {name=l2 lab=holdb}
C {devices/lab_pin.sym} -90 -380 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 90 -420 0 1 {name=l4 lab=qup}
C {devices/lab_pin.sym} 90 -400 0 1 {name=l5 lab=qupn}
T {dfrbp_1: smallest kit flop with reset, D high unless hold} -80 -360 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -240 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 -260 0 0 {name=l6 lab=fdiv}
C {devices/lab_pin.sym} -90 -240 0 0 {name=l7 lab=holdb}
C {devices/lab_pin.sym} -90 -220 0 0 {name=l8 lab=rstb}
C {devices/lab_pin.sym} 90 -260 0 1 {name=l9 lab=qdn}
C {devices/lab_pin.sym} 90 -240 0 1 {name=l10 lab=qdnn}
T {dfrbp_1: same cell as the ref side so both edges see equal delay} -80 -200 0 0 0.15 0.15 {}
T {Reset path} 240 -480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 -330 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 240 -350 0 0 {name=l11 lab=qup}
C {devices/lab_pin.sym} 240 -310 0 0 {name=l12 lab=qdn}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l13 lab=rstn}
T {nand2_1: AND of both outputs, active low for RESET_B} 240 -290 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 520 -330 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 480 -330 0 0 {name=l14 lab=rstn}
C {devices/lab_pin.sym} 560 -330 0 1 {name=l15 lab=rstb}
T {dlygate4sd1_1: shortest kit delay cell, holds RESET_B low until the slower flop has cleared} 440 -300 0 0 0.15 0.15 {}
T {Hold} -100 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -60 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l120 lab=hold}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l121 lab=holdb}
T {inv_1: D low while hold is high, so each flop clears at its next clock and stays clear while the preset drives the filter; the reset path keeps its timing} -80 -20 0 0 0.15 0.15 {}
T {up driver} -100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l16 lab=qup}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l18 lab=upa}
C {devices/lab_pin.sym} 20 100 0 1 {name=l19 lab=vdd}
T {1.5u: widened so upa rises as fast as the pass gate falls} 30 85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l20 lab=upa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 lab=qup}
C {devices/lab_pin.sym} 20 230 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l23 lab=vss}
T {0.5u: light load on the flop output} 30 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 220 70 0 1 {name=l25 lab=qup}
C {devices/lab_pin.sym} 220 130 0 1 {name=l26 lab=upt}
C {devices/lab_pin.sym} 220 100 0 1 {name=l27 lab=vss}
T {0.7u: pass gate sized to one inverter delay} 230 85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 220 170 0 1 {name=l29 lab=qup}
C {devices/lab_pin.sym} 220 230 0 1 {name=l30 lab=upt}
C {devices/lab_pin.sym} 220 200 0 1 {name=l31 lab=vdd}
T {1.4u: pass gate, twice the NMOS} 230 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l32 lab=upa}
C {devices/lab_pin.sym} 420 70 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 130 0 1 {name=l34 lab=upt}
C {devices/lab_pin.sym} 420 100 0 1 {name=l35 lab=vdd}
T {0.5u: weak cross-coupled pair aligns upa and upt} 430 85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l36 lab=upt}
C {devices/lab_pin.sym} 380 200 0 0 {name=l37 lab=upa}
C {devices/lab_pin.sym} 420 230 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l39 lab=vss}
T {0.5u: cross-coupled pair} 430 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l40 lab=upt}
C {devices/lab_pin.sym} 620 70 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 130 0 1 {name=l42 lab=upa}
C {devices/lab_pin.sym} 620 100 0 1 {name=l43 lab=vdd}
T {0.5u: cross-coupled pair} 630 85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l44 lab=upa}
C {devices/lab_pin.sym} 580 200 0 0 {name=l45 lab=upt}
C {devices/lab_pin.sym} 620 230 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l47 lab=vss}
T {0.5u: cross-coupled pair} 630 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l48 lab=upa}
C {devices/lab_pin.sym} 820 70 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 820 130 0 1 {name=l50 lab=up}
C {devices/lab_pin.sym} 820 100 0 1 {name=l51 lab=vdd}
T {2u: drives the pump switch gates and wire in about 30 ps} 830 85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l52 lab=up}
C {devices/lab_pin.sym} 780 200 0 0 {name=l53 lab=upa}
C {devices/lab_pin.sym} 820 230 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l55 lab=vss}
T {1u: half the PMOS for a balanced output} 830 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l56 lab=upt}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l58 lab=upb}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l59 lab=vdd}
T {2u: copy of the up output stage} 1030 85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l60 lab=upb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l61 lab=upt}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l63 lab=vss}
T {1u: copy of the up output stage} 1030 185 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 150 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l64 lab=up}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l65 lab=vss}
T {5 fF: estimated wire to the pump} 1230 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1350 150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1350 120 0 0 {name=l66 lab=upb}
C {devices/lab_pin.sym} 1350 180 0 0 {name=l67 lab=vss}
T {5 fF: estimated wire to the pump} 1380 140 0 0 0.15 0.15 {}
T {dn driver} -100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l68 lab=qdn}
C {devices/lab_pin.sym} 20 370 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l70 lab=dna}
C {devices/lab_pin.sym} 20 400 0 1 {name=l71 lab=vdd}
T {1.5u: same as the up driver} 30 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l72 lab=dna}
C {devices/lab_pin.sym} -20 500 0 0 {name=l73 lab=qdn}
C {devices/lab_pin.sym} 20 530 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l75 lab=vss}
T {0.5u: same as the up driver} 30 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M15 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 220 370 0 1 {name=l77 lab=qdn}
C {devices/lab_pin.sym} 220 430 0 1 {name=l78 lab=dnt}
C {devices/lab_pin.sym} 220 400 0 1 {name=l79 lab=vss}
T {0.7u: same as the up driver} 230 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M16 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 500 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 220 470 0 1 {name=l81 lab=qdn}
C {devices/lab_pin.sym} 220 530 0 1 {name=l82 lab=dnt}
C {devices/lab_pin.sym} 220 500 0 1 {name=l83 lab=vdd}
T {1.4u: same as the up driver} 230 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l84 lab=dna}
C {devices/lab_pin.sym} 420 370 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l86 lab=dnt}
C {devices/lab_pin.sym} 420 400 0 1 {name=l87 lab=vdd}
T {0.5u: cross-coupled pair} 430 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l88 lab=dnt}
C {devices/lab_pin.sym} 380 500 0 0 {name=l89 lab=dna}
C {devices/lab_pin.sym} 420 530 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=l91 lab=vss}
T {0.5u: cross-coupled pair} 430 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l92 lab=dnt}
C {devices/lab_pin.sym} 620 370 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 620 430 0 1 {name=l94 lab=dna}
C {devices/lab_pin.sym} 620 400 0 1 {name=l95 lab=vdd}
T {0.5u: cross-coupled pair} 630 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l96 lab=dna}
C {devices/lab_pin.sym} 580 500 0 0 {name=l97 lab=dnt}
C {devices/lab_pin.sym} 620 530 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l99 lab=vss}
T {0.5u: cross-coupled pair} 630 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=l100 lab=dna}
C {devices/lab_pin.sym} 820 370 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 1 {name=l102 lab=dn}
C {devices/lab_pin.sym} 820 400 0 1 {name=l103 lab=vdd}
T {2u: same as the up driver} 830 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l104 lab=dn}
C {devices/lab_pin.sym} 780 500 0 0 {name=l105 lab=dna}
C {devices/lab_pin.sym} 820 530 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l107 lab=vss}
T {1u: same as the up driver} 830 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 400 0 0 {name=l108 lab=dnt}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l110 lab=dnb}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l111 lab=vdd}
T {2u: same as the up driver} 1030 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l112 lab=dnb}
C {devices/lab_pin.sym} 980 500 0 0 {name=l113 lab=dnt}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l115 lab=vss}
T {1u: same as the up driver} 1030 485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 450 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l116 lab=dn}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l117 lab=vss}
T {5 fF: estimated wire to the pump} 1230 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1350 450 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1350 420 0 0 {name=l118 lab=dnb}
C {devices/lab_pin.sym} 1350 480 0 0 {name=l119 lab=vss}
T {5 fF: estimated wire to the pump} 1380 440 0 0 0.15 0.15 {}
T {All devices use ng=1, so the kit computes AS/AD/PS/PD for one finger with two full diffusions.} -100 600 0 0 0.15 0.15 {}
