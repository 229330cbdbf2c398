Design failures
===============

Each failure met while the circuit was brought up at tt is kept here with its cause and its fix. Figures come from the schematic unless a line says otherwise.

Mirror bank
-----------

Mirroring between channel lengths
   The feeder of the PMOS diode was first drawn at a different L from the legs. In this kit the NMOS threshold falls with L (at gm/Id of 14, Vgs is 0.314 V at 1.5 um and 0.280 V at 3 um), so the copied current was off by several percent. The feeder and the PMOS diode are now built from leg units, two in series by two in parallel, which gives one leg's current with four legs' area at the leg's own L.

Start-up deadlock
   The NMOS cascode bias was fed from the PMOS mirror, which itself needed that bias, so the bank could rest at zero current after EN rose. The NMOS cascode bias is now fed from a copy of the PMOS cascode-bias diode, which hangs off the reference alone.

Slow enable
   EN first pulled IREF and the bias lines to the rails. The 10 uA reference then had to recharge about 8 pF, which took 300 to 355 ns. EN now opens the steering switches at the leg drains and leaves the bias running, so the legs recover in 65 to 112 ns. The bias draws about 37 uA while the macro is disabled.

Cascode bias from a triode replica
   A triode replica set the leg drains near 0.1 V. The down current fell off at an output of 0.405 V and the mismatch reached 1.5% at tt and 2.2% at ff_hot. The bias went back to a long diode (2/4 um).

Pump
----

Weak steering switches
   The first-cut switches (8 um PMOS, 3 um NMOS) dropped 165 mV and 120 mV at 100 uA, far beyond the 50 mV that the headroom allows. The switches were widened to 40 um and 24 um, with range switches of 16 um and 8 um, for 44.8 mV and 33.4 mV together at ss_cold. The larger switches load the drivers and the source nodes more (see below).

Buffer
------

Miller zero in the right half plane
   A 1 kohm series resistor was below 1/gm of the output devices (2 to 3 kohm), so the zero of the compensation sat near or in the right half plane and the phase margin was 7 to 11 degrees. The resistor is now about 7 kohm with 3.5 pF, for at least 76 degrees at tt, ss_cold and ff_hot.

Voltage injection alone misread the margin
   The input pairs put a few pF on INN, comparable to the load on DUM, so the voltage ratio of a single injection read a capacitive divider near crossover. It gave 56 degrees at ff_hot where the loop had 50. The buffer bench combines voltage and current injection as in Middlebrook's method.

Cascode biases at the corners
   The bottom NMOS cascode had 46 mV across it at ff_hot (triode), and a wider bias diode then starved the mirror at ss_cold. The bias diode is now 1.5/4 um. The top PMOS cascode went into triode while sinking at ff_hot (71 dB of gain, 2.7 mV of DUM error), fixed by widening its bias diode from 2 to 3 um (78 dB, 1.8 mV).

Slow bias node
   About 900 um2 of PMOS gate hung on the IBUF node, so the 10 uA bias took over 300 ns to come up. The W and L of the sources fed from it were halved.

Benches
-------

Staircase too fast for the buffer
   The currents bench first stepped the output by 50 mV every 10 ns. The buffer had not settled DUM by the end of each step, and the current that its input pairs pass between OUT and DUM while DUM slews was read as pump current (50% low-range mismatch). The steps are now 50 ns long and the current is averaged over the last 10 ns of each.

Operating point with EN low at ss_cold
   With the core extracted, the function bench's operating point at ss_cold, where EN is low, did not converge ("timestep too small"), because the disabled buffer leaves DUM, its folded nodes and the dump-side cascode sources of the mirror bank on leakage alone. The bench now sets a 1 Tohm shunt on every node, which carries under 1 pA. A switch that ties DUM to OUT while EN is low would fix this in the circuit, but it cost function_tt several points in the one attempt made, so it is not in.

Pump held at zero current in one sample
   In one of 20 mismatch samples of the currents bench, the down current read 0.1 uA. Nothing resets the PFD before its first edge, and the operating point had left the up side set, so the single FB edge reset both sides. The held input now keeps running and the other has no edge, so the first edge resets whatever was set and the second sets the held side.

Sample tags read as figures
   The charge bench echoed its samples under the same name as its measure, whose own line the post script then failed to parse. Measures and sample tags now have different names.

PFD and drivers
---------------

Reset-to-switch delay out of reach
   An FO4 inverter measures 61 ps at tt with junction areas, and three stages lie between the reset net and a switch gate (the output NAND3 and two driver stages). Five searches ended between 127 and 147 ps against the planned 60 ps. The limit of the search is now 140 ps (see the design review).

Runt pulses at the switch gates
   A reset overlap of 50 to 70 ps is too short for the PFD and the drivers to swing the switch gates fully. At zero error UP_N and DN_N fell only to 0.26 V and 0.33 V, and GP_DUM rose only to 0.81 V, so the PMOS dummy switch never turned off. With 100 ps of error GN_DUM never fell through mid-rail, so the down current during the short DN pulse was shared with DUM. The function bench read 103% (406 fC against 200 fC in the lagging block). The search now holds a full-swing limit on the PFD outputs and the four switch gates, and the overlap window is 80 to 100 ps at tt.

One-stage drivers break before they make
   A transmission gate followed by one inverter broke early on one edge of each pair, whatever the widths. The chains have two stages or more.

Late pulse narrows under a phase error
   The first feasible search held the swing shortfall to 60 mV at zero error and ended at the edge of every limit, as an area minimum will. With 50 to 100 ps of FB lag the DN pulse at the PFD output narrowed from 101.6 to about 91 ps, DN_N bottomed at 94 mV and GN_DUM at 58 mV, so the down current of the short pulse was partial. The charge slope near zero error was about twice Icp (error_ratio_high 7.1 at tt). The search now holds the shortfall to 20 mV and the overlap to 90 to 110 ps.

Transmission gate on a shared first stage
   With the transmission gate after a shared small inverter, the last stage loaded the first one at a fanout near 4, and pulses of about 90 ps vanished before the switch gates. The transmission gate now comes first, then a small inverter, then the last stage.

Output NAND loaded by its own pull-ups
   The drains of three wide PMOS in the output NAND3 loaded UP_N, which then fell only to 0.14 to 0.19 V. The PMOS driven by the reset is its own group and the other two are 4 to 8 um wide.

Crossings gamed by a half-swing gate
   One search found a GN_DUM that peaked at 0.567 V, so the dummy switch never turned off and the make-before-break figure looked good for the wrong reason. The swing-shortfall limit closes that hole.

Penalty weights of the search
   With the excess in absolute ps the delay excess swamped the others and the skew came out at 12.6 ps. With each excess over its limit the overlap rose to 161 ps. Each excess is now divided by its own scale, the overlap by half its window.

Pump load changed under the search
   The pump switches changed twice while the drivers were being sized, so one search ran on a stale load. The search now copies the pump netlist once per run and records its hash.

Buffer speed
------------

Slow recovery of DUM
   With the pump held in the high range DUM takes a 100 uA step. The first buffer swung DUM by -57 and +80 mV and needed 43 to 65 ns at tt (up to 91 ns at ss_cold) to come back within 1 mV, because its current mirror sat on the long 400 um2 bottom sources, whose gate load made a pole near 10 MHz with a zero near 20 MHz. While DUM moves, the input pairs (about 1.1 pF between INP and INN) pass charge into OUT, which the charge and settle benches read as pump charge. The mirror moved to the short PMOS top sources, the PMOS pair was halved, the Miller capacitors went from 3.5 to 2.4 pF, and more current went to the output stage. Recovery is now 25 to 39 ns with -37 and +41 mV at tt, the coupling 0.7 pF at tt, and range_settle went from 21 to 15 ns at tt.

Miller capacitors cut alone
   Cutting the Miller capacitors from 3.5 to 1.5 pF raised the unity gain only from 20 to 22 MHz and dropped the phase margin to 56 degrees, because of the mirror doublet near 10 MHz. The mirror had to move first.

Top mirror too long
   The top mirror at 30/2 um put its pole near 30 MHz (43 degrees at a 31 MHz crossover). It is 1.5 um long.

Cascodes squeezed by wider output devices
   Wider output devices pushed the cascodes into triode at ff_hot (63.5 dB, 4.3 mV of error while sinking), and the offset reached 0.43 mV at ss_cold. Wider bottom sources and NMOS cascodes restored the headroom (0.37 mV).

Buffer stuck after enable
   The faster buffer tracked OUT when the operating point was computed enabled, but in the function bench, where EN rises at 10 ns, DUM settled at about 0.265 V while OUT sat at 0.40 to 0.55 V. Each in-phase cycle then lost about 24 fC through the source nodes, and the function bench read 257%. The gates of the bottom current sources (500 um2 each, for offset) hang on a bias node that only a 2.5 uA diode leg charges, so the bias took about 1 us to come up, and until then the PMOS pair starved both folded branches. A start-up aid of four devices now charges that node until a copy of its diode, at the same L, shows it near its final value. It draws nothing once started or while disabled, and DUM is within 1 mV of OUT 150 ns after EN at tt, ss_cold and ff_hot. The function bench went from 257% to 38.7%.

Single-stage buffer
   A single folded-cascode stage has a closed-loop output conductance of about its gm (1 mS), so the 100 uA of a held pump would leave about 100 mV between DUM and OUT. The buffer keeps two stages.

Margin lost with the output idle
   Cutting the class-AB output idle from 105 to about 30 uA lowered the output stage's gm by about three, and the phase margin fell to 43 to 47 degrees over 0.4 to 0.7 V at tt, because the Miller compensation had been set for the faster output pole. The Miller capacitors went from 2.4 to 4 pF and their zero resistors from 2.5 to 5 kohm. The buffer bench then read 84.9 to 87.1 degrees at a unity gain of 20.7 to 23.9 MHz at tt (`signoff sim signoff/chasp.toml buffer --corner tt`, schematic).

PFD and drivers, second build
-----------------------------

Search infeasible under the revised limits
   The swarm with the slow-corner overlap, the on-time step and the supply charge as limits (36 particles, 30 generations, 1080 evaluations, 41 minutes on 4 workers, runs/sizing) ended infeasible: 135 ps of delay, a 108 ps overlap at tt and 169 ps at ss, an on-time step of 10.8 ps and 1.31 pC a cycle. Its widths went into the netlists, and the search's test of recorded widths stands as a listed miss.

Late pulse a runt at every stage
   The tt charge run put the excess at +10 ps in two parts of about the same size. The on-time at the switch gates stepped by 4.7 ps, and the late (down) switch passed 0.86 fC less than its 5.5 ps of extra gate time. The late pulse is only the reset overlap wide, and DN_N reached only 0.15 to 0.19 V and the transmission-gate branch of the driver 0.26 to 0.29 V before the reset, so the late pulse ended early, and more so as the error grew. The drivers were rebuilt: UP_N and DN_N each drive one small inverter, then four inversions go to one switch gate of a pair and three plus a transmission gate to the other, and every stage is skewed so that the edge that starts a pulse is the strong one.

Reset stacks coupling onto the flip-flop nodes
   About 2 ps of step remained even with a 217 ps overlap. When both flip-flop nodes rise together, both reset stacks pull the reset node down at once and couple back onto both, which delays both pulse starts, while under a phase error only the late start is delayed. The reset stacks were narrowed to 4 um.

Hold device too weak for the operating point
   With the hold PMOS of the output gate at 0.5 um, the operating point of the charge bench left the flip-flop loop between its states and the first REF edge was lost to a reset, so the held pump read 27 pA. At 1 um the held cases read 100 uA at every corner. With EN high from the start, nothing else resets the PFD before its first edge.

Steering pairs that broke before they made
   The skewed last stages had end edges of 80 to 100 ps, and the dummy gates were skewed like the output gates, so on the dummy side both switches of a pair were nearly off at once. The source nodes dipped (src_n 0.47 to 0.61 V at OUT 0.7 V, tt), the down charge fell by 2.1 fC from OUT 0.4 to 0.7 V, and the offset reached 12.5 ps at tt and 16.2 ps at ss_cold. A long make-before-break overlap was as bad, because the gate kicks on the source node then land apart and the up charge fell by up to 1.7 fC at high OUT. The charge follows the dummy-off window of each pair more than the output-on window. The last stages now drive both edges hard, the up switch-off overlap is held near 12 ps at tt, and the down dummy window is sized to follow the up window over the corners. The widths were set by hand on the offset bench, so the netlists no longer carry the recorded search's widths.

Charge window too short for the slow corner
   The skewed drivers stretch every gate pulse (209 ps at tt and 321 ps at ss_cold at zero error, against a 98 ps overlap at the PFD outputs), and at ss_cold the late pulse at +400 ps ended after the charge bench's transient stopped, 1 ns after the measured REF edge, so its edge measure found nothing. The measured cycle now starts 0.5 ns before the REF edge and ends 1.5 ns after it.

Mirror bank with two cascodes a leg
-----------------------------------

Bias lines riding on the source nodes
   With the range switches moved to the cascode sources, each cascode gate follows its source through the gate overlap, so vbnc and vbpc moved with src_n and src_p on every pulse, and the currents bench read the source nodes about 40% larger than their device capacitance. A 1 pF cmim capacitor now holds each cascode bias line to its rail.

Leg drains below saturation after the range switch
   The range switch at the cascode source takes part of the headroom that the old drain switch took, and at ss_cold the leg drains sat below their saturation voltage with the old cascode-bias diodes. The reference and the feeder got replica range switches at the same current density, and the bias diodes were made narrower (PMOS 2.5 to 2.1 um, NMOS 2 to 1.25 um), which puts each leg drain just inside saturation at ss_cold.

DUM decap against range settling
   The larger source node now needs at least 50 times its capacitance on DUM. A sweep of the DUM decap at tt gave range_settle of 29 ns at 4 pF, 23 ns at 6.5 pF and 27 ns at 9 pF (`signoff sim signoff/chasp.toml settle --corner tt`, schematic), so the decap alone does not bring the row back to the 17 ns of the first build.

Start-up bench current source
   The startup bench ramps the supply over 1 us. An ideal 10 uA source on IREF would force its current into a diode that has no supply yet, so the bench feeds IREF from a source with about 100 mV of compliance that follows the ramp. Each corner of the startup bench takes about 5 minutes.

DUM creep in the currents bench
   The currents bench holds the pump for 50 ns a step. DUM still creeps toward OUT within each step, and the current that the input pairs pass while it does is read as pump current, which adds 0.3 to 0.7% to the mismatch figures.

Buffer against the second build
-------------------------------

Range settling lost with the output idle
   range_settle went from 17 ns in the first build to 25 ns at tt, 25 ns at ss_cold and 29 ns at ff_hot. At a RANGE edge the mean current that the pulses leave in DUM changes by about 15 uA. Since the class-AB idle was cut from 105 to 30 uA, DUM swings 7 to 9 mV and recovers with a time constant near 15 ns. While DUM moves, the charge read at OUT is off by 0.8 to 0.9 fC per mV that DUM moves within a cycle, drawn from OUT through the gate-source capacitance of the input pairs, whose tails follow the common mode, plus 0.1 to 0.28 fC per mV of DUM against OUT through the source nodes. A least-squares fit of the two terms reproduces the per-cycle errors of a short copy of the settle deck within 0.05 fC. In copies of the settle deck at tt, DUM held by an ideal source settled the low range in 7 to 9 ns, and 10 nF on both cascode bias lines of the mirror bank moved no cycle by more than 0.1 fC, so the mirror bank is not the cause.

Folded stack short of headroom at ff_hot
   At ff_hot the output gates sit 0.24 V above VSS and 0.31 V below VDD, and the bottom and top sources (saturation voltages 0.245 and 0.30 V) leave both NMOS cascodes and the output PMOS cascode with 10 to 20 mV across them. The gain falls to 55 to 57 dB and DUM sits 2.8 to 3.0 mV above OUT with the pump idle, 11 to 12 mV with it held. A rebuilt stack (bottom sources 140/3.5 um, cascodes 80/0.5 and 160/0.5 um) brought DUM within 0.1 mV of OUT at ff_hot, but with the other changes that settling needed it raised function_tt by 7 points, so it was not kept.

Floating nodes with EN low at ss_cold
   The rebuilt stack made the function bench's operating point fail at ss_cold with EN low ("timestep too small" at node iref), because with every buffer branch off, DUM, the folded nodes and the dump-side cascode sources of the mirror bank float on leakage. A 1/0.13 um NMOS tying DUM to OUT while EN is low made it converge, but the same sizes read 21.5% of function_tt with that switch and 15.1% without it, a difference not traced.

Buffer, third build
-------------------

Miller zero below the crossover
   The second build's buffer put its Miller zero (5 kohm, 4 pF) near 12 MHz, below the 16 MHz crossover, and its output pole (1.09 mS of output gm over the 7.7 pF on DUM) near 22 MHz. With the loop closed this leaves a pole near 8 MHz (about 20 ns) that nearly cancels in the follower's own transfer but shows in full when DUM takes a step of load current, as at a RANGE edge or when the pulses start. The area under the DUM error after a load step is Cc/(gm1 gm2) times the step, so a faster DUM needs a higher crossover and more output gm, not only a moved zero. At ff_hot the cascodes of the folded stack also ran with 20 to 30 mV across them, so the gain fell to 55 dB and the coupling from DUM to OUT rose from 0.73 to 1.5 pF. The output now idles near 120 uA, the Miller capacitors are 2.9 pF with about 3.2 kohm, the NMOS input pair has half its former area (240 um2 a device), and the bottom sources (100/5 um) and top sources (20/0.75 um) leave the cascodes their headroom at ff_hot. Extracted, range_settle reads 19, 17 and 17 ns at tt, ss_cold and ff_hot, the buffer bench 84.8, 79.8 and 78.8 degrees with a 22 to 23 MHz crossover at tt and 605 to 649 fF of coupling, and DUM sits within 0.28 mV of OUT with the pump held at ff_hot. The buffer draws 240 uA at tt against 159 uA before. At 400 ps of error the charge per cycle now comes within 0.16 fC (high range) and 0.04 fC (low range) of the five cycles after it by the tenth cycle after the pulses start, where the second build needed about twenty, so the charge bench measures the tenth cycle.

Offset spread over OUT uncovered at ff_hot
   With the folded stack out of triode, DUM sits within 0.04 mV of OUT in the offset bench at ff_hot instead of 2.8 to 3.0 mV above it, and the extracted offset there moved from 0.47, 3.33 and 7.18 ps to 3.60, 5.74 and 9.50 ps at OUT 0.4, 0.55 and 0.7 V. The old DUM error had shifted the pump's own spread over OUT by about 3 ps. The spread (5.9 ps over OUT) belongs to the pump and drivers, so no constant DUM error can put all three points under 6 ps.

Short staircase in the currents bench
   A currents bench with 25 ns steps read the low-range mismatch at 6.5% at tt and 18.3% at ss_cold (extracted) against 0.55% and 0.25% with 50 ns steps, because DUM had not followed the 50 mV step of OUT when the current was averaged. The steps stay 50 ns long, and only the first one, whose figures agree within 0.06% at 60 and 150 ns, was shortened.

Class-AB idle up with wider output fingers
   With the output devices in five and one fingers in place of fifteen and three, at the same W and L, the model's per-finger geometry raised the output idle, and the analog supply drew 416.1 uA against 387.6 uA at tt (`signoff sim signoff/chasp.toml power --schematic` on both trees). The power read 1.401 mW extracted in the clean-clone sign-off run of commit 5d7211c. Replicas of 0.86, 0.94 and 1.015 um (NMOS, with the PMOS in the same ratio) read 403, 396 and 390 uA on the schematic, and the replicas are now 1.05 and 5.25 um, which brings the power back to 1.366 mW extracted. In the clean-clone sign-off of commit c10affa range_settle reads 11, 11 and 15 ns and buffer_pm 81.3, 80.6 and 74.7 degrees at tt, ss_cold and ff_hot, extracted.

Planted fault out of step with the netlist
   The cascode-bias fault patch carried the NMOS cascode lines with four fingers. Once they had two, its hunk no longer applied, and the fault check of the clean-clone sign-off run of commit 5d7211c failed with a patch error. The patch was made again from the present netlist, and the patched copy read mismatch_low of 112.4% at ss_cold.

Metastable PFD in a sampled offset run
   Once the offset bench measured the second REF edge, one sampled run of the clean-clone sign-off of commit bf43d99 (sample 8, OUT 0.4 V) lost its bracket: every lag read 5 to 15 fC. Its operating point had left UP_N at 0.54 V, the first cycle pumped 135 fC, and DUM then stood 25 mV above OUT and came back by only a few mV a cycle. A nodeset did not move the operating point. The offset deck now starts the PFD reset with an initial condition on UP_N and DN_N, after which that sample's charge per cycle holds within 0.02 fC from the first cycle (a copy of the deck run with plain ngspice on the cells of that run), and the nominal figures at tt are unchanged (`signoff sim`, extracted).

Enable settling, third build
----------------------------

DUM floating while disabled
   In probes of the bias nodes after EN (schematic, tt), with every buffer branch off, DUM rested near 0.04 V on leakage. At EN the source nodes swung between DUM and OUT, OUT fell from 0.55 to 0.39 V by charge sharing, and the down legs and their cascodes stayed in triode until the buffer had lifted DUM, about 150 ns later. At ss_cold the function deck's operating point did not converge at all once the core had its wider fingers. A 1 um transmission gate now ties DUM to the pump output while EN is low.

Leg channel charge on the bias arrays
   When the legs leave triode at EN they give back part of their channel charge, which in the same probes lifted IREF by 19 to 23 mV and pulled pbias down by about 23 mV. Both legs then started about 30% high (266 fC a cycle against 202 fC at tt) and recovered with a time constant near 50 ns, set by the reference diode and the feeder against several pF of gate. Two gates that invert at the same moment now take up that charge: an NMOS of 135 um2 on IREF switched by enb and a PMOS of 105 um2 on pbias switched by a copy of EN. They draw no current, and with them the legs start within 1% of their final current at tt and ss_cold and within 2.5% at ff_hot. Caps from EN onto vbnc and vbpc gained little and were too small to draw, so they were left out.

Buffer bias nodes starting at the rail
   IBUF, casc_p and ab_p start at the upper rail when the buffer is enabled and are pulled down by only 10, 5 and 2.5 uA, so DUM still needed about 100 ns to come within 1 mV of OUT. A cmim cap from en_n onto each node (about 0.5, 0.4 and 0.3 pF) pulls it close to its bias as EN rises. Extracted, the function bench read enable settling of 92, 126 and 50 ns at tt, ss_cold and ff_hot (`signoff sim` on commit 964f4bc), against 176 ns at tt and no settled value at the other corners before, and 94, 126 and 46 ns in the clean-clone sign-off of commit c10affa. At ss_cold the rest is the bottom-source bias of the buffer, which its start-up aid brings up in about 60 ns. The phase steps of the function bench now begin at 200 ns instead of 250 ns. The disabled macro still draws 36.85 uA at tt (46.85 uA less the 10 uA of IREF), because the feeder and the cascode-bias branches of the mirror bank run with EN low.

Control logic at transistor level
---------------------------------

Benches without a defined logic state
   Once chasp held chasp_ctrl, the reset, currents, offset and ontime benches, which start with EN high, found no pulse at all: the operating point leaves the flops of an enabled logic in no defined state, and the hold kept the PFD in reset for the whole run. These benches run chasp_analog, the blocks without the logic, and the benches that hold the logic raise its EN from 0.

REF loaded by the logic's clock pins
   Twelve flop clock pins on REF, about 36 fF in the kit's Liberty, would have delayed REF against FB by about 9 ps behind the 250 ohm source (an estimate from the Liberty, not simulated). REF reaches the logic through a kit buffer, and FB drives an equal buffer with no load.

Range settling read closer to its limit
   With RANGE through the logic, the settle bench counts the synchroniser's 3.1 to 3.5 ns from the pin. Run with the hold (blocks enabled by the logic, toggles from 221 ns, 5 ps step), it read 15.7 ns at tt and 17.7 ns at ff_hot (`signoff sim`, extracted core). With the blocks on EN from the start and the logic on an EN of its own, it read 19.7 ns at tt in the sign-off runs of commits cb75364 and 48bb278 (15.7 ns at ss_cold, 17.7 ns at ff_hot), and 15.7 ns at tt in one `signoff sim` run with the KLU solver. The worst case, RANGE down with FB leading, settles with a slow tail and undershoots the 2% band by about 0.01 fC a cycle, so the figure moves by two cycles with changes that small. The sign-off run of commit e83764b, with the PFD's latch reset request, read 15.7 ns at tt.

OUT kicked while the buffer starts
   The function bench's new figure of OUT over the enable hold read 55.7 mV at tt, 64.1 mV at ss_cold and 26.0 mV at ff_hot (`signoff sim` with the synthesised logic, extracted core), against an aim of 10 mV. A probe of the tt run (plain ngspice on a copy of its deck, 20 ps step) showed no current into OUT until the legs and the buffer were enabled, then up to 14 uA in both directions over 50 ns and a pulse of 73 uA near 60 ns. In those 50 ns the PMOS input pair's common source, which carries its well, rose from 0.53 to 1.0 V, the NMOS pair's fell from 0.60 to 0.2 V, and DUM sagged 80 mV below OUT until the buffer's bottom-source bias came up and DUM jumped back. The gates on INP couple these steps into the filter. Before the logic was added the same enable moved OUT by about +51 and -36 mV, so a longer hold cannot help. The sign-off run of commit cb75364 read 55.7, 64.1 and 26.0 mV. Tying the PMOS pair's well to VDD would remove the largest step, but that buffer read 25 ns of range_settle at tt (range_settle attempt 12). No fix has been tried yet, and the figure stands in signoff/pending.

Drawn core
----------

Area of the drawn core
   The plan gave the core about 100 by 100 um. The drawn cells of the second build were 88 by 74 um (pump with the 7.7 pF DUM decap), 118 by 253 um (mirror bank) and 111 by 274 um (buffer), about 66,000 um2 together. The buffer of the third build is 96 by 249 um. The legs of at least 90 and 40 um2, their common-centroid arrays with dummies at both ends, the 1 pF bias decaps and the buffer's 500 um2 bottom sources set that area. The budget is revised in the design review.

Fault planted in a drawn cell not caught
   The planted fault that ties the down-leg cascode gates to the up cascode bias patches netlist/chasp_mirror.sp. Once the mirror bank was simulated from its drawing, the fault check extracted the unchanged layout of the copy, mismatch_low did not move, and the sign-off failed on the fault check. The fault entry now redraws the copy's layout (`make layout`) after the patch. In a run of the fault check on a clone of this landing, the patched copy read mismatch_low of 3.18% at tt, 128.5% at ss_cold and 4.75% at ff_hot (extracted).

Each drawn finger a transistor of its own
   The extractor makes a transistor of every gate finger, so the extracted core held 366 transistors (buffer 174, mirror bank 184, pump 8), and with the PFD and drivers every time step evaluated 454 of them. A 32.5 ns transient of a copy of the charge deck at 400 ps of error, run with plain ngspice on the cells that the clean-clone sign-off of commit 45d7090 extracted, took 48.6 s of CPU at tt. The buffer's input pairs, bottom and top sources, cascodes and output devices and the mirror bank's NMOS cascodes now have fewer and wider fingers at the same W and L (each input pair 4 fingers of 30 um in place of 12 of 10 um), which leaves 269 transistors in the core and 357 in all, and the same transient on the new extraction took 35.5 s. The drain of each NMOS cascode on src_n or DUM keeps its area, since two fingers share one inner drain as four did. The PMOS legs of the mirror bank keep four fingers of 18 um. With two fingers of 36 um the middle of each finger lay more than 20 um from an N-well tie (LU.a), and with three of 24 um the odd fingers left the legs' centroids 1.8 units off the centre of the array.

PFD edges after a reset
-----------------------

Edges lost while the reset ended
   The acquire bench read -0.74 at ss_cold: FB 600 ps ahead of REF pumped +21.8 uA into OUT and 600 ps behind it -22.3 uA, against -30 and +30 uA, and FB 2% fast pumped -2.3 uA over one slip at ss_cold and -9.7 uA at tt, against -50 uA (`signoff sim` of the acquire bench, extracted core). The reset path ended through its weak devices. rq rose through 1 um PMOS in series with the 2 um EN device, rd1 fell through a 1 um NMOS, and rst rose through a 2 um PMOS into about 50 um of gate. In a deck of the PFD and the drivers with the extracted pump as load, its source nodes fed by 100 uA sources and DUM and OUT held (plain ngspice, zero error, 500 MHz), rst stayed low for 1.43 ns at ss_cold and 0.97 ns at tt against overlaps of 146 and 98 ps. A latch whose input had fallen could not re-arm until rst was back high, and an edge that came before then reset its latch instead of setting it. The PFD then read a phase error of one sign as one of the other sign. The latches now take their reset from rst and from rq_latch together. rq_latch is a copy of the reset request that drives only the latches and rises as soon as one side is done, its latch flipped or its input low, 0.57 ns after rst falls at ss_cold and 0.37 ns at tt in the same deck, so a latch re-arms long before rst rises. An edge that comes while rst is still low is kept, and its pulse starts when rst rises.

Latch released just after the other had flipped
   rq_latch is pulled up, like rq, by either input's edge gate as well as by either latch. With FB 1.2 ns ahead at ss_cold, FB has fallen before the reset, so a_dn falls as soon as DN_N rises, and in the deck above rq_latch rose only 12 ps after b_up had fallen. Had it risen first, the up latch would have been released while still set. Pulled up by b_up and b_dn alone, rq_latch rose 199 ps after b_up in the same case, but the clean-clone run of `.ci/run` on that netlist (commit ffb3309) ended SIGNOFF FAIL: at two corners the model bench's held deck stopped on a singular matrix. With one side held set and the other idle, nothing then drives rq_latch, which is the likely cause, not traced further. That change was reverted. A weak pull-up on the edge gates, which defines the level without winning the race, is the next step and has not been run. The margin stands in signoff/pending.

Overlap held short by the unfinished reset
   The same deck at a 4 ns period, where the reset path has recovered before the next edge, read overlaps of 151.8 ps at ss_cold and 155.9 ps at ss, 1.08 V, 105 C, against 146.2 and 147.2 ps at 2 ns, and 98.8 against 98.0 ps at tt. At 500 MHz the next edge at the slow corner finds rst still rising, which shortens the next reset by 6 to 9 ps, so reset_width is met at ss only while the reset path ends slowly. Across the sizings and structures tried (acquire_frequency attempts 1 to 3), the overlap of a reset path that recovers within the cycle was 1.53 to 1.59 times larger at ss, 1.08 V, 105 C than at tt. With it at 150 ps the overlap at tt is at most about 95 ps, and at 93.9 ps charge_low read 1.13 at tt against 0.80. The reset path is left as it was, apart from a 3 um EN device in the reset gate.

Range settling with the pump pulsing
------------------------------------

Buffer load step at a RANGE edge
   With FB 1.0 ns ahead of REF at ss, 1.08 V, 105 C and OUT held at 0.4 V, the charge per cycle after RANGE fell from high to low was still 6% off its settled value 18 ns after the pin, and came within 2% only 33.7 ns after it (settle bench through chasp_ctrl, `signoff sim`, extracted core, with the settled value taken 80 to 100 ns after the pin). FB 0.3 ns ahead at ff_hot, OUT 0.4 V, read 22.8 ns from the legs' RANGE input (settle_states deck, extracted, settled value 60 to 80 ns after the edge). The pulses of one side leave a mean current in DUM that scales with the range: with the down side on for 0.73 ns a cycle, the buffer sinks about 36 uA in the high range and 9 uA in the low range, so the RANGE edge steps its load by about 27 uA. In a plain ngspice copy of the deck without the logic (schematic buffer, extracted mirror bank and pump), DUM then moved by about 6 mV and came back with a time constant near 15 ns, the inverse of the buffer's crossover there (8.7 to 13 MHz over OUT, where its weak-inversion input pairs are slowest), and each pulse's charge followed at about 1% per mV. The settle bench had held OUT at 0.55 V only, where both input pairs conduct, run the three corners only, and taken its last cycle, still on the tail, as the final value.

Faster buffer and stiffer cascode bias
   The buffer's output devices are twice as wide (about 240 uA idle), which halves DUM's step for a given load step and raises the output pole, and the Miller capacitors are 2.0 pF with 2.1 kohm. The cascode-bias branches of the mirror bank run at 20 uA instead of 5 uA with devices four times as wide, since with the output doubled and 1.7 pF alone the extracted settle_states deck still read 22.8 ns at ss, 1.08 V, 105 C, OUT 0.4 V, FB 1.0 ns ahead, where the charge per cycle kept a hump near 20 ns after the edge, and 10.8 ns with the cascode bias at 20 uA as well (range_settle attempts 18 and 19). Extracted, the buffer bench reads a worst margin of 67.9 degrees (ff_hot), 73.8 at ss_cold, OUT 0.4 V, and 75.9 and 68.3 degrees at ss and ff, 1.32 V, -40 C. The disabled macro draws 81.9 uA at tt (run D of the datasheet) instead of 36.85 uA, since the cascode-bias branches keep running with EN low.

Singular matrix in the model bench's held deck
   With the new buffer drawn, the held deck of the model bench reported a singular matrix at the Miller node comp_p of the drawn buffer during its ac run at ff_hot, which voids the run, although the schematic buffer in the same deck did not. The ac run holds DUM with a source through 1 mohm. The deck now carries 1 Tohm from every node to ground (rshunt), after which the warning is gone and the filter and source-node figures of a plain ngspice run of that deck agree with the run before (the real part of the filter's impedance at 1 kHz, which no figure uses, moves from 2294 to 2552 ohm). The PFD change that released rq_latch by the latches alone (section PFD edges after a reset) had been voided by the same report, at comp_n, at two corners.

Attempts at missed rows
-----------------------

Each attempt names the change and the figure afterwards, on the schematic from `signoff sim signoff/chasp.toml BENCH --corner CORNER` unless it says otherwise, or, for the first attempts at function_tt and offset_mc, from the clean run that the fault check of the sign-off made. Attempts of the first build give tt alone. Where an attempt says extracted, the figure comes from `signoff sim` on the configuration of this landing, in which the pump, mirror bank and buffer are drawn and extracted (capacitance only).


function_tt (at most 20%)
   1. First drivers from a search that never became feasible, first buffer: 110% (runt pulses at the switch gates, GN_DUM never below mid-rail in a short DN pulse).
   2. First feasible search on the revised limits (60 mV swing), buffer with the start-up aid: 38.7%.
   3. Search with the 20 mV swing limit and a 90 to 110 ps overlap: 20.2% (lagging block 209 fC, leading block -240 fC against 200 fC). Per cycle the in-phase charge is -0.56 fC, and the excess grows through each block with the lag of DUM behind OUT as the filter moves, to about -4 fC per cycle at 10 mV in the leading block. 
   4. DUM decap raised from 2 to 4 pF: 19.5% (a 1 pF decap gave 20.8%). The buffer's worst phase margin at ff_hot falls from 77 to 71 degrees. The remaining margin is small; a buffer that follows OUT more closely, or a margin on the late pulse under a phase error in the search, is the next step.
   5. Buffer of the third build, in the sign-off run of `make test` on a clean clone: 8.30% at tt.

charge_high and charge_low (at most 1.0)
   1. First drivers: 21.6 and 11.7 (Icp 130 uA high), from the runt pulses above.
   2. First feasible search: 7.09 and 6.42 (Icp 113 uA).
   3. Revised search: 5.38 and 3.84 (Icp 110 uA). The charge slope near zero error is still above Icp, because the late pulse narrows by about 10 ps under a phase error.
   4. DUM decap of 4 pF, in the final sign-off run: 5.34 and 3.82 at tt, 6.97 and 5.49 worst over the corners.
   5. Reset gate as two half-width stacks in swapped order, widths from the revised search (infeasible): 5.46 and 4.83 at tt, an on-time step of 9.6 ps at the switch gates.
   6. Output gate stack widened, its hold device cut, first driver stages skewed so that the edge that starts a pulse is the strong one: 0.77 at tt and 1.18 at ff_hot in a short copy of the bench, but the overlap grew to 143 ps at tt and 217 ps at ss_cold. Not kept.
   7. The same with a faster reset path for a 95 ps overlap: the driver chain became the runt, 5.6 to 8.0 at tt in the copy. Not kept.
   8. Drivers rebuilt with one shared inverter a side and every stage skewed, reset stacks narrowed: 1.10 and 0.74 at tt, 1.32 and 0.99 at ff_hot, step 3.3 ps. The offset then reached 16.2 ps (see offset).
   9. Last driver stages strong both ways for the offset: 2.15 and 1.55 at tt, step 4.6 ps. Kept for the offset. The charge bench takes 14 to 18 minutes a corner, so the corners of this design were not run before the sign-off.
   In the attempts below, a short copy of the charge deck (five settling cycles, errors of 0, 10, 20 and 50 ps of either sign, tt, schematic) read 2.13 for the committed drivers against 2.16 from the full bench. Across every PFD change tried, the ratio followed the zero-error pulse width W at the PFD outputs: 3.25 at 88 ps, 2.13 at 98 ps, 1.25 to 1.33 near 107 ps, 0.93 to 0.99 at 114 ps and 0.48 at 123 ps. At the same W, sizing moved it by 0.1 or less. The drivers slow with the corner as W does, so the rows need about 1.2 times the W that reset_width allows at ss_cold, unless the driver chains settle faster at the same W. At 50 ps of error the excess at tt is a 2.5 to 3 ps step at the PFD outputs (the reset fires 8.8 ps sooner after the late edge once the early edge has set the inner nodes of the reset stacks), about 4 ps from driver stages whose start edge does not settle within the pulse (dn_a with 26 um of gate load, up_m driven by a 4 um NMOS), and about 2 ps lost by the late pulse in the same stages.
   10. Output NAND pull-down stacks from 10 to 14 um: 0.99 in the short copy, but W grew from 98.3 to 114 ps, about 170 ps at ss_cold against the 150 ps of reset_width. With W brought back to 98 ps by wider reset stacks or a stronger release PMOS: 2.03 to 2.09. Not kept.
   11. Reset stacks at 6 and 8 um with the delay PMOS narrowed to hold W: 2.35 and 2.92. Stacks at 2.5 um with lighter loads on rq and rd1: 1.45, but W rose to 105.8 ps. Not kept.
   12. Less gate load on dn_a: 1.63 in the short copy, but the down dummy window stopped following the up one over the corners, and the zero crossing of the charge moved to about 10 ps at ss_cold. Not kept.
   13. First driver stage as a NAND of the PFD output and a copy delayed by two inverters: 1.79 at best, because the delay inverters loaded UP_N and DN_N and the step at the PFD outputs grew from 2.5 to 4.3 ps. Not kept.
   14. First driver PMOS 16 um, up dummy-on NMOS 9 um, edge-gate NMOS 1 um, its feedback PMOS 0.5 um and the input PMOS 2.5 um: 1.83 and 1.55 at tt (full bench), but at ss_cold the 1 um edge gates lost an edge at 400 ps and the bench could not measure. Not kept.
   15. As 14 with the edge-gate NMOS back at 2.235 um: 2.04 and 1.50 at tt, 3.14 and 3.09 at ss_cold (full bench). Not kept.
   16. Committed drivers with the buffer of the third build, extracted: 1.86 and 0.81 at tt.
   17. Core with fewer and wider fingers and the enable fixes, not aimed at these rows, in the sign-off run of `make test` on a clean clone of commit c10affa: 1.87, 2.29 and 2.82 (high) and 0.83, 2.31 and 1.48 (low) at tt, ss_cold and ff_hot, extracted.
   Meeting these rows also conflicts with the offset row at ff_hot. There the zero-error charge is +0.92 fC at OUT 0.4 V and -0.69 fC at 0.7 V on the schematic (+0.88 and -0.22 fC at tt), so with a clean slope of Icp through zero that spread alone gives at least 8 ps of offset at ff_hot. The step near zero steepens the slope to about 0.13 fC/ps, which holds the present offset figures down. The spread of the zero-error charge over OUT has to shrink first. At ss_cold the up on-time at the switch gates grows by only 93 ps between errors of 200 and 400 ps, and the short copy read 32.5 and -30.0 fC at plus and minus 400 ps against about 40 fC; whether the PFD or the measured window causes this was not traced.

power (at most 1.0 mW)
   1. First drivers: 1.03 mW, then 1.27 mW with the infeasible search, of which the PFD alone drew 354 uA.
   2. First feasible search: 1.55 mW, the PFD drawing 690 uA and the drivers 226 uA.
   3. Revised search: 1.51 mW, and 1.51 mW again in the final sign-off run with the 4 pF decap. The mirror bank (137 uA including the pump legs) and the buffer (234 uA) take about 0.45 mW, so the PFD and drivers must come down to about 0.45 mW, which the full-swing pulses at 61 ps per FO4 stage do not yet allow.
   4. Revised search with a limit of 0.8 pC a cycle on the PFD and drivers, buffer idle near 30 uA: 1.155 mW, the PFD and drivers 0.788 mW (1.31 pC a cycle).
   5. Drivers rebuilt for the late pulse: 1.179 mW, the PFD and drivers 0.824 mW (1.37 pC).
   6. Last driver stages strong both ways for the offset: 1.262 mW, the PFD and drivers 0.895 mW (1.49 pC). With the buffer idle back at 105 uA the same run read 1.359 mW, and that change did not help range_settle, so it was not kept.
   7. Input and feedback PMOS of the PFD's edge gates cut (charge attempt 14): 1.494 pC a cycle against 1.492 pC in the short copy, no saving. Not kept.
   8. Buffer of the third build, extracted: 1.367 mW, the PFD and drivers 0.902 mW (1.50 pC a cycle), the buffer about 240 uA in a short schematic deck of it at tt.
   9. Core with fewer and wider fingers, extracted: 1.401 mW, from a higher class-AB idle, and 1.366 mW once the replicas were resized (see above). The PFD and drivers are unchanged at 0.902 mW.
   10. chasp_ctrl and its clock taps added to the bench, in the sign-off run of `.ci/run` on a clean clone of commit cb75364: 1.593 mW, of which the logic draws 0.227 mW while it counts its hold (0.164 mW once held, `signoff sim` at tt on a deck that waited out the hold). Open.
   11. Buffer output twice as wide and cascode bias at 20 uA (range_settle attempt 21), in the sign-off run of `.ci/run` on a clean clone of commit cb56631: 1.776 mW, of which the mirror bank, pump and buffer draw 0.61 mW against 0.46 mW before. Open.

offset_mc (at most 6 ps)
   1. First drivers: 21.9 ps worst of 60.
   2. Revised search and the faster buffer: 9.46 ps worst of 60, 11 samples above 6 ps.
   3. DUM decap of 4 pF, in the final sign-off run: 9.56 ps worst of 60.
   4. Second build: the nominal offset, extracted, is 4.48 ps at tt, 3.10 ps at ss_cold and 7.18 ps at ff_hot, so with the random timing of the PFD and drivers (sigma near 3.5 ps in the first build) the sampled row stays out of reach until the nominal offset and the random timing both come down. The sampled figure of this build is the one of the sign-off run.
   5. Buffer of the third build, in the sign-off run of `make test` on a clean clone: 12.86 ps worst of 60, 15 samples above 6 ps (12.56 ps with the second build's buffer).
   6. Core with fewer and wider fingers, the enable fixes and the offset bench at the second REF edge with the PFD started reset, in the sign-off run of `make test` on a clean clone of commit c10affa: 13.01 ps worst of 60, 15 samples above 6 ps.

offset (at most 6 ps at OUT 0.4, 0.55 and 0.7 V, every corner)
   1. First build: 3.22 ps at tt, 7.6 ps at ss_cold.
   2. Drivers rebuilt for the late pulse (charge attempt 8): 7.46, 3.83 and 12.46 ps at tt, 4.32, 13.31 and 16.18 ps at ss_cold, 7.88, 6.96 and 2.30 ps at ff_hot, from pairs that broke before they made.
   3. Dummy last stages flipped to a strong turn-on edge: -2.29 to -0.29 fC of charge at zero error over OUT at tt in a copy of the deck, about 10 ps per fC. Not kept.
   4. All last stages strong both ways, dummy branches timed inside the output pulse: the charge spread over the corners, because the up dummy branch (inversion, transmission gate, inversion) and the down one (three inversions) scale differently. Not kept.
   5. Up switch-off overlap held near 12 to 15 ps, up and down dummy windows shortened: 3.21, 5.16 and 3.01 ps at tt, 1.08, 3.28 and 2.47 ps at ss_cold, but 8.09, 11.76 and 13.95 ps at ff_hot. Not kept.
   6. Down dummy window sized to follow the up window over the corners: 6.73, 2.29 and 1.72 ps at tt, 1.51, 2.82 and 2.90 ps at ss_cold, 7.52, 3.03 and 4.92 ps at ff_hot. Kept. Extracted, the worst point is 4.48 ps at tt, 3.10 ps at ss_cold and 7.18 ps at ff_hot, where DUM sits about 3 mV above OUT in the measured cycle.
   7. Buffer of the third build (range_settle attempt 10), extracted: 0.04, 2.32 and 4.85 ps at tt, 3.18, 2.13 and 2.00 ps at ss_cold, 3.60, 5.74 and 9.50 ps at ff_hot, with the bench that measured the cycle of the fourth REF edge. The sign-off run of `make test` on a clean clone, with the committed bench, read 0.05, 2.32 and 4.77 ps at tt, 3.17, 2.14 and 2.03 ps at ss_cold and 3.61, 5.74 and 9.50 ps at ff_hot. DUM no longer hides the pump's spread over OUT at ff_hot.
   8. Core with fewer and wider fingers and the enable fixes, not aimed at this row, in the sign-off run of `make test` on a clean clone of commit c10affa: 0.20, 2.40 and 4.72 ps at tt, 3.70, 2.44 and 2.17 ps at ss_cold and 3.90, 5.69 and 9.50 ps at ff_hot, extracted.

CI run time (30 minutes on 8 cores, the aim of CI)
   1. Third build, in the sign-off run of `make test` on a clean clone of commit 45d7090: 46 minutes, about 16,500 CPU seconds of ngspice in the spec check. Each extracted finger was a transistor of its own, and the startup run at ff_hot started 26 minutes in, after the runs of the rows before it.
   2. Fewer and wider fingers in the buffer and mirror bank, a 1 ns step cap on the held runs of the currents and charge benches, the offset and reset benches at the second REF edge, the startup bench ending 300 ns after the ramp, and the function bench's errors from 200 ns: 25 minutes (1,514 s) on a clean clone of commit bf43d99, green.
   3. As 2 with the offset bench starting the PFD reset: 24 minutes (1,445 s) on a clean clone of commit c10affa, of which the spec check took 1,342 s. Met.
   4. chasp_ctrl at transistor level in the function, settle, startup and power benches, the model, logic and flow benches added. Run alone at tt with `signoff sim`, the function, settle and startup benches took 16, 26 and 22 minutes and the power bench 11. The settle and power benches then gave the logic an EN of its own so that they skip the hold (14 and 2.5 minutes), the function bench stepped 20 ps (11 minutes), the charge bench settled six cycles instead of ten (10 minutes), the startup bench ended 150 ns after the ramp with a 200 ps step (18 minutes), and chasp took the synthesised netlist of 35 cells instead of the routed one of 45. `.ci/run` on a clean clone of commit cb75364 took 38.6 minutes (2,317 s), of which the spec check took 2,141 s, green. The startup runs started about 8 minutes into the spec check and ran about 24 minutes each under full load. Open.
   5. The acquire bench added seven runs of about 10 minutes each (three corners and four crossings of supply and temperature), which signoff dispatches after the rows before them. `.ci/run` on a clean clone of commit e83764b took 55.0 minutes (3,300 s), of which the spec check took 3,035 s, green. Open.
   6. The settle_states bench added 63 runs (three corners and four crossings of supply and temperature, three OUT values and three pump states), while the settle bench now runs one pump state for 148 ns instead of two for 201 ns. `.ci/run` on a clean clone of commit cb56631 took 87.6 minutes (5,255 s), of which the spec check took 5,019 s, green. Open.

function (at most 20% at every corner)
   1. First build: 32.7% at ss_cold.
   2. Mirror bank with two cascodes a leg, 6.5 pF DUM decap: 7.06% at tt, 6.65% at ss_cold, 25.07% at ff_hot, where the buffer's gain is 55 to 57 dB and DUM sits 3.1 to 3.7 mV above OUT.
   3. Buffer stack rebuilt for headroom, with a switch that ties DUM to OUT while EN is low: 10.2% at ff_hot with DUM within 0.1 mV, but 21.5% at tt. Not kept.
   4. Drivers of offset attempt 6, 7.7 pF DUM decap, extracted: 18.8% at tt, 10.1% at ss_cold, 26.3% at ff_hot (DUM 4.6 mV above OUT).
   5. Buffer of the third build (range_settle attempt 10), in the sign-off run of `make test` on a clean clone: 8.30% at tt, 2.96% at ss_cold, 4.73% at ff_hot. Met at every corner.

range_settle (at most 20 ns, every corner; 17 ns at tt in the first build)
   1. DUM decap of 4, 6.5 and 9 pF with the new mirror bank: 29, 23 and 27 ns at tt.
   2. Buffer zero resistors and Miller capacitors moved, DUM decap of 4 pF, output devices twice as wide, 2 pF on the input-pair tails: 29 to 35 ns in a short copy of the deck, none kept.
   3. Buffer stack rebuilt with 5 pF Miller capacitors and 4 kohm: 17 ns at tt, 27 ns at ss_cold, 23 ns at ff_hot. With 4.7 pF and a 0.25 um output NMOS: 17, 25 and 21 ns, but function_tt rose to 22.8%. Not kept.
   4. Buffer output idle back at 105 uA with the first build's 2.4 pF and 2.5 kohm compensation, on the drivers of offset attempt 6 and the extracted core: 25 ns at tt (buffer margin 61.4 degrees at tt and 57.0 at ff_hot, power 1.359 mW). Not kept.
   5. Output idle doubled, Miller capacitors 2 pF, zero resistors 4 kohm: 29 ns at ff_hot on the schematic, where the cascodes stayed in triode (gain 59.5 dB, coupling 1.9 pF).
   6. Output idle tripled, 2 pF and about 3.2 kohm: 21 ns at tt and 27 ns at ff_hot in a short deck of the pump, mirror bank and buffer driven by ideal gate pulses (25 ns at tt for the committed buffer, as in the sign-off deck).
   7. As 6 with the folded stack given headroom (bottom sources 100/5 um, top sources 20/0.75 um, cascode-bias diodes 3 um wide): 19, 17 and 21 ns at tt, ss_cold and ff_hot in the short deck, gain 81 dB and coupling 0.76 pF at ff_hot.
   8. As 7 with the output idle four times: 17 ns at tt on the schematic, but 33 ns at tt extracted, where the charge per cycle rang with a period near 18 ns (buffer margin 61.1 degrees extracted at 29 to 31 MHz).
   9. As 8 with the NMOS input pair at half its area: 19 ns at tt extracted.
   10. As 9 with 2.9 pF Miller capacitors and about 3.2 kohm: 19, 17 and 17 ns at tt, ss_cold and ff_hot, extracted. Met, and kept (see the third build of the buffer).
   11. From the second build's buffer, tried beside attempts 5 to 10 from the DUM side: a 300 ohm and 16 pF damping branch from DUM to VSS beside the decap. 29 ns at tt on the schematic, where the branch left a tail of 0.1 to 0.5 fC that decays over 30 ns. Not kept.
   12. The PMOS input pair's well at VDD instead of its common source: coupling 599 fF against 707 fF (schematic, tt), 25 ns at tt. Not kept.
   13. The same with the NMOS input pair at half its area: 19 ns at tt, 29 ns at ss_cold and 27 ns at ff_hot, extracted, where the error overshoots at ss_cold and decays slowly at ff_hot with the buffer's gain at 55 to 57 dB. Not kept.
   14. The NMOS input pair at half its area alone: 15 ns at tt on the schematic, but 25 ns at tt and 29 ns at ss_cold extracted, since the drawn wiring adds about 120 fF between INN and INP. Not kept.
   15. Short, wide input pairs: 31 ns at tt extracted, with more overshoot. Not kept.
   The attempts below answer the settle_states rows (OUT 0.4 to 0.7 V, FB 0.3 ns behind REF and 0.3 and 1.0 ns ahead, the corners and the crossings of supply and temperature, at most 16 ns from the legs' RANGE input). Before them, with the buffer of attempt 10, the extracted deck read 30.8 ns at ss, 1.08 V, 105 C, OUT 0.4 V, FB 1.0 ns ahead, and 22.8 ns at ff_hot, OUT 0.4 V, FB 0.3 ns ahead. Figures on the schematic come from a plain ngspice copy of the deck without the logic, with the schematic buffer and the extracted mirror bank and pump; extracted ones from `signoff sim` of the settle_states and buffer benches. The settling figures of these attempts come from the deck's first version, which took the settled value 60 to 80 ns after the edge; run A of the datasheet takes it 40 to 56 ns after.
   16. Miller capacitors of 1.45 pF with 6.4 kohm: buffer margin 37 to 51 degrees at tt and ff_hot (schematic). Not kept.
   17. Miller capacitors of 1.45 pF alone: margin 48 to 56 degrees. With 2.0 pF alone, 63 to 71 degrees, and the zero resistors halved alone, 61 to 68 degrees (schematic, tt and ff_hot). Not kept.
   18. Output devices twice as wide (idle about 240 uA) with 1.7 pF: 22.8 ns at ss, 1.08 V, 105 C, OUT 0.4 V, FB 1.0 ns ahead, and 6.8 ns at 0.7 V (extracted). Not kept.
   19. As 18 with the cascode-bias branches at 20 uA: 10.8 and 8.8 ns there, but 16.8 ns with FB 0.3 ns ahead and 22.8 ns with FB 0.3 ns behind at OUT 0.4 V, and a margin of 51.1 degrees at ss_cold, OUT 0.4 V, where the weak-inversion pairs are fastest (extracted). Not kept.
   20. As 19 with 2.0 pF: margin 55.4 degrees at ss_cold, OUT 0.4 V, extracted, and 39.8 to 46.7 degrees at ss, 1.32 V, -40 C. Not kept.
   21. As 20 with 2.1 kohm in place of 3.2 kohm: margin 67.9 degrees or more at the corners and at ss and ff, 1.32 V, -40 C, extracted; 12.8 and 10.8 ns at ss, 1.08 V, 105 C, OUT 0.4 and 0.7 V, FB 1.0 ns ahead, 10.8 ns at ff_hot, OUT 0.4 V, FB 0.3 ns ahead, but 18.8 ns at ff, 1.32 V, -40 C there, where each cycle carries 5.9 fC and the band is 0.12 fC. Kept. A 20 ps time step read 22.8 ns instead of 10.8 ns for attempt 19's case at ss, 1.08 V, 105 C, OUT 0.4 V, FB 1.0 ns ahead, where one cycle sits at the edge of the band, so the deck keeps 10 ps; at 5 ps the sign-off deck read the same 14.8, 22.8 and 18.8 ns as at 10 ps at tt, OUT 0.4 V, at ss, 1.08 V, 105 C, OUT 0.7 V and at ss, 1.32 V, -40 C, OUT 0.4 V, each with FB 0.3 ns ahead (`signoff sim`, extracted). In the sign-off run of `.ci/run` on a clean clone of commit cb56631 (settled value 40 to 56 ns after the edge): range_settle 17.7, 17.7 and 13.7 ns at tt, ss_cold and ff_hot (15.7, 15.7 and 17.7 ns before), range_settle_states at most 14.8 ns at the corners and 12.8 ns at ff, 1.08 V, 105 C, but 22.8 ns at ss, 1.08 V, 105 C, OUT 0.7 V, and 18.8 ns at ss and ff, 1.32 V, -40 C, OUT 0.4 V, each with FB 0.3 ns ahead; buffer_pm 73.1, 73.8 and 67.9 degrees.

reset_width (at most 150 ps at both ends of the temperature range, every corner)
   1. First build: 170 ps at ss_cold.
   2. Revised search with the slow overlap as a limit (infeasible): 169 ps at ss_cold.
   3. Faster reset path (release PMOS 14 um, reset driver 14 um, delay stage PMOS 10 um, reset stacks 4 um) with the rebuilt drivers: 95.1 and 100.6 ps at tt, 146.0 and 146.9 ps at ss_cold, 65.6 and 71.1 ps at ff_hot, at -40 and 105 C. Met.


acquire_frequency (at least 0.25 of the 50 uA an ideal tri-state PFD averages over a slip at 2% of frequency error, every corner and the crossings of supply and temperature)
   The plain deck named below is the one of "Edges lost while the reset ended": the PFD and the drivers with the extracted pump as load, 100 uA sources on its source nodes and DUM and OUT held, run with plain ngspice.
   1. Release devices of the reset path widened (EN device of the reset gate 16 um, latch NMOS 3 um and PMOS 2 um, reset-gate PMOS on b 1.5 um, rd1 pull-down 2 um, rst pull-up 3 um), with the reset NMOS of the output gates cut from 10 to 6 um to hold the overlap (reset bench 144.8 and 148.2 ps at ss_cold): 0.10 at ss_cold and ss, 1.08 V, 105 C in the plain deck, since a pulse still waited for rst. The overlap at tt fell to 94.2 ps, and charge_low read 1.09 and charge_high 2.90 at tt with an on-time step of 8.4 ps (extracted). Not kept.
   2. As 1 with rq_latch, and reset stacks of 5.5 um in place of the narrower output NMOS: 0.41 to 0.43 at ss_cold and ss, 1.08 V, 105 C and 0.65 at tt in the plain deck, with overlaps of 93.9 ps at tt and 148.6 ps at ss, 1.08 V, 105 C at a 4 ns period. charge_low read 1.13 and charge_high 2.70 at tt, with an on-time step of 7.2 ps (extracted). Not kept.
   3. A delay that grows less than a gate from tt to the slow corner, so that a reset path which recovers could keep its overlap at tt. An rppd of about 1 kohm in the rd1 pull-up added 37, 48 and 40 ps at tt, ss_cold and ss, 1.08 V, 105 C, and 0.26 um channels on the rd1 pull-up added 56, 71 and 81 ps, against a factor near 1.58 for the gates. A coordinate search over the resistor's length and the delay-stage widths, with attempt 2's release, stopped with the resistor at its shortest and overlaps of 154.6, 156.3 and 102.0 ps at ss_cold, ss, 1.08 V, 105 C and tt, none under 150 ps at the slow corner. Reset stacks with the a inputs next to VSS kept the factor of 1.58 (102.0 and 161.7 ps with 8 um stacks). All in the plain deck at a 4 ns period. Not kept.
   4. rq_latch alone, with the 3 um EN device of the reset gate and the reset path otherwise as before: 0.16 at ss_cold, 0.17 at ss, 1.08 V, 105 C and 0.61 at ss, 1.32 V, -40 C (acquire bench, `signoff sim`, extracted core), where the phase rows read 0.84, 0.85 and 1.02. Kept.
   The row needs a reset path that recovers within the cycle at the slow corner. With the present drivers that costs charge_low at tt (attempts 1 and 2), so the row stays open at the slow corner.
