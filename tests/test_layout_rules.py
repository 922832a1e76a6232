import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import layout_rules  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "layout_rules.py")


def write(tmp_path, shapes, name="top.gds"):
    """GDS of one cell from (layer, datatype, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def tie(x, y):
    return [(1, 0, x, y, x + 0.5, y + 0.5), (14, 0, x - 0.03, y - 0.03, x + 0.53, y + 0.53),
            (6, 0, x + 0.17, y + 0.17, x + 0.33, y + 0.33), (8, 0, x + 0.12, y + 0.12, x + 0.38, y + 0.38)]


def nmos(x, y):
    return [(1, 0, x, y, x + 1.0, y + 0.3), (5, 0, x + 0.4, y - 0.18, x + 0.53, y + 0.48)]


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def counts(path):
    _, results = layout_rules.check(path)
    return {name: len(found) for name, found in results.items()}


def test_clean_layout(tmp_path):
    shapes = tie(0, 0) + nmos(5, 0) + nmos(19, 0)
    # Metal1: a 0.5 um line with 0.25 um beside it, Metal2: a 0.5 um line with 0.25 um
    shapes += [(8, 0, 0, 5, 5, 5.5), (8, 0, 0, 5.75, 5, 5.91)]
    shapes += [(10, 0, 0, 8, 5, 8.5), (10, 0, 0, 8.75, 5, 8.95)]
    # a 12 um plate with 0.6 um to the next line
    shapes += [(30, 0, 0, 10, 12, 22), (30, 0, 12.6, 10, 12.8, 22)]
    path = write(tmp_path, shapes)
    assert all(count == 0 for count in counts(path).values())
    result = run(path)
    assert result.returncode == 0
    assert "lu_b_violations = 0" in result.stdout
    assert "wide_metal_violations = 0" in result.stdout


def test_lu_b_far_from_tie(tmp_path):
    # the second device ends 20.5 um from the tie's edge
    path = write(tmp_path, tie(0, 0) + nmos(5, 0) + nmos(20.0, 0))
    assert counts(path)["LU.b"] == 1
    result = run(path)
    assert result.returncode == 1
    assert "lu_b_violations = 1" in result.stdout


def test_lu_b_tie_without_contact(tmp_path):
    shapes = [shape for shape in tie(0, 0) if shape[0] != 6] + nmos(5, 0)
    assert counts(write(tmp_path, shapes))["LU.b"] == 1


def test_lu_b_tie_without_metal(tmp_path):
    shapes = [shape for shape in tie(0, 0) if shape[0] != 8] + nmos(5, 0)
    assert counts(write(tmp_path, shapes))["LU.b"] == 1


def test_lu_b_p_plus_in_a_well_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [(31, 0, -1, -1, 1.5, 1.5)] + nmos(5, 0)
    assert counts(write(tmp_path, shapes))["LU.b"] == 1


def test_lu_b_diffusion_in_well_is_exempt(tmp_path):
    shapes = tie(0, 0) + nmos(30, 0) + [(31, 0, 29, -1, 32, 2)]
    assert counts(write(tmp_path, shapes))["LU.b"] == 0


def test_metal1_wide_space(tmp_path):
    path = write(tmp_path, [(8, 0, 0, 0, 5, 0.4), (8, 0, 0, 0.6, 5, 0.76)])
    assert counts(path)["M1.e"] == 1
    assert run(path).returncode == 1


def test_metal1_short_run_is_exempt(tmp_path):
    path = write(tmp_path, [(8, 0, 0, 0, 5, 0.4), (8, 0, 0, 0.6, 0.9, 0.76)])
    assert counts(path)["M1.e"] == 0


def test_metal2_wide_space(tmp_path):
    path = write(tmp_path, [(10, 0, 0, 0, 5, 0.5), (10, 0, 0, 0.72, 5, 0.92)])
    assert counts(path)["Mn.e"] == 1
    result = run(path)
    assert result.returncode == 1
    assert "wide_metal_violations = 1" in result.stdout


def test_metal3_very_wide_space(tmp_path):
    path = write(tmp_path, [(30, 0, 0, 0, 12, 12), (30, 0, 12.4, 0, 12.6, 12)])
    found = counts(path)
    assert found["Mn.f"] == 1
    assert found["Mn.e"] == 0


def test_narrow_lines_are_exempt(tmp_path):
    path = write(tmp_path, [(10, 0, 0, 0, 5, 0.3), (10, 0, 0, 0.52, 5, 0.72)])
    assert counts(path)["Mn.e"] == 0


def test_missing_gds_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02 this is no stream file")
    result = run(str(path))
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(str(path))
