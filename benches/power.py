import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import loop
import waves

LOGIC_POWER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow", "skovel_ctrl",
                           "logic_power.txt")
CYCLES = 2
LEAD = 1e-9
TAIL = 250e-12
RAMP = 200e-12
IDLE = 2e-9
# 12 ns holds two fb edges, and the ring's rate between them is within 0.02 % of its rate 20 ns later
RESTART = 12e-9
# with the default 1 pA the kit buffer's leakage at a rail input takes many Newton iterations a
# time point; 100 pA is far below any pump or bias current
TOLERANCES = "abstol=1e-10 chgtol=1e-16"


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop, from its source current (negative when drawn)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1:
        raise ValueError("time and current must be equal one-dimensional arrays")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("averaging window outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    return float(-vdd * np.trapezoid(samples, grid) / (stop - start))


def monitor_state(workdir, clock, wire):
    # the idle monitor powers up on its own, with its clock ending where the loop left it
    # the whole monitor's operating point goes to NaN although each block's converges, so the supply
    # ramps from zero instead and the state is taken once the line has settled
    outputs = " ".join(f"q{k}" for k in range(16))
    text = "\n".join(["* idle monitor", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {os.path.join(loop.ROOT, 'cells', 'monitor.sp')}",
                      f"vdd vdd 0 PWL(0 0 {RAMP:.4g} {{vdd}})", f"vclock clock 0 PWL(0 0 {RAMP:.4g} {clock:.6g})",
                      f"xmonitor clock 0 0 0 vdd 0 0 0 0 0 0 0 0 0 vdd {outputs} vdd 0 monitor wire={wire:g}",
                      ".control", "set wr_singlescale", "set wr_vecnames", f"option method=trap {TOLERANCES}",
                      f"tran 1p {IDLE:.4g} {IDLE - 20e-12:.4g} 1p uic", "wrdata monitor.txt all",
                      "quit", ".endc", ".end", ""])
    loop.run_deck(workdir, "monitor", text)
    data = waves.read_wrdata(os.path.join(workdir, "monitor.txt"))
    if data["time"][-1] < IDLE * (1 - 1e-9):
        raise ValueError(f"monitor.txt ends at {data['time'][-1]:.4g} s")
    return {f"xip.{name}": float(values[-1]) for name, values in data.items() if name.startswith("xmonitor.")
            and "#" not in name}


def ip_state(start, monitor):
    state = {}
    for node, value in start.items():
        if node.startswith("xloop."):
            state["xip." + node] = value
        elif node == "mon":
            state["xip.mon"] = value
        elif node in ("vdd", "vctrl", "fb", "out"):
            state[node] = value
    state.update(monitor)
    return state


def deck(workdir, band, code, held, ref_source, refb_source, stop, step, wire):
    codes = " ".join("vdd" if value else "0" for value in loop.bits(band) + loop.bits(code) + loop.bits(loop.RATIO))
    outputs = " ".join(f"q{k}" for k in range(16))
    lines = ["* whole ip in lock, monitor idle", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {os.path.join(loop.ROOT, 'cells', 'skovel_loop.sp')}",
             f".include {os.path.join(loop.ROOT, 'cells', 'monitor.sp')}",
             f".include {os.path.join(loop.ROOT, 'cells', 'skovel.sp')}",
             "* the ip has its own supply, so the bench drivers are not counted",
             "vdd vdd 0 {vdd}", "vbench bench 0 {vdd}", ref_source, refb_source,
             "xref 0 bench src ref BUFx2_ASAP7_75t_R", "xrefb 0 bench srcb refb BUFx2_ASAP7_75t_R",
             "* monitor idle: disarmed and held clear, internal clock selected, code zero",
             f"xip ref refb {codes} 0 vdd 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 {outputs} out fb vctrl vdd 0 skovel wire={wire:g}",
             "cout out 0 20f",
             "* every ip node is held at its warm-up or power-up voltage in the operating point",
             "* uic is avoided, because the device charges then start from zero and the ring restarts slow",
             ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(held.items())),
             ".control", "set wr_singlescale", "set wr_vecnames", f"option method=trap {TOLERANCES}",
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", "wrdata power.txt v(ref) v(fb) i(vdd)",
             "rusage all", "listing expand", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def inverted_source(edges):
    # the retiming clock is the reference inverted, high before the first edge
    text = loop.reference_source(edges)
    points = text.split("PWL(", 1)[1].rstrip(")").split()
    levels = ["0" if level == "{vdd}" else "{vdd}" for level in points[1::2]]
    return "vsrcb srcb 0 PWL(" + " ".join(f"{time} {level}" for time, level in zip(points[0::2], levels)) + ")"


def next_edge(fb_edges, end, offset):
    """Time after end of the next fb edge, once the rate has been trimmed by offset at end."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2 or np.any(np.diff(fb_edges) <= 0) or fb_edges[-1] > end:
        raise ValueError("need two or more increasing fb edges before the end of the run")
    period = loop.REFERENCE / (1 + offset)
    left = fb_edges[-1] + period - end
    if not 0 < left <= period:
        raise ValueError(f"the last fb edge is {(end - fb_edges[-1]) * 1e9:.3f} ns before the end, more than a period")
    return left / period * loop.REFERENCE


def buffer_delay(fb_edges, ref_edges, end, count=2):
    """Mean delay of ref behind fb over the last count fb edges that lie half a period or more before end, each of
    which needs one ref edge within half a period after it."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    early = fb_edges[fb_edges <= end - loop.REFERENCE / 2]
    if early.size == 0:
        raise ValueError("no fb edge half a period before the end of the run")
    delays = []
    for edge in early[-count:]:
        after = ref_edges[(ref_edges >= edge) & (ref_edges < edge + loop.REFERENCE / 2)]
        if after.size != 1:
            raise ValueError(f"{after.size} ref edges after the fb edge at {edge * 1e9:.3f} ns")
        delays.append(after[0] - edge)
    return float(np.mean(delays))


def logic_power_mw(path=LOGIC_POWER):
    # the control logic's power from its flow run, which the transistor run of the ip leaves out
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    found = []
    with open(path) as handle:
        for line in handle:
            line = line.split("#")[0].strip()
            if not line:
                continue
            name, _, value = line.partition("=")
            if name.strip() != "logic_power_uw" or not value.strip():
                raise ValueError(f"{path}: garbled line {line!r}")
            try:
                found.append(float(value))
            except ValueError:
                raise ValueError(f"{path}: {value.strip()!r} is not a number") from None
    if len(found) != 1 or not 0 < found[0] < 1e5:
        raise ValueError(f"{path}: not one positive logic_power_uw")
    return found[0] / 1e3


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=loop.ONE_STEP)
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--pump-code", type=int, help="in place of the register table's code for the band")
    args = parser.parse_args(argv)
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # band and control voltage as in the loop bench, and the band's pump code from the register table
    import ring
    tuned = ring.tune(os.path.join(workdir, "tune"), loop.TARGET_GHZ, wire=args.wire)
    band, kvco = tuned["band"], tuned["kvco_ghz_per_v"]
    code = loop.table_code(band) if args.pump_code is None else args.pump_code

    # the power follows the ring's rate by less than its share of the total, so the restart's own fb rate
    # serves as the trim, and the ref buffer's delay is read behind fb, which drives it in the warm-up
    state, vctrl, edges, offset, _ = loop.warm_start(workdir, set(), {}, band, code, tuned["vctrl"], kvco,
                                                     args.step, args.wire, RESTART)
    first = next_edge(edges["fb"], RESTART, offset)
    delay = buffer_delay(edges["fb"], edges["ref"], RESTART)
    start = loop.held_at(state, vctrl)
    idle = max(state["xloop.up"], state["xloop.dn"]) <= vdd / 2

    # the loop alone runs on to LEAD ahead of its next fb edge, because a time point of the whole ip costs
    # about eight times as much
    if first > 2 * LEAD or not idle:
        length = first - LEAD if first > 2 * LEAD else first + loop.REFERENCE - LEAD
        state = loop.warm_up(workdir, set(), {}, band, code, vctrl, args.step, args.wire, length, start=start)[0]
        start = loop.held_at(state, vctrl)
        first = LEAD

    # ref placed on the fb edges, so the loop runs in lock from the start
    # the power is averaged over the whole reference cycles between the first and last ref edge
    targets = first + loop.REFERENCE * np.arange(CYCLES + 1)
    stop = targets[-1] + TAIL
    held = ip_state(start, monitor_state(workdir, start["mon"], args.wire))
    log, cpu = loop.run_deck(workdir, "power", deck(workdir, band, code, held,
                                                    loop.reference_source(targets - delay),
                                                    inverted_source(targets - delay), stop, args.step,
                                                    args.wire))
    devices = loop.device_count(log)

    data = waves.read_wrdata(os.path.join(workdir, "power.txt"))
    for name in ("v(ref)", "v(fb)", "i(vdd)"):
        if name not in data:
            raise ValueError(f"power.txt: no column {name}")
    ref_edges = loop.edges_of(data, "v(ref)", vdd)
    if ref_edges.size != CYCLES + 1:
        raise ValueError(f"{ref_edges.size} ref edges, expected {CYCLES + 1}")
    errors = loop.phase_errors(ref_edges, loop.edges_of(data, "v(fb)", vdd))
    analog = mean_power(data["time"], data["i(vdd)"], vdd, ref_edges[0], ref_edges[-1])
    logic = logic_power_mw()

    print(f"analog_mw = {analog * 1e3:.3f}")
    print(f"logic_mw = {logic:.3f}")
    print(f"total_mw = {analog * 1e3 + logic:.3f}")
    print(f"phase_error_ps = {np.max(np.abs(errors)) * 1e12:.3f}")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"power_cpu_s = {cpu:.1f}")
    print(f"devices = {devices}")
    loop.print_bench_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
