import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "layout", "rules.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "top": (134, 0)}


# HELPERS

def draw(path, shapes, children=None):
    """Write shapes, given as (layer, (x1, y1, x2, y2)) in um, into a top cell named core."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, child_shapes, offsets in children or []:
        child = layout.create_cell(name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for x, y in offsets:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return str(path)


def violations(tmp_path, shapes, rule, cell=None):
    """Locations flagged by one rule, after checking that every other rule is clean."""
    results = rules.measure(draw(tmp_path / "case.gds", shapes), cell)
    others = {name: found for name, found in results.items() if name != rule and found}
    assert others == {}
    return results[rule]


def beside(layer, width, space, run, neighbour=0.2, length=20.0):
    """A wide line from y = 0 and a neighbour to its right whose run starts at y = 5."""
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 5, width + space + neighbour, 5 + run))]


def tie(x=0.0, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(x, y=0.0, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size))]


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def expected_marker(flagged, width, space, run):
    """The one marker that beside() should raise: in the gap, halfway along the run."""
    return [pytest.approx((width + space / 2, 5 + run / 2), abs=0.005)] if flagged else []


# METAL1 BESIDE A WIDE LINE

@pytest.mark.parametrize("width, space, run, flagged", [
    (0.31, 0.21, 1.1, True),
    (0.29, 0.21, 1.1, False),
    (0.31, 0.23, 1.1, False),
    (0.31, 0.21, 0.9, False),
])
def test_metal1_wide_line(tmp_path, width, space, run, flagged):
    found = violations(tmp_path, beside(METAL[1], width, space, run), "M1.e")
    assert found == expected_marker(flagged, width, space, run)


def test_metal1_run_offset_along_the_line(tmp_path):
    # Both lines are long, only their overlap counts as the run.
    for overlap, count in [(0.9, 0), (1.1, 1)]:
        shapes = [(METAL[1], (0, 0, 0.31, 10)), (METAL[1], (0.52, 10 - overlap, 0.72, 20 - overlap))]
        assert len(violations(tmp_path, shapes, "M1.e")) == count


def test_two_wide_lines_facing_count_once(tmp_path):
    shapes = [(METAL[1], (0, 0, 0.31, 5)), (METAL[1], (0.52, 0, 0.83, 5))]
    assert violations(tmp_path, shapes, "M1.e") == [pytest.approx((0.415, 2.5), abs=0.005)]


@pytest.mark.parametrize("left_space, right_space", [(0.21, 0.23), (0.23, 0.21)])
def test_neighbour_on_either_side(tmp_path, left_space, right_space):
    shapes = [(METAL[1], (0, 0, 0.4, 10)),
              (METAL[1], (-left_space - 0.2, 2, -left_space, 4)),
              (METAL[1], (0.4 + right_space, 6, 0.4 + right_space + 0.2, 8))]
    expected = (-0.105, 3.0) if left_space < 0.22 else (0.505, 7.0)
    assert violations(tmp_path, shapes, "M1.e") == [pytest.approx(expected, abs=0.005)]


@pytest.mark.parametrize("spaces", [(0.20, 0.21), (0.21, 0.20)])
def test_two_neighbours_counted(tmp_path, spaces):
    shapes = [(METAL[1], (0, 0, 0.4, 10)),
              (METAL[1], (-spaces[0] - 0.2, 2, -spaces[0], 4)),
              (METAL[1], (0.4 + spaces[1], 6, 0.4 + spaces[1] + 0.2, 8))]
    found = violations(tmp_path, shapes, "M1.e")
    assert found == [pytest.approx((-spaces[0] / 2, 3.0), abs=0.005),
                     pytest.approx((0.4 + spaces[1] / 2, 7.0), abs=0.005)]


def test_flattened_from_instances(tmp_path):
    child = beside(METAL[1], 0.31, 0.21, 1.1)
    path = draw(tmp_path / "case.gds", [], [("pair", child, [(0, 0), (100, 0)])])
    assert rules.measure(path)["M1.e"] == [pytest.approx((0.415, 5.55), abs=0.005),
                                           pytest.approx((100.415, 5.55), abs=0.005)]
    assert rules.measure(path, "pair")["M1.e"] == [pytest.approx((0.415, 5.55), abs=0.005)]


# METAL2 TO METAL5

@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("width, space, flagged", [
    (0.40, 0.23, True),
    (0.40, 0.25, False),
    (0.35, 0.21, False),  # wide for Metal1, not for Metal2 to 5
])
def test_upper_metal_wide_line(tmp_path, number, width, space, flagged):
    found = violations(tmp_path, beside(METAL[number], width, space, 1.1), f"M{number}.e")
    assert len(found) == (1 if flagged else 0)


# WIDTH AND RUN ABOVE 10 UM

@pytest.mark.parametrize("number", [1, 3])
@pytest.mark.parametrize("width, space, run, flagged", [
    (10.1, 0.59, 10.1, True),
    (10.1, 0.61, 10.1, False),
    (9.9, 0.59, 10.1, False),
    (10.1, 0.59, 9.9, False),
])
def test_ten_micron_step(tmp_path, number, width, space, run, flagged):
    found = violations(tmp_path, beside(METAL[number], width, space, run, length=30), f"M{number}.f")
    assert found == expected_marker(flagged, width, space, run)


def test_ten_micron_step_below_the_narrow_space(tmp_path):
    results = rules.measure(draw(tmp_path / "case.gds", beside(METAL[1], 10.1, 0.2, 10.1, length=30)))
    assert len(results["M1.e"]) == 1
    assert len(results["M1.f"]) == 1


# TOPMETAL2

@pytest.mark.parametrize("width, space, run, flagged", [
    (5.1, 4.9, 51, True),
    (5.1, 5.1, 51, False),
    (4.9, 4.9, 51, False),
    (5.1, 4.9, 49, False),
])
def test_topmetal2_wide_line(tmp_path, width, space, run, flagged):
    found = violations(tmp_path, beside(METAL["top"], width, space, run, neighbour=2.0, length=80), "TM2.bR")
    assert found == expected_marker(flagged, width, space, run)


def test_topmetal2_inductor_is_exempt(tmp_path):
    shapes = beside(METAL["top"], 5.1, 4.9, 51, neighbour=2.0, length=80) + [(IND, (-1, -1, 6, 81))]
    assert violations(tmp_path, shapes, "TM2.bR") == []


# LATCH-UP

@pytest.mark.parametrize("distance, flagged", [(19.0, False), (21.0, True)])
def test_nplus_distance_to_tie(tmp_path, distance, flagged):
    found = violations(tmp_path, tie() + nplus(1 + distance), "LU.b")
    assert found == ([pytest.approx((1 + distance + 0.5, 0.5), abs=0.005)] if flagged else [])


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    shapes = tie() + nplus(31) + [(NWELL, (29, -2, 34, 3))]
    assert violations(tmp_path, shapes, "LU.b") == []


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = tie() + [(NWELL, (-2, -2, 3, 3))] + nplus(6)
    assert violations(tmp_path, shapes, "LU.b") == [pytest.approx((6.5, 0.5), abs=0.005)]


def test_only_the_far_part_of_a_long_area(tmp_path):
    shapes = tie() + [(ACTIV, (1 + 19, 0, 1 + 25, 1))]
    assert violations(tmp_path, shapes, "LU.b") == [pytest.approx((1 + 22.5, 0.5), abs=0.005)]


@pytest.mark.parametrize("distance, flagged", [(19.5, False), (20.5, True)])
def test_tie_reach_is_round(tmp_path, distance, flagged):
    # At 22.5 degrees a square or octagon reach would still cover 20.5 um.
    x = 1 + distance * math.cos(math.pi / 8)
    y = 1 + distance * math.sin(math.pi / 8)
    found = violations(tmp_path, tie() + nplus(x, y, 0.3), "LU.b")
    assert len(found) == (1 if flagged else 0)


@pytest.mark.parametrize("order", [(10, 21, 30), (30, 21, 10), (21, 10, 30)])
def test_far_areas_counted(tmp_path, order):
    shapes = tie()
    for distance in order:
        shapes += nplus(1 + distance, 3)
    assert violations(tmp_path, shapes, "LU.b") == [pytest.approx((22.5, 3.5), abs=0.005),
                                                     pytest.approx((31.5, 3.5), abs=0.005)]


# UNREADABLE INPUT

def test_clean_and_failing_exit_codes(tmp_path):
    clean = run_script(draw(tmp_path / "clean.gds", tie() + nplus(20) + beside(METAL[1], 0.31, 0.23, 1.1)))
    assert clean.returncode == 0
    assert len(clean.stdout.splitlines()) == len(rules.WIDE_RULES) + 1

    failing = run_script(draw(tmp_path / "failing.gds", tie() + nplus(22) + beside(METAL[1], 0.31, 0.21, 1.1)))
    assert failing.returncode == 1
    lines = {line.split()[0]: line for line in failing.stdout.splitlines()}
    assert lines["LU.b"] == "LU.b    1 violation at (22.500, 0.500) um"
    assert lines["M1.e"] == "M1.e    1 violation at (0.415, 5.550) um"
    assert lines["M2.e"] == "M2.e    0 violations"


def test_missing_file(tmp_path):
    result = run_script(str(tmp_path / "missing.gds"))
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"HEADER 600\nthis is no stream file\n" * 20)
    assert run_script(str(path)).returncode == 2


def test_truncated_file(tmp_path):
    path = draw(tmp_path / "whole.gds", tie() + nplus(22))
    data = open(path, "rb").read()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[:len(data) // 2])
    assert run_script(str(truncated)).returncode == 2


def test_empty_inputs(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert run_script(str(empty)).returncode == 2

    no_cells = tmp_path / "no_cells.gds"
    db.Layout().write(str(no_cells))
    assert run_script(str(no_cells)).returncode == 2

    no_shapes = draw(tmp_path / "no_shapes.gds", [])
    assert run_script(no_shapes).returncode == 2

    # shapes only on layers that neither rule reads
    other_layers = draw(tmp_path / "other_layers.gds", [((5, 0), (0, 0, 1, 1))])
    assert run_script(other_layers).returncode == 2


def test_missing_or_ambiguous_cell(tmp_path):
    path = draw(tmp_path / "case.gds", tie())
    result = run_script(path, "--cell", "nothere")
    assert result.returncode == 2
    assert "nothere" in result.stderr

    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    two_tops = str(tmp_path / "two_tops.gds")
    layout.write(two_tops)
    assert run_script(two_tops).returncode == 2
    assert run_script(two_tops, "--cell", "second").returncode == 1
