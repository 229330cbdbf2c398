chasp whole circuit pumping the reference loop filter
.include netlist/chasp.sp
.include netlist/chasp_lpf.sp
.include bench/stimulus.inc

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 pwl(0 0 10n 0 10.03n {vdd})
vrange range 0 {vdd}

* fb in phase, then 20 cycles lagging 100 ps and 20 leading 100 ps
xref ref 0 bench_clock delay=1n
xfb_phase fb_phase 0 bench_clock delay=1n
xfb_lag fb_lag 0 bench_clock delay=1.1n
xfb_lead fb_lead 0 bench_clock delay=0.9n
bfb fb_pick 0 v = time < 250.5n ? v(fb_phase) : (time < 290.5n ? v(fb_lag) : v(fb_lead))
rfb fb_pick fb 250 $ output resistance of the driving gate

xdut ref fb iref range en out vdd 0 chasp
vsense out filter 0
xlpf filter 0 chasp_lpf
.ic v(filter)=0.55 v(xlpf.mid)=0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch
tran 5p 331n
unlet lagging leading
meas tran lagging integ vsense#branch from=250n to=290n
meas tran leading integ vsense#branch from=290n to=330n
echo block 20 1e-10 $&lagging
echo block 20 -1e-10 $&leading
.endc
.end
