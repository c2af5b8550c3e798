TUTIS ratio of 3 pF over a 2 pF reference, one denominator and one numerator from power-down

.param cx=3p
.param vdump_offset=0
.param cb=2p diff=0 ratiometric=1
.param t_stop=1 t_gap=0 clk_hold_level=1
.param t_enable=1u
.include $ROOT/circuits/tutis_analog.spice
.include $ROOT/benches/converter.spice

.control
set num_threads=1
save i(vsupply) v(en) v(rst) v(valid) v(ovr) v(vtp) v(vtn) v(vcm) i(vtap_p) i(vtap_n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
+ v(den) v(err) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(ratio4) v(ratio5) v(ratio6) v(ratio7)
+ v(ratio8) v(ratio9) v(ratio10) v(ratio11) v(ratio12) v(ratio13) v(ratio14) v(ratio15)
tran 10n 110.2u
wrdata convert_ratio.txt i(vsupply) v(en) v(rst) v(valid) v(ovr) v(vtp) v(vtn) v(vcm) i(vtap_p) i(vtap_n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
wrdata convert_ratio_word.txt v(valid) v(den) v(err) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(ratio4)
+ v(ratio5) v(ratio6) v(ratio7) v(ratio8) v(ratio9) v(ratio10) v(ratio11) v(ratio12) v(ratio13) v(ratio14)
+ v(ratio15)
.endc
.end
