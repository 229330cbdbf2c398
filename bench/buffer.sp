chasp_buf loop gain, input coupling, output conductance and dummy-node error against the mirror bank and pump
.include netlist/chasp_buf.sp
.include netlist/chasp_mirror.sp
.include netlist/chasp_pump.sp
.param out_level=0.55 pump=0 inject_v=1 inject_i=0

* supply, reference and static pins
vdd vdd 0 {vdd}
iref vdd iref 10u

* pump gates: 0 idle, 1 held up, -1 held down
vgp_out gp_out 0 {pump > 0.5 ? 0 : vdd}
vgp_dum gp_dum 0 {pump > 0.5 ? vdd : 0}
vgn_out gn_out 0 {pump < -0.5 ? vdd : 0}
vgn_dum gn_dum 0 {pump < -0.5 ? 0 : vdd}

xmirror iref vdd vdd src_p src_n dum ibuf vdd 0 chasp_mirror
xpump gp_out gp_dum gn_out gn_dum src_p src_n out out dum vdd 0 chasp_pump
vinp out inp 0
xbuf inp inn dum ibuf vdd vdd 0 chasp_buf

* output held, injection point between dum and inn
vout out 0 {out_level}
vinject inn dum dc 0 ac {inject_v}
iinject 0 dum dc 0 ac {inject_i}

.control
set num_threads=1
save v(dum) v(inn) v(out) i(vinject) i(vinp)
foreach level 0.4 0.55 0.7
  echo output held at $level V

  * loop gain, pump idle
  * The input pairs put a few pF on inn, close to the load on dum, so the voltage ratio alone
  * reads a capacitive divider near the crossover. It is combined with the current ratio of a
  * second run as in Middlebrook's method.
  alterparam out_level = $level
  alterparam pump = 0
  alterparam inject_v = 1
  alterparam inject_i = 0
  reset
  ac dec 40 10 2g
  let voltage_loop = -v(dum)/v(inn)
  set voltage_plot = $curplot

  alterparam inject_v = 0
  alterparam inject_i = 1
  reset
  ac dec 40 10 2g
  let into_input = -i(vinject)
  let current_loop = (1 - into_input)/into_input
  let voltage_loop = {$voltage_plot}.voltage_loop
  let loop = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  unlet unity_hz phase_cross phase_margin unity_mhz gain_db gm_ms coupling_f coupling_ff
  meas ac unity_hz when loop_db=0
  meas ac phase_cross find loop_phase at=$&unity_hz
  let phase_margin = 180 + phase_cross
  let unity_mhz = unity_hz/1e6
  let gain_db = loop_db[0]

  * coupling from inn to inp, as the capacitance that passes the same current at 1 MHz
  let coupling = -imag(i(vinp)/v(inn))/(2*pi*frequency)
  meas ac coupling_f find coupling at=1e6
  let coupling_ff = 1e15*coupling_f

  echo phase_margin_deg = $&phase_margin
  echo unity_gain_mhz = $&unity_mhz
  echo dc_gain_db = $&gain_db
  echo coupling_ff = $&coupling_ff

  * closed-loop output conductance at 10 Hz, which turns a leg mismatch current into dum against out
  let gm_ms = 1e3/mag(v(dum)[0])
  echo gm_ms = $&gm_ms

  * dum against out with the pump held each way
  alterparam inject_i = 0
  foreach hold 1 -1
    alterparam pump = $hold
    reset
    unlet error_mv
    op
    let error_mv = 1000*(v(dum) - v(out))
    echo pump held $hold
    echo dum_minus_out_mv = $&error_mv
  end
end
.endc
.end
