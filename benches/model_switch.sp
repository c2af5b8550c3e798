TUTIS model parameters: charge that each path's switches put on the summing node

vdd vdda 0 {vdd}

* references for every copy, through their pins' source impedance
vref_dump dump_src 0 0.6
rref_dump dump_src vdump 10
vref_tp tp_src 0 1.05
rref_tp tp_src vtp 10
vref_tn tn_src 0 0.15
rref_tn tn_src vtn 10
vcm vcm 0 0.6

* one connection of each path in turn, taps at vcm so that only the switches move charge;
* the charge has settled a few ns after an edge, so each connection lasts 20 ns and its
* window 50 ns, which keeps the run at 10 ps short
* edges as the logic's cells give them through 500 ohm
vsum3 sum3 0 0.6
vcp3 cp3_src 0 pwl(0 0 20n 0 21n SUPPLY 40n SUPPLY 41n 0)
vcn3 cn3_src 0 pwl(0 0 70n 0 71n SUPPLY 90n SUPPLY 91n 0)
vfp3 fp3_src 0 pwl(0 0 120n 0 121n SUPPLY 140n SUPPLY 141n 0)
vfn3 fn3_src 0 pwl(0 0 170n 0 171n SUPPLY 190n SUPPLY 191n 0)
rcp3 cp3_src cp3 500
rcn3 cn3_src cn3 500
rfp3 fp3_src fp3 500
rfn3 fn3_src fn3 500
xc3 vdda 0 vcm vdump vcm vcm sum3 out3 0 cp3 cn3 fp3 fn3 0 nb3 tutis_core
cl3 out3 0 30f

.control
set num_threads=1

* charge of each connection, against a quiet window as long
* the path capacitance takes and returns about 8 fC at the edges and the overlap of the
* phases is 0.25 ns, so a step of 0.1 ns left errors of 0.5 fC in the net charge and the
* step is held to 10 ps, within 0.02 fC of a run at 5 ps
tran 0.01n 265n 0 0.01n
meas tran charge_cp integ i(vsum3) from=15n to=65n
meas tran charge_cn integ i(vsum3) from=65n to=115n
meas tran charge_fp integ i(vsum3) from=115n to=165n
meas tran charge_fn integ i(vsum3) from=165n to=215n
meas tran charge_quiet integ i(vsum3) from=215n to=265n
echo "injection_cp_c = $&charge_cp"
echo "injection_cn_c = $&charge_cn"
echo "injection_fp_c = $&charge_fp"
echo "injection_fn_c = $&charge_fn"
echo "quiet_c = $&charge_quiet"

.endc
.end
