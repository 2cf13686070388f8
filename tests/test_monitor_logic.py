import copy
import math
import os
import shutil
import stat
import sys
from fractions import Fraction

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.append(os.path.join(os.path.dirname(__file__), ".."))
import monitor_logic
import monitor_transfer
from readout import monitor as monitor_readout

pytestmark = pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not installed")

RATE = Fraction(9, 28)

# a noiseless clock puts the samples of a case on a few distinct periods, so the in-place step and the variance are
# both quantised. On the centred ideal line every case of the bench's rates and phases at 20 ps read within 2.3 ps,
# inside one step.
QUANTISATION_BOUND_PS = 2.9


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return monitor_logic.build(str(tmp_path_factory.mktemp("monitor_logic")))


def centred_line(step_s=2.9e-12):
    return monitor_logic.ideal_transfer(step_s=step_s, offset_s=0.0, skew_s=0.0)


def test_unmodulated_clock_reads_the_quantisation_limit(binary, tmp_path):
    # interval 249.8 - 8.2 k ps against thresholds at -6 + 2.9 i ps: hit[0] falls at code 32, and the centring
    # passes 31 (1 one) and 30 (4 ones) to stop at 29 (7 ones). Code 28 gives 10 ones, so r = 3 and
    # s = 250 / (29 x 3 + 7 - 1/2) = 2.674 ps.
    result = monitor_logic.run(monitor_logic.ideal_transfer(), RATE, 0.0, 0.0, workdir=tmp_path, binary=binary)
    assert result.frozen_code == 32
    assert result.cal_code == 29
    assert not result.cal_clip
    assert result.registers["cal_sum_upper"] == 32767 * 7
    assert result.registers["cal_sum_lower"] == 32768 * 10
    assert result.registers["histogram"] == [0] * 7 + [4095] + [0] * 9
    assert result.step_ps == pytest.approx(250 / 93.5, rel=1e-9)
    assert result.reading_ps == 0.0
    assert result.span_bins == 0


def test_modulation_reads_its_amplitude(binary, tmp_path):
    result = monitor_logic.run(centred_line(), RATE, 0.0, 20e-12, workdir=tmp_path, binary=binary)
    assert not result.cal_clip
    assert abs(result.error_ps) <= QUANTISATION_BOUND_PS
    assert 5 <= result.span_bins <= 8


def test_swapped_rate_or_phase_keeps_the_reading(binary, tmp_path):
    cases = [monitor_logic.case(rate, phase, 20e-12) for rate, phase in
             ((Fraction(9, 28), 0.0), (Fraction(5, 11), 0.0), (Fraction(9, 28), math.pi / 2), (Fraction(5, 11), math.pi / 2))]
    readings = [result.reading_ps for result in monitor_logic.run_cases(centred_line(), cases, tmp_path, binary)]
    assert max(readings) - min(readings) <= QUANTISATION_BOUND_PS
    assert all(abs(reading - 20.0) <= QUANTISATION_BOUND_PS for reading in readings)


def dithered_line(step_s):
    # the calibration's dither over one step, as the monitor's dither cell gives it
    transfer = centred_line(step_s)
    transfer["dither_s"] = [setting * step_s / 8 for setting in range(8)]
    return transfer


def test_double_step_halves_the_width(binary, tmp_path):
    cases = [monitor_logic.case(RATE, 0.0, 20e-12)]
    fine = monitor_logic.run_cases(dithered_line(2.9e-12), cases, tmp_path / "fine", binary)[0]
    coarse = monitor_logic.run_cases(dithered_line(5.8e-12), cases, tmp_path / "coarse", binary)[0]
    assert coarse.sigma_bins / fine.sigma_bins == pytest.approx(0.5, abs=0.08)
    assert coarse.step_ps / fine.step_ps == pytest.approx(2.0, abs=0.15)
    assert coarse.unit_bins / fine.unit_bins == pytest.approx(0.5, abs=0.05)


def hysteretic_line():
    transfer = monitor_logic.uneven_transfer()
    transfer["thresholds_s"][1] = [value + 0.4e-12 for value in transfer["thresholds_s"][1]]
    return transfer


def test_testbench_sample_is_the_transfer_prediction(binary, tmp_path):
    # the testbench's arithmetic against monitor_transfer.predict, sample by sample, with the previous decisions
    transfer = hysteretic_line()
    result = monitor_logic.run(transfer, Fraction(5, 11), 1.0, 20e-12, log=True, workdir=tmp_path, binary=binary)
    previous = [0] * 16
    after_one = 0
    for sample in result.samples:
        bits, margin = monitor_transfer.predict(transfer, sample.period_s, sample.code, previous, sample.dither)
        assert list(sample.bits) == bits
        assert sample.interval_s == monitor_transfer.interval(transfer, sample.period_s, sample.code, sample.dither)
        assert sample.margin_s == pytest.approx(margin, rel=1e-12, abs=1e-21)
        after_one += sum(previous)
        previous = bits
    assert after_one > 0
    assert len(result.samples) > 65535


def test_pipeline_matches_the_state_machine(binary, tmp_path):
    # the frozen code, the calibration sums and the histogram from the logged samples, each at the cycle that the
    # state machine's comments give it
    transfer = monitor_logic.ideal_transfer()
    result = monitor_logic.run(transfer, RATE, 0.5, 20e-12, log=True, workdir=tmp_path, binary=binary)
    samples = result.samples
    assert [sample.cycle for sample in samples] == list(range(samples[0].cycle, samples[0].cycle + len(samples)))

    climb = next(index for index, sample in enumerate(samples) if index and not sample.bits[0] and samples[index - 1].bits[0])
    assert samples[climb].code == result.frozen_code
    assert [sample.code for sample in samples[:climb + 1]] == list(range(climb + 1))

    order = monitor_readout.calibration_order()
    base = result.cal_code
    codes = np.array([sample.code for sample in samples])
    ones = np.array([sum(sample.bits) for sample in samples])
    wanted = base - order
    starts = [index for index in range(climb, len(samples) - len(order))
              if np.array_equal(codes[index:index + 64], wanted[:64])
              and np.array_equal(codes[index:index + len(order)], wanted)]
    assert len(starts) == 1
    window = slice(starts[0], starts[0] + len(order))
    assert int(ones[window][order == 0].sum()) == result.registers["cal_sum_upper"]
    assert int(ones[window][order == 1].sum()) == result.registers["cal_sum_lower"]

    # the last sample counted is that of the cycle three edges before the one where DONE was seen
    histogram = result.registers["histogram"]
    last = result.cycles - 3 - samples[0].cycle
    counted = ones[last + 1 - sum(histogram):last + 1]
    assert np.bincount(counted, minlength=17).tolist() == histogram
    assert {sample.code for sample in samples[last + 1 - sum(histogram):last + 1]} == {result.registers["coarse_code"]}


def sequence_states(count):
    # the calibration's sequence register cycle by cycle, its bit 0 being the order of codes
    state, states = 0xFFFF, []
    for _ in range(count):
        states.append(state)
        feedback = (state ^ (state >> 1) ^ (state >> 3) ^ (state >> 12)) & 1
        state = (state >> 1) | (feedback << 15)
    return np.array(states)


def test_sequence_register_gives_the_readout_order():
    assert np.array_equal(sequence_states(monitor_readout.CALIBRATION_CYCLES) & 1, monitor_readout.calibration_order())


def test_dither_follows_the_sequence_and_moves_the_sums(binary, tmp_path):
    # unmodulated ideal line: 12.0 ps at code 29 lies 2.3 ps below the threshold of cell 7, and 20.2 ps at code 28
    # lies 2.8 ps below that of cell 10. With 0.5 ps a setting, settings 5 to 7 add one hit at 29 and settings 6
    # and 7 add one at 28, so the sums rise by those cycles only.
    transfer = monitor_logic.ideal_transfer()
    transfer["dither_s"] = [setting * 0.5e-12 for setting in range(monitor_transfer.DITHERS)]
    result = monitor_logic.run(transfer, RATE, 0.0, 0.0, log=True, workdir=tmp_path, binary=binary)
    assert result.frozen_code == 32
    assert result.cal_code == 29

    states = sequence_states(monitor_readout.CALIBRATION_CYCLES)
    lower, dither = states & 1, (states >> 1) & 7
    assert result.registers["cal_sum_upper"] == 32767 * 7 + int(np.sum((lower == 0) & (dither >= 5)))
    assert result.registers["cal_sum_lower"] == 32768 * 10 + int(np.sum((lower == 1) & (dither >= 6)))
    assert np.sum((lower == 0) & (dither >= 5)) > 10000

    # sample by sample: the dither in each calibration cycle and 0 in every other, and its delay in the interval
    samples = result.samples
    codes = np.array([sample.code for sample in samples])
    wanted = 29 - lower
    starts = [index for index in range(len(samples) - len(wanted))
              if np.array_equal(codes[index:index + 64], wanted[:64])
              and np.array_equal(codes[index:index + len(wanted)], wanted)]
    assert len(starts) == 1
    driven = np.array([sample.dither for sample in samples])
    window = slice(starts[0], starts[0] + len(wanted))
    assert np.array_equal(driven[window], dither)
    outside = np.ones(len(samples), dtype=bool)
    outside[window] = False
    # the two cycles driven after the last counted sample carry the sequence on, and are flushed
    assert np.array_equal(driven[window.stop:window.stop + 2], dither[:2])
    outside[window.stop:window.stop + 2] = False
    assert not np.any(driven[outside])
    for sample in samples:
        assert sample.interval_s == monitor_transfer.interval(transfer, sample.period_s, sample.code, sample.dither)


def test_seeded_jitter(binary, tmp_path):
    # 2 ps rms of period jitter on an unmodulated clock: the logged periods carry it, the histogram widens to
    # sqrt((2 / 2.9)^2 + 1/12) bins, and one seed gives one run
    transfer = centred_line()
    first = monitor_logic.run(transfer, RATE, 0.0, 0.0, jitter_s=2e-12, seed=7, log=True, workdir=tmp_path,
                              binary=binary)
    spread = np.std([sample.period_s for sample in first.samples]) * 1e12
    assert spread == pytest.approx(2.0, rel=0.03)
    assert first.sigma_bins == pytest.approx(np.sqrt((2 / 2.9) ** 2 + 1 / 12), rel=0.1)
    again = monitor_logic.run(transfer, RATE, 0.0, 0.0, jitter_s=2e-12, seed=7, workdir=tmp_path, binary=binary)
    other = monitor_logic.run(transfer, RATE, 0.0, 0.0, jitter_s=2e-12, seed=8, workdir=tmp_path, binary=binary)
    assert again.registers == first.registers
    assert other.registers["histogram"] != first.registers["histogram"]


def fake(result, error):
    return monitor_logic.Result(**(result._asdict() | {"error_ps": error}))


def test_worst_in_both_orders(binary, tmp_path):
    result = monitor_logic.run(centred_line(), RATE, 0.0, 20e-12, workdir=tmp_path, binary=binary)
    small, large, negative = fake(result, 1.5), fake(result, 3.0), fake(result, -3.5)
    assert monitor_logic.worst([small, large]) is large
    assert monitor_logic.worst([large, small]) is large
    assert monitor_logic.worst([negative, large, small]) is negative
    assert monitor_logic.worst([small, large, negative]) is negative
    with pytest.raises(ValueError):
        monitor_logic.worst([])


def test_threshold_step_known_answer():
    assert monitor_logic.threshold_step_ps(monitor_logic.ideal_transfer()) == pytest.approx(2.9)
    # the first cell sits 1.1 ps above the line of the others: 2.9 - 7.5 x 1.1 / 340
    assert monitor_logic.threshold_step_ps(monitor_logic.uneven_transfer()) == pytest.approx(2.9 - 8.25 / 340)
    falling = monitor_logic.ideal_transfer()
    falling["thresholds_s"] = [row[::-1] for row in falling["thresholds_s"]]
    assert monitor_logic.threshold_step_ps(falling) == pytest.approx(-2.9)


def test_uneven_line_keeps_its_average_unit():
    delays = monitor_logic.uneven_transfer()["coarse_delay_s"]
    assert delays[63] / 63 == pytest.approx(8.2e-12)
    assert delays[30] - delays[29] == pytest.approx(1.05 * 8.2e-12)


@pytest.mark.parametrize("damage", [
    lambda t: t.pop("thresholds_s"),
    lambda t: t["coarse_delay_s"].pop(),
    lambda t: t.update(gate_skew_s=float("nan")),
])
def test_garbled_transfer_fails(damage, binary, tmp_path):
    transfer = copy.deepcopy(monitor_logic.ideal_transfer())
    damage(transfer)
    with pytest.raises(ValueError):
        monitor_logic.run(transfer, RATE, 0.0, 20e-12, workdir=tmp_path, binary=binary)


def test_truncated_transfer_text_fails(binary, tmp_path):
    path = tmp_path / "transfer.txt"
    monitor_logic.write_transfer(monitor_logic.ideal_transfer(), path)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:50]))
    cases = tmp_path / "cases.txt"
    cases.write_text(monitor_logic.case_line(monitor_logic.case(RATE, 0.0, 20e-12)))
    with pytest.raises(monitor_logic.MonitorLogicError, match="garbled|ends"):
        monitor_logic.simulate(binary, str(path), str(cases), str(tmp_path))
    with pytest.raises(monitor_logic.MonitorLogicError):
        monitor_logic.simulate(binary, str(tmp_path / "none.txt"), str(cases), str(tmp_path))


def test_line_that_cannot_reach_the_period_fails(binary, tmp_path):
    transfer = monitor_logic.ideal_transfer(unit_s=2e-12)
    with pytest.raises(monitor_logic.MonitorLogicError, match="went_idle|range_error"):
        monitor_logic.run(transfer, RATE, 0.0, 20e-12, workdir=tmp_path, binary=binary)


def test_time_out_fails(binary, tmp_path):
    entry = monitor_logic.case(RATE, 0.0, 20e-12)
    with pytest.raises(monitor_logic.MonitorLogicError, match="timeout"):
        monitor_logic.run_cases(monitor_logic.ideal_transfer(), [entry], tmp_path, binary, limit=5000)


def script(tmp_path, body):
    path = tmp_path / "simulator"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


@pytest.mark.parametrize("body", ["exit 3", "echo cases = 1", "true", "echo 'case = 0'; echo 'end = 0'; echo 'cases = 1'"])
def test_broken_simulator_fails(body, tmp_path):
    entry = monitor_logic.case(RATE, 0.0, 20e-12)
    with pytest.raises(monitor_logic.MonitorLogicError):
        monitor_logic.run_cases(monitor_logic.ideal_transfer(), [entry], tmp_path, script(tmp_path, body))


GOOD = "\n".join(["case = 0"] + [f"{name} = 0" for name in monitor_logic.REGISTERS]
                 + ["histogram = " + " ".join(["0"] * 17), "end = 0", "cases = 1"])


def test_registers_parse():
    blocks = monitor_logic.parse_registers(GOOD, 1)
    assert blocks[0]["histogram"] == [0] * 17 and blocks[0]["cal_base"] == 0


@pytest.mark.parametrize("text", [
    GOOD.replace("cal_base = 0\n", ""),
    GOOD.replace("cal_base = 0", "cal_base = x"),
    GOOD.replace("cal_base = 0", "cal_base = 0\ncal_base = 1"),
    GOOD.replace("end = 0", ""),
    GOOD.replace("cases = 1", "cases = 2"),
    GOOD.replace("histogram = 0 0", "histogram = 0"),
    GOOD + "\n%Error: monitor_transfer_tb.sv:1: something",
    GOOD.replace("case = 0", "case = 1"),
    "",
])
def test_garbled_registers_fail(text):
    with pytest.raises(monitor_logic.MonitorLogicError):
        monitor_logic.parse_registers(text, 1)


@pytest.mark.parametrize("flag", ["timeout", "went_idle", "start_error", "range_error", "arm_refused"])
def test_error_flags_fail(flag):
    registers = monitor_logic.parse_registers(GOOD, 1)[0] | {flag: 1}
    with pytest.raises(monitor_logic.MonitorLogicError, match=flag):
        monitor_logic.reading(registers, 250e-12)


@pytest.mark.parametrize("arguments", [
    dict(rate=RATE, phase=0.0, amplitude_s=-1e-12), dict(rate=RATE, phase=float("nan"), amplitude_s=20e-12),
    dict(rate=RATE, phase=0.0, amplitude_s=20e-12, period_s=0.0), dict(rate=RATE, phase=0.0, amplitude_s=20e-12, start_code=64),
    dict(rate=RATE, phase=0.0, amplitude_s=20e-12, jitter_s=-1e-12), dict(rate=RATE, phase=0.0, amplitude_s=20e-12, seed=0),
])
def test_bad_case_fails(arguments):
    with pytest.raises(ValueError):
        monitor_logic.case(**arguments)
