TUTIS model parameters: amplifier offset, loop bandwidth and path resistances

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* references, through their pins' source impedance
vref_dump dump_src 0 0.6
rref_dump dump_src vdump 10
vref_tp tp_src 0 1.05
rref_tp tp_src vtp 10
vref_tn tn_src 0 0.15
rref_tn tn_src vtn 10

* integrator with cx 2 pf, in reset for the offset and then integrating
vr1 rs1 0 SUPPLY
rr1 rs1 rst1 1k
vcm1 vcm1_src 0 dc 0.6 ac 1
rcm1 vcm1_src vcm1 100
xb1 vdda 0 en iamp1 icmp1 tutis_bias
xl1 icmp1 icmp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc1 vdda 0 vcm1 vdump vtp vtn sum1 out1 rst1 0 0 0 0 en iamp1 tutis_core
cx1 exc1 sum1 2p
ce1 exc1 0 20p
re1 exc1 0 1k
cs1 sum1 0 20p
cl1 out1 0 30f
* holds the open integrator at its own offset for the operating point only
lh1 out1 sum1 1g

* feedback capacitance of the drawn core, amplifier off, out driven and sum held
vo4 out4 0 dc 0.6 ac 1
vs4 sum4 0 dc 0.6 ac 0
vcm4 vcm4 0 0.6
xf4 vdda 0 vcm4 vdump vtp vtn sum4 out4 0 0 0 0 0 0 nb4 tutis_core

* path resistances of the drawn core with their switches, sum held at vcm, one path steered at a time
vsum5 sum5 0 0.6
vcm5 vcm5 0 0.6
vcp5 cp5 0 0
vcn5 cn5 0 0
vfp5 fp5 0 0
vfn5 fn5 0 0
xg5 vdda 0 vcm5 vdump vtp vtn sum5 out5 0 cp5 cn5 fp5 fn5 0 nb5 tutis_core

.control
set num_threads=1

* amplifier offset at the summing node, in reset
op
let vos = (v(sum1) - v(vcm1)) * 1e3
echo "vos_mv = $&vos"

* integrating loop and feedback capacitor
alter vr1 dc=0
ac dec 20 1k 100meg
meas ac loop_gain find vm(out1) at=5e3
meas ac loop_phase find vp(out1) at=2e5
let cf_value = abs(imag(i(vs4)[0])) / (2 * pi * real(frequency[0]))
echo "loop_gain = $&loop_gain"
echo "loop_phase = $&loop_phase"
echo "cf_f = $&cf_value"

* path currents
alter vcp5 dc=SUPPLY
op
let rcp = (v(vtp) - v(sum5)) / i(vsum5)
echo "rcp_ohm = $&rcp"
alter vcp5 dc=0
alter vcn5 dc=SUPPLY
op
let rcn = (v(sum5) - v(vtn)) / -i(vsum5)
echo "rcn_ohm = $&rcn"
alter vcn5 dc=0
alter vfp5 dc=SUPPLY
op
let rfp = (v(vtp) - v(sum5)) / i(vsum5)
echo "rfp_ohm = $&rfp"
alter vfp5 dc=0
alter vfn5 dc=SUPPLY
op
let rfn = (v(sum5) - v(vtn)) / -i(vsum5)
echo "rfn_ohm = $&rfn"
alter vfn5 dc=0

.endc
.end
