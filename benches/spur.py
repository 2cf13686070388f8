import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
import pump
import ring
import waves

# loaded under its own name, because "model" is the package of the loop and the real-number models
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(BENCHES, "model.py"))
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 10e-12
FIRST_EDGE = 1e-9
TARGET_GHZ = 4.0
SETTLE_CYCLES = 5
MEASURE_CYCLES = 3
SEARCH_STEPS = 4
FIRST_GUESS = 2e-12
DRIFT_TOLERANCE = 0.5e-6
STEP = 1e-12
HARMONICS = 40
SAMPLES_PER_CYCLE = 4000
MINIMUM_CYCLES = 2
# the pump's replica amplifier slews for about 100 ns after power-up
RAMP = 200e-12
POWER_UP = 300e-9
POWER_UP_STEP = 20e-12
# the kit buffers need 20 ps steps through the supply ramp, which larger steps abort; once the detector has
# settled nothing switches, so the power-up restarts from the node voltages at RAMP_RUN with 100 ps steps
RAMP_RUN = 2e-9
HOLD_STEP = 100e-12
SETTLED = 1e-3
COLUMNS = ("v(vc)", "v(vctrl)", "v(xlpf.series)", "v(up)", "v(dn)", "i(vdetector)")


def fundamental(time, value, start, cycles, frequency=REFERENCE_HZ, harmonics=HARMONICS):
    """Amplitude of the fundamental and the drift per cycle over whole cycles from start.

    A straight line is fitted together with the harmonics, because a loop that is not
    exactly balanced ramps, and a ramp alone has a large component at the fundamental."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise ValueError("waveform is not finite or time runs backwards")
    if cycles < MINIMUM_CYCLES or int(cycles) != cycles:
        raise ValueError(f"need a whole number of at least {MINIMUM_CYCLES} cycles, got {cycles}")
    period = 1 / frequency
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")

    count = int(cycles) * SAMPLES_PER_CYCLE
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, value)

    phase = 2 * np.pi * frequency * (grid - start)
    ramp = (grid - start) / period - cycles / 2
    columns = [np.ones(count), ramp]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(math.hypot(fit[2], fit[3])), float(fit[1])


def spur_dbc(kvco_hz_per_volt, amplitude, reference=REFERENCE_HZ):
    """Sideband of a sinusoidal control ripple, narrow-band FM."""
    if kvco_hz_per_volt <= 0 or amplitude <= 0:
        raise ValueError("gain and ripple must be positive")
    return 20 * math.log10(kvco_hz_per_volt * amplitude / (2 * reference))


def pulse_widths(time, value, level):
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no complete pulse")
    return np.array(widths)


def secant_offset(points):
    """Offset where the drift crosses zero, from the two most recent (offset, drift) pairs."""
    (x0, y0), (x1, y1) = points[-2], points[-1]
    if y1 == y0:
        raise ValueError("drift does not change with the offset")
    return x1 - y1 * (x1 - x0) / (y1 - y0)


def clock(delay, cycles):
    points = ["0 0"]
    for cycle in range(cycles + 1):
        rise = FIRST_EDGE + delay + cycle * PERIOD
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def vco_input(netlist):
    """The vco's own v-to-i input, with its diode load and source network, copied from the netlist under test."""
    body = re.search(r"(?ims)^\.subckt\s+vco\s+(.*?)^\.ends", netlist)
    if not body:
        raise ValueError("the netlist has no vco subcircuit")
    lines = re.sub(r"\n\+", " ", body.group(1)).split("\n")
    ports = [word for word in lines[0].split() if "=" not in word and word.lower() != "params:"]
    if ports[0].lower() != "vctrl" or ports[-2:] != ["vdd", "vss"]:
        raise ValueError(f"unexpected vco ports {ports}")
    elements = [line.split(";")[0].split() for line in lines[1:] if re.match(r"(?i)^[ncr]\S*\s", line)]
    devices = [words for words in elements if words[0][0] in "nN"]
    inputs = [words for words in devices if words[2] == "vctrl"]
    if not inputs:
        raise ValueError("no device in the vco has its gate on vctrl")
    drains = {words[1] for words in inputs}
    sources = {words[3] for words in inputs} - {"vss"}
    loads = [words for words in devices if words[1] in drains and words[2] in drains]
    inner = drains | sources
    passives = [words for words in elements if words[0][0] in "rRcC" and inner & set(words[1:3])
                and set(words[1:3]) <= inner | {"vdd", "vss"}]
    mapping = {"vctrl": "vctrl", "vdd": "vdd", "vss": "0"}
    copied, uses = [], {}
    for words in inputs + loads + passives:
        count = 5 if words[0][0] in "nN" else 3
        for node in words[1:count]:
            uses[node] = uses.get(node, 0) + 1
        nodes = [mapping.get(node, f"vi_{node}") for node in words[1:count]]
        copied.append(" ".join([f"{words[0]}_copy", *nodes, *words[count:]]))
    loose = [node for node, count in uses.items() if count < 2 and node not in mapping]
    if loose:
        raise ValueError(f"the copy of the vco input leaves {loose} open; the vco's input has changed")
    return copied


def table_code(band, path=None):
    """Pump code of a band in the register table's reset value."""
    table = model_bench.read_table(path or model_bench.RTL_TABLE)
    if not 0 <= band < len(table):
        raise ValueError(f"band {band} is outside the pump table")
    return table[band]


def up_current_deck(header, netlist_path, vdd, code, vctrl):
    levels = {name: 0 for name in pump.DRIVEN}
    levels.update(upb=f"{vdd:g}", dnb=f"{vdd:g}")
    return "\n".join(["* charge pump, up current at the lock point", *pump.header_lines(header, netlist_path, vdd),
                      *pump.drivers(levels, vdd), "", ".control", "option abstol=1e-10",
                      *(pump.alter(name, vdd * level) for name, level in pump.bits(code).items()),
                      pump.alter("vc", vctrl), pump.alter("up", vdd), pump.alter("upb", 0), "op",
                      f"echo figure up {code} {vctrl:.6g} $&i(vvc)", ".endc", ".end", ""])


def up_current(workdir, header, netlist_path, vdd, code, vctrl):
    """Up current into vc at vctrl, which sets the first step of the offset search."""
    log = simulate(workdir, "up_current", up_current_deck(header, netlist_path, vdd, code, vctrl))
    figures = pump.read_figures(log)
    found = [values[0] for (kind, number, _), values in figures.items() if kind == "up" and number == code]
    if len(found) != 1 or not found[0] > 0:
        raise ValueError(f"no positive up current of code {code} in the log")
    return found[0]


def lock_deck(header, netlist_path, netlist, vctrl, offset, cycles, start=None, power_up=None, code=None):
    """Deck of a lock run, or with power_up "ramp" or "hold" of the two parts of the power-up."""
    if code is None or not 1 <= code <= 15:
        raise ValueError(f"pump code {code} is not 1 to 15")
    levels = ["vdd" if (code >> k) & 1 else "0" for k in (3, 2, 1, 0)]
    if power_up == "ramp":
        supply = f"PWL(0 0 {RAMP:.4g} {{vdd}})"
    else:
        supply = "{vdd}"
    if power_up:
        ref = fb = "0"
    else:
        ref, fb = clock(0.0, cycles), clock(offset, cycles)
    lines = [
        "* pfd, pump and filter in lock",
        f".include {header}",
        f".include {netlist_path}",
        f"vsupply vdd 0 {supply}",
        f"vdetector vdd_pfd 0 {supply}",
        f"vclocks vdd_clk 0 {supply}",
        f"vref ref_in 0 {ref}",
        f"vfb fb_in 0 {fb}",
        "xref 0 vdd_clk ref_in ref BUFx2_ASAP7_75t_R",
        "xfb 0 vdd_clk fb_in fb BUFx2_ASAP7_75t_R",
        "xbias pbias nbias vdd 0 bias",
        "xpfd ref fb up upb dn dnb vdd_pfd 0 pfd",
        "xcp up upb dn dnb " + " ".join(levels) + " vc nbias pbias vdd 0 cp",
        "xlpf vc vctrl 0 vdd vdd 0 lpf",
        *vco_input(netlist),
        "",
        "* wire load between blocks",
        *(f"Cw_{net} {net} 0 {{0.15f*cap_scale}}" for net in ("pbias", "nbias", "up", "upb", "dn", "dnb", "vc")),
    ]
    if power_up == "ramp":
        lines.append(f"vholdvc vc 0 PWL(0 0 {RAMP:.4g} {vctrl:.6g})")
    elif power_up == "hold":
        lines.append(f"vholdvc vc 0 {vctrl:.6g}")
    else:
        lines.append(f".ic v(vc)={vctrl:.6g} v(xlpf.series)={vctrl:.6g} v(vctrl)={vctrl:.6g}")
    if start:
        lines.append(f".include {start}")

    # with the default 1 pA the kit buffer's leakage at a rail input takes many Newton iterations a
    # time point; 100 pA is far below any pump or bias current
    options = "option method=trap abstol=1e-10 chgtol=1e-16"
    if power_up == "ramp":
        control = [options, f"tran {STEP:.3g} {RAMP_RUN:.4g} 0 {POWER_UP_STEP:.3g}", "wrnodev ramp.txt"]
    elif power_up == "hold":
        control = [options, f"tran {STEP:.3g} {POWER_UP - RAMP_RUN:.4g} 0 {HOLD_STEP:.3g}", "wrnodev nodes.txt"]
    else:
        stop = FIRST_EDGE + cycles * PERIOD
        control = ["set wr_singlescale", "set wr_vecnames", options, f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
                   "wrdata lock.txt " + " ".join(COLUMNS), "rusage totiter"]
    return "\n".join([*lines, ".control", *control, "quit", ".endc", ".end", ""])


def simulate(workdir, name, text):
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    ring.check_log(log, done.returncode)
    return log


def ic_lines(path):
    if not os.path.isfile(path):
        raise ring.SimulationError(f"the power-up wrote no node voltages to {os.path.basename(path)}")
    with open(path) as handle:
        found = [line for line in handle if line.startswith(".ic ")]
    if not found:
        raise ValueError(f"{path}: no node voltages")
    return found


def seed_nodes(workdir, header, netlist_path, netlist, vctrl, code):
    """Initial conditions for every node but the filter's, from a power-up with vc held and the clocks at rest.

    An operating point does not serve: in it the detector sits metastable with up and dn at mid-rail,
    which leaves the pump's sinks off, and at ff it goes to NaN in the kit buffers."""
    ramp = os.path.join(workdir, "ramp.inc")
    for part, start, source in (("ramp", None, "ramp.txt"), ("hold", ramp, "nodes.txt")):
        source = os.path.join(workdir, source)
        if os.path.exists(source):
            os.remove(source)
        simulate(workdir, part, lock_deck(header, netlist_path, netlist, vctrl, 0.0, 1, start, power_up=part,
                                          code=code))
        found = ic_lines(source)
        if part == "ramp":
            with open(ramp, "w") as handle:
                handle.writelines(line for line in found if not line.startswith(".ic v(vc) "))
    values = {}
    for line in found:
        match = re.match(r"\.ic v\((\S+)\) = (\S+)$", line.strip())
        if not match:
            raise ValueError(f"garbled line in the power-up's node voltages: {line.strip()}")
        values[match.group(1)] = float(match.group(2))
    if "xcp.dump" not in values or not all(map(math.isfinite, values.values())):
        raise ValueError("the power-up's node voltages lack the pump's dump node or are not finite")
    if abs(values["xcp.dump"] - vctrl) > SETTLED:
        raise ValueError(f"the pump's replica amplifier has not settled after the power-up: dump "
                         f"{values['xcp.dump']:.4f} V against vc {vctrl:.4f} V")

    kept = [line for line in found if not re.match(r"\.ic v\((vc|vctrl|xlpf\.series)\) ", line)]
    if len(kept) != len(found) - 3:
        raise ValueError("the power-up's node voltages lack a filter node")
    path = os.path.join(workdir, "start.inc")
    with open(path, "w") as handle:
        handle.writelines(kept)
    return path


def lock_run(workdir, header, netlist_path, netlist, vctrl, offset, start, name, code):
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    text = lock_deck(header, netlist_path, netlist, vctrl, offset, cycles, start, code=code)
    simulate(workdir, name, text.replace("wrdata lock.txt", f"wrdata {name}.txt"))
    return read_lock(os.path.join(workdir, f"{name}.txt"))


def read_lock(path):
    data = waves.read_wrdata(path)
    for column in COLUMNS:
        if column not in data:
            raise ValueError(f"{path}: no column {column}")
    return data


def evaluate(data, vdd, settle=SETTLE_CYCLES, measure=MEASURE_CYCLES):
    # window from mid-cycle to mid-cycle, clear of the edges
    start = FIRST_EDGE + (settle - 0.5) * PERIOD
    stop = start + measure * PERIOD
    time = data["time"]
    ripple, _ = fundamental(time, data["v(vctrl)"], start, measure)
    _, drift = fundamental(time, data["v(xlpf.series)"], start, measure)
    inside = (time >= start) & (time <= stop)
    widths = [pulse_widths(time[inside], data[name][inside], vdd / 2) for name in ("v(up)", "v(dn)")]
    power = -vdd * np.trapezoid(data["i(vdetector)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return dict(ripple=ripple, drift=drift, up=float(widths[0].mean()), dn=float(widths[1].mean()),
                minimum=float(min(widths[0].min(), widths[1].min())), power=float(power))


def balance(measure, first, slope, single=False, tolerance=DRIFT_TOLERANCE):
    """Runs measure(offset) until the drift of the filter's series node is within tolerance.

    The drift is linear in the offset, and slope (drift per second of offset) gives the first step.
    Returns the results by offset, the balanced offset and the slope between the first two runs, which
    is None when single allows the first run to end the search."""
    if not slope > 0:
        raise ValueError(f"drift slope {slope} is not positive")
    points, results = [], {}
    offset = first
    for index in range(SEARCH_STEPS):
        results[offset] = measure(offset, index)
        points.append((offset, results[offset]["drift"]))
        if (len(points) > 1 or single) and abs(points[-1][1]) <= tolerance:
            break
        if len(points) == 1:
            offset = first - points[0][1] / slope
            if offset == first:
                offset = first + FIRST_GUESS
        else:
            offset = secant_offset(points)
        offset = float(np.clip(offset, -PERIOD / 8, PERIOD / 8))
    best = min(points, key=lambda point: abs(point[1]))[0]
    if abs(results[best]["drift"]) > 4 * tolerance:
        raise ValueError(f"no balanced offset after {SEARCH_STEPS} runs, drift {results[best]['drift'] * 1e6:.3g} uV a cycle")
    if len(points) < 2:
        if single:
            return results, best, None
        raise ValueError("the search made a single run, so the detector gain is unknown")
    (x0, y0), (x1, y1) = points[0], points[1]
    return results, best, (y1 - y0) / (x1 - x0)


def filter_capacitance():
    return (12e-12 + 0.4e-12 + 50e-15) * float(os.environ["SIGNOFF_CAP_SCALE"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire", type=float, default=1.0, help="scale of the ring's wire loads, for the tuning runs")
    args = parser.parse_args(argv)
    workdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    capacitance = filter_capacitance()
    with open(netlist_path) as handle:
        netlist = handle.read()

    tuned = ring.tune(os.path.join(workdir, "ring"), TARGET_GHZ, wire=args.wire)
    kvco = tuned["kvco_ghz_per_v"] * 1e9
    code = table_code(tuned["band"])
    print(f"band = {tuned['band']}")
    print(f"pump_code = {code}")
    print(f"vctrl_v = {tuned['vctrl']:.4f}")
    print(f"kvco_ghz_per_v = {tuned['kvco_ghz_per_v']:.4f}")
    sys.stdout.flush()

    # static offset: the drift is linear in the offset, the pump current gives the first slope
    icp = up_current(workdir, header, netlist_path, vdd, code, tuned["vctrl"])
    start = seed_nodes(workdir, header, netlist_path, netlist, tuned["vctrl"], code)

    def measure(offset, index):
        return evaluate(lock_run(workdir, header, netlist_path, netlist, tuned["vctrl"], offset, start,
                                 f"lock{index}", code), vdd)

    results, best, slope = balance(measure, 0.0, icp / capacitance)
    chosen = results[best]

    print(f"up_current_ua = {icp * 1e6:.3f}")
    print(f"static_offset_ps = {best * 1e12:.3f}")
    print(f"vc_drift_uv_per_cycle = {chosen['drift'] * 1e6:.4f}")
    print(f"ripple_uv = {chosen['ripple'] * 1e6:.3f}")
    print(f"spur_dbc = {spur_dbc(kvco, chosen['ripple']):.2f}")
    print(f"pfd_min_pulse_ps = {chosen['minimum'] * 1e12:.2f}")
    print(f"up_pulse_ps = {chosen['up'] * 1e12:.2f}")
    print(f"dn_pulse_ps = {chosen['dn'] * 1e12:.2f}")
    print(f"pfd_power_uw = {chosen['power'] * 1e6:.3f}")
    print(f"detector_gain_ua = {slope * capacitance * 1e6:.3f}")
    print(f"lock_runs = {len(results)}")
    print(f"cpu_s = {ring.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
