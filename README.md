# CHASP

CHASP is the phase-frequency detector and charge pump of the clock-recovery PLL in a 25G optical receiver, built from sg13_lv devices of IHP SG13G2. It compares the rising edges of a 500 MHz reference (REF) and the divided VCO clock (FB) and delivers 100 uA (RANGE = 1) or 25 uA (RANGE = 0) into a passive second-order loop filter. It runs from 1.08 to 1.32 V between -40 and 105 C, and its main figure is a static phase offset of at most 6 ps with up and down currents matched within 4%.

```
 REF ──►┌──────────┐ up_n ┌────────────┐ gp_out,gp_dum ┌─────────────────────────┐
        │chasp_pfd │─────►│ chasp_drv  │──────────────►│ chasp_pump              │──► OUT ─► loop filter
 FB  ──►│ NAND PFD │ dn_n │ 4 matched  │ gn_out,gn_dum │ steering switches       │      (rppd, cap_cmim)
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

The PFD and driver widths come from a particle swarm with ngspice in the loop (sizing/), after "Transistor Sizing Using Particle Swarm Optimisation" (Section IV). Every leg of the mirror bank conducts at all times, and static switches at the leg drains steer the unused legs to DUM, so a RANGE change never steps a bias line.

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

RESULTS_TABLE

## Use

A fresh clone needs ngspice (45 was used), the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command that the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Runs every bench of the whole circuit at tt and prints its figures |
| `make test` | What CI runs: the unit tests, then `signoff run signoff/chasp.toml` whole, then the open list |
| `make sizing` | The full particle-swarm search of the PFD and drivers, recorded in runs/sizing |
| `make widths` | Types the recorded widths into netlist/chasp_pfd.sp and netlist/chasp_drv.sp |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One hand-written subcircuit a block, and the top cell |
| bench/ | The ngspice benches and bench/measure.py, which turns their samples into figures |
| sizing/ | The particle swarm and its PFD and driver evaluation |
| signoff/ | The sign-off configuration, the copy of the locked limits, and the open list |
| tests/ | Unit tests, planted faults and test inputs |
| runs/ | Recorded runs: the sizing search |
| doc/ | Design review, design failures |
