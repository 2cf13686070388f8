import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import waves

CODES = (9, 15, 1)
MIDDLE = 0.35
STEP = 1e-12
EDGE = 10e-12
BOTH_START = 0.5e-9
BOTH_STOP = 2e-9
RAMP = 100e-9
START_STOP = 400e-9
BIAS_TOLERANCE = 0.01

DRIVEN = ("up", "upb", "dn", "dnb", "icp3", "icp2", "icp1", "icp0")


def window(vdd):
    return (0.2, MIDDLE, round(vdd - 0.2, 4))


def bits(code):
    return {f"icp{bit}": (code >> bit) & 1 for bit in range(4)}


def window_mean(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise ValueError("window stops before it starts")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def pump_currents(up, both):
    # down is what up leaves at vc when both switches point there
    if up <= 0:
        raise ValueError(f"up current {up:g} A is not positive")
    down = up - both
    if down <= 0:
        raise ValueError(f"down current {down:g} A is not positive")
    return up, down


def mismatch_pct(up, down):
    return 100.0 * abs(up - down) / (0.5 * (up + down))


def worst_mismatch(rows):
    if not rows:
        raise ValueError("no measurement")
    return max(mismatch_pct(row["up"], row["down"]) for row in rows)


def settle_time(time, value, final, tolerance):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    outside = np.abs(value - final) > tolerance * abs(final)
    if outside[-1]:
        raise ValueError("never settles")
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def read_figures(text):
    # lines "figure KIND CODE VC value value ...", from the decks' echo commands
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "figure":
            continue
        if len(words) < 5:
            raise ValueError(f"short figure line: {line!r}")
        try:
            key = (words[1], int(words[2]), float(words[3]))
            values = [float(word) for word in words[4:]]
        except ValueError:
            raise ValueError(f"garbled figure line: {line!r}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"figure that is not finite: {line!r}")
        table[key] = values
    if not table:
        raise ValueError("no figure lines")
    return table


def header_lines(header, netlist, vdd):
    return [
        f".include {header}",
        f".include {netlist}",
        "",
        f"vbias vdd_bias 0 {vdd:g}",
        f"vpump vdd_pump 0 {vdd:g}",
        f"vbench vdd_bench 0 {vdd:g}",
        "xbias pbias nbias vdd_bias 0 bias",
        "xpump up upb dn dnb icp3 icp2 icp1 icp0 vc nbias pbias vdd_pump 0 cp",
        f"vvc vc 0 {MIDDLE:g}",
        "",
        "* unit mirrors of the bias",
        "vunitn unitn 0 0.35",
        "nunitn unitn nbias 0 0 nmos_lvt nfin=2 l=84n",
        f"vunitp unitp 0 {vdd - 0.35:g}",
        "nunitp unitp pbias vdd_bench vdd_bench pmos_lvt nfin=2 l=84n",
        "",
        "* drivers",
    ]


def drivers(levels, vdd):
    lines = []
    for name in DRIVEN:
        lines.append(f"v{name} {name}_in 0 {levels[name]}")
        lines.append(f"x{name} 0 vdd_bench {name}_in {name} BUFx2_ASAP7_75t_R")
    return lines


def alter(name, value):
    return f"alter v{name} dc = {value:g}"


def dc_deck(header, netlist, vdd):
    levels = {name: 0 for name in DRIVEN}
    levels.update(upb=f"{vdd:g}", dnb=f"{vdd:g}")
    lines = ["* charge pump, static currents", *header_lines(header, netlist, vdd), *drivers(levels, vdd)]
    lines += ["", ".control", "option abstol=1e-10"]
    for code in CODES:
        lines += [alter(name, vdd * level) for name, level in bits(code).items()]
        for vc in window(vdd):
            lines += [
                alter("vc", vc),
                alter("up", 0), alter("upb", vdd),
                "op",
                f"echo figure idle {code} {vc:g} $&i(vvc) $&i(vpump) $&i(vbias) $&i(vunitn) $&i(vunitp)",
                alter("up", vdd), alter("upb", 0),
                "op",
                f"echo figure up {code} {vc:g} $&i(vvc)",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def both_deck(header, netlist, vdd):
    # from the idle operating point, up and dn rise together and stay high
    rise = f"0 0 {BOTH_START:.4e} 0 {BOTH_START + EDGE:.4e} {vdd:g}"
    fall = f"0 {vdd:g} {BOTH_START:.4e} {vdd:g} {BOTH_START + EDGE:.4e} 0"
    levels = {name: 0 for name in DRIVEN}
    levels.update(up=f"pwl({rise})", dn=f"pwl({rise})", upb=f"pwl({fall})", dnb=f"pwl({fall})")
    lines = ["* charge pump, up and down together", *header_lines(header, netlist, vdd), *drivers(levels, vdd)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "option method=trap abstol=1e-10"]
    for code in CODES:
        lines += [alter(name, vdd * level) for name, level in bits(code).items()]
        for index, vc in enumerate(window(vdd)):
            lines += [
                alter("vc", vc),
                f"tran {STEP:.4e} {BOTH_STOP:.4e} 0 {STEP:.4e}",
                f"wrdata both_{code}_{index}.txt i(vvc)",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_deck(header, netlist, vdd):
    return "\n".join([
        "* bias start-up from a supply ramp",
        f".include {header}",
        f".include {netlist}",
        f"vbias vdd_bias 0 pwl(0 0 {RAMP:.4e} {vdd:g})",
        "xbias pbias nbias vdd_bias 0 bias",
        "vunitn unitn 0 0.35",
        "nunitn unitn nbias 0 0 nmos_lvt nfin=2 l=84n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 0.1n {START_STOP:.4e} 0 0.1n uic",
        "wrdata start.txt i(vunitn)",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, name, text):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    # ngspice can abort a run and still exit with 0
    bad = [line for line in log.splitlines() if "error" in line.lower() or "too small" in line.lower()]
    if run.returncode != 0 or bad:
        raise SystemExit(f"{name}: ngspice failed ({bad[:1]}), see {folder}/{name}.log")
    return log


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    static = read_figures(simulate(folder, "static", dc_deck(header, netlist, vdd)))
    simulate(folder, "both", both_deck(header, netlist, vdd))
    simulate(folder, "start", start_deck(header, netlist, vdd))

    rows, power = [], []
    for code in CODES:
        for index, vc in enumerate(window(vdd)):
            key = (code, float(f"{vc:g}"))
            if ("idle", *key) not in static or ("up", *key) not in static:
                raise SystemExit(f"no static figures for code {code} at {vc:g} V")
            idle = static[("idle", *key)]
            up = static[("up", *key)][0]
            data = waves.read_wrdata(os.path.join(folder, f"both_{code}_{index}.txt"))
            if data["time"][-1] < BOTH_STOP * 0.999:
                raise SystemExit(f"both_{code}_{index}: run ended at {data['time'][-1]:g} s")
            # the switch charge has settled 0.5 ns after the edge
            both = window_mean(data["time"], data["i(vvc)"], BOTH_START + 0.5e-9, BOTH_STOP - 0.1e-9)
            up, down = pump_currents(up, both)
            rows.append({"code": code, "vc": vc, "up": up, "down": down})
            power.append(-vdd * idle[1])
            print(f"code {code:2d}, vc {vc:.3f} V: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA,"
                  f" mismatch {mismatch_pct(up, down):.2f} %", file=sys.stderr)

    def icp(code):
        row = [row for row in rows if row["code"] == code and row["vc"] == MIDDLE][0]
        return 0.5 * (row["up"] + row["down"])

    idle = static[("idle", CODES[0], MIDDLE)]
    start = waves.read_wrdata(os.path.join(folder, "start.txt"))
    if start["time"][-1] < START_STOP * 0.999:
        raise SystemExit(f"start: run ended at {start['time'][-1]:g} s")
    unit_sink = -idle[3]
    if unit_sink <= 0:
        raise SystemExit("bias gives no current")
    try:
        started = settle_time(start["time"], -start["i(vunitn)"], unit_sink, BIAS_TOLERANCE)
    except ValueError:
        raise SystemExit("bias does not reach its operating point after the supply ramp") from None

    print(f"icp_ua = {icp(9) * 1e6:.4f}")
    print(f"mismatch_pct = {worst_mismatch(rows):.4f}")
    print(f"power_uw = {max(power) * 1e6:.3f}")
    print(f"icp1_ua = {icp(1) * 1e6:.4f}")
    print(f"icp15_ua = {icp(15) * 1e6:.4f}")
    print(f"bias_power_uw = {-vdd * idle[2] * 1e6:.3f}")
    print(f"unit_sink_ua = {unit_sink * 1e6:.4f}")
    print(f"unit_source_ua = {idle[4] * 1e6:.4f}")
    print(f"bias_start_ns = {started * 1e9:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
