import os
import re
import subprocess
import sys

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


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points) + ")"


def levels(changes, initial, vdd):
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
    return pwl(points)


def driven(net, source):
    # every input arrives through a kit buffer, as from a standard-cell driver
    return [f"V{net} {net}_src 0 {source}", f"Xdrive_{net} vss vdd {net}_src {net} {KIT_BUFFER}"]


def code_bits(code):
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"coarse code {code} is out of range")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def code_sources(schedule, vdd):
    # schedule: (time, code) pairs, first at time 0
    lines = []
    for index, bit in enumerate(range(5, -1, -1)):
        changes = [(moment, code_bits(code)[index]) for moment, code in schedule[1:]]
        lines += driven(f"c{bit}", levels(changes, code_bits(schedule[0][1])[index], vdd))
    return lines


def deck_head(title, env):
    return [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        # a 1 pA current tolerance costs four times the iterations for no change in the edges
        ".option klu abstol=1e-10",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
    ]


def deck_tail(stop, vectors, data):
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        # the bistable flops give no operating point, so every run starts from zero under clear
        f"tran {STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e} uic",
        f"wrdata {data} " + " ".join(f"v({vector})" for vector in vectors),
        "listing e",
        "rusage everything",
        ".endc",
        ".end",
    ]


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
    result["cpu_s"] = cpu_seconds(text)
    result["devices"] = device_count(text)
    return result


def simulate(folder, name, lines, stop):
    return finish(folder, name, launch(folder, name, lines), stop)


def cpu_seconds(text):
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
    return measured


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


def ext_source(edges, vdd):
    points = [(0.0, 0.0)]
    for index in range(len(edges) - 1):
        rise, fall = edges[index], (edges[index] + edges[index + 1]) / 2
        if rise <= EDGE:
            continue
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return pwl(points)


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


def monitor_deck(env, codes, edges, offset):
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

    lines = deck_head("monitor bench: whole monitor", env)
    lines.append(f".include {TOP_CELL}")
    lines += driven("ext", ext_source(edges - offset, vdd))
    lines += driven("clk", levels([], 0, vdd))
    lines += driven("sel_ext", levels([], 1, vdd))
    lines += driven("arm", levels(arm, 0, vdd))
    lines += driven("clear", levels(clear, 1, vdd))
    lines += driven("retime_clk", levels(retime, 0, vdd))
    lines += code_sources(schedule, vdd)
    lines.append(f"Xmonitor clk ext sel_ext arm clear c5 c4 c3 c2 c1 c0 retime_clk {outputs} vdd vss monitor")

    # input stage of a logic flop on every output
    for cell in range(WIDTH):
        lines += [f"Nload_n{cell} load{cell} q{cell} vss vss nmos_rvt nfin=2 l=21n",
                  f"Nload_p{cell} load{cell} q{cell} vdd vdd pmos_rvt nfin=2 l=21n",
                  f"Cw_q{cell} q{cell} vss {{0.15f*cap_scale}}",
                  f"Cw_load{cell} load{cell} vss {{0.15f*cap_scale}}"]
    vectors = ["xmonitor.start_d", "xmonitor.stop_d"] + [f"q{cell}" for cell in range(WIDTH)]
    return lines, vectors


def monitor_run(env, folder, climb_codes, codes, phase):
    # cycles are independent after each clear, so the run is cut in two halves that run at once
    vdd = float(env["SIGNOFF_VDD"])
    schedule_codes = climb_codes + sample_order(codes)
    cycles = len(schedule_codes)
    edges, picked = ext_clock(cycles, phase)
    middle = cycles // 2

    # the clear at the start of every cycle covers the settling from zero
    parts = [("monitor_first", 0, middle, 0), ("monitor_second", middle, cycles, 0)]
    jobs = []
    for name, first, last, settle in parts:
        lines, vectors = monitor_deck(env, schedule_codes[first:last], edges, first * REFERENCE)
        stop_time = (last - first) * REFERENCE
        jobs.append((name, first, last, settle, stop_time, launch(folder, name, lines + deck_tail(stop_time, vectors, f"{name}.txt"))))

    samples, cpu, devices = [None] * cycles, 0.0, 0
    for name, first, last, settle, stop_time, job in jobs:
        result = finish(folder, name, job, stop_time)
        cpu += result["cpu_s"]
        devices = max(devices, result["devices"])
        for local in range(settle, last - first):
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
    return samples, cpu, devices


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)

    # (a) coarse line, loaded by the vernier, one edge pair of one period a code
    ends = {entry["code"]: entry["delay"] for entry in line_delays(env, folder, [0, TOP_CODE], "line_ends")}
    unit = (ends[TOP_CODE] - ends[0]) / TOP_CODE
    estimate = int(np.ceil((PERIOD - ends[0]) / unit))
    near = [code for code in range(estimate - 6, estimate + 4) if 0 < code < TOP_CODE]
    pairs = line_delays(env, folder, near, "line_near", unit)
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

    samples, cpu, devices = monitor_run(env, folder, climb_codes, codes, phase)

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
    print(f"cpu_s = {cpu:.1f}")
    print(f"devices = {devices}")
    if failures:
        raise RuntimeError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
