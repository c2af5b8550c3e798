TUTIS mismatch sample: comparator offset by bisection

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* clock high at the operating point, so that the latch starts in reset
* decisions at the falling edges of 50 ns and 150 ns
vclk clk_src 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clk_src clk 50
cclk clk 0 5f

* vcm and the integrator output through their source resistances
vcm vcm_src 0 0.6
rcm vcm_src inn 100
ccm inn 0 1p
vin in_src 0 dc 0.6 ac 1
rin in_src inp 100

xbias vdda 0 en iamp icmp tutis_bias
xla iamp iamp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmp vdda 0 inp inn clk en out icmp tutis_comparator
cout out 0 10f

.option method=gear

.control
set num_threads=1

* preamplifier lag, for the dwell model
ac dec 20 1k 10meg
let preamp = v(xcmp.o3a) - v(xcmp.o3b)
meas ac preamp_phase find vp(preamp) at=1e6
meas ac preamp_real find vr(preamp) at=1e3
echo "preamp_phase_rad = $&preamp_phase"
echo "preamp_real = $&preamp_real"

* bounded bisection of the input offset, 16 steps from +-8 mV
* the loop's vectors live in the constant plot, which every transient's plot can see
setplot const
let low = -8e-3
let high = 8e-3
let trial = 0
while trial < 16
  let middle = (low + high) / 2
  let level = 0.6 + middle
  alter vin dc = level
  tran 0.2n 200n 0 0.05n
  meas tran decided_$&trial find v(out) at=190n
  meas tran supply_$&trial find v(vdda) at=190n
  if decided_$&trial > supply_$&trial / 2
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
setplot const
let offset = (low + high) / 2 * 1e3
let bracket = (high - low) * 1e3
echo "vcmp_mv = $&offset"
echo "vcmp_bracket_mv = $&bracket"
.endc
.end
