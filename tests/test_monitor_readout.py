import functools
import os
import sys
from fractions import Fraction

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import monitor_readout

PERIOD_PS = 250.0
MODULATION_PS = 20.0
UNIT_RATIO = 2.69


def thermometer(delta, step):
    ones = int(np.sum(delta > step * np.arange(monitor_readout.WIDTH)))
    return "1" * ones + "0" * (monitor_readout.WIDTH - ones)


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
        reading = monitor_readout.read(samples(step, unit, codes, dense_phases(400 * len(codes))), PERIOD_PS)
        assert reading.reading_ps == pytest.approx(MODULATION_PS, abs=1.0)
        assert reading.step_ps == pytest.approx(step, rel=0.04)
        assert reading.code == max(codes)


def test_half_modulation_reads_half():
    step, unit = 2.2, UNIT_RATIO * 2.2
    codes = codes_in_window(step, unit, modulation=10.0)
    reading = monitor_readout.read(samples(step, unit, codes, dense_phases(1200), modulation=10.0), PERIOD_PS)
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
        calibration = monitor_readout.calibrate(monitor_readout.histogram_bins(order), PERIOD_PS)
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
    calibration = monitor_readout.calibrate(monitor_readout.histogram_bins(taken), PERIOD_PS)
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
            blocks = monitor_readout.read(scheduled(step, unit, codes, rate, start), PERIOD_PS)
            assert blocks.unit_bins == pytest.approx(3.0, abs=1e-9)
            worst_blocks = max(worst_blocks, abs(blocks.step_ps / step - 1))
            if rate == Fraction(5, 11):
                alternating = monitor_readout.read(scheduled(step, unit, codes, rate, start, True), PERIOD_PS)
                worst_alternating = max(worst_alternating, abs(alternating.step_ps / step - 1))
    assert worst_blocks < 0.01
    assert worst_alternating > 0.2


def test_span_is_reported():
    step, unit = 3.0, UNIT_RATIO * 3.0
    codes = codes_in_window(step, unit)
    reading = monitor_readout.read(samples(step, unit, codes, dense_phases(600)), PERIOD_PS)
    assert reading.span_bins in (6, 7)


def test_review_case_at_an_eighth_of_the_reference():
    # 8 samples a code at 22.5, 67.5, ... degrees repeat the same four levels at both codes
    step, unit, code = 3.0, 8.07, 28
    phases = np.radians(22.5 + 45 * np.arange(8))
    taken = samples(step, unit, [code] * 8, phases) + samples(step, unit, [code - 1] * 8, phases)
    bins = monitor_readout.histogram_bins(taken)
    calibration = monitor_readout.calibrate(bins, PERIOD_PS)
    assert calibration.unit_bins == pytest.approx(2.5)
    assert unit / step == pytest.approx(2.69)
    frozen = monitor_readout.modulation_ps(bins[code].var(), calibration.step_ps)
    assert frozen - MODULATION_PS == pytest.approx(4.27, abs=0.05)
    assert monitor_readout.read(taken, PERIOD_PS).reading_ps - MODULATION_PS > 2.0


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
                reading = monitor_readout.read(scheduled(step, unit, codes, rate, start), PERIOD_PS, count)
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
        monitor_readout.thermometer_bin("1110100000000000")


@pytest.mark.parametrize("code", ["111", "1" * 17, "11110000x0000000", "", None, [1, 1, 2] + [0] * 13])
def test_garbled_code_fails(code):
    with pytest.raises(ValueError):
        monitor_readout.thermometer_bin(code)


def test_empty_or_missing_input_fails():
    good = [(30, "1111111000000000"), (30, "1111110000000000"), (29, "1111111111000000"), (29, "1111111110000000")]
    with pytest.raises(ValueError):
        monitor_readout.read([], PERIOD_PS)
    with pytest.raises(ValueError):
        monitor_readout.read(good[:2], PERIOD_PS)
    with pytest.raises(ValueError):
        monitor_readout.read(good + [(29, None)], PERIOD_PS)
    with pytest.raises(ValueError, match="not 2"):
        monitor_readout.read(good + [(29, "1111111110000000")], PERIOD_PS, samples_per_code=2)
    with pytest.raises(ValueError, match="adjacent"):
        monitor_readout.read(good[:2] + [(27, code) for _, code in good[2:]], PERIOD_PS)


def test_window_edge_fails():
    taken = [(30, "0000000000000000"), (30, "1111110000000000"), (29, "1111111111000000"), (29, "1111111110000000")]
    with pytest.raises(ValueError, match="window"):
        monitor_readout.read(taken, PERIOD_PS)


def test_swapped_codes_fail():
    # the mean bin must rise as the code falls
    taken = [(30, "1111111111000000"), (30, "1111111110000000"), (29, "1111111000000000"), (29, "1111110000000000")]
    with pytest.raises(ValueError, match="does not fall"):
        monitor_readout.read(taken, PERIOD_PS)


def test_calibration_order_is_a_maximal_length_sequence():
    order = monitor_readout.calibration_order()
    assert len(order) == 65535 and order.sum() == 32768
    signs = 1 - 2 * order
    for lag in (1, 2, 3, 7, 100, 4096):
        assert int(np.dot(signs, np.roll(signs, lag))) == -1
    assert list(monitor_readout.calibration_order(5)) == list(order[:5])


@pytest.mark.parametrize("count", [0, -3, 65536])
def test_calibration_order_refuses_a_count(count):
    with pytest.raises(ValueError):
        monitor_readout.calibration_order(count)


def test_sums_known_answer():
    # means 2.833 at code 30 and 5.533 at code 29 give r = 2.7 and 30 x 2.7 + 2.333 = 83.33 = 250 / 3
    calibration = monitor_readout.calibrate_sums(30, (1700, 3320), (600, 600), PERIOD_PS)
    assert calibration.unit_bins == pytest.approx(2.7)
    assert calibration.step_ps == pytest.approx(3.0)
    assert calibration.code == 30

    # the sums of the two codes taken in the wrong order
    with pytest.raises(ValueError, match="does not rise"):
        monitor_readout.calibrate_sums(30, (3320, 1700), (600, 600), PERIOD_PS)


@pytest.mark.parametrize("code, sums, counts", [
    (30, (1700, None), (600, 600)), (30, ("1700", 3320), (600, 600)), (30, (1700.0, 3320), (600, 600)),
    (30, (1700, 3320), (600, 1)), (30, (1700, 3320), (600,)), (30, (1700, 3320, 10), (600, 600, 5)),
    (30, (1700, 9600), (600, 600)), (30, (599, 3320), (600, 600)), (0, (1700, 3320), (600, 600)),
    (64, (1700, 3320), (600, 600)), (True, (1700, 3320), (600, 600)), (30, (1700, 3320), (600, 0)),
])
def test_sums_garbled_fail(code, sums, counts):
    with pytest.raises(ValueError):
        monitor_readout.calibrate_sums(code, sums, counts, PERIOD_PS)


def long_run_step(order, rate, phase, step=3.0, unit=8.1, code=30):
    # an ideal line and 1 ps rms of seeded period jitter, so that the quantisation averages out
    cycles = np.arange(len(order))
    noise = np.random.default_rng(3).normal(0.0, 1.0, len(order))
    period = PERIOD_PS + MODULATION_PS / 2 * np.sin(2 * np.pi * rate * cycles + phase) + noise
    bins = np.minimum(np.floor((period - (code - order) * unit) / step) + 1, 16).astype(int)
    sums = tuple(int(bins[order == side].sum()) for side in (0, 1))
    counts = tuple(int((order == side).sum()) for side in (0, 1))
    return monitor_readout.calibrate_sums(code, sums, counts, PERIOD_PS).step_ps


@pytest.mark.parametrize("rate", [5 / 11, 0.4999, 1.0002, 0.002])
def test_calibration_order_holds_at_every_rate(rate):
    order = monitor_readout.calibration_order()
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
    assert monitor_readout.calibration_counts() == (32767, 32768)


@pytest.mark.parametrize("low, high, mean, variance", [(300, 100, 5.5, 0.75), (100, 300, 6.5, 0.75)])
def test_histogram_moments_known_answer(low, high, mean, variance):
    histogram = [0] * 17
    histogram[5], histogram[7] = low, high
    assert monitor_readout.histogram_moments(histogram) == pytest.approx((mean, variance, 2, 400))


def test_register_reading_known_answer():
    # step 3.0 ps from the sums' known answer, and bins 6 and 8 equally full give a variance of 1 bin^2
    histogram = [0] * 17
    histogram[6] = histogram[8] = 2000
    reading = monitor_readout.read_registers(histogram, 30, (1700, 3320), (600, 600), PERIOD_PS)
    assert reading.step_ps == pytest.approx(3.0)
    assert reading.reading_ps == pytest.approx(2 * np.sqrt(2) * 3.0 * np.sqrt(11 / 12))
    assert reading.span_bins == 2 and reading.samples == 4000 and reading.code == 30

    # one occupied bin is within the quantisation and reads the monitor's floor
    histogram = [0] * 17
    histogram[7] = 4095
    single = monitor_readout.read_registers(histogram, 30, (1700, 3320), (600, 600), PERIOD_PS)
    assert single.reading_ps == 0.0 and single.span_bins == 0


@pytest.mark.parametrize("histogram", [
    None, [0] * 16, [0] * 18, [0] * 17, [0, 1] + [0] * 15, [0, 0, 5] + [0] * 13 + [1], [3, 0, 5] + [0] * 14,
    [0, 4096, 5] + [0] * 14, [0, -1, 5] + [0] * 14, [0, True, 5] + [0] * 14, [0, 2.0, 5] + [0] * 14,
    [0, "2", 5] + [0] * 14,
])
def test_garbled_histogram_fails(histogram):
    with pytest.raises(ValueError):
        monitor_readout.histogram_moments(histogram)
    with pytest.raises(ValueError):
        monitor_readout.read_registers(histogram, 30, (1700, 3320), (600, 600), PERIOD_PS)
