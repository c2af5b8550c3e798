tutis bias start-up from zero current

* supply first, then enable with a 1 ns edge
vdda1 vdda1 0 pwl(0 0 10u {vdd})
vload1 vload1 0 pwl(0 0 10u {vdd})
ven1 endrv1 0 pwl(0 0 12u 0 12.001u {vdd})
ren1 endrv1 en1 1k
cen1 en1 0 5f
xbias1 vdda1 0 en1 iamp1 icmp1 tutis_bias
xla1 amp1 amp1 vload1 vload1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vma1 amp1 iamp1 0
xlc1 cmp1 cmp1 vload1 vload1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmc1 cmp1 icmp1 0
cwa1 iamp1 0 20f
cwc1 icmp1 0 20f

* enable tied to the supply as it ramps
vdda2 vdda2 0 pwl(0 0 10u {vdd})
vload2 vload2 0 pwl(0 0 10u {vdd})
ren2 vdda2 en2 1k
cen2 en2 0 5f
xbias2 vdda2 0 en2 iamp2 icmp2 tutis_bias
xla2 amp2 amp2 vload2 vload2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vma2 amp2 iamp2 0
xlc2 cmp2 cmp2 vload2 vload2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmc2 cmp2 icmp2 0
cwa2 iamp2 0 20f
cwc2 icmp2 0 20f

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vma1) i(vmc1) i(vdda1) v(en1) i(vma2) v(vdda2)
tran 5n 26u uic

* power-down, supply up and enable low
meas tran pd_core avg i(vdda1) from=11u to=11.9u
meas tran pd_amp avg i(vma1) from=11u to=11.9u
meas tran pd_cmp avg i(vmc1) from=11u to=11.9u
let ipd_bias_ua = (-pd_core + abs(pd_amp) + abs(pd_cmp)) * 1e6
echo "ipd_bias_ua = $&ipd_bias_ua"

* running, at the end of the record
meas tran run_core avg i(vdda1) from=25u to=26u
meas tran run_amp avg i(vma1) from=25u to=26u
meas tran run_cmp avg i(vmc1) from=25u to=26u
let ibias_core_ua = -run_core * 1e6
let iamp_ua = run_amp * 1e6
let icmp_ua = run_cmp * 1e6
let ibias_total_ua = ibias_core_ua + iamp_ua + icmp_ua
echo "ibias_core_ua = $&ibias_core_ua"
echo "iamp_ua = $&iamp_ua"
echo "icmp_ua = $&icmp_ua"
echo "ibias_total_ua = $&ibias_total_ua"

wrdata startup_supply_first.txt i(vma1) v(en1)
wrdata startup_enable_first.txt i(vma2) v(vdda2)
.endc
.end
