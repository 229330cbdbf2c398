import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "layout", "margins.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import margins  # noqa: E402

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


def write(path, shapes, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def run(*paths):
    result = subprocess.run([sys.executable, SCRIPT, *map(str, paths)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            figures[key.strip()] = float(value.split()[0])
    return result.returncode, figures, result


def tap(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]


# a small metal1 line keeps every case a complete cell
QUIET_METAL = [(METAL1, (-50, -50, -49.8, -49))]


# latch-up distance

def test_lu_b_diagonal_worst_corner(tmp_path):
    # farthest N+ point (10, 0) lies 12 um across and 5 um below the tie: 13 um
    shapes = [(ACTIV, (0, 0, 10, 2))] + tap(-3, 5, -2, 6) + QUIET_METAL
    code, figures, _ = run(write(tmp_path / "pass.gds", shapes))
    assert code == 0
    assert figures["lu_b_margin_um"] == pytest.approx(7.0, abs=0.005)


def test_lu_b_failing_by_known_amount(tmp_path):
    # (30, 0) is 32 um across and 5 um below: 32.388 um
    shapes = [(ACTIV, (0, 0, 30, 2))] + tap(-3, 5, -2, 6) + QUIET_METAL
    code, figures, _ = run(write(tmp_path / "fail.gds", shapes))
    assert code == 1
    assert figures["lu_b_margin_um"] == pytest.approx(20 - 32.388, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_farther_area_and_the_nearer_tie(tmp_path, order):
    near = (ACTIV, (0, 0, 4, 1))
    far = (ACTIV, (0, 30, 4, 31))
    ties = tap(-2, 0, -1, 1) + tap(-2, 14, -1, 15)
    shapes = ([near, far] + ties)[::order] + QUIET_METAL
    code, figures, _ = run(write(tmp_path / "two.gds", shapes))
    # (4, 31) against the upper tie at (-1, 15): 5 across, 16 up
    assert code == 0
    assert figures["lu_b_margin_um"] == pytest.approx(20 - (5 ** 2 + 16 ** 2) ** 0.5, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_worst_file_wins_in_either_order(tmp_path, order):
    good = write(tmp_path / "good.gds", [(ACTIV, (0, 0, 10, 2))] + tap(-3, 5, -2, 6) + QUIET_METAL, "good")
    bad = write(tmp_path / "bad.gds", [(ACTIV, (0, 0, 30, 2))] + tap(-3, 5, -2, 6) + QUIET_METAL, "bad")
    code, figures, result = run(*[good, bad][::order])
    assert code == 1
    assert figures["lu_b_margin_um"] == pytest.approx(20 - 32.388, abs=0.005)
    assert "at bad" in result.stdout


def test_n_plus_inside_nwell_is_not_counted(tmp_path):
    shapes = [(ACTIV, (0, 0, 10, 2)), (ACTIV, (0, 40, 10, 42)), (NWELL, (-1, 39, 11, 43))]
    shapes += tap(-3, 5, -2, 6) + QUIET_METAL
    code, figures, _ = run(write(tmp_path / "well.gds", shapes))
    assert code == 0
    assert figures["lu_b_margin_um"] == pytest.approx(7.0, abs=0.005)


def test_n_plus_without_any_tie_fails(tmp_path):
    code, _, result = run(write(tmp_path / "untied.gds", [(ACTIV, (0, 0, 10, 2))] + QUIET_METAL))
    assert code == 1
    assert "no substrate tie" in result.stderr


# space beside wide lines

def spacing_case(path, shapes):
    return write(path, shapes + [(ACTIV, (-40, -40, -39, -39))] + tap(-42, -40, -41, -39))


@pytest.mark.parametrize("order", [1, -1])
def test_metal2_space_passing(tmp_path, order):
    shapes = [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.3, 5, 1.5))][::order]
    code, figures, _ = run(spacing_case(tmp_path / "m2.gds", shapes + QUIET_METAL))
    assert code == 0
    assert figures["wide_spacing_margin_um"] == pytest.approx(0.06, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_metal2_space_failing(tmp_path, order):
    shapes = [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.22, 5, 1.42))][::order]
    code, figures, _ = run(spacing_case(tmp_path / "m2.gds", shapes + QUIET_METAL))
    assert code == 1
    assert figures["wide_spacing_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_narrow_line_and_short_run_are_exempt(tmp_path):
    # 0.39 um is not wider than 0.39 um, and a run of 0.9 um is not above 1 um
    shapes = [(METAL2, (0, 0, 5, 0.39)), (METAL2, (0, 0.61, 5, 0.81)),
              (METAL2, (10, 0, 15, 1)), (METAL2, (10, 1.22, 10.9, 1.42))]
    code, figures, _ = run(spacing_case(tmp_path / "exempt.gds", shapes + QUIET_METAL))
    assert code == 0
    assert figures["wide_spacing_margin_um"] == pytest.approx(margins.SEARCH_UM)


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_takes_the_smaller_margin(tmp_path, order):
    # 0.08 um beside a 0.4 um line, 0.03 um beside another
    shapes = [(METAL1, (0, 0, 5, 0.4)), (METAL1, (0, 0.7, 5, 0.86)),
              (METAL1, (10, 0, 15, 0.4)), (METAL1, (10, 0.65, 15, 0.81))][::order]
    code, figures, _ = run(spacing_case(tmp_path / "m1.gds", shapes))
    assert code == 0
    assert figures["wide_spacing_margin_um"] == pytest.approx(0.03, abs=1e-6)


def test_very_wide_line_needs_0_6_um(tmp_path):
    # 0.5 um passes the 0.24 um rule and misses the 0.6 um rule by 0.1 um
    shapes = [(METAL3, (0, 0, 20, 12)), (METAL3, (0, 12.5, 15, 12.7))]
    code, figures, _ = run(spacing_case(tmp_path / "m3.gds", shapes + QUIET_METAL))
    assert code == 1
    assert figures["wide_spacing_margin_um"] == pytest.approx(-0.1, abs=1e-6)


def test_topmetal2_needs_5_um(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 55, 12))]
    code, figures, _ = run(spacing_case(tmp_path / "tm2.gds", shapes + QUIET_METAL))
    assert code == 1
    assert figures["wide_spacing_margin_um"] == pytest.approx(-1.0, abs=1e-6)


# inputs that must fail

def test_missing_file_fails(tmp_path):
    code, figures, result = run(tmp_path / "absent.gds")
    assert code == 1
    assert "no such file" in result.stderr
    assert not figures


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("HEADER 600\nBGNLIB this stream holds text and no records\n")
    code, figures, result = run(garbled)
    assert code == 1
    assert "unreadable" in result.stderr
    assert not figures


def test_truncated_file_fails(tmp_path):
    whole = write(tmp_path / "whole.gds", [(ACTIV, (0, 0, 10, 2))] + tap(-3, 5, -2, 6) + QUIET_METAL)
    data = open(whole, "rb").read()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    code, figures, _ = run(cut)
    assert code == 1
    assert not figures


def test_cell_without_activ_fails(tmp_path):
    code, _, result = run(write(tmp_path / "metal.gds", QUIET_METAL))
    assert code == 1
    assert "no Activ" in result.stderr


def test_cell_without_metal1_fails(tmp_path):
    code, _, result = run(write(tmp_path / "bare.gds", [(ACTIV, (0, 0, 10, 2))] + tap(-3, 5, -2, 6)))
    assert code == 1
    assert "no Metal1" in result.stderr


def test_no_arguments_fails():
    code, _, _ = run()
    assert code != 0


def rule_lines(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.match(r"^(\S+) \(.*\): margin (\S+) um at (\S+) \((\S+), (\S+)\)$", line)
        if match:
            found[match.group(1)] = (float(match.group(2)), match.group(3), float(match.group(4)),
                                     float(match.group(5)))
        elif ": no line within" in line:
            found[line.split()[0]] = None
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_each_rule_reports_its_own_margin_and_place(tmp_path, order):
    # metal1 0.03 um above M1.e, metal2 0.06 um above M2.e between y = 1 and 1.3
    shapes = [(METAL1, (20, 0, 25, 0.4)), (METAL1, (20, 0.65, 25, 0.81)),
              (METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.3, 5, 1.5))][::order]
    code, figures, result = run(spacing_case(tmp_path / "rules.gds", shapes))
    rules = rule_lines(result.stdout)
    assert code == 0
    assert rules["M1.e"][0] == pytest.approx(0.03, abs=1e-6)
    margin, cell, x, y = rules["M2.e"]
    assert cell == "case"
    assert (margin, x, y) == pytest.approx((0.06, 2.5, 1.15), abs=1e-6)
    assert rules["M3.e"] is None and rules["TM2.bR"] is None
    assert figures["wide_spacing_margin_um"] == pytest.approx(0.03, abs=1e-6)
    assert "by M1.e" in result.stdout
