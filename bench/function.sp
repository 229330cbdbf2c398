chasp whole circuit pumping the reference loop filter
.include netlist/chasp_lpf.sp
.include bench/stimulus.inc

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=10n from=0
xrange range 0 bench_pin level=1 at=0 from=1

* fb in phase until the hold has ended, then 20 cycles lagging 100 ps and 20 leading 100 ps
* The hold ends at the 98th REF edge after EN, at 205 ns.
xref ref 0 bench_clock delay=1n
xfb_phase fb_phase 0 bench_clock delay=1n
xfb_lag fb_lag 0 bench_clock delay=1.1n
xfb_lead fb_lead 0 bench_clock delay=0.9n
bfb fb_pick 0 v = time < 212.5n ? v(fb_phase) : (time < 252.5n ? v(fb_lag) : v(fb_lead))
rfb fb_pick fb 250 $ output resistance of the driving gate

* the blocks of chasp, wired as in the top cell, with the leg currents sensed between mirror and pump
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

vsense out filter 0
xlpf filter 0 chasp_lpf
.ic v(filter)=0.55 v(xlpf.mid)=0.55

* With EN low the buffer's branches are off, and DUM, its folded nodes and the dump-side cascode
* sources of the mirror bank hang on leakage alone, so the operating point at ss_cold does not converge.
* A 1 Tohm shunt on every node (under 1 pA) lets it converge.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save vsense#branch vsense_up#branch vsense_down#branch dum out vdd en bias_en pfd_en
* A 20 ps step read 4.11% at tt, against 4.33% at 5 ps, at 65% of the run time. With the default
* reltol the figure moved to 9.1%, so reltol stays at 1e-4.
tran 20p 293n
unlet lagging leading
meas tran lagging integ vsense#branch from=212n to=252n
meas tran leading integ vsense#branch from=252n to=292n
echo block 20 1e-10 $&lagging
echo block 20 -1e-10 $&leading

* enable hold: EN, the enable at the legs, the end of the hold, the first phase step, and OUT over the hold
let half = v(vdd)[0]/2
unlet t_en t_bias t_pfd out_start out_high out_low
meas tran t_en when v(en)=$&half rise=1
meas tran t_bias when v(bias_en)=$&half rise=1
meas tran t_pfd when v(pfd_en)=$&half rise=1
meas tran out_start find v(out) at=$&t_en
meas tran out_high max v(out) from=$&t_en to=$&t_pfd
meas tran out_low min v(out) from=$&t_en to=$&t_pfd
echo hold $&t_en $&t_bias $&t_pfd 212e-9 $&out_start $&out_high $&out_low

* enable settling, cycle by cycle from the enable at the legs until the hold ends
let dum_out = v(dum) - v(out)
echo case enable $&t_bias 100e-6
let cycle = 5
while cycle < 102
  let from = 2n*cycle
  let to = from + 2n
  unlet q_up q_down offset
  meas tran q_up integ vsense_up#branch from=$&from to=$&to
  meas tran q_down integ vsense_down#branch from=$&from to=$&to
  meas tran offset avg dum_out from=$&from to=$&to
  echo cycle enable $&from $&to $&q_up $&q_down $&offset
  let cycle = cycle + 1
end
.endc
.end
