v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_tail} -200 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=settle}
C {devices/opin.sym} -100 -160 0 0 {name=p5 lab=vtail}
T {reference} -20 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MR l=1u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 lab=vref}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {800 uA, 40 times the 2u/1u bias unit} -20 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MD l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l5 lab=vref}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l7 lab=vref}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l8 lab=vdd}
T {tail over 2.75; 1/gm of 0.23 kohm drives the 200 pF filter cap while settle is high, a time constant of about 70 ns in the lock run} -20 -100 0 0 0.15 0.15 {}
T {gate filter} 260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RF w=0.5e-6 l=288.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l9 lab=vref}
C {devices/lab_pin.sym} 300 30 0 0 {name=l10 lab=vbpf}
T {150 kohm with about 200 pF, corner near 5 kHz; half the resistor halves the tail's gate tunnelling step when settle opens} 260 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MC l=2u w=32000u ng=1600 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 lab=vbpf}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 460 30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 460 0 0 1 {name=l14 lab=vdd}
T {thick-oxide gate cap in 2 um fingers; the first cut's 20 um fingers made half the oscillator noise at fast through their channel resistance, and a thin-oxide cap leaks about 8 pA/um2} 420 60 0 0 0.15 0.15 {}
T {fast-settle switch} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=settle}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l16 lab=vref}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 lab=vbpf}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=MSP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 0 0 0 {name=l19 lab=settleb}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l20 lab=vref}
C {devices/lab_pin.sym} 760 30 0 1 {name=l21 lab=vbpf}
C {devices/lab_pin.sym} 760 0 0 1 {name=l22 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 140 0 0 {name=XI VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 640 140 0 0 {name=l23 lab=settle}
C {devices/lab_pin.sym} 720 140 0 1 {name=l24 lab=settleb}
T {about 0.2 kohm beside the diode's 0.23 kohm; opening it injects about 3 fC, 15 uV on the 200 pF cap} 560 60 0 0 0.15 0.15 {}
T {tail} 860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M1 l=1u w=440u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l25 lab=vbpf}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l27 lab=vtail}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
T {2.2 mA, under the vco_lp 3.04 mA to keep the swing out of deep triode; its DC gate leakage of 2.5 to 4 nA moves the gate about 1 mV when settle opens} 880 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l29 lab=vtail}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l30 lab=vss}
T {route from the tail to the pair sources} 1080 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C3 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l31 lab=vbpf}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l32 lab=vss}
T {route of the gate across the tail's fingers} 1180 60 0 0 0.15 0.15 {}
