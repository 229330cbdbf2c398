#!/usr/bin/env python3
"""Figures of the CHASP benches, computed from the sample lines that each deck echoes into its log."""

import os
import sys

import settling

FEMTO = 1e-15
PICO = 1e-12

HIGH_RANGE_A = 100e-6
LOW_RANGE_A = 25e-6
CHARGE_FLOOR_C = 0.3 * FEMTO
SETTLE_BAND = 0.02
SWITCH_SUM_TOLERANCE_C = 0.1 * FEMTO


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

def dc_current(rows):
    """rows: (held 1 up or 0 down, current out of OUT A). Mean of the up and down magnitudes."""
    table = {}
    for hold, current in rows:
        key = int(hold)
        if key in table:
            raise MeasureError(f"dc current {'up' if key else 'down'} appears twice")
        table[key] = current
    if set(table) != {0, 1}:
        raise MeasureError("the dc current needs one up and one down sample")
    up, down = table[1], -table[0]
    if up <= 0 or down <= 0:
        raise MeasureError(f"dc current of the wrong sign (up {up:g} A, down {down:g} A)")
    return (up + down) / 2


def charge_error_ratio(points, icp):
    """points: (phase error s, charge per cycle C); icp: the pump's dc current (A). Worst ratio."""
    if not icp > 0:
        raise MeasureError(f"Icp must be positive, got {icp:g} A")
    table = by_error(points)
    for needed in (0.0, 10.0, -10.0, 400.0, -400.0):
        if needed not in table:
            raise MeasureError(f"no charge at {needed:g} ps")
    worst = 0.0
    for error_ps, charge in table.items():
        if error_ps == 0.0:
            continue
        ideal = icp * error_ps * PICO
        bound = max(0.1 * abs(ideal), CHARGE_FLOOR_C)
        worst = max(worst, abs(charge - table[0.0] - ideal) / bound)
    return worst


def on_time_step_ps(rows):
    """rows: (phase error s, up on-time s, down on-time s). Worst step of the effective on-time
    difference near zero error: (up - down)(e) - (up - down)(0) - e, over 10 and 20 ps of either sign."""
    table = {}
    for error, up_on, down_on in rows:
        key = round(error / PICO, 6)
        if key in table:
            raise MeasureError(f"on-times at {key} ps appear twice")
        if up_on <= 0 or down_on <= 0:
            raise MeasureError(f"on-time not positive at {key} ps")
        table[key] = (up_on - down_on) / PICO
    worst = 0.0
    for error_ps in (0.0, 10.0, -10.0, 20.0, -20.0):
        if error_ps not in table:
            raise MeasureError(f"no on-times at {error_ps:g} ps")
    for error_ps in (10.0, -10.0, 20.0, -20.0):
        step = table[error_ps] - table[0.0] - error_ps
        if abs(step) > abs(worst):
            worst = step
    return worst


def switch_charges_agree(points, switches):
    """points: (phase error s, net charge C); switches: (phase error s, charge in through the up
    switch C, charge out through the down switch C). Each point needs its switch line, and the two
    switch charges must net to the charge sensed at OUT."""
    net = by_error(points)
    split = {}
    for error, q_up, q_down in switches:
        key = round(error / PICO, 6)
        if key in split:
            raise MeasureError(f"switch charges at {key} ps appear twice")
        split[key] = q_up - q_down
    for key, charge in net.items():
        if key not in split:
            raise MeasureError(f"no switch charges at {key:g} ps")
        if abs(split[key] - charge) > max(0.02 * abs(charge), SWITCH_SUM_TOLERANCE_C):
            raise MeasureError(f"switch charges at {key:g} ps net to {split[key] / FEMTO:.3g} fC, "
                               f"OUT takes {charge / FEMTO:.3g} fC")


# static phase offset

OFFSET_RESOLUTION_PS = 1.0


def offset_ps(points):
    """Phase error at which the net charge per cycle crosses zero, as a magnitude in ps."""
    return abs(offset_lag_ps(points))


def offset_lag_ps(points):
    """Signed phase error (FB behind REF positive) at which the net charge per cycle crosses zero.

    The deck narrows the bracket to 1 ps, so the middle of the narrowest bracket lies
    within 0.5 ps of the crossing."""
    table = sorted(by_error(points).items())
    if len(table) < 2:
        raise MeasureError("the offset needs at least two phase errors")
    if table[-1][1] <= table[0][1]:
        raise MeasureError("charge does not rise with phase error")
    best = None
    for (low, q_low), (high, q_high) in zip(table, table[1:]):
        if q_low == 0.0:
            return low
        if (q_low < 0.0 < q_high) or (q_high < 0.0 < q_low):
            if best is None or high - low < best[1] - best[0]:
                best = (low, high)
    if table[-1][1] == 0.0:
        return table[-1][0]
    if best is None:
        raise MeasureError("no phase error brackets the zero of the net charge")
    low, high = best
    if high - low > OFFSET_RESOLUTION_PS + 1e-6:
        raise MeasureError(f"the narrowest bracket is {high - low:.3g} ps wide, above {OFFSET_RESOLUTION_PS:g} ps")
    return (low + high) / 2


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

FINAL_FROM_S = 40e-9
FINAL_TO_S = 56e-9
FINAL_CYCLES = 5


def settle_time(cycles, edge):
    """cycles: (REF edge time s, charge C) after a RANGE edge at time edge (the pin in the settle bench,
    the legs' input in settle_states). The settled charge is the mean of the cycles from FINAL_FROM_S to
    FINAL_TO_S after the edge, which must lie within half the band of it. Returns the seconds from the
    edge to the first cycle after which every cycle stays within SETTLE_BAND of the settled charge."""
    cycles = sorted(cycle for cycle in cycles if cycle[0] > edge)
    final_cycles = [charge for time, charge in cycles if FINAL_FROM_S <= time - edge <= FINAL_TO_S]
    if len(final_cycles) < FINAL_CYCLES:
        raise MeasureError(f"fewer than {FINAL_CYCLES} cycles from {FINAL_FROM_S * 1e9:g} to "
                           f"{FINAL_TO_S * 1e9:g} ns after the RANGE edge at {edge * 1e9:g} ns")
    final = sum(final_cycles) / len(final_cycles)
    if final == 0.0:
        raise MeasureError("settled charge per cycle is zero")
    if any(abs(charge - final) > SETTLE_BAND / 2 * abs(final) for charge in final_cycles):
        raise MeasureError("charge per cycle still moving in the window of its settled value")
    last_out = -1
    for index, (time, charge) in enumerate(cycles):
        if time - edge > FINAL_TO_S:
            break
        if abs(charge - final) > SETTLE_BAND * abs(final):
            last_out = index
    return cycles[last_out + 1][0] - edge


def settle_figures(edges, cycles):
    """edges: RANGE pin times, up first; cycles: (REF edge time, charge). Each cycle belongs to the
    latest pin edge before it. Returns the worst and each direction's settling time in ns."""
    if len(edges) != 2 or edges[1] <= edges[0]:
        raise MeasureError("expected two RANGE edges, up and then down")
    up = settle_time([cycle for cycle in cycles if cycle[0] < edges[1]], edges[0])
    down = settle_time(cycles, edges[1])
    return {"time_ns": max(up, down) * 1e9, "time_to_high_ns": up * 1e9, "time_to_low_ns": down * 1e9}


# mean pump current at large phase and frequency errors

PERIOD_S = 2e-9


def two_sides(rows, centre, kind):
    """rows: (error, current); one error below centre and one above. Returns {False: below, True: above}."""
    table = {}
    for error, current in rows:
        if error == centre:
            raise MeasureError(f"{kind} case {error:g} has no error")
        side = error > centre
        if side in table:
            raise MeasureError(f"two {kind} cases on the same side of {centre:g}")
        table[side] = (error, current)
    if len(table) != 2:
        raise MeasureError(f"the {kind} cases need an error on each side of {centre:g}")
    return table


def acquisition(phases, frequencies):
    """phases: (FB lag s, mean current into OUT A); frequencies: (FB over REF frequency, mean current A).

    Each current is divided by its due value: the high-range current times the lag over the period for a
    phase error, and half the high-range current against the sign of a frequency error, since an ideal
    tri-state PFD gives that mean over a whole slip. Returns the currents in uA and the worst ratio of each."""
    figures = {}
    phase = two_sides(phases, 0.0, "phase")
    frequency = two_sides(frequencies, 1.0, "frequency")
    if phase[False][0] < -PERIOD_S or phase[True][0] > PERIOD_S or frequency[False][0] <= 0.0:
        raise MeasureError("a phase error beyond a period or a frequency ratio not above zero")
    ratios = []
    for side, name in ((False, "lead"), (True, "lag")):
        lag, current = phase[side]
        figures[f"phase_{name}_ua"] = current * 1e6
        ratios.append(current / (HIGH_RANGE_A * lag / PERIOD_S))
    figures["phase_ratio"] = min(ratios)
    ratios = []
    for side, name, sign in ((False, "slow", 1.0), (True, "fast", -1.0)):
        current = frequency[side][1]
        figures[f"frequency_{name}_ua"] = current * 1e6
        ratios.append(current / (sign * HIGH_RANGE_A / 2))
    figures["frequency_ratio"] = min(ratios)
    return figures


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


def enable_hold(rows):
    """rows: one (EN rises, enable at the legs, end of the hold, first phase step, OUT at EN rising,
    highest and lowest OUT over the hold), times in s and levels in V. Returns the hold from the
    enable at the legs in ns and the largest excursion of OUT from its value at EN rising in mV."""
    if len(rows) != 1:
        raise MeasureError(f"expected one hold line, found {len(rows)}")
    en, legs, hold_end, steps, start, highest, lowest = rows[0]
    if not en < legs < hold_end:
        raise MeasureError("EN, the enable at the legs and the end of the hold are out of order")
    if steps <= hold_end:
        raise MeasureError("the phase steps begin before the hold ends")
    if not lowest <= start <= highest:
        raise MeasureError("OUT at EN rising lies outside its own range over the hold")
    return (hold_end - legs) * 1e9, max(highest - start, start - lowest) * 1e3


def enable_settle_ns(text):
    """Settling of the legs and of DUM from the enable at the legs, read from the deck's cycle lines."""
    try:
        cases = settling.parse(text)
        if "enable" not in cases:
            raise settling.SettlingError("no 'enable' case in the log")
        start, nominal, cycles = cases["enable"]
        return settling.settle_time(start, nominal, cycles, settling.ENABLE_DUM_V) * 1e9
    except settling.SettlingError as error:
        raise MeasureError(f"enable settling: {error}") from None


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
        currents_dc = samples(text, "dc", 3)
        on_times = samples(text, "ontime", 4)
        switches = samples(text, "switch", 4)
        result = {}
        for span, name in ((1, "high"), (0, "low")):
            icp = dc_current([(hold, current) for s, hold, current in currents_dc if int(s) == span])
            points = [(error, charge) for s, error, charge in rows if int(s) == span]
            switch_charges_agree(points, [(error, q_up, q_down) for s, error, q_up, q_down in switches
                                          if int(s) == span])
            result[f"error_ratio_{name}"] = charge_error_ratio(points, icp)
            result[f"icp_{name}_ua"] = icp * 1e6
            result[f"on_step_{name}_ps"] = on_time_step_ps(
                [(error, up_on, down_on) for s, error, up_on, down_on in on_times if int(s) == span])
        return result
    if bench == "offset":
        lag = offset_lag_ps(samples(text, "charge", 2))
        return {"spo_ps": abs(lag), "lag_at_zero_ps": lag}
    if bench == "settle":
        return settle_figures([edge for (edge,) in samples(text, "edge", 1)], samples(text, "cycle", 2))
    if bench == "function":
        hold_ns, excursion_mv = enable_hold(samples(text, "hold", 7))
        return {"charge_error_pct": function_error_pct(samples(text, "block", 3)),
                "enable_settle_ns": enable_settle_ns(text),
                "hold_ns": hold_ns,
                "out_excursion_mv": excursion_mv}
    if bench == "reset":
        return {"width_ps": overlap_ps(samples(text, "edges", 4))}
    if bench == "acquire":
        return acquisition(samples(text, "phase", 2), samples(text, "frequency", 2))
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
