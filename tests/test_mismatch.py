import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mismatch

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# netlist rewrite
def test_every_instance_gets_its_own_offsets():
    text, devices = mismatch.with_mismatch(case("mismatch_cells.sp"), 101, ("line", "amp"))
    paths = [path for path, _, _ in devices]
    assert paths == ["line/Nfirst", "line/xa/Nn", "line/xa/Np", "line/xb/Nn", "line/xb/Np", "amp/Nin"]
    values = dict((path, value) for path, _, value in devices)
    assert values["line/xa/Nn"] != values["line/xb/Nn"]
    assert "xa mid0 mid vdd vss stage_mm0" in text and "xb mid out vdd vss stage_mm1 wire=1" in text
    assert ".ends stage_mm1" in text
    assert text.count("delvtrand=") == 6


def test_kit_cells_and_other_cells_keep_their_devices():
    text, _ = mismatch.with_mismatch(case("mismatch_cells.sp"), 101, ("line",))
    kit = text[text.index(".subckt BUFx2_ASAP7_75t_R"):text.index(".ends BUFx2_ASAP7_75t_R")]
    assert "delvtrand" not in kit
    amp = text[text.index(".subckt amp"):text.index(".ends amp")]
    assert "delvtrand" not in amp
    assert "xdrive vss vdd in mid0 BUFx2_ASAP7_75t_R" in text


def test_offsets_are_fixed_by_seed_and_path():
    _, first = mismatch.with_mismatch(case("mismatch_cells.sp"), 101, ("line", "amp"))
    _, again = mismatch.with_mismatch(case("mismatch_cells.sp"), 101, ("amp",))
    _, other = mismatch.with_mismatch(case("mismatch_cells.sp"), 102, ("amp",))
    assert dict((p, v) for p, _, v in first)["amp/Nin"] == again[0][2]
    assert other[0][2] != again[0][2]


def test_sigma_scales_with_fins():
    one = [mismatch.offset(seed, "cell/Nx", 1) for seed in range(4000)]
    four = [mismatch.offset(seed, "cell/Nx", 4) for seed in range(4000)]
    assert np.std(one) == pytest.approx(15e-3, rel=0.05)
    assert np.std(four) == pytest.approx(7.5e-3, rel=0.05)


def test_fins_read_from_the_device():
    assert mismatch.fins("Nn a b c d nmos_lvt nfin=3 l=21n".split()) == 3
    assert mismatch.fins("Nn a b c d nmos_lvt l=21n".split()) == 1
    with pytest.raises(ValueError):
        mismatch.fins("Nn a b c d nmos_lvt nfin=1.5".split())


def test_rewrite_refuses_bad_netlists():
    with pytest.raises(ValueError):
        mismatch.with_mismatch(case("mismatch_cells.sp"), 101, ("nokit_cell",))
    with pytest.raises(ValueError):
        mismatch.with_mismatch(case("mismatch_cells.sp").replace(".ends amp", ""), 101, ("amp",))
    with pytest.raises(ValueError):
        mismatch.with_mismatch(case("mismatch_cells.sp").replace("nfin=8", "nfin=8 delvtrand=0.01"), 101, ("amp",))


# figures over the seeds
@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_either_order(order):
    items = list({101: -80.0, 102: -60.5, 103: -75.0}.items())[::order]
    assert mismatch.worst_seed(dict(items)) == 102


def test_worst_magnitude_keeps_a_negative_worst():
    assert mismatch.worst_magnitude([0.1, -0.42, 0.3]) == pytest.approx(0.42)
    assert mismatch.worst_magnitude([-0.1, 0.42, -0.3]) == pytest.approx(0.42)
    with pytest.raises(ValueError):
        mismatch.worst_magnitude([])
    with pytest.raises(ValueError):
        mismatch.worst_seed({101: float("nan")})


def test_unit_spread_known_answer():
    nominal = np.full(4, 8e-12)
    seeds = np.array([[8.08e-12, 7.92e-12, 8.08e-12, 7.92e-12], [8.0e-12, 8.0e-12, 7.76e-12, 8.08e-12]])
    spread = mismatch.unit_spread(nominal, seeds)
    deviation = seeds - nominal
    assert spread["sigma"] == pytest.approx(math.sqrt(np.mean(deviation ** 2)))
    assert spread["worst"] == pytest.approx(0.24e-12)
    assert spread["worst_share"] == pytest.approx(0.03)
    assert spread["sigma_share"] == pytest.approx(spread["sigma"] / 8e-12)


def test_unit_spread_refuses_bad_rows():
    with pytest.raises(ValueError):
        mismatch.unit_spread(np.full(4, 8e-12), np.full((2, 3), 8e-12))
    with pytest.raises(ValueError):
        mismatch.unit_spread(np.full(4, 8e-12), np.full((1, 4), 8e-12))
    with pytest.raises(ValueError):
        mismatch.unit_spread(np.full(4, 8e-12), np.array([[8e-12, -1e-12, 8e-12, 8e-12]] * 2))


def test_unit_delays_from_taps():
    time = np.linspace(0, 100e-12, 10001)
    taps = [(f"t{k}", 0.7 / (1 + np.exp(-(time - 20e-12 - 7e-12 * k) / 1e-12))) for k in range(4)]
    assert mismatch.unit_delays(time, taps, 0.35) == pytest.approx([7e-12] * 3, abs=1e-15)
    with pytest.raises(ValueError):
        mismatch.unit_delays(time, taps[::-1], 0.35)
    with pytest.raises(ValueError):
        mismatch.unit_delays(time, taps, 0.35, after=60e-12)


def test_pump_mismatch_sign():
    assert mismatch.mismatch_share(12.12e-6, 12.0e-6) == pytest.approx(0.12 / 12.06)
    assert mismatch.mismatch_share(12.0e-6, 12.12e-6) == pytest.approx(-0.12 / 12.06)
    with pytest.raises(ValueError):
        mismatch.mismatch_share(12e-6, 0.0)


# vernier steps
def ramp(time, centre, vdd=0.7):
    return np.clip((time - centre) / 10e-12 + 0.5, 0.0, 1.0) * vdd


def line_run(steps, delta=21e-12, launch=600e-12):
    """Taps of a line whose start edge is 12 ps a cell and stop edge 12 ps less each step."""
    time = np.linspace(0, 1.2e-9, 24001)
    data = {"time": time}
    for cell, (start, stop) in enumerate(mismatch.cell_inputs()):
        late = 12e-12 * cell
        fast = late - float(np.sum(steps[:cell]))
        # every stop tap also carries the clear pulse 200 ps ahead
        data[f"v({start})"] = ramp(time, launch + late)
        data[f"v({stop})"] = ramp(time, launch + delta + fast) + ramp(time, launch - 200e-12 + fast) \
            - ramp(time, launch - 80e-12 + fast)
    return data


def test_gaps_and_points_known_answer():
    steps = np.full(15, 2.8e-12)
    steps[4] = 4.2e-12
    gaps = mismatch.input_gaps(line_run(steps), 0.7, 600e-12)
    assert gaps[0] == pytest.approx(21e-12, abs=1e-15)
    assert -np.diff(gaps) == pytest.approx(steps, abs=1e-15)
    points = mismatch.vernier_points(gaps, 21e-12)
    dnl = mismatch.vernier_dnl(points)
    step = np.sum(steps) / 15
    assert dnl[4] == pytest.approx(4.2e-12 / step - 1, abs=1e-6)
    assert dnl[0] == pytest.approx(2.8e-12 / step - 1, abs=1e-6)


def test_points_refuse_a_swapped_line():
    steps = np.full(15, 2.8e-12)
    gaps = mismatch.input_gaps(line_run(steps), 0.7, 600e-12)
    with pytest.raises(ValueError):
        mismatch.vernier_points(-gaps, -21e-12)
    with pytest.raises(ValueError):
        mismatch.vernier_points(gaps, 15e-12)


def test_gaps_refuse_missing_taps_or_edges():
    data = line_run(np.full(15, 2.8e-12))
    del data["v(xvernier.stop7)"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.input_gaps(data, 0.7, 600e-12)
    data = line_run(np.full(15, 2.8e-12))
    data["v(xvernier.start3)"] = np.zeros_like(data["time"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.input_gaps(data, 0.7, 600e-12)


def test_dnl_known_answer():
    points = np.array([0.0, 3.0, 5.0, 9.0, 12.0])
    dnl = mismatch.vernier_dnl(points)
    assert dnl == pytest.approx([0.0, -1 / 3, 1 / 3, 0.0])
    assert mismatch.worst_magnitude(dnl) == pytest.approx(1 / 3)


def test_iteration_count():
    assert mismatch.newton_iterations("No. of Data Rows : 3\nTotal iterations = 1234\n") == 1234
    with pytest.raises(mismatch.MismatchError):
        mismatch.newton_iterations("ngspice-45 done\n")


def test_free_nodes(tmp_path):
    start = tmp_path / "start.inc"
    start.write_text(".ic v(up) = 0\n.ic v(xcp.dump) = 0.36\n.ic v(pbias) = 0.4\n.ic v(xbias.wide) = 0.1\n")
    path = mismatch.free_nodes(str(start), str(tmp_path))
    assert open(path).read() == ".ic v(up) = 0\n"
    start.write_text(".ic v(up) = 0\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.free_nodes(str(start), str(tmp_path))


# offset probe and lock runs
VCO = """
.subckt vco vctrl band3 band2 band1 band0 pbias p1 p2 p3 vdd vss params: wire=1
Nvi pg vctrl vs vss nmos_slvt nfin=40 l=42n
Rvi vs vss {2.5k*res_scale}
Nmd pg pg vdd vdd pmos_lvt nfin=36 l=42n
Cw_pg pg vss {0.15f*cap_scale}
.ends vco
"""


def edges(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source))
    words = line[line.index("pwl(") + 4:-1].split()
    times = [float(word) for word in words[0::2]]
    return times[1::4]


def test_probe_deck_moves_fb_by_each_offset():
    deck = mismatch.probe_deck("header.sp", "cells.sp", VCO, 0.3642, [-2e-12, -5e-12, 1e-12], "start.inc", 6, "probe0")
    assert edges(deck, "vref ") == pytest.approx([0.2e-9, 1.2e-9, 2.2e-9])
    assert np.subtract(edges(deck, "vfb "), edges(deck, "vref ")) == pytest.approx([-2e-12, -5e-12, 1e-12], abs=1e-18)
    assert "tran 1e-12 3.1e-09 0 1e-12" in deck
    assert "wrdata probe0.txt v(vc)" in deck and "lock.txt" not in deck
    assert "xcp up upb dn dnb 0 vdd vdd 0 vc" in deck and ".include start.inc" in deck
    with pytest.raises(mismatch.MismatchError):
        mismatch.probe_deck("header.sp", "cells.sp", VCO, 0.3642, [0.0, 60e-12], "start.inc", 6, "probe0")


def test_lock_deck_stops_at_the_window_end():
    deck = mismatch.lock_deck("header.sp", "cells.sp", VCO, 0.3642, -3e-12, "start.inc", 6, "lock1")
    assert "tran 1e-12 1.1e-08 0 1e-12" in deck and "wrdata lock1.txt v(vc)" in deck
    assert np.subtract(edges(deck, "vfb "), edges(deck, "vref ")) == pytest.approx([-3e-12] * 4, abs=1e-18)
    with pytest.raises(mismatch.MismatchError):
        mismatch.replace_line(deck + deck, r"^wrdata lock1\.txt ", "wrdata other.txt ")


def probe_run(charges):
    """Filter voltages of a probe run whose pulses land on c2 and c3 and move onto c1 over 3.9 ns."""
    time = np.linspace(0, 0.1e-9 + len(charges) * 1e-9, 40001)
    series = np.full_like(time, 0.36)
    vc = np.full_like(time, 0.36)
    for index, charge in enumerate(charges):
        landed = time > 0.25e-9 + index * 1e-9
        left = np.where(landed, np.exp(-(time - 0.25e-9 - index * 1e-9) / 3.9e-9), 0.0)
        vc += np.where(landed, charge * left / (0.4e-12 + 50e-15), 0.0)
        series += np.where(landed, charge * (1 - left) / 12e-12, 0.0)
    return {"time": time, "v(xlpf.series)": series, "v(vc)": vc, "v(vctrl)": vc.copy()}


def test_pulse_charges_known_answer():
    charges = mismatch.pulse_charges(probe_run([9e-18, -20e-18, 30e-18]), 3)
    assert charges == pytest.approx([9e-18, -20e-18, 30e-18], rel=1e-6)


def test_pulse_charges_refuse_a_short_run_or_a_missing_column():
    data = probe_run([1e-18, 2e-18])
    with pytest.raises(mismatch.MismatchError):
        mismatch.pulse_charges(data, 3)
    del data["v(vc)"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.pulse_charges(data, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_charge_zero_either_order(order):
    offsets = [-6e-12, -2e-12][::order]
    charges = [12e-6 * (offset + 4.5e-12) for offset in offsets]
    zero, gain = mismatch.charge_zero(offsets, charges)
    assert zero == pytest.approx(-4.5e-12, abs=1e-18)
    assert gain == pytest.approx(12e-6)


def test_charge_zero_refuses_a_falling_or_flat_line():
    with pytest.raises(ValueError):
        mismatch.charge_zero([-6e-12, -2e-12], [10e-18, -10e-18])
    with pytest.raises(ValueError):
        mismatch.charge_zero([-2e-12, -2e-12], [1e-18, 2e-18])


def test_vernier_deck_follows_the_wire_scale():
    drawn = mismatch.vernier_deck("header.spice", "cells.spice", 0.7, 5e-12)
    doubled = mismatch.vernier_deck("header.spice", "cells.spice", 0.7, 5e-12, wire=2.0)
    assert ".param wire=1\n" in drawn and ".param wire=2\n" in doubled
    assert "vernier wire={wire}" in doubled
    # the line's inputs follow the scale, the hits keep their own load
    assert "Cw_start_d start_d vss {0.15f*cap_scale*wire}" in doubled
    assert "Cw_h0 h0 vss {0.15f*cap_scale}\n" in doubled
    with_mismatch, _ = mismatch.with_mismatch(
        ".subckt vernier a b params: wire=1\nXcell0 a b vernier_cell wire={wire}\n.ends vernier\n"
        ".subckt vernier_cell a b params: wire=1\nNn1 a b 0 0 nmos_lvt nfin=2\nCw a 0 {0.15f*wire}\n.ends vernier_cell\n",
        101, ["vernier"])
    assert "vernier_cell_mm0 wire={wire}" in with_mismatch
