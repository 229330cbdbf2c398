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

## Results at tt

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads) in the whole sign-off run of this landing, `make test` in a clean clone (SIGNOFF OPEN, about 32 minutes on 8 cores), at tt (1.2 V, 27 C). The sampled rows ran 20 fixed-seed mismatch samples at tt. Rows still open stand in signoff/pending with their reasons.

| Row | Limit | At tt | Bench | State |
|---|---|---|---|---|
| mismatch_high | at most 4% | 0.60% | currents | met |
| mismatch_low | at most 4% | 0.63% | currents | met |
| mismatch_high_mc | at most 4% | 1.42% (worst of 20) | currents | met |
| mismatch_low_mc | at most 4% | 1.71% (worst of 20) | currents | met |
| range_high | at most 10% | 0.55% | currents | met |
| range_low | at most 10% | 0.57% | currents | met |
| charge_high | at most 1.0 | 5.34 | charge | open |
| charge_low | at most 1.0 | 3.82 | charge | open |
| offset | at most 6 ps | 3.22 ps (2.23 to 3.22 over 0.4 to 0.7 V) | offset | met at tt |
| offset_mc | at most 6 ps | 9.56 ps (worst of 60) | offset | open |
| reset_width | at most 150 ps | 106 ps at -40 C, 112 ps at 105 C | reset | met at tt |
| range_settle | at most 20 ns | 17 ns | settle | met |
| buffer_pm | at least 55 deg | 76.6 deg (worst over 0.4 to 0.7 V) | buffer | met |
| power | at most 1.0 mW | 1.51 mW | power | open |
| function_tt | at most 20% | 19.5% | function | met |

Over tt, ss_cold and ff_hot the same run gives mismatch of at most 0.67%, range errors of at most 3.4%, a settling time of at most 19 ns and at least 71 degrees of buffer margin, all met. The offset reaches 7.6 ps at ss_cold (0.7 V), the reset overlap 170 ps at ss_cold, the function figure 32.7% at ss_cold and the charge ratio 6.97 (high range), so those rows stay open. The planted cascode fault is caught.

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
| runs/ | Recorded runs: the sizing search and the crossings |
| doc/ | Design review, design failures, pictures of the drawn cells |
