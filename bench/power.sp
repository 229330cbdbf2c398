chasp supply power, high range, zero phase error
.include netlist/chasp.sp
.include netlist/chasp_lpf.sp
.include bench/stimulus.inc

* supply, reference and pins
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xrange range 0 bench_pin level=1 at=0 from=1

xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay=1n

* the blocks of chasp, wired as in the top cell, with the pfd and drivers on their own supply
xpfd ref fb en up_n dn_n vdig 0 chasp_pfd
xdrv up_n dn_n gp_out gp_dum gn_out gn_dum vdig 0 chasp_drv
xpump gp_out gp_dum gn_out gn_dum src_p src_n out out dum vdd 0 chasp_pump
xmirror iref range en src_p src_n dum ibuf vdd 0 chasp_mirror
xbuf out dum dum ibuf en vdd 0 chasp_buf

vsense out filter 0
xlpf filter 0 chasp_lpf
.ic v(filter)=0.55 v(xlpf.mid)=0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd vdd#branch vdig#branch
tran 5p 41n
unlet supply digital
meas tran supply avg vdd#branch from=21n to=41n
meas tran digital avg vdig#branch from=21n to=41n
let digital_mw = -digital*v(vdd)[0]*1e3
let power = -(supply + digital)*v(vdd)[0]*1e3
let digital_pc = -digital*2n*1e12
echo "pfd_drv_mw = $&digital_mw"
echo "pfd_drv_charge_pc = $&digital_pc"
echo "power_mw = $&power"
.endc
.end
