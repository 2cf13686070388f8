import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import power


def test_mean_power_of_a_known_current():
    # 2 mA drawn for the first half of each 4 ns cycle, so 1 mA mean at 0.7 V
    time = np.arange(0, 12e-9, 1e-12)
    current = np.where((time % 4e-9) < 2e-9, -2e-3, 0.0)
    assert power.mean_power(time, current, 0.7, 4e-9, 8e-9) == pytest.approx(0.7e-3, rel=1e-3)


def test_mean_power_sign():
    time = np.linspace(0, 1e-9, 11)
    assert power.mean_power(time, np.full(11, 1e-3), 0.7, 0, 1e-9) == pytest.approx(-0.7e-3)


@pytest.mark.parametrize("window", [(-1e-9, 1e-9), (0.5e-9, 2e-9), (1e-9, 0.5e-9)])
def test_mean_power_window_outside(window):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        power.mean_power(time, np.zeros(11), 0.7, *window)


def test_mean_power_garbled():
    with pytest.raises(ValueError):
        power.mean_power(np.zeros(3), np.zeros(4), 0.7, 0, 1)


def test_inverted_source():
    text = power.inverted_source([1e-9])
    assert text.startswith("vsrcb srcb 0 PWL(0 {vdd} ")
    assert text.split()[-1] == "{vdd})"
