.subckt tutis_opamp vdda vssa inp inn out ibias en


* bias
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30.8 l=2 nf=4 ad=8.932 as=8.932 pd=63.92 ps=63.92  $ ibias diode, gm/id 10
xmpt tail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=184.8 l=2 nf=24 ad=53.592 as=53.592 pd=383.52 ps=383.52  $ tail 60 uA, x6 of diode
xmpb1 vbn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30.8 l=2 nf=4 ad=8.932 as=8.932 pd=63.92 ps=63.92  $ 10 uA to sink diode
xmpb2 vbnc ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=15.4 l=2 nf=2 ad=4.466 as=4.466 pd=31.96 ps=31.96  $ 5 uA to cascode diode
xmpb3 vabn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=15.4 l=2 nf=2 ad=4.466 as=4.466 pd=31.96 ps=31.96  $ 5 uA to class-ab stack
xmnb vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=4 nf=1 ad=1.914 as=1.914 pd=13.88 ps=13.88  $ sink diode, 1/5 of mn1
xmnc vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ cascode gate 0.3 V above cascode vgs
xmnb1 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3.3 l=4 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ 5 uA from pmos cascode diode
xmnb2 vabp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3.3 l=4 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ 5 uA from class-ab stack
xmpc vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6.5 l=4 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ cascode gate 0.3 V below cascode vgs
xmnd1 xn xn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.98 l=0.5 nf=1 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ replica of mon, 1/10
xmnd2 vabn vabn xn vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ replica of mnf, 1/2
xmpd1 xp xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17.0 l=1 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16  $ replica of mop, 1/10
xmpd2 vabp vabp xp vdda sky130_fd_pr__pfet_01v8_lvt w=9.5 l=0.5 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58  $ replica of mpf, 1/2

* input pair
xmp1 fo inp tail tail sky130_fd_pr__pfet_01v8_lvt w=173.6 l=4 nf=14 ad=50.344 as=50.344 pd=355.32 ps=355.32  $ gm/id 10, stronger inversion narrows the gbw spread
xmp2 fd inn tail tail sky130_fd_pr__pfet_01v8_lvt w=173.6 l=4 nf=14 ad=50.344 as=50.344 pd=355.32 ps=355.32  $ gm/id 10, stronger inversion narrows the gbw spread

* folded cascode
xmn1 fd vbn vssa vssa sky130_fd_pr__nfet_01v8 w=33.0 l=4 nf=4 ad=9.57 as=9.57 pd=68.32 ps=68.32  $ sink 50 uA, gm/id 7, saturated at ss_hot
xmn2 fo vbn vssa vssa sky130_fd_pr__nfet_01v8 w=33.0 l=4 nf=4 ad=9.57 as=9.57 pd=68.32 ps=68.32  $ sink 50 uA, gm/id 7, saturated at ss_hot
xmn3 bd vbnc fd vssa sky130_fd_pr__nfet_01v8 w=10.5 l=1 nf=2 ad=3.045 as=3.045 pd=22.16 ps=22.16  $ cascode 20 uA, gm/id 14
xmn4 gn vbnc fo vssa sky130_fd_pr__nfet_01v8 w=10.5 l=1 nf=2 ad=3.045 as=3.045 pd=22.16 ps=22.16  $ cascode 20 uA, gm/id 14
xmp5 td ad vdda vdda sky130_fd_pr__pfet_01v8_lvt w=92.0 l=4 nf=8 ad=26.68 as=26.68 pd=188.64 ps=188.64  $ mirror, gm/id 9, saturated at ss_hot
xmp6 to ad vdda vdda sky130_fd_pr__pfet_01v8_lvt w=92.0 l=4 nf=8 ad=26.68 as=26.68 pd=188.64 ps=188.64  $ mirror, gm/id 9, saturated at ss_hot
xmp7 ad vbpc td vdda sky130_fd_pr__pfet_01v8_lvt w=68.0 l=1 nf=4 ad=19.72 as=19.72 pd=138.32 ps=138.32  $ cascode, gm/id 13
xmp8 gp vbpc to vdda sky130_fd_pr__pfet_01v8_lvt w=68.0 l=1 nf=4 ad=19.72 as=19.72 pd=138.32 ps=138.32  $ cascode, gm/id 13

* floating class-ab control
xmpf1 ad vabp bd vdda sky130_fd_pr__pfet_01v8_lvt w=19.0 l=0.5 nf=2 ad=5.51 as=5.51 pd=39.16 ps=39.16  $ replica of mpf2
xmnf1 ad vabn bd vssa sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ replica of mnf2
xmpf2 gp vabp gn vdda sky130_fd_pr__pfet_01v8_lvt w=19.0 l=0.5 nf=2 ad=5.51 as=5.51 pd=39.16 ps=39.16  $ 10 uA, gm/id 13
xmnf2 gp vabn gn vssa sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ 10 uA, gm/id 14

* output
xmop out gp sop vdda sky130_fd_pr__pfet_01v8_lvt w=170.0 l=1 nf=20 ad=49.3 as=49.3 pd=351.6 ps=351.6  $ 50 uA quiescent, gm/id 13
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
xcc1 out zp sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53  $ half of 3.06 pf, gbw 12 to 16 mhz
xrz1 zp gp vssa sky130_fd_pr__res_high_po_0p35 l=4.0  $ 4.9 kohm, zero on the output pole
xcc2 out zn sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53  $ half of 3.06 pf, gbw 12 to 16 mhz
xrz2 zn gn vssa sky130_fd_pr__res_high_po_0p35 l=4.0  $ 4.9 kohm, zero on the output pole
.ends tutis_opamp
