* Quadrature output divider

* CK from the master latch, DQS from the slave
.subckt outdiv vdd vss vbn clkp clkn ck dqs
xdivider vdd vss vbn clkp clkn ip in qp qn div2_quad
xconvert_ck vdd vss vbn ip in ck_cmos quad2cmos
xconvert_dqs vdd vss vbn qp qn dqs_cmos quad2cmos
xdrive_ck vdd vss ck_cmos ck outbuf
xdrive_dqs vdd vss dqs_cmos dqs outbuf
.ends outdiv
