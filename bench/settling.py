#!/usr/bin/env python3
"""Settling of the leg currents and of DUM against OUT, from the cycle lines of the startup and function decks."""

import os
import sys

CURRENT_BAND = 0.02
NOMINAL_BAND = 0.10
STARTUP_DUM_V = 5e-3
ENABLE_DUM_V = 1e-3
STABLE_CYCLES = 20

BANDS = {"startup": ("time_ns", STARTUP_DUM_V), "enable": ("enable_settle_ns", ENABLE_DUM_V)}


class SettlingError(Exception):
    pass


def numbers(words, number, line):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise SettlingError(f"line {number}: not a number: {line!r}") from None
    if any(value != value or abs(value) == float("inf") for value in values):
        raise SettlingError(f"line {number}: nan or inf: {line!r}")
    return values


def parse(text):
    """Reads 'case NAME START_S NOMINAL_A' and 'cycle NAME FROM_S TO_S Q_UP_C Q_DOWN_C DUM_MINUS_OUT_V' lines,
    the charges passed by each leg through the pump over one REF cycle and DUM - OUT averaged over it.
    Returns {case: (start, nominal, [cycle rows])}."""
    cases = {}
    cycles = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("case", "cycle"):
            continue
        if words[0] == "case":
            if len(words) != 4:
                raise SettlingError(f"line {number}: expected 'case NAME START NOMINAL': {line!r}")
            if words[1] in cases:
                raise SettlingError(f"line {number}: case {words[1]} appears twice")
            start, nominal = numbers(words[2:], number, line)
            if nominal <= 0:
                raise SettlingError(f"line {number}: nominal current must be positive")
            cases[words[1]] = (start, nominal, [])
        else:
            if len(words) != 7:
                raise SettlingError(f"line {number}: expected 6 values after 'cycle': {line!r}")
            cycles.append((words[1], numbers(words[2:], number, line)))
    if not cases:
        raise SettlingError("no 'case' lines in the log")
    for name, values in cycles:
        if name not in cases:
            raise SettlingError(f"cycle of unknown case {name}")
        cases[name][2].append(tuple(values))
    return cases


def settle_time(start, nominal, cycles, dum_band):
    """Seconds from start until both legs stay within CURRENT_BAND of their last cycle and
    |DUM - OUT| within dum_band."""
    cycles = sorted(cycle for cycle in cycles if cycle[1] > start)
    if len(cycles) < STABLE_CYCLES + 1:
        raise SettlingError(f"fewer than {STABLE_CYCLES + 1} cycles after {start:g} s")
    widths = {round((to - frm) * 1e15) for frm, to, *_ in cycles}
    if len(widths) != 1 or min(widths) <= 0:
        raise SettlingError("cycles of unequal or empty width")
    width = cycles[0][1] - cycles[0][0]
    up = [q_up / width for _, _, q_up, _, _ in cycles]
    down = [q_down / width for _, _, _, q_down, _ in cycles]
    final_up, final_down = up[-1], down[-1]
    for name, final in (("up", final_up), ("down", final_down)):
        if final <= 0:
            raise SettlingError(f"{name} leg current is not positive at the end ({final:g} A)")
        if abs(final - nominal) > NOMINAL_BAND * nominal:
            raise SettlingError(f"{name} leg ends at {final:g} A, over {NOMINAL_BAND:.0%} from {nominal:g} A")

    def currents_inside(index, share):
        return (abs(up[index] - final_up) <= share * CURRENT_BAND * final_up
                and abs(down[index] - final_down) <= share * CURRENT_BAND * final_down)

    def inside(index):
        return currents_inside(index, 1.0) and abs(cycles[index][4]) <= dum_band

    # the last cycle stands for the final current only if the tail is flat to half the band
    tail = range(len(cycles) - STABLE_CYCLES, len(cycles))
    if not all(currents_inside(index, 0.5) and inside(index) for index in tail):
        raise SettlingError(f"still moving within the last {STABLE_CYCLES} cycles")
    last_out = max((index for index in range(len(cycles)) if not inside(index)), default=-1)
    if last_out < 0:
        return max(0.0, cycles[0][0] - start)
    return cycles[last_out][1] - start


def worst_settle(cases, dum_band):
    return max(settle_time(start, nominal, cycles, dum_band) for start, nominal, cycles in cases.values())


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BANDS:
        print(f"usage: settling.py {{{','.join(BANDS)}}} [LOG]", file=sys.stderr)
        return 2
    figure, dum_band = BANDS[argv[1]]
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("settling.py: no LOG given and SIGNOFF_DIR not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        value = worst_settle(parse(text), dum_band)
    except (OSError, SettlingError) as error:
        print(f"settling.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {value * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
