import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gate

PS = 1e-12
VDD = 0.7
# rising clock edges every 250 ps from 100 ps, high for 100 ps of each period, so a falling edge read as a rising
# one moves every delay by 100 ps
PERIOD = 250 * PS
HIGH = 100 * PS
FIRST = 100 * PS
RAMP = 10 * PS


def wave(time, changes, initial=0):
    """Levels with a linear ramp of RAMP centred on each change time."""
    value = np.full(time.shape, initial * VDD)
    level = initial
    for moment, new in changes:
        ramp = np.clip((time - (moment - RAMP / 2)) / RAMP, 0.0, 1.0)
        value = value + (new - level) * VDD * ramp
        level = new
    return value


def clock_changes(count=10):
    changes = []
    for index in range(count):
        rise = FIRST + index * PERIOD
        changes += [(rise, 1), (rise + HIGH, 0)]
    return changes


def record(path, start=None, stop=None, release=160 * PS, end=2.4e-9):
    """A wrdata file of one sample: the clock, clear falling at release, and start and stop rising where given."""
    time = np.arange(0.0, end + 0.5 * PS, 0.5 * PS)
    columns = {
        "v(clk)": wave(time, clock_changes()),
        "v(arm)": wave(time, [], 1),
        "v(clear)": wave(time, [(release, 0)], 1),
        "v(start)": wave(time, [] if start is None else [(start, 1)]),
        "v(stop)": wave(time, [] if stop is None else [(stop, 1)]),
        "v(xgate.gck)": wave(time, [(moment + 30 * PS, level) for moment, level in clock_changes()]),
        "v(xgate.ready)": wave(time, []),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def sample_from(path, end=2.4e-9):
    data = gate.read_record(path, end)
    return gate.read_sample(gate.crossings(data, "clk", VDD), float(gate.crossings(data, "clear", VDD, "fall")[0]),
                            end, gate.crossings(data, "start", VDD), gate.crossings(data, "stop", VDD),
                            gate.crossings(data, "start", VDD, "fall"), gate.crossings(data, "stop", VDD, "fall"),
                            gate.crossings(data, "xgate.ready", VDD))


def edge(index):
    return FIRST + index * PERIOD


@pytest.fixture
def samples(tmp_path):
    # the release at 160 ps is taken at edge 1, so start follows edge 2 and stop edge 3, each 50 ps behind,
    # with stop 0.06 ps later than start; then one 1 ps short, one with no stop and one that starts off an edge
    made = {}
    for name, start, stop in (("right", edge(2) + 50 * PS, edge(3) + 50.06 * PS),
                              ("right2", edge(2) + 50.01 * PS, edge(3) + 50.07 * PS),
                              ("right3", edge(2) + 49.99 * PS, edge(3) + 50.05 * PS),
                              ("short", edge(2) + 50 * PS, edge(3) + 49.06 * PS),
                              ("no_stop", edge(2) + 50 * PS, None),
                              ("off_edge", 185 * PS, edge(2) + 50.06 * PS)):
        made[name] = sample_from(record(tmp_path / f"{name}.txt", start, stop))
    return made


def test_a_right_sample(samples):
    right = samples["right"]
    assert right["kind"] == "edges"
    assert right["start_edge"] == pytest.approx(edge(2), abs=1e-15)
    assert right["stop_edge"] == pytest.approx(edge(3), abs=1e-15)
    assert right["period"] == pytest.approx(PERIOD, abs=1e-15)
    assert right["start_delay"] == pytest.approx(50 * PS, abs=1e-15)
    assert right["latency"] == pytest.approx(edge(2) + 50 * PS - 160 * PS, abs=1e-15)
    assert right["interval"] == pytest.approx(250.06 * PS, abs=1e-15)


def test_verdicts_against_the_run_skew(samples):
    ordered = [samples[name] for name in ("right", "short", "right2", "no_stop", "right3", "off_edge")]
    skew = gate.classify(ordered)
    # the median of 0.06, 0.06, 0.06, 0.06 and -0.94 ps; the start ahead of its release is left out
    assert skew == pytest.approx(0.06 * PS, abs=1e-16)
    verdicts = {name: samples[name]["verdict"] for name in samples}
    assert verdicts == {"right": "clean", "right2": "clean", "right3": "clean", "short": "wrong", "no_stop": "missed",
                        "off_edge": "wrong"}
    assert samples["short"]["error"] == pytest.approx(-1.0 * PS, abs=1e-16)
    assert samples["short"]["reasons"] == ["wrong interval"]
    assert "start on an edge ahead of the release" in samples["off_edge"]["reasons"]
    assert "start off its edge" in samples["off_edge"]["reasons"]

    counts = gate.summary(ordered)
    assert (counts["samples"], counts["wrong"], counts["missed"]) == (6, 2, 1)


def test_a_release_in_the_high_phase_that_starts_at_once_is_wrong(tmp_path):
    # the unsynchronised gate: start 25 ps after a release in the high phase, stop on the next edge
    bad = sample_from(record(tmp_path / "bad.txt", 185 * PS, edge(1) + 50 * PS))
    good = [sample_from(record(tmp_path / f"good{index}.txt", edge(2) + 50 * PS, edge(3) + 50 * PS))
            for index in range(2)]
    gate.classify(good + [bad])
    assert bad["verdict"] == "wrong"
    assert bad["interval"] == pytest.approx(edge(1) + 50 * PS - 185 * PS, abs=1e-15)


def test_right_samples_stay_clean_among_more_wrong_ones(tmp_path):
    right = [sample_from(record(tmp_path / f"right{index}.txt", edge(2) + 50 * PS, edge(3) + 50.2 * PS))
             for index in range(2)]
    wrong = [sample_from(record(tmp_path / f"wrong{index}.txt", (170 + 10 * index) * PS, edge(2) + 50 * PS))
             for index in range(3)]
    assert gate.classify(wrong + right) == pytest.approx(0.2 * PS, abs=1e-16)
    assert [sample["verdict"] for sample in right + wrong] == ["clean"] * 2 + ["wrong"] * 3
    with pytest.raises(gate.GateError):
        gate.classify(wrong)


def test_a_flop_set_before_the_release_or_a_start_that_falls(tmp_path):
    early = sample_from(record(tmp_path / "early.txt", 120 * PS, edge(3) + 50 * PS))
    assert early["kind"] == "early"
    data = gate.read_record(record(tmp_path / "right.txt", edge(2) + 50 * PS, edge(3) + 50 * PS), 2.4e-9)
    dropped = gate.read_sample(gate.crossings(data, "clk", VDD), 160 * PS, 2.4e-9, gate.crossings(data, "start", VDD),
                               gate.crossings(data, "stop", VDD), [edge(4)], [], [])
    assert dropped["kind"] == "dropped"
    gate.classify([early, dropped, sample_from(str(tmp_path / "right.txt"))])
    assert early["verdict"] == dropped["verdict"] == "wrong"


def test_a_sample_with_no_edges_cannot_be_judged():
    with pytest.raises(gate.GateError):
        gate.classify([{"kind": "missed", "release": 0.0}])
    with pytest.raises(gate.GateError):
        gate.read_sample([100 * PS], 160 * PS, 1e-9, [], [])
    with pytest.raises(gate.GateError):
        gate.read_sample([edge(0), edge(1)], 2e-9, 1e-9, [], [])


def test_worst_keeps_the_sign_in_either_order():
    assert gate.worst([0.5, -0.8]) == -0.8
    assert gate.worst([-0.8, 0.5]) == -0.8
    assert gate.worst([0.8, -0.5]) == 0.8
    assert gate.worst([-0.5, 0.8]) == 0.8
    with pytest.raises(gate.GateError):
        gate.worst([])


def test_latency_bounds_in_either_order():
    def made(latency):
        return {"kind": "edges", "verdict": "clean", "latency": latency, "error": 0.0}

    for order in ((300 * PS, 550 * PS), (550 * PS, 300 * PS)):
        counts = gate.summary([made(value) for value in order])
        assert counts["latency_min_ps"] == pytest.approx(300)
        assert counts["latency_max_ps"] == pytest.approx(550)


def test_deciding_phase_where_the_latency_rises():
    phases = [index / 10 for index in range(10)]
    latencies = [500, 475, 450, 425, 400, 375, 600, 575, 550, 525]
    assert gate.deciding_phase(phases, [value * PS for value in latencies], PERIOD) == 0.5
    # the rise across the end of the cycle
    latencies = [450, 425, 400, 375, 350, 325, 300, 275, 250, 475]
    assert gate.deciding_phase(phases, [value * PS for value in latencies], PERIOD) == 0.8
    with pytest.raises(gate.GateError):
        gate.deciding_phase(phases, [500 * PS] * 10, PERIOD)
    with pytest.raises(gate.GateError):
        gate.deciding_phase(phases[::-1], [500 * PS] * 10, PERIOD)


def test_setup_window_between_the_closest_taken_and_missed_releases():
    edges = np.arange(0, 10) * PERIOD

    def made(release, taken_index):
        # start on the edge after the one that takes the release
        return {"kind": "edges", "verdict": "clean", "release": release, "start": edges[taken_index + 1] + 50 * PS,
                "gck": edges}

    taken_close = made(edges[3] - 40 * PS, 3)
    missed_close = made(edges[3] - 20 * PS, 4)
    far = made(edges[3] - 120 * PS, 3)
    for order in ([taken_close, missed_close, far], [far, missed_close, taken_close]):
        low, high = gate.setup_window(order)
        assert low == pytest.approx(20 * PS)
        assert high == pytest.approx(40 * PS)
    wrong = dict(made(edges[3] - 10 * PS, 3), verdict="wrong")
    assert gate.setup_window([taken_close, missed_close, wrong]) == pytest.approx((20 * PS, 40 * PS))
    with pytest.raises(gate.GateError):
        # taken 20 ps ahead but missed 40 ps ahead
        gate.setup_window([made(edges[3] - 20 * PS, 3), made(edges[3] - 40 * PS, 4)])
    with pytest.raises(gate.GateError):
        gate.setup_window([wrong])


def test_following_delay():
    causes = np.arange(0, 5) * PERIOD
    assert gate.following_delay(causes, causes + 28 * PS, PERIOD / 2) == pytest.approx(28 * PS)
    with pytest.raises(gate.GateError):
        gate.following_delay(causes, causes - 28 * PS, 10 * PS)


def test_loop_margin_sign_and_wrap():
    mon = 1000 * PS + 120 * PS + np.arange(-2, 12) * PERIOD
    # the first monitor edge 120 ps after fb decides 116 ps after it; the release 2018 ps after fb
    margin = gate.loop_margin(1000 * PS, mon, PERIOD, 2000 * PS, 18 * PS, -4 * PS)
    assert margin == pytest.approx((116 - 18) * PS)
    mon = 1000 * PS + 10 * PS + np.arange(-2, 12) * PERIOD
    margin = gate.loop_margin(1000 * PS, mon, PERIOD, 2000 * PS, 18 * PS, -4 * PS)
    assert margin == pytest.approx(-12 * PS)
    with pytest.raises(gate.GateError):
        gate.loop_margin(1000 * PS, [900 * PS], PERIOD, 2000 * PS, 18 * PS, 0.0)


TIMING = """reference_ps = 4000
initial armed arm 0
initial armed clear 1
change armed ref 1 0
change armed arm 1 0
change armed ref 0 2000
change armed clear 0 2000
change armed ref 1 4000
change armed clear 1 4000
change armed ref 0 6000
change armed clear 0 6000
change armed ref 1 8000
change armed clear 1 8000
change armed ref 0 10000
change armed clear 0 10000
change armed ref 1 12000
change armed clear 1 12000
end armed 13000
initial rearm arm 0
initial rearm clear 1
change rearm arm 1 0
change rearm clear 0 2000
change rearm arm 0 4000
change rearm clear 1 6000
change rearm arm 1 8000
change rearm clear 0 10000
change rearm arm 0 12000
change rearm clear 1 14000
change rearm arm 1 16000
change rearm clear 0 18000
change rearm arm 0 20000
end rearm 21000
"""


def test_timing_from_the_printout():
    reference, sequences = gate.read_timing(TIMING)
    assert reference == pytest.approx(4e-9)
    armed = gate.armed_timing(sequences["armed"])
    assert armed["hold"] == pytest.approx(2e-9)
    assert armed["after_reference"] == pytest.approx(2e-9)
    rearm = gate.rearm_timing(sequences["rearm"])
    assert rearm["arm_to_release"] == pytest.approx(2e-9)
    assert rearm["hold"] == pytest.approx(2e-9)


def test_timing_garbled_or_missing():
    for text in (TIMING + "gate_timing_tb.sv:67: $finish called at 93000 (1ps)\n",
                 TIMING.replace("change armed clear 0 6000", "change armed clear x 6000"),
                 TIMING.replace("reference_ps = 4000\n", ""),
                 "\n".join(line for line in TIMING.splitlines() if "rearm" not in line),
                 TIMING.replace("end armed 13000", "end armed 7000")):
        with pytest.raises(gate.GateError):
            gate.read_timing(text)


def test_timing_that_breaks_the_state_machine_order():
    _, sequences = gate.read_timing(TIMING.replace("change rearm clear 1 6000", "change rearm clear 1 9000"))
    # clear low when arm rises at 8 ns
    with pytest.raises(gate.GateError):
        gate.rearm_timing(sequences["rearm"])
    _, sequences = gate.read_timing(TIMING.replace("change armed clear 1 8000", "change armed clear 1 7000"))
    with pytest.raises(gate.GateError):
        gate.armed_timing(sequences["armed"])


def test_timing_from_the_rtl(tmp_path):
    timing = gate.logic_timing(str(tmp_path))
    assert timing["reference"] == pytest.approx(4e-9)
    assert timing["armed"]["hold"] == pytest.approx(2e-9)
    assert timing["armed"]["after_reference"] == pytest.approx(2e-9)
    assert timing["rearm"]["arm_to_release"] == pytest.approx(2e-9)


def test_missing_garbled_or_short_record(tmp_path):
    with pytest.raises(ValueError):
        gate.read_record(str(tmp_path / "absent.txt"), 1e-9)
    path = record(tmp_path / "good.txt", edge(2) + 50 * PS, edge(3) + 50 * PS)
    lines = open(path).read().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:]) + "\n")
    with pytest.raises(ValueError):
        gate.read_record(str(garbled), 1e-9)
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:100] + [lines[100].rsplit(" ", 1)[0]] + lines[101:]) + "\n")
    with pytest.raises(ValueError):
        gate.read_record(str(cut), 1e-9)
    with pytest.raises(gate.GateError):
        gate.read_record(path, 3e-9)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("\n".join(" ".join(line.split()[:5]) for line in lines) + "\n")
    with pytest.raises(gate.GateError):
        gate.read_record(str(narrow), 1e-9)


def test_sources():
    text = gate.pwl(0, [(0.0, 1), (100 * PS, 0)], VDD)
    assert text == "pwl(0.000000e+00 0 1.000000e-11 0.7 1.000000e-10 0.7 1.100000e-10 0)"
    with pytest.raises(gate.GateError):
        gate.pwl(0, [(100 * PS, 1), (105 * PS, 0)], VDD)
    changes = gate.clock_changes(PERIOD, 600 * PS, 0.0)
    assert [level for _, level in changes] == [1, 0, 1, 0, 1]
    assert [moment for moment, _ in changes] == pytest.approx([0.0, 125 * PS, 250 * PS, 375 * PS, 500 * PS])
