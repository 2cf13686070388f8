import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import monitor_direct
import monitor_transfer

VDD = 0.7
PS = 1e-12
ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".",
       "SIGNOFF_VDD": "0.7", "WIRE": "1"}


def ideal(unit=8e-12, step=3e-12, skew=-0.5e-12, offset=1e-12):
    return {
        "format": monitor_transfer.FORMAT,
        "coarse_delay_s": [code * unit for code in range(64)],
        "gate_skew_s": skew,
        "thresholds_s": [[offset + cell * step for cell in range(16)],
                         [offset + cell * step + 0.2e-12 for cell in range(16)]],
        "dither_s": [0.0] * 8,
    }


def rise_of(cycle):
    return monitor_direct.REF_START + cycle * monitor_direct.REFERENCE


def trace(time, changes, initial):
    # rail to rail, each change a 10 ps ramp centred on its time
    points = [(0.0, initial * VDD)]
    value = initial
    for moment, new in sorted(changes):
        if new == value:
            continue
        points += [(moment - 5 * PS, value * VDD), (moment + 5 * PS, new * VDD)]
        value = new
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def cycle_spec(cycle, code, hits, state=3, start_index=None, start_delay=40 * PS, stop_delay=40 * PS,
               interval=10 * PS, clock=None, stop_index=None):
    # a cycle whose start and stop come from the clock edges after its release
    release = rise_of(cycle) + monitor_direct.REFERENCE / 2 + 30 * PS
    first = int(np.searchsorted(clock, release)) if start_index is None else start_index
    second = first + 1 if stop_index is None else stop_index
    start, stop = clock[first] + start_delay, clock[second] + stop_delay
    return {"cycle": cycle, "code": code, "hits": hits, "state": state, "release": release, "start": start,
            "stop": stop, "start_d": start + 250 * PS, "stop_d": start + 250 * PS + interval}


def clock_edges(count=80, period=250 * PS):
    return monitor_direct.CLOCK_START + period * np.arange(count)


def synthetic(specs, clock, last, frozen=0, initial_hits=None, skip=()):
    stop = monitor_direct.stop_time(last)
    time = np.arange(0.0, stop + 20 * PS, 1 * PS)
    wave = {"time": time}
    changes = {net: [] for net in monitor_direct.VECTORS}
    initial = {net: 0 for net in monitor_direct.VECTORS}
    initial["clear"] = 1

    clock = clock[clock < stop]
    changes["ext"] = [(edge, 1) for edge in clock] + [(edge + 125 * PS, 0) for edge in clock]
    for cycle in range(last + 2):
        changes["refb"] += [(rise_of(cycle), 0), (rise_of(cycle) + monitor_direct.REFERENCE / 2, 1)]
    initial["refb"] = 1
    changes["arm"] = [(rise_of(1) + 30 * PS, 1)]

    hits = initial_hits or [1] * 16
    for net, value in zip(monitor_direct.HIT_NETS + monitor_direct.RETIMED_NETS, hits + hits):
        initial[net] = value
    for spec in specs:
        after = rise_of(spec["cycle"] + 1)
        changes["clear"] += [(spec["release"], 0), (after + 30 * PS, 1)]
        for net in ("start", "stop"):
            changes[f"xmonitor.{net}"] += [(spec[net], 1), (after + 40 * PS, 0)]
        for net in ("start_d", "stop_d"):
            changes[f"xmonitor.{net}"] += [(spec[net], 1), (after + 300 * PS, 0)]
        for net, bit in zip(monitor_direct.CODE_NETS, monitor_direct.code_bits(spec["code"])):
            changes[net].append((rise_of(spec["cycle"]) + 30 * PS, bit))
        for net, bit in zip(("s1_level", "s0_level"), ((spec["state"] >> 1) & 1, spec["state"] & 1)):
            changes[net].append((rise_of(spec["cycle"]) + 20 * PS, bit))
        for cell in range(16):
            changes[f"xmonitor.h{cell}"].append((spec["stop_d"] + 100 * PS, spec["hits"][cell]))
            changes[f"q{cell}"].append((after + monitor_direct.REFERENCE / 2 + 30 * PS, spec["hits"][cell]))
    for net, bit in zip(monitor_direct.FROZEN_NETS, monitor_direct.code_bits(frozen)):
        initial[f"{net}_level"] = bit

    for net in monitor_direct.VECTORS:
        if net not in skip:
            wave[f"v({net})"] = trace(time, changes[net], initial[net])
    return wave


THERMOMETER = [1, 1, 1] + [0] * 13


def test_clean_sample_reads_its_edges():
    clock = clock_edges()
    clock[27] += 3 * PS
    spec = cycle_spec(1, 30, THERMOMETER, clock=clock, interval=9.5 * PS)
    wave = synthetic([spec], clock, 1)
    [sample] = monitor_direct.read_samples(wave, VDD, 1)
    assert sample["code"] == 30 and sample["state"] == "VDL"
    assert sample["start_edge"] == pytest.approx(clock[26], abs=1e-16)
    # the clock edge after the start's one is late by 3 ps, so the period is 253 ps
    assert sample["period"] == pytest.approx(253 * PS, abs=1e-16)
    assert sample["interval"] == pytest.approx(9.5 * PS, abs=1e-16)
    assert sample["previous"] == [1] * 16
    assert sample["hits"] == THERMOMETER and sample["bits"] == THERMOMETER
    assert sample["flags"] == []


def test_unarmed_cycle_is_not_read():
    clock = clock_edges()
    wave = synthetic([cycle_spec(1, 30, THERMOMETER, clock=clock)], clock, 1)
    assert [sample["cycle"] for sample in monitor_direct.read_samples(wave, VDD, 1)] == [1]


@pytest.mark.parametrize("start_delay,stop_delay", [(45 * PS, 40 * PS), (40 * PS, 45 * PS)])
def test_start_off_its_edge_is_flagged(start_delay, stop_delay):
    clock = clock_edges()
    wave = synthetic([cycle_spec(1, 30, THERMOMETER, clock=clock, start_delay=start_delay,
                                 stop_delay=stop_delay)], clock, 1)
    [sample] = monitor_direct.read_samples(wave, VDD, 1)
    assert len(sample["flags"]) == 1 and "off its edge" in sample["flags"][0]
    assert f"{(start_delay - stop_delay) * 1e12:+.2f} ps" in sample["flags"][0]


def test_start_on_the_wrong_edge_is_flagged():
    clock = clock_edges()
    release = rise_of(1) + monitor_direct.REFERENCE / 2 + 30 * PS
    first = int(np.searchsorted(clock, release))
    wave = synthetic([cycle_spec(1, 30, THERMOMETER, clock=clock, start_index=first, stop_index=first + 2)],
                     clock, 1)
    [sample] = monitor_direct.read_samples(wave, VDD, 1)
    assert sample["flags"] == ["start and stop 2 clock edges apart"]
    assert sample["period"] == pytest.approx(500 * PS, abs=1e-16)


def test_swapped_start_and_stop_are_flagged_and_disagree():
    clock = clock_edges()
    release = rise_of(1) + monitor_direct.REFERENCE / 2 + 30 * PS
    first = int(np.searchsorted(clock, release))
    wave = synthetic([cycle_spec(1, 30, THERMOMETER, clock=clock, start_index=first + 1, stop_index=first)],
                     clock, 1)
    [sample] = monitor_direct.read_samples(wave, VDD, 1)
    assert "stop before start" in sample["flags"]
    [row] = monitor_direct.compare([sample], ideal())
    assert row["predicted"] is None and not row["inside"] and row["differing"]


def sample(bits, period=250 * PS, code=30, previous=None, state="VDL", cycle=5):
    return {"cycle": cycle, "state": state, "code": code, "period": period, "interval": 0.0,
            "previous": previous or [0] * 16, "bits": bits, "hits": bits, "flags": []}


def test_compare_agreement_and_both_sides_of_the_band():
    transfer = ideal()
    # 250 ps at code 30 leaves 9.5 ps: cells 0 to 2 hit, cell 3 at 10 ps misses by 0.5 ps
    agree, outside, inside = monitor_direct.compare([
        sample(THERMOMETER),
        sample([1, 1, 1, 1] + [0] * 12),
        sample([1, 1, 1, 1] + [0] * 12, period=250.4 * PS),
    ], transfer)
    assert agree["differing"] == [] and agree["margin"] == pytest.approx(0.5 * PS)
    assert outside["differing"] == [3] and not outside["inside"]
    # 9.9 ps lies 0.1 ps under cell 3, so a hit read there differs inside the band
    assert inside["differing"] == [3] and inside["inside"]


@pytest.mark.parametrize("bits", [[1, 1, 1, 1, 1] + [0] * 11, [1, 1, 0, 1] + [0] * 12])
def test_band_takes_the_worst_differing_cell(bits):
    # at 9.9 ps cell 3 is 0.1 ps away and cell 4 (13 ps) or cell 2 (7 ps) far, so the sample is outside either way
    [row] = monitor_direct.compare([sample(bits, period=250.4 * PS)], ideal())
    assert len(row["differing"]) == 2 and not row["inside"]


def test_previous_decisions_pick_the_threshold():
    # 10.1 ps against cell 3 at 10 ps after a 0 and 10.2 ps after a 1
    zero, one = monitor_direct.compare([sample([1, 1, 1, 1] + [0] * 12, period=250.6 * PS),
                                        sample([1, 1, 1, 1] + [0] * 12, period=250.6 * PS, previous=[1] * 16)],
                                       ideal())
    assert zero["differing"] == [] and one["differing"] == [3]


def test_retime_mismatch_is_caught():
    row = sample(THERMOMETER)
    row["hits"] = [1, 1] + [0] * 14
    [compared] = monitor_direct.compare([row], ideal())
    assert not compared["retimed"]


def climb(codes, transfer, first_cycle=1):
    rows = []
    for index, code in enumerate(codes):
        predicted, _ = monitor_transfer.predict(transfer, 250 * PS, code, [1] * 16)
        rows.append(sample(predicted, code=code, state="DLL", cycle=first_cycle + index, previous=[1] * 16))
    return rows


def test_freeze_prediction_and_summary():
    transfer = ideal()
    rows = climb([29, 30, 31, 32, 33], transfer)
    rows += [sample(monitor_transfer.predict(transfer, 250 * PS, 28, [1] * 16)[0], code=28, cycle=10 + index,
                    previous=[1] * 16) for index in range(16)]
    compared = monitor_direct.compare(rows, transfer)
    result = monitor_direct.summary(compared, 32)
    assert result["freeze_predicted"] == 32 and result["failures"] == []
    assert result["vdl_samples"] == 16 and result["disagreements_outside"] == 0
    assert monitor_direct.summary(compared, 31)["failures"] == [
        "the state machine froze at code 31, the transfer predicts 32"]
    assert "fewer than 16" in monitor_direct.summary(compared[:-1], 32)["failures"][0]


def test_no_freeze_in_the_climb_fails():
    transfer = ideal()
    with pytest.raises(monitor_direct.DirectError):
        monitor_direct.predicted_freeze(monitor_direct.compare(climb([20, 21, 22], transfer), transfer))


def test_plan_from_the_transfer():
    # 249.5 ps less 8 ps a code reaches cell 0 (1.2 ps after a hit) at code 32; codes 31, 30 and 29 read
    # 1, 3 and 6 hits, so the centring stops at 29, the first to average 5; the run reads 16 samples after the freeze
    transfer = ideal()
    assert monitor_direct.freeze_estimate(transfer) == 32
    assert monitor_direct.centre_steps(transfer, 32) == 3
    assert monitor_direct.plan(transfer) == (29, 32, 1 + 3 + 2 + 15 + 2)
    assert monitor_direct.plan(transfer, 0) == (0, 32, 1 + 32 + 2 + 15 + 2)
    for code in (32, 64, -1):
        with pytest.raises((monitor_direct.DirectError, ValueError)):
            monitor_direct.plan(transfer, code)


def test_clock_modulation():
    # 9/28 of the reference repeats after 448 clock periods
    periods = np.diff(monitor_direct.clock_edges(200e-9))[:448]
    assert periods.mean() == pytest.approx(250 * PS, abs=0.1 * PS)
    assert periods.max() - periods.min() == pytest.approx(20 * PS, abs=0.05 * PS)


def test_interval_change_takes_the_largest():
    def runs(first, second):
        return ([{"cycle": 1, "interval": 10 * PS, "bits": [0]}, {"cycle": 2, "interval": 12 * PS, "bits": [1]}],
                [{"cycle": 1, "interval": 10 * PS + first, "bits": [0]},
                 {"cycle": 2, "interval": 12 * PS + second, "bits": [1]}])
    for first, second in ((0.03 * PS, -0.08 * PS), (-0.08 * PS, 0.03 * PS)):
        assert monitor_direct.interval_change(*runs(first, second))["interval_change"] == pytest.approx(0.08 * PS)
    coarse, fine = runs(0.0, 0.0)
    with pytest.raises(monitor_direct.DirectError):
        monitor_direct.interval_change(coarse, fine[:1])


def test_deck_carries_the_logic_and_the_steps():
    lines = monitor_direct.deck(ENV, "/lib/monitor_cosim.so", 5, 10e-9, monitor_direct.clock_edges(10e-9))
    text = "\n".join(lines)
    assert "set num_threads=1" in lines
    assert 'simulation="/lib/monitor_cosim.so"' in text
    # start code 5 most significant bit first, after ref_clk reset_n enable hold
    assert "alogic [d_ref d_reset d_one d_zero d_zero d_zero d_zero d_one d_zero d_one d_q15" in text
    assert f"tran 1.0000e-12 1.000000e-08 0 {monitor_direct.MAX_STEP:.4e} uic" in lines
    assert f"chgtol={monitor_direct.CHARGE_TOLERANCE:.3e}" in text
    assert "Xdrive_clear vss vdd clear_src clear BUFx2_ASAP7_75t_R" in lines


@pytest.mark.parametrize("damage", ["missing", "level", "short", "double"])
def test_garbled_waveform_fails(damage):
    clock = clock_edges()
    spec = cycle_spec(1, 30, THERMOMETER, clock=clock)
    skip = ("xmonitor.stop_d",) if damage == "missing" else ()
    wave = synthetic([spec], clock, 1, skip=skip)
    if damage == "level":
        wave["v(c3)"] = np.full_like(wave["time"], VDD / 2)
    if damage == "short":
        keep = wave["time"] < monitor_direct.stop_time(1) - 0.5e-9
        wave = {key: value[keep] for key, value in wave.items()}
    if damage == "double":
        late = (wave["time"] > spec["stop"] + 50 * PS) & (wave["time"] < spec["stop"] + 80 * PS)
        wave["v(xmonitor.stop)"] = np.where(late, 0.0, wave["v(xmonitor.stop)"])
    with pytest.raises(monitor_direct.DirectError):
        monitor_direct.read_samples(wave, VDD, 1)


def test_missing_or_broken_waveform_file_fails(tmp_path):
    with pytest.raises(ValueError):
        monitor_direct.waves.read_wrdata(tmp_path / "direct.txt")
    broken = tmp_path / "broken.txt"
    broken.write_text(" time v(ext)\n 0 0\n 1e-12 x\n")
    with pytest.raises(ValueError):
        monitor_direct.waves.read_wrdata(broken)


def test_cosim_library_must_be_a_shared_library(tmp_path):
    with pytest.raises(monitor_direct.DirectError):
        monitor_direct.check_cosim(tmp_path / "monitor_cosim.so")
    garbled = tmp_path / "garbled.so"
    garbled.write_text("not a library")
    with pytest.raises(monitor_direct.DirectError):
        monitor_direct.check_cosim(garbled)
    library = tmp_path / "monitor_cosim.so"
    library.write_bytes(b"\x7fELF" + bytes(60))
    assert monitor_direct.check_cosim(library) == str(library)


@pytest.mark.parametrize("text", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    "Cannot open shared library ./monitor_cosim.so: no such file\n",
    "d_cosim failed to load simulation binary.\n",
    "tran simulation(s) aborted\n",
])
def test_log_trouble_fails(text):
    with pytest.raises(monitor_direct.DirectError):
        monitor_direct.check_log(text, 0)


def test_log_counts():
    text = "Total iterations = 120\nTransient timepoints = 40\nRejected timepoints = 3\n"
    monitor_direct.check_log(text, 0)
    assert monitor_direct.statistics(text) == {"iterations": 120, "timepoints": 40, "rejected": 3}
    with pytest.raises(monitor_direct.DirectError):
        monitor_direct.check_log(text, 1)
    with pytest.raises(monitor_direct.DirectError):
        monitor_direct.statistics("Total iterations = 120\n")


def test_whole_run_against_the_transfer(monkeypatch):
    monkeypatch.setattr(monitor_direct, "VDL_SAMPLES", 2)
    transfer = ideal()
    clock = clock_edges(count=120)
    specs, previous = [], [1] * 16
    for cycle, (code, state) in enumerate([(30, 1), (31, 1), (32, 1), (28, 3), (28, 3)], start=1):
        predicted, _ = monitor_transfer.predict(transfer, 250 * PS, code, previous)
        expected = monitor_transfer.interval(transfer, 250 * PS, code)
        specs.append(cycle_spec(cycle, code, predicted, state=state, clock=clock, interval=expected + 0.05 * PS))
        previous = predicted
    wave = synthetic(specs, clock, 5, frozen=32)
    assert monitor_direct.last_cycle(wave) == 5
    result = monitor_direct.analyse(wave, VDD, transfer)
    assert result["failures"] == []
    assert (result["samples"], result["vdl_samples"], result["start_code"]) == (5, 2, 30)
    assert (result["freeze_code"], result["freeze_predicted"]) == (32, 32)
    assert result["interval_error_mean"] == pytest.approx(0.05 * PS, abs=1e-16)

    # one sample read a cell more than the transfer gives, far from its threshold
    specs[4]["hits"] = [1] * 16
    result = monitor_direct.analyse(synthetic(specs, clock, 5, frozen=32), VDD, transfer)
    assert result["disagreements_outside"] == 1 and len(result["failures"]) == 1


@pytest.mark.parametrize("errors", [(0.03 * PS, -0.08 * PS), (-0.08 * PS, 0.03 * PS)])
def test_interval_error_takes_the_worst(errors):
    transfer = ideal()
    rows = climb([30, 31, 32], transfer)
    for row, error in zip(rows[1:], errors):
        row["interval"] = monitor_transfer.interval(transfer, 250 * PS, row["code"]) + error
    rows[0]["interval"] = monitor_transfer.interval(transfer, 250 * PS, 30)
    result = monitor_direct.summary(monitor_direct.compare(rows, transfer), 32)
    assert result["interval_error_worst"] == pytest.approx(-0.08 * PS, abs=1e-16)
    assert result["interval_error_mean"] == pytest.approx(-0.05 * PS / 3, abs=1e-16)


def test_last_cycle_of_a_run_that_stops_on_time():
    for last in (1, 6, 29):
        time = np.linspace(0.0, monitor_direct.stop_time(last), 11)
        assert monitor_direct.last_cycle({"time": time}) == last


@pytest.mark.parametrize("text", ["9/0", "fast", "-1/3", "0"])
def test_bad_modulation_rate_fails(text):
    with pytest.raises(ValueError):
        monitor_direct.modulation_rate(text)


def test_faster_modulation_moves_the_edges_less():
    def wander(rate):
        edges = monitor_direct.clock_edges(120e-9, rate)
        drift = edges - (monitor_direct.CLOCK_START + 250 * PS * np.arange(len(edges)))
        return drift.max() - drift.min()
    # a sum of the sinusoid's periods wanders 10 ps / sin(pi r / 16) peak to peak
    assert wander(monitor_direct.modulation_rate("9/28")) == pytest.approx(158.4 * PS, abs=1 * PS)
    assert wander(monitor_direct.modulation_rate("13/14")) == pytest.approx(55.0 * PS, abs=1 * PS)
