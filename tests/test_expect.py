import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import expect  # noqa: E402


def runs(tmp_path, logs):
    for name, text in logs.items():
        os.makedirs(tmp_path / name)
        (tmp_path / name / "run.log").write_text(text)
    return str(tmp_path)


def test_bounds_hold_and_fail(tmp_path):
    folder = runs(tmp_path, {"tt": "order_errors = 0\nvmin_mv = -43\n", "ff_hot": "order_errors = 2\nvmin_mv = -60\n"})
    names, misses = expect.check(folder, expect.parse_bounds(["order_errors<=0", "vmin_mv>=-50"]))
    assert names == ["ff_hot", "tt"]
    assert misses == ["ff_hot: order_errors = 2, bound <= 0", "ff_hot: vmin_mv = -60, bound >= -50"]


def test_sense_is_not_swapped(tmp_path):
    folder = runs(tmp_path, {"tt": "vmin_mv = -43\n"})
    assert expect.check(folder, expect.parse_bounds(["vmin_mv<=-50"]))[1] == ["tt: vmin_mv = -43, bound <= -50"]
    assert expect.main([folder, "vmin_mv>=-50"]) == 0


def test_missing_figure_and_empty_folder_fail(tmp_path):
    folder = runs(tmp_path / "a", {"tt": "clear_errors = 0\nerror: no data\n"})
    assert expect.main([folder, "order_errors<=0"]) == 1
    os.makedirs(tmp_path / "b")
    assert expect.main([str(tmp_path / "b"), "order_errors<=0"]) == 1
    assert expect.main([str(tmp_path / "none"), "order_errors<=0"]) == 1


def test_garbled_bound_and_value(tmp_path):
    folder = runs(tmp_path, {"tt": "order_errors = nan?\n", "ff_hot": "order_errors = nan\n"})
    with pytest.raises(expect.ExpectError):
        expect.parse_bounds(["order_errors<0"])
    assert expect.main([folder, "order_errors<=0"]) == 1
