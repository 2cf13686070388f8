import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import divider

PERIOD = 200e-12
DELAY = 45e-12


def train(ratio, count, delay=DELAY):
    clock = 1e-9 + PERIOD * np.arange(count * ratio + 1)
    output = clock[::ratio] + delay
    return clock, output[output < clock[-1] + PERIOD / 2]


def test_counts_known_train():
    clock, output = train(16, 8)
    assert divider.cycles_per_period(clock, output).tolist() == [16] * 8
    assert divider.ratio_holds(clock, output, 16)
    assert not divider.ratio_holds(clock, output, 8)
    assert not divider.ratio_holds(clock, output, 32)


@pytest.mark.parametrize("ratio", [12, 14, 20])
def test_counts_each_ratio(ratio):
    clock, output = train(ratio, 7)
    assert divider.ratio_holds(clock, output, ratio)
    assert not divider.ratio_holds(clock, output, ratio - 2)


def test_delay_over_one_period():
    clock, output = train(12, 8, delay=PERIOD + DELAY)
    counts = divider.cycles_per_period(clock, output).tolist()
    assert len(counts) >= 6 and set(counts) == {12}


def test_missing_output_edge():
    clock, output = train(16, 8)
    counts = divider.cycles_per_period(clock, np.delete(output, 4))
    assert 32 in counts.tolist()
    assert not divider.ratio_holds(clock, np.delete(output, 4), 16)


def test_missing_clock_edge():
    clock, output = train(16, 8)
    assert not divider.ratio_holds(np.delete(clock, 70), output, 16)


def test_extra_output_edge():
    clock, output = train(16, 8)
    glitch = np.sort(np.append(output, output[5] + 3 * PERIOD))
    assert not divider.ratio_holds(clock, glitch, 16)


def test_first_period_dropped():
    clock, output = train(16, 8)
    late = output.copy()
    late[0] += 3 * PERIOD
    assert divider.ratio_holds(clock, late, 16)
    assert not divider.ratio_holds(clock, late, 16, skip=0)


def test_stuck_output_is_a_wrong_ratio():
    clock, output = train(16, 8)
    assert not divider.ratio_holds(clock, output[:3], 16)
    assert not divider.ratio_holds(clock, np.array([]), 16)


@pytest.mark.parametrize("garble", ["nan", "backwards", "empty", "early", "late", "flat"])
def test_garbled_edges(garble):
    clock, output = train(16, 8)
    if garble == "nan":
        clock = clock.copy()
        clock[10] = np.nan
    elif garble == "backwards":
        clock = clock[::-1]
    elif garble == "empty":
        clock = np.array([])
    elif garble == "early":
        output = output - 2e-9
    elif garble == "late":
        clock = clock[: len(clock) // 2]
    elif garble == "flat":
        output = output.reshape(1, -1)
    with pytest.raises(ValueError):
        divider.ratio_holds(clock, output, 16)


def test_mean_between():
    time = np.linspace(0, 10e-9, 1001)
    assert divider.mean_between(time, np.full_like(time, -2e-6), 1e-9, 9e-9) == pytest.approx(-2e-6)
    ramp = time * 1e3
    assert divider.mean_between(time, ramp, 2e-9, 4e-9) == pytest.approx(3e-6)
    assert divider.mean_between(time, ramp, 2.05e-9, 4.05e-9) == pytest.approx(3.05e-6)
    with pytest.raises(ValueError):
        divider.mean_between(time, ramp, 4e-9, 2e-9)
    with pytest.raises(ValueError):
        divider.mean_between(time, ramp, 2e-9, 12e-9)


def test_pulse_widths_both_orders():
    rising = np.array([0.0, 4e-9, 8e-9])
    falling = rising + 2.5e-9
    high, low = divider.pulse_widths(rising, falling)
    assert high.tolist() == pytest.approx([2.5e-9] * 3)
    assert low.tolist() == pytest.approx([1.5e-9] * 2)
    high, low = divider.pulse_widths(falling, rising)
    assert high.tolist() == pytest.approx([1.5e-9] * 2)
    assert low.tolist() == pytest.approx([2.5e-9] * 3)
    with pytest.raises(ValueError):
        divider.pulse_widths(rising[:1], np.array([]))


def test_fb_delay():
    clock, output = train(16, 8)
    assert divider.fb_delay(clock, output) == pytest.approx(np.full(len(output), DELAY))
    with pytest.raises(ValueError):
        divider.fb_delay(clock, np.array([clock[0] - 1e-12]))


def test_measure_from_waves():
    step = 2e-12
    start = divider.START + 100e-12
    time = np.arange(0, 40e-9, step)
    clock = np.where(((time - start) % PERIOD) < PERIOD / 2, 0.7, 0.0)
    clock[time < start] = 0.0
    half = np.where(((time - start - 20e-12) % (2 * PERIOD)) < PERIOD, 0.7, 0.0)
    fb = np.where(((time - start - DELAY) % (16 * PERIOD)) < 10 * PERIOD, 0.7, 0.0)
    # a crossing during the supply ramp must be dropped
    fb[time < divider.START - 50e-12] = 0.7
    fb[time < 100e-12] = 0.0
    wave = {"time": time, "v(clk)": clock, "v(q)": half, "v(fb)": fb}
    edges = divider.measure(wave, 0.7)
    assert edges["fb"][0] == pytest.approx(start + DELAY, abs=step)
    assert divider.ratio_holds(edges["clk"], edges["q"], 2)
    assert divider.ratio_holds(edges["clk"], edges["fb"], 16, skip=0)
    high, low = divider.pulse_widths(edges["fb"], edges["fb_fall"])
    assert high.min() == pytest.approx(10 * PERIOD, abs=step)
    assert low.min() == pytest.approx(6 * PERIOD, abs=step)


@pytest.mark.parametrize("ratio, select", [(6, "0 vdd vdd 0"), (9, "vdd 0 0 vdd"), (10, "vdd 0 vdd 0")])
def test_deck_ratio_bits(ratio, select):
    text = divider.deck_text("header.spice", "cells.spice", 5.0, ratio, 10, "out.txt", 50)
    assert f"Xdivm q {select} fb vdd_divm 0 divm" in text
    assert "tran 4.0000e-12" in text


def ring_wave(ghz, ratio, fb_ratio=None, stop_cycles=None, vdd=0.7):
    period = 1e-9 / ghz
    fb_ratio = 2 * ratio if fb_ratio is None else fb_ratio
    cycles = stop_cycles or 2 * ratio * (divider.PERIODS + 4)
    step = period / 50
    time = np.arange(0, divider.RING_START + cycles * period, step)
    phase = time - 0.3e-9
    clock = np.where((phase % period) < period / 2, vdd, 0.0)
    half = np.where(((phase - 5e-12) % (2 * period)) < period, vdd, 0.0)
    fb = np.where(((phase - 20e-12) % (fb_ratio * period)) < fb_ratio * period / 2, vdd, 0.0)
    return {"time": time, "v(clk)": clock, "v(q)": half, "v(fb)": fb}


def fake_ring(monkeypatch, waves_by_ratio):
    monkeypatch.setattr(divider.ring, "frequency", lambda *args, **kwargs: 10.0)
    monkeypatch.setattr(divider, "ring_run", lambda folder, header, netlist, vdd, ratio, ghz, wire: waves_by_ratio[ratio])


def test_ring_check_counts_and_frequency(monkeypatch):
    fake_ring(monkeypatch, {ratio: ring_wave(10.0, ratio) for ratio in divider.RATIOS})
    ghz, errors, held = divider.ring_check("folder", "header", "netlist", 0.7, 1.0)
    assert ghz == pytest.approx(10.0, rel=1e-3)
    assert errors == 0
    assert held


def test_ring_check_wrong_ratio(monkeypatch):
    found = {ratio: ring_wave(10.0, ratio) for ratio in divider.RATIOS}
    found[8] = ring_wave(10.0, 8, fb_ratio=14)
    fake_ring(monkeypatch, found)
    _, errors, held = divider.ring_check("folder", "header", "netlist", 0.7, 1.0)
    assert errors == 1
    assert held


@pytest.mark.parametrize("order", [(12.0, 9.0), (9.0, 12.0)])
def test_ring_check_reports_lowest_clock(monkeypatch, order):
    found = {ratio: ring_wave(order[0], ratio) for ratio in divider.RATIOS}
    found[divider.RATIOS[-1]] = ring_wave(order[1], divider.RATIOS[-1])
    fake_ring(monkeypatch, found)
    ghz, errors, _ = divider.ring_check("folder", "header", "netlist", 0.7, 1.0)
    assert ghz == pytest.approx(min(order), rel=1e-3)
    assert errors == 0


def test_ring_check_stopped_ring(monkeypatch):
    found = {ratio: ring_wave(10.0, ratio) for ratio in divider.RATIOS}
    stopped = found[7]
    stopped["v(clk)"] = np.where(stopped["time"] < 1e-9, stopped["v(clk)"], 0.0)
    fake_ring(monkeypatch, found)
    with pytest.raises(RuntimeError):
        divider.ring_check("folder", "header", "netlist", 0.7, 1.0)


def test_ring_edges_skip_start():
    wave = ring_wave(10.0, 6)
    edges = divider.ring_edges(wave, 0.7)
    assert edges["clk"][0] > divider.RING_START
    assert edges["clk"][0] - divider.RING_START <= 0.1e-9 + 1e-12
    assert edges["q"][0] > edges["clk"][0]
    assert edges["fb"][0] > edges["clk"][0]


def test_ring_deck_text():
    text = divider.ring_deck_text("header.spice", "cells.spice", 0.665, 9, 20e-9, "out.txt", 1e-12, 2)
    assert "Xvco vctrl vdd vdd vdd vdd pbias 0 p1 p2 p3 vdd 0 vco wire=2" in text
    assert "Vctrl vctrl 0 {vdd}" in text
    assert "Xbuf p1 p2 p3 out clk mon vdd 0 buf" in text
    assert "Xdivm q vdd 0 0 vdd fb vdd_divm 0 divm" in text


def test_wire_needs_ring(monkeypatch):
    with pytest.raises(SystemExit):
        divider.main(["--wire", "2"])
