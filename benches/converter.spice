* converter testbench: supply, references, clock, sensor, logic and the macro

* KLU factors the extracted core's matrix in half the time of the default solver;
* no deck that includes this file runs .noise, which KLU breaks
.option klu

* supply and references, each through its pin's source impedance
vsupply vdda_src 0 {vdd}
rsupply vdda_src vdda 0.5
cdecouple vdda 0 10n
vref_cm vcm_src 0 0.6
rref_cm vcm_src vcm 10
cref_cm vcm 0 100n
vref_dump vdump_src 0 {0.6 + vdump_offset}
rref_dump vdump_src vdump 10
cref_dump vdump 0 100n
vref_tp vtp_src 0 1.05
rref_tp vtp_src vtp 10
cref_tp vtp 0 100n
vref_tn vtn_src 0 0.15
rref_tn vtn_src vtn 10
cref_tn vtn 0 100n
vref_exc vexc_src 0 0.9
rref_exc vexc_src vexc 10
cref_exc vexc 0 100n

* 10 MHz clock, enable and logic reset with 1 ns edges
* a run can hold the clock at its level from t_stop for t_gap, and the clock then runs t_stretch late
* t_gap = t_stretch with the clock held high from inside a high phase stretches that phase by t_stretch
* a deck sets t_stretch after including this file, because the last .param of a name wins
.param t_stretch=0
vclock clk_run 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vclock_late clk_late 0 pulse(0 {vdd} {50n + t_stretch} 1n 1n 49n 100n)
bclock clk_src 0 v = (time > t_stop && time < t_stop + t_gap) ? v(clk_hold) : (time > t_stop ? v(clk_late) : v(clk_run))
vclock_hold clk_hold 0 {clk_hold_level * vdd}
rclock clk_src clk 50
vreset rstn_src 0 pwl(0 0 200n 0 201n {vdd})
rreset rstn_src rst_n 1k
creset rst_n 0 20f
venable en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
renable en_src en 1k
cenable en 0 20f
vdiff diff_src 0 {diff * vdd}
rdiff diff_src diff 1k
cdiff diff 0 20f
vratio ratio_src 0 {ratiometric * vdd}
rratio ratio_src ratiometric 1k
cratio ratiometric 0 20f

* sensor pair with its cables, cb from the second electrode
cx exc sense {cx}
cxb exc_b sense {cb}
ccable_exc exc 0 20p
ccable_exc_b exc_b 0 20p
ccable_sense sense 0 20p

* sequencer and counter under icarus
.model tutis_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tutis_logic.vvp"]
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=1n t_fall=1n
ain [clk rst_n en cmp diff ratiometric clk_lost] [clk_d rst_n_d en_d cmp_d diff_d ratiometric_d clk_lost_d] to_logic
alogic [clk_d rst_n_d en_d cmp_d diff_d ratiometric_d clk_lost_d]
+ [pd_n_d rst_d exc_hi_d exc_b_hi_d cp_d cn_d fp_d fn_d
+  code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  ratio15_d ratio14_d ratio13_d ratio12_d ratio11_d ratio10_d ratio9_d ratio8_d
+  ratio7_d ratio6_d ratio5_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d
+  valid_d ovr_d err_d den_d] tutis_cosim
aout [pd_n_d rst_d exc_hi_d exc_b_hi_d cp_d cn_d fp_d fn_d valid_d ovr_d err_d den_d]
+ [pd_n_o rst_o exc_hi_o exc_b_hi_o cp_o cn_o fp_o fn_o valid ovr err den] to_analog
acode [code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [code15 code14 code13 code12 code11 code10 code9 code8
+  code7 code6 code5 code4 code3 code2 code1 code0] to_analog
aratio [ratio15_d ratio14_d ratio13_d ratio12_d ratio11_d ratio10_d ratio9_d ratio8_d
+  ratio7_d ratio6_d ratio5_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d]
+ [ratio15 ratio14 ratio13 ratio12 ratio11 ratio10 ratio9 ratio8
+  ratio7 ratio6 ratio5 ratio4 ratio3 ratio2 ratio1 ratio0] to_analog

* logic outputs reach the macro through the output resistance of their cells
rpd pd_n_o pd_n 500
rrst rst_o rst 500
rexc exc_hi_o exc_hi 500
rexc_b exc_b_hi_o exc_b_hi 500
rcp cp_o cp 500
rcn cn_o cn 500
rfp fp_o fp 500
rfn fn_o fn 500

* tap currents, for rc of the drawn paths
vtap_p vtp vtp_pin 0
vtap_n vtn vtn_pin 0

xtutis vdda 0 vcm vdump vtp_pin vtn_pin vexc exc exc_b sense pd_n clk rst exc_hi exc_b_hi cp cn fp fn cmp clk_lost
+ tutis_analog
cguard_flag clk_lost 0 5f
