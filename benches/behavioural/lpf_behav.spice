* Behavioural stand-in of lpf, for integration only: ideal passives at the loop values

.subckt lpf_behav vcp vctrl vss
r1 vcp nzero 13k
c1 nzero vss 130p
c2 vcp vss 2.7p
r3 vcp vctrl 8k
c3 vctrl vss 0.5p
.ends lpf_behav
