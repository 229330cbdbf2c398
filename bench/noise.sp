chasp pump current noise with the steering switches held
.include netlist/chasp.sp
.include bench/stimulus.inc
.param span=1 up_on=1 dn_on=1

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xrange range 0 bench_pin level={span} at=0 from={span}

* switch gates held from the supply through the drivers' output resistance
* A held PFD has no operating point that .noise can use, so the gates stand in for the drivers'
* last stages. up on: gp_out low, gp_dum high. down on: gn_out high, gn_dum low.
vgp_out gp_out_raw 0 {(1-up_on)*vdd}
vgp_dum gp_dum_raw 0 {up_on*vdd}
vgn_out gn_out_raw 0 {dn_on*vdd}
vgn_dum gn_dum_raw 0 {(1-dn_on)*vdd}
rgp_out gp_out_raw gp_out 250
rgp_dum gp_dum_raw gp_dum 250
rgn_out gn_out_raw gn_out 250
rgn_dum gn_dum_raw gn_dum 250

xpump gp_out gp_dum gn_out gn_dum src_p src_n out out dum vdd 0 chasp_pump
xmirror iref range en src_p src_n dum ibuf vdd 0 chasp_mirror
xbuf out dum dum ibuf en vdd 0 chasp_buf

* output current read as a voltage, 1 V per mA
vsense out out_held 0
vout out_held 0 0.55
hread current 0 vsense 1k

* .noise wants an input source with an ac value; this one drives nothing
vprobe probe 0 dc 0 ac 1
rprobe probe 0 1k

.option method=gear reltol=1e-4
.control
set num_threads=1
set sides = ( down up )
set ranges = ( low high )
foreach span 1 0
  let k = $span + 1
  set range_name = $ranges[$&k]
  alterparam span = $span
  foreach up 1 0
    let down = 1 - $up
    let k = $up + 1
    set side = $sides[$&k]
    alterparam up_on = $up
    alterparam dn_on = $&down
    reset
    noise v(current) vprobe dec 10 10k 1g
    setplot noise1
    * spot noise in pA per root hertz at 100 kHz, 1 MHz and 10 MHz (points 10, 20 and 30 of the sweep)
    let spot = 1e12*onoise_spectrum/1k
    let n100k = spot[10]
    let n1m = spot[20]
    let n10m = spot[30]
    echo {$side}_{$range_name}_100k_pa = $&n100k
    echo {$side}_{$range_name}_1m_pa = $&n1m
    echo {$side}_{$range_name}_10m_pa = $&n10m
    destroy all
  end
end
.endc
.end
