import math
import os
import sys

import numpy as np
import pytest

# the root goes first, because benches/model.py would otherwise shadow the model package
sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import loop

ICP = 18e-6
KVCO = 3e9
RATIO = 16
PLAN = dict(r1=10e3, c1=12e-12, c2=0.4e-12, r3=20e3, c3=50e-15)
FIRST_CUT = dict(r1=10e3, c1=10e-12, c2=0.6e-12, r3=10e3, c3=0.2e-12)


def second_order(delay_s):
    # C2, R3 and C3 so small that the loop is K (1 + s R1 C1) / (s^2 C1)
    return loop.Loop(ICP, KVCO, RATIO, 10e3, 10e-12, 1e-20, 1e-3, 1e-20, delay_s=delay_s)


def hand_crossover():
    # |G| = 1 is a quadratic in w^2
    gain = ICP * KVCO / RATIO
    tau, c1 = 10e3 * 10e-12, 10e-12
    square = (gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * c1 ** 2 * gain ** 2)) / (2 * c1 ** 2)
    return math.sqrt(square), tau


def test_second_order_by_hand():
    omega, tau = hand_crossover()
    model = second_order(0)
    assert model.crossover_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert model.phase_margin_deg() == pytest.approx(math.degrees(math.atan(omega * tau)), abs=0.02)
    assert model.crossover_hz() == pytest.approx(5.585e6, rel=2e-3)
    assert model.phase_margin_deg() == pytest.approx(74.09, abs=0.05)


def test_delay_takes_phase_at_crossover():
    omega, _ = hand_crossover()
    without, with_delay = second_order(0), second_order(2e-9)
    assert with_delay.crossover_hz() == pytest.approx(without.crossover_hz(), rel=1e-9)
    lost = without.phase_margin_deg() - with_delay.phase_margin_deg()
    assert lost == pytest.approx(math.degrees(omega * 2e-9), rel=1e-3)


def test_default_delay_is_half_the_reference():
    model = loop.Loop(ICP, KVCO, RATIO, **PLAN)
    assert model.delay_s == pytest.approx(2e-9)
    assert loop.Loop(ICP, KVCO, RATIO, **PLAN, fref_hz=125e6).delay_s == pytest.approx(4e-9)


def test_plan_design_point():
    # the plan's loop at tt: 62 degrees, 5.3 MHz crossover, 8.3 MHz bandwidth, with the delay
    model = loop.Loop(ICP, KVCO, RATIO, **PLAN)
    assert model.phase_margin_deg() == pytest.approx(62.0, abs=0.2)
    assert model.crossover_hz() == pytest.approx(5.278e6, rel=3e-3)
    assert model.bandwidth_hz() == pytest.approx(8.341e6, rel=3e-3)


def test_first_cut_filter():
    # C3 loads C2: 55.8 degrees without the delay (55.5 in the design review) and 52.1 with it
    without = loop.Loop(ICP, KVCO, RATIO, **FIRST_CUT, delay_s=0)
    assert without.phase_margin_deg() == pytest.approx(55.77, abs=0.1)
    assert without.crossover_hz() == pytest.approx(5.050e6, rel=3e-3)
    assert loop.Loop(ICP, KVCO, RATIO, **FIRST_CUT).phase_margin_deg() == pytest.approx(52.14, abs=0.1)


def test_gain_scales_crossover_not_shape():
    low = loop.Loop(ICP, KVCO, RATIO, **PLAN)
    high = loop.Loop(2 * ICP, KVCO, RATIO, **PLAN)
    assert high.crossover_hz() > 1.5 * low.crossover_hz()
    assert loop.Loop(ICP, KVCO, 2 * RATIO, **PLAN).crossover_hz() == pytest.approx(
        loop.Loop(ICP / 2, KVCO, RATIO, **PLAN).crossover_hz(), rel=1e-9)


def test_phase_agrees_with_complex_gain():
    model = loop.Loop(ICP, KVCO, RATIO, **PLAN)
    frequencies = np.logspace(4, 8, 41)
    unwrapped = model.open_loop_phase_deg(frequencies)
    wrapped = np.degrees(np.angle(model.open_loop(frequencies)))
    assert np.allclose(np.mod(unwrapped - wrapped + 180, 360) - 180, 0, atol=1e-9)
    assert unwrapped[0] == pytest.approx(-180, abs=1)


def test_closed_loop_and_noise_transfers():
    model = loop.Loop(ICP, KVCO, RATIO, **PLAN)
    assert abs(model.closed_loop(1e3)) == pytest.approx(1, abs=1e-3)
    assert abs(model.closed_loop(model.bandwidth_hz())) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert abs(model.error_transfer(1e3)) < 1e-3
    assert abs(model.error_transfer(100e6)) == pytest.approx(1, abs=0.02)
    # far below the bandwidth a pump current is cancelled; far above, it sees the open filter
    assert abs(model.pump_transfer_hz_per_a(1e3)) < 1e-3 * abs(model.pump_transfer_hz_per_a(100e6))
    high = 100e6
    assert model.pump_transfer_hz_per_a(high) == pytest.approx(
        KVCO * model.filter_impedance(high) * model.error_transfer(high), rel=1e-12)


def test_filter_impedance_limits():
    model = loop.Loop(ICP, KVCO, RATIO, **PLAN)
    total = sum(PLAN[name] for name in ("c1", "c2", "c3"))
    low = 1e2
    assert model.filter_impedance(low) == pytest.approx(1 / (2j * math.pi * low * total), rel=1e-3)


def test_averaged_step_starts_decays_and_keeps_sign():
    model = loop.Loop(ICP, KVCO, RATIO, **PLAN)
    time = np.linspace(0, 3e-6, 30001)
    late = model.averaged_step_error(50e-12, time)
    early = model.averaged_step_error(-50e-12, time)
    assert late[0] == pytest.approx(50e-12)
    # nothing moves before the delayed pump acts
    assert late[time <= 2e-9] == pytest.approx(50e-12)
    assert np.all(np.abs(late[time > 2e-6]) < 0.01e-12)
    assert early == pytest.approx(-late, abs=1e-24)
    # a type-2 loop overshoots, so the error crosses zero once and comes back from below
    assert late.min() < 0 and late.min() > -0.3 * 50e-12


def test_averaged_step_moments():
    # for a type-2 loop the error's integral is zero and its first moment is -e0 Ctot N / (Icp Kvco)
    for delay in (None, 0):
        model = loop.Loop(ICP, KVCO, RATIO, **PLAN, delay_s=delay)
        time = np.linspace(0, 4e-6, 400001)
        error = model.averaged_step_error(50e-12, time)
        total = sum(PLAN[name] for name in ("c1", "c2", "c3"))
        assert abs(np.trapezoid(error, time)) < 1e-4 * 50e-12 * 1e-7
        expected = -50e-12 * total * RATIO / (ICP * KVCO)
        assert np.trapezoid(time * error, time) == pytest.approx(expected, rel=1e-4)


def near_second_order():
    # C2 a ten-thousandth of C1 and vctrl tied to vc, so each edge's charge passes R1 at once
    return loop.Loop(ICP, KVCO, RATIO, 10e3, 10e-12, 1e-15, 1.0, 1e-18)


def test_sampled_second_order_by_hand():
    # with C1's voltage v: v' = v + Icp e / C1, and e' = e (1 - g Icp R1) - g T v' with g = Kvco T / N
    period, r1, c1 = 4e-9, 10e3, 10e-12
    g = KVCO * period / RATIO
    voltage, error, edges, middles = 0.0, 50e-12, [], []
    for _ in range(40):
        edges.append(error)
        voltage += ICP * error / c1
        error *= 1 - g * ICP * r1
        middles.append(error - g * period / 2 * voltage)
        error -= g * period * voltage
    model = near_second_order()
    times = period * np.arange(40)
    assert model.phase_step_error(50e-12, times) == pytest.approx(np.array(edges), rel=0, abs=1e-3 * 50e-12)
    assert model.phase_step_error(50e-12, times + period / 2) == pytest.approx(np.array(middles), rel=0,
                                                                              abs=1e-3 * 50e-12)
    # the first edge's charge takes 13.5 % of the step through R1 and 0.54 % through C1
    assert model.phase_step_error(50e-12, [period])[0] == pytest.approx(0.8596 * 50e-12, rel=1e-3)


def test_sampled_step_starts_decays_and_keeps_sign():
    model = loop.Loop(ICP, KVCO, RATIO, **PLAN)
    time = np.linspace(0, 3e-6, 30001)
    late = model.phase_step_error(50e-12, time)
    early = model.phase_step_error(-50e-12, time)
    assert late[0] == pytest.approx(50e-12)
    # the first edge's charge acts at once, where the averaged loop waits half a period
    assert late[time == 2e-9][0] < 49e-12
    assert np.all(np.abs(late[time > 2e-6]) < 0.01e-12)
    assert early == pytest.approx(-late, abs=1e-24)
    assert late.min() < 0 and late.min() > -0.3 * 50e-12


def test_sampled_step_moments():
    # the edges' charges sum to zero, their first moment is -e0 Ctot N / (Icp Kvco T), and the error's
    # integral is -e0 T / 2, the half of the first sample that continuous time does not see
    model = loop.Loop(ICP, KVCO, RATIO, **PLAN)
    period = 4e-9
    edges = period * np.arange(1000)
    sampled = model.phase_step_error(50e-12, edges)
    total = sum(PLAN[name] for name in ("c1", "c2", "c3"))
    assert abs(sampled.sum()) < 1e-6 * 50e-12
    assert period * np.sum(edges * sampled) == pytest.approx(-50e-12 * total * RATIO / (ICP * KVCO), rel=1e-6)
    time = np.linspace(0, 4e-6, 40001)
    integral = np.trapezoid(model.phase_step_error(50e-12, time), time)
    assert integral == pytest.approx(-50e-12 * period / 2, rel=1e-4)


def largest_difference(scale):
    model = loop.Loop(scale * ICP, KVCO, RATIO, **PLAN)
    edges = 4e-9 * np.arange(int(60 / scale))
    difference = model.phase_step_error(1.0, edges) - model.averaged_step_error(1.0, edges)
    return np.abs(difference).max(), model.bandwidth_hz()


def test_sampled_and_averaged_converge_as_the_bandwidth_falls():
    # the largest difference follows bandwidth over fref: 10.8 % of the step at 8.3 MHz, 3.2 % at 2.5 MHz
    full, full_bandwidth = largest_difference(1.0)
    assert full == pytest.approx(0.1076, abs=0.002)
    for scale in (0.5, 0.25):
        difference, bandwidth = largest_difference(scale)
        assert difference < 0.6 * full if scale == 0.5 else difference < 0.35 * full
        assert difference / full == pytest.approx(bandwidth / full_bandwidth, rel=0.15)


@pytest.mark.parametrize("name", ["icp_a", "kvco_hz_per_v", "n", "r1", "c1", "c2", "r3", "c3", "fref_hz"])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), "10k", None])
def test_bad_values_fail(name, value):
    values = dict(icp_a=ICP, kvco_hz_per_v=KVCO, n=RATIO, **PLAN)
    values[name] = value
    with pytest.raises(ValueError):
        loop.Loop(**values)


@pytest.mark.parametrize("response", ["phase_step_error", "averaged_step_error"])
@pytest.mark.parametrize("times", [[-1e-9, 0.0], [float("nan")], [], [[0.0, 4e-9]]])
def test_bad_times_fail(response, times):
    with pytest.raises(ValueError):
        getattr(loop.Loop(ICP, KVCO, RATIO, **PLAN), response)(50e-12, times)


@pytest.mark.parametrize("response", ["phase_step_error", "averaged_step_error"])
def test_bad_initial_error_fails(response):
    with pytest.raises(ValueError):
        getattr(loop.Loop(ICP, KVCO, RATIO, **PLAN), response)(float("nan"), [0.0, 4e-9])
