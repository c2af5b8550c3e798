* tutis clock guard

.subckt tutis_guard_inverter vdda vssa a y
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ l=0.25 because a minimum-length pfet leaks 0.2 ua/um at ff 125 c
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends tutis_guard_inverter

.subckt tutis_guard_nand2 vdda vssa a b y
xmpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter
xmpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmna y a mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, speed does not matter
xmnb mid b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tutis_guard_nand2

.subckt tutis_guard_nand3 vdda vssa a b c y
xmpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter
xmpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpc y c vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmna y a mid1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnb mid1 b mid2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnc mid2 c vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tutis_guard_nand3

* one timer, charged through the poly while a is low and held empty while a is high
* the poly's current flows on through the clearing device while a is high, so that the poly's nodes
* hardly move at an edge, which costs whole conversions fewer time steps than switching the poly
.subckt tutis_guard_timer vdda vssa en_b a ramp sensed
xmfeed feed en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cuts the current in power-down, 1% of the resistor when on
xr1 feed r1 vssa sky130_fd_pr__res_high_po_0p35 l=100
xr2 r1 r2 vssa sky130_fd_pr__res_high_po_0p35 l=100
xr3 r2 r3 vssa sky130_fd_pr__res_high_po_0p35 l=100
xr4 r3 r4 vssa sky130_fd_pr__res_high_po_0p35 l=100
xr5 r4 r5 vssa sky130_fd_pr__res_high_po_0p35 l=100
xr6 r5 r6 vssa sky130_fd_pr__res_high_po_0p35 l=100
xr7 r6 r7 vssa sky130_fd_pr__res_high_po_0p35 l=100
xr8 r7 ramp vssa sky130_fd_pr__res_high_po_0p35 l=100
xcramp ramp vssa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pf, with 800 kohm and the drawn wiring a trip 125 ns after the edge at tt, centred in 80 to 200 ns over the corners
xmclear ramp a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the capacitor within the clock's edge, and from vdda within 2 ns

* threshold, with a weak pull-up once tripped
xmsense_p sensed ramp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the weak long pfet sets the threshold near 0.35 vdda, where the trip spreads least over the corners
xmsense_n sensed ramp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, so that both devices conduct at the threshold even at ss_cold and the output follows the ramp
xmlatch ramp sensed vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak against the clearing device
.ends tutis_guard_timer

* one charge-path line, passed by a transmission gate and pulled low while tripped
.subckt tutis_guard_gate vdda vssa ok lost a y
xmn a ok y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a few ff of load
xmp a lost y vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ no path to vdda, so minimum length
xmd y lost vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends tutis_guard_gate

.subckt tutis_clockguard vdda vssa en clk rst cp cn fp fn cp_g cn_g fp_g fn_g clk_lost
* enable
xenable vdda vssa en en_b tutis_guard_inverter

* clock phases, both high in power-down
xclock_high vdda vssa clk en clock_high_b tutis_guard_nand2
xclock_low vdda vssa clock_high_b en clock_low_b tutis_guard_nand2

* one timer for each level of a stopped clock
xtimer_high vdda vssa en_b clock_high_b ramp_high sensed_high tutis_guard_timer
xtimer_low vdda vssa en_b clock_low_b ramp_low sensed_low tutis_guard_timer
xlost vdda vssa sensed_high sensed_low lost tutis_guard_nand2
xok vdda vssa lost ok tutis_guard_inverter

* charge-path lines
xgate_cp vdda vssa ok lost cp cp_g tutis_guard_gate
xgate_cn vdda vssa ok lost cn cn_g tutis_guard_gate
xgate_fp vdda vssa ok lost fp fp_g tutis_guard_gate
xgate_fn vdda vssa ok lost fn fn_g tutis_guard_gate

* flag, set by a trip and cleared by rst once the clock runs
xclear vdda vssa rst ok clear_b tutis_guard_nand2
xflag vdda vssa ok held_b clk_lost tutis_guard_nand2
xheld vdda vssa clk_lost clear_b en held_b tutis_guard_nand3

.ends tutis_clockguard
