tutis_integrator output swing with a 4.4 pF sensor, both step directions

.include $ROOT/circuits/tutis_integrator.spice

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vcm vcm_src 0 0.6
rcm vcm_src vcm 10
ccm vcm 0 100n

* reset until 4 us, excitation steps at 5 us
vrst rst_src 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
rrst rst_src rst 1k
vup up_src 0 pwl(0 0 5u 0 5.001u 0.9)
vdown down_src 0 pwl(0 0.9 5u 0.9 5.001u 0)

* output falls
xb1 vdda 0 en bias1 icmp1 tutis_bias
xl1 icmp1 icmp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xi1 vdda 0 vcm sum1 out1 rst en bias1 tutis_integrator
re1 up_src exc1 2k
ce1 exc1 0 20p
cx1 exc1 sum1 4.4p
cs1 sum1 0 20.1p
cl1 out1 0 30f

* output rises
xb2 vdda 0 en bias2 icmp2 tutis_bias
xl2 icmp2 icmp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xi2 vdda 0 vcm sum2 out2 rst en bias2 tutis_integrator
re2 down_src exc2 2k
ce2 exc2 0 20p
cx2 exc2 sum2 4.4p
cs2 sum2 0 20.1p
cl2 out2 0 30f

.control
set num_threads=1
save out1 sum1 out2 sum2
tran 5n 8u
meas tran out1_before avg v(out1) from=4.5u to=4.9u
meas tran out1_after avg v(out1) from=7.5u to=7.9u
meas tran sum1_before avg v(sum1) from=4.5u to=4.9u
meas tran sum1_after avg v(sum1) from=7.5u to=7.9u
meas tran out2_before avg v(out2) from=4.5u to=4.9u
meas tran out2_after avg v(out2) from=7.5u to=7.9u
meas tran sum2_before avg v(sum2) from=4.5u to=4.9u
meas tran sum2_after avg v(sum2) from=7.5u to=7.9u
let swing_fall = out1_before - out1_after
let swing_rise = out2_after - out2_before
let gain_fall = 20 * log10(swing_fall / abs(sum1_after - sum1_before))
let gain_rise = 20 * log10(swing_rise / abs(sum2_after - sum2_before))
echo "swing_fall_v = $&swing_fall"
echo "swing_rise_v = $&swing_rise"
echo "out_low_v = $&out1_after"
echo "out_high_v = $&out2_after"
echo "gain_fall_db = $&gain_fall"
echo "gain_rise_db = $&gain_rise"
.endc
.end
