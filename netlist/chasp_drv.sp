* chasp_drv: steering-switch gate drivers
* widths set by hand on the offset bench, inside the sizing box
* UP_N and DN_N each drive one shared inverter whose start edge is the strong one, because the
* late pulse is only the reset overlap wide and must still reach its rail. The last stages drive
* both edges hard. At tt each output switch turns on 14 to 17 ps before its dummy switch turns off,
* and turns off 11 ps (up) or 51 ps (down) after the dummy switch is back on. The up overlap at the
* end is kept short, because a long overlap lets the gate kicks on src_p land apart, so the up
* charge falls as OUT rises. The up and down dummy-off windows set the charge, and dn_x and dn_y
* are sized so that the down window follows the up window over the corners.
.subckt chasp_drv UP_N DN_N GP_OUT GP_DUM GN_OUT GN_DUM VDD VSS

* up, first inversion shared by both gates
xup_in_n up_a UP_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ ends the pulse, 2 um floor for random timing
xup_in_p up_a UP_N VDD VDD sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u $ starts the pulse, drives both branches

* up, three more inversions to GP_OUT
xup_x_n up_x up_a VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ starts the pulse
xup_x_p up_x up_a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ ends the pulse, 4 um floor for random timing
xup_y_n up_y up_x VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ ends the pulse, sets the up switch-off margin near 12 ps at tt
xup_y_p up_y up_x VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ starts the pulse, drives the last stage
xgp_out_n GP_OUT up_y VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ turns the out switch on, fast edge into the switch gate
xgp_out_p GP_OUT up_y VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ turns the out switch off, fast so its kick meets the dummy switch's

* up, inversion, transmission gate and last inversion to GP_DUM
xup_mid_n up_m up_a VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ starts the pulse
xup_mid_p up_m up_a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ ends the pulse, 4 um floor for random timing
xup_tg_n up_t VDD up_m VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ stands in for the fourth inversion of the other branch
xup_tg_p up_t VSS up_m VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ stands in for the fourth inversion of the other branch
xgp_dum_n GP_DUM up_t VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ turns the dummy switch back on, fast
xgp_dum_p GP_DUM up_t VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ turns the dummy switch off after the out switch is on, sets the up charge

* dn, first inversion shared by both gates
xdn_in_n dn_a DN_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same as the up chain
xdn_in_p dn_a DN_N VDD VDD sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u $ same as the up chain

* dn, three more inversions to GN_DUM
xdn_x_n dn_x dn_a VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same as the up chain
xdn_x_p dn_x dn_a VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ wide so the down dummy window scales with the up one over the corners
xdn_y_n dn_y dn_x VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ ends the dummy-off window, balanced against the up window
xdn_y_p dn_y dn_x VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.25p ad=2.25p ps=15.6u pd=15.6u $ holds the dummy switch on some 15 ps into the pulse
xgn_dum_n GN_DUM dn_y VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ turns the dummy switch off, fast
xgn_dum_p GN_DUM dn_y VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ turns the dummy switch back on, fast

* dn, inversion, transmission gate and last inversion to GN_OUT
xdn_mid_n dn_m dn_a VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ starts the pulse early, so the out switch leads the dummy switch
xdn_mid_p dn_m dn_a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ ends the pulse late, 4 um floor for random timing
xdn_tg_n dn_t VDD dn_m VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same as the up chain
xdn_tg_p dn_t VSS dn_m VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ same as the up chain
xgn_out_n GN_OUT dn_t VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ turns the out switch off, fast so its kick meets the dummy switch's
xgn_out_p GN_OUT dn_t VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ turns the out switch on, fast edge into the switch gate

* wire-load estimates
cw_gpout GP_OUT VSS 5f $ wire-load estimate, driver to switch gate
cw_gpdum GP_DUM VSS 5f $ wire-load estimate, driver to switch gate
cw_gnout GN_OUT VSS 5f $ wire-load estimate, driver to switch gate
cw_gndum GN_DUM VSS 5f $ wire-load estimate, driver to switch gate
cw_upa up_a VSS 1f $ wire-load estimate
cw_upx up_x VSS 1f $ wire-load estimate
cw_upy up_y VSS 1f $ wire-load estimate
cw_upm up_m VSS 1f $ wire-load estimate
cw_upt up_t VSS 1f $ wire-load estimate
cw_dna dn_a VSS 1f $ wire-load estimate
cw_dnx dn_x VSS 1f $ wire-load estimate
cw_dny dn_y VSS 1f $ wire-load estimate
cw_dnm dn_m VSS 1f $ wire-load estimate
cw_dnt dn_t VSS 1f $ wire-load estimate
.ends chasp_drv
