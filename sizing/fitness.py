import math

# upper limits: tt figures, then the worst of ss at 1.08 V and both temperatures
LIMITS = {
    "delay_ps": 140.0,
    "skew_ps": 1.0,
    "on_difference_ps": 1.0,
    "excursion_mv": 100.0,
    "swing_shortfall_mv": 20.0,
    "step_ps": 2.0,
    "charge_pc": 0.8,
    "slow_overlap_ps": 135.0,
    "slow_swing_shortfall_mv": 20.0,
}
# the slow overlap is scaled by its 15 ps margin to the specification's 150 ps
# reset width, so the search never trades a failing reset width for timing
SCALES = {"slow_overlap_ps": 15.0}
SLOW_CORNERS = ("ss_cold", "ss_hot")

# a runt ranks behind nearly every design with whole pulses, and a deeper runt
# behind a shallower one, so the swarm is led out of the region without a reset
RUNT_EXCESS = 50.0


def slow_worst(by_corner):
    """Worst overlap and swing shortfall over the slow corners, from {corner: figures}."""
    missing = [corner for corner in SLOW_CORNERS if corner not in by_corner]
    if missing:
        raise KeyError(f"no figures at {', '.join(missing)}")
    overlaps = [by_corner[corner]["overlap_ps"] for corner in SLOW_CORNERS]
    shortfalls = [by_corner[corner]["swing_shortfall_mv"] for corner in SLOW_CORNERS]
    for value in overlaps + shortfalls:
        if not math.isfinite(value):
            raise ValueError("slow corner figure is not finite")
    return {"slow_overlap_ps": max(overlaps), "slow_swing_shortfall_mv": max(shortfalls)}


def excess(figures):
    """Summed distance above every limit, each over the limit's own scale.

    Scaled terms keep the 140 ps delay, which a few tens of ps can miss, from
    swamping the 1 ps skew and on-time limits that set the phase offset.
    """
    if "runt_shortfall_mv" in figures:
        shortfall = figures["runt_shortfall_mv"]
        if not math.isfinite(shortfall) or shortfall < 0:
            raise ValueError("runt shortfall must be finite and non-negative")
        return RUNT_EXCESS * (1.0 + min(shortfall / 1000.0, 1.0))
    total = 0.0
    for name, limit in LIMITS.items():
        value = figures[name]
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        total += max(0.0, value - limit) / SCALES.get(name, limit)
    return total


def score(area, over, maximum_area):
    """Gate area when feasible, else the largest area plus the excess in units of that area."""
    if not (math.isfinite(area) and math.isfinite(over)) or area < 0 or over < 0:
        raise ValueError("area and excess must be finite and non-negative")
    if area > maximum_area:
        raise ValueError("area above the largest possible area")
    return area if over == 0 else maximum_area * (1.0 + over)
