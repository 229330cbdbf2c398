chasp pump current after a RANGE toggle
.include netlist/chasp.sp
.include bench/stimulus.inc
.param lag=300p

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1

* RANGE up at a falling REF edge at 30 ns, down again at 70 ns
vrange range_raw 0 pwl(0 0 30n 0 30.03n {vdd} 70n {vdd} 70.03n 0)
rrange range_raw range 250 $ output resistance of the driving gate

xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay={1n + lag}

xdut ref fb iref range en out vdd 0 chasp
vsense out out_held 0
vout out_held 0 0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch
foreach lag 3e-10 -3e-10
  alterparam lag = $lag
  reset
  tran 5p 110n
  echo edge $lag 30e-9
  echo edge $lag 70e-9

  * charge of each cycle, window centred on its REF edge
  let cycle = 10
  while cycle < 55
    let from = 2n*cycle
    let to = from + 2n
    let edge = from + 1n
    unlet q
    meas tran q integ vsense#branch from=$&from to=$&to
    echo cycle $lag $&edge $&q
    let cycle = cycle + 1
  end
  destroy all
end
.endc
.end
