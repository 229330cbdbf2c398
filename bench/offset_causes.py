#!/usr/bin/env python3
"""Splits the sampled offset into the part that follows DUM against OUT and the rest.

Reads the run folders that `signoff sim signoff/chasp.toml offset --samples N` leaves
under spec/offset, and fits the signed offset of each sample against its
V(DUM) - V(OUT) by least squares, one fit for each output level.
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, offset_lag_ps, samples  # noqa: E402

FOLDER = re.compile(r"^(?P<corner>\w+?)_vout_(?P<vout>[0-9.]+)_sample_(?P<sample>\d+)$")
DUM_LINE = re.compile(r"^dum_minus_out_mv = (\S+)\s*$", re.M)


def sample_point(run_log):
    text = run_log.read_text()
    lag = offset_lag_ps(samples(text, "charge", 2))
    found = DUM_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{run_log}: expected one dum_minus_out_mv line, found {len(found)}")
    try:
        dum = float(found[0])
    except ValueError:
        raise MeasureError(f"{run_log}: dum_minus_out_mv is not a number: {found[0]!r}") from None
    if not math.isfinite(dum):
        raise MeasureError(f"{run_log}: dum_minus_out_mv is not finite")
    return dum, lag


def collect(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder}")
    levels = {}
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            continue
        levels.setdefault(float(match["vout"]), []).append(sample_point(run / "run.log"))
    if not levels:
        raise MeasureError(f"no sampled offset runs in {folder}")
    return levels


def fit(points):
    """Least-squares line lag = intercept + slope * dum; returns slope, intercept, r2, spread, residual."""
    if len(points) < 3:
        raise MeasureError(f"a fit needs at least three samples, got {len(points)}")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    syy = sum((y - mean_y) ** 2 for _, y in points)
    if sxx == 0.0:
        raise MeasureError("every sample has the same V(DUM) - V(OUT)")
    slope = sxy / sxx
    intercept = mean_y - slope * mean_x
    residual = sum((y - intercept - slope * x) ** 2 for x, y in points)
    r2 = 1.0 - residual / syy if syy > 0.0 else 1.0
    return slope, intercept, r2, math.sqrt(syy / (count - 1)), math.sqrt(residual / (count - 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec/offset folder of a sampled signoff sim run")
    args = parser.parse_args(argv)
    try:
        levels = collect(args.folder)
        rows = [(vout, len(points), fit(points), max(abs(lag) for _, lag in points))
                for vout, points in sorted(levels.items())]
    except (OSError, MeasureError) as error:
        print(f"offset_causes.py: {error}", file=sys.stderr)
        return 1
    print("| OUT (V) | Samples | Slope (ps/mV) | Intercept (ps) | r2 | Sigma (ps) | Sigma left (ps) | Worst (ps) |")
    print("|---|---|---|---|---|---|---|---|")
    for vout, count, (slope, intercept, r2, spread, left), worst in rows:
        print(f"| {vout:g} | {count} | {slope:.3g} | {intercept:.3g} | {r2:.3f} | {spread:.3g} | {left:.3g} | {worst:.3g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
