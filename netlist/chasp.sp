* chasp: pfd, switch drivers, steering pump, mirror bank and dummy-node buffer
.subckt chasp REF FB IREF RANGE EN OUT VDD VSS
xpfd REF FB EN up_n dn_n VDD VSS chasp_pfd
xdrv up_n dn_n gp_out gp_dum gn_out gn_dum VDD VSS chasp_drv
xpump gp_out gp_dum gn_out gn_dum src_p src_n OUT OUT dum VDD VSS chasp_pump
xmirror IREF RANGE EN src_p src_n dum ibuf VDD VSS chasp_mirror
xbuf OUT dum dum ibuf EN VDD VSS chasp_buf
.ends chasp
