import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop

PERIOD = 4e-9
VDD = 0.7


def trains(errors, start=1e-9):
    ref = start + PERIOD * np.arange(len(errors))
    return ref, ref + np.asarray(errors)


def write_run(path, errors, drop=None, step=1e-12, vctrl=0.35):
    # square waves on a 1 ps grid with edges between samples: ref at 250 MHz, fb offset by each error
    errors = np.asarray(errors, dtype=float)
    start = 1e-9 + step / 2
    stop = start + PERIOD * (len(errors) - 0.5)
    time = np.arange(0.0, stop, step)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for cycle, error in enumerate(errors):
        edge = start + PERIOD * cycle
        ref[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
        if cycle != drop:
            fb[(time >= edge + error) & (time < edge + error + PERIOD / 2)] = VDD
    out = np.where((time % 250e-12) < 125e-12, VDD, 0.0)
    control = np.full_like(time, vctrl)
    columns = np.column_stack([time, ref, fb, control, out])
    np.savetxt(path, columns, header="time v(ref) v(fb) v(vctrl) v(out)", comments="")
    return path


def test_phase_error_sign_and_size():
    ref, fb = trains([50e-12, -20e-12, 3e-12])
    errors = loop.phase_errors(ref, fb)
    # fb lagging ref is positive
    assert errors == pytest.approx([50e-12, -20e-12, 3e-12], abs=1e-15)


def test_phase_error_missing_edge():
    ref, fb = trains([10e-12] * 5)
    with pytest.raises(ValueError):
        loop.phase_errors(ref, np.delete(fb, 2))


def test_phase_error_extra_edge():
    ref, fb = trains([10e-12] * 5)
    with pytest.raises(ValueError):
        loop.phase_errors(ref, np.sort(np.append(fb, fb[2] + 1e-9)))


def test_phase_error_garbled_edges():
    ref, fb = trains([10e-12] * 5)
    with pytest.raises(ValueError):
        loop.phase_errors(ref, fb[::-1])
    with pytest.raises(ValueError):
        loop.phase_errors(ref, np.array([]))


@pytest.mark.parametrize("order", [1, -1])
def test_lock_figures_take_the_largest_magnitude(order):
    tail = np.array([1.0, -6.0, 2.0, 0.5, 3.0, -1.0, 0.0, 2.5, -0.5, 1.5])[::order] * 1e-12
    errors = np.concatenate([[50e-12, 30e-12], tail])
    worst, drift = loop.lock_figures(errors)
    assert worst == pytest.approx(6e-12, rel=1e-6, abs=1e-18)
    assert drift == pytest.approx(abs(tail[-1] - tail[0]), rel=1e-6, abs=1e-18)


def test_lock_figures_ignore_cycles_before_the_window():
    errors = np.concatenate([[-80e-12], np.full(10, 2e-12)])
    assert loop.lock_figures(errors) == pytest.approx((2e-12, 0.0), rel=1e-6, abs=1e-18)


def test_lock_figures_need_ten_cycles():
    with pytest.raises(ValueError):
        loop.lock_figures(np.zeros(9))
    with pytest.raises(ValueError):
        loop.lock_figures(np.array([np.nan] + [0.0] * 10))


def test_settling_time():
    times = np.arange(6) * PERIOD
    errors = np.array([50, 20, -12, 8, -3, 1]) * 1e-12
    assert loop.settling_time(times, errors, 10e-12) == pytest.approx(3 * PERIOD)
    assert loop.settling_time(times, np.full(6, 20e-12), 10e-12) is None


def test_measure_lock_known_run(tmp_path):
    errors = np.array([50, 38, 27, 16, 5] + [-3] * 10) * 1e-12
    errors[-1] = -4e-12
    lock = loop.measure_lock(write_run(tmp_path / "run.txt", errors), VDD, len(errors))
    assert lock["errors"] == pytest.approx(errors, abs=0.05e-12)
    assert lock["phase_error"] == pytest.approx(4e-12, abs=0.05e-12)
    assert lock["drift"] == pytest.approx(1e-12, abs=0.05e-12)
    assert lock["fout"] == pytest.approx(4e9, rel=1e-6)
    assert lock["vctrl"] == pytest.approx(np.full(len(errors), 0.35))


def test_measure_lock_missing_fb_edge(tmp_path):
    path = write_run(tmp_path / "run.txt", np.full(12, 2e-12), drop=7)
    with pytest.raises(ValueError):
        loop.measure_lock(path, VDD, 12)


def test_measure_lock_wrong_cycle_count(tmp_path):
    path = write_run(tmp_path / "run.txt", np.full(12, 2e-12))
    with pytest.raises(ValueError):
        loop.measure_lock(path, VDD, 13)


def test_measure_lock_garbled_file(tmp_path):
    path = write_run(tmp_path / "run.txt", np.full(12, 2e-12))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        loop.measure_lock(path, VDD, 12)


def test_measure_lock_missing_column(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(ref) v(vctrl) v(out)\n0 0 0.35 0\n1e-12 0 0.35 0\n")
    with pytest.raises(ValueError):
        loop.measure_lock(path, VDD, 1)


def test_device_count():
    log = "\n".join(["Total analysis time (seconds) = 12.5",
                     "    93 : n.xloop.xvco.nn1 xloop.p2 xloop.p1 0 0 nmos_lvt nfin=4",
                     "    94 : n.xloop.xvco.np1 xloop.p2 xloop.p1 xloop.xvco.vring vdd pmos_lvt nfin=6",
                     "    95 : c.xloop.cw_vc xloop.vc 0 1.5e-16"])
    assert loop.device_count(log) == 2


def test_device_count_without_listing():
    with pytest.raises(ValueError):
        loop.device_count("Total analysis time (seconds) = 12.5\n    95 : c.xloop.cw_vc xloop.vc 0 1.5e-16\n")


RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xloop.vc)\tvoltage
\t2\tv(fb)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t3.0e-01
\t0.0e+00
\t-1.0e-03
 1\t1.000000e-12
\t3.5e-01
\t7.0e-01
\t-2.0e-03
"""


def test_last_point(tmp_path):
    path = tmp_path / "warm.raw"
    path.write_text(RAW)
    assert loop.last_point(path) == {"xloop.vc": 0.35, "fb": 0.7}


@pytest.mark.parametrize("cut", ["\t-2.0e-03\n", "Values:\n", "No. Variables: 4\n"])
def test_last_point_garbled(tmp_path, cut):
    path = tmp_path / "warm.raw"
    path.write_text(RAW.replace(cut, ""))
    with pytest.raises(ValueError):
        loop.last_point(path)


def test_measure_lock_fout_from_fb(tmp_path):
    # out is not modelled in the settling run: fout is 2M times the fb rate, here 16 x 250 MHz
    lock = loop.measure_lock(write_run(tmp_path / "run.txt", np.full(12, 2e-12)), VDD, 12, fb_ratio=16)
    assert lock["fout"] == pytest.approx(4e9, rel=1e-6)
    lock = loop.measure_lock(write_run(tmp_path / "run.txt", np.full(12, 2e-12)), VDD, 12, fb_ratio=18)
    assert lock["fout"] == pytest.approx(4.5e9, rel=1e-6)


def test_measure_lock_quiet_filter_nodes(tmp_path):
    # only vctrl is written by write_run, so only it is sampled between pulses
    lock = loop.measure_lock(write_run(tmp_path / "run.txt", np.full(12, 2e-12), vctrl=0.41), VDD, 12)
    assert set(lock["quiet"]) == {"vctrl"}
    assert lock["quiet"]["vctrl"] == pytest.approx(np.full(12, 0.41))


LPF = """* filter
.subckt lpf vc vctrl preset presetb vdd vss
R1 vc series {10k*res_scale}
C1 series vss {12p*cap_scale}
C2 vc vss {0.4p*cap_scale}
R3 vc vctrl {20k*res_scale}
C3 vctrl vss {48.9f*cap_scale} ; reason
Cw_series series vss {0.15f*cap_scale}
Cw_mid mid vss {0.15f*cap_scale}
.ends
.subckt other a vss
C9 series vss 1p
.ends
"""


def test_filter_caps():
    caps = loop.filter_caps(LPF)
    # 12 pF and the 0.15 fF wire load at the series node
    assert caps == pytest.approx({"series": 12.00015e-12, "vc": 0.4e-12, "vctrl": 48.9e-15}, rel=1e-6, abs=1e-18)


def test_filter_caps_missing_node_or_bad_value():
    with pytest.raises(ValueError):
        loop.filter_caps(LPF.replace("C2 vc vss", "C2 vc vdd"))
    with pytest.raises(ValueError):
        loop.filter_caps(LPF.replace("{0.4p*cap_scale}", "{cap_scale*0.4p}"))
    with pytest.raises(ValueError):
        loop.filter_caps("")


def test_spice_number():
    assert loop.spice_number("{12p*cap_scale}") == pytest.approx(12e-12, rel=1e-6, abs=1e-18)
    assert loop.spice_number("48.9f") == pytest.approx(48.9e-15, rel=1e-6, abs=1e-18)
    assert loop.spice_number("1.5e-16") == pytest.approx(1.5e-16, rel=1e-6, abs=1e-18)
    assert loop.spice_number("2meg") == pytest.approx(2e6)
    assert loop.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        loop.spice_number("{res}")


def test_filter_charge():
    caps = {"series": 12e-12, "vc": 0.4e-12}
    quiet = {"series": np.array([0.35, 0.36]), "vc": np.array([0.40, 0.30])}
    # 12p x 10 mV up, 0.4p x 100 mV down: 0.08 pC net
    assert np.diff(loop.filter_charge(caps, quiet))[0] == pytest.approx(0.08e-12, rel=1e-6, abs=1e-18)
    with pytest.raises(ValueError):
        loop.filter_charge(caps, {"series": quiet["series"]})


def test_edges_per_period():
    fb = 1e-9 + PERIOD * np.arange(4)
    out = 0.9e-9 + 250e-12 * np.arange(60)
    assert list(loop.edges_per_period(fb, out)) == [16, 16, 16]
    # one edge missing in the second period, one extra in the third
    out = np.sort(np.append(np.delete(out, 22), 1e-9 + 2 * PERIOD + 100e-12))
    assert list(loop.edges_per_period(fb, out)) == [16, 15, 17]


def test_edges_per_period_needs_edges():
    with pytest.raises(ValueError):
        loop.edges_per_period([1e-9], 1e-9 + 250e-12 * np.arange(20))
    with pytest.raises(ValueError):
        loop.edges_per_period(1e-9 + PERIOD * np.arange(3), [])


def test_correction_right_sense_both_signs():
    # fb late by 20 ps, corrected and overshooting to -12 ps: only cycles of 10 ps or more are judged
    errors = np.array([20, 14, 6, -4, -12, -11, -8]) * 1e-12
    vctrl = 0.35 + np.array([0, 2, 3, 3.2, 3.1, 2.5, 2.0]) * 1e-3  # a charge in any unit
    judged, wrong, steps = loop.correction(errors, vctrl)
    assert (judged, wrong) == (4, 0)
    assert steps[0] == pytest.approx(2e-3)
    # the mirror image, fb early
    judged, wrong, steps = loop.correction(-errors, 0.7 - vctrl)
    assert (judged, wrong) == (4, 0)
    assert steps[0] == pytest.approx(-2e-3)


def test_correction_wrong_sense():
    errors = np.array([20, 16, 12, 9, 7]) * 1e-12
    rising = 0.35 + np.array([0, 2, 3, 4, 4]) * 1e-3
    assert loop.correction(errors, 0.7 - rising)[:2] == (3, 3)
    assert loop.correction(-errors, rising)[:2] == (3, 3)
    # one cycle wrong among three judged
    assert loop.correction(errors, 0.35 + np.array([0, 2, 1, 4, 4]) * 1e-3)[:2] == (3, 1)
    # a pump that does nothing corrects nothing
    assert loop.correction(errors, np.full(5, 0.35))[:2] == (3, 3)


def test_correction_threshold():
    # 9 ps is inside the lock limit and is not judged; the last cycle has no step
    errors = np.array([9, -9, 9, 30]) * 1e-12
    with pytest.raises(ValueError):
        loop.correction(errors, np.full(4, 0.35))
    assert loop.correction(errors, np.full(4, 0.35), threshold=5e-12)[:2] == (3, 3)


def test_correction_bad_input():
    with pytest.raises(ValueError):
        loop.correction([20e-12], [0.35])
    with pytest.raises(ValueError):
        loop.correction([20e-12, 10e-12], [0.35])
    with pytest.raises(ValueError):
        loop.correction([20e-12, np.nan], [0.35, 0.36])


LOOP_LINES = [".subckt skovel_loop ref fb vdd vss",
              "Xbias pbias nbias vdd vss bias",
              "Xpfd ref fb up upb dn dnb vdd vss pfd",
              "Xvco vctrl band3 band2 band1 band0 pbias p1 p2 p3 vdd vss vco wire={wire}",
              "Xbuf p1 p2 p3 out div mon vdd vss buf",
              "Xdiv2 div clk2 clk2b vdd vss div2",
              "Xdivm clk2 m3 m2 m1 m0 fb vdd vss divm",
              "Cw_up up vss {0.15f*cap_scale}",
              "Cw_div div vss {0.15f*cap_scale}",
              "Cw_clk2b clk2b vss {0.15f*cap_scale}",
              ".ends skovel_loop"]


def test_phase_domain_swaps_the_four_blocks():
    lines = loop.phase_domain(LOOP_LINES, dict(fmid=4e9, kvco=5e9))
    text = "\n".join(lines)
    for gone in ("Xvco", "Xbuf", "Xdiv2", "Xdivm", "Cw_div", "Cw_clk2b"):
        assert gone not in text
    for kept in ("Xbias", "Xpfd", "Cw_up"):
        assert kept in text
    assert lines[-2] == ("Xosc vctrl band3 band2 band1 band0 m3 m2 m1 m0 out fb mon vdd vss osc_div_model "
                         "fmid=4e+09 kvco=5e+09")
    assert lines[-1] == ".ends skovel_loop"


def test_phase_domain_missing_block():
    with pytest.raises(ValueError):
        loop.phase_domain([line for line in LOOP_LINES if not line.startswith("Xdiv2")], {})


def test_filter_values_scaled():
    values = loop.filter_values(LPF, res_scale=1.2, cap_scale=0.9)
    expected = dict(r1=12e3, c1=12.00015e-12 * 0.9, c2=0.36e-12, r3=24e3, c3=48.9e-15 * 0.9)
    assert values == pytest.approx(expected, rel=1e-6, abs=1e-18)


def test_filter_values_missing_or_doubled_resistor():
    with pytest.raises(ValueError):
        loop.filter_values(LPF.replace("R3 vc vctrl", "R3 vc other"), 1.0, 1.0)
    with pytest.raises(ValueError):
        loop.filter_values(LPF.replace("R1 vc series", "R1 vc vctrl"), 1.0, 1.0)


def responses(worst_cycle=7, worst_ps=6.0, cycles=20):
    times = PERIOD * np.arange(cycles)
    model = 50e-12 * np.exp(-np.arange(cycles) / 5.0)
    run = model + 1e-12 * np.sin(np.arange(cycles))
    run[worst_cycle] = model[worst_cycle] + worst_ps * 1e-12
    return times, run, model


@pytest.mark.parametrize("cycle, sign", [(3, 1), (12, -1)])
def test_step_error_known_pair(cycle, sign):
    times, run, model = responses(worst_cycle=cycle, worst_ps=6.0 * sign)
    pct, worst = loop.step_error(times, run, times, model)
    # 6 ps against a 50 ps step, wherever it falls and whichever way
    assert pct == pytest.approx(12.0)
    assert worst == cycle


def test_step_error_order_of_the_largest():
    times, run, model = responses(worst_cycle=4, worst_ps=5.0)
    run[9] = model[9] - 7e-12
    assert loop.step_error(times, run, times, model) == pytest.approx((14.0, 9))
    run[4], run[9] = model[4] + 7e-12, model[9] - 5e-12
    assert loop.step_error(times, run, times, model) == pytest.approx((14.0, 4))


def test_step_error_model_of_the_wrong_sign():
    times, run, model = responses(worst_ps=0.0)
    run[0] = model[0]
    with pytest.raises(ValueError):
        loop.step_error(times, run, times, -model)
    # a model that starts right and then swings the wrong way is far off
    flipped = np.concatenate([model[:1], -model[1:]])
    assert loop.step_error(times, run, times, flipped)[0] > 100


def test_step_error_negative_step():
    times, run, model = responses(worst_cycle=5, worst_ps=4.0)
    assert loop.step_error(times, -run, times, -model) == pytest.approx((8.0, 5))


def test_step_error_misaligned_or_missing_cycles():
    times, run, model = responses()
    with pytest.raises(ValueError):
        loop.step_error(times, run, times + PERIOD / 2, model)
    with pytest.raises(ValueError):
        loop.step_error(times, run, times[:-1], model[:-1])
    with pytest.raises(ValueError):
        loop.step_error(np.delete(times, 6), np.delete(run, 6), np.delete(times, 6), np.delete(model, 6))
    with pytest.raises(ValueError):
        loop.step_error(times, run, times, np.roll(model, 1))


def test_step_error_garbled_input():
    times, run, model = responses()
    run[3] = np.nan
    with pytest.raises(ValueError):
        loop.step_error(times, run, times, model)
    with pytest.raises(ValueError):
        loop.step_error([], [], [], [])
    with pytest.raises(ValueError):
        loop.step_error(times, np.zeros(times.size), times, np.zeros(times.size))


def test_linear_response_at_the_run_edges():
    ref = 1e-9 + PERIOD * np.arange(30)
    lock = dict(ref_edges=ref, errors=np.full(30, 50e-12))
    filter = dict(r1=10e3, c1=12e-12, c2=0.4e-12, r3=20e3, c3=50e-15)
    model, times, errors = loop.linear_response(lock, 10e-6, 6e9, filter)
    assert times == pytest.approx(PERIOD * np.arange(30))
    assert errors[0] == pytest.approx(50e-12, rel=1e-6, abs=1e-18)
    # a late fb is pulled in, and overshoots once the loop has crossed over near 6 MHz
    assert errors[10] < 25e-12
    assert errors.min() < 0
    assert model.n == 16
    # the sampled loop, whose first edge's charge has moved fb by the second edge
    assert errors == pytest.approx(model.phase_step_error(50e-12, times), rel=0, abs=1e-18)
    assert errors[1] < 0.95 * 50e-12


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_in_either_order(order):
    figures = dict(list({"settle_": 4.2, "tr_": 11.5}.items())[::order])
    assert loop.worst_figure(figures) == ("tr_", 11.5)
    figures = dict(list({"settle_": 11.5, "tr_": 4.2}.items())[::order])
    assert loop.worst_figure(figures) == ("settle_", 11.5)
    assert loop.worst_figure({"": 7.0}) == ("", 7.0)


def test_worst_figure_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        loop.worst_figure({})
    with pytest.raises(ValueError):
        loop.worst_figure({"settle_": 4.2, "tr_": float("nan")})
    with pytest.raises(ValueError):
        loop.worst_figure({"settle_": float("nan"), "tr_": 4.2})


def test_write_lock_with_model(tmp_path):
    lock = dict(ref_edges=np.array([1e-9, 5e-9]), errors=np.array([50e-12, 40e-12]), vctrl=np.array([0.35, 0.36]))
    loop.write_lock(tmp_path / "lock.csv", lock, np.array([50e-12, 41.5e-12]))
    lines = (tmp_path / "lock.csv").read_text().splitlines()
    assert lines[0] == "cycle,time_ns,phase_error_ps,vctrl_v,model_error_ps"
    assert lines[2] == "1,5.0000,40.000,0.36000,41.500"


def test_restart_state_leaves_the_settled_blocks_to_the_operating_point():
    state = {"fb": 0.7, "xloop.p1": 0.1, "xloop.xdivm.s0": 0.7, "xloop.xvco.pf": 0.36, "xloop.xvco.ton": 0.2,
             "xloop.xbias.start": 0.0, "xloop.pbias": 0.37, "xloop.xcp.tail": 0.2, "xloop.xlpf.mid": 0.35,
             "xloop.xlpf.series": 0.30, "xloop.vc": 0.31, "vctrl": 0.32, "ref": 0.7, "xref.n_m0_g": 0.7}
    start = loop.restarted(state, 0.35)
    assert start == {"fb": 0.7, "xloop.p1": 0.1, "xloop.xdivm.s0": 0.7, "vctrl": 0.35, "xloop.vc": 0.35,
                     "xloop.xlpf.series": 0.35}
    held = loop.held_at(state, 0.35)
    assert held["xloop.xvco.pf"] == 0.36 and held["xloop.xlpf.series"] == 0.35
    assert "ref" not in held and "xref.n_m0_g" not in held


CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_node_voltages():
    state = loop.node_voltages(os.path.join(CASES, "loop_nodes.ic"))
    assert state == {"fb": 0.6999991, "xloop.p1": 0.0123456, "xloop.xvco.pf": 0.3612, "src": 0.7}


@pytest.mark.parametrize("name", ["loop_nodes_garbled.ic", "loop_nodes_nan.ic", "loop_nodes_missing.ic"])
def test_node_voltages_bad_file(name):
    with pytest.raises(ValueError):
        loop.node_voltages(os.path.join(CASES, name))


def test_table_code_by_band():
    # the case file holds band 0 at code 8 and band 15 at code 3, so a swapped nibble order would fail
    path = os.path.join(CASES, "model_pump_table.svh")
    assert [loop.table_code(band, path) for band in (0, 4, 9, 15)] == [8, 6, 4, 3]


@pytest.mark.parametrize("band", [-1, 16])
def test_table_code_band_outside(band):
    with pytest.raises(ValueError):
        loop.table_code(band, os.path.join(CASES, "model_pump_table.svh"))


def test_table_code_bad_table():
    with pytest.raises(ValueError):
        loop.table_code(8, os.path.join(CASES, "loop_pump_table_zero.svh"))
    assert loop.table_code(7, os.path.join(CASES, "loop_pump_table_zero.svh")) == 6
    with pytest.raises(ValueError):
        loop.table_code(8, os.path.join(CASES, "logic_case_garbled.txt"))
    with pytest.raises(OSError):
        loop.table_code(8, os.path.join(CASES, "no_such_table.svh"))
