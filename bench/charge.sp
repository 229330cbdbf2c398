chasp charge per cycle against phase error
.include netlist/chasp.sp
.include bench/stimulus.inc
.param span=1 lag=0

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
vrange range 0 {span*vdd}

* fb lags ref by the phase error, twenty cycles to settle dum before the measured one
xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay={1n + lag}

xdut ref fb iref range en out vdd 0 chasp
vsense out out_held 0
vout out_held 0 0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch
foreach span 1 0
  foreach lag 0 1e-11 -1e-11 2e-11 -2e-11 5e-11 -5e-11 1e-10 -1e-10 2e-10 -2e-10 4e-10 -4e-10
    alterparam span = $span
    alterparam lag = $lag
    reset
    tran 5p 42n 39.9n
    unlet q
    meas tran q integ vsense#branch from=40n to=42n
    echo charge $span $lag $&q
    destroy all
  end
end
.endc
.end
