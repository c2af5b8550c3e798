TUTIS clock guard trip time, false trips, flag and power-down current

* steering driver of the core with its wire, the load of each gated line
.subckt steering_load vdda vssa a
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwire a vssa 4f
cout y vssa 2f
.ends steering_load

vload vload 0 {vdd}

* clock stopped high at 1550 ns, back at 2550 ns, stopped high again at 3300 ns
vsup_h sup_h 0 {vdd}
rsup_h sup_h vdda_h 0.5
cdec_h vdda_h 0 10n
vclk_h clk_src_h clk_mid_h pulse({vdd} 0 100n 1n 1n 49n 100n 15)
vclk_h2 clk_mid_h 0 pulse(0 {-vdd} 2550n 1n 1n 49n 100n 8)
rclk_h clk_src_h clk_h 50
ven_h en_src_h 0 pwl(0 0 200n 0 201n {vdd} 4000n {vdd} 4001n 0)
ren_h en_src_h en_h 500
vrst_h rst_src_h 0 pwl(0 {vdd} 400n {vdd} 401n 0 2100n 0 2101n {vdd} 2200n {vdd} 2201n 0
+ 3000n 0 3001n {vdd} 3100n {vdd} 3101n 0)
rrst_h rst_src_h rst_h 500
vpath_h path_src_h 0 {vdd}
rcp_h path_src_h cp_h 500
rcn_h path_src_h cn_h 500
rfp_h path_src_h fp_h 500
rfn_h path_src_h fn_h 500
xguard_h vdda_h 0 en_h clk_h rst_h cp_h cn_h fp_h fn_h cpg_h cng_h fpg_h fng_h lost_h tutis_clockguard
xload_cp_h vload 0 cpg_h steering_load
xload_cn_h vload 0 cng_h steering_load
xload_fp_h vload 0 fpg_h steering_load
xload_fn_h vload 0 fng_h steering_load
clost_h lost_h 0 5f

* clock stopped low at 1500 ns, back at 2500 ns, stopped low again at 3250 ns
vsup_l sup_l 0 {vdd}
rsup_l sup_l vdda_l 0.5
cdec_l vdda_l 0 10n
vclk_l clk_src_l clk_mid_l pulse(0 {vdd} 50n 1n 1n 49n 100n 15)
vclk_l2 clk_mid_l 0 pulse(0 {vdd} 2500n 1n 1n 49n 100n 8)
rclk_l clk_src_l clk_l 50
ven_l en_src_l 0 pwl(0 0 200n 0 201n {vdd} 4000n {vdd} 4001n 0)
ren_l en_src_l en_l 500
vrst_l rst_src_l 0 pwl(0 {vdd} 400n {vdd} 401n 0 2100n 0 2101n {vdd} 2200n {vdd} 2201n 0
+ 3000n 0 3001n {vdd} 3100n {vdd} 3101n 0)
rrst_l rst_src_l rst_l 500
vpath_l path_src_l 0 {vdd}
rcp_l path_src_l cp_l 500
rcn_l path_src_l cn_l 500
rfp_l path_src_l fp_l 500
rfn_l path_src_l fn_l 500
xguard_l vdda_l 0 en_l clk_l rst_l cp_l cn_l fp_l fn_l cpg_l cng_l fpg_l fng_l lost_l tutis_clockguard
xload_cp_l vload 0 cpg_l steering_load
xload_cn_l vload 0 cng_l steering_load
xload_fp_l vload 0 fpg_l steering_load
xload_fn_l vload 0 fng_l steering_load
clost_l lost_l 0 5f

* running clock at 40% duty, enabled from 200 ns to 4200 ns, the paths toggling until 2000 ns
vsup_a sup_a 0 {vdd}
rsup_a sup_a vdda_a 0.5
cdec_a vdda_a 0 10n
vclk_a clk_src_a 0 pulse(0 {vdd} 50n 1n 1n 39n 100n)
rclk_a clk_src_a clk_a 50
ven_a en_src_a 0 pwl(0 0 200n 0 201n {vdd} 4200n {vdd} 4201n 0)
ren_a en_src_a en_a 500
vrst_a rst_src_a 0 pwl(0 {vdd} 400n {vdd} 401n 0)
rrst_a rst_src_a rst_a 500
vpath_a path_src_a 0 pulse(0 {vdd} 1000n 1n 1n 99n 200n 5)
rcp_a path_src_a cp_a 500
rcn_a path_src_a cn_a 500
rfp_a path_src_a fp_a 500
rfn_a path_src_a fn_a 500
xguard_a vdda_a 0 en_a clk_a rst_a cp_a cn_a fp_a fn_a cpg_a cng_a fpg_a fng_a lost_a tutis_clockguard
xload_cp_a vload 0 cpg_a steering_load
xload_cn_a vload 0 cng_a steering_load
xload_fp_a vload 0 fpg_a steering_load
xload_fn_a vload 0 fng_a steering_load
clost_a lost_a 0 5f

* running clock at 60% duty, as above with the paths low, and rst high in power-down as the sequencer holds it
vsup_b sup_b 0 {vdd}
rsup_b sup_b vdda_b 0.5
cdec_b vdda_b 0 10n
vclk_b clk_src_b 0 pulse(0 {vdd} 50n 1n 1n 59n 100n)
rclk_b clk_src_b clk_b 50
ven_b en_src_b 0 pwl(0 0 200n 0 201n {vdd} 4200n {vdd} 4201n 0)
ren_b en_src_b en_b 500
vrst_b rst_src_b 0 pwl(0 {vdd} 400n {vdd} 401n 0 4200n 0 4201n {vdd})
rrst_b rst_src_b rst_b 500
vpath_b path_src_b 0 0
rcp_b path_src_b cp_b 500
rcn_b path_src_b cn_b 500
rfp_b path_src_b fp_b 500
rfn_b path_src_b fn_b 500
xguard_b vdda_b 0 en_b clk_b rst_b cp_b cn_b fp_b fn_b cpg_b cng_b fpg_b fng_b lost_b tutis_clockguard
xload_cp_b vload 0 cpg_b steering_load
xload_cn_b vload 0 cng_b steering_load
xload_fp_b vload 0 fpg_b steering_load
xload_fn_b vload 0 fng_b steering_load
clost_b lost_b 0 5f

.control
set num_threads=1
save v(vdda_h) v(clk_h) v(clk_l) v(lost_h) v(lost_l) v(lost_a) v(lost_b)
+ v(xguard_h.ramp_high) v(xguard_h.ok) v(xguard_l.ramp_low) v(xguard_l.ok)
+ v(xguard_h.lost) v(xguard_l.lost) v(xguard_a.lost) v(xguard_b.lost)
+ v(xguard_a.ramp_high) v(xguard_a.ramp_low) v(xguard_b.ramp_high) v(xguard_b.ramp_low)
+ v(cpg_h) v(cng_h) v(fpg_h) v(fng_h) v(cpg_l) v(cng_l) v(fpg_l) v(fng_l)
+ v(cp_a) v(cn_a) v(fp_a) v(fn_a) v(cpg_a) v(cng_a) v(fpg_a) v(fng_a)
+ i(vsup_h) i(vsup_l) i(vsup_a) i(vsup_b)
tran 0.5n 6u

meas tran vsup find v(vdda_h) at=100n
let mid = vsup / 2

* trip time from the last edge of each stopped clock
meas tran last_high when v(clk_h)=mid rise=15
meas tran last_low when v(clk_l)=mid fall=15
meas tran flag_high when v(lost_h)=mid rise=1
meas tran flag_low when v(lost_l)=mid rise=1
let trip_high_ns = (flag_high - last_high) * 1e9
let trip_low_ns = (flag_low - last_low) * 1e9
let trip_ns = trip_high_ns
let trip_min_ns = trip_low_ns
if trip_low_ns > trip_ns
  let trip_ns = trip_low_ns
  let trip_min_ns = trip_high_ns
end
echo "trip_high_ns = $&trip_high_ns"
echo "trip_low_ns = $&trip_low_ns"
echo "trip_ns = $&trip_ns"
echo "trip_min_ns = $&trip_min_ns"

* margin: capacitor voltage at the trip against its peak with a running clock
meas tran trip_level_high find v(xguard_h.ramp_high) when v(xguard_h.ok)=mid fall=1
meas tran trip_level_low find v(xguard_l.ramp_low) when v(xguard_l.ok)=mid fall=1
let trip_level_v = trip_level_high
if trip_level_low < trip_level_v
  let trip_level_v = trip_level_low
end
echo "trip_level_v = $&trip_level_v"
let ramp_peak_v = 0
foreach node xguard_a.ramp_high xguard_a.ramp_low xguard_b.ramp_high xguard_b.ramp_low
  meas tran peak_$node max v($node) from=1u to=4u
  if peak_$node > ramp_peak_v
    let ramp_peak_v = peak_$node
  end
end
echo "ramp_peak_v = $&ramp_peak_v"

* trips where none may occur: running clocks, enable and power-down
let count = length(time) - 1
let later = time[1,count]
let quiet = (later le 1450n) + (later ge 4100n)
let false_trips = 0
foreach node xguard_a.lost xguard_b.lost
  let high = v($node) gt mid
  let rising = high[1,count] * (1 - high[0,count - 1])
  let false_trips = false_trips + mean(rising) * count
end
foreach node xguard_h.lost xguard_l.lost
  let high = v($node) gt mid
  let rising = high[1,count] * (1 - high[0,count - 1]) * quiet
  let false_trips = false_trips + mean(rising) * count
end
echo "false_trips = $&false_trips"

* gated lines: high before each stop, low while tripped, high once the clock is back and in power-down
compose gate_times values 1450n 2300n 2700n 3900n 4300n
compose gate_levels values 1 0 1 0 1
let gate_errors = 0
let index = 0
while index < length(gate_times)
  let moment = gate_times[index]
  let want = gate_levels[index]
  foreach line cpg_h cng_h fpg_h fng_h cpg_l cng_l fpg_l fng_l
    meas tran gate_$&index$line find v($line) at=$&moment
    let level = gate_$&index$line
    let miss = (want * (level lt 0.9 * vsup)) + ((1 - want) * (level gt 0.1 * vsup))
    let gate_errors = gate_errors + miss
  end
  let index = index + 1
end
echo "gate_errors = $&gate_errors"

* time from the first edge of the returning clock to the lines passing again
meas tran back_high when v(clk_h)=mid fall=16
meas tran back_low when v(clk_l)=mid rise=16
meas tran pass_high when v(cpg_h)=mid rise=1 td=2400n
meas tran pass_low when v(cpg_l)=mid rise=1 td=2400n
let release_high = pass_high - back_high
let release_low = pass_low - back_low
let release_ns = release_high * 1e9
if release_low > release_high
  let release_ns = release_low * 1e9
end
echo "release_ns = $&release_ns"

* flag: held through rst while stopped and after the clock returns, cleared by rst, set again, cleared by en
* with the running clocks it stays low throughout
compose flag_times values 1450n 2300n 2900n 3200n 3900n 4300n 5900n
compose flag_levels values 0 1 1 0 1 0 0
let flag_errors = 0
let index = 0
while index < length(flag_times)
  let moment = flag_times[index]
  let want = flag_levels[index]
  foreach line lost_h lost_l
    meas tran flag_$&index$line find v($line) at=$&moment
    let level = flag_$&index$line
    let miss = (want * (level lt 0.9 * vsup)) + ((1 - want) * (level gt 0.1 * vsup))
    let flag_errors = flag_errors + miss
  end
  foreach line lost_a lost_b
    meas tran flag_$&index$line find v($line) at=$&moment
    let flag_errors = flag_errors + (flag_$&index$line gt 0.1 * vsup)
  end
  let index = index + 1
end
echo "flag_errors = $&flag_errors"

* delay and skew of the four lines at one rising and one falling edge
let gate_delay = 0
let gate_skew = 0
foreach edge rise fall
  let earliest = 1
  let latest = 0
  foreach line cp cn fp fn
    meas tran delay_$edge$line trig v({$line}_a) val=mid $edge=1 targ v({$line}g_a) val=mid $edge=1
    let delay = delay_$edge$line
    if delay < earliest
      let earliest = delay
    end
    if delay > latest
      let latest = delay
    end
  end
  if latest > gate_delay
    let gate_delay = latest
  end
  if latest - earliest > gate_skew
    let gate_skew = latest - earliest
  end
end
let gate_delay_ps = gate_delay * 1e12
let gate_skew_ps = gate_skew * 1e12
echo "gate_delay_ps = $&gate_delay_ps"
echo "gate_skew_ps = $&gate_skew_ps"

* supply current with the clock running, then in power-down with the clock running at both duties and stopped high and low
meas tran supply_active avg i(vsup_a) from=1u to=4u
let iactive_ua = -supply_active * 1e6
echo "iactive_ua = $&iactive_ua"
meas tran supply_running_a avg i(vsup_a) from=4.5u to=6u
meas tran supply_running_b avg i(vsup_b) from=4.5u to=6u
meas tran supply_stopped_high avg i(vsup_h) from=4.5u to=6u
meas tran supply_stopped_low avg i(vsup_l) from=4.5u to=6u
let ipd_running_ua = -supply_running_a * 1e6
if -supply_running_b * 1e6 > ipd_running_ua
  let ipd_running_ua = -supply_running_b * 1e6
end
let ipd_high_ua = -supply_stopped_high * 1e6
let ipd_low_ua = -supply_stopped_low * 1e6
let ipd_ua = ipd_running_ua
if ipd_high_ua > ipd_ua
  let ipd_ua = ipd_high_ua
end
if ipd_low_ua > ipd_ua
  let ipd_ua = ipd_low_ua
end
echo "ipd_running_ua = $&ipd_running_ua"
echo "ipd_high_ua = $&ipd_high_ua"
echo "ipd_low_ua = $&ipd_low_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
