import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

LINE = re.compile(r"^(\w+) worst_um = (\S+)(?: within \S+)? limit_um = \S+ violations = (\d+)$")


def draw(case, folder):
    """Writes the boxes of a case file into a one-cell layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for line in (CASES / case).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, *numbers = line.split()
        left, bottom, right, top_edge = (float(number) for number in numbers)
        top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(left, bottom, right, top_edge))
    path = folder / case.replace(".txt", ".gds")
    layout.write(str(path))
    return path


def measure(path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed line: {line}"
        worst = None if match.group(2) == "none" else float(match.group(2))
        figures[match.group(1)] = (worst, int(match.group(3)))
    return done.returncode, figures


@pytest.mark.parametrize("case, worst, violations", [
    ("tie_near.txt", 15.0, 0),
    ("tie_far.txt", 30.0, 1),
    ("tie_two_first_far.txt", 25.0, 2),
    ("tie_two_first_near.txt", 25.0, 2),
    ("tie_in_well.txt", None, 0),
])
def test_tie_distance(tmp_path, case, worst, violations):
    code, figures = measure(draw(case, tmp_path))
    assert figures["lu_b"][1] == violations
    assert code == (1 if violations else 0)
    if worst is None:
        assert figures["lu_b"][0] is None
    else:
        assert figures["lu_b"][0] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("case, rule, worst, violations", [
    ("metal1_close.txt", "metal1_wide", 0.20, 1),
    ("metal1_clear.txt", "metal1_wide", 0.25, 0),
    ("metal1_narrow.txt", "metal1_wide", None, 0),
    ("metal1_short.txt", "metal1_wide", None, 0),
    ("metal3_close.txt", "metal2_5_wide", 0.22, 1),
    ("metal3_clear.txt", "metal2_5_wide", 0.30, 0),
    ("metal5_plates_close.txt", "metal1_5_ten", 0.5, 1),
    ("metal5_plates_clear.txt", "metal1_5_ten", 0.7, 0),
    ("topmetal2_close.txt", "topmetal2_wide", 4.0, 1),
    ("topmetal2_clear.txt", "topmetal2_wide", 5.5, 0),
    ("spaces_first_far.txt", "metal2_5_wide", 0.20, 2),
    ("spaces_first_near.txt", "metal2_5_wide", 0.20, 2),
])
def test_wide_space(tmp_path, case, rule, worst, violations):
    code, figures = measure(draw(case, tmp_path))
    assert figures[rule][1] == violations
    assert code == (1 if violations else 0)
    if worst is None:
        assert figures[rule][0] is None
    else:
        assert figures[rule][0] == pytest.approx(worst, abs=0.001)


def test_missing_layout_fails(tmp_path):
    code, figures = measure(tmp_path / "absent.gds")
    assert code == 2 and not figures


def test_garbled_layout_fails():
    code, figures = measure(CASES / "garbled_stream.txt")
    assert code == 2 and not figures
