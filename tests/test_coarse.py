import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import coarse
import waves

VDD = 0.7
STEP = 0.5e-12


def ramp(time, edges, width=10e-12):
    # rising at each even-numbered edge, falling at each odd one
    value = np.zeros_like(time)
    for index, edge in enumerate(edges):
        rise = np.clip((time - edge) / width, 0.0, 1.0) * VDD
        value = value + rise if index % 2 == 0 else value - rise
    return value


def line_data(delay, skew=0.0):
    time = np.arange(0.0, coarse.LINE_STOP, STEP)
    edge = coarse.SETTLE
    offset = 40e-12
    return {"time": time,
            "v(start)": ramp(time, [edge, edge + 0.4e-9]),
            "v(stop)": ramp(time, [edge + skew, edge + skew + 0.4e-9]),
            "v(start_d)": ramp(time, [edge + offset + delay, edge + offset + delay + 0.4e-9]),
            "v(stop_d)": ramp(time, [edge + skew + offset, edge + skew + offset + 0.4e-9])}


WINDOW = (coarse.SETTLE - 0.1e-9, coarse.LINE_STOP)


@pytest.mark.parametrize("delay", [0.7e-12, -0.4e-12, 8.9e-12, 258.1e-12, 504.6e-12])
def test_line_delay_known_answer(delay):
    assert coarse.line_delay(line_data(delay), WINDOW, VDD / 2) == pytest.approx(delay, abs=0.02e-12)


def test_line_delay_removes_input_skew():
    found = coarse.line_delay(line_data(250e-12, skew=3e-12), WINDOW, VDD / 2)
    assert found == pytest.approx(250e-12, abs=0.02e-12)


def test_line_delay_sign():
    data = line_data(40e-12)
    data["v(start_d)"], data["v(stop_d)"] = data["v(stop_d)"], data["v(start_d)"]
    assert coarse.line_delay(data, WINDOW, VDD / 2) == pytest.approx(-40e-12, abs=0.02e-12)


def test_line_delay_needs_one_rising_edge():
    data = line_data(8e-12)
    data["v(start_d)"] = VDD - data["v(start_d)"]
    with pytest.raises(ValueError):
        coarse.line_delay(data, WINDOW, VDD / 2)

    data = line_data(8e-12)
    data["v(stop_d)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        coarse.line_delay(data, WINDOW, VDD / 2)

    # a power-up glitch inside the window is a second edge
    data = line_data(8e-12)
    data["v(start_d)"] = data["v(start_d)"] + ramp(data["time"], [1.15e-9, 1.17e-9])
    with pytest.raises(ValueError):
        coarse.line_delay(data, WINDOW, VDD / 2)


def gate_data(period, start_after, stop_after, edge_of_stop=1, clear_at=4e-9):
    time = np.arange(0.0, 4e-9, STEP)
    first = period / 2 + np.ceil((0.5e-9 - period / 2) / period) * period
    edges = []
    edge = period / 2
    while edge + period < time[-1]:
        edges += [edge, edge + period / 2]
        edge += period
    clock = ramp(time, edges)
    start = ramp(time, [first + start_after, clear_at])
    stop = ramp(time, [first + edge_of_stop * period + stop_after, clear_at])
    return {"time": time, "v(ext)": clock, "v(start)": start, "v(stop)": stop}


def test_gate_interval_known_answer():
    data = gate_data(250e-12, 30e-12, 30.6e-12)
    interval, period, latency = coarse.gate_interval(data, "v(ext)", (0.4e-9, 4e-9), VDD / 2)
    assert interval == pytest.approx(250.6e-12, abs=0.02e-12)
    assert period == pytest.approx(250e-12, abs=0.02e-12)
    assert latency == pytest.approx(30e-12, abs=0.02e-12)


def test_gate_interval_other_period_and_negative_skew():
    data = gate_data(200e-12, 25e-12, 24e-12)
    interval, period, _ = coarse.gate_interval(data, "v(ext)", (0.4e-9, 4e-9), VDD / 2)
    assert interval - period == pytest.approx(-1e-12, abs=0.02e-12)


def test_gate_interval_catches_stop_on_wrong_edge():
    data = gate_data(250e-12, 30e-12, 30e-12, edge_of_stop=2)
    with pytest.raises(ValueError):
        coarse.gate_interval(data, "v(ext)", (0.4e-9, 4e-9), VDD / 2)


def test_gate_interval_catches_pulses():
    data = gate_data(250e-12, 30e-12, 30e-12, clear_at=1.5e-9)
    with pytest.raises(ValueError):
        coarse.gate_interval(data, "v(ext)", (0.4e-9, 4e-9), VDD / 2)


def test_gate_interval_missing_signal():
    data = gate_data(250e-12, 30e-12, 30e-12)
    del data["v(stop)"]
    with pytest.raises(KeyError):
        coarse.gate_interval(data, "v(ext)", (0.4e-9, 4e-9), VDD / 2)


def test_average_power():
    time = np.linspace(0.0, 12e-9, 1201)
    current = np.where(time > 8.99e-9, -10e-6, -1e-3)
    assert coarse.average_power(time, current, VDD, (9e-9, 12e-9)) == pytest.approx(7e-6, rel=0.02)

    current = -10e-6 * (1 + np.sin(2 * np.pi * time / 0.25e-9))
    assert coarse.average_power(time, current, VDD, (9e-9, 12e-9)) == pytest.approx(7e-6, rel=0.02)


def test_average_power_window_outside_run():
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(ValueError):
        coarse.average_power(time, np.zeros_like(time), VDD, (9e-9, 12e-9))


def test_garbled_result_file(tmp_path):
    path = tmp_path / "line.txt"
    path.write_text("time v(start) v(stop)\n0 0 0\n1e-12 0.1\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(str(path))


def test_decks_hold_the_bench_rules():
    line = coarse.line_deck("header.sp", "netlist.sp", "line.txt", 37)
    gate = coarse.gate_deck("header.sp", "netlist.sp", "gate.txt")
    for deck in (line, gate):
        assert ".include header.sp" in deck and ".include netlist.sp" in deck
        assert coarse.KIT_BUFFER in deck
        assert "\nrun\n" in deck
    assert "coarse_line" in line and "mon_gate" in gate
