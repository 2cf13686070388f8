from collections import namedtuple

import numpy as np

WIDTH = 16
CALIBRATION_CYCLES = 65535

Calibration = namedtuple("Calibration", "step_ps unit_bins mean_bin code")
Reading = namedtuple("Reading", "reading_ps step_ps span_bins sigma_bins unit_bins mean_bin code samples")


def thermometer_bin(code):
    # code is h0..h15, either a string of 0 and 1 or a sequence of 0/1 values
    if code is None:
        raise ValueError("missing sample")
    if isinstance(code, str):
        if any(char not in "01" for char in code):
            raise ValueError(f"code {code!r} is not binary")
        bits = [int(char) for char in code]
    else:
        bits = list(code)
        for bit in bits:
            if bit is None or isinstance(bit, (bool, np.bool_)) or bit not in (0, 1):
                raise ValueError(f"code {code!r} is not binary")
    if len(bits) != WIDTH:
        raise ValueError(f"code has {len(bits)} bits, not {WIDTH}")

    ones = sum(bits)
    if bits != [1] * ones + [0] * (WIDTH - ones):
        raise ValueError(f"code {''.join(map(str, bits))} is not a thermometer")
    return ones


def histogram_bins(samples, samples_per_code=None):
    bins = {}
    for sample in samples:
        if sample is None or len(sample) != 2:
            raise ValueError(f"sample {sample!r} is not a (coarse code, thermometer) pair")
        coarse, code = sample
        if isinstance(coarse, (bool, np.bool_)) or not isinstance(coarse, (int, np.integer)):
            raise ValueError(f"coarse code {coarse!r} is not an integer")
        bins.setdefault(int(coarse), []).append(thermometer_bin(code))

    if len(bins) < 2:
        raise ValueError("samples must cover at least two coarse codes")
    codes = sorted(bins)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"coarse codes {codes} are not adjacent")
    for coarse, values in bins.items():
        if len(values) < 2:
            raise ValueError(f"code {coarse} has {len(values)} sample")
        if samples_per_code is not None and len(values) != samples_per_code:
            raise ValueError(f"code {coarse} has {len(values)} samples, not {samples_per_code}")
        # an empty or full line means the edge left the window, and the clipped sample would bias both moments
        if min(values) == 0 or max(values) == WIDTH:
            raise ValueError(f"code {coarse} has a sample outside the window")
    return {coarse: np.array(values, dtype=float) for coarse, values in bins.items()}


def calibrate(bins, period_ps):
    if not period_ps > 0:
        raise ValueError(f"period {period_ps} ps is not positive")
    codes = np.array(sorted(bins), dtype=float)
    means = np.array([bins[coarse].mean() for coarse in sorted(bins)])

    # shift of the mean bin for one code down, a least-squares slope over all codes
    centred = codes - codes.mean()
    unit_bins = -np.sum(centred * means) / np.sum(centred**2)
    if not unit_bins > 0:
        raise ValueError(f"mean bin does not fall as the coarse code rises (r = {unit_bins:.3f})")

    return step_from(int(codes[-1]), float(unit_bins), float(means[-1]), period_ps)


def step_from(code, unit_bins, mean_bin, period_ps):
    # period = k u + (m - 1/2) s with u = r s, because a sample in bin b lies between the thresholds
    # of cells b - 1 and b
    step_ps = period_ps / (code * unit_bins + mean_bin - 0.5)
    return Calibration(float(step_ps), float(unit_bins), float(mean_bin), int(code))


def calibration_order(count=CALIBRATION_CYCLES):
    # 1 where a cycle takes the lower code. The 16-bit register starts at all ones and takes the exclusive-or
    # of its bits 0, 1, 3 and 12 as its new bit 15, a maximal-length sequence. Every periodic or block order
    # biases the step at some modulation rate (alternation near half the reference, blocks near its
    # multiples), while this one's bias stays near 2 A / sqrt(n) at every rate.
    if not 0 < count <= CALIBRATION_CYCLES:
        raise ValueError(f"{count} cycles is outside 1 to {CALIBRATION_CYCLES}")
    state, order = 0xFFFF, np.empty(count, dtype=int)
    for index in range(count):
        order[index] = state & 1
        feedback = (state ^ (state >> 1) ^ (state >> 3) ^ (state >> 12)) & 1
        state = (state >> 1) | (feedback << 15)
    return order


def calibrate_sums(code, sums, counts, period_ps):
    # sums and counts of the hits at the upper code and at the code below it, as the logic accumulates them
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 < code <= 63:
        raise ValueError(f"coarse code {code!r} is not 1 to 63")
    if not period_ps > 0:
        raise ValueError(f"period {period_ps} ps is not positive")
    means = []
    for total, count in zip(sums, counts, strict=True):
        if any(isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer))
               for value in (total, count)):
            raise ValueError(f"sum {total!r} and count {count!r} are not integers")
        if count < 2:
            raise ValueError(f"count {count} is too few")
        # a mean at either end of the window means that samples left it
        if not count <= total <= (WIDTH - 1) * count:
            raise ValueError(f"sum {total} of {count} samples lies outside the window")
        means.append(total / count)
    if len(means) != 2:
        raise ValueError(f"{len(means)} codes, not 2")
    unit_bins = means[1] - means[0]
    if not unit_bins > 0:
        raise ValueError(f"mean bin does not rise from code {code} to code {code - 1} (r = {unit_bins:.3f})")
    return step_from(code, unit_bins, means[0], period_ps)


def modulation_ps(variance_bins, step_ps):
    # peak-to-peak of a sinusoid from its second moment, less the quantisation of a uniform bin
    corrected = variance_bins - 1.0 / 12.0
    if not corrected > 0:
        raise ValueError(f"variance {variance_bins:.4f} bin^2 is within the quantisation")
    return 2.0 * np.sqrt(2.0) * step_ps * np.sqrt(corrected)


def read(samples, period_ps, samples_per_code=None):
    samples = list(samples)
    if not samples:
        raise ValueError("no samples")
    bins = histogram_bins(samples, samples_per_code)
    calibration = calibrate(bins, period_ps)

    # the code only shifts the histogram, so the variance is pooled over codes
    variance = float(np.mean([values.var() for values in bins.values()]))
    frozen = bins[calibration.code]
    return Reading(
        reading_ps=float(modulation_ps(variance, calibration.step_ps)),
        step_ps=calibration.step_ps,
        span_bins=int(frozen.max() - frozen.min()),
        sigma_bins=float(np.sqrt(variance)),
        unit_bins=calibration.unit_bins,
        mean_bin=calibration.mean_bin,
        code=calibration.code,
        samples=len(samples),
    )


BINS = WIDTH + 1
BIN_FULL = 4095


def calibration_counts():
    # samples at the base code and at the code below it in one whole calibration
    order = calibration_order()
    return int(np.sum(order == 0)), int(np.sum(order == 1))


def histogram_moments(histogram):
    # mean, variance and span of the 17 bins as the logic counts them
    counts = list(histogram) if histogram is not None else None
    if counts is None or len(counts) != BINS:
        raise ValueError(f"histogram {histogram!r} has not {BINS} bins")
    for count in counts:
        if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)):
            raise ValueError(f"bin {count!r} is not an integer")
        if not 0 <= count <= BIN_FULL:
            raise ValueError(f"bin {count} is outside 0 to {BIN_FULL}")
    if counts[0] or counts[-1]:
        raise ValueError("the histogram holds samples outside the window")
    total = sum(counts)
    if total < 2:
        raise ValueError(f"the histogram holds {total} samples")

    bins = np.arange(BINS)
    weights = np.array(counts, dtype=float)
    mean = float(np.sum(bins * weights) / total)
    variance = float(np.sum((bins - mean) ** 2 * weights) / total)
    occupied = np.nonzero(weights)[0]
    return mean, variance, int(occupied[-1] - occupied[0]), int(total)


def read_registers(histogram, code, sums, counts, period_ps):
    # the reading that software makes from HIST0 to HIST16, CAL_CODE, CAL_UPPER and CAL_LOWER. A histogram whose
    # variance lies within the quantisation of one bin reads 0, the monitor's floor.
    calibration = calibrate_sums(code, sums, counts, period_ps)
    _, variance, span, total = histogram_moments(histogram)
    reading = modulation_ps(variance, calibration.step_ps) if variance > 1.0 / 12.0 else 0.0
    return Reading(
        reading_ps=float(reading),
        step_ps=calibration.step_ps,
        span_bins=span,
        sigma_bins=float(np.sqrt(variance)),
        unit_bins=calibration.unit_bins,
        mean_bin=calibration.mean_bin,
        code=calibration.code,
        samples=total,
    )
