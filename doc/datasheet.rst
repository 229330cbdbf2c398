CHASP datasheet
===============

CHASP is the phase-frequency detector and charge pump of the clock-recovery PLL in a 25G optical receiver, built from sg13_lv devices of IHP SG13G2. A NAND-based tri-state PFD with a delayed reset compares the rising edges of a 500 MHz reference (REF) and the divided VCO clock (FB). Skewed driver chains turn its outputs into make-before-break gate pulses for a current-steering pump, whose idle current flows into a dummy node (DUM) that a class-AB buffer holds at the output. A cascode mirror bank of four up and four down legs sets the pump current from a 10 uA reference, 100 uA in the high range and 25 uA in the low range, and every leg conducts at all times through one of its two cascodes. A small control logic (chasp_ctrl) synchronises EN and RANGE to REF. The pump drives a passive second-order loop filter of rppd and cap_cmim.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - REF
     - input
     - Reference clock, 500 MHz. Its rising edges are compared, and it clocks chasp_ctrl.
   * - FB
     - input
     - Divided VCO clock. Its rising edges are compared.
   * - IREF
     - input
     - 10 uA reference current, sourced into a diode-connected NMOS.
   * - RANGE
     - input
     - 1 selects 100 uA, 0 selects 25 uA. Applied through a synchroniser.
   * - EN
     - input
     - 1 enables the macro. 0 holds the PFD in reset and cuts the legs and the buffer at once.
   * - OUT
     - output
     - Pump current into the loop filter.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V.

The top cell is ``.subckt chasp REF FB IREF RANGE EN OUT VDD VSS`` in netlist/chasp.sp.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Parameter
     - Minimum
     - Maximum
     - Note
   * - Supply VDD
     - 1.08 V
     - 1.32 V
     - 1.2 V typical
   * - Temperature
     - -40 C
     - 105 C
     - 27 C typical
   * - Reference current IREF
     - 10 uA
     - 10 uA
     - into the IREF pin
   * - REF frequency
     - 500 MHz
     - 500 MHz
     - driven by a gate, 30 ps edges through 250 ohm in every testbench
   * - Output voltage OUT
     - 0.4 V
     - 0.7 V
     - the current and offset rows are judged over this range

The function and power benches load OUT with the reference loop filter chasp_lpf (3 kohm in series with 30 pF, and 3 pF in shunt). The other benches hold OUT at a fixed voltage, so their figures, the charge and offset rows among them, leave out the charge shared with the shunt capacitor. Each pump pulse moves OUT by its charge over the 3 pF shunt capacitor, and the source nodes of the pump give back that step at reset, so about 4% of each pulse is lost with this filter. A smaller shunt capacitor loses more.

Current ranges
--------------

The high range serves fast acquisition and the low range the low-jitter loop bandwidth. Both ranges use the same legs. The range switches sit at the cascode sources, so a RANGE change cuts no bias line, and an unused leg is steered to DUM instead of being turned off.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 18 18 20

   * - Range
     - RANGE
     - Nominal
     - Up at OUT 0.55 V
     - Down at OUT 0.55 V
     - Icp of the charge bench
   * - high
     - 1
     - 100 uA
     - 101.26 uA
     - 101.77 uA
     - 101.5 uA
   * - low
     - 0
     - 25 uA
     - 25.32 uA
     - 25.48 uA
     - 25.39 uA

The currents come from run A (see Runs) at tt, with the pump, the mirror bank and the buffer extracted. Icp is the mean of the up and down currents that the charge bench measures in the same deck.

.. figure:: plot_currents.png

   Up and down current against OUT in both ranges (run A, tt, extracted core).

.. figure:: plot_charge.png

   Charge per cycle against phase error in both ranges, and its departure from Q(0) + Icp dt against the bound of the charge rows (run A, tt, extracted core; the model from the model bench of the same run).

Range settling
--------------

A RANGE edge moves three legs of each side between the pump and DUM. With one side pulsing, the mean current that the pulses leave in DUM scales with the range, so the buffer's load steps with the edge (about 27 uA with FB 1.0 ns ahead at the slow corner), and the charge per cycle follows DUM until the buffer has recovered.

The settle bench runs the blocks with chasp_ctrl as standard cells, OUT held at 0.55 V and FB 0.3 ns ahead of REF, so that the down side pulses, both through 250 ohm with 30 ps edges. The RANGE pin rises 300 ps after a rising REF edge and falls 60 ns later. range_settle is the time from the pin until the charge of every 2 ns cycle stays within 2% of the mean of the cycles 40 to 56 ns after it, the worse of the two directions, and it includes the logic's latency (range_latency_ns, 3.1 to 3.5 ns). The settle_states bench steps RANGE at the legs' input, where the logic's flop would, 0.2 ns after a falling REF edge, with OUT held at 0.4, 0.55 and 0.7 V and FB 0.3 ns behind REF (the up side pulsing) or 0.3 and 1.0 ns ahead (the down side). Its rows allow 16 ns, which leaves 4 ns of the 20 to the logic, at the three corners and at both crossings of supply and temperature for the slow and fast process.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Condition
     - Worst
     - Case and state
   * - tt
     - 14.8 ns
     - OUT 0.4 and 0.55 V, FB 0.3 ns ahead; met
   * - ss_cold
     - 14.8 ns
     - OUT 0.4 V, FB 0.3 ns ahead; met
   * - ff_hot
     - 12.8 ns
     - OUT 0.55 and 0.7 V, FB 0.3 ns behind; met
   * - ss, 1.08 V, 105 C
     - 22.8 ns
     - OUT 0.7 V, FB 0.3 ns ahead, a tail of about 2% over some 20 ns; open (14.8 ns or less in every other case)
   * - ff, 1.08 V, 105 C
     - 12.8 ns
     - OUT 0.55 and 0.7 V; met
   * - ss, 1.32 V, -40 C
     - 18.8 ns
     - OUT 0.4 and 0.55 V, FB 0.3 ns ahead, ringing with a period near 12 ns; open (14.8 ns or less with FB 1.0 ns ahead or 0.3 ns behind)
   * - ff, 1.32 V, -40 C
     - 18.8 ns
     - OUT 0.4 V, FB 0.3 ns ahead (16.8 ns at 0.55 and 0.7 V); open (14.8 ns or less in the other states)

These figures come from the settle_states deck in run A, the blocks without the logic, the pump, mirror bank and buffer extracted. With FB 0.3 ns ahead a low-range cycle carries only 6 to 8 fC, so the 2% band is 0.12 to 0.16 fC, about 1 mV of DUM against OUT on the source nodes.

Detection range
---------------

The PFD compares rising edges only, and its outputs overlap for about 100 ps at tt at zero phase error (reset_width), so that no error is too small to pump. After each reset the latches re-arm from rq_latch, a copy of the reset request that rises as soon as one side is done, 0.37 ns after the reset starts at tt and 0.57 ns at ss_cold. The delayed reset itself stays low for 0.97 and 1.43 ns (run E). An edge that comes before rq_latch rises is lost. At the slow corner, with FB more than about 1.3 ns ahead of REF (REF 500 MHz, high range, OUT held at 0.55 V), the next FB edge falls in that time, so the PFD pumps up as if REF led by the rest of the period: a phase error that leaves less than that time between the start of a reset and the next edge is read as an error of the other sign, and the characteristic wraps there instead of near a whole period. An edge that comes after rq_latch rises and before the reset ends is kept, and its pulse starts when the reset ends, so at the slow corner a pulse that follows a long one loses part of its charge.

The acquire bench runs the blocks in the high range with OUT held at 0.55 V. It prints the mean current into OUT with FB 600 ps ahead of REF and 600 ps behind it, over the five cycles after fifteen, and with FB 2% faster and 2% slower than REF, over one slip of 100 ns from zero error. The project's own rows in signoff/chasp.toml hold the phase pair to at least 0.8 of 100 uA times the error over the period, and the frequency pair to at least a quarter of the 50 uA that an ideal tri-state PFD averages over a slip.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 10 10 10

   * - Corner
     - FB 600 ps ahead
     - FB 600 ps behind
     - FB 2% fast
     - FB 2% slow
     - Phase ratio
     - Frequency ratio
     - State
   * - tt
     - -31.0 uA
     - +30.7 uA
     - -28.7 uA
     - +29.7 uA
     - 1.02
     - 0.57
     - met
   * - ss_cold
     - -25.9 uA
     - +25.6 uA
     - -7.9 uA
     - +9.1 uA
     - 0.85
     - 0.16
     - frequency open
   * - ff_hot
     - -32.4 uA
     - +31.6 uA
     - -37.9 uA
     - +37.1 uA
     - 1.05
     - 0.74
     - met
   * - ss, 1.08 V, 105 C
     - -26.8 uA
     - +25.7 uA
     - -8.2 uA
     - +8.6 uA
     - 0.86
     - 0.16
     - frequency open
   * - ss, 1.32 V, -40 C
     - -30.8 uA
     - +31.1 uA
     - -30.7 uA
     - +31.1 uA
     - 1.03
     - 0.61
     - met
   * - ff, 1.08 V, 105 C
     - -32.6 uA
     - +31.6 uA
     - -29.8 uA
     - +28.8 uA
     - 1.05
     - 0.58
     - met
   * - ff, 1.32 V, -40 C
     - -30.6 uA
     - +31.0 uA
     - -36.9 uA
     - +37.3 uA
     - 1.02
     - 0.74
     - met

These figures come from run A, extracted core. The frequency rows stay open at the slow process and 1.08 V (signoff/pending). A reset path that ends sooner there lets the overlap at ss pass 150 ps, or, held under 150 ps, leaves too short an overlap at tt for charge_low (Design failures, section PFD edges after a reset).

Control logic
-------------

chasp_ctrl is synthesised from rtl/chasp_ctrl.sv into the kit's standard cells, and the top cell holds it at transistor level. REF reaches it through a buffer, and FB carries an equal buffer, so that both PFD inputs see the same load.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Output
     - Function
   * - BIAS_EN
     - Enables the legs and the buffer. Set at the second rising REF edge after EN rises (two-flop synchroniser).
   * - PFD_EN
     - Releases the PFD reset. Set at the 98th rising REF edge after EN rises, 96 REF cycles after BIAS_EN.
   * - RANGE_OUT
     - The range at the range switches. RANGE is sampled at a rising REF edge and applied at the following falling edge.

EN low clears every flop of chasp_ctrl asynchronously, so BIAS_EN, PFD_EN and RANGE_OUT fall at once without a REF edge. The PFD is then held in reset, the legs are cut from the pump and the buffer is off, while RANGE_OUT rests at the low range. EN must be low while the supply ramps for the hold to apply. With EN high during the ramp the flops power up in any state, and the hold may be shorter, although the startup row holds DUM and the legs from such a ramp.

The enable hold keeps the PFD in reset while the legs and DUM settle after BIAS_EN. Pulses pumped before then lose charge (about 10% in the first cycles after a 32 ns hold), and DUM away from OUT shares charge through the source nodes. In run A the legs came within 2% of their final current and DUM within 1 mV of OUT 92, 120 and 70 ns after BIAS_EN at tt, ss_cold and ff_hot. The hold of 96 cycles (192 ns) covers the slow-corner figure with 50% margin. It was set from the figure of an earlier build (126 ns at ss_cold, times 1.25 is 158 ns).

RANGE_OUT changes half a REF cycle away from the pump pulses, which start at rising REF edges. That leaves about 0.6 ns for a metastable first stage to resolve. A RANGE change reaches the range switches 0.5 to 1.5 REF cycles after it, and the current then settles within 2% in the time of the range_settle row. Since both stages are clocked by REF, a RANGE change made while REF is stopped waits for the first falling REF edge after REF restarts.

Enable timing and power-down current
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time at 500 MHz
   * - EN rises to BIAS_EN
     - 2 to 4 ns
   * - BIAS_EN to legs within 2% and DUM within 1 mV of OUT
     - 92 ns (tt), 120 ns (ss_cold), 70 ns (ff_hot), run A
   * - EN rises to PFD_EN
     - 194 to 196 ns (hold_ns of run A: 191.6 ns from BIAS_EN)
   * - OUT excursion from EN to the end of the hold
     - 58.9 mV (tt), 67.9 mV (ss_cold), 32.4 mV (ff_hot), run A, against an aim of 10 mV
   * - EN falls to PFD reset, legs and buffer off
     - no REF edge needed
   * - RANGE change to RANGE_OUT
     - 1 to 3.5 ns (3.2, 3.5 and 3.1 ns at tt, ss_cold and ff_hot for a change 300 ps after a rising REF edge, run A)

The disabled macro draws current from VDD because the feeder and the cascode-bias branches of the mirror bank keep running with EN low. This lets the legs recover in under 130 ns (run A) instead of the 300 to 355 ns that the first build's mirror bank, which cut its bias with EN, took to recharge about 8 pF from the 10 uA reference at tt (Design failures, section Mirror bank, Slow enable, schematic).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Condition, EN low, tt, OUT 0.55 V
     - Supply current, IREF excluded
   * - REF and FB stopped, either range
     - 81.9 uA
   * - REF and FB running at 500 MHz, high range
     - 355.4 uA

These figures come from run D, a short ngspice deck of the top cell with chasp_ctrl as standard cells and the extracted core, averaged from 100 to 120 ns. Both are 45 uA above the build before (36.85 and 310.4 uA): the cascode-bias branches of the mirror bank, which keep running with EN low, now carry four times their former current, so that the bias lines recover faster from a RANGE edge. REF and FB edges still switch the input stages of the PFD and the clock buffers of the logic while EN is low, so REF and FB must be stopped for the lowest current.

Specification rows
------------------

Every row of the specification is listed below with its limit, its figures at the three corners and in the sampled run, where the figure comes from, and its state. "Extracted" means the pump, the mirror bank and the buffer simulated from their drawn layout (capacitance only), with the PFD, the drivers and the loop filter as schematics with wire-load estimates. A stretch row is printed and gates nothing. An open row stands in signoff/pending, and the Design failures record the attempts at it.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 10 14 14 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Sampled at tt
     - From
     - State
   * - mismatch_high
     - at most 4%
     - 0.68%
     - 0.16%
     - 1.01%
     -
     - extracted, run A
     - met
   * - mismatch_low
     - at most 4%
     - 0.84%
     - 0.41%
     - 1.12%
     -
     - extracted, run A
     - met
   * - mismatch_high_mc
     - at most 4%
     -
     -
     -
     - 1.35% (worst of 20 samples)
     - extracted, run A
     - met
   * - mismatch_low_mc
     - at most 4%
     -
     -
     -
     - 1.93% (worst of 20 samples)
     - extracted, run A
     - met
   * - mismatch_high_stretch
     - at most 2%
     - 0.68%
     - 0.16%
     - 1.01%
     -
     - extracted, run A
     - met (stretch)
   * - mismatch_low_stretch
     - at most 2%
     - 0.84%
     - 0.41%
     - 1.12%
     -
     - extracted, run A
     - met (stretch)
   * - range_high
     - at most 10%
     - 1.77%
     - 2.32%
     - 5.48%
     -
     - extracted, run A
     - met
   * - range_low
     - at most 10%
     - 1.91%
     - 2.47%
     - 5.69%
     -
     - extracted, run A
     - met
   * - charge_high
     - at most 1.0
     - 2.01
     - 2.43
     - 2.92
     -
     - extracted, run A
     - open
   * - charge_low
     - at most 1.0
     - 0.75
     - 1.42
     - 1.51
     -
     - extracted, run A
     - open at ss_cold and ff_hot
   * - offset
     - at most 6 ps
     - 3.92 ps
     - 2.18 ps
     - 9.50 ps
     -
     - extracted, run A
     - open at ff_hot
   * - offset_mc
     - at most 6 ps
     -
     -
     -
     - 10.83 ps (worst of 20 samples at three OUT values, 8 of 60 above 6 ps)
     - extracted, run A
     - open
   * - offset_stretch
     - at most 3 ps
     - 3.92 ps
     - 2.18 ps
     - 9.50 ps
     -
     - extracted, run A
     - missed (stretch)
   * - reset_width
     - at most 150 ps
     - 95.8, 101.3 ps
     - 146.5, 147.5 ps
     - 66.0, 71.5 ps
     -
     - schematic (PFD), run A
     - met
   * - range_settle
     - at most 20 ns
     - 17.7 ns
     - 17.7 ns
     - 13.7 ns
     -
     - extracted, with the logic, run A
     - met
   * - buffer_pm
     - at least 55 deg
     - 73.1 deg
     - 73.8 deg
     - 67.9 deg
     -
     - extracted, run A
     - met
   * - startup
     - at most 1000 ns
     - 0 ns
     - 38 ns
     - 0 ns
     -
     - extracted, with the logic, run A
     - met
   * - power
     - at most 1.0 mW
     - 1.78 mW
     -
     -
     -
     - extracted, with the logic, run A
     - open
   * - function_tt
     - at most 20%
     - 3.05%
     -
     -
     -
     - extracted, with the logic, run A
     - met
   * - function
     - at most 20%
     - 3.05%
     - 2.94%
     - 2.47%
     -
     - extracted, with the logic, run A
     - met
   * - model_charge
     - at most 5% of full scale
     - 2.68%
     - 2.76%
     - 4.21%
     -
     - model against extracted, run A
     - met
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     -
     - RTL and real-number model in Icarus, run A
     - met
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     -
     -
     - RTL in Icarus, run A
     - met
   * - flow_setup
     - at least 0 ns
     - 0.157 ns
     -
     -
     -
     - routed, slow and fast libraries, 5% derate, run A
     - met
   * - flow_hold
     - at least 0 ns
     - 0.077 ns
     -
     -
     -
     - routed, slow and fast libraries, 5% derate, run A
     - met
   * - flow_violations
     - 0
     - 0
     -
     -
     -
     - routed, run A
     - met

The low-range mismatch figures (mismatch_low, mismatch_low_mc and mismatch_low_stretch) come from 50 ns steps of OUT, after which the low-range up current is still settling, so they read low. The worst offset point lies at OUT 0.7 V at tt and ff_hot, and at 0.4 V at ss_cold. The power at tt splits into 0.94 mW for the PFD and drivers (1.56 pC a cycle), 0.23 mW for chasp_ctrl and its clock taps, and 0.61 mW for the mirror bank, pump and buffer, whose class-AB output idles near 240 uA. The power bench measures the logic while it still counts its hold, which bounds its share from above. A run at tt that waited out the hold read 0.16 mW for the logic. The logic and flow rows run once with no corner, and their figure stands under tt. The flow's setup slack is the worst at the slow library (1.08 V, 125 C) and its hold slack the worst at the fast library (1.32 V, -40 C), each with a 5% derate. "With the logic" means that the flow's synthesised chasp_ctrl runs at transistor level in the bench. The settle and power benches give the logic an EN of its own, which rises at 2 ns, while the blocks take EN from the start, so that they need not wait out the hold, and RANGE reaches the legs through the logic.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Circuit
   * - A
     - ``bash .ci/run`` with an empty HOME on a clean clone of commit cb56631, which runs ``make test`` and in it ``signoff run`` on signoff/chasp.toml, with 20 fixed-seed mismatch samples at tt
     - extracted core, chasp_ctrl as standard cells
   * - B
     - ``make lock`` (runs/model/record.md), with the model's parameters from transistor runs at tt
     - real-number model
   * - C
     - ``signoff sim signoff/chasp.toml noise --corner CORNER --samples 0`` and ``signoff sim signoff/chasp.toml ontime --corner tt --samples 0`` on the tree of commit cb56631
     - pump, mirror bank and buffer extracted, switch gates held through 250 ohm (noise); extracted core without the logic (ontime)
   * - D
     - ngspice at tt on a short deck of the top cell, EN low, with the cells that ``signoff sim`` wrote for the function bench from the netlists of commit cb56631
     - extracted core, chasp_ctrl as standard cells
   * - E
     - ngspice at 500 MHz and zero phase error on a deck of chasp_pfd and chasp_drv of commit e83764b with chasp_pump as load, as extracted by ``signoff sim``, 100 uA sources on its source nodes and DUM and OUT held
     - PFD and drivers from their schematics, pump extracted

Noise estimate
--------------

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of the pump is an estimate from ``.noise``. The noise bench holds one side of the pump on into OUT at 0.55 V and prints its output current noise. Each side conducts only while its switch gate is on, so the spot noise is scaled by the on-time at the switch gates at zero phase error. The in-band phase noise referred to REF is

.. math::

   S_\theta = (S_{up} + S_{down}) \, \frac{t_{on}}{T_{ref}} \, \Big/ \left(\frac{I_{cp}}{2\pi}\right)^2, \qquad L = S_\theta / 2

with S_up and S_down the squares of the spot noise of each side (A²/Hz), T_ref = 2 ns and the nominal Icp of the range. Inside the loop bandwidth the VCO output carries this noise multiplied by the division ratio of 25, which adds 28.0 dB. The on-times at the switch gates are 173.9 ps (up) and 203.3 ps (down) in run C, and the longer one is used for both sides.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Range
     - Up at 1 MHz
     - Down at 1 MHz
     - S_theta
     - L at REF
     - L at the VCO
     - Icp
   * - high
     - 19.22 pA/rtHz
     - 13.05 pA/rtHz
     - 2.17e-13 rad²/Hz
     - -129.7 dBc/Hz
     - -101.7 dBc/Hz
     - 100 uA
   * - low
     - 5.44 pA/rtHz
     - 3.72 pA/rtHz
     - 2.79e-13 rad²/Hz
     - -128.6 dBc/Hz
     - -100.6 dBc/Hz
     - 25 uA

The spot noise comes from run C at tt. At ss_cold and ff_hot the spot noise at 1 MHz lies within 4% of these figures. In the high range it falls from 23.35 (up) and 17.03 pA/rtHz (down) at 100 kHz to 10.42 and 5.43 pA/rtHz at 10 MHz, and in the low range from 6.73 and 4.83 to 3.60 and 2.26 pA/rtHz. The estimate leaves out the timing noise of the PFD and drivers, the noise of REF and the noise of the loop filter. ``python3 doc/plots.py`` with ``--noise`` and ``--ontime`` prints the table from the two logs.

Model, lock transients and reference spur
-----------------------------------------

The real-number SystemVerilog model in model/ holds chasp_ctrl's RTL, a PFD with the reset width of the transistors, and a pump whose up and down currents follow OUT in each range, with the charge of each switch edge and the charge that the source nodes share with OUT. The model bench takes these parameters from transistor runs of the same corner, runs the model over the phase errors of the charge bench in Icarus Verilog, and holds the two charge curves within 5% of full scale (row model_charge). With a behavioural VCO of 12.5 GHz at 0.55 V and 1 GHz/V, a divide-by-25 and the reference loop filter, the model runs the lock transients of both ranges and a reference-spur estimate. ``make lock`` records them in runs/model/record.md, with parameters from the transistors at tt.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 18 34

   * - Range
     - Step at 4 us
     - Lock time
     - Static phase error in lock
     - Reference spur at the VCO output, estimate
   * - high
     - 1% in frequency
     - 893 ns
     - +3.8 ps
     - -82.5 dBc
   * - high
     - 200 ps in phase
     - 718 ns
     - +3.8 ps
     -
   * - low
     - 1% in frequency
     - 5620 ns, with cycle slips
     - -25.3 ps
     - -77.9 dBc
   * - low
     - 200 ps in phase
     - 3412 ns
     - -25.3 ps
     -

All of these figures come from the model. The lock time ends when FB - REF stays within 5 ps of its final value. The spur is estimated from the 500 MHz component of the model's control-voltage ripple in lock, which frequency-modulates an ideal VCO. The model has no noise, so the spur is an estimate only. The static error of the low range rests on the switch-edge charges and the charge shared with the source nodes, which no transistor figure checks in a closed loop.

.. figure:: ../runs/model/lock_high.png

   Lock transients of the model in the high range (tt parameters)

Layout
------

The pump, the mirror bank and the buffer are drawn by layout/draw.py and signed off on their own in signoff/chasp_core.toml, with zero DRC errors and an LVS match for each cell. The PFD, the drivers and the loop filter are schematics. chasp_ctrl is placed and routed by the kit's stock OpenROAD flow in a die of about 100 by 100 um, with 927 um² of cells.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Cell
     - Size
     - Contents
   * - chasp_pump
     - 88 by 74 um
     - steering switches and the 7.7 pF DUM decap
   * - chasp_mirror
     - 110 by 302 um
     - common-centroid legs with dummies, cascode-bias decaps
   * - chasp_buf
     - 88 by 286 um
     - common-centroid input pairs, class-AB output

The nearest N+ area lies 18.0 um from a substrate tie (2.0 um of margin on LU.b), and the tightest wide-metal spacing keeps 0.45 um of margin (M1.e). The extracted source nodes are 96 fF (src_p) and 138 fF (src_n) at tt (model bench, run A).

.. figure:: layout_chasp_pump.png

   chasp_pump

.. figure:: layout_chasp_mirror.png

   chasp_mirror

.. figure:: layout_chasp_buf.png

   chasp_buf

Plots
-----

doc/plots.py draws plot_charge.png and plot_currents.png from the run.log of the charge and currents benches, and adds the model's curve from its model_charge.log when given. ``make plots`` remakes the pictures from the sign-off run folders at tt. bench/lock.py draws the lock pictures in runs/model.
