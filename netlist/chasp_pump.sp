* chasp_pump: current-steering switches and dummy-node decap
.subckt chasp_pump GP_OUT GP_DUM GN_OUT GN_DUM SRC_P SRC_N OUT DUM VDD VSS

* pmos steering pair
xsp_out SRC_P GP_OUT OUT VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 100 uA at under 30 mV in the slow corner, shared drain on src_p
xsp_dum SRC_P GP_DUM DUM VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ same as the out switch, so src_p sees one load either way

* nmos steering pair
xsn_out SRC_N GN_OUT OUT VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 100 uA at under 30 mV in the slow corner, shared drain on src_n
xsn_dum SRC_N GN_DUM DUM VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ same as the out switch

* dummy-node decap
xc_dum DUM VSS cap_cmim w=36.5u l=36.5u $ about 2 pF, holds dum through each pulse

* wire-load estimates
cw_srcp SRC_P VSS 8f $ wire-load estimate, switch to leg drains
cw_srcn SRC_N VSS 8f $ wire-load estimate, switch to leg drains
cw_out OUT VSS 10f $ wire-load estimate, pump output to pin
.ends chasp_pump
