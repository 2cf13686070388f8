"""Random jitter budget of the loop at 4 GHz, an estimate from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in a transient, so no figure here is a
measured jitter. The reference is taken as noiseless.
"""
import argparse
import csv
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# appended, because benches/model.py would shadow this package if benches/ came first
BENCHES = os.path.join(ROOT, "benches")
if BENCHES not in sys.path:
    sys.path.append(BENCHES)
import ring
import waves

BOLTZMANN = 1.380649e-23
OUTPUT_HZ = 4e9
LOW_HZ = 1e4
HIGH_HZ = 125e6
REFERENCE_HZ = 250e6

# kicks on p1, one every few cycles so that each edge shift is read from clean cycles on both sides; 21 is a
# Fibonacci number, so the golden-section phases leave the same largest gap as 30 kicks (0.056 of a cycle)
KICKS = 21
KICK_CYCLES = 5
SKIP_CYCLES = 2
KICK_CHARGE = 1e-15
GOLDEN = (3 - math.sqrt(5)) / 2
MAX_GAP = 2 * math.pi / 8
KICK_WIDTH = 3e-12
SETTLE = 3e-9
PERIOD_WINDOW = 2e-9
KICK_EDGE = 1e-12
# the kicks' 1 ps edges are breakpoints of the 2 ps runs, which move the rms of the sensitivity by 0.2 % or less,
# inside the scatter between its odd and even kicks
STEP = 2e-12

# gmin stepping took about 1,200 Newton iterations for each operating point of the ring, source stepping about 230
# for the same point (noise spectra within 1e-8)
OPTIONS = "method=trap gminsteps=0"

# a step of current drawn from the ring supply gives the oscillator's gain to tail current
TAIL_STEP = 10e-6
TAIL_SETTLE = 0.5e-9
TAIL_WINDOW = 2e-9

BIAS_POINTS = 16
NOISE_SWEEP = "dec 10 1k 1g 1"
# above the flicker corner of every device here, so taken as each device's white level
WHITE_HZ = 1e9
GRID_POINTS_PER_DECADE = 50

# both pump halves conduct only for the detector's reset pulse in lock
PUMP_ON = 50e-12

# divider, detector and buffer: thermal noise on each switching node, read through the edge's slope
EDGE_NODE_F = 1e-15
EDGE_TIME = 15e-12
DIVIDER_DETECTOR_STAGES = 12
BUFFER_STAGES = 3

RING_GROUPS = (("ring_nmos", ("n.xvco.nn",)), ("ring_pmos", ("n.xvco.np",)),
               ("bank", ("n.xvco.na", "n.xvco.nb", "n.xvco.nc")))
TAIL_GROUPS = (("floor", ("n.xvco.nfix",)), ("floor_filter", ("r.xvco.rpb",)),
               ("floor_reference", ("n.xvco.nsense", "n.xvco.nfollow", "r.xvco.rsense", "n.xvco.nsupply",
                                    "n.xvco.nfeed", "n.xvco.nstart")),
               ("floor_mix", ("n.xvco.nsum", "n.xvco.nmix")), ("bias", ("n.xbias.", "r.xbias.")),
               ("tail_mirror", ("n.xvco.nmt", "n.xvco.nmd")), ("vtoi", ("n.xvco.nvi", "r.xvco.rvi")),
               ("startup", ("n.xvco.nt", "n.xvco.nr", "n.xvco.nfast", "n.xvco.nsw")))
# ring devices also return their current through vring, which the ring's node kicks already cover
TAIL_SKIP = ("n.xvco.nn", "n.xvco.np")
SUFFIXES = ("_id", "_1overf", "_thermal", "_rd", "_rs", "_rg", "_igs", "_igd", "_igb", "_igbs", "_igbd",
            "_corl", "_flicker")


class NoiseError(RuntimeError):
    pass


# files

def read_raw(path):
    """Vectors of an ASCII ngspice raw file with one plot, by lower-case name; complex values come back as such."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if "Values:\n" not in text:
        raise ValueError(f"{path}: no values")
    header, values = text.split("Values:\n", 1)
    lines = header.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next((line for line in lines if line.startswith("Flags:")), "Flags: real")
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1].lower() for k in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: garbled header") from None
    complex_values = "complex" in flags
    words = values.split()
    if count < 2 or points < 2 or len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} words for {points} points of {count} variables")
    table = np.empty((points, count), dtype=complex if complex_values else float)
    try:
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ValueError
            for column, word in enumerate(row[1:]):
                if complex_values:
                    real, imaginary = word.split(",")
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(word)
    except ValueError:
        raise ValueError(f"{path}: garbled value in point {point}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value that is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def device_spectra(data):
    """Output noise density (A/sqrt(Hz) through the unit transresistance) of each device of a .noise run."""
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise ValueError("not a .noise spectrum: no frequency or onoise_spectrum")
    names = {name[len("onoise_"):] for name in data if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {name for name in names
               if not any(name.endswith(suffix) and name[:-len(suffix)] in names for suffix in SUFFIXES)}
    if not devices:
        raise ValueError("no noise of single devices; the analysis needs a points-per-summary argument")
    return np.real(data["frequency"]), {name: np.abs(np.real(data["onoise_" + name])) for name in devices}


def group(spectra, groups, skip=(), rest=None):
    """Power spectra summed over name prefixes; devices that no group takes go to rest, or are an error."""
    totals = {name: 0.0 for name, _ in groups}
    if rest:
        totals[rest] = 0.0
    for device, density in spectra.items():
        if any(device.startswith(prefix) for prefix in skip):
            continue
        owner = next((name for name, prefixes in groups if any(device.startswith(p) for p in prefixes)), rest)
        if owner is None:
            raise ValueError(f"device {device} belongs to no noise group")
        totals[owner] = totals[owner] + density ** 2
    return totals


# simulation

def run(workdir, name, text):
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    try:
        ring.check_log(log, done.returncode)
    except ring.SimulationError as failure:
        raise NoiseError(f"{name}: {failure}") from None
    return log


def operating(band, vctrl, vdd):
    lines = [f"alter vb{bit} dc={value * vdd:.6g}" for bit, value in zip((3, 2, 1, 0), ring.bits(band))]
    return lines + [f"alter vhold dc={vctrl:.6g}"]


def kick_source(starts):
    level = KICK_CHARGE / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.9e} 0", f"{start + KICK_EDGE:.9e} {level:.6g}",
                   f"{start + KICK_WIDTH - KICK_EDGE:.9e} {level:.6g}", f"{start + KICK_WIDTH:.9e} 0"]
    return "ikick 0 p1 PWL(" + " ".join(points) + ")"


def kick_schedule(period):
    """Kick starts spread over one cycle of the ring's own period.

    Each kick moves on by the golden section of a cycle, so the phases stay spread when the period is a little
    off and every kick drifts by the same amount."""
    steps = np.mod(np.arange(KICKS) * GOLDEN, 1.0)
    starts = SETTLE + (np.arange(KICKS) + 1) * KICK_CYCLES * period + steps * period
    # on a whole picosecond, because a breakpoint a few femtoseconds off a time point can stall the solver
    return np.round(starts / KICK_EDGE) * KICK_EDGE


def period_run(workdir, band, vctrl, wire=1.0):
    """The ring's period after the settling time, from a short run without kicks."""
    vdd = ring.corner_vdd()
    stop = SETTLE + PERIOD_WINDOW
    deck = "\n".join(["* ring period", ring.netlist_body(wire), ".control", "set wr_singlescale", "set wr_vecnames",
                      f"option {OPTIONS}", *operating(band, vctrl, vdd), f"tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}",
                      "wrdata period.txt v(out)", "quit", ".endc", ".end", ""])
    run(workdir, "period", deck)
    data = waves.read_wrdata(os.path.join(workdir, "period.txt"))
    late = data["time"] >= SETTLE
    edges = waves.crossings(data["time"][late], data["v(out)"][late], vdd / 2, "rise")
    if edges.size < 4:
        raise NoiseError(f"period run: {edges.size} rising edges after {SETTLE * 1e9:g} ns, the ring did not run")
    return 1 / waves.frequency(edges)


def sensitivity_run(workdir, band, vctrl, period, wire=1.0):
    """Out's rising edges, the kick starts and the waveforms of one transient with kicks and a tail step."""
    vdd = ring.corner_vdd()
    starts = kick_schedule(period)
    step_at = np.round((starts[-1] + KICK_CYCLES * period + TAIL_WINDOW) / KICK_EDGE) * KICK_EDGE
    stop = step_at + TAIL_SETTLE + TAIL_WINDOW
    deck = "\n".join(["* impulse sensitivity", ring.netlist_body(wire), kick_source(starts),
                      f"istep xvco.vring 0 PWL(0 0 {step_at:.9e} 0 {step_at + 20e-12:.9e} {TAIL_STEP:.6g})",
                      ".control", "set wr_singlescale", "set wr_vecnames", f"option {OPTIONS}",
                      *operating(band, vctrl, vdd),
                      f"tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}",
                      "wrdata kicks.txt v(out) v(p1) v(p2) v(p3) v(xvco.vring)",
                      "quit", ".endc", ".end", ""])
    run(workdir, "kicks", deck)
    data = waves.read_wrdata(os.path.join(workdir, "kicks.txt"))
    edges = waves.crossings(data["time"], data["v(out)"], vdd / 2, "rise")
    return data, edges, starts, step_at


def kick_shifts(edges, starts, width=KICK_WIDTH, skip=SKIP_CYCLES):
    """Phase (rad, from out's rising edge) and phase shift (rad, advance positive) of every kick.

    Each kick is read from the edges between it and its neighbours: a line with one period through the edges
    before it and, shifted, through those after it, leaving out the edges of the first skip cycles after it."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise ValueError("need at least eight rising edges in increasing order")
    if starts.size < 3 or np.any(np.diff(starts) <= 0):
        raise ValueError("need at least three kicks in increasing order")
    rough = float(np.median(np.diff(edges)))
    index = np.arange(edges.size)
    phases, shifts = [], []
    for j, start in enumerate(starts):
        centre = start + width / 2
        earlier = starts[j - 1] + width + skip * rough if j else centre - 4 * rough
        later = starts[j + 1] if j + 1 < starts.size else centre + (skip + 4) * rough
        before = (edges > earlier) & (edges < start)
        after = (edges > start + width + skip * rough) & (edges < later)
        if before.sum() < 2 or after.sum() < 2:
            raise ValueError(f"kick {j}: {before.sum()} edges before and {after.sum()} after it, need two each")
        chosen = before | after
        basis = np.column_stack([np.ones(chosen.sum()), index[chosen], after[chosen].astype(float)])
        (offset, period, delay), *_ = np.linalg.lstsq(basis, edges[chosen], rcond=None)
        if not 0.5 * rough < period < 1.5 * rough:
            raise ValueError(f"kick {j}: fitted period {period:.4g} s against {rough:.4g} s")
        previous = np.floor((centre - offset) / period)
        phases.append(2 * np.pi * ((centre - offset) / period - previous))
        shifts.append(-2 * np.pi * delay / period)
    return np.array(phases), np.array(shifts)


def isf_moments(phases, values):
    """Root mean square and mean over one cycle of samples at phases in [0, 2 pi), periodic trapezoid."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 4:
        raise ValueError("need at least four matching samples")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("samples that are not finite")
    order = np.argsort(np.mod(phases, 2 * np.pi))
    x = np.mod(phases, 2 * np.pi)[order]
    y = values[order]
    if np.max(np.diff(np.concatenate([x, [x[0] + 2 * np.pi]]))) > np.pi / 2:
        raise ValueError("the samples leave a quarter cycle or more uncovered")
    x = np.concatenate([x, [x[0] + 2 * np.pi]])
    mean = np.trapezoid(np.concatenate([y, [y[0]]]), x) / (2 * np.pi)
    square = np.trapezoid(np.concatenate([y, [y[0]]]) ** 2, x) / (2 * np.pi)
    return float(np.sqrt(square)), float(mean)


def largest_gap(phases):
    x = np.sort(np.mod(np.asarray(phases, dtype=float), 2 * np.pi))
    return float(np.max(np.diff(np.concatenate([x, [x[0] + 2 * np.pi]]))))


def periodic_interp(phases, values, at):
    order = np.argsort(np.mod(phases, 2 * np.pi))
    x = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)[order]
    y = np.asarray(values, dtype=float)[order]
    return np.interp(np.mod(at, 2 * np.pi), x, y, period=2 * np.pi)


def bias_points(data, edges, starts, count=BIAS_POINTS):
    """Node voltages at count equally spaced phases, from out's rising edge, of the last cycle before the kicks."""
    clean = edges[edges < starts[0]]
    if clean.size < 4:
        raise ValueError("fewer than four edges before the first kick")
    index = np.arange(clean.size)
    period, offset = np.polyfit(index[-4:], clean[-4:], 1)
    first = offset + period * (index[-1] - 1)
    phases = 2 * np.pi * np.arange(count) / count
    times = first + period * phases / (2 * np.pi)
    names = ("v(p1)", "v(p2)", "v(p3)", "v(xvco.vring)")
    return [{name: float(np.interp(t, data["time"], data[name])) for name in names} for t in times]


def tail_gain(data, edges, step_at):
    """Oscillator frequency per ampere of tail current, from the step of current drawn from vring."""
    before = edges[(edges > step_at - TAIL_WINDOW) & (edges < step_at)]
    after = edges[edges > step_at + TAIL_SETTLE]
    if before.size < 4 or after.size < 4:
        raise ValueError(f"tail step: {before.size} edges before and {after.size} after")
    gain = (waves.frequency(before) - waves.frequency(after)) / TAIL_STEP
    if not gain > 0:
        raise ValueError(f"tail step: frequency rises by {-gain * TAIL_STEP:.4g} Hz as current is drawn")
    return gain, waves.frequency(before)


def ring_noise_run(workdir, band, vctrl, points, wire=1.0):
    """Device noise into the held node p1 at every bias point, and into the held vring at the first one.

    vring is held at its mean over the cycle, because its 200 fF is a short at the ring's harmonics; the tail's
    devices then reach the ring only through vring, and the ring's own devices only through their nodes."""
    vdd = ring.corner_vdd()
    lines = ["* ring device noise", ring.netlist_body(wire),
             f"vp1 p1 0 dc {points[0]['v(p1)']:.6g}", f"vp2 p2 0 dc {points[0]['v(p2)']:.6g}",
             f"vp3 p3 0 dc {points[0]['v(p3)']:.6g}",
             f"vring xvco.vring 0 dc {np.mean([p['v(xvco.vring)'] for p in points]):.6g}",
             "hp1 np1 0 vp1 1", "hring nring 0 vring 1",
             ".control", "set filetype=ascii", "option gminsteps=0", *operating(band, vctrl, vdd),
             "alter @vsup[acmag]=1",
             f"noise v(nring) vsup {NOISE_SWEEP}", "setplot noise1", "write tail.raw", "destroy all"]
    for k, point in enumerate(points):
        lines += [f"alter vp1 dc={point['v(p1)']:.6g}", f"alter vp2 dc={point['v(p2)']:.6g}",
                  f"alter vp3 dc={point['v(p3)']:.6g}",
                  f"noise v(np1) vsup {NOISE_SWEEP}", "setplot noise1", f"write ring_{k}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    for path in ["tail.raw"] + [f"ring_{k}.raw" for k in range(len(points))]:
        if os.path.exists(os.path.join(workdir, path)):
            os.remove(os.path.join(workdir, path))
    run(workdir, "ring_noise", "\n".join(lines))
    tail = device_spectra(read_raw(os.path.join(workdir, "tail.raw")))
    nodes = [device_spectra(read_raw(os.path.join(workdir, f"ring_{k}.raw"))) for k in range(len(points))]
    return tail, nodes


def pump_noise_run(workdir, vc, icp_a):
    """Current noise that the pump would put into vc with both halves on, at the code nearest icp_a in up current.

    Both halves feed the dump node while idle, and the replica amplifier holds it at vc, so the sinks follow the
    sources below the amplifier's bandwidth. Up less down is then the current into dump, which is read as the
    dump node's noise voltage times its own admittance with the amplifier's output held. Returns the frequencies,
    the power spectrum of each device (A^2/Hz), the code and its up current."""
    vdd = ring.corner_vdd()
    circuit = ["* pump noise", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
               "vsup vdd 0 {vdd}", "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
               "vi3 icp3 0 0", "vi2 icp2 0 0", "vi1 icp1 0 0", "vi0 icp0 0 0",
               "xbias pbias nbias vdd 0 bias",
               "xcp up upb dn dnb icp3 icp2 icp1 icp0 vc nbias pbias vdd 0 cp",
               f"vvc vc 0 dc {vc:.6g}"]
    ending = ["quit", ".endc", ".end", ""]

    def code_lines(code):
        return [f"alter vi{bit} dc={((code >> bit) & 1) * vdd:.6g}" for bit in (3, 2, 1, 0)]

    # up alone at every code, for its current
    control = [".control", f"alter vup dc={vdd:.6g}", "alter vupb dc=0"]
    for code in range(1, 16):
        control += [*code_lines(code), "op", f"print i(vvc) > current_{code}.txt", "destroy all"]
    run(workdir, "pump_codes", "\n".join(circuit + control + ending))
    currents = {code: read_printed(os.path.join(workdir, f"current_{code}.txt"), "i(vvc)") for code in range(1, 16)}
    code = nearest_code(currents, icp_a)

    # idle: noise on dump, and the amplifier's output for the next run
    for path in ("pump.raw", "dump.raw", "nctl.txt"):
        if os.path.exists(os.path.join(workdir, path)):
            os.remove(os.path.join(workdir, path))
    control = [".control", "set filetype=ascii", *code_lines(code), "op", "print v(xcp.nctl) > nctl.txt",
               "alter @vsup[acmag]=1", f"noise v(xcp.dump) vsup {NOISE_SWEEP}", "setplot noise1", "write pump.raw"]
    run(workdir, "pump_noise", "\n".join(circuit + control + ending))
    nctl = read_printed(os.path.join(workdir, "nctl.txt"), "v(xcp.nctl)")

    # dump's admittance with the amplifier's output held where it idles
    control = [f"vnctl xcp.nctl 0 dc {nctl:.10g}", "iinj 0 xcp.dump dc 0 ac 1", ".control", "set filetype=ascii",
               *code_lines(code), f"ac {NOISE_SWEEP.rsplit(' ', 1)[0]}", "write dump.raw"]
    run(workdir, "pump_dump", "\n".join(circuit + control + ending))
    freq, spectra = device_spectra(read_raw(os.path.join(workdir, "pump.raw")))
    admittance = read_raw(os.path.join(workdir, "dump.raw"))
    if "v(xcp.dump)" not in admittance:
        raise ValueError("dump.raw: no v(xcp.dump)")
    if not np.allclose(np.real(admittance["frequency"]), freq, rtol=1e-9):
        raise ValueError("dump.raw: frequencies differ from the noise run")
    scale = 1 / np.abs(admittance["v(xcp.dump)"]) ** 2
    return freq, {name: scale * density ** 2 for name, density in spectra.items()}, code, currents[code]


def read_printed(path, name):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        for line in handle:
            words = line.split("=")
            if len(words) == 2 and words[0].strip().lower() == name:
                return abs(float(words[1]))
    raise ValueError(f"{path}: no value of {name}")


def nearest_code(currents, target):
    """Pump code whose current is nearest target; the lower code wins a tie."""
    if not currents:
        raise ValueError("no pump currents")
    return min(sorted(currents), key=lambda code: abs(currents[code] - target))


# spectra

def grid():
    decades = math.log10(HIGH_HZ / LOW_HZ)
    return np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), int(round(decades * GRID_POINTS_PER_DECADE)) + 1)


def resample(freq, power, at):
    """Power spectrum at the frequencies at, interpolated on log scales."""
    freq = np.asarray(freq, dtype=float)
    power = np.maximum(np.asarray(power, dtype=float), 1e-300)
    if freq[0] > at[0] * 1.0001 or freq[-1] < at[-1] * 0.9999:
        raise ValueError(f"spectrum covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {at[0]:.3g} to {at[-1]:.3g}")
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(power)))


def split_white(freq, power, white_hz=WHITE_HZ):
    """White level (the power at white_hz) and the excess over it, taken as flicker."""
    white = float(np.exp(np.interp(math.log(white_hz), np.log(freq), np.log(np.maximum(power, 1e-300)))))
    return white, np.maximum(power - white, 0.0)


def injected_phase_noise(offset_hz, gamma_rms, q_max, current_psd):
    """Phase noise S_phi (rad^2/Hz) of a white current noise (A^2/Hz) through an ISF of rms gamma_rms.

    This is Hajimiri's L = gamma_rms^2 i^2 / (2 q_max^2 w^2) written as S_phi = 2 L."""
    omega = 2 * np.pi * np.asarray(offset_hz, dtype=float)
    return gamma_rms ** 2 * current_psd / (q_max ** 2 * omega ** 2)


def ring_phase_noise(offsets, phases, sensitivity, nodes):
    """Free-running S_phi of each ring group, from the kick sensitivity (rad/C at p1) and the noise at p1.

    White noise at each phase goes through the square of the sensitivity there; flicker goes through the mean of
    sensitivity times its amplitude over the cycle, which is what upconverts. The three nodes are alike, so p1
    is counted three times."""
    omega = 2 * np.pi * offsets
    count = len(nodes)
    at = 2 * np.pi * np.arange(count) / count
    weight = periodic_interp(phases, sensitivity, at)
    groups = {}
    for k, (freq, spectra) in enumerate(nodes):
        for name, power in group(spectra, RING_GROUPS, rest="ring_other").items():
            if np.isscalar(power):
                continue
            white, flicker = split_white(freq, power)
            entry = groups.setdefault(name, {"white": np.zeros(count), "flicker": np.zeros((count, offsets.size))})
            entry["white"][k] = white
            entry["flicker"][k] = resample(freq, flicker + 1e-300, offsets)
    result = {}
    for name, entry in groups.items():
        white_rms, _ = isf_moments(at, weight * np.sqrt(entry["white"]))
        amplitude = np.sqrt(entry["flicker"])
        upconverted = np.array([isf_moments(at, weight * amplitude[:, m])[1] for m in range(offsets.size)])
        result[name] = 3 * (white_rms ** 2 + upconverted ** 2) / omega ** 2
    return result


def jitter_s(offsets, s_phi, carrier_hz=OUTPUT_HZ, low=LOW_HZ, high=HIGH_HZ):
    """Rms jitter (s) of a one-sided phase noise S_phi (rad^2/Hz) integrated from low to high."""
    offsets = np.asarray(offsets, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if offsets.shape != s_phi.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise ValueError("need matching increasing frequencies")
    if not (np.all(np.isfinite(s_phi)) and np.all(s_phi >= 0)):
        raise ValueError("phase noise that is negative or not finite")
    if offsets[0] > low * 1.0001 or offsets[-1] < high * 0.9999:
        raise ValueError("the spectrum does not cover the integration band")
    inside = (offsets >= low * 0.9999) & (offsets <= high * 1.0001)
    # trapezoid on log f, exact for power laws only in the limit, so the grid is dense
    log_f = np.log(offsets[inside])
    variance = np.trapezoid(s_phi[inside] * offsets[inside], log_f)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def edge_jitter_s(stages, vdd, temperature_k, node_f=EDGE_NODE_F, edge_s=EDGE_TIME):
    """Rms time noise of one edge through stages, each with kT/C on its node read through a 10-90 % edge."""
    slope = 0.8 * vdd / edge_s
    return math.sqrt(stages * BOLTZMANN * temperature_k / node_f) / slope


def filter_sources(loop, offsets, temperature_k):
    """Output S_phi of R1 and R3 thermal noise, closed loop."""
    s = 2j * np.pi * offsets
    series = loop.r1 + 1 / (s * loop.c1)
    branch = loop.r3 + 1 / (s * loop.c3)
    at_vc = 1 / (1 / series + s * loop.c2 + 1 / branch)
    error = loop.error_transfer(offsets)

    # r1 as a Norton current into vc, r3 as a voltage in series with it
    r1_vctrl = np.sqrt(4 * BOLTZMANN * temperature_k * loop.r1) / series * loop.filter_impedance(offsets)
    r3_vctrl = np.sqrt(4 * BOLTZMANN * temperature_k * loop.r3) * (1 - at_vc / branch) / (1 + s * loop.r3 * loop.c3)
    to_phase = loop.kvco_hz_per_v * error / offsets
    return {"r1": np.abs(r1_vctrl * to_phase) ** 2, "r3": np.abs(r3_vctrl * to_phase) ** 2}


def reference_edge_source(loop, offsets, sigma_s):
    """Output S_phi of white timing noise sigma_s on every fb and ref edge at the detector, closed loop."""
    per_edge = 2 * (2 * np.pi * loop.fref_hz * sigma_s) ** 2 / loop.fref_hz
    return (loop.n * np.abs(loop.closed_loop(offsets))) ** 2 * per_edge


# budget

def budget(workdir, loop, wire=1.0, band=None, vctrl=None, pump_on_s=PUMP_ON):
    """Estimated random jitter at 4 GHz: rj_ps (rms, 10 kHz to 125 MHz) and sources (name -> ps rms).

    band and vctrl put the ring near 4 GHz; without them ring.tune finds them, which costs a few minutes.
    Writes noise_spectra.csv (S_phi of every source at the output, rad^2/Hz) in workdir."""
    os.makedirs(workdir, exist_ok=True)
    vdd = ring.corner_vdd()
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    if band is None or vctrl is None:
        found = ring.tune(workdir, OUTPUT_HZ / 1e9, wire=wire)
        band, vctrl = found["band"], found["vctrl"]

    # impulse sensitivity and tail gain
    period = period_run(workdir, band, vctrl, wire)
    data, edges, starts, step_at = sensitivity_run(workdir, band, vctrl, period, wire)
    phases, shifts = kick_shifts(edges, starts)
    if largest_gap(phases) > MAX_GAP:
        raise NoiseError(f"the kicks leave {largest_gap(phases) / (2 * np.pi):.3f} of a cycle uncovered")
    sensitivity = shifts / KICK_CHARGE
    tail_hz_per_a, running_hz = tail_gain(data, edges, step_at)
    if abs(running_hz / OUTPUT_HZ - 1) > 0.05:
        raise NoiseError(f"the ring runs at {running_hz / 1e9:.4f} GHz at band {band}, vctrl {vctrl:.4f} V")
    points = bias_points(data, edges, starts)

    # device noise at the bias points
    tail, nodes = ring_noise_run(workdir, band, vctrl, points, wire)
    pump_freq, pump_devices, code, pump_a = pump_noise_run(workdir, vctrl, loop.icp_a)

    offsets = grid()
    error = np.abs(loop.error_transfer(offsets)) ** 2
    sources = {}
    for name, free in ring_phase_noise(offsets, phases, sensitivity, nodes).items():
        sources[name] = free * error
    tail_freq, tail_spectra = tail
    for name, power in group(tail_spectra, TAIL_GROUPS, skip=TAIL_SKIP, rest="tail_other").items():
        # buffer and bank devices reach the held vring with no noise at all, and are left out
        if np.isscalar(power) or not np.any(power > 0):
            continue
        sources[name] = (tail_hz_per_a / offsets) ** 2 * resample(tail_freq, power, offsets) * error

    # pump: white noise passes with the duty, flicker with its square
    duty = pump_on_s * loop.fref_hz
    total = sum(pump_devices.values())
    white, flicker = split_white(pump_freq, total, loop.fref_hz)
    pump_psd = duty * white + duty ** 2 * resample(pump_freq, flicker + 1e-300, offsets)
    sources["pump"] = np.abs(loop.pump_transfer_hz_per_a(offsets) / offsets) ** 2 * pump_psd

    sources.update(filter_sources(loop, offsets, temperature_k))
    sources["divider_detector"] = reference_edge_source(
        loop, offsets, edge_jitter_s(DIVIDER_DETECTOR_STAGES, vdd, temperature_k))
    buffer_s = edge_jitter_s(BUFFER_STAGES, vdd, temperature_k)
    sources["buffer"] = np.full(offsets.shape, 2 * (2 * np.pi * OUTPUT_HZ * buffer_s) ** 2 / OUTPUT_HZ)

    jitter = {name: jitter_s(offsets, s_phi) * 1e12 for name, s_phi in sources.items()}
    total_ps = math.sqrt(sum(value ** 2 for value in jitter.values()))
    write_spectra(os.path.join(workdir, "noise_spectra.csv"), offsets, sources)
    isf_rms, isf_mean = isf_moments(phases, sensitivity)
    return dict(rj_ps=total_ps, sources=jitter, band=band, vctrl=vctrl, running_hz=running_hz,
                tail_hz_per_a=tail_hz_per_a, isf_rms_per_c=isf_rms, isf_mean_per_c=isf_mean, pump_code=code,
                pump_a=pump_a, pump_duty=duty)


def write_spectra(path, offsets, sources):
    names = sorted(sources)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", *names, "total"])
        for m, offset in enumerate(offsets):
            row = [sources[name][m] for name in names]
            writer.writerow([f"{offset:.6g}", *(f"{value:.6e}" for value in row), f"{sum(row):.6e}"])


def read_spectra(path):
    """Offsets and S_phi by source from noise_spectra.csv."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or not rows[0] or rows[0][0] != "offset_hz":
        raise ValueError(f"{path}: not a spectra table")
    names = rows[0][1:]
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: not a number") from None
    if table.shape[1] != len(names) + 1 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: ragged or not finite")
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(names)}


def curve_slope(params, band, vctrl):
    """Oscillator gain (Hz/V) of one band at vctrl, from the two table points around it."""
    count = int(params["vco_points"])
    levels = np.array([params[f"vco_v_{k}"] for k in range(count)])
    freq = np.array([params[f"vco_f_{band}_{k}"] for k in range(count)])
    k = int(np.clip(np.searchsorted(levels, vctrl) - 1, 0, count - 2))
    return (freq[k + 1] - freq[k]) / (levels[k + 1] - levels[k])


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise budget at the running corner, an estimate from simulated "
                                                 "sensitivities and device noise")
    parser.add_argument("params", help="params.txt of a model bench run at this corner")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--code", type=int, required=True, help="pump code of the band")
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--wire", type=float, default=1.0)
    args = parser.parse_args(argv)
    sys.path.insert(0, ROOT)
    import cold_start
    from model import loop as linear

    params = cold_start.read_params(args.params)
    kvco = curve_slope(params, args.band, args.vctrl)
    model = linear.Loop(params[f"icp_{args.code}"], kvco, args.ratio, params["r1"], params["c1"], params["c2"],
                        params["r3"], params["c3"], fref_hz=REFERENCE_HZ)
    found = budget(os.path.join(os.environ["SIGNOFF_DIR"], "noise"), model, args.wire, args.band, args.vctrl,
                   params["pfd_reset_s"])
    print("noise: estimate from simulated sensitivities and device noise, with the reference taken as noiseless")
    for name, value in sorted(found["sources"].items(), key=lambda item: -item[1]):
        print(f"rj_{name}_ps = {value:.4f}")
    for name in ("band", "vctrl", "running_hz", "tail_hz_per_a", "isf_rms_per_c", "isf_mean_per_c", "pump_code",
                 "pump_a", "pump_duty"):
        print(f"{name} = {found[name]:.6g}")
    print(f"kvco_hz_per_v = {kvco:.6g}")
    print(f"rj_ps = {found['rj_ps']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, ValueError, KeyError, OSError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        sys.exit(1)
