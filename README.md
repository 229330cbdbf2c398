# CHASP

CHASP is the phase-frequency detector and charge pump of the clock-recovery PLL in a 25G optical receiver, built from sg13_lv devices of IHP SG13G2. It compares the rising edges of a 500 MHz reference (REF) and the divided VCO clock (FB) and delivers 100 uA (RANGE = 1) or 25 uA (RANGE = 0) into a passive second-order loop filter. It runs from 1.08 to 1.32 V between -40 and 105 C, and its main figure is a static phase offset of at most 6 ps with up and down currents matched within 4%.

```
 REF ──►┌──────────┐ up_n ┌────────────┐ gp_out,gp_dum ┌─────────────────────────┐
        │chasp_pfd │─────►│ chasp_drv  │──────────────►│ chasp_pump              │──► OUT ─► loop filter
 FB  ──►│ NAND PFD │ dn_n │ skewed     │ gn_out,gn_dum │ steering switches       │      (rppd, cap_cmim)
        │ + reset  │─────►│ chains     │──────────────►│ dummy node DUM + decap  │
        │ delay    │      └────────────┘               └──▲──────▲───────▲───────┘
 EN ───►└──────────┘                        src_p (PMOS legs)│      │DUM    │OUT
                     ┌──────────────────────────┐           │   ┌──┴───────┴───┐
 IREF ──────────────►│ chasp_mirror             │───────────┘   │ chasp_buf    │
 RANGE, EN ─────────►│ cascode bank, 4+4 legs   │ src_n (NMOS)  │ N+P inputs   │
                     │ unused legs steered to   │──────────────►│ class-AB out │
                     │ DUM, bias for buffer     │  ibuf         └──────────────┘
                     └──────────────────────────┘
```

The PFD and driver widths were first searched by a particle swarm with ngspice in the loop (sizing/), after "Transistor Sizing Using Particle Swarm Optimisation" (Section IV). The recorded search under the revised limits ended infeasible, and the reset path and the drivers were then sized by hand: every driver stage is skewed so that the edge that starts a pulse is the strong one, and each steering pair makes before it breaks. Every leg of the mirror bank conducts at all times through one of its two cascodes, one to the source node and one to DUM. The range switches sit at the cascode sources, so a RANGE change never steps a bias line, and only cascode drains and the steering pair load src_p and src_n.

## Ports

| Port | Direction | Function |
|---|---|---|
| REF | input | Reference clock, rising edges compared |
| FB | input | Divided VCO clock, rising edges compared |
| IREF | input | 10 uA reference current into a diode-connected NMOS |
| RANGE | input | 1 selects 100 uA, 0 selects 25 uA |
| EN | input | 1 enables the macro, 0 holds the PFD in reset and cuts the legs and the buffer |
| OUT | output | Pump current into the loop filter |
| VDD, VSS | supply | 1.08 to 1.32 V |

The top cell is `.subckt chasp REF FB IREF RANGE EN OUT VDD VSS` in netlist/chasp.sp.

## Results

The pump, the mirror bank and the buffer are drawn and extracted (capacitance only) in every row of signoff/chasp.toml; the PFD, the drivers and the loop filter stay schematics with wire-load estimates. Figures marked extracted come from the part of the sign-off run of `make test` in a clean clone of this landing that had finished when this text was written (currents, offset, reset, settle and function at tt and ss_cold), or from `signoff sim` of one bench and corner on the same configuration. Figures marked schematic come from `signoff sim` on the same PFD and drivers before the core was extracted. The sampled rows ran 20 fixed-seed mismatch samples at tt. Rows still open stand in signoff/pending with their reasons, and doc/failures.rst records the attempts at each.

| Row | Limit | tt | ss_cold | ff_hot | View | State |
|---|---|---|---|---|---|---|
| mismatch_high | at most 4% | 0.73% | 2.05% | 1.81% | extracted | met |
| mismatch_low | at most 4% | 1.90% | 1.19% | 1.30% | extracted | met |
| mismatch_high_mc | at most 4% | 1.07% (worst of 20) | | | extracted | met |
| mismatch_low_mc | at most 4% | 3.51% (worst of 20) | | | extracted | met |
| range_high | at most 10% | 0.84% | 2.27% | 4.66% | extracted | met |
| range_low | at most 10% | 1.68% | 0.49% | 5.49% | extracted | met |
| charge_high | at most 1.0 | 2.15 | | | schematic | open |
| charge_low | at most 1.0 | 1.55 | | | schematic | open |
| offset | at most 6 ps | 4.48 ps | 3.10 ps | 7.18 ps | extracted | open at ff_hot |
| offset_mc | at most 6 ps | 12.56 ps (worst of the sampled runs) | | | extracted | open |
| reset_width | at most 150 ps | 95.1, 100.6 ps | 146.0, 146.9 ps | 65.6, 71.1 ps | schematic, at -40 and 105 C | met |
| range_settle | at most 20 ns | 31 ns | 33 ns | 33 ns | extracted | open |
| buffer_pm | at least 55 deg | 74.6 deg | 75.3 deg | 79.8 deg | tt extracted, corners schematic | met |
| startup | at most 1000 ns | 0 ns | 36 ns | not run on this design before the sign-off | extracted | met at tt and ss_cold |
| power | at most 1.0 mW | 1.26 mW | | | schematic | open |
| function_tt | at most 20% | 18.8% | | | extracted | met |
| function | at most 20% | 18.8% | 10.1% | 26.3% | extracted | open at ff_hot |

The drawn core signs off on its own (signoff/chasp_core.toml, SIGNOFF PASS): zero DRC errors and an LVS match for each cell, and the drawn buffer's phase margin is 68.4 degrees with the drawn mirror bank and pump as its bias and load. The cells measure 88 by 74 um (pump with its 7.7 pF DUM decap), 118 by 253 um (mirror bank) and 111 by 274 um (buffer). The nearest N+ area lies 11.0 um from a substrate tie (8.98 um of margin on LU.b), and the tightest wide-metal spacing keeps 0.45 um of margin (M1.e). The extracted source nodes are 101 fF (src_p) and 146 fF (src_n) at tt. The planted layout fault (a mirror leg's drain on the wrong net) is caught by the drawn core's LVS. The planted cascode-bias and reset-delay faults are judged by the sign-off of the circuit, whose run on this landing had not finished when this text was written.

## Use

A fresh clone needs ngspice (45 was used), the IHP SG13G2 kit under `PDK_ROOT`, KLayout, Magic and Netgen, Python 3, and `signoff`, the sign-off command that the project needs and does not contain. `make test` installs the Python packages of requirements.txt before it runs. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Runs every bench of the whole circuit at tt and prints its figures |
| `make test` | What CI runs: the Python packages, the unit tests, the drawn core and its rule margins, then `signoff run` whole on signoff/chasp_core.toml and signoff/chasp.toml, then the open list |
| `make layout` | Draws chasp_pump, chasp_mirror and chasp_buf into build/layout |
| `make margins` | Prints the smallest LU.b and wide-metal spacing margins of the drawn core |
| `make sizing` | The full particle-swarm search of the PFD and drivers, recorded in runs/sizing |
| `make widths` | Types the recorded widths into netlist/chasp_pfd.sp and netlist/chasp_drv.sp |
| `make crossings` | Runs the benches once at the crossings of the operating ranges, recorded in runs/crossings |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One hand-written subcircuit a block, and the top cell |
| bench/ | The ngspice benches and bench/measure.py, which turns their samples into figures |
| sizing/ | The particle swarm and its PFD and driver evaluation |
| signoff/ | The sign-off configurations of the whole circuit and of the drawn core, the copies of the locked limits, and the open list |
| tests/ | Unit tests, planted faults and test inputs |
| layout/ | The layout script of the drawn core, its rule-margin script and its pictures |
| runs/ | Recorded runs: the sizing search, the split of the first build's sampled offset, and the crossings once recorded |
| doc/ | Design review, design failures, pictures of the drawn cells |
