import os
import re
import subprocess
import sys
from fractions import Fraction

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


def test_burst_spans_each_pair(monkeypatch):
    assert monitor.burst([2, 18]) == {2, 3, 18, 19}
    monkeypatch.setattr(monitor, "BURST_BEFORE", 1)
    monkeypatch.setattr(monitor, "BURST_AFTER", 2)
    assert monitor.burst([2, 18]) == set(range(1, 6)) | set(range(17, 22))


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


def test_ready_time_leads_the_earliest_burst():
    edges, picked = monitor.ext_clock(40, 0.7)
    cycles = [1, 2, 3, 30, 31]
    ready = monitor.ready_time(edges, picked, cycles)
    first = [edges[picked[cycle] - monitor.BURST_BEFORE] - cycle * monitor.REFERENCE for cycle in cycles]
    assert ready == pytest.approx(min(first) - monitor.READY_MARGIN, abs=1e-16)

    # the ready state lies after the clear has ended and before every burst edge of a later cycle
    assert monitor.CLEAR_END + monitor.EDGE < ready < min(first)


def test_ready_time_refuses_a_burst_before_the_clear(monkeypatch):
    monkeypatch.setattr(monitor, "BURST_BEFORE", 3)
    edges, picked = monitor.ext_clock(4, 0.0)
    with pytest.raises(RuntimeError, match="before the clear"):
        monitor.ready_time(edges, picked, [1, 2, 3])
    with pytest.raises(RuntimeError):
        monitor.ready_time(edges, picked, [])


def ramp(time, moment, rising=True):
    value = np.clip((time - moment) / 10e-12 + 0.5, 0.0, 1.0) * VDD
    return value if rising else VDD - value


def sample_records(start_d, stop_d, hits, late=None):
    time = np.linspace(0.0, 1e-9, 2001)
    sample = {"time": time, "v(xmonitor.start_d)": ramp(time, start_d), "v(xmonitor.stop_d)": ramp(time, stop_d)}
    for cell, bit in enumerate(hits):
        sample[f"v(xmonitor.h{cell})"] = np.full_like(time, VDD * bit)
    for net in monitor.SETTLING[monitor.WIDTH:]:
        sample[f"v({net})"] = ramp(time, 0.6e-9 if net != late else 0.99e-9)
    retime_time = np.linspace(0.0, 0.15e-9, 301)
    retimed = {"time": retime_time}
    for cell, bit in enumerate(hits):
        retimed[f"v(q{cell})"] = np.full_like(retime_time, VDD * bit)
    return sample, retimed


def test_sample_reading_gives_the_interval_and_the_bits():
    hits = [1] * 6 + [0] * 10
    sample, retimed = sample_records(0.30e-9, 0.3123e-9, hits)
    bits, delta = monitor.sample_reading("cycle", sample, retimed, 0.1e-9, VDD, sample)
    assert bits == hits
    assert delta == pytest.approx(12.3e-12, abs=0.05e-12)

    # stop ahead of start reads a negative interval
    sample, retimed = sample_records(0.3123e-9, 0.30e-9, hits)
    _, delta = monitor.sample_reading("cycle", sample, retimed, 0.1e-9, VDD, sample)
    assert delta == pytest.approx(-12.3e-12, abs=0.05e-12)


def test_sample_reading_refuses_a_net_still_moving():
    sample, retimed = sample_records(0.30e-9, 0.31e-9, [1] * 6 + [0] * 10, late="xmonitor.xcoarse.tap64")
    with pytest.raises(RuntimeError, match="tap64 not at rest"):
        monitor.sample_reading("cycle", sample, retimed, 0.1e-9, VDD, sample)

    # without the skip the retimed q alone counts
    bits, _ = monitor.sample_reading("cycle", sample, retimed, 0.1e-9, VDD)
    assert sum(bits) == 6


def test_unsettled_finds_a_hanging_sense_flop():
    sample, _ = sample_records(0.30e-9, 0.31e-9, [1] * 6 + [0] * 10)
    assert monitor.unsettled(sample, VDD, monitor.SETTLING) == []

    # a flop resting between the rails is settled, one drifting there is not
    sample["v(xmonitor.xvernier.xcell6.xsense.outb)"][-400:] = 0.25
    assert monitor.unsettled(sample, VDD, monitor.SETTLING) == []
    sample["v(xmonitor.xvernier.xcell10.xsense.outa)"][-400:] = np.linspace(0.57, 0.55, 400)
    assert monitor.unsettled(sample, VDD, monitor.SETTLING) == ["xmonitor.xvernier.xcell10.xsense.outa"]


def test_with_bits_copies_a_cell_holding_the_other_bit(tmp_path):
    held = [1] * 5 + [0] * 11
    lines = ["* state"]
    for cell, bit in enumerate(held):
        for number, node in enumerate(monitor.bit_nets(cell)):
            lines.append(f".ic v({node}) = {(0.7 if bit else 0.0) + 0.001 * number + 0.0001 * cell:.6g}")
    lines.append(".ic v(xmonitor.start_d) = 0.1")
    (tmp_path / "ready.ic").write_text("\n".join(lines) + "\n")

    wanted = [1] * 7 + [0] * 9
    name = monitor.with_bits(str(tmp_path), "ready.ic", wanted, "patched", VDD)
    patched = monitor.read_state(str(tmp_path / name))
    assert [int(patched[f"xmonitor.h{cell}"] > VDD / 2) for cell in range(16)] == wanted

    # cells 5 and 6 take every node of cell 4, the nearest cell that holds a 1, and the rest stays
    original = monitor.read_state(str(tmp_path / "ready.ic"))
    for cell in (5, 6):
        for node, donor in zip(monitor.bit_nets(cell), monitor.bit_nets(4)):
            assert patched[node] == pytest.approx(original[donor])
    assert all(patched[node] == original[node] for cell in (0, 4, 7, 15) for node in monitor.bit_nets(cell))
    assert patched["xmonitor.start_d"] == 0.1


def test_with_bits_without_a_donor_sets_the_rails(tmp_path):
    lines = [f".ic v({node}) = 0" for cell in range(16) for node in monitor.bit_nets(cell)]
    (tmp_path / "zeros.ic").write_text("\n".join(lines) + "\n")
    name = monitor.with_bits(str(tmp_path), "zeros.ic", [1] + [0] * 15, "patched", VDD)
    patched = monitor.read_state(str(tmp_path / name))
    assert patched["xmonitor.h0"] == VDD and patched["q0"] == VDD
    assert patched["xmonitor.xvernier.xcell0.xsense.qb"] == 0.0 and patched["load0"] == 0.0


def test_read_state_refuses_an_empty_file(tmp_path):
    (tmp_path / "empty.ic").write_text("* nothing\n")
    with pytest.raises(RuntimeError, match="no node voltages"):
        monitor.read_state(str(tmp_path / "empty.ic"))


def test_sample_reading_refuses_q_unlike_the_hits():
    sample, retimed = sample_records(0.30e-9, 0.31e-9, [1] * 6 + [0] * 10)
    retimed["v(q6)"][:] = VDD
    with pytest.raises(RuntimeError, match="differs"):
        monitor.sample_reading("cycle", sample, retimed, 0.1e-9, VDD, sample)
    del sample["v(xmonitor.h3)"]
    with pytest.raises(KeyError):
        monitor.sample_reading("cycle", sample, retimed, 0.1e-9, VDD, sample)


def test_pair_span_covers_the_longer_path():
    unit = 8e-12
    assert monitor.pair_span(10, monitor.PERIOD, unit) == pytest.approx(
        monitor.PAIR_LEAD + monitor.PERIOD + monitor.VERNIER_UNITS * unit)
    assert monitor.pair_span(63, monitor.PERIOD, unit) == pytest.approx(
        monitor.PAIR_LEAD + 1.2 * 63 * unit + monitor.VERNIER_UNITS * unit)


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


def test_sample_span_has_a_floor():
    assert monitor.sample_span(8.17e-12) == pytest.approx(80 * 8.17e-12)
    assert monitor.sample_span(6.92e-12) == pytest.approx(0.62e-9)
    assert monitor.sample_span(10.6e-12) == pytest.approx(848e-12)


def test_needs_higher_until_the_two_highest_read_no_hit():
    def pairs(counts, top=33):
        return [{"code": top - len(counts) + 1 + index, "bits": [1] * count + [0] * (16 - count)}
                for index, count in enumerate(counts)]

    assert not monitor.needs_higher(pairs([16, 14, 11, 8, 5, 2, 0, 0]))
    assert monitor.needs_higher(pairs([16, 14, 11, 8, 5, 2, 1, 0]))
    assert monitor.needs_higher(pairs([16, 14, 11, 8, 5, 2, 0, 1]))

    # never past the top code
    assert not monitor.needs_higher(pairs([9, 6, 3], top=monitor.TOP_CODE - 1))


@pytest.mark.parametrize("text, rate", [("9/28", Fraction(9, 28)), ("5/11", Fraction(5, 11)), ("8/7", Fraction(8, 7)),
                                        ("0.25", Fraction(1, 4))])
def test_modulation_rate_reads_a_fraction(text, rate):
    assert monitor.modulation_rate(text) == rate


@pytest.mark.parametrize("text", ["", "five", "5/0", "0", "-1/3", "1/65", "0.3061", None])
def test_modulation_rate_refuses_a_garbled_rate(text):
    with pytest.raises(ValueError):
        monitor.modulation_rate(text)


@pytest.mark.parametrize("rate, length, gap", [(Fraction(9, 28), 14, 28), (Fraction(5, 11), 11, 22),
                                               (Fraction(4, 13), 13, 26), (Fraction(8, 7), 14, 21)])
def test_second_block_sees_the_periods_of_the_first(rate, length, gap, monkeypatch):
    monkeypatch.setattr(monitor, "MODULATION_RATIO", rate)
    assert monitor.block_length(rate) == length and monitor.block_gap(rate) == gap
    climb = [27, 28, 29, 30, 31]
    schedule = monitor.sample_schedule(climb, [30, 29], rate)
    assert [entry[:2] for entry in schedule[:5]] == list(enumerate(climb))
    read = [(cycle, code) for cycle, code, kept in schedule if kept]
    assert read[:length] == [(5 + index, 30) for index in range(length)]
    assert read[length:] == [(5 + gap + index, 29) for index in range(length)]

    # the cycle before the second block takes the code change and is not read
    assert schedule[5 + length] == (4 + gap, 29, False)

    edges, picked = monitor.ext_clock(monitor.horizon(rate), 0.3)
    assert len(picked) > read[-1][0]
    periods = {code: np.array([edges[picked[cycle] + 1] - edges[picked[cycle]] for cycle, taken in read
                               if taken == code]) for code in (30, 29)}
    assert np.allclose(periods[30], periods[29], atol=1e-16)
    assert np.ptp(periods[30]) > 19e-12


def test_schedule_needs_two_codes():
    with pytest.raises(ValueError):
        monitor.sample_schedule([30, 31], [30], Fraction(9, 28))


def test_hang_pieces_stop_short_of_the_retime_lead(monkeypatch):
    # a flop that never settles runs on to the retime lead, and a piece that ends a rounding error early
    # must not start another of no length
    windows = []

    def piece(env, folder, name, timeline, window, fine=True, state=None, prior=None, extra=()):
        windows.append(window)
        return {"time": np.array([window[0], window[1] - 3.7e-18]), "state": f"{name}.ic"}

    monkeypatch.setattr(monitor, "run_piece", piece)
    monkeypatch.setattr(monitor, "unsettled", lambda result, vdd, nets: ["xmonitor.h6"])
    edges, picked = monitor.ext_clock(8, 0.0)
    ready = monitor.ready_time(edges, picked, [3])
    runs = monitor.sample_cycle(ENV, ".", 3, (30, 30), edges, picked, ready, "ready.ic", 0.62e-9)
    last = monitor.REFERENCE + monitor.RETIME - monitor.RETIME_LEAD
    assert windows[-1][1] == pytest.approx(last, abs=1e-18)
    assert all(end - begin > monitor.STEP for begin, end in windows)
    assert len(runs) == len(windows) > 2


def test_line_deck_follows_wire(monkeypatch):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", "."), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)
    doubled = "\n".join(monitor.line_deck(monitor.environment(2.0), "line", [(0.0, 31)], [(1e-10, 1)], [(3.5e-10, 1)]))
    assert "vernier wire=2" in doubled
    assert "Cw_start_d start_d vss {0.15f*cap_scale*2}" in doubled
    single = "\n".join(monitor.line_deck(monitor.environment(), "line", [(0.0, 31)], [(1e-10, 1)], [(3.5e-10, 1)]))
    assert "vernier wire=1" in single
    with pytest.raises(ValueError):
        monitor.environment(0.0)
