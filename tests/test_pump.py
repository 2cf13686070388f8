import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_window_mean_ramp():
    time = np.linspace(0, 10e-9, 101)
    value = 1e-6 * time / 1e-9
    assert pump.window_mean(time, value, 2e-9, 6e-9) == pytest.approx(4e-6, rel=1e-9)


def test_window_mean_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.0, 2e-6, 2e-6])
    # half of the window sits on the ramp, whose mean there is 1.5 uA
    assert pump.window_mean(time, value, 1.5e-9, 2.5e-9) == pytest.approx(1.75e-6, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(2e-9, 1e-9), (-1e-9, 1e-9), (1e-9, 11e-9)])
def test_window_mean_bad_window(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        pump.window_mean(time, np.zeros_like(time), start, stop)


def test_pump_currents():
    # both switches at vc: what is left is up minus down
    assert pump.pump_currents(18e-6, 0.5e-6) == pytest.approx((18e-6, 17.5e-6))
    assert pump.pump_currents(18e-6, -0.5e-6) == pytest.approx((18e-6, 18.5e-6))


@pytest.mark.parametrize("up, both", [(0.0, 0.0), (-1e-6, 0.0), (2e-6, 2e-6), (2e-6, 3e-6)])
def test_pump_currents_not_positive(up, both):
    with pytest.raises(ValueError):
        pump.pump_currents(up, both)


def test_mismatch_pct():
    assert pump.mismatch_pct(10e-6, 9e-6) == pytest.approx(100 / 9.5)
    assert pump.mismatch_pct(9e-6, 10e-6) == pytest.approx(100 / 9.5)
    assert pump.mismatch_pct(18e-6, 18e-6) == 0


def test_worst_mismatch_either_order():
    small = {"up": 18e-6, "down": 17.9e-6}
    large = {"up": 2e-6, "down": 2.1e-6}
    expected = pump.mismatch_pct(2e-6, 2.1e-6)
    assert pump.worst_mismatch([small, large]) == pytest.approx(expected)
    assert pump.worst_mismatch([large, small]) == pytest.approx(expected)


def test_worst_mismatch_empty():
    with pytest.raises(ValueError):
        pump.worst_mismatch([])


def test_settle_time_exponential():
    time = np.linspace(0, 500e-9, 50001)
    value = 2e-6 * (1 - np.exp(-time / 20e-9))
    # within 1 % after ln(100) time constants
    assert pump.settle_time(time, value, 2e-6, 0.01) == pytest.approx(20e-9 * np.log(100), abs=2e-11)


def test_settle_time_never():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        pump.settle_time(time, np.zeros_like(time), 2e-6, 0.01)


def test_read_figures():
    with open(os.path.join(CASES, "pump_static.txt")) as handle:
        table = pump.read_figures(handle.read())
    assert table[("up", 9, 0.35)] == pytest.approx([1.77312e-5])
    assert table[("idle", 9, 0.2)][1] == pytest.approx(-2.16742e-5)
    assert len(table) == 4


def test_read_figures_garbled():
    with open(os.path.join(CASES, "pump_garbled.txt")) as handle:
        text = handle.read()
    with pytest.raises(ValueError):
        pump.read_figures(text)


@pytest.mark.parametrize("text", ["", "ngspice done\n", "figure up 9\n", "figure up 9 0.2 nan\n"])
def test_read_figures_missing(text):
    with pytest.raises(ValueError):
        pump.read_figures(text)


def test_bits_lsb_is_icp0():
    assert pump.bits(9) == {"icp0": 1, "icp1": 0, "icp2": 0, "icp3": 1}
    assert pump.bits(1) == {"icp0": 1, "icp1": 0, "icp2": 0, "icp3": 0}
    assert pump.bits(15) == {"icp0": 1, "icp1": 1, "icp2": 1, "icp3": 1}


def test_window_edges():
    assert pump.window(0.7) == (0.2, 0.35, 0.5)
    assert pump.window(0.665) == (0.2, 0.35, 0.465)


def test_both_deck_drives_pairs():
    text = pump.both_deck("header.sp", "cells.sp", 0.7)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    # up and dn rise together, upb and dnb fall together
    assert lines["vup"] == lines["vdn"].replace("vdn dn_in", "vup up_in")
    assert lines["vupb"] == lines["vdnb"].replace("vdnb dnb_in", "vupb upb_in")
    assert "0 0 5.0000e-10 0 5.1000e-10 0.7" in lines["vup"]
    assert "0 0.7 5.0000e-10 0.7 5.1000e-10 0" in lines["vupb"]
    assert text.count("\ntran ") == 9
