tutis_opamp open-loop gain with the integrator load

.include $ROOT/circuits/tutis_integrator.spice

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* one bias block per amplifier, comparator output on a diode like the comparator's own mirror
xb1 vdda 0 en ibias1 icmp1 tutis_bias
xl1 icmp1 icmp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb2 vdda 0 en ibias2 icmp2 tutis_bias
xl2 icmp2 icmp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb3 vdda 0 en ibias3 icmp3 tutis_bias
xl3 icmp3 icmp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output at vcm
vp1 p1 0 dc 0.6 ac 1
rp1 p1 inp1 1k
xa1 vdda 0 inp1 inn1 out1 ibias1 en tutis_opamp
lf1 out1 inn1 1g
cg1 inn1 0 1
cf1 out1 ld1 9.9p
cs1 ld1 0 22.5p
rl1 ld1 0 1g
cc1 out1 0 30f

* output at vcm + 0.45 V
vp2 p2 0 dc 0.6 ac 1
rp2 p2 inp2 1k
xa2 vdda 0 inp2 inn2 out2 ibias2 en tutis_opamp
vs2 out2 sh2 dc 0.45
lf2 sh2 inn2 1g
cg2 inn2 0 1
cf2 out2 ld2 9.9p
cs2 ld2 0 22.5p
rl2 ld2 0 1g
cc2 out2 0 30f

* output at vcm - 0.45 V
vp3 p3 0 dc 0.6 ac 1
rp3 p3 inp3 1k
xa3 vdda 0 inp3 inn3 out3 ibias3 en tutis_opamp
vs3 out3 sh3 dc -0.45
lf3 sh3 inn3 1g
cg3 inn3 0 1
cf3 out3 ld3 9.9p
cs3 ld3 0 22.5p
rl3 ld3 0 1g
cc3 out3 0 30f

.control
set num_threads=1
save out1 out2 out3
op
echo "out_vcm_v = $&v(out1)"
echo "out_high_v = $&v(out2)"
echo "out_low_v = $&v(out3)"
ac dec 20 0.1 1g
meas ac g_vcm find vdb(out1) at=1
meas ac g_high find vdb(out2) at=1
meas ac g_low find vdb(out3) at=1
meas ac g_100k find vdb(out1) at=1e5
meas ac f_unity when vdb(out1)=0
meas ac ph_unity find vp(out1) when vdb(out1)=0
echo "gain_db = $&g_vcm"
echo "gain_high_db = $&g_high"
echo "gain_low_db = $&g_low"
* gain-bandwidth from the integrating region, where the coarse charge sees it
let gbw_value = 0.1 * 10^(g_100k / 20)
echo "gbw_mhz = $&gbw_value"
let unity_value = f_unity / 1e6
echo "unity_mhz = $&unity_value"
let pm_value = 180 + ph_unity * 180 / pi
echo "open_loop_phase_margin_deg = $&pm_value"
.endc
.end
