import json
import math
import os

WIDTH = 16
CODES = 64
FORMAT = "skovel monitor transfer 2"
DITHERS = 8

# every field in seconds
FIELDS = ("coarse_delay_s", "gate_skew_s", "thresholds_s", "dither_s")


def check(transfer):
    if not isinstance(transfer, dict):
        raise ValueError("transfer is not a table")
    if transfer.get("format") != FORMAT:
        raise ValueError(f"transfer format {transfer.get('format')!r} is not {FORMAT!r}")
    missing = [field for field in FIELDS if field not in transfer]
    if missing:
        raise ValueError(f"transfer lacks {', '.join(missing)}")

    delays = transfer["coarse_delay_s"]
    if not isinstance(delays, list) or len(delays) != CODES:
        raise ValueError(f"coarse_delay_s has not {CODES} codes")
    thresholds = transfer["thresholds_s"]
    if (not isinstance(thresholds, list) or len(thresholds) != 2
            or any(not isinstance(row, list) or len(row) != WIDTH for row in thresholds)):
        raise ValueError(f"thresholds_s is not two rows of {WIDTH} cells")
    dithers = transfer["dither_s"]
    if not isinstance(dithers, list) or len(dithers) != DITHERS:
        raise ValueError(f"dither_s has not {DITHERS} settings")
    for value in delays + [transfer["gate_skew_s"]] + thresholds[0] + thresholds[1] + dithers:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"transfer value {value!r} is not a finite number")
        if abs(value) > 1e-9:
            raise ValueError(f"transfer value {value!r} s is not a delay of the monitor")
    if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise ValueError("coarse_delay_s does not rise with the code")
    if dithers[0] != 0:
        raise ValueError("dither_s is not taken from setting 0")
    return transfer


def load(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        try:
            transfer = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    return check(transfer)


def dump(transfer, path):
    check(transfer)
    with open(path, "w") as handle:
        json.dump(transfer, handle, indent=1)
        handle.write("\n")


def interval(transfer, period, code, dither=0):
    # stop_d less start_d at the vernier's inputs for a pair of clock edges one period apart. The dither
    # setting delays the stop edge, and is 0 outside the step calibration.
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"coarse code {code!r} is not 0 to {CODES - 1}")
    if not period > 0:
        raise ValueError(f"period {period!r} is not positive")
    if isinstance(dither, bool) or not isinstance(dither, int) or not 0 <= dither < DITHERS:
        raise ValueError(f"dither setting {dither!r} is not 0 to {DITHERS - 1}")
    return period + transfer["gate_skew_s"] + transfer["dither_s"][dither] - transfer["coarse_delay_s"][code]


def predict(transfer, period, code, previous, dither=0):
    # the cells' hits and the distance of the interval from the nearest threshold it was held against. Each cell
    # is held against its threshold after its own previous decision, and every cell holds 0 before the first sample.
    if len(previous) != WIDTH or any(bit not in (0, 1) or isinstance(bit, bool) for bit in previous):
        raise ValueError(f"previous decisions {previous!r} are not {WIDTH} bits")
    x = interval(transfer, period, code, dither)
    thresholds = [transfer["thresholds_s"][bit][cell] for cell, bit in enumerate(previous)]
    bits = [int(x > threshold) for threshold in thresholds]
    margin = min(abs(x - threshold) for threshold in thresholds)
    return bits, margin
