import argparse
import math
import sys

from . import registers


def period(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or not value > 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive period")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m readout",
        description="Reads the jitter monitor's histogram and step calibration registers as read off the chip.")
    parser.add_argument("file", help="register values, one NAME = VALUE a line, or a JSON object")
    parser.add_argument("--period-ps", type=period, required=True, help="period of the clock under test, ps")
    arguments = parser.parse_args(argv)

    try:
        values = registers.load(arguments.file)
        checks = registers.checks(values)
    except (OSError, UnicodeDecodeError, registers.RegisterError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 2

    for check in checks:
        print(f"{'pass' if check.passed else 'fail'}  {check.name}: {check.text}")

    try:
        reading = registers.read(values, arguments.period_ps)
    except ValueError as error:
        print(f"readout: no reading, {error}", file=sys.stderr)
        return 1

    print(f"reading_ps = {reading.reading_ps:.2f}")
    print(f"step_ps = {reading.step_ps:.3f}")
    print(f"span_bins = {reading.span_bins}")
    print(f"sigma_bins = {reading.sigma_bins:.3f}")
    print(f"samples = {reading.samples}")
    print(f"cal_code = {reading.code}")
    print(f"mean_bin = {reading.mean_bin:.3f}")
    print(f"unit_bins = {reading.unit_bins:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
