TUTIS model parameters: integrating loop and its noise with a differential pair of 4 pF and 4 pF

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

* integrating, ca on exc and cb on exc_b, each electrode with its cable and switch, every path at the dump node
vr2 rs2 0 0
rr2 rs2 rst2 1k
vn2 vn2_src 0 dc 0.6 ac 1
rn2 vn2_src vcm2 100
xb2 vdda 0 en iamp2 icmp2 tutis_bias
xl2 icmp2 icmp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 vdda 0 vcm2 vdump vtp vtn sum2 out2 rst2 0 0 0 0 en iamp2 tutis_core
ca2 exca2 sum2 4p
cea2 exca2 0 20p
rea2 exca2 0 1k
cb2 excb2 sum2 4p
ceb2 excb2 0 20p
reb2 excb2 0 1k
cs2 sum2 0 20p
cl2 out2 0 30f
* holds the open integrator at vcm for the operating point only
lh2 out2 sum2 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop response on the model_ac sweep, and its gain and phase where model_dc reads them
ac dec 20 1k 1g
wrdata model_pair_ac.txt v(out2)
meas ac pair_noise_gain find vm(out2) at=5e3
meas ac pair_loop_phase find vp(out2) at=2e5
echo "pair_noise_gain = $&pair_noise_gain"
echo "pair_loop_phase = $&pair_loop_phase"

noise v(out2) vn2 dec 20 1k 1g
setplot previous
wrdata model_pair_noise_int.txt onoise_spectrum inoise_spectrum
.endc
.end
