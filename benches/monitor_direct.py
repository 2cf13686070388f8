import argparse
import math
import os
import re
import subprocess
import sys
from fractions import Fraction

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import monitor_transfer
import ring
import waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
TOP_CELL = os.path.join(ROOT, "cells", "monitor.sp")
COSIM = os.path.join(ROOT, "build", "cosim", "monitor_cosim.so")
WIDTH = monitor_transfer.WIDTH
TOP_CODE = monitor_transfer.CODES - 1

PERIOD = 250e-12
REFERENCE = 4e-9
EDGE = 10e-12
MODULATION = 20e-12
MODULATION_RATE = Fraction(9, 28)

# enable is high from the start, so the state machine arms on the second rising reference edge
REF_START = 0.5e-9
RESET_RELEASE = 0.2e-9
CLOCK_START = 0.1e-9
FIRST_ARMED = 1

# the adc bridge reports a crossing at the next time point, so the logic's own reference edge is a femtosecond
LOGIC_EDGE = 1e-15
COSIM_DELAY = 10e-12
DAC_EDGE = 10e-12

# monitor_fsm
STATES = {0: "IDLE", 1: "DLL", 2: "CENTRE", 3: "VDL"}
CENTRE_SAMPLES = 16
CENTRE_MEAN = 5

# run length
CLIMB = 3
VDL_SAMPLES = 16
SPARE = 2
# a sample reaches the state machine two cycles after its own, and every centring step waits for it
LATENCY = 2

# a start whose delay from its clock edge differs from the stop's by more than CLEAN_SKEW was not made by that
# edge alone
RETIME_SETTLE = 0.1e-9
# the retime edge reaches refb through its kit buffer about 15 ps late
RUN_MARGIN = 0.05e-9
CLEAN_SKEW = 1e-12
BAND = 0.2e-12

# The step follows the truncation error, because a fixed step converges the intervals only near 0.3 ps. The
# default charge tolerance (1e-14 C) lies far above a gate node's charge and leaves that error unchecked.
# ngspice sets trtol to 1 anyway in a deck with XSPICE devices.
MAX_STEP = 20e-12
FIRST_STEP = 1e-12
CHARGE_TOLERANCE = 1e-17
OPTIONS = "klu abstol=1e-10 trtol=1"
# the step on an edge follows the cube root of the charge tolerance, so an eighth of it halves the step
CHECK_MAX_STEP = MAX_STEP / 2
CHECK_CHARGE_TOLERANCE = CHARGE_TOLERANCE / 8
CHECK_CYCLES = 6
CONVERGED = 0.1e-12

LOG_ERROR = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|^error\b.*|no simulations run|"
                       r"cannot open shared library|d_cosim failed|no entry function|unable to find definition).*$")


class DirectError(RuntimeError):
    pass


def environment(wire_scale=1.0):
    return ring.environment(wire_scale, DirectError)


def check_cosim(path):
    # vlnggen leaves a broken or empty file when Verilator fails, and d_cosim then only prints a warning
    if not os.path.isfile(path):
        raise DirectError(f"{path}: no d_cosim library (make cosim builds it)")
    with open(path, "rb") as handle:
        if handle.read(4) != b"\x7fELF":
            raise DirectError(f"{path}: not a shared library")
    return os.path.abspath(path)


# planning from the transfer

def freeze_estimate(transfer, period=PERIOD):
    # the first code whose interval falls to cell 0's threshold after a hit, as the climb sees it
    threshold = transfer["thresholds_s"][1][0]
    for code in range(1, TOP_CODE + 1):
        if monitor_transfer.interval(transfer, period, code) <= threshold:
            return code
    raise DirectError(f"no coarse code reaches a period of {period * 1e12:.1f} ps")


def centre_steps(transfer, freeze, period=PERIOD):
    # codes below the freeze that the centring steps through before its samples average CENTRE_MEAN hits
    for steps in range(1, freeze + 1):
        bits, _ = monitor_transfer.predict(transfer, period, freeze - steps, [1] * WIDTH)
        if sum(bits) >= CENTRE_MEAN:
            return steps
    raise DirectError(f"no code below {freeze} reads {CENTRE_MEAN} hits")


def plan(transfer, start_code=None):
    # start code and the last cycle whose sample is read
    freeze = freeze_estimate(transfer)
    if start_code is None:
        start_code = max(freeze - CLIMB, 0)
    code_bits(start_code)
    if start_code >= freeze:
        raise DirectError(f"start code {start_code} is not below the estimated freeze code {freeze}")
    centre = FIRST_ARMED + freeze - start_code + LATENCY
    # every centring code takes its two dropped samples and CENTRE_SAMPLES more, and the run ends after the
    # first VDL_SAMPLES samples that follow the freeze
    steps = centre_steps(transfer, freeze)
    last = centre + min(VDL_SAMPLES, steps * (LATENCY + CENTRE_SAMPLES)) - 1 + SPARE
    return start_code, freeze, last


def stop_time(last):
    # the retime edge of the last read cycle and the settling of q after it
    return REF_START + (last + 1) * REFERENCE + REFERENCE / 2 + RETIME_SETTLE + RUN_MARGIN


# deck

def pwl(points):
    return "PWL(" + " ".join(f"{moment:.9e} {level:.6g}" for moment, level in points) + ")"


def clock_edges(stop, rate=MODULATION_RATE, phase=0.0):
    # rising edges of the clock under test, its period modulated by a sinusoid of MODULATION peak to peak
    count = int(stop / (PERIOD - MODULATION)) + 2
    index = np.arange(count)
    periods = PERIOD + MODULATION / 2 * np.sin(2 * np.pi * float(rate) / 16 * index + phase)
    return CLOCK_START + np.concatenate([[0.0], np.cumsum(periods)])


def clock_source(edges, vdd):
    points = [(0.0, 0.0)]
    for rise, after in zip(edges[:-1], edges[1:]):
        fall = (rise + after) / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return pwl(points)


def reference_source(cycles, high, low, edge):
    # each edge centred on its nominal time
    points = [(0.0, low)]
    for cycle in range(cycles):
        rise = REF_START + cycle * REFERENCE
        fall = rise + REFERENCE / 2
        points += [(rise - edge / 2, low), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, low)]
    return pwl(points)


def driven(net, source):
    return [f"V{net} {net}_src 0 {source}", f"Xdrive_{net} vss vdd {net}_src {net} {KIT_BUFFER}"]


def modulation_rate(text):
    try:
        rate = Fraction(text)
    except (TypeError, ValueError, ZeroDivisionError):
        raise ValueError(f"modulation rate {text!r} is not a fraction") from None
    if not rate > 0:
        raise ValueError(f"modulation rate {text!r} is not positive")
    return rate


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= TOP_CODE:
        raise ValueError(f"coarse code {code!r} is not 0 to {TOP_CODE}")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


CODE_NETS = [f"c{bit}" for bit in range(5, -1, -1)]
DITHER_NETS = ["d2", "d1", "d0"]
FROZEN_NETS = [f"f{bit}" for bit in range(5, -1, -1)]
STATUS_NETS = ["s1", "s0", "done"] + FROZEN_NETS + ["start_error", "range_error"]
HIT_NETS = [f"xmonitor.h{cell}" for cell in range(WIDTH)]
RETIMED_NETS = [f"q{cell}" for cell in range(WIDTH)]
EDGE_NETS = ["ext", "xmonitor.start", "xmonitor.stop", "xmonitor.start_d", "xmonitor.stop_d", "refb", "arm",
             "clear"]
VECTORS = EDGE_NETS + CODE_NETS + HIT_NETS + RETIMED_NETS + [f"{net}_level" for net in STATUS_NETS]


def deck(env, cosim, start_code, stop, edges, max_step=MAX_STEP, charge_tolerance=CHARGE_TOLERANCE,
         data="direct.txt"):
    vdd = float(env["SIGNOFF_VDD"])
    cycles = int((stop - REF_START) / REFERENCE) + 2
    outputs = " ".join(RETIMED_NETS)
    lines = [
        "monitor direct run: the whole monitor under its state machine",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {TOP_CELL}",
        f".option {OPTIONS} chgtol={charge_tolerance:.3e}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
    ]

    # clock under test on ext, and the retime clock on refb as in the top level
    lines += driven("ext", clock_source(edges, vdd))
    lines += driven("clk", "0")
    lines += driven("sel_ext", f"{vdd:.6g}")
    lines += driven("refb", reference_source(cycles, 0.0, vdd, EDGE))
    lines.append(f"Xmonitor clk ext sel_ext arm clear {' '.join(CODE_NETS)} {' '.join(DITHER_NETS)} refb {outputs} "
                 f"vdd vss monitor "
                 f"wire={env.get('WIRE', '1')}")

    # input stage of a logic flop on every retimed hit
    for cell in range(WIDTH):
        lines += [f"Nload_n{cell} load{cell} q{cell} vss vss nmos_rvt nfin=2 l=21n",
                  f"Nload_p{cell} load{cell} q{cell} vdd vdd pmos_rvt nfin=2 l=21n",
                  f"Cw_q{cell} q{cell} vss {{0.15f*cap_scale}}",
                  f"Cw_load{cell} load{cell} vss {{0.15f*cap_scale}}"]

    # state machine, its input vector most significant bit first: ref_clk reset_n enable hold start_code hit
    start = " ".join("d_one" if bit else "d_zero" for bit in code_bits(start_code))
    hits = " ".join(f"d_q{cell}" for cell in range(WIDTH - 1, -1, -1))
    logic_out = CODE_NETS + DITHER_NETS + ["arm", "clear"]
    lines += [
        f"Vref_logic ref_a 0 {reference_source(cycles, vdd, 0.0, LOGIC_EDGE)}",
        f"Vreset reset_a 0 {pwl([(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + LOGIC_EDGE, vdd)])}",
        f"Vone one_a 0 {vdd:.6g}",
        "Vzero zero_a 0 0",
        "abridge [ref_a reset_a one_a zero_a " + " ".join(RETIMED_NETS[::-1]) + "]",
        f"+ [d_ref d_reset d_one d_zero {hits}] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12",
        f"alogic [d_ref d_reset d_one d_zero {start} {hits}]",
        "+ [" + " ".join(f"d_{net}" for net in logic_out + STATUS_NETS) + "] logic",
        f".model logic d_cosim simulation=\"{cosim}\" delay={COSIM_DELAY:.3e}",
        "adrive [" + " ".join(f"d_{net}" for net in logic_out) + "] ["
        + " ".join(f"{net}_src" for net in logic_out) + "] to_level",
        "astatus [" + " ".join(f"d_{net}" for net in STATUS_NETS) + "] ["
        + " ".join(f"{net}_level" for net in STATUS_NETS) + "] to_level",
        f".model to_level dac_bridge out_low=0 out_high={vdd:.6g} t_rise={DAC_EDGE:.3e} t_fall={DAC_EDGE:.3e}",
    ]
    # code, arm and clear through kit buffers, as from standard cells
    lines += [f"Xdrive_{net} vss vdd {net}_src {net} {KIT_BUFFER}" for net in logic_out]

    # the bistable flops give no operating point of their own, so the run starts from zero under clear
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "save " + " ".join(f"v({vector})" for vector in VECTORS),
        f"tran {FIRST_STEP:.4e} {stop:.6e} 0 {max_step:.4e} uic",
        f"wrdata {data} " + " ".join(f"v({vector})" for vector in VECTORS),
        "rusage everything",
        ".endc",
        ".end",
    ]
    return lines


def run_deck(folder, name, lines, stop):
    deck_path = os.path.join(folder, f"{name}.sp")
    data = os.path.join(folder, f"{name}.txt")
    if os.path.exists(data):
        os.remove(data)
    with open(deck_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    check_log(text, code, name)
    wave = waves.read_wrdata(data)
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise DirectError(f"{name}: transient ended at {wave['time'][-1]:.4e} s, not {stop:.4e} s")
    return wave, statistics(text)


def check_log(text, code, name="run"):
    # ngspice can abort a transient or fail to load d_cosim and still exit with 0
    trouble = LOG_ERROR.search(text)
    if code != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit code {code}"
        raise DirectError(f"{name}: {reason}")


def statistics(text):
    found = {}
    for key, label in (("iterations", "Total iterations"), ("timepoints", "Transient timepoints"),
                       ("rejected", "Rejected timepoints")):
        match = re.findall(rf"{label} = (\d+)", text)
        if not match:
            raise DirectError(f"ngspice log has no {label.lower()}")
        found[key] = int(match[-1])
    return found


# reading

def column(wave, net):
    key = f"v({net})"
    if key not in wave:
        raise DirectError(f"waveform has no {key}")
    return wave[key]


def level(wave, net, moment, vdd):
    time = wave["time"]
    if not time[0] <= moment <= time[-1]:
        raise DirectError(f"{net} is not in the waveform at {moment:.4e} s")
    value = float(np.interp(moment, time, column(wave, net)))
    if 0.3 * vdd < value < 0.7 * vdd:
        raise DirectError(f"{net} is at {value:.3f} V at {moment:.4e} s, neither low nor high")
    return int(value > vdd / 2)


def levels(wave, nets, moment, vdd):
    return [level(wave, net, moment, vdd) for net in nets]


def edges_in(wave, net, kind, begin, end, vdd):
    found = waves.crossings(wave["time"], column(wave, net), vdd / 2, kind)
    return found[(found > begin) & (found <= end)]


def one_edge(wave, net, kind, begin, end, vdd, cycle):
    found = edges_in(wave, net, kind, begin, end, vdd)
    if len(found) != 1:
        raise DirectError(f"cycle {cycle}: {net} has {len(found)} {kind} edges between {begin:.4e} and {end:.4e} s")
    return float(found[0])


def binary(bits):
    return int("".join(map(str, bits)), 2)


def source_edge(clock, moment):
    # index of the last clock edge before the moment
    index = int(np.searchsorted(clock, moment)) - 1
    if index < 0:
        raise DirectError(f"no clock edge before {moment:.4e} s")
    return index


def read_cycle(wave, cycle, vdd, clock):
    rise = REF_START + cycle * REFERENCE
    fall = rise + REFERENCE / 2
    after = rise + REFERENCE
    retime_edge = one_edge(wave, "refb", "rise", after + REFERENCE / 4, after + 3 * REFERENCE / 4, vdd, cycle)

    release = one_edge(wave, "clear", "fall", rise, after, vdd, cycle)
    start = one_edge(wave, "xmonitor.start", "rise", rise, after, vdd, cycle)
    stop = one_edge(wave, "xmonitor.stop", "rise", rise, after, vdd, cycle)
    start_d = one_edge(wave, "xmonitor.start_d", "rise", rise, after, vdd, cycle)
    stop_d = one_edge(wave, "xmonitor.stop_d", "rise", rise, after, vdd, cycle)

    first, second = source_edge(clock, start), source_edge(clock, stop)
    start_delay, stop_delay = start - clock[first], stop - clock[second]
    flags = []
    if stop <= start:
        flags.append("stop before start")
    elif second != first + 1:
        flags.append(f"start and stop {second - first} clock edges apart")
    if abs(start_delay - stop_delay) > CLEAN_SKEW:
        flags.append(f"start {(start_delay - stop_delay) * 1e12:+.2f} ps off its edge")

    state = binary(levels(wave, ["s1_level", "s0_level"], fall, vdd))
    return {
        "cycle": cycle,
        "state": STATES[state],
        "code": binary(levels(wave, CODE_NETS, start, vdd)),
        "release": release,
        "start": start,
        "stop": stop,
        "start_edge": float(clock[first]),
        "stop_edge": float(clock[second]),
        "period": float(clock[second] - clock[first]),
        "interval": stop_d - start_d,
        "previous": levels(wave, HIT_NETS, start, vdd),
        "hits": levels(wave, HIT_NETS, retime_edge, vdd),
        "bits": levels(wave, RETIMED_NETS, retime_edge + RETIME_SETTLE, vdd),
        "flags": flags,
    }


def read_samples(wave, vdd, last):
    # every armed cycle up to the last, with its retime edge and q after it inside the run
    if wave["time"][-1] < stop_time(last) * (1 - 1e-9):
        raise DirectError(f"waveform ends at {wave['time'][-1]:.4e} s, before the retime of cycle {last}")
    clock = edges_in(wave, "ext", "rise", 0.0, wave["time"][-1], vdd)
    samples = []
    for cycle in range(last + 1):
        fall = REF_START + cycle * REFERENCE + REFERENCE / 2
        if level(wave, "arm", fall, vdd):
            samples.append(read_cycle(wave, cycle, vdd, clock))
    if not samples:
        raise DirectError("the monitor was never armed")
    return samples


def status(wave, vdd):
    end = wave["time"][-1]
    return {
        "frozen": binary(levels(wave, [f"{net}_level" for net in FROZEN_NETS], end, vdd)),
        "state": STATES[binary(levels(wave, ["s1_level", "s0_level"], end, vdd))],
        "errors": sum(len(edges_in(wave, f"{net}_level", "rise", 0.0, end, vdd))
                      for net in ("start_error", "range_error")),
    }


# comparison with the transfer

def compare(samples, transfer, band=BAND):
    rows = []
    for sample in samples:
        row = dict(sample)
        if sample["period"] > 0:
            predicted, margin = monitor_transfer.predict(transfer, sample["period"], sample["code"],
                                                         sample["previous"])
            x = monitor_transfer.interval(transfer, sample["period"], sample["code"])
            differing = [cell for cell in range(WIDTH) if predicted[cell] != sample["bits"][cell]]
            margins = [abs(x - transfer["thresholds_s"][sample["previous"][cell]][cell]) for cell in differing]
            row |= {"predicted": predicted, "margin": margin, "expected": x, "differing": differing,
                    "inside": bool(differing) and max(margins) < band}
        else:
            # no pair of edges in order, so nothing can be predicted
            row |= {"predicted": None, "margin": math.nan, "expected": math.nan, "differing": list(range(WIDTH)),
                    "inside": False}
        row["retimed"] = sample["hits"] == sample["bits"]
        rows.append(row)
    return rows


def predicted_freeze(rows):
    # the code of the first climb sample that the transfer gives no hit in cell 0, and its cell 0 margin
    for row in rows:
        if row["state"] != "DLL":
            continue
        if row["predicted"] is None:
            raise DirectError(f"cycle {row['cycle']}: climb sample has no prediction")
        if row["predicted"][0] == 0:
            return row["code"], row
    raise DirectError("the transfer predicts no freeze within the climb")


def summary(rows, frozen, band=BAND):
    outside = [row for row in rows if row["differing"] and not row["inside"]]
    inside = [row for row in rows if row["inside"]]
    freeze, deciding = predicted_freeze(rows)
    failures = []
    if outside:
        failures.append(f"{len(outside)} samples disagree with the transfer outside the {band * 1e12:.1f} ps band")
    if frozen != freeze and not deciding["inside"]:
        failures.append(f"the state machine froze at code {frozen}, the transfer predicts {freeze}")
    mismatched = [row["cycle"] for row in rows if not row["retimed"]]
    if mismatched:
        failures.append(f"q differs from the hits in cycles {mismatched}")
    vdl = sum(row["state"] in ("CENTRE", "VDL") for row in rows)
    if vdl < VDL_SAMPLES:
        failures.append(f"{vdl} samples after the freeze, fewer than {VDL_SAMPLES}")

    # measured less predicted interval of the clean samples, an offset that the bits can hide
    errors = [row["interval"] - row["expected"] for row in rows if not row["flags"]]
    return {
        "samples": len(rows),
        "vdl_samples": vdl,
        "flagged_samples": sum(bool(row["flags"]) for row in rows),
        "disagreements_outside": len(outside),
        "disagreements_inside": len(inside),
        "freeze_code": frozen,
        "freeze_predicted": freeze,
        "interval_error_mean": float(np.mean(errors)) if errors else math.nan,
        "interval_error_worst": max(errors, key=abs) if errors else math.nan,
        "failures": failures,
    }


def sample_line(row):
    predicted = "".join(map(str, row["predicted"])) if row["predicted"] is not None else "-" * WIDTH
    margin = "    -" if math.isnan(row["margin"]) else f"{row['margin'] * 1e12:5.2f}"
    verdict = "" if not row["differing"] else (" differs inside the band" if row["inside"] else " DIFFERS")
    flags = "".join(f" ({flag})" for flag in row["flags"])
    return (f"cycle {row['cycle']:2d} {row['state']:6s} code {row['code']:2d} period {row['period'] * 1e12:7.3f} ps "
            f"interval {row['interval'] * 1e12:8.3f} ps (transfer {row['expected'] * 1e12:8.3f}) "
            f"bits {''.join(map(str, row['bits']))} predicted {predicted} margin {margin} ps{verdict}{flags}")


FIGURES = ("samples", "vdl_samples", "flagged_samples", "disagreements_outside", "disagreements_inside",
           "freeze_code", "freeze_predicted", "start_code", "cycles")
RUN_FIGURES = ("iterations", "timepoints", "rejected", "cpu_s")


def report(result, out=sys.stdout, lines=sys.stderr, keys=FIGURES + RUN_FIGURES):
    for row in result["rows"]:
        print(sample_line(row), file=lines)
    for key in keys:
        value = result[key]
        print(f"{key} = {value:.1f}" if isinstance(value, float) else f"{key} = {value}", file=out)
    print(f"interval_error_mean_ps = {result['interval_error_mean'] * 1e12:.3f}", file=out)
    print(f"interval_error_worst_ps = {result['interval_error_worst'] * 1e12:.3f}", file=out)


# the run

def simulate(env, folder, cosim, start_code, last, name, rate=MODULATION_RATE, max_step=MAX_STEP,
             charge_tolerance=CHARGE_TOLERANCE):
    stop = stop_time(last)
    lines = deck(env, cosim, start_code, stop, clock_edges(stop, rate), max_step, charge_tolerance, f"{name}.txt")
    wave, counts = run_deck(folder, name, lines, stop)
    return wave, counts


def direct(env, folder, transfer, start_code=None, cosim=COSIM, rate=MODULATION_RATE):
    """The whole monitor on transistors under its state machine, sample by sample against the transfer."""
    monitor_transfer.check(transfer)
    cosim = check_cosim(cosim)
    os.makedirs(folder, exist_ok=True)
    start_code, _, last = plan(transfer, start_code)
    cpu = ring.cpu_seconds()
    wave, counts = simulate(env, folder, cosim, start_code, last, "direct", rate)
    return analyse(wave, float(env["SIGNOFF_VDD"]), transfer, last) | counts | {"cpu_s": ring.cpu_seconds() - cpu}


def last_cycle(wave):
    # the last cycle whose retime edge and q fit in the waveform
    span = (wave["time"][-1] - REF_START - REFERENCE / 2 - RETIME_SETTLE - RUN_MARGIN) / REFERENCE
    last = math.floor(span + 1e-6) - 1
    if last < FIRST_ARMED:
        raise DirectError(f"waveform ends at {wave['time'][-1]:.4e} s, before the first sample")
    return last


def analyse(wave, vdd, transfer, last=None):
    last = last_cycle(wave) if last is None else last
    rows = compare(read_samples(wave, vdd, last), transfer)
    state = status(wave, vdd)
    result = summary(rows, state["frozen"])
    if state["errors"]:
        result["failures"].append("the state machine raised start_error or range_error")
    return result | {"rows": rows, "start_code": rows[0]["code"], "cycles": last + 1, "final_state": state["state"]}


def step_check(env, folder, transfer, start_code=None, cosim=COSIM, rate=MODULATION_RATE, cycles=CHECK_CYCLES):
    # the first cycles at the run's own step controls and at tightened ones, interval by interval
    cosim = check_cosim(cosim)
    vdd = float(env["SIGNOFF_VDD"])
    start_code, _, _ = plan(transfer, start_code)
    last = FIRST_ARMED + cycles - 1
    cpu = ring.cpu_seconds()
    runs = []
    for name, max_step, tolerance in (("check_run", MAX_STEP, CHARGE_TOLERANCE),
                                      ("check_fine", CHECK_MAX_STEP, CHECK_CHARGE_TOLERANCE)):
        wave, _ = simulate(env, folder, cosim, start_code, last, name, rate, max_step, tolerance)
        runs.append(read_samples(wave, vdd, last))
    return interval_change(*runs) | {"cpu_s": ring.cpu_seconds() - cpu}


def interval_change(coarse, fine):
    if [row["cycle"] for row in coarse] != [row["cycle"] for row in fine]:
        raise DirectError("the two runs armed different cycles")
    changes = [abs(a["interval"] - b["interval"]) for a, b in zip(coarse, fine)]
    bits = sum(a["bits"] != b["bits"] for a, b in zip(coarse, fine))
    return {"samples": len(changes), "interval_change": max(changes), "bit_changes": bits}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--transfer", required=True, help="measured transfer of the monitor at this corner")
    # make monitor-climb sets the start code through MONITOR_START_CODE
    start = os.environ.get("MONITOR_START_CODE")
    parser.add_argument("--start-code", type=int, default=None if start is None else int(start),
                        help="coarse code the climb starts from")
    parser.add_argument("--wire", type=float, default=1.0, help="scale of the vernier line's wire loads")
    parser.add_argument("--cosim", default=COSIM, help="the state machine as a d_cosim library")
    parser.add_argument("--step-check", action="store_true", help="compare the first cycles at tightened steps")
    parser.add_argument("--waveform", help="compare an earlier run's waveform instead of simulating")
    parser.add_argument("--rate", default=os.environ.get("MONITOR_RATE", str(MODULATION_RATE)),
                        help="modulation rate as a fraction of the reference")
    args = parser.parse_args(argv)
    env = environment(args.wire)
    transfer = monitor_transfer.load(args.transfer)
    rate = modulation_rate(args.rate)
    folder = env["SIGNOFF_DIR"]

    if args.step_check:
        check = step_check(env, folder, transfer, args.start_code, args.cosim, rate)
        print(f"step_check_samples = {check['samples']}")
        print(f"interval_change_ps = {check['interval_change'] * 1e12:.4f}")
        print(f"bit_changes = {check['bit_changes']}")
        print(f"cpu_s = {check['cpu_s']:.1f}")
        if check["interval_change"] >= CONVERGED or check["bit_changes"]:
            raise DirectError(f"intervals move by {check['interval_change'] * 1e12:.3f} ps at tightened steps")
        return

    if args.waveform:
        result = analyse(waves.read_wrdata(args.waveform), float(env["SIGNOFF_VDD"]), transfer)
        report(result, keys=FIGURES)
    else:
        result = direct(env, folder, transfer, args.start_code, args.cosim, rate)
        report(result)
    if result["failures"]:
        raise DirectError("; ".join(result["failures"]))


if __name__ == "__main__":
    try:
        main()
    except (DirectError, ValueError) as error:
        print(f"monitor direct run failed: {error}", file=sys.stderr)
        sys.exit(1)
