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
cw1 mid vssa 0.5f
.ends tutis_guard_nand2

.subckt tutis_guard_nand3 vdda vssa a b c y
xmpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter
xmpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpc y c vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmna y a mid1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnb mid1 b mid2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnc mid2 c vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw1 mid1 vssa 0.5f
cw2 mid2 vssa 0.5f
.ends tutis_guard_nand3

* slow inverter, its falling edge sets the width of a discharge pulse
.subckt tutis_guard_delay vdda vssa a y
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ recovers within a clock phase
xmn y a tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the resistor sets the current
xr tail vssa vssa sky130_fd_pr__res_high_po_0p35 l=150 $ 150 kohm with the gate capacitor, pulses of 4.7 ns (ff_hot) to 7.7 ns (ss_cold)
xmc vssa y vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 35 ff
.ends tutis_guard_delay

* one charge-path line, passed by a transmission gate and pulled low while tripped
.subckt tutis_guard_gate vdda vssa ok lost a y
xmn a ok y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a few ff of load
xmp a lost y vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ no path to vdda, so minimum length
xmd y lost vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends tutis_guard_gate

.subckt tutis_clockguard vdda vssa en clk rst cp cn fp fn cp_g cn_g fp_g fn_g clk_lost
* enable
xenable vdda vssa en en_b tutis_guard_inverter

* clock phases, held in power-down
xclock vdda vssa clk en clock_b tutis_guard_nand2
xbuffer vdda vssa clock_b clock tutis_guard_inverter
xdelay_b vdda vssa clock delayed_b tutis_guard_delay
xdelay vdda vssa clock_b delayed tutis_guard_delay

* discharge pulse after each edge
xmrise_a ramp clock rise vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 500 ohm stack, empties the capacitor from vdda within one pulse
xmrise_b rise delayed_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfall_a ramp clock_b fall vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the rising edge
xmfall_b fall delayed vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timing capacitor and its charging resistor
xmfeed feed en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cuts the current in power-down, 3% of the resistor when on
xr1 feed r1 vssa sky130_fd_pr__res_high_po_0p35 l=200
xr2 r1 r2 vssa sky130_fd_pr__res_high_po_0p35 l=200
xr3 r2 r3 vssa sky130_fd_pr__res_high_po_0p35 l=200
xr4 r3 ramp vssa sky130_fd_pr__res_high_po_0p35 l=200
xcramp ramp vssa sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 $ 0.55 pf, about 290 ns to the inverter threshold with 800 kohm
xmclear ramp en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the capacitor empty in power-down

* threshold, with a weak pull-up once tripped
xsense vdda vssa ramp ok tutis_guard_inverter
xlost vdda vssa ok lost tutis_guard_inverter
xmlatch ramp ok vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak against the discharge stack

* charge-path lines
xgate_cp vdda vssa ok lost cp cp_g tutis_guard_gate
xgate_cn vdda vssa ok lost cn cn_g tutis_guard_gate
xgate_fp vdda vssa ok lost fp fp_g tutis_guard_gate
xgate_fn vdda vssa ok lost fn fn_g tutis_guard_gate

* flag, set by a trip and cleared by rst once the clock runs
xclear vdda vssa rst ok clear_b tutis_guard_nand2
xflag vdda vssa ok held_b clk_lost tutis_guard_nand2
xheld vdda vssa clk_lost clear_b en held_b tutis_guard_nand3

* wire loads
cw1 en_b vssa 2f
cw2 clock_b vssa 2f
cw3 clock vssa 2f
cw4 delayed_b vssa 1f
cw5 delayed vssa 1f
cw6 rise vssa 0.5f
cw7 fall vssa 0.5f
cw8 feed vssa 1f
cw9 ramp vssa 3f
cw10 ok vssa 4f
cw11 lost vssa 4f
cw12 clear_b vssa 1f
cw13 held_b vssa 1f
cw14 clk_lost vssa 2f
.ends tutis_clockguard
