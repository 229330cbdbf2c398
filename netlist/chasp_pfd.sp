* chasp_pfd: nine-gate nand phase-frequency detector with delayed reset
* widths set by hand on the charge and reset benches, inside the sizing box
.subckt chasp_pfd REF FB EN UP_N DN_N VDD VSS

* input inverters
xin_ref_n ref_n REF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ swarm width, starts the up pulse, 2 um floor
xin_ref_p ref_n REF VDD VDD sg13_lv_pmos w=5.13u l=0.13u ng=1 as=1.539p ad=1.539p ps=10.86u pd=10.86u $ swarm width, switches at the falling REF edge only
xin_fb_n fb_n FB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same as the ref inverter
xin_fb_p fb_n FB VDD VDD sg13_lv_pmos w=5.13u l=0.13u ng=1 as=1.539p ad=1.539p ps=10.86u pd=10.86u $ same as the ref inverter

* up edge gate, a_up = nand(ref_n, UP_N)
xa_up_n1 a_up ref_n a_up_s VSS sg13_lv_nmos w=2.235u l=0.13u ng=1 as=0.6705p ad=0.6705p ps=5.07u pd=5.07u $ swarm width, pulls a_up down at the falling REF edge only
xa_up_n2 a_up_s UP_N VSS VSS sg13_lv_nmos w=2.235u l=0.13u ng=1 as=0.6705p ad=0.6705p ps=5.07u pd=5.07u $ swarm width, pulls a_up down at the falling REF edge only
xa_up_p1 a_up ref_n VDD VDD sg13_lv_pmos w=7.22u l=0.13u ng=1 as=2.166p ad=2.166p ps=15.04u pd=15.04u $ swarm width, rising a_up starts the up pulse, 4 um floor
xa_up_p2 a_up UP_N VDD VDD sg13_lv_pmos w=1.115u l=0.13u ng=1 as=0.3345p ad=0.3345p ps=2.83u pd=2.83u $ swarm width, UP_N feedback, sets no pulse edge

* up latch, b_up = nand(a_up, c_up), c_up = not(b_up (rst + rq_latch))
xb_up_n1 b_up a_up b_up_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ swarm width, the latch sets neither pulse edge
xb_up_n2 b_up_s c_up VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ swarm width, the latch sets neither pulse edge
xb_up_p1 b_up a_up VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch, sets neither pulse edge, small to spare the supply charge
xb_up_p2 b_up c_up VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch, sets neither pulse edge, small to spare the supply charge
xc_up_n1 c_up b_up c_up_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ swarm width, the latch sets neither pulse edge
xc_up_n2 c_up_s rst VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ swarm width, the latch sets neither pulse edge
xc_up_p1 c_up b_up VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch, sets neither pulse edge, small to spare the supply charge
xc_up_p2 c_up rst c_up_m VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ in series with xc_up_p3, twice the width
xc_up_n3 c_up_s rq_latch VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ re-arms the latch once rq_latch rises, without waiting for rst
xc_up_p3 c_up_m rq_latch VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ resets the latch only while rst and rq_latch are both low

* up output, UP_N = nand(a_up, b_up, rst)
xu_n1 UP_N a_up u_s1 VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ late input a_up next to the output, wide so the late pulse reaches ground before the reset
xu_n2 u_s1 b_up u_s2 VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ same as xu_n1, three-high stack
xu_n3 u_s2 rst VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ same as xu_n1, three-high stack
xu_p1 UP_N a_up VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds UP_N high between pulses, small to keep its drain off the output. Below 1 um the dc point of the bench settles between states
xu_p2 UP_N b_up VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as xu_p1
xu_p3 UP_N rst VDD VDD sg13_lv_pmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u $ ends the up pulse, wide for a short overlap and a steep end edge

* down edge gate, a_dn = nand(fb_n, DN_N)
xa_dn_n1 a_dn fb_n a_dn_s VSS sg13_lv_nmos w=2.235u l=0.13u ng=1 as=0.6705p ad=0.6705p ps=5.07u pd=5.07u $ same as the up edge gate
xa_dn_n2 a_dn_s DN_N VSS VSS sg13_lv_nmos w=2.235u l=0.13u ng=1 as=0.6705p ad=0.6705p ps=5.07u pd=5.07u $ same as the up edge gate
xa_dn_p1 a_dn fb_n VDD VDD sg13_lv_pmos w=7.22u l=0.13u ng=1 as=2.166p ad=2.166p ps=15.04u pd=15.04u $ same as the up edge gate
xa_dn_p2 a_dn DN_N VDD VDD sg13_lv_pmos w=1.115u l=0.13u ng=1 as=0.3345p ad=0.3345p ps=2.83u pd=2.83u $ same as the up edge gate

* down latch
xb_dn_n1 b_dn a_dn b_dn_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the up latch
xb_dn_n2 b_dn_s c_dn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the up latch
xb_dn_p1 b_dn a_dn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the up latch
xb_dn_p2 b_dn c_dn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the up latch
xc_dn_n1 c_dn b_dn c_dn_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the up latch
xc_dn_n2 c_dn_s rst VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the up latch
xc_dn_p1 c_dn b_dn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the up latch
xc_dn_p2 c_dn rst c_dn_m VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same as the up latch
xc_dn_n3 c_dn_s rq_latch VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the up latch
xc_dn_p3 c_dn_m rq_latch VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same as the up latch

* down output, DN_N = nand(a_dn, b_dn, rst)
xd_n1 DN_N a_dn d_s1 VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ same as the up output gate
xd_n2 d_s1 b_dn d_s2 VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ same as the up output gate
xd_n3 d_s2 rst VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ same as the up output gate
xd_p1 DN_N a_dn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the up output gate
xd_p2 DN_N b_dn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same as the up output gate
xd_p3 DN_N rst VDD VDD sg13_lv_pmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u $ same as the up output gate

* enable inverter
xen_n en_n EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ static pin, no timing
xen_p en_n EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ static pin, no timing

* reset gate, rq = not(a_up b_up a_dn b_dn + en_n)
* two half-width stacks with the edge inputs in swapped order, so the pull-down
* delay is the same whichever edge arrives last
* The stacks are kept narrow. When a_up and a_dn rise together, rq falls at once and
* couples back onto both, which delays both pulse starts by a few ps. With a phase error
* only the late start sees it, so a wide stack turns into a step of the on-time near zero error.
xr_n1 rq a_up r_s1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ half of the reset pull-down, narrow so its gate load on a_up and a_dn stays small
xr_n2 r_s1 a_dn r_s2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ half of the reset pull-down, narrow so its gate load on a_up and a_dn stays small
xr_n3 r_s2 b_up r_s3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ half of the reset pull-down, narrow so its gate load on a_up and a_dn stays small
xr_n4 r_s3 b_dn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ half of the reset pull-down, narrow so its gate load on a_up and a_dn stays small
xr_n5 rq a_dn r_t1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ mirror of the first stack
xr_n6 r_t1 a_up r_t2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ mirror of the first stack
xr_n7 r_t2 b_dn r_t3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ mirror of the first stack
xr_n8 r_t3 b_up VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ mirror of the first stack
xr_en_n rq en_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ static, holds the reset while EN is low
xr_en_p r_m en_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ static. Wider ends the reset sooner but lets the reset path recover further by the next edge, which widens the overlap at ss
xr_p1 rq a_up r_m VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ ends the reset only
xr_p2 rq a_dn r_m VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ ends the reset only
xr_p3 rq b_up r_m VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ ends the reset only
xr_p4 rq b_dn r_m VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ ends the reset only

* reset delay
xdl1_n rd1 rq VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ ends the reset only, light load on rq
xdl1_p rd1 rq VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ delay stage, rd1 rising carries the reset
xdl2_n rst rd1 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u $ rst falling carries the reset into both latches and output gates
xdl2_p rst rd1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ ends the reset only

* latch reset request, rq_latch = not(a_up a_dn b_up b_dn + en_n)
* A copy of rq that drives only the latches. It rises as soon as one side is done (latch flipped or
* input low), so a latch re-arms without waiting for the delayed reset to end. The reset path itself
* is left alone, because its release at 500 MHz sets the overlap at the slow corner.
* Hazard: with one input already low, rq_latch can rise only about 12 ps after the other latch has
* flipped (ss_cold, 1.2 ns lead). The a-input pull-ups also keep it driven while one side is set.
xrl_n1 rq_latch a_up rl_s1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ falls well before rst, so its input order does not matter
xrl_n2 rl_s1 a_dn rl_s2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same as xrl_n1
xrl_n3 rl_s2 b_up rl_s3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same as xrl_n1
xrl_n4 rl_s3 b_dn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same as xrl_n1
xrl_en_n rq_latch en_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ static, holds the latches reset while EN is low
xrl_en_p rl_m en_n VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ static, wide, in series with every release device
xrl_p1 rq_latch a_up rl_m VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ ends the latch reset only
xrl_p2 rq_latch a_dn rl_m VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ ends the latch reset only
xrl_p3 rq_latch b_up rl_m VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ the usual release, once the latch has flipped
xrl_p4 rq_latch b_dn rl_m VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ the usual release, once the latch has flipped

* wire-load estimates
cw_up UP_N VSS 3f $ wire-load estimate, output to drivers
cw_dn DN_N VSS 3f $ wire-load estimate, output to drivers
cw_rst rst VSS 4f $ wire-load estimate, reset to both latches
cw_rq rq VSS 2f $ wire-load estimate
cw_aup a_up VSS 2f $ wire-load estimate
cw_adn a_dn VSS 2f $ wire-load estimate
cw_bup b_up VSS 2f $ wire-load estimate
cw_bdn b_dn VSS 2f $ wire-load estimate
cw_rql rq_latch VSS 2f $ wire-load estimate
.ends chasp_pfd
