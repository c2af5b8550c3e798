TUTIS model parameters: amplifier transfer and summing-node leakage over the output swing

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* references for every copy, through their pins' source impedance
vref_dump dump_src 0 0.6
rref_dump dump_src vdump 10
vref_tp tp_src 0 1.05
rref_tp tp_src vtp 10
vref_tn tn_src 0 0.15
rref_tn tn_src vtn 10
vcm vcm 0 0.6

* integrating, the summing node servoed so that the output follows vset, for the transfer over the swing
vset set1 0 0.6
vmid mid1 0 0.6
esum sum1 mid1 out1 set1 1
xb1 vdda 0 en iamp1 icmp1 tutis_bias
xl1 icmp1 icmp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc1 vdda 0 vcm vdump vtp vtn sum1 out1 0 0 0 0 0 en iamp1 tutis_core
cl1 out1 0 30f

* reset open, summing node held and output driven with the amplifier off, for the leakage into the summing node
vsum2 sum2 0 0.6
vout2 out2 0 0.6
xc2 vdda 0 vcm vdump vtp vtn sum2 out2 0 0 0 0 0 0 iamp2 tutis_core

.control
set num_threads=1
set wr_singlescale

* summing node against the output
* under signoff's settings every point of a dc sweep falls back to gmin stepping, so the steps are coarse
dc vset 0.15 1.05 50m
wrdata model_transfer.txt v(out1) v(sum1)

* current into the summing node over the output's range
dc vout2 0.15 1.05 50m
wrdata model_leakage.txt i(vsum2)

.endc
.end
