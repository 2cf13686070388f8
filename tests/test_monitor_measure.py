import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import monitor_measure as measure

VDD = 0.7

LINE = """
.subckt unit a y vdd vss
Nn1 m a vss vss nmos_lvt nfin=1 l=21n
Np1 m a vdd vdd pmos_lvt nfin=1 l=21n
Nn2 y m vss vss nmos_lvt nfin=1 l=21n
Np2 y m vdd vdd pmos_lvt nfin=1 l=21n
.ends unit
.subckt coarse_tmux a b s sb yb vdd vss
Npa1 pa a vdd vdd pmos_lvt nfin=2 l=21n
Npa2 yb s pa vdd pmos_lvt nfin=2 l=21n
Nna2 yb sb na vss nmos_lvt nfin=2 l=21n
Nna1 na a vss vss nmos_lvt nfin=2 l=21n
Npb1 pb b vdd vdd pmos_lvt nfin=2 l=21n
Npb2 yb sb pb vdd pmos_lvt nfin=2 l=21n
Nnb2 yb s nb vss nmos_lvt nfin=2 l=21n
Nnb1 nb b vss vss nmos_lvt nfin=2 l=21n
.ends coarse_tmux
.subckt coarse_octet a y n0 n1 vdd vss
Xunit1 a t1 vdd vss unit
Xunit2 t1 y vdd vss unit
Nnn0 n0 a vss vss nmos_lvt nfin=1 l=21n
Npn0 n0 a vdd vdd pmos_lvt nfin=1 l=21n
Nnn1 n1 t1 vss vss nmos_lvt nfin=1 l=21n
Npn1 n1 t1 vdd vdd pmos_lvt nfin=1 l=21n
.ends coarse_octet
.subckt coarse_line start stop c0 start_d stop_d vdd vss
Nnc0 c0b c0 vss vss nmos_lvt nfin=1 l=21n
Npc0 c0b c0 vdd vdd pmos_lvt nfin=1 l=21n
Xstart start tap0 vdd vss unit
Xoctet0 tap0 tap2 n0 n1 vdd vss coarse_octet
Xfirst n0 far1 vdd vss unit
Xsecond far1 g0 vdd vss unit
Xmux n0 g0 c0 c0b p ; a comment
+ vdd vss coarse_tmux
Npo start_d p vdd vdd pmos_lvt nfin=3 l=21n
Nno start_d p vss vss nmos_lvt nfin=3 l=21n
Xstop stop s2 vdd vss unit
Xs2 s2 s1 vdd vss unit
Xs1 s1 s vdd vss unit
Nspo stop_d s vdd vdd pmos_lvt nfin=3 l=21n
Nsno stop_d s vss vss nmos_lvt nfin=3 l=21n
Cw_p p vss {0.15f*cap_scale}
Cw_far far1 vss {0.15f*cap_scale}
.ends coarse_line
"""


def ramp(time, moment, rising=True, width=10e-12):
    value = np.clip((time - moment) / width + 0.5, 0, 1) * VDD
    return value if rising else VDD - value


def result(time, **nets):
    found = {"time": time, "vdd": VDD}
    found |= {f"v({net})": value for net, value in nets.items()}
    return found


# netlist reading

def test_subckts_join_continuations_and_drop_comments():
    netlist = measure.parse_subckts(LINE)
    line = netlist["coarse_line"]
    assert line["ports"] == ["start", "stop", "c0", "start_d", "stop_d", "vdd", "vss"]
    assert any(text.startswith("Xmux n0 g0 c0 c0b p") and text.endswith("coarse_tmux") for text in line["body"])
    assert measure.element("Xmux n0 g0 c0 c0b p vdd vss coarse_tmux wire={wire}") == (
        "xmux", ["n0", "g0", "c0", "c0b", "p", "vdd", "vss"], "coarse_tmux")


def test_output_stage_follows_the_cone():
    netlist = measure.parse_subckts(LINE)
    text, ports, boundary = measure.output_stage(netlist, depth=2)
    # start side: inverter, then the multiplexer whose inputs end the cone; its code complement comes along
    assert boundary == {"start_d": ["g0", "n0"], "stop_d": ["s1"]}
    assert "Xmux" in text and "Nnc0" in text and "Xstart" not in text and "Xfirst" not in text
    assert "Cw_p p vss" in text and "Cw_far" not in text
    assert ports[:4] == ["c0", "start_d", "stop_d", "vdd"]


def test_output_stage_depth_one_ends_at_the_inverters():
    netlist = measure.parse_subckts(LINE)
    text, ports, boundary = measure.output_stage(netlist, depth=1)
    assert boundary == {"start_d": ["p"], "stop_d": ["s"]}
    assert "Xmux" not in text


def test_missing_subckt_fails():
    with pytest.raises(measure.Failure):
        measure.output_stage(measure.parse_subckts(LINE.replace("coarse_line", "other_line")))
    with pytest.raises(measure.Failure):
        measure.parse_subckts(".subckt open a b\nR1 a b 1k\n")
    with pytest.raises(measure.Failure):
        measure.read_netlist("/nonexistent/cells.spice")


def test_tap_nodes_name_the_line_node_ahead_of_each_inverter(monkeypatch):
    monkeypatch.setattr(measure, "CODES", 2)
    netlist = measure.parse_subckts(LINE)
    assert measure.tap_nodes(netlist) == ["xcoarse.tap0", "xcoarse.xoctet0.t1"]


# waveforms

def test_edge_reads_the_crossing_and_its_direction():
    time = np.linspace(0, 100e-12, 1001)
    data = result(time, up=ramp(time, 40e-12), down=ramp(time, 60e-12, rising=False))
    assert measure.edge(data, "up", 0, 1) == pytest.approx(40e-12, abs=1e-15)
    assert measure.edge(data, "down", 0, 1, "fall") == pytest.approx(60e-12, abs=1e-15)
    with pytest.raises(measure.Failure):
        measure.edge(data, "down", 0, 1, "rise")
    with pytest.raises(measure.Failure):
        measure.edge(data, "up", 50e-12, 1)


def test_level_refuses_a_net_between_the_rails():
    time = np.linspace(0, 100e-12, 101)
    data = result(time, middle=np.full(101, 0.35), high=np.full(101, 0.69))
    assert measure.level(data, "high") == 1
    with pytest.raises(measure.Failure):
        measure.level(data, "middle")


def test_moving_sees_drift_and_late_crossings():
    time = np.linspace(0, 200e-12, 2001)
    data = result(time, still=np.full(2001, 0.3), slow=0.3 + 0.5e-3 * time / 30e-12,
                  late=ramp(time, 190e-12), early=ramp(time, 50e-12))
    assert measure.moving(data, ["still", "slow", "late", "early"]) == ["late"]
    assert measure.moving(data, ["still", "slow", "late", "early"], tolerance=measure.HANG_VOLTAGE) == ["slow", "late"]
    with pytest.raises(measure.Failure):
        measure.moving(result(time[:10], still=np.zeros(10)), ["still"])


def test_a_leaking_flop_near_its_rails_has_decided():
    time = np.linspace(0, 500e-12, 501)
    vdd = 0.735
    # a decided output leaking up by 20 mV a nanosecond, with the other nets at the rails
    leaking = result(time, low=0.028 + 20e6 * time, high=np.full(501, vdd), hit=np.zeros(501))
    leaking["vdd"] = vdd
    assert measure.moving(leaking, ["low", "high", "hit"], tolerance=measure.HANG_VOLTAGE) == ["low"]
    assert measure.undecided(leaking, ["low", "high", "hit"]) == []
    # a stalled output near 0.3 V still moves and has not decided
    stalled = result(time, low=0.28 + 40e6 * time, high=0.69 - 40e6 * time, hit=np.zeros(501))
    stalled["vdd"] = vdd
    assert measure.undecided(stalled, ["low", "high", "hit"]) == ["low", "high"]
    # a net that crosses half the supply late has not decided, even if it ends near a rail
    late = result(time, low=ramp(time, 480e-12) * vdd / 0.7, high=np.full(501, vdd), hit=np.zeros(501))
    late["vdd"] = vdd
    assert measure.undecided(late, ["low", "high", "hit"]) == ["low"]
    # a still flop is decided wherever its nodes lie
    still = result(time, low=np.full(501, 0.3), high=np.full(501, 0.4), hit=np.zeros(501))
    still["vdd"] = vdd
    assert measure.undecided(still, ["low", "high", "hit"]) == []


# step extrapolation

def test_extrapolation_removes_a_square_step_error():
    true, error = 250e-12, 0.05e-12 / 1e-24
    at = {step: true + error * step ** 2 for step in (1.25e-12, 0.625e-12)}
    assert measure.extrapolate(at[1.25e-12], at[0.625e-12]) == pytest.approx(true, abs=1e-18)
    # a late coarse run pulls the figure the other way from a late fine run
    assert measure.extrapolate(true + 1e-12, true) < true < measure.extrapolate(true - 1e-12, true)


def test_combine_extrapolates_every_shared_figure():
    coarse = {"code": 5, "tap0": 10e-12, "skew": 0.3e-12}
    fine = {"code": 5, "tap0": 9e-12, "skew": 0.2e-12, "stop_path": 1e-12}
    combined = measure.combine(coarse, fine)
    assert combined["code"] == 5 and "stop_path" not in combined
    assert combined["tap0"] == pytest.approx(9e-12 - 1e-12 / 3)


def make_reading(start, stop, start_d, stop_d, taps, clock=0.0, length=1e-9):
    time = np.linspace(0, length, 20001)
    edges = [clock + index * measure.PERIOD for index in range(4)]
    ext = sum(ramp(time, edge) - ramp(time, edge + measure.PERIOD / 2) for edge in edges)
    nets = {"ext": ext, "start": ramp(time, start), "stop": ramp(time, stop), "start_d": ramp(time, start_d),
            "stop_d": ramp(time, stop_d)}
    nets |= {f"tap{index}": ramp(time, moment) for index, moment in enumerate(taps)}
    return result(time, **nets)


def test_line_reading_known_answer():
    taps = [60e-12, 68e-12, 76e-12]
    data = make_reading(start=52e-12, stop=302.3e-12, start_d=133e-12, stop_d=367e-12, taps=taps, clock=30e-12)
    reading = measure.line_reading(data, 2, [f"tap{index}" for index in range(3)])
    assert reading["period"] == pytest.approx(250e-12, abs=1e-15)
    assert reading["skew"] == pytest.approx(0.3e-12, abs=1e-15)
    assert reading["start_path"] == pytest.approx(81e-12, abs=1e-15)
    assert reading["stop_path"] == pytest.approx(64.7e-12, abs=1e-15)
    assert reading["tap1"] == pytest.approx(16e-12, abs=1e-15)
    assert reading["tree"] == pytest.approx(57e-12, abs=1e-15)


def test_line_reading_refuses_a_stop_from_the_wrong_edge():
    # start and stop on the same clock edge
    data = make_reading(start=52e-12, stop=60e-12, start_d=133e-12, stop_d=125e-12, taps=[60e-12], clock=30e-12)
    with pytest.raises(measure.Failure):
        measure.line_reading(data, 0, ["tap0"])
    # start already high before the run
    data = make_reading(start=-20e-12, stop=302e-12, start_d=133e-12, stop_d=367e-12, taps=[60e-12], clock=30e-12)
    with pytest.raises(measure.Failure):
        measure.line_reading(data, 0, ["tap0"])


# threshold search

def fake_cell(threshold, gain=1.0, undecided=()):
    # a cell whose interval at its inputs is gain times the separation, deciding 1 above its threshold
    calls = []

    def decide(separation):
        calls.append(separation)
        value = gain * separation
        bit = None if any(abs(value - point) < 1e-16 for point in undecided) else int(value > threshold)
        return {"bit": bit, "edges": [(0.0, value)]}
    return decide, calls


@pytest.mark.parametrize("threshold,first", [(-5.456e-12, -4.78e-12), (-5.456e-12, -9e-12), (3.3e-12, 0.0)])
def test_search_brackets_a_known_threshold(threshold, first):
    decide, calls = fake_cell(threshold)
    below, above = measure.search(decide, first, 1e-12, measure.RESOLUTION, measure.interval(0))
    figure = measure.interval(0)
    assert below["bit"] == 0 and above["bit"] == 1
    assert figure(below) < threshold < figure(above)
    assert figure(above) - figure(below) <= measure.RESOLUTION
    assert measure.middle((below, above), figure) == pytest.approx(threshold, abs=measure.RESOLUTION / 2)
    assert len(calls) < 12


def test_search_reports_the_interval_not_the_separation():
    # the interval at the cell is twice the separation: a factor of 2 lost on the way would miss by 5 ps
    decide, _ = fake_cell(10e-12, gain=2.0)
    pair = measure.search(decide, 0.0, 1e-12, measure.RESOLUTION, measure.interval(0))
    assert measure.middle(pair, measure.interval(0)) == pytest.approx(10e-12, abs=measure.RESOLUTION)
    assert measure.middle(pair, lambda reading: reading["separation"]) == pytest.approx(5e-12, abs=measure.RESOLUTION)


def test_search_counts_an_undecided_flop_as_a_one():
    # a band of flops still drifting above the threshold: the search finds its lower edge
    def decide(separation):
        bit = None if 1.4e-12 < separation < 1.8e-12 else int(separation > 1.4e-12)
        return {"bit": bit, "edges": [(0.0, separation)]}
    below, above = measure.search(decide, 0.0, 0.5e-12, measure.RESOLUTION, measure.interval(0))
    assert below["bit"] == 0 and above["bit"] is None
    assert measure.middle((below, above), measure.interval(0)) == pytest.approx(1.4e-12, abs=measure.RESOLUTION)


def test_search_fails_without_a_change_of_decision():
    decide, _ = fake_cell(1.0)
    with pytest.raises(measure.Failure):
        measure.search(decide, 0.0, 1e-12, measure.RESOLUTION, measure.interval(0))


def test_search_fails_on_decisions_that_are_not_monotone():
    def decide(separation):
        return {"bit": int(separation < 0), "edges": [(0.0, separation)]}
    with pytest.raises(measure.Failure):
        measure.search(decide, 0.5e-12, 1e-12, measure.RESOLUTION, measure.interval(0))


def test_sense_nets_leave_out_stack_nodes():
    netlist = measure.parse_subckts("""
.subckt vernier_sense clk d db q vdd vss
Nn1 tail clk vss vss nmos_lvt nfin=2 l=21n
Nn2 a d tail vss nmos_lvt nfin=2 l=21n
Nn4 outa outb a vss nmos_lvt nfin=1 l=21n
Np1 outa outb vdd vdd pmos_lvt nfin=1 l=21n
Np7 q outa vdd vdd pmos_lvt nfin=1 l=21n
Nn6 q outa sa vss nmos_lvt nfin=1 l=21n
Nn7 sa qb vss vss nmos_lvt nfin=1 l=21n
Np8 q qb vdd vdd pmos_lvt nfin=1 l=21n
Np9 qb outb vdd vdd pmos_lvt nfin=1 l=21n
.ends vernier_sense
""")
    assert measure.sense_nets(netlist) == ["outa", "outb", "qb"]
    with pytest.raises(measure.Failure):
        measure.sense_nets(netlist, hit="z")


def test_local_slope_between_the_nearest_runs():
    readings = [{"edges": [(0.0, x), (0.0, 1.1 * x - 3e-12)]} for x in (1e-12, 1.1e-12, 2e-12)]
    assert measure.local_slope(readings, 1) == pytest.approx(1.1)
    assert measure.local_slope(readings[:2], 1) == 1.0
    with pytest.raises(measure.Failure):
        measure.local_slope([{"edges": [(0.0, x), (0.0, -x)]} for x in (1e-12, 2e-12)], 1)


def test_step_fit_known_line():
    step, offset = measure.step_fit([-5.4e-12 + 2.8e-12 * cell for cell in range(16)])
    assert step == pytest.approx(2.8e-12) and offset == pytest.approx(-5.4e-12)


def test_half_follows_the_top_code_bit():
    assert [measure.half(code) for code in (0, 31, 32, 63)] == [0, 0, 1, 1]


def test_largest_change_in_both_orders():
    assert measure.largest({"a": 0.02e-12, "b": 0.07e-12}) == "b"
    assert measure.largest({"b": 0.07e-12, "a": 0.02e-12}) == "b"
    with pytest.raises(measure.Failure):
        measure.largest({})


# node voltages

def test_pattern_copies_each_cell_from_a_donor_with_its_bit():
    rest = {
        "h0": 0.7, "xvernier.xcell0.xsense.qb": 0.0, "xretime.xflop0.master": 0.7, "q0": 0.7,
        "h1": 0.0, "xvernier.xcell1.xsense.qb": 0.7, "xretime.xflop1.master": 0.0, "q1": 0.0,
        "h2": 0.0, "xvernier.xcell2.xsense.qb": 0.69, "xretime.xflop2.master": 0.01, "q2": 0.0,
        "xvernier.start0": 0.0,
    }
    found = measure.with_pattern(rest, [1, 0, 0], [0, 0, 1])
    assert found["h0"] == 0.0 and found["xvernier.xcell0.xsense.qb"] == 0.7
    assert found["h2"] == 0.7 and found["xretime.xflop2.master"] == 0.7 and found["q2"] == 0.7
    assert found["h1"] == 0.0 and found["xvernier.start0"] == 0.0


def test_state_round_trip_and_missing_file(tmp_path):
    path = tmp_path / "state.ic"
    measure.write_state({"a": 0.5, "x1.b": -0.036}, str(path), "note")
    assert measure.read_state(str(path)) == {"a": 0.5, "x1.b": -0.036}
    with pytest.raises(measure.Failure):
        measure.read_state(str(tmp_path / "none.ic"))
    (tmp_path / "empty.ic").write_text("* nothing\n")
    with pytest.raises(measure.Failure):
        measure.read_state(str(tmp_path / "empty.ic"))


# ngspice output

def write_run(folder, name, rows=((0.0, 0.0), (1e-10, 0.7)), header="time v(a)"):
    with open(os.path.join(folder, f"{name}.txt"), "w") as handle:
        handle.write(header + "\n")
        handle.writelines(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows)


def test_finish_reads_a_clean_run(tmp_path):
    write_run(tmp_path, "run")
    data = measure.finish(str(tmp_path), "run", 0, "Total analysis time (seconds) = 1.0\n", 1e-10)
    assert data["v(a)"][-1] == pytest.approx(0.7)


@pytest.mark.parametrize("code,log", [
    (0, "doAnalyses: TRAN:  Timestep too small; trouble with node x\n"),
    (0, "tran simulation(s) aborted\n"),
    (0, "Error: no such vector v(a)\n"),
    (1, "Total analysis time (seconds) = 1.0\n"),
])
def test_finish_fails_on_a_broken_run(tmp_path, code, log):
    write_run(tmp_path, "run")
    with pytest.raises(measure.Failure):
        measure.finish(str(tmp_path), "run", code, log, 1e-10)


def test_finish_fails_on_missing_short_or_garbled_data(tmp_path):
    with pytest.raises(measure.Failure):
        measure.finish(str(tmp_path), "none", 0, "", 1e-10)
    write_run(tmp_path, "short")
    with pytest.raises(measure.Failure):
        measure.finish(str(tmp_path), "short", 0, "", 2e-10)
    write_run(tmp_path, "garbled", rows=((0.0, 0.0), (1e-10,)))
    with pytest.raises(measure.Failure):
        measure.finish(str(tmp_path), "garbled", 0, "", 1e-10)


def test_finish_needs_the_stop_condition_it_asked_for(tmp_path):
    write_run(tmp_path, "run")
    with pytest.raises(measure.Failure):
        measure.finish(str(tmp_path), "run", 0, "", 3e-9, until=("a", 0.63))
    text = "1 : condition met: stop  when v(a) > 0.63\n"
    measure.finish(str(tmp_path), "run", 0, text, 3e-9, until=("a", 0.63))
    with pytest.raises(measure.Failure):
        measure.finish(str(tmp_path), "run", 0, text, 3e-9, until=("a", 0.63), after=15e-12)


def test_environment_must_be_complete(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(measure.Failure):
        measure.environment()


def test_codes_outside_the_line_fail():
    assert measure.code_bits(37) == {"c0": 1, "c1": 0, "c2": 1, "c3": 0, "c4": 0, "c5": 1}
    for code in (-1, 64, True, 3.0):
        with pytest.raises(measure.Failure):
            measure.code_bits(code)


def test_handover_passes_a_value_and_fails_with_its_thread():
    from concurrent.futures import ThreadPoolExecutor
    handover = measure.Handover()
    with ThreadPoolExecutor(max_workers=1) as pool:
        job = pool.submit(lambda: handover.put(-7.3e-12))
        assert handover.wait(job) == -7.3e-12

    def broken():
        raise measure.Failure("vernier run failed")
    with ThreadPoolExecutor(max_workers=1) as pool:
        job = pool.submit(broken)
        with pytest.raises(measure.Failure):
            measure.Handover().wait(job)
