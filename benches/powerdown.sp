TUTIS power-down current with the clock running

.param cx=2p
.param vdump_offset=0
.param cb=0 diff=0 ratiometric=0
.param t_stop=1 t_gap=0 clk_hold_level=1
.param t_enable=1
.include $ROOT/circuits/tutis_analog.spice
.include $ROOT/benches/converter.spice

.control
set num_threads=1
save i(vsupply) i(vtap_p)
tran 5n 4u
meas tran supply_pd avg i(vsupply) from=2u to=4u
meas tran upper_tap_pd avg i(vtap_p) from=2u to=4u
let ipd_ua = -supply_pd * 1e6
let iref_ua = upper_tap_pd * 1e6
echo "ipd_ua = $&ipd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
