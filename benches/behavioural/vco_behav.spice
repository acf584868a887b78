* Behavioural stand-in of vco, for integration only: ideal tuning line, no tank

.subckt vco_behav vdd vss vbn settle vctrl band0 band1 band2 outp outn f0=3e9 v0=0.55 kvco=-200e6 swing=0.4

* Integrate frequency into phase, in cycles
bfreq vss phase i={time > 0 ? f0 + kvco*(v(vctrl) - v0) : 0}
cphase phase vss 1
rphase phase vss 1e12

* Control input as the ac run of vco_core reads it at typical, with the core's local 1.0 pF
rinput vctrl input 770
cinput input vss 1.7p
clocal vctrl vss 1.0p

* Drive the tank nodes about mid-supply
bp outp vss v={v(vdd)/2 + swing*sin(6.283185307*v(phase))}
bn outn vss v={v(vdd)/2 - swing*sin(6.283185307*v(phase))}
.ends vco_behav
