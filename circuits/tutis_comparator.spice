* tutis comparator

.subckt tutis_cmp_inv vdda vssa a y
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n, l=0.25 because a minimum-length pfet leaks 0.2 ua/um at ff 125 c
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends tutis_cmp_inv

.subckt tutis_cmp_nor2 vdda vssa a b y
xmpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.6 ps=5.6 $ stacked pair, six times n for the longer channel
xmpb y b mid vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.6 ps=5.6
xmna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tutis_cmp_nor2

.subckt tutis_cmp_sense vdda vssa a y
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=4.0 ps=4.0 $ strong p, trips near 0.8 v
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak n, stays off while the latch regenerates
.ends tutis_cmp_sense

.subckt tutis_cmp_nand2 vdda vssa a b y
xmpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter
xmpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmna y a mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, twice n
xmnb mid b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tutis_cmp_nand2

.subckt tutis_comparator vdda vssa inp inn clk en out icmp

* bias mirror
* lvt devices conduct at ff and 125 c with zero gate drive, so a standard-threshold switch cuts the mirror supply
xmsw vsw enb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 10 mv at 50 ua, long against leakage
xmb icmp icmp vsw vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 ua at 0.6 to 0.9 v
xmpd icmp en vsw vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror gates to their own source in power-down, never to vdda, which would leak through the lvt diode
xmt1a s1 icmp vsw vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units, 20 ua
xmt1b s1 icmp vsw vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2 s2 icmp vsw vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, 10 ua
xmt3 s3 icmp vsw vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, 10 ua

* first stage
xmi1a o1a inp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 20 um2, offset traded for a 1.5 ns stage
xmi1b o1b inn s1 s1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xr1a o1a vssa vssa sky130_fd_pr__res_high_po_0p35 l=39.2 $ 40 kohm, 0.4 v at 10 ua, the pair stays saturated at ff 125 c
xr1b o1b vssa vssa sky130_fd_pr__res_high_po_0p35 l=39.2

* second stage
xmi2a o2a o1a s2 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ light load on the first stage, well at vdda so that the body effect keeps it saturated at ff 125 c
xmi2b o2b o1b s2 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2a o2a vssa vssa sky130_fd_pr__res_high_po_0p35 l=79.4 $ 80 kohm, 0.4 v at 5 ua
xr2b o2b vssa vssa sky130_fd_pr__res_high_po_0p35 l=79.4

* third stage
xmi3a o3a o2a s3 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the second stage
xmi3b o3b o2b s3 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr3a o3a vssa vssa sky130_fd_pr__res_high_po_0p35 l=79.4 $ 80 kohm, latch inputs near 0.4 v
xr3b o3b vssa vssa sky130_fd_pr__res_high_po_0p35 l=79.4
xc3a o3a vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 ff, the 10 to 20 ns dominant pole that sets the noise bandwidth
xc3b o3b vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* clock gate, evaluation while ctl is low
* enb drives the top of the nor stack so that the running clock leaks nothing in power-down
xinve vdda vssa en enb tutis_cmp_inv
xnorc vdda vssa enb clk clkg tutis_cmp_nor2
xmcp ctl clkg vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.6 ps=5.6 $ three times, 15 ff of latch gates in 70 ps
xmcn ctl clkg vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* latch input equaliser
* o3a and o3b are shorted from the rising edge until the first two stages have settled on the new input,
* because the slow last node would otherwise carry a 100 mv overdrive or the latch kickback into the next decision
xrd ctl cd vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 80 kohm, with xcd released 8 ns after the edge at ff hot, 15 ns at ss cold
xcd cd vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff
xinvq vdda vssa cd cdb tutis_cmp_inv
xnande vdda vssa ctl cdb eqb tutis_cmp_nand2
xinvq2 vdda vssa eqb eq tutis_cmp_inv
xmeq o3a eq o3b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm against 80 kohm loads

* dynamic latch, pmos input
* three inverting stages, so o3b drives the d1 side
xmle te enb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off in power-down, twice the tail for the longer channel
xml0 t ctl te vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
xml1 d1 o3b t vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.4 um2, offset divided by the preamp gain
xml2 d2 o3a t vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml3 l1 l2 d1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
xml4 l2 l1 d2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml5 l1 l2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, regenerates below 0.6 v at ss cold
xml6 l2 l1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1 l1 ctl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset every node low
xmr2 l2 ctl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr3 d1 ctl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr4 d2 ctl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output latch, l2 sets when inp is above inn
* the latch drives two buffers rather than the stored state
xinv1 vdda vssa l1 l1b tutis_cmp_sense
xinv2 vdda vssa l2 l2b tutis_cmp_sense
xnandq vdda vssa l2b qb q tutis_cmp_nand2
xnandqb vdda vssa l1b q qb tutis_cmp_nand2
xinvo vdda vssa qb out tutis_cmp_inv
xinvd vdda vssa q qd tutis_cmp_inv
.ends tutis_comparator
