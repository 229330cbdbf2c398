chasp up and down currents against the output voltage
.include netlist/chasp.sp
.include bench/stimulus.inc
.param span=1 hold_up=1 vfirst=0.4 dum_hold=1e15 probe_p=0 probe_n=0

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xrange range 0 bench_pin level={span} at=0 from={span}

* two edges on the held input, none on the other
* Nothing resets the PFD before its first edge, so the operating point may leave the other side set.
* The first edge then resets both and the second sets the held side, whatever the start.
vref_edges ref_raw 0 pwl(0 0 1n 0 1.03n {hold_up*vdd} 2n {hold_up*vdd} 2.03n 0 3n 0 3.03n {hold_up*vdd})
rref_gate ref_raw ref 250 $ output resistance of the driving gate
vfb_edges fb_raw 0 pwl(0 0 1n 0 1.03n {(1-hold_up)*vdd} 2n {(1-hold_up)*vdd} 2.03n 0 3n 0 3.03n {(1-hold_up)*vdd})
rfb_gate fb_raw fb 250 $ output resistance of the driving gate

* EN and RANGE stay fixed, so the blocks run without the logic, with EN on both enables
xdut ref fb iref range en en ref_logic out vdd 0 chasp_analog

* output staircase, 0.4 to 0.7 V in 50 mV steps of 50 ns after 60 ns at 0.4 V
* While dum follows a step, the current that the buffer's input pairs pass reaches OUT. Steps of
* 25 ns read the low range up to 4% off the 50 ns steps at tt, extracted, while 60 ns at 0.4 V
* reads within 0.06% of 150 ns there at tt and ss_cold.
vsense out out_held 0
vout out_held 0 pwl(0 {vfirst} 1n 0.4 60n 0.4 61n 0.45 110n 0.45 111n 0.5 160n 0.5 161n 0.55 210n 0.55
+ 211n 0.6 260n 0.6 261n 0.65 310n 0.65 311n 0.7 360n 0.7)

* source-node capacitance
* DUM is tied to 0.55 V only for the ac runs, through a resistor that is open otherwise, because the
* steering switch that is on joins the source node to DUM, and the decap alone is no ac ground.
vdum_hold dum_level 0 0.55
rdum_hold xdut.dum dum_level {dum_hold}
iprobe_p 0 xdut.src_p dc 0 ac {probe_p}
iprobe_n 0 xdut.src_n dc 0 ac {probe_n}

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch
foreach span 1 0
  foreach hold 1 0
    alterparam span = $span
    alterparam hold_up = $hold
    reset
    * A 1 ns step cap reads every current within 0.03% of a 100 ps cap at tt, extracted,
    * at a third of the run time, since nothing switches after the held edges.
    tran 100p 360n 0 1n
    let direction = 2*$hold - 1
    let step = 0
    while step < 7
      let vstep = 0.4 + 0.05*step
      let to = 50n*step + 60n
      let from = to - 10n
      meas tran iout avg vsense#branch from=$&from to=$&to
      echo current $span $&direction $&vstep $&iout
      let step = step + 1
    end
    destroy all
  end
end

* pump idle (no edge yet), high range, one node driven at a time
alterparam span = 1
alterparam vfirst = 0.55
alterparam dum_hold = 1m
alterparam probe_p = 1
reset
ac lin 1 10meg 10meg
let src_p_ff = imag(1/v(xdut.src_p))/(2*pi*10e6)*1e15
echo src_p_ff = $&src_p_ff
set src_p_value = $&src_p_ff
destroy all
alterparam probe_p = 0
alterparam probe_n = 1
reset
ac lin 1 10meg 10meg
let src_n_ff = imag(1/v(xdut.src_n))/(2*pi*10e6)*1e15
echo src_n_ff = $&src_n_ff
let src_nodes_ff = $src_p_value + src_n_ff
echo src_nodes_ff = $&src_nodes_ff
.endc
.end
