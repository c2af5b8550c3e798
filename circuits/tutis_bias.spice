* tutis bias

.subckt tutis_bias vdda vssa en iamp icmp

* enable inverter
xmie enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n
xmne enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* beta multiplier
xmp1 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=12.75 l=2 ad=3.7 as=3.7 pd=26.1 ps=26.1 $ gm/id 14 at 2.5 ua
xmp2a nb pb ps ps sky130_fd_pr__pfet_01v8 w=12.75 l=2 ad=3.7 as=3.7 pd=26.1 ps=26.1 $ four units of mp1, well at source
xmp2b nb pb ps ps sky130_fd_pr__pfet_01v8 w=12.75 l=2 ad=3.7 as=3.7 pd=26.1 ps=26.1
xmp2c nb pb ps ps sky130_fd_pr__pfet_01v8 w=12.75 l=2 ad=3.7 as=3.7 pd=26.1 ps=26.1
xmp2d nb pb ps ps sky130_fd_pr__pfet_01v8 w=12.75 l=2 ad=3.7 as=3.7 pd=26.1 ps=26.1
xrs vdda ps vssa sky130_fd_pr__res_high_po_0p35 l=34.3 $ 35 kohm, 88 mv between the two vsg
xmn1 pb nb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ gm/id 10, long for matching
xmn2 nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ same as mn1

* outputs
xmoaa iamp nb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ four units of mn2, 10 ua
xmoab iamp nb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08
xmoac iamp nb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08
xmoad iamp nb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08
xmoca icmp nb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ four units of mn2, 10 ua
xmocb icmp nb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08
xmocc icmp nb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08
xmocd icmp nb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08

* power-down
xmpd pb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds pmos gates off
xmnd nb enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds nmos gates and outputs off

* start-up
xmsu1 su1 enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, three in series
xmsu2 su2 enb su1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsu3 sense enb su2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsd sense nb vssa vssa sky130_fd_pr__nfet_01v8 w=0.52 l=4 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ quarter of mn2, beats the pull-up above 15% of final current
xmsc sense enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamps sense low in power-down
xmst pb sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up device, pulls pb low, never across the two diodes
.ends tutis_bias
