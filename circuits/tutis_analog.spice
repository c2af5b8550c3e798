* tutis analog macro
.include tutis_core.spice
.include tutis_comparator.spice
.include tutis_excitation.spice
.include tutis_bias.spice

.subckt tutis_analog vdda vssa vcm vdump vtp vtn vexc exc sense en clk rst exc_hi cp cn fp fn cmp
xcore vdda vssa vcm vdump vtp vtn sense out rst cp cn fp fn en iamp tutis_core
xcomparator vdda vssa out vcm clk en cmp icmp tutis_comparator
xexcitation vdda vssa vexc exc exc_hi tutis_excitation
xbias vdda vssa en iamp icmp tutis_bias

* wire loads
cw1 out vssa 25f
cw2 iamp vssa 20f
cw3 icmp vssa 20f
cw4 sense vssa 30f
cw5 exc vssa 30f
.ends tutis_analog
