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
    assert worst == pytest.approx(6e-12)
    assert drift == pytest.approx(abs(tail[-1] - tail[0]))


def test_lock_figures_ignore_cycles_before_the_window():
    errors = np.concatenate([[-80e-12], np.full(10, 2e-12)])
    assert loop.lock_figures(errors) == pytest.approx((2e-12, 0.0))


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


def test_log_figures():
    log = "\n".join(["Total analysis time (seconds) = 12.5",
                     "    93 : n.xloop.xvco.nn1 xloop.p2 xloop.p1 0 0 nmos_lvt nfin=4",
                     "    94 : n.xloop.xvco.np1 xloop.p2 xloop.p1 xloop.xvco.vring vdd pmos_lvt nfin=6",
                     "    95 : c.xloop.cw_vc xloop.vc 0 1.5e-16"])
    assert loop.log_figures(log) == (12.5, 2)


def test_log_figures_without_time():
    with pytest.raises(ValueError):
        loop.log_figures("    93 : n.xloop.nn1 a b 0 0 nmos_lvt nfin=4\n")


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
