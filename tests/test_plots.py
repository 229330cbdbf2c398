import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CHARGE_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
iout                =  1.000000e-04 from=  6.000000e-08 to=  7.000000e-08
dc 1 1 1.0e-04
dc 1 0 -1.02e-04
dc 0 1 2.5e-05
dc 0 0 -2.5e-05
charge 1 0 -3.0E-16
charge 1 1e-10 1.07E-14
charge 1 -1e-10 -1.03E-14
charge 0 0 1.0E-16
charge 0 4e-10 1.01E-14
charge 0 -4e-10 -0.99E-14
charge_fc = 0.2
"""

CURRENTS_LOG = """\
current 1 1 0.55 0.000101
current 1 1 0.4 0.000100
current 1 -1 0.4 -0.000102
current 1 -1 0.55 -0.000103
current 0 1 0.4 2.5e-05
current 0 -1 0.4 -2.6e-05
"""

ONTIME_LOG = """\
gate_up_on              =  4.121194e-08
gate_up_on_ps = 200
gate_up_off_ps = 380
gate_dn_on_ps = 210
gate_dn_off_ps = 410
charge_fc = -0.35
"""

NOISE_LOG = """\
up_high_1m_pa = 10
down_high_1m_pa = 10
up_high_10m_pa = 99
down_high_10m_pa = 99
up_low_1m_pa = 4
down_low_1m_pa = 3
"""


# charge and current samples

def test_charge_known_answer():
    curves = plots.charge_curves(CHARGE_LOG)
    assert curves[1] == [(-100.0, pytest.approx(-10.3)), (0.0, pytest.approx(-0.3)), (100.0, pytest.approx(10.7))]
    assert dict(curves[0])[400.0] == pytest.approx(10.1)


def test_charge_error_known_answer():
    # 10% above Icp: 1 fC of excess at 100 ps and 100 uA, bound of 1 fC there and 0.3 fC at zero
    points = [(lag, 1.1 * 100e-6 * lag * 1e-12 / 1e-15 + 0.2) for lag in (-100.0, 0.0, 100.0)]
    rows = plots.charge_error(points, 100e-6)
    assert rows == [(-100.0, pytest.approx(-1.0), pytest.approx(1.0)), (0.0, 0.0, 0.3),
                    (100.0, pytest.approx(1.0), pytest.approx(1.0))]


def test_pump_current_is_mean_of_magnitudes():
    icp = plots.pump_current(CHARGE_LOG)
    assert icp[1] == pytest.approx(101e-6)
    assert icp[0] == pytest.approx(25e-6)


def test_currents_known_answer():
    curves = plots.current_curves(CURRENTS_LOG)
    assert curves[(1, 1)] == [(0.4, pytest.approx(100.0)), (0.55, pytest.approx(101.0))]
    assert curves[(1, -1)] == [(0.4, pytest.approx(102.0)), (0.55, pytest.approx(103.0))]
    assert curves[(0, -1)] == [(0.4, pytest.approx(26.0))]


@pytest.mark.parametrize("line", [
    "charge 1 1e-11",
    "charge 1 1e-11 abc",
    "charge 1 1e-11 nan",
    "charge 1 0 2e-16",
])
def test_garbled_charge_fails(line):
    with pytest.raises(PlotError):
        plots.charge_curves(CHARGE_LOG + line + "\n")


def test_charge_without_a_range_fails():
    high_only = "\n".join(line for line in CHARGE_LOG.splitlines() if not line.startswith("charge 0"))
    with pytest.raises(PlotError, match="low range"):
        plots.charge_curves(high_only)


def test_charge_without_zero_error_fails():
    with pytest.raises(PlotError, match="zero phase error"):
        plots.charge_curves(CHARGE_LOG.replace("charge 0 0 1.0E-16\n", ""))


def test_no_charge_lines_fails():
    with pytest.raises(PlotError):
        plots.charge_curves("Doing analysis at TEMP = 27\n")


@pytest.mark.parametrize("broken", [
    CHARGE_LOG.replace("dc 1 0 -1.02e-04", "dc 1 0 1.02e-04"),
    CHARGE_LOG.replace("dc 0 0 -2.5e-05\n", ""),
])
def test_bad_pump_current_fails(broken):
    with pytest.raises(PlotError):
        plots.pump_current(broken)


@pytest.mark.parametrize("broken", [
    CURRENTS_LOG.replace("current 1 -1 0.4 -0.000102", "current 1 -1 0.4 0.000102"),
    CURRENTS_LOG.replace("current 0 -1 0.4 -2.6e-05\n", ""),
    CURRENTS_LOG + "current 1 1 0.4 0.000100\n",
    CURRENTS_LOG + "current 1 2 0.4 0.000100\n",
    CURRENTS_LOG + "current 1 1 0.45\n",
])
def test_garbled_currents_fail(broken):
    with pytest.raises(PlotError):
        plots.current_curves(broken)


# phase noise

def test_phase_noise_known_answer():
    # 10 pA/rtHz each side, 10% on, 100 uA: S_theta = 2e-23 / (1e-4 / 2 pi)^2
    s_theta, dbc = plots.phase_noise(10e-12, 10e-12, 200e-12, 2e-9, 100e-6)
    assert s_theta == pytest.approx(2e-23 * (2 * math.pi / 1e-4) ** 2, rel=1e-9)
    assert dbc == pytest.approx(-134.04, abs=0.01)


def test_phase_noise_scales_with_current_and_sides():
    _, high = plots.phase_noise(10e-12, 10e-12, 200e-12, 2e-9, 100e-6)
    _, low = plots.phase_noise(10e-12, 10e-12, 200e-12, 2e-9, 25e-6)
    _, one_side = plots.phase_noise(10e-12, 1e-30, 200e-12, 2e-9, 100e-6)
    assert low - high == pytest.approx(20 * math.log10(4), abs=1e-6)
    assert high - one_side == pytest.approx(10 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("arguments", [
    (0.0, 1e-11, 2e-10, 2e-9, 1e-4),
    (1e-11, 1e-11, 3e-9, 2e-9, 1e-4),
    (1e-11, 1e-11, 2e-10, 2e-9, -1e-4),
])
def test_phase_noise_rejects_bad_inputs(arguments):
    with pytest.raises(PlotError):
        plots.phase_noise(*arguments)


def test_on_time_takes_the_longer_side_in_both_orders():
    assert plots.on_time_ps(ONTIME_LOG) == pytest.approx(200.0)
    swapped = ONTIME_LOG.replace("gate_up", "gate_tmp").replace("gate_dn", "gate_up").replace("gate_tmp", "gate_dn")
    assert plots.on_time_ps(swapped) == pytest.approx(200.0)
    shorter_down = ONTIME_LOG.replace("gate_dn_off_ps = 410", "gate_dn_off_ps = 300")
    assert plots.on_time_ps(shorter_down) == pytest.approx(180.0)


def test_on_time_missing_or_reversed_fails():
    with pytest.raises(PlotError, match="gate_dn_off_ps"):
        plots.on_time_ps(ONTIME_LOG.replace("gate_dn_off_ps = 410\n", ""))
    with pytest.raises(PlotError, match="not positive"):
        plots.on_time_ps(ONTIME_LOG.replace("gate_up_off_ps = 380", "gate_up_off_ps = 150"))


def test_spot_noise_reads_one_megahertz():
    noise = plots.spot_noise(NOISE_LOG)
    assert noise[1] == (pytest.approx(10e-12), pytest.approx(10e-12))
    assert noise[0] == (pytest.approx(4e-12), pytest.approx(3e-12))
    with pytest.raises(PlotError, match="down_low_1m_pa"):
        plots.spot_noise(NOISE_LOG.replace("down_low_1m_pa = 3\n", ""))
    with pytest.raises(PlotError):
        plots.spot_noise(NOISE_LOG.replace("down_low_1m_pa = 3", "down_low_1m_pa = nan"))


def test_noise_table_refers_to_ref_and_vco():
    lines = plots.noise_table(NOISE_LOG, ONTIME_LOG)
    high = next(line for line in lines if line.startswith("high range"))
    assert "L -134.0 dBc/Hz at REF" in high
    assert "-106.1 dBc/Hz at the VCO" in high


# command line

def test_missing_log_fails(tmp_path, capsys):
    currents = tmp_path / "currents.log"
    currents.write_text(CURRENTS_LOG)
    code = plots.main(["--charge", str(tmp_path / "absent.log"), "--currents", str(currents), "--out", str(tmp_path)])
    assert code == 1
    assert "no charge bench log" in capsys.readouterr().err


def test_pictures_are_written_and_small(tmp_path):
    charge = tmp_path / "charge.log"
    currents = tmp_path / "currents.log"
    charge.write_text(CHARGE_LOG)
    currents.write_text(CURRENTS_LOG)
    code = plots.main(["--charge", str(charge), "--currents", str(currents), "--model-charge", str(charge),
                       "--out", str(tmp_path / "pictures")])
    assert code == 0
    for name in ("plot_charge.png", "plot_currents.png"):
        size = (tmp_path / "pictures" / name).stat().st_size
        assert 0 < size < 80_000
