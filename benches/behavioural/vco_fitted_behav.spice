* Behavioural stand-in of vco, fitted per corner by benches/settle.py: tuning curve and control-input load, no tank

* The curve is a table of frequency in GHz at vctrl from 0.25 to 0.85 V in 20 mV steps, and the phase node
* counts oscillator cycles. The stand-in has no tail, so the tail's filter and its settle switch are absent.
.subckt vco_fitted_behav vdd vss vctrl phase fghz
+ rin=770 cin=1.7p
+ f00=3 f01=3 f02=3 f03=3 f04=3 f05=3 f06=3 f07=3
+ f08=3 f09=3 f10=3 f11=3 f12=3 f13=3 f14=3 f15=3
+ f16=3 f17=3 f18=3 f19=3 f20=3 f21=3 f22=3 f23=3
+ f24=3 f25=3 f26=3 f27=3 f28=3 f29=3 f30=3

* Tuning curve, extended beyond the table with its end slopes
bcurve fghz vss v={pwl(v(vctrl),
+ 0.25, f00, 0.27, f01, 0.29, f02, 0.31, f03, 0.33, f04, 0.35, f05,
+ 0.37, f06, 0.39, f07, 0.41, f08, 0.43, f09, 0.45, f10, 0.47, f11,
+ 0.49, f12, 0.51, f13, 0.53, f14, 0.55, f15, 0.57, f16, 0.59, f17,
+ 0.61, f18, 0.63, f19, 0.65, f20, 0.67, f21, 0.69, f22, 0.71, f23,
+ 0.73, f24, 0.75, f25, 0.77, f26, 0.79, f27, 0.81, f28, 0.83, f29,
+ 0.85, f30)
+ + (f01 - f00) / 0.02 * min(v(vctrl) - 0.25, 0) + (f30 - f29) / 0.02 * max(v(vctrl) - 0.85, 0)}

* Integrate frequency into phase from the first time step on
bphase vss phase i={time > 0 ? 1e9 * v(fghz) : 0}
cphase phase vss 1
rphase phase vss 1e12

* Control input as the corner's ac run reads it
rinput vctrl input {rin}
cinput input vss {cin}
.ends vco_fitted_behav
