* lpf subcircuit as make netlist writes it, for the filter reader
.subckt lpf vcp vctrl vss
*.PININFO vcp:B vctrl:B vss:B
XR1 vcp nzero vss rppd w=1u l=50.5u m=1 b=0
XC1 nzero vss cap_cmim w=30u l=30u m=96
XC2 vcp vss cap_cmim w=42.4u l=42.4u m=1
XR3 vcp vctrl vss rppd w=1u l=31u m=1 b=0
XC3 vctrl vss cap_cmim w=31.6u l=31.6u m=1
XC4 vcp vss cparasitic C=50f
XC5 vctrl vss cparasitic C=100f
.ends
