tutis comparator threshold, decisions at 50 uV about it and supply currents

.include $ROOT/circuits/tutis_comparator.spice
.include $ROOT/circuits/tutis_bias.spice

* supplies, the comparator on its own
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}

* enable high from 0.1 us to 3.3 us, then power-down with the clock running
ven endrv 0 pwl(0 0 100n 0 101n {vdd} 3300n {vdd} 3301n 0)
ren endrv en 1k
cen en 0 5f

* 10 MHz clock, falling edges at 50 ns in every cycle
vclk clkdrv 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clkdrv clk 200
cclk clk 0 5f

* vcm and the integrator output through their source resistances
* 50 uv decisions with alternating and repeated signs, then recovery from 100 mv of the other sign,
* all moved by vshift onto the threshold that the bisection finds
vcm vcmsrc 0 0.6
rcm vcmsrc inn 100
ccm inn 0 1p
vin insrc 0 pwl(0 0.5972 2000n 0.5972 2001n 0.60005 2100n 0.60005
+ 2101n 0.59995 2200n 0.59995 2201n 0.60005 2300n 0.60005 2301n 0.60005
+ 2400n 0.60005 2401n 0.59995 2500n 0.59995 2501n 0.59995 2600n 0.59995
+ 2601n 0.70000 2700n 0.70000 2701n 0.59995 2800n 0.59995 2801n 0.50000
+ 2900n 0.50000 2901n 0.60005 3000n 0.60005 3001n 0.60005 3100n 0.60005
+ 3101n 0.59995 3200n 0.59995)
vshift inshift insrc dc 0
rin inshift inp 1k

* bias block feeds icmp
xbias vddb 0 en iamp icmp tutis_bias
xla amp amp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vma amp iamp 0

xcmp vddc 0 inp inn clk en out icmp tutis_comparator
cout out 0 10f

.option method=gear

.control
set num_threads=1
save v(out) v(clk) i(vddc) i(vddb)

* threshold by bounded bisection, 16 steps from +-8 mV, with en high and the latch in reset at the
* operating point and the decision of the falling edge at 150 ns read at 190 ns
* the loop's vectors live in the constant plot, which every transient's plot can see
setplot const
let supply = @vddc[dc]
let start = 0.6 - 2.8e-3
alter @ven[pwl] = [ 0 $&supply 4.5e-6 $&supply ]
alter @vclk[pulse] = [ $&supply 0 50e-9 1e-9 1e-9 49e-9 100e-9 ]
let low = -8e-3
let high = 8e-3
let trial = 0
while trial < 16
  let middle = (low + high) / 2
  let shift = 0.6 + middle - start
  alter vshift dc = $&shift
  tran 0.2n 200n 0 0.05n
  meas tran decided_$&trial find v(out) at=190n
  if decided_$&trial > supply / 2
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
setplot const
let threshold = (low + high) / 2
let offset_uv = threshold * 1e6
echo "offset_uv = $&offset_uv"

* the decisions, from power-up with the bench's own enable and clock
alter @ven[pwl] = [ 0 0 100e-9 0 101e-9 $&supply 3300e-9 $&supply 3301e-9 0 ]
alter @vclk[pulse] = [ 0 $&supply 0 1e-9 1e-9 49e-9 100e-9 ]
alter vshift dc = $&threshold

* the step is held to 50 ps, because a longer step across the regeneration can flip a decision of a few millivolts
tran 0.2n 4.5u 0 0.05n uic

* out is checked 25 ns after the falling edge and again at the rising edge, where the sequencer samples it
meas tran vsup find v(clk) at=49n
compose expect values 1 0 1 1 0 0 1 0 0 1 1 0
let total = length(expect)
let correct = 0
let worst = 0
let previous = 0
let cycle = 20
let index = 0
while index < total
  let want = expect[index]
  let tedge = cycle * 100e-9 + 50.5e-9
  let tdecide = tedge + 25e-9
  let tsample = cycle * 100e-9 + 100.5e-9
  meas tran out_c$&cycle find v(out) at=$&tdecide
  meas tran held_c$&cycle find v(out) at=$&tsample
  let miss = abs((out_c$&cycle > vsup / 2) - want)
  let miss = miss + abs((held_c$&cycle > vsup / 2) - want)
  if miss < 0.5
    let correct = correct + 1
  end

  * a failed measurement leaves the fail-safe microsecond in place
  let change = abs(want - previous)
  if change > 0.5
    let level = 0.1 * vsup + 0.8 * vsup * want
    let res_c$&cycle = 1e-6
    if want > 0.5
      meas tran res_c$&cycle trig at=$&tedge targ v(out) val=$&level td=$&tedge rise=1
    else
      meas tran res_c$&cycle trig at=$&tedge targ v(out) val=$&level td=$&tedge fall=1
    end
    if res_c$&cycle > worst
      let worst = res_c$&cycle
    end
  end
  let previous = want
  let cycle = cycle + 1
  let index = index + 1
end
let resolve_ns = worst * 1e9
echo "decisions_ok = $&correct"
echo "decisions_total = $&total"
echo "resolve_ns = $&resolve_ns"

meas tran cmp_active avg i(vddc) from=2u to=3.2u
meas tran cmp_down avg i(vddc) from=4u to=4.5u
meas tran bias_down avg i(vddb) from=4u to=4.5u
let icmp_active_ua = -cmp_active * 1e6
let ipd_cmp_ua = -cmp_down * 1e6
let ipd_bias_with_load_ua = -bias_down * 1e6
echo "icmp_active_ua = $&icmp_active_ua"
echo "ipd_cmp_ua = $&ipd_cmp_ua"
echo "ipd_bias_with_load_ua = $&ipd_bias_with_load_ua"
.endc
.end
