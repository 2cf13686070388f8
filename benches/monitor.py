import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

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
# the two codes alternate, so each code sees 14 equally spaced phases and the other code's phases fall halfway
# between them. A slower modulation lets the ext edges drift out of the arm window.
MODULATION_RATIO = 9 / 28
SAMPLES_PER_CODE = 14
CLIMB = 4
TOP_CODE = 63

# reference cycle, from its rising edge
CLEAR_END = 0.4e-9
CODE_CHANGE = 0.2e-9
ARM_START = 0.5e-9
ARM_END = 3.6e-9
RETIME = 2e-9
READ = 3.8e-9
EXT_LEAD = 135e-12

# short runs
SETTLE = 0.3e-9
PAIR_LEAD = 100e-12

# a 1.25 ps step would put the run past its time limit, and 5 ps steps stall in the kit buffer's parasitics
STEP = 1.25e-12
MAX_STEP = 2.5e-12

# ext runs in a burst from two edges before each start edge to two after its stop edge and rests low for
# the rest of the cycle. The gate, the line and the Vernier see the same edges as from a free-running
# clock while they measure, and the long run need not follow the ten idle periods of every cycle.
BURST_BEFORE = 2
BURST_AFTER = 2

# the long run is cut into pieces where nothing switches. Every source edge and the whole burst lie in
# pieces with the fine step, and the gaps between them leave the step to the truncation error. Each
# piece starts from an operating point with every node held at the voltage that the last one left.
QUIET_MARGIN = 50e-12
FINE_TAIL = 90e-12
RETIME_SETTLE = 0.2e-9

# with the default chgtol a step of 5 ps or more diverges in the kit buffers' femtofarad parasitic nodes.
# With 1e-16 a 10 ps step still diverged there at ff, in a quiet piece as well as on an edge, so the
# quiet pieces stop at 5 ps and no source moves in them.
QUIET_MAX_STEP = 5e-12
QUIET_OPTIONS = "abstol=1e-10 chgtol=1e-16"


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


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


# coarse line and vernier alone, one edge pair a slot
def edge_pairs(env, folder, name, pairs, slot):
    vdd = float(env["SIGNOFF_VDD"])
    starts, stops, schedule = [], [], [(0.0, pairs[0][0])]
    for index, (code, separation) in enumerate(pairs):
        begin = SETTLE + index * slot
        if index:
            schedule.append((begin + CODE_CHANGE / 4, code))
        starts += [(begin + PAIR_LEAD, 1), (begin + slot / 2, 0)]
        stops += [(begin + PAIR_LEAD + separation, 1), (begin + slot / 2, 0)]
    stop_time = SETTLE + slot * len(pairs)
    hits = " ".join(f"h{cell}" for cell in range(WIDTH))

    lines = deck_head(f"monitor bench: {name}", env)
    lines += driven("start", levels(starts, 0, vdd)) + driven("stop", levels(stops, 0, vdd))
    lines += code_sources(schedule, vdd)
    lines += [
        "Xline start stop c5 c4 c3 c2 c1 c0 start_d stop_d vdd vss coarse_line",
        f"Xvernier start_d stop_d {hits} vdd vss vernier",
        "Cw_start_d start_d vss {0.15f*cap_scale}",
        "Cw_stop_d stop_d vss {0.15f*cap_scale}",
    ]
    lines += [f"Cw_h{cell} h{cell} vss {{0.15f*cap_scale}}" for cell in range(WIDTH)]
    vectors = ["start", "stop", "start_d", "stop_d"] + [f"h{cell}" for cell in range(WIDTH)]
    result = simulate(folder, name, lines + deck_tail(stop_time, vectors, f"{name}.txt"), stop_time)

    measured = []
    for index, (code, separation) in enumerate(pairs):
        begin = SETTLE + index * slot
        middle = begin + slot / 2
        start = rising_in(result, "start", begin, middle, vdd)
        stop = rising_in(result, "stop", begin, middle, vdd)
        start_d = rising_in(result, "start_d", begin, middle, vdd)
        stop_d = rising_in(result, "stop_d", begin, middle, vdd)
        # the last cells resolve late, so the hits are read at the end of the slot
        bits = [level_at(result, f"h{cell}", begin + slot - EDGE, vdd) for cell in range(WIDTH)]
        measured.append({
            "code": code,
            "delay": (start_d - start) - (stop_d - stop),
            "delta": stop_d - start_d,
            "bits": bits,
        })
    return measured, result["analysis_s"]


def line_delays(env, folder, codes, name, unit=12e-12):
    slot = 2 * (PAIR_LEAD + PERIOD + 1.2 * max(codes) * unit + 50e-12)
    return edge_pairs(env, folder, name, [(code, PERIOD) for code in codes], slot)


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


def modulated_edges(count, phase):
    index = np.arange(count)
    periods = PERIOD + MODULATION / 2 * np.sin(2 * np.pi * MODULATION_RATIO / 16 * index + phase)
    return np.concatenate([[0.0], np.cumsum(periods)])


def ext_clock(cycles, phase):
    # edge 16n+2 starts the pair of cycle n, on average a half period after arm
    horizon = CLIMB + 2 + 2 * SAMPLES_PER_CODE
    if cycles > horizon:
        raise ValueError(f"{cycles} cycles is past the clock's horizon of {horizon}")
    edges = modulated_edges(16 * horizon + 8, phase)
    picked = 16 * np.arange(horizon) + 2
    arms = np.arange(horizon) * REFERENCE + ARM_START
    drift = edges[picked] - arms
    edges += EXT_LEAD - float(drift.max() + drift.min()) / 2

    lead = edges[picked] - arms
    earlier = edges[picked - 1] - arms
    if lead.min() < 40e-12 or earlier.max() > -25e-12:
        raise RuntimeError(f"ext edges come {lead.min():.3e} s and {earlier.max():.3e} s from arm")
    return edges, picked[:cycles]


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


def pieces(edges, picked, first, last):
    # (begin, end, fine) pieces of the cycles first to last - 1, in the run's own time
    local = edges - first * REFERENCE
    found, begin = [], 0.0
    for cycle in range(first, last):
        start = (cycle - first) * REFERENCE
        if local[picked[cycle] - BURST_BEFORE] < begin + QUIET_MARGIN:
            raise RuntimeError(f"the burst of cycle {cycle} starts before its fine piece")

        # a quiet gap after the burst's last fall
        index = picked[cycle] + 1 + BURST_AFTER
        after_burst = (local[index] + local[index + 1]) / 2 + EDGE + FINE_TAIL
        if not after_burst < start + RETIME - 2 * QUIET_MARGIN:
            raise RuntimeError(f"the burst of cycle {cycle} reaches the retime edge")

        for end, fine in ((after_burst, True), (start + RETIME - QUIET_MARGIN, False),
                          (start + RETIME + RETIME_SETTLE, True), (start + ARM_END - QUIET_MARGIN, False)):
            found.append((begin, end, fine))
            begin = end

    # the arm and retime falls, the read and the next clear
    found.append((begin, (last - first) * REFERENCE, True))
    return found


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


def sample_order(codes):
    return [codes[index % len(codes)] for index in range(len(codes) * SAMPLES_PER_CODE)]


def monitor_deck(env, codes, edges, offset, kept=None, window=None, options="abstol=1e-10", state=None):
    # codes of the local cycles; the ext edges are global, shifted by the offset
    vdd = float(env["SIGNOFF_VDD"])
    clear, arm, retime, schedule = [], [], [], [(0.0, codes[0])]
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
    lines.append(f"Xmonitor clk ext sel_ext arm clear c5 c4 c3 c2 c1 c0 retime_clk {outputs} vdd vss monitor")
    if state:
        lines.append(f".include {state}")

    # input stage of a logic flop on every output
    for cell in range(WIDTH):
        lines += [f"Nload_n{cell} load{cell} q{cell} vss vss nmos_rvt nfin=2 l=21n",
                  f"Nload_p{cell} load{cell} q{cell} vdd vdd pmos_rvt nfin=2 l=21n",
                  f"Cw_q{cell} q{cell} vss {{0.15f*cap_scale}}",
                  f"Cw_load{cell} load{cell} vss {{0.15f*cap_scale}}"]
    vectors = ["xmonitor.start_d", "xmonitor.stop_d"] + [f"q{cell}" for cell in range(WIDTH)]
    return lines, vectors


def chain(env, folder, name, schedule_codes, edges, picked, first, last):
    # one half of the long run, piece by piece, joined into one record
    kept = burst(picked)
    offset = first * REFERENCE
    parts, analysis, devices, state = [], 0.0, 0, None
    for number, (begin, end, fine) in enumerate(pieces(edges, picked, first, last)):
        piece = f"{name}_{number:02d}"
        options, max_step = ("abstol=1e-10", MAX_STEP) if fine else (QUIET_OPTIONS, QUIET_MAX_STEP)
        lines, vectors = monitor_deck(env, schedule_codes[first:last], edges, offset, kept, (begin, end), options,
                                      state)
        ending = os.path.join(folder, f"{piece}.ic")
        if os.path.exists(ending):
            os.remove(ending)
        start = "uic" if state is None else ""
        tail = deck_tail(end - begin, vectors, f"{piece}.txt", max_step, start, f"{piece}.ic")
        result = simulate(folder, piece, lines + tail, end - begin)
        if not os.path.isfile(ending):
            raise RuntimeError(f"{piece}: no node voltages were written")
        analysis += result["analysis_s"]
        devices = max(devices, result["devices"])
        result["time"] = result["time"] + begin
        parts.append({key: value for key, value in result.items() if key not in ("analysis_s", "devices")})
        state = f"{piece}.ic"
    return join(parts), analysis, devices


def join(parts):
    # each piece repeats the last point of the one before
    if not parts:
        raise RuntimeError("no pieces to join")
    for earlier, later in zip(parts, parts[1:]):
        if set(later) != set(earlier) or abs(later["time"][0] - earlier["time"][-1]) > 1e-14:
            raise RuntimeError(f"a piece starting at {later['time'][0]:.6e} s does not continue the one before")
    return {key: np.concatenate([part[key][1 if index else 0:] for index, part in enumerate(parts)])
            for key in parts[0]}


def monitor_run(env, folder, climb_codes, codes, phase):
    # cycles are independent after each clear, so the run is cut in two halves that run at once
    vdd = float(env["SIGNOFF_VDD"])
    schedule_codes = climb_codes + sample_order(codes)
    cycles = len(schedule_codes)
    edges, picked = ext_clock(cycles, phase)
    middle = cycles // 2

    # the clear at the start of every cycle covers the settling from zero
    parts = [("monitor_first", 0, middle), ("monitor_second", middle, cycles)]
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        runs = [pool.submit(chain, env, folder, name, schedule_codes, edges, picked, first, last)
                for name, first, last in parts]
        results = [run.result() for run in runs]

    samples, analysis, devices = [None] * cycles, 0.0, 0
    for (name, first, last), (result, run_analysis, run_devices) in zip(parts, results):
        analysis += run_analysis
        devices = max(devices, run_devices)
        for local in range(last - first):
            cycle, begin = first + local, local * REFERENCE
            bits = [level_at(result, f"q{cell}", begin + READ, vdd) for cell in range(WIDTH)]
            start_d = rising_in(result, "xmonitor.start_d", begin + ARM_START, begin + RETIME, vdd)
            stop_d = rising_in(result, "xmonitor.stop_d", begin + ARM_START, begin + RETIME, vdd)
            samples[cycle] = {
                "code": schedule_codes[cycle],
                "bits": bits,
                "period": float(edges[picked[cycle] + 1] - edges[picked[cycle]]),
                "delta": stop_d - start_d,
            }
    if any(sample is None for sample in samples):
        raise RuntimeError("a cycle of the monitor run was not read")
    return samples, analysis, devices


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    cpu_start = children_cpu()

    # (a) coarse line, loaded by the vernier, one edge pair of one period a code
    pairs, analysis_ends = line_delays(env, folder, [0, TOP_CODE], "line_ends")
    ends = {entry["code"]: entry["delay"] for entry in pairs}
    unit = (ends[TOP_CODE] - ends[0]) / TOP_CODE
    estimate = int(np.ceil((PERIOD - ends[0]) / unit))
    near = [code for code in range(estimate - 6, estimate + 4) if 0 < code < TOP_CODE]
    pairs, analysis_near = line_delays(env, folder, near, "line_near", unit)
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
        all_edges, picked = ext_clock(climb_cycles, phase)
        periods = all_edges[picked + 1] - all_edges[picked]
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

    samples, analysis, devices = monitor_run(env, folder, climb_codes, codes, phase)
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

    measured = samples[len(climb_codes):]
    reading = monitor_readout.read([(entry["code"], entry["bits"]) for entry in measured],
                                   PERIOD * 1e12, samples_per_code=SAMPLES_PER_CODE)
    true_periods = np.array([entry["period"] for entry in measured])
    for entry in measured:
        print(f"code {entry['code']} delta {entry['delta'] * 1e12:7.2f} ps bin {sum(entry['bits']):2d}", file=sys.stderr)

    direct_step, _ = step_fit([(sum(entry["bits"]), entry["delta"]) for entry in samples])

    print(f"error_ps = {reading.reading_ps - MODULATION * 1e12:.3f}")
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
    if failures:
        raise RuntimeError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
