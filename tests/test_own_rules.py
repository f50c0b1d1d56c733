import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "layout", "own_rules.py")
CASES = os.path.join(HERE, "cases")

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "IND": (27, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}


def read_cases(path):
    cases, name = {}, None
    with open(path) as handle:
        for line in handle:
            line = line.split("#")[0].strip()
            if line.startswith("["):
                name = line.strip("[]")
                cases[name] = []
            elif line:
                cases[name].append(line.split())
    return cases


CASE_LINES = read_cases(os.path.join(CASES, "own_rules.txt"))


def write_gds(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    for words in CASE_LINES[name]:
        if words[0] == "cell":
            cell = layout.create_cell(words[1])
            continue
        if cell is None:
            cell = layout.create_cell("TOP")
        x1, y1, x2, y2 = (round(float(word) * 1000) for word in words[1:])
        cell.shapes(layout.layer(*LAYERS[words[0]])).insert(db.Box(x1, y1, x2, y2))
    if cell is None:
        layout.create_cell("TOP")
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, SCRIPT, *map(str, args)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def run_case(name, folder, *args):
    return run(write_gds(name, folder), *args)


def areas(output):
    pattern = r"farthest ([\d.]+) um near \(([-\d.]+), ([-\d.]+)\)  (ok|FAIL)"
    return [(float(m[1]), float(m[2]), float(m[3]), m[4]) for m in re.finditer(pattern, output)]


# rows of one wide-line rule: nearest, its run, binding, its run, verdict
def lines(output, rule):
    rows, current = [], None
    pattern = (r"nearest ([\d.]+) um over ([\d.]+) um  binding "
               r"(?:([\d.]+) um over ([\d.]+) um|none)  (ok|FAIL)")
    for text in output.splitlines():
        if not text.startswith(" "):
            current = text.split(":")[0]
        elif current == rule:
            found = re.search(pattern, text)
            assert found, text
            rows.append(tuple(float(v) if v else None for v in found.groups()[:4])
                        + (found[5],))
    return rows


# An LU.b reading may be high by up to 3 nm, never low.
def close(reading, exact):
    return exact <= reading <= exact + 0.003


# LU.B

def test_area_within_reach_passes(tmp_path):
    code, output = run_case("lub_within", tmp_path)
    assert code == 0, output
    [(distance, x, y, verdict)] = areas(output)
    assert close(distance, 15.0) and verdict == "ok"
    assert output.rstrip().endswith("own rules: PASS")


def test_far_corner_25_um_fails(tmp_path):
    code, output = run_case("lub_far_corner", tmp_path)
    assert code == 1, output
    [(distance, x, y, verdict)] = areas(output)
    assert close(distance, 25.0) and verdict == "FAIL"
    assert (x, y) == pytest.approx((15.0, 20.0), abs=0.002)
    assert "own rules: FAIL (LU.b 1)" in output


@pytest.mark.parametrize("name, exact, code", [
    ("lub_edge_19.9", 19.9, 0), ("lub_edge_20.0", 20.0, 0), ("lub_edge_20.1", 20.1, 1),
    ("lub_diagonal_19.9", 19.9, 0), ("lub_diagonal_20.1", 20.1, 1),
])
def test_limit_resolved_to_nanometres(tmp_path, name, exact, code):
    result, output = run_case(name, tmp_path)
    assert result == code, output
    [(distance, x, y, verdict)] = areas(output)
    assert close(distance, exact)
    assert verdict == ("ok" if code == 0 else "FAIL")


def test_farthest_point_of_long_area_is_mid_way(tmp_path):
    code, output = run_case("lub_long_bar", tmp_path)
    assert code == 1, output
    [(distance, x, y, verdict)] = areas(output)
    assert close(distance, 21.0) and verdict == "FAIL"
    assert (x, y) == pytest.approx((20.0, 0.5), abs=0.002)


def test_area_inside_nwell_is_not_counted(tmp_path):
    code, output = run_case("lub_nwell", tmp_path)
    assert code == 0, output
    assert "LU.b: N+ areas outside N-well 1, substrate ties 1" in output
    [(distance, x, y, verdict)] = areas(output)
    assert close(distance, 4.0)


def test_only_the_part_outside_nwell_counts(tmp_path):
    code, output = run_case("lub_nwell_partial", tmp_path)
    assert code == 0, output
    [(distance, x, y, verdict)] = areas(output)
    assert close(distance, 10.0)


@pytest.mark.parametrize("name", ["lub_two_ties_near_first", "lub_two_ties_far_first"])
def test_nearest_tie_counts(tmp_path, name):
    code, output = run_case(name, tmp_path)
    assert code == 0, output
    [(distance, x, y, verdict)] = areas(output)
    assert close(distance, 4.0)
    assert (x, y) == pytest.approx((1.0, 0.5), abs=0.002)


@pytest.mark.parametrize("name", ["lub_two_areas_near_first", "lub_two_areas_far_first"])
def test_worst_area_is_reported(tmp_path, name):
    code, output = run_case(name, tmp_path)
    assert code == 1, output
    readings = areas(output)
    assert [verdict for *_, verdict in readings] == ["FAIL", "ok"]
    assert close(readings[0][0], 25.0) and close(readings[1][0], 15.0)
    assert "LU.b: worst 25.00" in output and "1 over the limit" in output


def test_no_tie_fails(tmp_path):
    code, output = run_case("lub_no_tie", tmp_path)
    assert code == 1
    assert "no substrate tie" in output and "PASS" not in output


def test_empty_layout_fails(tmp_path):
    code, output = run_case("empty", tmp_path)
    assert code == 1
    assert "nothing was measured" in output and "PASS" not in output


# WIDE-LINE SPACING

@pytest.mark.parametrize("name, space, code", [
    ("m1_space_0.21", 0.21, 1), ("m1_space_0.23", 0.23, 0), ("m1_wide_0.31", 0.21, 1),
])
def test_metal1_wide_line_space(tmp_path, name, space, code):
    result, output = run_case(name, tmp_path)
    assert result == code, output
    [(nearest, run_nearest, binding, run_binding, verdict)] = lines(output, "M1.e")
    assert nearest == binding == pytest.approx(space, abs=1e-6)
    assert verdict == ("FAIL" if code else "ok")


def test_metal1_line_of_0_29_is_not_wide(tmp_path):
    code, output = run_case("m1_narrow_0.29", tmp_path)
    assert code == 0, output
    assert "M1.e: no Metal1 lines wider than 0.30 um" in output


@pytest.mark.parametrize("name", ["m1_worst_left", "m1_worst_right"])
def test_nearest_of_two_neighbours_counts(tmp_path, name):
    code, output = run_case(name, tmp_path)
    assert code == 1, output
    [(nearest, run_nearest, binding, run_binding, verdict)] = lines(output, "M1.e")
    assert binding == pytest.approx(0.21, abs=1e-6) and run_binding == pytest.approx(6.0)
    assert verdict == "FAIL"


@pytest.mark.parametrize("name, run_length, code", [
    ("m2_run_0.8", 0.8, 0), ("m2_run_1.0", 1.0, 0), ("m2_run_1.5", 1.5, 1),
    ("m2_staggered", 0.8, 0),
])
def test_metal2_rule_needs_a_run_above_1_um(tmp_path, name, run_length, code):
    result, output = run_case(name, tmp_path)
    assert result == code, output
    [(nearest, run_nearest, binding, run_binding, verdict)] = lines(output, "M2.e")
    assert (nearest, run_nearest) == pytest.approx((0.22, run_length), abs=1e-6)
    if code:
        assert (binding, run_binding, verdict) == (pytest.approx(0.22), pytest.approx(1.5), "FAIL")
    else:
        assert (binding, verdict) == (None, "ok")


def test_metal2_10_um_line_needs_0_6_um(tmp_path):
    code, output = run_case("m2_wide_10_run_12", tmp_path)
    assert code == 1, output
    # the 0.4 um neighbour is wide for M2.e too
    assert [row[-1] for row in lines(output, "M2.e")] == ["ok", "ok"]
    [(nearest, run_nearest, binding, run_binding, verdict_f)] = lines(output, "M2.f")
    assert (binding, run_binding) == pytest.approx((0.5, 12.0), abs=1e-6)
    assert verdict_f == "FAIL"
    assert "own rules: FAIL (M2.f 1)" in output


def test_metal2_10_um_line_over_a_short_run_passes(tmp_path):
    code, output = run_case("m2_wide_10_run_9", tmp_path)
    assert code == 0, output
    [(nearest, run_nearest, binding, run_binding, verdict)] = lines(output, "M2.f")
    assert (nearest, run_nearest, binding) == (pytest.approx(0.5), pytest.approx(9.0), None)


def test_metal5_takes_the_upper_metal_rule(tmp_path):
    code, output = run_case("m5_space_0.23", tmp_path)
    assert code == 1, output
    [(*_, verdict)] = lines(output, "M5.e")
    assert verdict == "FAIL"
    assert "own rules: FAIL (M5.e 1)" in output


@pytest.mark.parametrize("name, code", [("tm2_run_60", 1), ("tm2_run_40", 0)])
def test_topmetal2_wide_line_space(tmp_path, name, code):
    result, output = run_case(name, tmp_path)
    assert result == code, output
    [(nearest, run_nearest, binding, run_binding, verdict)] = lines(output, "TM2.bR")
    assert nearest == pytest.approx(4.0)
    assert verdict == ("FAIL" if code else "ok")
    assert (binding is None) == (code == 0)


def test_topmetal2_under_inductor_is_left_out(tmp_path):
    code, output = run_case("tm2_inductor", tmp_path)
    assert code == 0, output
    assert "TM2.bR: no TopMetal2 lines wider than 5.00 um" in output


def test_topmetal1_has_no_wide_line_rule(tmp_path):
    code, output = run_case("tm1_wide", tmp_path)
    assert code == 0, output
    assert "TopMetal1" not in output


# UNREADABLE INPUT

def test_missing_file_fails(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code == 2 and "no such file" in output


def test_text_file_fails(tmp_path):
    code, output = run(os.path.join(CASES, "garbled.dat"))
    assert code == 2 and "not a GDS file" in output


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"no records here\n" * 8)
    code, output = run(path)
    assert code == 2 and "unreadable GDS" in output


def test_truncated_gds_fails(tmp_path):
    path = write_gds("lub_within", tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    code, output = run(path)
    assert code == 2 and "unreadable GDS" in output


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    code, output = run(path)
    assert code == 2 and "no top cell" in output


def test_two_top_cells_need_a_name(tmp_path):
    path = write_gds("two_tops", tmp_path)
    code, output = run(path)
    assert code == 2 and "2 top cells (A, B)" in output
    assert run(path, "A")[0] == 0
    assert run(path, "B")[0] == 1
    code, output = run(path, "C")
    assert code == 2 and "no cell C" in output
