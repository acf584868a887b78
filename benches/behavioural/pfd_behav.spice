* Behavioural stand-in of pfd, for integration only: tri-state detector of XSPICE flip-flops

.subckt pfd_behav vdd vss ref fdiv hold up upb dn dnb

* Sample the inputs at mid-supply
ain [ref fdiv hold] [refd fdivd holdd] sampler
.model sampler adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)

* Set on each edge unless hold is high, reset when both are set
ahold holdd data holdgate
.model holdgate d_inverter(rise_delay=20e-12 fall_delay=20e-12)
aup data refd null reset upd upbd flop
adn data fdivd null reset dnd dnbd flop
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0)
aand [upd dnd] reset resetgate
.model resetgate d_and(rise_delay=150e-12 fall_delay=20e-12)

* Drive CMOS levels
aout [upd upbd dnd dnbd] [up upb dn dnb] driver
.model driver dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends pfd_behav
