import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import loop as linear
from model import noise

CASES = os.path.join(os.path.dirname(__file__), "cases")
CARRIER = 4e9


def test_white_phase_noise_integrates_to_known_jitter():
    offsets = noise.grid()
    level = 1e-14
    expected = math.sqrt(level * (noise.HIGH_HZ - noise.LOW_HZ)) / (2 * math.pi * CARRIER)
    assert noise.jitter_s(offsets, np.full(offsets.shape, level)) == pytest.approx(expected, rel=1e-3)


def test_flicker_region_integrates_to_known_jitter():
    offsets = noise.grid()
    scale = 1e3
    s_phi = scale / offsets ** 3
    variance = scale / 2 * (noise.LOW_HZ ** -2 - noise.HIGH_HZ ** -2)
    expected = math.sqrt(variance) / (2 * math.pi * CARRIER)
    assert noise.jitter_s(offsets, s_phi) == pytest.approx(expected, rel=2e-3)
    # the low end carries the flicker region, so a band starting at 20 kHz must come out near half
    assert noise.jitter_s(offsets, s_phi, low=2e4) == pytest.approx(expected / 2, rel=2e-2)


def test_jitter_rejects_bad_spectra():
    offsets = noise.grid()
    with pytest.raises(ValueError):
        noise.jitter_s(offsets, np.full(offsets.shape, -1e-14))
    with pytest.raises(ValueError):
        noise.jitter_s(offsets[10:], np.full(offsets.size - 10, 1e-14))
    with pytest.raises(ValueError):
        noise.jitter_s(offsets[::-1], np.full(offsets.shape, 1e-14))


def sinusoid_edges(freq, amplitude, capacitance, charge, starts, stop):
    """Rising edges of v = A cos(theta) whose phase jumps by -sin(theta) q / (C A) at each kick."""
    omega = 2 * math.pi * freq
    shifts = []
    offset = 0.0
    for start in starts:
        theta = omega * (start + noise.KICK_WIDTH / 2) + offset
        jump = -math.sin(theta) * charge / (capacitance * amplitude)
        shifts.append(jump)
        offset += jump
    edges = []
    count = 0
    while True:
        # rising zero crossing where theta = 3 pi / 2 + 2 pi count
        target = 1.5 * math.pi + 2 * math.pi * count
        offset = 0.0
        for start, jump in zip(starts, shifts):
            if (target - offset) / omega > start + noise.KICK_WIDTH / 2:
                offset += jump
        time = (target - offset) / omega
        if time > stop:
            break
        edges.append(time)
        count += 1
    return np.array(edges)


@pytest.mark.parametrize("freq", [3.85e9, 3.97e9, 4.0e9, 4.02e9, 4.15e9])
def test_isf_of_sinusoid(freq):
    amplitude, capacitance, charge = 0.35, 100e-15, 0.5e-15
    q_max = amplitude * capacitance
    starts = noise.kick_schedule(1 / CARRIER)
    edges = sinusoid_edges(freq, amplitude, capacitance, charge, starts, starts[-1] + 8 / freq)
    phases, shifts = noise.kick_shifts(edges, starts)
    gamma = shifts / charge * q_max
    rms, mean = noise.isf_moments(phases, gamma)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-2)
    assert abs(mean) < 1e-2
    # a kick at out's rising crossing advances the phase by q / q_max, one at the falling crossing delays it
    assert gamma == pytest.approx(np.cos(phases), abs=1e-2)


def test_kick_shifts_needs_edges_on_both_sides():
    starts = noise.kick_schedule(1 / CARRIER)
    edges = sinusoid_edges(CARRIER, 0.35, 100e-15, 0.5e-15, starts, starts[-1] + 8 / CARRIER)
    with pytest.raises(ValueError):
        noise.kick_shifts(edges[edges < starts[10]], starts)
    with pytest.raises(ValueError):
        noise.kick_shifts(edges[:5], starts)


def test_isf_moments_needs_a_covered_cycle():
    with pytest.raises(ValueError):
        noise.isf_moments([0.1, 0.2, 0.3, 0.4], [1.0, 1.0, 1.0, 1.0])


def test_hajimiri_conversion():
    # L = gamma^2 i^2 / (2 q^2 w^2) = 0.25e-22 / (2e-26 (2 pi 1e6)^2) = -104.995 dBc/Hz, and S_phi = 2 L
    s_phi = noise.injected_phase_noise(1e6, 0.5, 1e-13, 1e-22)
    assert 10 * math.log10(s_phi / 2) == pytest.approx(-104.995, abs=0.01)


def flat_nodes(level, flicker=0.0, count=noise.BIAS_POINTS):
    freq = np.logspace(3, 9, 61)
    density = np.sqrt(level + flicker / freq)
    return [(freq, {"n.xvco.nn3": density}) for _ in range(count)]


def test_ring_phase_noise_counts_three_nodes():
    offsets = noise.grid()
    phases = np.linspace(0, 2 * np.pi, 30, endpoint=False)
    sensitivity = np.full(phases.shape, 2e12)
    result = noise.ring_phase_noise(offsets, phases, sensitivity, flat_nodes(1e-22))
    expected = 3 * (2e12) ** 2 * 1e-22 / (2 * np.pi * offsets) ** 2
    assert result["ring_nmos"] == pytest.approx(expected, rel=1e-6)
    assert set(result) == {"ring_nmos"}


def test_ring_flicker_goes_through_the_mean_sensitivity():
    offsets = noise.grid()
    phases = np.linspace(0, 2 * np.pi, 30, endpoint=False)
    # a sensitivity with no mean upconverts no flicker
    sine = 2e12 * np.sin(phases)
    result = noise.ring_phase_noise(offsets, phases, sine, flat_nodes(1e-22, flicker=1e-16))
    white = 3 * (2e12) ** 2 / 2 * 1e-22 / (2 * np.pi * offsets) ** 2
    assert result["ring_nmos"] == pytest.approx(white, rel=2e-2)
    constant = np.full(phases.shape, 2e12)
    result = noise.ring_phase_noise(offsets, phases, constant, flat_nodes(1e-22, flicker=1e-16))
    both = 3 * (2e12) ** 2 * (1e-22 + 1e-16 / offsets) / (2 * np.pi * offsets) ** 2
    assert result["ring_nmos"] == pytest.approx(both, rel=2e-2)


def test_read_raw_and_device_totals():
    freq, spectra = noise.device_spectra(noise.read_raw(os.path.join(CASES, "noise_spectrum.txt")))
    assert freq == pytest.approx([1e3, 1e6, 1e9])
    assert set(spectra) == {"n.xcp.nup0", "r.xcp.rzero"}
    assert spectra["n.xcp.nup0"] == pytest.approx([4e-12, 2e-12, 1e-12])


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_truncated.txt", "absent.txt"])
def test_read_raw_fails_on_bad_files(name):
    with pytest.raises(ValueError):
        noise.read_raw(os.path.join(CASES, name))


def test_group_needs_an_owner():
    spectra = {"n.xvco.nn1": np.ones(3), "n.xvco.odd": np.ones(3)}
    with pytest.raises(ValueError):
        noise.group(spectra, noise.RING_GROUPS)
    totals = noise.group(spectra, noise.RING_GROUPS, rest="ring_other")
    assert totals["ring_nmos"] == pytest.approx(np.ones(3))
    assert totals["ring_other"] == pytest.approx(np.ones(3))


def vco_devices():
    names = []
    with open(os.path.join(os.path.dirname(__file__), "..", "cells", "vco.sp")) as handle:
        for line in handle:
            word = line.split(" ", 1)[0].lower()
            if word[:1] in ("n", "r"):
                names.append(f"{word[0]}.xvco.{word}")
    return names


def test_every_tail_device_of_the_vco_has_a_group():
    # the ring and bank devices reach the held vring through their own nodes, everything else has a named source
    spectra = {name: np.ones(3) for name in vco_devices()}
    assert "n.xvco.nsense" in spectra and "r.xvco.rsense" in spectra
    ring_groups = [prefix for _, prefixes in noise.RING_GROUPS for prefix in prefixes]
    tail = {name: value for name, value in spectra.items() if not any(name.startswith(p) for p in ring_groups)}
    totals = noise.group(tail, noise.TAIL_GROUPS)
    assert totals["floor_reference"] == pytest.approx(8 * np.ones(3))
    assert totals["floor_mix"] == pytest.approx(5 * np.ones(3))
    assert totals["floor"] == pytest.approx(np.ones(3))


def test_nearest_code_in_both_orders():
    currents = {4: 8.1e-6, 5: 10.2e-6, 6: 11.9e-6}
    assert noise.nearest_code(currents, 10.0e-6) == 5
    assert noise.nearest_code(dict(reversed(list(currents.items()))), 10.0e-6) == 5
    assert noise.nearest_code(currents, 11.5e-6) == 6
    assert noise.nearest_code({5: 0.5, 6: 1.5}, 1.0) == 5
    with pytest.raises(ValueError):
        noise.nearest_code({}, 1e-6)


def test_edge_jitter_of_one_node():
    # sqrt(kT/C) = 2.035 mV at 300 K and 1 fF, over 0.56 V in 15 ps
    assert noise.edge_jitter_s(1, 0.7, 300.0) == pytest.approx(54.5e-15, rel=2e-3)
    assert noise.edge_jitter_s(4, 0.7, 300.0) == pytest.approx(2 * 54.5e-15, rel=2e-3)


def design_loop():
    return linear.Loop(10e-6, 5.96e9, 16, 10e3, 12e-12, 0.4e-12, 20e3, 50e-15)


def test_r3_alone_against_open_filter():
    # well above the loop the loop gain is gone, so r3's noise reaches vctrl through the r3 c3 divider alone
    model = design_loop()
    offsets = np.array([1e8])
    found = noise.filter_sources(model, offsets, 300.0)["r3"]
    s = 2j * np.pi * offsets
    vctrl = math.sqrt(4 * noise.BOLTZMANN * 300.0 * 20e3) / np.abs(1 + s * 20e3 * 50e-15)
    rough = (5.96e9 * vctrl / offsets) ** 2
    assert found == pytest.approx(rough, rel=0.15)


def test_read_spectra(tmp_path):
    offsets = noise.grid()
    path = tmp_path / "spectra.csv"
    noise.write_spectra(str(path), offsets, {"r1": np.full(offsets.shape, 2e-15), "r3": np.full(offsets.shape, 1e-15)})
    read_offsets, sources = noise.read_spectra(str(path))
    assert read_offsets == pytest.approx(offsets, rel=1e-5)
    assert sources["total"] == pytest.approx(np.full(offsets.shape, 3e-15))
    with pytest.raises(ValueError):
        noise.read_spectra(str(tmp_path / "absent.csv"))
    path.write_text("offset_hz,r1\n1e4,x\n1e5,1\n")
    with pytest.raises(ValueError):
        noise.read_spectra(str(path))


def test_kick_schedule_covers_the_cycle():
    period = 1 / CARRIER
    starts = noise.kick_schedule(period)
    assert noise.KICKS >= 20
    assert np.all(np.diff(starts) > 3 * period)
    phases = 2 * np.pi * np.mod((starts - noise.SETTLE) / period, 1.0)
    assert noise.largest_gap(phases) < 2 * np.pi / 16


def test_each_kick_carries_its_charge():
    starts = noise.kick_schedule(1 / CARRIER)[:3]
    text = noise.kick_source(starts)
    words = text[text.index("PWL(") + 4:text.rindex(")")].split()
    time = np.array([float(word) for word in words[0::2]])
    current = np.array([float(word) for word in words[1::2]])
    assert text.startswith("ikick 0 p1 ")
    assert np.all(np.diff(time) > 0)
    for start in starts:
        inside = (time >= start - 1e-15) & (time <= start + noise.KICK_WIDTH + 1e-15)
        assert np.trapezoid(current[inside], time[inside]) == pytest.approx(noise.KICK_CHARGE, rel=1e-5)
    assert np.trapezoid(current, time) == pytest.approx(3 * noise.KICK_CHARGE, rel=1e-5)
    # kick starts on a whole picosecond
    assert np.allclose(starts / noise.KICK_EDGE, np.round(starts / noise.KICK_EDGE), atol=1e-6)
    assert noise.KICK_WIDTH - 2 * noise.KICK_EDGE > 0


def test_largest_gap_wraps_round():
    assert noise.largest_gap([0.1, 3.0, 6.0]) == pytest.approx(3.0)
    assert noise.largest_gap([1.0, 1.5, 2.0]) == pytest.approx(2 * np.pi - 1.0)


def test_curve_slope_between_table_points():
    params = {"vco_points": 3, "vco_v_0": 0.2, "vco_v_1": 0.35, "vco_v_2": 0.5,
              "vco_f_8_0": 3.4e9, "vco_f_8_1": 4.0e9, "vco_f_8_2": 4.9e9}
    assert noise.curve_slope(params, 8, 0.30) == pytest.approx(4e9)
    assert noise.curve_slope(params, 8, 0.40) == pytest.approx(6e9)
    assert noise.curve_slope(params, 8, 0.55) == pytest.approx(6e9)
