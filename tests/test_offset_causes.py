import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import offset_causes  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
UA = 1e-6
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "bench", "offset_causes.py")


def write_run(folder, name, lag_ps, dum_mv):
    run = folder / name
    run.mkdir()
    lines = [f"charge {e * PS:g} {100 * UA * (e - lag_ps) * PS:g}" for e in (-10, 10, lag_ps - 0.4, lag_ps + 0.4)]
    lines.append(f"dum_minus_out_mv = {dum_mv}")
    (run / "run.log").write_text("\n".join(lines) + "\n")


def test_fit_finds_a_known_line():
    points = [(dum, 0.5 + 2.5 * dum) for dum in (-0.4, 0.1, 0.3, 0.6)]
    slope, intercept, r2, _, left = offset_causes.fit(points)
    assert slope == pytest.approx(2.5)
    assert intercept == pytest.approx(0.5)
    assert r2 == pytest.approx(1.0)
    assert left == pytest.approx(0.0, abs=1e-9)


def test_fit_keeps_a_negative_slope_in_either_order():
    points = [(dum, 1.0 - 3.0 * dum) for dum in (0.2, -0.5, 0.7)]
    assert offset_causes.fit(points)[0] == pytest.approx(-3.0)
    assert offset_causes.fit(points[::-1])[0] == pytest.approx(-3.0)


def test_fit_with_two_samples_fails():
    with pytest.raises(MeasureError):
        offset_causes.fit([(0.1, 1.0), (0.2, 2.0)])


def test_folders_read_with_their_signs(tmp_path):
    for sample, (lag, dum) in enumerate([(2.0, 0.5), (-1.0, -0.7), (0.5, 0.1)], 1):
        write_run(tmp_path, f"tt_vout_0.55_sample_{sample}", lag, dum)
    write_run(tmp_path, "tt_vout_0.55", 9.0, 9.0)
    levels = offset_causes.collect(tmp_path)
    assert sorted(levels) == [0.55]
    flat = [value for point in sorted(levels[0.55]) for value in point]
    assert flat == pytest.approx([-0.7, -1.0, 0.1, 0.5, 0.5, 2.0])


def test_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "Slope" not in done.stdout


def test_garbled_log_fails(tmp_path):
    for sample in (1, 2, 3):
        write_run(tmp_path, f"tt_vout_0.4_sample_{sample}", 1.0 * sample, 0.1 * sample)
    (tmp_path / "tt_vout_0.4_sample_2" / "run.log").write_text("charge 1e-11 oops\ndum_minus_out_mv = 0.2\n")
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_log_without_dum_line_fails(tmp_path):
    write_run(tmp_path, "tt_vout_0.7_sample_1", 1.0, 0.2)
    log = tmp_path / "tt_vout_0.7_sample_1" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "dum" not in line) + "\n")
    with pytest.raises(MeasureError):
        offset_causes.collect(tmp_path)
