* chasp: control logic, pfd, switch drivers, steering pump, mirror bank and dummy-node buffer
.subckt chasp REF FB IREF RANGE EN OUT VDD VSS
xctrl ref_logic EN RANGE pfd_en bias_en range_out VDD VSS chasp_ctrl
xanalog REF FB IREF range_out pfd_en bias_en ref_logic OUT VDD VSS chasp_analog
.ends chasp

* the blocks without the logic
* A bench whose EN and RANGE stay fixed takes this cell, since the operating point leaves the flops of an
* enabled chasp_ctrl in no defined state.
.subckt chasp_analog REF FB IREF RANGE PFD_EN BIAS_EN REF_LOGIC OUT VDD VSS

* clock taps of the logic
* The logic clocks a dozen flops from REF, which would delay REF against FB by several ps through the
* source resistance. It takes REF through a buffer instead, and FB carries an equal buffer, so that both
* inputs of the pfd see the same load.
xref_tap REF_LOGIC REF VDD VSS sg13g2_buf_1
xfb_tap fb_spare FB VDD VSS sg13g2_buf_1

xpfd REF FB PFD_EN up_n dn_n VDD VSS chasp_pfd
xdrv up_n dn_n gp_out gp_dum gn_out gn_dum VDD VSS chasp_drv
xpump gp_out gp_dum gn_out gn_dum src_p src_n OUT OUT dum VDD VSS chasp_pump
xmirror IREF RANGE BIAS_EN src_p src_n dum ibuf VDD VSS chasp_mirror
xbuf OUT dum dum ibuf BIAS_EN VDD VSS chasp_buf
.ends chasp_analog
