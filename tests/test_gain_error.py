import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gain_error
import loop

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import loop as linear

PERIOD = 4e-9
FILTER = dict(r1=10e3, c1=12e-12, c2=0.4e-12, r3=20e3, c3=50e-15)


def recorded_run(folder, run_scale, cycles=45):
    # a run that is the sampled loop itself at run_scale times the pump current of the recorded model
    model = linear.Loop(12e-6, 6e9, 16, fref_hz=1 / PERIOD, **FILTER)
    run = linear.Loop(run_scale * 12e-6, 6e9, 16, fref_hz=1 / PERIOD, **FILTER)
    edges = 1e-9 + PERIOD * np.arange(cycles)
    errors = run.phase_step_error(30e-12, edges - edges[0])
    lock = dict(ref_edges=edges, errors=errors, vctrl=np.full(cycles, 0.35))
    loop.write_lock(folder / "lock.csv", lock)
    loop.write_model(folder / "model.json", model)
    return model, edges - edges[0], errors


def test_scale_that_made_the_run_reads_zero(tmp_path):
    model, times, errors = recorded_run(tmp_path, 0.8)
    rows = {scale: (pct, cycle) for scale, pct, cycle in gain_error.gain_errors(tmp_path, (0.8, 1.0, 1.25))}
    # the csv keeps errors to 1 fs, so the run's own scale reads within 0.01 % of 30 ps
    assert rows[0.8][0] < 0.01
    expected = np.abs(errors - model.phase_step_error(30e-12, times)) / 30e-12 * 100
    assert rows[1.0] == pytest.approx((expected.max(), int(expected.argmax())), abs=0.01)
    assert rows[1.0][0] > 5
    assert rows[1.25][0] > rows[1.0][0]


def test_model_written_beside_the_run(tmp_path):
    recorded_run(tmp_path, 1.0)
    found = json.loads((tmp_path / "model.json").read_text())
    assert found["icp_a"] == pytest.approx(12e-6) and found["n"] == 16 and found["fref_hz"] == pytest.approx(250e6)
    assert gain_error.gain_errors(tmp_path, (1.0,))[0][1] < 0.01


@pytest.mark.parametrize("damage", ["no lock", "no model", "column", "garbled", "nan", "key", "ratio", "json"])
def test_missing_or_garbled_run_fails(tmp_path, damage):
    recorded_run(tmp_path, 1.0)
    lock, model = tmp_path / "lock.csv", tmp_path / "model.json"
    text, found = lock.read_text(), json.loads(model.read_text())
    if damage == "no lock":
        lock.unlink()
    elif damage == "no model":
        model.unlink()
    elif damage == "column":
        lock.write_text(text.replace("phase_error_ps", "error_ps"))
    elif damage == "garbled":
        lock.write_text(text.replace(",30.000,", ",3O.000,", 1))
    elif damage == "nan":
        lock.write_text(text.replace(",30.000,", ",nan,", 1))
    elif damage == "key":
        del found["c3"]
        model.write_text(json.dumps(found))
    elif damage == "ratio":
        found["n"] = 12
        model.write_text(json.dumps(found))
    else:
        model.write_text("{icp_a: 1")
    with pytest.raises(ValueError):
        gain_error.gain_errors(tmp_path, (1.0,))


@pytest.mark.parametrize("scale", [0.0, -0.8, float("nan")])
def test_bad_scale_fails(tmp_path, scale):
    recorded_run(tmp_path, 1.0)
    with pytest.raises(ValueError):
        gain_error.gain_errors(tmp_path, (scale,))
