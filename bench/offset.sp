chasp static phase offset, high range
.include netlist/chasp.sp
.include bench/stimulus.inc
.param lag=0

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
vrange range 0 {vdd}

xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay={1n + lag}

xdut ref fb iref range en out vdd 0 chasp
vsense out out_held 0
vout out_held 0 {vout}

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch out xdut.dum
foreach lag 1e-11 -1e-11 0
  alterparam lag = $lag
  reset
  tran 5p 22n 19.9n
  unlet q
  meas tran q integ vsense#branch from=20n to=22n
  echo charge $lag $&q
end

* dum against out over the last cycle, at zero error
unlet dum_avg out_avg
meas tran dum_avg avg xdut.dum from=20n to=22n
meas tran out_avg avg out from=20n to=22n
let dum_minus_out = (dum_avg - out_avg)*1e3
echo "dum_minus_out_mv = $&dum_minus_out"
.endc
.end
