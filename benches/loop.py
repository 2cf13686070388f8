import argparse
import csv
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("bias", "pfd", "cp", "lpf", "vco", "buf", "div2", "divm")
TARGET_GHZ = 4.0
REFERENCE = 4e-9
RATIO = 8
DESIGN_CODE = 9
DESIGN_KVCO = 3.0
EDGE = 10e-12
WINDOW = 10
SETTLED_PS = 10.0
OPEN_CYCLES = 4
FIRST_EDGE = 0.4e-9
WARMUPS = (60e-9, 62e-9, 61e-9)
MAX_ERROR = 200e-12
TRIMS = 2
TRIM_LIMIT = 1e-3

_LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no simulations run|unable to open|undefined parameter|"
                        r"too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


class WarmUpError(ValueError):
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


def log_figures(log):
    """CPU seconds and transistor count from an ngspice log with rusage and an expanded listing."""
    cpu = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    if not cpu:
        raise ValueError("no analysis time in the log")
    devices = re.findall(r"^\s*\d+ : n\S* ", log, re.M)
    return float(cpu[-1]), len(devices)


def check_log(log, returncode):
    found = _LOG_ERROR.search(log)
    if returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {returncode}"
        raise SimulationError(f"ngspice failed: {reason}")


def run_deck(workdir, name, text):
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    check_log(log, done.returncode)
    return log


def loop_netlist(workdir, models, params):
    # swapped blocks take their stand-in's subcircuit and parameters, for bring-up only
    with open(os.path.join(ROOT, "cells", "skovel_loop.sp")) as handle:
        lines = handle.read().splitlines()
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


def pump_code(kvco_ghz_per_v):
    # the band's pump code keeps Icp times Kvco at the design point of code 9 with 3 GHz/V
    if not kvco_ghz_per_v > 0:
        raise ValueError(f"oscillator gain {kvco_ghz_per_v} GHz/V")
    return int(min(max(round(DESIGN_CODE * DESIGN_KVCO / kvco_ghz_per_v), 1), 15))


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
    lines += [f"vdd vdd 0 {supply}", source,
              "xref 0 vdd src ref BUFx2_ASAP7_75t_R",
              f"xloop ref {codes} 0 vdd out fb vctrl mon vdd 0 skovel_loop wire={wire:g}",
              "cout out 0 20f",
              "* monitor tap load, one inverter",
              "Nmonn monx mon 0 0 nmos_lvt nfin=2",
              "Nmonp monx mon vdd vdd pmos_lvt nfin=2"]
    # a held node is driven from the top level, by its flattened name when it is inside the loop
    for index, (node, value) in enumerate(sorted(hold.items())):
        lines.append(f"vhold{index} {node} 0 {value:.6g}")
    if start:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(start.items())))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option method=trap", *control,
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def transient(step, stop, data):
    # every node is held at its warm-up voltage in the operating point, which therefore converges
    # uic is avoided because the device charges then start from zero and the ring restarts slow
    return [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"wrdata {data} v(ref) v(fb) v(vctrl) v(xloop.vc) v(out) v(xloop.up) v(xloop.dn)",
            "rusage all", "listing expand"]


def warm_up(workdir, models, params, band, code, vctrl, step, wire, length):
    """Node voltages at the end of a power-up with vctrl held and the detector cleared."""
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the divider transistors give no operating point, so the supply ramps from zero
    # the bias and the ring settle within some 60 ns of the ramp
    # ref follows fb through the kit buffer, so the detector and the pump run as in lock
    source = "bsrc src 0 V = v(fb)"
    control = [f"tran {step:.4g} {length:.6g} {length - 20 * step:.6g} {step:.4g}", "set filetype=ascii",
               "write warm.raw"]
    # vc and the filter's series node are held as well, so the pump and its amplifier settle where they run
    held = {"xloop.vc": vctrl, "xloop.xlpf.series": vctrl}
    ramp = not {"div2", "divm"} <= set(models)
    text = deck("warm-up", workdir, models, params, band, code, source, held, {}, control, wire, ramp=ramp)
    run_deck(workdir, "warm", text)
    state = {name: value for name, value in last_point(os.path.join(workdir, "warm.raw")).items()
             if "#" not in name and name != "src"}
    for name in ("fb", "vctrl", "xloop.up", "xloop.dn"):
        if name not in state:
            raise ValueError(f"warm-up: no voltage for {name}")
    if max(state["xloop.up"], state["xloop.dn"]) > vdd / 2:
        raise WarmUpError("warm-up ends inside a detector pulse")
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


def held_at(state, vctrl):
    return dict(state, **{"vctrl": vctrl, "xloop.vc": vctrl, "xloop.xlpf.series": vctrl})


def open_loop(workdir, models, params, band, code, vctrl, kvco, step, wire):
    """Warm-up state, fb rising edges and ref buffer delay of the loop held open at vctrl, trimmed to 4 GHz."""
    vdd = float(os.environ["SIGNOFF_VDD"])

    # a warm-up that ends in a detector pulse or just before an fb edge is made longer
    probe = [1e-9 + REFERENCE * k for k in range(OPEN_CYCLES)]
    for length in WARMUPS:
        try:
            state = warm_up(workdir, models, params, band, code, vctrl, step, wire, length)
        except WarmUpError:
            continue

        # the ring drifts after the tuning window, so vctrl is trimmed on the open-loop rate
        for trim in range(TRIMS + 1):
            start = held_at(state, vctrl)
            run_deck(workdir, "open", deck("open loop", workdir, models, params, band, code,
                                           reference_source(probe), {"vctrl": vctrl}, start,
                                           transient(step, probe[-1] + REFERENCE, "open.txt"), wire))
            data = waves.read_wrdata(os.path.join(workdir, "open.txt"))
            ref_open = edges_of(data, "v(ref)", vdd)
            fb_open = edges_of(data, "v(fb)", vdd)
            if ref_open.size != OPEN_CYCLES or fb_open.size < 3:
                raise ValueError(f"open loop: {ref_open.size} ref and {fb_open.size} fb edges")
            offset = waves.frequency(fb_open) * REFERENCE - 1
            if abs(offset) <= TRIM_LIMIT or trim == TRIMS:
                break
            vctrl -= offset * TARGET_GHZ / kvco
        delay = float(np.mean(ref_open - np.array(probe)))
        if fb_open[0] - delay >= FIRST_EDGE + EDGE + MAX_ERROR:
            return start, fb_open, delay, vctrl, offset
    raise ValueError("no warm-up length leaves the detector idle and room for a ref edge")


def bias_point(workdir):
    text = "\n".join(["* bias point", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", "vdd vdd 0 {vdd}",
                      "xbias pbias nbias vdd 0 bias", ".control", "op",
                      "print v(pbias) v(nbias)", "quit", ".endc", ".end", ""])
    found = dict(re.findall(r"^v\((pbias|nbias)\) = ([-+0-9.eE]+)", run_deck(workdir, "bias", text), re.M))
    if set(found) != {"pbias", "nbias"}:
        raise ValueError("bias point not printed")
    return dict(vpbias=float(found["pbias"]), vnbias=float(found["nbias"]))


def measure_lock(path, vdd, cycles):
    """Phase error and vctrl at every ref edge of a closed-loop run, and the lock figures."""
    data = waves.read_wrdata(path)
    for name in ("v(ref)", "v(fb)", "v(vctrl)", "v(out)"):
        if name not in data:
            raise ValueError(f"{path}: no column {name}")
    ref_edges = edges_of(data, "v(ref)", vdd)
    if ref_edges.size != cycles:
        raise ValueError(f"{path}: {ref_edges.size} ref edges, expected {cycles}")
    errors = phase_errors(ref_edges, edges_of(data, "v(fb)", vdd))
    phase_error, drift = lock_figures(errors)
    out_edges = edges_of(data, "v(out)", vdd)
    out_edges = out_edges[out_edges >= ref_edges[-WINDOW]]
    return dict(ref_edges=ref_edges, errors=errors, phase_error=phase_error, drift=drift,
                vctrl=np.interp(ref_edges, data["time"], data["v(vctrl)"]),
                fout=waves.frequency(out_edges),
                settle=settling_time(ref_edges - ref_edges[0], errors, SETTLED_PS * 1e-12))


def edges_of(data, name, vdd):
    return waves.crossings(data["time"], data[name], vdd / 2, "rise")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--models", default="", help="blocks replaced by their stand-ins, for bring-up")
    parser.add_argument("--cycles", type=int, default=75)
    parser.add_argument("--error-ps", type=float, default=50.0)
    parser.add_argument("--step", type=float, default=1e-12)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--kvco", type=float, help="oscillator gain in GHz/V, for the stand-in and the pump code")
    parser.add_argument("--pump-code", type=int)
    parser.add_argument("--wire", type=float, default=float(os.environ.get("SIGNOFF_WIRE", "1")))
    args = parser.parse_args(argv)

    models = {name for name in args.models.split(",") if name}
    unknown = models - set(BLOCKS)
    if unknown:
        parser.error(f"no stand-in for {', '.join(sorted(unknown))}")
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # band and control voltage for the target
    if args.band is None or args.vctrl is None:
        import ring
        tuned = ring.tune(os.path.join(workdir, "tune"), TARGET_GHZ, wire=args.wire)
        band, vctrl, kvco = tuned["band"], tuned["vctrl"], tuned["kvco_ghz_per_v"]
    else:
        band, vctrl, kvco = args.band, args.vctrl, DESIGN_KVCO
    if args.kvco is not None:
        kvco = args.kvco
    code = pump_code(kvco) if args.pump_code is None else args.pump_code
    params = {"vco": dict(fmid=TARGET_GHZ * 1e9, kvco=kvco * 1e9, vmid=vctrl, bandmid=band)}
    if "bias" in models:
        params["bias"] = bias_point(workdir)

    start, fb_open, delay, vctrl, offset = open_loop(workdir, models, params, band, code, vctrl, kvco, args.step,
                                                     args.wire)

    # closed loop: ref leads the first fb edge by the phase error and then runs at exactly 250 MHz
    if abs(args.error_ps) > MAX_ERROR * 1e12:
        parser.error(f"initial phase error above {MAX_ERROR * 1e12:g} ps")
    first = fb_open[0] - args.error_ps * 1e-12
    if first - delay < FIRST_EDGE:
        raise ValueError(f"first fb edge at {fb_open[0] * 1e9:.3f} ns leaves no room for a ref edge ahead of it")
    targets = first + REFERENCE * np.arange(args.cycles)
    stop = targets[-1] + REFERENCE / 2
    log = run_deck(workdir, "closed", deck("closed loop", workdir, models, params, band, code,
                                           reference_source(targets - delay), {}, start,
                                           transient(args.step, stop, "closed.txt"), args.wire))
    cpu, devices = log_figures(log)

    lock = measure_lock(os.path.join(workdir, "closed.txt"), vdd, args.cycles)
    with open(os.path.join(workdir, "lock.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "phase_error_ps", "vctrl_v"])
        for cycle, (edge, error, level) in enumerate(zip(lock["ref_edges"], lock["errors"], lock["vctrl"])):
            writer.writerow([cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}", f"{level:.5f}"])

    print(f"phase_error_ps = {lock['phase_error'] * 1e12:.3f}")
    print(f"phase_drift_ps = {lock['drift'] * 1e12:.3f}")
    print(f"first_error_ps = {lock['errors'][0] * 1e12:.3f}")
    if lock["settle"] is not None:
        print(f"settle_ns = {lock['settle'] * 1e9:.1f}")
    print(f"open_loop_offset_pct = {offset * 100:.3f}")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"kvco_ghz_per_v = {kvco:.3f}")
    print(f"vctrl_v = {lock['vctrl'][-1]:.4f}")
    print(f"fout_ghz = {lock['fout'] / 1e9:.5f}")
    print(f"cycles = {args.cycles}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"devices = {devices}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
