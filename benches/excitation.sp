TUTIS excitation electrodes settling on 24 pF

.include $ROOT/circuits/tutis_excitation.spice

* supply and vexc through their pins' source impedance
vsupply vdda_src 0 {vdd}
rsupply vdda_src vdda 0.5
cdecouple vdda 0 10n
vref_exc vexc_src 0 0.9
rref_exc vexc_src vexc 10
cref_exc vexc 0 100n

* the logic's levels through 500 ohm, exc_b stepping opposite to exc at 1 us and 3 us
vexc_hi exc_hi_src 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
rexc_hi exc_hi_src exc_hi 500
vexc_b_hi exc_b_hi_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
rexc_b_hi exc_b_hi_src exc_b_hi 500

* 20 pF of cable and a 4 pF sensor on each electrode
xdut vdda 0 vexc exc exc_hi exc_b exc_b_hi tutis_excitation
cload exc 0 24p
cload_b exc_b 0 24p

* the settling band is 10 uV, which a 4 pF sensor turns into 0.04 fC
.options reltol=1e-5 vntol=1e-7
.control
set num_threads=1
save v(exc) v(exc_b) v(vexc)
tran 0.1n 5u 0 1n
let short_a = v(vexc) - v(exc)
let short_b = v(vexc) - v(exc_b)
meas tran rise_a when short_a=10u fall=LAST from=1u to=3u
meas tran fall_b when v(exc_b)=10u fall=LAST from=1u to=3u
meas tran fall_a when v(exc)=10u fall=LAST from=3u to=5u
meas tran rise_b when short_b=10u fall=LAST from=3u to=5u
let rise_ns = max(rise_a - 1u, rise_b - 3u) * 1e9
let fall_ns = max(fall_a - 3u, fall_b - 1u) * 1e9
let settle_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
