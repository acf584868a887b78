* The cells of bench core_tuning
* vco_core, with its tail and bias left out; the comment below names one and defines nothing
* .subckt vco_tail vdd vss vbn settle vtail
.SUBCKT sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ENDS sg13g2_inv_1

.subckt VCO_CORE vdd vss vtail vctrl band0 band1 band2 outp outn
x1 band0b band0 vdd vss sg13g2_inv_1
xbias vdd vss vss vbn vbp bias_cgm
.ends
