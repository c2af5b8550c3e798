TUTIS differential conversion of two equal 2 pF electrodes from power-down

.param cx=2p
.param vdump_offset=0
.param cb=2p diff=1 ratiometric=0
.param t_stop=1 t_gap=0 clk_hold_level=1
.param t_enable=1u
.include $ROOT/circuits/tutis_analog.spice
.include $ROOT/benches/converter.spice

.control
set num_threads=1
save i(vsupply) v(en) v(rst) v(valid) v(ovr) v(vtp) v(vtn) v(vcm) i(vtap_p) i(vtap_n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
tran 10n 60.2u
wrdata convert.txt i(vsupply) v(en) v(rst) v(valid) v(ovr) v(vtp) v(vtn) v(vcm) i(vtap_p) i(vtap_n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
.endc
.end
