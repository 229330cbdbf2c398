chasp supply power, high range, zero phase error
.include netlist/chasp.sp
.include netlist/chasp_lpf.sp
.include bench/stimulus.inc

* supply, reference and pins
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vctrl vctrl 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xen_logic en_logic 0 bench_pin level=1 at=2n from=0
xrange range 0 bench_pin level=1 at=0 from=1

xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay=1n

* the blocks of chasp, wired as in the top cell, with the logic and its clock taps on one supply of
* their own and the pfd and drivers on another
* The blocks take EN and RANGE directly, which the logic's outputs equal once its hold is over, so the run need not
* wait out the 96-cycle hold. The logic's own EN rises at 2 ns, so that its flops start from their reset,
* and it is still counting its hold in the measured cycles, which draws more than it does once held.
xref_tap ref_logic ref vctrl 0 sg13g2_buf_1
xfb_tap fb_spare fb vctrl 0 sg13g2_buf_1
xctrl ref_logic en_logic range pfd_en bias_en range_out vctrl 0 chasp_ctrl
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
save vdd vdd#branch vdig#branch vctrl#branch
tran 5p 41n
unlet supply digital logic
meas tran supply avg vdd#branch from=21n to=41n
meas tran digital avg vdig#branch from=21n to=41n
meas tran logic avg vctrl#branch from=21n to=41n
let digital_mw = -digital*v(vdd)[0]*1e3
let digital_pc = -digital*2n*1e12
let logic_mw = -logic*v(vdd)[0]*1e3
let power = -(supply + digital + logic)*v(vdd)[0]*1e3
echo "pfd_drv_mw = $&digital_mw"
echo "pfd_drv_charge_pc = $&digital_pc"
echo "ctrl_mw = $&logic_mw"
echo "power_mw = $&power"
.endc
.end
