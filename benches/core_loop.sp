tutis_core closed-loop response, integrating and in reset

.include $ROOT/circuits/tutis_core.spice
.include $ROOT/circuits/tutis_bias.spice

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* references
vcm vcm_src 0 0.6
rcm vcm_src vcm 10
ccm vcm 0 100n
vdump vdump_src 0 0.6
rdump vdump_src vdump 10
cdump vdump 0 100n
vtp vtp_src 0 1.05
rtp vtp_src vtp 10
ctp vtp 0 100n
vtn vtn_src 0 0.15
rtn vtn_src vtn 10
ctn vtn 0 100n
vlow low 0 0
vhigh high 0 {vdd}

* test signal on the excitation electrode through the switch resistance
vexc exc_src 0 dc 0 ac 1

* integrating, cx 0.5 pf, comparator load
xb1 vdda 0 en bias1 icmp1 tutis_bias
xl1 icmp1 icmp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc1 vdda 0 vcm vdump vtp vtn sum1 out1 low low low low low en bias1 tutis_core
lh1 out1 sum1 1g
re1 exc_src exc1 2k
ce1 exc1 0 20p
cx1 exc1 sum1 0.5p
cs1 sum1 0 20.1p
cl1 out1 0 30f

* integrating, cx 4.4 pf, heavy load to separate the unknowns
xb2 vdda 0 en bias2 icmp2 tutis_bias
xl2 icmp2 icmp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 vdda 0 vcm vdump vtp vtn sum2 out2 low low low low low en bias2 tutis_core
lh2 out2 sum2 1g
re2 exc_src exc2 2k
ce2 exc2 0 20p
cx2 exc2 sum2 4.4p
cs2 sum2 0 20.1p
cl2 out2 0 2p

* reset, cx 0.5 pf, comparator load
xb3 vdda 0 en bias3 icmp3 tutis_bias
xl3 icmp3 icmp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc3 vdda 0 vcm vdump vtp vtn sum3 out3 high low low low low en bias3 tutis_core
re3 exc_src exc3 2k
ce3 exc3 0 20p
cx3 exc3 sum3 0.5p
cs3 sum3 0 20.1p
cl3 out3 0 30f

* reset, cx 4.4 pf, heavy load to separate the unknowns
xb4 vdda 0 en bias4 icmp4 tutis_bias
xl4 icmp4 icmp4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc4 vdda 0 vcm vdump vtp vtn sum4 out4 high low low low low en bias4 tutis_core
re4 exc_src exc4 2k
ce4 exc4 0 20p
cx4 exc4 sum4 4.4p
cs4 sum4 0 20.1p
cl4 out4 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save exc1 sum1 out1 exc2 sum2 out2 exc3 sum3 out3 exc4 sum4 out4
ac dec 40 1k 1g
wrdata core_int.txt v(exc1) v(sum1) v(out1) v(exc2) v(sum2) v(out2)
wrdata core_rst.txt v(exc3) v(sum3) v(out3) v(exc4) v(sum4) v(out4)
.endc
.end
