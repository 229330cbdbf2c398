chasp pulse edges at the pfd outputs and the switch gates, zero phase error
.include netlist/chasp.sp
.include bench/stimulus.inc

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xrange range 0 bench_pin level=1 at=0 from=1

* twenty cycles to settle dum before the measured one
xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay=1n

* EN and RANGE stay fixed, so the blocks run without the logic, with EN on both enables
xdut ref fb iref range en en ref_logic out vdd 0 chasp_analog
vsense out out_held 0
vout out_held 0 0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch vdd xdut.up_n xdut.dn_n xdut.gp_out xdut.gn_out
tran 5p 42n 39.9n
let half = v(vdd)[0]/2

* edges in ps after the measured ref edge
meas tran pfd_up_on when xdut.up_n=$&half fall=1 td=40.5n
meas tran pfd_up_off when xdut.up_n=$&half rise=1 td=40.5n
meas tran pfd_dn_on when xdut.dn_n=$&half fall=1 td=40.5n
meas tran pfd_dn_off when xdut.dn_n=$&half rise=1 td=40.5n
meas tran gate_up_on when xdut.gp_out=$&half fall=1 td=40.5n
meas tran gate_up_off when xdut.gp_out=$&half rise=1 td=40.5n
meas tran gate_dn_on when xdut.gn_out=$&half rise=1 td=40.5n
meas tran gate_dn_off when xdut.gn_out=$&half fall=1 td=40.5n
meas tran q integ vsense#branch from=40n to=42n

let pfd_difference_ps = 1e12*((pfd_up_off - pfd_up_on) - (pfd_dn_off - pfd_dn_on))
let gate_difference_ps = 1e12*((gate_up_off - gate_up_on) - (gate_dn_off - gate_dn_on))
let gate_up_on_ps = 1e12*(gate_up_on - 41n)
let gate_up_off_ps = 1e12*(gate_up_off - 41n)
let gate_dn_on_ps = 1e12*(gate_dn_on - 41n)
let gate_dn_off_ps = 1e12*(gate_dn_off - 41n)
let charge_fc = 1e15*q
echo pfd_on_difference_ps = $&pfd_difference_ps
echo gate_on_difference_ps = $&gate_difference_ps
echo gate_up_on_ps = $&gate_up_on_ps
echo gate_up_off_ps = $&gate_up_off_ps
echo gate_dn_on_ps = $&gate_dn_on_ps
echo gate_dn_off_ps = $&gate_dn_off_ps
echo charge_fc = $&charge_fc
.endc
.end
