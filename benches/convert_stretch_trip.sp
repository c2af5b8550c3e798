TUTIS conversions of 2 pF with one clock high phase in the first half's coarse phase stretched to 300 ns

.param cx=2p
.param vdump_offset=0
.param cb=0 diff=0 ratiometric=0
.param t_stop=10.075u t_gap=250n clk_hold_level=1
.param t_enable=1u
.include $ROOT/circuits/tutis_analog.spice
.include $ROOT/benches/converter.spice
.param t_stretch=250n

.control
set num_threads=1
save i(vsupply) v(en) v(rst) v(valid) v(ovr) v(vtp) v(vtn) v(vcm) i(vtap_p) i(vtap_n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(err) v(clk_lost)
tran 10n 112.2u
wrdata convert_stop.txt i(vsupply) v(en) v(rst) v(valid) v(ovr) v(vtp) v(vtn) v(vcm) i(vtap_p) i(vtap_n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
wrdata convert_stop_flags.txt v(valid) v(err) v(clk_lost)
.endc
.end
