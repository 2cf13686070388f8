import argparse
import csv
import importlib.util
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("bias", "pfd", "cp", "lpf", "vco", "buf", "div2", "divm")
# the settling run of the two-run form takes these four as one phase-domain stand-in
OSC_BLOCKS = ("vco", "buf", "div2", "divm")
PHASE_MODEL = "osc_div"
OSC_NETS = ("p1", "p2", "p3", "div", "clk2", "clk2b")
# the filter's capacitor nodes inside the lpf cell, and their names as seen from the bench
FILTER_NODES = {"series": "xloop.xlpf.series", "vc": "xloop.vc", "vctrl": "vctrl"}
TARGET_GHZ = 4.0
REFERENCE = 4e-9
RATIO = 8
DESIGN_KVCO = 3.0
EDGE = 10e-12
WINDOW = 10
SETTLED_PS = 10.0
OPEN_CYCLES = 4
FIRST_EDGE = 0.4e-9
# warm-up: a power-up from a supply ramp, then a restart whose operating point settles the bias, the
# oscillator's own bias and floor, the pump and the filter, so the floor current's 4 us gate filter starts
# where it would be long after power-up
POWER_UP = 10e-9
POWER_UP_STEP = 1e-12
WARM_UP = 20e-9
# a ring on transistors can power up with p1 held low, so nothing switches and 10 ps steps serve, because the
# restart's operating point solves the oscillator's slow nodes again and the ring starts from the held node
# the loop's own runs keep the running power-up: from a still one the ring restarted 0.064 % slower at tt and the
# one run's lock figures moved from 2.860 and 0.678 ps to 4.272 and 0.801 ps, and at ss the pump was left railed
STILL_POWER_UP = 2e-9
# 20 ps stalled on the reference driver's input in the power bench's warm-up at tt once the oscillator's fast
# settle came from its settle input
STILL_STEP = 10e-12
RING_STOP = {"xloop.p1": 0.0}
# the restart's fb rate over its last 12 ns gives the first trim, within about 0.01 %
RATE_WINDOW = 12e-9
# the replica amplifier holds the dump node within 3 mV of vc in every warm-up that led to lock
DUMP_LIMIT = 20e-3
SETTLED_BLOCKS = ("xloop.xbias.", "xloop.xvco.", "xloop.xcp.", "xloop.xlpf.", "xloop.pbias", "xloop.nbias")
EXTENSIONS = 2
EXTENSION = 1.5e-9
MAX_ERROR = 200e-12
# the one run: every block on transistors; at 2 ps a run stops within a few ns with the time step too small
ONE_RUN_CORNERS = ("tt",)
ONE_STEP = 1.5e-12
ONE_CYCLES = 45
ONE_ERROR_PS = 30.0
# the two-run form
# the settling run has no 4 GHz node, so its step follows the truncation error, held tight by
# SETTLE_TOLERANCES, and the maximum step only bounds it between edges
SETTLE_STEP = 10e-12
SETTLE_TOLERANCES = "trtol=1 reltol=1e-4"
TWO_CYCLES = 75
TWO_ERROR_PS = 50.0
TRIMS = 2
TRIM_LIMIT = 1e-3
# the transistor run starts in lock with fb 20 ps late: twice the lock limit, so the correction stands
# well above the detector's static offset, and a hundredth of the half period that would slip a cycle
TR_CYCLES = 10
TR_ERROR_PS = 20.0
# at ff the transistor decks stop with the time step too small at 1.5 ps
TR_STEP = 1e-12
# ten cycles from 20 ps need the start within about 0.05 %, not the one run's trim
TR_OPEN_CYCLES = 3

_LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no simulations run|unable to open|undefined parameter|"
                        r"too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def phase_errors(ref_edges, fb_edges, period=REFERENCE):
    """fb minus ref for every ref edge, in seconds; each ref edge needs exactly one fb edge within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    for name, edges in (("ref", ref_edges), ("fb", fb_edges)):
        if edges.ndim != 1 or edges.size == 0:
            raise ValueError(f"no {name} edges")
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} edges are not finite and increasing")
    errors = []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < period / 2]
        if near.size != 1:
            raise ValueError(f"{near.size} fb edges within half a period of the ref edge at {edge * 1e9:.3f} ns")
        errors.append(near[0] - edge)
    return np.array(errors)


def lock_figures(errors, window=WINDOW):
    """Largest |error| over the last window cycles and the change across them."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window:
        raise ValueError(f"need at least {window} cycles, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase error that is not finite")
    last = errors[-window:]
    return float(np.max(np.abs(last))), float(abs(last[-1] - last[0]))


def settling_time(times, errors, limit):
    """Time of the first cycle from which |error| stays within limit, or None."""
    times = np.asarray(times, dtype=float)
    outside = np.nonzero(np.abs(np.asarray(errors, dtype=float)) > limit)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= times.size:
        return None
    return float(times[outside[-1] + 1])


def device_count(log):
    """Transistors in an ngspice log with an expanded listing."""
    devices = re.findall(r"^\s*\d+ : n\S* ", log, re.M)
    if not devices:
        raise ValueError("no transistor in the listing")
    return len(devices)


def check_log(log, returncode):
    found = _LOG_ERROR.search(log)
    if returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {returncode}"
        raise SimulationError(f"ngspice failed: {reason}")


def run_deck(workdir, name, text):
    """The log of one ngspice run and its CPU seconds."""
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)

    # ngspice's own analysis time is elapsed time, so the CPU time is read from the process
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    log = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    check_log(log, process.returncode)
    return log, usage.ru_utime + usage.ru_stime


def loop_netlist(workdir, models, params):
    # swapped blocks take their stand-in's subcircuit and parameters, for bring-up only
    with open(os.path.join(ROOT, "cells", "skovel_loop.sp")) as handle:
        lines = handle.read().splitlines()
    if PHASE_MODEL in models:
        lines = phase_domain(lines, params.get(PHASE_MODEL, {}))
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        for position, word in enumerate(words):
            if word in models:
                extra = [f"{key}={value:.6g}" for key, value in params.get(word, {}).items()]
                lines[index] = " ".join(words[:position] + [f"{word}_model"] + words[position + 1:] + extra)
                break
    path = os.path.join(workdir, "skovel_loop.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def phase_domain(lines, params):
    """The loop's lines with the oscillator, buffer and dividers replaced by the phase-domain stand-in."""
    kept, dropped = [], set()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith("x") and any(word in OSC_BLOCKS for word in words[1:]):
            dropped.add(next(word for word in words[1:] if word in OSC_BLOCKS))
            continue
        # the wire loads of the nets that only those blocks drove go with them
        if len(words) > 2 and words[0].lower().startswith("c") and words[1] in OSC_NETS:
            continue
        kept.append(line)
    if dropped != set(OSC_BLOCKS):
        raise ValueError(f"loop netlist: no instance of {', '.join(sorted(set(OSC_BLOCKS) - dropped))}")
    extra = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    instance = f"Xosc vctrl band3 band2 band1 band0 m3 m2 m1 m0 out fb mon vdd vss {PHASE_MODEL}_model {extra}"
    return kept[:end] + [instance.rstrip()] + kept[end:]


def bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} is outside 0..15")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def reference_source(edges):
    points = ["0 0"]
    for edge in edges:
        start = edge - EDGE / 2
        points += [f"{start:.9e} 0", f"{start + EDGE:.9e} {{vdd}}",
                   f"{start + REFERENCE / 2:.9e} {{vdd}}", f"{start + REFERENCE / 2 + EDGE:.9e} 0"]
    return "vsrc src 0 PWL(" + " ".join(points) + ")"


def deck(title, workdir, models, params, band, code, source, hold, start, control, wire, ramp=False):
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for block in sorted(models):
        lines.append(f".include {os.path.join(ROOT, 'model', 'spice', block + '_model.sp')}")
    lines.append(f".include {loop_netlist(workdir, models, params)}")

    # codes tied to the rails, because a source on a gate-only net stalls the time step
    codes = " ".join("vdd" if value else "0" for value in bits(band) + bits(code) + bits(RATIO))
    supply = "PWL(0 0 200p {vdd})" if ramp else "{vdd}"
    # the logic holds the floor's fast settle through reset, so a power-up has it high; a run from an
    # operating point is past the preset, where it is low
    settle = "vdd" if ramp else "0"
    lines += [f"vdd vdd 0 {supply}", source,
              "xref 0 vdd src ref BUFx2_ASAP7_75t_R",
              f"xloop ref {codes} 0 vdd {settle} out fb vctrl mon vdd 0 skovel_loop wire={wire:g}",
              "cout out 0 20f",
              "* monitor tap load, one inverter",
              "Nmonn monx mon 0 0 nmos_lvt nfin=2",
              "Nmonp monx mon vdd vdd pmos_lvt nfin=2"]
    # a held node is driven from the top level, by its flattened name when it is inside the loop
    for index, (node, value) in enumerate(sorted(hold.items())):
        lines.append(f"vhold{index} {node} 0 {value:.6g}")
    if start:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(start.items())))
    # with the default 1 pA the kit buffer's leakage at a rail input takes some 16 Newton iterations a
    # time point; 100 pA is far below any pump or bias current and brings it to 2
    options = "option method=trap abstol=1e-10 chgtol=1e-16"
    if PHASE_MODEL in models:
        options += " " + SETTLE_TOLERANCES
    lines += [".control", "set wr_singlescale", "set wr_vecnames", options, *control,
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def transient(step, stop, data):
    # every node is held at its warm-up voltage in the operating point, which therefore converges
    # uic is avoided because the device charges then start from zero and the ring restarts slow
    return [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"wrdata {data} v(ref) v(fb) v(vctrl) v(xloop.vc) v(xloop.xlpf.series) v(out) v(xloop.up) v(xloop.dn)",
            "rusage all", "listing expand"]


def warm_up(workdir, models, params, band, code, vctrl, step, wire, length, start=None, still=False, record=False):
    """Node voltages at the end of a power-up with vctrl held, its CPU seconds, whether the detector ends idle,
    and, with record, the fb and ref rising edges over the whole run (else None).

    Given the state at the end of an earlier warm-up as start, it goes on from there for length. With still, the
    ring is held at RING_STOP."""
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the divider transistors give no operating point, so a power-up ramps the supply from zero
    # ref follows fb through the kit buffer, so the detector and the pump run as in lock
    source = "bsrc src 0 V = v(fb)"
    if record:
        # only fb and ref are kept over the run, and the end state comes from the circuit's last solution
        control = ["save v(fb) v(ref)", f"tran {step:.4g} {length:.6g} 0 {step:.4g}", "wrnodev warm.ic",
                   "wrdata warm_edges.txt v(fb) v(ref)", "rusage all"]
    else:
        control = [f"tran {step:.4g} {length:.6g} {length - 20 * step:.6g} {step:.4g}", "set filetype=ascii",
                   "write warm.raw", "rusage all"]
    # vc and the filter's series node are held as well, so the pump and its amplifier settle where they run
    held = {"xloop.vc": vctrl, "xloop.xlpf.series": vctrl}
    if still:
        held.update(RING_STOP)
    ramp = start is None and (PHASE_MODEL in models or not {"div2", "divm"} <= set(models))
    text = deck("warm-up", workdir, models, params, band, code, source, held, start or {}, control, wire, ramp=ramp)
    cpu = run_deck(workdir, "warm", text)[1]
    if record:
        found = node_voltages(os.path.join(workdir, "warm.ic"))
        data = waves.read_wrdata(os.path.join(workdir, "warm_edges.txt"))
        for name in ("v(fb)", "v(ref)"):
            if name not in data:
                raise ValueError(f"warm-up: no column {name}")
        if data["time"][-1] < length * (1 - 1e-9):
            raise ValueError(f"warm-up: edges end at {data['time'][-1]:.4g} s")
        edges = dict(fb=edges_of(data, "v(fb)", vdd), ref=edges_of(data, "v(ref)", vdd))
    else:
        found, edges = last_point(os.path.join(workdir, "warm.raw")), None
    state = {name: value for name, value in found.items() if "#" not in name and name != "src"}
    for name in ("fb", "vctrl", "xloop.up", "xloop.dn"):
        if name not in state:
            raise ValueError(f"warm-up: no voltage for {name}")
    return state, cpu, max(state["xloop.up"], state["xloop.dn"]) <= vdd / 2, edges


def node_voltages(path):
    """Node voltages by node name from the .ic lines that ngspice's wrnodev writes."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no node voltages written")
    state = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("*") or not line.strip():
                continue
            found = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line)
            if not found:
                raise ValueError(f"{path}: garbled line {line.strip()!r}")
            value = float(found.group(2))
            if not np.isfinite(value):
                raise ValueError(f"{path}: value that is not finite at {found.group(1)}")
            state[found.group(1).lower()] = value
    if not state:
        raise ValueError(f"{path}: no node voltages")
    return state


def last_point(path):
    """Node voltages at the last point of an ASCII ngspice raw file, by node name."""
    with open(path) as handle:
        text = handle.read()
    if "Values:\n" not in text:
        raise ValueError(f"{path}: no values")
    header, values = text.split("Values:\n", 1)
    lines = header.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1].lower() for k in range(count)]
        numbers = [float(word) for word in values.split()]
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: garbled header or values") from None
    if count < 2 or not numbers or len(numbers) % (count + 1):
        raise ValueError(f"{path}: {len(numbers)} numbers for {count} variables")
    last = numbers[-count:]
    if not np.all(np.isfinite(last)):
        raise ValueError(f"{path}: value that is not finite")
    state = {}
    for name, value in zip(names, last):
        if name.startswith("v(") and name.endswith(")"):
            state[name[2:-1]] = value
    return state


def restarted(state, vctrl):
    """held_at, less the nodes of the blocks that the restart's operating point settles."""
    return held_at({name: value for name, value in state.items() if not name.startswith(SETTLED_BLOCKS)}, vctrl)


def held_at(state, vctrl):
    # the ref buffer's warm-up state follows fb, not the run's reference source, so it is left to the
    # operating point; a stale state inside it can stop a run with the time step too small
    kept = {name: value for name, value in state.items() if name != "ref" and not name.startswith("xref.")}
    return dict(kept, **{"vctrl": vctrl, "xloop.vc": vctrl, "xloop.xlpf.series": vctrl})


def open_loop(workdir, models, params, band, code, vctrl, kvco, step, wire, cycles=OPEN_CYCLES, restart=WARM_UP,
              still=True):
    """Warm-up state, fb rising edges and ref buffer delay of the loop held open at vctrl, trimmed to 4 GHz.

    With the ring on transistors the warm-up is warm_start's, with a still or a running power-up."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    ring = not models & {"vco", PHASE_MODEL}

    # a warm-up that ends in a detector pulse or just before an fb edge goes on for part of a period
    probe = [1e-9 + REFERENCE * k for k in range(cycles)]
    if ring:
        state, vctrl, _, _, cost = warm_start(workdir, models, params, band, code, vctrl, kvco, step, wire,
                                              restart, still=still)
    else:
        cost = dict(warm=0.0, open=0.0)
        state, cost["warm"], *_ = warm_up(workdir, models, params, band, code, vctrl, POWER_UP_STEP, wire, POWER_UP)
    for extension in range(EXTENSIONS + 1):
        if extension or not ring:
            start = restarted(state, vctrl) if extension == 0 else held_at(state, vctrl)
            state, cpu, idle, _ = warm_up(workdir, models, params, band, code, vctrl, step, wire,
                                          restart if extension == 0 else EXTENSION, start=start)
            cost["warm"] += cpu
        else:
            idle = max(state["xloop.up"], state["xloop.dn"]) <= vdd / 2
        if not idle:
            continue

        # the ring drifts after the tuning window, so vctrl is trimmed on the open-loop rate
        for trim in range(TRIMS + 1):
            start = held_at(state, vctrl)
            cost["open"] += run_deck(workdir, "open", deck("open loop", workdir, models, params, band, code,
                                                           reference_source(probe), {"vctrl": vctrl}, start,
                                                           transient(step, probe[-1] + REFERENCE, "open.txt"),
                                                           wire))[1]
            data = waves.read_wrdata(os.path.join(workdir, "open.txt"))
            ref_open = edges_of(data, "v(ref)", vdd)
            fb_open = edges_of(data, "v(fb)", vdd)
            if ref_open.size != cycles or fb_open.size < 3:
                raise ValueError(f"open loop: {ref_open.size} ref and {fb_open.size} fb edges")
            offset = waves.frequency(fb_open) * REFERENCE - 1
            if abs(offset) <= TRIM_LIMIT or trim == TRIMS:
                break
            vctrl -= offset * TARGET_GHZ / kvco
        delay = float(np.mean(ref_open - np.array(probe)))
        if fb_open[0] - delay >= FIRST_EDGE + EDGE + MAX_ERROR:
            if ring:
                # one more step on the measured rate, so the closed run starts closer than the open run did;
                # its fb edges then come later by the same share
                vctrl -= offset * TARGET_GHZ / kvco
                start, fb_open = held_at(state, vctrl), fb_open * (1 + offset)
            return start, fb_open, delay, vctrl, offset, cost
    raise ValueError(f"no warm-up of {EXTENSIONS + 1} lengths leaves the detector idle and room for a ref edge")


def warm_start(workdir, models, params, band, code, vctrl, kvco, step, wire, restart, still=True):
    """State at the end of a power-up and a restart on transistors, vctrl trimmed on the restart's fb rate, the
    restart's fb and ref edges, its rate offset before the trim, and the cost."""
    cost = dict(warm=0.0, open=0.0)
    if still:
        state, cost["warm"], *_ = warm_up(workdir, models, params, band, code, vctrl, STILL_STEP, wire,
                                          STILL_POWER_UP, still=True)
    else:
        state, cost["warm"], *_ = warm_up(workdir, models, params, band, code, vctrl, POWER_UP_STEP, wire, POWER_UP)
    state, cpu, _, edges = warm_up(workdir, models, params, band, code, vctrl, step, wire, restart,
                                   start=restarted(state, vctrl), record=True)
    cost["warm"] += cpu

    # at ss a still power-up once left the pump's replica amplifier railed with the dump node at 44 mV, and the
    # closed run then pumped the wrong way, so a start with the dump node away from vc is refused
    if "cp" not in models:
        away = abs(state.get("xloop.xcp.dump", np.inf) - state["xloop.vc"])
        if not away <= DUMP_LIMIT:
            raise ValueError(f"restart: the pump's dump node is {away * 1e3:.1f} mV from vc")
    late = edges["fb"][edges["fb"] >= restart - RATE_WINDOW]
    if late.size < 2:
        raise ValueError(f"restart: {late.size} fb edges in its last {RATE_WINDOW * 1e9:g} ns")
    offset = waves.frequency(late) * REFERENCE - 1
    return state, vctrl - offset * TARGET_GHZ / kvco, edges, offset, cost


def bias_point(workdir):
    text = "\n".join(["* bias point", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", "vdd vdd 0 {vdd}",
                      "xbias pbias nbias vdd 0 bias", ".control", "op",
                      "print v(pbias) v(nbias)", "quit", ".endc", ".end", ""])
    found = dict(re.findall(r"^v\((pbias|nbias)\) = ([-+0-9.eE]+)", run_deck(workdir, "bias", text)[0], re.M))
    if set(found) != {"pbias", "nbias"}:
        raise ValueError("bias point not printed")
    return dict(vpbias=float(found["pbias"]), vnbias=float(found["nbias"]))


def measure_lock(path, vdd, cycles, fb_ratio=None):
    """Phase error and vctrl at every ref edge of a closed-loop run, and the lock figures.

    fout is read from the out edges of the last window, or as fb_ratio times the fb rate where out is not
    modelled. vctrl is read at each ref edge, and the filter's nodes a quarter period ahead of it, between
    pump pulses, for the charge."""
    data = waves.read_wrdata(path)
    for name in ("v(ref)", "v(fb)", "v(vctrl)", "v(out)"):
        if name not in data:
            raise ValueError(f"{path}: no column {name}")
    ref_edges = edges_of(data, "v(ref)", vdd)
    if ref_edges.size != cycles:
        raise ValueError(f"{path}: {ref_edges.size} ref edges, expected {cycles}")
    fb_edges = edges_of(data, "v(fb)", vdd)
    errors = phase_errors(ref_edges, fb_edges)
    phase_error, drift = lock_figures(errors)
    out_edges = edges_of(data, "v(out)", vdd)
    if fb_ratio is None:
        fout = waves.frequency(out_edges[out_edges >= ref_edges[-WINDOW]])
    else:
        fout = fb_ratio * waves.frequency(fb_edges[fb_edges >= ref_edges[-WINDOW] - REFERENCE / 2])
    return dict(ref_edges=ref_edges, fb_edges=fb_edges, out_edges=out_edges, errors=errors,
                phase_error=phase_error, drift=drift,
                vctrl=np.interp(ref_edges, data["time"], data["v(vctrl)"]),
                quiet={node: np.interp(ref_edges - REFERENCE / 4, data["time"], data[f"v({name})"])
                       for node, name in FILTER_NODES.items() if f"v({name})" in data},
                fout=fout, settle=settling_time(ref_edges - ref_edges[0], errors, SETTLED_PS * 1e-12))


def filter_caps(netlist):
    """Capacitance to vss at the filter's nodes, from the lpf subcircuit of a netlist, without cap_scale.

    cap_scale multiplies every capacitor alike, so the sign of a change of charge does not depend on it."""
    caps = {}
    for words in lpf_lines(netlist):
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        nodes = [word.lower() for word in words[1:3]]
        if "vss" not in nodes:
            continue
        node = nodes[1 - nodes.index("vss")]
        if node in FILTER_NODES:
            caps[node] = caps.get(node, 0.0) + spice_number(words[3])
    missing = set(FILTER_NODES) - set(caps)
    if missing:
        raise ValueError(f"no capacitor to vss at {', '.join(sorted(missing))} in the lpf subcircuit")
    return caps


def spice_number(text):
    """The leading number of a SPICE value such as {12p*cap_scale} or 48.9f."""
    found = re.match(r"\{?\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?(?=[\s*}]|$)", text.strip(), re.I)
    if not found:
        raise ValueError(f"value {text!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(found.group(1)) * scale.get((found.group(2) or "").lower(), 1.0)


def filter_charge(caps, quiet):
    """Charge held by the filter at each quiet sample; its change across a cycle is the pump's net charge."""
    missing = set(caps) - set(quiet)
    if missing:
        raise ValueError(f"no voltage for filter node {', '.join(sorted(missing))}")
    return sum(caps[node] * np.asarray(quiet[node], dtype=float) for node in caps)


def edges_per_period(fb_edges, out_edges):
    """Out rising edges in each fb period [fb_k, fb_k+1)."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if fb_edges.size < 2:
        raise ValueError(f"{fb_edges.size} fb edges: no whole fb period")
    if out_edges.size == 0:
        raise ValueError("no out edges")
    return np.array([np.count_nonzero((out_edges >= start) & (out_edges < stop))
                     for start, stop in zip(fb_edges[:-1], fb_edges[1:])])


def correction(errors, charge, threshold=SETTLED_PS * 1e-12):
    """Cycles whose error is at least threshold, and how many of them the pump corrects in the wrong sense.

    With fb late (error > 0) the pump must add charge to the filter over that cycle, raising vctrl, and with fb
    early remove it; the oscillator gain is positive (the pump code refuses any other), so this speeds a late fb.
    The charge is read a quarter period ahead of each ref edge, so the last cycle has no step and is not judged."""
    errors = np.asarray(errors, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if errors.size < 2 or charge.size != errors.size:
        raise ValueError(f"{errors.size} errors and {charge.size} charge samples: need two or more of each")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charge))):
        raise ValueError("error or charge that is not finite")
    steps = np.diff(charge)
    judged = np.abs(errors[:-1]) >= threshold
    if not np.any(judged):
        raise ValueError(f"no cycle with an error of {threshold * 1e12:g} ps or more, so no correction can be judged")
    wrong = np.sign(steps[judged]) != np.sign(errors[:-1][judged])
    return int(np.count_nonzero(judged)), int(np.count_nonzero(wrong)), steps


def lpf_lines(netlist):
    """Split lines of the lpf subcircuit in a netlist."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lpf"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            yield words


def filter_values(netlist, res_scale, cap_scale):
    """R1, C1, C2, R3 and C3 of the lpf subcircuit at the corner's resistor and capacitor scale."""
    caps = filter_caps(netlist)
    resistors = {}
    for words in lpf_lines(netlist):
        if not words[0].lower().startswith("r") or len(words) < 4:
            continue
        ends = {word.lower() for word in words[1:3]}
        name = {frozenset(("vc", "series")): "r1", frozenset(("vc", "vctrl")): "r3"}.get(frozenset(ends))
        if name is None:
            continue
        if name in resistors:
            raise ValueError(f"more than one resistor for {name} in the lpf subcircuit")
        resistors[name] = spice_number(words[3])
    missing = {"r1", "r3"} - set(resistors)
    if missing:
        raise ValueError(f"no {', '.join(sorted(missing))} in the lpf subcircuit")
    return dict(r1=resistors["r1"] * res_scale, c1=caps["series"] * cap_scale, c2=caps["vc"] * cap_scale,
                r3=resistors["r3"] * res_scale, c3=caps["vctrl"] * cap_scale)


def model_bench():
    path = os.path.join(ROOT, "benches", "model.py")
    if not os.path.isfile(path):
        raise ValueError(f"no model bench at {os.path.relpath(path, ROOT)}")
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table_code(band, path=None):
    """The band's pump code in the register table that the logic resets to."""
    module = model_bench()
    path = path or module.RTL_TABLE
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is outside 0..15")
    code = module.read_table(path)[band]
    # code 0 turns the pump off, so the loop could not close
    if code == 0:
        raise ValueError(f"{os.path.basename(path)}: band {band} has pump code 0")
    return code


def pump_current(workdir, code):
    """Icp at a pump code, from the model bench's pump runs at this corner."""
    currents = model_bench().pump_currents(workdir)
    if code not in currents:
        raise ValueError(f"no pump current for code {code}")
    current = float(currents[code])
    if not current > 0:
        raise ValueError(f"pump current {current:g} A at code {code}")
    return current


def linear_response(lock, icp, kvco_hz, filter):
    """The sampled linear loop at a run's operating point, and its error at the run's ref edges after the run's
    first error."""
    # the repository root goes first, so that model is the package and not the model bench
    if ROOT not in sys.path[:1]:
        sys.path.insert(0, ROOT)
    from model import loop as linear

    model = linear.Loop(icp, kvco_hz, 2 * RATIO, fref_hz=1 / REFERENCE, **filter)
    times = lock["ref_edges"] - lock["ref_edges"][0]
    return model, times, model.phase_step_error(float(lock["errors"][0]), times)


def step_error(times, errors, model_times, model_errors, period=REFERENCE):
    """Largest |run less model| over the reference cycles as a share of the step (the run's first error), in %,
    and the cycle where it falls. Both responses must hold the same cycles, one reference period apart."""
    arrays = [np.asarray(values, dtype=float) for values in (times, errors, model_times, model_errors)]
    times, errors, model_times, model_errors = arrays
    if any(values.ndim != 1 for values in arrays) or len({values.size for values in arrays}) != 1:
        raise ValueError("run and model must give one error at each of the same cycles")
    if times.size < 2:
        raise ValueError(f"{times.size} cycles: need two or more")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise ValueError("time or error that is not finite")
    if np.any(np.abs(times - model_times) > 1e-12):
        raise ValueError("run and model are sampled at different times")
    if np.any(np.abs(np.diff(times) - period) > 0.01 * period):
        raise ValueError("cycles are not one reference period apart: a cycle is missing or extra")
    step = errors[0]
    if abs(step) < 1e-12:
        raise ValueError("the run starts with no phase step")
    if abs(model_errors[0] - step) > 0.01 * abs(step):
        raise ValueError(f"the model starts at {model_errors[0] * 1e12:.2f} ps, the run at {step * 1e12:.2f} ps")
    difference = np.abs(errors - model_errors)
    worst = int(np.argmax(difference))
    return float(100 * difference[worst] / abs(step)), worst


def write_lock(path, lock, model_errors=None):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "phase_error_ps", "vctrl_v"] +
                        (["model_error_ps"] if model_errors is not None else []))
        for cycle, (edge, error, level) in enumerate(zip(lock["ref_edges"], lock["errors"], lock["vctrl"])):
            model = [f"{model_errors[cycle] * 1e12:.3f}"] if model_errors is not None else []
            writer.writerow([cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}", f"{level:.5f}"] + model)


def edges_of(data, name, vdd):
    return waves.crossings(data["time"], data[name], vdd / 2, "rise")


def closed_loop(workdir, models, params, band, code, vctrl, kvco, step, wire, cycles, error_ps, fb_ratio=None,
                open_cycles=OPEN_CYCLES, restart=WARM_UP, still=True):
    """Warm-up, open-loop trim and the closed run from a phase error; lock figures and the run's cost."""
    os.makedirs(workdir, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    start, fb_open, delay, vctrl, offset, cost = open_loop(workdir, models, params, band, code, vctrl, kvco, step,
                                                           wire, cycles=open_cycles, restart=restart, still=still)

    # ref leads the first fb edge by the phase error and then runs at exactly 250 MHz
    first = fb_open[0] - error_ps * 1e-12
    if first - delay < FIRST_EDGE:
        raise ValueError(f"first fb edge at {fb_open[0] * 1e9:.3f} ns leaves no room for a ref edge ahead of it")
    targets = first + REFERENCE * np.arange(cycles)
    stop = targets[-1] + REFERENCE / 2
    log, cpu = run_deck(workdir, "closed", deck("closed loop", workdir, models, params, band, code,
                                                reference_source(targets - delay), {}, start,
                                                transient(step, stop, "closed.txt"), wire))
    devices = device_count(log)
    lock = measure_lock(os.path.join(workdir, "closed.txt"), vdd, cycles, fb_ratio=fb_ratio)
    write_lock(os.path.join(workdir, "lock.csv"), lock)
    return dict(lock, cpu=cpu, devices=devices, offset=offset, workdir=workdir, warm_cpu=cost["warm"],
                open_cpu=cost["open"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=("one", "two"),
                        help="one: the whole settling on transistors (default at tt); two: settling run with the "
                             "phase-domain oscillator and dividers, then ten cycles on transistors started in lock")
    parser.add_argument("--models", default="", help="blocks replaced by their stand-ins, for bring-up")
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--error-ps", type=float)
    parser.add_argument("--tr-error-ps", type=float, default=TR_ERROR_PS)
    parser.add_argument("--step", type=float)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--kvco", type=float, help="oscillator gain in GHz/V, for the stand-ins and the trim")
    parser.add_argument("--pump-code", type=int, help="in place of the register table's code for the band")
    parser.add_argument("--wire", type=float, default=1.0)
    args = parser.parse_args(argv)

    models = {name for name in args.models.split(",") if name}
    unknown = models - set(BLOCKS)
    if unknown:
        parser.error(f"no stand-in for {', '.join(sorted(unknown))}")
    for error in (args.error_ps or 0.0, args.tr_error_ps):
        if abs(error) > MAX_ERROR * 1e12:
            parser.error(f"initial phase error above {MAX_ERROR * 1e12:g} ps")
    workdir = os.environ["SIGNOFF_DIR"]
    form = args.form or ("one" if os.environ["SIGNOFF_CORNER"] in ONE_RUN_CORNERS else "two")

    # band and control voltage for the target, from the oscillator runs of this corner
    if args.band is None or args.vctrl is None:
        import ring
        tuned = ring.tune(os.path.join(workdir, "tune"), TARGET_GHZ, wire=args.wire)
        band, vctrl, kvco = tuned["band"], tuned["vctrl"], tuned["kvco_ghz_per_v"]
    else:
        band, vctrl, kvco = args.band, args.vctrl, DESIGN_KVCO
    if args.kvco is not None:
        kvco = args.kvco
    # the logic closes the loop with the band's code from the register table, so the bench does the same
    code = table_code(band) if args.pump_code is None else args.pump_code
    # the stand-ins' tuning line is the one fitted at this corner's lock point
    fitted = dict(fmid=TARGET_GHZ * 1e9, kvco=kvco * 1e9, vmid=vctrl, bandmid=band)
    params = {"vco": fitted, PHASE_MODEL: fitted}
    if "bias" in models:
        params["bias"] = bias_point(workdir)

    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"kvco_ghz_per_v = {kvco:.3f}")
    print(f"form = {1 if form == 'one' else 2}")
    if form == "one":
        cycles = args.cycles or ONE_CYCLES
        lock = closed_loop(os.path.join(workdir, "one"), models, params, band, code, vctrl, kvco,
                           args.step or ONE_STEP, args.wire, cycles, args.error_ps or ONE_ERROR_PS, still=False)
        print_lock("", lock, cycles)
        if not models & set(OSC_BLOCKS):
            count_edges("", lock)
        print(f"phase_error_ps = {lock['phase_error'] * 1e12:.3f}")
        print(f"phase_drift_ps = {lock['drift'] * 1e12:.3f}")
        compare({"": lock}, code, kvco, workdir)
        print_bench_cpu()
        return 0

    # the two runs are independent, so they run side by side, each in its own folder
    common = dict(params=params, band=band, code=code, vctrl=vctrl, kvco=kvco, wire=args.wire)
    cycles = args.cycles or TWO_CYCLES
    settle_models = (models - set(OSC_BLOCKS)) | {PHASE_MODEL}
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(closed_loop, os.path.join(workdir, "settle"), settle_models, cycles=cycles,
                               error_ps=args.error_ps or TWO_ERROR_PS, fb_ratio=2 * RATIO,
                               step=args.step or SETTLE_STEP, **common)
        started = pool.submit(closed_loop, os.path.join(workdir, "transistor"), models, cycles=TR_CYCLES,
                              error_ps=args.tr_error_ps, step=args.step or TR_STEP, open_cycles=TR_OPEN_CYCLES,
                              still=False, **common)
        settle, transistor = settling.result(), started.result()

    # settling run: detector, pump, filter and bias on transistors, oscillator and dividers as the stand-in
    print_lock("settle_", settle, cycles)
    # transistor run: every block on transistors, ten cycles from lock with fb late by the start error
    print_lock("tr_", transistor, TR_CYCLES)
    count_edges("tr_", transistor)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        caps = filter_caps(handle.read())
    judged, wrong, steps = correction(transistor["errors"], filter_charge(caps, transistor["quiet"]))
    print(f"tr_last_error_ps = {transistor['errors'][-1] * 1e12:.3f}")
    print(f"tr_first_charge_fc = {steps[0] * 1e15:.4f}")
    print(f"tr_judged_cycles = {judged}")
    print(f"tr_wrong_sign_cycles = {wrong}")
    if wrong:
        raise ValueError(f"transistor run: the pump corrects {wrong} of {judged} cycles in the wrong sense")

    # the rows' figures: lock reached and held in the settling run, with the transistor run's count and sign shown
    print(f"phase_error_ps = {settle['phase_error'] * 1e12:.3f}")
    print(f"phase_drift_ps = {settle['drift'] * 1e12:.3f}")
    # the model is held against both runs, because the transistor run's start in lock is a phase step too
    compare({"settle_": settle, "tr_": transistor}, code, kvco, workdir)
    print_bench_cpu()
    return 0


def print_bench_cpu():
    # every simulation is a child process, the oscillator and pump runs included
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def count_edges(prefix, lock):
    counts = edges_per_period(lock["fb_edges"], lock["out_edges"])
    print(f"{prefix}out_edges_min = {counts.min()}")
    print(f"{prefix}out_edges_max = {counts.max()}")
    if counts.min() != 2 * RATIO or counts.max() != 2 * RATIO:
        raise ValueError(f"{prefix.rstrip('_') or 'one'} run: {counts.min()} to {counts.max()} out edges a fb period, "
                         f"expected {2 * RATIO}")


def compare(runs, code, kvco, workdir):
    """The sampled linear loop against each run's response to its phase step, runs given by prefix; the row's figure
    step_error_pct is the worst of them."""
    icp = pump_current(os.path.join(workdir, "pump"), code)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        filter = filter_values(handle.read(), float(os.environ["SIGNOFF_RES_SCALE"]),
                               float(os.environ["SIGNOFF_CAP_SCALE"]))
    figures = {}
    for prefix, lock in runs.items():
        model, times, model_errors = linear_response(lock, icp, kvco * 1e9, filter)
        figures[prefix], worst = step_error(times, lock["errors"], times, model_errors)
        write_lock(os.path.join(lock["workdir"], "lock.csv"), lock, model_errors)
        write_model(os.path.join(lock["workdir"], "model.json"), model)
        print(f"{prefix}step_error_cycle = {worst}")
        if prefix:
            print(f"{prefix}step_error_pct = {figures[prefix]:.2f}")
    print(f"model_icp_ua = {icp * 1e6:.3f}")
    print(f"model_crossover_mhz = {model.crossover_hz() / 1e6:.3f}")
    print(f"model_phase_margin_deg = {model.phase_margin_deg():.2f}")
    print(f"step_error_pct = {worst_figure(figures)[1]:.2f}")


def worst_figure(figures):
    """The name and value of the largest figure."""
    if not figures:
        raise ValueError("no figure to choose from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"figure {name!r} is not finite")
    name = max(figures, key=figures.get)
    return name, figures[name]


def write_model(path, model):
    """The linear loop's parameters beside a run's lock.csv, so the comparison can be made again by hand."""
    names = ("icp_a", "kvco_hz_per_v", "n", "r1", "c1", "c2", "r3", "c3", "fref_hz")
    with open(path, "w") as handle:
        json.dump({name: getattr(model, name) for name in names}, handle, indent=1)
        handle.write("\n")


def print_lock(prefix, lock, cycles):
    print(f"{prefix}first_error_ps = {lock['errors'][0] * 1e12:.3f}")
    print(f"{prefix}max_error_ps = {lock['phase_error'] * 1e12:.3f}")
    print(f"{prefix}drift_ps = {lock['drift'] * 1e12:.3f}")
    if lock["settle"] is not None:
        print(f"{prefix}settle_ns = {lock['settle'] * 1e9:.1f}")
    print(f"{prefix}open_loop_offset_pct = {lock['offset'] * 100:.3f}")
    print(f"{prefix}vctrl_v = {lock['vctrl'][-1]:.4f}")
    print(f"{prefix}fout_ghz = {lock['fout'] / 1e9:.5f}")
    print(f"{prefix}cycles = {cycles}")
    print(f"{prefix}closed_cpu_s = {lock['cpu']:.1f}")
    print(f"{prefix}run_cpu_s = {lock['warm_cpu'] + lock['open_cpu'] + lock['cpu']:.1f}")
    print(f"{prefix}devices = {lock['devices']}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
