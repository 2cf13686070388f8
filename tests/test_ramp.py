import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ramp

TIMING = """settle_in_reset = 1
settle_fall_cycle = 42
search_start_cycle = 52
search_settle_cycles = 8
search_count_cycles = 64
"""


def test_timing_from_the_testbench_printout():
    timing = ramp.read_timing(TIMING)
    assert timing["release"] == pytest.approx(42 * 4e-9)
    assert timing["count_start"] == pytest.approx((52 + 1 + 8) * 4e-9)
    assert timing["count_end"] == pytest.approx((52 + 1 + 8 + 64) * 4e-9)


def test_timing_missing_repeated_or_wrong():
    with pytest.raises(ramp.RampError):
        ramp.read_timing(TIMING.replace("search_count_cycles = 64\n", ""))
    with pytest.raises(ramp.RampError):
        ramp.read_timing(TIMING + "settle_fall_cycle = 40\n")
    with pytest.raises(ramp.RampError):
        ramp.read_timing(TIMING.replace("settle_in_reset = 1", "settle_in_reset = 0"))
    with pytest.raises(ramp.RampError):
        ramp.read_timing(TIMING.replace("settle_fall_cycle = 42", "settle_fall_cycle = 60"))
    with pytest.raises(ramp.RampError):
        ramp.read_timing(TIMING.replace("= 42", "= x"))


def test_timing_from_the_rtl(tmp_path):
    # floor_settle high through reset and the first 40 of the 50 preset cycles, after two synchroniser cycles
    timing = ramp.logic_timing(str(tmp_path))
    assert timing["release"] == pytest.approx(42 * 4e-9)
    assert timing["count_start"] == pytest.approx(61 * 4e-9)


def test_relative_error_keeps_the_sign():
    # the kit gives a pmos drain current as negative; 1 % more current is +1 %
    assert ramp.relative_error([-101e-6, -99e-6], -100e-6) == pytest.approx([1.0, -1.0])
    assert ramp.relative_error([202e-6], 200e-6) == pytest.approx([1.0])
    for final in (0.0, float("nan")):
        with pytest.raises(ramp.RampError):
            ramp.relative_error([1e-6], final)
    with pytest.raises(ramp.RampError):
        ramp.relative_error([], 1e-6)
    with pytest.raises(ramp.RampError):
        ramp.relative_error([float("inf")], 1e-6)


def test_worst_in_picks_the_largest_magnitude_in_either_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert ramp.worst_in(time, [0.0, 0.3, -0.4, 0.1, 0.0], 0.5, 3.5) == pytest.approx(-0.4)
    assert ramp.worst_in(time, [0.0, -0.3, 0.4, 0.1, 0.0], 0.5, 3.5) == pytest.approx(0.4)
    # the window's ends are interpolated, samples outside it are not seen
    assert ramp.worst_in(time, [4.0, 1.0, 0.0, 0.0, -8.0], 0.5, 3.5) == pytest.approx(-4.0)
    with pytest.raises(ramp.RampError):
        ramp.worst_in(time, [0.0] * 5, 3.0, 5.0)
    with pytest.raises(ramp.RampError):
        ramp.worst_in(time, [0.0] * 4, 1.0, 2.0)


def test_settle_time_of_a_known_decay():
    tau = 1e-6
    time = np.linspace(0.0, 10e-6, 20001)
    for sign in (1.0, -1.0):
        error = sign * 2.0 * np.exp(-time / tau)
        # 2 % falls to 0.5 % at tau ln 4
        assert ramp.settle_time(time, error, 0.0) == pytest.approx(tau * math.log(4.0), rel=1e-3)
        assert ramp.settle_time(time, error, 2e-6) == 0.0
    with pytest.raises(ramp.RampError):
        ramp.settle_time(time, 2.0 * np.exp(time / tau), 0.0)
    with pytest.raises(ramp.RampError):
        ramp.settle_time(time, np.zeros_like(time), 20e-6)


def test_decay_time_of_a_known_exponential():
    time = np.linspace(0.0, 12e-6, 1201)
    for sign in (1.0, -1.0):
        assert ramp.decay_time(time, sign * 3.0 * np.exp(-time / 4e-6), 2e-6, 10e-6) == pytest.approx(4e-6, rel=1e-4)
    assert ramp.decay_time(time, 1e-4 * np.exp(-time / 4e-6), 2e-6, 10e-6) is None
    with pytest.raises(ramp.RampError):
        ramp.decay_time(time, 3.0 * np.exp(time / 4e-6), 2e-6, 10e-6)
    with pytest.raises(ramp.RampError):
        ramp.decay_time(time, 1.0 - time / 4e-6, 2e-6, 10e-6)


def test_points_after_the_release():
    points = [(0.0, "0"), (1e-6, "0.7"), (1.2e-6, "0.7"), (1.21e-6, "0")]
    assert ramp.level_at(points, 0.5e-6) == pytest.approx(0.35)
    shifted = ramp.after(points, 1e-6)
    assert shifted[0] == (0.0, "0.7")
    assert [time for time, _ in shifted[1:]] == pytest.approx([0.2e-6, 0.21e-6])


def test_cases_hold_the_settle_until_the_logic_drops_it():
    timing = ramp.read_timing(TIMING)
    found = {case[0]: case for case in ramp.cases(0.7, timing)}
    assert set(found) == {"ramp_1us", "ramp_100us", "ramp_1ms", "dip"}
    name, supply, settle, end, step = found["ramp_1ms"]
    assert end == pytest.approx(1e-3) and step == pytest.approx(1e-3 / ramp.RAMP_STEPS)
    assert ramp.level_at(settle, end + timing["release"] - 1e-9) == pytest.approx(0.7)
    assert ramp.level_at(settle, end + timing["release"] + 1e-9) == 0.0
    name, supply, settle, end, step = found["dip"]
    assert ramp.level_at(supply, end - ramp.DIP_EDGE - 1e-9) == pytest.approx(ramp.DIP_V)
    assert ramp.level_at(settle, ramp.DIP_START - 1e-9) == 0.0
    assert ramp.level_at(settle, end + timing["release"] - 1e-9) == pytest.approx(0.7)


def test_read_floor_needs_its_column(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(x)\n0 1\n1e-9 2\n")
    with pytest.raises(ramp.RampError):
        ramp.read_floor(str(path))
    with pytest.raises(ValueError):
        ramp.read_floor(str(tmp_path / "missing.txt"))


def test_printed_value_once(tmp_path):
    assert ramp.printed("@n.xvco.nfix[ids] = -2.85e-04\n", ramp.FLOOR) == pytest.approx(-2.85e-4)
    with pytest.raises(ramp.RampError):
        ramp.printed("nothing here\n", ramp.FLOOR)
    with pytest.raises(ramp.RampError):
        ramp.printed("@n.xvco.nfix[ids] = 1\n@n.xvco.nfix[ids] = 2\n", ramp.FLOOR)
