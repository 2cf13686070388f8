import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import preset

VDD = 0.7
ON = 1e-9
OFF = 401e-9
TAU = 30e-9


def waveform(start, held, step, tau=TAU):
    # exponential approach to held from the preset edge, then a clean step at the release
    time = np.arange(0, OFF + 50e-9, 0.1e-9)
    value = np.full_like(time, start)
    during = time >= ON
    value[during] = held + (start - held) * np.exp(-(time[during] - ON) / tau)
    value[time > OFF] = value[np.searchsorted(time, OFF)] + step
    return time, value


def test_settle_from_empty_and_from_vdd():
    held = VDD / 2 + 2e-3
    for start in (0.0, VDD):
        time, value = waveform(start, held, 0.5e-3)
        found = preset.figures(time, value, VDD, ON, OFF)
        # within 1 mV after tau ln(distance / 1 mV)
        expected = TAU * np.log(abs(start - held) / 1e-3)
        assert found["settle"] == pytest.approx(expected, abs=0.2e-9)
        assert found["error"] == pytest.approx(2e-3, abs=1e-6)
        assert found["step"] == pytest.approx(0.5e-3, abs=1e-6)
        assert found["preset_v"] == pytest.approx(held, abs=1e-6)
        # at the first count the exponential is still exp(-232/30) of the way
        assert found["early"] == pytest.approx((start - held) * np.exp(-preset.FIRST_COUNT / TAU), abs=1e-6)


def test_step_sign():
    time, value = waveform(0.0, VDD / 2, -1.5e-3)
    assert preset.figures(time, value, VDD, ON, OFF)["step"] == pytest.approx(-1.5e-3, abs=1e-6)


def test_error_sign():
    time, value = waveform(VDD, VDD / 2 - 3e-3, 0.0)
    assert preset.figures(time, value, VDD, ON, OFF)["error"] == pytest.approx(-3e-3, abs=1e-6)


def test_slow_preset_fails():
    # with a 150 ns time constant it is not within 1 mV until near the release
    time, value = waveform(0.0, VDD / 2, 0.0, tau=150e-9)
    with pytest.raises(ValueError):
        preset.figures(time, value, VDD, ON, OFF)


def test_record_too_short_fails():
    time, value = waveform(0.0, VDD / 2, 0.0)
    keep = time < OFF + 10e-9
    with pytest.raises(ValueError):
        preset.figures(time[keep], value[keep], VDD, ON, OFF)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short"])
def test_garbled_waveform_fails(garble):
    time, value = waveform(0.0, VDD / 2, 0.0)
    if garble == "nan":
        value[100] = np.nan
    elif garble == "backwards":
        time[200] = time[100]
    else:
        value = value[:-1]
    with pytest.raises(ValueError):
        preset.figures(time, value, VDD, ON, OFF)


def test_worst_keeps_sign_in_both_orders():
    assert preset.worst([1e-3, -2e-3]) == -2e-3
    assert preset.worst([-2e-3, 1e-3]) == -2e-3
    assert preset.worst([3e-3, -2e-3]) == 3e-3
    with pytest.raises(ValueError):
        preset.worst([])


def test_settle_time_never_settles():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        preset.settle_time(time, np.linspace(0, 0.35, 11), 0.2, 1e-3)


def two_node_run(to_vc, to_series, r1, current, coupling=0.0):
    # operating points of vc and C1's node for small currents into each, around 0.35 V
    between = 1 / r1 + coupling
    conductance = np.array([[to_vc + between, -between], [-between, to_series + between]])
    resistance = np.linalg.inv(conductance)
    found = {}
    for column, node in enumerate(("vc", "series")):
        for sign in (-1, 1):
            found[(node, sign)] = tuple(0.35 + sign * current * resistance[:, column])
    return found


def test_network_recovers_conductances():
    for coupling in (0.0, 1 / 30e3):
        found = two_node_run(1 / 10e3, 1 / 5e3, 10e3, 1e-6, coupling)
        to_series, to_vc = preset.network(found, 1e-6)
        assert to_series == pytest.approx(1 / 5e3, rel=1e-6)
        assert to_vc == pytest.approx(1 / 10e3, rel=1e-6)


def test_network_figures_parse_and_garbled():
    log = "\n".join(["noise", "figure vc -1 0.3475 0.3490", "figure vc 1 0.3566 0.3550",
                     "figure series -1 0.3490 0.3483", "figure series 1 0.3550 0.3558"])
    assert preset.network_figures(log)[("series", 1)] == (0.3550, 0.3558)
    with pytest.raises(ValueError):
        preset.network_figures(log.replace("figure series 1 0.3550 0.3558", ""))
    with pytest.raises(ValueError):
        preset.network_figures(log.replace("0.3566", "nan?"))


def test_network_not_resistive_fails():
    found = two_node_run(1 / 10e3, 1 / 5e3, 10e3, 1e-6)
    found[("vc", 1)], found[("vc", -1)] = found[("vc", -1)], found[("vc", 1)]
    with pytest.raises(ValueError):
        preset.network(found, 1e-6)
