import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import model  # noqa: E402
import model_measure as mm  # noqa: E402
from model_measure import ModelError  # noqa: E402

PS = 1e-12
FC = 1e-15
UA = 1e-6
CASES = os.path.join(HERE, "cases")
MODEL = [os.path.join(ROOT, "model", name) for name in ("chasp.sv", "chasp_pfd.sv", "chasp_pump.sv")]
CTRL = os.path.join(ROOT, "rtl", "chasp_ctrl.sv")


# waveforms

def test_integral_of_a_ramp_with_interpolated_ends():
    time = np.linspace(0, 10e-9, 11)
    assert mm.integral(time, time * 1e3, 2.5e-9, 7.5e-9) == pytest.approx(1e3 * (7.5e-9 ** 2 - 2.5e-9 ** 2) / 2)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ModelError):
        mm.integral(time, time, 5e-9, 11e-9)


def test_crossing_finds_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert mm.crossing(time, wave, 0.25, True, 0, 4) == pytest.approx(0.25)
    assert mm.crossing(time, wave, 0.25, False, 0, 4) == pytest.approx(2.75)
    with pytest.raises(ModelError):
        mm.crossing(time, wave, 2.0, True, 0, 4)


# held currents and switch edges

def held_wave(levels, spacing=1e-9):
    """A current that holds each level for one spacing."""
    time = np.arange(0, len(levels) * spacing, spacing / 10)
    return time, np.array([levels[int(t // spacing)] for t in time])


def test_current_table_gives_magnitudes_in_order():
    time, current = held_wave([100e-6, 101e-6, -99e-6, -98e-6])
    steps = [(0.4, "up", 0.1e-9, 0.9e-9), (0.7, "up", 1.1e-9, 1.9e-9),
             (0.7, "dn", 2.1e-9, 2.9e-9), (0.4, "dn", 3.1e-9, 3.9e-9)]
    grid, up, down = mm.current_table(time, current, steps)
    assert grid == [0.4, 0.7]
    assert up == pytest.approx([100e-6, 101e-6])
    assert down == pytest.approx([98e-6, 99e-6])


def test_current_table_refuses_a_current_the_wrong_way():
    time, current = held_wave([100e-6, 99e-6])
    with pytest.raises(ModelError):
        mm.current_table(time, current, [(0.4, "up", 0.1e-9, 0.9e-9), (0.4, "dn", 1.1e-9, 1.9e-9)])


def test_current_table_refuses_a_missing_side():
    time, current = held_wave([100e-6, -99e-6])
    with pytest.raises(ModelError):
        mm.current_table(time, current, [(0.4, "up", 0.1e-9, 0.9e-9), (0.7, "dn", 1.1e-9, 1.9e-9)])


def ramp(time, at, low, high, width=20e-12):
    return low + (high - low) * np.clip((time - at) / width, 0, 1)


def test_pulse_timing_reads_each_edge():
    time = np.arange(0, 3e-9, 1e-12)
    waves = {"time": time,
             "ref": ramp(time, 1.00e-9, 0, 1.2), "fb": ramp(time, 1.01e-9, 0, 1.2),
             "up_n": ramp(time, 1.09e-9, 1.2, 0) + ramp(time, 1.20e-9, 0, 1.2),
             "dn_n": ramp(time, 1.11e-9, 1.2, 0) + ramp(time, 1.21e-9, 0, 1.2),
             "gp_out": ramp(time, 1.19e-9, 1.2, 0) + ramp(time, 1.37e-9, 0, 1.2), "gp_dum": np.full_like(time, 0.6),
             "gn_out": ramp(time, 1.22e-9, 0, 1.2) + ramp(time, 1.39e-9, 1.2, 0) - 1.2, "gn_dum": np.full_like(time, 0.6)}
    timing = mm.pulse_timing(waves, 1.0e-9, 1.0e-9, 0.6)
    # the pins cross mid-rail 10 ps into their ramps, the outputs too
    assert timing["up_delay"] == pytest.approx(90e-12, abs=0.01e-12)
    assert timing["dn_delay"] == pytest.approx(100e-12, abs=0.01e-12)
    assert timing["reset"] == pytest.approx(90e-12, abs=0.01e-12)
    assert timing["up_on"] == pytest.approx(100e-12, abs=0.01e-12)
    assert timing["dn_on"] == pytest.approx(110e-12, abs=0.01e-12)
    assert timing["up_off"] == pytest.approx(170e-12, abs=0.01e-12)
    assert timing["dn_off"] == pytest.approx(190e-12, abs=0.01e-12)


def test_pulse_timing_without_overlap_fails():
    time = np.arange(0, 3e-9, 1e-12)
    waves = {"time": time, "ref": ramp(time, 1.0e-9, 0, 1.2), "fb": ramp(time, 1.0e-9, 0, 1.2),
             "up_n": ramp(time, 1.05e-9, 1.2, 0) + ramp(time, 1.10e-9, 0, 1.2),
             "dn_n": ramp(time, 1.20e-9, 1.2, 0) + ramp(time, 1.30e-9, 0, 1.2),
             "gp_out": np.full_like(time, 1.2), "gp_dum": np.zeros_like(time),
             "gn_out": np.zeros_like(time), "gn_dum": np.full_like(time, 1.2)}
    with pytest.raises(ModelError):
        mm.pulse_timing(waves, 1.0e-9, 1.0e-9, 0.6)


def test_edge_charges_recover_what_was_put_in():
    """A held run built from steps of the held current at each pair crossing, with known charges."""
    up_a, dn_a = 100e-6, 80e-6
    edges = {"up_on": 10e-9, "dn_pulse": 20e-9, "dn_on": 30e-9, "up_pulse": 40e-9}
    time = np.arange(0, 45e-9, 1e-12)
    up_pair = np.full_like(time, -1.0)
    dn_pair = np.full_like(time, -1.0)
    up_pair[(time > 10.2e-9) & (time < 20.3e-9)] = 1.0
    up_pair[(time > 40.2e-9) & (time < 40.35e-9)] = 1.0
    dn_pair[(time > 20.2e-9) & (time < 20.33e-9)] = 1.0
    dn_pair[(time > 30.2e-9) & (time < 40.3e-9)] = 1.0
    current = up_a * (up_pair > 0) - dn_a * (dn_pair > 0)
    # every turn-on carries its own charge, the short pulses' too
    charges = {10.25e-9: -7 * FC, 30.25e-9: 5 * FC, 20.25e-9: 5 * FC, 40.25e-9: -7 * FC,
               20.35e-9: 1.5 * FC, 40.4e-9: 0.5 * FC}
    for at, charge in charges.items():
        current[np.argmin(abs(time - at))] += charge / 1e-12
    got = mm.edge_charges(time, current, up_pair, dn_pair, edges, up_a, dn_a)
    assert got["up_on"] == pytest.approx(-7 * FC, abs=0.02 * FC)
    assert got["dn_on"] == pytest.approx(5 * FC, abs=0.02 * FC)
    # each ending carries the turn-off charges of both switches, 1.5 and 0.5 fC, shared evenly
    assert got["up_off"] + got["dn_off"] == pytest.approx(1.0 * FC, abs=0.02 * FC)
    assert got["up_off"] == pytest.approx(got["dn_off"])


def test_edge_charges_need_every_edge():
    time = np.arange(0, 45e-9, 1e-12)
    with pytest.raises(ModelError):
        mm.edge_charges(time, np.zeros_like(time), -np.ones_like(time), -np.ones_like(time),
                        {"up_on": 10e-9, "dn_on": 30e-9}, 100e-6, 100e-6)


# capacitances

def test_capacitance_of_a_probed_node():
    omega = 2 * math.pi * 10e6
    voltage = 1 / complex(1e-3, omega * 100e-15)
    assert mm.capacitance_f(10e6, 1.0, voltage.real, voltage.imag) == pytest.approx(100e-15)


def test_an_inductive_node_fails():
    with pytest.raises(ModelError):
        mm.capacitance_f(10e6, 1.0, 1.0, 1.0)


def filter_impedance(frequency, resistance, c1, c2):
    omega = 2 * math.pi * frequency
    value = 1 / (1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1)))
    return (frequency, value.real, value.imag)


def test_filter_values_are_recovered():
    got = mm.filter_values(filter_impedance(1e3, 3e3, 30e-12, 3e-12), filter_impedance(10e6, 3e3, 30e-12, 3e-12))
    assert got == pytest.approx((3e3, 30e-12, 3e-12), rel=1e-6)
    # the capacitors told apart: a filter with them swapped is not this one
    swapped = mm.filter_values(filter_impedance(1e3, 3e3, 3e-12, 30e-12), filter_impedance(10e6, 3e3, 3e-12, 30e-12))
    assert swapped == pytest.approx((3e3, 3e-12, 30e-12), rel=1e-6)


def test_filter_values_need_frequencies_apart():
    with pytest.raises(ModelError):
        mm.filter_values(filter_impedance(1e6, 3e3, 30e-12, 3e-12), filter_impedance(10e6, 3e3, 30e-12, 3e-12))


# comparison

def curve(icp_up, icp_dn, offset, span):
    return [(span, e * PS, (icp_up if e > 0 else icp_dn) * e * PS + offset) for e in (0, 10, -10, 400, -400)]


def test_worst_difference_as_a_share_of_full_scale():
    transistor = curve(100 * UA, 100 * UA, 0, 1) + curve(25 * UA, 25 * UA, 0, 0)
    # 1 fC off everywhere in the high range is 2.5% of 40 fC
    model_rows = curve(100 * UA, 100 * UA, 1 * FC, 1) + curve(25 * UA, 25 * UA, 0, 0)
    worst, span, error = mm.charge_error_pct_fs(transistor, model_rows, {1: 100 * UA, 0: 25 * UA})
    assert worst == pytest.approx(2.5)
    assert span == 1


def test_worst_is_picked_in_either_range():
    transistor = curve(100 * UA, 100 * UA, 0, 1) + curve(25 * UA, 25 * UA, 0, 0)
    icp = {1: 100 * UA, 0: 25 * UA}
    # 0.5 fC off in the low range is 5%, against 1 fC in the high range at 2.5%
    low_worse = curve(100 * UA, 100 * UA, 1 * FC, 1) + curve(25 * UA, 25 * UA, -0.5 * FC, 0)
    assert mm.charge_error_pct_fs(transistor, low_worse, icp)[:2] == (pytest.approx(5.0), 0)
    high_worse = curve(100 * UA, 100 * UA, 3 * FC, 1) + curve(25 * UA, 25 * UA, -0.5 * FC, 0)
    assert mm.charge_error_pct_fs(transistor, high_worse, icp)[:2] == (pytest.approx(7.5), 1)


def test_worst_point_within_a_range():
    transistor = curve(100 * UA, 100 * UA, 0, 1)
    model_rows = [(s, e, q + (2 * FC if e == -400 * PS else 0.5 * FC if e == 10 * PS else 0)) for s, e, q in transistor]
    worst, span, error = mm.charge_error_pct_fs(transistor, model_rows, {1: 100 * UA})
    assert (worst, error) == (pytest.approx(5.0), -400)
    model_rows = [(s, e, q + (0.5 * FC if e == -400 * PS else 2 * FC if e == 10 * PS else 0)) for s, e, q in transistor]
    assert mm.charge_error_pct_fs(transistor, model_rows, {1: 100 * UA})[2] == 10


def test_a_point_missing_on_either_side_fails():
    transistor = curve(100 * UA, 100 * UA, 0, 1)
    with pytest.raises(ModelError):
        mm.charge_error_pct_fs(transistor, transistor[:-1], {1: 100 * UA})
    with pytest.raises(ModelError):
        mm.charge_error_pct_fs(transistor[1:], transistor, {1: 100 * UA})


def test_a_range_without_icp_fails():
    transistor = curve(100 * UA, 100 * UA, 0, 1)
    with pytest.raises(ModelError):
        mm.charge_error_pct_fs(transistor, transistor, {0: 25 * UA})


def test_a_point_twice_fails():
    transistor = curve(100 * UA, 100 * UA, 0, 1)
    with pytest.raises(ModelError):
        mm.by_point(transistor + transistor[:1])


# simulator output

def test_garbled_columns_fail():
    with pytest.raises(ModelError):
        mm.read_columns(os.path.join(CASES, "garbled_model_columns.dat"), ["ref"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        mm.read_columns(str(tmp_path / "nothing.dat"), ["ref"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time ref\n 0 1\n 1e-12 2\n")
    assert list(mm.read_columns(str(path), ["ref"])["ref"]) == [1, 2]
    with pytest.raises(ModelError):
        mm.read_columns(str(path), ["fb"])


def test_tagged_rows_refuse_garbled_or_absent_lines():
    assert mm.tagged_rows("x\nprobe 1 2.5\n", "probe", 2) == [(1.0, 2.5)]
    with pytest.raises(ModelError):
        mm.tagged_rows("probe 1 nan\n", "probe", 2)
    with pytest.raises(ModelError):
        mm.tagged_rows("probe 1\n", "probe", 2)
    with pytest.raises(ModelError):
        mm.tagged_rows("other 1 2\n", "probe", 2)


# loop records

def test_phase_errors_pair_the_nearest_edge_with_its_sign():
    got = mm.phase_errors([2e-9, 4e-9], [1.9e-9, 4.05e-9], 2e-9)
    assert got == [(2e-9, pytest.approx(-0.1e-9)), (4e-9, pytest.approx(0.05e-9))]
    with pytest.raises(ModelError):
        mm.phase_errors([2e-9, 8e-9], [2e-9], 2e-9)


def test_settle_time_of_a_decay():
    times = np.arange(0, 10e-6, 2e-9)
    values = 4.0 + 100 * np.exp(-times / 1e-6)
    settled, final = mm.settle_time(times, values, 5.0, 0.0)
    assert settled == pytest.approx(1e-6 * math.log(100 / 5), abs=3e-9)
    assert final == pytest.approx(4.0, abs=0.01)


def test_a_record_that_never_settles_fails():
    times = np.arange(0, 10e-6, 2e-9)
    with pytest.raises(ModelError):
        mm.settle_time(times, 100 * np.sin(times * 2e6), 5.0, 0.0)


def test_fundamental_and_spur():
    times = np.arange(25600) * 5e-12
    values = 0.55 + 1e-3 * np.sin(2 * np.pi * 500e6 * times + 0.3) + 3e-3 * np.sin(2 * np.pi * 1e9 * times)
    amplitude = mm.fundamental(times, values, 500e6)
    assert amplitude == pytest.approx(1e-3, rel=1e-6)
    assert mm.spur_dbc(amplitude, 1e9, 500e6) == pytest.approx(-60.0, abs=1e-4)
    with pytest.raises(ModelError):
        mm.fundamental(times[:-100], values[:-100], 500e6)


# the bench's plan

def test_the_sweeps_cover_the_charge_bench_errors_once():
    assert sorted(model.errors_ps()) == sorted([0, 10, -10, 20, -20, 50, -50, 100, -100, 200, -200, 400, -400])


def test_held_plan_windows_and_edges_fit_the_run():
    plan = model.held_plan()
    assert all(0 < start < stop <= plan["stop"] for *_, start, stop in plan["windows"])
    for span in model.RANGES:
        assert {name for s, name in plan["edges"] if s == span} == {"up_on", "dn_pulse", "dn_on", "up_pulse"}
        for side in ("up", "dn"):
            assert sorted(v for s, d, v, *_ in plan["windows"] if s == span and d == side) == model.VOUT_GRID
    edges = sorted(plan["ref"] + plan["fb"])
    assert all(later - earlier >= 2e-9 or later == earlier for earlier, later in zip(edges, edges[1:]))


# the model in Icarus

def compile_bench(tmp_path, top, sources):
    program = str(tmp_path / f"{top}.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", top, "-o", program] + sources,
                   check=True, capture_output=True, text=True)
    return program


PARAMETERS = {
    "up_delay_ps": 90, "dn_delay_ps": 90, "reset_ps": 100, "up_on_ps": 0, "up_off_ps": 0, "dn_on_ps": 0,
    "dn_off_ps": 0, "src_p_ff": 0, "src_n_ff": 0, "vout_points": 2, "vout_first": 0.4, "vout_step": 0.3,
    "up_high_0": 100e-6, "up_high_1": 100e-6, "dn_high_0": 90e-6, "dn_high_1": 90e-6,
    "up_low_0": 20e-6, "up_low_1": 20e-6, "dn_low_0": 30e-6, "dn_low_1": 30e-6,
    **{f"{edge}_{span}_fc": 0 for edge in ("up_on", "up_off", "dn_on", "dn_off") for span in ("high", "low")},
}


@pytest.fixture(scope="module")
def charge_program(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("model")
    return compile_bench(tmp_path, "model_charge", [os.path.join(ROOT, "bench", "model_charge.sv")] + MODEL + [CTRL])


def model_charges(program, **changes):
    values = PARAMETERS | changes
    arguments = ["+require_params", "+errors=3", "+error_0=0", "+error_1=100", "+error_2=-100", "+settle=1",
                 "+vout=0.55"] + [f"+{name}={value}" for name, value in values.items()]
    done = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        raise ModelError(done.stdout + done.stderr)
    return {(int(s), round(e / PS)): q / FC for s, e, q in mm.tagged_rows(done.stdout, "charge", 3)}


def test_model_charge_per_cycle(charge_program):
    got = model_charges(charge_program)
    # high: 100 uA up and 90 uA down, each for the 100 ps reset plus the time its edge comes first
    assert got[(1, 0)] == pytest.approx(1.0, abs=1e-6)
    assert got[(1, 100)] == pytest.approx(11.0, abs=1e-6)
    assert got[(1, -100)] == pytest.approx(-8.0, abs=1e-6)
    # low: 20 uA up and 30 uA down
    assert got[(0, 0)] == pytest.approx(-1.0, abs=1e-6)
    assert got[(0, 100)] == pytest.approx(1.0, abs=1e-6)
    assert got[(0, -100)] == pytest.approx(-4.0, abs=1e-6)


def test_model_switch_timing_and_set_delays(charge_program):
    # the up switch on 10 ps late and off 30 ps late: 20 ps more at 100 uA
    assert model_charges(charge_program, up_on_ps=10, up_off_ps=30)[(1, 0)] == pytest.approx(3.0, abs=1e-6)
    # a later down set widens the up pulse by 10 ps, as a 10 ps lag would
    assert model_charges(charge_program, dn_delay_ps=100)[(1, 0)] == pytest.approx(2.0, abs=1e-6)


def test_model_edge_charges_belong_to_their_range(charge_program):
    got = model_charges(charge_program, up_on_high_fc=-7, dn_off_low_fc=0.5)
    assert got[(1, 0)] == pytest.approx(1.0 - 7.0, abs=1e-6)
    assert got[(0, 0)] == pytest.approx(-1.0 + 0.5, abs=1e-6)


def test_model_without_a_parameter_fails(charge_program):
    values = dict(PARAMETERS)
    del values["dn_off_ps"]
    arguments = ["+require_params", "+errors=1", "+error_0=0", "+settle=1", "+vout=0.55"]
    done = subprocess.run(["vvp", "-n", charge_program] + arguments + [f"+{n}={v}" for n, v in values.items()],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "dn_off_ps" in done.stdout + done.stderr


def test_source_nodes_take_their_share_of_an_out_step(tmp_path):
    program = compile_bench(tmp_path, "model_share_tb", [os.path.join(CASES, "model_share_tb.sv"), MODEL[2]])
    values = PARAMETERS | {"src_p_ff": 100, "src_n_ff": 50}
    done = subprocess.run(["vvp", "-n", program, "+require_params"] + [f"+{n}={v}" for n, v in values.items()],
                          capture_output=True, text=True, timeout=60, check=True)
    got = dict((words[1], float(words[2]) / FC) for words in map(str.split, done.stdout.splitlines())
               if words[:1] == ["charge"])
    # 20 fC up less 100 fF times 10 mV, 18 fC down less 50 fF times 10 mV
    assert got["up"] == pytest.approx(19.0, abs=1e-6)
    assert got["dn"] == pytest.approx(-18.5, abs=1e-6)


def test_loop_filter_follows_its_exact_step_response(tmp_path):
    program = compile_bench(tmp_path, "model_lpf_tb", [os.path.join(CASES, "model_lpf_tb.sv"),
                                                        os.path.join(ROOT, "model", "chasp_lpf.sv")])
    arguments = ["+require_params", "+lpf_r_ohm=3000", "+lpf_c1_pf=30", "+lpf_c2_pf=3", "+lpf_step_ps=10",
                 "+lpf_start_v=0.55"]
    done = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True, timeout=60, check=True)
    got = {round(time): volts for time, volts in mm.tagged_rows(done.stdout, "out", 2)}
    resistance, c1, c2, current = 3e3, 30e-12, 3e-12, 100e-6
    tau = resistance * c1 * c2 / (c1 + c2)
    across_end = current * resistance * c1 / (c1 + c2) * (1 - math.exp(-1e-9 / tau))

    def expected(at_ps):
        at_ns = at_ps / 1e3
        if at_ns <= 2:
            t = (at_ns - 1) * 1e-9
            return 0.55 + current * t / (c1 + c2) + current * resistance * (c1 / (c1 + c2)) ** 2 * (1 - math.exp(-t / tau))
        return 0.55 + current * 1e-9 / (c1 + c2) + c1 / (c1 + c2) * across_end * math.exp(-(at_ns - 2) * 1e-9 / tau)

    assert sorted(got) == [1500, 3000, 10000, 100000]
    for at_ps, volts in got.items():
        assert volts == pytest.approx(expected(at_ps), abs=1e-9)


@pytest.mark.parametrize("volts, period_ps", [(0.65, 25 / 12.6e9 / PS), (0.45, 25 / 12.4e9 / PS)])
def test_vco_and_divider_period(tmp_path, volts, period_ps):
    program = compile_bench(tmp_path, "model_vco_tb", [os.path.join(CASES, "model_vco_tb.sv"),
                                                        os.path.join(ROOT, "model", "chasp_vco.sv"),
                                                        os.path.join(ROOT, "model", "chasp_div.sv")])
    arguments = ["+require_params", f"+v_ctrl={volts}", "+vco_center_ghz=12.5", "+vco_center_v=0.55",
                 "+vco_gain_ghz_per_v=1"]
    done = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True, timeout=60, check=True)
    # each half period is rounded to the femtosecond
    assert mm.tagged_rows(done.stdout, "period", 1)[0][0] == pytest.approx(period_ps, abs=0.05)
