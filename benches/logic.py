import argparse
import glob
import os
import re
import resource
import subprocess
import sys

sys.path.append(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from readout import monitor as monitor_readout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
MODEL = os.path.join(ROOT, "model", "rnm")
BENCH = os.path.join(ROOT, "benches", "logic")
TYPICAL = os.path.join(ROOT, "model", "rnm", "params_tt.txt")

# the bench swaps the first synchroniser stage for a model that resolves late data at random
SYNC_MODEL = "sync_flop_model.sv"
SYNC_CELL = "sync_flop.sv"

CASES = (
    "r1_step_10", "r1_step_50", "r1_step_90", "r1_below_band0_1", "r1_below_band0_4", "r1_beyond_band15",
    "r2_clamp_0p5", "r2_clamp_1p5", "r2_drift", "r3_synchroniser", "c3_slow_0p5", "c3_slow_1p2",
    "c4_m_up", "c4_m_down", "c6_saturation", "r6_code_zero", "r6_arm_during_search", "r6_search_in_vdl",
    "m_refused", "ref_stop", "monitor_dll", "monitor_recentre", "monitor_calibration", "monitor_calibration_clip",
    "g3_m_up", "g3_m_down", "floor_settle_entries",
)
SEED = 5
SYNC_SEED = 11
# the calibration case compares the first codes that the logic drives with the readout's own order
CALIBRATION_CODES = 64

_CASE = re.compile(r"^CASE (\w+) (PASS|FAIL) (\S.*)$")
_RESET = re.compile(r"^RESET checks (\d+) unknowns (\d+)$")


class LogicBenchError(RuntimeError):
    pass


def parse_case(text, name):
    """Verdict and reason of one case from its log; a missing, repeated or garbled result line is an error."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("CASE"):
            continue
        match = _CASE.match(line)
        if not match:
            raise LogicBenchError(f"garbled result line: {line!r}")
        if match.group(1) != name:
            raise LogicBenchError(f"result for {match.group(1)} in the log of {name}")
        found.append((match.group(2) == "PASS", match.group(3)))
    if not found:
        raise LogicBenchError(f"no result line for {name}")
    if len(found) > 1:
        raise LogicBenchError(f"{len(found)} result lines for {name}")
    return found[0]


def count_failures(results, expected=CASES):
    """Number of failed cases; every expected case must have a result and no other may appear."""
    missing = [name for name in expected if name not in results]
    if missing:
        raise LogicBenchError(f"no result for {', '.join(missing)}")
    extra = [name for name in results if name not in expected]
    if extra:
        raise LogicBenchError(f"result for unknown case {', '.join(extra)}")
    return sum(1 for passed, _ in results.values() if not passed)


def parse_reset(text):
    """Unknown output bits from the reset test's log."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("RESET"):
            match = _RESET.match(line)
            if not match:
                raise LogicBenchError(f"garbled reset line: {line!r}")
            found.append((int(match.group(1)), int(match.group(2))))
    if len(found) != 1:
        raise LogicBenchError(f"{len(found)} reset result lines, not one")
    checks, unknowns = found[0]
    if checks == 0:
        raise LogicBenchError("the reset test made no check")
    return unknowns


def calibration_order(count=CALIBRATION_CODES):
    return "".join(str(int(bit)) for bit in monitor_readout.calibration_order(count))


def read_log(path):
    if not os.path.isfile(path):
        raise LogicBenchError(f"log {path} is missing")
    with open(path) as handle:
        return handle.read()


def model_sources(model=MODEL):
    # the package goes first, because every model reads its parameters through it
    package = os.path.join(model, "rnm.sv")
    if not os.path.isfile(package):
        raise LogicBenchError(f"no rnm.sv in {model}")
    return [package] + sorted(path for path in glob.glob(os.path.join(model, "*.sv")) if path != package)


def rtl_sources(rtl=RTL):
    paths = sorted(glob.glob(os.path.join(rtl, "*.sv")))
    if not any(os.path.basename(path) == "skovel_ctrl.sv" for path in paths):
        raise LogicBenchError(f"no skovel_ctrl.sv in {rtl}")
    return paths


def compile_bench(workdir, top, sources, includes, name):
    binary = os.path.join(workdir, f"{name}.vvp")
    command = ["iverilog", "-g2012", *[f"-I{os.path.abspath(path)}" for path in includes], "-s", top, "-o", binary,
               *sources]
    done = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, f"{name}.build.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or not os.path.isfile(binary):
        raise LogicBenchError(f"iverilog failed for {top}: {done.stderr.strip()[:2000]}")
    return binary


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(workdir, binary, name, plusargs=()):
    log = os.path.join(workdir, f"{name}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=workdir, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = read_log(log)
    if done.returncode != 0:
        raise LogicBenchError(f"vvp stopped with code {done.returncode} in {name}: {text.strip()[-1500:]}")
    return text


def run_cases(workdir, params_path, cases=CASES, rtl=RTL, include=None):
    includes = [rtl] + ([include] if include else [])
    sources = (model_sources()
               + [path for path in rtl_sources(rtl) if os.path.basename(path) != SYNC_CELL]
               + [os.path.join(BENCH, SYNC_MODEL), os.path.join(BENCH, "tb_logic.sv")])
    binary = compile_bench(workdir, "tb_logic", sources, includes, "tb_logic")
    results = {}
    order = calibration_order()
    for name in cases:
        start = child_cpu_s()
        text = simulate(workdir, binary, name, [f"+case={name}", f"+params={os.path.abspath(params_path)}",
                                                f"+seed={SEED}", f"+sync_seed={SYNC_SEED}", f"+cal_order={order}"])
        passed, reason = parse_case(text, name)
        results[name] = (passed, reason)
        print(f"{name}: {'PASS' if passed else 'FAIL'} {reason} ({child_cpu_s() - start:.1f} CPU s)", file=sys.stderr)
    return results


def run_reset(workdir, rtl=RTL, include=None):
    includes = [rtl] + ([include] if include else [])
    sources = rtl_sources(rtl) + [os.path.join(BENCH, "tb_reset.sv")]
    binary = compile_bench(workdir, "tb_reset", sources, includes, "tb_reset")
    return parse_reset(simulate(workdir, binary, "reset"))


def main():
    parser = argparse.ArgumentParser(description="self-checking logic bench around the real-number model")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic", "run")))
    parser.add_argument("--params", default=TYPICAL)
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--include", default=None, help="extra include folder, searched after rtl/")
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases (hand runs)")
    args = parser.parse_args()
    args.workdir = os.path.abspath(args.workdir)
    os.makedirs(args.workdir, exist_ok=True)
    cases = tuple(args.case) if args.case else CASES

    try:
        results = run_cases(args.workdir, args.params, cases, args.rtl, args.include)
        failures = count_failures(results, cases)
        unknowns = run_reset(args.workdir, args.rtl, args.include)
    except (LogicBenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
