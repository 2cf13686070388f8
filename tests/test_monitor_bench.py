import os
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import monitor

VDD = 0.7
ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".", "SIGNOFF_VDD": "0.7"}


def corners(source):
    values = [float(word) for word in re.fullmatch(r"PWL\((.*)\)", source).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def rises(source):
    times, levels = corners(source)
    return times[1:][(levels[1:] > VDD / 2) & (levels[:-1] < VDD / 2)] - monitor.EDGE


def test_burst_spans_each_pair():
    kept = monitor.burst([2, 18])
    assert kept == set(range(0, 6)) | set(range(16, 22))


def test_ext_source_keeps_only_burst_edges():
    edges = 0.3e-9 + monitor.PERIOD * np.arange(40)
    kept = monitor.burst([2, 18, 34])
    source = monitor.ext_source(edges, VDD, kept)
    assert np.allclose(rises(source), edges[sorted(index for index in kept if index < 39)], atol=1e-13)

    # low between bursts
    times, levels = corners(source)
    assert np.interp((edges[6] + edges[15]) / 2, times, levels) == 0.0


def test_ext_source_without_burst_keeps_every_edge():
    edges = 0.3e-9 + monitor.PERIOD * np.arange(20)
    assert np.allclose(rises(monitor.ext_source(edges, VDD)), edges[:-1], atol=1e-13)


def test_decks_keep_their_own_steps():
    edges, picked = monitor.ext_clock(2, 0.0)
    lines, vectors = monitor.monitor_deck(ENV, [30, 29], edges, 0.0, None, None, monitor.QUIET_OPTIONS, "last.ic")
    assert f".option klu {monitor.QUIET_OPTIONS}" in lines
    assert ".include last.ic" in lines
    quiet = monitor.deck_tail(8e-9, vectors, "quiet.txt", monitor.QUIET_MAX_STEP, "", "quiet.ic")
    assert "tran 1.2500e-12 8.000000e-09 0 5.0000e-12" in quiet
    assert "wrnodev quiet.ic" in quiet and "listing e" not in quiet
    line = monitor.deck_tail(8e-9, vectors, "line.txt")
    assert "tran 1.2500e-12 8.000000e-09 0 2.5000e-12 uic" in line
    assert ".option klu abstol=1e-10" in monitor.deck_head("line", ENV)


def test_window_shifts_a_source_to_its_piece():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.01e-9, 0.7), (3e-9, 0.7), (3.01e-9, 0.0), (5e-9, 0.0), (5.01e-9, 0.7)]
    times, levels = corners(monitor.pwl(points, (2e-9, 4e-9)))
    assert np.allclose(times, [0.0, 1e-9, 1.01e-9, 3e-9], atol=1e-18)
    assert np.allclose(levels, [0.7, 0.7, 0.0, 0.0])

    # a piece that starts inside an edge takes the level there
    times, levels = corners(monitor.pwl(points, (1.005e-9, 2e-9)))
    assert levels[0] == pytest.approx(0.35) and times[1] == pytest.approx(0.005e-9)


def test_pieces_keep_every_source_edge_fine():
    edges, picked = monitor.ext_clock(4, 0.7)
    found = monitor.pieces(edges, picked, 1, 4)
    assert [fine for _, _, fine in found] == [True, False, True, False] * 3 + [True]
    assert found[0][0] == 0.0 and found[-1][1] == pytest.approx(3 * monitor.REFERENCE)
    assert all(found[index][1] == found[index + 1][0] for index in range(len(found) - 1))

    # clear, code, arm and retime edges of every cycle, and every ext edge of the burst
    local = edges - monitor.REFERENCE
    moments = []
    for number in range(3):
        start = number * monitor.REFERENCE
        moments += [start + moment for moment in (monitor.CODE_CHANGE, monitor.CLEAR_END, monitor.ARM_START,
                                                  monitor.ARM_END, monitor.RETIME, monitor.REFERENCE - 2 * monitor.EDGE)]
        moments.append(start)
        for index in range(picked[1 + number] - monitor.BURST_BEFORE, picked[1 + number] + 2 + monitor.BURST_AFTER):
            moments += [local[index], (local[index] + local[index + 1]) / 2]
    for moment in moments:
        inside = [(begin, end) for begin, end, fine in found if begin <= moment <= end + monitor.EDGE]
        assert inside and all(fine for begin, end, fine in found if begin <= moment <= end + monitor.EDGE)
        begin, end = inside[0]
        assert moment - begin > monitor.QUIET_MARGIN - 1e-15 or begin == 0.0
        assert end - moment - monitor.EDGE > monitor.QUIET_MARGIN - 1e-15 or end == found[-1][1]

    index = picked[1] + 1 + monitor.BURST_AFTER
    assert found[0][1] == pytest.approx((local[index] + local[index + 1]) / 2 + monitor.EDGE + monitor.FINE_TAIL)


def test_pieces_refuse_a_burst_past_the_retime_edge(monkeypatch):
    monkeypatch.setattr(monitor, "BURST_AFTER", 6)
    edges, picked = monitor.ext_clock(2, 0.0)
    with pytest.raises(RuntimeError, match="retime"):
        monitor.pieces(edges, picked, 0, 2)


def test_pieces_refuse_a_burst_that_starts_before_its_fine_piece(monkeypatch):
    monkeypatch.setattr(monitor, "BURST_BEFORE", 5)
    edges, picked = monitor.ext_clock(3, 0.0)
    with pytest.raises(RuntimeError, match="before its fine piece"):
        monitor.pieces(edges, picked, 1, 3)


def test_analysis_seconds_takes_the_last_total():
    text = "Total analysis time (seconds) = 3.5\nmore\nTotal analysis time (seconds) = 412.25\n"
    assert monitor.analysis_seconds(text) == pytest.approx(412.25)


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = ", "Total analysis time = 12\n"])
def test_analysis_seconds_missing_or_garbled_fails(text):
    with pytest.raises(RuntimeError):
        monitor.analysis_seconds(text)


def test_children_cpu_counts_a_finished_simulation_process():
    before = monitor.children_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(20_000_000))"], check=True)
    spent = monitor.children_cpu() - before
    assert 0.05 < spent < 30


def test_join_drops_the_repeated_point():
    first = {"time": np.array([0.0, 1e-9, 2e-9]), "v(q0)": np.array([0.0, 0.1, 0.2])}
    second = {"time": np.array([2e-9, 3e-9]), "v(q0)": np.array([0.2, 0.7])}
    joined = monitor.join([first, second])
    assert np.array_equal(joined["time"], [0.0, 1e-9, 2e-9, 3e-9])
    assert np.array_equal(joined["v(q0)"], [0.0, 0.1, 0.2, 0.7])


@pytest.mark.parametrize("second", [
    {"time": np.array([2.5e-9, 3e-9]), "v(q0)": np.array([0.2, 0.7])},
    {"time": np.array([2e-9, 3e-9]), "v(q1)": np.array([0.2, 0.7])},
])
def test_join_refuses_a_gap_or_other_vectors(second):
    first = {"time": np.array([0.0, 1e-9, 2e-9]), "v(q0)": np.array([0.0, 0.1, 0.2])}
    with pytest.raises(RuntimeError):
        monitor.join([first, second])
    with pytest.raises(RuntimeError):
        monitor.join([])
