TUTIS model parameters: charge that a fine path's connection takes from a summing node away from vdump

vdd vdda 0 {vdd}

* references for every copy, through their pins' source impedance
vref_dump dump_src 0 0.6
rref_dump dump_src vdump 10
vref_tp tp_src 0 1.05
rref_tp tp_src vtp 10
vref_tn tn_src 0 0.15
rref_tn tn_src vtn 10
vcm vcm 0 0.6

* one connection of a fine path, to a summing node 50 mV above vdump and to one at vdump
vctl ctl_src 0 pwl(0 0 100n 0 101n SUPPLY 200n SUPPLY 201n 0)
rctl ctl_src ctl 500
xc6 vdda 0 vcm vdump vtp vtn s6 o6 0 0 0 ctl 0 0 nb6 tutis_core
vs6 s6 0 0.65
xc7 vdda 0 vcm vdump vtp vtn s7 o7 0 0 0 ctl 0 0 nb7 tutis_core
vs7 s7 0 0.6

.control
set num_threads=1
tran 0.1n 250n 0 0.1n
* charge that the connection takes from the summing node, per volt above vdump
meas tran charge_raised integ i(vs6) from=100n to=250n
meas tran charge_level integ i(vs7) from=100n to=250n
let exchange = abs(charge_raised - charge_level) / 0.05
echo "exchange_f = $&exchange"
.endc
.end
