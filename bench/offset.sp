chasp static phase offset, high range
.include netlist/chasp.sp
.include bench/stimulus.inc
.param lag=0

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xrange range 0 bench_pin level=1 at=0 from=1

* fb lags ref by the phase error, and the cycle of the second REF edge is measured
* Over the next four cycles the zero of the net charge moves by under 0.05 ps (linear between
* -10 and +10 ps at tt sampled, ss_cold and ff_hot, OUT 0.4 and 0.7 V, extracted).
xref ref 0 bench_clock delay=1n
xfb fb 0 bench_clock delay={1n + lag}

* EN and RANGE stay fixed, so the blocks run without the logic, with EN on both enables
xdut ref fb iref range en en ref_logic out vdd 0 chasp_analog
vsense out out_held 0
vout out_held 0 {vout}

* In some mismatch samples the operating point leaves the up latch of the PFD at mid-rail, and the
* first cycle then pumps over 100 fC that DUM takes many cycles to lose. The PFD starts reset.
.ic v(xdut.up_n)={vdd} v(xdut.dn_n)={vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch out xdut.dum

* bracket the zero of the net charge, widening once if it lies outside 10 ps
* Values live in shell variables, because each tran opens a new plot.
set low = -1e-11
set high = 1e-11
set widened = 0
let searching = 1
while searching > 0
  alterparam lag = $low
  reset
  tran 5p 4n 1.9n
  unlet q
  meas tran q integ vsense#branch from=2n to=4n
  echo charge $low $&q
  set q_low = "$&q"
  alterparam lag = $high
  reset
  tran 5p 4n 1.9n
  unlet q
  meas tran q integ vsense#branch from=2n to=4n
  echo charge $high $&q
  set q_high = "$&q"
  let sign = $q_low*$q_high
  let searching = 0
  if sign > 0
    if $widened > 0
      echo offset_bracket_lost
      quit 1
    end
    set low = -4e-11
    set high = 4e-11
    set widened = 1
    let searching = 1
  end
end

* secant steps until the bracket is 1 ps wide
* After the first step the zero lies close to the end just probed, so each later guess is
* pushed 0.3 ps past the secant zero, away from that end, to land on the far side of the
* zero and close the bracket in one more run. Every guess stays inside the middle 90%.
let last = 0
let width = $high - $low
while width > 1e-12
  let guess = $low - $q_low*($high - $low)/($q_high - $q_low)
  if last < 0
    let guess = guess + 3e-13
  end
  if last > 0
    let guess = guess - 3e-13
  end
  let margin = ($high - $low)/20
  if guess < $low + margin
    let guess = $low + margin
  end
  if guess > $high - margin
    let guess = $high - margin
  end
  set lag_now = "$&guess"
  alterparam lag = $lag_now
  reset
  tran 5p 4n 1.9n
  unlet q
  meas tran q integ vsense#branch from=2n to=4n
  echo charge $lag_now $&q
  let side = q*$q_low
  if side > 0
    set low = $lag_now
    set q_low = "$&q"
    let last = -1
  else
    set high = $lag_now
    set q_high = "$&q"
    let last = 1
  end
  let width = $high - $low
end

* dum against out over the measured cycle of the last run
unlet dum_avg out_avg
meas tran dum_avg avg xdut.dum from=2n to=4n
meas tran out_avg avg out from=2n to=4n
let dum_minus_out = (dum_avg - out_avg)*1e3
echo "dum_minus_out_mv = $&dum_minus_out"
.endc
.end
