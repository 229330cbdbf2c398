import math

# limits at tt, in ps and mV
LIMITS = {
    "delay_ps": 140.0,
    "skew_ps": 1.0,
    "on_difference_ps": 1.0,
    "excursion_mv": 100.0,
    "swing_shortfall_mv": 20.0,
}
OVERLAP_PS = (90.0, 110.0)


def excess(figures):
    """Summed distance outside every limit, each over the limit's own scale.

    Scaled terms keep the 140 ps delay, which a few tens of ps can miss, from
    swamping the 1 ps skew and on-time limits that set the phase offset. The
    overlap is scaled by half its window, since it must land within 10 ps of 100 ps.
    """
    total = 0.0
    for name, limit in LIMITS.items():
        value = figures[name]
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        total += max(0.0, value - limit) / limit
    overlap = figures["overlap_ps"]
    if not math.isfinite(overlap):
        raise ValueError("overlap_ps is not finite")
    low, high = OVERLAP_PS
    total += (max(0.0, low - overlap) + max(0.0, overlap - high)) / ((high - low) / 2)
    return total


def score(area, over, maximum_area):
    """Gate area when feasible, else the largest area plus the excess in units of that area."""
    if not (math.isfinite(area) and math.isfinite(over)) or area < 0 or over < 0:
        raise ValueError("area and excess must be finite and non-negative")
    if area > maximum_area:
        raise ValueError("area above the largest possible area")
    return area if over == 0 else maximum_area * (1.0 + over)
