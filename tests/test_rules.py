import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).parents[1] / "tools" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def write(tmp_path, shapes, name="case.gds"):
    library = gdstk.Library()
    library.new_cell("TOP").add(*shapes)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def run(path, *extra):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def check(tmp_path, shapes):
    return run(write(tmp_path, shapes))


def counts(output):
    summary = re.search(r"^rules: (PASS|FAIL) .*$", output, re.M)
    assert summary, output
    return {rule: int(count) for rule, count in re.findall(r"([\w.]+) (\d+) \(worst", summary.group(0))}


def worst(output, rule):
    found = re.search(re.escape(rule) + r" \d+ \(worst ([\d.]+) um\)", output)
    assert found, output
    return float(found.group(1))


def tie(x0=0.0, y0=0.0, size=1.0):
    return [box(ACTIV, x0, y0, x0 + size, y0 + size), box(PSD, x0 - 0.2, y0 - 0.2, x0 + size + 0.2, y0 + size + 0.2)]


def n_active(x0, x1, y0=0.25, y1=0.75):
    return [box(ACTIV, x0, y0, x1, y1)]


# LU.B

@pytest.mark.parametrize("far_edge, violations", [(19.0, 0), (21.0, 1)])
def test_n_active_reach_from_a_tie(tmp_path, far_edge, violations):
    code, output = check(tmp_path, tie() + n_active(1 + far_edge - 0.5, 1 + far_edge))
    assert counts(output).get("LU.b", 0) == violations, output
    assert code == (1 if violations else 0), output


def test_n_active_violation_gives_location_and_distance(tmp_path):
    code, output = check(tmp_path, tie() + n_active(21.5, 22.0))
    assert code == 1
    assert re.search(r"LU\.b .*\(22\.000, 0\.\d+\) um is 21\.000 um", output), output


@pytest.mark.parametrize("corner, violations", [(14.071, 0), (14.213, 1)])
def test_reach_is_measured_along_the_diagonal(tmp_path, corner, violations):
    code, output = check(tmp_path, tie() + [box(ACTIV, 1 + corner - 0.3, 1 + corner - 0.3, 1 + corner, 1 + corner)])
    assert counts(output).get("LU.b", 0) == violations, output


def test_every_part_of_a_long_n_active_counts(tmp_path):
    code, output = check(tmp_path, tie() + n_active(6.0, 22.0))
    assert code == 1
    assert worst(output, "LU.b") == pytest.approx(21.0)


@pytest.mark.parametrize("apart, violations", [(39.9, 0), (40.5, 1)])
def test_n_active_between_two_ties(tmp_path, apart, violations):
    code, output = check(tmp_path, tie() + tie(1.0 + apart) + n_active(1.5, 0.5 + apart))
    assert counts(output).get("LU.b", 0) == violations, output
    if violations:
        assert worst(output, "LU.b") == pytest.approx(apart / 2, abs=0.01)


def test_p_active_in_nwell_is_no_tie(tmp_path):
    code, output = check(tmp_path, tie() + [box(NWELL, -1, -1, 2, 2)] + n_active(19.5, 20.0))
    assert code == 1
    assert "no substrate tie" in output


def test_n_active_in_nwell_needs_no_tie(tmp_path):
    code, output = check(tmp_path, tie() + n_active(60.0, 61.0) + [box(NWELL, 59.0, -1.0, 62.0, 2.0)])
    assert code == 0, output


def test_n_active_without_any_tie_fails(tmp_path):
    code, output = check(tmp_path, n_active(0.0, 1.0))
    assert code == 1
    assert "no substrate tie" in output


@pytest.mark.parametrize("left, right", [(21.0, 25.0), (25.0, 21.0)])
def test_lu_b_reports_the_farthest(tmp_path, left, right):
    shapes = tie() + n_active(-left, -left + 0.5) + n_active(1 + right - 0.5, 1 + right)
    code, output = check(tmp_path, shapes)
    assert code == 1
    assert counts(output)["LU.b"] == 2
    assert worst(output, "LU.b") == pytest.approx(25.0)


def test_tie_in_a_subcell_counts(tmp_path):
    library = gdstk.Library()
    tap = library.new_cell("TAP")
    tap.add(*tie())
    top = library.new_cell("TOP")
    top.add(gdstk.Reference(tap, (40.0, 0.0)))
    top.add(*n_active(41.0 + 18.5, 41.0 + 19.0))
    path = tmp_path / "hier.gds"
    library.write_gds(str(path))
    code, output = run(path)
    assert code == 0, output


# WIDE-LINE SPACING

def wide_pair(layer, width, length, gap, neighbour_width=0.2, neighbour_length=None):
    neighbour_length = length if neighbour_length is None else neighbour_length
    return [box(layer, 0, 0, width, length),
            box(layer, width + gap, 0, width + gap + neighbour_width, neighbour_length)]


@pytest.mark.parametrize("gap, violations", [(0.21, 1), (0.22, 0), (0.23, 0)])
def test_metal1_wide_line_space(tmp_path, gap, violations):
    code, output = check(tmp_path, wide_pair(METAL1, 1.0, 5.0, gap))
    assert counts(output).get("M1.e", 0) == violations, output
    assert code == (1 if violations else 0), output


def test_metal1_violation_gives_location_and_space(tmp_path):
    code, output = check(tmp_path, wide_pair(METAL1, 1.0, 5.0, 0.21))
    assert re.search(r"M1\.e +Metal1 space 0\.210 um over a 5\.000 um run at \(1\.105, 2\.500\) um", output), output


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.31, 1)])
def test_metal1_line_must_be_wider_than_limit(tmp_path, width, violations):
    code, output = check(tmp_path, wide_pair(METAL1, width, 5.0, 0.21))
    assert counts(output).get("M1.e", 0) == violations, output


@pytest.mark.parametrize("run_length, violations", [(1.0, 0), (1.2, 1)])
def test_metal1_run_must_be_longer_than_limit(tmp_path, run_length, violations):
    code, output = check(tmp_path, wide_pair(METAL1, 1.0, 5.0, 0.21, neighbour_length=run_length))
    assert counts(output).get("M1.e", 0) == violations, output


@pytest.mark.parametrize("layer, name", [(METAL2, "M2.e"), ((30, 0), "M3.e"), ((50, 0), "M4.e"), ((67, 0), "M5.e")])
@pytest.mark.parametrize("gap, violations", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_line_space(tmp_path, layer, name, gap, violations):
    code, output = check(tmp_path, wide_pair(layer, 1.0, 5.0, gap, neighbour_width=0.3))
    assert counts(output).get(name, 0) == violations, output
    assert code == (1 if violations else 0), output


@pytest.mark.parametrize("width, violations", [(0.39, 0), (0.40, 1)])
def test_metal2_line_must_be_wider_than_limit(tmp_path, width, violations):
    code, output = check(tmp_path, wide_pair(METAL2, width, 5.0, 0.23, neighbour_width=0.3))
    assert counts(output).get("M2.e", 0) == violations, output


@pytest.mark.parametrize("layer, name", [(METAL1, "M1.f"), (METAL2, "M2.f")])
@pytest.mark.parametrize("gap, violations", [(0.59, 1), (0.61, 0)])
def test_very_wide_line_space(tmp_path, layer, name, gap, violations):
    code, output = check(tmp_path, wide_pair(layer, 12.0, 20.0, gap, neighbour_width=0.5))
    assert counts(output).get(name, 0) == violations, output
    assert code == (1 if violations else 0), output


@pytest.mark.parametrize("width, run_length, violations", [(10.0, 20.0, 0), (12.0, 10.0, 0), (12.0, 10.5, 1)])
def test_very_wide_line_needs_width_and_run(tmp_path, width, run_length, violations):
    code, output = check(tmp_path, wide_pair(METAL1, width, 20.0, 0.5, neighbour_length=run_length))
    assert counts(output).get("M1.f", 0) == violations, output


@pytest.mark.parametrize("gap, violations", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line_space(tmp_path, gap, violations):
    code, output = check(tmp_path, wide_pair(TOPMETAL2, 6.0, 60.0, gap, neighbour_width=2.0))
    assert counts(output).get("TM2.bR", 0) == violations, output
    assert code == (1 if violations else 0), output


@pytest.mark.parametrize("run_length, violations", [(50.0, 0), (51.0, 1)])
def test_topmetal2_run_must_be_longer_than_limit(tmp_path, run_length, violations):
    code, output = check(tmp_path, wide_pair(TOPMETAL2, 6.0, 60.0, 4.9, neighbour_width=2.0, neighbour_length=run_length))
    assert counts(output).get("TM2.bR", 0) == violations, output


def test_topmetal2_inside_an_inductor_is_exempt(tmp_path):
    shapes = wide_pair(TOPMETAL2, 6.0, 60.0, 4.9, neighbour_width=2.0) + [box(IND, -5, -5, 20, 65)]
    code, output = check(tmp_path, shapes)
    assert code == 0, output


@pytest.mark.parametrize("left, right", [(0.20, 0.21), (0.21, 0.20)])
def test_spacing_reports_the_smallest(tmp_path, left, right):
    shapes = [box(METAL1, -left - 0.2, 0, -left, 5), box(METAL1, 0, 0, 1, 5), box(METAL1, 1 + right, 0, 1.2 + right, 5)]
    code, output = check(tmp_path, shapes)
    assert code == 1
    assert counts(output)["M1.e"] == 2
    assert worst(output, "M1.e") == pytest.approx(0.20)


@pytest.mark.parametrize("order", [1, -1])
def test_both_wide_lines_report_one_violation(tmp_path, order):
    code, output = check(tmp_path, wide_pair(METAL1, 1.0, 5.0, 0.21, neighbour_width=1.0)[::order])
    assert counts(output)["M1.e"] == 1, output


def test_notch_in_one_wide_line_is_left_to_the_space_rule(tmp_path):
    shapes = [box(METAL1, 0, 0, 3, 1), box(METAL1, 0, 1, 1, 4), box(METAL1, 1.21, 1, 3, 4)]
    code, output = check(tmp_path, shapes)
    assert code == 0, output


def test_ring_and_branches_are_clean(tmp_path):
    ring = gdstk.boolean(box(METAL1, 0, 0, 10, 10), box(METAL1, 2, 2, 8, 8), "not", layer=8, datatype=0)
    branch = [box(METAL1, 10, 4, 15, 4.2), box(METAL1, 4, 8, 4.2, 9)]
    code, output = check(tmp_path, ring + branch)
    assert code == 0, output


def test_line_inside_a_ring_is_checked(tmp_path):
    ring = gdstk.boolean(box(METAL1, 0, 0, 10, 10), box(METAL1, 2, 2, 8, 8), "not", layer=8, datatype=0)
    code, output = check(tmp_path, ring + [box(METAL1, 2.21, 3, 2.5, 7)])
    assert counts(output)["M1.e"] == 1, output


def test_stubs_on_a_wide_line_do_not_split_the_run(tmp_path):
    stubs = [box(METAL1, 1, 0.3 + 0.5 * index, 1.1, 0.5 + 0.5 * index) for index in range(9)]
    code, output = check(tmp_path, [box(METAL1, 0, 0, 1, 5), box(METAL1, 1.2, 0, 1.4, 5)] + stubs)
    assert counts(output)["M1.e"] == 1, output
    assert "over a 5.000 um run" in output


def test_pads_between_do_not_hide_the_far_line(tmp_path):
    pads = [box(METAL1, 12.2, 1.0 + 0.8 * index, 12.36, 1.5 + 0.8 * index) for index in range(20)]
    shapes = [box(METAL1, 0, 0, 12, 20), box(METAL1, 12.54, 0, 13.0, 20)] + pads
    code, output = check(tmp_path, shapes)
    assert counts(output)["M1.f"] == 1, output
    assert worst(output, "M1.f") == pytest.approx(0.54)


@pytest.mark.parametrize("start, violations", [(4.0, 0), (3.9, 1)])
def test_run_is_the_overlap_of_offset_lines(tmp_path, start, violations):
    code, output = check(tmp_path, [box(METAL1, 0, 0, 1, 5), box(METAL1, 1.21, start, 1.41, 9)])
    assert counts(output).get("M1.e", 0) == violations, output


def test_neighbour_in_a_subcell_array(tmp_path):
    library = gdstk.Library()
    line = library.new_cell("LINE")
    line.add(box(METAL2, 0, 0, 0.3, 5))
    top = library.new_cell("TOP")
    top.add(box(METAL2, 0, 0, 1, 5))
    top.add(gdstk.Reference(line, (1.23, 0), columns=3, rows=1, spacing=(1.0, 0)))
    path = tmp_path / "array.gds"
    library.write_gds(str(path))
    code, output = run(path)
    assert counts(output)["M2.e"] == 1, output


def test_path_is_a_neighbour(tmp_path):
    path = gdstk.FlexPath([(1.31, 0), (1.31, 5)], 0.2, layer=10, datatype=0)
    code, output = check(tmp_path, [box(METAL2, 0, 0, 1, 5), path])
    assert counts(output)["M2.e"] == 1, output
    assert worst(output, "M2.e") == pytest.approx(0.21)


def test_angled_edges_are_reported_not_checked(tmp_path):
    shapes = [gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=8)]
    code, output = check(tmp_path, shapes)
    assert code == 0, output
    assert "not checked" in output


def test_clean_layout_passes(tmp_path):
    shapes = tie() + n_active(3.0, 5.0) + wide_pair(METAL1, 1.0, 5.0, 0.3) + wide_pair(METAL2, 1.0, 5.0, 0.3)
    code, output = check(tmp_path, shapes)
    assert code == 0, output
    assert re.search(r"^rules: PASS TOP .* 0 violations$", output, re.M), output


# FILES

def test_missing_file_fails(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code != 0
    assert "FAILED TO RUN" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout " * 40)
    code, output = run(path)
    assert code != 0
    assert "FAILED TO RUN" in output


def test_truncated_file_fails(tmp_path):
    path = write(tmp_path, wide_pair(METAL1, 1.0, 5.0, 0.21))
    path.write_bytes(path.read_bytes()[:100])
    code, output = run(path)
    assert code != 0
    assert "FAILED TO RUN" in output


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    code, output = run(path)
    assert code != 0
    assert "no top cell" in output


def test_several_top_cells_need_a_choice(tmp_path):
    library = gdstk.Library()
    library.new_cell("A").add(*wide_pair(METAL1, 1.0, 5.0, 0.21))
    library.new_cell("B").add(*tie())
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    code, output = run(path)
    assert code != 0
    assert "several top cells" in output
    assert run(path, "--cell", "A")[0] == 1
    assert run(path, "--cell", "B")[0] == 0
    assert run(path, "--cell", "C")[0] != 0
