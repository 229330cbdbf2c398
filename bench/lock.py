#!/usr/bin/env python3
"""Lock transients and a reference-spur estimate of the real-number model in its loop, with
parameters from the model bench's transistor runs at one corner."""

import argparse
import glob
import os
import subprocess
import sys

import model_measure
from model_measure import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["bench/lock_tb.sv", "model/chasp_loop.sv", "model/chasp.sv", "model/chasp_pfd.sv", "model/chasp_pump.sv",
           "model/chasp_lpf.sv", "model/chasp_vco.sv", "model/chasp_div.sv", "rtl/chasp_ctrl.sv"]

PERIOD_PS = 2000.0
VCO_GAIN_HZ_PER_V = 1e9
LOOP = {"lpf_step_ps": 10, "lpf_start_v": 0.55, "vco_center_ghz": 12.5, "vco_center_v": 0.55,
        "vco_gain_ghz_per_v": VCO_GAIN_HZ_PER_V / 1e9}

# each record: the loop locks from its start, the step comes at 4 us, and the record runs 10 us on
# The control voltage is sampled over the 64 REF cycles before the step for the ripple.
STEP_AT_NS = 4000
STOP_NS = 14000
RIPPLE_CYCLES = 64
FREQUENCY_STEP_PPM = 10000
PHASE_STEP_PS = 200
LOCK_BAND_PS = 5.0
CASES = [(1, "frequency"), (1, "phase"), (0, "frequency"), (0, "phase")]
RANGE_NAMES = {1: "high", 0: "low"}


def parameter_run(corner, work):
    """Runs the model bench at the corner through signoff and returns its folder."""
    out = os.path.join(work, corner)
    command = ["signoff", "sim", "signoff/chasp.toml", "model", "--corner", corner, "--samples", "0", "--out", out]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(work, f"{corner}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the model bench failed at {corner}; see {work}/{corner}.log")
    found = glob.glob(os.path.join(ROOT, out, "spec", "model", corner, "model_params.txt"))
    if len(found) != 1:
        raise ModelError(f"no single parameter file from the model bench under {out}")
    return os.path.dirname(found[0]), " ".join(command)


def figures(log_text):
    """The 'name = number' lines of the model bench's log."""
    values = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                pass
    return values


def run_case(program, parameters, span, step, log):
    arguments = ["+require_params", f"+range={span}", f"+period_ps={PERIOD_PS}", f"+step_at_ns={STEP_AT_NS}",
                 f"+stop_ns={STOP_NS}", f"+log={log}",
                 f"+phase_step_ps={PHASE_STEP_PS if step == 'phase' else 0}",
                 f"+frequency_step_ppm={FREQUENCY_STEP_PPM if step == 'frequency' else 0}",
                 f"+sample_from_ns={STEP_AT_NS - RIPPLE_CYCLES * PERIOD_PS / 1e3 - 1}",
                 f"+sample_to_ns={STEP_AT_NS - 1}"]
    arguments += [f"+{name}={value}" for name, value in LOOP.items()] + parameters
    done = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the loop run failed: {(done.stderr or done.stdout).strip()[-300:]}")
    refs, fbs, samples = [], [], []
    with open(log) as handle:
        for line in handle:
            words = line.split()
            if words[0] == "ref":
                refs.append((float(words[1]) * 1e-12, float(words[2])))
            elif words[0] == "fb":
                fbs.append(float(words[1]) * 1e-12)
            elif words[0] == "v":
                samples.append((float(words[1]) * 1e-12, float(words[2])))
    errors = model_measure.phase_errors([time for time, _ in refs], fbs, PERIOD_PS * 1e-12)
    return refs, errors, samples


def summary(refs, errors, samples):
    step_at = STEP_AT_NS * 1e-9
    times = [time for time, _ in errors]
    error_ps = [error * 1e12 for _, error in errors]
    volts = [volts for _, volts in refs]
    lock_s, final_ps = model_measure.settle_time(times, error_ps, LOCK_BAND_PS, step_at)
    before = [error for time, error in zip(times, error_ps) if step_at - 210e-9 <= time < step_at - 10e-9]
    peak = max((abs(error - final_ps) for time, error in zip(times, error_ps) if time >= step_at), default=0.0)
    ripple_times = [time for time, _ in samples][-RIPPLE_CYCLES * 400:]
    ripple = [value for _, value in samples][-RIPPLE_CYCLES * 400:]
    amplitude = model_measure.fundamental(ripple_times, ripple, 1e12 / PERIOD_PS)
    return {"lock_ns": lock_s * 1e9, "final_ps": final_ps, "before_ps": sum(before) / len(before), "peak_ps": peak,
            "final_v": sum(volts[-100:]) / 100, "ripple_mv_pp": (max(ripple) - min(ripple)) * 1e3,
            "fundamental_mv": amplitude * 1e3,
            "spur_dbc": model_measure.spur_dbc(amplitude, VCO_GAIN_HZ_PER_V, 1e12 / PERIOD_PS)}


def plot(path, span, records):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    for step, (refs, errors, _) in records.items():
        label = f"REF {FREQUENCY_STEP_PPM / 1e4:g}% faster" if step == "frequency" else f"REF {PHASE_STEP_PS} ps later"
        upper.plot([time * 1e6 for time, _ in errors], [error * 1e12 for _, error in errors], linewidth=0.8, label=label)
        lower.plot([time * 1e6 for time, _ in refs], [volts for _, volts in refs], linewidth=0.8, label=label)
    upper.set_ylabel("FB - REF (ps)")
    upper.set_ylim(-400, 400)
    lower.set_ylabel("control (V)")
    lower.set_xlabel("time (us)")
    upper.set_title(f"model in the loop, {RANGE_NAMES[span]} range")
    upper.legend(fontsize=7, loc="upper right")
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="runs/model")
    parser.add_argument("--work", default="build/lock")
    options = parser.parse_args(argv[1:])
    work = os.path.join(ROOT, options.work)
    out = os.path.join(ROOT, options.out)
    os.makedirs(work, exist_ok=True)
    os.makedirs(out, exist_ok=True)

    try:
        folder, command = parameter_run(options.corner, options.work)
        with open(os.path.join(folder, "model_params.txt")) as handle:
            parameters = [line.strip() for line in handle if line.startswith("+")]
        with open(os.path.join(folder, "command.log")) as handle:
            bench = figures(handle.read())
        program = os.path.join(work, "lock.vvp")
        done = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", "lock_tb", "-o", program]
                              + [os.path.join(ROOT, source) for source in SOURCES], capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"iverilog failed: {done.stderr.strip()}")
        results, records = {}, {}
        for span, step in CASES:
            log = os.path.join(work, f"lock_{RANGE_NAMES[span]}_{step}.log")
            records.setdefault(span, {})[step] = run_case(program, parameters, span, step, log)
            results[(span, step)] = summary(*records[span][step])
    except (OSError, ModelError) as error:
        print(f"lock.py: {error}", file=sys.stderr)
        return 1

    for span in records:
        plot(os.path.join(out, f"lock_{RANGE_NAMES[span]}.png"), span, records[span])
    write_record(os.path.join(out, "record.md"), options, command, bench, results)
    for (span, step), result in results.items():
        print(f"{RANGE_NAMES[span]} {step}: " + ", ".join(f"{name} {value:.4g}" for name, value in result.items()))
    return 0


def write_record(path, options, command, bench, results):
    corner = options.corner
    worst_range = RANGE_NAMES.get(int(bench.get("charge_error_worst_range", -1)), "?")
    lines = [
        "This record is generated by bench/lock.py through `make lock`.",
        "",
        "# Lock transients of the real-number model",
        "",
        f"The record was made by `make lock LOCK_CORNER={corner}`. It first runs `{command}`, which takes the "
        "model's parameters from transistor runs, and then runs model/chasp_loop.sv in Icarus Verilog: the model "
        "of chasp, the reference loop filter, a VCO of 12.5 GHz at 0.55 V and 1 GHz/V, and a divide-by-25, "
        "against a 500 MHz reference.",
        "",
        f"Every figure below comes from the model. Its parameters come from transistor runs at {corner}, with "
        "the pump, the mirror bank and the buffer extracted and the PFD, the drivers and the filter from their "
        "schematics. In the same run the model's charge per cycle lay within "
        f"{bench.get('charge_error_pct_fs', float('nan')):.2f}% of full scale of the transistors' (worst in the "
        f"{worst_range} range at {bench.get('charge_error_worst_ps', float('nan')):g} ps), and its reset width "
        f"was {bench.get('model_reset_ps', float('nan')):.1f} ps.",
        "",
        f"Each record locks from the start, takes a step at {STEP_AT_NS / 1e3:g} us and runs to "
        f"{STOP_NS / 1e3:g} us. The frequency step raises the reference by {FREQUENCY_STEP_PPM / 1e4:g}%, and "
        f"the phase step delays it by {PHASE_STEP_PS} ps. The lock time ends when FB - REF stays within "
        f"{LOCK_BAND_PS:g} ps of its final value, the mean of the last tenth of the record. The error before "
        "the step is the mean over 200 ns that end 10 ns before it.",
        "",
        "| Range | Step | Lock time (ns) | Peak error after the step (ps) | Error before the step (ps) "
        "| Final error (ps) | Final control (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for (span, step), result in results.items():
        lines.append(f"| {RANGE_NAMES[span]} | {step} | {result['lock_ns']:.0f} | {result['peak_ps']:.0f} | "
                     f"{result['before_ps']:.1f} | {result['final_ps']:.1f} | {result['final_v']:.3f} |")
    lines += [
        "",
        "A peak error beyond half a reference period (1000 ps) means that the loop slipped cycles.",
        "",
        "## Reference spur, an estimate",
        "",
        f"The spur is estimated from the model's control-voltage ripple over the {RIPPLE_CYCLES} reference "
        "cycles before the step, in lock at 0.55 V. Its 500 MHz component A frequency-modulates the VCO, and "
        "each sideband at the VCO output then stands at 20 log10(Kvco A / 2 fref) against the carrier. The "
        "model has no noise, its VCO is ideal, and the ripple rests on the model's edge charges, so the figure "
        "is an estimate only.",
        "",
        "| Range | Ripple (mV peak to peak) | 500 MHz component (mV) | Spur at the VCO output, estimate (dBc) |",
        "|---|---|---|---|",
    ]
    for (span, step), result in results.items():
        if step == "frequency":
            lines.append(f"| {RANGE_NAMES[span]} | {result['ripple_mv_pp']:.2f} | {result['fundamental_mv']:.3f} | "
                         f"{result['spur_dbc']:.1f} |")
    lines += ["", "![high range](lock_high.png)", "", "![low range](lock_low.png)", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
