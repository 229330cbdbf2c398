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
xbias_leg bias_n IBUF VDD VDD sg13_lv_pmos w=3.75u l=2u as=1.28p ad=1.28p ps=8.18u pd=8.18u $ 5 uA into the nmos diode
xbias_n bias_n bias_n VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ nmos diode, tail reference
xfoldb_leg bias_fold IBUF VDD VDD sg13_lv_pmos w=1.88u l=2u as=0.64p ad=0.64p ps=4.44u pd=4.44u $ 2.5 uA
xfoldb bias_fold bias_fold VSS VSS sg13_lv_nmos w=5u l=10u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ diode at a tenth of the bottom sources, same L
xoff_fold bias_fold en_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom sources off while disabled
xoff_gp1 gate_p1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ top mirror off while disabled
xcascn_leg casc_n IBUF VDD VDD sg13_lv_pmos w=3.75u l=2u as=1.28p ad=1.28p ps=8.18u pd=8.18u $ 5 uA
xcascn casc_n casc_n VSS VSS sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ narrow diode sets the wide-swing nmos cascode gate
xcascp_leg casc_p bias_n VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 5 uA
xcascp casc_p casc_p VDD VDD sg13_lv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ narrow diode keeps the top mirror out of triode

* start-up aid
* The bottom-source gates carry several pF, which their 2.5 uA diode alone needs about 1 us to charge,
* and the input pairs starve both folded branches until then. The aid charges the gates while the
* copy of the diode sinks less than the 1.25 uA leg, so it turns off near the final bias.
xstart_leg start IBUF VDD VDD sg13_lv_pmos w=0.94u l=2u as=0.32p ad=0.32p ps=2.62u pd=2.62u $ 1.25 uA, half the diode current
xstart_sense start bias_fold VSS VSS sg13_lv_nmos w=5u l=10u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ copy of the diode, same L so the trip point tracks it over the corners
xstart_off start en_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ aid off while disabled
xstart_fold VDD start bias_fold VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak enough for the sense to stop it near the final bias

* class-AB bias, replicas of the output and floating devices
xabn_leg ab_n IBUF VDD VDD sg13_lv_pmos w=3.75u l=2u as=1.28p ad=1.28p ps=8.18u pd=8.18u $ 5 uA
xabn_float ab_n ab_n rep_n VSS sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ replica of the floating nmos at half its current
xabn_out rep_n rep_n VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ replica at a fourth and a half of the output width, for about 30 uA idle
xabp_out rep_p rep_p VDD VDD sg13_lv_pmos w=15u l=0.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u $ same ratio as the nmos replica
xabp_float ab_p ab_p rep_p VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ replica of the floating pmos at half its current
xabp_leg ab_p bias_n VSS VSS sg13_lv_nmos w=1.25u l=2u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ 2.5 uA

* nmos input pair
xtail_n tail_n bias_n VSS VSS sg13_lv_nmos w=12.5u l=2u ng=2 as=2.8p ad=2.1p ps=15.9u pd=7.3u $ 25 uA tail
xin_n1 fold_p1 INN tail_n VSS sg13_lv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=270u pd=249u $ weak inversion, 480 um2 for offset
xin_n2 fold_p2 INP tail_n VSS sg13_lv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=270u pd=249u $ weak inversion, 480 um2 for offset

* pmos input pair, well at its common source
xtail_p tail_p IBUF VDD VDD sg13_lv_pmos w=18.75u l=2u ng=3 as=4.3p ad=3.0p ps=24.5u pd=13.8u $ 25 uA tail
xin_p1 fold_n1 INN tail_p tail_p sg13_lv_pmos w=120u l=1u ng=12 as=25.2p ad=22.8p ps=142u pd=125u $ weak inversion, 120 um2, no larger to keep the gate coupling from OUT to DUM low
xin_p2 fold_n2 INP tail_p tail_p sg13_lv_pmos w=120u l=1u ng=12 as=25.2p ad=22.8p ps=142u pd=125u $ weak inversion, 120 um2, no larger to keep the gate coupling from OUT to DUM low

* summing circuit
* The mirror is placed on the short top sources, so its pole sits near 100 MHz. The long bottom
* sources that offset needs would put it near 10 MHz, and that doublet slows the recovery of dum.
xfold_p1 fold_p1 gate_p1 VDD VDD sg13_lv_pmos w=14u l=1.5u ng=4 as=3.6p ad=2.4p ps=22.2u pd=14.4u $ 25 uA, short enough to keep the mirror pole near 100 MHz
xfold_p2 fold_p2 gate_p1 VDD VDD sg13_lv_pmos w=14u l=1.5u ng=4 as=3.6p ad=2.4p ps=22.2u pd=14.4u $ 25 uA, mirror output
xcasc_p1 gate_p1 casc_p fold_p1 VDD sg13_lv_pmos w=80u l=0.5u ng=8 as=20.4p ad=17.0p ps=122u pd=103u $ cascode
xcasc_p2 gate_p casc_p fold_p2 VDD sg13_lv_pmos w=80u l=0.5u ng=8 as=20.4p ad=17.0p ps=122u pd=103u $ cascode
xfloat_n1 gate_p1 ab_n gate_n1 VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ copy of the class-AB pair keeps both branches alike
xfloat_p1 gate_n1 ab_p gate_p1 VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ copy of the class-AB pair keeps both branches alike
xfloat_n gate_p ab_n gate_n VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ class-AB control, nmos side
xfloat_p gate_n ab_p gate_p VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ class-AB control, pmos side
xcasc_n1 gate_n1 casc_n fold_n1 VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ cascode
xcasc_n2 gate_n casc_n fold_n2 VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ cascode
xfold_n1 fold_n1 bias_fold VSS VSS sg13_lv_nmos w=50u l=10u ng=5 as=12.8p ad=10.2p ps=76u pd=61u $ 25 uA, 500 um2 for offset, static gate
xfold_n2 fold_n2 bias_fold VSS VSS sg13_lv_nmos w=50u l=10u ng=5 as=12.8p ad=10.2p ps=76u pd=61u $ 25 uA, 500 um2 for offset, static gate

* class-AB output
xout_p OUT gate_p VDD VDD sg13_lv_pmos w=67.5u l=0.5u ng=15 as=15.3p ad=12.8p ps=98.4u pd=76.6u $ about 30 uA idle, sources 120 uA
xout_n OUT gate_n VSS VSS sg13_lv_nmos w=13.5u l=0.5u ng=3 as=3.06p ad=2.3p ps=20.0u pd=15.4u $ about 30 uA idle, sinks 120 uA

* miller compensation
xcomp_p OUT comp_p cap_cmim w=52u l=52u $ 4 pF, since the 30 uA output idle puts the output pole near 40 MHz
xzero_p comp_p gate_p VSS rppd w=1u l=19u $ about 5 kohm, above 1/gm of the output pair at 30 uA, so the zero sits in the left half plane near the output pole
xcomp_n OUT comp_n cap_cmim w=52u l=52u $ 4 pF
xzero_n comp_n gate_n VSS rppd w=1u l=19u $ about 5 kohm
.ends chasp_buf
