* chasp_pump: current-steering switches and dummy-node decap
* the two output switches have their own pins, joined in the top cell, so a bench can sense each
.subckt chasp_pump GP_OUT GP_DUM GN_OUT GN_DUM SRC_P SRC_N OUT_UP OUT_DN DUM VDD VSS

* pmos steering pair
xsp_out SRC_P GP_OUT OUT_UP VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ up current flat to 0.7 V at ss_cold, no wider to spare the drivers and src_p
xsp_dum SRC_P GP_DUM DUM VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ same as the out switch, so src_p sees one load either way

* nmos steering pair
xsn_out SRC_N GN_OUT OUT_DN VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ down current stays flat to 0.4 V at ss_cold, shared drain on src_n
xsn_dum SRC_N GN_DUM DUM VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ same as the out switch

* dummy-node decap
xc_dum DUM VSS cap_cmim w=72u l=72u $ about 7.7 pF, over 50 times the larger source node as extracted (146 fF), so dum moves little per pulse
.ends chasp_pump
