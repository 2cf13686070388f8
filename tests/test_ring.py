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


def test_overlap_pct_bands_out_of_order():
    # band 1 lies inside band 0, band 2 below band 1: no order for the search
    with pytest.raises(ValueError, match="band 1"):
        ring.overlap_pct({0: [1.0, 3.0], 1: [1.5, 2.5]})
    with pytest.raises(ValueError, match="band 2"):
        ring.overlap_pct({0: [1.0, 2.0], 1: [1.8, 3.0], 2: [1.2, 2.4]})


def test_longer_run_holds_enough_periods():
    edges = np.array([0.9e-9, 1.9e-9, 2.9e-9])
    assert ring.longer_run(edges, 3e-9) == pytest.approx(ring.SETTLE + 6e-9)
    assert ring.longer_run(np.array([0.6e-9, 0.7e-9, 0.8e-9]), 3e-9) == pytest.approx(6e-9)
    assert ring.longer_run(np.array([1.0e-9]), 3e-9) == pytest.approx(12e-9)


def test_sweep_reruns_a_slow_band(tmp_path, monkeypatch):
    runs = []

    def fake_simulate(workdir, points, wire=1, stop=None, step=ring.STEP, name="ring", **_):
        paths = []
        for index, point in enumerate(points):
            path = os.path.join(workdir, f"{name}_{index}.txt")
            length = stop or ring.STOP_LOW_BANDS
            write_run(path, 1.0e9, stop=length, step=2e-12)
            runs.append(length)
            paths.append(path)
        return paths

    monkeypatch.setattr(ring, "simulate", fake_simulate)
    (result,) = ring.sweep(str(tmp_path), [(0, 0.2, 0.7)])
    assert len(runs) == 2 and runs[1] > runs[0]
    assert result[0] == pytest.approx(1.0, rel=1e-3)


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


def fake_bands(monkeypatch, table, vdd=0.7):
    """Runs ring.search_bands on straight-line curves; table maps band -> (f at 0.2 V, f at vdd - 0.2 V)."""
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    low, high = ring.window(vdd)
    runs = []

    def sweep(workdir, points, wire=1, name="ring", step=ring.STEP):
        results = []
        for band, vctrl, _ in points:
            runs.append((band, vctrl))
            f_low, f_high = table[band]
            results.append((f_low + (f_high - f_low) * (vctrl - low) / (high - low), 1e-3))
        return results

    monkeypatch.setattr(ring, "sweep", sweep)
    return runs


def rising_table(scale=1.0):
    return {band: (scale * 2.0 * 1.08 ** band, scale * 2.7 * 1.08 ** band) for band in range(16)}


def full_choice(table, target, vdd=0.7):
    low, high = ring.window(vdd)
    return ring.nearest_band({band: ([low, high], list(ends)) for band, ends in table.items()}, target)


@pytest.mark.parametrize("target", [2.1, 3.3, 4.0, 5.7, 8.0])
def test_search_bands_matches_full_sweep(monkeypatch, target):
    table = rising_table()
    runs = fake_bands(monkeypatch, table)
    curves = ring.search_bands("unused", target)
    assert ring.nearest_band(curves, target) == pytest.approx(full_choice(table, target))
    assert set(curves) == set(ring.holding(curves, target))
    assert len(runs) < 20


def test_search_bands_finds_every_holding_band(monkeypatch):
    table = rising_table()
    fake_bands(monkeypatch, table)
    curves = ring.search_bands("unused", 4.0)
    expected = [band for band, (f_low, f_high) in table.items() if f_low <= 4.0 <= f_high]
    assert sorted(curves) == expected
    assert len(expected) >= 3


def test_search_bands_unreachable_target_sweeps_all(monkeypatch):
    table = rising_table()
    runs = fake_bands(monkeypatch, table)
    curves = ring.search_bands("unused", 1.5)
    assert sorted(curves) == list(range(16))
    assert ring.nearest_band(curves, 1.5)[0] == 0
    assert len(runs) >= 32


def test_search_bands_out_of_order_sweeps_all(monkeypatch):
    table = rising_table()
    table[7], table[8] = table[8], table[7]
    fake_bands(monkeypatch, table)
    curves = ring.search_bands("unused", 4.0)
    assert sorted(curves) == list(range(16))


def test_holding():
    curves = {3: ([0.2, 0.5], [3.0, 3.9]), 4: ([0.2, 0.5], [3.5, 4.4]), 5: ([0.2, 0.5], [4.1, 5.0])}
    assert ring.holding(curves, 4.0) == [4]
    assert ring.holding(curves, 3.6) == [3, 4]
    assert ring.holding(curves, 6.0) == []


def test_refine_follows_whole_curves():
    fine = list(np.linspace(0.2, 0.5, 7))
    whole = {
        3: [3.30, 3.50, 3.70, 3.80, 3.90, 3.95, 4.05],
        4: [3.60, 3.85, 3.97, 4.02, 4.12, 4.22, 4.32],
        5: [3.75, 3.85, 3.93, 3.98, 4.10, 4.20, 4.30],
        6: [4.10, 4.20, 4.30, 4.40, 4.50, 4.60, 4.70],
    }
    curves = {band: (fine[::3], freq[::3]) for band, freq in whole.items()}
    refined = []

    def more(band):
        refined.append(band)
        return fine, whole[band]

    # band 4 looks nearest on three points, band 5 is nearest on seven, band 3 is far on both
    chosen = ring.refine(curves, 4.0, more)
    assert refined == [4, 5]
    assert sorted(chosen) == [3, 4, 5]
    expected = ring.nearest_band({band: (fine, freq) for band, freq in whole.items()}, 4.0)
    assert expected[0] == 5
    assert ring.nearest_band(chosen, 4.0) == pytest.approx(expected)
    assert ring.nearest_band(curves, 4.0)[0] == 4


def test_refine_nothing_spans():
    coarse = [0.2, 0.35, 0.5]
    curves = {0: (coarse, [2.0, 2.4, 2.8]), 1: (coarse, [2.2, 2.6, 3.0])}

    def more(band):
        raise AssertionError("no band spans the target, so none is refined")

    assert ring.refine(curves, 4.0, more) == curves
