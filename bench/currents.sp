chasp up and down currents against the output voltage
.include netlist/chasp.sp
.include bench/stimulus.inc
.param span=1 hold_up=1

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
vrange range 0 {span*vdd}

* one edge on the held input, none on the other
xref ref 0 bench_clock delay={hold_up > 0.5 ? 1n : 1u} period=4u
xfb fb 0 bench_clock delay={hold_up > 0.5 ? 1u : 1n} period=4u

xdut ref fb iref range en out vdd 0 chasp

* output staircase, 0.4 to 0.7 V in 50 mV steps of 50 ns, so the buffer settles dum on each
vsense out out_held 0
vout out_held 0 pwl(0 0.4 50n 0.4 51n 0.45 100n 0.45 101n 0.5 150n 0.5 151n 0.55 200n 0.55
+ 201n 0.6 250n 0.6 251n 0.65 300n 0.65 301n 0.7 350n 0.7)

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch
foreach span 1 0
  foreach hold 1 0
    alterparam span = $span
    alterparam hold_up = $hold
    reset
    tran 100p 350n
    let direction = 2*$hold - 1
    let step = 0
    while step < 7
      let vstep = 0.4 + 0.05*step
      let to = 50n*step + 50n
      let from = to - 10n
      meas tran iout avg vsense#branch from=$&from to=$&to
      echo current $span $&direction $&vstep $&iout
      let step = step + 1
    end
  end
end
.endc
.end
