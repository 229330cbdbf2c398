Design review
=============

The plan was reviewed against the specification before design work began, with concrete cases worked through it by hand (R1 to R13). A second reading of the plan added case S1, the first simulations of the whole circuit revised two budgets (V1, V2), and a review of the first build at tt traced its missed rows to causes D1 to D9. The second build and its drawn core revised three more budgets (V3 to V5), the third build two (V6, V7) and the control logic one (V8). The control logic and its place in the top cell were reviewed the same way once chasp_ctrl was written (L1 to L7). Every finding below was accepted, and none eases a limit of the specification. The last column names the row, test or run that covers each finding, and says plainly where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A RANGE change that switches the cascode gates kicks about 75 fC onto the shared NMOS mirror gate, which only the 10 uA diode restores, so the current needs 55 to 85 ns to settle within 2%.
     - high
     - Every leg conducts at all times, and static switch pairs at the leg drains steer an unused leg to DUM. No bias line steps on a RANGE change, and EN alone cuts the legs.
     - range_settle (settle bench) at every corner
   * - R2
     - At ss_cold the overlap allowed by the plan, together with a per-edge skew limit of 2 ps, sums to 6.4 to 7.9 ps of offset.
     - high
     - Overlap of 50 to 70 ps at tt, at most 100 ps at the slowest and at least 40 ps at the fastest point. The swarm limits the UP and DN edge skew and on-time difference to 1 ps each, and the winner is re-checked at ss_cold and ff_hot.
     - offset at every corner, and the re-check in the recorded sizing run
   * - R3
     - The sampled offset row had no random terms. Minimum-width logic gives about 1 ps of random on-time difference, and the shared NMOS feeder and PMOS diode do not average over the legs, so the worst of 20 samples lands near 6 to 7 ps.
     - high
     - At least 2 um NMOS and 4 um PMOS on every device of the UP-only and DN-only paths, as a bound of the search. The feeder and the PMOS diode have four legs' gate area.
     - offset_mc
   * - R4
     - Each cycle both source nodes share charge between DUM and OUT, so buffer offset becomes phase offset at about 1.2 ps per mV. The planned 10 mV of 3-sigma offset gave 9 to 24 ps.
     - high
     - src_p plus src_n at most 120 fF, buffer offset sigma at most 0.4 mV, gain of at least 60 dB and Gm of at least 1.5 mS over 0.4 to 0.7 V. The offset bench prints V(DUM) - V(OUT) beside the offset.
     - offset, offset_mc, buffer bench
   * - R5
     - The function figure divided the net charge by a summed error of zero (20 cycles at +100 ps and 20 at -100 ps), and the filter started wherever leakage had left it.
     - high
     - Each block of cycles is judged against its own charge and the worst is reported. The filter starts at 0.55 V and the errors begin at 200 ns.
     - function_tt and function
   * - R6
     - Charge shared between the source nodes and a 1 pF C2 lost 13 to 21% of each pulse at ss_cold.
     - high
     - Source nodes at most 120 fF and C2 of the reference filter raised to 3 pF (C1 30 pF, R 3 kohm), so the loss is near 4%. The model carries the loss.
     - function rows, and model_charge, whose model carries the source-node capacitance as a parameter
   * - R7
     - With the pump held, the idle down legs pull 100 uA from DUM against a class-A output that sources 30 to 40 uA, so DUM falls to the rail within 20 ns.
     - high
     - Class-AB buffer output for 120 uA either way. The settle bench keeps REF running with a fixed error of +300 ps and of -300 ps.
     - range_settle, and DUM against OUT with the pump held in the buffer bench
   * - R8
     - chasp_ctrl applies RANGE at REF edges, and benches without REF edges would never apply it.
     - medium
     - REF runs in every bench, RANGE changes at a falling REF edge, and the whole-circuit benches hold the synthesised chasp_ctrl once it exists.
     - the settle, function, startup and power benches, which hold the synthesised chasp_ctrl as standard cells at transistor level, and the logic bench
   * - R9
     - A 16-cycle enable hold (32 ns) is shorter than the mirror gates' settling from the rail (time constant near 22 ns), so the first pumped cycles lose about 10%.
     - medium
     - A hold in chasp_ctrl of at least 96 cycles, sized again from the enable settling that the function bench prints at every corner (slowest at ss_cold) with 25% margin. The function bench starts its errors at 200 ns, after the hold.
     - function rows, and hold_ns, printed by the function bench (191.6 ns at tt); the logic bench checks the hold cycle by cycle
   * - R10
     - The matching area assumed gm/Id of 10, but at 100 mV of overdrive it is 13 to 15, so 50 um2 legs give 3.6 to 3.8% at 3 sigma.
     - medium
     - Legs of at least 90 um2 (NMOS) and 40 um2 (PMOS) at L of 1.5 um or more, and systematic mismatch under 1% at tt.
     - mismatch_low_mc and mismatch_high_mc
   * - R11
     - The widest overlap (ss, 1.08 V, 105 C) and the narrowest (ff, 1.32 V, -40 C) fall outside the three locked corners.
     - medium
     - reset_width holds at both ends of the temperature range at every corner, and the offset and charge benches run once at those crossings before the corners close.
     - reset_width; runs/crossings/record.md (reset and offset at seven further corners). The charge bench is not in the crossing runner (signoff/pending)
   * - R12
     - Two extra delay stages add about 30 ps to a 60 ps overlap and stay under 150 ps, so the planted reset fault would pass.
     - medium
     - The planted fault loads the reset delay chain with four times its capacitance, which exceeds 150 ps at every corner and moves the model's reset width.
     - the planted reset-delay fault of the sign-off, which reset_width catches. On a patched copy at tt the model bench's reset width moved from 97.8 to 181.8 ps
   * - R13
     - Inertia 0.9 with cognitive and social weights of 2.0 lies outside the stable region of the update, so particles pile up on the walls and the grid test passes by luck.
     - minor
     - Weights kept, velocity clamped to a fifth of each range, positions held inside the box and the velocity cleared at a wall.
     - the inverter grid test of the swarm
   * - S1
     - The swarm's skew was the difference of the UP and DN on-times, which reads 0 ps when both UP edges lag the DN edges by the same 20 ps. Such a design ranks as feasible, yet each cycle takes about 2 fC from OUT and returns it, a 0.7 mV pulse on 3 pF at 500 MHz that no charge or offset row sees.
     - high
     - The skew is the larger of the turn-on and turn-off time differences between the UP and DN switch gates, each held to 1 ps, and the on-time difference stays a further limit of 1 ps.
     - the skew test of the swarm and the recorded sizing run
   * - V1
     - The planned 60 ps from the reset net to the last switch gate is out of reach. An FO4 inverter takes 61 ps at tt, and three stages follow the reset net. The planned 50 to 70 ps overlap left runt pulses at the switch gates, so the dummy switches never turned off and the function bench read 103%.
     - high
     - The search holds the delay to 140 ps and the overlap at the PFD outputs to 90 to 110 ps at tt, and every switch gate and PFD output to within 20 mV of its rail at zero error, which leaves margin for the narrower late pulse under a phase error. The skew and on-time limits stay at 1 ps. The slow corner, about 1.55 times slower, then lands near the 150 ps of the reset_width row, which the corner work must close.
     - the recorded sizing run, reset_width, function rows
   * - V2
     - The pump switches first met the 50 mV drop budget at 40 um (PMOS) and 24 um (NMOS), which loaded the drivers heavily and put about 466 fF on src_p and src_n together in the high range, against the 120 fF budget.
     - medium
     - The switches are 16 um and 10 um. Their drop exceeds 50 mV, but the leg and its cascode stay in saturation, and the currents stay flat to 0.7 V (up) and 0.4 V (down) at ss_cold.
     - mismatch and range rows at every corner
   * - V3
     - The plan gave the drawn core (pump, mirror bank and buffer) about 100 by 100 um. Drawn with legs of at least 90 and 40 um2 in common-centroid arrays with dummies at both ends, the 7.7 pF DUM decap, the 1 pF cascode-bias decaps and the buffer's bottom sources, the three cells take about 60,000 um2 (pump 88 by 74 um, mirror bank 118 by 253 um, buffer 96 by 249 um, from `signoff run signoff/chasp_core.toml` on the third build).
     - low
     - The area budget of the core is revised to about 70,000 um2. No matching area or decap is cut to meet the old figure.
     - the area figures of the chasp_core sign-off (chasp_pump.area_um2, chasp_mirror.area_um2, chasp_buf.area_um2)
   * - V4
     - The plan's 3-sigma random timing of 1.8 ps in the offset budget is about nine times too small. Sampling the first build's edges at zero error gave a sigma of 3.18 ps for the UP-minus-DN on-time at the PFD outputs and 5.39 ps at the switch gates, and the sampled offset had a sigma near 3.5 ps, of which DUM against OUT explained under 2% of the variance.
     - high
     - The random timing term of the offset budget is taken from the sampled edges of the ontime bench, not from a width rule, and the sampled offset is judged against that measured term.
     - offset_mc, the ontime bench with samples, and the regression of the sampled offset in runs/offset_mc
   * - V5
     - The startup bench's ideal 10 uA source on IREF forces its current into a diode before the supply is up, which no real reference does.
     - low
     - The bench feeds IREF from a source with about 100 mV of compliance that follows the supply ramp, so the reference current rises with the supply.
     - startup at every corner
   * - V6
     - The plan gave the buffer about 150 uA, of which 30 uA idles in the output stage. At 30 uA the output pole sat near 22 MHz and the Miller zero near 12 MHz, below the 16 MHz crossover, so DUM took about 20 ns to recover from a step of load current and range_settle read 31 to 33 ns extracted. The same slow recovery made the charge bench wait twenty cycles at each phase error, the longest run of the sign-off.
     - high
     - The output idles near 120 uA and the buffer draws about 240 uA at tt, with 2.9 pF Miller capacitors, 3.2 kohm zero resistors and a 22 to 23 MHz crossover. The power row, already missed by the PFD and drivers, moves further out.
     - range_settle and buffer_pm at every corner, power
   * - V7
     - The plan's CPU time of CI (140 CPU minutes in the first build) does not hold once the pump, mirror bank and buffer are extracted. The extracted cells hold close to 400 transistors against 137 in their schematics, because each drawn finger is a device of its own, so each time step costs about twice as much, and the sign-off of the second build had used about 380 CPU minutes of ngspice when its charge runs were stopped at the 30-minute limit of a run, about half of their points done.
     - high
     - The buffer of V6 cuts the settling that the charge, currents and offset benches wait for (ten cycles instead of twenty a phase error, a shorter first step), and the offset search closes its 1 ps bracket in four runs of three cycles. On a clean clone of the third build the whole of `make test` took 46 minutes on 8 cores, with about 16,500 CPU seconds (275 CPU minutes) of ngspice in the spec check. The buffer and mirror bank were then drawn with fewer and wider fingers at the same W and L (357 extracted transistors in all instead of 454, each time step about 27% cheaper), the held runs of the currents and charge benches cap their step at 1 ns, the offset and reset benches measure the second REF edge, and the startup bench ends 300 ns after the ramp. On a clean clone of commit c10affa `make test` took 24 minutes (1,445 s) on 8 cores, of which the spec check took 1,342 s.
     - the CI run time of each landing
   * - V8
     - The control logic at transistor level doubles the devices of the whole-circuit benches, and its 96-cycle hold comes before any pump pulse. Run at tt with `signoff sim` on the drawn core, the function, settle and startup benches took 16, 26 and 22 minutes, against 6, 5 and 9 without the logic, and the power bench 11 minutes against 1. With the model bench's own transistor runs, CI could no longer finish in 30 minutes.
     - high
     - The settle and power benches give the logic an EN of its own, which rises at 2 ns, while the blocks take EN and RANGE as the logic's outputs stand once the hold is over. The settle bench keeps RANGE through the logic. The function bench, which must run the hold, steps 20 ps. The charge bench settles six cycles at each error instead of ten, the startup bench ends 150 ns after the ramp, and chasp holds the flow's synthesised netlist (35 cells) rather than the routed one (45 cells). `.ci/run` on a clean clone of commit cb75364 then took 38.6 minutes, which misses the 30-minute aim (signoff/pending).
     - the CI run time of each landing
   * - D1
     - The range switches put about 0.55 pF on src_p and src_n, against 120 fF. Each node takes its capacitance times V(OUT) - V(DUM) per pulse, so the pump's gain read 9% high, the function figure 19.5% at tt and 32.7% at ss_cold, and each mV of buffer offset cost 3.5 to 5.5 ps, which gave 9.6 ps of sampled offset.
     - high
     - Two cascodes a leg, one to the source node and one to DUM, with the range switches at the cascode sources, so only cascode drains and the steering pair load src_p and src_n (at most 250 fF together). The DUM decap is at least 50 times the larger node.
     - charge_high, charge_low, function, offset_mc, and the node capacitance printed by the currents bench (src_nodes_ff). The DUM decap went to 7.7 pF once the extracted src_n read 146 fF.
   * - D2
     - The charge stepped by 0.8 to 1.0 fC (high range) as the error left zero, because the reset gate's delay depended on which input arrived last and the search judged only simultaneous edges.
     - high
     - The reset gate is two half-width stacks in swapped input order. The swarm holds the step of the effective UP-minus-DN on-time at the switch gates at 10 and 20 ps of either sign, in both orders, to 2 ps. The charge bench prints the on-times at the switch gates beside each point.
     - charge_high and charge_low, the step limit in the recorded sizing run and its tests. The charge bench also prints the charge through each output switch. Both rows are still open (signoff/pending).
   * - D3
     - The overlap of 90 to 110 ps at tt scales by about 1.52 at ss and 1.08 V, so the winner's 109.5 ps read 170 ps at ss_cold against 150 ps.
     - high
     - The search holds the overlap to at most 135 ps at ss and 1.08 V at both -40 and 105 C, with every switch gate reaching its rail there too.
     - reset_width at both temperatures at every corner (met after the faster reset path), and the ss re-check in the recorded sizing run
   * - D4
     - The PFD and drivers switched about 1.1 pF, with no term for it in the search, and the buffer idled 105 uA in its output, so power read 1.51 mW against 1.0 mW.
     - high
     - The search holds the supply charge of the PFD and drivers to 0.8 pC per cycle, the buffer's class-AB output idled near 30 uA until V6 moved it to about 120 uA for range_settle, and the power bench prints the PFD and driver share beside the total.
     - power, and the charge limit in the recorded sizing run. Power is still open, the PFD and drivers drawing about 1.5 pC a cycle (signoff/pending).
   * - D5
     - The charge bench fitted Icp from its own end points, so a pump 15% high at every error read a ratio of 0.
     - high
     - Icp is the pump's own DC current at 0.55 V in the same deck, the mean of up and down.
     - charge_high and charge_low, and the unit test in which a uniform 15% excess fails
   * - D6
     - The buffer's bottom-source bias and the mirror bank's cascode bias can both rest at zero, and no row showed their start-up from a supply ramp.
     - high
     - A startup bench ramps the supply over 1 us with EN high and REF and FB running, in both ranges, and prints the time until DUM stays within 5 mV of OUT and both leg currents within 2% of final.
     - startup at every corner, and the settling measurement's tests
   * - D7
     - The planned 64-cycle enable hold (128 ns) is shorter than the enable settling at ss_cold (legs 65 to 112 ns, DUM 150 ns).
     - medium
     - The function bench prints the enable settling (legs within 2% and DUM within 1 mV of OUT) at every corner, and the hold of chasp_ctrl is set from its slow-corner value with 25% margin, at least 96 cycles.
     - enable_settle_ns, printed by the function bench at every corner (94, 126 and 46 ns at tt, ss_cold and ff_hot, extracted, in the clean-clone sign-off of commit c10affa), and the 96-cycle hold of chasp_ctrl, which the logic bench checks
   * - D8
     - The up path drops about 86 mV at ss_cold, and the worst crossing (ss, 1.08 V, 105 C) was never run.
     - medium
     - Each block's shortest bench runs once at the crossings of the operating ranges, and a miss is mended and kept as a row or listed.
     - runs/crossings/record.md: the up path's currents meet their rows at ss, 1.08 V, 105 C, and the offset misses at ff, 1.08 V, 105 C (listed in signoff/pending)
   * - D9
     - The offset bench interpolated between 0 and 10 ps across the charge step, so the reported crossing could sit several ps from a closed loop's lock point.
     - medium
     - The deck brackets the zero of the net charge and narrows the bracket by guarded secant steps to 1 ps, and the figure is its middle, within 0.5 ps of the crossing.
     - offset and offset_mc, and the offset measurement's tests
   * - L1
     - The logic clocks twelve flops from REF, about 36 fF of clock pins in the kit's Liberty. Behind the 250 ohm source that delays REF against FB by about 9 ps, all of it static phase offset.
     - high
     - REF reaches the logic through a kit buffer (sg13g2_buf_1), and FB drives an equal buffer with no load, so both PFD inputs see the same load.
     - offset and offset_mc, whose bench runs chasp_analog with both buffers; the charge bench holds them too
   * - L2
     - A RANGE edge just after a rising REF edge waits a cycle for the first flop and half a cycle more for the stage that applies it, so it reaches the legs about 3 ns after the pin, and range_settle counts from the pin.
     - medium
     - The second flop samples on the falling REF edge and applies the range there, so no third flop adds a cycle. The first flop then has about 0.6 ns to resolve, which a rarely toggled pin can afford.
     - range_settle at every corner, whose bench puts each pin edge 300 ps after a rising REF edge and prints range_latency_ns
   * - L3
     - With EN high at the start of a transient, ngspice's operating point leaves the flops in no defined state, so a bench could hold the PFD in reset for its whole run or release it at once.
     - high
     - Benches with EN and RANGE fixed run chasp_analog, the blocks without the logic. The function bench raises EN at 10 ns, and the settle and power benches give the logic an EN of its own that rises at 2 ns while the blocks take EN from the start. The startup bench ramps the logic with the supply.
     - hold_ns of the function bench at every corner, range_settle, power
   * - L4
     - With EN held high while the supply ramps, the flops power up in any state, so the hold may be shorter than 96 cycles.
     - medium
     - No change to the logic. EN must be low while the supply ramps for the hold to apply, which the datasheet states. The startup row holds DUM and the legs from a ramp with EN high, whatever state the flops take.
     - startup at every corner
   * - L5
     - While the PFD is held, enabling the buffer moves OUT by 32.4 to 67.9 mV against an aim of 10 mV (sign-off of commit cb56631). The PMOS input pair's well, tied to its common source, rises from about OUT to OUT + 0.45 V as the pair turns on, and the gates on INP couple that step, and DUM's swing while the buffer starts, into the filter.
     - medium
     - None yet. A longer hold does not help, since the kick comes from the buffer itself.
     - out_excursion_mv, printed by the function bench at every corner; listed in signoff/pending
   * - L6
     - The logic and its clock taps draw 0.16 mW at tt once the hold is over, and 0.23 mW while counting it, on top of the 1.37 mW of the blocks.
     - low
     - None. The power bench measures the logic while it counts, which bounds its share from above, and the power row was open already.
     - power
   * - L7
     - With EN low and REF and FB running, the PFD's input stages and the logic's clock still switch, and the macro draws about 300 uA at tt.
     - low
     - None. The datasheet gives the disabled current with the clocks stopped (81.9 uA) and running.
     - the datasheet's power-down figures
   * - P1
     - Edges within 1.2 ns of a reset's end at ss_cold were lost, so large phase and frequency errors pumped the wrong way.
     - high
     - Latches re-arm from rq_latch, a copy of the reset request.
     - acquire rows
   * - S1
     - A RANGE edge with one side pulsing stepped the buffer's load; DUM recovered over 15 ns, so the charge settled in 34 ns (ss, 1.08 V, 105 C).
     - high
     - Output twice as wide, 2.0 pF, 2.1 kohm; cascode bias 20 uA.
     - range_settle_states rows
