* tutis analog macro
.include tutis_core.spice
.include tutis_comparator.spice
.include tutis_excitation.spice
.include tutis_bias.spice
.include tutis_clockguard.spice

.subckt tutis_analog vdda vssa vcm vdump vtp vtn vexc exc exc_b sense en clk rst exc_hi exc_b_hi cp cn fp fn cmp clk_lost
xcore vdda vssa vcm vdump vtp vtn sense out rst cp_g cn_g fp_g fn_g en iamp tutis_core
xcomparator vdda vssa out vcm clk en cmp icmp tutis_comparator
xexcitation vdda vssa vexc exc exc_hi exc_b exc_b_hi tutis_excitation
xbias vdda vssa en iamp icmp tutis_bias

* the guard gates the paths ahead of the drawn core, which keeps its ports
xguard vdda vssa en clk rst cp cn fp fn cp_g cn_g fp_g fn_g clk_lost tutis_clockguard

* the macro's own routes, from its extraction less its leaves' (make route-loads)
cw1 out vssa 10f
cw2 iamp vssa 6f
cw3 icmp vssa 73f
cw4 sense vssa 7f
cw5 exc vssa 51f
cw6 exc_b vssa 45f
cw7 cp_g vssa 54f
cw8 cn_g vssa 69f
cw9 fp_g vssa 70f
cw10 fn_g vssa 61f
.ends tutis_analog
