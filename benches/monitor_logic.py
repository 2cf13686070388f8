import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
from collections import namedtuple
from fractions import Fraction

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.append(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import monitor_transfer
from readout import monitor as monitor_readout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "benches", "logic", "monitor_transfer_tb.sv")
STATE_MACHINE = os.path.join(ROOT, "rtl", "monitor_fsm.sv")
TOP = "monitor_transfer_tb"
TEXT_FORMAT = "skovel monitor transfer text 2"

REFERENCE_S = 4e-9
PERIOD_S = 250e-12
RELEASE_S = 60e-12
SETUP_S = 30e-12

RATES = (Fraction(9, 28), Fraction(5, 11), Fraction(4, 13), Fraction(1, 5))
PHASES = 8
AMPLITUDE_S = 20e-12
OTHER_AMPLITUDES_S = (12e-12, 24e-12)

# the climb, 65,538 calibration cycles and a histogram spread evenly over the whole window take about 127,000
# cycles, so a case still running at this count is stuck
CYCLE_LIMIT = 400_000

REGISTERS = ("cycles", "timeout", "went_idle", "start_error", "range_error", "arm_refused", "cal_clip", "cal_busy",
             "cal_done", "done", "state", "coarse_code", "frozen_code", "cal_base", "cal_sum_upper", "cal_sum_lower")
_LINE = re.compile(r"^(\w+) = (-?\d+(?: \d+)*)$")
_SAMPLE = re.compile(r"^sample (\d+) (\d+) (\d+) ([0-7]) (\S+) (\S+) ([01]{16}) (\S+)$")
_PROBLEM = re.compile(r"%Error|%Fatal|%Warning|monitor_transfer_tb: ")

Sample = namedtuple("Sample", "cycle code dither period_s interval_s bits margin_s")
Result = namedtuple("Result", "rate phase amplitude_s reading_ps error_ps step_ps unit_bins mean_bin sigma_bins "
                              "span_bins frozen_code cal_code cal_clip cycles registers samples")


class MonitorLogicError(RuntimeError):
    pass


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build(workdir):
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    objects = os.path.join(workdir, "obj")
    command = ["verilator", "--binary", "-Wall", "--build-jobs", "1", "--top-module", TOP, "-Mdir", objects,
               "-o", TOP, TESTBENCH, STATE_MACHINE]
    done = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "build.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    binary = os.path.join(objects, TOP)
    if done.returncode != 0 or not os.path.isfile(binary):
        raise MonitorLogicError(f"verilator failed: {done.stderr.strip()[-2000:]}")
    return binary


def write_transfer(transfer, path):
    # the testbench reads the transfer as plain numbers in seconds, in the order of the json fields
    monitor_transfer.check(transfer)
    values = (list(transfer["coarse_delay_s"]) + [transfer["gate_skew_s"]]
              + list(transfer["thresholds_s"][0]) + list(transfer["thresholds_s"][1]) + list(transfer["dither_s"]))
    with open(path, "w") as handle:
        handle.write(TEXT_FORMAT + "\n")
        handle.writelines(f"{float(value):.17e}\n" for value in values)


Case = namedtuple("Case", "rate phase amplitude_s period_s offset_s release_s setup_s start_code jitter_s seed")


def case(rate, phase, amplitude_s, period_s=PERIOD_S, offset_s=0.0, release_s=RELEASE_S, setup_s=SETUP_S,
         start_code=0, jitter_s=0.0, seed=1):
    # jitter_s adds seeded gaussian period jitter of that rms, for studies of the calibration; the row has none
    numbers = (float(rate), phase, amplitude_s, period_s, offset_s, release_s, setup_s, jitter_s)
    if not all(math.isfinite(value) for value in numbers):
        raise ValueError(f"clock of rate {rate}, phase {phase}, amplitude {amplitude_s} s is not finite")
    if not period_s > 0 or not amplitude_s >= 0 or not jitter_s >= 0:
        raise ValueError(f"clock of period {period_s} s, amplitude {amplitude_s} s, jitter {jitter_s} s")
    if not 0 <= start_code < monitor_transfer.CODES:
        raise ValueError(f"start code {start_code} is not 0 to {monitor_transfer.CODES - 1}")
    if not 0 < seed < 2**63:
        raise ValueError(f"seed {seed} is outside 1 to 2^63 - 1")
    return Case(rate, phase, amplitude_s, period_s, offset_s, release_s, setup_s, int(start_code), jitter_s, int(seed))


def case_line(entry):
    numbers = [float(entry.rate), entry.phase, entry.amplitude_s, entry.period_s, entry.offset_s, entry.release_s,
               entry.setup_s]
    return (" ".join(f"{value:.17e}" for value in numbers)
            + f" {entry.start_code} {entry.jitter_s:.17e} {entry.seed}\n")


def simulate(binary, transfer_path, cases_path, workdir, log_path=None, limit=CYCLE_LIMIT):
    command = [binary, f"+transfer={transfer_path}", f"+cases={cases_path}", f"+limit={limit}"]
    if log_path:
        command.append(f"+log={log_path}")
    done = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(workdir, "run.log"), "w") as handle:
        handle.write(text)
    if done.returncode != 0:
        raise MonitorLogicError(f"testbench stopped with code {done.returncode}: {text.strip()[-1500:]}")
    return text


def parse_registers(text, count):
    # one block of name = value lines for each case, from case = i to end = i, then the case count
    blocks, block, total = [], None, None
    for line in text.splitlines():
        line = line.strip()
        if _PROBLEM.search(line):
            raise MonitorLogicError(f"testbench reported: {line}")
        if not line or line.startswith("- "):
            continue
        match = _LINE.match(line)
        if not match:
            raise MonitorLogicError(f"garbled line: {line!r}")
        name, value = match.groups()
        if name == "case":
            if block is not None or int(value) != len(blocks):
                raise MonitorLogicError(f"case {value} out of order")
            block = {}
        elif name == "end":
            if block is None or int(value) != len(blocks):
                raise MonitorLogicError(f"end of case {value} out of order")
            missing = [key for key in REGISTERS + ("histogram",) if key not in block]
            if missing:
                raise MonitorLogicError(f"case {value} lacks {', '.join(missing)}")
            blocks.append(block)
            block = None
        elif name == "cases":
            total = int(value)
        elif block is None:
            raise MonitorLogicError(f"{name} outside a case")
        elif name in block:
            raise MonitorLogicError(f"{name} twice in case {len(blocks)}")
        elif name == "histogram":
            bins = [int(field) for field in value.split()]
            if len(bins) != monitor_readout.BINS:
                raise MonitorLogicError(f"histogram of {len(bins)} bins in case {len(blocks)}")
            block[name] = bins
        elif name in REGISTERS and " " not in value:
            block[name] = int(value)
        else:
            raise MonitorLogicError(f"unexpected line: {line!r}")
    if block is not None:
        raise MonitorLogicError(f"case {len(blocks)} has no end")
    if total != count or len(blocks) != count:
        raise MonitorLogicError(f"{len(blocks)} cases and a count of {total}, not {count}")
    return blocks


def parse_samples(path, count):
    samples = [[] for _ in range(count)]
    if not os.path.isfile(path):
        raise MonitorLogicError(f"no sample log {path}")
    with open(path) as handle:
        for line in handle:
            match = _SAMPLE.match(line.strip())
            if not match:
                raise MonitorLogicError(f"garbled sample: {line.strip()!r}")
            index, cycle, code, dither, period, interval, bits, margin = match.groups()
            if int(index) >= count:
                raise MonitorLogicError(f"sample of case {index}")
            samples[int(index)].append(Sample(int(cycle), int(code), int(dither), float(period), float(interval),
                                              tuple(int(bit) for bit in bits), float(margin)))
    return samples


def reading(registers, period_s):
    # the software's reading of one case's registers
    for flag in ("timeout", "went_idle", "start_error", "range_error", "arm_refused"):
        if registers[flag]:
            raise MonitorLogicError(f"{flag} set after {registers['cycles']} cycles")
    if not (registers["cal_done"] and registers["done"]):
        raise MonitorLogicError("the case ended without CAL_DONE and DONE")
    sums = (registers["cal_sum_upper"], registers["cal_sum_lower"])
    try:
        return monitor_readout.read_registers(registers["histogram"], registers["cal_base"], sums,
                                              monitor_readout.calibration_counts(), period_s * 1e12)
    except ValueError as error:
        raise MonitorLogicError(f"registers do not read: {error}") from None


def run_cases(transfer, cases, workdir=None, binary=None, log=False, limit=CYCLE_LIMIT):
    if not cases:
        raise ValueError("no cases")
    owned = None
    if workdir is None:
        owned = tempfile.TemporaryDirectory(prefix="monitor_logic_")
        workdir = owned.name
    try:
        workdir = os.path.abspath(workdir)
        os.makedirs(workdir, exist_ok=True)
        if binary is None:
            binary = build(workdir)
        transfer_path = os.path.join(workdir, "transfer.txt")
        cases_path = os.path.join(workdir, "cases.txt")
        log_path = os.path.join(workdir, "samples.txt") if log else None
        write_transfer(transfer, transfer_path)
        with open(cases_path, "w") as handle:
            handle.writelines(case_line(entry) for entry in cases)
        text = simulate(binary, transfer_path, cases_path, workdir, log_path, limit)
        blocks = parse_registers(text, len(cases))
        samples = parse_samples(log_path, len(cases)) if log else [None] * len(cases)
    finally:
        if owned is not None:
            owned.cleanup()

    results = []
    for entry, registers, logged in zip(cases, blocks, samples):
        read = reading(registers, entry.period_s)
        results.append(Result(
            rate=entry.rate, phase=entry.phase, amplitude_s=entry.amplitude_s, reading_ps=read.reading_ps,
            error_ps=read.reading_ps - entry.amplitude_s * 1e12, step_ps=read.step_ps, unit_bins=read.unit_bins,
            mean_bin=read.mean_bin, sigma_bins=read.sigma_bins, span_bins=read.span_bins,
            frozen_code=registers["frozen_code"], cal_code=registers["cal_base"], cal_clip=bool(registers["cal_clip"]),
            cycles=registers["cycles"], registers=registers, samples=logged))
    return results


def run(transfer, rate, phase, amplitude_s, period_s=PERIOD_S, offset_s=0.0, release_s=RELEASE_S, setup_s=SETUP_S,
        start_code=0, jitter_s=0.0, seed=1, log=False, workdir=None, binary=None):
    entry = case(rate, phase, amplitude_s, period_s, offset_s, release_s, setup_s, start_code, jitter_s, seed)
    return run_cases(transfer, [entry], workdir, binary, log)[0]


def worst(results):
    # the largest absolute error, the first of equals
    if not results:
        raise ValueError("no results")
    return max(results, key=lambda result: abs(result.error_ps))


def threshold_step_ps(transfer):
    # least-squares slope of the cell thresholds, both previous decisions averaged
    monitor_transfer.check(transfer)
    thresholds = np.mean(np.array(transfer["thresholds_s"], dtype=float), axis=0)
    cells = np.arange(monitor_transfer.WIDTH)
    centred = cells - cells.mean()
    return float(np.sum(centred * thresholds) / np.sum(centred**2) * 1e12)


def sweep(transfer, rates=RATES, phases=None, amplitudes=OTHER_AMPLITUDES_S, amplitude_s=AMPLITUDE_S,
          period_s=PERIOD_S, workdir=None):
    # every rate and phase at the row's amplitude, then the other amplitudes at the worst rate's phases
    if phases is None:
        phases = [2 * math.pi * index / PHASES for index in range(PHASES)]
    start = child_cpu_s()
    owned = None
    if workdir is None:
        owned = tempfile.TemporaryDirectory(prefix="monitor_logic_")
        workdir = owned.name
    try:
        workdir = os.path.abspath(workdir)
        os.makedirs(workdir, exist_ok=True)
        binary = build(workdir)
        cases = [case(rate, phase, amplitude_s, period_s) for rate in rates for phase in phases]
        readings = run_cases(transfer, cases, os.path.join(workdir, "row"), binary)
        by_rate = {rate: worst([result for result in readings if result.rate == rate]) for rate in rates}
        overall = worst(readings)

        others = {}
        if amplitudes:
            cases = [case(overall.rate, phase, amplitude, period_s) for amplitude in amplitudes for phase in phases]
            extra = run_cases(transfer, cases, os.path.join(workdir, "amplitudes"), binary)
            readings = readings + extra
            others = {amplitude: worst([result for result in extra if result.amplitude_s == amplitude])
                      for amplitude in amplitudes}
    finally:
        if owned is not None:
            owned.cleanup()

    row = [result for result in readings if result.amplitude_s == amplitude_s]
    steps = np.array([result.step_ps for result in row])
    threshold_step = threshold_step_ps(transfer)
    step_errors = steps / threshold_step - 1
    return {
        "readings": readings,
        "worst_by_rate": by_rate,
        "worst": overall,
        "error_ps": overall.error_ps,
        "worst_by_amplitude": others,
        "step_in_place_ps": float(np.mean(steps)),
        "step_in_place_min_ps": float(np.min(steps)),
        "step_in_place_max_ps": float(np.max(steps)),
        "step_thresholds_ps": threshold_step,
        "step_error_pct": float(100 * step_errors[np.argmax(np.abs(step_errors))]),
        "cal_clipped": sum(result.cal_clip for result in readings),
        "cases": len(readings),
        "cpu_s": child_cpu_s() - start,
    }


def rate_name(rate):
    rate = Fraction(rate).limit_denominator(1000)
    return f"{rate.numerator}_{rate.denominator}"


def figures(summary):
    lines = [("error_ps", summary["error_ps"])]
    lines += [(f"error_rate_{rate_name(rate)}_ps", result.error_ps) for rate, result in summary["worst_by_rate"].items()]
    lines.append(("worst_rate", float(summary["worst"].rate)))
    lines.append(("worst_phase_rad", summary["worst"].phase))
    lines += [(f"error_amplitude_{amplitude * 1e12:g}_ps", result.error_ps)
              for amplitude, result in summary["worst_by_amplitude"].items()]
    for name in ("step_in_place_ps", "step_in_place_min_ps", "step_in_place_max_ps", "step_thresholds_ps",
                 "step_error_pct", "cal_clipped", "cases", "cpu_s"):
        lines.append((name, summary[name]))
    return lines


def ideal_transfer(unit_s=8.2e-12, step_s=2.9e-12, offset_s=-6e-12, skew_s=-0.2e-12):
    thresholds = [offset_s + cell * step_s for cell in range(monitor_transfer.WIDTH)]
    return {
        "format": monitor_transfer.FORMAT,
        "coarse_delay_s": [code * unit_s for code in range(monitor_transfer.CODES)],
        "gate_skew_s": skew_s,
        "thresholds_s": [list(thresholds), list(thresholds)],
        "dither_s": [0.0] * monitor_transfer.DITHERS,
    }


def uneven_transfer(unit_s=8.2e-12, step_s=2.9e-12, offset_s=-6e-12, skew_s=-0.2e-12, first_step_s=1.8e-12,
                    local=0.05, codes=range(25, 35)):
    # the first cell short, and a stretch of the coarse line a fraction local slower than its average, which the
    # other codes make up, so that (D63 - D0) / 63 stays the average unit
    transfer = ideal_transfer(unit_s, step_s, offset_s, skew_s)
    slow = [code for code in range(1, monitor_transfer.CODES) if code in codes]
    rest = monitor_transfer.CODES - 1 - len(slow)
    units = [unit_s * (1 + local) if code in slow else unit_s * (1 - local * len(slow) / rest)
             for code in range(1, monitor_transfer.CODES)]
    transfer["coarse_delay_s"] = [0.0] + list(np.cumsum(units))
    thresholds = [offset_s] + [offset_s + first_step_s + (cell - 1) * step_s for cell in range(1, 16)]
    transfer["thresholds_s"] = [list(thresholds), list(thresholds)]
    return transfer


def main(argv=None):
    parser = argparse.ArgumentParser(description="the monitor's reading under its own state machine, on a transfer")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--transfer", help="transfer.json of the monitor bench")
    source.add_argument("--reference", choices=("ideal", "uneven"), help="a reference line instead")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)

    try:
        if args.transfer:
            transfer = monitor_transfer.load(args.transfer)
        else:
            transfer = ideal_transfer() if args.reference == "ideal" else uneven_transfer()
        summary = sweep(transfer, workdir=args.workdir)
    except (MonitorLogicError, ValueError, OSError) as error:
        print(f"monitor logic error: {error}", file=sys.stderr)
        return 1

    for result in summary["readings"]:
        print(f"rate {rate_name(result.rate)} phase {result.phase:.3f} amplitude {result.amplitude_s * 1e12:g} ps: "
              f"reading {result.reading_ps:.2f} ps, step {result.step_ps:.3f} ps, frozen {result.frozen_code}, "
              f"base {result.cal_code}, clip {int(result.cal_clip)}", file=sys.stderr)
    for name, value in figures(summary):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
