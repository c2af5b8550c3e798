.subckt tutis_opamp vdda vssa inp inn out ibias en


* bias
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30.8 l=2 nf=4 ad=8.932 as=8.932 pd=63.92 ps=63.92  $ ibias diode, gm/id 10
xmpt tail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=369.6 l=2 nf=48 ad=107.184 as=107.184 pd=767.04 ps=767.04  $ tail 120 uA, x12 of the diode
xmpb1 vbn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30.8 l=2 nf=4 ad=8.932 as=8.932 pd=63.92 ps=63.92  $ 10 uA to the sink diode
xmpb2 vbnc ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=15.4 l=2 nf=2 ad=4.466 as=4.466 pd=31.96 ps=31.96  $ 5 uA to cascode diode
xmpb3 vabn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=15.4 l=2 nf=2 ad=4.466 as=4.466 pd=31.96 ps=31.96  $ 5 uA to class-ab stack
xmnb vbn vbn snb vssa sky130_fd_pr__nfet_01v8 w=20.8 l=4 nf=1 ad=6.032 as=6.032 pd=42.18 ps=42.18  $ sink diode, 1/10 of mn1
xrnb snb vssa vssa sky130_fd_pr__res_high_po_0p35 l=17.9  $ 10 times the sink resistor, so the mirror ratio holds
xmnc vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=4.67 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ folding nodes at 0.37 V, clear of the sink resistor drop
xmnb1 vbpc vbn snb1 vssa sky130_fd_pr__nfet_01v8 w=10.4 l=4 nf=1 ad=3.016 as=3.016 pd=21.38 ps=21.38  $ 5 uA from the pmos cascode diode, 1/20 of mn1
xrnb1 snb1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=36.8  $ 20 times the sink resistor
xmnb2 vabp vbn snb2 vssa sky130_fd_pr__nfet_01v8 w=10.4 l=4 nf=1 ad=3.016 as=3.016 pd=21.38 ps=21.38  $ 5 uA from the class-ab stack, 1/20 of mn1
xrnb2 snb2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=36.8  $ 20 times the sink resistor
xmpc vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6.5 l=4 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ cascode gate 0.3 V below cascode vgs
xmnd1 xn xn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.98 l=0.5 nf=1 ad=0.2842 as=0.2842 pd=2.54 ps=2.54  $ replica of mon, 1/10
xmnd2 vabn vabn xn vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ replica of mnf, about 1/4
xmpd1 xp xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8.5 l=1 nf=2 ad=2.465 as=2.465 pd=18.16 ps=18.16  $ replica of mop, 1/10
xmpd2 vabp vabp xp vdda sky130_fd_pr__pfet_01v8_lvt w=9.5 l=0.5 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58  $ replica of mpf, about 1/4

* input pair
xmp1 fo inp tail tail sky130_fd_pr__pfet_01v8_lvt w=316.8 l=1.1 nf=16 ad=91.872 as=91.872 pd=642.88 ps=642.88  $ 60 uA, gm/id 14, sets the noise
xmp2 fd inn tail tail sky130_fd_pr__pfet_01v8_lvt w=316.8 l=1.1 nf=16 ad=91.872 as=91.872 pd=642.88 ps=642.88  $ 60 uA, gm/id 14, sets the noise

* folded cascode
xmn1 fd vbn sn1 vssa sky130_fd_pr__nfet_01v8 w=208 l=4 nf=8 ad=60.32 as=60.32 pd=420.64 ps=420.64  $ sink 100 uA, gm/id 14 so that the resistor sets its noise
xmn2 fo vbn sn2 vssa sky130_fd_pr__nfet_01v8 w=208 l=4 nf=8 ad=60.32 as=60.32 pd=420.64 ps=420.64  $ sink 100 uA, gm/id 14 so that the resistor sets its noise

* sink source resistors, 1.87 kohm each as sixteen 29.9 kohm strips, because one short strip left 9 mV of offset
xrn1_1 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_1 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_2 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_2 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_3 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_3 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_4 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_4 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_5 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_5 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_6 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_6 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_7 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_7 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_8 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_8 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_9 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_9 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_10 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_10 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_11 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_11 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_12 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_12 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_13 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_13 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_14 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_14 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_15 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_15 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn1_16 sn1 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1
xrn2_16 sn2 vssa vssa sky130_fd_pr__res_high_po_0p35 l=29.1

xmn3 bd vbnc fd vssa sky130_fd_pr__nfet_01v8 w=100 l=1 nf=2 ad=29 as=29 pd=201.16 ps=201.16  $ cascode 40 uA, wide to keep the sinks saturated while slewing
xmn4 gn vbnc fo vssa sky130_fd_pr__nfet_01v8 w=100 l=1 nf=2 ad=29 as=29 pd=201.16 ps=201.16  $ cascode 40 uA, wide to keep the sinks saturated while slewing
xmp5 td ad vdda vdda sky130_fd_pr__pfet_01v8_lvt w=184 l=2 nf=8 ad=53.36 as=53.36 pd=372.64 ps=372.64  $ mirror 40 uA, gm/id 12, fits under mop at 1.62 V
xmp6 to ad vdda vdda sky130_fd_pr__pfet_01v8_lvt w=184 l=2 nf=8 ad=53.36 as=53.36 pd=372.64 ps=372.64  $ mirror 40 uA, gm/id 12, fits under mop at 1.62 V
xmp7 ad vbpc td vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=4 ad=58 as=58 pd=402.32 ps=402.32  $ cascode 40 uA, gm/id 15
xmp8 gp vbpc to vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=4 ad=58 as=58 pd=402.32 ps=402.32  $ cascode 40 uA, gm/id 15

* floating class-ab control
xmpf1 ad vabp bd vdda sky130_fd_pr__pfet_01v8_lvt w=34 l=0.5 nf=2 ad=9.86 as=9.86 pd=69.16 ps=69.16  $ replica of mpf2
xmnf1 ad vabn bd vssa sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ replica of mnf2
xmpf2 gp vabp gn vdda sky130_fd_pr__pfet_01v8_lvt w=34 l=0.5 nf=2 ad=9.86 as=9.86 pd=69.16 ps=69.16  $ 20 uA, gm/id 14
xmnf2 gp vabn gn vssa sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ 20 uA, gm/id 13

* output
xmop out gp sop vdda sky130_fd_pr__pfet_01v8_lvt w=85 l=1 nf=20 ad=24.65 as=24.65 pd=181.6 ps=181.6  $ 50 uA quiescent, gm/id 11
xmon out gn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=9.8 l=0.5 nf=4 ad=2.842 as=2.842 pd=21.92 ps=21.92  $ 50 uA quiescent, gm/id 13

* power-down
xmcut sop enb vdda vdda sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64  $ standard-vt cut-off in the mop source, stacks the leakage
xmie enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable inverter
xmine enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ enable inverter
xmu_ibias ibias en vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up when off
xmu_vbpc vbpc en vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up when off
xmu_vabp vabp en vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up when off
xmu_xp xp en vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up when off
xmu_ad ad en vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up when off
xmu_gp gp en vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up when off
xmd_vbn vbn enb vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-down when off
xmd_vbnc vbnc enb vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-down when off
xmd_vabn vabn enb vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-down when off
xmd_xn xn enb vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-down when off
xmu_gn gn en vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls mon on and the output low when off, so that mpf2 sees no drain bias

* miller compensation, split between the two output gates
xcc1 out zp sky130_fd_pr__cap_mim_m3_1 w=45.5 l=45.5  $ half of 8.4 pf, slew rate 5 v/us at fast and cold with 1.62 v
xrz1 zp gp vssa sky130_fd_pr__res_high_po_0p35 l=3  $ 3.9 kohm, zero at 11.5 mhz for phase lead
xcc2 out zn sky130_fd_pr__cap_mim_m3_1 w=45.5 l=45.5  $ half of 8.4 pf, slew rate 5 v/us at fast and cold with 1.62 v
xrz2 zn gn vssa sky130_fd_pr__res_high_po_0p35 l=3  $ 3.9 kohm, zero at 11.5 mhz for phase lead
.ends tutis_opamp
