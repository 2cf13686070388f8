import json
import math
import re
from collections import namedtuple

from . import monitor

# bits that read back from each register, every other bit reads 0
MASKS = {
    "M": 0x000F,
    "STATUS": 0x7FF3,
    "ERRORS": 0x003F,
    "MON_CTRL": 0x0017,
    "MON_START": 0x003F,
    "MON_STATUS": 0xFFFF,
    "CAL_UPPER_LO": 0xFFFF,
    "CAL_UPPER_HI": 0x0007,
    "CAL_LOWER_LO": 0xFFFF,
    "CAL_LOWER_HI": 0x0007,
    "CAL_CODE": 0x003F,
    **{f"PUMP{band}": 0x000F for band in range(16)},
    **{f"HIST{index}": 0x0FFF for index in range(monitor.BINS)},
}
# a sum may also be given whole, as software joins its two halves
SUMS = ("CAL_UPPER", "CAL_LOWER")
SUM_MASK = 0x7FFFF

REQUIRED = ("ERRORS", "MON_STATUS", "CAL_CODE") + tuple(f"HIST{index}" for index in range(monitor.BINS))

# ERRORS and MON_STATUS fields
START_ERROR = 1 << 3
RANGE_ERROR = 1 << 4
CAL_CLIP = 1 << 5
STATE_IDLE = 0
DONE = 1 << 2
CAL_DONE = 1 << 15

Check = namedtuple("Check", "name passed text")

_LINE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)$")
_VALUE = re.compile(r"0[xX][0-9a-fA-F]+|0[bB][01]+|[0-9]+")


class RegisterError(ValueError):
    pass


class _Pairs(list):
    # a JSON object as its pairs, so that a repeated name is seen
    pass


def value_of(name, value):
    if isinstance(value, str):
        text = value.strip()
        if not _VALUE.fullmatch(text):
            raise RegisterError(f"{name} = {value!r} is not a register value")
        return int(text, 0) if text[:2].lower() in ("0x", "0b") else int(text, 10)
    if isinstance(value, bool) or not isinstance(value, int):
        raise RegisterError(f"{name} = {value!r} is not a register value")
    return value


def check_value(name, value):
    mask = SUM_MASK if name in SUMS else MASKS.get(name)
    if mask is None:
        raise RegisterError(f"{name} is not a register of the map")
    if value < 0 or value & ~mask:
        raise RegisterError(f"{name} = {value:#x} sets bits that the register does not have")
    return value


def parse(text):
    # name = value lines with # comments, or one JSON object
    if text is None:
        raise RegisterError("no register file")
    pairs = []
    if text.lstrip().startswith("{"):
        try:
            loaded = json.loads(text, object_pairs_hook=_Pairs)
        except json.JSONDecodeError as error:
            raise RegisterError(f"garbled JSON: {error}") from None
        if not isinstance(loaded, _Pairs):
            raise RegisterError("the JSON file does not hold one object of registers")
        pairs = list(loaded)
    else:
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            match = _LINE.match(line)
            if not match:
                raise RegisterError(f"line {number} is not 'NAME = VALUE': {line!r}")
            pairs.append(match.groups())

    registers = {}
    for name, value in pairs:
        name = str(name).strip().upper()
        if name in registers:
            raise RegisterError(f"{name} is given twice")
        registers[name] = check_value(name, value_of(name, value))
    if not registers:
        raise RegisterError("the file holds no register")
    return registers


def load(path):
    with open(path) as handle:
        return parse(handle.read())


def calibration_sum(registers, name):
    halves = [half in registers for half in (f"{name}_LO", f"{name}_HI")]
    if name in registers:
        if any(halves):
            raise RegisterError(f"{name} is given both whole and in halves")
        return registers[name]
    if not all(halves):
        raise RegisterError(f"{name} needs both {name}_LO and {name}_HI")
    return registers[f"{name}_HI"] << 16 | registers[f"{name}_LO"]


def require(registers):
    missing = [name for name in REQUIRED if name not in registers]
    if missing:
        raise RegisterError(f"missing {', '.join(missing)}")
    return tuple(calibration_sum(registers, name) for name in SUMS)


def checks(registers):
    require(registers)
    errors, status = registers["ERRORS"], registers["MON_STATUS"]
    held = bool(status & DONE) or (status & 0x3) == STATE_IDLE
    return [
        Check("CAL_DONE", bool(status & CAL_DONE), "set" if status & CAL_DONE else "clear, the sums are partial"),
        Check("CAL_CLIP", not errors & CAL_CLIP, "set, the sums are biased" if errors & CAL_CLIP else "clear"),
        Check("START_ERROR", not errors & START_ERROR, "set" if errors & START_ERROR else "clear"),
        Check("RANGE_ERROR", not errors & RANGE_ERROR, "set" if errors & RANGE_ERROR else "clear"),
        Check("histogram held", held, "DONE or IDLE" if held else "still counting, its bins were read apart"),
    ]


def read(registers, period_ps):
    if isinstance(period_ps, bool) or not isinstance(period_ps, (int, float)) or not math.isfinite(period_ps) \
            or not period_ps > 0:
        raise ValueError(f"period {period_ps!r} ps is not a positive number")
    upper, lower = require(registers)
    failed = [check.name for check in checks(registers) if not check.passed]
    if failed:
        raise ValueError(f"refused by {', '.join(failed)}")
    histogram = [registers[f"HIST{index}"] for index in range(monitor.BINS)]
    return monitor.read_registers(histogram, registers["CAL_CODE"], (upper, lower), monitor.calibration_counts(),
                                  float(period_ps))
