import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import ring
import waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMING_BENCH = os.path.join(ROOT, "benches", "logic", "settle_timing_tb.sv")
REFERENCE = 4e-9
EDGE = 10e-12
RAMPS = (("ramp_1us", 1e-6), ("ramp_100us", 100e-6), ("ramp_1ms", 1e-3))
DIP_V = 0.5
DIP = 1e-6
DIP_EDGE = 10e-9
DIP_START = 100e-9
LIMIT_PCT = 0.5
# a supply ramp needs no finer step than 1/200 of itself; after the reset's release the fast settle, its
# release and the search's first count are resolved at 1 ns, and the convergence run halves both
RAMP_STEPS = 200
STEP = 1e-9
# the floor's gate filter is 4 us, so the recovery of a dip that the logic does not see takes tens of us
LOCKED_RUN = 40e-6
LOCKED_STEP = 20e-9
# the gate filter's time constant is read from a dip's recovery, 2 to 10 us after it
DECAY_FROM = 2e-6
DECAY_TO = 10e-6
# below this an error is numerical noise and its decay cannot be read
DECAY_FLOOR_PCT = 0.01
CONVERGED_PCT = 0.02
# trap stalled on the bias cell's nbias in the dip's falling edge at tt; nothing oscillates here, so gear serves
OPTIONS = "option method=gear reltol=1e-5 abstol=1e-12 chgtol=1e-16"
FLOOR = "@n.xvco.nfix[ids]"
TAIL = "@n.xvco.nmt[ids]"


class RampError(RuntimeError):
    pass


def read_timing(text):
    """Reset-release times (s) of the floor_settle fall and of the band search's first count, from the timing
    testbench's printout; floor_settle must be high in reset."""
    values = {}
    for name in ("settle_in_reset", "settle_fall_cycle", "search_start_cycle", "search_settle_cycles",
                 "search_count_cycles"):
        found = re.findall(rf"^{name} = (-?\d+)$", text, re.M)
        if len(found) != 1:
            raise RampError(f"timing testbench: {len(found)} values of {name}")
        values[name] = int(found[0])
    if values["settle_in_reset"] != 1:
        raise RampError("floor_settle is not high in reset")
    if not 0 < values["settle_fall_cycle"] < values["search_start_cycle"]:
        raise RampError(f"floor_settle falls at cycle {values['settle_fall_cycle']}, the search starts at "
                        f"{values['search_start_cycle']}")
    # the band search takes start on the edge after the sequencer raises it
    first = values["search_start_cycle"] + 1 + values["search_settle_cycles"]
    return dict(release=values["settle_fall_cycle"] * REFERENCE, count_start=first * REFERENCE,
                count_end=(first + values["search_count_cycles"]) * REFERENCE)


def logic_timing(workdir, rtl=os.path.join(ROOT, "rtl")):
    """The timing of floor_settle and the first count, from a run of the control logic after its reset."""
    sources = sorted(os.path.join(rtl, name) for name in os.listdir(rtl) if name.endswith(".sv"))
    binary = os.path.join(workdir, "settle_timing.vvp")
    build = subprocess.run(["iverilog", "-g2012", f"-I{rtl}", "-s", "settle_timing_tb", "-o", binary,
                            TIMING_BENCH, *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise RampError(f"timing testbench does not compile: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    if done.returncode != 0:
        raise RampError(f"timing testbench failed: {done.stderr.strip()}")
    return read_timing(done.stdout)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9e} {level}" for time, level in points) + ")"


def circuit(supply, settle, wire):
    """The bias and the oscillator with the ring held; supply and settle are the sources' values."""
    body = [line for line in ring.netlist_body(wire).splitlines()
            if not line.startswith((".ic", "vsup", "vbias", "vhold", "vsettle", "xvco"))]
    return [
        *body,
        f"vsup vdd 0 {supply}",
        "vbias vddb vdd 0",
        "* the preset holds vc at half the supply",
        "evhold vctrl 0 vdd 0 0.5",
        f"vsettle settle_in 0 {settle}",
        "xsettle 0 vdd settle_in settle BUFx2_ASAP7_75t_R",
        "Cw_settle settle 0 {0.15f*cap_scale}",
        f"xvco vctrl band3 band2 band1 band0 pbias settle p1 p2 p3 vdd 0 vco wire={wire:g}",
        "* the ring is held, so the floor device sees a steady drain and its current is read directly",
        "rhold p1 0 100",
    ]


def deck(name, supply, settle, stop, step, wire, start=None, record=True):
    """One transient; supply and settle are PWL point lists, and start a file of node voltages to begin from."""
    lines = [f"* floor current, {name}", *circuit(pwl(supply), pwl(settle), wire)]
    if start:
        lines.append(f".include {start}")
    control = [OPTIONS, f"save {FLOOR} {TAIL}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"]
    if record:
        control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {FLOOR}"]
    control += [f"wrnodev {name}.ic", "rusage totiter"]
    return "\n".join([*lines, ".control", *control, "quit", ".endc", ".end", ""])


def final_deck(vdd, wire):
    return "\n".join(["* floor current after settling, the operating point", *circuit(f"{vdd:.6g}", "0", wire),
                      ".control", OPTIONS, "op", f"print {FLOOR} {TAIL}", "quit", ".endc", ".end", ""])


def run(workdir, name, text):
    # a run that stops early must not leave an older record or end state in its place
    for ending in (".txt", ".ic"):
        path = os.path.join(workdir, name + ending)
        if os.path.exists(path):
            os.remove(path)
    return ring.run_deck(workdir, name, text)


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise RampError(f"{len(found)} values of {name} in the log")
    return float(found[0])


def relative_error(current, final):
    """Floor current against its settled value, in %; the kit reports a PMOS drain current as negative."""
    current = np.asarray(current, dtype=float)
    if not (np.isfinite(final) and final != 0):
        raise RampError(f"settled floor current {final!r}")
    if current.size == 0 or not np.all(np.isfinite(current)):
        raise RampError("floor current record is empty or not finite")
    return 100.0 * (current / final - 1.0)


def worst_in(time, error, start, stop):
    """Error of largest magnitude (signed, %) over start to stop, the ends interpolated."""
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    if not (time.size >= 2 and time.shape == error.shape):
        raise RampError("need matching time and error records")
    if not time[0] <= start < stop <= time[-1]:
        raise RampError(f"window {start:.4g} .. {stop:.4g} s outside the record {time[0]:.4g} .. {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    values = np.concatenate(([np.interp(start, time, error)], error[inside], [np.interp(stop, time, error)]))
    return float(values[np.argmax(np.abs(values))])


def settle_time(time, error, start, limit=LIMIT_PCT):
    """Time after start from which the error stays within limit to the end of the record."""
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    if not (time.size >= 2 and time.shape == error.shape):
        raise RampError("need matching time and error records")
    if not time[0] <= start < time[-1]:
        raise RampError(f"start {start:.4g} s outside the record")
    if abs(error[-1]) > limit:
        raise RampError(f"the error ends at {error[-1]:.3f} %, outside {limit} %: not settled in the run")
    outside = np.nonzero((np.abs(error) > limit) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    # the crossing back inside the limit, between the last sample outside and the next
    level = limit if error[k] > 0 else -limit
    crossing = time[k] + (level - error[k]) * (time[k + 1] - time[k]) / (error[k + 1] - error[k])
    return float(crossing - start)


def decay_time(time, error, start, stop):
    """Time constant (s) of an exponential decay towards zero, from the error at start and at stop."""
    first, last = (float(np.interp(point, time, error)) for point in (start, stop))
    if abs(first) < DECAY_FLOOR_PCT:
        return None
    if first * last <= 0 or abs(last) >= abs(first):
        raise RampError(f"error {first:.4f} % then {last:.4f} %: no decay towards the settled current")
    return (stop - start) / np.log(first / last)


def read_floor(path):
    data = waves.read_wrdata(path)
    column = FLOOR.lower()
    if column not in data:
        raise RampError(f"{path}: no column {FLOOR}")
    return data["time"], data[column]


def level_at(points, when):
    """Level of a PWL point list at a time, as the source gives it."""
    times = [time for time, _ in points]
    levels = [float(level) for _, level in points]
    return float(np.interp(when, times, levels))


def cases(vdd, timing):
    """Name, supply and floor_settle PWL points, the time at which the reset is released, and the step before it,
    of each supply event. floor_settle follows the logic's own supply while the reset holds it."""
    release = timing["release"]
    top = f"{vdd:.6g}"
    found = []
    for name, length in RAMPS:
        supply = [(0.0, "0"), (length, top)]
        settle = [(0.0, "0"), (length, top), (length + release, top), (length + release + EDGE, "0")]
        found.append((name, supply, settle, length, max(STEP, length / RAMP_STEPS)))

    # a brown-out holds the logic in reset through the dip, released as the supply returns
    fall, low, back, end = dip_times()
    supply = dip_supply(vdd)
    settle = [(0.0, "0"), (fall, "0"), (low, f"{DIP_V:.6g}"), (back, f"{DIP_V:.6g}"), (end, top),
              (end + release, top), (end + release + EDGE, "0")]
    found.append(("dip", supply, settle, end, STEP))
    return found


def dip_times():
    fall = DIP_START
    return fall, fall + DIP_EDGE, fall + DIP_EDGE + DIP, fall + 2 * DIP_EDGE + DIP


def dip_supply(vdd):
    fall, low, back, end = dip_times()
    return [(0.0, f"{vdd:.6g}"), (fall, f"{vdd:.6g}"), (low, f"{DIP_V:.6g}"), (back, f"{DIP_V:.6g}"),
            (end, f"{vdd:.6g}")]


def after(points, end):
    """The points from end on, shifted so that end is time zero."""
    return [(0.0, f"{level_at(points, end):.6g}")] + [(time - end, level) for time, level in points if time > end]


def run_case(workdir, name, supply, settle, end, coarse, stop, fine, wire):
    """The supply's own change up to the reset's release at end, then on from the release to stop. Returns the
    time (from the release) and floor current of the second part."""
    first, second = f"{name}_supply", f"{name}_release"
    run(workdir, first, deck(first, supply, settle, end, coarse, wire, record=False))
    run(workdir, second, deck(second, after(supply, end), after(settle, end), stop, fine, wire,
                              start=ic_include(os.path.join(workdir, f"{first}.ic"))))
    return read_floor(os.path.join(workdir, f"{second}.txt"))


def ic_include(path):
    if not os.path.isfile(path):
        raise RampError(f"{path}: no node voltages")
    return path


def measure_case(workdir, case, final, timing, wire, divide=1):
    name, supply, settle, end, coarse = case
    suffix = "" if divide == 1 else "_half"
    stop = timing["count_end"] + 4 * REFERENCE
    time, current = run_case(workdir, name + suffix, supply, settle, end, coarse / divide, stop, STEP / divide, wire)
    error = relative_error(current, final)
    return dict(first_count=worst_in(time, error, timing["count_start"], timing["count_end"]),
                settle=settle_time(time, error, 0.0),
                release=float(np.interp(timing["release"] + 2 * REFERENCE, time, error)))


def settled_floor(workdir, vdd, wire):
    """Floor current of the operating point (A, negative as the kit gives it) and its share of the ring's."""
    log = run(workdir, "final", final_deck(vdd, wire))
    final = printed(log, FLOOR)
    return final, final / (final + printed(log, TAIL))


def locked_dip(workdir, vdd, final, wire):
    """A dip that the logic does not see: the floor's largest error after it, the time to within LIMIT_PCT and
    the time constant of its recovery through the gate filter."""
    fall, low, back, end = dip_times()
    run(workdir, "dip_locked", deck("dip_locked", dip_supply(vdd), [(0.0, "0")], end + LOCKED_RUN, LOCKED_STEP,
                                    wire))
    time, current = read_floor(os.path.join(workdir, "dip_locked.txt"))
    error = relative_error(current, final)
    later = time >= end
    tau = decay_time(time, error, end + DECAY_FROM, end + DECAY_TO)
    if tau is None:
        raise RampError("the floor current did not move in a dip with the fast settle off")
    return dict(peak=float(error[later][np.argmax(np.abs(error[later]))]), settle=settle_time(time, error, end),
                tau=tau)


def release_floor(workdir, wire=1.0):
    """What the model's cold start needs: the ring's relative frequency error from the floor current at the fast
    settle's release after a 1 us ramp, and the time constant of its decay.

    The ring's frequency is taken as proportional to its current, so the floor's error counts by its share."""
    os.makedirs(workdir, exist_ok=True)
    vdd = ring.corner_vdd()
    timing = logic_timing(workdir)
    final, share = settled_floor(workdir, vdd, wire)
    result = measure_case(workdir, cases(vdd, timing)[0], final, timing, wire)
    dip = locked_dip(workdir, vdd, final, wire)
    return dict(freq_error=share * result["release"] / 100.0, tau_s=dip["tau"], share=share,
                release_error_pct=result["release"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire", type=float, default=1.0)
    args = parser.parse_args(argv)
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = ring.corner_vdd()
    timing = logic_timing(workdir)
    final, share = settled_floor(workdir, vdd, args.wire)

    # each event, and again at half the step
    figures, changes, releases = {}, [], {}
    for case in cases(vdd, timing):
        name = case[0]
        result = measure_case(workdir, case, final, timing, args.wire)
        halved = measure_case(workdir, case, final, timing, args.wire, divide=2)
        changes.append(max(abs(result[key] - halved[key]) for key in ("first_count", "release")))
        figures[f"{name}_error_pct"] = result["first_count"]
        figures[f"{name}_settle_ns"] = result["settle"] * 1e9
        releases[name] = result["release"]

    # the same dip with the logic still locked, so the fast settle never runs
    dip = locked_dip(workdir, vdd, final, args.wire)
    errors = {name: figures[f"{name}_error_pct"] for name in releases}
    worst = max(errors, key=lambda name: abs(errors[name]))
    figures.update(
        error_pct=errors[worst],
        settle_ns=max(value for key, value in figures.items() if key.endswith("_settle_ns")),
        step_change_pct=max(changes),
        release_error_pct=releases[worst],
        dip_locked_peak_pct=dip["peak"],
        dip_locked_settle_us=dip["settle"] * 1e6,
        floor_tau_us=dip["tau"] * 1e6,
        floor_share=share,
        floor_ua=abs(final) * 1e6,
        cpu_s=ring.cpu_seconds(),
    )
    for key, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"ramp: {key} is not a number")
        print(f"{key} = {value:.6g}")

    if abs(figures["error_pct"]) > LIMIT_PCT:
        raise SystemExit(f"ramp: floor current {figures['error_pct']:.3f} % off in the search's first count, "
                         f"outside {LIMIT_PCT} %")
    if figures["step_change_pct"] > CONVERGED_PCT:
        raise SystemExit(f"ramp: halving the step moved a figure by {figures['step_change_pct']:.4f} %")


if __name__ == "__main__":
    main()
