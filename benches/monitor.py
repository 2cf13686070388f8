import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import monitor_logic
import monitor_measure
import monitor_transfer
import ring


class MonitorError(RuntimeError):
    pass


def report(summary, cpu, out=sys.stdout, lines=sys.stderr):
    for result in summary["readings"]:
        print(f"rate {monitor_logic.rate_name(result.rate)} phase {result.phase:.3f} amplitude "
              f"{result.amplitude_s * 1e12:g} ps: reading {result.reading_ps:.2f} ps, step {result.step_ps:.3f} ps, "
              f"frozen {result.frozen_code}, base {result.cal_code}, clip {int(result.cal_clip)}", file=lines)
    for name, value in monitor_logic.figures(summary):
        if name != "cpu_s":
            print(f"{name} = {value:.6g}", file=out)
    for name, value in cpu.items():
        print(f"{name} = {value:.1f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire", type=float, default=1.0, help="scale of the vernier line's wire loads")
    args = parser.parse_args(argv)
    env = monitor_measure.environment(args.wire)
    folder = env["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    start = ring.cpu_seconds()

    # the analog part once, at a converged step
    found = monitor_measure.measurement(env, os.path.join(folder, "measure"))
    if found["misses"]:
        raise MonitorError("; ".join(found["misses"]))
    transfer = found["transfer"]
    for text in monitor_measure.figures(found):
        print(text)
    print(f"dither_span_ps = {transfer['dither_s'][-1] * 1e12:.4f}")
    for previous, row in enumerate(transfer["thresholds_s"]):
        print(f"thresholds after {previous}: " + " ".join(f"{value * 1e12:.3f}" for value in row), file=sys.stderr)
    path = os.path.join(folder, "transfer.json")
    monitor_transfer.dump(transfer, path)
    cpu_measure = ring.cpu_seconds() - start

    # the state machine over its climb, calibration and histogram at every rate and phase
    summary = monitor_logic.sweep(transfer, workdir=os.path.join(folder, "logic"))
    cpu_logic = ring.cpu_seconds() - start - cpu_measure
    report(summary, {"cpu_measure_s": cpu_measure, "cpu_logic_s": cpu_logic, "cpu_s": ring.cpu_seconds() - start})


if __name__ == "__main__":
    try:
        main()
    except (MonitorError, RuntimeError, ValueError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
