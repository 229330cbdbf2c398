# CHASP

CHASP is the phase-frequency detector and charge pump of the clock-recovery PLL in a 25G optical receiver, built from sg13_lv devices of IHP SG13G2. It compares the rising edges of a 500 MHz reference (REF) and the divided VCO clock (FB) and delivers 100 uA (RANGE = 1) or 25 uA (RANGE = 0) into a passive second-order loop filter. It runs from 1.08 to 1.32 V between -40 and 105 C, and its main figure is a static phase offset of at most 6 ps with up and down currents matched within 4%. The datasheet (doc/datasheet.rst) gives its pins, control logic, operating conditions, noise estimate and the figures of every row.

```
 REF ──►┌──────────┐ up_n ┌────────────┐ gp_out,gp_dum ┌─────────────────────────┐
        │chasp_pfd │─────►│ chasp_drv  │──────────────►│ chasp_pump              │──► OUT ─► loop filter
 FB  ──►│ NAND PFD │ dn_n │ skewed     │ gn_out,gn_dum │ steering switches       │      (rppd, cap_cmim)
        │ + reset  │─────►│ chains     │──────────────►│ dummy node DUM + decap  │
        │ delay    │      └────────────┘               └──▲──────▲───────▲───────┘
 pfd_en►└──────────┘                        src_p (PMOS legs)│      │DUM    │OUT
                     ┌──────────────────────────┐           │   ┌──┴───────┴───┐
 IREF ──────────────►│ chasp_mirror             │───────────┘   │ chasp_buf    │
 range_out, bias_en ►│ cascode bank, 4+4 legs   │ src_n (NMOS)  │ N+P inputs   │
                     │ unused legs steered to   │──────────────►│ class-AB out │
                     │ DUM, bias for buffer     │  ibuf         └──────────────┘
                     └──────────────────────────┘

 REF, EN, RANGE ──► chasp_ctrl (standard cells) ──► pfd_en, bias_en (mirror bank and buffer), range_out
```

The PFD and driver widths were first searched by a particle swarm with ngspice in the loop (sizing/), after "Transistor Sizing Using Particle Swarm Optimisation" (Section IV). The recorded search under the revised limits ended infeasible, and the reset path and the drivers were then sized by hand: every driver stage is skewed so that the edge that starts a pulse is the strong one, and each steering pair makes before it breaks. The PFD's latches re-arm from their own copy of the reset request (rq_latch) as soon as one side is done, so an edge that comes while the delayed reset is still ending is kept, and its pulse starts when the reset ends. Every leg of the mirror bank conducts at all times through one of its two cascodes, one to the source node and one to DUM. The range switches sit at the cascode sources, so a RANGE change never steps a bias line, and only cascode drains and the steering pair load src_p and src_n. The control logic chasp_ctrl (rtl/chasp_ctrl.sv) synchronises EN and RANGE to REF, enables the legs and the buffer, releases the PFD 96 REF cycles later, applies RANGE at a falling REF edge, and cuts everything at once when EN falls.

## Ports

| Port | Direction | Function |
|---|---|---|
| REF | input | Reference clock, rising edges compared |
| FB | input | Divided VCO clock, rising edges compared |
| IREF | input | 10 uA reference current into a diode-connected NMOS |
| RANGE | input | 1 selects 100 uA, 0 selects 25 uA, applied at a falling REF edge after a two-flop synchroniser |
| EN | input | 1 enables the legs and the buffer two REF edges later and releases the PFD 96 REF cycles after that. 0 holds the PFD in reset and cuts the legs and the buffer at once |
| OUT | output | Pump current into the loop filter |
| VDD, VSS | supply | 1.08 to 1.32 V |

The top cell is `.subckt chasp REF FB IREF RANGE EN OUT VDD VSS` in netlist/chasp.sp.

## Results

The pump, the mirror bank and the buffer are drawn and extracted (capacitance only) in every row of signoff/chasp.toml. The PFD, the drivers and the loop filter stay schematics with wire-load estimates, and chasp_ctrl is the flow's synthesised netlist of the kit's standard cells at transistor level. Every figure below comes from the sign-off run of `make test` (started by `.ci/run` with an empty HOME) in a clean clone of commit cb56631, and the sampled rows from its 20 fixed-seed mismatch samples at tt. Rows still open stand in signoff/pending with their reasons, and doc/failures.rst records the attempts at each. The block benches and the offset bench at seven further corners (supply, temperature and passives at opposite extremes) are in runs/crossings/record.md, from the circuit before chasp_ctrl was added. The datasheet (doc/datasheet.rst) gives the same figures with the pins, the timing of the logic and the noise estimate.

| Row | Limit | tt | ss_cold | ff_hot | From | State |
|---|---|---|---|---|---|---|
| mismatch_high | at most 4% | 0.68% | 0.16% | 1.01% | extracted | met |
| mismatch_low | at most 4% | 0.84% | 0.41% | 1.12% | extracted | met |
| mismatch_high_mc | at most 4% | 1.35% (worst of 20) | | | extracted | met |
| mismatch_low_mc | at most 4% | 1.93% (worst of 20) | | | extracted | met |
| range_high | at most 10% | 1.77% | 2.32% | 5.48% | extracted | met |
| range_low | at most 10% | 1.91% | 2.47% | 5.69% | extracted | met |
| charge_high | at most 1.0 | 2.01 | 2.43 | 2.92 | extracted | open |
| charge_low | at most 1.0 | 0.75 | 1.42 | 1.51 | extracted | open at ss_cold and ff_hot |
| offset | at most 6 ps | 3.92 ps | 2.18 ps | 9.50 ps | extracted | open at ff_hot |
| offset_mc | at most 6 ps | 10.83 ps (worst of 60, 8 above 6 ps) | | | extracted | open |
| reset_width | at most 150 ps | 95.8, 101.3 ps | 146.5, 147.5 ps | 66.0, 71.5 ps | schematic (PFD) | met (at -40 and 105 C) |
| range_settle | at most 20 ns | 17.7 ns | 17.7 ns | 13.7 ns | extracted, with the logic | met |
| buffer_pm | at least 55 deg | 73.1 deg | 73.8 deg | 67.9 deg | extracted | met |
| startup | at most 1000 ns | 0 ns | 38 ns | 0 ns | extracted, with the logic | met |
| power | at most 1.0 mW | 1.78 mW | | | extracted, with the logic | open |
| function_tt | at most 20% | 3.05% | | | extracted, with the logic | met |
| function | at most 20% | 3.05% | 2.94% | 2.47% | extracted, with the logic | met |
| model_charge | at most 5% | 2.68% | 2.76% | 4.21% | model against extracted | met |
| logic_bench | 0 failures | 0 | | | RTL and model in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL in Icarus | met |
| flow_setup | at least 0 ns | 0.157 ns | | | routed, slow and fast libraries, 5% derate | met |
| flow_hold | at least 0 ns | 0.077 ns | | | routed, slow and fast libraries, 5% derate | met |
| flow_violations | 0 | 0 | | | routed | met |

The project's own rows in signoff/chasp.toml hold the mean pump current with FB 600 ps ahead of REF and behind it to at least 0.8 of 100 uA times the error over the period, and with FB 2% faster and slower over one slip to at least a quarter of the 50 uA that an ideal tri-state PFD averages (acquire bench, extracted, same run).

| Row | Limit | tt | ss_cold | ff_hot | ss, 1.08 V, 105 C | ss, 1.32 V, -40 C | ff, 1.08 V, 105 C | ff, 1.32 V, -40 C | State |
|---|---|---|---|---|---|---|---|---|---|
| acquire_phase and its crossings | at least 0.8 | 1.02 | 0.85 | 1.05 | 0.86 | 1.03 | 1.05 | 1.02 | met |
| acquire_frequency and its crossings | at least 0.25 | 0.57 | 0.16 | 0.74 | 0.16 | 0.61 | 0.58 | 0.74 | open at ss with 1.08 V |

The settle_states rows in signoff/chasp.toml step RANGE at the legs' input, where the logic's flop would, with OUT held at 0.4, 0.55 and 0.7 V and FB 0.3 ns behind REF or 0.3 and 1.0 ns ahead of it, and hold the charge of every cycle within 2% of its settled value in at most 16 ns, which leaves 4 ns of range_settle's 20 to the logic (settle_states bench, extracted, same run). The figure is the worst over OUT and the three pump states.

| Row | Limit | tt | ss_cold | ff_hot | ss, 1.08 V, 105 C | ss, 1.32 V, -40 C | ff, 1.08 V, 105 C | ff, 1.32 V, -40 C | State |
|---|---|---|---|---|---|---|---|---|---|
| range_settle_states and its crossings | at most 16 ns | 14.8 ns | 14.8 ns | 12.8 ns | 22.8 ns | 18.8 ns | 12.8 ns | 18.8 ns | open at ss, 1.08 V, 105 C and at 1.32 V, -40 C, FB 0.3 ns ahead |

The low-range mismatch figures (mismatch_low and mismatch_low_mc) come from 50 ns steps of OUT, after which the low-range up current is still settling, so they read low. The worst offset point lies at OUT 0.7 V at tt and ff_hot, and at 0.4 V at ss_cold. The power at tt splits into 0.94 mW for the PFD and drivers (1.56 pC a cycle), 0.23 mW for the logic and its clock taps while it counts its hold, and 0.61 mW for the mirror bank, pump and buffer, whose class-AB output idles near 240 uA. RANGE reaches the legs 3.2, 3.5 and 3.1 ns after the pin at tt, ss_cold and ff_hot, and range_settle counts from the pin. After the logic enables the legs, they come within 2% of their final current and DUM within 1 mV of OUT in 92, 120 and 70 ns (enable_settle_ns of the function bench, no row), inside the 192 ns hold (hold_ns). While the buffer starts, OUT moves by 58.9, 67.9 and 32.4 mV (out_excursion_mv), against an aim of 10 mV, which stands open in signoff/pending. The planted faults of the circuit (a cascode bias on the wrong line, a reset delay chain with four times its load, RANGE without its synchroniser) are each caught by their row, and the layout fault by the drawn core's LVS.

The drawn core signs off on its own (signoff/chasp_core.toml, SIGNOFF PASS): zero DRC errors and an LVS match for each cell, and the drawn buffer's phase margin is 67.9 degrees with the drawn mirror bank and pump as its bias and load. The cells measure 88 by 74 um (pump with its 7.7 pF DUM decap), 110 by 302 um (mirror bank) and 88 by 286 um (buffer). The nearest N+ area lies 18.0 um from a substrate tie (2.0 um of margin on LU.b), and the tightest wide-metal spacing keeps 0.45 um of margin (M1.e). The whole of `.ci/run` on the clean clone of commit cb56631 ended SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the circuit, with every planted fault caught, in 87.6 minutes (5,255 s) on 8 cores, of which the spec check of the circuit took 5,019 s. This misses the aim of 30 minutes, which stands in signoff/pending.

## Use

A fresh clone needs ngspice (45 was used), the IHP SG13G2 kit under `PDK_ROOT`, KLayout, Magic, Netgen, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), Python 3, and `signoff`, the sign-off command that the project needs and does not contain. `make test` installs the Python packages of requirements.txt before it runs. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Runs every bench of the whole circuit at tt and prints its figures |
| `make test` | What CI runs: the Python packages, the unit tests, the drawn core and its rule margins, chasp_ctrl through the flow and its netlist written again into build/ctrl for the sign-off to compare with the committed one, then `signoff run` whole on signoff/chasp_core.toml and signoff/chasp.toml, then the open list |
| `make layout` | Draws chasp_pump, chasp_mirror and chasp_buf into build/layout |
| `make margins` | Prints the smallest LU.b and wide-metal spacing margins of the drawn core |
| `make sizing` | The full particle-swarm search of the PFD and drivers, recorded in runs/sizing |
| `make widths` | Types the recorded widths into netlist/chasp_pfd.sp and netlist/chasp_drv.sp |
| `make crossings` | Runs the benches once at the crossings of the operating ranges, recorded in runs/crossings |
| `make flow` | Runs chasp_ctrl through the kit's stock OpenROAD flow into build/flow and prints its routed slack and violations |
| `make ctrl-netlist` | Writes the flow's synthesised chasp_ctrl as the standard-cell subcircuit netlist/chasp_ctrl.sp |
| `make lock` | Lock transients and the reference-spur estimate of the real-number model, recorded in runs/model |
| `make plots` | The datasheet's plots, from the sign-off run in build/signoff |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One hand-written subcircuit a block, the top cell, and the generated standard-cell netlist of chasp_ctrl |
| rtl/ | chasp_ctrl in SystemVerilog, and the script that writes its synthesised netlist as a SPICE subcircuit |
| model/ | The real-number SystemVerilog model of CHASP, with a behavioural VCO and divider for the long records |
| flow/ | The configuration, constraints and script that take chasp_ctrl through the kit's stock OpenROAD flow |
| bench/ | The ngspice benches, bench/measure.py, which turns their samples into figures, the model bench, and the logic bench (bench/logic) |
| sizing/ | The particle swarm and its PFD and driver evaluation |
| signoff/ | The sign-off configurations of the whole circuit and of the drawn core, the copies of the locked limits, and the open list |
| tests/ | Unit tests, planted faults and test inputs |
| layout/ | The layout script of the drawn core, its rule-margin script and its pictures |
| runs/ | Recorded runs: the sizing search, the split of the first build's sampled offset, the crossings, and the model's lock records |
| doc/ | Datasheet and its plot script, design review, design failures, pictures of the drawn cells |
