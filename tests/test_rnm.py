import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cold_start

TYPICAL = cold_start.TYPICAL


def simulate(tmp_path, bench, plusargs=(), params=TYPICAL):
    """Compiles the models with one bench of tests/cases and runs it; returns (exit code, output)."""
    binary = str(tmp_path / "bench.vvp")
    top = os.path.splitext(bench)[0]
    command = ["iverilog", "-g2012", "-s", top, "-o", binary, *cold_start.model_sources(), os.path.join(CASES, bench)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", binary, f"+params={params}", *plusargs], capture_output=True, text=True,
                          cwd=tmp_path)
    return done.returncode, done.stdout + done.stderr


def figures(output):
    found = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    return {name: float(value) for name, value in found.items()}


def passed(tmp_path, bench, plusargs=()):
    code, output = simulate(tmp_path, bench, plusargs)
    assert code == 0 and "FATAL" not in output, output
    return figures(output)


def failed(tmp_path, bench, plusargs=(), params=TYPICAL):
    code, output = simulate(tmp_path, bench, plusargs, params)
    assert code != 0 and "FATAL" in output, output
    return output


@pytest.fixture(scope="module")
def typical():
    return cold_start.read_params(TYPICAL)


def quarter_point(typical):
    # a quarter of the way from tuning point 2 to point 3 of band 5
    vctrl = typical["vco_v_2"] + 0.25 * (typical["vco_v_3"] - typical["vco_v_2"])
    low, high = typical["vco_f_5_2"], typical["vco_f_5_3"]
    return vctrl, low + 0.25 * (high - low)


def test_vco_interpolates_the_table(tmp_path, typical):
    vctrl, expected = quarter_point(typical)
    result = passed(tmp_path, "rnm_vco_tb.sv", [f"+vctrl={vctrl:.9f}"])
    assert result["frequency_hz"] == pytest.approx(expected, rel=1e-5)


def test_vco_frequency_scale(tmp_path, typical):
    vctrl, expected = quarter_point(typical)
    result = passed(tmp_path, "rnm_vco_tb.sv", [f"+vctrl={vctrl:.9f}", "+scale=0.5"])
    assert result["frequency_hz"] == pytest.approx(0.5 * expected, rel=1e-5)


@pytest.mark.parametrize("ratio", [6, 7, 10])
def test_divider_count(tmp_path, ratio):
    result = passed(tmp_path, "rnm_divider_tb.sv", [f"+m={ratio}"])
    assert result["clock_edges_per_fb"] == pytest.approx(2 * ratio, abs=1e-9)


def test_filter_charge(tmp_path, typical):
    # after the pulse every node settles to the charge over the total capacitance
    total = typical["c1"] + typical["c2"] + typical["c3"]
    expected = 5e-6 * 200e-9 / total
    result = passed(tmp_path, "rnm_lpf_tb.sv")
    for name in ("vc_v", "vctrl_v", "c1_v"):
        assert result[name] == pytest.approx(expected, rel=0.01)

    # while the current flows, vc leads C1 by the drop that the current through R1 makes
    lead = 5e-6 * typical["r1"] * typical["c1"] / total
    assert result["vc_pumping_v"] - result["c1_pumping_v"] == pytest.approx(lead, rel=0.02)


def test_filter_below_the_rail_stops(tmp_path):
    assert "outside the rails" in failed(tmp_path, "rnm_lpf_tb.sv", ["+pump=-5e-6"])


def test_filter_preset(tmp_path, typical):
    result = passed(tmp_path, "rnm_lpf_tb.sv")
    assert result["held_vc_v"] == pytest.approx(typical["preset_v"], abs=1e-4)
    assert result["held_c1_v"] == pytest.approx(typical["preset_v"], abs=1e-4)


@pytest.mark.parametrize("ratio", [5, 11])
def test_illegal_ratio_stops(tmp_path, ratio):
    assert "outside 6 .. 10" in failed(tmp_path, "rnm_divider_tb.sv", [f"+m={ratio}"])


def test_unknown_band_stops(tmp_path):
    assert "band code is unknown" in failed(tmp_path, "rnm_vco_tb.sv", ["+band_unknown"])


def test_missing_parameter_stops(tmp_path):
    output = failed(tmp_path, "rnm_vco_tb.sv", params=os.path.join(CASES, "rnm_params_missing.txt"))
    assert "no value for vdd" in output


def test_garbled_parameter_stops(tmp_path):
    output = failed(tmp_path, "rnm_vco_tb.sv", params=os.path.join(CASES, "rnm_params_garbled.txt"))
    assert "vctrl_low is not a number" in output


def test_no_parameter_file_stops(tmp_path):
    output = failed(tmp_path, "rnm_vco_tb.sv", params=str(tmp_path / "absent.txt"))
    assert "cannot open" in output


@pytest.mark.parametrize("code", [26, 28, 30])
def test_vernier_thermometer(tmp_path, typical, code):
    interval = 250e-12 + typical["gate_skew_s"] - typical["coarse_offset_s"] - code * typical["coarse_unit_s"]
    ones = min(16, max(0, math.floor((interval - typical["vernier_offset_s"]) / typical["vernier_step_s"]) + 1))
    result = passed(tmp_path, "rnm_monitor_tb.sv", [f"+code={code}"])
    assert result["hit"] == ones
    assert result["thermometer"] == 1


@pytest.mark.parametrize("release_ps, first_edge_ps", [(400, 2625), (520, 2625), (600, 2625), (640, 2875)])
def test_gate_takes_the_release_at_an_edge(tmp_path, release_ps, first_edge_ps):
    # ext rises at 125 ps and every 250 ps after, and the release comes release_ps after a reference edge at 2 ns
    # (mod 4 ns). It is taken at the first rising edge after it, and start follows one period and the model's
    # 50 ps path later, so a release in the high phase (400 ps) no longer starts on the edge before it.
    result = passed(tmp_path, "rnm_monitor_tb.sv", ["+armed", f"+release_ps={release_ps}"])
    expected = first_edge_ps + 250 + 50 - (2000 + release_ps)
    assert result["start_after_release_ps"] == pytest.approx(expected, abs=1e-3)


def test_params_list_matches_typical(typical):
    names = cold_start.parameter_names(int(typical["vco_points"]))
    assert sorted(names) == sorted(typical)


def test_params_reader_rejects(tmp_path):
    text = open(TYPICAL).read()
    vdd_line = re.compile(r"^vdd\s+\S+\n", re.M)
    assert len(vdd_line.findall(text)) == 1
    broken = tmp_path / "broken.txt"
    broken.write_text(vdd_line.sub("vdd 0.7.1\n", text))
    with pytest.raises(ValueError, match="expected a name and a number"):
        cold_start.read_params(str(broken))
    broken.write_text(vdd_line.sub("", text))
    with pytest.raises(ValueError, match="missing"):
        cold_start.read_params(str(broken))
    broken.write_text(text + "vdd 0.7\n")
    with pytest.raises(ValueError, match="twice"):
        cold_start.read_params(str(broken))


def test_every_model_name_is_listed(typical):
    # the names the models read, against the list the model bench writes from
    pattern = re.compile(r'rnm::(?:param|positive)\("(\w+)"\)|rnm::indexed\("(\w+)"')
    listed = set(cold_start.parameter_names(int(typical["vco_points"])))
    read = set()
    for path in cold_start.model_sources():
        for plain, stem in pattern.findall(open(path).read()):
            if plain:
                read.add(plain)
            else:
                read.add(f"{stem}_1")
    assert read <= listed
    assert "vco_f_0_0" in listed


def test_monitor_under_verilator(tmp_path, typical):
    # Verilator runs level-list blocks as combinational logic and takes the right-hand side of a delayed
    # assignment late, so the same thermometer is checked under it
    sources = [os.path.join(cold_start.MODEL, name) for name in
               ("rnm.sv", "mon_gate_model.sv", "coarse_line_model.sv", "vernier_model.sv", "retime_model.sv",
                "monitor_model.sv")]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--Mdir",
               str(tmp_path / "obj"), "--top-module", "rnm_monitor_tb", "-o", "bench", *sources,
               os.path.join(CASES, "rnm_monitor_tb.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    done = subprocess.run([str(tmp_path / "obj" / "bench"), f"+params={TYPICAL}", "+code=28"], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    interval = 250e-12 + typical["gate_skew_s"] - typical["coarse_offset_s"] - 28 * typical["coarse_unit_s"]
    ones = math.floor((interval - typical["vernier_offset_s"]) / typical["vernier_step_s"]) + 1
    assert figures(done.stdout)["hit"] == ones


def test_vco_pin_ignores_the_table(tmp_path):
    result = passed(tmp_path, "rnm_vco_tb.sv", ["+pin=4.1e9"])
    assert result["frequency_hz"] == pytest.approx(4.1e9, rel=1e-6)


def test_vco_drift_raises_the_average(tmp_path, typical):
    # the count starts at the tenth edge, so the average frequency is about the drift at the run's middle
    vctrl, still = quarter_point(typical)
    result = passed(tmp_path, "rnm_vco_tb.sv", [f"+vctrl={vctrl:.9f}", "+drift=1e15"])
    middle = (0.4e-6 + typical["vco_start_s"]) / 2.0
    assert result["frequency_hz"] == pytest.approx(still + 1e15 * middle, rel=0.01)


def test_fb_jitter_stays_inside_its_bound(tmp_path):
    nominal = 16 * 250e-12
    quiet = passed(tmp_path, "rnm_divider_tb.sv", ["+m=8"])
    assert quiet["longest_s"] == pytest.approx(nominal, abs=1e-15)
    assert quiet["shortest_s"] == pytest.approx(nominal, abs=1e-15)
    shaken = passed(tmp_path, "rnm_divider_tb.sv", ["+m=8", "+jitter=3e-12"])
    assert nominal + 3e-12 < shaken["longest_s"] <= nominal + 6e-12
    assert nominal - 6e-12 <= shaken["shortest_s"] < nominal - 3e-12


def params_with(tmp_path, **values):
    """The typical set with the named values replaced."""
    text = open(TYPICAL).read()
    for name, value in values.items():
        line = re.compile(rf"^{name}\s+\S+$", re.M)
        assert len(line.findall(text)) == 1, name
        text = line.sub(f"{name} {value!r}", text)
    path = tmp_path / "params.txt"
    path.write_text(text)
    return str(path)


def floor_cycles(start, stop, base_hz, error, tau, release):
    """Cycles of base_hz * (1 + error) before the release and base_hz * (1 + error * exp(-(t - release) / tau))
    after it, from start to stop."""
    held = max(0.0, min(stop, release) - start)
    cycles = base_hz * (1.0 + error) * held
    begin = max(start, release)
    if stop > begin:
        cycles += base_hz * (stop - begin)
        cycles += base_hz * error * tau * (math.exp(-(begin - release) / tau) - math.exp(-(stop - release) / tau))
    return cycles


def test_floor_cycles_known_answer():
    assert floor_cycles(0.0, 1e-6, 1e9, 0.1, 1e-7, 2e-6) == pytest.approx(1100.0)
    assert floor_cycles(2e-6, 2.1e-6, 1e9, 0.1, 1e-7, 2e-6) == pytest.approx(100.0 + 10.0 * (1.0 - math.exp(-1.0)))
    assert floor_cycles(0.0, 1e-6, 1e9, 0.1, 1e-7, 0.0) == pytest.approx(1000.0 + 10.0 * (1.0 - math.exp(-10.0)))


FLOOR_RELEASE_S = 100e-9
FLOOR_TAU_S = 100e-9
# the ring runs from vco_start_s (20 ns); each window is measured between its first and last rising edge
FLOOR_WINDOWS_S = ((25e-9, 95e-9), (100e-9, 150e-9), (150e-9, 250e-9), (250e-9, 399e-9))


@pytest.mark.parametrize("error", [0.08, -0.08])
def test_vco_floor_error_follows_its_decay(tmp_path, typical, error):
    vctrl, base = quarter_point(typical)
    params = params_with(tmp_path, floor_freq_error=error, floor_tau_s=FLOOR_TAU_S)
    edges = tmp_path / "edges.txt"
    code, output = simulate(tmp_path, "rnm_vco_tb.sv", [f"+vctrl={vctrl:.9f}", f"+floor_high_s={FLOOR_RELEASE_S:.6e}",
                                                        f"+edge_file={edges}"], params)
    assert code == 0 and "FATAL" not in output, output
    times = [float(line) * 1e-15 for line in edges.read_text().split()]
    for start, stop in FLOOR_WINDOWS_S:
        inside = [time for time in times if start <= time <= stop]
        assert len(inside) > 100
        first, last = inside[0], inside[-1]
        expected = floor_cycles(first, last, base, error, FLOOR_TAU_S, FLOOR_RELEASE_S) / (last - first)
        assert (len(inside) - 1) / (last - first) == pytest.approx(expected, rel=5e-4), (start, stop)


def test_vco_floor_never_high_runs_on_the_table(tmp_path, typical):
    vctrl, expected = quarter_point(typical)
    params = params_with(tmp_path, floor_freq_error=0.08)
    code, output = simulate(tmp_path, "rnm_vco_tb.sv", [f"+vctrl={vctrl:.9f}"], params)
    assert code == 0 and "FATAL" not in output, output
    assert figures(output)["frequency_hz"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("values, message", [
    ({"floor_freq_error": 0.5}, "floor_freq_error"),
    ({"floor_freq_error": -0.5}, "floor_freq_error"),
    ({"floor_tau_s": 0.0}, "floor_tau_s"),
    ({"floor_tau_s": -4e-6}, "floor_tau_s"),
])
def test_vco_floor_parameters_out_of_range_stop(tmp_path, values, message):
    assert message in failed(tmp_path, "rnm_vco_tb.sv", params=params_with(tmp_path, **values))
