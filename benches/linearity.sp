TUTIS conversions of 0.5, 2 and 3.5 pF in a row

.param cx=0.5p
.param vdump_offset=0
.param cb=0 diff=0 ratiometric=0
.param t_stop=1 t_gap=0 clk_hold_level=1
.param t_enable=1u
.include $ROOT/circuits/tutis_analog.spice
.include $ROOT/benches/converter.spice

* the sensor moves between conversions, in the first reset cycles while exc is at ground
.param t_first={t_enable + 7.35u}
cstep1 sense step1 1.5p
cstep2 sense step2 1.5p
sstep1_on exc step1 move1 0 sensor_switch
sstep1_off step1 0 stay1 0 sensor_switch
sstep2_on exc step2 move2 0 sensor_switch
sstep2_off step2 0 stay2 0 sensor_switch
vmove1 move1 0 pwl(0 0 {t_first + 50u} 0 {t_first + 50.001u} 1)
vstay1 stay1 0 pwl(0 1 {t_first + 50u} 1 {t_first + 50.001u} 0)
vmove2 move2 0 pwl(0 0 {t_first + 100u} 0 {t_first + 100.001u} 1)
vstay2 stay2 0 pwl(0 1 {t_first + 100u} 1 {t_first + 100.001u} 0)
.model sensor_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14

.control
set num_threads=1
save i(vsupply) v(en) v(rst) v(valid) v(ovr) v(vtp) v(vtn) v(vcm) i(vtap_p) i(vtap_n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
tran 10n 160.2u
wrdata linearity.txt i(vsupply) v(en) v(rst) v(valid) v(ovr) v(vtp) v(vtn) v(vcm) i(vtap_p) i(vtap_n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
.endc
.end
