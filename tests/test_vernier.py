import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import thermometer
import vernier

VDD = 0.7
EDGE = 10e-12


def add_pulse(points, rise, fall):
    points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]


def levels(points, time):
    points = sorted(points)
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def synthetic(step, offset, swap=False, stuck=None):
    # waveforms as the bench would record them, from an ideal line
    end = vernier.SETTLE + (len(vernier.DELTAS_PS) + 1) * vernier.SLOT
    time = np.arange(0, end, 1e-12)
    start, stop, clock = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    hits = [[(0.0, VDD if bit == stuck else 0.0)] for bit in range(vernier.BITS)]
    outputs = [[(0.0, VDD if bit == stuck else 0.0)] for bit in range(vernier.BITS)]
    state = [int(bit == stuck) for bit in range(vernier.BITS)]
    for slot, delta in enumerate(vernier.DELTAS_PS * 1e-12):
        base = vernier.SETTLE + slot * vernier.SLOT
        launch = base + vernier.LAUNCH
        add_pulse(stop, base, base + vernier.CLEAR_FALL)
        add_pulse(start, launch, launch + vernier.HIGH)
        add_pulse(stop, launch + delta, launch + delta + vernier.HIGH)
        add_pulse(clock, base + vernier.RETIME_RISE, base + vernier.RETIME_RISE + vernier.RETIME_HIGH)
        for bit in range(vernier.BITS):
            cleared = base + 30e-12 + bit * 10e-12
            if state[bit] and bit != stuck:
                hits[bit] += [(cleared, VDD), (cleared + EDGE, 0.0)]
            value = int(delta * 1e12 > offset + step * bit)
            if value and bit != stuck:
                settled = launch + max(delta, 0) + 40e-12 + bit * 10e-12
                hits[bit] += [(settled, 0.0), (settled + EDGE, VDD)]
            state[bit] = value if bit != stuck else state[bit]
            moment = base + vernier.RETIME_RISE + 20e-12
            level = VDD * state[bit]
            outputs[bit] += [(moment, outputs[bit][-1][1]), (moment + EDGE, level)]
    data = {"time": time}
    first, second = (stop, start) if swap else (start, stop)
    data["v(start_d)"] = levels(first, time)
    data["v(stop_d)"] = levels(second, time)
    data["v(clk)"] = levels(clock, time)
    for bit in range(vernier.BITS):
        data[f"v(h{bit})"] = levels(hits[bit], time)
        data[f"v(q{bit})"] = levels(outputs[bit], time)
    return data


def test_known_line():
    delta, hits, outputs, clear_failures, delay = vernier.measure(synthetic(3.0, -4.6), VDD)
    assert np.allclose(delta, vernier.DELTAS_PS * 1e-12, atol=0.05e-12)
    assert clear_failures == 0
    assert np.array_equal(hits, outputs)
    assert delay == pytest.approx(20e-12, abs=1e-12)
    step, dnl, inl, offset = thermometer.linearity(thermometer.transition_points(delta * 1e12, hits))
    assert step == pytest.approx(3.0, abs=0.07)
    assert offset == pytest.approx(-4.5, abs=0.01)


def test_swapped_edges_fail():
    with pytest.raises(ValueError):
        vernier.measure(synthetic(3.0, -4.6, swap=True), VDD)


def test_flop_that_is_never_cleared_is_counted():
    delta, hits, outputs, clear_failures, delay = vernier.measure(synthetic(3.0, -4.6, stuck=5), VDD)
    assert clear_failures == len(vernier.DELTAS_PS)
    with pytest.raises(ValueError):
        thermometer.transition_points(delta * 1e12, hits)


def test_missing_trace_fails():
    data = synthetic(3.0, -4.6)
    del data["v(q7)"]
    with pytest.raises(KeyError):
        vernier.measure(data, VDD)


def test_level_between_rails_fails():
    data = synthetic(3.0, -4.6)
    data["v(h3)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(ValueError):
        vernier.measure(data, VDD)
