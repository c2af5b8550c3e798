TUTIS model parameters: island charge noise at reset release with a differential pair of 4 pF and 4 pF

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vref_dump dump_src 0 0.6
rref_dump dump_src vdump 10
vref_tp tp_src 0 1.05
rref_tp tp_src vtp 10
vref_tn tn_src 0 0.15
rref_tn tn_src vtn 10

* reset, ca and cb 4 pf, with a probe of the island charge over cf
vr1 rs1 0 {vdd}
rr1 rs1 rst1 1k
vn1 vn1_src 0 dc 0.6 ac 1
rn1 vn1_src vcm1 100
xb1 vdda 0 en iamp1 icmp1 tutis_bias
xl1 icmp1 icmp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc1 vdda 0 vcm1 vdump vtp vtn sum1 out1 rst1 0 0 0 0 en iamp1 tutis_core
ca1 exca1 sum1 4p
cea1 exca1 0 20p
rea1 exca1 0 1k
cb1 excb1 sum1 4p
ceb1 excb1 0 20p
reb1 excb1 0 1k
cs1 sum1 0 20p
cl1 out1 0 30f
ea1 isl1a 0 sum1 0 NOISE_GAIN
eb1 isl1 isl1a out1 0 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(isl1) vn1 dec 20 1k 1g
setplot previous
wrdata model_pair_noise_reset.txt onoise_spectrum inoise_spectrum
.endc
.end
