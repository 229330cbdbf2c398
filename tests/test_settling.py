import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import settling  # noqa: E402
from settling import SettlingError  # noqa: E402

NS = 1e-9
UA = 1e-6
MV = 1e-3
START = 1000 * NS
CYCLE = 2 * NS
HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "bench", "settling.py")


def waveform(up=lambda t: 0.0, down=lambda t: 0.0, offset=lambda t: 0.0, nominal=100 * UA, cycles=400):
    """Cycle rows with each value taken at the middle of its cycle, t counted from START."""
    rows = []
    for index in range(cycles):
        low = START + index * CYCLE
        middle = (index + 0.5) * CYCLE
        rows.append((low, low + CYCLE, nominal * (1 + up(middle)) * CYCLE,
                     nominal * (1 + down(middle)) * CYCLE, offset(middle)))
    return rows


def log(cases):
    lines = []
    for name, nominal, rows in cases:
        lines.append(f"case {name} {START:.6e} {nominal:.6e}")
        lines += [f"cycle {name} " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def decay(size, tau):
    return lambda t: size * math.exp(-t / tau)


# known answers

def test_up_leg_known_answer():
    # 50% above final, tau 50 ns: inside 2% from 50 ln 25 = 160.9 ns, so the last cycle out ends at 160 ns
    rows = waveform(up=decay(0.5, 50 * NS))
    assert settling.settle_time(START, 100 * UA, rows, 5 * MV) == pytest.approx(160 * NS, abs=1e-15)


def test_down_leg_from_below():
    # 30% short, tau 100 ns: inside 2% from 100 ln 15 = 270.8 ns
    rows = waveform(down=decay(-0.3, 100 * NS))
    assert settling.settle_time(START, 100 * UA, rows, 5 * MV) == pytest.approx(270 * NS, abs=1e-15)


def test_dum_band_sets_the_time():
    # 10 mV decaying with tau 100 ns: 5 mV at 69.3 ns, 1 mV at 230.3 ns
    rows = waveform(offset=decay(10 * MV, 100 * NS))
    assert settling.settle_time(START, 100 * UA, rows, settling.STARTUP_DUM_V) == pytest.approx(70 * NS, abs=1e-15)
    assert settling.settle_time(START, 100 * UA, rows, settling.ENABLE_DUM_V) == pytest.approx(230 * NS, abs=1e-15)


def test_negative_dum_offset_counts():
    rows = waveform(offset=decay(-10 * MV, 100 * NS))
    assert settling.settle_time(START, 100 * UA, rows, settling.STARTUP_DUM_V) == pytest.approx(70 * NS, abs=1e-15)


def test_settled_from_the_start():
    assert settling.settle_time(START, 25 * UA, waveform(nominal=25 * UA), 1 * MV) == 0.0


def test_cycles_before_start_are_ignored():
    rows = waveform(up=decay(0.5, 50 * NS))
    early = [(START - 4 * NS, START - 2 * NS, 0.0, 0.0, 0.5), (START - 2 * NS, START, 0.0, 0.0, 0.5)]
    assert settling.settle_time(START, 100 * UA, early + rows, 5 * MV) == pytest.approx(160 * NS, abs=1e-15)


# worst of the cases

def test_worst_case_in_both_orders():
    slow = ("1", 100 * UA, waveform(up=decay(0.5, 50 * NS)))
    slower = ("0", 25 * UA, waveform(down=decay(-0.3, 100 * NS), nominal=25 * UA))
    for cases in ([slow, slower], [slower, slow]):
        worst = settling.worst_settle(settling.parse(log(cases)), 5 * MV)
        assert worst == pytest.approx(270 * NS, abs=1e-15)


def test_main_prints_the_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log([("1", 100 * UA, waveform(up=decay(0.5, 50 * NS)))]))
    done = subprocess.run([sys.executable, SCRIPT, "startup", str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.strip() == "time_ns = 160"
    done = subprocess.run([sys.executable, SCRIPT, "enable", str(path)], capture_output=True, text=True)
    assert done.stdout.strip() == "enable_settle_ns = 160"


# inputs that must fail

def test_leg_that_never_starts_fails():
    rows = waveform(up=lambda t: -1.0)
    with pytest.raises(SettlingError, match="not positive"):
        settling.settle_time(START, 100 * UA, rows, 5 * MV)


def test_leg_far_from_nominal_fails():
    rows = waveform(down=lambda t: -0.5)
    with pytest.raises(SettlingError, match="from"):
        settling.settle_time(START, 100 * UA, rows, 5 * MV)


def test_still_moving_at_the_end_fails():
    # 1% lower every 20 ns
    rows = waveform(up=lambda t: -0.01 * t / (20 * NS), cycles=60)
    with pytest.raises(SettlingError, match="still moving"):
        settling.settle_time(START, 100 * UA, rows, 5 * MV)


def test_dum_never_inside_fails():
    rows = waveform(offset=lambda t: 6 * MV)
    with pytest.raises(SettlingError, match="still moving"):
        settling.settle_time(START, 100 * UA, rows, 5 * MV)


def test_too_few_cycles_fail():
    with pytest.raises(SettlingError, match="fewer"):
        settling.settle_time(START, 100 * UA, waveform(cycles=settling.STABLE_CYCLES), 5 * MV)


def test_no_case_lines_fail():
    with pytest.raises(SettlingError, match="no 'case'"):
        settling.parse("cycle 1 0 2e-9 1e-13 1e-13 0\n")


def test_cycle_of_unknown_case_fails():
    text = log([("1", 100 * UA, waveform(cycles=30))]).replace("cycle 1 ", "cycle 2 ", 1)
    with pytest.raises(SettlingError, match="unknown case"):
        settling.parse(text)


def test_case_twice_fails():
    rows = waveform(cycles=30)
    with pytest.raises(SettlingError, match="twice"):
        settling.parse(log([("1", 100 * UA, rows), ("1", 100 * UA, rows)]))


def test_garbled_log_fails():
    with open(os.path.join(HERE, "cases", "garbled_settling.log")) as handle:
        with pytest.raises(SettlingError, match="not a number"):
            settling.parse(handle.read())


def test_short_row_fails():
    with open(os.path.join(HERE, "cases", "short_row_settling.log")) as handle:
        with pytest.raises(SettlingError, match="expected 6 values"):
            settling.parse(handle.read())


def test_nan_fails():
    with pytest.raises(SettlingError, match="nan"):
        settling.parse("case 1 1e-6 1e-4\ncycle 1 1e-6 1.002e-6 nan 2e-13 0\n")


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "startup", str(tmp_path / "absent.log")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""


def test_garbled_log_exits_nonzero():
    done = subprocess.run([sys.executable, SCRIPT, "startup", os.path.join(HERE, "cases", "garbled_settling.log")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""


def test_dum_inside_its_band_at_the_end_is_settled():
    # DUM is judged against OUT, not against its own last value, so a steady 0.8 mV holds in a 1 mV band
    rows = waveform(offset=lambda t: 0.8 * MV)
    assert settling.settle_time(START, 100 * UA, rows, settling.ENABLE_DUM_V) == 0.0
