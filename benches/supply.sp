tutis_integrator supply current, active and powered down

.include $ROOT/circuits/tutis_integrator.spice

vdd vdda 0 {vdd}
ven en_src 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
ren en_src en 100
vrst rst_src 0 {vdd}
rrst rst_src rst 100
vcm vcm_src 0 0.6
rcm vcm_src vcm 100

* bias block on its own supply, so that idd is the integrator's
vddb vddb 0 {vdd}
xb vddb 0 en ibias icmp tutis_bias
xl icmp icmp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xi vdda 0 vcm sum out rst en ibias tutis_integrator
cx exc sum 2p
ce exc 0 20p
re exc ex 2k
ve ex 0 0
cs sum 0 20.1p
cl out 0 30f

.control
set num_threads=1
save vdd#branch vddb#branch out
tran 20n 40u
meas tran idd_avg avg i(vdd) from=15u to=19u
meas tran ipd_avg avg i(vdd) from=36u to=40u
meas tran ibias_avg avg i(vddb) from=15u to=19u
meas tran ibias_pd_avg avg i(vddb) from=36u to=40u
let idd_value = -idd_avg * 1e6
let ipd_value = -ipd_avg * 1e6
echo "idd_ua = $&idd_value"
echo "ipd_ua = $&ipd_value"
let bias_value = -ibias_avg * 1e6
let bias_pd_value = -ibias_pd_avg * 1e9
echo "bias_idd_ua = $&bias_value"
echo "bias_ipd_na = $&bias_pd_value"
.endc
.end
