import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import monitor as bench


def test_report_prints_the_row_and_each_case():
    import io
    from collections import namedtuple

    result = namedtuple("Result", "rate phase amplitude_s reading_ps error_ps step_ps frozen_code cal_code cal_clip")
    low = result(0.2, 0.0, 20e-12, 17.0, -3.0, 2.7, 32, 30, False)
    summary = {"readings": [low], "worst_by_rate": {0.2: low}, "worst": low, "error_ps": -3.0,
               "worst_by_amplitude": {}, "step_in_place_ps": 2.7, "step_in_place_min_ps": 2.7,
               "step_in_place_max_ps": 2.7, "step_thresholds_ps": 2.77, "step_error_pct": -2.5, "cal_clipped": 0,
               "cases": 1, "cpu_s": 1.0}
    out, lines = io.StringIO(), io.StringIO()
    bench.report(summary, {"cpu_s": 12.5}, out, lines)
    assert "error_ps = -3\n" in out.getvalue()
    assert "cpu_s = 12.5" in out.getvalue() and out.getvalue().count("cpu_s") == 1
    assert "reading 17.00 ps" in lines.getvalue()


def test_environment_needs_every_variable(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "x")
    assert bench.monitor_measure.environment(2.0)["WIRE"] == "2"
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(bench.monitor_measure.Failure):
        bench.monitor_measure.environment()
