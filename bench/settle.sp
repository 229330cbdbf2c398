chasp pump current after a RANGE toggle
.include netlist/chasp.sp
.include bench/stimulus.inc
* vout: OUT held there. lead: FB ahead of REF (the down side pulses), or behind it when negative (the up side).
.param vout=0.55 lead=0.3n

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xen_logic en_logic 0 bench_pin level=1 at=2n from=0

* the pfd is released at 0.5 ns, so the first edge after it, that of the leading clock, sets its state
xpfd_en pfd_en 0 bench_pin level=1 at=0.5n from=0

* RANGE up, then down 60 ns later
* Each pin edge comes 300 ps after a rising REF edge, once the first flop has sampled, so the synchroniser
* takes it a whole cycle later and the logic's latency is at its longest (range_latency_ns near 3 ns).
vrange range_raw 0 pwl(0 0 31.3n 0 31.33n {vdd} 91.3n {vdd} 91.33n 0)
rrange range_raw range 250 $ output resistance of the driving gate

xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay=1n lead={lead}

* chasp with RANGE through the logic
* Once the hold is over, the logic's two enables equal EN. The blocks take EN directly, so the toggles
* need not wait out the 96-cycle hold, which the function bench runs. The logic's own EN rises at 2 ns,
* so that its flops start from their reset.
xctrl ref_logic en_logic range pfd_en_logic bias_en_logic range_out vdd 0 chasp_ctrl
xdut ref fb iref range_out pfd_en en ref_logic out vdd 0 chasp_analog
vsense out out_held 0
vout out_held 0 {vout}

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch vdd range range_out
* a 10 ps step read the same settling as 5 ps at tt
tran 10p 148n
echo edge 31.3e-9
echo edge 91.3e-9

* latency of the logic, RANGE pin to the legs' range input
let half = v(vdd)[0]/2
unlet pin_up legs_up
meas tran pin_up when v(range)=$&half rise=1
meas tran legs_up when v(range_out)=$&half rise=1
let latency = (legs_up - pin_up)*1e9
echo range_latency_ns = $&latency

* charge of each cycle
* A window starts 0.7 ns after a rising REF edge, where no pulse of the three pump states runs, and holds
* the pulse of the next REF edge, whose time names the cycle.
let cycle = 15
while cycle < 73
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
