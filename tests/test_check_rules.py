import json
import os
import pathlib
import subprocess

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "check_rules.py"
# The klayout module lives in the EDA interpreter, which has no pytest, so both the case
# writer and the check run there.
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for (layer, datatype), corners in json.loads(sys.argv[2]):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
layout.write(sys.argv[1])
"""


def write(path, shapes):
    subprocess.run([PYTHON_EXE, "-c", WRITER, str(path), json.dumps(shapes)], check=True)
    return path


def run(path):
    result = subprocess.run([PYTHON_EXE, str(SCRIPT), str(path)], capture_output=True, text=True)
    counts = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {rule: int(count) for rule, count in counts.items()}


ACTIV, PSD, M1, M2, TM2 = (1, 0), (14, 0), (8, 0), (10, 0), (134, 0)
NMOS = (ACTIV, (0, 0, 1, 1))


def tie(x):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.03, -0.03, x + 1.03, 1.03))]


# CASES
CASES = {
    "tie_near": ([NMOS] + tie(15), "LU.b", 0),
    "tie_far": ([NMOS] + tie(30), "LU.b", 1),
    "m1_wide_spaced": ([(M1, (0, 0, 0.5, 5)), (M1, (0.75, 0, 0.95, 5))], "M1.wide", 0),
    "m1_wide_close": ([(M1, (0, 0, 0.5, 5)), (M1, (0.7, 0, 0.9, 5))], "M1.wide", 1),
    "m2_short_run": ([(M2, (0, 0, 0.5, 5)), (M2, (0.72, 0, 0.92, 0.8))], "M2.wide", 0),
    "m2_long_run": ([(M2, (0, 0, 0.5, 5)), (M2, (0.72, 0, 0.92, 5))], "M2.wide", 1),
    "m2_very_wide": ([(M2, (0, 0, 12, 20)), (M2, (12.4, 0, 12.6, 20))], "M2.wide10", 1),
    "tm2_wide_spaced": ([(TM2, (0, 0, 6, 60)), (TM2, (11.5, 0, 13.5, 60))], "TM2.wide", 0),
    "tm2_wide_close": ([(TM2, (0, 0, 6, 60)), (TM2, (10, 0, 12, 60))], "TM2.wide", 1),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, tmp_path):
    shapes, rule, expected = CASES[name]
    code, counts = run(write(tmp_path / f"{name}.gds", shapes))
    assert counts[rule] == expected
    assert code == (1 if sum(v for k, v in counts.items() if k != "violations") else 0)


def test_missing_file_fails(tmp_path):
    code, counts = run(tmp_path / "absent.gds")
    assert code != 0
    assert "violations" not in counts
