import contextlib
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import osc

HEADER = "* tt\n.include models.pm\n.option seed=1 \n.temp 25\n.param vdd=0.7\n"


def test_header_at_sets_the_one_temp_card():
    text = osc.header_at(HEADER, 100)
    assert ".temp 100\n" in text
    assert ".temp 25" not in text
    assert text.replace(".temp 100", ".temp 25") == HEADER


@pytest.mark.parametrize("text", [HEADER.replace(".temp 25\n", ""), HEADER + ".temp 0\n", ""])
def test_header_at_needs_exactly_one_temp_card(text):
    with pytest.raises(ValueError):
        osc.header_at(text, 0)


def linear_hold(at_25, per_degree, per_volt, calls=None):
    def hold(temp, vdd):
        if calls is not None:
            calls.append((temp, vdd))
        return at_25 + per_degree * (temp - 25) + per_volt * (vdd - 0.7)
    return hold


def test_drift_figures_of_a_known_ring():
    # falls 1.8 mV a degree and 280 mV a volt, as the uncorrected ring does near band 8
    figures = osc.drift_figures(linear_hold(0.36, -1.8e-3, -0.28), 0.36, 25.0, 0.7)
    assert figures["vctrl_drift_mv"] == pytest.approx(-180.0)
    assert figures["vctrl_cold_v"] == pytest.approx(0.405)
    assert figures["vctrl_supply_low_mv"] == pytest.approx(9.8)
    assert figures["vctrl_supply_high_mv"] == pytest.approx(-9.8)
    assert figures["vctrl_slow_v"] == pytest.approx(0.405 + 0.0098)
    assert figures["vctrl_fast_v"] == pytest.approx(0.36 - 0.135 - 0.0098)
    # the fast end is nearest its window edge, 0.2 V
    assert figures["drift_margin_mv"] == pytest.approx((0.36 - 0.135 - 0.0098 - 0.2) * 1e3)


def test_drift_margin_takes_the_nearer_end_in_both_orders():
    rising = osc.drift_figures(linear_hold(0.30, 1.2e-3, 0.0), 0.30, 25.0, 0.7)
    falling = osc.drift_figures(linear_hold(0.30, -1.2e-3, 0.0), 0.30, 25.0, 0.7)
    # rising: cold at 0.27 V, 70 mV above 0.2 V, and hot at 0.39 V, 145 mV under 0.535 V
    assert rising["drift_margin_mv"] == pytest.approx(70.0)
    # falling: cold at 0.33 V, hot at 0.21 V, 10 mV above 0.2 V
    assert falling["drift_margin_mv"] == pytest.approx(10.0)
    # a slow end above the low supply's window top, 0.465 V, gives a negative margin
    high = osc.drift_figures(linear_hold(0.45, -0.6e-3, 0.0), 0.45, 25.0, 0.7)
    assert high["drift_margin_mv"] == pytest.approx(0.0, abs=1e-9)
    above = osc.drift_figures(linear_hold(0.46, -0.6e-3, 0.0), 0.46, 25.0, 0.7)
    assert above["drift_margin_mv"] == pytest.approx(-10.0)


def test_drift_runs_each_point_once():
    # at ss the corner sits at the low supply and the hot end, so it needs two new points
    calls = []
    figures = osc.drift_figures(linear_hold(0.44, 0.0, -0.3, calls), 0.44, 100.0, 0.665)
    assert sorted(calls) == [(0.0, 0.665), (100.0, 0.735)]
    assert figures["vctrl_supply_low_mv"] == 0.0
    assert figures["vctrl_slow_v"] == figures["vctrl_cold_v"]
    assert figures["vctrl_fast_v"] == pytest.approx(0.44 - 0.3 * 0.035)
    calls.clear()
    osc.drift_figures(linear_hold(0.36, 0.0, -0.3, calls), 0.36, 25.0, 0.7)
    assert len(calls) == len(set(calls)) == 6


def test_hold_band_aims_its_second_run_with_kvco(monkeypatch, tmp_path):
    runs = []

    def fake_sweep(workdir, points, wire=1, name="ring", step=None):
        (band, vctrl, vdd), = points
        runs.append(vctrl)
        return [(4.0 + 5.5 * (vctrl - 0.33) + 2.0 * (vctrl - 0.33) ** 2, 1e-4)]

    monkeypatch.setattr(osc.ring, "sweep", fake_sweep)
    monkeypatch.setattr(osc, "temperature", lambda workdir, temp: contextlib.nullcontext())
    vctrl = osc.hold_band(str(tmp_path), 8, 0.35, 0.0, 0.7, kvco=6.0)
    assert vctrl == pytest.approx(0.33, abs=0.2e-3)
    assert len(runs) <= 4
    # already at 4 GHz: one run
    runs.clear()
    assert osc.hold_band(str(tmp_path), 8, 0.33, 0.0, 0.7, kvco=6.0) == 0.33
    assert runs == [0.33]
