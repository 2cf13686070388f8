import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ring

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_run(path, freq, current=4e-4, stop=2.3e-9, step=1e-12, vdd=0.7):
    time = np.arange(0, stop, step)
    out = vdd / 2 * (1 + np.sin(2 * np.pi * freq * time))
    supply = np.full_like(time, -current)
    vctrl = np.full_like(time, 0.35)
    with open(path, "w") as handle:
        handle.write(" time v(out) i(vsup) v(vctrl)\n")
        for row in zip(time, out, supply, vctrl):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("freq", [2.2e9, 4.0e9, 7.9e9])
def test_measure_known_clock(tmp_path, freq):
    path = tmp_path / "run.txt"
    write_run(path, freq, current=4e-4)
    f_ghz, current = ring.measure(str(path), vdd=0.7)
    assert f_ghz == pytest.approx(freq / 1e9, rel=1e-4)
    assert current == pytest.approx(4e-4, rel=1e-3)


def test_measure_too_few_edges(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, 1.0e9)
    with pytest.raises(ValueError):
        ring.measure(str(path), vdd=0.7)


def test_measure_garbled_output():
    with pytest.raises(ValueError):
        ring.measure(os.path.join(CASES, "ring_garbled.txt"), vdd=0.7)


def test_measure_missing_file(tmp_path):
    with pytest.raises(ValueError):
        ring.measure(str(tmp_path / "absent.txt"), vdd=0.7)


def test_check_log():
    with open(os.path.join(CASES, "ring_aborted.txt")) as handle:
        aborted = handle.read()
    with pytest.raises(ring.SimulationError):
        ring.check_log(aborted)
    with pytest.raises(ring.SimulationError):
        ring.check_log("ngspice-45 done\n", returncode=1)
    ring.check_log("Warning: Model issue on line 35\nngspice-45 done\n")


def test_bits():
    assert ring.bits(0) == [0, 0, 0, 0]
    assert ring.bits(5) == [0, 1, 0, 1]
    assert ring.bits(8) == [1, 0, 0, 0]
    with pytest.raises(ValueError):
        ring.bits(16)


def test_secant_linear():
    calls = []

    def curve(vctrl):
        calls.append(vctrl)
        return 2.0 + 5.0 * vctrl

    vctrl, f_ghz = ring.secant(curve, 4.0, 0.35, 0.37, 0.2, 0.5)
    assert vctrl == pytest.approx(0.4, abs=1e-6)
    assert f_ghz == pytest.approx(4.0, rel=1e-3)
    assert len(calls) <= 4


def test_secant_out_of_reach():
    with pytest.raises(ValueError):
        ring.secant(lambda vctrl: 2.0 + 5.0 * vctrl, 6.0, 0.35, 0.37, 0.2, 0.5)


def test_nearest_band_both_orders():
    levels = [0.2, 0.35, 0.5]
    centred = [3.6, 4.0, 4.4]
    edge = [3.2, 3.6, 4.0]
    assert ring.nearest_band({3: (levels, centred), 4: (levels, edge)}, 4.0) == (3, pytest.approx(0.35))
    assert ring.nearest_band({3: (levels, edge), 4: (levels, centred)}, 4.0) == (4, pytest.approx(0.35))


def test_nearest_band_outside_curve():
    levels = [0.2, 0.35, 0.5]
    band, reach = ring.nearest_band({0: (levels, [2.0, 2.5, 3.0]), 1: (levels, [5.0, 5.5, 6.0])}, 3.2)
    assert band == 0
    assert reach == pytest.approx(0.56)


def test_overlap_pct_both_orders():
    first = {0: [1.0, 2.0], 1: [1.8, 3.0], 2: [2.88, 4.0]}
    second = {0: [1.0, 2.0], 1: [1.9, 3.0], 2: [2.5, 4.0]}
    assert ring.overlap_pct(first) == pytest.approx(10.0)
    assert ring.overlap_pct(second) == pytest.approx(10.0)
    assert ring.overlap_pct({0: [1.0, 2.0], 1: [2.5, 3.0]}) == pytest.approx(-50.0)


def test_overlap_pct_garbled():
    with pytest.raises(ValueError):
        ring.overlap_pct({0: [1.0, 2.0]})
    with pytest.raises(ValueError):
        ring.overlap_pct({0: [1.0, float("nan")], 1: [1.5, 2.5]})


def test_tone_known_sinusoid():
    time = np.linspace(0, 30e-9, 1201)
    value = 4.0e9 + 15e6 * np.sin(2 * np.pi * 100e6 * time + 0.7)
    amplitude, mean = ring.tone(time, value, 100e6)
    assert amplitude == pytest.approx(15e6, rel=1e-6)
    assert mean == pytest.approx(4.0e9, rel=1e-9)
    amplitude, _ = ring.tone(time, value, 200e6)
    assert amplitude < 1e6


def test_tone_short_or_garbled():
    time = np.linspace(0, 5e-9, 50)
    with pytest.raises(ValueError):
        ring.tone(time, np.ones_like(time), 100e6)
    time = np.linspace(0, 30e-9, 50)
    value = np.ones_like(time)
    value[3] = np.nan
    with pytest.raises(ValueError):
        ring.tone(time, value, 100e6)
