import argparse
import glob
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "rnm")
RTL = os.path.join(ROOT, "rtl")
BENCH = os.path.join(ROOT, "benches", "cold_start", "cold_start_tb.sv")
PARAMETER_LIST = os.path.join(MODEL, "parameters.txt")
TYPICAL = os.path.join(MODEL, "params_tt.txt")

MODEL_FILES = ["rnm.sv", "bias_model.sv", "pfd_model.sv", "cp_model.sv", "lpf_model.sv", "vco_model.sv",
               "buf_model.sv", "div2_model.sv", "divm_model.sv", "pll_model.sv", "mon_gate_model.sv",
               "coarse_line_model.sv", "vernier_model.sv", "retime_model.sv", "monitor_model.sv"]

REFERENCE = 4e-9
DETECT_CYCLES = 3 * 32
LIMIT = 6e-6
RATIOS = (12, 14, 16, 18, 20)

# vctrl for 4 GHz in the band that holds it at 0 C and 0.665 V (slow) and at 100 C and 0.735 V (fast), less its value
# at the corner's own temperature and supply, from the osc bench's fixed-band run
DRIFT_V = {
    "tt": (10.4e-3, -7.5e-3),
    "ss": (0.5e-3, -17.5e-3),
    "ff": (20.7e-3, 7.0e-3),
}

_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
_LINE = re.compile(r"^(\w+) = (\S+)$")
_PROBLEM = re.compile(r"FATAL|\bError\b|\berror:|%Error|%Fatal|cold_start: ", re.M)

TIMES = ("reset_release_s", "search_start_s", "loop_closed_s", "locked_s", "settled_10ps_s",
         "phase_error_at_lock_s", "vctrl_v", "lock_time_s")
COUNTS = ("n", "m", "band", "pump_code", "closings", "lock_held")
DRIFT = ("drift_from_v", "drift_to_v", "vctrl_locked_v", "vctrl_end_v", "vctrl_min_locked_v",
         "vctrl_max_locked_v", "left_window")


class ColdStartError(RuntimeError):
    pass


def model_sources():
    return [os.path.join(MODEL, name) for name in MODEL_FILES]


def rtl_sources(rtl=RTL):
    paths = sorted(glob.glob(os.path.join(rtl, "*.sv")))
    if not any(os.path.basename(path) == "skovel_ctrl.sv" for path in paths):
        raise ColdStartError(f"no skovel_ctrl.sv in {rtl}")
    return paths


def parameter_names(vco_points):
    """Every name of the parameter list, with the tuning table expanded for vco_points points."""
    names = []
    with open(PARAMETER_LIST) as handle:
        for line in handle:
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            name = line.split()[0]
            if "{b}" in name:
                names += [name.format(b=b, k=k) for b in range(16) for k in range(vco_points)]
            elif "{k}" in name:
                names += [name.format(k=k) for k in range(vco_points)]
            elif "{c}" in name:
                names += [name.format(c=c) for c in range(1, 16)]
            else:
                names.append(name)
    return names


def read_params(path):
    """The name-value pairs of a parameter file, exactly the names of the list, each once and numeric."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2 or not _NUMBER.match(fields[1]):
                raise ValueError(f"{path} line {number}: expected a name and a number, got {line.strip()!r}")
            if fields[0] in values:
                raise ValueError(f"{path} line {number}: {fields[0]} is given twice")
            values[fields[0]] = float(fields[1])
    if "vco_points" not in values:
        raise ValueError(f"{path}: vco_points is missing")
    expected = parameter_names(int(values["vco_points"]))
    missing = [name for name in expected if name not in values]
    extra = [name for name in values if name not in expected]
    if missing or extra:
        raise ValueError(f"{path}: missing {missing[:5]}, not in the list {extra[:5]}")
    return values


def parse_log(text, drift=False):
    """Figures of one bench run; a run that stopped, failed, timed out or left out a figure raises."""
    problem = _PROBLEM.search(text)
    if problem:
        line = text[problem.start():].splitlines()[0]
        raise ColdStartError(f"cold-start run failed: {line}")
    figures = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not _NUMBER.match(value):
            raise ColdStartError(f"cold-start log: {name} is not a number: {value}")
        if name in figures:
            raise ColdStartError(f"cold-start log: {name} appears twice")
        figures[name] = float(value)
    wanted = TIMES + COUNTS + (DRIFT if drift else ())
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ColdStartError(f"cold-start log: no {', '.join(missing)}")
    if 2 * figures["m"] != figures["n"]:
        raise ColdStartError(f"cold-start run: M is {figures['m']:.0f} at N = {figures['n']:.0f}")
    if not figures["lock_held"]:
        raise ColdStartError("cold-start run: LOCKED dropped after lock")
    return figures


def phases(figures):
    """Reset wait, band search, settling and lock detection in seconds.

    The search ends where the loop is closed, detection is the three 32-cycle windows that lock needs, and
    settling is what is left between closing the loop and the first of those windows."""
    release = figures["reset_release_s"]
    search = figures["search_start_s"]
    closed = figures["loop_closed_s"]
    locked = figures["locked_s"]
    if not release <= search <= closed <= locked:
        raise ColdStartError("cold-start log: phase boundaries out of order")
    detect = min(DETECT_CYCLES * REFERENCE, locked - closed)
    return {
        "reset_wait_s": search - release,
        "search_s": closed - search,
        "settle_s": locked - closed - detect,
        "detect_s": detect,
        "phase_within_10ps_s": figures["settled_10ps_s"] - closed,
    }


def run(workdir, params_path, n, limit_s=LIMIT, rtl=RTL, extra=()):
    read_params(params_path)
    os.makedirs(workdir, exist_ok=True)
    workdir = os.path.abspath(workdir)
    binary = os.path.join(workdir, "cold_start.vvp")
    command = ["iverilog", "-g2012", f"-I{os.path.abspath(rtl)}", "-s", "cold_start_tb", "-o", binary,
               *model_sources(), *rtl_sources(os.path.abspath(rtl)), BENCH]
    done = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if done.returncode:
        raise ColdStartError(f"iverilog failed: {done.stderr.strip()[:2000]}")
    arguments = ["vvp", "-n", binary, f"+params={os.path.abspath(params_path)}", f"+n={n}",
                 f"+limit_s={limit_s:.6e}", *extra]
    done = subprocess.run(arguments, cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(workdir, "cold_start.log"), "w") as handle:
        handle.write(log)
    if done.returncode:
        raise ColdStartError(f"vvp exited with {done.returncode}: {log.strip()[-2000:]}")
    return log


def lock_time(workdir, params_path, n, limit_s=LIMIT, rtl=RTL):
    """Cold start from reset release to LOCKED at ratio n, with the time of each phase."""
    log = run(workdir, params_path, n, limit_s, rtl)
    figures = parse_log(log)
    result = dict(figures)
    result.update(phases(figures))
    return result


def drift_shifts(corner="tt"):
    """Table shifts (V) of the slowest conditions (cold, low supply) and the fastest (hot, high supply).

    A table shifted by s gives at v the corner's own frequency at v + s, so a lock that moves vctrl up by d needs
    a shift of -d."""
    if corner not in DRIFT_V:
        raise ValueError(f"no drift figures for corner {corner}")
    slow, fast = DRIFT_V[corner]
    return -slow, -fast


def band_drift(workdir, params_path, n, shift_from, shift_to, ramp_s=1e-6, hold_s=1e-6, rtl=RTL):
    """Lock with the tuning table shifted by shift_from, then move it to shift_to with no new search."""
    extra = [f"+drift_from_v={shift_from:.6f}", f"+drift_to_v={shift_to:.6f}", f"+drift_ramp_s={ramp_s:.6e}",
             f"+drift_hold_s={hold_s:.6e}"]
    log = run(workdir, params_path, n, LIMIT, rtl, extra)
    return parse_log(log, drift=True)


def main():
    parser = argparse.ArgumentParser(description="cold start of the logic around the real-number loop model")
    parser.add_argument("--params", default=TYPICAL)
    parser.add_argument("--n", type=int, nargs="+", default=list(RATIOS))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "cold_start")))
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--drift", action="store_true", help="also run the band drift case at each ratio")
    parser.add_argument("--corner", default="tt", help="the corner of --params, for the drift case's shifts")
    args = parser.parse_args()

    worst = 0.0
    for n in args.n:
        result = lock_time(os.path.join(args.workdir, f"n{n}"), args.params, n, rtl=args.rtl)
        for name in ("lock_time_s", "reset_wait_s", "search_s", "settle_s", "detect_s", "phase_within_10ps_s"):
            print(f"n{n}_{name[:-2]}_us = {result[name] * 1e6:.4f}")
        print(f"n{n}_band = {result['band']:.0f}")
        worst = max(worst, result["lock_time_s"])
    print(f"lock_time_us = {worst * 1e6:.4f}")

    if args.drift:
        slow, fast = drift_shifts(args.corner)
        for n in args.n:
            for name, (start, end) in (("cold_to_hot", (slow, fast)), ("hot_to_cold", (fast, slow))):
                result = band_drift(os.path.join(args.workdir, f"drift_{name}_n{n}"), args.params, n, start, end,
                                    rtl=args.rtl)
                print(f"n{n}_{name}_band = {result['band']:.0f}")
                print(f"n{n}_{name}_vctrl_locked_v = {result['vctrl_locked_v']:.4f}")
                print(f"n{n}_{name}_vctrl_end_v = {result['vctrl_end_v']:.4f}")
                print(f"n{n}_{name}_left_window = {result['left_window']:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ColdStartError, ValueError, OSError) as error:
        print(f"cold_start: {error}", file=sys.stderr)
        sys.exit(1)
