import json
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from sizing import apply_widths, deck, fitness, groups, measure, spice, swarm  # noqa: E402
from sizing.measure import MeasurementError  # noqa: E402
from sizing.spice import EvaluationError  # noqa: E402

PS = 1e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")
RESULT = os.path.join(os.path.dirname(__file__), "..", "runs", "sizing", "result.json")


def require_ngspice():
    # a check that cannot run must fail, never skip
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed")


# inverter against an exhaustive grid

GRID_N = [0.3, 0.5, 0.7, 1.0, 1.3, 1.6, 2.0, 2.5, 3.0]
GRID_P = [0.3, 0.5, 0.7, 1.0, 1.3, 1.6, 2.0, 2.5, 3.0, 3.5, 4.0]
INVERTER_LOAD = "20f"
INVERTER_LIMIT_PS = 40.0

INVERTER_HEADER = """\
* inverter grid
.lib cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 50p 30p 30p 470p 1n)
"""


def inverter_deck():
    lines = [INVERTER_HEADER]
    vectors = []
    for i, wn in enumerate(GRID_N):
        for j, wp in enumerate(GRID_P):
            node = f"o{i}_{j}"
            lines.append(f"xn{i}_{j} {node} in 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1 "
                         f"as={wn * 0.3:.4g}p ad={wn * 0.3:.4g}p ps={2 * (wn + 0.3):.4g}u pd={2 * (wn + 0.3):.4g}u")
            lines.append(f"xp{i}_{j} {node} in vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng=1 "
                         f"as={wp * 0.3:.4g}p ad={wp * 0.3:.4g}p ps={2 * (wp + 0.3):.4g}u pd={2 * (wp + 0.3):.4g}u")
            lines.append(f"c{i}_{j} {node} 0 {INVERTER_LOAD}")
            vectors.append(node)
    lines.append(".control\nset num_threads=1\ntran 1p 1n 0")
    lines.append("wrdata waves.txt v(in) " + " ".join(f"v({v})" for v in vectors))
    lines.append(".endc\n.end\n")
    return "\n".join(lines), ["in"] + vectors


@pytest.fixture(scope="module")
def inverter_delays(tmp_path_factory):
    require_ngspice()
    text, vectors = inverter_deck()
    folder = tmp_path_factory.mktemp("inverter_swarm")
    time, waves = spice.run_deck(folder, text, {"waves.txt": vectors})["waves.txt"]
    t_in_rise = measure.first_crossing(time, waves["in"], 0.6, True, 0.0, "in")
    t_in_fall = measure.first_crossing(time, waves["in"], 0.6, False, 0.0, "in")
    delays = np.zeros((len(GRID_N), len(GRID_P)))
    for i in range(len(GRID_N)):
        for j in range(len(GRID_P)):
            out = waves[f"o{i}_{j}"]
            fall = measure.first_crossing(time, out, 0.6, False, t_in_rise, "out") - t_in_rise
            rise = measure.first_crossing(time, out, 0.6, True, t_in_fall, "out") - t_in_fall
            delays[i, j] = max(fall, rise) / PS
    return delays


def snap_to_grid(x):
    i = int(np.argmin(np.abs(np.array(GRID_N) - x[0])))
    j = int(np.argmin(np.abs(np.array(GRID_P) - x[1])))
    return np.array([GRID_N[i], GRID_P[j]])


def test_inverter_swarm_finds_grid_optimum(inverter_delays):
    length = groups.GATE_LENGTH
    largest = (GRID_N[-1] + GRID_P[-1]) * length
    scores = {}
    for i, wn in enumerate(GRID_N):
        for j, wp in enumerate(GRID_P):
            over = max(0.0, inverter_delays[i, j] - INVERTER_LIMIT_PS)
            scores[(wn, wp)] = fitness.score((wn + wp) * length, over, largest)
    feasible = {key: value for key, value in scores.items() if value <= largest}
    assert feasible, "the delay limit leaves no feasible grid point"
    assert len(feasible) < len(scores), "the delay limit excludes no grid point"
    optimum = min(feasible.values())
    # the optimum must not sit on the smallest corner, or the test proves nothing
    assert optimum > (GRID_N[0] + GRID_P[0]) * length

    def evaluate(points):
        return [(scores[(float(p[0]), float(p[1]))], None) for p in points]

    flock = swarm.Swarm([GRID_N[0], GRID_P[0]], [GRID_N[-1], GRID_P[-1]], 8, seed=3, snap=snap_to_grid)
    _, best = flock.run(evaluate, generations=12, max_evaluations=96)
    assert best <= largest
    assert best <= optimum * 1.01


# fitness ranking

def test_feasible_pair_smaller_area_wins():
    small = fitness.score(10.0, 0.0, 80.0)
    large = fitness.score(12.0, 0.0, 80.0)
    assert small < large
    assert not large < small


def test_feasible_beats_infeasible_of_smaller_area():
    feasible = fitness.score(70.0, 0.0, 80.0)
    infeasible = fitness.score(5.0, 0.01, 80.0)
    assert feasible < infeasible
    assert not infeasible < feasible


def test_infeasible_pair_smaller_excess_wins():
    slight = fitness.score(40.0, 2.0, 80.0)
    gross = fitness.score(10.0, 30.0, 80.0)
    assert slight < gross
    assert not gross < slight


def test_excess_counts_every_limit_and_both_overlap_sides():
    good = {"delay_ps": 130.0, "skew_ps": 0.5, "on_difference_ps": 0.2, "overlap_ps": 100.0, "excursion_mv": 40.0,
            "swing_shortfall_mv": 10.0}
    assert fitness.excess(good) == 0.0
    assert fitness.excess({**good, "delay_ps": 210.0}) == pytest.approx(0.5)
    assert fitness.excess({**good, "skew_ps": 3.0}) == pytest.approx(2.0)
    assert fitness.excess({**good, "on_difference_ps": 1.5}) == pytest.approx(0.5)
    assert fitness.excess({**good, "excursion_mv": 150.0}) == pytest.approx(0.5)
    assert fitness.excess({**good, "swing_shortfall_mv": 30.0}) == pytest.approx(0.5)
    assert fitness.excess({**good, "overlap_ps": 85.0}) == pytest.approx(0.5)
    assert fitness.excess({**good, "overlap_ps": 124.0}) == pytest.approx(1.4)
    both = {**good, "delay_ps": 210.0, "skew_ps": 3.0}
    assert fitness.excess(both) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        fitness.excess({**good, "skew_ps": math.nan})
    with pytest.raises(KeyError):
        fitness.excess({key: value for key, value in good.items() if key != "delay_ps"})


def test_limits_as_revised():
    assert fitness.LIMITS == {"delay_ps": 140.0, "skew_ps": 1.0, "on_difference_ps": 1.0,
                              "excursion_mv": 100.0, "swing_shortfall_mv": 20.0}
    assert fitness.OVERLAP_PS == (90.0, 110.0)


# garbled or missing ngspice results

def test_garbled_waveform_raises():
    with pytest.raises(MeasurementError):
        measure.read_wrdata(os.path.join(CASES, "garbled_swarm.txt"), ["a", "b"])


def test_short_row_raises():
    with pytest.raises(MeasurementError):
        measure.read_wrdata(os.path.join(CASES, "short_row_swarm.txt"), ["a", "b"])


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


def test_wrong_vector_count_raises(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["a"])


def test_ngspice_error_raises(tmp_path):
    require_ngspice()
    text = "* broken\nv1 a 0 1\nxq a b nokit_device\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(EvaluationError):
        spice.run_deck(tmp_path, text, {"waves.txt": ["a"]})


def test_deck_without_output_raises(tmp_path):
    require_ngspice()
    text = "* silent\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(EvaluationError):
        spice.run_deck(tmp_path, text, {"waves.txt": ["a"]})


# re-initialising a failed particle

def test_failed_evaluation_reinitialises_particle():
    flock = swarm.Swarm([0.0, 0.0], [1.0, 1.0], 3, seed=7)
    flock.velocity[:] = 0.05
    before = flock.position.copy()
    calls = []

    def evaluate(points):
        calls.append(np.array(points))
        if len(calls) == 1:
            return [None, (1.0, {}), (2.0, {})]
        return [(3.0, {})] * len(points)

    flock.run(evaluate, generations=1, max_evaluations=100)
    assert not np.allclose(flock.position[0], before[0])
    assert np.all(flock.velocity[0] == 0.0)
    assert np.all((flock.position[0] >= 0.0) & (flock.position[0] <= 1.0))
    assert math.isinf(flock.best_fitness[0])
    assert flock.failures == 1 and flock.evaluations == 3
    assert flock.global_fitness == 1.0

    reset_point = flock.position[0].copy()
    flock.run(evaluate, generations=1, max_evaluations=100)
    assert np.allclose(calls[1][0], reset_point)
    assert flock.best_fitness[0] == 3.0


def test_velocity_clamped_and_cleared_at_wall():
    flock = swarm.Swarm([0.0], [10.0], 1, seed=1)
    flock.position[:] = 9.5
    flock.velocity[:] = 100.0
    flock.best_fitness[:] = 1.0
    flock.best_position[:] = 9.5
    flock.global_position = np.array([9.5])
    flock.global_fitness = 1.0
    flock.move()
    assert flock.position[0, 0] == 10.0
    assert flock.velocity[0, 0] == 0.0
    flock.position[:] = 5.0
    flock.velocity[:] = -100.0
    flock.move()
    assert flock.velocity[0, 0] == pytest.approx(-2.0)


# switch timing and the figures of a cycle

def test_common_shift_scores_as_skew():
    skew, on_difference = measure.switch_timing(up_on=120.0, up_off=220.0, down_on=100.0, down_off=200.0)
    assert skew == pytest.approx(20.0)
    assert on_difference == pytest.approx(0.0)


def test_skew_swapped_order():
    skew, on_difference = measure.switch_timing(up_on=100.0, up_off=200.0, down_on=120.0, down_off=220.0)
    assert skew == pytest.approx(20.0)
    assert on_difference == pytest.approx(0.0)


def test_skew_takes_worse_edge_and_signs():
    # up on 5 early, off 3 late: on-time 8 longer
    skew, on_difference = measure.switch_timing(up_on=95.0, up_off=203.0, down_on=100.0, down_off=200.0)
    assert skew == pytest.approx(5.0)
    assert on_difference == pytest.approx(8.0)
    skew, on_difference = measure.switch_timing(up_on=100.0, up_off=209.0, down_on=103.0, down_off=200.0)
    assert skew == pytest.approx(9.0)
    assert on_difference == pytest.approx(12.0)


def test_missing_switch_edge_raises():
    with pytest.raises(MeasurementError):
        measure.switch_timing(up_on=100.0, up_off=None, down_on=100.0, down_off=200.0)
    with pytest.raises(MeasurementError):
        measure.switch_timing(up_on=100.0, up_off=90.0, down_on=100.0, down_off=200.0)


def pulse(time, start, stop, low_first, vdd=1.2, edge=10 * PS):
    """Trapezoid crossing mid-rail at start and at stop."""
    rise = np.clip((time - (start - edge / 2)) / edge, 0.0, 1.0)
    fall = np.clip((time - (stop - edge / 2)) / edge, 0.0, 1.0)
    shape = rise - fall
    return vdd * (1.0 - shape) if low_first else vdd * shape


def cycle(up_on=300 * PS, down_on=300 * PS, overlap=60 * PS):
    time = np.arange(0.0, 800 * PS, 0.5 * PS)
    start = 100 * PS
    waves = {
        "up_n": pulse(time, 150 * PS, 150 * PS + overlap, True),
        "dn_n": pulse(time, 150 * PS, 150 * PS + overlap, True),
        "rst": pulse(time, 180 * PS, 400 * PS, True),
        "gp_out": pulse(time, up_on - 100 * PS, up_on, True),
        "gp_dum": pulse(time, up_on - 100 * PS, up_on - 5 * PS, False),
        "gn_out": pulse(time, down_on - 100 * PS, down_on, False),
        "gn_dum": pulse(time, down_on - 100 * PS, down_on - 5 * PS, True),
        "srcp": np.full_like(time, 0.7),
        "srcn": np.full_like(time, 0.45),
    }
    return time, waves, start


def test_cycle_figures_known_answer():
    time, waves, start = cycle(up_on=300 * PS, down_on=280 * PS, overlap=60 * PS)
    waves["srcp"][(time > 250 * PS) & (time < 260 * PS)] = 0.75
    result = measure.figures(time, waves, 1.2, start)
    assert result["overlap_ps"] == pytest.approx(60.0, abs=0.1)
    assert result["delay_ps"] == pytest.approx(300.0 - 180.0, abs=0.1)
    assert result["skew_ps"] == pytest.approx(20.0, abs=0.1)
    assert result["on_difference_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["excursion_mv"] == pytest.approx(50.0, abs=0.5)
    assert result["swing_shortfall_mv"] == pytest.approx(0.0, abs=1e-6)


def test_cycle_runt_gate_shows_shortfall():
    time, waves, start = cycle()
    waves["gn_dum"] = np.maximum(waves["gn_dum"], 0.5)
    result = measure.figures(time, waves, 1.2, start)
    assert result["swing_shortfall_mv"] == pytest.approx(500.0, abs=1.0)


def test_cycle_runt_at_pfd_output_shows_shortfall():
    time, waves, start = cycle()
    waves["dn_n"] = np.maximum(waves["dn_n"], 0.3)
    result = measure.figures(time, waves, 1.2, start)
    assert result["swing_shortfall_mv"] == pytest.approx(300.0, abs=1.0)


def test_cycle_shortfall_takes_worse_runt_in_either_order():
    time, waves, start = cycle()
    first = dict(waves, up_n=np.maximum(waves["up_n"], 0.2), gn_dum=np.maximum(waves["gn_dum"], 0.5))
    second = dict(waves, up_n=np.maximum(waves["up_n"], 0.5), gn_dum=np.maximum(waves["gn_dum"], 0.2))
    assert measure.figures(time, first, 1.2, start)["swing_shortfall_mv"] == pytest.approx(500.0, abs=1.0)
    assert measure.figures(time, second, 1.2, start)["swing_shortfall_mv"] == pytest.approx(500.0, abs=1.0)


def test_cycle_missing_gate_edge_raises():
    time, waves, start = cycle()
    waves["gn_out"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        measure.figures(time, waves, 1.2, start)


# netlist widths

def test_rewrite_sets_width_and_junctions():
    text = "xa d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ reason\n"
    out = groups.rewrite(text, {"xa": 3.0})
    assert "w=3u" in out and "as=0.9p" in out and "pd=6.6u" in out and "$ reason" in out
    assert "l=0.13u" in out
    with pytest.raises(ValueError):
        groups.rewrite(text, {"xb": 3.0})


def test_widths_outside_bounds_rejected():
    widths = list(groups.LOWER)
    groups.instance_widths(widths)
    groups.instance_widths(list(groups.UPPER))
    index = groups.NAMES.index("output_n")
    for width in (groups.LOWER[index] - 0.5, groups.UPPER[index] + 0.5):
        widths[index] = width
        with pytest.raises(ValueError):
            groups.instance_widths(widths)
    with pytest.raises(ValueError):
        groups.instance_widths(list(groups.LOWER)[:-1])


def test_box_keeps_floor_on_up_and_down_paths():
    shared = ("latch", "reset", "delay", "rst")
    for name, _, _, lower, upper in groups.GROUPS:
        assert upper > lower
        if name.startswith(shared):
            continue
        floor = 2.0 if name.endswith("_n") else 4.0
        assert lower >= floor, name


def test_apply_round_trip(tmp_path):
    netlists = {}
    for name, path in groups.NETLISTS.items():
        netlists[name] = tmp_path / f"{name}.sp"
        shutil.copy(path, netlists[name])
    widths = [min(upper, lower + 0.5) for lower, upper in zip(groups.LOWER, groups.UPPER)]
    apply_widths.apply(widths, "runs/sizing/result.json", netlists)
    assert groups.read_widths(netlists) == pytest.approx(widths)
    for path in netlists.values():
        assert path.read_text().splitlines()[1].startswith("* widths generated by")


def test_deck_uses_stated_corner():
    text = deck.build("ss_cold", "pump.sp")
    assert "mos_ss" in text and "res_wcs" in text and ".temp -40" in text and "vdd vdd 0 1.08" in text


def test_netlists_carry_recorded_widths():
    with open(RESULT) as handle:
        result = json.load(handle)
    recorded = [result["widths_um"][name] for name in groups.NAMES]
    assert groups.read_widths() == pytest.approx(recorded, abs=1e-4)
    assert result["limits"] == {**fitness.LIMITS, "overlap_ps": list(fitness.OVERLAP_PS)}
