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

* output staircase, 0.4 to 0.7 V in 50 mV steps of 50 ns after 150 ns at 0.4 V
* The first step is long because dum takes up to 100 ns to recover from the pump turning on
* at ss_cold, and the current that the buffer's input pairs pass while dum moves reaches OUT.
vsense out out_held 0
vout out_held 0 pwl(0 0.4 150n 0.4 151n 0.45 200n 0.45 201n 0.5 250n 0.5 251n 0.55 300n 0.55
+ 301n 0.6 350n 0.6 351n 0.65 400n 0.65 401n 0.7 450n 0.7)

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch
foreach span 1 0
  foreach hold 1 0
    alterparam span = $span
    alterparam hold_up = $hold
    reset
    tran 100p 450n
    let direction = 2*$hold - 1
    let step = 0
    while step < 7
      let vstep = 0.4 + 0.05*step
      let to = 50n*step + 150n
      let from = to - 10n
      meas tran iout avg vsense#branch from=$&from to=$&to
      echo current $span $&direction $&vstep $&iout
      let step = step + 1
    end
    destroy all
  end
end
.endc
.end
