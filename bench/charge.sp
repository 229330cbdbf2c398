chasp charge per cycle against phase error
.include netlist/chasp.sp
.include bench/stimulus.inc
.param span=1 lag=0 hold_up=1 held=0

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xrange range 0 bench_pin level={span} at=0 from={span}

* fb lags ref by the phase error, six cycles to settle dum before the measured one
* With held = 1 the clocks stop and the held input gets two edges, so the pump runs at its dc
* current. The first edge resets whatever the operating point left set, and the second sets the held side.
vref_clock ref_clock 0 pulse(0 {(1-held)*vdd} 1n 30p 30p {1n-30p} 2n)
vref_edges ref_raw ref_clock pwl(0 0 1n 0 1.03n {held*hold_up*vdd} 2n {held*hold_up*vdd} 2.03n 0 3n 0 3.03n {held*hold_up*vdd})
rref_gate ref_raw ref 250 $ output resistance of the driving gate
vfb_clock fb_clock 0 pulse(0 {(1-held)*vdd} {1n + lag} 30p 30p {1n-30p} 2n)
vfb_edges fb_raw fb_clock pwl(0 0 1n 0 1.03n {held*(1-hold_up)*vdd} 2n {held*(1-hold_up)*vdd} 2.03n 0 3n 0 3.03n {held*(1-hold_up)*vdd})
rfb_gate fb_raw fb 250 $ output resistance of the driving gate

* the blocks of chasp, wired as in the top cell, with each output switch sensed on its own
xref_tap ref_logic ref vdd 0 sg13g2_buf_1
xfb_tap fb_spare fb vdd 0 sg13g2_buf_1
xpfd ref fb en up_n dn_n vdd 0 chasp_pfd
xdrv up_n dn_n gp_out gp_dum gn_out gn_dum vdd 0 chasp_drv
xpump gp_out gp_dum gn_out gn_dum src_p src_n out_up out_dn dum vdd 0 chasp_pump
vsense_up out_up out 0
vsense_dn out_dn out 0
xmirror iref range en src_p src_n dum ibuf vdd 0 chasp_mirror
xbuf out dum dum ibuf en vdd 0 chasp_buf
vsense out out_held 0
vout out_held 0 0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch vsense_up#branch vsense_dn#branch gp_out gn_out vdd

* measured cycle after the settling cycles
* Six cycles read every point within 0.25 fC of ten at tt, extracted, and at most 13% of the row's
* band at that point (0.13 fC at +100 ps, high range), at three quarters of the run time.
let settling = 6
let window_from = 2n*settling + 0.5n
set window_from = "$&window_from"
let window_to = 2n*settling + 2.5n
set window_to = "$&window_to"
let window_start = 2n*settling + 0.4n
set window_start = "$&window_start"

foreach span 1 0

  * pump's own dc current at 0.55 V, up then down, 60 ns after the held edge (within 0.03% of 150 ns at tt)
  alterparam span = $span
  alterparam held = 1
  foreach hold 1 0
    alterparam hold_up = $hold
    reset
    tran 100p 70n 0 1n
    unlet iout
    meas tran iout avg vsense#branch from=60n to=70n
    echo dc $span $hold $&iout
    destroy all
  end

  * charge per cycle and switch on-times at each error, after the settling cycles
  alterparam held = 0
  foreach lag 0 1e-11 -1e-11 2e-11 -2e-11 5e-11 -5e-11 1e-10 -1e-10 2e-10 -2e-10 4e-10 -4e-10
    alterparam lag = $lag
    reset
    * The measured cycle starts 0.5 ns before its REF edge, so that a pulse 400 ps late
    * still ends inside it at ss_cold and none of the previous cycle's pulses reaches into it.
    tran 5p $window_to $window_start
    let half = v(vdd)[0]/2
    unlet q q_up q_dn up_fall up_rise dn_rise dn_fall
    meas tran q integ vsense#branch from=$window_from to=$window_to
    meas tran q_up integ vsense_up#branch from=$window_from to=$window_to
    meas tran q_dn integ vsense_dn#branch from=$window_from to=$window_to
    meas tran up_fall when gp_out=$&half fall=1 td=$window_from
    meas tran up_rise when gp_out=$&half rise=1 td=$window_from
    meas tran dn_rise when gn_out=$&half rise=1 td=$window_from
    meas tran dn_fall when gn_out=$&half fall=1 td=$window_from
    let up_on = up_rise - up_fall
    let dn_on = dn_fall - dn_rise
    echo charge $span $lag $&q
    echo ontime $span $lag $&up_on $&dn_on
    * charge through each output switch: up into OUT, down out of it
    let q_dn_out = -q_dn
    echo switch $span $lag $&q_up $&q_dn_out
    destroy all
  end
end
.endc
.end
