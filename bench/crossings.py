#!/usr/bin/env python3
"""Runs the block benches once at the crossings of the operating ranges and records what signoff printed."""

import argparse
import datetime
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "chasp.toml"

# name, process, vdd, temp, res, cap
CROSSINGS = [
    ("ss_hot_low", "ss", 1.08, 105, "wcs", "wcs"),
    ("ff_cold_high", "ff", 1.32, -40, "bcs", "bcs"),
    ("ff_hot_low", "ff", 1.08, 105, "bcs", "bcs"),
    ("sf_cold_low", "sf", 1.08, -40, "typ", "typ"),
    ("fs_cold_low", "fs", 1.08, -40, "typ", "typ"),
    ("tt_res_high_cap_low", "tt", 1.2, 27, "wcs", "bcs"),
    ("tt_res_low_cap_high", "tt", 1.2, 27, "bcs", "wcs"),
]

# the shortest bench of each block, and the offset of the whole circuit
BENCHES = ["reset", "currents", "buffer", "offset"]


def view():
    drawn = re.findall(r'^\[\[cell\]\]\s*\nname = "(\w+)"\s*\nlayout = ', CONFIG.read_text(), re.M)
    if not drawn:
        return "the schematic netlists of this commit's tree"
    return (f"{', '.join(drawn)} extracted from the drawn core (capacitance only) and the other blocks"
            " as schematics, from this commit's tree")


def crossing_config(folder):
    text = CONFIG.read_text()
    corners = []
    for name, process, vdd, temp, res, cap in CROSSINGS:
        corners.append(f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                       f'res = "{res}"\ncap = "{cap}"\nhbt = "typ"\n')
    path = folder / "chasp_crossings.toml"
    path.write_text(text + "".join(corners))
    return path


def run(config, bench, corner, folder):
    out = folder / corner / bench
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines()
             if line.startswith(f"{bench} {corner}") or line.startswith("row ")]
    if done.returncode != 0 or not lines:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        lines.append(f"run failed (exit {done.returncode}): " + " | ".join(tail))
    return corner, bench, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default="runs/crossings/record.md")
    args = parser.parse_args(argv)

    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = crossing_config(folder)
    benches = [bench for bench in args.benches.split(",") if bench]
    known = set(re.findall(r'^\[\[bench\]\]\s*\nname = "(\w+)"', CONFIG.read_text(), re.M))
    missing = [bench for bench in benches if bench not in known]
    if missing:
        parser.error(f"no such bench in {CONFIG.name}: {', '.join(missing)}")

    jobs = [(corner[0], bench) for corner in CROSSINGS for bench in benches]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: run(config, job[1], job[0], folder), jobs))

    failed = 0
    report = ["Crossing runs", "=============", "",
              f"Command: ``python3 bench/crossings.py {' '.join(shlex.quote(a) for a in (argv or sys.argv[1:]))}``",
              f"Run on {datetime.date.today().isoformat()} with {view()}.", "",
              "Corners beside the locked ones (process, supply, temperature, rppd, cap_cmim):", ""]
    for name, process, vdd, temp, res, cap in CROSSINGS:
        report.append(f"- {name}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}")
    report.append("")
    left = sorted(known - set(benches))
    if left:
        report.append(f"Benches not run at these corners: {', '.join(left)}.")
        report.append("")
    for corner, bench, lines in results:
        report.append(f"{corner} / {bench}")
        report.append("-" * len(report[-1]))
        report.append("")
        report.append("::")
        report.append("")
        for line in lines:
            report.append("   " + line)
            if "missed" in line or line.startswith("run failed"):
                failed += 1
        report.append("")
    report.append(f"Rows missed or runs failed: {failed}.")
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(report) + "\n")
    print(f"{len(results)} runs, {failed} rows missed or runs failed; record in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
