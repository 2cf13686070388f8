import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import waves


def clock(period, count, phase=0.0, step=1e-12, low=0.0, high=0.7):
    time = np.arange(0, period * count, step)
    value = np.where(((time - phase) % period) < period / 2, high, low)
    return time, value


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    data = waves.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == pytest.approx(0.4)


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1\n 1\n",
                                  " v(a) time\n 0 1\n 1 2\n", " time v(a)\n 1 0\n 0 1\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        waves.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "absent.txt")


def test_crossings_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waves.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_bad_edge():
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_of_4ghz_clock():
    time, value = clock(250e-12, 20, phase=30e-12)
    edges = waves.crossings(time, value, 0.35)
    assert waves.frequency(edges) == pytest.approx(4e9, rel=1e-3)
    assert waves.periods(edges) == pytest.approx(np.full(len(edges) - 1, 250e-12), rel=1e-3)


def test_tie_of_modulated_edges():
    index = np.arange(400)
    ideal = index * 250e-12
    jitter = 6e-12 * np.sin(2 * np.pi * index / 40)
    tie = waves.tie(ideal + jitter)
    assert waves.peak_to_peak(tie) == pytest.approx(12e-12, rel=0.02)
    assert tie[10] == pytest.approx(6e-12, rel=0.05)
    assert tie[30] == pytest.approx(-6e-12, rel=0.05)


def test_too_few_edges():
    with pytest.raises(ValueError):
        waves.frequency([1e-9])
    with pytest.raises(ValueError):
        waves.tie([1e-9, 2e-9])
    with pytest.raises(ValueError):
        waves.periods([2e-9, 1e-9])
    with pytest.raises(ValueError):
        waves.peak_to_peak([1.0])
