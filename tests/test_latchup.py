import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "latchup.py"

# Boxes by layer name, in um, written to a GDS by the klayout Python.
WRITER = r"""
import json, sys
import klayout.db as db
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "digisub": (60, 0)}
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("probe")
for name, left, bottom, right, top_edge in json.loads(sys.argv[2]):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top_edge))
layout.write(sys.argv[1])
"""


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it names the Python with the klayout module")
    return python


def run(command):
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120)


def tie(left, bottom, right, top):
    return [["activ", left, bottom, right, top], ["psd", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1]]


def nactiv(left, bottom, right, top):
    return [["activ", left, bottom, right, top]]


def judge(tmp_path, boxes, name="probe.gds"):
    gds = tmp_path / name
    result = run([klayout_python(), "-c", WRITER, str(gds), json.dumps(boxes)])
    assert result.returncode == 0, result.stderr
    return run([klayout_python(), str(CHECK), str(gds), "--report", str(tmp_path / "probe.latchup")])


def figure(result):
    found = re.search(r"farthest N\+Activ part ([0-9.]+) um", result.stdout)
    assert found, result.stdout + result.stderr
    return float(found.group(1))


# LIMIT
# A tie of 1 um at the origin and a strip of N+Activ to its right, whose far edge is the farthest part.

@pytest.mark.parametrize("reach, passed", [(19.99, True), (20.01, False)])
def test_straight_reach_either_side_of_the_limit(tmp_path, reach, passed):
    result = judge(tmp_path, tie(0, 0, 1, 1) + nactiv(1 + reach - 0.5, 0, 1 + reach, 1))
    assert (result.returncode == 0) is passed, result.stdout + result.stderr
    assert figure(result) == pytest.approx(reach, abs=0.006)
    assert (tmp_path / "probe.latchup").exists() is passed


# Far corner at (12, 16) from the tie's corner, 20 um away, where a Manhattan reach would be 28.
@pytest.mark.parametrize("scale, passed", [(0.999, True), (1.001, False)])
def test_diagonal_reach_is_euclidean(tmp_path, scale, passed):
    x, y = 1 + 12 * scale, 1 + 16 * scale
    result = judge(tmp_path, tie(0, 0, 1, 1) + nactiv(x - 0.3, y - 0.3, x, y))
    assert (result.returncode == 0) is passed, result.stdout + result.stderr
    assert figure(result) == pytest.approx(20 * scale, abs=0.006)


# WORST PART AND NEAREST TIE

@pytest.mark.parametrize("order", ["near first", "far first"])
def test_farthest_part_wins_in_either_order(tmp_path, order):
    near, far = nactiv(1 + 14.5, 0, 1 + 15, 1), nactiv(1 + 20.5, 0, 1 + 21, 1)
    parts = near + far if order == "near first" else far + near
    result = judge(tmp_path, tie(0, 0, 1, 1) + parts)
    assert result.returncode == 1
    assert figure(result) == pytest.approx(21, abs=0.006)
    assert result.stdout.count("out of reach:") == 1
    assert "out of reach: 21.500 0.000 22.000 1.000" in result.stdout


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_tie_counts_in_either_order(tmp_path, order):
    ties = [tie(0, 0, 1, 1), tie(40, 0, 41, 1)]
    if order == "far first":
        ties.reverse()
    result = judge(tmp_path, ties[0] + ties[1] + nactiv(30, 0, 35, 1))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result) == pytest.approx(10, abs=0.006)


# WELLS

def test_tie_in_nwell_does_not_count(tmp_path):
    boxes = tie(0, 0, 1, 1) + [["nwell", -1, -1, 2, 2]] + tie(30, 0, 31, 1) + nactiv(5, 0, 6, 1)
    result = judge(tmp_path, boxes)
    assert result.returncode == 1
    assert figure(result) == pytest.approx(25, abs=0.006)


def test_nactiv_in_nwell_is_not_judged(tmp_path):
    boxes = tie(0, 0, 1, 1) + nactiv(5, 0, 6, 1) + [["nwell", 40, -1, 52, 2]] + nactiv(41, 0, 50, 1)
    result = judge(tmp_path, boxes)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result) == pytest.approx(5, abs=0.006)


def test_no_tie_fails(tmp_path):
    result = judge(tmp_path, nactiv(0, 0, 1, 1))
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


# INPUTS

def test_missing_layout_fails(tmp_path):
    result = run([klayout_python(), str(CHECK), str(tmp_path / "none.gds")])
    assert result.returncode != 0
    assert "layout missing" in result.stderr


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    result = run([klayout_python(), str(CHECK), str(garbled)])
    assert result.returncode != 0
    assert "not a readable layout" in result.stderr


def test_layout_without_nactiv_fails(tmp_path):
    result = judge(tmp_path, tie(0, 0, 1, 1))
    assert result.returncode != 0
    assert "nothing was judged" in result.stderr


def test_digisub_is_refused(tmp_path):
    result = judge(tmp_path, tie(0, 0, 1, 1) + nactiv(5, 0, 6, 1) + [["digisub", -5, -5, 10, 10]])
    assert result.returncode != 0
    assert "DigiSub" in result.stderr


def test_circle_error_is_under_the_grid():
    result = run([klayout_python(), "-c", "import sys; sys.path.insert(0, sys.argv[1]); import latchup; "
                  "print(latchup.SIDES, latchup.REACH, latchup.STEP)", str(CHECK.parent)])
    assert result.returncode == 0, result.stderr
    sides, reach, step = (float(word) for word in result.stdout.split())
    assert reach * (1 - math.cos(math.pi / sides)) < step
