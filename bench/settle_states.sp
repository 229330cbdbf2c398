chasp pump current after a RANGE edge at the legs, over OUT and the pump states
.include netlist/chasp.sp
.include bench/stimulus.inc
* vout: OUT held there. lead: FB ahead of REF (the down side pulses), or behind it when negative (the up side).
.param vout=0.55 lead=0.3n

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1

* the pfd is released at 0.5 ns, so the first edge after it, that of the leading clock, sets its state
xpfd_en pfd_en 0 bench_pin level=1 at=0.5n from=0

* RANGE at the legs' input, up and then down 60 ns later
* chasp_ctrl applies a RANGE change from a flop clocked by a falling REF edge; the pin stands for that
* flop's output, 0.2 ns after the falling edges at 24 and 84 ns. The settle bench runs the logic
* itself and measures its latency from the RANGE pin.
vrange range_raw 0 pwl(0 0 24.2n 0 24.23n {vdd} 84.2n {vdd} 84.23n 0)
rrange range_raw range 250 $ output resistance of the driving gate

xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay=1n lead={lead}

xdut ref fb iref range pfd_en en ref_logic out vdd 0 chasp_analog
vsense out out_held 0
vout out_held 0 {vout}

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch
* A 5 ps step read the same settling as 10 ps at tt, OUT 0.4 V and at the two crossings of the open rows
* with FB 0.3 ns ahead (14.8, 22.8 and 18.8 ns); 20 ps moved a case that sits on the band by 12 ns.
tran 10p 142n
echo edge 24.2e-9
echo edge 84.2e-9

* charge of each cycle
* A window starts 0.7 ns after a rising REF edge, where no pulse of the three pump states runs, and holds
* the pulse of the next REF edge, whose time names the cycle.
let cycle = 10
while cycle < 70
  let from = 2n*cycle + 1.7n
  let to = from + 2n
  let edge = from + 1.3n
  unlet q
  meas tran q integ vsense#branch from=$&from to=$&to
  echo cycle $&edge $&q
  let cycle = cycle + 1
end
.endc
.end
