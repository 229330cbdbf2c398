import numpy as np


class MeasurementError(RuntimeError):
    pass


class MissingEdge(MeasurementError):
    """A readable waveform without the expected crossing: a runt, not a failed run."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written for the given vectors, in order."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no waveform file: {error}") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    width = 2 * len(names)
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled rows ({error})") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasurementError(f"{path}: expected {width} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]) or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time columns disagree or do not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, rising):
    above = values > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in steps:
        if (values[i + 1] > values[i]) != rising:
            continue
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        found.append(time[i] + fraction * (time[i + 1] - time[i]))
    return found


def first_crossing(time, values, level, rising, start, name="signal"):
    for t in crossings(time, values, level, rising):
        if t >= start:
            return t
    edge = "rising" if rising else "falling"
    raise MissingEdge(f"no {edge} crossing of {name} after {start * 1e12:.1f} ps")


def switch_timing(up_on, up_off, down_on, down_off):
    """Skew and on-time difference of the up and down switch gates, in the units given."""
    for value in (up_on, up_off, down_on, down_off):
        if value is None or not np.isfinite(value):
            raise MeasurementError("missing switch edge")
    if up_off <= up_on or down_off <= down_on:
        raise MeasurementError("switch turns off before it turns on")
    skew = max(abs(up_on - down_on), abs(up_off - down_off))
    on_difference = abs((up_off - up_on) - (down_off - down_on))
    return skew, on_difference


def first_crossing_before(time, values, level, rising, start, stop, name="signal"):
    found = first_crossing(time, values, level, rising, start, name)
    if found >= stop:
        edge = "rising" if rising else "falling"
        raise MissingEdge(f"no {edge} crossing of {name} before {stop * 1e12:.1f} ps")
    return found


# pfd outputs and switch gates: the edge that starts a pulse, then the edge that ends it
PULSE_EDGES = [("up_n", False), ("dn_n", False), ("gp_out", False), ("gp_dum", True),
               ("gn_out", True), ("gn_dum", False)]


def cycle_edges(time, waves, vdd, start, stop):
    """Mid-rail crossings of one cycle between start and stop, in s."""
    mid = vdd / 2
    edge = {}
    for name, rising in PULSE_EDGES:
        edge[name + "_on"] = first_crossing_before(time, waves[name], mid, rising, start, stop, name)
        edge[name + "_off"] = first_crossing_before(time, waves[name], mid, not rising,
                                                    edge[name + "_on"], stop, name)
    edge["rst"] = first_crossing_before(time, waves["rst"], mid, False, start, stop, "rst")
    return edge


def effective_on_time(edge, out, dum):
    """Mean of the on-times of a steering pair's two gates, where the current changes over."""
    return 0.5 * ((edge[out + "_off"] - edge[out + "_on"]) + (edge[dum + "_off"] - edge[dum + "_on"]))


def cycle_figures(time, waves, vdd, start, stop):
    """Timing, swing and source excursion of one cycle, in ps and mV."""
    edge = cycle_edges(time, waves, vdd, start, stop)
    overlap = min(edge["up_n_off"], edge["dn_n_off"]) - max(edge["up_n_on"], edge["dn_n_on"])
    last_gate = max(edge[name + "_off"] for name in ("gp_out", "gn_out", "gp_dum", "gn_dum"))
    delay = last_gate - edge["rst"]
    skew, on_difference = switch_timing(edge["gp_out_on"], edge["gp_out_off"],
                                        edge["gn_out_on"], edge["gn_out_off"])
    effective = (effective_on_time(edge, "gp_out", "gp_dum")
                 - effective_on_time(edge, "gn_out", "gn_dum"))

    # source excursion while the pairs change over, from the value at the start
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("fewer than two samples in the cycle")
    first = np.argmax(window)
    excursion = max(waves["srcp"][window].max() - waves["srcp"][first],
                    waves["srcn"][first] - waves["srcn"][window].min())

    # a switch gate short of its rail leaves the switch half on
    shortfall = max(
        waves["gp_out"][window].min(),
        vdd - waves["gp_dum"][window].max(),
        vdd - waves["gn_out"][window].max(),
        waves["gn_dum"][window].min(),
    )

    return {
        "delay_ps": delay * 1e12,
        "skew_ps": skew * 1e12,
        "on_difference_ps": on_difference * 1e12,
        "overlap_ps": overlap * 1e12,
        "excursion_mv": excursion * 1e3,
        "swing_shortfall_mv": max(0.0, shortfall) * 1e3,
        "effective_difference_ps": effective * 1e12,
    }


def step_ps(differences):
    """Worst step of the effective up-minus-down on-time, from {lag in ps: difference in ps}.

    The step at a lag is the difference's change from zero lag less the lag itself,
    so a pump whose on-time follows the error exactly reads zero.
    """
    if 0.0 not in differences:
        raise MeasurementError("no zero-lag cycle")
    lags = [lag for lag in differences if lag != 0.0]
    if not any(lag > 0 for lag in lags) or not any(lag < 0 for lag in lags):
        raise MeasurementError("steps need lags of both signs")
    values = list(differences.values())
    if not all(np.isfinite(values)):
        raise MeasurementError("non-finite on-time difference")
    zero = differences[0.0]
    return max(abs(differences[lag] - zero - lag) for lag in lags)


def supply_charge_pc(time, current, start, stop):
    """Charge drawn from a supply between start and stop, in pC.

    ngspice gives a source's branch current into its positive node, so a load draws
    negative current.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("fewer than two samples in the charge window")
    if time[window][0] - start > 0.01 * (stop - start) or stop - time[window][-1] > 0.01 * (stop - start):
        raise MeasurementError("charge window not covered by the waveform")
    return -float(np.trapezoid(current[window], time[window])) * 1e12


def runt_shortfall_mv(time, waves, vdd, start, stop):
    """Worst distance from its far rail of a pfd output or switch gate in one cycle, in mV."""
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("fewer than two samples in the cycle")
    worst = 0.0
    for name, rising in PULSE_EDGES:
        values = waves[name][window]
        worst = max(worst, vdd - values.max() if rising else values.min())
    return min(max(worst, 0.0), vdd) * 1e3


def windows(edges, period):
    return [(edge - period / 4, edge + 3 * period / 4) for edge in edges]


def typical_figures(time, waves, vdd, edges, lags, period, measured=1):
    """Figures of the measured zero-lag cycle, the worst step of the others and the supply charge."""
    if len(edges) != len(lags) or lags[measured] != 0.0:
        raise MeasurementError("the measured cycle must have zero lag")
    spans = windows(edges, period)
    result = cycle_figures(time, waves, vdd, *spans[measured])
    differences = {}
    for index in range(measured, len(lags)):
        lag_ps = round(lags[index] * 1e12, 6)
        if lag_ps in differences:
            continue
        differences[lag_ps] = cycle_figures(time, waves, vdd, *spans[index])["effective_difference_ps"]
    result["step_ps"] = step_ps(differences)
    result["charge_pc"] = supply_charge_pc(time, waves["idig"], *spans[measured])
    return result


def slow_figures(time, waves, vdd, edges, period, measured=1):
    return cycle_figures(time, waves, vdd, *windows(edges, period)[measured])
