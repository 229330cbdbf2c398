import numpy as np


class MeasurementError(RuntimeError):
    pass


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
    raise MeasurementError(f"no {edge} crossing of {name} after {start * 1e12:.1f} ps")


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


def figures(time, waves, vdd, start):
    """Timing figures of one zero-error cycle whose input edges follow start, in ps and mV."""
    mid = vdd / 2
    edge = {}
    for name, rising in [("up_n", False), ("dn_n", False), ("rst", False),
                         ("gp_out", False), ("gn_out", True),
                         ("gp_dum", True), ("gn_dum", False)]:
        edge[name + "_a"] = first_crossing(time, waves[name], mid, rising, start, name)
    for name, rising in [("up_n", True), ("dn_n", True), ("gp_out", True),
                         ("gn_out", False), ("gp_dum", False), ("gn_dum", True)]:
        after = edge[name + "_a"]
        edge[name + "_b"] = first_crossing(time, waves[name], mid, rising, after, name)

    overlap = min(edge["up_n_b"], edge["dn_n_b"]) - max(edge["up_n_a"], edge["dn_n_a"])
    last_gate = max(edge[name + "_b"] for name in ("gp_out", "gn_out", "gp_dum", "gn_dum"))
    delay = last_gate - edge["rst_a"]
    skew, on_difference = switch_timing(edge["gp_out_a"], edge["gp_out_b"],
                                        edge["gn_out_a"], edge["gn_out_b"])

    # source excursion while the pairs change over, from the value just before
    window = time >= start
    if not np.any(window):
        raise MeasurementError("no samples after start")
    first = np.argmax(window)
    srcp = waves["srcp"][window]
    srcn = waves["srcn"][window]
    excursion = max(srcp.max() - waves["srcp"][first], waves["srcn"][first] - srcn.min())

    # a runt at the pfd outputs or a switch gate leaves a switch half on
    shortfall = max(
        waves["up_n"][window].min(),
        waves["dn_n"][window].min(),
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
    }
