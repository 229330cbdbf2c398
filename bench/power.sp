chasp supply power, high range, zero phase error
.include netlist/chasp.sp
.include netlist/chasp_lpf.sp
.include bench/stimulus.inc

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
vrange range 0 {vdd}

xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay=1n

xdut ref fb iref range en out vdd 0 chasp
vsense out filter 0
xlpf filter 0 chasp_lpf
.ic v(filter)=0.55 v(xlpf.mid)=0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd vdd#branch
tran 5p 41n
unlet supply
meas tran supply avg vdd#branch from=21n to=41n
let power = -supply*v(vdd)[0]*1e3
echo "power_mw = $&power"
.endc
.end
