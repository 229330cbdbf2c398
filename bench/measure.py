#!/usr/bin/env python3
"""Figures of the CHASP benches, computed from the sample lines that each deck echoes into its log."""

import os
import sys

FEMTO = 1e-15
PICO = 1e-12

HIGH_RANGE_A = 100e-6
LOW_RANGE_A = 25e-6
CHARGE_FLOOR_C = 0.3 * FEMTO
SETTLE_BAND = 0.02


class MeasureError(Exception):
    pass


def samples(text, tag, count):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != count + 1:
            raise MeasureError(f"line {number}: expected {count} values after '{tag}': {line!r}")
        try:
            rows.append(tuple(float(word) for word in words[1:]))
        except ValueError:
            raise MeasureError(f"line {number}: not a number: {line!r}") from None
    if not rows:
        raise MeasureError(f"no '{tag}' lines in the log")
    for row in rows:
        if any(value != value or abs(value) == float("inf") for value in row):
            raise MeasureError(f"'{tag}' line holds nan or inf: {row}")
    return rows


def by_error(points):
    table = {}
    for error, charge in points:
        key = round(error / PICO, 6)
        if key in table:
            raise MeasureError(f"phase error {key} ps appears twice")
        table[key] = charge
    return table


# charge against phase error

def charge_error_ratio(points):
    """points: (phase error s, charge per cycle C). Returns (worst ratio, Icp)."""
    table = by_error(points)
    for needed in (0.0, 400.0, -400.0):
        if needed not in table:
            raise MeasureError(f"no charge at {needed:g} ps")
    icp = (table[400.0] - table[-400.0]) / (800 * PICO)
    if icp <= 0:
        raise MeasureError(f"charge falls with phase error (Icp {icp:g} A)")
    worst = 0.0
    for error_ps, charge in table.items():
        if error_ps == 0.0:
            continue
        ideal = icp * error_ps * PICO
        bound = max(0.1 * abs(ideal), CHARGE_FLOOR_C)
        worst = max(worst, abs(charge - table[0.0] - ideal) / bound)
    return worst, icp


# static phase offset

def offset_ps(points):
    """Phase error at which the net charge per cycle crosses zero, as a magnitude in ps."""
    table = sorted(by_error(points).items())
    if len(table) < 2:
        raise MeasureError("the offset needs at least two phase errors")
    errors = [error for error, _ in table]
    charges = [charge for _, charge in table]
    if charges[-1] <= charges[0]:
        raise MeasureError("charge does not rise with phase error")
    for index in range(len(table) - 1):
        low, high = charges[index], charges[index + 1]
        if low == 0.0:
            return abs(errors[index])
        if low < 0.0 < high or high < 0.0 < low:
            fraction = -low / (high - low)
            return abs(errors[index] + fraction * (errors[index + 1] - errors[index]))
    if charges[-1] == 0.0:
        return abs(errors[-1])

    # no bracket: extrapolate along the outer pair
    slope = (charges[-1] - charges[0]) / (errors[-1] - errors[0])
    return abs(errors[0] - charges[0] / slope)


# up and down currents against output voltage

def currents(rows):
    """rows: (range 1 or 0, direction +1 up or -1 down, vout V, current out of OUT A)."""
    table = {}
    for span, direction, vout, current in rows:
        key = (int(span), int(direction), round(vout, 4))
        if key in table:
            raise MeasureError(f"current sample {key} appears twice")
        table[key] = current
    figures = {}
    for span, name, nominal in ((1, "high", HIGH_RANGE_A), (0, "low", LOW_RANGE_A)):
        outputs = sorted({vout for s, _, vout in table if s == span})
        if not outputs:
            raise MeasureError(f"no samples in the {name} range")
        worst = 0.0
        for vout in outputs:
            try:
                up = table[(span, 1, vout)]
                down = -table[(span, -1, vout)]
            except KeyError:
                raise MeasureError(f"{name} range at {vout} V lacks an up or a down sample") from None
            mean = (up + down) / 2
            if mean <= 0:
                raise MeasureError(f"{name} range at {vout} V: pump current of the wrong sign")
            worst = max(worst, abs(up - down) / mean * 100)
        if 0.55 not in outputs:
            raise MeasureError(f"{name} range has no sample at 0.55 V")
        up = table[(span, 1, 0.55)]
        down = -table[(span, -1, 0.55)]
        figures[f"mismatch_{name}_pct"] = worst
        figures[f"range_{name}_error_pct"] = max(abs(up - nominal), abs(down - nominal)) / nominal * 100
    return figures


# settling after a RANGE edge

def settle_time(cycles, edge):
    """cycles: (REF edge time s, charge C) after a RANGE edge at time edge. Returns seconds."""
    cycles = sorted(cycle for cycle in cycles if cycle[0] > edge)
    if len(cycles) < 4:
        raise MeasureError("fewer than four cycles after the RANGE edge")
    final = cycles[-1][1]
    if final == 0.0:
        raise MeasureError("final charge per cycle is zero")
    last_out = -1
    for index, (_, charge) in enumerate(cycles):
        if abs(charge - final) > SETTLE_BAND * abs(final):
            last_out = index
    if last_out >= len(cycles) - 2:
        raise MeasureError("charge per cycle still moving at the end of the window")
    return cycles[last_out + 1][0] - edge


# whole circuit into the loop filter

def function_error_pct(blocks):
    """blocks: (cycles, phase error s, charge C). Worst error against 100 uA times the summed error."""
    worst = 0.0
    for cycles, error, charge in blocks:
        nominal = HIGH_RANGE_A * cycles * error
        if nominal == 0.0:
            raise MeasureError("a block with no phase error can't be judged")
        worst = max(worst, abs(charge - nominal) / abs(nominal) * 100)
    return worst


# reset overlap

def overlap_ps(edges):
    """edges: one (up_n falls, dn_n falls, up_n rises, dn_n rises) in s. Both outputs low in between."""
    if len(edges) != 1:
        raise MeasureError(f"expected one set of edges, found {len(edges)}")
    up_fall, down_fall, up_rise, down_rise = edges[0]
    if up_rise <= up_fall or down_rise <= down_fall:
        raise MeasureError("an output rises before it falls")
    return (min(up_rise, down_rise) - max(up_fall, down_fall)) / PICO


def figures(bench, text):
    if bench == "currents":
        return currents(samples(text, "current", 4))
    if bench == "charge":
        rows = samples(text, "charge", 3)
        result = {}
        for span, name in ((1, "high"), (0, "low")):
            points = [(error, charge) for s, error, charge in rows if int(s) == span]
            ratio, icp = charge_error_ratio(points)
            result[f"error_ratio_{name}"] = ratio
            result[f"icp_{name}_ua"] = icp * 1e6
        return result
    if bench == "offset":
        return {"spo_ps": offset_ps(samples(text, "charge", 2))}
    if bench == "settle":
        worst = 0.0
        edges = samples(text, "edge", 2)
        rows = samples(text, "cycle", 3)
        for case, edge in edges:
            cycles = [(time, charge) for c, time, charge in rows if c == case]
            later = [edge_time for c, edge_time in edges if c == case and edge_time > edge]
            if later:
                cycles = [cycle for cycle in cycles if cycle[0] < min(later)]
            worst = max(worst, settle_time(cycles, edge))
        return {"time_ns": worst * 1e9}
    if bench == "function":
        return {"charge_error_pct": function_error_pct(samples(text, "block", 3))}
    if bench == "reset":
        return {"width_ps": overlap_ps(samples(text, "edges", 4))}
    raise MeasureError(f"unknown bench {bench!r}")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: measure.py BENCH [LOG]", file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure.py: no LOG given and SIGNOFF_DIR not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        result = figures(bench, text)
    except (OSError, MeasureError) as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
