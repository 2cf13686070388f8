import argparse
import json
import math
import os
import re
import sys
import zlib

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import coarse
import pump
import ring
import spur
import thermometer
import vernier
import waves

SEEDS = (101, 102, 103, 104, 105, 106, 107, 108)
SIGMA_ONE_FIN = 15e-3
# kit cells keep their own devices, so the bench drivers carry no offset
KIT_CELL = re.compile(r"_ASAP7_", re.I)
KIT_BUFFER = "BUFx2_ASAP7_75t_R"

# every device in these cells and the cells under them gets its own offset; the vco (whose input copy only
# loads vctrl in the lock runs), the kit buffers and the benches' own devices get none
ALL_CELLS = ("bias", "pfd", "cp", "lpf", "vernier", "coarse_line")

VERNIER_BITS = 16
# one launch in which start leads stop at every cell, as it does upstream of each bit at its threshold; the
# stage delay grows by up to a quarter where stop leads
VERNIER_DELTA = 50e-12
VERNIER_SETTLE = 0.2e-9
# the last cell input switches 0.22 ns after the launch
VERNIER_STOP = VERNIER_SETTLE + vernier.LAUNCH + 0.35e-9

LINE_UNITS = 64
# from uic the octets are still settling at 0.4 ns
LINE_SETTLE = 0.6e-9
LINE_STOP = 1.3e-9

# offset probe
PROBE_LEAD = 0.2e-9
PROBE_SPACING = 1e-9
PROBE_SPAN = 3e-12
PROBE_QUIET = 0.1e-9
# the filter's capacitors, to weigh the charge each probe pulse leaves; their scale cancels in the zero
FILTER = (("v(xlpf.series)", 12e-12), ("v(vc)", 0.4e-12), ("v(vctrl)", 50e-15))

LOCK_SETTLE = 1
LOCK_MEASURE = 2
# the ripple grows by about 5 uV for each uV a cycle of drift left at balance, so the search stops at a fifth
# of the spur bench's tolerance
DRIFT_TOLERANCE = 0.1e-6


class MismatchError(RuntimeError):
    pass


# netlist rewrite
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            cells[name] = [line]
        elif name is not None:
            cells[name].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return cells


def fins(words):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "nfin":
            count = float(value)
            if count < 1 or count != int(count):
                raise ValueError(f"{words[0]}: nfin={value}")
            return int(count)
    return 1


def offset(seed, path, nfin):
    """Threshold offset of one device, the same for a seed and a path in every deck; positive lowers |Vth|."""
    generator = np.random.default_rng([seed, zlib.crc32(path.lower().encode())])
    return SIGMA_ONE_FIN / math.sqrt(nfin) * float(generator.standard_normal())


def child_index(words):
    names = [index for index, word in enumerate(words) if index and "=" not in word and word.lower() != "params:"]
    if len(names) < 2:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return names[-1]


def with_mismatch(text, seed, tops):
    """Netlist text with every device under the subcircuits tops given its own delvtrand.

    Each instance of a subcircuit gets its own copy, because a value on a device line inside a shared
    subcircuit would give every instance the same offset. The tops keep their names, and a top used twice
    in one deck would repeat its offsets. Returns the text and a list of (path, nfin, delvtrand)."""
    lines = logical_lines(text)
    cells = subcircuits(lines)
    missing = [top for top in tops if top.lower() not in cells]
    if missing:
        raise ValueError(f"the netlist has no subcircuit {', '.join(missing)}")
    copies, devices = [], []

    def rewrite(name, path, new_name):
        body = cells[name]
        header = body[0].split()
        out = [" ".join([header[0], new_name, *header[2:]])]
        for line in body[1:-1]:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                out.append(line)
                continue
            kind = words[0][0].lower()
            if kind == "n":
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise ValueError(f"{path}/{words[0]} already has a delvtrand")
                count = fins(words)
                value = offset(seed, f"{path}/{words[0]}", count)
                devices.append((f"{path}/{words[0]}", count, value))
                out.append(" ".join(words) + f" delvtrand={value:.6e}")
            elif kind == "m":
                raise ValueError(f"{path}/{words[0]} is a MOSFET outside the kit's BSIM-CMG devices")
            elif kind == "x":
                index = child_index(words)
                child = words[index].lower()
                if child in cells and not KIT_CELL.search(child):
                    slot = len(copies)
                    copies.append(None)
                    words[index] = f"{child}_mm{slot}"
                    copies[slot] = rewrite(child, f"{path}/{words[0]}", words[index])
                out.append(" ".join(words))
            else:
                out.append(line)
        ends = body[-1].split()
        out.append(f"{ends[0]} {new_name}" if len(ends) > 1 else body[-1])
        return out

    tops = {top.lower() for top in tops}
    result, inside = [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
            if inside in tops:
                result += rewrite(inside, inside, words[1])
        if inside is None or inside not in tops:
            result.append(line)
        if words and words[0].lower() == ".ends":
            inside = None
    for copy in copies:
        result += copy
    return "\n".join(result) + "\n", devices


def write_netlist(workdir, name, text, seed, tops):
    rewritten, devices = with_mismatch(text, seed, tops)
    path = os.path.join(workdir, f"{name}_{seed}.spice")
    with open(path, "w") as handle:
        handle.write(rewritten)
    return path, devices


# figures over the seeds
def worst_magnitude(values):
    """Largest magnitude in values, without its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(np.max(np.abs(values)))


def worst_seed(figures):
    """Seed whose figure is highest; figures maps seed to a number."""
    if not figures:
        raise ValueError("no seeds")
    if not all(math.isfinite(value) for value in figures.values()):
        raise ValueError("figure that is not finite")
    return max(figures, key=lambda seed: (figures[seed], -seed))


def unit_spread(nominal, seeds):
    """Sigma and worst deviation of every unit delay from its nominal value, in s and as a share of it.

    nominal holds the unit delays without mismatch and seeds one such row a seed."""
    nominal = np.asarray(nominal, dtype=float)
    seeds = np.asarray(seeds, dtype=float)
    if nominal.ndim != 1 or nominal.size < 2 or seeds.ndim != 2 or seeds.shape[1] != nominal.size:
        raise ValueError("need one row of unit delays a seed, as long as the nominal row")
    if seeds.shape[0] < 2 or not np.all(np.isfinite(seeds)) or not np.all(np.isfinite(nominal)):
        raise ValueError("need at least two seeds of finite delays")
    if np.any(nominal <= 0) or np.any(seeds <= 0):
        raise ValueError("unit delays must be positive")
    deviation = seeds - nominal
    share = deviation / nominal
    return dict(sigma=float(np.sqrt(np.mean(deviation ** 2))), worst=worst_magnitude(deviation),
                sigma_share=float(np.sqrt(np.mean(share ** 2))), worst_share=worst_magnitude(share))


def unit_delays(time, taps, level, after=0.0):
    """Delay of each unit from the one rise of each tap at level after a moment, taps in line order."""
    edges = []
    for name, value in taps:
        found = waves.crossings(time, value, level, "rise")
        found = found[found > after]
        if found.size != 1:
            raise ValueError(f"{name}: {found.size} rising edges, expected one")
        edges.append(found[0])
    delays = np.diff(edges)
    if delays.size < 1 or np.any(delays <= 0):
        raise ValueError("the taps do not rise in line order")
    return delays


# vernier steps
def cell_inputs():
    """The start and stop taps at each cell's input, cell 0 first."""
    taps = [("start_d", "stop_d")]
    taps += [(f"xvernier.start{cell}", f"xvernier.stop{cell}") for cell in range(VERNIER_BITS - 1)]
    return taps


def vernier_deck(header, netlist_path, vdd, delta, wire=1.0):
    start, stop = [(0, 0)], [(0, 0)]
    base = VERNIER_SETTLE
    vernier.pulse(stop, base + vernier.CLEAR_RISE, base + vernier.CLEAR_FALL, vdd)
    vernier.pulse(start, base + vernier.LAUNCH, base + vernier.LAUNCH + vernier.HIGH, vdd)
    vernier.pulse(stop, base + vernier.LAUNCH + delta, base + vernier.LAUNCH + delta + vernier.HIGH, vdd)
    hits = [f"h{bit}" for bit in range(VERNIER_BITS)]
    probes = [f"v({tap})" for pair in cell_inputs() for tap in pair]
    return "\n".join([
        "* vernier steps",
        f".include {header}",
        f".include {netlist_path}",
        f".param wire={wire:g}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vstart start_in 0 {vernier.pwl(start)}",
        f"vstop stop_in 0 {vernier.pwl(stop)}",
        f"xstart vss vdd start_in start_d {KIT_BUFFER}",
        f"xstop vss vdd stop_in stop_d {KIT_BUFFER}",
        f"xvernier start_d stop_d {' '.join(hits)} vdd vss vernier wire={{wire}}",
        # the retime flops are left out: they load only the latched outputs, after each decision
        *(f"Cw_{net} {net} vss {{0.15f*cap_scale*wire}}" for net in ["start_d", "stop_d"]),
        *(f"Cw_{net} {net} vss {{0.15f*cap_scale}}" for net in hits),
        ".ic " + " ".join(f"v({net})=0" for net in hits),
        ".options method=trap abstol=1e-10 chgtol=1e-16",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {VERNIER_STOP:.4e} 0 1p uic",
        "wrdata vernier.txt " + " ".join(probes),
        "rusage totiter",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def input_gaps(data, vdd, launch):
    """Stop less start at each cell's input for the edges launched at launch."""
    time, half = data["time"], vdd / 2
    gaps = []
    for start, stop in cell_inputs():
        for name in (start, stop):
            if f"v({name})" not in data:
                raise MismatchError(f"the run has no column v({name})")
        rises = waves.crossings(time, data[f"v({start})"], half, "rise")
        rises = rises[rises > launch - 50e-12]
        if rises.size != 1:
            raise MismatchError(f"{start}: {rises.size} rising edges after the launch, expected one")
        # the stop taps also carry the clear pulse, so each stop edge is taken next to its start edge
        edges = waves.crossings(time, data[f"v({stop})"], half, "rise")
        near = edges[np.abs(edges - rises[0]) < 100e-12]
        if near.size != 1:
            raise MismatchError(f"{stop}: {near.size} rising edges within 100 ps of the start edge")
        gaps.append(near[0] - rises[0])
    return np.array(gaps)


def vernier_points(gaps, delta):
    """Each bit's threshold in the interval at the line's input, from the stage delays alone.

    Bit i reads 1 when the gap at its cell's input is above the sense flop's threshold, so with equal
    flops it turns at delta less gap i. The flops' own offsets are not in these points."""
    gaps = np.asarray(gaps, dtype=float)
    if gaps.ndim != 1 or gaps.size < 3 or not np.all(np.isfinite(gaps)):
        raise ValueError("need three or more finite gaps")
    if abs(gaps[0] - delta) > 2e-12:
        raise ValueError(f"the first cell sees {gaps[0] * 1e12:.2f} ps against {delta * 1e12:.2f} ps launched")
    points = delta - gaps
    if np.any(np.diff(points) <= 0):
        raise ValueError("the gap does not fall from cell to cell")
    return points


def vernier_steps(workdir, header, netlist_path, vdd, wire=1.0):
    os.makedirs(workdir, exist_ok=True)
    result = os.path.join(workdir, "vernier.txt")
    if os.path.exists(result):
        os.remove(result)
    log = spur.simulate(workdir, "vernier", vernier_deck(header, netlist_path, vdd, VERNIER_DELTA, wire))
    data = waves.read_wrdata(result)
    if data["time"][-1] < 0.999 * VERNIER_STOP:
        raise MismatchError(f"the vernier run ended at {data['time'][-1]:.4g} s")
    gaps = input_gaps(data, vdd, VERNIER_SETTLE + vernier.LAUNCH)
    return vernier_points(gaps, VERNIER_DELTA), newton_iterations(log)


def vernier_dnl(points):
    """DNL of each bin in steps, from the thresholds, with the end-point step."""
    _, dnl, _, _ = thermometer.linearity(points)
    return dnl


def newton_iterations(log):
    found = re.findall(r"(?im)^\s*total iterations\s*=\s*(\d+)", log)
    if not found:
        raise MismatchError("the log gives no iteration count")
    return int(found[-1])


# coarse line
def line_taps():
    """The start path's nodes in line order, one unit apart."""
    taps = ["tap0"]
    for octet in range(LINE_UNITS // 8):
        taps += [f"xoctet{octet}.t{unit}" for unit in range(1, 8)] + [f"tap{8 * octet + 8}"]
    return taps


def line_deck(header, netlist_path, netlist, result):
    """The coarse line's start path alone, from its own instance lines in netlist, with one rising edge."""
    body = subcircuits(logical_lines(netlist)).get("coarse_line")
    if not body:
        raise MismatchError("the netlist has no coarse_line")
    ports = body[0].split()[2:]
    if ports[:1] != ["start"] or ports[-2:] != ["vdd", "vss"]:
        raise MismatchError(f"unexpected coarse_line ports {ports}")
    path = [line for line in body if re.match(r"(?i)^(xstart|xoctet\d+)\s", line)]
    wires = [line for line in body if re.match(r"(?i)^cw_tap\d+\s", line)]
    if len(path) != 1 + LINE_UNITS // 8:
        raise MismatchError(f"the coarse line's start path has {len(path)} stages, expected {1 + LINE_UNITS // 8}")
    edge = f"pwl(0 0 {LINE_SETTLE:.4e} 0 {LINE_SETTLE + coarse.EDGE:.4e} {{vdd}})"
    return "\n".join([
        "* coarse line start path",
        f".include {header}",
        f".include {netlist_path}",
        # the default abstol and chgtol cost several times the newton iterations in the kit buffer
        ".options klu method=trap abstol=1e-10 chgtol=1e-16",
        coarse.SUPPLY,
        "vground vss 0 0",
        f"vpulse pulse 0 {edge}",
        f"xbstart vss vdd pulse start {coarse.KIT_BUFFER}",
        "Cw_start start vss {0.15f*cap_scale}",
        *path,
        *wires,
        f".tran 1p {LINE_STOP:.4e} 0 1p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {result} " + " ".join(f"v({tap})" for tap in line_taps()),
        "rusage totiter",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def line_units(workdir, header, netlist_path, netlist, vdd):
    os.makedirs(workdir, exist_ok=True)
    result = os.path.join(workdir, "line.txt")
    if os.path.exists(result):
        os.remove(result)
    log = spur.simulate(workdir, "line", line_deck(header, netlist_path, netlist, result))
    data = waves.read_wrdata(result)
    if data["time"][-1] < 0.999 * LINE_STOP:
        raise MismatchError(f"the line run ended at {data['time'][-1]:.4g} s")
    iterations = newton_iterations(log)
    time = data["time"]
    before = time < LINE_SETTLE
    taps = []
    for tap in line_taps():
        value = data[f"v({tap})"]
        if np.max(np.abs(value[before][-10:])) > 0.1 * vdd:
            raise MismatchError(f"{tap} has not settled low before the edge")
        taps.append((tap, value))
    return unit_delays(time, taps, vdd / 2, LINE_SETTLE), iterations


# pump matching
def pump_deck(header, netlist_path, vdd, code, vctrl):
    """Up current alone at vctrl, then up and down together from the idle state."""
    rise = f"0 0 {pump.BOTH_START:.4e} 0 {pump.BOTH_START + pump.EDGE:.4e} {vdd:g}"
    fall = f"0 {vdd:g} {pump.BOTH_START:.4e} {vdd:g} {pump.BOTH_START + pump.EDGE:.4e} 0"
    levels = {name: 0 for name in pump.DRIVEN}
    levels.update(up=f"pwl({rise})", dn=f"pwl({rise})", upb=f"pwl({fall})", dnb=f"pwl({fall})")
    levels.update({name: f"{vdd * level:g}" for name, level in pump.bits(code).items()})
    return "\n".join(["* charge pump matching at the lock point", *pump.header_lines(header, netlist_path, vdd),
                      *pump.drivers(levels, vdd), "", ".control", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=7", "option method=trap abstol=1e-10", pump.alter("vc", vctrl),
                      f"tran {pump.STEP:.4e} {pump.BOTH_STOP:.4e} 0 {pump.STEP:.4e}", "wrdata both.txt i(vvc)",
                      "rusage totiter", "quit", ".endc", ".end", ""])


def pump_matching(workdir, header, netlist_path, vdd, code, vctrl):
    os.makedirs(workdir, exist_ok=True)
    up = spur.up_current(workdir, header, netlist_path, vdd, code, vctrl)
    result = os.path.join(workdir, "both.txt")
    if os.path.exists(result):
        os.remove(result)
    log = spur.simulate(workdir, "both", pump_deck(header, netlist_path, vdd, code, vctrl))
    data = waves.read_wrdata(result)
    if data["time"][-1] < 0.999 * pump.BOTH_STOP:
        raise MismatchError(f"the pump run ended at {data['time'][-1]:.4g} s")
    # the switch charge has settled 0.5 ns after the edge
    both = pump.window_mean(data["time"], data["i(vvc)"], pump.BOTH_START + 0.5e-9, pump.BOTH_STOP - 0.1e-9)
    up, down = pump.pump_currents(up, both)
    return up, down, newton_iterations(log)


def mismatch_share(up, down):
    """Up less down as a share of their mean, with its sign."""
    if not up > 0 or not down > 0:
        raise ValueError("currents must be positive")
    return (up - down) / (0.5 * (up + down))


# lock at each seed
def replace_line(text, pattern, line):
    """text with the one line that matches pattern replaced by line."""
    new, count = re.subn(pattern, lambda match: line, text, flags=re.M)
    if count != 1:
        raise MismatchError(f"the lock deck has {count} lines like {pattern}, expected one")
    return new


def probe_clock(offsets):
    """One rising edge every probe spacing after PROBE_LEAD, each moved by its offset."""
    points = ["0 0"]
    for index, offset in enumerate(offsets):
        rise = PROBE_LEAD + index * PROBE_SPACING + offset
        fall = rise + PROBE_SPACING / 2
        points += [f"{rise:.6e} 0", f"{rise + spur.EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}",
                   f"{fall + spur.EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def probe_deck(header, netlist_path, netlist, vctrl, offsets, start, code, name):
    """The lock deck with its clocks cut to one edge pair a nanosecond, fb moved by each offset in turn."""
    if any(abs(offset) >= PROBE_QUIET / 2 for offset in offsets):
        raise MismatchError(f"probe offsets {offsets} reach the quiet moments")
    text = spur.lock_deck(header, netlist_path, netlist, vctrl, 0.0, 1, start, code=code)
    text = replace_line(text, r"^vref ref_in 0 .*$", "vref ref_in 0 " + probe_clock([0.0] * len(offsets)))
    text = replace_line(text, r"^vfb fb_in 0 .*$", "vfb fb_in 0 " + probe_clock(offsets))
    stop = PROBE_LEAD + len(offsets) * PROBE_SPACING - PROBE_QUIET
    text = replace_line(text, r"^tran \S+ \S+ 0 \S+$", f"tran {spur.STEP:.3g} {stop:.6g} 0 {spur.STEP:.3g}")
    return replace_line(text, r"^wrdata lock\.txt ", f"wrdata {name}.txt ")


def pulse_charges(data, count):
    """Charge that each probe pulse leaves on the filter, from the quiet moment before its edge to the next."""
    for column, _ in FILTER:
        if column not in data:
            raise MismatchError(f"the probe run has no column {column}")
    time = data["time"]
    stored = sum(capacitance * data[column] for column, capacitance in FILTER)
    before = PROBE_LEAD + np.arange(count) * PROBE_SPACING - PROBE_QUIET
    after = before + PROBE_SPACING
    if before[0] < time[0] or after[-1] > time[-1] * (1 + 1e-12):
        raise MismatchError(f"the probe run ends at {time[-1]:.4g} s, before its last pulse has settled")
    return np.interp(after, time, stored) - np.interp(before, time, stored)


def charge_zero(offsets, charges):
    """Offset at which the line through two (offset, charge) pulses crosses zero, and its slope in A."""
    (first, second), (low, high) = offsets, charges
    if second == first:
        raise ValueError("the two pulses have one offset")
    slope = (high - low) / (second - first)
    if not slope > 0:
        raise ValueError(f"the charge does not rise with the offset ({slope:.3g} A)")
    return first - low / slope, slope


def probe(folder, header, netlist_path, netlist, vctrl, centre, start, code, name):
    """Balanced offset and detector gain from a short run of three pulses at centre, below and above it.

    The first pulse leaves the idle pump and is off by up to 1.6 aC, so only the other two are used;
    from the second pulse on each leaves the same charge as a pulse in steady lock within 0.05 aC."""
    offsets = [centre, centre - PROBE_SPAN, centre + PROBE_SPAN]
    result = os.path.join(folder, f"{name}.txt")
    if os.path.exists(result):
        os.remove(result)
    log = spur.simulate(folder, name, probe_deck(header, netlist_path, netlist, vctrl, offsets, start, code, name))
    charges = pulse_charges(spur.read_lock(result), len(offsets))
    zero, gain = charge_zero(offsets[1:], charges[1:])
    return zero, gain, newton_iterations(log)


def lock_deck(header, netlist_path, netlist, vctrl, offset, start, code, name):
    """The spur bench's lock deck, stopped at the end of its measuring window."""
    text = spur.lock_deck(header, netlist_path, netlist, vctrl, offset, LOCK_SETTLE + LOCK_MEASURE, start, code=code)
    stop = spur.FIRST_EDGE + (LOCK_SETTLE - 0.5 + LOCK_MEASURE) * spur.PERIOD
    text = replace_line(text, r"^tran \S+ \S+ 0 \S+$", f"tran {spur.STEP:.3g} {stop:.6g} 0 {spur.STEP:.3g}")
    return replace_line(text, r"^wrdata lock\.txt ", f"wrdata {name}.txt ")


def lock_run(folder, header, netlist_path, netlist, vctrl, offset, start, name, code):
    result = os.path.join(folder, f"{name}.txt")
    if os.path.exists(result):
        os.remove(result)
    log = spur.simulate(folder, name, lock_deck(header, netlist_path, netlist, vctrl, offset, start, code, name))
    return spur.read_lock(result), newton_iterations(log)


def free_nodes(path, workdir):
    """Node voltages of the nominal power-up without the pump's and the bias's nodes.

    The restart's operating point then solves those nodes with the seed's offsets, so the replica
    amplifier starts settled at its own offset instead of slewing from the nominal one."""
    with open(path) as handle:
        lines = handle.readlines()
    kept = [line for line in lines if not re.match(r"\.ic v\((xcp\.|xbias\.|pbias\)|nbias\))", line)]
    if len(kept) == len(lines) or not kept:
        raise MismatchError("the power-up's node voltages hold no pump or bias node, or nothing else")
    target = os.path.join(workdir, "restart.inc")
    with open(target, "w") as handle:
        handle.writelines(kept)
    return target


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", default=",".join(map(str, SEEDS)),
                        help="comma-separated subset of the seeds, for hand runs split over processes")
    parser.add_argument("--wire", type=float, default=1.0)
    args = parser.parse_args()
    if not args.wire > 0:
        raise SystemExit(f"mismatch: wire = {args.wire:g} is not a scale")
    chosen = [int(seed) for seed in args.seeds.split(",")]
    if not chosen or any(seed not in SEEDS for seed in chosen):
        raise SystemExit(f"seeds must be taken from {SEEDS}")
    workdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    capacitance = spur.filter_capacitance()
    with open(netlist_path) as handle:
        netlist = handle.read()

    # nominal lock point, as the spur bench finds it
    tuned = ring.tune(os.path.join(workdir, "ring"), spur.TARGET_GHZ, wire=args.wire)
    kvco = tuned["kvco_ghz_per_v"] * 1e9
    vctrl = tuned["vctrl"]
    code = spur.table_code(tuned["band"])
    print(f"band = {tuned['band']}")
    print(f"pump_code = {code}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {tuned['kvco_ghz_per_v']:.4f}")
    sys.stdout.flush()
    cpu = {"ring": ring.cpu_seconds()}
    spent = cpu["ring"]
    nominal = os.path.join(workdir, "nominal")
    os.makedirs(nominal, exist_ok=True)
    restart = free_nodes(spur.seed_nodes(nominal, header, netlist_path, netlist, vctrl, code), nominal)
    line_nominal, iterations = line_units(os.path.join(nominal, "line"), header, netlist_path, netlist, vdd)
    counts = {"line": iterations}
    points, iterations = vernier_steps(os.path.join(nominal, "vernier"), header, netlist_path, vdd, args.wire)
    counts["vernier"] = iterations
    print(f"nominal_dnl_lsb = {worst_magnitude(vernier_dnl(points)):.3f}")
    print(f"nominal_vernier_step_ps = {(points[-1] - points[0]) / (len(points) - 1) * 1e12:.3f}")
    sys.stdout.flush()
    cpu["nominal"] = ring.cpu_seconds() - spent

    # the monitor's error budget applies these deviations to the monitor bench's transfer
    monitor_record = {"nominal": {"vernier_points_s": [float(value) for value in points],
                                  "unit_delays_s": [float(value) for value in line_nominal]}, "seeds": {}}

    spurs, dnls, shares, lines, offsets = {}, {}, {}, [], []
    for seed in chosen:
        folder = os.path.join(workdir, f"seed{seed}")
        os.makedirs(folder, exist_ok=True)
        path, devices = write_netlist(folder, "cells", netlist, seed, ALL_CELLS)
        with open(path) as handle:
            rewritten = handle.read()

        spent = ring.cpu_seconds()
        up, down, iterations = pump_matching(os.path.join(folder, "pump"), header, path, vdd, code, vctrl)
        shares[seed] = mismatch_share(up, down)
        counts["pump"] = counts.get("pump", 0) + iterations
        cpu["pump"] = cpu.get("pump", 0.0) + ring.cpu_seconds() - spent

        # balanced offset from the probe, a second probe when the first had to reach past its pulses
        centre = float(np.mean(offsets)) if offsets else 0.0
        spent = ring.cpu_seconds()
        zero, gain, iterations = probe(folder, header, path, netlist, vctrl, centre, restart, code, "probe0")
        counts["probe"] = counts.get("probe", 0) + iterations
        probes = 1
        if abs(zero - centre) > PROBE_SPAN:
            zero, gain, iterations = probe(folder, header, path, netlist, vctrl, zero, restart, code, "probe1")
            counts["probe"] += iterations
            probes = 2
        cpu["probe"] = cpu.get("probe", 0.0) + ring.cpu_seconds() - spent

        def measure(offset, index):
            data, iterations = lock_run(folder, header, path, netlist, vctrl, offset, restart, f"lock{index}", code)
            counts["lock"] = counts.get("lock", 0) + iterations
            return spur.evaluate(data, vdd, LOCK_SETTLE, LOCK_MEASURE)

        spent = ring.cpu_seconds()
        results, best, _ = spur.balance(measure, zero, gain / capacitance, True, DRIFT_TOLERANCE)
        cpu["lock"] = cpu.get("lock", 0.0) + ring.cpu_seconds() - spent
        offsets.append(best)
        spurs[seed] = spur.spur_dbc(kvco, results[best]["ripple"])

        spent = ring.cpu_seconds()
        points, iterations = vernier_steps(os.path.join(folder, "vernier"), header, path, vdd, args.wire)
        dnls[seed] = worst_magnitude(vernier_dnl(points))
        counts["vernier"] += iterations
        cpu["vernier"] = cpu.get("vernier", 0.0) + ring.cpu_seconds() - spent

        spent = ring.cpu_seconds()
        delays, iterations = line_units(os.path.join(folder, "line"), header, path, rewritten, vdd)
        lines.append(delays)
        monitor_record["seeds"][str(seed)] = {"vernier_points_s": [float(value) for value in points],
                                              "unit_delays_s": [float(value) for value in delays]}
        counts["line"] += iterations
        cpu["line"] = cpu.get("line", 0.0) + ring.cpu_seconds() - spent

        print(f"seed{seed}_devices = {len(devices)}")
        print(f"seed{seed}_spur_dbc = {spurs[seed]:.2f}")
        print(f"seed{seed}_static_offset_ps = {best * 1e12:.3f}")
        print(f"seed{seed}_probe_offset_ps = {zero * 1e12:.3f}")
        print(f"seed{seed}_drift_uv_per_cycle = {results[best]['drift'] * 1e6:.4f}")
        print(f"seed{seed}_ripple_uv = {results[best]['ripple'] * 1e6:.3f}")
        print(f"seed{seed}_probe_runs = {probes}")
        print(f"seed{seed}_lock_runs = {len(results)}")
        print(f"seed{seed}_pump_mismatch_pct = {100 * shares[seed]:.3f}")
        print(f"seed{seed}_dnl_lsb = {dnls[seed]:.3f}")
        print(f"seed{seed}_vernier_step_ps = {(points[-1] - points[0]) / (len(points) - 1) * 1e12:.3f}")
        print(f"seed{seed}_unit_mean_ps = {float(np.mean(delays)) * 1e12:.3f}")
        sys.stdout.flush()

    with open(os.path.join(workdir, "monitor_mismatch.json"), "w") as handle:
        json.dump(monitor_record, handle, indent=1)

    spread = unit_spread(line_nominal, lines)
    print(f"spur_worst_seed = {worst_seed(spurs)}")
    print(f"spur_dbc = {spurs[worst_seed(spurs)]:.2f}")
    print(f"dnl_worst_seed = {worst_seed(dnls)}")
    print(f"dnl_lsb = {dnls[worst_seed(dnls)]:.3f}")
    print(f"pump_mismatch_sigma_pct = {100 * float(np.sqrt(np.mean(np.square(list(shares.values()))))):.3f}")
    print(f"pump_mismatch_worst_pct = {100 * worst_magnitude(list(shares.values())):.3f}")
    print(f"unit_nominal_ps = {float(np.mean(line_nominal)) * 1e12:.3f}")
    print(f"unit_sigma_ps = {spread['sigma'] * 1e12:.3f}")
    print(f"unit_worst_ps = {spread['worst'] * 1e12:.3f}")
    print(f"unit_sigma_pct = {100 * spread['sigma_share']:.3f}")
    print(f"unit_worst_pct = {100 * spread['worst_share']:.3f}")
    for name, count in sorted(counts.items()):
        print(f"{name}_iterations = {count}")
    for name, seconds in sorted(cpu.items()):
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {ring.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
