import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import ring
import waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMING_BENCH = os.path.join(ROOT, "benches", "logic", "gate_timing_tb.sv")
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
EDGE = 10e-12
SUPPLY_RAMP = 50e-12
TOLERANCE = 0.2e-12
CONVERGED = 0.1e-12

# releases and rises of arm a tenth of a period apart, and more inside the tenth where the synchroniser decides
# and the tenth where arm meets a rising edge at the latch
PHASES = 10
NEAR_EDGE = 3
NEAR_ARM = 2
STEP_CHECK = 4
OTHER_GHZ = (3.0, 5.0)
OTHER_PHASES = 5

# a 5 ps step moved intervals by up to 0.07 ps against 2.5 ps and read the clock's edges 0.1 ps off, where
# 2.5 ps and 1.25 ps agreed within 0.02 ps
MAX_STEP = 2.5e-12
OPTIONS = "option method=trap abstol=1e-10 chgtol=1e-16 klu"

# every run starts from a power-up with clear high and the clock running, saved at a rising clock edge
FLUSH_PERIODS = 4
# a release comes a tenth of a period or more into its run. Its stop comes three periods, the setup time and
# the gate's delays after it at the latest, 3 T + 102 ps at ss from the release at the source.
LEAD_PERIODS = 0.1
SAMPLE_PERIODS = 3
TAIL = 160e-12

# band and vctrl for 4 GHz from the oscillator bench at each corner. The divider's input slows the ring by up to
# 0.4 %, and 1 % off 4 GHz moves the margin by under 2.5 ps.
LOCK_POINT = {"tt": (8, 0.358), "ss": (11, 0.366), "ff": (3, 0.372)}
LOCK_GHZ = 4.0
LOCK_TOLERANCE = 0.01
# the counter's power-up state can hold the first settled fb edge back by up to 15 prescaler cycles
LOOP_RATIO = 8
LOOP_SETTLE = 1e-9
LOOP_STOP = 8.2e-9
LOOP_STEP = 4e-12

VECTORS = ("clk", "arm", "clear", "start", "stop", "xgate.gck", "xgate.ready")


class GateError(RuntimeError):
    pass


# state machine timing

_TIMING_LINE = re.compile(r"reference_ps = (?P<reference>\d+)|"
                          r"initial (?P<initial>\w+) (?P<initial_signal>arm|clear) (?P<initial_level>[01])|"
                          r"change (?P<sequence>\w+) (?P<signal>arm|clear|ref) (?P<level>[01]) (?P<time>\d+)|"
                          r"end (?P<ending>\w+) (?P<end>\d+)")
SEQUENCES = ("armed", "rearm")


def read_timing(text):
    """The timing testbench's printout as the reference period and, for each sequence, the initial levels, the
    changes of arm, clear and ref (time in s, level) and the end time."""
    reference, sequences = None, {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        found = _TIMING_LINE.fullmatch(line.strip())
        if not found:
            raise GateError(f"timing testbench, line {number}: {line.strip()!r}")
        if found["reference"]:
            if reference is not None:
                raise GateError("timing testbench: two reference periods")
            reference = int(found["reference"]) * 1e-12
            continue
        name = found["initial"] or found["sequence"] or found["ending"]
        sequence = sequences.setdefault(name, {"initial": {}, "changes": {"arm": [], "clear": [], "ref": []},
                                               "end": None})
        if found["initial"]:
            sequence["initial"][found["initial_signal"]] = int(found["initial_level"])
        elif found["sequence"]:
            sequence["changes"][found["signal"]].append((int(found["time"]) * 1e-12, int(found["level"])))
        else:
            sequence["end"] = int(found["end"]) * 1e-12

    if reference is None or not reference > 0:
        raise GateError("timing testbench: no reference period")
    for name in SEQUENCES:
        sequence = sequences.get(name)
        if sequence is None or sequence["end"] is None or set(sequence["initial"]) != {"arm", "clear"}:
            raise GateError(f"timing testbench: sequence {name} is missing or incomplete")
        for signal, changes in sequence["changes"].items():
            times = [moment for moment, _ in changes]
            if times != sorted(times) or any(moment > sequence["end"] for moment in times):
                raise GateError(f"timing testbench: {name} {signal} changes out of order")
    return reference, sequences


def edges_of(sequence, signal, level):
    return [moment for moment, value in sequence["changes"][signal] if value == level]


def level_before(sequence, signal, moment):
    """Level of a signal just before a time, with no change of it at that time."""
    level = sequence["initial"].get(signal)
    for when, value in sequence["changes"][signal]:
        if when == moment:
            raise GateError(f"{signal} changes together with the event at {moment * 1e12:.0f} ps")
        if when < moment:
            level = value
    return level


def constant(values, what):
    if len(values) < 3:
        raise GateError(f"timing testbench: {len(values)} values of {what}, need three")
    if max(values) - min(values) > 1e-15:
        raise GateError(f"timing testbench: {what} varies from {min(values) * 1e12:.0f} to {max(values) * 1e12:.0f} ps")
    return values[0]


def armed_timing(sequence):
    """arm held: the time from each release of clear to its next rise, and from the rising reference edge to the
    release."""
    if edges_of(sequence, "arm", 0) or len(edges_of(sequence, "arm", 1)) != 1:
        raise GateError("armed: arm does not rise once and stay high")
    arm = edges_of(sequence, "arm", 1)[0]
    releases = [moment for moment in edges_of(sequence, "clear", 0) if moment > arm]
    rises = edges_of(sequence, "clear", 1)
    holds, leads = [], []
    for release in releases:
        later = [moment for moment in rises if moment > release]
        if later:
            holds.append(later[0] - release)
        before = [moment for moment in edges_of(sequence, "ref", 1) if moment <= release]
        if not before:
            raise GateError("armed: a release before any rising reference edge")
        leads.append(release - before[-1])
    return {"hold": constant(holds, "the armed clear's low time"),
            "after_reference": constant(leads, "the release after the rising reference edge")}


def rearm_timing(sequence):
    """arm raised every other cycle: the time from each rise of arm to the release of clear, and from the release
    to the next change of arm or clear."""
    arms, falls = edges_of(sequence, "arm", 1), edges_of(sequence, "arm", 0)
    releases, rises = edges_of(sequence, "clear", 0), edges_of(sequence, "clear", 1)
    delays, holds = [], []
    for arm in arms:
        if level_before(sequence, "clear", arm) != 1:
            raise GateError(f"rearm: clear is low when arm rises at {arm * 1e12:.0f} ps")
        later = [moment for moment in releases if moment > arm]
        if not later:
            continue
        release = later[0]
        if any(arm < moment < release for moment in falls):
            raise GateError("rearm: arm falls before the release")
        delays.append(release - arm)
        following = [moment for moment in falls + rises + arms if moment > release]
        if following:
            holds.append(min(following) - release)
    return {"arm_to_release": constant(delays, "arm to the release"), "hold": constant(holds, "the rearm hold")}


def logic_timing(workdir):
    rtl = os.path.join(ROOT, "rtl")
    binary = os.path.join(workdir, "gate_timing.vvp")
    build = subprocess.run(["iverilog", "-g2012", f"-I{rtl}", "-s", "gate_timing_tb", "-o", binary, TIMING_BENCH,
                            os.path.join(rtl, "monitor_fsm.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise GateError(f"timing testbench does not compile: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    if done.returncode != 0:
        raise GateError(f"timing testbench failed: {done.stderr.strip()}")
    reference, sequences = read_timing(done.stdout)
    return dict(reference=reference, armed=armed_timing(sequences["armed"]),
                rearm=rearm_timing(sequences["rearm"]))


# decks

def pwl(initial, changes, vdd):
    """A logic source from its initial level and (time, level) changes, each a ramp of EDGE."""
    points, level = [(0.0, initial)], initial
    for moment, new in changes:
        if new == level:
            continue
        if moment < points[-1][0]:
            raise GateError(f"source change at {moment:.4e} s is out of order")
        if moment > points[-1][0]:
            points.append((moment, level))
        points.append((moment + EDGE, new))
        level = new
    return "pwl(" + " ".join(f"{moment:.6e} {value * vdd:.6g}" for moment, value in points) + ")"


def clock_changes(period, stop, first):
    changes, rise = [], first
    while rise < stop:
        changes += [(rise, 1), (rise + period / 2, 0)]
        rise += period
    return [(moment, level) for moment, level in changes if moment < stop]


def driven(net, source):
    # every input comes through a kit buffer, as from the logic's own cells
    return [f"V{net} {net}_src 0 {source}", f"Xdrive_{net} vss vdd {net}_src {net} {KIT_BUFFER}",
            f"Cw_{net} {net} vss {{0.15f*cap_scale}}"]


def line_front():
    # each of start and stop drives the coarse line's first unit, loaded as the coarse bench loads it. The whole
    # line behind it costs ten times the run time, and one run with it at tt moved the stop delay by 0.14 ps.
    return [
        "Xline_start start line_start vdd vss coarse_unit",
        "Xline_stop stop line_stop vdd vss coarse_unit",
        *(f"Cw_{net} {net} vss {{0.15f*cap_scale}}" for net in ("start", "stop")),
        *(f"Cw_{net} {net} vss {{0.6f*cap_scale}}" for net in ("line_start", "line_stop")),
    ]


def deck(title, env, period, stop, arm, clear, step, data, state=None, save=None):
    """One run of the gate; arm and clear are (initial level, changes), and state a saved run to start from."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* monitor gate, {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if state:
        lines += ["vsupply vdd 0 {vdd}", f".include {state}"]
    else:
        # the kit buffers give no operating point, so a power-up starts from zero with the supply ramped
        lines.append(f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}})")
    lines += ["vground vss 0 0",
              *driven("clk", pwl(0, clock_changes(period, stop, 0.0 if state else period / 2), vdd)),
              *driven("arm", pwl(*arm, vdd)), *driven("clear", pwl(*clear, vdd)),
              "Xgate clk vss vss arm clear start stop vdd vss mon_gate", *line_front()]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", OPTIONS,
               f"tran {step / 2:.4e} {stop:.9e} 0 {step:.4e}" + ("" if state else " uic"),
               f"wrdata {data} " + " ".join(f"v({vector})" for vector in VECTORS)]
    if save:
        control.append(f"wrnodev {save}")
    return "\n".join(lines + control + ["quit", ".endc", ".end", ""])


def run(workdir, name, text, stop, save=None):
    """Runs a deck and returns its record; any ngspice failure, a missing record or a short one raises."""
    outputs = [os.path.join(workdir, f"{name}.txt")] + ([os.path.join(workdir, save)] if save else [])
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)
    before = ring.cpu_seconds()
    ring.run_deck(workdir, name, text)
    print(f"{name}: {ring.cpu_seconds() - before:.1f} CPU s", file=sys.stderr)
    data = read_record(outputs[0], stop)
    if save and not os.path.isfile(outputs[1]):
        raise GateError(f"{name}: no saved state")
    return data


def read_record(path, stop):
    data = waves.read_wrdata(path)
    missing = [vector for vector in VECTORS if f"v({vector})" not in data]
    if missing:
        raise GateError(f"{path}: no column for {', '.join(missing)}")
    if data["time"][-1] < stop * (1 - 1e-7):
        raise GateError(f"{path}: the run ends at {data['time'][-1]:.4e} s, not {stop:.4e} s")
    return data


def save_time(period):
    # the first rising source edge after the flush
    cycles = int(np.ceil((SUPPLY_RAMP + FLUSH_PERIODS * period) / period - 0.5))
    return (cycles + 0.5) * period


def power_up(env, workdir, name, period, armed, step):
    stop = save_time(period)
    state = f"{name}.ic"
    text = deck(f"power-up, {'armed' if armed else 'idle'}", env, period, stop, (int(armed), []), (1, []), step,
                f"{name}.txt", save=state)
    run(workdir, name, text, stop, save=state)
    return os.path.join(workdir, state)


# measurement

def crossings(data, vector, vdd, edge="rise"):
    return waves.crossings(data["time"], data[f"v({vector})"], vdd / 2, edge)


def read_sample(clock, release, end, start, stop, start_fall=(), stop_fall=(), ready=()):
    """One sample from the edges of its run (s): the clock's rising edges at the gate's input, the release of clear
    at the gate, the end of the sample's time, and the rising and falling edges of start and stop and the rising
    edges of the synchroniser's output.

    kind is missed (no start or no stop after the release), early (a flop set before the release), dropped (start
    or stop fell before the end) or edges, with the clock edges that set start and stop."""
    clock = np.asarray(clock, dtype=float)
    if clock.ndim != 1 or clock.size < 2 or np.any(np.diff(clock) <= 0):
        raise GateError("need increasing clock edges")
    if not clock[0] < release < end:
        raise GateError(f"release at {release:.4e} s lies outside the clock record")
    start, stop, ready = (np.asarray(values, dtype=float) for values in (start, stop, ready))
    if np.any(start <= release) or np.any(stop <= release) or np.any(ready <= release):
        return {"kind": "early", "release": release}
    start, stop = start[start < end], stop[stop < end]
    if start.size != 1 or stop.size != 1 or stop[0] <= start[0]:
        return {"kind": "missed", "release": release}
    start, stop = float(start[0]), float(stop[0])
    for falls, rise in ((start_fall, start), (stop_fall, stop)):
        falls = np.asarray(falls, dtype=float)
        if np.any((falls > rise) & (falls < end)):
            return {"kind": "dropped", "release": release}

    start_edge, stop_edge = clock[clock < start], clock[clock < stop]
    if start_edge.size == 0 or not np.any(clock > start_edge[-1]):
        raise GateError("the clock record does not cover the sample")
    next_edge = clock[clock > start_edge[-1]][0]
    return {"kind": "edges", "release": release, "start": start, "stop": stop, "start_edge": float(start_edge[-1]),
            "stop_edge": float(stop_edge[-1]), "next_edge": float(next_edge), "latency": start - release,
            "interval": stop - start, "period": float(stop_edge[-1] - start_edge[-1]),
            "start_delay": start - float(start_edge[-1]), "stop_delay": stop - float(stop_edge[-1])}


FAULTS = {"early": "a flop set before the release", "dropped": "start or stop fell before the end",
          "ungated": "the gated clock ran with arm low"}


def in_order(sample):
    return sample["kind"] == "edges" and sample["release"] < sample["start_edge"] and \
        sample["stop_edge"] == sample["next_edge"]


def classify(samples, tolerance=TOLERANCE):
    """Marks every sample clean, wrong or missed against the run's clean start delay and skew, the medians over
    its samples whose start follows an edge after the release and whose stop follows the next; returns the skew."""
    measured = [sample for sample in samples if in_order(sample)]
    if not measured:
        raise GateError("no sample starts on an edge after its release and stops on the next")
    skew = float(np.median([sample["stop_delay"] - sample["start_delay"] for sample in measured]))
    start_delay = float(np.median([sample["start_delay"] for sample in measured]))
    for sample in samples:
        if sample["kind"] == "missed":
            sample["verdict"], sample["reasons"] = "missed", ["no start or no stop"]
            continue
        if sample["kind"] != "edges":
            sample["verdict"], sample["reasons"] = "wrong", [FAULTS[sample["kind"]]]
            continue
        sample["error"] = sample["interval"] - (sample["period"] + skew)
        reasons = []
        if sample["start_edge"] <= sample["release"]:
            reasons.append("start on an edge ahead of the release")
        if sample["stop_edge"] != sample["next_edge"]:
            reasons.append("stop not on the edge after start's")
        if abs(sample["start_delay"] - start_delay) > tolerance:
            reasons.append("start off its edge")
        if abs(sample["error"]) > tolerance:
            reasons.append("wrong interval")
        sample["verdict"], sample["reasons"] = ("wrong" if reasons else "clean"), reasons
    return skew


def worst(values):
    """The value of largest magnitude, signed."""
    values = [float(value) for value in values]
    if not values:
        raise GateError("no values")
    return max(values, key=abs)


def summary(samples):
    counts = {"samples": len(samples), "wrong": sum(sample["verdict"] == "wrong" for sample in samples),
              "missed": sum(sample["verdict"] == "missed" for sample in samples)}
    measured = [sample for sample in samples if sample["kind"] == "edges"]
    if measured:
        counts.update(latency_min_ps=min(sample["latency"] for sample in measured) * 1e12,
                      latency_max_ps=max(sample["latency"] for sample in measured) * 1e12,
                      worst_ps=worst(sample["error"] for sample in measured) * 1e12)
    return counts


def deciding_phase(phases, latencies, period):
    """Phase after which the synchroniser takes the release one edge later: the last phase before the latency
    rises, the phases taken as a cycle."""
    phases, latencies = np.asarray(phases, dtype=float), np.asarray(latencies, dtype=float)
    if phases.size < 3 or phases.shape != latencies.shape or np.any(np.diff(phases) <= 0):
        raise GateError("need three or more increasing phases with a latency each")
    rises = [index for index in range(phases.size)
             if latencies[(index + 1) % phases.size] - latencies[index] > period / 2]
    if len(rises) != 1:
        raise GateError(f"the latency rises {len(rises)} times over the cycle, not once")
    return float(phases[rises[0]])


def setup_window(samples):
    """Bounds (s) of the synchroniser's setup time from clean samples with their release, start and the rising
    edges of the gated clock: no release this long ahead of an edge was missed by it, and none this long ahead was
    taken."""
    missed, taken = [], []
    for sample in samples:
        if sample.get("verdict") != "clean":
            continue
        edges = np.asarray(sample["gck"], dtype=float)
        before = edges[edges < sample["start"]]
        if before.size < 3:
            raise GateError(f"{sample.get('name', 'sample')}: too few gated clock edges ahead of start")
        # start's own edge, the edge that took the release, and the one before it
        taken.append(before[-2] - sample["release"])
        missed.append(before[-3] - sample["release"])
    if not taken:
        raise GateError("no clean sample")
    low, high = max(missed), min(taken)
    if not low < high:
        raise GateError(f"a release {low * 1e12:.2f} ps ahead of an edge was missed, one {high * 1e12:.2f} ps "
                        f"ahead was taken")
    return float(low), float(high)


def following_delay(causes, effects, limit):
    """Median delay from each effect back to the last cause within limit before it."""
    causes, delays = np.asarray(causes, dtype=float), []
    for effect in effects:
        before = causes[(causes < effect) & (causes > effect - limit)]
        if before.size:
            delays.append(effect - before[-1])
    if not delays:
        raise GateError("no effect follows a cause")
    return float(np.median(delays))


def loop_margin(fb, mon_rises, period, release_after_reference, release_delay, decision_delay):
    """Time from the release at the gate to the nearest decision of the synchroniser on the own loop in lock, in
    (-period/2, period/2]. The reference's rising edge is taken at the fb edge, the release follows it by
    release_after_reference plus release_delay, and each rising edge of the clock decides decision_delay later."""
    mon_rises = np.asarray(mon_rises, dtype=float)
    later = mon_rises[mon_rises >= fb]
    if later.size == 0:
        raise GateError("no clock edge after the fb edge")
    offset = (later[0] - fb + decision_delay) - (release_after_reference + release_delay)
    return float(period / 2 - (period / 2 - offset) % period)


# runs

def sample_run(env, workdir, name, period, state, step, arm, release, hold):
    """A run from a saved state with one release of clear; arm is (initial level, changes)."""
    end = release + SAMPLE_PERIODS * period + TAIL
    if end - release > hold:
        raise GateError(f"{name}: the sample needs {(end - release) * 1e12:.0f} ps, the state machine holds "
                        f"clear low for {hold * 1e12:.0f} ps")
    data = run(workdir, name, deck(name, env, period, end, arm, (1, [(release, 0)]), step, f"{name}.txt",
                                   state=state), end)
    vdd = float(env["SIGNOFF_VDD"])
    releases = crossings(data, "clear", vdd, "fall")
    if releases.size != 1:
        raise GateError(f"{name}: {releases.size} releases of clear at the gate")
    sample = read_sample(crossings(data, "clk", vdd), float(releases[0]), end, crossings(data, "start", vdd),
                         crossings(data, "stop", vdd), crossings(data, "start", vdd, "fall"),
                         crossings(data, "stop", vdd, "fall"), crossings(data, "xgate.ready", vdd))
    gck = crossings(data, "xgate.gck", vdd)
    sample.update(name=name, source_release=release, gck=gck, gck_fall=crossings(data, "xgate.gck", vdd, "fall"),
                  clock_delay=following_delay(crossings(data, "clk", vdd), gck, period / 2))
    return sample


def release_sweep(env, workdir, label, period, state, step, phases, hold):
    samples = []
    for index, phase in enumerate(phases):
        sample = sample_run(env, workdir, f"{label}_{index:02d}", period, state, step, (1, []),
                            (LEAD_PERIODS + phase) * period, hold)
        sample["phase"] = phase
        samples.append(sample)
    return samples


def arm_sweep(env, workdir, label, period, state, step, phases, timing):
    samples = []
    for index, phase in enumerate(phases):
        arm = (LEAD_PERIODS + phase) * period
        sample = sample_run(env, workdir, f"{label}_{index:02d}", period, state, step, (0, [(arm, 1)]),
                            arm + timing["arm_to_release"], timing["hold"])
        if np.any(sample["gck"] < arm):
            sample["kind"] = "ungated"
        widths = [float(sample["gck_fall"][sample["gck_fall"] > rise][0] - rise) for rise in sample["gck"]
                  if np.any(sample["gck_fall"] > rise)]
        if not widths:
            raise GateError(f"{sample['name']}: the gated clock never ran")
        sample.update(phase=phase, shortest_pulse=min(widths), first_edge=float(sample["gck"][0] - arm))
        samples.append(sample)
    return samples


def loop_edges(env, workdir, corner):
    """fb and the monitor tap's rising edges of the oscillator, buffer and dividers at this corner's 4 GHz point."""
    if corner not in LOCK_POINT:
        raise GateError(f"no 4 GHz band and vctrl for corner {corner}")
    band, vctrl = LOCK_POINT[corner]
    vdd = ring.corner_vdd()
    body = [line for line in ring.netlist_body().splitlines()
            if not line.startswith(("cdiv", "vhold", "vb3", "vb2", "vb1", "vb0"))]
    ratio = " ".join("vdd_div" if (LOOP_RATIO >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    text = "\n".join([
        "* oscillator, buffer and dividers at the 4 GHz point",
        *body,
        f"vhold vctrl 0 {vctrl}",
        *(f"vb{bit} band{bit} 0 {value * vdd:.6g}" for bit, value in zip((3, 2, 1, 0), ring.bits(band))),
        "* the dividers power up after the operating point, which their dynamic nodes do not give",
        "vdiv vdd_div 0 pwl(0 0 200p {vdd})",
        "Xdiv2 div clk2 clk2b vdd_div 0 div2",
        f"Xdivm clk2 {ratio} fb vdd_div 0 divm",
        "* the detector's fb input",
        "Nloadn fbn fb 0 0 nmos_lvt nfin=2 l=21n",
        "Nloadp fbn fb vdd_div vdd_div pmos_lvt nfin=2 l=21n",
        *(f"Cw_{net} {net} 0 {{0.15f*cap_scale}}" for net in ("div", "clk2", "clk2b", "fb", "fbn")),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap gminsteps=0",
        f"tran {LOOP_STEP:.4g} {LOOP_STOP:.4g} 0 {LOOP_STEP:.4g}", "wrdata loop.txt v(mon) v(fb)",
        "quit", ".endc", ".end", ""])
    path = os.path.join(workdir, "loop.txt")
    if os.path.exists(path):
        os.remove(path)
    before = ring.cpu_seconds()
    ring.run_deck(workdir, "loop", text)
    print(f"loop: {ring.cpu_seconds() - before:.1f} CPU s", file=sys.stderr)
    data = waves.read_wrdata(path)
    for column in ("v(mon)", "v(fb)"):
        if column not in data:
            raise GateError(f"{path}: no column {column}")
    if data["time"][-1] < LOOP_STOP * (1 - 1e-7):
        raise GateError(f"{path}: the run ends early")
    mon = waves.crossings(data["time"], data["v(mon)"], vdd / 2)
    fb = waves.crossings(data["time"], data["v(fb)"], vdd / 2)
    mon, fb = mon[mon > LOOP_SETTLE], fb[(fb > LOOP_SETTLE) & (fb < LOOP_STOP - 1e-9 / LOCK_GHZ)]
    if fb.size == 0:
        raise GateError("no settled fb edge in the loop run")
    ghz = waves.frequency(mon) / 1e9
    if abs(ghz / LOCK_GHZ - 1) > LOCK_TOLERANCE:
        raise GateError(f"the 4 GHz point runs at {ghz:.4f} GHz")
    return float(fb[0]), mon, ghz


def report(samples, stream=sys.stderr):
    for sample in samples:
        text = f"{sample['name']}: phase {sample['phase']:.4f}, {sample['verdict']}"
        if sample["kind"] == "edges":
            text += (f", latency {sample['latency'] * 1e12:.2f} ps, interval {sample['interval'] * 1e12:.3f} ps, "
                     f"error {sample['error'] * 1e12:+.3f} ps")
        if sample.get("reasons"):
            text += f" ({'; '.join(sample['reasons'])})"
        print(text, file=stream)


def prefixed(prefix, samples):
    return {f"{prefix}_{key}": value for key, value in summary(samples).items()}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rates", action="store_true", help="also sweep the release at 3 and 5 GHz")
    args = parser.parse_args(argv)
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"gate: not set: {' '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    workdir = env["SIGNOFF_DIR"]
    timing = logic_timing(workdir)
    period = 1e-9 / LOCK_GHZ
    figures = {}

    # releases across a period with arm held, then inside the tenth where the synchroniser decides
    coarse = [index / PHASES for index in range(PHASES)]
    armed = power_up(env, workdir, "release_ready", period, True, MAX_STEP)
    release = release_sweep(env, workdir, "release", period, armed, MAX_STEP, coarse, timing["armed"]["hold"])
    last = deciding_phase(coarse, [sample.get("latency", np.nan) for sample in release], period)
    fine = [last + (index + 1) / (PHASES * (NEAR_EDGE + 1)) for index in range(NEAR_EDGE)]
    near = release_sweep(env, workdir, "near", period, armed, MAX_STEP, fine, timing["armed"]["hold"])

    # arm raised across a period, each rise followed by the state machine's release
    idle = power_up(env, workdir, "arm_ready", period, False, MAX_STEP)
    arm = arm_sweep(env, workdir, "arm", period, idle, MAX_STEP, coarse, timing["rearm"])
    last = deciding_phase(coarse, [sample["first_edge"] for sample in arm], period)
    fine = [last + (index + 1) / (PHASES * (NEAR_ARM + 1)) for index in range(NEAR_ARM)]
    arm_edge = arm_sweep(env, workdir, "arm_edge", period, idle, MAX_STEP, fine, timing["rearm"])

    # one clean skew for every 4 GHz run at this step
    skew = classify(release + near + arm + arm_edge)
    for prefix, samples in (("release", release), ("near", near), ("arm", arm), ("arm_edge", arm_edge)):
        report(samples)
        figures.update(prefixed(prefix, samples))
    figures["skew_ps"] = skew * 1e12
    low, high = setup_window(release + near + arm + arm_edge)
    figures["setup_ps"] = (low + high) / 2 * 1e12
    figures["setup_window_ps"] = (high - low) * 1e12
    figures["arm_shortest_pulse_ps"] = min(sample["shortest_pulse"] for sample in arm + arm_edge) * 1e12

    # arm rises a whole number of periods ahead of its release, so each arm run repeats a release run's phase
    shift = timing["rearm"]["arm_to_release"] / period
    if abs(shift - round(shift)) > 1e-6:
        raise GateError(f"arm rises {shift:.4f} periods ahead of the release, not a whole number")
    pairs = [(first, second) for first, second in zip(release, arm) if first["kind"] == second["kind"] == "edges"]
    if pairs:
        figures["history_change_ps"] = max(abs(first["interval"] - second["interval"]) for first, second in pairs) * 1e12

    # every fourth release again at half the step
    halved = release_sweep(env, workdir, "half", period, armed, MAX_STEP / 2, coarse[::STEP_CHECK],
                           timing["armed"]["hold"])
    classify(halved)
    report(halved)
    figures.update(prefixed("half", halved))
    changes = [abs(full["interval"] - half["interval"]) for full, half in zip(release[::STEP_CHECK], halved)
               if full["kind"] == half["kind"] == "edges"]
    if len(changes) != len(halved):
        raise GateError("a sample has no interval at one of the two steps")
    figures["step_change_ps"] = max(changes) * 1e12

    if args.rates:
        others = [index / OTHER_PHASES for index in range(OTHER_PHASES)]
        for ghz in OTHER_GHZ:
            label = f"release{ghz:g}ghz"
            other = 1e-9 / ghz
            state = power_up(env, workdir, f"{label}_ready", other, True, MAX_STEP)
            samples = release_sweep(env, workdir, label, other, state, MAX_STEP, others, timing["armed"]["hold"])
            figures[f"{label}_skew_ps"] = classify(samples) * 1e12
            report(samples)
            figures.update(prefixed(label, samples))

    # the own loop in lock at 4 GHz: the release against the synchroniser's decisions
    clock_delay = float(np.median([sample["clock_delay"] for sample in release]))
    release_delay = float(np.median([sample["release"] - (sample["source_release"] + EDGE / 2) for sample in release]))
    fb, mon, loop_ghz = loop_edges(env, workdir, env["SIGNOFF_CORNER"])
    figures["loop_margin_ps"] = loop_margin(fb, mon, period, timing["armed"]["after_reference"], release_delay,
                                            clock_delay - (low + high) / 2) * 1e12
    figures["loop_ghz"] = loop_ghz
    figures["clock_delay_ps"] = clock_delay * 1e12
    figures["clear_delay_ps"] = release_delay * 1e12
    print("loop_margin_ps: time from the release at the gate to the nearest decision of the synchroniser in lock at "
          "4 GHz, from this corner's fb and monitor tap edges (oscillator, buffer and dividers on transistors), the "
          "state machine's release half a reference period after the rising reference edge, taken at the fb edge, "
          "the kit buffer's clear delay, the gate's clock delay and the setup time. The logic's own clock-to-output "
          "delay, the detector's offset and the reference's duty cycle are not in it.")

    figures["wrong"] = sum(value for key, value in figures.items() if key.endswith("_wrong"))
    figures["missed"] = sum(value for key, value in figures.items() if key.endswith("_missed"))
    figures["cpu_s"] = ring.cpu_seconds()
    for key, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"gate: {key} is not a number")
        print(f"{key} = {value:.6g}")

    if figures["wrong"] or figures["missed"]:
        raise SystemExit(f"gate: {figures['wrong']} wrong intervals and {figures['missed']} missed samples")
    if figures["step_change_ps"] > CONVERGED * 1e12:
        raise SystemExit(f"gate: halving the step moved an interval by {figures['step_change_ps']:.3f} ps")


if __name__ == "__main__":
    main()
