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

The testbenches load OUT with the reference loop filter chasp_lpf (3 kohm in series with 30 pF, and 3 pF in shunt). Each pump pulse moves OUT by its charge over the 3 pF shunt capacitor, and the source nodes of the pump give back that step at reset, so about 4% of each pulse is lost with this filter. A smaller shunt capacitor loses more.

Current ranges
--------------

The high range serves fast acquisition and the low range the low-jitter loop bandwidth. Both ranges use the same legs. The range switches sit at the cascode sources, so a RANGE change steps no bias line, and an unused leg is steered to DUM instead of being turned off.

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
     - 100.59 uA
     - 101.51 uA
     - 101.0 uA
   * - low
     - 0
     - 25 uA
     - 25.19 uA
     - 25.36 uA
     - 25.27 uA

The currents come from run E (see Runs) at tt, with the pump, the mirror bank and the buffer extracted. Icp is the mean of the up and down currents that the charge bench measures in the same deck.

.. figure:: plot_currents.png

   Up and down current against OUT in both ranges (run E, tt, extracted core).

.. figure:: plot_charge.png

   Charge per cycle against phase error in both ranges, and its departure from Q(0) + Icp dt against the bound of the charge rows (run E, tt, extracted core).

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

EN low clears every flop of chasp_ctrl asynchronously, so BIAS_EN, PFD_EN and RANGE_OUT fall at once without a REF edge. The PFD is then held in reset, the legs are cut from the pump and the buffer is off, while RANGE_OUT rests at the low range.

The enable hold keeps the PFD in reset while the legs and DUM settle after BIAS_EN. Pulses pumped before then lose charge (about 10% in the first cycles after a 32 ns hold), and DUM away from OUT shares charge through the source nodes. In run A, where EN drove the blocks directly, the legs came within 2% of their final current and DUM within 1 mV of OUT in 94, 126 and 46 ns at tt, ss_cold and ff_hot. The hold covers the slow-corner figure with 25% margin (158 ns) and is set at 96 cycles (192 ns).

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
     - 94 ns (tt), 126 ns (ss_cold), 46 ns (ff_hot), run A (from EN)
   * - EN rises to PFD_EN
     - 194 to 196 ns
   * - EN falls to PFD reset, legs and buffer off
     - no REF edge needed
   * - RANGE change to RANGE_OUT
     - 1 to 3 ns

The disabled macro draws current from VDD because the feeder and the cascode-bias branches of the mirror bank keep running with EN low. This lets the legs recover in under 130 ns instead of the 300 to 355 ns that a 10 uA reference needs to recharge the bias lines.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Condition, EN low, tt, OUT 0.55 V
     - Supply current, IREF excluded
   * - REF and FB stopped, either range
     - 36.85 uA
   * - REF and FB running at 500 MHz, high range
     - 298.3 uA

These figures come from run G, a short ngspice deck of the top cell with chasp_ctrl as standard cells and the extracted core, averaged from 100 to 120 ns. The first figure equals the 36.85 uA that an earlier run of the circuit without the logic gave (Design failures, section Enable settling, third build). REF and FB edges still switch the input stages of the PFD and the clock buffers of the logic while EN is low, so REF and FB must be stopped for the lowest current.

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
     - 1.08%
     - 0.64%
     - 1.29%
     -
     - extracted, run A
     - met
   * - mismatch_low
     - at most 4%
     - 0.86%
     - 0.56%
     - 1.11%
     -
     - extracted, run A
     - met
   * - mismatch_high_mc
     - at most 4%
     -
     -
     -
     - 2.21% (worst of 20)
     - extracted, run A
     - met
   * - mismatch_low_mc
     - at most 4%
     -
     -
     -
     - 2.24% (worst of 20)
     - extracted, run A
     - met
   * - mismatch_high_stretch
     - at most 2%
     - 1.08%
     - 0.64%
     - 1.29%
     -
     - extracted, run A
     - stretch, met
   * - mismatch_low_stretch
     - at most 2%
     - 0.86%
     - 0.56%
     - 1.11%
     -
     - extracted, run A
     - stretch, met
   * - range_high
     - at most 10%
     - 1.51%
     - 1.49%
     - 5.35%
     -
     - extracted, run A
     - met
   * - range_low
     - at most 10%
     - 1.45%
     - 1.38%
     - 5.37%
     -
     - extracted, run A
     - met
   * - charge_high
     - at most 1.0
     - 1.87
     - 2.29
     - 2.82
     -
     - extracted, run A
     - open
   * - charge_low
     - at most 1.0
     - 0.83
     - 2.31
     - 1.48
     -
     - extracted, run A
     - open at ss_cold and ff_hot
   * - offset
     - at most 6 ps
     - 4.72 ps
     - 3.70 ps
     - 9.50 ps
     -
     - extracted, run A
     - open at ff_hot
   * - offset_mc
     - at most 6 ps
     -
     -
     -
     - 13.01 ps (worst of 20 samples at three OUT values, 15 of 60 above 6 ps)
     - extracted, run A
     - open
   * - offset_stretch
     - at most 3 ps
     - 4.72 ps
     - 3.70 ps
     - 9.50 ps
     -
     - extracted, run A
     - stretch, missed
   * - reset_width
     - at most 150 ps
     - 95.1, 100.6 ps
     - 145.7, 146.5 ps
     - 65.6, 71.1 ps
     -
     - extracted, run A
     - met (at -40 and 105 C)
   * - range_settle
     - at most 20 ns
     - 11 ns
     - 11 ns
     - 15 ns
     -
     - extracted, run A
     - met
   * - buffer_pm
     - at least 55 deg
     - 81.3 deg
     - 80.6 deg
     - 74.7 deg
     -
     - extracted, run A
     - met
   * - startup
     - at most 1000 ns
     - 8 ns
     - 62 ns
     - 0 ns
     -
     - extracted, run A
     - met
   * - power
     - at most 1.0 mW
     - 1.37 mW
     -
     -
     -
     - extracted, run A
     - open
   * - function_tt
     - at most 20%
     - 3.81%
     -
     -
     -
     - extracted, run A
     - met
   * - function
     - at most 20%
     - 3.81%
     - 3.16%
     - 4.08%
     -
     - extracted, run A
     - met
   * - model_charge
     - at most 5% of full scale
     - not run
     -
     -
     -
     - model against extracted, run D
     - open
   * - logic_bench
     - 0 failures
     - 1
     -
     -
     -
     - model (RTL and real-number model in Icarus), run B
     - open
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     -
     -
     - model (RTL in Icarus), run B
     - met
   * - flow_setup
     - at least 0 ns
     - 0.157 ns
     -
     -
     -
     - routed layout with extracted parasitics, run C
     - met
   * - flow_hold
     - at least 0 ns
     - 0.077 ns
     -
     -
     -
     - routed layout with extracted parasitics, run C
     - met
   * - flow_violations
     - 0
     - 0
     -
     -
     -
     - routed layout, run C
     - met

The worst offset point lies at OUT 0.7 V at tt and ff_hot, and at 0.4 V at ss_cold. The power at tt splits into 0.90 mW for the PFD and drivers and 0.46 mW for the mirror bank, pump and buffer. The logic, the flow and the model rows run once with no corner, and their figure stands under tt. The flow's setup slack is the worst at the slow library (1.08 V, 125 C) and its hold slack the worst at the fast library (1.32 V, -40 C), each with a 5% derate. The one failure of run B is in the part of the logic bench that drives the real-number model (high range, FB leading by 300 ps), which was being written when the run was made.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Circuit
   * - A
     - ``make test`` on a clean clone of commit c10affa, whose sign-off of signoff/chasp.toml holds 20 fixed-seed mismatch samples at tt
     - extracted, before chasp_ctrl was in the top cell
   * - B
     - ``signoff sim signoff/chasp.toml logic --corner tt --samples 0``
     - RTL of chasp_ctrl and the real-number model in Icarus
   * - C
     - ``signoff sim signoff/chasp.toml flow --corner tt --samples 0``
     - chasp_ctrl routed by the kit's stock OpenROAD flow, timed with its parasitics
   * - D
     - the model bench of the sign-off, not run yet
     - real-number model against the extracted circuit
   * - E
     - ``signoff sim signoff/chasp.toml charge --corner tt --samples 0``, and the same for ``currents``
     - extracted, tt
   * - F
     - ``signoff sim signoff/chasp.toml noise --corner tt --samples 0``
     - pump, mirror bank and buffer extracted, switch gates held through 250 ohm
   * - G
     - ngspice at tt on two short decks made from the deck that ``signoff sim signoff/chasp.toml ontime --corner tt --samples 0`` writes
     - extracted, with chasp_ctrl as standard cells in the power-down deck

Run E repeats the tt figures of run A for the currents and charge rows. The ontime bench instantiates the top cell, whose logic holds the PFD in reset for 98 REF edges, so the committed deck measured no pulse. The on-times of run G come from a copy of its deck with chasp_analog (the top cell without the logic, EN on both enables) in place of chasp, and the power-down deck holds EN low with REF and FB either stopped or running.

Noise estimate
--------------

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of the pump is an estimate from ``.noise``. The noise bench holds one side of the pump on into OUT at 0.55 V and prints its output current noise. Each side conducts only while its switch gate is on, so the spot noise is scaled by the on-time at the switch gates at zero phase error. The in-band phase noise referred to REF is

.. math::

   S_\theta = (S_{up} + S_{down}) \, \frac{t_{on}}{T_{ref}} \, \Big/ \left(\frac{I_{cp}}{2\pi}\right)^2, \qquad L = S_\theta / 2

with S_up and S_down the squares of the spot noise of each side (A²/Hz), T_ref = 2 ns and the nominal Icp of the range. Inside the loop bandwidth the VCO output carries this noise multiplied by the division ratio of 25, which adds 28.0 dB. The on-times at the switch gates are 173.3 ps (up) and 203.1 ps (down) in run G, and the longer one is used for both sides.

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
     - 19.54 pA/rtHz
     - 13.49 pA/rtHz
     - 2.26e-13 rad²/Hz
     - -129.5 dBc/Hz
     - -101.5 dBc/Hz
     - 100 uA
   * - low
     - 5.50 pA/rtHz
     - 3.82 pA/rtHz
     - 2.88e-13 rad²/Hz
     - -128.4 dBc/Hz
     - -100.5 dBc/Hz
     - 25 uA

The spot noise comes from run F. In the high range it falls from 23.49 (up) and 17.32 pA/rtHz (down) at 100 kHz to 10.26 and 5.30 pA/rtHz at 10 MHz, and in the low range from 6.74 and 4.90 to 3.56 and 2.24 pA/rtHz. The estimate leaves out the timing noise of the PFD and drivers, the noise of REF and the noise of the loop filter. ``python3 doc/plots.py`` with ``--noise`` and ``--ontime`` prints the table from the two logs.

Model, lock transients and reference spur
-----------------------------------------

The real-number SystemVerilog model in model/ takes its up and down currents against OUT, its reset width and its charge lost to the filter from the transistor benches of the same corner. The model bench runs it over the phase errors of the charge bench and holds it to the transistors within 5% of full scale (row model_charge). With a behavioural VCO of 12.5 GHz and 1 GHz/V and a divide-by-25, the model runs the lock transients of both ranges and a reference-spur estimate, which is labelled as an estimate. ``make lock`` records both in runs/model/record.md.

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
     - 119 by 282 um
     - common-centroid legs with dummies, cascode-bias decaps
   * - chasp_buf
     - 88 by 286 um
     - common-centroid input pairs, class-AB output

The nearest N+ area lies 18.0 um from a substrate tie (2.0 um of margin on LU.b), and the tightest wide-metal spacing keeps 0.45 um of margin (M1.e). The extracted source nodes are 101 fF (src_p) and 137 fF (src_n) at tt.

.. figure:: layout_chasp_pump.png

   chasp_pump

.. figure:: layout_chasp_mirror.png

   chasp_mirror

.. figure:: layout_chasp_buf.png

   chasp_buf

Plots
-----

doc/plots.py draws plot_charge.png and plot_currents.png from the run.log of the charge and currents benches, adds the model's curve from its model_charge.log when given, and draws plot_lock.png from lines ``lock SPAN TIME VCTRL`` when given. ``make plots`` remakes the pictures from the sign-off run folders at tt.
