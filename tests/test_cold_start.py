import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cold_start


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_parse_locked_run():
    figures = cold_start.parse_log(case("cold_start_locked.txt"))
    assert figures["n"] == 16
    assert figures["band"] == 8
    assert figures["lock_time_s"] == pytest.approx(2.082e-6)
    assert figures["locked_s"] - figures["reset_release_s"] == pytest.approx(figures["lock_time_s"])


def test_phases_of_locked_run():
    phases = cold_start.phases(cold_start.parse_log(case("cold_start_locked.txt")))
    assert phases["reset_wait_s"] == pytest.approx(0.222e-6)
    assert phases["search_s"] == pytest.approx(1.472e-6)
    assert phases["detect_s"] == pytest.approx(96 * 4e-9)
    assert phases["settle_s"] == pytest.approx(0.004e-6)
    assert sum(phases[name] for name in ("reset_wait_s", "search_s", "settle_s", "detect_s")) == pytest.approx(2.082e-6)


def test_phases_out_of_order():
    figures = cold_start.parse_log(case("cold_start_locked.txt"))
    figures["loop_closed_s"], figures["search_start_s"] = figures["search_start_s"], figures["loop_closed_s"]
    with pytest.raises(cold_start.ColdStartError, match="out of order"):
        cold_start.phases(figures)


@pytest.mark.parametrize("name, message", [
    ("cold_start_missing.txt", "no lock_time"),
    ("cold_start_garbled.txt", "not a number"),
    ("cold_start_timeout.txt", "time-out"),
    ("cold_start_fail.txt", "FAIL"),
    ("cold_start_wrong_ratio.txt", "M is 7"),
])
def test_parse_rejects(name, message):
    with pytest.raises(cold_start.ColdStartError, match=message):
        cold_start.parse_log(case(name))


def test_parse_rejects_a_stopped_run():
    text = "n = 16\nFATAL: model/rnm/divm_model.sv:40: divm_model: M = 5 is outside 6 .. 10\n"
    with pytest.raises(cold_start.ColdStartError, match="M = 5"):
        cold_start.parse_log(text)


def test_parse_rejects_empty_log():
    with pytest.raises(cold_start.ColdStartError):
        cold_start.parse_log("")


def test_drift_shifts_follow_the_vctrl_movement():
    # cold and low supply need more vctrl, so that table is shifted down, the hot and high one up
    slow, fast = cold_start.drift_shifts()
    assert slow == pytest.approx(-0.0104)
    assert fast == pytest.approx(0.0075)
    slow, fast = cold_start.drift_shifts("ff")
    assert slow == pytest.approx(-0.0207)
    assert fast == pytest.approx(-0.0070)
    for corner in ("tt", "ss", "ff"):
        slow, fast = cold_start.drift_shifts(corner)
        assert slow < fast


def test_drift_shifts_of_an_unknown_corner():
    with pytest.raises(ValueError, match="slow"):
        cold_start.drift_shifts("slow")


def test_cold_start_locks(tmp_path):
    # locked at N = 16, the tuning table at the final band and vctrl must give 4 GHz
    params = cold_start.read_params(cold_start.TYPICAL)
    result = cold_start.lock_time(str(tmp_path), cold_start.TYPICAL, 16)
    assert 1.0e-6 < result["lock_time_s"] < 3.0e-6
    band = int(result["band"])
    points = int(params["vco_points"])
    volts = np.array([params[f"vco_v_{k}"] for k in range(points)])
    freqs = np.array([params[f"vco_f_{band}_{k}"] for k in range(points)])
    assert params["vctrl_low"] < result["vctrl_v"] < params["vctrl_high"]
    assert np.interp(result["vctrl_v"], volts, freqs) == pytest.approx(4e9, rel=2e-3)


@pytest.mark.parametrize("error", [0.01, -0.01])
@pytest.mark.parametrize("n", cold_start.RATIOS)
def test_cold_start_locks_with_a_floor_error(tmp_path, error, n):
    # 400 ns after lock the ring must give N x 250 MHz from the table at vctrl with the rest of the floor error
    text = open(cold_start.TYPICAL).read()
    for name, value in (("floor_freq_error", error), ("floor_tau_s", 4e-6)):
        line = re.compile(rf"^{name}\s+\S+$", re.M)
        assert len(line.findall(text)) == 1
        text = line.sub(f"{name} {value!r}", text)
    params_path = tmp_path / "params.txt"
    params_path.write_text(text)
    params = cold_start.read_params(str(params_path))

    result = cold_start.lock_time(str(tmp_path / "run"), str(params_path), n)
    assert result["lock_time_s"] < 3.0e-6
    assert params["vctrl_low"] < result["vctrl_v"] < params["vctrl_high"]
    release = result["floor_release_s"]
    assert result["reset_release_s"] < release < result["search_start_s"]
    band = int(result["band"])
    points = int(params["vco_points"])
    volts = np.array([params[f"vco_v_{k}"] for k in range(points)])
    freqs = np.array([params[f"vco_f_{band}_{k}"] for k in range(points)])
    left = error * math.exp(-(result["locked_s"] + 400e-9 - release) / 4e-6)
    assert np.interp(result["vctrl_v"], volts, freqs) * (1.0 + left) == pytest.approx(n * 250e6, rel=5e-4)
