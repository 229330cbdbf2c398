"""Parameters of the real-number model from transistor runs, and the model's charge against the transistors'."""

import math

import numpy as np

PICO = 1e-12
FEMTO = 1e-15
FULL_SCALE_ERROR_S = 400 * PICO


class ModelError(Exception):
    pass


# simulator output

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
    Returns {name: array}, 'time' first."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    except ValueError as error:
        raise ModelError(f"{path}: not a table of numbers ({error})") from None
    if not header or header[0] != "time":
        raise ModelError(f"{path}: the first column is not time")
    if rows.size == 0:
        raise ModelError(f"{path}: no rows")
    if rows.shape[1] != len(header):
        raise ModelError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: nan or inf in the data")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise ModelError(f"{path}: time runs backwards")
    return columns


def tagged_rows(text, tag, count):
    """The values of each line 'TAG v1 .. vCOUNT' in a log, as tuples of floats."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != count + 1:
            raise ModelError(f"line {number}: expected {count} values after '{tag}': {line!r}")
        try:
            values = tuple(float(word) for word in words[1:])
        except ValueError:
            raise ModelError(f"line {number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"line {number}: nan or inf: {line!r}")
        rows.append(values)
    if not rows:
        raise ModelError(f"no '{tag}' lines")
    return rows


# waveforms

def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop] at which values pass level upwards (rising) or downwards,
    by linear interpolation."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise ModelError(f"no samples between {start:.4g} and {stop:.4g} s")
    above = values[inside] - level
    for first, second in zip(inside[:-1], inside[1:]):
        low, high = values[first] - level, values[second] - level
        if (rising and low < 0 <= high) or (not rising and low > 0 >= high):
            share = low / (low - high)
            return time[first] + share * (time[second] - time[first])
    direction = "rising" if rising else "falling"
    raise ModelError(f"no {direction} crossing of {level:.4g} between {start:.4g} and {stop:.4g} s "
                     f"(from {above.min() + level:.4g} to {above.max() + level:.4g})")


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ModelError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


# parameters

def current_table(time, current, steps):
    """steps: (vout V, held side 'up' or 'dn', window start s, window stop s). Returns
    ([vout], [up A], [down A]) on the sorted common grid, both magnitudes."""
    table = {"up": {}, "dn": {}}
    for vout, side, start, stop in steps:
        key = round(vout, 6)
        if key in table[side]:
            raise ModelError(f"{side} current at {vout} V measured twice")
        table[side][key] = mean(time, current, start, stop)
    grid = sorted(table["up"])
    if grid != sorted(table["dn"]):
        raise ModelError("the up and down currents are not on the same output voltages")
    if len(grid) < 2:
        raise ModelError("the current table needs at least two output voltages")
    up = [table["up"][vout] for vout in grid]
    down = [-table["dn"][vout] for vout in grid]
    if min(up) <= 0 or min(down) <= 0:
        raise ModelError("a held current flows the wrong way")
    return grid, up, down


def even_grid(grid):
    """First point and step of an evenly spaced grid."""
    steps = np.diff(grid)
    if np.any(np.abs(steps - steps[0]) > 1e-9) or steps[0] <= 0:
        raise ModelError(f"output voltages {grid} are not evenly spaced")
    return grid[0], float(steps[0])


def interpolate(grid, values, vout):
    if not grid[0] <= vout <= grid[-1]:
        raise ModelError(f"{vout} V lies outside the table ({grid[0]} to {grid[-1]} V)")
    return float(np.interp(vout, grid, values))


def pulse_timing(waves, ref_edge, fb_edge, half):
    """Edges of one cycle at zero error. waves holds time, ref, fb, up_n, dn_n, gp_out, gp_dum,
    gn_out and gn_dum. The search runs from half a nanosecond before the earlier edge to 1.5 ns
    after it. A steering pair conducts to OUT while its out gate is past its dummy gate:
    gp_out below gp_dum, gn_out above gn_dum. Returns seconds: the pfd's set delays from each pin,
    the overlap of the pfd outputs (the reset width), and each pair's turn-on after its pfd output
    falls and turn-off after the first pfd output rises."""
    time = waves["time"]
    start = min(ref_edge, fb_edge) - 0.5e-9
    stop = start + 2e-9

    ref_at = crossing(time, waves["ref"], half, True, start, stop)
    fb_at = crossing(time, waves["fb"], half, True, start, stop)
    up_set = crossing(time, waves["up_n"], half, False, ref_at, stop)
    dn_set = crossing(time, waves["dn_n"], half, False, fb_at, stop)
    up_clear = crossing(time, waves["up_n"], half, True, up_set, stop)
    dn_clear = crossing(time, waves["dn_n"], half, True, dn_set, stop)
    cleared = min(up_clear, dn_clear)
    overlap = cleared - max(up_set, dn_set)
    if overlap <= 0:
        raise ModelError("the pfd outputs do not overlap")

    up_pair = waves["gp_dum"] - waves["gp_out"]
    dn_pair = waves["gn_out"] - waves["gn_dum"]
    up_on = crossing(time, up_pair, 0.0, True, up_set, stop)
    up_off = crossing(time, up_pair, 0.0, False, up_on, stop)
    dn_on = crossing(time, dn_pair, 0.0, True, dn_set, stop)
    dn_off = crossing(time, dn_pair, 0.0, False, dn_on, stop)
    return {
        "up_delay": up_set - ref_at,
        "dn_delay": dn_set - fb_at,
        "reset": overlap,
        "up_on": up_on - up_set,
        "up_off": up_off - cleared,
        "dn_on": dn_on - dn_set,
        "dn_off": dn_off - cleared,
    }


def edge_charges(time, current, up_pair, dn_pair, edges, up_a, dn_a):
    """Charge into OUT at each switch edge of a held run, beyond a step of the held current at the
    steering pair's crossing. up_pair and dn_pair are positive while their pair conducts to OUT.
    edges holds the source edge times: up_on (REF sets up from idle), dn_on (FB sets down from
    idle), dn_pulse (FB while up is held: up ends and down makes a short pulse) and up_pulse (REF
    while down is held). Each window runs from half a nanosecond before its edge for 2 ns.
    The turn-off edges only show up as their sum, once in each ending, so each switch gets half of
    the mean of the two."""
    def window(name):
        if name not in edges:
            raise ModelError(f"no {name} edge in the held run")
        return edges[name] - 0.3e-9, edges[name] + 1e-9

    def conducting(pair, start, stop):
        turn_on = crossing(time, pair, 0.0, True, start, stop)
        return turn_on, crossing(time, pair, 0.0, False, turn_on, stop)

    start, stop = window("up_on")
    up_on = integral(time, current, start, stop) - up_a * (stop - crossing(time, up_pair, 0.0, True, start, stop))
    start, stop = window("dn_on")
    dn_on = integral(time, current, start, stop) + dn_a * (stop - crossing(time, dn_pair, 0.0, True, start, stop))

    start, stop = window("dn_pulse")
    up_end = crossing(time, up_pair, 0.0, False, start, stop)
    dn_start, dn_end = conducting(dn_pair, start, stop)
    after_up = (integral(time, current, start, stop) - up_a * (up_end - start)
                + dn_a * (dn_end - dn_start) - dn_on)

    start, stop = window("up_pulse")
    dn_end = crossing(time, dn_pair, 0.0, False, start, stop)
    up_start, up_end = conducting(up_pair, start, stop)
    after_dn = (integral(time, current, start, stop) + dn_a * (dn_end - start)
                - up_a * (up_end - up_start) - up_on)

    both_off = (after_up + after_dn) / 2
    return {"up_on": up_on, "dn_on": dn_on, "up_off": both_off / 2, "dn_off": both_off / 2}


def capacitance_f(frequency, current, voltage_real, voltage_imag):
    """Capacitance of a node driven by an ac current, from the imaginary part of its admittance."""
    voltage = complex(voltage_real, voltage_imag)
    if frequency <= 0 or voltage == 0:
        raise ModelError("an ac probe needs a frequency and a response")
    admittance = current / voltage
    if admittance.imag <= 0:
        raise ModelError(f"the node is not capacitive at {frequency:g} Hz")
    return admittance.imag / (2 * math.pi * frequency)


def filter_values(low, middle):
    """R, C1 and C2 of the loop filter, C2 in shunt and R in series with C1, from its impedance at a
    low and a middle frequency: (frequency Hz, real ohm, imaginary ohm) each. At the low frequency
    the two capacitors add. At the middle one, C2 is found so that the rest of the admittance is
    R in series with the remainder of the total."""
    f_low, *z_low = low
    f_mid, *z_mid = middle
    if not 0 < 100 * f_low <= f_mid:
        raise ModelError("the low frequency must lie at least a hundred times below the middle one")
    total = -1 / (2 * math.pi * f_low * complex(*z_low).imag)
    if total <= 0:
        raise ModelError("the filter is not capacitive at the low frequency")
    omega = 2 * math.pi * f_mid
    admittance = 1 / complex(*z_mid)

    def residual(c2):
        series = 1 / (admittance - 1j * omega * c2)
        return -1 / (omega * series.imag) - (total - c2)

    # Below the capacitance that takes up the whole imaginary part of the admittance, the series
    # capacitance found grows without bound as C2 grows, so the one root lies there.
    ceiling = min(admittance.imag / omega, total)
    low_c2, high_c2 = 0.0, ceiling * (1 - 1e-9)
    if ceiling <= 0 or residual(low_c2) * residual(high_c2) > 0:
        raise ModelError("no shunt capacitance fits the filter's impedance")
    for _ in range(200):
        middle_c2 = (low_c2 + high_c2) / 2
        if residual(low_c2) * residual(middle_c2) <= 0:
            high_c2 = middle_c2
        else:
            low_c2 = middle_c2
    c2 = (low_c2 + high_c2) / 2
    resistance = (1 / (admittance - 1j * omega * c2)).real
    if resistance <= 0:
        raise ModelError("the filter's series resistance comes out negative")
    return resistance, total - c2, c2


# loop records

def phase_errors(ref_edges, fb_edges, period):
    """(REF edge time, FB edge time less REF edge time) for each REF edge, paired with the FB edge
    nearest to it. Positive errors have FB lagging. A REF edge with no FB edge within half a
    period is an error."""
    fb_edges = np.asarray(sorted(fb_edges))
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise ModelError("the record has no REF or no FB edges")
    errors = []
    for ref_at in ref_edges:
        place = np.searchsorted(fb_edges, ref_at)
        near = [fb_edges[index] for index in (place - 1, place) if 0 <= index < len(fb_edges)]
        fb_at = min(near, key=lambda time: abs(time - ref_at))
        if abs(fb_at - ref_at) > period / 2:
            raise ModelError(f"no FB edge within half a period of the REF edge at {ref_at:.6g} s")
        errors.append((ref_at, fb_at - ref_at))
    return errors


def settle_time(times, values, band, start):
    """Time from start until values stay within band of their final value, the mean of the last
    tenth of the record. A record that ends outside the band, or has fewer than 20 samples after
    start, is an error."""
    times, values = np.asarray(times), np.asarray(values)
    after = times >= start
    if after.sum() < 20:
        raise ModelError("fewer than 20 samples after the step")
    tail = values[after][-max(2, after.sum() // 10):]
    final = float(np.mean(tail))
    outside = np.nonzero(after & (np.abs(values - final) > band))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last >= len(times) - len(tail):
        raise ModelError(f"still outside +-{band:g} of {final:.6g} in the last tenth of the record")
    return float(times[last + 1] - start), final


def fundamental(times, values, frequency):
    """Amplitude of the component at frequency, from samples evenly spaced over a whole number
    of its periods."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) < 8:
        raise ModelError("too few samples for a Fourier component")
    step = np.diff(times)
    if np.any(np.abs(step - step[0]) > 1e-3 * step[0]):
        raise ModelError("the samples are not evenly spaced")
    span = step[0] * len(times)
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ModelError(f"the samples cover {periods:.4g} periods, not a whole number")
    phase = np.exp(-2j * np.pi * frequency * times)
    return float(2 * abs(np.sum(values * phase)) / len(values))


def spur_dbc(amplitude_v, gain_hz_per_v, frequency):
    """Level of each sideband of a VCO frequency-modulated by a sine of amplitude_v at frequency,
    against the carrier, for a small modulation index."""
    if not amplitude_v > 0 or not gain_hz_per_v > 0 or not frequency > 0:
        raise ModelError("the spur needs a positive ripple, VCO gain and frequency")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * frequency))


# comparison

def by_point(rows):
    """rows: (range 1 or 0, phase error s, charge C). Returns {(range, error ps): charge}."""
    table = {}
    for span, error, charge in rows:
        key = (int(span), round(error / PICO, 6))
        if key in table:
            raise ModelError(f"range {key[0]} at {key[1]:g} ps appears twice")
        table[key] = charge
    return table


def charge_error_pct_fs(transistor, model, icp):
    """Worst |model - transistor| of the absolute charge per cycle, as a percentage of that range's
    full scale, icp[range] times 400 ps. Every transistor point needs its model point and the
    reverse. Returns (worst %, range, error ps)."""
    transistor, model = by_point(transistor), by_point(model)
    if set(transistor) != set(model):
        only = sorted(set(transistor) ^ set(model))
        raise ModelError(f"the model and the transistors differ in their points: {only}")
    worst = None
    for key in sorted(transistor):
        span = key[0]
        if span not in icp or not icp[span] > 0:
            raise ModelError(f"no positive Icp for range {span}")
        pct = abs(model[key] - transistor[key]) / (icp[span] * FULL_SCALE_ERROR_S) * 100
        if worst is None or pct > worst[0]:
            worst = (pct, span, key[1])
    return worst
