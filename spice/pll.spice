* pll: taffrail-spread top level

.subckt pll vdd vss refin pd rst_n spread_en preset_en sel0 sel1 sel2 band0 band1 band2
+ icp0 icp1 icp2 icp3 icp4 settle ck dqs

* bias
xbias vdd vss pd vbn vbp bias_cgm
xicpref vdd vss pd vtap iref icp_ref

* detector and pump
xrefbuf vdd vss refin ref refbuf
* The preset's enable holds the detector in reset, so the pump idles while a tap holds the filter
xpfd vdd vss ref fdiv preset_en up upb dn dnb pfd
* The varactors' well is on vctrl, so frequency falls as vctrl rises and the detector's up
* drives the pump's sink
xcp vdd vss pd dn dnb up upb icp0 icp1 icp2 icp3 icp4 iref vcp cp

* filter and preset
xlpf vcp vctrl vss lpf
xpreset vdd vss preset_en sel0 sel1 sel2 vcp vtap preset

* oscillator and dividers
xvco vdd vss vbn settle vctrl band0 band1 band2 outp outn vco
xmmd vdd vss vbn outp outn p0 p1 p2 p3 fdiv mmd
xoutdiv vdd vss vbn outp outn ck dqs outdiv
xmod vdd vss fdiv rst_n spread_en p0 p1 p2 p3 spread_mod_cosim

* Estimated wire loads. The tank runs out to both dividers, about 150 um a side, add 8 fF to each
* tank node beyond the core's own estimate.
xwire_outp outp vss cparasitic c=8f
xwire_outn outn vss cparasitic c=8f
xwire_ref ref vss cparasitic c=15f
xwire_preset_en preset_en vss cparasitic c=15f
xwire_fdiv fdiv vss cparasitic c=25f
xwire_up up vss cparasitic c=4f
xwire_upb upb vss cparasitic c=4f
xwire_dn dn vss cparasitic c=4f
xwire_dnb dnb vss cparasitic c=4f
xwire_vctrl vctrl vss cparasitic c=10f
xwire_vbn vbn vss cparasitic c=30f
xwire_vbp vbp vss cparasitic c=15f
xwire_iref iref vss cparasitic c=10f
xwire_p0 p0 vss cparasitic c=10f
xwire_p1 p1 vss cparasitic c=10f
xwire_p2 p2 vss cparasitic c=10f
xwire_p3 p3 vss cparasitic c=10f
.ends pll
