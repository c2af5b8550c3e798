tutis_integrator supply current, active and powered down

vdd vdda 0 {vdd}
ven en_src 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
ren en_src en 100
vrst rst_src 0 {vdd}
rrst rst_src rst 100
vcm vcm_src 0 0.6
rcm vcm_src vcm 100

* bias stand-in: 10 uA sink that stops with the enable, to be replaced by tutis_bias
ib ibias 0 pwl(0 10u 20u 10u 20.001u 0)

xi vdda 0 vcm sum out rst en ibias tutis_integrator
cx exc sum 2p
ce exc 0 20p
re exc ex 2k
ve ex 0 0
cs sum 0 20.1p
cl out 0 30f

.control
set num_threads=1
save vdd#branch out
tran 20n 40u
meas tran idd_avg avg i(vdd) from=15u to=19u
meas tran ipd_avg avg i(vdd) from=36u to=40u
let idd_value = -idd_avg * 1e6
let ipd_value = -ipd_avg * 1e6
echo "idd_ua = $&idd_value"
echo "ipd_ua = $&ipd_value"
.endc
.end
