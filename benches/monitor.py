import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import monitor_readout
import waves

KIT_BUFFER = "BUFx2_ASAP7_75t_R"
TOP_CELL = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "cells", "monitor.sp"))
WIDTH = monitor_readout.WIDTH

PERIOD = 250e-12
REFERENCE = 4e-9
EDGE = 10e-12
MODULATION = 20e-12
# modulation rate as a fraction of the reference, set by MONITOR_RATE. A slow rate (below about 0.28) moves the
# ext edges out of the arm window.
MODULATION_RATIO = Fraction(9, 28)
LARGEST_DENOMINATOR = 64
SAMPLES_PER_CODE = 14
CLIMB = 4
TOP_CODE = 63

# reference cycle, from its rising edge
CLEAR_END = 0.4e-9
CODE_CHANGE = 0.2e-9
ARM_START = 0.5e-9
ARM_END = 3.6e-9
RETIME = 2e-9
EXT_LEAD = 135e-12

# line runs
SETTLE = 0.3e-9
PAIR_LEAD = 100e-12
LINE_REST = 0.9e-9
LINE_HANG = 0.4e-9

# the vernier decides within about 44 coarse units of its inputs at every corner
VERNIER_UNITS = 44

# a 1.25 ps step would put the run past its time limit, and 5 ps steps stall in the kit buffer's parasitics
STEP = 1.25e-12
MAX_STEP = 2.5e-12

# ext runs as the start and stop edges alone and rests low for the rest of the cycle. The gate needs arm
# latched while ext is low and then the two edges. An edge after the stop edge reaches only the gate's
# clock once both flops are set, and earlier edges moved no interval by more than 0.005 ps at tt.
BURST_BEFORE = 0
BURST_AFTER = 0

# every cycle is independent after its clear, apart from the decisions its cells hold from the cycle before.
# Each sample starts from a ready state shared by every cycle with the same code pair, with those decisions
# copied in. The ready states come from the first cycle, whose end is simulated in full, and are taken
# READY_MARGIN ahead of the earliest start edge of the run.
READY_MARGIN = 30e-12
RECODE_SETTLE = 0.15e-9

# a sample run ends SPAN_UNITS coarse units after its start edge, when the line and the vernier are quiet,
# and the retime edge is run from that state. The quiet stretch between them is skipped because no node moves.
# The stop edge comes a period after the start edge at every corner, and 80 units of the faster line at ff
# leave too little time after it, so the span has a floor to avoid a second piece in most samples.
SPAN_UNITS = 80
SPAN_FLOOR = 0.62e-9
QUIET_GUARD = 30e-12
REST_VOLTAGE = 1e-3
HANG_CHUNK = 0.2e-9
QUIET_MARGIN = 50e-12
# the retime run starts 20 ps ahead of the edge, before the kit buffer's output moves
RETIME_LEAD = 20e-12
RETIME_SETTLE = 0.1e-9

# ngspice runs at once, one thread each
WORKERS = int(os.environ.get("MONITOR_WORKERS", "2"))

# with the default chgtol a step of 5 ps or more diverges in the kit buffers' femtofarad parasitic nodes.
# With 1e-16 a 10 ps step still diverged there at ff, in a quiet piece as well as on an edge, so the
# quiet pieces stop at 5 ps and no source moves in them.
QUIET_MAX_STEP = 5e-12
QUIET_OPTIONS = "abstol=1e-10 chgtol=1e-16"


def environment(wire_scale=1.0):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {' '.join(missing)}")
    if not wire_scale > 0:
        raise ValueError(f"wire scale {wire_scale} is not positive")
    return {name: os.environ[name] for name in names} | {"WIRE": f"{wire_scale:g}"}


def wire(env):
    # the wire loads of the vernier line and its inputs follow the configuration's wire variable
    return env.get("WIRE", "1")


def pwl(points, window=None):
    if window is not None:
        # the source as seen from a piece of the run that starts at window[0]
        begin, end = window
        times, values = zip(*points)
        later = [(moment - begin, level) for moment, level in points if begin < moment]
        inside = [point for point in later if point[0] <= end - begin]
        points = [(0.0, float(np.interp(begin, times, values)))] + inside + later[len(inside):len(inside) + 1]
    return "PWL(" + " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points) + ")"


def levels(changes, initial, vdd, window=None):
    # (time, 0 or 1) changes, each taking one edge time
    points = [(0.0, initial * vdd)]
    level = initial
    for moment, new in changes:
        if new == level:
            continue
        if moment <= points[-1][0]:
            raise ValueError(f"level change at {moment:.4e} s is out of order")
        points += [(moment, level * vdd), (moment + EDGE, new * vdd)]
        level = new
    return pwl(points, window)


def driven(net, source):
    # every input arrives through a kit buffer, as from a standard-cell driver
    return [f"V{net} {net}_src 0 {source}", f"Xdrive_{net} vss vdd {net}_src {net} {KIT_BUFFER}"]


def code_bits(code):
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"coarse code {code} is out of range")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def code_sources(schedule, vdd, window=None):
    # schedule: (time, code) pairs, first at time 0
    lines = []
    for index, bit in enumerate(range(5, -1, -1)):
        changes = [(moment, code_bits(code)[index]) for moment, code in schedule[1:]]
        lines += driven(f"c{bit}", levels(changes, code_bits(schedule[0][1])[index], vdd, window))
    return lines


def deck_head(title, env, options="abstol=1e-10"):
    return [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        # a 1 pA current tolerance costs four times the iterations for no change in the edges
        f".option klu {options}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
    ]


def deck_tail(stop, vectors, data, max_step=MAX_STEP, start="uic", state=None):
    # the bistable flops give no operating point of their own, so a run starts from zero under clear
    # (uic) or from an operating point with every node held by .ic
    lines = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {STEP:.4e} {stop:.6e} 0 {max_step:.4e} {start}".rstrip(),
        f"wrdata {data} " + " ".join(f"v({vector})" for vector in vectors),
    ]
    if state:
        lines.append(f"wrnodev {state}")
    if start == "uic":
        lines.append("listing e")
    return lines + ["rusage everything", ".endc", ".end"]


def launch(folder, name, lines):
    deck = os.path.join(folder, f"{name}.sp")
    for suffix in (".log", ".txt"):
        if os.path.exists(os.path.join(folder, name + suffix)):
            os.remove(os.path.join(folder, name + suffix))
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = open(os.path.join(folder, f"{name}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, name, job, stop):
    process, log = job
    code = process.wait()
    log.close()
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()

    # ngspice can abort a transient and still exit with 0
    trouble = re.search(r"(?im)^.*(timestep too small|simulation\(s\) aborted|^error\b.*|no simulations run).*$", text)
    if code != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit code {code}"
        raise RuntimeError(f"{name}: {reason}, see {name}.log")
    result = waves.read_wrdata(os.path.join(folder, f"{name}.txt"))
    if result["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{name}: transient ended at {result['time'][-1]:.4e} s, not {stop:.4e} s")
    result["analysis_s"] = analysis_seconds(text)
    result["devices"] = device_count(text)
    return result


def simulate(folder, name, lines, stop):
    return finish(folder, name, launch(folder, name, lines), stop)


def analysis_seconds(text):
    # ngspice counts the wall time of its analyses, so this is CPU time only on an idle core
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise RuntimeError("ngspice log has no analysis time")
    return float(found[-1])


def device_count(text):
    # the BSIM-CMG instances in the expanded listing that the deck asks for
    found = re.findall(r"(?m)^\s*\d+\s*:\s*n\S*\s", text)
    return len(found)


def level_at(result, net, moment, vdd):
    value = float(np.interp(moment, result["time"], result[f"v({net})"]))
    if 0.3 * vdd < value < 0.7 * vdd:
        raise RuntimeError(f"{net} is at {value:.3f} V at {moment:.4e} s, neither low nor high")
    return int(value > vdd / 2)


def rising_in(result, net, begin, end, vdd):
    edges = waves.crossings(result["time"], result[f"v({net})"], vdd / 2, "rise")
    inside = edges[(edges > begin) & (edges < end)]
    if len(inside) != 1:
        raise RuntimeError(f"{net} has {len(inside)} rising edges between {begin:.4e} s and {end:.4e} s, not one")
    return float(inside[0])


def line_deck(env, name, schedule, starts, stops, window=None):
    vdd = float(env["SIGNOFF_VDD"])
    hits = " ".join(f"h{cell}" for cell in range(WIDTH))
    lines = deck_head(f"monitor bench: {name}", env)
    lines += driven("start", levels(starts, 0, vdd, window)) + driven("stop", levels(stops, 0, vdd, window))
    lines += code_sources(schedule, vdd, window)
    lines += [
        "Xline start stop c5 c4 c3 c2 c1 c0 start_d stop_d vdd vss coarse_line",
        f"Xvernier start_d stop_d {hits} vdd vss vernier wire={wire(env)}",
        f"Cw_start_d start_d vss {{0.15f*cap_scale*{wire(env)}}}",
        f"Cw_stop_d stop_d vss {{0.15f*cap_scale*{wire(env)}}}",
    ]
    lines += [f"Cw_h{cell} h{cell} vss {{0.15f*cap_scale}}" for cell in range(WIDTH)]
    return lines


LINE_VECTORS = ["start", "stop", "start_d", "stop_d"] + [f"h{cell}" for cell in range(WIDTH)]
LINE_SETTLING = [f"h{cell}" for cell in range(WIDTH)] + ["xvernier.end_start", "xvernier.end_stop"]


def pair_span(code, separation, unit):
    # the pair, the longer of its two paths through the line, and the vernier deciding, which takes about
    # as long as 44 coarse units at every corner
    return PAIR_LEAD + max(separation, 1.2 * code * unit) + VERNIER_UNITS * unit


def line_pair(env, folder, name, first_code, previous, code, separation, unit, state):
    # from rest under the first code: the previous code, then the pair's own code change as in a slot
    schedule, begin = [(0.0, first_code)], 0.0
    if previous != first_code:
        schedule.append((EDGE, previous))
        begin = RECODE_SETTLE
    schedule.append((begin + CODE_CHANGE / 4, code))
    starts, stops = [(begin + PAIR_LEAD, 1)], [(begin + PAIR_LEAD + separation, 1)]
    stop_time = begin + pair_span(code, separation, unit)
    lines = line_deck(env, name, schedule, starts, stops) + [f".include {state}"]
    tail = deck_tail(stop_time, LINE_VECTORS + LINE_SETTLING, f"{name}.txt", MAX_STEP, "", f"{name}.ic")
    result = simulate(folder, name, lines + tail, stop_time)
    return settle_pair(env, folder, name, result, schedule, starts, stops), begin


def settle_pair(env, folder, name, result, schedule, starts, stops):
    # more time while a hit or the end of the vernier still moves, up to the falling edges of a chained slot
    vdd = float(env["SIGNOFF_VDD"])
    keys = ["time"] + [f"v({net})" for net in LINE_VECTORS + LINE_SETTLING]
    state, limit = f"{name}.ic", result["time"][-1] + LINE_HANG
    for number in range(1, int(round(LINE_HANG / HANG_CHUNK)) + 1):
        if not unsettled(result, vdd, LINE_SETTLING):
            break
        begin = result["time"][-1]
        if begin > limit - STEP:
            break
        window = (begin, min(begin + HANG_CHUNK, limit))
        piece = f"{name}_hang{number}"
        lines = line_deck(env, piece, schedule, starts, stops, window) + [f".include {state}"]
        tail = deck_tail(window[1] - begin, LINE_VECTORS + LINE_SETTLING, f"{piece}.txt", MAX_STEP, "", f"{piece}.ic")
        more = simulate(folder, piece, lines + tail, window[1] - begin)
        more["time"] = more["time"] + begin
        analysis = result["analysis_s"] + more["analysis_s"]
        result = {key: np.concatenate([result[key], more[key][1:]]) for key in keys}
        result["analysis_s"], state = analysis, f"{piece}.ic"
    return result


def unsettled(result, vdd, nets):
    # nets that crossed half the supply or still moved within the guard time. A sense flop whose second input
    # turned off its discharge path during the decision rests away from the rails, which is a settled state.
    time, end = result["time"], result["time"][-1]
    found = []
    for net in nets:
        value = result[f"v({net})"]
        moved = np.concatenate([waves.crossings(time, value, vdd / 2, kind) for kind in ("rise", "fall")])
        drift = abs(value[-1] - np.interp(end - QUIET_GUARD, time, value))
        if (len(moved) and moved.max() > end - QUIET_GUARD) or drift > REST_VOLTAGE:
            found.append(net)
    return found


def pair_reading(name, result, begin, vdd):
    end = result["time"][-1]
    moving = unsettled(result, vdd, LINE_SETTLING)
    if moving:
        raise RuntimeError(f"{name}: {', '.join(moving)} not at rest at the end")
    start = rising_in(result, "start", begin, end, vdd)
    stop = rising_in(result, "stop", begin, end, vdd)
    start_d = rising_in(result, "start_d", begin, end, vdd)
    stop_d = rising_in(result, "stop_d", begin, end, vdd)
    bits = [level_at(result, f"h{cell}", end, vdd) for cell in range(WIDTH)]
    return (start_d - start) - (stop_d - stop), stop_d - start_d, bits


def first_pair(env, folder, name, code, separation, unit):
    # straight after the power-up, as the first slot of a chained run
    schedule, starts, stops = [(0.0, code)], [(SETTLE + PAIR_LEAD, 1)], [(SETTLE + PAIR_LEAD + separation, 1)]
    stop_time = SETTLE + pair_span(code, separation, unit)
    lines = line_deck(env, name, schedule, starts, stops)
    tail = deck_tail(stop_time, LINE_VECTORS + LINE_SETTLING, f"{name}.txt", MAX_STEP, "uic", f"{name}.ic")
    result = simulate(folder, name, lines + tail, stop_time)
    return settle_pair(env, folder, name, result, schedule, starts, stops), SETTLE


def line_rest(env, folder, code):
    # the line at rest after the power-up, the start of every pair but the first
    name = "line_rest"
    stop_time = SETTLE + LINE_REST
    lines = line_deck(env, name, [(0.0, code)], [], [])
    result = simulate(folder, name, lines + deck_tail(stop_time, ["start_d", "stop_d"], f"{name}.txt", MAX_STEP, "uic",
                                                      f"{name}.ic"), stop_time)
    return (f"{name}.ic", code), result["analysis_s"]


# coarse line and vernier alone, one edge pair a run
def edge_pairs(env, folder, name, pairs, unit, rest=None):
    vdd = float(env["SIGNOFF_VDD"])
    analysis = 0.0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        first = pool.submit(first_pair, env, folder, f"{name}_00", *pairs[0], unit)
        if rest is None:
            rest, analysis = pool.submit(line_rest, env, folder, pairs[0][0]).result()
        jobs = [(index, pool.submit(line_pair, env, folder, f"{name}_{index:02d}", rest[1], pairs[index - 1][0],
                                    code, separation, unit, rest[0]))
                for index, (code, separation) in enumerate(pairs) if index]
        runs = [(0, *first.result())] + [(index, *job.result()) for index, job in jobs]

    measured = [None] * len(pairs)
    for index, result, begin in runs:
        delay, delta, bits = pair_reading(f"{name}_{index:02d}", result, begin, vdd)
        measured[index] = {"code": pairs[index][0], "delay": delay, "delta": delta, "bits": bits}
        analysis += result["analysis_s"]
    return measured, analysis, rest


def line_delays(env, folder, codes, name, unit=12e-12, rest=None):
    return edge_pairs(env, folder, name, [(code, PERIOD) for code in codes], unit, rest)


def needs_higher(pairs):
    # the climb can reach one code past the first that reads no hit, so the two highest must read none
    return bool(sum(pairs[-1]["bits"]) or sum(pairs[-2]["bits"])) and pairs[-1]["code"] < TOP_CODE - 1


def higher_codes(env, folder, name, pairs, unit, rest):
    # each further code follows the one below it, as inside edge_pairs
    vdd = float(env["SIGNOFF_VDD"])
    analysis = 0.0
    while needs_higher(pairs):
        code, label = pairs[-1]["code"] + 1, f"{name}_{len(pairs):02d}"
        result, begin = line_pair(env, folder, label, rest[1], pairs[-1]["code"], code, PERIOD, unit, rest[0])
        delay, delta, bits = pair_reading(label, result, begin, vdd)
        pairs.append({"code": code, "delay": delay, "delta": delta, "bits": bits})
        analysis += result["analysis_s"]
    return pairs, analysis


def step_fit(pairs):
    # least-squares line through the bins and deltas of the samples inside the window
    # (a sample in bin n lies between thresholds n-1 and n, about n - 1/2 steps above the offset)
    inside = [(bins, delta) for bins, delta in pairs if 0 < bins < WIDTH]
    if len(inside) < 4 or len({bins for bins, _ in inside}) < 3:
        raise RuntimeError(f"{len(inside)} samples inside the window are too few to fit the step")
    bins, deltas = np.array(inside, dtype=float).T
    step, intercept = np.polyfit(bins - 0.5, deltas, 1)
    if not step > 0:
        raise RuntimeError(f"fitted step {step:.3e} s is not positive")
    return float(step), float(intercept)


def modulation_rate(text):
    try:
        rate = Fraction(text)
    except (TypeError, ValueError, ZeroDivisionError):
        raise ValueError(f"modulation rate {text!r} is not a fraction") from None
    if not rate > 0 or rate.denominator > LARGEST_DENOMINATOR:
        raise ValueError(f"modulation rate {text!r} is not a positive fraction with a denominator up to "
                         f"{LARGEST_DENOMINATOR}")
    return rate


def block_length(rate):
    # whole periods of the sampled modulation where they fit, so that a block sees every phase equally often
    period = Fraction(rate).denominator
    return period * (SAMPLES_PER_CODE // period) if period <= SAMPLES_PER_CODE else SAMPLES_PER_CODE


def block_gap(rate):
    # cycles from the first block to the second, a whole number of periods of the sampled modulation. Both
    # codes then see the same periods, which is what the logic's 65,535-cycle pseudo-random code order
    # converges to and what the bench cannot simulate.
    period = Fraction(rate).denominator
    return period * -(-(block_length(rate) + 1) // period)


def horizon(rate):
    return CLIMB + 2 + block_gap(rate) + block_length(rate)


def sample_schedule(climb_codes, codes, rate):
    # (reference cycle, code, read) of every simulated cycle: the climb, a block of the first code, the cycle
    # that takes the code change, which the logic drops, and a block of the second code
    if len(codes) != 2:
        raise ValueError(f"codes {codes} are not two")
    start, gap, length = len(climb_codes), block_gap(rate), block_length(rate)
    schedule = [(cycle, code, False) for cycle, code in enumerate(climb_codes)]
    schedule += [(start + index, codes[0], True) for index in range(length)]
    schedule.append((start + gap - 1, codes[1], False))
    schedule += [(start + gap + index, codes[1], True) for index in range(length)]
    return schedule


def modulated_edges(count, phase):
    index = np.arange(count)
    periods = PERIOD + MODULATION / 2 * np.sin(2 * np.pi * MODULATION_RATIO / 16 * index + phase)
    return np.concatenate([[0.0], np.cumsum(periods)])


def ext_clock(cycles, phase):
    # edge 16n+2 starts the pair of cycle n, on average a half period after arm
    edges = modulated_edges(16 * cycles + 8, phase)
    picked = 16 * np.arange(cycles) + 2
    arms = np.arange(cycles) * REFERENCE + ARM_START
    drift = edges[picked] - arms
    edges += EXT_LEAD - float(drift.max() + drift.min()) / 2

    lead = edges[picked] - arms
    earlier = edges[picked - 1] - arms
    if lead.min() < 40e-12 or earlier.max() > -25e-12:
        raise RuntimeError(f"ext edges come {lead.min():.3e} s and {earlier.max():.3e} s from arm")
    return edges, picked


def burst(picked):
    kept = set()
    for start in picked:
        kept.update(range(start - BURST_BEFORE, start + 2 + BURST_AFTER))
    return kept


def ext_source(edges, vdd, kept=None, window=None):
    points = [(0.0, 0.0)]
    for index in range(len(edges) - 1):
        rise, fall = edges[index], (edges[index] + edges[index + 1]) / 2
        if rise <= EDGE or (kept is not None and index not in kept):
            continue
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return pwl(points, window)


def predict_freeze(delays, threshold, periods, first_code):
    # h0 stays high while the period is longer than the coarse delay plus the cell 0 offset
    margins = []
    for cycle, period in enumerate(periods):
        code = first_code + cycle
        if code not in delays:
            raise RuntimeError(f"no measured delay for code {code}")
        margins.append(period - delays[code] - threshold)
        if margins[-1] <= 0:
            return code, margins
    return None, margins


def sampling_codes(delays, threshold, step, freeze):
    # the two adjacent codes that keep the whole modulation furthest inside the window
    best = None
    for top in range(freeze - 1, freeze - 7, -1):
        codes = [top, top - 1]
        if any(code not in delays for code in codes):
            continue
        lowest = PERIOD - delays[codes[0]] - MODULATION / 2 - threshold
        highest = PERIOD - delays[codes[1]] + MODULATION / 2 - threshold
        margin = min(lowest, (WIDTH - 1) * step - highest)
        if margin > step / 2 and (best is None or margin > best[1]):
            best = (codes, margin)
    if best is None:
        raise RuntimeError("no two adjacent codes keep the modulation inside the window")
    return best[0]


def monitor_deck(env, codes, edges, offset, kept=None, window=None, options="abstol=1e-10", state=None,
                 prior=None, extra=()):
    # codes of the local cycles; the ext edges are global, shifted by the offset. prior is a (time, code)
    # pair: the code sources hold that code until the time and then take codes[0].
    vdd = float(env["SIGNOFF_VDD"])
    clear, arm, retime, schedule = [], [], [], [(0.0, codes[0])]
    if prior is not None:
        schedule = [(0.0, prior[1]), (prior[0], codes[0])]
    for cycle, code in enumerate(codes):
        begin = cycle * REFERENCE
        if cycle:
            clear.append((begin, 1))
            schedule.append((begin + CODE_CHANGE, code))
        clear.append((begin + CLEAR_END, 0))
        arm += [(begin + ARM_START, 1), (begin + ARM_END, 0)]
        retime += [(begin + RETIME, 1), (begin + REFERENCE - 2 * EDGE, 0)]
    outputs = " ".join(f"q{cell}" for cell in range(WIDTH))

    lines = deck_head("monitor bench: whole monitor", env, options)
    lines.append(f".include {TOP_CELL}")
    lines += driven("ext", ext_source(edges - offset, vdd, kept, window))
    lines += driven("clk", levels([], 0, vdd, window))
    lines += driven("sel_ext", levels([], 1, vdd, window))
    lines += driven("arm", levels(arm, 0, vdd, window))
    lines += driven("clear", levels(clear, 1, vdd, window))
    lines += driven("retime_clk", levels(retime, 0, vdd, window))
    lines += code_sources(schedule, vdd, window)
    lines.append(f"Xmonitor clk ext sel_ext arm clear c5 c4 c3 c2 c1 c0 retime_clk {outputs} vdd vss monitor "
                 f"wire={wire(env)}")
    if state:
        lines.append(f".include {state}")

    # input stage of a logic flop on every output
    for cell in range(WIDTH):
        lines += [f"Nload_n{cell} load{cell} q{cell} vss vss nmos_rvt nfin=2 l=21n",
                  f"Nload_p{cell} load{cell} q{cell} vdd vdd pmos_rvt nfin=2 l=21n",
                  f"Cw_q{cell} q{cell} vss {{0.15f*cap_scale}}",
                  f"Cw_load{cell} load{cell} vss {{0.15f*cap_scale}}"]
    vectors = ["xmonitor.start_d", "xmonitor.stop_d"] + [f"q{cell}" for cell in range(WIDTH)] + list(extra)
    return lines, vectors


# nets that must be at rest before a run skips ahead to the retime edge. A sense flop that meets its two
# edges within its aperture can hang between the rails for hundreds of picoseconds, and it keeps the time
# up to the retime edge that the cycle gives it.
SETTLING = [f"xmonitor.h{cell}" for cell in range(WIDTH)] + [
    "xmonitor.xcoarse.tap64", "xmonitor.xvernier.end_start", "xmonitor.xvernier.end_stop"] + [
    f"xmonitor.xvernier.xcell{cell}.xsense.{side}" for cell in range(WIDTH) for side in ("outa", "outb")]


def run_piece(env, folder, name, timeline, window, fine=True, state=None, prior=None, extra=()):
    # one piece of a timeline (codes, edges, offset, kept), in the timeline's own time
    codes, edges, offset, kept = timeline
    begin, end = window
    if not end > begin:
        raise RuntimeError(f"{name}: empty window {begin:.4e} s to {end:.4e} s")
    options, max_step = ("abstol=1e-10", MAX_STEP) if fine else (QUIET_OPTIONS, QUIET_MAX_STEP)
    lines, vectors = monitor_deck(env, codes, edges, offset, kept, window, options, state, prior, extra)
    ending = os.path.join(folder, f"{name}.ic")
    if os.path.exists(ending):
        os.remove(ending)
    start = "uic" if state is None else ""
    tail = deck_tail(end - begin, vectors, f"{name}.txt", max_step, start, f"{name}.ic")
    result = simulate(folder, name, lines + tail, end - begin)
    if not os.path.isfile(ending):
        raise RuntimeError(f"{name}: no node voltages were written")
    result["time"] = result["time"] + begin
    result["state"] = f"{name}.ic"
    return result


def sample_reading(name, sample, retimed, start_edge, vdd, settled=None):
    # start and stop through the line, and q after the retime edge. After a skip the run before it must be at
    # rest and q must equal its hits.
    end = sample["time"][-1]
    start_d = rising_in(sample, "xmonitor.start_d", start_edge, end, vdd)
    stop_d = rising_in(sample, "xmonitor.stop_d", start_edge, end, vdd)
    bits = [level_at(retimed, f"q{cell}", retimed["time"][-1], vdd) for cell in range(WIDTH)]
    if settled is not None:
        moving = unsettled(settled, vdd, SETTLING)
        if moving:
            raise RuntimeError(f"{name}: {', '.join(moving)} not at rest before the retime skip")
        hits = [level_at(settled, f"xmonitor.h{cell}", settled["time"][-1], vdd) for cell in range(WIDTH)]
        if bits != hits:
            raise RuntimeError(f"{name}: q {bits} differs from the hits {hits}")
    return bits, stop_d - start_d


def bit_nets(cell):
    # every node that holds a cell's last decision between cycles: the sense flop's latch and tail, the
    # hit, and the retime flop with its q and load
    sense = [f"xmonitor.xvernier.xcell{cell}.xsense.{node}" for node in ("qb", "sa", "sb", "tail")]
    retime = [f"xmonitor.xretime.xflop{cell}.{node}"
              for node in ("master", "master_b", "hold_n1", "hold_p1", "slave", "hold_n2", "hold_p2")]
    return [f"xmonitor.h{cell}"] + sense + retime + [f"q{cell}", f"load{cell}"]


def read_state(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.ic v\((\S+)\) = (\S+)", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    if not found:
        raise RuntimeError(f"{path}: no node voltages")
    return found


def with_bits(folder, state, bits, name, vdd):
    # the ready state with the last cycle's decisions, copied cell by cell from a cell of the ready state that
    # holds the same bit. A sense flop that meets its edges within its aperture resolves according to the
    # load that its own latch puts on it, so a sample must start from the decisions of the cycle before.
    voltages = read_state(os.path.join(folder, state))
    held = [int(voltages[f"xmonitor.h{cell}"] > vdd / 2) for cell in range(WIDTH)]
    for cell in range(WIDTH):
        if held[cell] == bits[cell]:
            continue
        donors = [other for other in range(WIDTH) if held[other] == bits[cell]]
        if donors:
            donor = min(donors, key=lambda other: abs(other - cell))
            for target, source in zip(bit_nets(cell), bit_nets(donor)):
                voltages[target] = voltages[source]
            continue

        # no cell to copy: the latch nodes at the rails, and the inner nodes settle within picoseconds
        high, low = bits[cell] * vdd, (1 - bits[cell]) * vdd
        for node, value in ((f"xmonitor.h{cell}", high), (f"xmonitor.xvernier.xcell{cell}.xsense.qb", low),
                            (f"xmonitor.xretime.xflop{cell}.master", high),
                            (f"xmonitor.xretime.xflop{cell}.master_b", low),
                            (f"xmonitor.xretime.xflop{cell}.slave", low), (f"q{cell}", high), (f"load{cell}", low)):
            voltages[node] = value
    path = f"{name}.ic"
    with open(os.path.join(folder, path), "w") as handle:
        handle.write(f"* {state} with the hits {''.join(map(str, bits))}\n")
        handle.writelines(f".ic v({node}) = {value:.9g}\n" for node, value in voltages.items())
    return path


def first_cycle(env, folder, code, edges, picked, span):
    # the first cycle runs from zero under clear, through its whole cycle, as the start of every ready state
    vdd = float(env["SIGNOFF_VDD"])
    timeline = ([code], edges, 0.0, burst(picked[:1]))
    start_edge = float(edges[picked[0]])
    sample = run_piece(env, folder, "cycle00_sample", timeline, (0.0, start_edge + span), extra=SETTLING)
    fine = bool(unsettled(sample, vdd, SETTLING))
    rest = run_piece(env, folder, "cycle00_rest", timeline, (start_edge + span, RETIME - RETIME_LEAD),
                     fine, sample["state"])
    retimed = run_piece(env, folder, "cycle00_retime", timeline, (RETIME - RETIME_LEAD, RETIME + RETIME_SETTLE),
                        True, rest["state"])
    bits, delta = sample_reading("cycle00", sample, retimed, start_edge - EDGE, vdd)
    return bits, delta, fine, retimed["state"], [sample, rest, retimed]


def cycle_end(env, folder, first_code, code, edges, picked, state):
    # the first cycle's quiet end with the code of a later cycle, set right after the retime edge
    timeline = ([code], edges, 0.0, burst(picked[:1]))
    begin, runs = RETIME + RETIME_SETTLE, []
    if code != first_code:
        runs.append(run_piece(env, folder, f"end{code:02d}_recode", timeline, (begin, begin + RECODE_SETTLE), True,
                              state, (begin + EDGE, first_code)))
        begin, state = begin + RECODE_SETTLE, runs[-1]["state"]
    runs.append(run_piece(env, folder, f"end{code:02d}_quiet", timeline, (begin, ARM_END - QUIET_MARGIN), False,
                          state))
    return runs[-1]["state"], runs


def ready_state(env, folder, pair, edges, ready, state):
    # arm and retime falls, the clear, and the code change of a code pair, up to the ready time
    timeline = (list(pair), edges, 0.0, set())
    run = run_piece(env, folder, f"ready{pair[0]:02d}_{pair[1]:02d}", timeline,
                    (ARM_END - QUIET_MARGIN, REFERENCE + ready), True, state)
    return run["state"], [run]


def sample_cycle(env, folder, cycle, pair, edges, picked, ready, state, span):
    # the burst, the line and the vernier from a ready state, then more of the cycle while a flop still decides
    vdd = float(env["SIGNOFF_VDD"])
    offset = (cycle - 1) * REFERENCE
    timeline = (list(pair), edges, offset, burst(picked[cycle:cycle + 1]))
    start_edge = float(edges[picked[cycle]]) - offset
    name = f"cycle{cycle:02d}"
    begin, last = REFERENCE + ready, REFERENCE + RETIME - RETIME_LEAD
    runs = [run_piece(env, folder, f"{name}_sample", timeline, (begin, start_edge + span), True, state,
                      extra=SETTLING)]
    # a piece that ended within rounding of the last time would leave a window too short for ngspice
    while runs[-1]["time"][-1] < last - STEP and unsettled(runs[-1], vdd, SETTLING):
        begin = runs[-1]["time"][-1]
        runs.append(run_piece(env, folder, f"{name}_hang{len(runs)}", timeline, (begin, min(begin + HANG_CHUNK, last)),
                              True, runs[-1]["state"], extra=SETTLING))
    return runs


def sample_span(unit):
    return max(SPAN_UNITS * unit, SPAN_FLOOR)


def skips(runs):
    return runs[-1]["time"][-1] < REFERENCE + RETIME - RETIME_LEAD - EDGE


def retime_cycle(env, folder, cycle, pair, edges, picked, runs):
    vdd = float(env["SIGNOFF_VDD"])
    offset = (cycle - 1) * REFERENCE
    timeline = (list(pair), edges, offset, burst(picked[cycle:cycle + 1]))
    start_edge = float(edges[picked[cycle]]) - offset
    name = f"cycle{cycle:02d}"
    retimed = run_piece(env, folder, f"{name}_retime", timeline,
                        (REFERENCE + RETIME - RETIME_LEAD, REFERENCE + RETIME + RETIME_SETTLE), True,
                        runs[-1]["state"])
    bits, delta = sample_reading(name, runs[0], retimed, start_edge - EDGE, vdd, runs[-1] if skips(runs) else None)
    return bits, delta, len(runs) > 1, runs + [retimed]


def ready_time(edges, picked, cycles):
    # one ready time for every sample run from a ready state, ahead of its first burst edge
    first_edges = np.array([edges[picked[cycle] - BURST_BEFORE] - cycle * REFERENCE for cycle in cycles])
    if not len(first_edges):
        raise RuntimeError("no sample after the first")
    ready = float(first_edges.min()) - READY_MARGIN
    if not ready > 0:
        raise RuntimeError(f"a burst starts {first_edges.min() * 1e12:.1f} ps into its cycle, before the clear")
    return ready


def monitor_run(env, folder, climb_codes, codes, phase, unit):
    schedule = sample_schedule(climb_codes, codes, MODULATION_RATIO)
    edges, picked = ext_clock(horizon(MODULATION_RATIO), phase)
    cycles = [cycle for cycle, _, _ in schedule]
    first_code = schedule[0][1]

    ready = ready_time(edges, picked, cycles[1:])
    pairs = sorted({(schedule[index - 1][1], schedule[index][1]) for index in range(1, len(schedule))})

    samples, runs = {}, []
    span = sample_span(unit)
    bits, delta, late, state, first_runs = first_cycle(env, folder, first_code, edges, picked, span)
    runs += first_runs
    samples[0] = (bits, delta, late)

    # the ready states of the code pairs, then the samples in order, each from the ready state of its code
    # pair with the decisions of the sample before, and its retime edge beside the next sample
    vdd = float(env["SIGNOFF_VDD"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ends = {code: pool.submit(cycle_end, env, folder, first_code, code, edges, picked, state)
                for code in sorted({pair[0] for pair in pairs})}
        readies = {}
        for code, job in ends.items():
            end_state, end_runs = job.result()
            runs += end_runs
            for pair in pairs:
                if pair[0] == code:
                    readies[pair] = pool.submit(ready_state, env, folder, pair, edges, ready, end_state)

        retimes, last = {}, bits
        for index in range(1, len(schedule)):
            cycle = cycles[index]
            pair = (schedule[index - 1][1], schedule[index][1])
            ready_file, ready_runs = readies[pair].result()
            start = with_bits(folder, ready_file, last, f"cycle{cycle:02d}_ready", vdd)
            cycle_runs = sample_cycle(env, folder, cycle, pair, edges, picked, ready, start, span)
            retimes[index] = pool.submit(retime_cycle, env, folder, cycle, pair, edges, picked, cycle_runs)
            if skips(cycle_runs):
                last = [level_at(cycle_runs[-1], f"xmonitor.h{cell}", cycle_runs[-1]["time"][-1], vdd)
                        for cell in range(WIDTH)]
            else:
                last = retimes[index].result()[0]
        runs += [run for job in readies.values() for run in job.result()[1]]
        for index, job in retimes.items():
            bits, delta, late, cycle_runs = job.result()
            runs += cycle_runs
            samples[index] = (bits, delta, late)

    if sorted(samples) != list(range(len(schedule))):
        raise RuntimeError("a cycle of the monitor run was not read")
    found = []
    for index, (cycle, code, read) in enumerate(schedule):
        bits, delta, late = samples[index]
        found.append({
            "cycle": cycle,
            "code": code,
            "read": read,
            "bits": bits,
            "period": float(edges[picked[cycle] + 1] - edges[picked[cycle]]),
            "delta": delta,
            "late": late,
        })
    analysis = sum(run["analysis_s"] for run in runs)
    devices = max(run["devices"] for run in runs)
    return found, analysis, devices, len(runs)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    global MODULATION_RATIO
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire", type=float, default=1.0, help="scale of the vernier line's wire loads")
    args = parser.parse_args(argv)
    env = environment(args.wire)
    MODULATION_RATIO = modulation_rate(os.environ.get("MONITOR_RATE", str(MODULATION_RATIO)))
    folder = env["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    cpu_start = children_cpu()

    # (a) coarse line, loaded by the vernier, one edge pair of one period a code
    pairs, analysis_ends, rest = line_delays(env, folder, [0, TOP_CODE], "line_ends")
    ends = {entry["code"]: entry["delay"] for entry in pairs}
    unit = (ends[TOP_CODE] - ends[0]) / TOP_CODE
    estimate = int(np.ceil((PERIOD - ends[0]) / unit))
    near = [code for code in range(estimate - 6, estimate + 3) if 0 < code < TOP_CODE]
    pairs, analysis_near, _ = line_delays(env, folder, near, "line_near", unit, rest)
    pairs, analysis = higher_codes(env, folder, "line_near", pairs, unit, rest)
    analysis_near += analysis
    near = [entry["code"] for entry in pairs]
    cpu_lines = children_cpu() - cpu_start
    delays = {entry["code"]: entry["delay"] for entry in pairs} | ends

    # codes past the measured ones, for the climb only, at the mean step of the measured ones
    extended = dict(delays)
    slope = (delays[near[-1]] - delays[near[0]]) / (near[-1] - near[0])
    for code in range(near[-1] + 1, min(near[-1] + 8, TOP_CODE) + 1):
        extended[code] = delays[near[-1]] + (code - near[-1]) * slope

    # first look at the step and the cell 0 offset, from the same pairs
    step, offset = step_fit([(sum(entry["bits"]), entry["delta"]) for entry in pairs])
    print(f"step {step * 1e12:.3f} ps, cell 0 offset {offset * 1e12:.2f} ps from the line runs", file=sys.stderr)
    edges = {0: offset}

    # (b) climb from CLIMB codes below the freeze code, in the phase with the widest margin
    first_code = min(code for code in extended if code > 0 and extended[code] + edges[0] >= PERIOD) - CLIMB
    climb_cycles = CLIMB + 2
    best = None
    for candidate in range(8):
        phase = 2 * np.pi * candidate / 8
        all_edges, picked = ext_clock(horizon(MODULATION_RATIO), phase)
        periods = all_edges[picked[:climb_cycles] + 1] - all_edges[picked[:climb_cycles]]
        freeze, margins = predict_freeze(extended, edges[0], periods, first_code)
        if freeze is None:
            continue
        # the frozen sample must also lie above the delay of the code before, so that k brackets it
        below = extended[freeze] - extended[freeze - 1] + margins[-1]
        closest = min([abs(margin) for margin in margins] + [below])
        if closest > 0 and (best is None or closest > best[2]):
            best = (phase, freeze, closest)
    if best is None:
        raise RuntimeError("h0 does not fall within the climb in any phase")
    phase, freeze, closest = best
    climb_codes = list(range(first_code, freeze + 1))
    codes = sampling_codes(delays, edges[0], step, freeze)
    print(f"climb {climb_codes}, freeze margin {closest * 1e12:.2f} ps, samples at {codes}", file=sys.stderr)

    samples, analysis, devices, runs = monitor_run(env, folder, climb_codes, codes, phase, unit)
    cpu_long = children_cpu() - cpu_start - cpu_lines

    # freeze check: h0 falls first at the predicted code, and the frozen code brackets the period
    # (the coarse delays are the measured ones, because the line need not be linear in its code)
    climb = samples[: len(climb_codes)]
    falls = [entry["code"] for entry in climb if entry["bits"][0] == 0]
    failures = []
    if not falls or falls[0] != freeze or climb[-1]["bits"][0] != 0:
        failures.append(f"h0 fell at {falls[:1]}, predicted {freeze}")
    frozen_period = climb[-1]["period"] - edges[0]
    if not extended[freeze - 1] < frozen_period <= extended[freeze]:
        failures.append(f"delays of codes {freeze - 1} and {freeze} do not bracket {frozen_period * 1e12:.2f} ps")

    measured = [entry for entry in samples if entry["read"]]
    reading = monitor_readout.read([(entry["code"], entry["bits"]) for entry in measured],
                                   PERIOD * 1e12, samples_per_code=block_length(MODULATION_RATIO))
    true_periods = np.array([entry["period"] for entry in measured])
    for entry in samples[len(climb_codes):]:
        print(f"cycle {entry['cycle']:2d} code {entry['code']} delta {entry['delta'] * 1e12:7.2f} ps "
              f"bin {sum(entry['bits']):2d}" + (" (late)" if entry["late"] else "")
              + ("" if entry["read"] else " (dropped)"), file=sys.stderr)

    direct_step, _ = step_fit([(sum(entry["bits"]), entry["delta"]) for entry in samples])

    print(f"error_ps = {reading.reading_ps - MODULATION * 1e12:.3f}")
    print(f"modulation_rate = {float(MODULATION_RATIO):.6f}")
    print(f"reading_ps = {reading.reading_ps:.3f}")
    print(f"step_ps = {reading.step_ps:.4f}")
    print(f"span_bins = {reading.span_bins}")
    print(f"freeze_code = {falls[0] if falls else -1}")
    print(f"freeze_predicted = {freeze}")
    print(f"freeze_period_ps = {frozen_period * 1e12:.3f}")
    print(f"freeze_low_ps = {(freeze - 1) * unit * 1e12:.3f}")
    print(f"freeze_high_ps = {freeze * unit * 1e12:.3f}")
    print(f"unit_ps = {unit * 1e12:.4f}")
    print(f"unit_near_ps = {(delays[codes[0]] - delays[codes[1]]) * 1e12:.4f}")
    print(f"direct_step_ps = {direct_step * 1e12:.4f}")
    print(f"calibration_error_pct = {(reading.step_ps / (direct_step * 1e12) - 1) * 100:.3f}")
    print(f"sampled_pp_ps = {2 * np.sqrt(2) * true_periods.std() * 1e12:.3f}")
    print(f"cpu_lines_s = {cpu_lines:.1f}")
    print(f"cpu_long_s = {cpu_long:.1f}")
    print(f"cpu_s = {cpu_lines + cpu_long:.1f}")
    print(f"analysis_s = {analysis_ends + analysis_near + analysis:.1f}")
    print(f"devices = {devices}")
    print(f"long_runs = {runs}")
    print(f"late_samples = {sum(entry['late'] for entry in samples)}")
    if failures:
        raise RuntimeError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
