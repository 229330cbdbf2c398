chasp start-up from a supply ramp, both ranges
.include bench/stimulus.inc
.param span=1 ramp=1u

* supply ramp, reference current, output held on a ramp with the supply to 0.55 V
* The reference is a 10 uA source that needs about 100 mV to stay in saturation, as the output of a
* reference on the same supply would. An ideal source drives IREF to several volts while the supply is low.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
biref vdd iref i = 10u * (1 - exp(-max(v(vdd, iref), 0) / 25m))
vout out 0 pwl(0 0 {ramp} 0.55)

* pins and clocks from gates on the same ramping supply
.subckt ramped_pin OUT SUPPLY VSS level=1
bscale scaled VSS v = {level} * v(SUPPLY, VSS)
rgate scaled OUT 250 $ output resistance of the driving gate
.ends ramped_pin

.subckt ramped_clock OUT SUPPLY VSS delay=1n period=2n
vedge raw VSS pulse(0 1 {delay} 30p 30p {period/2-30p} {period})
bscale scaled VSS v = v(raw) * v(SUPPLY, VSS)
rgate scaled OUT 250 $ output resistance of the driving gate
.ends ramped_clock

xen en vdd 0 ramped_pin level=1
xrange range vdd 0 ramped_pin level={span}
xref ref vdd 0 ramped_clock delay=1n
xfb fb vdd 0 ramped_clock delay=1n

* the blocks of chasp, wired as in the top cell, with the leg currents sensed between mirror and pump
* The logic ramps with the supply and EN, so it gets no reset and its flops start where the ramp leaves them.
xref_tap ref_logic ref vdd 0 sg13g2_buf_1
xfb_tap fb_spare fb vdd 0 sg13g2_buf_1
xctrl ref_logic en range pfd_en bias_en range_out vdd 0 chasp_ctrl
xpfd ref fb pfd_en up_n dn_n vdd 0 chasp_pfd
xdrv up_n dn_n gp_out gp_dum gn_out gn_dum vdd 0 chasp_drv
xpump gp_out gp_dum gn_out gn_dum src_p_pump src_n_pump out out dum vdd 0 chasp_pump
vsense_up src_p src_p_pump 0
vsense_down src_n_pump src_n 0
xmirror iref range_out bias_en src_p src_n dum ibuf vdd 0 chasp_mirror
xbuf out dum dum ibuf bias_en vdd 0 chasp_buf

* default reltol: the figure needs 2%, and the tighter setting doubles the run time
.option method=gear
.control
set num_threads=1
save vsense_up#branch vsense_down#branch dum out pfd_en bias_en range_out
foreach span 1 0
  alterparam span = $span
  reset
  * 150 ns after the ramp, twice the slowest settling read there (72 ns at ss_cold, with the logic)
  * a 200 ps step read the same figure as 100 ps at tt, at 85% of the run time
  tran 200p 1.15u
  let dum_out = v(dum) - v(out)
  * the logic's outputs as the ramp ends
  unlet pfd_at bias_at range_at
  meas tran pfd_at find v(pfd_en) at=1u
  meas tran bias_at find v(bias_en) at=1u
  meas tran range_at find v(range_out) at=1u
  echo logic $span $&pfd_at $&bias_at $&range_at
  if $span = 1
    echo case $span 1e-6 100e-6
  else
    echo case $span 1e-6 25e-6
  end
  * charge of each REF cycle, window centred on its edge, from 40 ns before the ramp ends
  let cycle = 480
  while cycle < 575
    let from = 2n*cycle
    let to = from + 2n
    unlet q_up q_down offset
    meas tran q_up integ vsense_up#branch from=$&from to=$&to
    meas tran q_down integ vsense_down#branch from=$&from to=$&to
    meas tran offset avg dum_out from=$&from to=$&to
    echo cycle $span $&from $&to $&q_up $&q_down $&offset
    let cycle = cycle + 1
  end
  destroy all
end
.endc
.end
