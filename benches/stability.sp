tutis_integrator loop gain and noise, integrating and in reset

.include $ROOT/circuits/tutis_integrator.spice

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vcm vcm_src 0 0.6
rcm vcm_src vcm 100

* one bias block per amplifier, comparator output on a diode like the comparator's own mirror
xb1 vdda 0 en bias1 icmp1 tutis_bias
xl1 icmp1 icmp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb2 vdda 0 en bias2 icmp2 tutis_bias
xl2 icmp2 icmp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb3 vdda 0 en bias3 icmp3 tutis_bias
xl3 icmp3 icmp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb4 vdda 0 en bias4 icmp4 tutis_bias
xl4 icmp4 icmp4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb5 vdda 0 en bias5 icmp5 tutis_bias
xl5 icmp5 icmp5 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb6 vdda 0 en bias6 icmp6 tutis_bias
xl6 icmp6 icmp6 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbd1 vdda 0 en biasd1 icmpd1 tutis_bias
xld1 icmpd1 icmpd1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbd2 vdda 0 en biasd2 icmpd2 tutis_bias
xld2 icmpd2 icmpd2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbd3 vdda 0 en biasd3 icmpd3 tutis_bias
xld3 icmpd3 icmpd3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbd4 vdda 0 en biasd4 icmpd4 tutis_bias
xld4 icmpd4 icmpd4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* integrating, cx 0.5 pf, loop broken at the amplifier input
vr1 rs1 0 0
rr1 rs1 rst1 1k
xa1 vdda 0 vcm inn1 out1 bias1 en tutis_opamp
xf1 vdda 0 vcm sum1 out1 rst1 tutis_feedback
lh1 out1 sum1 1g
xd1 vdda 0 vcm sum1 dout1 biasd1 en tutis_opamp
lb1 sum1 inn1 1g
cb1 inj1 inn1 1
vi1 inj1 0 dc 0 ac 1
cx1 exc1 sum1 0.5p
ce1 exc1 0 20p
re1 exc1 ex1 2k
ve1 ex1 0 0
cs1 sum1 0 20.1p
cl1 out1 0 30f

* integrating, cx 4.4 pf, loop broken at the amplifier input
vr2 rs2 0 0
rr2 rs2 rst2 1k
xa2 vdda 0 vcm inn2 out2 bias2 en tutis_opamp
xf2 vdda 0 vcm sum2 out2 rst2 tutis_feedback
lh2 out2 sum2 1g
xd2 vdda 0 vcm sum2 dout2 biasd2 en tutis_opamp
lb2 sum2 inn2 1g
cb2 inj2 inn2 1
vi2 inj2 0 dc 0 ac 1
cx2 exc2 sum2 4.4p
ce2 exc2 0 20p
re2 exc2 ex2 2k
ve2 ex2 0 0
cs2 sum2 0 20.1p
cl2 out2 0 30f

* reset, cx 0.5 pf, loop broken at the amplifier input
vr3 rs3 0 {vdd}
rr3 rs3 rst3 1k
xa3 vdda 0 vcm inn3 out3 bias3 en tutis_opamp
xf3 vdda 0 vcm sum3 out3 rst3 tutis_feedback
xd3 vdda 0 vcm sum3 dout3 biasd3 en tutis_opamp
lb3 sum3 inn3 1g
cb3 inj3 inn3 1
vi3 inj3 0 dc 0 ac 1
cx3 exc3 sum3 0.5p
ce3 exc3 0 20p
re3 exc3 ex3 2k
ve3 ex3 0 0
cs3 sum3 0 20.1p
cl3 out3 0 30f

* reset, cx 4.4 pf, loop broken at the amplifier input
vr4 rs4 0 {vdd}
rr4 rs4 rst4 1k
xa4 vdda 0 vcm inn4 out4 bias4 en tutis_opamp
xf4 vdda 0 vcm sum4 out4 rst4 tutis_feedback
xd4 vdda 0 vcm sum4 dout4 biasd4 en tutis_opamp
lb4 sum4 inn4 1g
cb4 inj4 inn4 1
vi4 inj4 0 dc 0 ac 1
cx4 exc4 sum4 4.4p
ce4 exc4 0 20p
re4 exc4 ex4 2k
ve4 ex4 0 0
cs4 sum4 0 20.1p
cl4 out4 0 30f

* noise, reset, cx 2 pf
vr5 rs5 0 {vdd}
rr5 rs5 rst5 1k
vn5 vn_src5 0 dc 0.6 ac 1
rn5 vn_src5 vcm5 100
xi5 vdda 0 vcm5 sum5 out5 rst5 en bias5 tutis_integrator
cx5 exc5 sum5 2p
ce5 exc5 0 20p
re5 exc5 ex5 2k
ve5 ex5 0 0
cs5 sum5 0 20.1p
cl5 out5 0 30f

* noise, integrating, cx 2 pf
vr6 rs6 0 0
rr6 rs6 rst6 1k
vn6 vn_src6 0 dc 0.6 ac 1
rn6 vn_src6 vcm6 100
xi6 vdda 0 vcm6 sum6 out6 rst6 en bias6 tutis_integrator
cx6 exc6 sum6 2p
ce6 exc6 0 20p
re6 exc6 ex6 2k
ve6 ex6 0 0
cs6 sum6 0 20.1p
cl6 out6 0 30f
* hold the open integrator at vcm for the operating point only
lh6 out6 sum6 1g

* poly resistor noise check, 8 kohm on 1 pf gives kT/C
vrp rp_src 0 dc 0.6 ac 1
xrp rp rp_src 0 sky130_fd_pr__res_high_po_0p35 l=7.1
btemp celsius 0 v=temper
crp rp 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inn1 sum1 inn2 sum2 inn3 sum3 inn4 sum4 out5 out6 rp celsius
op
let celsius_op = v(celsius)
set celsius_value = "$&celsius_op"
echo "out_reset_v = $&v(out5)"
ac dec 40 10 1g
wrdata loop_int_0p5.txt v(inn1) v(sum1)
wrdata loop_int_4p4.txt v(inn2) v(sum2)
wrdata loop_rst_0p5.txt v(inn3) v(sum3)
wrdata loop_rst_4p4.txt v(inn4) v(sum4)

* sampled noise from 1 khz, below which the two halves cancel
* noise keeps its own vectors, which a node list would drop
save all
noise v(out5) vn5 dec 20 1k 1g
let noise_reset = onoise_total * 1e6
echo "noise_reset_uv = $&noise_reset"
noise v(out6) vn6 dec 20 1k 1g
let noise_int = onoise_total * 1e6
echo "noise_int_uv = $&noise_int"
* amplifier noise density at the input, integrating
noise v(out6) vn6 lin 1 100k 100k
let noise_density = inoise_spectrum * 1e9
echo "noise_in_nv = $&noise_density"
noise v(rp) vrp dec 20 1k 1g
let poly_ratio = onoise_total / sqrt(1.380649e-23 * (273.15 + $celsius_value) / 1e-12)
echo "poly_noise_ratio = $&poly_ratio"
.endc
.end
