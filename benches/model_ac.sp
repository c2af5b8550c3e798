TUTIS model parameters: integrator noise, comparator preamplifier and path resistances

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

* integrating, cx 2 pf, every path at the dump node
vr2 rs2 0 0
rr2 rs2 rst2 1k
vn2 vn2_src 0 dc 0.6 ac 1
rn2 vn2_src vcm2 100
xb2 vdda 0 en iamp2 icmp2 tutis_bias
xl2 icmp2 icmp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 vdda 0 vcm2 vdump vtp vtn sum2 out2 rst2 0 0 0 0 en iamp2 tutis_core
cx2 exc2 sum2 2p
ce2 exc2 0 20p
re2 exc2 0 1k
cs2 sum2 0 20p
cl2 out2 0 30f
* holds the open integrator at vcm for the operating point only
lh2 out2 sum2 1g

* comparator preamplifier, latch held in reset with the clock high
vin3 in3_src 0 dc 0.6 ac 1
rin3 in3_src inp3 100
vcm3 vcm3_src 0 0.6
rcm3 vcm3_src inn3 100
ccm3 inn3 0 1p
vclk3 clk3 0 {vdd}
xb3 vdda 0 en iamp3 icmp3 tutis_bias
xl3 iamp3 iamp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmp3 vdda 0 inp3 inn3 clk3 en cmp3 icmp3 tutis_comparator
ccmp3 cmp3 0 10f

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
set wr_singlescale
set wr_vecnames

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

* responses of the integrating loop, the preamplifier and the feedback capacitor
ac dec 20 1k 1g
wrdata model_ac.txt v(out2) v(xcmp3.o3a, xcmp3.o3b) i(vs4)
meas ac noise_gain find vm(out2) at=5e3
echo "noise_gain = $&noise_gain"

* noise spectra, each written from its own density plot
noise v(out2) vn2 dec 20 1k 1g
setplot previous
wrdata model_noise_int.txt onoise_spectrum inoise_spectrum
noise v(xcmp3.o3a, xcmp3.o3b) vin3 dec 20 1k 1g
setplot previous
wrdata model_noise_cmp.txt onoise_spectrum
.endc
.end
