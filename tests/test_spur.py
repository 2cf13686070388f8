import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spur

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = spur.PERIOD


def ripple(amplitude, harmonic=0.0, drift=0.0, cycles=6, phase=0.3, seed=1):
    # uneven steps, as ngspice writes them
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-12, 3e-12, size=int(cycles * PERIOD / 1.6e-12) + 100)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= cycles * PERIOD]
    omega = 2 * np.pi / PERIOD
    value = (0.4 + amplitude * np.sin(omega * time + phase) + harmonic * np.sin(3 * omega * time + 1.1)
             + drift * time / PERIOD)
    return time, value


def test_fundamental_with_harmonic_and_drift():
    time, value = ripple(100e-6, harmonic=60e-6, drift=2e-6)
    amplitude, drift = spur.fundamental(time, value, 1.5 * PERIOD, 3)
    assert amplitude == pytest.approx(100e-6, rel=0.01)
    assert drift == pytest.approx(2e-6, rel=0.01)


def test_fundamental_scales_and_ignores_second_harmonic():
    time, value = ripple(50e-6)
    single, _ = spur.fundamental(time, value, PERIOD, 3)
    time, value = ripple(100e-6)
    double, _ = spur.fundamental(time, value, PERIOD, 3)
    assert double / single == pytest.approx(2.0, rel=0.01)
    time = np.linspace(0, 4 * PERIOD, 20001)
    value = 100e-6 * np.sin(4 * np.pi * time / PERIOD)
    assert spur.fundamental(time, value, 0.0, 4)[0] < 1e-6


def test_fundamental_drift_sign():
    time, value = ripple(20e-6, drift=-3e-6)
    assert spur.fundamental(time, value, PERIOD, 4)[1] == pytest.approx(-3e-6, rel=0.01)


@pytest.mark.parametrize("start, cycles", [(PERIOD, 1), (PERIOD, 2.5), (4 * PERIOD, 3), (-PERIOD, 2)])
def test_fundamental_refuses_short_or_outside_window(start, cycles):
    time, value = ripple(100e-6, cycles=6)
    with pytest.raises(ValueError):
        spur.fundamental(time, value, start, cycles)


def test_spur_formula():
    assert spur.spur_dbc(3e9, 1e-3) == pytest.approx(20 * math.log10(6e-3), abs=1e-9)
    assert spur.spur_dbc(3e9, 2e-5) - spur.spur_dbc(3e9, 1e-5) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        spur.spur_dbc(3e9, 0.0)


def test_pulse_widths():
    time = np.linspace(0, 2e-9, 200001)
    value = np.where((time % 1e-9 > 0.2e-9) & (time % 1e-9 < 0.24e-9), 0.7, 0.0)
    widths = spur.pulse_widths(time, value, 0.35)
    assert widths == pytest.approx([40e-12, 40e-12], abs=0.05e-12)
    with pytest.raises(ValueError):
        spur.pulse_widths(time, np.zeros_like(time), 0.35)


@pytest.mark.parametrize("order", [1, -1])
def test_secant_offset(order):
    def drift(offset):
        return 1.5e6 * (offset + 2.1e-12)
    points = [(x, drift(x)) for x in (0.0, -3e-12)[::order]]
    assert spur.secant_offset(points) == pytest.approx(-2.1e-12, rel=1e-9)


VCO = """
.subckt vco vctrl band3 band2 band1 band0 pbias p1 p2 p3 vdd vss params: wire=1
Nvi pg vctrl vs vss nmos_slvt nfin=40 l=42n ; input
Rvi vs vss {2.5k*res_scale}
Nmd pg pg vdd vdd pmos_lvt nfin=36 l=42n
Nmt vring pg vdd vdd pmos_lvt nfin=144 l=42n
Cw_pg pg vss {0.15f*cap_scale}
.ends vco
"""


def test_vco_input_copy():
    lines = spur.vco_input(VCO)
    assert lines[0] == "Nvi_copy vi_pg vctrl vi_vs 0 nmos_slvt nfin=40 l=42n"
    assert "Rvi_copy vi_vs 0 {2.5k*res_scale}" in lines
    assert not any(line.startswith("Nmt") for line in lines)


def test_vco_input_as_netlisted():
    netlisted = VCO.replace(" params: wire=1", " wire=1").replace(" ; input", "")
    assert spur.vco_input(netlisted) == spur.vco_input(VCO)


def test_vco_input_changed():
    with pytest.raises(ValueError):
        spur.vco_input(VCO.replace("Rvi vs vss", "Rvi vs tail"))
    with pytest.raises(ValueError):
        spur.vco_input(VCO.replace("vctrl vs", "bias vs"))


def test_read_lock_garbled():
    with pytest.raises(ValueError):
        spur.read_lock(os.path.join(CASES, "spur_garbled.txt"))


def test_read_lock_missing(tmp_path):
    with pytest.raises(ValueError):
        spur.read_lock(str(tmp_path / "none.txt"))
    path = tmp_path / "short.txt"
    path.write_text(" time v(vc)\n 0 0.35\n 1e-12 0.35\n")
    with pytest.raises(ValueError):
        spur.read_lock(str(path))


def test_power_up_decks():
    ramp = spur.lock_deck("header.sp", "cells.sp", VCO, 0.36, 0.0, 1, power_up="ramp", code=6)
    assert "vsupply vdd 0 PWL(0 0 2e-10 {vdd})" in ramp
    assert "vholdvc vc 0 PWL(0 0 2e-10 0.36)" in ramp
    assert "vref ref_in 0 0" in ramp
    assert "tran 1e-12 2e-09 0 2e-11" in ramp and "wrnodev ramp.txt" in ramp
    hold = spur.lock_deck("header.sp", "cells.sp", VCO, 0.36, 0.0, 1, "ramp.inc", power_up="hold", code=6)
    assert "vsupply vdd 0 {vdd}" in hold and "vholdvc vc 0 0.36" in hold
    assert ".include ramp.inc" in hold
    assert "tran 1e-12 2.98e-07 0 1e-10" in hold and "wrnodev nodes.txt" in hold
    lock = spur.lock_deck("header.sp", "cells.sp", VCO, 0.36, 1e-12, 8, "start.inc", code=6)
    assert ".ic v(vc)=0.36 v(xlpf.series)=0.36 v(vctrl)=0.36" in lock
    assert "vholdvc" not in lock and "wrnodev" not in lock


@pytest.mark.parametrize("code, levels", [(6, "0 vdd vdd 0"), (9, "vdd 0 0 vdd")])
def test_pump_code_bits(code, levels):
    deck = spur.lock_deck("header.sp", "cells.sp", VCO, 0.36, 0.0, 8, "start.inc", code=code)
    assert f"xcp up upb dn dnb {levels} vc nbias pbias vdd 0 cp" in deck
    for wrong in (None, 0, 16):
        with pytest.raises(ValueError):
            spur.lock_deck("header.sp", "cells.sp", VCO, 0.36, 0.0, 8, "start.inc", code=wrong)


def test_table_code():
    table = os.path.join(CASES, "model_pump_table.svh")
    assert [spur.table_code(band, table) for band in (0, 1, 4, 15)] == [8, 7, 6, 3]
    with pytest.raises(ValueError):
        spur.table_code(16, table)
    with pytest.raises(OSError):
        spur.table_code(0, os.path.join(CASES, "absent.svh"))


def test_up_current_deck():
    deck = spur.up_current_deck("header.sp", "cells.sp", 0.7, 6, 0.3642)
    assert "alter vicp1 dc = 0.7" in deck and "alter vicp2 dc = 0.7" in deck
    assert "alter vicp0 dc = 0" in deck and "alter vicp3 dc = 0" in deck
    assert "alter vvc dc = 0.3642" in deck and "echo figure up 6 0.3642 $&i(vvc)" in deck


@pytest.mark.parametrize("first", [0.0, -2e-12])
def test_balance_finds_the_zero(first):
    def measure(offset, index):
        return {"drift": 0.9e6 * (offset + 1.7e-12) + 0.05e-6 * math.sin(offset * 1e12)}
    results, best, slope = spur.balance(measure, first, 1.2e6)
    assert abs(results[best]["drift"]) <= spur.DRIFT_TOLERANCE
    assert best == pytest.approx(-1.7e-12, abs=spur.DRIFT_TOLERANCE / 0.9e6 + 0.1e-12)
    assert slope == pytest.approx(0.9e6, rel=0.1)
    assert len(results) <= 3


def test_balance_refuses_no_slope_or_no_zero():
    with pytest.raises(ValueError):
        spur.balance(lambda offset, index: {"drift": 1e-6}, 0.0, 0.0)
    with pytest.raises(ValueError):
        spur.balance(lambda offset, index: {"drift": 1e-6}, 0.0, 1e6)


def test_ic_lines(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* Intermediate Transient Solution\n.ic v(vc) = 0.36\n.ic v(xcp.dump) = 0.3599\n")
    assert spur.ic_lines(str(path)) == [".ic v(vc) = 0.36\n", ".ic v(xcp.dump) = 0.3599\n"]
    with pytest.raises(spur.ring.SimulationError):
        spur.ic_lines(str(tmp_path / "absent.txt"))
    path.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(ValueError):
        spur.ic_lines(str(path))


def test_balance_single_run_only_when_allowed():
    def measure(offset, index):
        return {"drift": 0.9e6 * offset}
    results, best, slope = spur.balance(measure, 0.1e-12, 0.9e6, single=True)
    assert len(results) == 1 and best == 0.1e-12 and slope is None
    results, best, slope = spur.balance(measure, 0.1e-12, 0.9e6)
    assert len(results) == 2 and slope == pytest.approx(0.9e6)


def test_balance_to_a_tighter_tolerance():
    def measure(offset, index):
        return {"drift": 0.9e6 * (offset + 1.9e-12)}
    results, best, slope = spur.balance(measure, -1.7e-12, 0.9e6, single=True, tolerance=0.1e-6)
    assert len(results) == 2 and abs(results[best]["drift"]) <= 0.1e-6
    results, best, slope = spur.balance(measure, -1.7e-12, 0.9e6, single=True)
    assert len(results) == 1 and slope is None
