v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock output driver} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -350 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {wide with MN1, so the threshold stays near mid-rail} 40 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {its Vt sets the mid fall, widened to 12u for matching} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.26u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdd}
T {0.26u against the length spread, 20 fingers to keep the output drain small} 340 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 320 70 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {pulls ck down, which sets only the duty} 340 40 0 0 0.15 0.15 {}
