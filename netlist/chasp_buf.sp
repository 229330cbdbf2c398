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
xpark_n OUT en_n INP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds dum at the pump output while disabled, so no source node starts at the rail
xpark_p OUT EN INP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the upper end of the output range at ss_cold

* bias from the 10 uA that the mirror bank sinks
xbias_p IBUF IBUF VDD VDD sg13_lv_pmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ 10 uA diode, same L as the sources it feeds
xbias_leg bias_n IBUF VDD VDD sg13_lv_pmos w=3.75u l=2u as=1.28p ad=1.28p ps=8.18u pd=8.18u $ 5 uA into the nmos diode
xbias_n bias_n bias_n VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ nmos diode, tail reference
xfoldb_leg bias_fold IBUF VDD VDD sg13_lv_pmos w=1.88u l=2u as=0.64p ad=0.64p ps=4.44u pd=4.44u $ 2.5 uA
xfoldb bias_fold bias_fold VSS VSS sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ diode at a tenth of the bottom sources, same L
xoff_fold bias_fold en_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom sources off while disabled
xoff_gp1 gate_p1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ top mirror off while disabled
xcascn_leg casc_n IBUF VDD VDD sg13_lv_pmos w=3.75u l=2u as=1.28p ad=1.28p ps=8.18u pd=8.18u $ 5 uA
xcascn casc_n casc_n VSS VSS sg13_lv_nmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sets the nmos cascode gate so both cascodes fit under the output gate at ff_hot
xcascp_leg casc_p bias_n VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 5 uA
xcascp casc_p casc_p VDD VDD sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ keeps the pmos cascodes out of triode at ff_hot

* enable kicks
* IBUF, casc_p and ab_p start at the upper rail and are pulled down by only 2.5 to 10 uA, which takes up to
* 100 ns. Each cap pulls its node a little past its bias when EN rises, and its own diode brings it back fast.
xkick_ibuf IBUF en_n cap_cmim w=36u l=9u $ about 0.5 pF against the pmos gates on ibuf
xkick_cascp casc_p en_n cap_cmim w=32u l=8u $ about 0.4 pF against the cascode gates
xkick_abp ab_p en_n cap_cmim w=24.5u l=8u $ about 0.3 pF against the floating pmos gates

* start-up aid
* The bottom-source gates carry several pF, which their 2.5 uA diode alone needs about 1 us to charge,
* and the input pairs starve both folded branches until then. The aid charges the gates while the
* copy of the diode sinks less than the 1.25 uA leg, so it turns off near the final bias.
xstart_leg start IBUF VDD VDD sg13_lv_pmos w=0.94u l=2u as=0.32p ad=0.32p ps=2.62u pd=2.62u $ 1.25 uA, half the diode current
xstart_sense start bias_fold VSS VSS sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy of the diode, same L so the trip point tracks it over the corners
xstart_off start en_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ aid off while disabled
xstart_fold VDD start bias_fold VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak enough for the sense to stop it near the final bias

* class-AB bias, replicas of the output and floating devices
xabn_leg ab_n IBUF VDD VDD sg13_lv_pmos w=3.75u l=2u as=1.28p ad=1.28p ps=8.18u pd=8.18u $ 5 uA
xabn_float ab_n ab_n rep_n VSS sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ replica of the floating nmos at half its current
xabn_out rep_n rep_n VSS VSS sg13_lv_nmos w=1.05u l=0.5u as=0.357p ad=0.357p ps=2.78u pd=2.78u $ replica at a 26th of the output width, for about 240 uA idle with the output in ten fingers
xabp_out rep_p rep_p VDD VDD sg13_lv_pmos w=5.25u l=0.5u as=1.785p ad=1.785p ps=11.18u pd=11.18u $ same ratio as the nmos replica
xabp_float ab_p ab_p rep_p VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ replica of the floating pmos at half its current
xabp_leg ab_p bias_n VSS VSS sg13_lv_nmos w=1.25u l=2u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ 2.5 uA

* nmos input pair
xtail_n tail_n bias_n VSS VSS sg13_lv_nmos w=12.5u l=2u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u $ 25 uA tail
xin_n1 fold_p1 INN tail_n VSS sg13_lv_nmos w=120u l=2u ng=4 as=31.8p ad=22.8p ps=182.12u pd=121.52u $ weak inversion, 240 um2, no larger to keep the gate coupling from OUT to DUM low
xin_n2 fold_p2 INP tail_n VSS sg13_lv_nmos w=120u l=2u ng=4 as=31.8p ad=22.8p ps=182.12u pd=121.52u $ weak inversion, 240 um2, no larger to keep the gate coupling from OUT to DUM low

* pmos input pair, well at its common source
xtail_p tail_p IBUF VDD VDD sg13_lv_pmos w=18.75u l=2u ng=1 as=6.375p ad=6.375p ps=38.18u pd=38.18u $ 25 uA tail
xin_p1 fold_n1 INN tail_p tail_p sg13_lv_pmos w=120u l=1u ng=4 as=31.8p ad=22.8p ps=182.12u pd=121.52u $ weak inversion, 120 um2, no larger to keep the gate coupling from OUT to DUM low
xin_p2 fold_n2 INP tail_p tail_p sg13_lv_pmos w=120u l=1u ng=4 as=31.8p ad=22.8p ps=182.12u pd=121.52u $ weak inversion, 120 um2, no larger to keep the gate coupling from OUT to DUM low

* summing circuit
* The mirror is placed on the short top sources, so its pole sits well above the crossover. The long bottom
* sources that offset needs would put it near 10 MHz, and that doublet slows the recovery of dum.
xfold_p1 fold_p1 gate_p1 VDD VDD sg13_lv_pmos w=20u l=0.75u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 25 uA, short for a mirror pole well above the crossover and headroom at ff_hot
xfold_p2 fold_p2 gate_p1 VDD VDD sg13_lv_pmos w=20u l=0.75u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 25 uA, mirror output
xcasc_p1 gate_p1 casc_p fold_p1 VDD sg13_lv_pmos w=80u l=0.5u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u $ cascode
xcasc_p2 gate_p casc_p fold_p2 VDD sg13_lv_pmos w=80u l=0.5u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u $ cascode
xfloat_n1 gate_p1 ab_n gate_n1 VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ copy of the class-AB pair keeps both branches alike
xfloat_p1 gate_n1 ab_p gate_p1 VDD sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ copy of the class-AB pair keeps both branches alike
xfloat_n gate_p ab_n gate_n VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ class-AB control, nmos side
xfloat_p gate_n ab_p gate_p VDD sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ class-AB control, pmos side
xcasc_n1 gate_n1 casc_n fold_n1 VSS sg13_lv_nmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u $ cascode
xcasc_n2 gate_n casc_n fold_n2 VSS sg13_lv_nmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u $ cascode
xfold_n1 fold_n1 bias_fold VSS VSS sg13_lv_nmos w=100u l=5u ng=4 as=26.5p ad=19p ps=152.12u pd=101.52u $ 25 uA, 500 um2 for offset, short enough to leave the cascode its headroom at ff_hot
xfold_n2 fold_n2 bias_fold VSS VSS sg13_lv_nmos w=100u l=5u ng=4 as=26.5p ad=19p ps=152.12u pd=101.52u $ 25 uA, 500 um2 for offset, short enough to leave the cascode its headroom at ff_hot

* class-AB output
xout_p OUT gate_p VDD VDD sg13_lv_pmos w=135u l=0.5u ng=10 as=29.7p ad=29.7p ps=166.4u pd=166.4u $ about 240 uA idle: its gm sets the output pole against the dum decap, and the dum step when the pump's mean current moves
xout_n OUT gate_n VSS VSS sg13_lv_nmos w=27u l=0.5u ng=2 as=9.18p ad=5.13p ps=55.36u pd=27.76u $ about 240 uA idle, same density as the pmos output

* miller compensation
xcomp_p OUT comp_p cap_cmim w=36.8u l=36.8u $ about 2.0 pF, a crossover of 12 to 18 MHz over OUT at ss, 1.08 V, 105 C, where the weak-inversion pairs are slowest, for a faster dum after a range switch
xzero_p comp_p gate_p VSS rppd w=1u l=8u $ about 2.1 kohm, zero above the crossover; 3.2 kohm left 55 degrees at ss_cold, OUT 0.4 V, where the pairs are fastest
xcomp_n OUT comp_n cap_cmim w=36.8u l=36.8u $ about 2.0 pF
xzero_n comp_n gate_n VSS rppd w=1u l=8u $ about 2.1 kohm
.ends chasp_buf
