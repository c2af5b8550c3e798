tutis_opamp slew rate in the integrator, 0.8 V output steps

.include $ROOT/circuits/tutis_integrator.spice

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vcm vcm_src 0 0.6
rcm vcm_src vcm 100

xb vdda 0 en ibias icmp tutis_bias
xl icmp icmp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* integrator held at 0.2 V, stepped by 0.9 V on 8.8 pF to 1.0 V and back
xa vdda 0 vcm sum out ibias en tutis_opamp
cf out sum 9.9p
cs sum 0 20.1p
rh out hold 100meg
vh hold sum dc -0.4
ve e 0 pwl(0 0.9 2u 0.9 2.002u 0 5u 0 5.002u 0.9)
re e x 200
cx x sum 8.8p
cl out 0 30f

.control
set num_threads=1
save out
tran 1n 8u
meas tran out_start find v(out) at=1.9u
meas tran out_top find v(out) at=4.9u
meas tran rise_low when v(out)=0.4 rise=1
meas tran rise_high when v(out)=0.8 rise=1
meas tran fall_high when v(out)=0.8 fall=1
meas tran fall_low when v(out)=0.4 fall=1
let slew_rise = 0.4 / (rise_high - rise_low) / 1e6
let slew_fall = 0.4 / (fall_low - fall_high) / 1e6
let slew_value = min(slew_rise, slew_fall)
echo "slew_rise_v_us = $&slew_rise"
echo "slew_fall_v_us = $&slew_fall"
echo "slew_v_us = $&slew_value"
.endc
.end
