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
from .measure import (MeasurementError, MissingEdge, runt_shortfall_mv, slow_figures,
                      typical_figures, windows)
from .spice import CORNERS, EvaluationError, run_deck, version
from .swarm import Swarm

PUMP = groups.ROOT / "netlist" / "chasp_pump.sp"
RUN_ROOT = Path(tempfile.gettempdir()) / "chasp_sizing"
# a 2 ps step moved every timing figure by under 0.1 ps against 1 ps, at half the run time
STEP = 2e-12
CHECK_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")


def read_templates():
    return {name: Path(path).read_text() for name, path in groups.NETLISTS.items()}


def write_netlists(widths, folder, templates=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    templates = templates or read_templates()
    table = groups.instance_widths(widths)
    for name, text in templates.items():
        own = {instance: table[instance]
               for group in groups.GROUPS if group[1] == name for instance in group[2]}
        (folder / f"{name}.sp").write_text(groups.rewrite(text, own))


def simulate(widths, folder, corner="tt", step=STEP, pump=PUMP, templates=None):
    """Figures of one sizing at one corner. At tt the errors and the supply charge are added."""
    folder = Path(folder) / corner
    write_netlists(widths, folder, templates)
    lags = deck.TYPICAL_LAGS if corner == "tt" else deck.SLOW_LAGS
    time_axis, values = run_deck(folder, deck.build(corner, pump, lags, step),
                                 {"waves.txt": deck.VECTORS})["waves.txt"]
    vdd = CORNERS[corner]["vdd"]
    edges = deck.edge_times(lags)
    try:
        if corner == "tt":
            return typical_figures(time_axis, values, vdd, edges, lags, deck.PERIOD, deck.MEASURED)
        return slow_figures(time_axis, values, vdd, edges, deck.PERIOD, deck.MEASURED)
    except MissingEdge:
        try:
            shortfall = max(runt_shortfall_mv(time_axis, values, vdd, start, stop)
                            for start, stop in windows(edges, deck.PERIOD)[deck.MEASURED:])
            return {"runt_shortfall_mv": shortfall}
        except MeasurementError as error:
            raise EvaluationError(f"{corner}: {error}") from error
    except MeasurementError as error:
        raise EvaluationError(f"{corner}: {error}") from error


def evaluate_all(widths, folder, pump=PUMP, templates=None):
    """tt figures with the worst of the slow corners merged in, and the figures of each corner."""
    by_corner = {}
    for corner in ("tt",) + fitness.SLOW_CORNERS:
        by_corner[corner] = simulate(widths, folder, corner, pump=pump, templates=templates)
        # a runt scores on its depth alone, so the remaining corners are not run
        if "runt_shortfall_mv" in by_corner[corner]:
            return dict(by_corner[corner]), by_corner
    merged = {**by_corner["tt"], **fitness.slow_worst(by_corner)}
    return merged, by_corner


def judge(widths, merged):
    area = groups.gate_area(widths)
    return fitness.score(area, fitness.excess(merged), groups.maximum_area())


# one run folder per pool worker
_folder = None
_pump = PUMP
_templates = None


def _start_worker(ids, root, pump, templates):
    global _folder, _pump, _templates
    _folder = Path(root) / f"worker{ids.get()}"
    _pump = pump
    _templates = templates


def _evaluate(widths):
    try:
        merged, _ = evaluate_all(widths, _folder, pump=_pump, templates=_templates)
    except EvaluationError as error:
        print(f"evaluation failed: {error}", file=sys.stderr, flush=True)
        return None
    return judge(widths, merged), {key: float(value) for key, value in merged.items()}


def _plain(figures_set):
    return {key: round(float(value), 3) for key, value in figures_set.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="size chasp_pfd and chasp_drv by particle swarm")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--particles", type=int, default=36)
    parser.add_argument("--generations", type=int, default=30)
    parser.add_argument("--evaluations", type=int, default=1080)
    parser.add_argument("--out", default="runs/sizing")
    parser.add_argument("--scratch", default=str(RUN_ROOT))
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 4:
        parser.error("one to four ngspice processes at once")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    command = "python3 -m sizing.pfd_drv " + " ".join(shlex.quote(a) for a in (argv or sys.argv[1:]))
    started = time.time()

    # the netlists and the load are frozen for the whole run, so a later edit cannot mix into it
    scratch = Path(args.scratch).resolve()
    scratch.mkdir(parents=True, exist_ok=True)
    pump_text = PUMP.read_text()
    pump = scratch / "chasp_pump_load.sp"
    pump.write_text(pump_text)
    templates = read_templates()
    swarm = Swarm(groups.LOWER, groups.UPPER, args.particles, args.seed, snap=groups.snap)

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
        with multiprocessing.Pool(args.workers, _start_worker, (ids, scratch, pump, templates)) as pool:
            def evaluate(points):
                return pool.map(_evaluate, [list(p) for p in points], chunksize=1)
            best, best_fitness = swarm.run(evaluate, args.generations, args.evaluations, report)

    if best is None:
        raise SystemExit("no particle could be evaluated")
    widths = [float(x) for x in best]
    area = groups.gate_area(widths)

    # the winner again at every corner, the fastest included
    corners = {"search": _plain(swarm.global_figures)}
    for corner in CHECK_CORNERS:
        try:
            corners[corner] = _plain(simulate(widths, scratch / "check", corner, pump=pump,
                                              templates=templates))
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
        "limits": dict(fitness.LIMITS),
        "scales": dict(fitness.SCALES),
        "runt_excess": fitness.RUNT_EXCESS,
        "slow_corners": list(fitness.SLOW_CORNERS),
        "widths_um": {name: round(w, 4) for name, w in zip(groups.NAMES, widths)},
        "figures": corners,
        "pump_sha256": hashlib.sha256(pump_text.encode()).hexdigest(),
        "source": "schematic, sizing deck of sizing/deck.py with ideal 100 uA legs and a 2 ps step",
    }
    (out / "result.json").write_text(json.dumps(result, indent=2) + "\n")
    print(json.dumps(result, indent=2))


if __name__ == "__main__":
    main()
