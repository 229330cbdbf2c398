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

GRID_N = [round(0.3 + 0.15 * i, 3) for i in range(20)]
GRID_P = [round(0.3 + 0.2 * j, 3) for j in range(21)]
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
            over = max(0.0, inverter_delays[i, j] - INVERTER_LIMIT_PS) / INVERTER_LIMIT_PS
            scores[(wn, wp)] = fitness.score((wn + wp) * length, over, largest)
    assert len(scores) >= 400
    feasible = {key: value for key, value in scores.items() if value <= largest}
    assert feasible, "the delay limit leaves no feasible grid point"
    assert len(feasible) < len(scores) / 2, "the delay limit excludes too few grid points"
    optimum = min(feasible.values())
    # the optimum must not sit on the smallest corner, or the test proves nothing
    assert optimum > (GRID_N[0] + GRID_P[0]) * length

    def evaluate(points):
        return [(scores[(float(p[0]), float(p[1]))], None) for p in points]

    budget = len(scores) // 4
    flock = swarm.Swarm([GRID_N[0], GRID_P[0]], [GRID_N[-1], GRID_P[-1]], 15, seed=3, snap=snap_to_grid)
    _, best = flock.run(evaluate, generations=budget, max_evaluations=budget)
    assert flock.evaluations <= budget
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


def test_score_rejects_bad_input():
    for area, over in ((math.nan, 0.0), (10.0, -1.0), (90.0, 0.0)):
        with pytest.raises(ValueError):
            fitness.score(area, over, 80.0)


GOOD = {"delay_ps": 130.0, "skew_ps": 0.5, "on_difference_ps": 0.2, "excursion_mv": 40.0,
        "swing_shortfall_mv": 10.0, "step_ps": 1.5, "charge_pc": 0.7,
        "slow_overlap_ps": 120.0, "slow_swing_shortfall_mv": 5.0}


def test_limits_as_planned():
    assert fitness.LIMITS == {"delay_ps": 140.0, "skew_ps": 1.0, "on_difference_ps": 1.0,
                              "excursion_mv": 100.0, "swing_shortfall_mv": 20.0, "step_ps": 2.0,
                              "charge_pc": 0.8, "slow_overlap_ps": 135.0, "slow_swing_shortfall_mv": 20.0}
    assert fitness.SLOW_CORNERS == ("ss_cold", "ss_hot")
    assert spice.CORNERS["ss_hot"] == {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs",
                                       "vdd": 1.08, "temp": 105}
    assert spice.CORNERS["ss_cold"]["temp"] == -40 and spice.CORNERS["ss_cold"]["vdd"] == 1.08


@pytest.mark.parametrize("name, value, expected", [
    ("delay_ps", 210.0, 0.5),
    ("skew_ps", 3.0, 2.0),
    ("on_difference_ps", 1.5, 0.5),
    ("excursion_mv", 150.0, 0.5),
    ("swing_shortfall_mv", 30.0, 0.5),
    ("step_ps", 3.0, 0.5),
    ("charge_pc", 1.2, 0.5),
    ("slow_overlap_ps", 162.0, 1.8),
    ("slow_swing_shortfall_mv", 40.0, 1.0),
])
def test_excess_of_each_limit(name, value, expected):
    assert fitness.excess(GOOD) == 0.0
    assert fitness.excess({**GOOD, name: value}) == pytest.approx(expected)


def test_excess_sums_limits_and_rejects_garbage():
    both = {**GOOD, "step_ps": 4.0, "charge_pc": 1.6}
    assert fitness.excess(both) == pytest.approx(2.0)
    # exactly on a limit is feasible
    assert fitness.excess({**GOOD, "slow_overlap_ps": 135.0, "charge_pc": 0.8}) == 0.0
    with pytest.raises(ValueError):
        fitness.excess({**GOOD, "step_ps": math.nan})
    with pytest.raises(KeyError):
        fitness.excess({key: value for key, value in GOOD.items() if key != "charge_pc"})


def test_slow_worst_in_both_orders():
    cold = {"overlap_ps": 130.0, "swing_shortfall_mv": 25.0}
    hot = {"overlap_ps": 140.0, "swing_shortfall_mv": 3.0}
    worst = {"slow_overlap_ps": 140.0, "slow_swing_shortfall_mv": 25.0}
    assert fitness.slow_worst({"ss_cold": cold, "ss_hot": hot}) == worst
    assert fitness.slow_worst({"ss_cold": hot, "ss_hot": cold}) == worst


def test_slow_worst_needs_both_corners():
    figures = {"overlap_ps": 130.0, "swing_shortfall_mv": 5.0}
    with pytest.raises(KeyError):
        fitness.slow_worst({"ss_cold": figures})
    with pytest.raises(ValueError):
        fitness.slow_worst({"ss_cold": figures, "ss_hot": {**figures, "overlap_ps": math.inf}})


def test_runt_ranks_behind_whole_pulses_and_by_depth():
    gross = {**GOOD, "skew_ps": 30.0, "step_ps": 20.0}
    shallow = fitness.excess({"runt_shortfall_mv": 100.0})
    deep = fitness.excess({"runt_shortfall_mv": 900.0})
    assert fitness.excess(gross) < shallow < deep
    assert shallow == pytest.approx(fitness.RUNT_EXCESS * 1.1)
    assert fitness.excess({"runt_shortfall_mv": 5000.0}) == pytest.approx(2 * fitness.RUNT_EXCESS)
    with pytest.raises(ValueError):
        fitness.excess({"runt_shortfall_mv": math.nan})


# step of the effective on-time at small errors

def test_step_known_answer():
    exact = {0.0: 3.0, 10.0: 13.0, -10.0: -7.0, 20.0: 23.0, -20.0: -17.0}
    assert measure.step_ps(exact) == pytest.approx(0.0)
    stepped = {**exact, 10.0: 14.5}
    assert measure.step_ps(stepped) == pytest.approx(1.5)


def test_step_worst_in_both_orders():
    exact = {0.0: 0.0, 10.0: 10.0, -10.0: -10.0, 20.0: 20.0, -20.0: -20.0}
    assert measure.step_ps({**exact, 20.0: 22.5, -10.0: -11.0}) == pytest.approx(2.5)
    assert measure.step_ps({**exact, 20.0: 21.0, -10.0: -12.5}) == pytest.approx(2.5)


def test_step_catches_gain_and_sign():
    lags = [0.0, 10.0, -10.0, 20.0, -20.0]
    doubled = {lag: 2 * lag for lag in lags}
    swapped = {lag: -lag for lag in lags}
    assert measure.step_ps(doubled) == pytest.approx(20.0)
    assert measure.step_ps(swapped) == pytest.approx(40.0)


def test_step_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.step_ps({10.0: 10.0, -10.0: -10.0})
    with pytest.raises(MeasurementError):
        measure.step_ps({0.0: 0.0, 10.0: 10.0, 20.0: 20.0})
    with pytest.raises(MeasurementError):
        measure.step_ps({0.0: 0.0, 10.0: math.nan, -10.0: -10.0})


# supply charge

def test_supply_charge_known_answer():
    time = np.arange(0.0, 2001 * PS, PS)
    current = np.where((time >= 100 * PS) & (time < 300 * PS), -2e-3, 0.0)
    assert measure.supply_charge_pc(time, current, 0.0, 2000 * PS) == pytest.approx(0.4, rel=0.01)
    # current flowing back into the supply counts against the charge
    assert measure.supply_charge_pc(time, -current, 0.0, 2000 * PS) == pytest.approx(-0.4, rel=0.01)


def test_supply_charge_window_must_be_covered():
    time = np.arange(0.0, 1001 * PS, PS)
    current = np.full_like(time, -1e-3)
    with pytest.raises(MeasurementError):
        measure.supply_charge_pc(time, current, 0.0, 2000 * PS)
    with pytest.raises(MeasurementError):
        measure.supply_charge_pc(time, current, 3000 * PS, 4000 * PS)

def trapezoid(time, intervals, active_low, vdd=1.2, edge=10 * PS):
    """Pulses crossing mid-rail at each (start, stop)."""
    shape = np.zeros_like(time)
    for start, stop in intervals:
        rise = np.clip((time - (start - edge / 2)) / edge, 0.0, 1.0)
        fall = np.clip((time - (stop - edge / 2)) / edge, 0.0, 1.0)
        shape += rise - fall
    return vdd * (1.0 - shape) if active_low else vdd * shape


def cycles(lags, late_bias=0.0, up_gate_delay=80 * PS, down_gate_delay=80 * PS):
    """Waves of the sizing deck's cycles. The late pulse of a lagged cycle runs late_bias long."""
    edges = deck.edge_times(lags)
    time = np.arange(0.0, edges[-1] + deck.PERIOD, 0.5 * PS)
    up, down, reset, supply = [], [], [], np.zeros_like(time)
    for edge, lag in zip(edges, lags):
        up_start = edge + 100 * PS
        down_start = edge + lag + 100 * PS
        late = max(up_start, down_start)
        up_stop = down_stop = late + 90 * PS
        if lag > 0:
            down_stop += late_bias
        elif lag < 0:
            up_stop += late_bias
        up.append((up_start, up_stop))
        down.append((down_start, down_stop))
        reset.append((late + 60 * PS, late + 300 * PS))
        supply[(time >= edge + 100 * PS) & (time < edge + 300 * PS)] = -2e-3

    def shifted(intervals, on, off):
        return [(start + on, stop + off) for start, stop in intervals]

    waves = {
        "up_n": trapezoid(time, up, True),
        "dn_n": trapezoid(time, down, True),
        "rst": trapezoid(time, reset, True),
        "gp_out": trapezoid(time, shifted(up, up_gate_delay, up_gate_delay), True),
        "gp_dum": trapezoid(time, shifted(up, up_gate_delay + 10 * PS, up_gate_delay - 10 * PS), False),
        "gn_out": trapezoid(time, shifted(down, down_gate_delay, down_gate_delay), False),
        "gn_dum": trapezoid(time, shifted(down, down_gate_delay + 10 * PS, down_gate_delay - 10 * PS), True),
        "srcp": np.full_like(time, 0.7),
        "srcn": np.full_like(time, 0.45),
        "idig": supply,
    }
    return time, waves, edges


def test_typical_figures_known_answer():
    lags = deck.TYPICAL_LAGS
    time, waves, edges = cycles(lags, late_bias=1.5 * PS)
    result = measure.typical_figures(time, waves, 1.2, edges, lags, deck.PERIOD, deck.MEASURED)
    assert result["overlap_ps"] == pytest.approx(90.0, abs=0.1)
    assert result["delay_ps"] == pytest.approx(90.0 + 80.0 - 60.0, abs=0.1)
    assert result["skew_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["on_difference_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["effective_difference_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["step_ps"] == pytest.approx(1.5, abs=0.1)
    assert result["charge_pc"] == pytest.approx(0.4, rel=0.01)
    assert result["swing_shortfall_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["excursion_mv"] == pytest.approx(0.0, abs=1e-6)


def test_typical_step_either_sign_of_bias():
    lags = deck.TYPICAL_LAGS
    for bias in (3.0 * PS, -3.0 * PS):
        time, waves, edges = cycles(lags, late_bias=bias)
        result = measure.typical_figures(time, waves, 1.2, edges, lags, deck.PERIOD, deck.MEASURED)
        assert result["step_ps"] == pytest.approx(3.0, abs=0.1)


def test_typical_skew_and_on_difference_in_both_orders():
    lags = deck.TYPICAL_LAGS
    for up_delay, down_delay in ((85 * PS, 80 * PS), (80 * PS, 85 * PS)):
        time, waves, edges = cycles(lags, up_gate_delay=up_delay, down_gate_delay=down_delay)
        result = measure.typical_figures(time, waves, 1.2, edges, lags, deck.PERIOD, deck.MEASURED)
        assert result["skew_ps"] == pytest.approx(5.0, abs=0.1)
        assert result["on_difference_ps"] == pytest.approx(0.0, abs=0.1)
        assert result["delay_ps"] == pytest.approx(90.0 + 85.0 - 60.0, abs=0.1)


def test_typical_needs_zero_lag_in_measured_cycle():
    lags = [0.0, 10 * PS, -10 * PS, 20 * PS, -20 * PS, 0.0]
    time, waves, edges = cycles(lags)
    with pytest.raises(MeasurementError):
        measure.typical_figures(time, waves, 1.2, edges, lags, deck.PERIOD, deck.MEASURED)


def test_slow_figures_take_the_measured_cycle():
    lags = deck.SLOW_LAGS
    time, waves, edges = cycles(lags)
    result = measure.slow_figures(time, waves, 1.2, edges, deck.PERIOD, deck.MEASURED)
    assert result["overlap_ps"] == pytest.approx(90.0, abs=0.1)
    assert result["swing_shortfall_mv"] == pytest.approx(0.0, abs=1e-6)


def test_runt_switch_gate_shows_shortfall():
    lags = deck.SLOW_LAGS
    time, waves, edges = cycles(lags)
    waves["gn_dum"] = np.maximum(waves["gn_dum"], 0.05)
    result = measure.slow_figures(time, waves, 1.2, edges, deck.PERIOD, deck.MEASURED)
    assert result["swing_shortfall_mv"] == pytest.approx(50.0, abs=1.0)


def test_shortfall_takes_worse_gate_in_either_order():
    lags = deck.SLOW_LAGS
    time, waves, edges = cycles(lags)
    first = dict(waves, gp_out=np.maximum(waves["gp_out"], 0.02), gn_dum=np.maximum(waves["gn_dum"], 0.05))
    second = dict(waves, gp_out=np.maximum(waves["gp_out"], 0.05), gn_dum=np.maximum(waves["gn_dum"], 0.02))
    for case in (first, second):
        result = measure.slow_figures(time, case, 1.2, edges, deck.PERIOD, deck.MEASURED)
        assert result["swing_shortfall_mv"] == pytest.approx(50.0, abs=1.0)


def test_source_excursion_known_answer():
    lags = deck.SLOW_LAGS
    time, waves, edges = cycles(lags)
    window = (time > edges[1] + 250 * PS) & (time < edges[1] + 260 * PS)
    waves["srcp"][window] = 0.75
    result = measure.slow_figures(time, waves, 1.2, edges, deck.PERIOD, deck.MEASURED)
    assert result["excursion_mv"] == pytest.approx(50.0, abs=0.5)


def test_missing_gate_edge_raises():
    lags = deck.SLOW_LAGS
    time, waves, edges = cycles(lags)
    waves["gn_out"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        measure.slow_figures(time, waves, 1.2, edges, deck.PERIOD, deck.MEASURED)


def test_pulse_past_its_cycle_raises():
    lags = deck.SLOW_LAGS
    time, waves, edges = cycles(lags)
    stuck = time > edges[1] + 120 * PS
    waves["up_n"][stuck] = 0.0
    with pytest.raises(MeasurementError):
        measure.slow_figures(time, waves, 1.2, edges, deck.PERIOD, deck.MEASURED)


def test_runt_depth_known_answer():
    lags = deck.SLOW_LAGS
    time, waves, edges = cycles(lags)
    start, stop = measure.windows(edges, deck.PERIOD)[deck.MEASURED]
    assert measure.runt_shortfall_mv(time, waves, 1.2, start, stop) == pytest.approx(0.0, abs=1e-6)
    waves["up_n"] = np.maximum(waves["up_n"], 0.8)
    assert measure.runt_shortfall_mv(time, waves, 1.2, start, stop) == pytest.approx(800.0, abs=1.0)
    with pytest.raises(measure.MissingEdge):
        measure.slow_figures(time, waves, 1.2, edges, deck.PERIOD, deck.MEASURED)
    waves["gn_out"] = np.minimum(waves["gn_out"], 0.3)
    assert measure.runt_shortfall_mv(time, waves, 1.2, start, stop) == pytest.approx(900.0, abs=1.0)
    with pytest.raises(MeasurementError):
        measure.runt_shortfall_mv(time, waves, 1.2, stop + 1.0, stop + 2.0)


# sizing deck

def test_deck_uses_stated_corner():
    text = deck.build("ss_hot", "pump.sp", deck.SLOW_LAGS)
    assert "mos_ss" in text and "res_wcs" in text and ".temp 105" in text and "vdd vdd 0 1.08" in text
    text = deck.build("ss_cold", "pump.sp", deck.SLOW_LAGS)
    assert ".temp -40" in text and "vdig vdig 0 1.08" in text


def test_deck_clock_follows_lag():
    lags = [0.0, 20 * PS, -20 * PS]
    fb = deck.clock(lags, 1.2, late=True).split()
    ref = deck.clock(lags, 1.2, late=False).split()
    rises = lambda points: [float(points[i][:-1]) for i in range(2, len(points), 8)]  # noqa: E731
    assert np.allclose(np.array(rises(fb)) - np.array(rises(ref)), [0.0, 20.0, -20.0])
    with pytest.raises(ValueError):
        deck.build("tt", "pump.sp", [0.0, 600 * PS])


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


def test_box_keeps_floor_on_pulse_edges():
    # groups whose devices set an edge of the up or down pulse
    edges = {"input_n", "edge_p", "output_n", "release_p"}
    edges |= {name for name in groups.NAMES if name.startswith(("up_", "dn_", "gp_", "gn_"))}
    for name, _, _, lower, upper in groups.GROUPS:
        assert upper > lower
        if name in edges:
            floor = 2.0 if name.endswith("_n") else 4.0
            assert lower >= floor, name
    assert len(edges) == 32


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


def test_apply_snaps_to_grid(tmp_path):
    netlists = {}
    for name, path in groups.NETLISTS.items():
        netlists[name] = tmp_path / f"{name}.sp"
        shutil.copy(path, netlists[name])
    widths = [lower + 0.0123 for lower in groups.LOWER]
    apply_widths.apply(widths, "runs/sizing/result.json", netlists)
    assert groups.read_widths(netlists) == pytest.approx([lower + 0.01 for lower in groups.LOWER])


@pytest.mark.xfail(strict=True, reason="listed miss: the netlists hold widths set by hand on the charge bench, "
                   "and the recorded search predates the present driver chain")
def test_netlists_carry_recorded_widths():
    with open(RESULT) as handle:
        result = json.load(handle)
    recorded = [result["widths_um"][name] for name in groups.NAMES]
    assert groups.read_widths() == pytest.approx(recorded, abs=1e-4)
    assert result["limits"] == fitness.LIMITS
    for corner in ("ss_cold", "ss_hot", "ff_hot", "ff_cold"):
        assert "overlap_ps" in result["figures"][corner], corner


@pytest.mark.xfail(strict=True, reason="listed miss: the recorded search ends infeasible, as signoff/pending says")
def test_recorded_search_is_feasible():
    with open(RESULT) as handle:
        assert json.load(handle)["feasible"] is True
