import argparse
import math
import os
import re
import resource
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
# the root goes ahead of benches/, or this file would shadow the model package
sys.path.insert(0, BENCHES)
sys.path.insert(0, ROOT)
from model import loop as linear

import coarse
import cold_start
import divider
import preset
import pump
import ramp
import ring
import vernier
import waves

REFERENCE_HZ = 250e6
RATIOS = (12, 14, 16, 18, 20)
NOISE_RATIO = 16
BANDS = 16
CODES = range(1, 16)
VCO_POINTS = 4
# trap's error grows with the square of the step, so 2.5 ps reads the table lower than 2 ps by about half the error
# of 2 ps itself (0.001 to 0.035 % at tt), for a fifth fewer time points
VCO_STEP = 2.5e-12
# a third above the plan's 18 uA at 3 GHz/V, because the oscillator-side noise (r3, ring, tail) dominates the
# budget and falls with a wider loop; the table from tt then still gives 6 at band 10 at ss
DESIGN_GAIN = 24e-6 * 3e9 / 16
SEARCH_COUNT = 64
# as the band search in rtl/: a kept count may lie 10 above 64 or 6 below it
SEARCH_FAST_LIMIT = 10
SEARCH_SLOW_LIMIT = 6
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
RTL_TABLE = os.path.join(ROOT, "rtl", "pump_table.svh")
EDGE = 10e-12
# the vco's v-to-i gate sits on vctrl, and the lpf cell's C3 leaves room for it
VCO_INPUT_F = 1.1e-15
WIRE_F = 0.15e-15

PFD_PERIOD = 2e-9
PFD_OFFSETS = (0.0, 60e-12, -60e-12, 0.0, 60e-12, -60e-12)
PFD_FIRST = 1e-9
DIVIDER_RATIO = 8
DIVIDER_GHZ = 4.0
DIVIDER_PERIODS = 4
# the ring is within 1 % after 23 ns at ff and 43 ns at ss
START_RUN = 60e-9
START_STEP = 4e-12
START_TOLERANCE = 0.01
BIAS_TOLERANCE = 0.01
OCTET_SETTLE = 0.5e-9
VERNIER_CELLS = 4
# shorter slots than the vernier bench's, with the start pulse over before the next clear
VERNIER_SLOT = 450e-12
VERNIER_HIGH = 150e-12
VERNIER_SAMPLE = 430e-12
# the first interval gives the step with every cell reading 1, the others put the offset between two cells'
# intervals with a resolution of about a fifth of a step
VERNIER_DELTAS_PS = (30.0, -1.0, -1.85, -2.7, -3.55, -4.4)


class StepError(RuntimeError):
    pass


run_deck = ring.run_deck


def fresh(path):
    if os.path.exists(path):
        os.remove(path)
    return path


def read_run(path, stop, columns):
    data = waves.read_wrdata(path)
    if data["time"][-1] < 0.999 * stop:
        raise StepError(f"{path}: run ended at {data['time'][-1]:.4g} s of {stop:.4g} s")
    missing = [column for column in columns if column not in data]
    if missing:
        raise StepError(f"{path}: no column {', '.join(missing)}")
    return data


# oscillator
def buffer_delay(time, ring_node, out, vdd, settle=ring.SETTLE):
    """Median delay from a rise of the ring node (at its own mid-swing) to the next rise of out (at vdd/2)."""
    time = np.asarray(time, dtype=float)
    late = time >= settle
    node = np.asarray(ring_node, dtype=float)[late]
    middle = 0.5 * (node.max() + node.min())
    starts = waves.crossings(time[late], node, middle, "rise")
    ends = waves.crossings(time[late], np.asarray(out, dtype=float)[late], vdd / 2, "rise")
    delays = []
    for end in ends:
        before = starts[starts < end]
        if before.size:
            delays.append(end - before[-1])
    if len(delays) < 2:
        raise ValueError("fewer than two buffer edges after settling")
    return float(np.median(delays))


def oscillator(workdir, wire=1.0):
    vdd = ring.corner_vdd()
    low, high = ring.window(vdd)
    levels = np.linspace(low, high, VCO_POINTS)
    points = [(band, float(level), None) for band in range(BANDS) for level in levels]
    paths = ring.simulate(workdir, points, wire=wire, name="bands", probes=("v(p1)",), step=VCO_STEP)
    paths = ring.rerun_slow(workdir, points, paths, wire, VCO_STEP, "bands", ("v(p1)",))
    freq = np.empty((BANDS, VCO_POINTS))
    delays = []
    for (band, level, _), path in zip(points, paths):
        f_ghz, _ = ring.measure(path, vdd)
        freq[band, list(levels).index(level)] = f_ghz * 1e9
        data = waves.read_wrdata(path)
        delays.append(buffer_delay(data["time"], data["v(p1)"], data["v(out)"], vdd))
    return levels, freq, float(np.median(delays))


def curve_frequency(levels, freq, vctrl):
    """Frequency of one band at vctrl, by the quadratic through the three nearest points."""
    levels = np.asarray(levels, dtype=float)
    near = nearest_three(levels, vctrl)
    return float(np.polyval(np.polyfit(levels[near], np.asarray(freq, dtype=float)[near], 2), vctrl))


def curve_slope(levels, freq, vctrl):
    levels = np.asarray(levels, dtype=float)
    near = nearest_three(levels, vctrl)
    fit = np.polyfit(levels[near], np.asarray(freq, dtype=float)[near], 2)
    return float(np.polyval(np.polyder(fit), vctrl))


def nearest_three(levels, vctrl):
    if levels.size < 3 or np.any(np.diff(levels) <= 0):
        raise ValueError("need three or more rising vctrl points")
    first = int(np.clip(np.searchsorted(levels, vctrl) - 2, 0, levels.size - 3))
    if first + 3 < levels.size and abs(levels[first + 3] - vctrl) < abs(levels[first] - vctrl):
        first += 1
    return slice(first, first + 3)


def curve_vctrl(levels, freq, target):
    """vctrl at which one band reaches target, inside the measured window, or None."""
    levels = np.asarray(levels, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency does not rise with vctrl")
    if not freq[0] <= target <= freq[-1]:
        return None
    low, high = levels[0], levels[-1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if curve_frequency(levels, freq, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# band search and pump table
def search_count(freq_hz, ratio, cycles=SEARCH_COUNT, reference=REFERENCE_HZ):
    return int(math.floor(cycles * freq_hz / (ratio * reference)))


def search_band(preset_freq, ratio):
    """Band and count that the binary search and its final b, b + 1 step choose; preset_freq[b] is band b at
    the preset. Raises when the count ends more than SEARCH_FAST_LIMIT above SEARCH_COUNT or SEARCH_SLOW_LIMIT below."""
    if len(preset_freq) != BANDS:
        raise ValueError(f"need {BANDS} band frequencies")
    counts = [search_count(freq, ratio) for freq in preset_freq]
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if counts[trial] < SEARCH_COUNT:
            band = trial
    # a tie keeps the lower band
    if band < BANDS - 1 and abs(counts[band + 1] - SEARCH_COUNT) < abs(counts[band] - SEARCH_COUNT):
        band += 1
    if not -SEARCH_SLOW_LIMIT <= counts[band] - SEARCH_COUNT <= SEARCH_FAST_LIMIT:
        raise StepError(f"N = {ratio}: the search ends on band {band} with a count of {counts[band]}")
    return band, counts[band]


def nearest_ratio(freq_hz, ratios=RATIOS, reference=REFERENCE_HZ):
    return min(ratios, key=lambda ratio: (abs(ratio * reference - freq_hz), ratio))


def pump_code(currents, kvco_hz_per_v, ratio, design=DESIGN_GAIN):
    """Code whose Icp Kvco / N is nearest the design point; a tie takes the smaller current."""
    if not kvco_hz_per_v > 0:
        raise ValueError(f"oscillator gain {kvco_hz_per_v} Hz/V")
    if not currents or any(not amps > 0 for amps in currents.values()):
        raise ValueError("pump currents must be positive")
    return min(currents, key=lambda code: (round(abs(currents[code] * kvco_hz_per_v / ratio / design - 1), 9),
                                           currents[code]))


def band_kvco(levels, freq, target):
    """Kvco of one band where it reaches target, or at the window's end nearest to it."""
    vctrl = curve_vctrl(levels, freq, target)
    if vctrl is None:
        vctrl = levels[0] if target < freq[0] else levels[-1]
    return curve_slope(levels, freq, vctrl)


def pump_table(levels, freq, preset_v, currents, design=DESIGN_GAIN):
    """Pump code for each band, for the ratio whose target lies nearest the band's frequency at the preset."""
    table = []
    for band in range(BANDS):
        ratio = nearest_ratio(curve_frequency(levels, freq[band], preset_v))
        table.append(pump_code(currents, band_kvco(levels, freq[band], ratio * REFERENCE_HZ), ratio, design))
    return table


def table_hex(table):
    if len(table) != BANDS or any(not 0 <= code <= 15 for code in table):
        raise ValueError("need 16 codes of 0 to 15")
    return "".join(f"{code:x}" for code in reversed(table))


def read_table(path):
    """The 16 codes of a pump_table.svh, band 0 first."""
    with open(path) as handle:
        text = handle.read()
    found = re.findall(r"localparam\s+logic\s*\[63:0\]\s*PUMP_TABLE_RESET\s*=\s*64'h([0-9a-fA-F_]+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{path}: no single PUMP_TABLE_RESET of 64'h form")
    digits = found[0].replace("_", "")
    if len(digits) != BANDS:
        raise ValueError(f"{path}: {len(digits)} hex digits, expected {BANDS}")
    return [int(digit, 16) for digit in reversed(digits)]


def write_table(path, table, corner):
    text = (f"// generated by benches/model.py from the {corner} corner's oscillator and pump runs; do not edit\n"
            f"// band b's pump code is in bits [4b+3:4b]\n"
            f"localparam logic [63:0] PUMP_TABLE_RESET = 64'h{table_hex(table)};\n")
    with open(path, "w") as handle:
        handle.write(text)


def ratio_figures(levels, freq, preset_v, currents, table, filter_values, ratio):
    """Band, vctrl, Kvco and pump code of one ratio, and its linear loop."""
    band, count = search_band([curve_frequency(levels, row, preset_v) for row in freq], ratio)
    target = ratio * REFERENCE_HZ
    vctrl = curve_vctrl(levels, freq[band], target)
    if vctrl is None:
        raise StepError(f"N = {ratio}: band {band} does not reach {target / 1e9:g} GHz inside the window")
    kvco = curve_slope(levels, freq[band], vctrl)
    code = table[band]
    model = linear.Loop(currents[code], kvco, ratio, fref_hz=REFERENCE_HZ, **filter_values)
    return dict(band=band, count=count, vctrl=vctrl, kvco=kvco, code=code, icp=currents[code], loop=model,
                bandwidth=model.bandwidth_hz(), margin=model.phase_margin_deg())


def extremes(values):
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise ValueError("need finite values")
    return min(values), max(values)


# pump and bias
def pump_deck(header, netlist, vdd, vc):
    levels = {name: 0 for name in pump.DRIVEN}
    levels.update(upb=f"{vdd:g}", dnb=f"{vdd:g}")
    lines = ["* charge pump, up current of every code", *pump.header_lines(header, netlist, vdd),
             *pump.drivers(levels, vdd), "", ".control", "option abstol=1e-10", pump.alter("vc", vc),
             "op", f"echo figure idle 0 {vc:g} $&i(vunitn)",
             pump.alter("up", vdd), pump.alter("upb", 0)]
    for code in CODES:
        lines += [pump.alter(name, vdd * level) for name, level in pump.bits(code).items()]
        lines += ["op", f"echo figure up {code} {vc:g} $&i(vvc)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_static(workdir):
    vdd = ring.corner_vdd()
    log = run_deck(workdir, "pump", pump_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vdd / 2))
    figures = pump.read_figures(log)
    currents = {}
    for code in CODES:
        key = ("up", code, float(f"{vdd / 2:g}"))
        if key not in figures:
            raise StepError(f"pump: no current for code {code}")
        currents[code] = figures[key][0]
    unit = -figures[("idle", 0, float(f"{vdd / 2:g}"))][0]
    if unit <= 0 or any(amps <= 0 for amps in currents.values()):
        raise StepError("pump or bias current not positive")
    return currents, unit


def pump_currents(workdir):
    """Up current of codes 1 to 15 at vc = vdd/2, by operating points."""
    return pump_static(workdir)[0]


def both_deck(header, netlist, vdd, code):
    rise = f"0 0 {pump.BOTH_START:.4e} 0 {pump.BOTH_START + EDGE:.4e} {vdd:g}"
    fall = f"0 {vdd:g} {pump.BOTH_START:.4e} {vdd:g} {pump.BOTH_START + EDGE:.4e} 0"
    levels = {name: 0 for name in pump.DRIVEN}
    levels.update(up=f"pwl({rise})", dn=f"pwl({rise})", upb=f"pwl({fall})", dnb=f"pwl({fall})")
    levels.update({name: f"{vdd * level:g}" for name, level in pump.bits(code).items()})
    lines = ["* charge pump, up and down together", *pump.header_lines(header, netlist, vdd),
             *pump.drivers(levels, vdd), "", ".control", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", "option method=trap abstol=1e-10", pump.alter("vc", vdd / 2),
             f"tran {pump.STEP:.4e} {pump.BOTH_STOP:.4e} 0 {pump.STEP:.4e}", "wrdata both.txt i(vvc)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_mismatch(workdir, up, code=9):
    """(down - up) / up at vc = vdd/2, with down from a run with both switches on."""
    vdd = ring.corner_vdd()
    fresh(os.path.join(workdir, "both.txt"))
    run_deck(workdir, "both", both_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, code))
    data = read_run(os.path.join(workdir, "both.txt"), pump.BOTH_STOP, ["i(vvc)"])
    both = pump.window_mean(data["time"], data["i(vvc)"], pump.BOTH_START + 0.5e-9, pump.BOTH_STOP - 0.1e-9)
    up, down = pump.pump_currents(up, both)
    return (down - up) / up


def bias_start(workdir, unit):
    vdd = ring.corner_vdd()
    fresh(os.path.join(workdir, "start.txt"))
    run_deck(workdir, "start", pump.start_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    data = read_run(os.path.join(workdir, "start.txt"), pump.START_STOP, ["i(vunitn)"])
    return pump.settle_time(data["time"], -data["i(vunitn)"], unit, BIAS_TOLERANCE)


# filter
def filter_values(netlist, res_scale, cap_scale):
    """R1, C1, C2, R3 and C3 of the lpf cell with the corner's scaling, with the loads that the loop adds."""
    found, inside = {}, False
    for line in netlist.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lpf"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        name = words[0].lower()
        if inside and name in ("r1", "c1", "c2", "r3", "c3"):
            if len(words) < 4 or name in found:
                raise ValueError(f"lpf: garbled or repeated {words[0]}")
            found[name] = spice_value(words[3]) * (res_scale if name[0] == "r" else cap_scale)
    missing = {"r1", "c1", "c2", "r3", "c3"} - set(found)
    if missing:
        raise ValueError(f"lpf: no {', '.join(sorted(missing))}")
    found["c2"] += WIRE_F * cap_scale
    found["c3"] += VCO_INPUT_F
    return found


def spice_value(text):
    """The number in a value such as 10k, {12p*cap_scale} or {48.9f*cap_scale}."""
    found = re.fullmatch(r"\{?\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?\s*(\*\s*(res|cap)_scale\s*)?\}?",
                         text.strip(), re.I)
    if not found:
        raise ValueError(f"value {text!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(found.group(1)) * scale.get((found.group(2) or "").lower(), 1.0)


# detector
def pfd_clock(offsets, delay_sign):
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        rise = PFD_FIRST + cycle * PFD_PERIOD + max(delay_sign * offset, 0.0)
        fall = rise + PFD_PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def pfd_deck(header, netlist):
    stop = PFD_FIRST + len(PFD_OFFSETS) * PFD_PERIOD
    nets = ("ref", "fb", "up", "upb", "dn", "dnb")
    return "\n".join([
        "* phase detector delay and reset pulse",
        f".include {header}",
        f".include {netlist}",
        "* the static latches give no clean operating point, so the supply ramps from zero",
        "vsupply vdd 0 pwl(0 0 200p {vdd})",
        "vdrive vdd_drive 0 pwl(0 0 200p {vdd})",
        f"vref ref_in 0 {pfd_clock(PFD_OFFSETS, -1)}",
        f"vfb fb_in 0 {pfd_clock(PFD_OFFSETS, 1)}",
        f"xref 0 vdd_drive ref_in ref {KIT_BUFFER}",
        f"xfb 0 vdd_drive fb_in fb {KIT_BUFFER}",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "* the pump's switch gates",
        "Nload_up vdd up vdd vdd pmos_slvt nfin=4",
        "Nload_upb vdd upb vdd vdd pmos_slvt nfin=4",
        "Nload_dn 0 dn 0 0 nmos_slvt nfin=4",
        "Nload_dnb 0 dnb 0 0 nmos_slvt nfin=4",
        *(f"Cw_{net} {net} 0 {{0.15f*cap_scale}}" for net in nets),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap abstol=1e-10 chgtol=1e-16",
        f"tran 1p {stop:.6e} 0 2p uic",
        "wrdata pfd.txt v(ref) v(fb) v(up) v(dn)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def detector_figures(time, ref, fb, up, dn, vdd, starts, period):
    """Delay from the leading input to its output, and the width of the later output's pulse, each averaged
    over the cycles that start at starts (the first cycle clears the power-up state and is not used)."""
    level = vdd / 2
    edges = {name: (waves.crossings(time, wave, level, "rise"), waves.crossings(time, wave, level, "fall"))
             for name, wave in (("ref", ref), ("fb", fb), ("up", up), ("dn", dn))}
    delays, widths = [], []
    for start in starts:
        found = {}
        for name, (rises, falls) in edges.items():
            inside = rises[(rises >= start - period / 4) & (rises < start + period / 4)]
            if inside.size != 1:
                raise ValueError(f"{inside.size} rising edges of {name} in the cycle at {start * 1e9:.2f} ns")
            after = falls[falls > inside[0]]
            if after.size == 0:
                raise ValueError(f"{name} never falls after {inside[0] * 1e9:.3f} ns")
            found[name] = (inside[0], after[0])
        lead = found["fb"][0] - found["ref"][0]
        if lead >= 0:
            delays.append(found["up"][0] - found["ref"][0])
        if lead <= 0:
            delays.append(found["dn"][0] - found["fb"][0])
        later = "dn" if lead >= 0 else "up"
        if lead == 0:
            later = min(("up", "dn"), key=lambda name: found[name][1] - found[name][0])
        widths.append(found[later][1] - found[later][0])
    if not delays or min(delays) <= 0 or min(widths) <= 0:
        raise ValueError("no positive detector delay or pulse")
    return float(np.mean(delays)), float(np.mean(widths))


def detector(workdir):
    vdd = ring.corner_vdd()
    fresh(os.path.join(workdir, "pfd.txt"))
    run_deck(workdir, "pfd", pfd_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    stop = PFD_FIRST + len(PFD_OFFSETS) * PFD_PERIOD
    data = read_run(os.path.join(workdir, "pfd.txt"), stop, ["v(ref)", "v(fb)", "v(up)", "v(dn)"])
    starts = PFD_FIRST + PFD_PERIOD * np.arange(1, len(PFD_OFFSETS))
    return detector_figures(data["time"], data["v(ref)"], data["v(fb)"], data["v(up)"], data["v(dn)"], vdd,
                            starts, PFD_PERIOD)


# divider
def divider_delay(workdir):
    vdd = ring.corner_vdd()
    cycles = 2 * DIVIDER_RATIO * DIVIDER_PERIODS
    os.makedirs(workdir, exist_ok=True)
    path = fresh(os.path.join(workdir, "divider.txt"))
    run_deck(workdir, "divider", divider.deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                   DIVIDER_GHZ, DIVIDER_RATIO, cycles, "divider.txt",
                                                   divider.STEPS_PER_CYCLE))
    stop = divider.START + cycles / (DIVIDER_GHZ * 1e9)
    edges = divider.measure(read_run(path, stop, ["v(clk)", "v(fb)"]), vdd)
    if not divider.ratio_holds(edges["clk"], edges["fb"], 2 * DIVIDER_RATIO, periods=DIVIDER_PERIODS - 3):
        raise StepError(f"divider does not divide by {2 * DIVIDER_RATIO}")
    return float(np.mean(divider.fb_delay(edges["clk"], edges["fb"][1:])))


# oscillator start
def start_deck(band, vctrl, wire=1.0):
    body = ring.netlist_body(wire).splitlines()
    body = [line for line in body if not line.startswith((".ic", "vsup", "vbias", "vhold", "vb", "vsettle"))]
    bits = dict(zip((3, 2, 1, 0), ring.bits(band)))
    return "\n".join([
        "* oscillator start from a supply ramp",
        *body,
        "vsup vdd 0 pwl(0 0 200p {vdd})",
        "vbias vddb 0 pwl(0 0 200p {vdd})",
        f"vhold vctrl 0 pwl(0 0 200p {vctrl:.6g})",
        "* the logic holds the floor's fast settle through reset and the start of the preset",
        "vsettle settle 0 pwl(0 0 200p {vdd})",
        *(f"vb{bit} band{bit} 0 pwl(0 0 200p {{vdd*{value}}})" for bit, value in bits.items()),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {START_STEP:.3g} {START_RUN:.4g} 0 {START_STEP:.3g} uic",
        "wrdata vcostart.txt v(out)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def start_time(time, out, vdd, final_hz, tolerance=START_TOLERANCE):
    """Time from which every period of out stays within tolerance of the steady period 1/final_hz."""
    edges = waves.crossings(np.asarray(time, dtype=float), np.asarray(out, dtype=float), vdd / 2, "rise")
    if edges.size < 10:
        raise ValueError(f"{edges.size} rising edges: the ring did not start")
    if not final_hz > 0:
        raise ValueError(f"steady frequency {final_hz!r}")
    error = np.diff(edges) * final_hz - 1
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return float(edges[0])
    if outside[-1] + 1 >= error.size - 4:
        raise ValueError(f"the ring is still {error[-1] * 100:.2f} % off its steady period at the end of the run")
    return float(edges[outside[-1] + 1])


def vco_start(workdir, band, vctrl, final_hz, wire=1.0):
    vdd = ring.corner_vdd()
    fresh(os.path.join(workdir, "vcostart.txt"))
    run_deck(workdir, "vcostart", start_deck(band, vctrl, wire))
    data = read_run(os.path.join(workdir, "vcostart.txt"), START_RUN, ["v(out)"])
    return start_time(data["time"], data["v(out)"], vdd, final_hz)


# monitor
def octet_deck(header, netlist):
    stop = OCTET_SETTLE + 0.4e-9
    pulse = coarse.levels([(OCTET_SETTLE, stop)], stop + 0.3e-9)
    taps = " ".join(f"n{k}" for k in range(8))
    return "\n".join([
        "* one octet of the coarse line",
        f".include {header}",
        f".include {netlist}",
        coarse.OPTIONS,
        coarse.SUPPLY,
        f"vpulse pulse 0 {pulse}",
        f"xdrive 0 vdd pulse drive {KIT_BUFFER}",
        "xfirst drive a vdd 0 coarse_unit",
        f"xoctet a y {taps} vdd 0 coarse_octet",
        "xnext y z vdd 0 coarse_unit",
        "* each tap's inverter drives one multiplexer input",
        *(f"Nload{k} load{k} n{k} 0 0 nmos_slvt nfin=1 l=21n" for k in range(8)),
        *(f"Cw_{net} {net} 0 {{0.15f*cap_scale}}" for net in ["drive", "a", "y", "z"] + taps.split()),
        f".tran 1p {stop + 0.3e-9:.4e} 0 1p uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata octet.txt v(a) v(y)", "quit", ".endc", ".end", "",
    ])


def coarse_unit(workdir):
    """Unit delay of the coarse line from one octet, rising and falling edges averaged."""
    level = ring.corner_vdd() / 2
    os.makedirs(workdir, exist_ok=True)
    result = fresh(os.path.join(workdir, "octet.txt"))
    stop = OCTET_SETTLE + 0.7e-9
    run_deck(workdir, "octet", octet_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    data = read_run(result, stop, ["v(a)", "v(y)"])
    delays = []
    for edge, window in (("rise", (OCTET_SETTLE - 0.1e-9, OCTET_SETTLE + 0.3e-9)),
                         ("fall", (OCTET_SETTLE + 0.3e-9, stop))):
        first = coarse.one_edge(data["time"], data["v(a)"], level, window, edge)
        last = coarse.one_edge(data["time"], data["v(y)"], level, window, edge)
        delays.append((last - first) / 8)
    return float(np.mean(delays))


def coarse_line(workdir):
    """Unit and code-0 offset from the whole line at codes 0 and 63, as the coarse bench runs it."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    level = ring.corner_vdd() / 2
    os.makedirs(workdir, exist_ok=True)
    delays = {}
    for code in (0, 63):
        result = fresh(os.path.join(workdir, f"line{code}.txt"))
        data = coarse.simulate(workdir, f"line{code}", coarse.line_deck(header, netlist, result, code), result,
                               coarse.LINE_STOP)
        delays[code] = coarse.line_delay(data, (coarse.SETTLE - 0.1e-9, coarse.LINE_STOP), level)
    return (delays[63] - delays[0]) / 63, delays[0]


def gate_skew(workdir):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    os.makedirs(workdir, exist_ok=True)
    result = fresh(os.path.join(workdir, "gate.txt"))
    data = coarse.simulate(workdir, "gate", coarse.gate_deck(header, netlist, result), result, coarse.IDLE[1])
    interval, period, _ = coarse.gate_interval(data, "v(ext)", (0.4e-9, coarse.CYCLE), ring.corner_vdd() / 2)
    return interval - period


def vernier_deck(header, netlist, vdd, deltas, wire=1.0):
    """The first cells of the Vernier line, each sense output loading a retime flop, over a few intervals."""
    start, stop = [(0, 0)], [(0, 0)]
    for slot, delta in enumerate(deltas):
        base = vernier.SETTLE + slot * VERNIER_SLOT
        vernier.pulse(stop, base + vernier.CLEAR_RISE, base + vernier.CLEAR_FALL, vdd)
        vernier.pulse(start, base + vernier.LAUNCH, base + vernier.LAUNCH + VERNIER_HIGH, vdd)
        vernier.pulse(stop, base + vernier.LAUNCH + delta, base + vernier.LAUNCH + delta + VERNIER_HIGH, vdd)
    cells = []
    for cell in range(VERNIER_CELLS + 1):
        inputs = ("start_d", "stop_d") if cell == 0 else (f"start{cell - 1}", f"stop{cell - 1}")
        cells.append(f"xcell{cell} {inputs[0]} {inputs[1]} start{cell} stop{cell} h{cell} vdd vss vernier_cell "
                     f"wire={wire:g}")
        cells.append(f"xflop{cell} h{cell} vss vdd q{cell} vdd vss retime_flop")
    nets = ["start_d", "stop_d"] + [f"{kind}{cell}" for cell in range(VERNIER_CELLS + 1) for kind in ("h", "q")]
    taps = ["start_d", "stop_d"] + [f"{kind}{cell}" for cell in range(VERNIER_CELLS - 1) for kind in ("start", "stop")]
    end = vernier.SETTLE + len(deltas) * VERNIER_SLOT
    return "\n".join([
        "* vernier step and offset from the first cells and a few intervals",
        f".include {header}",
        f".include {netlist}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vstart start_in 0 {vernier.pwl(start)}",
        f"vstop stop_in 0 {vernier.pwl(stop)}",
        f"xstart vss vdd start_in start_d {KIT_BUFFER}",
        f"xstop vss vdd stop_in stop_d {KIT_BUFFER}",
        "* one cell more than is measured, so the last measured one sees its real load",
        *cells,
        # start_d and stop_d are line nets, so they follow wire as in the monitor
        *(f"Cw_{net} {net} vss {{0.15f*cap_scale*{wire:g}}}" for net in nets[:2]),
        *(f"Cw_{net} {net} vss {{0.15f*cap_scale}}" for net in nets[2:]),
        ".ic " + " ".join(f"v(h{cell})=0" for cell in range(VERNIER_CELLS + 1)),
        # the default abstol and chgtol cost six or seven newton iterations a point here, against three
        ".options method=trap abstol=1e-10 chgtol=1e-16",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {end:.4e} 0 1p uic",
        "wrdata vernier.txt " + " ".join([f"v({tap})" for tap in taps]
                                         + [f"v(h{cell})" for cell in range(VERNIER_CELLS)]),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def vernier_figures(gaps, hits):
    """Step and sense offset of the line from the interval at each cell's input and the hit it gave.

    gaps[slot][k] is stop less start at cell k's input (s) and hits[slot][k] its bit. The step is the mean fall of
    the gap from cell to cell, and the offset lies between the largest gap read as 0 and the smallest read as 1."""
    gaps = np.asarray(gaps, dtype=float)
    hits = np.asarray(hits)
    if gaps.ndim != 2 or gaps.shape != hits.shape or gaps.shape[1] < 3:
        raise ValueError("need one gap and one hit for each cell of each slot")
    if not np.all(np.isfinite(gaps)) or not np.all((hits == 0) | (hits == 1)):
        raise ValueError("gaps must be finite and hits 0 or 1")
    cells = np.arange(gaps.shape[1])
    steps = [-np.polyfit(cells, row, 1)[0] for row in gaps]
    ones, zeros = gaps[hits == 1], gaps[hits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("every bit read the same, so the offset is not bracketed")
    if zeros.max() >= ones.min():
        raise ValueError("a larger interval read 0 than one read 1")
    return float(np.mean(steps)), float(0.5 * (zeros.max() + ones.min()))


def vernier_step(workdir, deltas_ps=VERNIER_DELTAS_PS, wire=1.0):
    vdd = ring.corner_vdd()
    os.makedirs(workdir, exist_ok=True)
    fresh(os.path.join(workdir, "vernier.txt"))
    deltas = np.array(deltas_ps) * 1e-12
    run_deck(workdir, "vernier", vernier_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, deltas,
                                              wire))
    end = vernier.SETTLE + len(deltas) * VERNIER_SLOT
    data = read_run(os.path.join(workdir, "vernier.txt"), end, ["v(start_d)", "v(stop_d)"])
    time, half = data["time"], vdd / 2
    starts = ["v(start_d)"] + [f"v(start{cell})" for cell in range(VERNIER_CELLS - 1)]
    stops = ["v(stop_d)"] + [f"v(stop{cell})" for cell in range(VERNIER_CELLS - 1)]
    gaps, hits = [], []
    for slot in range(len(deltas)):
        base = vernier.SETTLE + slot * VERNIER_SLOT
        row = []
        for start, stop in zip(starts, stops):
            # the stop taps also carry the clear pulse, so each stop edge is taken next to its start edge
            first = coarse.one_edge(time, data[start], half, (base + vernier.LAUNCH - 50e-12, base + VERNIER_SAMPLE))
            edges = waves.crossings(time, data[stop], half, "rise")
            near = edges[np.abs(edges - first) < 100e-12]
            if near.size != 1:
                raise StepError(f"{near.size} stop edges within 100 ps of the start edge at {first * 1e9:.3f} ns")
            row.append(near[0] - first)
        gaps.append(row)
        sample = base + VERNIER_SAMPLE
        levels = [float(np.interp(sample, time, data[f"v(h{cell})"])) for cell in range(VERNIER_CELLS)]
        if any(abs(level - half) < 0.3 * vdd for level in levels):
            raise StepError("a hit is not at a logic level when sampled")
        hits.append([int(level > half) for level in levels])
    # kit buffers drive cell 0 here, not the coarse line's output stage, so its offset is left out of the bracket
    return vernier_figures(np.asarray(gaps)[:, 1:], np.asarray(hits)[:, 1:])


# parameters
def parameter_names():
    return cold_start.parameter_names(VCO_POINTS)


def write_params(path, params, names, comments):
    """Writes exactly the listed names; a missing or non-finite value fails."""
    missing = [name for name in names if name not in params]
    if missing:
        raise ValueError(f"parameters: no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in comments]
    for name in names:
        value = params[name]
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise ValueError(f"parameter {name} is not a finite number: {value!r}")
        lines.append(f"{name} {float(value):.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def characterise(workdir, wire=1.0, whole_line=False):
    """Every parameter of the real-number models at the running corner; writes params.txt in workdir.

    The result also holds preset_settle_time_s, the time to within 1 mV, which is not a model parameter."""
    vdd = ring.corner_vdd()
    res_scale = float(os.environ["SIGNOFF_RES_SCALE"])
    cap_scale = float(os.environ["SIGNOFF_CAP_SCALE"])
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()

    levels, freq, buf_delay = oscillator(os.path.join(workdir, "oscillator"), wire)
    currents, unit = pump_static(os.path.join(workdir, "pump"))
    mismatch = pump_mismatch(os.path.join(workdir, "pump"), currents[9])
    started = bias_start(os.path.join(workdir, "pump"), unit)
    pfd_delay, pfd_reset = detector(os.path.join(workdir, "pfd"))
    div_delay = divider_delay(os.path.join(workdir, "divider"))
    passives = filter_values(netlist, res_scale, cap_scale)
    held = preset.measure(os.path.join(workdir, "preset"), network_run=True)
    to_series, to_vc = held["conductances"]
    middle_band = BANDS // 2
    ring_start = vco_start(os.path.join(workdir, "vcostart"), middle_band, held["preset_v"],
                           curve_frequency(levels, freq[middle_band], held["preset_v"]), wire)
    floor = ramp.release_floor(os.path.join(workdir, "floor"), wire)
    step, offset = vernier_step(os.path.join(workdir, "vernier"), wire=wire)
    notes = []
    if whole_line:
        unit_delay, line_offset = coarse_line(os.path.join(workdir, "coarse"))
        skew = gate_skew(os.path.join(workdir, "gate"))
    else:
        unit_delay, line_offset, skew = coarse_unit(os.path.join(workdir, "coarse")), 0.0, 0.0
        notes.append("coarse_offset_s and gate_skew_s are not simulated in this run (the whole coarse line and the "
                     "gate take several CPU minutes), so they hold the matched paths' design value of 0; "
                     "coarse_unit_s comes from one octet of the line")

    params = dict(vdd=vdd, vctrl_low=levels[0], vctrl_high=levels[-1], vco_points=VCO_POINTS)
    params.update({f"vco_v_{k}": level for k, level in enumerate(levels)})
    params.update({f"vco_f_{band}_{k}": freq[band, k] for band in range(BANDS) for k in range(VCO_POINTS)})
    params.update({f"icp_{code}": amps for code, amps in currents.items()})
    params.update(passives)
    params.update(vco_start_s=ring_start, cp_mismatch=mismatch, pfd_reset_s=pfd_reset, pfd_delay_s=pfd_delay,
                  preset_v=held["preset_v"], preset_settle_s=passives["c1"] / to_series, preset_r=1 / to_vc,
                  preset_step_v=held["step"], div_delay_s=div_delay, buf_delay_s=buf_delay, bias_start_s=started,
                  coarse_unit_s=unit_delay, coarse_offset_s=line_offset, vernier_step_s=step,
                  vernier_offset_s=offset, gate_skew_s=skew, floor_freq_error=floor["freq_error"],
                  floor_tau_s=floor["tau_s"])
    params["preset_settle_time_s"] = held["settle"]
    write_params(os.path.join(workdir, "params.txt"), params, parameter_names(), header_lines(notes))
    return params


def header_lines(notes=()):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    return [f"generated by benches/model.py at the {corner} corner; do not edit", *notes]


def curves_of(params):
    points = int(params["vco_points"])
    levels = np.array([params[f"vco_v_{k}"] for k in range(points)])
    freq = np.array([[params[f"vco_f_{band}_{k}"] for k in range(points)] for band in range(BANDS)])
    return levels, freq


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--write-table", help="the rtl's pump table, from the typical corner only")
    parser.add_argument("--write-params", help="a copy of params.txt, from the typical corner only")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"]
    if (args.write_table or args.write_params) and corner != "tt":
        parser.error("the committed table and parameters come from the typical corner")
    workdir = os.environ["SIGNOFF_DIR"]

    params = characterise(workdir, args.wire, whole_line=bool(args.write_params))
    levels, freq = curves_of(params)
    currents = {code: params[f"icp_{code}"] for code in CODES}
    filter_set = {name: params[name] for name in ("r1", "c1", "c2", "r3", "c3")}
    table = pump_table(levels, freq, params["preset_v"], currents)
    write_table(os.path.join(workdir, "pump_table.svh"), table, corner)
    if args.write_table:
        write_table(args.write_table, table, corner)
    if args.write_params:
        write_params(args.write_params, params, parameter_names(), header_lines())
        cold_start.read_params(args.write_params)

    # after reset the chip runs on the rtl's table, which comes from the typical corner
    reset_table = read_table(RTL_TABLE)
    rows = {ratio: ratio_figures(levels, freq, params["preset_v"], currents, reset_table, filter_set, ratio)
            for ratio in RATIOS}
    for band, code in enumerate(table):
        print(f"table_b{band} = {code}")
    print(f"table_differs = {sum(own != reset for own, reset in zip(table, reset_table))}")
    for ratio, row in rows.items():
        print(f"bandwidth_mhz = {row['bandwidth'] / 1e6:.4f}")
        print(f"phase_margin_deg = {row['margin']:.3f}")
    for ratio, row in rows.items():
        print(f"band_n{ratio} = {row['band']}")
        print(f"count_n{ratio} = {row['count']}")
        print(f"vctrl_n{ratio}_v = {row['vctrl']:.4f}")
        print(f"kvco_n{ratio}_ghz_per_v = {row['kvco'] / 1e9:.4f}")
        print(f"code_n{ratio} = {row['code']}")
        print(f"icp_n{ratio}_ua = {row['icp'] * 1e6:.3f}")
        print(f"bandwidth_n{ratio}_mhz = {row['bandwidth'] / 1e6:.4f}")
        print(f"phase_margin_n{ratio}_deg = {row['margin']:.3f}")
        print(f"crossover_n{ratio}_mhz = {row['loop'].crossover_hz() / 1e6:.4f}")
    low, high = extremes(row["bandwidth"] for row in rows.values())
    print(f"bandwidth_min_mhz = {low / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {high / 1e6:.4f}")
    print(f"phase_margin_min_deg = {extremes(row['margin'] for row in rows.values())[0]:.3f}")
    print_block_figures(params)
    sys.stdout.flush()

    lock_times(workdir, rows)
    print(f"cpu_before_noise_s = {cpu_seconds():.1f}")
    noise(workdir, rows[NOISE_RATIO], args.wire)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_block_figures(params):
    print(f"icp9_ua = {params['icp_9'] * 1e6:.4f}")
    print(f"cp_mismatch_pct = {params['cp_mismatch'] * 100:.3f}")
    print(f"pfd_delay_ps = {params['pfd_delay_s'] * 1e12:.2f}")
    print(f"pfd_reset_ps = {params['pfd_reset_s'] * 1e12:.2f}")
    print(f"div_delay_ps = {params['div_delay_s'] * 1e12:.2f}")
    print(f"buf_delay_ps = {params['buf_delay_s'] * 1e12:.2f}")
    print(f"bias_start_ns = {params['bias_start_s'] * 1e9:.2f}")
    print(f"vco_start_ns = {params['vco_start_s'] * 1e9:.2f}")
    print(f"preset_v = {params['preset_v']:.5f}")
    print(f"preset_settle_ns = {params['preset_settle_time_s'] * 1e9:.2f}")
    print(f"floor_freq_error_pct = {params['floor_freq_error'] * 100:.4f}")
    print(f"floor_tau_us = {params['floor_tau_s'] * 1e6:.3f}")
    print(f"preset_step_mv = {params['preset_step_v'] * 1e3:.4f}")
    print(f"preset_c1_tau_ns = {params['preset_settle_s'] * 1e9:.2f}")
    print(f"preset_r_kohm = {params['preset_r'] / 1e3:.3f}")
    print(f"coarse_unit_ps = {params['coarse_unit_s'] * 1e12:.3f}")
    print(f"coarse_offset_ps = {params['coarse_offset_s'] * 1e12:.3f}")
    print(f"vernier_step_ps = {params['vernier_step_s'] * 1e12:.3f}")
    print(f"vernier_offset_ps = {params['vernier_offset_s'] * 1e12:.3f}")
    print(f"gate_skew_ps = {params['gate_skew_s'] * 1e12:.3f}")
    print(f"r1_kohm = {params['r1'] / 1e3:.4f}")
    print(f"c1_pf = {params['c1'] * 1e12:.4f}")


def lock_times(workdir, rows):
    """Cold start of every ratio in the real-number models with the rtl, from this run's params.txt."""
    params_path = os.path.join(workdir, "params.txt")
    for ratio in rows:
        found = cold_start.lock_time(os.path.join(workdir, f"cold_n{ratio}"), params_path, ratio)
        print(f"lock_time_us = {found['lock_time_s'] * 1e6:.4f}")
        print(f"lock_time_n{ratio}_us = {found['lock_time_s'] * 1e6:.4f}")
        for phase in ("reset_wait_s", "search_s", "settle_s", "detect_s"):
            print(f"{phase[:-2]}_n{ratio}_us = {found[phase] * 1e6:.4f}")
        print(f"cold_band_n{ratio} = {found['band']:.0f}")
        sys.stdout.flush()
        if found["band"] != rows[ratio]["band"]:
            print(f"model: N = {ratio}: the cold start chose band {found['band']:.0f}, the search emulation "
                  f"{rows[ratio]['band']}", file=sys.stderr)


def noise(workdir, row, wire):
    """Random jitter at 4 GHz from the noise budget, with the band and vctrl that the search and the loop reach."""
    from model import noise as budget
    found = budget.budget(os.path.join(workdir, "noise"), row["loop"], wire=wire, band=row["band"], vctrl=row["vctrl"])
    for name, value in found["sources"].items():
        print(f"rj_{name}_ps = {value:.4f}")
    print(f"rj_ps = {found['rj_ps']:.4f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ring.SimulationError, StepError, cold_start.ColdStartError, ValueError, KeyError, OSError,
            RuntimeError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
