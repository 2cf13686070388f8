import functools
import json
import os
import subprocess
import sys
from fractions import Fraction

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from readout import __main__ as command
from readout import monitor as readout
from readout import registers

PERIOD_PS = 250.0
MODULATION_PS = 20.0
UNIT_RATIO = 2.69


def thermometer(delta, step):
    ones = int(np.sum(delta > step * np.arange(readout.WIDTH)))
    return "1" * ones + "0" * (readout.WIDTH - ones)


def codes_in_window(step, unit, modulation=MODULATION_PS, counts=(3, 2)):
    # the most adjacent codes that the window holds, best centred
    for count in counts:
        best = None
        for top in range(int(PERIOD_PS / unit) - 1, int(PERIOD_PS / unit) - 12, -1):
            lowest = PERIOD_PS - top * unit - modulation / 2
            highest = PERIOD_PS - (top - count + 1) * unit + modulation / 2
            margin = min(lowest, 15 * step - highest)
            if margin > step / 2 and (best is None or margin > best[1]):
                best = (top, margin)
        if best:
            return list(range(best[0], best[0] - count, -1))
    raise AssertionError("no codes fit the window")


def samples(step, unit, codes, phases, modulation=MODULATION_PS, chosen=None):
    # ideal elements: cell i turns on when the period exceeds the coarse delay by i steps
    periods = PERIOD_PS + modulation / 2 * np.sin(phases)
    if chosen is None:
        per_code = len(phases) // len(codes)
        chosen = [codes[index // per_code] for index in range(len(phases))]
    return [(code, thermometer(period - code * unit, step)) for code, period in zip(chosen, periods)]


def dense_phases(count):
    return 2 * np.pi * ((np.sqrt(5) - 1) / 2 * np.arange(count) % 1)


@pytest.mark.parametrize("step", [2.2, 3.0, 4.1])
@pytest.mark.parametrize("descending", [True, False])
def test_reading_over_offsets(step, descending):
    for offset in np.arange(8) / 8 * step:
        unit = UNIT_RATIO * step
        unit += offset / int(PERIOD_PS / unit)
        codes = codes_in_window(step, unit)
        if not descending:
            codes = codes[::-1]
        reading = readout.read(samples(step, unit, codes, dense_phases(400 * len(codes))), PERIOD_PS)
        assert reading.reading_ps == pytest.approx(MODULATION_PS, abs=1.0)
        assert reading.step_ps == pytest.approx(step, rel=0.04)
        assert reading.code == max(codes)


def test_half_modulation_reads_half():
    step, unit = 2.2, UNIT_RATIO * 2.2
    codes = codes_in_window(step, unit, modulation=10.0)
    reading = readout.read(samples(step, unit, codes, dense_phases(1200), modulation=10.0), PERIOD_PS)
    assert reading.reading_ps == pytest.approx(10.0, abs=1.0)


def spread_samples(step, unit, codes, offset=0.0, local=0.0):
    # periods evenly over four whole steps, so each mean bin is exact. The line has a threshold offset and a
    # local unit (1 + local) times the average below the top code, whose delay is exactly code x unit.
    periods = PERIOD_PS - 2 * step + 4 * step * (np.arange(600) + 0.5) / 600
    top = max(codes)
    taken = []
    for code in codes:
        delay = top * unit + (code - top) * unit * (1 + local)
        taken += [(code, thermometer(period - delay - offset, step)) for period in periods]
    return taken


@pytest.mark.parametrize("codes", [[30, 29], [29, 30]])
def test_step_known_answer(codes):
    # 30 x 8.1 + (m - 1/2) x 3.0 = 250 gives m = 2.833 at code 30 and r = 2.7
    taken = spread_samples(3.0, 8.1, codes)
    for order in (taken, taken[::-1]):
        calibration = readout.calibrate(readout.histogram_bins(order), PERIOD_PS)
        assert calibration.unit_bins == pytest.approx(2.7, abs=0.01)
        assert calibration.mean_bin == pytest.approx(2.833, abs=0.01)
        assert calibration.step_ps == pytest.approx(3.0, rel=0.002)
        assert calibration.code == 30


@pytest.mark.parametrize("offset, local", [(-6.5, 0.0), (0.0, 0.05), (0.0, -0.05), (-6.5, 0.05)])
def test_step_with_offset_and_local_unit(offset, local):
    # neither is visible in place, so the step follows T / (k r + m - 1/2) with the local r
    step, unit, code = 3.0, 8.1, 30
    taken = spread_samples(step, unit, [code, code - 1], offset, local)
    expected = PERIOD_PS / (code * unit * (1 + local) / step + (PERIOD_PS - code * unit - offset) / step)
    calibration = readout.calibrate(readout.histogram_bins(taken), PERIOD_PS)
    assert calibration.step_ps == pytest.approx(expected, rel=0.002)
    assert abs(calibration.step_ps / step - 1) < 0.08


class monitor:
    # the sample scheme of the earlier monitor bench, two blocks of samples a whole number of sampled
    # modulation periods apart, kept to document its quantisation miss; the bench now reads the state machine's
    # 65,535-cycle calibration and full histogram instead
    SAMPLES_PER_CODE = 14

    @staticmethod
    def block_length(rate):
        period = Fraction(rate).denominator
        return period * (monitor.SAMPLES_PER_CODE // period) if period <= monitor.SAMPLES_PER_CODE \
            else monitor.SAMPLES_PER_CODE

    @staticmethod
    def block_gap(rate):
        period = Fraction(rate).denominator
        return period * -(-(monitor.block_length(rate) + 1) // period)

    @staticmethod
    def sample_schedule(climb_codes, codes, rate):
        start, gap, length = len(climb_codes), monitor.block_gap(rate), monitor.block_length(rate)
        schedule = [(cycle, code, False) for cycle, code in enumerate(climb_codes)]
        schedule += [(start + index, codes[0], True) for index in range(length)]
        schedule.append((start + gap - 1, codes[1], False))
        schedule += [(start + gap + index, codes[1], True) for index in range(length)]
        return schedule


def scheduled(step, unit, codes, rate, start, alternate=False):
    # the bench's read samples, or the first cut's 14 samples a code alternating every cycle, of a clock
    # modulated at rate
    schedule = [(cycle, code) for cycle, code, read in monitor.sample_schedule([40] * 5, codes, rate) if read]
    if alternate:
        schedule = [(5 + index, codes[index % 2]) for index in range(2 * monitor.SAMPLES_PER_CODE)]
    cycles = np.array([cycle for cycle, _ in schedule])
    chosen = [code for _, code in schedule]
    return samples(step, unit, codes, start + 2 * np.pi * float(rate) * cycles, chosen=chosen)


@pytest.mark.parametrize("descending", [True, False])
def test_block_step_is_blind_to_the_modulation(descending):
    # with the unit exactly three steps every period reads three bins more at the lower code, so only the
    # mean bin's quantisation is left (under 1 %)
    step, unit = 3.0, 9.0
    codes = [26, 25] if descending else [25, 26]
    worst_blocks = worst_alternating = 0.0
    for rate in (Fraction(9, 28), Fraction(5, 11), Fraction(4, 13), Fraction(8, 7), Fraction(3, 7)):
        for start in np.arange(24) / 24 * 2 * np.pi + 0.013:
            blocks = readout.read(scheduled(step, unit, codes, rate, start), PERIOD_PS)
            assert blocks.unit_bins == pytest.approx(3.0, abs=1e-9)
            worst_blocks = max(worst_blocks, abs(blocks.step_ps / step - 1))
            if rate == Fraction(5, 11):
                alternating = readout.read(scheduled(step, unit, codes, rate, start, True), PERIOD_PS)
                worst_alternating = max(worst_alternating, abs(alternating.step_ps / step - 1))
    assert worst_blocks < 0.01
    assert worst_alternating > 0.2


def test_span_is_reported():
    step, unit = 3.0, UNIT_RATIO * 3.0
    codes = codes_in_window(step, unit)
    reading = readout.read(samples(step, unit, codes, dense_phases(600)), PERIOD_PS)
    assert reading.span_bins in (6, 7)


def test_review_case_at_an_eighth_of_the_reference():
    # 8 samples a code at 22.5, 67.5, ... degrees repeat the same four levels at both codes
    step, unit, code = 3.0, 8.07, 28
    phases = np.radians(22.5 + 45 * np.arange(8))
    taken = samples(step, unit, [code] * 8, phases) + samples(step, unit, [code - 1] * 8, phases)
    bins = readout.histogram_bins(taken)
    calibration = readout.calibrate(bins, PERIOD_PS)
    assert calibration.unit_bins == pytest.approx(2.5)
    assert unit / step == pytest.approx(2.69)
    frozen = readout.modulation_ps(bins[code].var(), calibration.step_ps)
    assert frozen - MODULATION_PS == pytest.approx(4.27, abs=0.05)
    assert readout.read(taken, PERIOD_PS).reading_ps - MODULATION_PS > 2.0


@functools.cache
def scheme_worst_case(rate):
    # the bench's two blocks at one modulation rate, over phase and offset
    count = monitor.block_length(rate)
    worst = 0.0
    for step in (2.2, 3.0, 4.1):
        for offset in np.arange(12) / 12 * step:
            unit = UNIT_RATIO * step
            unit += offset / int(PERIOD_PS / unit)
            codes = codes_in_window(step, unit, counts=(2,))
            for start in np.arange(36) / 36 * 2 * np.pi + 0.013:
                reading = readout.read(scheduled(step, unit, codes, rate, start), PERIOD_PS, count)
                worst = max(worst, abs(reading.reading_ps - MODULATION_PS))
    return worst


RATES = [Fraction(9, 28), Fraction(5, 11), Fraction(4, 13)]


@pytest.mark.parametrize("rate, bound", list(zip(RATES, [3.1, 3.3, 4.7])))
def test_sample_scheme_worst_case(rate, bound):
    assert scheme_worst_case(rate) <= bound


@pytest.mark.xfail(strict=True, reason="11 to 14 samples at each of two codes reach 3.0 to 4.7 ps; 2 ps needs more cycles than the bench's run time holds")
@pytest.mark.parametrize("rate", RATES)
def test_sample_scheme_meets_quantisation_budget(rate):
    assert scheme_worst_case(rate) <= 2.0


def test_bubble_fails():
    with pytest.raises(ValueError, match="thermometer"):
        readout.thermometer_bin("1110100000000000")


@pytest.mark.parametrize("code", ["111", "1" * 17, "11110000x0000000", "", None, [1, 1, 2] + [0] * 13])
def test_garbled_code_fails(code):
    with pytest.raises(ValueError):
        readout.thermometer_bin(code)


def test_empty_or_missing_input_fails():
    good = [(30, "1111111000000000"), (30, "1111110000000000"), (29, "1111111111000000"), (29, "1111111110000000")]
    with pytest.raises(ValueError):
        readout.read([], PERIOD_PS)
    with pytest.raises(ValueError):
        readout.read(good[:2], PERIOD_PS)
    with pytest.raises(ValueError):
        readout.read(good + [(29, None)], PERIOD_PS)
    with pytest.raises(ValueError, match="not 2"):
        readout.read(good + [(29, "1111111110000000")], PERIOD_PS, samples_per_code=2)
    with pytest.raises(ValueError, match="adjacent"):
        readout.read(good[:2] + [(27, code) for _, code in good[2:]], PERIOD_PS)


def test_window_edge_fails():
    taken = [(30, "0000000000000000"), (30, "1111110000000000"), (29, "1111111111000000"), (29, "1111111110000000")]
    with pytest.raises(ValueError, match="window"):
        readout.read(taken, PERIOD_PS)


def test_swapped_codes_fail():
    # the mean bin must rise as the code falls
    taken = [(30, "1111111111000000"), (30, "1111111110000000"), (29, "1111111000000000"), (29, "1111110000000000")]
    with pytest.raises(ValueError, match="does not fall"):
        readout.read(taken, PERIOD_PS)


def test_calibration_order_is_a_maximal_length_sequence():
    order = readout.calibration_order()
    assert len(order) == 65535 and order.sum() == 32768
    signs = 1 - 2 * order
    for lag in (1, 2, 3, 7, 100, 4096):
        assert int(np.dot(signs, np.roll(signs, lag))) == -1
    assert list(readout.calibration_order(5)) == list(order[:5])


@pytest.mark.parametrize("count", [0, -3, 65536])
def test_calibration_order_refuses_a_count(count):
    with pytest.raises(ValueError):
        readout.calibration_order(count)


def test_sums_known_answer():
    # means 2.833 at code 30 and 5.533 at code 29 give r = 2.7 and 30 x 2.7 + 2.333 = 83.33 = 250 / 3
    calibration = readout.calibrate_sums(30, (1700, 3320), (600, 600), PERIOD_PS)
    assert calibration.unit_bins == pytest.approx(2.7)
    assert calibration.step_ps == pytest.approx(3.0)
    assert calibration.code == 30

    # the sums of the two codes taken in the wrong order
    with pytest.raises(ValueError, match="does not rise"):
        readout.calibrate_sums(30, (3320, 1700), (600, 600), PERIOD_PS)


@pytest.mark.parametrize("code, sums, counts", [
    (30, (1700, None), (600, 600)), (30, ("1700", 3320), (600, 600)), (30, (1700.0, 3320), (600, 600)),
    (30, (1700, 3320), (600, 1)), (30, (1700, 3320), (600,)), (30, (1700, 3320, 10), (600, 600, 5)),
    (30, (1700, 9600), (600, 600)), (30, (599, 3320), (600, 600)), (0, (1700, 3320), (600, 600)),
    (64, (1700, 3320), (600, 600)), (True, (1700, 3320), (600, 600)), (30, (1700, 3320), (600, 0)),
])
def test_sums_garbled_fail(code, sums, counts):
    with pytest.raises(ValueError):
        readout.calibrate_sums(code, sums, counts, PERIOD_PS)


def long_run_step(order, rate, phase, step=3.0, unit=8.1, code=30):
    # an ideal line and 1 ps rms of seeded period jitter, so that the quantisation averages out
    cycles = np.arange(len(order))
    noise = np.random.default_rng(3).normal(0.0, 1.0, len(order))
    period = PERIOD_PS + MODULATION_PS / 2 * np.sin(2 * np.pi * rate * cycles + phase) + noise
    bins = np.minimum(np.floor((period - (code - order) * unit) / step) + 1, 16).astype(int)
    sums = tuple(int(bins[order == side].sum()) for side in (0, 1))
    counts = tuple(int((order == side).sum()) for side in (0, 1))
    return readout.calibrate_sums(code, sums, counts, PERIOD_PS).step_ps


@pytest.mark.parametrize("rate", [5 / 11, 0.4999, 1.0002, 0.002])
def test_calibration_order_holds_at_every_rate(rate):
    order = readout.calibration_order()
    alternating = np.arange(len(order)) % 2
    blocks = (np.arange(len(order)) >= len(order) // 2).astype(int)
    worst = {}
    for name, chosen in (("sequence", order), ("alternating", alternating), ("blocks", blocks)):
        errors = []
        for phase in np.arange(4) / 4 * 2 * np.pi:
            try:
                errors.append(abs(long_run_step(chosen, rate, phase) / 3.0 - 1))
            except ValueError:
                errors.append(np.inf)
        worst[name] = max(errors)
    assert worst["sequence"] < 0.02

    # each fixed order has a rate where it fails
    if rate == 0.4999:
        assert worst["alternating"] > 0.1
    if rate == 1.0002:
        assert worst["blocks"] > 0.1


def test_calibration_counts():
    assert readout.calibration_counts() == (32767, 32768)


@pytest.mark.parametrize("low, high, mean, variance", [(300, 100, 5.5, 0.75), (100, 300, 6.5, 0.75)])
def test_histogram_moments_known_answer(low, high, mean, variance):
    histogram = [0] * 17
    histogram[5], histogram[7] = low, high
    assert readout.histogram_moments(histogram) == pytest.approx((mean, variance, 2, 400))


def test_register_reading_known_answer():
    # step 3.0 ps from the sums' known answer, and bins 6 and 8 equally full give a variance of 1 bin^2
    histogram = [0] * 17
    histogram[6] = histogram[8] = 2000
    reading = readout.read_registers(histogram, 30, (1700, 3320), (600, 600), PERIOD_PS)
    assert reading.step_ps == pytest.approx(3.0)
    assert reading.reading_ps == pytest.approx(2 * np.sqrt(2) * 3.0 * np.sqrt(11 / 12))
    assert reading.span_bins == 2 and reading.samples == 4000 and reading.code == 30

    # one occupied bin is within the quantisation and reads the monitor's floor
    histogram = [0] * 17
    histogram[7] = 4095
    single = readout.read_registers(histogram, 30, (1700, 3320), (600, 600), PERIOD_PS)
    assert single.reading_ps == 0.0 and single.span_bins == 0


@pytest.mark.parametrize("histogram", [
    None, [0] * 16, [0] * 18, [0] * 17, [0, 1] + [0] * 15, [0, 0, 5] + [0] * 13 + [1], [3, 0, 5] + [0] * 14,
    [0, 4096, 5] + [0] * 14, [0, -1, 5] + [0] * 14, [0, True, 5] + [0] * 14, [0, 2.0, 5] + [0] * 14,
    [0, "2", 5] + [0] * 14,
])
def test_garbled_histogram_fails(histogram):
    with pytest.raises(ValueError):
        readout.histogram_moments(histogram)
    with pytest.raises(ValueError):
        readout.read_registers(histogram, 30, (1700, 3320), (600, 600), PERIOD_PS)


CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")

# the logic bench's calibration sums, 32,767 samples of 6 ones at code 22 and 32,768 of 9 ones below it
KNOWN = {"ERRORS": 0, "MON_STATUS": 1 << 15 | 22 << 3 | 1 << 2 | 3, "CAL_CODE": 22, "CAL_UPPER": 196602,
         "CAL_LOWER": 294912, **{f"HIST{index}": 0 for index in range(17)}, "HIST6": 2000, "HIST8": 2000}


def register_file(tmp_path, values, name="registers.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    return str(path)


def run_command(capsys, path, period="250"):
    code = command.main([path, "--period-ps", period])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, out, err, figures


def test_command_known_answer(tmp_path, capsys):
    # m = 6 and r = 3 give s = 250 / (22 x 3 + 5.5), and bins 6 and 8 equally full a variance of 1 bin^2
    code, out, _, figures = run_command(capsys, register_file(tmp_path, KNOWN))
    assert code == 0
    step = 250 / 71.5
    assert float(figures["step_ps"]) == pytest.approx(step, abs=0.001)
    assert float(figures["reading_ps"]) == pytest.approx(2 * np.sqrt(2) * step * np.sqrt(11 / 12), abs=0.01)
    assert float(figures["mean_bin"]) == pytest.approx(6.0, abs=1e-3)
    assert float(figures["unit_bins"]) == pytest.approx(3.0, abs=1e-3)
    assert figures["span_bins"] == "2" and figures["samples"] == "4000" and figures["cal_code"] == "22"
    assert "fail" not in out

    # the same sums in halves, and as JSON
    halves = {key: value for key, value in KNOWN.items() if key not in registers.SUMS}
    halves.update(CAL_UPPER_LO=hex(196602 & 0xFFFF), CAL_UPPER_HI=196602 >> 16,
                  CAL_LOWER_LO=hex(294912 & 0xFFFF), CAL_LOWER_HI=294912 >> 16)
    assert run_command(capsys, register_file(tmp_path, halves, "halves.txt"))[3] == figures
    path = tmp_path / "registers.json"
    path.write_text(json.dumps(KNOWN))
    assert run_command(capsys, str(path))[3] == figures


def test_command_sums_in_both_orders(tmp_path, capsys):
    # the larger sum belongs below the base code, so swapped the mean bin falls and no step is taken
    code, _, _, figures = run_command(capsys, register_file(tmp_path, KNOWN))
    assert code == 0 and float(figures["unit_bins"]) > 0
    swapped = dict(KNOWN, CAL_UPPER=KNOWN["CAL_LOWER"], CAL_LOWER=KNOWN["CAL_UPPER"])
    code, _, err, figures = run_command(capsys, register_file(tmp_path, swapped))
    assert code == 1 and "does not rise" in err and "step_ps" not in figures


def test_command_example(capsys):
    # the example input of the integration guide, and its figures worked out apart from the readout
    code, _, _, figures = run_command(capsys, os.path.join(CASES, "readout_example.txt"))
    assert code == 0
    values = registers.load(os.path.join(CASES, "readout_example.txt"))
    upper = values["CAL_UPPER_HI"] * 65536 + values["CAL_UPPER_LO"]
    lower = values["CAL_LOWER_HI"] * 65536 + values["CAL_LOWER_LO"]
    mean = upper / 32767
    step = 250 / (30 * (lower / 32768 - mean) + mean - 0.5)
    counts = np.array([values[f"HIST{index}"] for index in range(17)])
    bins = np.arange(17)
    average = np.sum(bins * counts) / counts.sum()
    variance = np.sum((bins - average) ** 2 * counts) / counts.sum()
    assert float(figures["step_ps"]) == pytest.approx(step, abs=0.001)
    assert float(figures["reading_ps"]) == pytest.approx(2 * np.sqrt(2) * step * np.sqrt(variance - 1 / 12),
                                                         abs=0.01)
    assert (figures["reading_ps"], figures["step_ps"], figures["span_bins"]) == ("19.96", "2.753", "8")


def test_module_runs_from_the_root():
    done = subprocess.run([sys.executable, "-m", "readout", os.path.join(CASES, "readout_example.txt"),
                           "--period-ps", "250"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "reading_ps = 19.96" in done.stdout


@pytest.mark.parametrize("change, failed", [
    ({"ERRORS": 0x20}, "CAL_CLIP"), ({"ERRORS": 0x08}, "START_ERROR"), ({"ERRORS": 0x10}, "RANGE_ERROR"),
    ({"MON_STATUS": 22 << 3 | 1 << 2 | 3}, "CAL_DONE"), ({"MON_STATUS": 1 << 15 | 22 << 3 | 3}, "histogram held"),
])
def test_command_refuses_on_a_flag(tmp_path, capsys, change, failed):
    code, out, err, figures = run_command(capsys, register_file(tmp_path, dict(KNOWN, **change)))
    assert code == 1 and "reading_ps" not in figures
    assert f"fail  {failed}:" in out and failed in err
    assert sum(line.startswith("fail") for line in out.splitlines()) == 1


def test_command_reads_a_held_histogram_in_idle(tmp_path, capsys):
    # RUN = 0 keeps the histogram without DONE
    code, _, _, figures = run_command(capsys, register_file(tmp_path, dict(KNOWN, MON_STATUS=1 << 15 | 22 << 3)))
    assert code == 0 and "reading_ps" in figures


@pytest.mark.parametrize("change", [{"HIST0": 3}, {"HIST16": 3}, {"CAL_CODE": 0}, {"CAL_UPPER": 20000},
                                    {f"HIST{index}": 0 for index in range(17)}])
def test_command_refuses_registers_that_do_not_read(tmp_path, capsys, change):
    code, _, err, figures = run_command(capsys, register_file(tmp_path, dict(KNOWN, **change)))
    assert code == 1 and "no reading" in err and "reading_ps" not in figures


@pytest.mark.parametrize("text", [
    "", "# nothing\n", "HIST0 == 5\n", "HIST0 = five\n", "HIST0 = 0x\n", "HIST0 = -1\n", "HIST0 = 4096\n",
    "HIST0 = 2.0\n", "HIST0 = 1 2\n", "CAL_UPPER_HI = 8\n", "MON_CTRL = 0x08\n", "HIST17 = 1\n", "SPEED = 1\n",
    "HIST0 = 1\nhist0 = 1\n", "HIST0 = \u0663\n", "[1, 2]", "{\"HIST0\": 1", "{\"HIST0\": true}", "{\"HIST0\": 1.5}",
    "{\"HIST0\": null}", "{\"HIST0\": {\"value\": 1}}", "{\"HIST0\": 1, \"HIST0\": 2}", "{}",
])
def test_garbled_file_fails(tmp_path, capsys, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(registers.RegisterError):
        registers.load(str(path))
    code, out, err, _ = run_command(capsys, str(path))
    assert code == 2 and not out and err.startswith("readout:")


@pytest.mark.parametrize("dropped", ["HIST5", "HIST16", "CAL_CODE", "ERRORS", "MON_STATUS", "CAL_LOWER_HI",
                                     "CAL_UPPER_LO"])
def test_missing_register_fails(tmp_path, capsys, dropped):
    values = {key: value for key, value in KNOWN.items() if key not in registers.SUMS}
    values.update(CAL_UPPER_LO=196602 & 0xFFFF, CAL_UPPER_HI=196602 >> 16, CAL_LOWER_LO=294912 & 0xFFFF,
                  CAL_LOWER_HI=294912 >> 16)
    del values[dropped]
    with pytest.raises(registers.RegisterError, match=dropped):
        registers.read(registers.parse("".join(f"{key} = {value}\n" for key, value in values.items())), 250.0)
    code, out, err, _ = run_command(capsys, register_file(tmp_path, values))
    assert code == 2 and not out and dropped in err


def test_sum_given_twice_fails(tmp_path, capsys):
    code, _, err, _ = run_command(capsys, register_file(tmp_path, dict(KNOWN, CAL_UPPER_LO=0, CAL_UPPER_HI=3)))
    assert code == 2 and "both whole and in halves" in err


def test_missing_file_fails(tmp_path, capsys):
    code, out, err, _ = run_command(capsys, str(tmp_path / "absent.txt"))
    assert code == 2 and not out and err.startswith("readout:")


@pytest.mark.parametrize("period", ["0", "-250", "nan", "inf", "fast"])
def test_bad_period_fails(tmp_path, capsys, period):
    with pytest.raises(SystemExit) as stopped:
        command.main([register_file(tmp_path, KNOWN), "--period-ps", period])
    assert stopped.value.code == 2
    with pytest.raises(ValueError):
        registers.read(KNOWN, float(period) if period != "fast" else period)
