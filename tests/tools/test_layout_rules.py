import json
import math
import os
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "tools" / "layout_rules.py"

# GDS layer and datatype as the kit numbers them, typed in here so that a wrong number in the script shows
LAYER = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}

# python3 of the unit tests has no klayout, so the layouts are written by $PYTHON_EXE
WRITER = """
import json, sys
import klayout.db as db
for path, shapes in json.load(sys.stdin).items():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, datatype, box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(path)
"""


def shape(layer, *box):
    return [(*LAYER[layer], box)]


def tie(*box):
    return shape("Activ", *box) + shape("pSD", *box)


TIE = tie(-1, 0, 0, 1)

CASES = {
    # LU.b: the far end of the N+ strip sets the distance; the tap in the well is no N+ area outside a well
    "lu_inside": TIE + shape("Activ", 5, 0, 19.9, 1) + shape("NWell", 60, -1, 70, 2) + shape("Activ", 62, 0, 63, 1),
    "lu_outside": TIE + shape("Activ", 5, 0, 20.1, 1),
    "lu_diagonal": tie(-1, -1, 0, 0) + shape("Activ", 13.5, 13.5, 14.2, 14.2),
    "lu_tie_in_well": TIE + shape("Activ", 24, 0, 25, 1) + shape("NWell", 26.5, -1, 40, 2) + tie(27, 0, 28, 1),
    "lu_far_left": TIE + shape("Activ", -24, 0, -23, 1) + shape("Activ", 20, 0, 21, 1),
    "lu_far_right": shape("Activ", 22, 0, 23, 1) + shape("Activ", -22, 0, -21, 1) + TIE,
    "lu_no_tie": shape("Activ", 0, 0, 1, 1),

    "empty_cell": [],
}


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    folder = tmp_path_factory.mktemp("layouts")
    paths = {name: str(folder / f"{name}.gds") for name in CASES}
    subprocess.run([python, "-c", WRITER], check=True, text=True,
                   input=json.dumps({paths[name]: shapes for name, shapes in CASES.items()}))
    return {name: Path(path) for name, path in paths.items()}


def run(path, *options):
    result = subprocess.run([os.environ["PYTHON_EXE"], str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    violations = []
    for line in result.stdout.splitlines():
        if line.startswith("violation "):
            violations.append(line)
        elif " = " in line:
            name, value = line.split(" = ")
            figures[name] = value if name == "cell" else float(value)
    return result, figures, violations


def test_nplus_within_reach_passes(layouts):
    result, figures, violations = run(layouts["lu_inside"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lu_b_worst_um"] == pytest.approx(19.9, abs=0.002)
    assert figures["lu_b_violations"] == 0 and violations == []


def test_nplus_beyond_reach_fails(layouts):
    result, figures, violations = run(layouts["lu_outside"])
    assert result.returncode == 1
    assert figures["lu_b_worst_um"] == pytest.approx(20.1, abs=0.002)
    assert figures["lu_b_violations"] == 1
    assert len(violations) == 1 and "LU.b Activ" in violations[0] and "20.100" in violations[0]


def test_reach_is_a_circle_not_a_square(layouts):
    result, figures, _ = run(layouts["lu_diagonal"])
    assert result.returncode == 1
    assert figures["lu_b_worst_um"] == pytest.approx(14.2 * math.sqrt(2), abs=0.002)


def test_tie_inside_a_well_does_not_count(layouts):
    result, figures, _ = run(layouts["lu_tie_in_well"])
    assert result.returncode == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)


@pytest.mark.parametrize("case", ["lu_far_left", "lu_far_right"])
def test_worst_distance_in_either_order(layouts, case):
    result, figures, violations = run(layouts[case])
    assert result.returncode == 1
    assert figures["lu_b_worst_um"] == pytest.approx(23.0, abs=0.002)
    assert figures["lu_b_violations"] == 2 and len(violations) == 2


def test_nplus_without_any_tie_fails(layouts):
    result, figures, _ = run(layouts["lu_no_tie"])
    assert result.returncode == 1
    assert math.isinf(figures["lu_b_worst_um"]) and figures["lu_b_violations"] == 1


def test_named_top_cell(layouts):
    result, figures, _ = run(layouts["lu_inside"], "--top", "TOP")
    assert result.returncode == 0 and figures["cell"] == "TOP"


def bad_input(path, *options):
    result, figures, _ = run(path, *options)
    assert result.returncode != 0
    assert figures == {}
    return result.stderr


def test_missing_gds_fails(tmp_path):
    assert "no such file" in bad_input(tmp_path / "absent.gds")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert "empty file" in bad_input(path)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert "unreadable" in bad_input(path)


def test_truncated_gds_fails(layouts, tmp_path):
    whole = layouts["lu_inside"].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert "unreadable" in bad_input(path)


def test_missing_top_cell_fails(layouts):
    assert "no cell named residue_core" in bad_input(layouts["lu_inside"], "--top", "residue_core")


def test_empty_top_cell_fails(layouts):
    assert "is empty" in bad_input(layouts["empty_cell"])
