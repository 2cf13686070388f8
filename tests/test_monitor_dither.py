import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import monitor_dither

LINE = """\
* two paths that meet only at the supplies
.subckt unit a y vdd vss
Nn y a vss vss nmos_lvt nfin=1 l=21n
.ends unit
.subckt coarse_line start stop c0 start_d stop_d vdd vss
Xfirst start t1 vdd vss unit
Xsecond t1 start_d vdd vss unit
Nsel c0b c0 vss vss nmos_lvt nfin=1 l=21n ; code complement
Xstop stop s1 vdd
+ vss unit
Nout stop_d s1 vdd vdd pmos_slvt nfin=3 l=21n $x=0.1
Cw_t1 t1 vss {0.15f*cap_scale}
Cw_s1 s1 vss {0.15f*cap_scale}
.ends coarse_line
"""

STOP_LINES = ["Xstop stop s1 vdd vss unit", "Nout stop_d s1 vdd vdd pmos_slvt nfin=3 l=21n",
              "Cw_s1 s1 vss {0.15f*cap_scale}"]


def test_stop_path_keeps_the_stop_elements_in_order():
    assert monitor_dither.stop_path(LINE) == STOP_LINES
    assert monitor_dither.stop_path_subckt(LINE) == [".subckt coarse_stop_path stop stop_d vdd vss", *STOP_LINES,
                                                     ".ends coarse_stop_path"]


def test_stop_path_of_the_start_port():
    kept = monitor_dither.stop_path(LINE, source="start", sink="start_d", avoid=("stop", "stop_d"))
    assert kept == ["Xfirst start t1 vdd vss unit", "Xsecond t1 start_d vdd vss unit", "Cw_t1 t1 vss {0.15f*cap_scale}"]


@pytest.mark.parametrize("text, reason", [
    (LINE.replace(".subckt coarse_line", ".subckt other_line"), "no subcircuit"),
    (LINE.replace(".ends coarse_line\n", ""), "no .ends"),
    (LINE.replace("Nout stop_d s1", "Nout stop_x s1"), "not reached"),
    (LINE.replace("Cw_s1 s1 vss", "Cw_s1 s1 t1"), "reaches start, start_d"),
    (LINE.replace("Cw_s1 s1 vss {0.15f*cap_scale}", "Cw_s1 s1"), "garbled"),
    (LINE.replace("Cw_s1 s1 vss", "Vw_s1 s1 vss"), "unknown kind"),
    (LINE.replace("start_d stop_d vdd vss\n", "start_d vdd vss\n", 1), "no port stop_d"),
    ("+ vss unit\n" + LINE, "continuation"),
])
def test_broken_line_netlist_fails(text, reason):
    with pytest.raises(monitor_dither.DitherError, match=reason):
        monitor_dither.stop_path(text)


def test_pwl_known_answer():
    assert monitor_dither.pwl([(1e-9, True), (1e-9, True), (2e-9, False)]) == (
        "pwl(0 0 1.00000e-09 0 1.01000e-09 {vdd} 2.00000e-09 {vdd} 2.01000e-09 0)")
    assert monitor_dither.pwl([(0.0, True), (1e-9, False)]) == "pwl(0 {vdd} 1.00000e-09 {vdd} 1.01000e-09 0)"


def test_sources_follow_the_order():
    clock, clear, bits = monitor_dither.sources()
    slots = len(monitor_dither.ORDER)
    assert len(clock) == 2 * monitor_dither.EDGES * slots
    # clear is high at every slot's start and released once in each slot, ahead of its first clock edge
    releases = [time for time, high in clear if not high]
    assert releases == [monitor_dither.slot_start(slot) + monitor_dither.RELEASE for slot in range(slots)]
    assert monitor_dither.RELEASE + monitor_dither.EDGE < monitor_dither.FIRST_EDGE
    for slot, setting in enumerate(monitor_dither.ORDER):
        assert sum(bits[bit][slot][1] << bit for bit in range(3)) == setting


def waveform(time, edges, low_high=(0.0, 0.7)):
    # a level that rises at each (rise, fall) pair's first time and falls at its second, with 10 ps ramps
    value = np.zeros_like(time)
    for rise, fall in edges:
        value += np.clip((time - rise) / 10e-12 + 0.5, 0, 1) - np.clip((time - fall) / 10e-12 + 0.5, 0, 1)
    return low_high[0] + value * (low_high[1] - low_high[0])


def last_edge(slot):
    return monitor_dither.slot_start(slot) + monitor_dither.FIRST_EDGE + (monitor_dither.EDGES - 1) * monitor_dither.PERIOD


def synthetic(delays, stop_edges=None):
    # clock from the bench's own burst, stop_d rising the given delay after each slot's last clock edge and falling
    # 40 ps into the next slot
    time = np.arange(0.0, monitor_dither.stop_time() + 1e-12, 0.5e-12)
    clock, _, _ = monitor_dither.sources()
    rises = [value for value, high in clock if high]
    clock_wave = waveform(time, [(rise, rise + monitor_dither.PERIOD / 2) for rise in rises])
    if stop_edges is None:
        stop_edges = []
        for slot, delay in enumerate(delays):
            stop_edges.append((last_edge(slot) + delay, monitor_dither.slot_start(slot + 1) + 40e-12))
    return time, clock_wave, waveform(time, stop_edges)


def slot_delays(scale=1.0):
    return np.array([120e-12 + scale * 0.35e-12 * setting for setting in monitor_dither.ORDER])


def test_stop_delays_known_answer():
    delays = slot_delays()
    time, clock, stop_d = synthetic(delays)
    measured = monitor_dither.stop_delays(time, clock, stop_d, 0.35)
    assert measured == pytest.approx(delays, abs=1e-16)


def test_settings_known_answer():
    # a doubled step doubles every setting, and a stop edge that comes earlier reads negative
    for scale in (1.0, 2.0, -1.0):
        settings = monitor_dither.settings_from(slot_delays(scale))
        assert settings == pytest.approx([scale * 0.35e-12 * setting for setting in range(8)], abs=1e-18)


def test_warm_up_slot_is_left_out():
    delays = slot_delays()
    delays[0] += 0.2e-12
    assert monitor_dither.settings_from(delays)[7] == pytest.approx(7 * 0.35e-12, abs=1e-18)


@pytest.mark.parametrize("shift", [0.06e-12, -0.06e-12])
def test_setting_zero_that_moves_fails(shift):
    # the repeat of setting 0 at the end reads later or earlier than the first run of it
    delays = slot_delays()
    delays[-1] += shift
    with pytest.raises(monitor_dither.DitherError, match="setting 0"):
        monitor_dither.settings_from(delays)
    delays = slot_delays()
    delays[monitor_dither.WARM_UP] += shift
    with pytest.raises(monitor_dither.DitherError, match="setting 0"):
        monitor_dither.settings_from(delays)


def test_largest_change_in_both_orders():
    first = [0.0, 0.35e-12, 0.7e-12, 1.05e-12, 1.4e-12, 1.75e-12, 2.1e-12, 2.45e-12]
    second = list(first)
    second[2] += 0.03e-12
    second[6] -= 0.04e-12
    assert monitor_dither.largest_change(first, second) == pytest.approx(0.04e-12)
    assert monitor_dither.largest_change(second, first) == pytest.approx(0.04e-12)
    second[6] += 0.08e-12
    assert monitor_dither.largest_change(first, second) == pytest.approx(0.04e-12)
    with pytest.raises(monitor_dither.DitherError):
        monitor_dither.largest_change(first, second[:7])


def test_increments_in_both_orders():
    delays = [0.0, 0.3e-12, 0.7e-12, 1.0e-12, 1.5e-12, 1.8e-12, 2.1e-12, 2.4e-12]
    assert monitor_dither.increments(delays) == pytest.approx((0.3e-12, 0.5e-12))
    falling = [-value for value in delays]
    assert monitor_dither.increments(falling) == pytest.approx((-0.5e-12, -0.3e-12))
    swapped = list(delays)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    assert monitor_dither.increments(swapped) == pytest.approx((-0.3e-12, 0.7e-12))
    with pytest.raises(monitor_dither.DitherError):
        monitor_dither.increments(delays[:7])
    with pytest.raises(monitor_dither.DitherError):
        monitor_dither.increments(delays[:7] + [float("nan")])


def test_missing_stop_edge_fails():
    delays = slot_delays()
    time, clock, _ = synthetic(delays)
    edges = []
    for slot, delay in enumerate(delays):
        if slot == 4:
            continue
        edges.append((last_edge(slot) + delay, monitor_dither.slot_start(slot + 1) + 40e-12))
    _, _, stop_d = synthetic(delays, edges)
    with pytest.raises(monitor_dither.DitherError, match="0 rising stop_d edges in slot 4"):
        monitor_dither.stop_delays(time, clock, stop_d, 0.35)


def test_stop_edge_that_is_not_cleared_fails():
    delays = slot_delays()
    time, clock, _ = synthetic(delays)
    edges = []
    for slot, delay in enumerate(delays):
        fall = monitor_dither.slot_start(slot + 1) + (400e-12 if slot == 2 else 40e-12)
        edges.append((last_edge(slot) + delay, fall))
    _, _, stop_d = synthetic(delays, edges)
    with pytest.raises(monitor_dither.DitherError):
        monitor_dither.stop_delays(time, clock, stop_d, 0.35)


def test_stop_edge_on_the_first_clock_edge_fails():
    delays = slot_delays()
    time, clock, _ = synthetic(delays)
    edges = [(monitor_dither.slot_start(slot) + monitor_dither.FIRST_EDGE + delay,
              monitor_dither.slot_start(slot + 1) + 40e-12) for slot, delay in enumerate(delays)]
    _, _, stop_d = synthetic(delays, edges)
    with pytest.raises(monitor_dither.DitherError, match="before the second clock edge of slot 0"):
        monitor_dither.stop_delays(time, clock, stop_d, 0.35)


def test_short_run_fails():
    delays = slot_delays()
    time, clock, stop_d = synthetic(delays)
    keep = time < monitor_dither.slot_start(len(delays) - 1)
    with pytest.raises(monitor_dither.DitherError, match="ends"):
        monitor_dither.stop_delays(time[keep], clock[keep], stop_d[keep], 0.35)


def test_wrong_count_of_delays_fails():
    with pytest.raises(monitor_dither.DitherError):
        monitor_dither.settings_from(slot_delays()[:-1])
    delays = slot_delays()
    delays[3] = np.nan
    with pytest.raises(monitor_dither.DitherError):
        monitor_dither.settings_from(delays)


def write_state(path, end, rows=3):
    # wrdata all names nodes bare, and device-internal nodes with a '#'
    names = ["time", "stop", "xgate.qstop", "n.xgate.np1#dint"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in range(rows):
            handle.write(" ".join(f"{value:.6e}" for value in (end * row / (rows - 1), 0.0, 0.7, 0.1)) + "\n")


def test_power_up_state(tmp_path):
    path = tmp_path / "power_up.txt"
    write_state(path, monitor_dither.POWER_UP)
    assert monitor_dither.final_state(str(path)) == {"stop": 0.0, "xgate.qstop": 0.7}


def test_missing_or_garbled_power_up_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        monitor_dither.final_state(str(tmp_path / "absent.txt"))
    path = tmp_path / "short.txt"
    write_state(path, monitor_dither.POWER_UP / 2)
    with pytest.raises(monitor_dither.DitherError, match="ends"):
        monitor_dither.final_state(str(path))
    path = tmp_path / "garbled.txt"
    write_state(path, monitor_dither.POWER_UP)
    path.write_text(path.read_text().replace("7.000000e-01", "x", 1))
    with pytest.raises(ValueError, match="not a number"):
        monitor_dither.final_state(str(path))


def test_deck_takes_the_stop_path_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LINE)
    deck = monitor_dither.measurement_deck("header.spice", str(netlist), {"stop": 0.0, "xgate.qstop": 0.7}, 1e-12,
                                            "result.txt")
    assert "\n".join(STOP_LINES) in deck
    assert "xline stop stop_d vdd 0 coarse_stop_path" in deck
    assert ".ic v(stop)=0 v(xgate.qstop)=0.7\n" in deck
    assert "tran 1e-12" in deck
