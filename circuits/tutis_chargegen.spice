* tutis charge generator

* one 200 kohm unit, 0.35 um res_high_po
.subckt tutis_resistor_octet a b vssa
xr1 a n1 vssa sky130_fd_pr__res_high_po_0p35 l=200
xr2 n1 n2 vssa sky130_fd_pr__res_high_po_0p35 l=200
xr3 n2 n3 vssa sky130_fd_pr__res_high_po_0p35 l=200
xr4 n3 n4 vssa sky130_fd_pr__res_high_po_0p35 l=200
xr5 n4 n5 vssa sky130_fd_pr__res_high_po_0p35 l=200
xr6 n5 n6 vssa sky130_fd_pr__res_high_po_0p35 l=200
xr7 n6 n7 vssa sky130_fd_pr__res_high_po_0p35 l=200
xr8 n7 b vssa sky130_fd_pr__res_high_po_0p35 l=200
.ends tutis_resistor_octet

* 1.6 Mohm coarse path
.subckt tutis_coarse_path a b vssa
x1 a b vssa tutis_resistor_octet
.ends tutis_coarse_path

* 25.6 Mohm fine path, sixteen octets of the same unit
.subckt tutis_fine_path a b vssa
x1 a n1 vssa tutis_resistor_octet
x2 n1 n2 vssa tutis_resistor_octet
x3 n2 n3 vssa tutis_resistor_octet
x4 n3 n4 vssa tutis_resistor_octet
x5 n4 n5 vssa tutis_resistor_octet
x6 n5 n6 vssa tutis_resistor_octet
x7 n6 n7 vssa tutis_resistor_octet
x8 n7 n8 vssa tutis_resistor_octet
x9 n8 n9 vssa tutis_resistor_octet
x10 n9 n10 vssa tutis_resistor_octet
x11 n10 n11 vssa tutis_resistor_octet
x12 n11 n12 vssa tutis_resistor_octet
x13 n12 n13 vssa tutis_resistor_octet
x14 n13 n14 vssa tutis_resistor_octet
x15 n14 n15 vssa tutis_resistor_octet
x16 n15 b vssa tutis_resistor_octet
.ends tutis_fine_path

* steering pair, the path end goes to sum when ctl is high, else to dump
* connect and release are mirror images: sum closes before dump opens, and dump
* closes before sum opens, so each gate moves while the same switch holds the path
* end and its channel and overlap charge return to the side they came from
* every driver p is 0.18 um long: at ff and 125 C a 0.15 um pfet_01v8 leaks 220 nA/um
* and a 0.18 um one 8 nA/um; 1.2 times the width keeps the drive
.subckt tutis_steer_switch vdda vssa path sum dump ctl
* input
xmin ctlb ctl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmip ctlb ctl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice n at 0.15 um, widened for 0.18 um, for equal edges

* overlapping phases, gs = nand(ctlb, dfb) and gd = nand(ctl, sfb)
xmsa1 gs ctlb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the inverter p
xmsa2 gs dfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa3 gs ctlb sa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, twice the inverter n
xmsa4 sa dfb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmda1 gd ctl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmda2 gd sfb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmda3 gd ctl da vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmda4 da sfb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* p gates, one inverter behind each n gate in both pairs
xmgsn gsb gs vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the delayed copies, about 110 fF of trunk
xmgsp gsb gs vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgdn gdb gd vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmgdp gdb gd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed copies that hold the overlap
xmfsn sfb gsb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the inverter, the phase drives about 140 fF of trunk in the drawn core
xmfsp sfb gsb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfdn dfb gdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmfdp dfb gdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* to the summing node
xmsn path gs sum vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 3.8 kohm um at ss cold, 4.6 kohm is 0.3% of rc
xmsp path gsb sum vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ off at vcm with its body at vdda, adds only overlap charge

* to the dump node
xmdumpn path gd dump vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the summing pair, so that the two charges match
xmdumpp path gdb dump vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tutis_steer_switch

.subckt tutis_chargegen vdda vssa vtp vtn vdump sum cp cn fp fn
* coarse from each tap
xrcp vtp ecp vssa tutis_coarse_path
xrcn vtn ecn vssa tutis_coarse_path

* fine from each tap
xrfp vtp efp vssa tutis_fine_path
xrfn vtn efn vssa tutis_fine_path

* steering
xscp vdda vssa ecp sum vdump cp tutis_steer_switch
xscn vdda vssa ecn sum vdump cn tutis_steer_switch
xsfp vdda vssa efp sum vdump fp tutis_steer_switch
xsfn vdda vssa efn sum vdump fn tutis_steer_switch
.ends tutis_chargegen
