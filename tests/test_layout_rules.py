import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, (x0, y0, x1, y1) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def pair(layer, width, space, run, other_width=0.2, wide_left=True):
    """A line of `width` and a neighbour of `other_width`, `space` apart, side by side over `run`."""
    if wide_left:
        return [(layer, (0, 0, width, run)), (layer, (width + space, 0, width + space + other_width, run))]
    return [(layer, (0, 0, other_width, run)), (layer, (other_width + space, 0, other_width + space + width, run))]


@pytest.mark.parametrize("wide_left", [True, False])
def test_metal1_wide_line_too_close(tmp_path, wide_left):
    counts = rules.measure(write(tmp_path, pair(METAL1, 0.5, 0.20, 5.0, wide_left=wide_left)))
    assert counts["metal1"] == 1


def test_metal1_clean_cases(tmp_path):
    assert rules.measure(write(tmp_path, pair(METAL1, 0.5, 0.25, 5.0), "a.gds"))["metal1"] == 0
    # neither line wider than 0.3 um
    assert rules.measure(write(tmp_path, pair(METAL1, 0.25, 0.20, 5.0), "b.gds"))["metal1"] == 0
    # run of 0.8 um only
    assert rules.measure(write(tmp_path, pair(METAL1, 0.5, 0.20, 0.8), "c.gds"))["metal1"] == 0


def test_metal2_limit_is_024(tmp_path):
    assert rules.measure(write(tmp_path, pair(METAL2, 0.5, 0.23, 5.0), "a.gds"))["metal2"] == 1
    assert rules.measure(write(tmp_path, pair(METAL2, 0.5, 0.24, 5.0), "b.gds"))["metal2"] == 0
    # 0.23 um is legal on metal1, so the layers are not mixed up
    assert rules.measure(write(tmp_path, pair(METAL1, 0.5, 0.23, 5.0), "c.gds"))["metal1"] == 0


def test_metal3_lines_past_10um(tmp_path):
    counts = rules.measure(write(tmp_path, pair(METAL3, 12.0, 0.5, 12.0), "a.gds"))
    assert counts["metal3_10um"] == 1 and counts["metal3"] == 0
    assert rules.measure(write(tmp_path, pair(METAL3, 12.0, 0.6, 12.0), "b.gds"))["metal3_10um"] == 0
    assert rules.measure(write(tmp_path, pair(METAL3, 9.0, 0.5, 12.0), "c.gds"))["metal3_10um"] == 0
    assert rules.measure(write(tmp_path, pair(METAL3, 12.0, 0.5, 9.0), "d.gds"))["metal3_10um"] == 0


def test_topmetal2_wide_lines(tmp_path):
    assert rules.measure(write(tmp_path, pair(TOPMETAL2, 6.0, 4.5, 60.0, 2.0), "a.gds"))["topmetal2"] == 1
    assert rules.measure(write(tmp_path, pair(TOPMETAL2, 6.0, 5.0, 60.0, 2.0), "b.gds"))["topmetal2"] == 0
    assert rules.measure(write(tmp_path, pair(TOPMETAL2, 4.0, 4.5, 60.0, 2.0), "c.gds"))["topmetal2"] == 0
    assert rules.measure(write(tmp_path, pair(TOPMETAL2, 6.0, 4.5, 40.0, 2.0), "d.gds"))["topmetal2"] == 0


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def test_lu_b_distance(tmp_path):
    near = tie(0, 0) + [(ACTIV, (15, 0, 17, 2))]
    far = tie(0, 0) + [(ACTIV, (25, 0, 27, 2))]
    # one active area reaching from 15 um to 25 um: its far part fails
    straddling = tie(0, 0) + [(ACTIV, (15, 0, 25, 2))]
    assert rules.measure(write(tmp_path, near, "a.gds"))["lu_b"] == 0
    assert rules.measure(write(tmp_path, far, "b.gds"))["lu_b"] == 1
    assert rules.measure(write(tmp_path, straddling, "c.gds"))["lu_b"] == 1


def test_lu_b_wells(tmp_path):
    # n+ inside an n-well is not the rule's concern
    in_well = tie(0, 0) + [(ACTIV, (40, 0, 42, 2)), (NWELL, (38, -2, 44, 4))]
    assert rules.measure(write(tmp_path, in_well, "a.gds"))["lu_b"] == 0
    # a p+ area inside an n-well is no substrate tie
    tie_in_well = tie(0, 0) + [(NWELL, (-2, -2, 3, 3)), (ACTIV, (10, 0, 12, 2))]
    assert rules.measure(write(tmp_path, tie_in_well, "b.gds"))["lu_b"] == 1
    # no tie at all
    assert rules.measure(write(tmp_path, [(ACTIV, (0, 0, 2, 2))], "c.gds"))["lu_b"] == 1


TOPMETAL1, TOPVIA2, VIA1 = (126, 0), (133, 0), (19, 0)


def test_via_wholly_off_its_metal(tmp_path):
    # a TopVia2 on TopMetal1 with no TopMetal2 over it, as the kit's TV2.d passes it
    off = [(TOPMETAL1, (0, 0, 3, 3)), (TOPVIA2, (1, 1, 1.9, 1.9)), (TOPMETAL2, (5, 0, 8, 3))]
    on = [(TOPMETAL1, (0, 0, 3, 3)), (TOPVIA2, (1, 1, 1.9, 1.9)), (TOPMETAL2, (0, 0, 3, 3))]
    assert rules.measure(write(tmp_path, off, "a.gds"))["topvia2_off_metal"] == 1
    assert rules.measure(write(tmp_path, on, "b.gds"))["topvia2_off_metal"] == 0
    assert rules.main([write(tmp_path, off, "c.gds")]) == 2


@pytest.mark.parametrize("short", [METAL1, METAL2])
def test_via_partly_off_either_metal(tmp_path, short):
    # one metal ends half way across the via, below in one case and above in the other
    full = METAL2 if short == METAL1 else METAL1
    shapes = [(full, (0, 0, 2, 1)), (short, (0, 0, 1.1, 1)), (VIA1, (1, 0.4, 1.2, 0.6))]
    assert rules.measure(write(tmp_path, shapes))["via1_off_metal"] == 1


def test_vias_counted_one_by_one_on_their_own_metals(tmp_path):
    bad = [(VIA1, (x, 0.4, x + 0.2, 0.6)) for x in (3.0, 4.0)]
    good = [(METAL1, (0, 0, 2, 1)), (METAL2, (0, 0, 2, 1)), (VIA1, (0.5, 0.4, 0.7, 0.6))]
    assert rules.measure(write(tmp_path, good + bad))["via1_off_metal"] == 2
    # Via1 on Metal2 and Metal3 is off its metal below; the same cut on Via2's layer is not
    m2m3 = [(METAL2, (0, 0, 2, 1)), (METAL3, (0, 0, 2, 1))]
    counts = rules.measure(write(tmp_path, m2m3 + [(VIA1, (0.5, 0.4, 0.7, 0.6))], "a.gds"))
    assert counts["via1_off_metal"] == 1
    counts = rules.measure(write(tmp_path, m2m3 + [((29, 0), (0.5, 0.4, 0.7, 0.6))], "b.gds"))
    assert counts["via2_off_metal"] == 0 and counts["via1_off_metal"] == 0


def test_clean_layout_passes(tmp_path):
    shapes = pair(METAL1, 0.5, 0.3, 5.0) + tie(0, 10) + [(ACTIV, (5, 10, 7, 12))]
    assert rules.main([write(tmp_path, shapes)]) == 0


def test_violation_sets_exit_code(tmp_path):
    assert rules.main([write(tmp_path, pair(METAL2, 0.5, 0.23, 5.0))]) == 2


def test_missing_and_garbled_input_fail(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert rules.main([str(garbled)]) == 1
    assert "violations" not in capsys.readouterr().out
