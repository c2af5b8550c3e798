TUTIS power-down current with the clock running

.param cx=2p
.param t_enable=1
.include $ROOT/circuits/tutis_analog.spice
.include $ROOT/benches/converter.spice

.control
set num_threads=1
save i(vsupply) i(vref_tp) i(vref_tn) i(vrc_p) i(vrc_n)
tran 5n 4u
meas tran supply_pd avg i(vsupply) from=2u to=4u
meas tran upper_tap_pd avg i(vref_tp) from=2u to=4u
meas tran upper_replica_pd avg i(vrc_p) from=2u to=4u
let ipd_ua = -supply_pd * 1e6
let iref_ua = (-upper_tap_pd - upper_replica_pd) * 1e6
echo "ipd_ua = $&ipd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
