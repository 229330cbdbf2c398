import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
FC = 1e-15
UA = 1e-6
ERRORS_PS = [0, 10, -10, 20, -20, 50, -50, 100, -100, 200, -200, 400, -400]
HERE = os.path.dirname(__file__)


def linear(icp, offset=0.0, errors=ERRORS_PS):
    return [(e * PS, icp * e * PS + offset) for e in errors]


# charge against phase error

def test_linear_charge_has_no_error():
    ratio = measure.charge_error_ratio(linear(100 * UA, offset=0.05 * FC), 100 * UA)
    assert ratio == pytest.approx(0.0, abs=1e-9)


def test_uniform_excess_against_dc_current_fails():
    # a pump 15% above its own dc current at every error
    ratio = measure.charge_error_ratio(linear(115 * UA), 100 * UA)
    assert ratio == pytest.approx(1.5, rel=1e-6)
    assert ratio > 1.0


def test_dead_zone_is_caught():
    points = [(e, 0.0 if abs(e) <= 20 * PS else 100 * UA * e) for e, _ in linear(100 * UA)]
    ratio = measure.charge_error_ratio(points, 100 * UA)
    # worst at 20 ps: 2 fC lost against the 0.3 fC floor
    assert ratio == pytest.approx(2.0 / 0.3, rel=1e-6)


def test_double_gain_on_one_side():
    points = [(e, 100 * UA * e * (2 if e < 0 else 1)) for e, _ in linear(1.0)]
    ratio = measure.charge_error_ratio(points, 100 * UA)
    # worst at -400 ps: 80 fC measured against 40 fC ideal, bound 4 fC
    assert ratio == pytest.approx(40 / 4, rel=1e-6)


def test_charge_worst_in_both_orders():
    points = linear(100 * UA)
    points = [(e, q + (0.6 * FC if e == 10 * PS else 0) + (0.9 * FC if e == -20 * PS else 0)) for e, q in points]
    forward = measure.charge_error_ratio(points, 100 * UA)
    backward = measure.charge_error_ratio(list(reversed(points)), 100 * UA)
    assert forward == pytest.approx(3.0) and backward == pytest.approx(3.0)


def test_charge_with_no_current_fails():
    with pytest.raises(MeasureError):
        measure.charge_error_ratio(linear(100 * UA), 0.0)
    with pytest.raises(MeasureError):
        measure.charge_error_ratio(linear(100 * UA), -100 * UA)


def test_charge_needs_its_points():
    with pytest.raises(MeasureError):
        measure.charge_error_ratio(linear(100 * UA, errors=[0, 10, -10, 200, -200]), 100 * UA)


def test_dc_current_is_the_mean_of_up_and_down():
    assert measure.dc_current([(1, 104 * UA), (0, -96 * UA)]) == pytest.approx(100 * UA)
    assert measure.dc_current([(0, -96 * UA), (1, 104 * UA)]) == pytest.approx(100 * UA)


def test_dc_current_of_the_wrong_sign_or_missing_fails():
    with pytest.raises(MeasureError):
        measure.dc_current([(1, 104 * UA), (0, 96 * UA)])
    with pytest.raises(MeasureError):
        measure.dc_current([(1, 104 * UA)])
    with pytest.raises(MeasureError):
        measure.dc_current([(1, 104 * UA), (1, 104 * UA), (0, -96 * UA)])


def on_times(step_at):
    rows = []
    for e in (0, 10, -10, 20, -20):
        up = 100 + max(e, 0) + step_at.get(e, 0.0)
        down = 100 + max(-e, 0)
        rows.append((e * PS, up * PS, down * PS))
    return rows


def test_on_time_step_known_answer_and_sign():
    assert measure.on_time_step_ps(on_times({})) == pytest.approx(0.0, abs=1e-9)
    assert measure.on_time_step_ps(on_times({10: 1.5})) == pytest.approx(1.5)
    assert measure.on_time_step_ps(on_times({-20: -2.5})) == pytest.approx(-2.5)


def test_on_time_step_worst_in_both_orders():
    rows = on_times({10: 1.0, -10: -3.0})
    assert measure.on_time_step_ps(rows) == pytest.approx(-3.0)
    assert measure.on_time_step_ps(list(reversed(rows))) == pytest.approx(-3.0)


def test_on_time_step_needs_zero_error():
    with pytest.raises(MeasureError):
        measure.on_time_step_ps([row for row in on_times({}) if row[0] != 0.0])


# static phase offset

def test_offset_known_answer():
    points = [(e * PS, 100 * UA * (e + 2.0) * PS) for e in (-10, 10, -2.5, -1.5)]
    assert measure.offset_ps(points) == pytest.approx(2.0)
    points = [(e * PS, 100 * UA * (e - 3.5) * PS) for e in (3.0, 10, -10, 3.8)]
    assert measure.offset_ps(points) == pytest.approx(3.4)


def test_offset_takes_the_narrowest_bracket_in_both_orders():
    points = [(e * PS, 100 * UA * (e - 4.2) * PS) for e in (-10, 10, 3.9, 4.6, 2.0)]
    assert measure.offset_ps(points) == pytest.approx(4.25)
    assert measure.offset_ps(list(reversed(points))) == pytest.approx(4.25)


def test_offset_with_a_wide_bracket_fails():
    with pytest.raises(MeasureError):
        measure.offset_ps([(e * PS, 100 * UA * (e + 2.0) * PS) for e in (-10, 0, 10)])


def test_offset_outside_the_points_fails():
    with pytest.raises(MeasureError):
        measure.offset_ps([(e * PS, 100 * UA * (e + 25.0) * PS) for e in (-10, 0, 10)])


def test_offset_of_a_reversed_pump_fails():
    with pytest.raises(MeasureError):
        measure.offset_ps([(e * PS, -100 * UA * e * PS) for e in (-10, 0, 10)])


# currents

def current_rows(high_up, high_down, low_up, low_down):
    rows = []
    for vout in (0.4, 0.55, 0.7):
        rows.append((1, 1, vout, high_up(vout)))
        rows.append((1, -1, vout, -high_down(vout)))
        rows.append((0, 1, vout, low_up(vout)))
        rows.append((0, -1, vout, -low_down(vout)))
    return rows


def test_currents_known_answer():
    rows = current_rows(lambda v: 101 * UA, lambda v: 99 * UA, lambda v: 25 * UA, lambda v: 26 * UA)
    result = measure.currents(rows)
    assert result["mismatch_high_pct"] == pytest.approx(2.0)
    assert result["mismatch_low_pct"] == pytest.approx(1 / 25.5 * 100)
    assert result["range_high_error_pct"] == pytest.approx(1.0)
    assert result["range_low_error_pct"] == pytest.approx(4.0)


def test_currents_worst_in_both_orders():
    steep = lambda v: (100 + 10 * (v - 0.55)) * UA  # noqa: E731
    flat = lambda v: 100 * UA  # noqa: E731
    for up, down in ((steep, flat), (flat, steep)):
        result = measure.currents(current_rows(up, down, flat, flat))
        # worst at 0.4 V, where the steep side reads 98.5 uA
        assert result["mismatch_high_pct"] == pytest.approx(1.5 / 99.25 * 100)
        assert result["mismatch_low_pct"] == pytest.approx(0.0)


def test_down_current_of_the_wrong_sign_fails():
    rows = current_rows(lambda v: 100 * UA, lambda v: -100 * UA, lambda v: 25 * UA, lambda v: 25 * UA)
    with pytest.raises(MeasureError):
        measure.currents(rows)


def test_missing_down_sample_fails():
    rows = current_rows(lambda v: 100 * UA, lambda v: 100 * UA, lambda v: 25 * UA, lambda v: 25 * UA)
    rows = [row for row in rows if not (row[0] == 1 and row[1] == -1 and row[2] == 0.7)]
    with pytest.raises(MeasureError):
        measure.currents(rows)


# settling

def decay(edge, settled, step, tau, count=45):
    """Charge per cycle after a RANGE edge: REF edges every 2 ns from 1 ns after it."""
    return [(edge + 1e-9 + 2e-9 * k, settled * (1 + step * math.exp(-(2e-9 * k) / tau))) for k in range(count)]


def test_settle_known_answer():
    # charge steps at 20 ns and decays with 2 ns; 0.5 exp(-t/tau) < 0.02 from t = tau ln 25 = 6.44 ns,
    # so the cycle at 21 + 8 ns is the first that stays inside
    cycles = decay(20e-9, 30 * FC, -0.5, 2e-9)
    assert measure.settle_time(cycles, 20e-9) == pytest.approx(9e-9)
    assert measure.settle_time(list(reversed(cycles)), 20e-9) == pytest.approx(9e-9)


def test_settle_downward_step():
    cycles = [(21e-9 + 2e-9 * k, 30 * FC * (1 + 3.0 * (k < 5))) for k in range(45)]
    assert measure.settle_time(cycles, 20e-9) == pytest.approx(11e-9)


def test_settle_takes_the_settled_mean_not_the_last_cycle():
    # 5% high for five cycles, 1.9% low for five, then 15 fC with a +-0.9% ripple from 61 ns that ends high:
    # against the mean of 40 to 56 ns after the edge (15 fC) the low cycles are inside, against the last
    # cycle they are not
    def charge(k):
        if k < 5:
            return 15 * FC * 1.05
        if k < 10:
            return 15 * FC * (1 - 0.019)
        if k < 20:
            return 15 * FC
        return 15 * FC * (1 + 0.009 * (1 if k % 2 == 0 else -1))
    cycles = [(21e-9 + 2e-9 * k, charge(k)) for k in range(31)]
    assert measure.settle_time(cycles, 20e-9) == pytest.approx(11e-9)


def test_settle_still_moving_fails():
    cycles = [(21e-9 + 2e-9 * k, 30 * FC * (1 + 0.01 * k)) for k in range(45)]
    with pytest.raises(MeasureError):
        measure.settle_time(cycles, 20e-9)


def test_settle_too_short_fails():
    with pytest.raises(MeasureError):
        measure.settle_time(decay(20e-9, 30 * FC, -0.5, 2e-9, count=22), 20e-9)


def settle_log(first_tau, second_tau):
    edges = (30e-9, 120e-9)
    lines = [f"edge {edge:g}" for edge in edges]
    for edge, tau in zip(edges, (first_tau, second_tau)):
        lines += [f"cycle {time:g} {charge:g}" for time, charge in decay(edge, 15 * FC, 0.5, tau, count=44)]
    return "\n".join(lines) + "\n"


def test_settle_figures_each_direction_and_the_worst():
    # 0.5 exp(-t/tau) < 0.02 from 6.44 ns at 2 ns (cycle at 9 ns) and 12.9 ns at 4 ns (cycle at 15 ns)
    slow_down = measure.figures("settle", settle_log(2e-9, 4e-9))
    assert slow_down["time_to_high_ns"] == pytest.approx(9.0)
    assert slow_down["time_to_low_ns"] == pytest.approx(15.0)
    assert slow_down["time_ns"] == pytest.approx(15.0)
    slow_up = measure.figures("settle", settle_log(4e-9, 2e-9))
    assert slow_up["time_to_high_ns"] == pytest.approx(15.0)
    assert slow_up["time_to_low_ns"] == pytest.approx(9.0)
    assert slow_up["time_ns"] == pytest.approx(15.0)


def test_settle_figures_garbled_or_missing_fails():
    text = settle_log(2e-9, 4e-9)
    with pytest.raises(MeasureError):
        measure.figures("settle", text.replace("edge 1.2e-07\n", ""))
    with pytest.raises(MeasureError):
        measure.figures("settle", text.replace("cycle 1.21e-07", "cycle abc"))
    with pytest.raises(MeasureError):
        measure.figures("settle", "\n".join(line for line in text.splitlines() if not line.startswith("cycle")))


# function and reset

def test_function_error_worst_of_the_blocks():
    blocks = [(20, 100 * PS, 180 * FC), (20, -100 * PS, -230 * FC)]
    assert measure.function_error_pct(blocks) == pytest.approx(15.0)
    assert measure.function_error_pct(list(reversed(blocks))) == pytest.approx(15.0)


def test_function_block_of_reversed_sign():
    assert measure.function_error_pct([(20, 100 * PS, -200 * FC)]) == pytest.approx(200.0)


HOLD_LINE = "hold 6e-09 1e-08 2.02e-07 2.12e-07 0.55 0.5532 0.5481"


def enable_log(legs_high, dum_off, cycles=100, hold=HOLD_LINE):
    """Enable case from 10 ns: both legs 5% high for legs_high cycles, DUM 3 mV off for dum_off cycles."""
    lines = ["block 20 1e-10 2e-13", "block 20 -1e-10 -2e-13", hold, "case enable 1e-08 0.0001"]
    for index in range(cycles):
        low = 10e-9 + 2e-9 * index
        charge = 100 * UA * 2e-9 * (1.05 if index < legs_high else 1.0)
        offset = 3e-3 if index < dum_off else 0.2e-3
        lines.append(f"cycle enable {low:.6e} {low + 2e-9:.6e} {charge:.6e} {charge:.6e} {offset:.6e}")
    return "\n".join(lines) + "\n"


def test_enable_settling_known_answer():
    assert measure.enable_settle_ns(enable_log(20, 30)) == pytest.approx(60.0)
    assert measure.enable_settle_ns(enable_log(40, 10)) == pytest.approx(80.0)
    result = measure.figures("function", enable_log(20, 30))
    assert result["enable_settle_ns"] == pytest.approx(60.0)
    assert result["charge_error_pct"] == pytest.approx(0.0)


def test_enable_settling_garbled_or_missing_fails():
    with pytest.raises(MeasureError):
        measure.enable_settle_ns(enable_log(20, 30).replace("cycle enable 1.000000e-08", "cycle enable abc"))
    with pytest.raises(MeasureError):
        measure.figures("function", "block 20 1e-10 2e-13\nblock 20 -1e-10 -2e-13\n")
    with pytest.raises(MeasureError):
        measure.enable_settle_ns(enable_log(20, 30).replace("case enable", "case startup"))
    with pytest.raises(MeasureError):
        measure.enable_settle_ns(enable_log(95, 0))


def test_hold_and_out_excursion_known_answer():
    result = measure.figures("function", enable_log(20, 30))
    assert result["hold_ns"] == pytest.approx(192.0)
    assert result["out_excursion_mv"] == pytest.approx(3.2)


def test_out_excursion_takes_the_larger_side_either_way():
    above = (6e-9, 10e-9, 202e-9, 212e-9, 0.55, 0.556, 0.549)
    below = (6e-9, 10e-9, 202e-9, 212e-9, 0.55, 0.551, 0.546)
    assert measure.enable_hold([above])[1] == pytest.approx(6.0)
    assert measure.enable_hold([below])[1] == pytest.approx(4.0)


def test_hold_out_of_order_or_missing_fails():
    with pytest.raises(MeasureError):
        measure.enable_hold([(6e-9, 10e-9, 215e-9, 212e-9, 0.55, 0.551, 0.549)])
    with pytest.raises(MeasureError):
        measure.enable_hold([(10e-9, 6e-9, 202e-9, 212e-9, 0.55, 0.551, 0.549)])
    with pytest.raises(MeasureError):
        measure.enable_hold([(6e-9, 10e-9, 202e-9, 212e-9, 0.56, 0.551, 0.549)])
    with pytest.raises(MeasureError):
        measure.enable_hold([])
    with pytest.raises(MeasureError):
        measure.figures("function", enable_log(20, 30, hold="hold 6e-09 1e-08 2.02e-07 0.55 0.5532 0.5481"))
    with pytest.raises(MeasureError):
        measure.figures("function", enable_log(20, 30, hold=HOLD_LINE.replace("0.5532", "nan")))
    with pytest.raises(MeasureError):
        measure.figures("function", enable_log(20, 30, hold=""))


def test_overlap_known_answer():
    assert measure.overlap_ps([(1.00e-9, 1.01e-9, 1.08e-9, 1.07e-9)]) == pytest.approx(60.0)


def test_overlap_swapped_edges_fail():
    with pytest.raises(MeasureError):
        measure.overlap_ps([(1.08e-9, 1.07e-9, 1.00e-9, 1.01e-9)])


# mean current at large phase and frequency errors

def ideal_acquisition(scale=1.0):
    phases = [(-600 * PS, -30 * UA * scale), (600 * PS, 30 * UA * scale)]
    frequencies = [(1.02, -50 * UA * scale), (0.98, 50 * UA * scale)]
    return phases, frequencies


def test_acquisition_known_answer():
    figures = measure.acquisition(*ideal_acquisition())
    assert figures["phase_ratio"] == pytest.approx(1.0)
    assert figures["frequency_ratio"] == pytest.approx(1.0)
    assert figures["phase_lead_ua"] == pytest.approx(-30.0)
    assert figures["frequency_fast_ua"] == pytest.approx(-50.0)


def test_acquisition_half_current_reads_half():
    figures = measure.acquisition(*ideal_acquisition(0.5))
    assert figures["phase_ratio"] == pytest.approx(0.5)
    assert figures["frequency_ratio"] == pytest.approx(0.5)


def test_acquisition_wrong_sign_reads_negative():
    # the pattern of lost edges: a lead that pumps up, a fast FB that pumps up
    phases = [(-600 * PS, 8.2 * UA), (600 * PS, 30 * UA)]
    frequencies = [(1.02, 2.4 * UA), (0.98, 50 * UA)]
    figures = measure.acquisition(phases, frequencies)
    assert figures["phase_ratio"] == pytest.approx(-8.2 / 30)
    assert figures["frequency_ratio"] == pytest.approx(-2.4 / 50)


def test_acquisition_worst_in_both_orders():
    phases = [(-600 * PS, -27 * UA), (600 * PS, 15 * UA)]
    frequencies = [(1.02, -20 * UA), (0.98, 40 * UA)]
    forward = measure.acquisition(phases, frequencies)
    backward = measure.acquisition(list(reversed(phases)), list(reversed(frequencies)))
    for figures in (forward, backward):
        assert figures["phase_ratio"] == pytest.approx(0.5)
        assert figures["frequency_ratio"] == pytest.approx(0.4)
    swapped = measure.acquisition([(-600 * PS, -15 * UA), (600 * PS, 27 * UA)],
                                  [(1.02, -40 * UA), (0.98, 20 * UA)])
    assert swapped["phase_ratio"] == pytest.approx(0.5)
    assert swapped["frequency_ratio"] == pytest.approx(0.4)


def test_acquisition_missing_or_repeated_cases_fail():
    phases, frequencies = ideal_acquisition()
    with pytest.raises(MeasureError):
        measure.acquisition(phases[:1], frequencies)
    with pytest.raises(MeasureError):
        measure.acquisition([phases[0], phases[0]], frequencies)
    with pytest.raises(MeasureError):
        measure.acquisition(phases, [(1.0, 0.0), frequencies[1]])
    with pytest.raises(MeasureError):
        measure.figures("acquire", "phase -6e-10 -3e-05\nphase 6e-10 3e-05\n")
    with pytest.raises(MeasureError):
        measure.figures("acquire", "phase -6e-10 -3e-05\nphase 6e-10\nfrequency 1.02 -5e-05\n"
                                   "frequency 0.98 5e-05\n")


def test_acquisition_from_a_log():
    text = "phase -6e-10 -3e-05\nphase 6e-10 2.4e-05\nfrequency 1.02 -5e-05\nfrequency 0.98 4e-05\n"
    figures = measure.figures("acquire", text)
    assert figures["phase_ratio"] == pytest.approx(0.8)
    assert figures["frequency_ratio"] == pytest.approx(0.8)
    assert figures["phase_lag_ua"] == pytest.approx(24.0)


# charge through each output switch

def test_switch_charges_that_net_to_the_point_pass():
    points = linear(100 * UA)
    switches = [(e, 5 * FC + max(q, 0.0), 5 * FC + max(-q, 0.0)) for e, q in points]
    measure.switch_charges_agree(points, switches)


def test_switch_charges_with_a_swapped_sign_fail():
    points = linear(100 * UA)
    switches = [(e, 5 * FC + max(-q, 0.0), 5 * FC + max(q, 0.0)) for e, q in points]
    with pytest.raises(MeasureError):
        measure.switch_charges_agree(points, switches)


def test_switch_charges_missing_a_point_fail():
    points = linear(100 * UA)
    switches = [(e, max(q, 0.0), max(-q, 0.0)) for e, q in points if e != 0.0]
    with pytest.raises(MeasureError):
        measure.switch_charges_agree(points, switches)


# log reading

def test_garbled_and_missing_lines_fail():
    with pytest.raises(MeasureError):
        measure.samples("charge 1 0.0 abc\n", "charge", 3)
    with pytest.raises(MeasureError):
        measure.samples("charge 1 0.0\n", "charge", 3)
    with pytest.raises(MeasureError):
        measure.samples("nothing here\n", "charge", 3)
    with pytest.raises(MeasureError):
        measure.samples("charge 1 0.0 nan\n", "charge", 3)


def test_command_line_on_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"charge {e * PS:g} {100 * UA * (e + 1.5) * PS:g}\n" for e in (-10, 10, -1.2, -1.9)))
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "bench", "measure.py"), "offset", str(log)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:2] == ["spo_ps = 1.55", "lag_at_zero_ps = -1.55"]


def test_offset_lag_keeps_its_sign():
    late = [(e * PS, 100 * UA * (e - 2.5) * PS) for e in (2.0, 3.0, -10, 10)]
    early = [(e * PS, 100 * UA * (e + 2.5) * PS) for e in (-2.0, -3.0, -10, 10)]
    assert measure.offset_lag_ps(late) == pytest.approx(2.5)
    assert measure.offset_lag_ps(early) == pytest.approx(-2.5)
    assert measure.offset_ps(early) == pytest.approx(2.5)


def test_command_line_without_log_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "bench", "measure.py"), "offset",
                           str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "spo_ps" not in done.stdout
