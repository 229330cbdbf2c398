#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from transistor runs at this corner, and its
absolute charge per cycle against the transistors' over the charge bench's phase errors."""

import os
import re
import subprocess
import sys

import model_measure
from model_measure import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ["model/chasp.sv", "model/chasp_pfd.sv", "model/chasp_pump.sv", "rtl/chasp_ctrl.sv"]
PARAMETER_FILE = "model_params.txt"

PERIOD = 2e-9
FIRST_EDGE = 1.5e-9
WINDOW_LEAD = 0.5e-9
VOUT = 0.55
RANGES = (1, 0)
RANGE_NAMES = {1: "high", 0: "low"}

# phase errors, in two sweeps away from zero
# The first sweep lets FB lag REF by each magnitude in turn, the second swaps the clocks. Each
# starts from an operating point at zero error, where DUM rests, and each step moves DUM's
# settled state little, so one cycle at each error is measured, with none to settle. At tt,
# extracted, these points lie within 0.36 fC (high range) and 0.16 fC (low range) of the charge
# bench's, which settles ten cycles at each error, and farthest at 200 and 400 ps.
# Both clocks first pulse together well ahead of the first cycle, which leaves the pfd idle
# whatever the operating point left set, and every clock falls with REF, so that each cycle has
# one burst of falling edges.
MAGNITUDES_PS = [0, 10, 20, 50, 100, 200, 400]
SWEEPS = (1, -1)
RESET_PULSE = (50e-12, 400e-12)

# held run: per range, each side held in turn while OUT steps through the table's voltages
# The edges that set and end each held side fall at 0.55 V, with DUM settled. Each step of OUT is
# held 50 ns while DUM follows, and the first after an edge and the last before one 60 ns. At tt,
# extracted, the currents read within 0.3% of the currents bench at 0.4 and 0.55 V, and within
# 0.8% at 0.7 V, which follows a step of 300 mV.
VOUT_GRID = [0.4, 0.55, 0.7]
STEPS = [(0.4, 60e-9), (0.7, 50e-9), (0.55, 60e-9)]
AVERAGE = 10e-9
IDLE = 30e-9
RANGE_SETTLE = 40e-9


def schedule(sweep):
    """(phase error magnitude ps, measured) for each REF cycle of a sweep. The first sweep starts
    with a cycle at zero error, so that its zero-error cycle, which gives the model its timing,
    follows a cycle like itself."""
    lead = [(0, False)] if sweep == SWEEPS[0] else []
    return lead + [(magnitude, True) for magnitude in MAGNITUDES_PS if sweep == SWEEPS[0] or magnitude]


def ref_edge(cycle):
    return FIRST_EDGE + PERIOD * cycle


def pulses(starts, stops=None):
    """pwl of pulses with 30 ps edges, rising at each start and falling at each stop, 1 ns later
    unless given."""
    points = ["0 0"]
    for start, stop in zip(starts, stops or [start + 1e-9 for start in starts]):
        points += [f"{start:.6g} 0", f"{start + 30e-12:.6g} {{vdd}}", f"{stop:.6g} {{vdd}}", f"{stop + 30e-12:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def held_plan():
    """The held run's stimulus and what it measures. Returns a dict of: ref and fb (rising edge
    times), range_at, out (pwl points of OUT), stop, windows ((range, side, vout, start, stop) of
    each current) and edges ({(range, name): time} of the source edges that start each switch
    event: up_on, dn_on, and dn_pulse and up_pulse, which end the held side with a short pulse of
    the other)."""
    ref, fb, out = [FIRST_EDGE], [FIRST_EDGE], [(0.0, VOUT)]
    windows, edges = [], {}
    time, range_at = 21e-9, None
    for span in RANGES:
        if span != RANGES[0]:
            range_at = time
            time += RANGE_SETTLE
        for side, own, other, ending in (("up", ref, fb, "dn_pulse"), ("dn", fb, ref, "up_pulse")):
            own.append(time)
            edges[(span, f"{side}_on")] = time
            time += 5e-9
            out.append((time, VOUT))
            for vout, hold in STEPS:
                out.append((time + 1e-9, vout))
                time += hold
                out.append((time, vout))
                windows.append((span, side, vout, time - AVERAGE, time))
            other.append(time)
            edges[(span, ending)] = time
            time += IDLE
    return {"ref": ref, "fb": fb, "range_at": range_at, "out": out, "stop": time,
            "windows": windows, "edges": edges}


def header_lines(title):
    return "\n".join([
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/bench/stimulus.inc"',
    ])


BLOCKS = """xpfd ref fb en up_n dn_n vdd 0 chasp_pfd
xdrv up_n dn_n gp_out gp_dum gn_out gn_dum vdd 0 chasp_drv
xpump gp_out gp_dum gn_out gn_dum src_p src_n out_up out_dn dum vdd 0 chasp_pump
vsense_up out_up out 0
vsense_dn out_dn out 0
xmirror iref range en src_p src_n dum ibuf vdd 0 chasp_mirror
xbuf out dum dum ibuf en vdd 0 chasp_buf"""

SAVED = "ref fb up_n dn_n gp_out gp_dum gn_out gn_dum vsense_up#branch vsense_dn#branch"


def held_deck():
    plan = held_plan()
    out = " ".join(f"{time:.6g} {level}" for time, level in plan["out"])
    return header_lines("chasp model: held currents, switch edges, source nodes and loop filter") + f"""

* supply, reference and pins
vdd vdd 0 {{vdd}}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xrange range 0 bench_pin level=0 at={plan["range_at"]:.6g} from=1

* edges that set each side and hold it, then end it
* The first pair, together, leaves the pfd idle whatever the operating point left set.
vref_raw ref_raw 0 {pulses(plan["ref"])}
rref_gate ref_raw ref 250 $ output resistance of the driving gate
vfb_raw fb_raw 0 {pulses(plan["fb"])}
rfb_gate fb_raw fb 250 $ output resistance of the driving gate

* the blocks of chasp, wired as in the top cell, with each output switch sensed on its own
{BLOCKS}
vout out 0 pwl({out})

* source-node probes
* DUM is tied to 0.55 V for the ac runs only, since the decap alone is no ac ground.
vdum_hold dum_level 0 {VOUT}
rdum_hold dum dum_level 1m
iprobe_p 0 src_p dc 0 ac 1
iprobe_n 0 src_n dc 0 ac 0

* loop filter on its own, with 1 Tohm for an operating point
xlpf lpf 0 chasp_lpf
rlpf_dc lpf 0 1e12
ilpf 0 lpf dc 0 ac 1

* 1 Tohm from every node to ground: with DUM held by the probe source, the ac run of the drawn buffer
* reported a singular matrix at its Miller node comp_p at ff_hot. In a plain run of this deck at ff_hot
* the filter's imaginary part at 1 kHz and the source nodes at 10 MHz did not move; the shunts pass about
* 1 pA against the uA of the held currents, which that run did not compare.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source nodes one at a time at 10 MHz, the filter at 1 kHz and 10 MHz beside the first
ac dec 1 1k 10meg
let f_low = real(frequency[0])
let f_mid = real(frequency[4])
let lpf_low_re = real(v(lpf)[0])
let lpf_low_im = imag(v(lpf)[0])
let lpf_mid_re = real(v(lpf)[4])
let lpf_mid_im = imag(v(lpf)[4])
let src_re = real(v(src_p)[4])
let src_im = imag(v(src_p)[4])
echo filter_impedance $&f_low $&lpf_low_re $&lpf_low_im
echo filter_impedance $&f_mid $&lpf_mid_re $&lpf_mid_im
echo source_probe 1 $&f_mid $&src_re $&src_im
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 1
ac dec 1 1k 10meg
let f_mid = real(frequency[4])
let src_re = real(v(src_n)[4])
let src_im = imag(v(src_n)[4])
echo source_probe 0 $&f_mid $&src_re $&src_im

* held sides
* A 5 ns step cap reads each switch edge's charge within 0.02 fC, and each current within
* 0.01%, of a 1 ns cap at tt, extracted.
alter @iprobe_n[acmag] = 0
alter rdum_hold = 1e15
save {SAVED}
tran 10p {plan["stop"]:.6g} 0 5n
wrdata held.dat {SAVED}
.endc
.end
"""


def staircase_deck(span, sweep):
    magnitudes = [magnitude for magnitude, _ in schedule(sweep)]
    cycles = range(len(magnitudes))
    falls = [RESET_PULSE[1]] + [ref_edge(cycle) + 1e-9 for cycle in cycles]
    steady = pulses([RESET_PULSE[0]] + [ref_edge(cycle) for cycle in cycles], falls)
    lagging = pulses([RESET_PULSE[0]] + [ref_edge(cycle) + magnitude * 1e-12 for cycle, magnitude in zip(cycles, magnitudes)], falls)
    ref, fb = (steady, lagging) if sweep > 0 else (lagging, steady)
    stop = ref_edge(len(magnitudes) - 1) + PERIOD - WINDOW_LEAD + 10e-12
    return header_lines(f"chasp model: charge per cycle, {'fb' if sweep > 0 else 'ref'} lagging by each error in turn") + f"""

* supply, reference and pins
vdd vdd 0 {{vdd}}
iref vdd iref 10u
xen en 0 bench_pin level=1 at=0 from=1
xrange range 0 bench_pin level={span} at=0 from={span}

* clocks
vref_raw ref_raw 0 {ref}
rref_gate ref_raw ref 250 $ output resistance of the driving gate
vfb_raw fb_raw 0 {fb}
rfb_gate fb_raw fb 250 $ output resistance of the driving gate

* the blocks of chasp, wired as in the top cell, with each output switch sensed on its own
{BLOCKS}
vout out 0 {VOUT}

* Trapezoidal steps with a 50 ps cap and reltol 2e-4 read each charge within 0.12 fC of gear
* steps capped at 5 ps with reltol 1e-4 at tt, extracted, in half the time.
.option method=trap reltol=2e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {SAVED}
tran 5p {stop:.6g} 0 50p
wrdata staircase_{span}_{int(sweep < 0)}.dat {SAVED}
.endc
.end
"""


# lines of an ngspice log that void its results
SPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|aborted|no such vector|singular matrix|"
                           r"unable to open|not a valid|undefined parameter|too (few|many) parameters", re.IGNORECASE)


def run_decks(folder, decks):
    """Runs each deck in its own ngspice at once. Raises on any failure."""
    running = []
    for name, text in decks.items():
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(text)
        log = open(os.path.join(folder, f"{name}.log"), "w")
        running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                                    stdout=log, stderr=subprocess.STDOUT)))
    failures, seconds = [], {}
    for name, log, process in running:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        seconds[name] = usage.ru_utime + usage.ru_stime
        log.close()
        with open(os.path.join(folder, f"{name}.log")) as handle:
            flagged = [line.strip() for line in handle if SPICE_FAILURE.search(line)]
        if code != 0 or flagged:
            failures.append(f"{name}: exit {code}" + (f", {flagged[0]}" if flagged else ""))
    if failures:
        raise ModelError("ngspice failed: " + "; ".join(failures))
    return seconds


def held_results(folder):
    """Current tables, switch edge charges, source-node capacitances and loop filter values."""
    with open(os.path.join(folder, "held.log")) as handle:
        log = handle.read()
    impedances = model_measure.tagged_rows(log, "filter_impedance", 3)
    probes = model_measure.tagged_rows(log, "source_probe", 4)
    if len(impedances) != 2 or sorted(int(row[0]) for row in probes) != [0, 1]:
        raise ModelError("the held run gave an incomplete set of ac results")
    source = {int(span): model_measure.capacitance_f(frequency, 1.0, real, imag)
              for span, frequency, real, imag in probes}
    lpf = model_measure.filter_values(impedances[0], impedances[1])

    plan = held_plan()
    waves = model_measure.read_columns(os.path.join(folder, "held.dat"), SAVED.split())
    current = waves["vsense_up#branch"] + waves["vsense_dn#branch"]
    up_pair = waves["gp_dum"] - waves["gp_out"]
    dn_pair = waves["gn_out"] - waves["gn_dum"]
    tables, edge_charges = {}, {}
    for span in RANGES:
        steps = [(vout, side, start, stop) for s, side, vout, start, stop in plan["windows"] if s == span]
        tables[span] = model_measure.current_table(waves["time"], current, steps)
        grid, up, down = tables[span]
        edges = {name: time for (s, name), time in plan["edges"].items() if s == span}
        edge_charges[span] = model_measure.edge_charges(
            waves["time"], current, up_pair, dn_pair, edges,
            model_measure.interpolate(grid, up, VOUT), model_measure.interpolate(grid, down, VOUT))
    return tables, edge_charges, source, lpf


def staircase_results(folder):
    """Charge rows (range, error s, C), switch charges (range, error ps, up C, down C) and the
    timing of the high range's cycle at zero error."""
    charges, switches, timing = [], [], None
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    for span in RANGES:
        for index, sweep in enumerate(SWEEPS):
            waves = model_measure.read_columns(os.path.join(folder, f"staircase_{span}_{index}.dat"), SAVED.split())
            for cycle, (magnitude, measured) in enumerate(schedule(sweep)):
                if not measured:
                    continue
                error = sweep * magnitude
                start = ref_edge(cycle) - WINDOW_LEAD
                stop = start + PERIOD
                q_up = model_measure.integral(waves["time"], waves["vsense_up#branch"], start, stop)
                q_dn = model_measure.integral(waves["time"], waves["vsense_dn#branch"], start, stop)
                charges.append((span, error * 1e-12, q_up + q_dn))
                switches.append((span, error, q_up, -q_dn))
                if span == 1 and error == 0:
                    timing = model_measure.pulse_timing(waves, ref_edge(cycle), ref_edge(cycle), half)
    if timing is None:
        raise ModelError("the sweeps have no zero-error cycle in the high range")
    return charges, switches, timing


def parameters(timing, tables, edge_charges, source, lpf):
    """The model's plusargs, by name."""
    values = {f"{name}_ps": seconds * 1e12 for name, seconds in timing.items()}
    values["src_p_ff"] = source[1] * 1e15
    values["src_n_ff"] = source[0] * 1e15
    grid = tables[RANGES[0]][0]
    if any(tables[span][0] != grid for span in RANGES):
        raise ModelError("the two ranges' current tables lie on different output voltages")
    first, step = model_measure.even_grid(grid)
    values["vout_points"] = len(grid)
    values["vout_first"] = first
    values["vout_step"] = step
    for span in RANGES:
        name = RANGE_NAMES[span]
        _, up, down = tables[span]
        for index, (up_a, down_a) in enumerate(zip(up, down)):
            values[f"up_{name}_{index}"] = up_a
            values[f"dn_{name}_{index}"] = down_a
        for edge, charge in edge_charges[span].items():
            values[f"{edge}_{name}_fc"] = charge * 1e15
    values["lpf_r_ohm"], values["lpf_c1_pf"], values["lpf_c2_pf"] = lpf[0], lpf[1] * 1e12, lpf[2] * 1e12
    return values


def plusargs(values):
    return [f"+{name}={float(value):.10g}" for name, value in values.items()]


def errors_ps():
    return [sweep * magnitude for sweep in SWEEPS for magnitude, measured in schedule(sweep) if measured]


def run_model(folder, values):
    """Compiles the model and its charge bench in Icarus and runs it over the same errors.
    Returns the charge rows and the reset width that the model used."""
    program = os.path.join(folder, "model_charge.vvp")
    sources = [os.path.join(ROOT, "bench/model_charge.sv")] + [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", program] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    errors = errors_ps()
    arguments = ["+require_params", f"+errors={len(errors)}", "+settle=1", f"+vout={VOUT}"]
    arguments += [f"+error_{index}={error}" for index, error in enumerate(errors)] + plusargs(values)
    done = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True)
    with open(os.path.join(folder, "model_charge.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model's run failed: {(done.stderr or done.stdout).strip()[-300:]}")
    rows = model_measure.tagged_rows(done.stdout, "charge", 3)
    used = model_measure.tagged_rows(done.stdout, "reset_ps_used", 1)
    return rows, used[-1][0]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("model.py: run it from signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST",
              file=sys.stderr)
        return 2
    try:
        decks = {"held": held_deck()}
        for span in RANGES:
            for index, sweep in enumerate(SWEEPS):
                decks[f"staircase_{span}_{index}"] = staircase_deck(span, sweep)
        seconds = run_decks(folder, decks)
        tables, edge_charges, source, lpf = held_results(folder)
        charges, switches, timing = staircase_results(folder)
        values = parameters(timing, tables, edge_charges, source, lpf)
        with open(os.path.join(folder, PARAMETER_FILE), "w") as handle:
            handle.write(f"# model parameters at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
                         f"written by bench/model.py\n")
            handle.writelines(f"{argument}\n" for argument in plusargs(values))
        model_rows, reset_used = run_model(folder, values)
        icp = {span: (model_measure.interpolate(tables[span][0], tables[span][1], VOUT)
                      + model_measure.interpolate(tables[span][0], tables[span][2], VOUT)) / 2
               for span in RANGES}
        worst, worst_span, worst_ps = model_measure.charge_error_pct_fs(charges, model_rows, icp)
    except (OSError, ModelError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    for name, cpu in seconds.items():
        print(f"cpu {name} {cpu:.1f} s")

    # absolute charge per cycle, transistors then model, with the charge through each output switch
    model = model_measure.by_point(model_rows)
    transistor = model_measure.by_point(charges)
    for span, error, q_up, q_dn in switches:
        key = (span, float(error))
        print(f"point {span} {error} {transistor[key]:.5g} {model[key]:.5g} {q_up:.5g} {q_dn:.5g}")
    print(f"charge_error_pct_fs = {worst:.6g}")
    print(f"charge_error_worst_range = {worst_span}")
    print(f"charge_error_worst_ps = {worst_ps:g}")
    print(f"model_reset_ps = {reset_used:.6g}")
    for span in RANGES:
        print(f"icp_{RANGE_NAMES[span]}_ua = {icp[span] * 1e6:.6g}")
    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
