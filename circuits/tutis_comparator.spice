* tutis comparator

.subckt tutis_cmp_inv vdda vssa a y
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends tutis_cmp_inv

.subckt tutis_cmp_nor2 vdda vssa a b y
xmpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.0 ps=4.0 $ stacked pair, four times n
xmpb y b mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.0 ps=4.0
xmna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw1 mid vssa 0.5f
.ends tutis_cmp_nor2

.subckt tutis_cmp_sense vdda vssa a y
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.0 ps=4.0 $ strong p, trips near 1 v
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak n, stays off while the latch regenerates
.ends tutis_cmp_sense

.subckt tutis_cmp_nand2 vdda vssa a b y
xmpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter
xmpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmna y a mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, twice n
xmnb mid b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw1 mid vssa 0.5f
.ends tutis_cmp_nand2

.subckt tutis_comparator vdda vssa inp inn clk en out icmp

* bias mirror
* lvt devices conduct at ff and 125 c with zero gate drive, so a standard-threshold switch cuts the mirror supply
xmsw vsw enb vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 10 mv at 50 ua
xmb icmp icmp vsw vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 ua at 0.6 to 0.9 v
xmpd icmp en vsw vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror gates to their own source in power-down, never to vdda, which would leak through the lvt diode
xmt1a s1 icmp vsw vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units, 20 ua
xmt1b s1 icmp vsw vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2a s2 icmp vsw vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units, 20 ua
xmt2b s2 icmp vsw vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first stage
xmi1p o1a inp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=280 l=1 nf=14 ad=43.4 as=46.4 pd=313 ps=335 $ 280 um2 for 0.9 mv sigma, well at source
xmi1n o1b inn s1 s1 sky130_fd_pr__pfet_01v8_lvt w=280 l=1 nf=14 ad=43.4 as=46.4 pd=313 ps=335
xr1a o1a vssa vssa sky130_fd_pr__res_high_po_0p35 l=34.2 $ 35 kohm, 0.35 v at 10 ua
xr1b o1b vssa vssa sky130_fd_pr__res_high_po_0p35 l=34.2

* second stage
xmi2a o2a o1a s2 s2 sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=5.8 as=5.8 pd=42 ps=42 $ 30 um2, offset under a third of the first stage's
xmi2b o2b o1b s2 s2 sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=5.8 as=5.8 pd=42 ps=42
xr2a o2a vssa vssa sky130_fd_pr__res_high_po_0p35 l=34.2 $ 35 kohm, latch inputs near 0.35 v
xr2b o2b vssa vssa sky130_fd_pr__res_high_po_0p35 l=34.2

* clock gate, evaluation while ctl is low
* enb drives the top of the nor stack so that the running clock leaks nothing in power-down
xinve vdda vssa en enb tutis_cmp_inv
xnorc vdda vssa enb clk clkg tutis_cmp_nor2
xmcp ctl clkg vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.6 ps=5.6 $ three times, 15 ff of latch gates in 70 ps
xmcn ctl clkg vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* dynamic latch, pmos input
xml0 t ctl vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
xml1 d1 o2a t vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.4 um2, offset divided by the preamp gain
xml2 d2 o2b t vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* wire loads
cw0 vsw vssa 5f
cw1 s1 vssa 10f
cw2 s2 vssa 5f
cw3 o1a vssa 10f
cw4 o1b vssa 10f
cw5 o2a vssa 5f
cw6 o2b vssa 5f
cw7 enb vssa 1f
cw8 clkg vssa 2f
cw9 ctl vssa 5f
cw10 t vssa 2f
cw11 d1 vssa 1f
cw12 d2 vssa 1f
cw13 l1 vssa 2f
cw14 l2 vssa 2f
cw15 q vssa 2f
cw16 qb vssa 2f
cw17 qd vssa 1f
cw18 l1b vssa 1f
cw19 l2b vssa 1f
.ends tutis_comparator
