import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import monitor_dither
import monitor_transfer
import ring
import waves

KIT_BUFFER = "BUFx2_ASAP7_75t_R"
TOP_CELL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "monitor.sp")
WIDTH = monitor_transfer.WIDTH
CODES = monitor_transfer.CODES
TOP_CODE = CODES - 1
SUPPLIES = ("vdd", "vss", "0")

PERIOD = 250e-12
EDGE = 10e-12
WORKERS = 2

# steps. The coarse line runs late by about 0.05 ps a unit at 1.25 ps and a quarter of that at 0.625 ps, the
# same in every unit, so its delays are extrapolated to zero step from both runs. The vernier's two lines share
# their error, so one step serves there.
LINE_STEPS = (1.25e-12, 0.625e-12)
VERNIER_STEP = 1.0e-12
# a sense flop whose edges meet inside its aperture drifts for hundreds of picoseconds before it resolves. That
# drift runs on at this step from the saved nodes. 5 ps changed the outcome of such a drift, 2 ps did not.
HANG_STEP = 2e-12
HANG_PIECE = 500e-12
# a flop still drifting this long after its edges counts as a 1 (every such drift went on towards 1, some for
# 2 ns at tt; the logic retimes a hit about 3 ns after its sample)
HANG_LIMIT = 1.5e-9
HANG_VOLTAGE = 0.3e-3
# a flop whose nodes all lie this close to a rail has decided, however its leakage still moves them (at ff and
# 100 degrees a decided output leaks by about 20 mV a nanosecond)
RAIL_SHARE = 0.1
QUIET_STEP = 5e-12
OPTIONS = "abstol=1e-10"
# with the default charge tolerance a step of 5 ps or more diverges in the kit buffers' parasitic nodes
QUIET_OPTIONS = "abstol=1e-10 chgtol=1e-16"
CONVERGED = 0.1e-12
RESOLUTION = 0.05e-12
AGREEMENT = 0.1e-12

# a net is at rest when it moved by less than REST_VOLTAGE over the last REST_GUARD of a run
REST_GUARD = 30e-12
REST_VOLTAGE = 1e-3
DECIDE_MARGIN = 90e-12
POWER_UP = 0.6e-9

# vernier cells behind the coarse line in the line runs, and in the chain that carries a cell with its neighbours
LINE_LOAD_CELLS = 3
CHAIN_CELLS = 5
CHAIN_TARGET = 3
FRONT_CELLS = 4


class Failure(RuntimeError):
    pass


# netlist

def read_netlist(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: no such netlist")
    with open(path) as handle:
        return parse_subckts(handle.read())


def parse_subckts(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise Failure(f"subckt {words[1]} opens inside {current['name']}")
            ports, params = [], []
            for word in words[2:]:
                if params or "=" in word or word.lower() == "params:":
                    if word.lower() != "params:":
                        params.append(word)
                else:
                    ports.append(word.lower())
            current = {"name": words[1].lower(), "ports": ports, "params": params, "body": []}
        elif keyword == ".ends":
            if current is None:
                raise Failure(".ends without .subckt")
            found[current["name"]] = current
            current = None
        elif current is not None:
            current["body"].append(line)
    if current is not None:
        raise Failure(f"subckt {current['name']} has no .ends")
    return found


def element(line):
    # (name, nets, master) of a device line; master is the model or subckt
    words = [word for word in line.split() if "=" not in word]
    name = words[0].lower()
    kind = name[0]
    if kind == "x":
        return name, [word.lower() for word in words[1:-1]], words[-1].lower()
    if kind in "nm":
        return name, [word.lower() for word in words[1:5]], words[5].lower()
    if kind in "crl":
        return name, [word.lower() for word in words[1:3]], None
    raise Failure(f"no reading for device line {line!r}")


def subckt(netlist, name):
    if name not in netlist:
        raise Failure(f"the netlist holds no subckt {name}")
    return netlist[name]


def channel_ports(netlist, name, seen=None):
    # ports that meet a transistor's drain or source inside the subckt; the others drive gates only
    seen = seen or {}
    if name in seen:
        return seen[name]
    cell = subckt(netlist, name)
    touched = set()
    for line in cell["body"]:
        device, nets, master = element(line)
        if device[0] in "nm":
            touched.update((nets[0], nets[2]))
        elif device[0] == "x":
            inner = subckt(netlist, master)
            for port, net in zip(inner["ports"], nets):
                if port in channel_ports(netlist, master, seen):
                    touched.add(net)
    seen[name] = {port for port in cell["ports"] if port in touched}
    return seen[name]


def drivers(netlist, devices, net):
    found = []
    for line in devices:
        name, nets, master = element(line)
        if name[0] in "nm" and net in (nets[0], nets[2]):
            found.append(line)
        elif name[0] == "x":
            ports = subckt(netlist, master)["ports"]
            if any(net == node and port in channel_ports(netlist, master) for port, node in zip(ports, nets)):
                found.append(line)
    return found


def output_stage(netlist, depth=3):
    # the coarse line's last stages in front of start_d and stop_d, as the netlist holds them. Nets where the
    # cone ends become ports, one set for each side; code complements come with their inverters.
    line = subckt(netlist, "coarse_line")
    ports = line["ports"]
    devices = [text for text in line["body"] if text[0].lower() in "nmx"]
    kept, sides = [], {}
    for side in ("start_d", "stop_d"):
        frontier = [side]
        for _ in range(depth):
            following = []
            for net in frontier:
                for text in drivers(netlist, devices, net):
                    if text in kept:
                        continue
                    kept.append(text)
                    following += [node for node in element(text)[1] if node != net and node not in SUPPLIES]
            frontier = sorted(set(following))
        sides[side] = frontier

    boundary = {}
    for side, frontier in sides.items():
        boundary[side] = []
        for net in frontier:
            if net in ports or drivers(netlist, kept, net):
                continue
            feeders = drivers(netlist, devices, net)
            inputs = {node for text in feeders for node in element(text)[1] if node != net and node not in SUPPLIES}
            if feeders and inputs <= set(ports):
                kept += feeders
            else:
                boundary[side].append(net)
        if not boundary[side]:
            raise Failure(f"the coarse line's output stage has no input in front of {side}")
    nets = {node for text in kept for node in element(text)[1]}
    caps = [text for text in line["body"] if text[0].lower() == "c" and set(element(text)[1]) <= nets | set(SUPPLIES)]
    inputs = boundary["start_d"] + boundary["stop_d"]
    stage_ports = [port for port in ports if port in nets] + inputs
    for needed in ("start_d", "stop_d", "vdd", "vss"):
        if needed not in stage_ports:
            raise Failure(f"the coarse line's output stage lacks {needed}")
    text = [f".subckt coarse_stage {' '.join(stage_ports)}"] + kept + caps + [".ends coarse_stage"]
    return "\n".join(text) + "\n", stage_ports, boundary


def part(netlist, name, new_name, keep):
    # a subckt with only the instances that keep() accepts, and the ports and caps that they still touch
    cell = subckt(netlist, name)
    body = []
    for text in cell["body"]:
        device, _, _ = element(text)
        if device[0] == "x" and not keep(device):
            continue
        if device[0] != "c":
            body.append(text)
    nets = {node for text in body for node in element(text)[1]}
    body += [text for text in cell["body"] if text[0].lower() == "c" and set(element(text)[1]) <= nets | set(SUPPLIES)]
    ports = [port for port in cell["ports"] if port in nets]
    params = (" params: " + " ".join(cell["params"])) if cell["params"] else ""
    return "\n".join([f".subckt {new_name} {' '.join(ports)}{params}"] + body + [f".ends {new_name}"]) + "\n", ports


def vernier_part(netlist, cells):
    pattern = re.compile(r"xcell(\d+)$")

    def keep(device):
        found = pattern.match(device)
        if not found:
            raise Failure(f"vernier instance {device} is not a cell")
        return int(found.group(1)) < cells
    return part(netlist, "vernier", f"vernier_{cells}", keep)


def retime_part(netlist, flops):
    pattern = re.compile(r"xflop(\d+)$")

    def keep(device):
        found = pattern.match(device)
        if not found:
            raise Failure(f"retime instance {device} is not a flop")
        return int(found.group(1)) < flops
    return part(netlist, "retime", f"retime_{flops}", keep)


def monitor_wires(path=TOP_CELL):
    # the wire loads that the monitor puts on its own nets, with their values as written there
    cell = subckt(read_netlist(path), "monitor")
    return [text for text in cell["body"] if text[0].lower() == "c"]


def sense_nets(netlist, hit="q"):
    # the nets that decide a sense flop's hit: the hit and the gates that drive it, two levels deep. Nodes inside
    # transistor stacks drift by leakage for nanoseconds at 100 C without moving the hit, so they are left out.
    cell = subckt(netlist, "vernier_sense")
    if hit not in cell["ports"]:
        raise Failure(f"the sense flop has no port {hit}")
    devices = [element(text) for text in cell["body"] if text[0].lower() in "nm"]
    found = {hit}
    for _ in range(2):
        found |= {nets[1] for _, nets, _ in devices if {nets[0], nets[2]} & found}
    return sorted(found - set(cell["ports"]) - set(SUPPLIES))


# runs

# every run of every thread takes one of these, so no more than WORKERS ngspice processes run at once
SLOTS = threading.BoundedSemaphore(WORKERS)


def environment(wire_scale=1.0):
    return ring.environment(wire_scale, Failure)


def control(stop, step, vectors, data, start="", state=None, options=OPTIONS, until=None, after=0.0):
    # until: (net, level) that ends the run once the net has passed the level (a negative level: from above),
    # after: time that the run goes on after that
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option method=trap {options}",
    ]
    if until:
        net, level = until
        lines.append(f"stop when v({net}) {'>' if level > 0 else '<'} {abs(level):.6g}")
    lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e} {start}".rstrip())
    if until and after > 0:
        lines += [f"let later = time[length(time)-1] + {after:.4e}", "delete all", "stop when time > $&later",
                  "resume"]
    lines.append(f"wrdata {data} " + " ".join(f"v({vector})" for vector in vectors))
    if state:
        lines.append(f"wrnodev {state}")
    return lines + ["rusage everything", ".endc", ".end"]


def simulate(folder, name, lines, stop, vdd, until=None, after=0.0):
    deck = os.path.join(folder, f"{name}.sp")
    for suffix in (".log", ".txt", ".ic"):
        if os.path.exists(os.path.join(folder, name + suffix)):
            os.remove(os.path.join(folder, name + suffix))
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with SLOTS:
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    result = finish(folder, name, code, text, stop, until, after)
    result["vdd"] = vdd
    return result


def quiet(folder, name, lines, stop, vdd, vectors, start="", state=None):
    # a run without edges at the quiet step; at ff a power-up at that step stalled in a kit buffer's parasitic
    # nodes, so a stalled run is repeated at the step of the edges with the default charge tolerance
    try:
        return simulate(folder, name, lines + control(stop, QUIET_STEP, vectors, f"{name}.txt", start, state,
                                                      QUIET_OPTIONS), stop, vdd)
    except Failure as error:
        if "too small" not in str(error):
            raise
    return simulate(folder, name, lines + control(stop, 2 * LINE_STEPS[0], vectors, f"{name}.txt", start, state),
                    stop, vdd)


def finish(folder, name, code, text, stop, until=None, after=0.0):
    # ngspice can abort a transient and still exit with 0
    trouble = re.search(r"(?im)^.*(timestep too small|simulation\(s\) aborted|^error\b.*|no simulations run|"
                        r"no such vector).*$", text)
    if code != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit code {code}"
        raise Failure(f"{name}: {reason}, see {name}.log")
    try:
        result = waves.read_wrdata(os.path.join(folder, f"{name}.txt"))
    except ValueError as error:
        raise Failure(f"{name}: {error}") from None
    end = result["time"][-1]
    if until:
        met = len(re.findall(r"condition met", text))
        if met < (2 if after > 0 else 1):
            raise Failure(f"{name}: {until[0]} did not pass {abs(until[1]):.3g} V within {stop:.4e} s")
    elif end < stop * (1 - 1e-6):
        raise Failure(f"{name}: transient ended at {end:.4e} s, not {stop:.4e} s")
    return result


# node voltages

def read_state(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: no node voltages were written")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.ic v\((\S+)\) = (\S+)", line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise Failure(f"{path}: no node voltages")
    return found


def write_state(voltages, path, note):
    with open(path, "w") as handle:
        handle.write(f"* {note}\n")
        handle.writelines(f".ic v({node}) = {value:.9g}\n" for node, value in voltages.items())
    return path


# sources

def pwl(points, begin=0.0):
    # (time, level) corners on the timeline of a run that starts at begin
    times, values = zip(*points)
    later = [(moment - begin, level) for moment, level in points if moment > begin]
    corners = [(0.0, float(np.interp(begin, times, values)))] + later
    return "PWL(" + " ".join(f"{moment:.6e} {level:.6g}" for moment, level in corners) + ")"


def levels(changes, initial, vdd):
    # (time, 0 or 1) changes, each taking one edge time
    points = [(0.0, initial * vdd)]
    level = initial
    for moment, new in sorted(changes):
        if new == level:
            continue
        if moment <= points[-1][0]:
            raise Failure(f"level change at {moment:.4e} s is out of order")
        points += [(moment, level * vdd), (moment + EDGE, new * vdd)]
        level = new
    return points


def clock(first, count, vdd, period=PERIOD):
    changes = []
    for index in range(count):
        rise = first + index * period
        changes += [(rise, 1), (rise + period / 2, 0)]
    return levels(changes, 0, vdd)


def driven(net, points, begin=0.0):
    # every input arrives through a kit buffer, as from a standard-cell driver
    return [f"V{net} {net}_src 0 {pwl(points, begin)}", f"Xdrive_{net} vss vdd {net}_src {net} {KIT_BUFFER}"]


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= TOP_CODE:
        raise Failure(f"coarse code {code!r} is out of range")
    return {f"c{bit}": (code >> bit) & 1 for bit in range(6)}


# waveforms

def edge(result, net, begin, end, kind="rise"):
    vdd = result["vdd"]
    found = waves.crossings(result["time"], result[f"v({net})"], vdd / 2, kind)
    inside = found[(found > begin) & (found < end)]
    if len(inside) != 1:
        raise Failure(f"{net} has {len(inside)} {kind} edges between {begin:.4e} s and {end:.4e} s, not one")
    return float(inside[0])


def level(result, net, moment=None):
    vdd = result["vdd"]
    time = result["time"]
    moment = time[-1] if moment is None else moment
    value = float(np.interp(moment, time, result[f"v({net})"]))
    if 0.3 * vdd < value < 0.7 * vdd:
        raise Failure(f"{net} is at {value:.3f} V at {moment:.4e} s, neither low nor high")
    return int(value > vdd / 2)


def moving(result, nets, guard=REST_GUARD, tolerance=REST_VOLTAGE):
    # nets that crossed half the supply or moved by more than the tolerance within the guard time
    time, end = result["time"], result["time"][-1]
    if end - time[0] < guard:
        raise Failure("run is shorter than its rest guard")
    found = []
    for net in nets:
        value = result[f"v({net})"]
        crossed = np.concatenate([waves.crossings(time, value, result["vdd"] / 2, kind) for kind in ("rise", "fall")])
        drift = abs(value[-1] - np.interp(end - guard, time, value))
        if (len(crossed) and crossed.max() > end - guard) or drift > tolerance:
            found.append(net)
    return found


def undecided(result, nets, tolerance=HANG_VOLTAGE):
    # the moving nets of a flop, unless every net ends within RAIL_SHARE of a rail without a late crossing
    found = moving(result, nets, tolerance=tolerance)
    if not found:
        return found
    vdd = result["vdd"]
    near = all(min(result[f"v({net})"][-1], vdd - result[f"v({net})"][-1]) < RAIL_SHARE * vdd for net in nets)
    return [] if near and not moving(result, nets, tolerance=vdd) else found


def extrapolate(coarse, fine):
    # zero-step value from runs at a step and at half of it, for an error that goes with the square of the step
    return fine + (fine - coarse) / 3


# decks

def head(title, env, supply="{vdd}"):
    return [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".param wire={env['WIRE']}",
        ".option klu",
        f"Vdd vdd 0 {supply}",
        "Vss vss 0 0",
    ]


def ramp():
    return "PWL(0 0 50p {vdd})"


def wires(nets):
    # the monitor's own wire loads on the nets that a deck holds
    lines = []
    for text in monitor_wires():
        name, pair, _ = element(text)
        if set(pair) - set(SUPPLIES) <= set(nets):
            lines.append(text)
    return lines


def tap_nodes(netlist, instance="xcoarse"):
    # the line node in front of each tap inverter, so that the tree's load on the inverter stays in the tree delay
    line = subckt(netlist, "coarse_line")
    nodes = []
    for code in range(CODES):
        net = f"n{code}"
        found = None
        for text in line["body"]:
            name, nets, master = element(text)
            if name[0] != "x" or net not in nets:
                continue
            inner = subckt(netlist, master)
            port = inner["ports"][nets.index(net)]
            for device in inner["body"]:
                device_name, device_nets, _ = element(device)
                if device_name[0] in "nm" and port in (device_nets[0], device_nets[2]):
                    gate = device_nets[1]
                    if gate in inner["ports"]:
                        found = f"{instance}.{nets[inner['ports'].index(gate)]}"
                    else:
                        found = f"{instance}.{name}.{gate}"
                    break
            if found:
                break
        if not found:
            raise Failure(f"no tap inverter drives {net} in the coarse line")
        nodes.append(found)
    return nodes


def cell_inputs(netlist, instance="xvernier"):
    # (start, stop) at each vernier cell's inputs, as nodes of a deck with the vernier as instance
    cell = subckt(netlist, "vernier")
    found = []
    for text in cell["body"]:
        name, nets, _ = element(text)
        match = re.match(r"xcell(\d+)$", name)
        if match:
            names = [net if net in cell["ports"] else f"{instance}.{net}" for net in nets[:2]]
            found.append((int(match.group(1)), tuple(names)))
    found.sort()
    if [index for index, _ in found] != list(range(WIDTH)):
        raise Failure(f"the vernier does not hold cells 0 to {WIDTH - 1}")
    return [names for _, names in found]


def gate_line(path=TOP_CELL):
    # the gate instance as the monitor wires it
    cell = subckt(read_netlist(path), "monitor")
    for text in cell["body"]:
        name, nets, master = element(text)
        if master == "mon_gate":
            return text, nets
    raise Failure("the monitor holds no mon_gate")


def dither_line(path=TOP_CELL):
    # the dither cell as the monitor wires it, at setting 0 as outside the calibration
    cell = subckt(read_netlist(path), "monitor")
    for text in cell["body"]:
        name, nets, master = element(text)
        if master == "mon_dither":
            words = text.split()
            return " ".join(["vss" if word in ("d2", "d1", "d0") else word for word in words])
    raise Failure("the monitor holds no mon_dither")


GATE_INPUTS = ("clk", "ext", "sel_ext", "arm", "clear")
GATE_OUTPUTS = ("start", "stop")


def line_deck(env, netlist, title, sources, begin=0.0, supply="{vdd}", state=None):
    # the gate, the coarse line and the vernier cells behind it, with the monitor's wire loads
    text, nets = gate_line()
    unknown = set(nets) - set(GATE_INPUTS) - set(GATE_OUTPUTS) - set(SUPPLIES)
    if unknown:
        raise Failure(f"the gate has nets the line runs do not drive: {' '.join(sorted(unknown))}")
    load, _ = vernier_part(netlist, LINE_LOAD_CELLS)
    hits = [f"h{cell}" for cell in range(LINE_LOAD_CELLS)]
    lines = head(title, env, supply) + [load.rstrip()]
    for net in list(GATE_INPUTS) + [f"c{bit}" for bit in range(6)]:
        lines += driven(net, sources[net], begin)
    lines += [
        text,
        dither_line(),
        "Xcoarse start stop c5 c4 c3 c2 c1 c0 start_d stop_d vdd vss coarse_line",
        f"Xvernier start_d stop_d {' '.join(hits)} vdd vss vernier_{LINE_LOAD_CELLS} wire={{wire}}",
    ]
    lines += wires(["start", "stop", "start_d", "stop_d"] + hits)
    if state:
        lines.append(f".include {state}")
    return lines


def stage_deck(env, netlist, title, sources, cells, flops, begin=0.0, supply="{vdd}", state=None, kit=False):
    # the vernier's first cells behind the coarse line's output stage (or behind kit buffers), with the monitor's
    # wire loads and retime flops on the hits
    vernier, _ = vernier_part(netlist, cells)
    hits = [f"h{cell}" for cell in range(cells)]
    lines = head(title, env, supply) + [vernier.rstrip()]
    if kit:
        lines += driven("start_d", sources["start_d"], begin) + driven("stop_d", sources["stop_d"], begin)
    else:
        stage, ports, _ = output_stage(netlist)
        lines.append(stage.rstrip())
        for net in ports:
            if net not in SUPPLIES and net not in ("start_d", "stop_d"):
                lines += driven(net, sources[net], begin)
        lines.append(f"Xcoarse {' '.join(ports)} coarse_stage")
    lines.append(f"Xvernier start_d stop_d {' '.join(hits)} vdd vss vernier_{cells} wire={{wire}}")
    if flops:
        retime, _ = retime_part(netlist, flops)
        outputs = [f"q{cell}" for cell in range(flops)]
        lines += [retime.rstrip()] + driven("retime_clk", sources["retime_clk"], begin)
        lines.append(f"Xretime {' '.join(hits[:flops])} retime_clk {' '.join(outputs)} vdd vss retime_{flops}")
        # input stage of a logic flop on every output
        for cell in range(flops):
            lines += [f"Nload_n{cell} load{cell} q{cell} vss vss nmos_rvt nfin=2 l=21n",
                      f"Nload_p{cell} load{cell} q{cell} vdd vdd pmos_rvt nfin=2 l=21n",
                      f"Cw_q{cell} q{cell} vss {{0.15f*cap_scale}}",
                      f"Cw_load{cell} load{cell} vss {{0.15f*cap_scale}}"]
    lines += wires(["start_d", "stop_d"] + hits + [f"q{cell}" for cell in range(flops)])
    if state:
        lines.append(f".include {state}")
    return lines


# gate and coarse line

# timeline of the line runs: a power-up with clear and arm high, then for each code a prelude that sets the code
# and takes one clock cycle, then the measured cycle. The prelude ends in the clock's low phase. With the gate as
# drawn its start flop's slave node takes about 50 ps after the gated clock falls to recover, so clear is
# released 30 ps ahead of the next rising edge, once that node has recovered.
PRELUDE_EDGE = 20e-12
PRELUDE = 230e-12
CODE_CHANGE = 5e-12
CLEAR_RELEASE = 10e-12
START_EDGE = PRELUDE_EDGE + PERIOD - PRELUDE
LINE_LIMIT = 3e-9
LINE_MARGIN = 15e-12


def line_sources(vdd, code, kind, previous=0):
    bits, before = code_bits(code), code_bits(previous)
    sources = {"clk": levels([], 0, vdd), "sel_ext": levels([], 1, vdd), "arm": levels([], 1, vdd)}
    if kind == "power":
        sources |= {"ext": levels([], 0, vdd), "clear": levels([], 1, vdd)}
        sources |= {net: levels([], bit, vdd) for net, bit in bits.items()}
    elif kind == "prelude":
        sources |= {"ext": clock(PRELUDE_EDGE, 1, vdd), "clear": levels([], 1, vdd)}
        sources |= {net: levels([(CODE_CHANGE, bit)], before[net], vdd) for net, bit in bits.items()}
    elif kind == "measure":
        sources |= {"ext": clock(START_EDGE, int(LINE_LIMIT / PERIOD) + 1, vdd),
                    "clear": levels([(CLEAR_RELEASE, 0)], 1, vdd)}
        sources |= {net: levels([], bit, vdd) for net, bit in bits.items()}
    else:
        raise Failure(f"no line run of kind {kind}")
    return sources


def line_power(env, netlist, folder, code=0):
    vdd = float(env["SIGNOFF_VDD"])
    name = "line_power"
    lines = line_deck(env, netlist, "monitor measurement: line power-up", line_sources(vdd, code, "power"),
                      supply=ramp())
    result = quiet(folder, name, lines, POWER_UP, vdd, ["start", "stop", "start_d", "stop_d"], "uic", f"{name}.ic")
    for net in ("start", "stop", "start_d", "stop_d"):
        if level(result, net) != 0:
            raise Failure(f"{name}: {net} does not rest low after the power-up")
    if moving(result, ["start_d", "stop_d"]):
        raise Failure(f"{name}: the line is not at rest after the power-up")
    return f"{name}.ic"


def line_prelude(env, netlist, folder, code, state, previous=0):
    vdd = float(env["SIGNOFF_VDD"])
    name = f"line_prelude_{code:02d}"
    lines = line_deck(env, netlist, f"monitor measurement: prelude at code {code}",
                      line_sources(vdd, code, "prelude", previous), state=state)
    simulate(folder, name, lines + control(PRELUDE, 2 * LINE_STEPS[0], ["start", "stop"], f"{name}.txt",
                                           state=f"{name}.ic"), PRELUDE, vdd)
    return f"{name}.ic"


def line_run(env, netlist, folder, code, step, state, later):
    # the measured cycle from the prelude's end, until the later of start_d and stop_d has risen
    vdd = float(env["SIGNOFF_VDD"])
    name = f"line_{code:02d}_{step * 1e15:.0f}fs"
    lines = line_deck(env, netlist, f"monitor measurement: code {code} at a {step * 1e12:g} ps step",
                      line_sources(vdd, code, "measure"), state=state)
    vectors = ["ext", "start", "stop", "start_d", "stop_d"] + tap_nodes(netlist)
    result = simulate(folder, name, lines + control(LINE_LIMIT, step, vectors, f"{name}.txt",
                                                    until=(later, 0.9 * vdd), after=LINE_MARGIN),
                      LINE_LIMIT, vdd, until=(later, 0.9 * vdd), after=LINE_MARGIN)
    return line_reading(result, code, tap_nodes(netlist))


def line_reading(result, code, taps):
    # times against the start edge, each figure only if its edge lies in the run
    end = result["time"][-1]
    start = edge(result, "start", 0.0, end)
    reading = {"code": code}
    ext = waves.crossings(result["time"], result["v(ext)"], result["vdd"] / 2, "rise")
    before = ext[ext < start]
    if not len(before):
        raise Failure(f"no clock edge ahead of start at code {code}")
    following = ext[ext > before[-1]]
    crossed = waves.crossings(result["time"], result["v(stop)"], result["vdd"] / 2, "rise")
    if len(crossed):
        stop = edge(result, "stop", start, end)
        if not len(following) or stop < following[0] or (len(following) > 1 and stop > following[1]):
            raise Failure(f"stop is not set by the clock edge after the one that set start at code {code}")
        reading["period"] = float(following[0] - before[-1])
        reading["skew"] = stop - start - reading["period"]
        if waves.crossings(result["time"], result["v(stop_d)"], result["vdd"] / 2, "rise").size:
            reading["stop_path"] = edge(result, "stop_d", stop, end) - stop
    start_d = edge(result, "start_d", start, end)
    reading["start_path"] = start_d - start
    for index, node in enumerate(taps):
        if waves.crossings(result["time"], result[f"v({node})"], result["vdd"] / 2, "rise").size:
            reading[f"tap{index}"] = edge(result, node, start, end) - start
    reading["tree"] = start_d - start - reading[f"tap{code}"]
    return reading


def combine(coarse, fine):
    return {key: (extrapolate(coarse[key], fine[key]) if key != "code" else fine[key])
            for key in fine if key in coarse}


def run_pair(env, netlist, folder, code, state, later, steps=LINE_STEPS):
    with ThreadPoolExecutor(max_workers=len(steps)) as pool:
        jobs = [pool.submit(line_run, env, netlist, folder, code, step, state, later) for step in steps]
        return [job.result() for job in jobs]


def half(code):
    # the top code bit picks which half of the tap inverters drive a conducting first-level multiplexer, and that
    # load reaches the line through the inverters, so every tap is read with that bit as the code sets it
    return code >> 5


FAMILY = {0: TOP_CODE // 2, 1: TOP_CODE}
NEAR = (-1, 0, 1)


def measure_line(env, netlist, folder, first_threshold):
    # every tap from one edge at code 31 and one at code 63 (each half of the line with its top code bit), both
    # extrapolated to zero step, and the codes around the freeze measured directly at the coarse step and moved
    # to zero step by the extrapolation of their taps and tree. Code 31 runs at a quarter step as well for the
    # halving check. The climb freezes at the first code whose interval falls below cell 0's threshold after a 1,
    # which first_threshold() gives once the vernier has it.
    coarse, fine = LINE_STEPS
    power = line_power(env, netlist, folder)

    def direct(code, later, steps):
        return run_pair(env, netlist, folder, code, line_prelude(env, netlist, folder, code, power), later, steps)

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {FAMILY[1]: pool.submit(direct, FAMILY[1], "start_d", (coarse, fine)),
                FAMILY[0]: pool.submit(direct, FAMILY[0], "start_d", (coarse, fine, fine / 2))}
        runs = {code: job.result() for code, job in jobs.items()}
    top = runs[FAMILY[1]]
    for reading in top:
        for key in ("skew", "stop_path"):
            if key not in reading:
                raise Failure(f"the run at code {FAMILY[1]} holds no {key}")
    taps = {bit: combine(*runs[code][:2]) for bit, code in FAMILY.items()}
    stop_path = taps[1]["stop_path"]
    shift = {bit: {key: taps[bit][key] - runs[code][0][key] for key in taps[bit] if key != "code"}
             for bit, code in FAMILY.items()}
    tree = float(np.mean([taps[bit]["tree"] for bit in FAMILY]))

    def tap_based(code):
        return taps[half(code)][f"tap{code}"] + tree - stop_path

    # the freeze code by the tap-based delays
    limit = PERIOD + taps[1]["skew"] - first_threshold()
    above = [code for code in range(1, CODES) if tap_based(code) > limit]
    if not above or above[0] < 2:
        raise Failure(f"no code of the line reaches {limit * 1e12:.1f} ps")
    freeze = above[0]
    near = [freeze + offset for offset in NEAR if 0 < freeze + offset < TOP_CODE]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {code: pool.submit(direct, code, "start_d" if tap_based(code) > PERIOD + taps[1]["skew"] else "stop_d",
                                  (coarse,))
                for code in near if code not in runs}
        runs |= {code: job.result() for code, job in jobs.items()}

    # direct delays at zero step: the coarse run less its taps' and tree's extrapolation
    tree_shift = float(np.mean([shift[bit]["tree"] for bit in FAMILY]))
    measured = {}
    for code, readings in runs.items():
        reading = readings[0]
        start_path = reading["start_path"] + shift[half(code)][f"tap{code}"] + tree_shift
        if len(readings) > 1:
            start_path = combine(*readings[:2])["start_path"]
        measured[code] = start_path - stop_path
    delays = [measured.get(code, tap_based(code)) for code in range(CODES)]
    checks = {code: tap_based(code) - value for code, value in measured.items()}
    trees = {code: readings[0]["tree"] for code, readings in runs.items()}

    # halving: code 31 extrapolated from the two finer steps against the two coarser
    first, second = combine(*runs[FAMILY[0]][:2]), combine(*runs[FAMILY[0]][1:])
    changes = {key: abs(second[key] - first[key]) for key in first if key != "code"}
    return {
        "delays": delays,
        "skew": taps[1]["skew"],
        "period": taps[1]["period"],
        "stop_path": stop_path,
        "trees": trees,
        "measured": measured,
        "checks": checks,
        "freeze": freeze,
        "changes": changes,
        "runs": runs,
    }


# vernier

# Two kinds of deck carry the vernier cells: the coarse line's output stage with the first cells ("stage"), and kit
# buffers with a short chain ("chain", its cell 3 measured with three cells ahead of it and one behind). The last
# cell has no cell behind it, which moved its offset by less than 0.001 ps at tt, so it takes the chain's. A pair
# of edges at the deck's inputs is given as the stop edge's delay against the start edge at the sources.
PAIR_EDGE = 15e-12
CONDITION_LEAD = {"stage": 20e-12, "chain": 0.0}
# half a reference cycle, and the time given to the edges of a conditioning pair
CONDITION_HALF = 2e-9
CONDITION_EDGES = 0.6e-9


class Deck:
    def __init__(self, env, netlist, kind, cells):
        self.env, self.netlist, self.kind, self.cells = env, netlist, kind, cells
        self.vdd = float(env["SIGNOFF_VDD"])
        self.inputs = cell_inputs(netlist)[:cells]
        self.sense = sense_nets(netlist)
        if kind == "stage":
            _, _, boundary = output_stage(netlist)
            self.sides = {"start": boundary["start_d"], "stop": boundary["stop_d"]}
            self.rest = {"start": 1, "stop": 1}
        elif kind == "chain":
            self.sides = {"start": ["start_d"], "stop": ["stop_d"]}
            self.rest = {"start": 0, "stop": 0}
        else:
            raise Failure(f"no vernier deck of kind {kind}")

    def sources(self, start=None, stop=None):
        # each side rests, then takes an edge at its time
        found = {"retime_clk": levels([], 0, self.vdd)}
        for side, moment in (("start", start), ("stop", stop)):
            rest = self.rest[side]
            changes = [] if moment is None else [(moment, 1 - rest)]
            for net in self.sides[side]:
                found[net] = levels(changes, rest, self.vdd)
        found |= {f"c{bit}": levels([], 0, self.vdd) for bit in range(6)}
        return found

    def final(self):
        # every source at its level after the pair
        found = self.sources()
        for side, nets in self.sides.items():
            found |= {net: levels([], 1 - self.rest[side], self.vdd) for net in nets}
        return found

    def lines(self, title, sources, state=None, supply="{vdd}", cells=None, flops=None):
        cells = cells or self.cells
        flops = cells if flops is None else flops
        return stage_deck(self.env, self.netlist, title, sources, cells, flops, supply=supply, state=state,
                          kit=self.kind != "stage")

    def nodes(self, cell):
        start, stop = self.inputs[cell]
        return [start, stop, f"h{cell}"] + [f"xvernier.xcell{cell}.xsense.{net}" for net in self.sense]


def vernier_power(deck, folder, name):
    lines = deck.lines(f"monitor measurement: {name} power-up", deck.sources(), supply=ramp())
    vectors = ["start_d", "stop_d"] + [f"h{cell}" for cell in range(deck.cells)]
    result = quiet(folder, name, lines, POWER_UP, deck.vdd, vectors, "uic", f"{name}.ic")
    low = [net for net in ("start_d", "stop_d") if level(result, net) != 0]
    if low:
        raise Failure(f"{name}: {' and '.join(low)} do not rest low after the power-up")
    return f"{name}.ic"


def vernier_rest(deck, folder, name, state):
    # the decisions every later run copies, left as the monitor leaves them for its next sample: one pair that
    # sets the first cells to 1 and the last to 0, its edges held for half a reference cycle until clear, then
    # low for the other half. The edges run at the line step and the quiet stretches at the quiet step. A cell
    # that meets its threshold with that pair may not rest in time, so a second pair comes half a step later.
    hits = [f"h{cell}" for cell in range(deck.cells)]
    nets = hits + ["start_d", "stop_d"]
    for shift in (0.0, 1.4e-12):
        lead = CONDITION_LEAD[deck.kind] + shift
        high = {side: (PAIR_EDGE + (lead if side == "stop" else 0.0)) for side in deck.sides}
        pieces = [
            ("rise", deck.sources(high["start"], high["stop"]), CONDITION_EDGES, False),
            ("high", deck.final(), CONDITION_HALF - CONDITION_EDGES, True),
            ("fall", falling(deck), CONDITION_EDGES, False),
            ("low", deck.sources(), CONDITION_HALF - CONDITION_EDGES, True),
        ]
        current = state
        for label, sources, length, still in pieces:
            piece = f"{name}_{label}"
            lines = deck.lines(f"monitor measurement: {piece}", sources, state=current)
            if still:
                result = quiet(folder, piece, lines, length, deck.vdd, nets, state=f"{piece}.ic")
            else:
                result = simulate(folder, piece, lines + control(length, 2 * LINE_STEPS[0], nets, f"{piece}.txt",
                                                                 state=f"{piece}.ic"), length, deck.vdd)
            current = f"{piece}.ic"
        if not moving(result, nets):
            break
    else:
        raise Failure(f"{name}: the vernier is not at rest before the next sample")
    bits = [level(result, hit) for hit in hits]
    if 0 not in bits or 1 not in bits:
        raise Failure(f"{name}: the pair left the hits at {''.join(map(str, bits))}, not both values")
    return read_state(os.path.join(folder, current)), bits


def falling(deck):
    # both sides back to rest together, as clear takes start and stop down
    found = deck.sources()
    for side, nets in deck.sides.items():
        rest = deck.rest[side]
        found |= {net: levels([(PAIR_EDGE, rest)], 1 - rest, deck.vdd) for net in nets}
    return found


def with_pattern(rest, bits, pattern):
    # every cell's latch, hit and retime flop copied from the nearest cell that holds the wanted decision
    voltages = dict(rest)
    for cell, wanted in enumerate(pattern):
        if wanted == bits[cell]:
            continue
        donor = min((other for other in range(len(bits)) if bits[other] == wanted), key=lambda other: abs(other - cell))
        for target, source in ((f"xvernier.xcell{cell}.xsense.", f"xvernier.xcell{donor}.xsense."),
                               (f"xretime.xflop{cell}.", f"xretime.xflop{donor}.")):
            for node in rest:
                if node.startswith(source):
                    voltages[target + node[len(source):]] = rest[node]
        for net in ("h", "q", "load"):
            if f"{net}{donor}" in rest:
                voltages[f"{net}{cell}"] = rest[f"{net}{donor}"]
    return voltages


def pair_run(deck, folder, name, separation, cell, pattern, rest, step, decide=True, upto=None):
    # one pair from the rest state with the given decisions; ends DECIDE_MARGIN after the later edge reaches the
    # cell, then runs on while the cell's flop still moves. Returns the edges at every cell's inputs up to cell
    # (or upto) and the decision.
    state = write_state(with_pattern(*rest, pattern), os.path.join(folder, f"{name}_start.ic"), f"rest with {pattern}")
    sources = deck.sources(PAIR_EDGE + max(0.0, -separation), PAIR_EDGE + max(0.0, separation))
    cells = deck.cells if deck.kind != "stage" else min(deck.cells, (upto if upto is not None else cell) + 2)
    last = upto if upto is not None else cell
    # the retime flops load only the hits, so runs that read no decision go without them
    lines = deck.lines(f"monitor measurement: {name}", sources, state=os.path.basename(state), cells=cells,
                       flops=None if decide else 0)
    vectors = sorted({node for index in range(last + 1) for node in deck.inputs[index][:2]} | set(deck.nodes(cell)))
    # near a threshold the start edge reaches a cell after the stop edge
    later = deck.inputs[last][0]
    margin = DECIDE_MARGIN if decide else LINE_MARGIN
    limit = PAIR_EDGE + abs(separation) + 2e-9
    result = simulate(folder, name, lines + control(limit, step, vectors, f"{name}.txt", state=f"{name}.ic",
                                                    until=(later, 0.9 * deck.vdd), after=margin),
                      limit, deck.vdd, until=(later, 0.9 * deck.vdd), after=margin)
    reading = {"edges": []}
    end = result["time"][-1]
    for index in range(last + 1):
        start, stop = deck.inputs[index]
        reading["edges"].append((edge(result, start, 0.0, end), edge(result, stop, 0.0, end)))
    if decide:
        reading["bit"], reading["hang"] = decision(deck, folder, name, result, cell, step)
    return reading


def sense_wiring(netlist, deck, cell):
    # the cell's sense flop as the vernier wires it: its ports and the deck nodes they sit on
    outer = subckt(netlist, "vernier_cell")
    for text in outer["body"]:
        name, nets, master = element(text)
        if master == "vernier_sense":
            break
    else:
        raise Failure("the vernier cell holds no sense flop")
    start, stop = deck.inputs[cell]
    places = {"start_in": start, "stop_in": stop, "hit": f"h{cell}"}
    ports = subckt(netlist, "vernier_sense")["ports"]
    return name, {port: places.get(net, f"xvernier.xcell{cell}.{net}") for port, net in zip(ports, nets)}


def resolve(deck, folder, name, cell, state, step):
    # a flop that still drifts when its edges have passed runs on alone: its inputs tied to the rails that the
    # pair left them at, its hit loaded by its wire and retime flop, from the saved nodes. Kit buffers would hold
    # no better than the rails here, and their operating point does not always converge under held nodes.
    voltages = read_state(os.path.join(folder, state))
    instance, wiring = sense_wiring(deck.netlist, deck, cell)
    ports = subckt(deck.netlist, "vernier_sense")["ports"]
    hit = next(port for port in ports if wiring[port] == f"h{cell}")
    retime, _ = retime_part(deck.netlist, 1)
    lines = head(f"monitor measurement: {name}", deck.env) + [retime.rstrip()]
    nets = []
    for port in ports:
        if port in SUPPLIES:
            nets.append(port)
        elif port == hit:
            nets.append("h0")
        else:
            value = voltages.get(wiring[port].lower())
            if value is None or 0.1 * deck.vdd < value < 0.9 * deck.vdd:
                raise Failure(f"{name}: input {port} of the sense flop is not at a rail when its edges have passed")
            nets.append("vdd" if value > deck.vdd / 2 else "vss")
    lines.append(f"Xsense {' '.join(nets)} vernier_sense")
    lines.append("Xretime h0 vss q0 vdd vss retime_1")
    lines += ["Nload_n0 load0 q0 vss vss nmos_rvt nfin=2 l=21n", "Nload_p0 load0 q0 vdd vdd pmos_rvt nfin=2 l=21n",
              "Cw_q0 q0 vss {0.15f*cap_scale}", "Cw_load0 load0 vss {0.15f*cap_scale}"]
    lines += [text.replace(f"h{cell}", "h0") for text in wires([f"h{cell}"])]

    # the flop's own nodes, its hit, its retime flop and the retime flop's clock phases
    moved = {}
    prefix = f"xvernier.xcell{cell}.{instance}."
    for node, value in voltages.items():
        if node.startswith(prefix):
            moved[f"xsense.{node[len(prefix):]}"] = value
        elif node.startswith(f"xretime.xflop{cell}."):
            moved[f"xretime.xflop0.{node[len(f'xretime.xflop{cell}.'):]}"] = value
        elif node.startswith("xretime.") and ".xflop" not in node:
            moved[node] = value
    for net, source in (("h0", f"h{cell}"), ("q0", f"q{cell}"), ("load0", f"load{cell}")):
        if source in voltages:
            moved[net] = voltages[source]
    state = os.path.basename(write_state(moved, os.path.join(folder, f"{name}_alone.ic"), f"sense flop of cell {cell}"))
    nodes = ["h0"] + [f"xsense.{net}" for net in deck.sense]
    hang = 0.0
    while True:
        piece = f"{name}_alone{int(round(hang / HANG_PIECE)) + 1}"
        result = simulate(folder, piece, lines + [f".include {state}"]
                          + control(HANG_PIECE, HANG_STEP * step / VERNIER_STEP, nodes, f"{piece}.txt",
                                    state=f"{piece}.ic"), HANG_PIECE, deck.vdd)
        hang += HANG_PIECE
        if not undecided(result, nodes):
            return level(result, "h0"), hang
        if hang >= HANG_LIMIT:
            return None, hang
        state = f"{piece}.ic"


def decision(deck, folder, name, result, cell, step):
    # the hit once the cell's flop is at rest, after running on alone while it still drifts
    nodes = deck.nodes(cell)[2:]
    if not undecided(result, nodes):
        return level(result, f"h{cell}"), 0.0
    return resolve(deck, folder, name, cell, f"{name}.ic", step)


def search(decide, first, width, resolution, figure, tries=8):
    # the separation where the bit turns from 0 to 1, to a resolution in the figure that each reading carries.
    # Returns the readings on either side. A flop still drifting at the retime budget counts as a 1: every such
    # drift seen went on towards 1, and the 0 side settles within the run.
    def run(separation):
        reading = decide(separation)
        reading["separation"] = separation
        reading["counted"] = 0 if reading["bit"] == 0 else 1
        return reading

    reading = run(first)
    below, above = (None, reading) if reading["counted"] else (reading, None)
    count = 0
    while below is None or above is None:
        if count == tries:
            raise Failure(f"no change of decision within {width * 2 ** tries * 1e12:.1f} ps of {first * 1e12:.2f} ps")
        shift = width * 2 ** count
        reading = run(first - shift if below is None else first + shift)
        if reading["counted"]:
            above = reading
        else:
            below = reading
        count += 1

    while figure(above) - figure(below) > resolution:
        if not figure(above) > figure(below):
            raise Failure(f"decisions are not monotone: 1 at {figure(above) * 1e12:.3f} ps, "
                          f"0 at {figure(below) * 1e12:.3f} ps")
        reading = run((below["separation"] + above["separation"]) / 2)
        if reading["counted"]:
            above = reading
        else:
            below = reading
    return below, above


def middle(pair, figure):
    below, above = pair
    return (figure(below) + figure(above)) / 2


def interval(cell):
    # stop less start at a cell's inputs
    return lambda reading: reading["edges"][cell][1] - reading["edges"][cell][0]


def measure_offsets(deck, folder, rest, name, step, first=0.0, width=1e-12):
    # the hit's change of the chain's cell 3 in the interval at its own inputs, after a 0 and after a 1
    cell = CHAIN_TARGET
    figure = interval(cell)
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for previous in (0, 1):
            pattern = [1] * cell + [previous] + [0] * (deck.cells - cell - 1)
            counter = iter(range(100))

            def decide(separation, pattern=pattern, previous=previous, counter=counter):
                return pair_run(deck, folder, f"{name}_{previous}_{next(counter):02d}", separation, cell, pattern,
                                rest, step)
            jobs[previous] = pool.submit(search, decide, first, width, RESOLUTION, figure)
    return {previous: job.result() for previous, job in jobs.items()}


def counter(name):
    numbers = iter(range(1000))
    return lambda: f"{name}_{next(numbers):02d}"


def measure_front(deck, folder, rest, offsets, step, tag="front", first=None):
    # cells 0 and 1 behind the coarse line's output stage, found directly in the interval at the vernier's inputs;
    # the chain's offsets give the first guess
    figure = interval(0)
    found = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {}
        for previous in (0, 1):
            pattern = [previous] + [0] * (deck.cells - 1)
            name = counter(f"{tag}0_{previous}")

            def decide(separation, pattern=pattern, name=name):
                return pair_run(deck, folder, name(), separation, 0, pattern, rest, step, upto=1)
            jobs[previous] = pool.submit(search, decide, offsets[previous], 1e-12, RESOLUTION, figure)
        for previous, job in jobs.items():
            found[(0, previous)] = job.result()
        if first is not None:
            first.put(middle(found[(0, 1)], figure))

        # cell 1 from the interval at its own inputs in the cell 0 runs
        jobs = {}
        for previous in (0, 1):
            below, _ = found[(0, previous)]
            first = below["separation"] + offsets[previous] - interval(1)(below)
            pattern = [1, previous] + [0] * (deck.cells - 2)
            name = counter(f"{tag}1_{previous}")

            def decide(separation, pattern=pattern, name=name):
                return pair_run(deck, folder, name(), separation, 1, pattern, rest, step, upto=2)
            jobs[previous] = pool.submit(search, decide, first, 0.5e-12, RESOLUTION, figure)
        for previous, job in jobs.items():
            found[(1, previous)] = job.result()
    return found


def reference_run(deck, folder, rest, cell, separation, step, name, upto=None):
    # the pair with the cells ahead of the cell at 1, up to the inputs of a later cell
    pattern = [1] * cell + [0] * (deck.cells - cell)
    upto = min(cell + 1 if upto is None else upto, deck.cells - 1)
    reading = pair_run(deck, folder, name, separation, cell, pattern, rest, step, decide=False, upto=upto)
    reading["separation"] = separation
    return reading


# a reference serves the cells whose offset lies within REACH of the interval at their inputs, in vernier steps;
# the interval moves with the one at the vernier's inputs by a slope that changes by about 0.0125 a picosecond,
# so the linear step from a run half a vernier step away is good to about 0.01 ps
REACH = 0.6


def measure_references(deck, folder, rest, offsets, front, step):
    # for every later cell, the interval at the vernier's inputs where the interval at the cell's own inputs meets
    # the cell's offset, from the nearest run and the local slope. A new run aims between two cells' thresholds.
    readings = [reading for pair in front.values() for reading in pair]
    target = {previous: offsets[previous] for previous in (0, 1)}
    aim = (target[0] + target[1]) / 2
    thresholds, details = {}, {}
    name = counter("reference")
    for cell in range(2, WIDTH):
        for attempt in range(5):
            known = sorted((reading for reading in readings if len(reading["edges"]) > cell),
                           key=lambda reading: abs(interval(cell)(reading) - aim))
            if not known:
                raise Failure(f"no run reaches cell {cell}")
            nearest = known[0]
            spacing = interval(cell - 1)(nearest) - interval(cell)(nearest)
            onward = cell == WIDTH - 1 or any(len(reading["edges"]) > cell + 1 for reading in readings)
            if abs(interval(cell)(nearest) - aim) < REACH * spacing and (attempt or len(known) > 1) and onward:
                break
            if attempt == 4:
                raise Failure(f"no run came within {REACH:g} of a step of the offset of cell {cell}")
            # half a step above the cell's offset, half a step below the next cell's
            goal = aim + (spacing / 2 if cell < WIDTH - 1 else 0.0)
            separation = nearest["separation"] + (goal - interval(cell)(nearest)) / local_slope(known, cell)
            readings.append(reference_run(deck, folder, rest, cell, separation, step, name(), upto=cell + 2))
        slope = local_slope(known, cell)
        nearest = known[0]
        for previous in (0, 1):
            thresholds[(cell, previous)] = interval(0)(nearest) + (target[previous] - interval(cell)(nearest)) / slope
        details[cell] = {"slope": slope, "reading": nearest}
    return thresholds, details, readings


def local_slope(known, cell):
    # change of the interval at the cell against the interval at the vernier's inputs, between the two nearest
    # runs at least 0.2 ps apart; 1 where there is only one
    first = known[0]
    for other in known[1:]:
        span = interval(0)(other) - interval(0)(first)
        if abs(span) > 0.2e-12:
            slope = (interval(cell)(other) - interval(cell)(first)) / span
            if not 0.5 < slope < 2:
                raise Failure(f"slope {slope:.3f} of cell {cell}'s interval is not near 1")
            return slope
    return 1.0


CHECKED_CELL = WIDTH // 2


class Handover:
    # a figure that one thread waits for while another measures it; a failure in the other thread ends the wait
    def __init__(self):
        self.ready = threading.Event()
        self.value = None

    def put(self, value):
        self.value = value
        self.ready.set()

    def wait(self, job):
        while not self.ready.wait(1.0):
            if job.done():
                job.result()
                raise Failure("the vernier measurement ended without cell 0's threshold")
        return self.value


def measure_vernier(env, netlist, folder, first=None):
    stage = Deck(env, netlist, "stage", WIDTH)
    front = Deck(env, netlist, "stage", FRONT_CELLS)
    chains = {"chain": Deck(env, netlist, "chain", CHAIN_CELLS)}

    def prepare(deck, name):
        return vernier_rest(deck, folder, f"{name}_rest", vernier_power(deck, folder, f"{name}_power"))

    with ThreadPoolExecutor(max_workers=3) as pool:
        rests = {name: pool.submit(prepare, deck, name) for name, deck in (("stage", stage), *chains.items())}
        rests = {name: job.result() for name, job in rests.items()}

    # offsets of a cell inside the line and of the last cell, then the first two cells and the references
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {key: pool.submit(measure_offsets, deck, folder, rests[key], key, VERNIER_STEP)
                for key, deck in chains.items()}
        searches = {key: job.result() for key, job in jobs.items()}
    offsets = {key: {previous: middle(pair, interval(CHAIN_TARGET)) for previous, pair in found.items()}
               for key, found in searches.items()}
    found = measure_front(front, folder, rests["stage"], offsets["chain"], VERNIER_STEP, first=first)
    thresholds = {key: middle(pair, interval(0)) for key, pair in found.items()}
    later, details, readings = measure_references(stage, folder, rests["stage"], offsets["chain"], found,
                                                  VERNIER_STEP)
    thresholds |= later

    # the in-place check: the checked cell's decisions on either side of its threshold, and the halving runs
    cell = CHECKED_CELL
    reference = details[cell]["reading"]
    sides = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for bit, shift in ((0, -AGREEMENT), (1, AGREEMENT)):
            separation = reference["separation"] + thresholds[(cell, 0)] + shift - interval(0)(reference)
            pattern = [1] * cell + [0] * (WIDTH - cell)
            sides[bit] = pool.submit(pair_run, stage, folder, f"check_{bit}", separation, cell, pattern,
                                     rests["stage"], VERNIER_STEP)
        sides = {bit: 1 if job.result()["bit"] is None else job.result()["bit"] for bit, job in sides.items()}
        halving = pool.submit(halve_vernier, chains["chain"], front, stage, folder, rests, searches, found,
                              details, offsets)
        halved = halving.result()
    before = {"offset": offsets["chain"][0], "threshold0": thresholds[(0, 0)], f"threshold{cell}": thresholds[(cell, 0)]}
    changes = {key: abs(halved[key] - before[key]) for key in halved}
    return {
        "thresholds": thresholds,
        "offsets": offsets,
        "searches": searches,
        "front": found,
        "details": details,
        "readings": readings,
        "check": sides,
        "changes": changes,
    }


def halve_vernier(chain, front, stage, folder, rests, searches, found, details, offsets):
    # the chain's offset after a 0, cell 0's threshold after a 0, and the checked cell's threshold after a 0, all
    # again at half the step
    step = VERNIER_STEP / 2
    first = middle(searches["chain"][0], lambda reading: reading["separation"])
    name = counter("half_chain")
    pattern = [1] * CHAIN_TARGET + [0] * (chain.cells - CHAIN_TARGET)
    pair = search(lambda separation: pair_run(chain, folder, name(), separation, CHAIN_TARGET, pattern, rests["chain"],
                                              step), first, 0.1e-12, RESOLUTION, interval(CHAIN_TARGET))
    offset = middle(pair, interval(CHAIN_TARGET))

    first = middle(found[(0, 0)], lambda reading: reading["separation"])
    name = counter("half_front")
    pattern = [0] * front.cells
    pair = search(lambda separation: pair_run(front, folder, name(), separation, 0, pattern, rests["stage"], step,
                                              upto=1), first, 0.1e-12, RESOLUTION, interval(0))
    threshold0 = middle(pair, interval(0))

    cell = CHECKED_CELL
    reading = details[cell]["reading"]
    again = reference_run(stage, folder, rests["stage"], cell, reading["separation"], step, "half_reference")
    checked = interval(0)(again) + (offset - interval(cell)(again)) / details[cell]["slope"]
    return {"offset": offset, "threshold0": threshold0, f"threshold{cell}": checked}


# the whole measurement

def measurement(env, folder):
    # the transfer, the figures behind it, and the checks that it misses
    os.makedirs(folder, exist_ok=True)
    netlist = read_netlist(env["SIGNOFF_NETLIST"])
    first = Handover()
    with ThreadPoolExecutor(max_workers=2) as pool:
        vernier = pool.submit(measure_vernier, env, netlist, folder, first)
        line = pool.submit(measure_line, env, netlist, folder, lambda: first.wait(vernier))
        line, vernier = line.result(), vernier.result()
    dither = monitor_dither.dither_delays(env, os.path.join(folder, "dither"))

    transfer = {
        "format": monitor_transfer.FORMAT,
        "coarse_delay_s": [float(delay) for delay in line["delays"]],
        "gate_skew_s": float(line["skew"]),
        "thresholds_s": [[float(vernier["thresholds"][(cell, previous)]) for cell in range(WIDTH)]
                         for previous in (0, 1)],
        "dither_s": [float(delay) for delay in dither],
    }
    monitor_transfer.check(transfer)

    misses = []
    changes = {f"line {key}": value for key, value in line["changes"].items()}
    changes |= {f"vernier {key}": value for key, value in vernier["changes"].items()}
    worst = largest(changes)
    if changes[worst] > CONVERGED:
        misses.append(f"halving the step moved {worst} by {changes[worst] * 1e12:.3f} ps")
    missing = [line["freeze"] + offset for offset in NEAR if line["freeze"] + offset not in line["measured"]]
    if max(abs(value) for value in line["checks"].values()) > AGREEMENT and missing:
        misses.append(f"the tap-based delays miss the direct ones by more than {AGREEMENT * 1e12:g} ps and codes "
                      f"{missing} were not measured directly")
    if vernier["check"] != {0: 0, 1: 1}:
        misses.append(f"cell {CHECKED_CELL} decides {vernier['check'][0]} and {vernier['check'][1]} at "
                      f"{AGREEMENT * 1e12:g} ps below and above its threshold")
    return {"transfer": transfer, "line": line, "vernier": vernier, "changes": changes, "largest": worst,
            "misses": misses}


def largest(changes):
    if not changes:
        raise Failure("no figure was run at half the step")
    return max(changes, key=lambda key: abs(changes[key]))


def measure(env, folder):
    found = measurement(env, folder)
    if found["misses"]:
        raise Failure("; ".join(found["misses"]))
    return found["transfer"]


def step_fit(thresholds):
    # least-squares step and offset of one row of thresholds
    step, offset = np.polyfit(np.arange(len(thresholds)), thresholds, 1)
    return float(step), float(offset)


def figures(found):
    transfer, line, vernier = found["transfer"], found["line"], found["vernier"]
    delays = np.array(transfer["coarse_delay_s"])
    freeze = line["freeze"]
    rows = transfer["thresholds_s"]
    steps = [step_fit(row)[0] for row in rows]
    values = {
        "unit_ps": (delays[TOP_CODE] - delays[0]) / TOP_CODE,
        "unit_near_ps": delays[freeze] - delays[freeze - 1],
        "unit_above_ps": delays[freeze + 1] - delays[freeze],
        "coarse_offset_ps": delays[0],
        "near_offset_ps": delays[freeze] - freeze * (delays[freeze] - delays[freeze - 1]),
        "freeze_code": freeze,
        "gate_skew_ps": transfer["gate_skew_s"],
        "tree_spread_ps": max(line["trees"].values()) - min(line["trees"].values()),
        "tap_check_ps": max(abs(value) for value in line["checks"].values()),
        "threshold0_ps": rows[0][0],
        "threshold0_after_one_ps": rows[1][0],
        "step_ps": float(np.mean(steps)),
        "step_after_zero_ps": steps[0],
        "step_after_one_ps": steps[1],
        "first_step_ps": rows[0][1] - rows[0][0],
        "first_step_after_one_ps": rows[1][1] - rows[1][0],
        "offset_inner_ps": vernier["offsets"]["chain"][0],
        "offset_inner_after_one_ps": vernier["offsets"]["chain"][1],
        "convergence_ps": found["changes"][found["largest"]],
    }
    lines = []
    for name, value in values.items():
        if name.endswith("_ps"):
            lines.append(f"{name} = {value * 1e12:.4f}")
        else:
            lines.append(f"{name} = {value}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire", type=float, default=1.0, help="scale of the vernier line's wire loads")
    args = parser.parse_args(argv)
    env = environment(args.wire)
    folder = env["SIGNOFF_DIR"]
    cpu = ring.cpu_seconds()
    found = measurement(env, folder)
    monitor_transfer.dump(found["transfer"], os.path.join(folder, "transfer.json"))

    for text in figures(found):
        print(text)
    for code, value in sorted(found["line"]["checks"].items()):
        print(f"tap_check_{code}_ps = {value * 1e12:.4f}")
    for code, value in sorted(found["line"]["measured"].items()):
        print(f"delay{code}_ps = {value * 1e12:.4f}")
    for key, value in sorted(found["changes"].items()):
        print(f"change_{key.replace(' ', '_')}_ps = {value * 1e12:.4f}", file=sys.stderr)
    for previous, row in enumerate(found["transfer"]["thresholds_s"]):
        print(f"thresholds after {previous}: " + " ".join(f"{value * 1e12:.3f}" for value in row), file=sys.stderr)
    print(f"cpu_s = {ring.cpu_seconds() - cpu:.1f}")
    if found["misses"]:
        raise Failure("; ".join(found["misses"]))


if __name__ == "__main__":
    try:
        main()
    except (Failure, ValueError) as error:
        print(f"monitor measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
