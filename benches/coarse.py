import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import waves

CODES = [0, 1, 31, 32, 63]
SETTLE = 1.2e-9
LINE_STOP = 2.3e-9
EDGE = 10e-12
EXT_PERIOD = 250e-12
CLK_PERIOD = 200e-12
CYCLE = 1.6e-9
IDLE = (4e-9, 6e-9)

KIT_BUFFER = "BUFx2_ASAP7_75t_R"

# the operating point of the kit buffers with the long line does not converge, so the
# runs start from zero with the supply ramped up ahead of the first edge
SUPPLY = "vsup vdd 0 pwl(0 0 50p {vdd})"
OPTIONS = ".options klu"


def pwl(points):
    # (time, level) corners, each level change takes one edge time
    words = []
    last = None
    for time, level in points:
        if last is None:
            words.append(f"0 {level}")
        elif level != last:
            if time > 0:
                words.append(f"{time:.4e} {last}")
                words.append(f"{time + EDGE:.4e} {level}")
            else:
                words[0] = f"0 {level}"
        last = level
    return "pwl(" + " ".join(words) + ")"


def clock_pwl(period, stop):
    words = ["0 0"]
    time = period / 2
    while time + period < stop:
        words.append(f"{time:.4e} 0 {time + EDGE:.4e} {{vdd}}")
        words.append(f"{time + period / 2:.4e} {{vdd}} {time + period / 2 + EDGE:.4e} 0")
        time += period
    return "pwl(" + " ".join(words) + ")"


def levels(windows, stop):
    # high inside each (start, end) window, low elsewhere
    merged = []
    for start, end in windows:
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], end)
        else:
            merged.append((start, end))
    points = [(0.0, "0")]
    for start, end in merged:
        points += [(start, "{vdd}"), (end, "0")]
    points.append((stop, "0"))
    return pwl(points)


def vernier_load(net, clocked):
    # inputs of the first vernier cell: an inverter of two fins, and the sense latch
    # input (start) or its clock gates (stop)
    lines = [f"Nnv_{net} v_{net} {net} 0 0 nmos_lvt nfin=2 l=21n",
             f"Npv_{net} v_{net} {net} vdd vdd pmos_lvt nfin=2 l=21n",
             f"Nns_{net} 0 {net} 0 0 nmos_lvt nfin=2 l=21n",
             f"Cw_v_{net} v_{net} 0 {{0.15f*cap_scale}}",
             f"Cw_{net} {net} 0 {{0.15f*cap_scale}}"]
    if clocked:
        lines += [f"Npc{index}_{net} vdd {net} vdd vdd pmos_lvt nfin=1 l=21n" for index in range(4)]
    return lines


def line_deck(header, netlist, result, code):
    lines = [f"coarse line delay at code {code}", f".include {header}", f".include {netlist}", OPTIONS, SUPPLY]

    # start and stop rise together once the line has settled from power-up
    pulse = levels([(SETTLE, SETTLE + 0.4e-9)], LINE_STOP)
    lines += [f"vpulse pulse 0 {pulse}",
              f"Xbstart 0 vdd pulse start {KIT_BUFFER}",
              f"Xbstop 0 vdd pulse stop {KIT_BUFFER}",
              "Cw_start start 0 {0.15f*cap_scale}",
              "Cw_stop stop 0 {0.15f*cap_scale}",
              "vhigh high 0 {vdd}"]

    # static code levels
    for bit in range(6):
        lines.append(f"Xbcode{bit} 0 vdd {'high' if code >> bit & 1 else '0'} c{bit} {KIT_BUFFER}")

    lines.append("Xline start stop c5 c4 c3 c2 c1 c0 start_d stop_d vdd 0 coarse_line")
    lines += vernier_load("start_d", False) + vernier_load("stop_d", True)
    lines += [f".tran 1p {LINE_STOP:.4e} 0 1p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {result} v(start) v(stop) v(start_d) v(stop_d)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_deck(header, netlist, result):
    stop = IDLE[1]
    lines = ["monitor gate interval and idle power", f".include {header}", f".include {netlist}", OPTIONS,
             SUPPLY, SUPPLY.replace("vsup vdd", "vgate vdd_gate")]

    # clean clocks, ext at 4 GHz and clk at 5 GHz
    lines += [f"vext ext_in 0 {clock_pwl(EXT_PERIOD, stop)}",
              f"Xbext 0 vdd ext_in ext {KIT_BUFFER}",
              f"vclk clk_in 0 {clock_pwl(CLK_PERIOD, stop)}",
              f"Xbclk 0 vdd clk_in clk {KIT_BUFFER}"]

    # ext is selected in the first cycle, clk in the second, then the gate idles
    sel = levels([(0.0, CYCLE)], stop)
    clear = levels([(start, start + 0.4e-9) for start in (0.0, CYCLE, 2 * CYCLE)], stop)
    arm = levels([(start + 0.5e-9, start + 1.5e-9) for start in (0.0, CYCLE)], stop)
    lines += [f"vsel sel_in 0 {sel}", f"Xbsel 0 vdd sel_in sel_ext {KIT_BUFFER}",
              f"vclear clear_in 0 {clear}", f"Xbclear 0 vdd clear_in clear {KIT_BUFFER}",
              f"varm arm_in 0 {arm}", f"Xbarm 0 vdd arm_in arm {KIT_BUFFER}"]

    lines += ["Xgate clk ext sel_ext arm clear start stop vdd_gate 0 mon_gate",
              "Cw_start start 0 {0.15f*cap_scale}",
              "Cw_stop stop 0 {0.15f*cap_scale}",
              # coarse line inputs, each its first unit with the load of a tap
              "Xload_start start load_start vdd 0 coarse_unit",
              "Xload_stop stop load_stop vdd 0 coarse_unit",
              "Cw_load_start load_start 0 {0.6f*cap_scale}",
              "Cw_load_stop load_stop 0 {0.6f*cap_scale}"]
    lines += [f".tran 1p {stop:.4e} 0 1p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {result} v(ext) v(clk) v(start) v(stop) i(vgate)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(directory, name, text, result, stop):
    # decks end their control block with quit, or ngspice -b runs the transient a second time
    deck = os.path.join(directory, name + ".sp")
    log = os.path.join(directory, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    if os.path.exists(result):
        os.remove(result)
    done = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=directory)
    with open(log) as handle:
        text = handle.read()

    # ngspice can stop early and still exit with 0
    if done.returncode != 0 or re.search(r"error|abort|too small|singular", text, re.IGNORECASE):
        raise RuntimeError(f"{name}: simulation failed, see {log}")
    data = waves.read_wrdata(result)
    if data["time"][-1] < 0.999 * stop:
        raise RuntimeError(f"{name}: run ended at {data['time'][-1]:.4e} s")
    return data


def one_edge(time, value, level, window, edge="rise"):
    before = value[np.searchsorted(time, window[0])]
    if (before > level) == (edge == "rise"):
        raise ValueError(f"signal is already past {edge} at {window[0]:.3e} s")
    found = waves.crossings(time, value, level, edge)
    found = found[(found >= window[0]) & (found < window[1])]
    if len(found) != 1:
        raise ValueError(f"{len(found)} {edge} edges in {window[0]:.3e} to {window[1]:.3e} s, expected one")
    return found[0]


def line_delay(data, window, level):
    # start_d less stop_d, less any skew of the inputs
    time = data["time"]
    start = one_edge(time, data["v(start)"], level, window)
    stop = one_edge(time, data["v(stop)"], level, window)
    start_d = one_edge(time, data["v(start_d)"], level, window)
    stop_d = one_edge(time, data["v(stop_d)"], level, window)
    return (start_d - stop_d) - (start - stop)


def gate_interval(data, clock, window, level):
    # stop less start, against the period of the two clock edges that set them
    time = data["time"]
    start = one_edge(time, data["v(start)"], level, window)
    stop = one_edge(time, data["v(stop)"], level, window)
    edges = waves.crossings(time, data[clock], level, "rise")
    before_start = edges[edges < start]
    if len(before_start) == 0:
        raise ValueError("no clock edge ahead of start")
    first = before_start[-1]
    following = edges[edges > first]
    if len(following) < 2:
        raise ValueError("clock ends after start")
    second = following[0]
    if not second < stop < following[1]:
        raise ValueError("stop is not set by the clock edge after the one that set start")

    # both must stay high until the next clear
    for name in ("v(start)", "v(stop)"):
        falls = waves.crossings(time, data[name], level, "fall")
        if np.any((falls > start) & (falls < window[1])):
            raise ValueError(f"{name} falls before clear")
    return stop - start, second - first, start - first


def average_power(time, current, vdd, window):
    # source current is positive into the + terminal, so delivered power is -vdd*i
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10 or time[0] > window[0] or time[-1] < window[1]:
        raise ValueError("power window is not covered by the run")
    span = time[inside][-1] - time[inside][0]
    return -vdd * np.trapezoid(current[inside], time[inside]) / span


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    directory = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2

    delays = {}
    for code in CODES:
        result = os.path.join(directory, f"line{code}.txt")
        data = simulate(directory, f"line{code}", line_deck(header, netlist, result, code), result, LINE_STOP)
        delays[code] = line_delay(data, (SETTLE - 0.1e-9, LINE_STOP), level)
        print(f"delay{code}_ps = {delays[code] * 1e12:.3f}")
        sys.stdout.flush()
    print(f"unit_ps = {(delays[63] - delays[0]) / 63 * 1e12:.3f}")
    print(f"span_ps = {(delays[63] - delays[0]) * 1e12:.2f}")
    print(f"step1_ps = {(delays[1] - delays[0]) * 1e12:.3f}")
    print(f"step32_ps = {(delays[32] - delays[31]) * 1e12:.3f}")
    sys.stdout.flush()

    result = os.path.join(directory, "gate.txt")
    data = simulate(directory, "gate", gate_deck(header, netlist, result), result, IDLE[1])
    interval, period, latency = gate_interval(data, "v(ext)", (0.4e-9, CYCLE), level)
    print(f"ext_period_ps = {period * 1e12:.3f}")
    print(f"gate_interval_ps = {interval * 1e12:.3f}")
    print(f"gate_skew_ps = {(interval - period) * 1e12:.3f}")
    print(f"gate_latency_ps = {latency * 1e12:.2f}")
    interval, period, latency = gate_interval(data, "v(clk)", (CYCLE + 0.4e-9, 2 * CYCLE), level)
    print(f"clk_period_ps = {period * 1e12:.3f}")
    print(f"clk_skew_ps = {(interval - period) * 1e12:.3f}")
    power = average_power(data["time"], data["i(vgate)"], vdd, IDLE)
    print(f"idle_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    main()
