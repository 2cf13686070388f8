import importlib.util
import math
import os

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")

# loaded under its own name, because "model" is the package of the loop and the real-number models
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "..", "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LEVELS = np.array([0.2, 0.3, 0.4, 0.5])


def counts_to_freq(counts, ratio=16):
    # band frequencies that give exactly these counts of 64 reference cycles
    return [(count + 0.5) * ratio * 250e6 / 64 for count in counts]


def test_search_ends_on_nearest_count():
    freq = [2.0e9 * 1.1 ** band for band in range(16)]
    assert bench.search_band(freq, 16) == (7, 62)
    assert bench.search_band(freq, 12) == (4, 62)


def test_search_final_step_takes_band_above():
    # binary search alone ends on band 7 with 59; its neighbour counts 65
    counts = [20, 25, 30, 35, 40, 45, 52, 59, 65, 72, 80, 88, 96, 105, 115, 125]
    assert bench.search_band(counts_to_freq(counts), 16) == (8, 65)


def test_search_tie_keeps_lower_band():
    counts = [20, 25, 30, 35, 40, 45, 52, 62, 66, 72, 80, 88, 96, 105, 115, 125]
    assert bench.search_band(counts_to_freq(counts), 16) == (7, 62)


def test_search_fails_beyond_its_limits():
    counts = [20, 25, 30, 35, 40, 45, 52, 55, 74, 80, 86, 92, 98, 105, 115, 125]
    with pytest.raises(bench.StepError):
        bench.search_band(counts_to_freq(counts), 16)
    # band 0 may run 10 counts fast, band 15 6 counts slow
    assert bench.search_band(counts_to_freq([74 + 4 * band for band in range(16)]), 16) == (0, 74)
    with pytest.raises(bench.StepError):
        bench.search_band(counts_to_freq([75 + 4 * band for band in range(16)]), 16)
    assert bench.search_band(counts_to_freq([band for band in range(43, 59)]), 16) == (15, 58)
    with pytest.raises(bench.StepError):
        bench.search_band(counts_to_freq([band for band in range(42, 58)]), 16)


def test_search_needs_sixteen_bands():
    with pytest.raises(ValueError):
        bench.search_band([4e9] * 15, 16)


def test_nearest_ratio():
    assert bench.nearest_ratio(2.5e9) == 12
    assert bench.nearest_ratio(4.4e9) == 18
    assert bench.nearest_ratio(6.0e9) == 20
    # halfway between 3.0 and 3.5 GHz takes the lower ratio
    assert bench.nearest_ratio(3.25e9) == 12


def test_pump_code_nearest_design_point():
    currents = {code: 2e-6 * code for code in range(1, 16)}
    plan = 18e-6 * 3e9 / 16
    # 3375 A Hz/V: 10.8 uA at 5 GHz/V and N = 16
    assert bench.pump_code(currents, 5e9, 16, design=plan) == 5
    assert bench.pump_code(currents, 2.5e9, 16, design=plan) == 11
    # 9 uA sits halfway between codes 4 and 5, and the smaller current is taken
    assert bench.pump_code(currents, 6e9, 16, design=plan) == 4
    reordered = dict(reversed(list(currents.items())))
    assert bench.pump_code(reordered, 6e9, 16, design=plan) == 4


def test_pump_code_default_design_point():
    currents = {code: 2e-6 * code for code in range(1, 16)}
    # 4500 A Hz/V: 12 uA at 6 GHz/V and N = 16, 14.4 uA at 5 GHz/V
    assert bench.DESIGN_GAIN == pytest.approx(4500, abs=1e-6)
    assert bench.pump_code(currents, 6e9, 16) == 6
    assert bench.pump_code(currents, 5e9, 16) == 7


@pytest.mark.parametrize("kvco", [0.0, -3e9, float("nan")])
def test_pump_code_bad_gain(kvco):
    with pytest.raises(ValueError):
        bench.pump_code({1: 2e-6}, kvco, 16)


def test_pump_code_bad_current():
    with pytest.raises(ValueError):
        bench.pump_code({1: 2e-6, 2: 0.0}, 3e9, 16)


def linear_bands():
    # band b runs at 2.5 + 0.2 b GHz at 0.35 V with a gain of 3 + 0.4 b GHz/V
    return np.array([[2.5e9 + 0.2e9 * band + (3e9 + 0.4e9 * band) * (level - 0.35) for level in LEVELS]
                     for band in range(16)])


def test_pump_table_known_bands():
    currents = {code: 2e-6 * code for code in range(1, 16)}
    table = bench.pump_table(LEVELS, linear_bands(), 0.35, currents, design=18e-6 * 3e9 / 16)
    assert len(table) == 16
    # band 0 serves N = 12 beyond the window's end, band 5 N = 14 and band 10 N = 18
    assert table[0] == 7
    assert table[5] == 5
    assert table[10] == 4
    # a third more gain: 18 uA at band 0 and 11.6 uA at band 10
    raised = bench.pump_table(LEVELS, linear_bands(), 0.35, currents)
    assert raised[0] == 9
    assert raised[10] == 6


def test_curve_fit_on_a_quadratic():
    freq = 4e9 + 6e9 * (LEVELS - 0.35) + 2e9 * (LEVELS - 0.35) ** 2
    assert bench.curve_frequency(LEVELS, freq, 0.37) == pytest.approx(4e9 + 6e9 * 0.02 + 2e9 * 0.0004, rel=1e-9)
    assert bench.curve_slope(LEVELS, freq, 0.37) == pytest.approx(6e9 + 4e9 * 0.02, rel=1e-9)
    assert bench.curve_vctrl(LEVELS, freq, 4e9) == pytest.approx(0.35, abs=1e-9)
    assert bench.curve_vctrl(LEVELS, freq, 6e9) is None


def test_curve_falling_fails():
    with pytest.raises(ValueError):
        bench.curve_vctrl(LEVELS, np.array([4e9, 3.9e9, 4.1e9, 4.2e9]), 4e9)


def test_ratio_figures_use_the_given_table():
    currents = {code: 2e-6 * code for code in range(1, 16)}
    passives = dict(r1=10e3, c1=12e-12, c2=0.4e-12, r3=20e3, c3=50e-15)
    freq = linear_bands()
    table = [3] * 16
    row = bench.ratio_figures(LEVELS, freq, 0.35, currents, table, passives, 16)
    # 4 GHz lies between bands 7 (3.9 GHz) and 8 (4.1 GHz) at 0.35 V
    assert row["band"] in (7, 8)
    assert row["code"] == 3 and row["icp"] == pytest.approx(6e-6)
    assert row["kvco"] == pytest.approx(3e9 + 0.4e9 * row["band"], rel=1e-9)
    assert 0.2 < row["vctrl"] < 0.5
    assert row["margin"] == pytest.approx(row["loop"].phase_margin_deg())


def test_table_hex_and_files(tmp_path):
    table = list(range(16))
    assert bench.table_hex(table) == "fedcba9876543210"
    path = tmp_path / "pump_table.svh"
    bench.write_table(path, table, "tt")
    text = path.read_text()
    assert text.startswith("// generated by benches/model.py")
    assert "64'hfedcba9876543210;" in text
    assert bench.read_table(path) == table
    assert bench.read_table(os.path.join(CASES, "model_pump_table.svh")) == [8, 7, 7, 7, 6, 6, 5, 5, 5, 4, 4, 4, 3, 3, 3, 3]


@pytest.mark.parametrize("table", [[1] * 15, [16] + [1] * 15, [-1] + [1] * 15])
def test_table_hex_bad(table):
    with pytest.raises(ValueError):
        bench.table_hex(table)


def test_read_table_garbled(tmp_path):
    path = tmp_path / "pump_table.svh"
    path.write_text("localparam logic [63:0] PUMP_TABLE_RESET = 64'h1234;\n")
    with pytest.raises(ValueError):
        bench.read_table(path)
    with pytest.raises(OSError):
        bench.read_table(tmp_path / "absent.svh")


def test_extremes_both_orders():
    assert bench.extremes([5.0, 9.0, 7.0]) == (5.0, 9.0)
    assert bench.extremes([9.0, 5.0, 7.0]) == (5.0, 9.0)
    with pytest.raises(ValueError):
        bench.extremes([])
    with pytest.raises(ValueError):
        bench.extremes([1.0, float("nan")])


def full_params():
    return {name: 1e-12 * (index + 1) for index, name in enumerate(bench.parameter_names())} | {"vco_points": 4}


def test_params_writer_writes_exactly_the_list(tmp_path):
    params = full_params() | {"preset_settle_time_s": 1e-7}
    path = tmp_path / "params.txt"
    bench.write_params(path, params, bench.parameter_names(), ["generated by benches/model.py", "a note"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by benches/model.py"
    pairs = [line.split() for line in lines if not line.startswith("#")]
    assert [name for name, _ in pairs] == bench.parameter_names()
    assert "preset_settle_time_s" not in path.read_text()
    values = bench.cold_start.read_params(path)
    assert values["vco_points"] == 4
    assert values["icp_9"] == pytest.approx(params["icp_9"], rel=1e-8)


@pytest.mark.parametrize("change", ["missing", "nan", "text"])
def test_params_writer_bad_value(tmp_path, change):
    params = full_params()
    if change == "missing":
        del params["preset_r"]
    elif change == "nan":
        params["c1"] = float("nan")
    else:
        params["r1"] = "10k"
    with pytest.raises(ValueError):
        bench.write_params(tmp_path / "params.txt", params, bench.parameter_names(), ["test"])


def test_filter_values_scaled():
    with open(os.path.join(CASES, "model_lpf.sp")) as handle:
        found = bench.filter_values(handle.read(), 1.2, 0.9)
    assert found["r1"] == pytest.approx(14.4e3)
    assert found["c1"] == pytest.approx(13.5e-12)
    # the wire on vc and the oscillator's input come on top of C2 and C3
    assert found["c2"] == pytest.approx(0.45e-12 + 0.15e-15 * 0.9)
    assert found["r3"] == pytest.approx(30e3)
    assert found["c3"] == pytest.approx(54e-15 + 1.1e-15)


@pytest.mark.parametrize("case", ["model_lpf_garbled.sp", "model_lpf_missing.sp"])
def test_filter_values_bad_netlist(case):
    with open(os.path.join(CASES, case)) as handle:
        text = handle.read()
    with pytest.raises(ValueError):
        bench.filter_values(text, 1.0, 1.0)


@pytest.mark.parametrize("text, value", [("10k", 10e3), ("{12p*cap_scale}", 12e-12), ("{48.9f*cap_scale}", 48.9e-15),
                                         ("2.8k", 2.8e3), ("1meg", 1e6)])
def test_spice_value(text, value):
    assert bench.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{12p*other}", "ten", "12q"])
def test_spice_value_garbled(text):
    with pytest.raises(ValueError):
        bench.spice_value(text)


def square(time, rises, width, vdd=0.7):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + width)] = vdd
    return value


def test_detector_figures():
    period, delay, reset = 2e-9, 30e-12, 40e-12
    offsets = [0.0, 60e-12, -60e-12, 0.0, 60e-12, -60e-12]
    starts = 1e-9 + period * np.arange(len(offsets))
    ref = starts + np.maximum(-np.array(offsets), 0)
    fb = starts + np.maximum(np.array(offsets), 0)
    time = np.arange(0, starts[-1] + period, 0.25e-12)
    later = np.maximum(ref, fb) + delay + reset
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for r, f, end in zip(ref, fb, later):
        up[(time >= r + delay) & (time < end)] = 0.7
        dn[(time >= f + delay) & (time < end)] = 0.7
    found = bench.detector_figures(time, square(time, ref, period / 2), square(time, fb, period / 2), up, dn, 0.7,
                                   starts[1:], period)
    assert found[0] == pytest.approx(delay, abs=0.5e-12)
    assert found[1] == pytest.approx(reset, abs=0.5e-12)


def test_detector_missing_pulse_fails():
    period = 2e-9
    starts = 1e-9 + period * np.arange(3)
    time = np.arange(0, starts[-1] + period, 1e-12)
    clock = square(time, starts, period / 2)
    up = square(time, starts[:2] + 30e-12, 40e-12)
    with pytest.raises(ValueError):
        bench.detector_figures(time, clock, clock, up, up, 0.7, starts[1:], period)


def test_buffer_delay():
    time = np.arange(0, 3e-9, 0.5e-12)
    period = 250e-12
    rises = np.arange(0.1e-9, 2.9e-9, period)
    node = square(time, rises, period / 2, vdd=0.45)
    out = square(time, rises + 25e-12, period / 2)
    assert bench.buffer_delay(time, node, out, 0.7) == pytest.approx(25e-12, abs=1e-12)


def test_start_time():
    final = 4e9
    edges = [0.0]
    while edges[-1] < 80e-9:
        edges.append(edges[-1] + (1 + 0.2 * math.exp(-edges[-1] / 10e-9)) / final)
    edges = np.array(edges) + 2e-9
    time = np.arange(0, edges[-1] + 0.1e-9, 1e-12)
    # a sine through each edge, so the crossings interpolate to well under a picosecond
    out = 0.35 + 0.35 * np.sin(np.interp(time, edges, 2 * np.pi * np.arange(edges.size)))
    # within 1 % once 0.2 exp(-t / 10 ns) falls below 0.01, near 30 ns after the first edge
    assert bench.start_time(time, out, 0.7, final) == pytest.approx(2e-9 + 10e-9 * math.log(20), abs=0.3e-9)
    with pytest.raises(ValueError):
        bench.start_time(time, out, 0.7, 1.1 * final)


def vernier_case(step=3e-12, offset=-5.6e-12):
    deltas = np.array(bench.VERNIER_DELTAS_PS) * 1e-12
    gaps = deltas[:, None] - step * np.arange(bench.VERNIER_CELLS)[None, :]
    return gaps, (gaps > offset).astype(int)


def test_vernier_figures():
    gaps, hits = vernier_case()
    step, offset = bench.vernier_figures(gaps, hits)
    assert step == pytest.approx(3e-12, rel=1e-9)
    assert offset == pytest.approx(-5.6e-12, abs=0.45e-12)
    step, offset = bench.vernier_figures(*vernier_case(4.1e-12, -8.4e-12))
    assert step == pytest.approx(4.1e-12, rel=1e-9)
    assert offset == pytest.approx(-8.4e-12, abs=0.45e-12)


def test_vernier_swapped_or_flat_fails():
    gaps, hits = vernier_case()
    with pytest.raises(ValueError):
        bench.vernier_figures(gaps, 1 - hits)
    with pytest.raises(ValueError):
        bench.vernier_figures(gaps, np.ones_like(hits))
    with pytest.raises(ValueError):
        bench.vernier_figures(gaps[:, :2], hits[:, :2])


def test_vernier_deck_follows_wire():
    doubled = bench.vernier_deck("header.spice", "cells.spice", 0.7, [10e-12, 20e-12], wire=2)
    cells = [line for line in doubled.splitlines() if line.startswith("xcell")]
    assert cells and all(line.endswith("vernier_cell wire=2") for line in cells)
    assert "Cw_start_d start_d vss {0.15f*cap_scale*2}" in doubled
    assert "Cw_h0 h0 vss {0.15f*cap_scale}" in doubled
    single = bench.vernier_deck("header.spice", "cells.spice", 0.7, [10e-12, 20e-12])
    assert "Cw_stop_d stop_d vss {0.15f*cap_scale*1}" in single
