import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def write(folder, *shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("TOP").add(*shapes)
    path = folder / "case.gds"
    library.write_gds(path)
    return path


def run(path, cell="TOP"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), cell], capture_output=True, text=True, timeout=120)


def flagged(folder, *shapes):
    result = run(write(folder, *shapes))
    lines = result.stdout.splitlines()
    assert lines[-1] == f"rules: {len(lines) - 1} violations"
    assert result.returncode == (1 if len(lines) > 1 else 0), result.stderr
    return lines[:-1]


def lines_apart(layer, width, gap, run, other=0.2, angle=0):
    # the wide line overhangs both ends, so the run is the length of the other line
    lines = box(layer, -5, 0, run + 5, width), box(layer, 0, width + gap, run, width + gap + other)
    return [line.rotate(angle) for line in lines]


# substrate tie

def tie():
    return box(ACTIV, 0, 0, 1, 1), box(PSD, -0.2, -0.2, 1.2, 1.2)


@pytest.mark.parametrize("gap, count", [(19.0, 0), (21.0, 1)])
def test_nplus_within_reach_of_a_tie(tmp_path, gap, count):
    found = flagged(tmp_path, *tie(), box(ACTIV, 1 + gap, 0.25, 1.5 + gap, 0.75))
    assert len(found) == count
    assert all(line.startswith("LU.b Activ at (") for line in found)


def test_far_end_of_a_long_nplus_strip_is_flagged(tmp_path):
    found = flagged(tmp_path, *tie(), box(ACTIV, 6, 0.25, 31, 0.75))
    assert found == ["LU.b Activ at (26.000, 0.500) um: N+ farther than 20 um from a substrate tie"]


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_nplus_outside_pwell_is_not_checked(tmp_path, well):
    assert flagged(tmp_path, *tie(), box(ACTIV, 30, 0, 31, 1), box(well, 29, -1, 32, 2)) == []


def test_pactiv_in_nwell_is_no_tie(tmp_path):
    found = flagged(tmp_path, *tie(), box(NWELL, -1, -1, 2, 2), box(ACTIV, 5, 0, 6, 1))
    assert [line.split()[0] for line in found] == ["LU.b"]


@pytest.mark.parametrize("implant", [PSD, NSD_BLOCK])
def test_activ_in_psd_or_nsd_block_is_no_nplus(tmp_path, implant):
    assert flagged(tmp_path, *tie(), box(ACTIV, 30, 0, 31, 1), box(implant, 29.8, -0.2, 31.2, 1.2)) == []


# wide metal

@pytest.mark.parametrize("width, gap, run, rules", [
    (0.4, 0.21, 2.0, ["M1.e"]),
    (0.4, 0.23, 2.0, []),
    (0.4, 0.21, 0.9, []),
    (0.3, 0.21, 2.0, []),
    (10.5, 0.55, 11.0, ["M1.f"]),
    (10.5, 0.65, 11.0, []),
    (10.5, 0.55, 9.5, []),
    (9.5, 0.55, 11.0, []),
])
def test_metal1_space_beside_a_wide_line(tmp_path, width, gap, run, rules):
    found = flagged(tmp_path, *lines_apart(METAL1, width, gap, run))
    assert [line.split()[0] for line in found] == rules


@pytest.mark.parametrize("angle, place", [(0, "(1.000, 0.505)"), (math.pi / 2, "(-0.505, 1.000)")])
def test_violation_names_layer_place_and_space(tmp_path, angle, place):
    found = flagged(tmp_path, *lines_apart(METAL1, 0.4, 0.21, 2.0, angle=angle))
    assert found == [f"M1.e Metal1 at {place} um: space 0.210 um below 0.22 over a run of 2.000 um"]


@pytest.mark.parametrize("step, rules", [(0.148, ["M1.e"]), (0.163, [])])
def test_lines_at_45_degrees(tmp_path, step, rules):
    # corners on the nm grid keep the sides at exactly 45 degrees; the line is 0.4002 um wide and
    # the gap is step times the square root of 2
    wide = gdstk.Polygon([(0, 0), (2, 2), (1.717, 2.283), (-0.283, 0.283)], layer=METAL1[0])
    other = gdstk.Polygon([(0, 0), (2, 2), (1.859, 2.141), (-0.141, 0.141)], layer=METAL1[0])
    other.translate(-0.283 - step, 0.283 + step)
    found = flagged(tmp_path, wide, other)
    assert [line.split()[0] for line in found] == rules


def test_two_wide_lines_give_one_violation(tmp_path):
    assert len(flagged(tmp_path, *lines_apart(METAL1, 0.4, 0.21, 2.0, other=0.4))) == 1


def test_wide_part_of_a_bent_line_counts(tmp_path):
    bend = gdstk.boolean(box(METAL1, 0, 0, 2, 0.4), box(METAL1, 0, 0, 0.2, 3), "or", layer=METAL1[0])
    found = flagged(tmp_path, *bend, box(METAL1, 0.4, 0.61, 2, 0.81))
    assert [line.split()[0] for line in found] == ["M1.e"]


def test_side_of_a_wide_ring_counts_in_full(tmp_path):
    ring = gdstk.boolean(box(METAL1, 0, 0, 1.6, 1.6), box(METAL1, 0.4, 0.8, 1.2, 1.2), "not", layer=METAL1[0])
    found = flagged(tmp_path, *ring, box(METAL1, -0.41, 0, -0.21, 1.6))
    assert found == ["M1.e Metal1 at (-0.105, 0.800) um: space 0.210 um below 0.22 over a run of 1.600 um"]


def test_gaps_beside_a_hole_are_measured_apart(tmp_path):
    # the narrow cross bars close a hole, which gdstk joins to the outline along the lower line
    shapes = [box(METAL1, 0, 0, 10, 0.2), box(METAL1, 0, 0.4, 10, 0.9)]
    shapes += [box(METAL1, x, -1, x + 0.2, 2) for x in (4, 6)]
    found = flagged(tmp_path, *shapes)
    assert [line.split(": ")[0] for line in found] == [
        "M1.e Metal1 at (2.000, 0.300) um", "M1.e Metal1 at (5.100, 0.300) um", "M1.e Metal1 at (8.100, 0.300) um"]


def test_runs_of_two_neighbours_in_a_row_do_not_add_up(tmp_path):
    neighbours = box(METAL1, 0, 0.61, 0.9, 0.81), box(METAL1, 1.1, 0.61, 2, 0.81)
    assert flagged(tmp_path, box(METAL1, -5, 0, 7, 0.4), *neighbours) == []


@pytest.mark.parametrize("layer, name", [((10, 0), "M2"), ((30, 0), "M3"), ((50, 0), "M4"), ((67, 0), "M5")])
@pytest.mark.parametrize("width, gap, flagged_rule", [(0.4, 0.23, True), (0.4, 0.25, False), (0.39, 0.23, False)])
def test_metaln_space_beside_a_wide_line(tmp_path, layer, name, width, gap, flagged_rule):
    found = flagged(tmp_path, *lines_apart(layer, width, gap, 2.0))
    assert [line.split()[0] for line in found] == ([f"{name}.e"] if flagged_rule else [])


@pytest.mark.parametrize("gap, rules", [(0.55, ["M2.f"]), (0.65, [])])
def test_metal2_space_beside_a_very_wide_line(tmp_path, gap, rules):
    found = flagged(tmp_path, *lines_apart(METAL2, 10.5, gap, 11.0))
    assert [line.split()[0] for line in found] == rules


@pytest.mark.parametrize("width, gap, run, rules", [
    (6.0, 4.9, 52.0, ["TM2.bR"]),
    (6.0, 5.1, 52.0, []),
    (6.0, 4.9, 48.0, []),
    (4.5, 4.9, 52.0, []),
])
def test_topmetal2_space_beside_a_wide_line(tmp_path, width, gap, run, rules):
    found = flagged(tmp_path, *lines_apart(TOPMETAL2, width, gap, run, other=2.0))
    assert [line.split()[0] for line in found] == rules


def test_pins_are_not_metal(tmp_path):
    assert flagged(tmp_path, box(METAL1, 0, 0, 2, 0.4), box((8, 2), 0, 0.61, 2, 0.81)) == []


# input that cannot be checked

def test_file_that_is_not_gds(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a layout\n")
    result = run(path)
    assert result.returncode == 2 and result.stderr and "violations" not in result.stdout


def test_truncated_gds(tmp_path):
    path = write(tmp_path, *lines_apart(METAL1, 0.4, 0.21, 2.0))
    path.write_bytes(path.read_bytes()[:-40])
    assert run(path).returncode == 2


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2 and result.stderr


def test_missing_cell(tmp_path):
    result = run(write(tmp_path, *tie()), cell="OTHER")
    assert result.returncode == 2 and "OTHER" in result.stderr


def test_reference_to_a_missing_cell(tmp_path):
    result = run(write(tmp_path, *tie(), gdstk.Reference("ABSENT")))
    assert result.returncode == 2 and "ABSENT" in result.stderr
