import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import coarse
import ring
import waves

KIT_BUFFER = "BUFx2_ASAP7_75t_R"
SETTINGS = 8
BITS = 3

# the first slot follows the power-up instead of a cleared stop edge and reads about 0.2 ps apart, so it only warms
# the gate up. Setting 0 is run again at the end, and must read as it did after the warm-up.
WARM_UP = 1
ORDER = (0,) * WARM_UP + tuple(range(SETTINGS)) + (0,)

# each slot raises clear and sets the dither, releases clear in the clock's low phase and runs a burst of three
# clock edges at 5 GHz. The gate stops on the second or the third edge after the release, depending on whether it
# synchronises the release to its own clock, so the stop edge is timed from the last clock edge ahead of it.
PERIOD = 200e-12
EDGE = 10e-12
FIRST_SLOT = 0.1e-9
SLOT = 0.75e-9
RELEASE = 100e-12
FIRST_EDGE = 150e-12
EDGES = 3

POWER_UP = 0.6e-9
POWER_UP_STEP = 5e-12
# the default abstol took about 30 newton iterations a point in the quiet stretches here, against two
POWER_UP_OPTIONS = "option method=trap reltol=1e-2 abstol=1e-10 chgtol=1e-16"
OPTIONS = "option method=trap abstol=1e-10 chgtol=1e-16"
STEP = 1e-12
CONVERGED_S = 0.05e-12
REPEAT_S = 0.05e-12

LINE = "coarse_line"
STOP_PATH = "coarse_stop_path"
SUPPLIES = ("vdd", "vss", "0")


class DitherError(RuntimeError):
    pass


def subckt(text, name):
    """Ports and element lines of one subcircuit of a netlist, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DitherError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    ports, body = None, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
        elif keyword == ".ends":
            return ports, body
        elif keyword.startswith("."):
            raise DitherError(f"{line!r} inside subcircuit {name}")
        else:
            body.append(line)
    raise DitherError(f"no subcircuit {name}" if ports is None else f"subcircuit {name} has no .ends")


def element_nets(line):
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        names = [index for index, word in enumerate(words) if "=" not in word]
        nets = words[1:names[-1]]
    elif kind in "nm":
        nets = words[1:5] if len(words) >= 6 else []
    elif kind in "crl":
        nets = words[1:3] if len(words) >= 4 else []
    else:
        raise DitherError(f"element {words[0]} of an unknown kind")
    if not nets or any("=" in net or "{" in net for net in nets):
        raise DitherError(f"garbled element line {line!r}")
    return {net.lower() for net in nets}


def stop_path(text, cell=LINE, source="stop", sink="stop_d", avoid=("start", "start_d")):
    """The elements of a cell that a net joins to its source port, the supplies aside, in netlist order."""
    ports, body = subckt(text, cell)
    missing = [port for port in (source, sink) + SUPPLIES[:2] if port not in ports]
    if missing:
        raise DitherError(f"{cell} has no port {', '.join(missing)}")
    elements = [(line, element_nets(line) - set(SUPPLIES)) for line in body]
    reached, kept = {source}, set()
    grown = True
    while grown:
        grown = False
        for index, (_, nets) in enumerate(elements):
            if index not in kept and nets & reached:
                kept.add(index)
                reached |= nets
                grown = True
    if sink not in reached:
        raise DitherError(f"{sink} is not reached from {source} in {cell}")
    shared = reached & set(avoid)
    if shared:
        raise DitherError(f"the {source} path of {cell} reaches {', '.join(sorted(shared))}")
    return [elements[index][0] for index in sorted(kept)]


def stop_path_subckt(text):
    return [f".subckt {STOP_PATH} stop stop_d vdd vss", *stop_path(text), f".ends {STOP_PATH}"]


def slot_start(slot):
    return FIRST_SLOT + slot * SLOT


def stop_time():
    return slot_start(len(ORDER))


def pwl(points):
    # (time, high) steps from low at time 0, each taking one edge time
    words, level = ["0 0"], False
    for time, high in points:
        if high == level:
            continue
        if time == 0:
            words = [f"0 {'{vdd}' if high else '0'}"]
        else:
            words.append(f"{time:.5e} {'{vdd}' if level else '0'} {time + EDGE:.5e} {'{vdd}' if high else '0'}")
        level = high
    return "pwl(" + " ".join(words) + ")"


def sources():
    clock, clear = [], [(0.0, True)]
    for slot in range(len(ORDER)):
        start = slot_start(slot)
        clear += [(start, True), (start + RELEASE, False)]
        for edge in range(EDGES):
            rise = start + FIRST_EDGE + edge * PERIOD
            clock += [(rise, True), (rise + PERIOD / 2, False)]
    bits = {bit: [(slot_start(slot), bool(setting >> bit & 1)) for slot, setting in enumerate(ORDER)]
            for bit in range(BITS)}
    return clock, clear, bits


def circuit(header, netlist, whole_line=False):
    lines = [f".include {header}", f".include {netlist}",
             "vhigh high 0 {vdd}",
             f"xbhigh 0 vdd high arm {KIT_BUFFER}",
             f"xblow 0 vdd 0 low {KIT_BUFFER}"]
    lines += [f"xb{name} 0 vdd {name}_in {name} {KIT_BUFFER}"
              for name in ["clk", "clear"] + [f"d{bit}" for bit in range(BITS)]]
    lines += ["xgate clk low low arm clear start stop vdd 0 mon_gate",
              "xdither start stop d2 d1 d0 vdd 0 mon_dither"]

    # the line's start path shares no net with its stop path and the supply is ideal, so only the stop path is taken
    # from the line, and the gate's start output sees the line's first unit with a tap's load as in the coarse
    # bench. The whole line with its start input held low gave the same delays within 1e-6 ps at tt in 6.5 times
    # the CPU time.
    if whole_line:
        lines += ["xline line_start stop low low low low low low start_d stop_d vdd 0 coarse_line",
                  "vline_start line_start 0 0", *coarse.vernier_load("start_d", False)]
    else:
        with open(netlist) as handle:
            lines += stop_path_subckt(handle.read())
        lines.append(f"xline stop stop_d vdd 0 {STOP_PATH}")
    lines += ["xload_start start load_start vdd 0 coarse_unit", "Cw_load_start load_start 0 {0.6f*cap_scale}"]
    lines += coarse.vernier_load("stop_d", True)
    lines += [f"Cw_{net} {net} 0 {{0.15f*cap_scale}}"
              for net in ["start", "stop", "clk", "clear", "arm", "low"] + [f"d{bit}" for bit in range(BITS)]]
    return lines


def power_up_deck(header, netlist, result, whole_line=False):
    # static inputs as at a slot's start, from a supply ramp at a loose tolerance, only to find the state that the
    # measurement starts from, because the operating point of the gate and the line does not converge
    lines = ["* dither delays: power-up", *circuit(header, netlist, whole_line),
             "vsup vdd 0 pwl(0 0 50p {vdd})",
             "vclk clk_in 0 0",
             "vclear clear_in 0 {vdd}",
             *(f"vd{bit} d{bit}_in 0 0" for bit in range(BITS)),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", POWER_UP_OPTIONS,
             f"tran {POWER_UP_STEP:.4g} {POWER_UP:.4g} 0 {POWER_UP_STEP:.4g} uic",
             f"wrdata {result} all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measurement_deck(header, netlist, state, step, result, whole_line=False):
    clock, clear, bits = sources()
    lines = [f"* dither delays at a maximum step of {step * 1e12:g} ps", *circuit(header, netlist, whole_line),
             "vsup vdd 0 {vdd}",
             f"vclk clk_in 0 {pwl(clock)}",
             f"vclear clear_in 0 {pwl(clear)}",
             *(f"vd{bit} d{bit}_in 0 {pwl(bits[bit])}" for bit in range(BITS)),
             # every node starts from the power-up's end, which the operating point only has to hold
             ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(state.items())),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", OPTIONS,
             f"tran {step:.4g} {stop_time():.5e} 0 {step:.4g}",
             f"wrdata {result} v(clk) v(stop_d)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def final_state(path):
    data = waves.read_wrdata(path)
    if data["time"][-1] < POWER_UP * (1 - 1e-6):
        raise DitherError(f"{path} ends at {data['time'][-1]:.4g} s")
    # device-internal nodes carry a '#' and take no initial condition
    return {name: float(values[-1]) for name, values in data.items() if name != "time" and "#" not in name}


def stop_delays(time, clock, stop_d, level):
    """Delay of each slot's rising stop_d edge after the last rising clock edge ahead of it (s), in slot order."""
    clock_rises = waves.crossings(time, clock, level, "rise")
    rises = waves.crossings(time, stop_d, level, "rise")
    falls = waves.crossings(time, stop_d, level, "fall")
    if len(time) == 0 or time[-1] < stop_time() * (1 - 1e-6):
        raise DitherError("the run ends before its last slot")
    delays = []
    for slot in range(len(ORDER)):
        begin, end = slot_start(slot), slot_start(slot + 1)
        inside = rises[(rises >= begin) & (rises < end)]
        if len(inside) != 1:
            raise DitherError(f"{len(inside)} rising stop_d edges in slot {slot}, not one")
        # the stop edge of the slot before falls with the clear that opens this one
        cleared = falls[(falls >= begin) & (falls < begin + FIRST_EDGE)]
        if len(cleared) != min(slot, 1) or len(falls[(falls >= begin) & (falls < end)]) != len(cleared):
            raise DitherError(f"stop_d is not cleared once ahead of the burst in slot {slot}")
        ahead = clock_rises[(clock_rises >= begin) & (clock_rises < inside[0])]
        if len(ahead) < 2:
            raise DitherError(f"stop_d rises before the second clock edge of slot {slot}")
        delays.append(inside[0] - ahead[-1])
    return np.array(delays)


def settings_from(delays, order=ORDER, warm_up=WARM_UP, repeat=REPEAT_S):
    """The delay of each setting against setting 0 (s) from the delays of the slots, the warm-up left out; setting 0
    must read alike each time."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (len(order),) or not np.all(np.isfinite(delays)):
        raise DitherError(f"{delays.size} delays for {len(order)} slots")
    delays, order = delays[warm_up:], list(order[warm_up:])
    if sorted(set(order)) != list(range(SETTINGS)):
        raise DitherError(f"slot order {order} does not run every setting")
    zero = delays[[slot for slot, setting in enumerate(order) if setting == 0]]
    if np.ptp(zero) > repeat:
        raise DitherError(f"setting 0 reads {np.ptp(zero) * 1e12:.3f} ps apart in its slots")
    return [float(np.mean(delays[[slot for slot, value in enumerate(order) if value == setting]]) - np.mean(zero))
            for setting in range(SETTINGS)]


def measure(env, folder, state, step, whole_line=False):
    name = f"dither_{step * 1e12:g}ps"
    result = os.path.join(folder, name + ".txt")
    if os.path.exists(result):
        os.remove(result)
    ring.run_deck(folder, name, measurement_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], state, step, result,
                                                 whole_line))
    data = waves.read_wrdata(result)
    level = float(env["SIGNOFF_VDD"]) / 2
    return settings_from(stop_delays(data["time"], data["v(clk)"], data["v(stop_d)"], level))


def largest_change(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != (SETTINGS,) or second.shape != (SETTINGS,):
        raise DitherError(f"{first.size} and {second.size} delays, not {SETTINGS} each")
    return float(np.max(np.abs(first - second)))


def increments(delays):
    """The smallest and the largest rise of the delay from one setting to the next (s)."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (SETTINGS,) or not np.all(np.isfinite(delays)):
        raise DitherError(f"{delays.size} delays, not {SETTINGS}")
    rises = np.diff(delays)
    return float(rises.min()), float(rises.max())


def dither_delays(env, folder, whole_line=False, converge=False, report=None):
    """The stop edge's extra delay at stop_d for each dither setting against setting 0 (s), at the maximum step STEP.
    With converge, a run at half that step must agree within CONVERGED_S."""
    os.makedirs(folder, exist_ok=True)
    result = os.path.join(folder, "power_up.txt")
    if os.path.exists(result):
        os.remove(result)
    ring.run_deck(folder, "power_up", power_up_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], result, whole_line))
    state = final_state(result)

    delays = measure(env, folder, state, STEP, whole_line)
    if converge:
        finer = measure(env, folder, state, STEP / 2, whole_line)
        change = largest_change(delays, finer)
        if report is not None:
            report.update(finer=finer, change=change)
        if change > CONVERGED_S:
            raise DitherError(f"halving the step to {STEP / 2 * 1e12:g} ps moves a delay by {change * 1e12:.3f} ps")
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="the stop edge's delay at each dither setting")
    parser.add_argument("--whole-line", action="store_true", help="the whole coarse line in place of its stop path")
    parser.add_argument("--converge", action="store_true", help="also run at half the step and compare")
    args = parser.parse_args(argv)
    report = {}
    try:
        env = ring.environment(error=DitherError)
        delays = dither_delays(env, env["SIGNOFF_DIR"], args.whole_line, args.converge, report)
    except (DitherError, ring.SimulationError, ValueError, OSError) as error:
        print(f"monitor dither error: {error}", file=sys.stderr)
        return 1
    smallest, largest = increments(delays)
    print(f"step_ps = {STEP * 1e12:g}")
    for setting, delay in enumerate(delays):
        print(f"dither{setting}_ps = {delay * 1e12:.4f}")
    print(f"dither_rise_min_ps = {smallest * 1e12:.4f}")
    print(f"dither_rise_max_ps = {largest * 1e12:.4f}")
    if args.converge:
        for setting, delay in enumerate(report["finer"]):
            print(f"dither{setting}_half_step_ps = {delay * 1e12:.4f}")
        print(f"step_change_ps = {report['change'] * 1e12:.4f}")
    print(f"cpu_s = {ring.cpu_seconds():.1f}")
    if smallest <= 0:
        print("monitor dither error: the delay does not rise with every setting", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
