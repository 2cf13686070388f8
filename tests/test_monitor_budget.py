import json
import os
import sys
from collections import namedtuple

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import monitor_budget
import monitor_logic


def record(points_shift=(), unit_shift=()):
    points = [-5e-12 + cell * 2.8e-12 for cell in range(16)]
    units = [8e-12] * 64
    seed_points, seed_units = list(points), list(units)
    for cell, change in points_shift:
        seed_points[cell] += change
    for unit, change in unit_shift:
        seed_units[unit] += change
    return {"nominal": {"vernier_points_s": points, "unit_delays_s": units},
            "seeds": {"101": {"vernier_points_s": seed_points, "unit_delays_s": seed_units}}}


def test_seed_moves_its_cell_and_every_code_past_its_unit():
    transfer = monitor_logic.ideal_transfer()
    mismatch = record(points_shift=[(3, 1e-12)], unit_shift=[(2, 0.5e-12)])
    shifted = monitor_budget.with_mismatch(transfer, mismatch["nominal"], mismatch["seeds"]["101"], 1.0)
    for row, before in zip(shifted["thresholds_s"], transfer["thresholds_s"]):
        assert row[3] - before[3] == pytest.approx(1e-12)
        assert row[2] == pytest.approx(before[2]) and row[4] == pytest.approx(before[4])
    changes = [after - before for after, before in zip(shifted["coarse_delay_s"], transfer["coarse_delay_s"])]
    # codes 0 to 2 pass units 0 and 1 only
    assert changes[:3] == pytest.approx([0.0, 0.0, 0.0], abs=1e-18)
    assert changes[3:] == pytest.approx([0.5e-12] * 61)


def test_offset_is_taken_out_of_both_rows_in_steps():
    transfer = monitor_logic.ideal_transfer(step_s=2.9e-12, offset_s=-6e-12)
    transfer["thresholds_s"][1] = [value + 0.2e-12 for value in transfer["thresholds_s"][1]]
    centred, offset_steps = monitor_budget.without_offset(transfer)
    # the rows' mean line starts at -5.9 ps, about two steps below cell 0
    assert offset_steps == pytest.approx(-5.9 / 2.9)
    assert centred["thresholds_s"][0][0] == pytest.approx(-0.1e-12)
    assert centred["thresholds_s"][1][0] == pytest.approx(0.1e-12)
    assert centred["thresholds_s"][0][5] - centred["thresholds_s"][0][4] == pytest.approx(2.9e-12)
    assert transfer["thresholds_s"][0][0] == pytest.approx(-6e-12)

    above = monitor_logic.ideal_transfer(step_s=2.9e-12, offset_s=3e-12)
    assert monitor_budget.without_offset(above)[1] == pytest.approx(3 / 2.9)


def test_scale_multiplies_the_deviation():
    transfer = monitor_logic.ideal_transfer()
    mismatch = record(points_shift=[(5, 1e-12)])
    shifted = monitor_budget.with_mismatch(transfer, mismatch["nominal"], mismatch["seeds"]["101"], 2.0)
    assert shifted["thresholds_s"][0][5] - transfer["thresholds_s"][0][5] == pytest.approx(2e-12)


def test_shares_split_the_error_at_the_true_step():
    result = namedtuple("Result", "reading_ps step_ps")(18.0, 2.7)
    # at the true 3 ps step the reading is 20 ps: no quantisation error, all of -2 ps from the calibration
    split = monitor_budget.shares(result, 3.0, 20.0)
    assert split["quantisation_ps"] == pytest.approx(0.0)
    assert split["calibration_ps"] == pytest.approx(-2.0)


def test_worst_signed_in_both_orders():
    assert monitor_budget.worst_signed([1.0, -3.0, 2.0]) == -3.0
    assert monitor_budget.worst_signed([2.0, -3.0, 1.0]) == -3.0
    assert monitor_budget.worst_signed([-1.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        monitor_budget.worst_signed([])


def test_points_step():
    assert monitor_budget.points_step([1e-12 + 2.5e-12 * cell for cell in range(16)]) == pytest.approx(2.5e-12)


@pytest.mark.parametrize("damage", [
    lambda r: r.pop("seeds"),
    lambda r: r["seeds"].clear(),
    lambda r: r["nominal"]["vernier_points_s"].pop(),
    lambda r: r["seeds"]["101"]["unit_delays_s"].pop(),
    lambda r: r["seeds"]["101"]["unit_delays_s"].__setitem__(0, "x"),
    lambda r: r["nominal"]["unit_delays_s"].__setitem__(0, float("inf")),
])
def test_garbled_mismatch_fails(tmp_path, damage):
    broken = record()
    damage(broken)
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        monitor_budget.load_mismatch(str(path))


def test_missing_or_unreadable_mismatch_fails(tmp_path):
    with pytest.raises(ValueError):
        monitor_budget.load_mismatch(str(tmp_path / "none.json"))
    path = tmp_path / "cut.json"
    path.write_text('{"nominal": ')
    with pytest.raises(ValueError):
        monitor_budget.load_mismatch(str(path))
