import functools
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import monitor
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


def test_sample_order_alternates():
    order = monitor.sample_order([30, 29])
    assert order[:4] == [30, 29, 30, 29]
    assert order.count(30) == order.count(29) == monitor.SAMPLES_PER_CODE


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
def scheme_worst_case():
    # the bench's two codes, sample count and modulation rate, over phase and offset
    count = monitor.SAMPLES_PER_CODE
    ratio = monitor.MODULATION_RATIO
    worst = 0.0
    for step in (2.2, 3.0, 4.1):
        for offset in np.arange(12) / 12 * step:
            unit = UNIT_RATIO * step
            unit += offset / int(PERIOD_PS / unit)
            codes = codes_in_window(step, unit, counts=(2,))
            chosen = monitor.sample_order(codes)
            for start in np.arange(36) / 36 * 2 * np.pi + 0.013:
                phases = start + 2 * np.pi * ratio * np.arange(len(chosen))
                reading = monitor_readout.read(samples(step, unit, codes, phases, chosen=chosen), PERIOD_PS, count)
                worst = max(worst, abs(reading.reading_ps - MODULATION_PS))
    return worst


def test_sample_scheme_worst_case():
    assert scheme_worst_case() <= 3.0


@pytest.mark.xfail(strict=True, reason="14 samples at each of two codes reach 2.9 ps; 2 ps needs more cycles than the bench's run time holds")
def test_sample_scheme_meets_quantisation_budget():
    assert scheme_worst_case() <= 2.0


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
