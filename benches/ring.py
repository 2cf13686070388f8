import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import waves

WINDOW_MARGIN = 0.2
SETTLE = 0.5e-9
STOP = 2.3e-9
STOP_LOW_BANDS = 3.0e-9
LOW_BANDS = 4
# trap reads the frequency low by 1.3 to 3.2 times (f x step) squared, which at 2 ps is about 0.015 % at
# 4 GHz and 0.1 % at the fastest point (band 15 at ff), against 0.004 % and 0.024 % at 1 ps
STEP = 2.0e-12
SECANT_STEPS = 8
TOLERANCE = 1.0e-3
KVCO_DELTA = 0.02
# the loop rounds 27 / Kvco to its pump code, and at tt Kvco lies 0.005 to 0.016 % above the rounding edge
# at 6.0; 2 ps reads Kvco 0.05 % low and flips the code, so Kvco keeps the 1 ps step
KVCO_STEP = 1.0e-12
# in the osc tables of every corner the reach from three points of a curve came within 6.2 mV of the
# reach from seven
REACH_MARGIN = 0.02

_LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no simulations run|unable to open|undefined parameter|"
                        r"too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


BENCH_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def environment(wire_scale=1.0, error=SimulationError):
    # the sign-off's variables for a command bench, and the wire scale
    missing = [name for name in BENCH_VARIABLES if not os.environ.get(name)]
    if missing:
        raise error(f"not set: {' '.join(missing)}")
    if not wire_scale > 0:
        raise ValueError(f"wire scale {wire_scale} is not positive")
    return {name: os.environ[name] for name in BENCH_VARIABLES} | {"WIRE": f"{wire_scale:g}"}


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])


def window(vdd=None):
    vdd = corner_vdd() if vdd is None else vdd
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def bits(band):
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is outside 0..15")
    return [(band >> k) & 1 for k in (3, 2, 1, 0)]


def netlist_body(wire=1, supply=None, vctrl_filter=False):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if supply:
        amplitude, freq = supply
        source = f"vsup vdd 0 dc {{vdd}} sin({{vdd}} {amplitude:g} {freq:g})"
        bias_source = f"vbias vddb 0 dc {{vdd}} sin({{vdd}} {amplitude:g} {freq:g})"
    else:
        source = "vsup vdd 0 {vdd}"
        bias_source = "vbias vddb 0 {vdd}"
    if vctrl_filter:
        control = ["vhold vhold 0 0.35", "r3 vhold vctrl {10k*res_scale}", "c3 vctrl 0 {100f*cap_scale}"]
    else:
        control = ["vhold vctrl 0 0.35"]
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        source,
        bias_source,
        *control,
        "vb3 band3 0 0",
        "vb2 band2 0 0",
        "vb1 band1 0 0",
        "vb0 band0 0 0",
        "* the logic releases the floor's fast settle before the search, so every run from an operating point has it low",
        "vsettle settle 0 0",
        "xbias pbias nbias vddb 0 bias",
        f"xvco vctrl band3 band2 band1 band0 pbias settle p1 p2 p3 vdd 0 vco wire={wire:g}",
        "xbuf p1 p2 p3 out div mon vdd 0 buf",
        "cload out 0 20f",
        "cdiv div 0 1f",
        "cmon mon 0 1f",
        f".ic v(p1)=0 v(p2)={corner_vdd() / 2:.4g}",
    ])


def simulate(workdir, points, wire=1, stop=None, step=STEP, supply=None, vctrl_filter=False, name="ring", probes=()):
    """One transient per point (band, vctrl, vdd) in a single ngspice; supply is (amplitude, Hz) of a
    sinusoid on vdd. Returns the wrdata paths."""
    os.makedirs(workdir, exist_ok=True)
    # gmin stepping took 600 to 800 Newton iterations in every operating point; source stepping finds the
    # same point (frequencies within 6 ppm) in about 80
    lines = ["set wr_singlescale", "set wr_vecnames", "option method=trap gminsteps=0"]
    outputs = []
    for index, (band, vctrl, vdd) in enumerate(points):
        vdd = corner_vdd() if vdd is None else vdd
        for bit, value in zip((3, 2, 1, 0), bits(band)):
            lines.append(f"alter vb{bit} dc={value * vdd:.6g}")
        if not supply:
            lines.append(f"alter vsup dc={vdd:.6g}")
            lines.append(f"alter vbias dc={vdd:.6g}")
        lines.append(f"alter vhold dc={vctrl:.6g}")
        # the slow bands run longer to see enough periods
        length = stop or (STOP_LOW_BANDS if band < LOW_BANDS else STOP)
        lines.append(f"tran {step:.4g} {length:.4g} 0 {step:.4g}")
        path = f"{name}_{index}.txt"
        lines.append(" ".join([f"wrdata {path} v(out) i(vsup) v(vctrl)", *probes]))
        lines.append("destroy all")
        outputs.append(os.path.join(workdir, path))
    deck = "\n".join([f"* {name}", netlist_body(wire, supply, vctrl_filter),
                      ".control", *lines, "quit", ".endc", ".end", ""])
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)
    run_deck(workdir, name, deck)
    return outputs


def run_deck(workdir, name, text):
    """Writes and runs one deck in workdir; its log is kept beside it and any ngspice failure raises."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, f"{name}.sp"), "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    check_log(log, done.returncode)
    return log


def check_log(log, returncode=0):
    found = _LOG_ERROR.search(log)
    if returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {returncode}"
        raise SimulationError(f"ngspice failed: {reason}")


def measure(path, vdd=None, settle=SETTLE, minimum_edges=4):
    """Frequency in GHz and mean supply current in A of one run, over whole periods after settling."""
    vdd = corner_vdd() if vdd is None else vdd
    data = waves.read_wrdata(path)
    for column in ("v(out)", "i(vsup)"):
        if column not in data:
            raise ValueError(f"{path}: no column {column}")
    time = data["time"]
    late = time >= settle
    edges = waves.crossings(time[late], data["v(out)"][late], vdd / 2, "rise")
    if len(edges) < minimum_edges:
        raise ValueError(f"{path}: {len(edges)} rising edges after settling, the ring did not run")
    span = (time >= edges[0]) & (time <= edges[-1])
    current = -np.trapezoid(data["i(vsup)"][span], time[span]) / np.ptp(time[span])
    return waves.frequency(edges) / 1e9, current


def rising_edges(path, vdd=None, settle=SETTLE):
    vdd = corner_vdd() if vdd is None else vdd
    data = waves.read_wrdata(path)
    if "v(out)" not in data:
        raise ValueError(f"{path}: no column v(out)")
    late = data["time"] >= settle
    return waves.crossings(data["time"][late], data["v(out)"][late], vdd / 2, "rise")


def longer_run(edges, length, minimum_edges=4):
    """Run length that holds minimum_edges + 2 periods after settling, from the edges of a run that was too short,
    and at least twice the first length."""
    if len(edges) >= 2:
        period = float(np.mean(np.diff(edges)))
        return max(2 * length, SETTLE + (minimum_edges + 2) * period)
    return 4 * length


def rerun_slow(workdir, points, paths, wire=1, step=STEP, name="ring", probes=()):
    """The paths of simulate, with every run that has too few edges run once more for long enough.

    A band far below the design range (a crossing, or a wrong capacitor) can be too slow for the fixed window."""
    complete = []
    for index, ((band, vctrl, vdd), path) in enumerate(zip(points, paths)):
        edges = rising_edges(path, vdd)
        if len(edges) < 4:
            length = STOP_LOW_BANDS if band < LOW_BANDS else STOP
            path = simulate(workdir, [(band, vctrl, vdd)], wire=wire, stop=longer_run(edges, length), step=step,
                            name=f"{name}_long{index}", probes=probes)[0]
        complete.append(path)
    return complete


def sweep(workdir, points, wire=1, name="ring", step=STEP):
    paths = rerun_slow(workdir, points, simulate(workdir, points, wire=wire, step=step, name=name), wire, step, name)
    return [measure(path, vdd) for (_, _, vdd), path in zip(points, paths)]


def frequency(workdir, band, vctrl, vdd=None, wire=1):
    return sweep(workdir, [(band, vctrl, vdd)], wire=wire, name="point")[0][0]


def reach(vctrl, freq, target):
    """Control voltage at which one band's curve meets target, and whether it meets it inside the points."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.size < 2 or vctrl.shape != freq.shape:
        raise ValueError("need at least two points")
    slope, offset = np.polyfit(vctrl, freq, 1)
    if slope <= 0:
        raise ValueError("frequency does not rise with vctrl")
    inside = freq[0] <= target <= freq[-1]
    return (float(np.interp(target, freq, vctrl)) if inside else (target - offset) / slope), inside


def nearest_band(curves, target):
    """Band whose curve reaches target closest to mid-window; curves maps band -> (vctrl, f_ghz)."""
    best = None
    for band, (vctrl, freq) in sorted(curves.items()):
        try:
            point, _ = reach(vctrl, freq, target)
        except ValueError as failure:
            raise ValueError(f"band {band}: {failure}") from None
        distance = abs(point - 0.5 * (vctrl[0] + vctrl[-1]))
        if best is None or distance < best[0]:
            best = (distance, band, float(point))
    if best is None:
        raise ValueError("no band curves")
    return best[1], best[2]


def holding(curves, target):
    """Bands whose curve spans target.

    Such a band reaches target inside the window, so nearer mid-window than any band that has to
    extrapolate past an end, and nearest_band needs no other."""
    return sorted(band for band, (_, freq) in curves.items() if min(freq) <= target <= max(freq))


def refine(curves, target, more, margin=REACH_MARGIN):
    """Curves nearest_band needs, with every point for the bands that may reach target nearest mid-window.

    curves maps band -> (vctrl, f_ghz) on a few levels, and more(band) returns that band's curve on every
    level. Bands are refined in order of their coarse distance from mid-window until the next one's
    exceeds the best refined distance by margin."""
    spanning = holding(curves, target)
    if not spanning:
        return dict(curves)

    def distance(vctrl, freq):
        return abs(reach(vctrl, freq, target)[0] - 0.5 * (vctrl[0] + vctrl[-1]))

    chosen = {band: curves[band] for band in spanning}
    best = math.inf
    for band in sorted(spanning, key=lambda band: distance(*curves[band])):
        if distance(*curves[band]) > best + margin:
            break
        chosen[band] = more(band)
        best = min(best, distance(*chosen[band]))
    return chosen


def search_bands(workdir, target_ghz, wire=1):
    """Window-end curves of the bands that span target_ghz, found by bisection on the band code.

    Every curve rises with the code, so the bands that span a frequency are neighbours. All 16 bands
    are swept instead when no band spans it or the measured ends break that order."""
    low, high = window()
    found = {}

    def measure_end(band, level):
        if (band, level) not in found:
            found[band, level] = sweep(workdir, [(band, level, None)], wire=wire, name="bands")[0][0]
        return found[band, level]

    def curve(band):
        return [low, high], [measure_end(band, low), measure_end(band, high)]

    first = None
    bottom, top = 0, 15
    while bottom <= top and first is None:
        band = (bottom + top) // 2
        if measure_end(band, high) < target_ghz:
            bottom = band + 1
        elif measure_end(band, low) > target_ghz:
            top = band - 1
        else:
            first = band

    curves = {}
    if first is not None:
        curves[first] = curve(first)
        band = first - 1
        while band >= 0 and measure_end(band, high) >= target_ghz:
            curves[band] = curve(band)
            band -= 1
        band = first + 1
        while band <= 15 and measure_end(band, low) <= target_ghz:
            curves[band] = curve(band)
            band += 1

    # bands in code order must rise at both ends
    ends = sorted(found.items())
    for level in (low, high):
        row = [value for (band, at), value in ends if at == level]
        if any(later <= earlier for earlier, later in zip(row, row[1:])):
            curves = {}
    if not curves:
        points = [(band, level, None) for band in range(16) for level in (low, high)]
        results = sweep(workdir, points, wire=wire, name="bands")
        curves = {band: ([low, high], [results[2 * band][0], results[2 * band + 1][0]]) for band in range(16)}
    return curves


def secant(function, target, first, second, low, high, steps=SECANT_STEPS, tolerance=TOLERANCE):
    """Solves function(x) = target by secant steps, clamped to [low, high]; returns (x, value)."""
    x0, x1 = first, second
    y0, y1 = function(x0), function(x1)
    for _ in range(steps):
        if abs(y1 - target) <= tolerance * abs(target):
            return x1, y1
        if y1 == y0:
            raise ValueError("secant: flat curve, no slope to follow")
        x2 = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
        x2 = min(max(x2, low), high)
        if x2 == x1:
            break
        x0, y0, x1, y1 = x1, y1, x2, function(x2)
    if abs(y1 - target) > tolerance * abs(target):
        raise ValueError(f"secant: {y1:.4g} after {steps} steps, target {target:.4g}")
    return x1, y1


def tune(workdir, target_ghz, wire=1, curves=None):
    low, high = window()
    if curves is None:
        curves = search_bands(workdir, target_ghz, wire)
    band, guess = nearest_band(curves, target_ghz)
    guess = min(max(guess, low), high)
    currents = {}

    def run(vctrl):
        f_ghz, current = sweep(workdir, [(band, vctrl, None)], wire=wire, name="point")[0]
        currents[vctrl] = current
        return f_ghz

    other = guess + (0.02 if guess < 0.5 * (low + high) else -0.02)
    vctrl, f_ghz = secant(run, target_ghz, guess, other, low, high)
    power_mw = currents[vctrl] * corner_vdd() * 1e3
    upper, lower = (sweep(workdir, [(band, vctrl + sign * KVCO_DELTA, None)], wire=wire, name="kvco",
                          step=KVCO_STEP)[0][0] for sign in (1, -1))
    return dict(band=band, vctrl=vctrl, f_ghz=f_ghz, kvco_ghz_per_v=(upper - lower) / (2 * KVCO_DELTA),
                power_mw=power_mw)


def cpu_seconds():
    """User and system time of every finished simulation this process started."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def band_span(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or not np.all(np.isfinite(freq)):
        raise ValueError("need at least two finite frequencies")
    return float(freq.min()), float(freq.max())


def overlap_pct(table):
    """Smallest overlap of adjacent bands as a share of the lower band's span; table maps band -> f_ghz list."""
    bands = sorted(table)
    if len(bands) < 2:
        raise ValueError("need at least two bands")
    worst = math.inf
    for lower, upper in zip(bands, bands[1:]):
        low_min, low_max = band_span(table[lower])
        high_min, high_max = band_span(table[upper])
        # the search needs the bands in order, so an upper band that does not reach above the lower one
        # has no overlap to speak of
        if high_max <= low_max or high_min <= low_min:
            raise ValueError(f"band {upper} ({high_min:.3f} to {high_max:.3f} GHz) does not lie above "
                             f"band {lower} ({low_min:.3f} to {low_max:.3f} GHz)")
        worst = min(worst, 100.0 * (low_max - high_min) / (low_max - low_min))
    return worst


def tone(time, value, freq):
    """Amplitude and mean of the component of value at freq, by a least-squares sine and cosine fit."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 4:
        raise ValueError("need at least four matching samples")
    if not np.all(np.isfinite(value)):
        raise ValueError("value that is not finite")
    if np.ptp(time) * freq < 1:
        raise ValueError("samples cover less than one cycle of the tone")
    omega = 2 * np.pi * freq
    basis = np.column_stack([np.ones_like(time), np.sin(omega * time), np.cos(omega * time)])
    (mean, sine, cosine), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(np.hypot(sine, cosine)), float(mean)
