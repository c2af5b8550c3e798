.include tutis_opamp.spice

.subckt tutis_reset_switch vdda vssa a b vcm rst

* drivers
xmi1p rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ rst inverter
xmi1n rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ rst inverter
xmi2p rstd rstb vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, true phase
xmi2n rstd rstb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ second inverter, true phase

* series switches
xmn_a a rstd mid vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries the current at ss cold
xmp_a a rstb mid vdda sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances injection
xmn_b mid rstd b vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries the current at ss cold
xmp_b mid rstb b vdda sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances injection

* shunt to vcm while open
xmn_c mid rstb vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drains leakage to vcm
xmp_c mid rstd vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drains leakage to vcm
.ends tutis_reset_switch

.subckt tutis_feedback vdda vssa vcm sum out rst

* feedback capacitor, 9.9 pf in six units
xcf1 sum out sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcf2 sum out sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcf3 sum out sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcf4 sum out sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcf5 sum out sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcf6 sum out sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57

* reset path
xrr out rr vssa sky130_fd_pr__res_high_po_0p35 l=7.1  $ 8 kohm, reset bandwidth and stability with the cable
xsw vdda vssa rr sum vcm rst tutis_reset_switch
.ends tutis_feedback

* the stability bench breaks the loop between tutis_feedback and the amplifier input
.subckt tutis_integrator vdda vssa vcm sum out rst en ibias
xamp vdda vssa vcm sum out ibias en tutis_opamp
xfb vdda vssa vcm sum out rst tutis_feedback
.ends tutis_integrator
