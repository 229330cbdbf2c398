chasp mean pump current at large phase and frequency errors
.include netlist/chasp.sp
.include bench/stimulus.inc
.param lag=0 fb_period=2n

* supply, reference and pins
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias_en bias_en 0 bench_pin level=1 at=0 from=1
xrange range 0 bench_pin level=1 at=0 from=1

* the pfd is released at 0.1 ns, so the first edge after it, that of the leading clock at 1 ns, sets its state
xpfd_en pfd_en 0 bench_pin level=1 at=0.1n from=0

xref ref 0 bench_clock delay={1n + max(0, -lag)}
xfb fb 0 bench_clock delay={1n + max(0, lag)} period={fb_period}

* EN and RANGE stay fixed, so the blocks run without the logic
xdut ref fb iref range pfd_en bias_en ref_logic out vdd 0 chasp_analog
vsense out out_held 0
vout out_held 0 0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
save vsense#branch

* constant phase error, FB 600 ps ahead of REF and behind it
* The window holds the five cycles after fifteen and starts at a falling REF edge, away from the pulses.
foreach lag -6e-10 6e-10
  alterparam lag = $lag
  alterparam fb_period = 2n
  let window_from = 32n + 6e-10*(0 gt $lag)
  let window_to = window_from + 10n
  set window_from = "$&window_from"
  set window_to = "$&window_to"
  reset
  tran 20p $window_to 31n
  unlet iout
  meas tran iout avg vsense#branch from=$window_from to=$window_to
  echo phase $lag $&iout
  destroy all
end

* frequency error of 2% either way from zero phase error
* 100 ns take the phase error once through a whole period, so the mean covers every phase.
foreach ratio 1.02 0.98
  alterparam lag = 0
  let period = 2n/$ratio
  alterparam fb_period = $&period
  reset
  tran 20p 101n 1n
  unlet iout
  meas tran iout avg vsense#branch from=1n to=101n
  echo frequency $ratio $&iout
  destroy all
end
.endc
.end
