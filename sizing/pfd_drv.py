import argparse
import hashlib
import json
import multiprocessing
import shlex
import sys
import tempfile
import time
from pathlib import Path

from . import deck, fitness, groups
from .measure import MeasurementError, figures
from .spice import CORNERS, EvaluationError, run_deck, version
from .swarm import Swarm

PUMP = groups.ROOT / "netlist" / "chasp_pump.sp"
RUN_ROOT = Path(tempfile.gettempdir()) / "chasp_sizing"


def simulate(widths, folder, corner="tt", step=1e-12, pump=PUMP):
    """Figures of one sizing at one corner, from the netlists with these widths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = groups.instance_widths(widths)
    for name, path in groups.NETLISTS.items():
        own = {instance: table[instance]
               for group in groups.GROUPS if group[1] == name for instance in group[2]}
        (folder / f"{name}.sp").write_text(groups.rewrite(Path(path).read_text(), own))
    text = deck.build(corner, pump, step)
    waves = run_deck(folder, text, {"waves.txt": deck.VECTORS})
    time_axis, values = waves["waves.txt"]
    try:
        return figures(time_axis, values, CORNERS[corner]["vdd"], deck.MEASURED_EDGE)
    except MeasurementError as error:
        raise EvaluationError(str(error)) from error


def judge(widths, figures_tt):
    area = groups.gate_area(widths)
    return fitness.score(area, fitness.excess(figures_tt), groups.maximum_area())


# one run folder per pool worker
_folder = None
_pump = PUMP


def _start_worker(ids, root, pump):
    global _folder, _pump
    _folder = Path(root) / f"worker{ids.get()}"
    _pump = pump


def _evaluate(widths):
    try:
        result = simulate(widths, _folder, pump=_pump)
    except EvaluationError as error:
        print(f"evaluation failed: {error}", file=sys.stderr, flush=True)
        return None
    return judge(widths, result), {key: float(value) for key, value in result.items()}


def _plain(figures_set):
    return {key: round(float(value), 3) for key, value in figures_set.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="size chasp_pfd and chasp_drv by particle swarm")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--particles", type=int, default=24)
    parser.add_argument("--generations", type=int, default=40)
    parser.add_argument("--evaluations", type=int, default=960)
    parser.add_argument("--out", default="runs/sizing")
    parser.add_argument("--scratch", default=str(RUN_ROOT))
    args = parser.parse_args(argv)
    if args.workers > 3:
        parser.error("at most 3 ngspice processes at once")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    command = "python3 -m sizing.pfd_drv " + " ".join(shlex.quote(a) for a in (argv or sys.argv[1:]))
    started = time.time()

    # the load is frozen for the whole run, so a later edit of the pump cannot mix into it
    scratch = Path(args.scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    pump_text = PUMP.read_text()
    pump = scratch / "chasp_pump_load.sp"
    pump.write_text(pump_text)
    swarm = Swarm(groups.LOWER, groups.UPPER, args.particles, args.seed)

    history_path = out / "history.jsonl"
    with open(history_path, "w") as history:
        def report(entry):
            history.write(json.dumps(entry) + "\n")
            history.flush()
            print(f"generation {entry['generation']}: best {entry['best_fitness']}, "
                  f"{entry['evaluations']} evaluations, {entry['failures']} failed", flush=True)

        ids = multiprocessing.Queue()
        for worker in range(args.workers):
            ids.put(worker)
        with multiprocessing.Pool(args.workers, _start_worker, (ids, args.scratch, pump)) as pool:
            def evaluate(points):
                return pool.map(_evaluate, [list(p) for p in points], chunksize=1)
            best, best_fitness = swarm.run(evaluate, args.generations, args.evaluations, report)

    if best is None:
        raise SystemExit("no particle could be evaluated")
    widths = [float(x) for x in best]
    area = groups.gate_area(widths)

    # reported at the corners, not part of the fitness
    corners = {"tt": _plain(swarm.global_figures)}
    for corner in ("ss_cold", "ff_hot"):
        try:
            corners[corner] = _plain(simulate(widths, scratch / f"check_{corner}", corner, pump=pump))
        except EvaluationError as error:
            corners[corner] = {"error": str(error)}

    result = {
        "command": command,
        "seed": args.seed,
        "workers": args.workers,
        "particles": args.particles,
        "generations": len(swarm.history),
        "evaluations": swarm.evaluations,
        "failed_evaluations": swarm.failures,
        "runtime_s": round(time.time() - started, 1),
        "ngspice": version(),
        "fitness": round(float(best_fitness), 4),
        "feasible": bool(best_fitness <= groups.maximum_area()),
        "gate_area_um2": round(area, 4),
        "maximum_area_um2": round(groups.maximum_area(), 4),
        "limits": {**fitness.LIMITS, "overlap_ps": list(fitness.OVERLAP_PS)},
        "widths_um": {name: round(w, 4) for name, w in zip(groups.NAMES, widths)},
        "figures": corners,
        "pump_sha256": hashlib.sha256(pump_text.encode()).hexdigest(),
        "source": "schematic, sizing deck of sizing/deck.py with ideal 100 uA legs",
    }
    (out / "result.json").write_text(json.dumps(result, indent=2) + "\n")
    print(json.dumps(result, indent=2))


if __name__ == "__main__":
    main()
