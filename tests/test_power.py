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


def test_next_edge_at_the_trimmed_rate():
    # fb 1 % fast: period 3.9604 ns, last edge 1 ns before the end, so 2.9604 ns left, or 2.99 ns at 250 MHz
    period = 4e-9 / 1.01
    edges = 5e-9 + period * np.arange(4)
    end = edges[-1] + 1e-9
    assert power.next_edge(edges, end, 0.01) == pytest.approx((period - 1e-9) / period * 4e-9, rel=1e-9)
    assert power.next_edge(edges, end, 0.01) > period - 1e-9


def test_next_edge_bad_input():
    with pytest.raises(ValueError):
        power.next_edge([1e-9], 4e-9, 0.0)
    with pytest.raises(ValueError):
        power.next_edge([5e-9, 1e-9], 6e-9, 0.0)
    with pytest.raises(ValueError):
        power.next_edge([1e-9, 5e-9], 4e-9, 0.0)
    with pytest.raises(ValueError):
        power.next_edge([1e-9, 5e-9], 10e-9, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_buffer_delay_mean_of_the_last_edges(order):
    fb = 1e-9 + 4e-9 * np.arange(5)
    lags = np.array([30e-12, 20e-12, 10e-12, 12e-12, 16e-12])[::order]
    # the last fb edge lies within half a period of the end, so the two before it are taken
    delay = power.buffer_delay(fb, fb + lags, fb[-1] + 1e-9)
    assert delay == pytest.approx(np.mean(lags[-3:-1]), rel=1e-9)


def test_buffer_delay_missing_or_early_ref():
    fb = 1e-9 + 4e-9 * np.arange(5)
    end = fb[-1] + 3e-9
    with pytest.raises(ValueError):
        power.buffer_delay(fb, np.delete(fb + 12e-12, 4), end)
    with pytest.raises(ValueError):
        power.buffer_delay(fb, fb - 12e-12, end)
    with pytest.raises(ValueError):
        power.buffer_delay(fb, fb + 12e-12, fb[0] + 1e-9)


def test_logic_power_read_in_milliwatts(tmp_path):
    path = tmp_path / "logic_power.txt"
    path.write_text("# generated\nlogic_power_uw = 291.00\n")
    assert power.logic_power_mw(str(path)) == pytest.approx(0.291)


@pytest.mark.parametrize("text", ["", "logic_power_uw = \n", "logic_power_uw = many\n", "power_uw = 291\n",
                                  "logic_power_uw = 291\nlogic_power_uw = 292\n", "logic_power_uw = -3\n"])
def test_logic_power_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "logic_power.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        power.logic_power_mw(str(path))
    with pytest.raises(ValueError):
        power.logic_power_mw(str(tmp_path / "missing.txt"))


def test_committed_logic_power_reads():
    assert 0 < power.logic_power_mw() < 14
