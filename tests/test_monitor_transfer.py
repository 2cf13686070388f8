import copy
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import monitor_transfer


def ideal(unit=8e-12, step=3e-12, skew=-0.5e-12, offset=1e-12):
    return {
        "format": monitor_transfer.FORMAT,
        "coarse_delay_s": [code * unit for code in range(64)],
        "gate_skew_s": skew,
        "thresholds_s": [[offset + cell * step for cell in range(16)],
                         [offset + cell * step + 0.2e-12 for cell in range(16)]],
        "dither_s": [setting * 0.4e-12 for setting in range(8)],
    }


def test_known_sample():
    transfer = ideal()
    # interval 250 - 0.5 - 240 = 9.5 ps: cells 0 to 2 at 1, 4, 7 ps hit, cell 3 at 10 ps does not
    bits, margin = monitor_transfer.predict(transfer, 250e-12, 30, [0] * 16)
    assert bits == [1, 1, 1] + [0] * 13
    assert margin == pytest.approx(0.5e-12)


def test_previous_decision_picks_its_threshold():
    transfer = ideal()
    # 10.1 ps lies above cell 3 after a 0 (10 ps) and below it after a 1 (10.2 ps)
    after_zero, _ = monitor_transfer.predict(transfer, 250.6e-12, 30, [0] * 16)
    after_one, _ = monitor_transfer.predict(transfer, 250.6e-12, 30, [1] * 16)
    assert sum(after_zero) == 4 and sum(after_one) == 3


def test_code_and_skew_signs():
    transfer = ideal()
    # a higher code leaves a shorter interval, a later stop a longer one
    assert monitor_transfer.interval(transfer, 250e-12, 31) < monitor_transfer.interval(transfer, 250e-12, 30)
    later = ideal(skew=+0.5e-12)
    assert monitor_transfer.interval(later, 250e-12, 30) == pytest.approx(10.5e-12)


def test_dither_delays_the_stop_edge():
    transfer = ideal()
    # setting 3 adds 1.2 ps: 9.5 ps becomes 10.7 ps, past cell 3 at 10 ps
    bits, margin = monitor_transfer.predict(transfer, 250e-12, 30, [0] * 16, dither=3)
    assert sum(bits) == 4
    assert margin == pytest.approx(0.7e-12)
    with pytest.raises(ValueError):
        monitor_transfer.interval(transfer, 250e-12, 30, dither=8)


def test_round_trip(tmp_path):
    path = tmp_path / "transfer.json"
    monitor_transfer.dump(ideal(), path)
    assert monitor_transfer.load(path) == ideal()


@pytest.mark.parametrize("damage", [
    lambda t: t.pop("gate_skew_s"),
    lambda t: t.update(format="other"),
    lambda t: t["coarse_delay_s"].pop(),
    lambda t: t["thresholds_s"][1].pop(),
    lambda t: t["coarse_delay_s"].__setitem__(5, float("nan")),
    lambda t: t["coarse_delay_s"].__setitem__(5, 0.0),
    lambda t: t.update(gate_skew_s=True),
    lambda t: t.update(gate_skew_s=3.0),
    lambda t: t.pop("dither_s"),
    lambda t: t["dither_s"].pop(),
    lambda t: t["dither_s"].__setitem__(0, 0.1e-12),
])
def test_garbled_transfer_fails(damage):
    transfer = copy.deepcopy(ideal())
    damage(transfer)
    with pytest.raises(ValueError):
        monitor_transfer.check(transfer)


def test_missing_or_broken_file_fails(tmp_path):
    with pytest.raises(ValueError):
        monitor_transfer.load(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"format": ')
    with pytest.raises(ValueError):
        monitor_transfer.load(broken)


@pytest.mark.parametrize("code,previous", [(64, [0] * 16), (-1, [0] * 16), (30, [0] * 15), (30, [2] + [0] * 15)])
def test_bad_sample_fails(code, previous):
    with pytest.raises(ValueError):
        monitor_transfer.predict(ideal(), 250e-12, code, previous)
