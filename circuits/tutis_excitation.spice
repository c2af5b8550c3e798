* tutis excitation switches
* every p of the gates is 0.18 um long: at ff and 125 C a 0.15 um pfet_01v8 leaks
* 220 nA/um in power-down and a 0.18 um one 8 nA/um; 1.2 times the width keeps the drive

* two-input nor, minimum size
.subckt tutis_nor2 vdda vssa a b y
xmpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair, three times n at 0.15 um, widened for 0.18 um
xmpb y b mid vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tutis_nor2

.subckt tutis_inverter vdda vssa a y
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice n at 0.15 um, widened for 0.18 um, for equal edges
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends tutis_inverter

* gate buffer for the large switches
.subckt tutis_buffer_x4 vdda vssa a y
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the inverter, 10 um switch gates in 1 ns
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.0 ps=4.0
.ends tutis_buffer_x4

* one electrode, to vexc or vssa
.subckt tutis_electrode vdda vssa vexc exc exc_hi
* break-before-make phases
xinv1 vdda vssa exc_hi exc_lo tutis_inverter
xnorh vdda vssa exc_lo lo_fb hi_on tutis_nor2
xnorl vdda vssa exc_hi hi_fb lo_on tutis_nor2
xdh1 vdda vssa hi_on hi_d1 tutis_inverter
xdh2 vdda vssa hi_d1 hi_fb tutis_inverter
xdl1 vdda vssa lo_on lo_d1 tutis_inverter
xdl2 vdda vssa lo_d1 lo_fb tutis_inverter

* gate drive, the p switch is on when its gate is low
xbufh vdda vssa hi_on pgate tutis_buffer_x4
xbufl1 vdda vssa lo_on lo_d2 tutis_inverter
xbufl vdda vssa lo_d2 ngate tutis_buffer_x4

* switch to vexc in its own n-well at vexc
xmph exc pgate vexc vexc sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ four of these, 17.7 kohm um at ss cold with 0.9 V of drive, 0.9 kohm
xmph2 exc pgate vexc vexc sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmph3 exc pgate vexc vexc sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmph4 exc pgate vexc vexc sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* switch to ground
xmnl exc ngate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full gate drive, a few hundred ohms

.ends tutis_electrode

* exc and exc_b, each with its own break-before-make pair and switches
.subckt tutis_excitation vdda vssa vexc exc exc_hi exc_b exc_b_hi
xa vdda vssa vexc exc exc_hi tutis_electrode
xb vdda vssa vexc exc_b exc_b_hi tutis_electrode
.ends tutis_excitation
