TUTIS switch on-resistance with the real drivers

.include $ROOT/circuits/tutis_analog.spice

vsupply vdda 0 {vdd}
von on 0 {vdd}
voff off 0 0
vcm vcm 0 0.6

* coarse and fine steering, path end 1 mV above the summing node
vpath path 0 0.601
vsum sum 0 0.6
xsteer vdda 0 path sum vcm on tutis_steer_switch

* reset switch between output and summing node, both near vcm
vout_rs rs_a 0 0.601
vsum_rs rs_b 0 0.6
xreset vdda 0 rs_a rs_b vcm on tutis_reset_switch

* both electrodes at each level, loaded by 1 uA
vexc vexc 0 0.9
xexc_hi vdda 0 vexc exc_high on exc_b_high on tutis_excitation
iexc_hi exc_high 0 1u
iexc_b_hi exc_b_high 0 1u
xexc_lo vdda 0 vexc exc_low off exc_b_low off tutis_excitation
iexc_lo vdda exc_low 1u
iexc_b_lo vdda exc_b_low 1u

.control
set num_threads=1
op
let ron_steer_ohm = 1m / i(vsum)
let ron_reset_ohm = 1m / i(vsum_rs)
* the worse electrode, max(a, b) = (a + b + |a - b|) / 2
let ron_exc_a = (0.9 - v(exc_high)) / 1u
let ron_exc_b = (0.9 - v(exc_b_high)) / 1u
let ron_exc_p_ohm = (ron_exc_a + ron_exc_b + abs(ron_exc_a - ron_exc_b)) / 2
let ron_exc_low_a = v(exc_low) / 1u
let ron_exc_low_b = v(exc_b_low) / 1u
let ron_exc_n_ohm = (ron_exc_low_a + ron_exc_low_b + abs(ron_exc_low_a - ron_exc_low_b)) / 2
echo "ron_steer_ohm = $&ron_steer_ohm"
echo "ron_reset_ohm = $&ron_reset_ohm"
echo "ron_exc_p_ohm = $&ron_exc_p_ohm"
echo "ron_exc_n_ohm = $&ron_exc_n_ohm"
.endc
.end
