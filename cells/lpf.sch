v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -400 -560 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vcp}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vctrl}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=50.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=nzero}
T {13.0 kohm, crossover near 0.68 MHz} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=30u l=30u m=96 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l3 lab=nzero}
C {devices/lab_pin.sym} 200 30 0 1 {name=l4 lab=vss}
T {130 pF, zero 7x below crossover} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=42.4u l=42.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=vcp}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=vss}
T {2.7 pF, pole 7x above crossover} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=1u l=31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l7 lab=vcp}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 lab=vctrl}
T {8.0 kohm with the oscillator's 2.7 pF input beside C3} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 800 30 0 1 {name=l10 lab=vss}
T {0.5 pF, with the oscillator's 1.0 pF local cap and input the third pole stays near 6 MHz} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l11 lab=vcp}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l12 lab=vss}
T {wire load, pump to filter} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C5 model=cparasitic C=100f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=vctrl}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l14 lab=vss}
T {wire load, filter to oscillator} 1140 45 0 0 0.15 0.15 {}
