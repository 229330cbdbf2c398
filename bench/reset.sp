chasp pfd reset overlap at zero phase error
.include netlist/chasp.sp
.include bench/stimulus.inc

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xrange range 0 bench_pin level=1 at=0 from=1

xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay=1n

* EN and RANGE stay fixed, so the blocks run without the logic, with EN on both enables
xdut ref fb iref range en en ref_logic out vdd 0 chasp_analog
vsense out out_held 0
vout out_held 0 0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd xdut.up_n xdut.dn_n
* the pulse of the second REF edge, within 0.3 ps of the fourth at ss_cold, both temperatures
tran 1p 5n 2n
let half = v(vdd)[0]/2
unlet up_fall dn_fall up_rise dn_rise
meas tran up_fall when xdut.up_n=$&half fall=1 td=2.5n
meas tran dn_fall when xdut.dn_n=$&half fall=1 td=2.5n
meas tran up_rise when xdut.up_n=$&half rise=1 td=2.5n
meas tran dn_rise when xdut.dn_n=$&half rise=1 td=2.5n
echo edges $&up_fall $&dn_fall $&up_rise $&dn_rise
.endc
.end
