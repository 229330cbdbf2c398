* chasp_buf: complementary-input folded-cascode buffer with class-AB output, holds the dummy node at the pump output
.subckt chasp_buf INP INN OUT IBUF EN VDD VSS

* enable
xinv_p en_n EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter, static
xinv_n en_n EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter, static
xoff_ibuf IBUF EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds every pmos source off while disabled
xoff_bias bias_n en_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds every nmos source off while disabled
xoff_ab ab_n en_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ class-AB bias off
xoff_gp gate_p EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output pmos off, so OUT floats
xoff_gn gate_n en_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output nmos off, so OUT floats

* bias from the 10 uA that the mirror bank sinks
xbias_p IBUF IBUF VDD VDD sg13_lv_pmos w=7.5u l=2u ng=2 as=2.55p ad=1.43p ps=16.4u pd=8.26u $ 10 uA diode, same L as the sources it feeds
xbias_leg bias_n IBUF VDD VDD sg13_lv_pmos w=7.5u l=2u ng=2 as=2.55p ad=1.43p ps=16.4u pd=8.26u $ 10 uA into the nmos diode
xbias_n bias_n bias_n VSS VSS sg13_lv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u $ nmos diode, tail reference
xcascn_leg casc_n IBUF VDD VDD sg13_lv_pmos w=3.75u l=2u as=1.28p ad=1.28p ps=8.18u pd=8.18u $ 5 uA
xcascn casc_n casc_n VSS VSS sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ narrow diode sets the wide-swing nmos cascode gate
xcascp_leg casc_p bias_n VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 5 uA
xcascp casc_p casc_p VDD VDD sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ narrow diode sets the wide-swing pmos cascode gate

* class-AB bias, replicas of the output and floating devices at 5 uA
xabn_leg ab_n IBUF VDD VDD sg13_lv_pmos w=3.75u l=2u as=1.28p ad=1.28p ps=8.18u pd=8.18u $ 5 uA
xabn_float ab_n ab_n rep_n VSS sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ replica of the floating nmos at half its current
xabn_out rep_n rep_n VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ replica of the output nmos at a sixth of its current
xabp_out rep_p rep_p VDD VDD sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ replica of the output pmos at a sixth of its current
xabp_float ab_p ab_p rep_p VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ replica of the floating pmos at half its current
xabp_leg ab_p bias_n VSS VSS sg13_lv_nmos w=1.25u l=2u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ 5 uA

* nmos input pair
xtail_n tail_n bias_n VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ 40 uA tail
xin_n1 fold_p1 INN tail_n VSS sg13_lv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=270u pd=249u $ weak inversion, 480 um2 for offset
xin_n2 fold_p2 INP tail_n VSS sg13_lv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=270u pd=249u $ weak inversion, 480 um2 for offset

* pmos input pair, well at its common source
xtail_p tail_p IBUF VDD VDD sg13_lv_pmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u $ 40 uA tail
xin_p1 fold_n1 INN tail_p tail_p sg13_lv_pmos w=160u l=1.5u ng=16 as=33.4p ad=30.4p ps=187u pd=166u $ weak inversion, 240 um2 for offset
xin_p2 fold_n2 INP tail_p tail_p sg13_lv_pmos w=160u l=1.5u ng=16 as=33.4p ad=30.4p ps=187u pd=166u $ weak inversion, 240 um2 for offset

* summing circuit
xfold_p1 fold_p1 IBUF VDD VDD sg13_lv_pmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u $ 40 uA
xfold_p2 fold_p2 IBUF VDD VDD sg13_lv_pmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u $ 40 uA
xcasc_p1 gate_p1 casc_p fold_p1 VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ cascode
xcasc_p2 gate_p casc_p fold_p2 VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ cascode
xfloat_n1 gate_p1 ab_n gate_n1 VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ copy of the class-AB pair keeps both branches alike
xfloat_p1 gate_n1 ab_p gate_p1 VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ copy of the class-AB pair keeps both branches alike
xfloat_n gate_p ab_n gate_n VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ class-AB control, nmos side
xfloat_p gate_n ab_p gate_p VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ class-AB control, pmos side
xcasc_n1 gate_n1 casc_n fold_n1 VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ cascode
xcasc_n2 gate_n casc_n fold_n2 VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ cascode
xfold_n1 fold_n1 gate_n1 VSS VSS sg13_lv_nmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 40 uA, 400 um2 for offset
xfold_n2 fold_n2 gate_n1 VSS VSS sg13_lv_nmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 40 uA, 400 um2 for offset

* class-AB output
xout_p OUT gate_p VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u $ about 30 uA idle, sources 120 uA
xout_n OUT gate_n VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ about 30 uA idle, sinks 120 uA

* miller compensation
xcomp_p OUT comp_p cap_cmim w=48.3u l=48.3u $ 3.5 pF
xzero_p comp_p gate_p VSS rppd w=1u l=27u $ about 7 kohm, well above 1/gm of the output pair, so the zero sits in the left half plane near the output pole
xcomp_n OUT comp_n cap_cmim w=48.3u l=48.3u $ 3.5 pF
xzero_n comp_n gate_n VSS rppd w=1u l=27u $ about 7 kohm

* wire loads
cw_gate_p gate_p VSS 5f $ wire-load estimate
cw_gate_n gate_n VSS 5f $ wire-load estimate
cw_out OUT VSS 10f $ wire-load estimate
.ends chasp_buf
