import argparse
import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import ring
import waves

RATIOS = (6, 7, 8, 9, 10)
CHECK_GHZ = (5.0, 6.0)
POWER_GHZ = 4.0
POWER_RATIO = 8
PERIODS = 6
STEPS_PER_CYCLE = 50
EDGE = 10e-12
RAMP = 200e-12
START = 300e-12
# the ring settles from its initial condition within about 0.5 ns, so its edges count from there
RING_START = 500e-12
RING_BAND = 15


def cycles_per_period(clock_edges, output_edges):
    # clock edges in each half-open interval [output edge, next output edge)
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    waves.periods(output_edges)
    if clock_edges.ndim != 1 or clock_edges.size < 2:
        raise ValueError("need at least two clock edges")
    if not np.all(np.isfinite(clock_edges)) or not np.all(np.isfinite(output_edges)):
        raise ValueError("edge time that is not finite")
    if np.any(np.diff(clock_edges) <= 0):
        raise ValueError("clock edges are not in increasing order")
    # an output edge lags its clock edge, so the last one may follow the last clock edge by less than a period
    if clock_edges[0] > output_edges[0] or output_edges[-1] - clock_edges[-1] >= np.median(np.diff(clock_edges)):
        raise ValueError("output edges fall outside the clock record")
    index = np.searchsorted(clock_edges, output_edges, side="left")
    return np.diff(index)


def ratio_holds(clock_edges, output_edges, ratio, periods=PERIODS, skip=1):
    # the first period after power-up starts from an arbitrary state and is dropped
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.ndim != 1:
        raise ValueError("output edges must be one-dimensional")
    if output_edges.size < periods + skip + 1:
        # the run is long enough for a working divider, so a stuck output is a wrong ratio
        return False
    counts = cycles_per_period(clock_edges, output_edges)[skip:]
    return bool(np.all(counts == ratio))


def mean_between(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError("averaging window outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def pulse_widths(rising, falling):
    # high time after each rising edge and low time after each falling edge
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    high = [falling[falling > edge][0] - edge for edge in rising if np.any(falling > edge)]
    low = [rising[rising > edge][0] - edge for edge in falling if np.any(rising > edge)]
    if not high or not low:
        raise ValueError("too few edges for pulse widths")
    return np.array(high), np.array(low)


def deck_text(header, netlist, ghz, ratio, cycles, data, steps):
    period = 1e-9 / ghz
    points = []
    for cycle in range(cycles):
        start = START + cycle * period
        points += [(start, 0), (start + EDGE, 1), (start + period / 2, 1), (start + period / 2 + EDGE, 0)]
    source = " ".join(f"{time:.5e} {'{vdd}' if high else '0'}" for time, high in points)
    ramp = f"PWL(0 0 {RAMP:.3e} {{vdd}})"
    # m3..m0 are static logic levels, tied to the rails
    select = " ".join("vdd" if (ratio >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    stop = START + cycles * period
    step = period / steps
    return f"""* divider testbench, {ghz:g} GHz, M = {ratio}
.include {header}
.include {netlist}

* supplies ramp from zero because the dynamic nodes give no operating point
Vdd vdd 0 {ramp}
Vdiv2 vdd_div2 0 {ramp}
Vdivm vdd_divm 0 {ramp}

* clock through the kit buffer and a copy of the oscillator buffer tap
Vsource source 0 PWL({source})
Xsource 0 vdd source drive BUFx2_ASAP7_75t_R
Ntapn clk drive 0 0 nmos_lvt nfin=2
Ntapp clk drive vdd vdd pmos_lvt nfin=3

Xdiv2 clk q qb vdd_div2 0 div2
Xdivm q {select} fb vdd_divm 0 divm

* detector flop clock input
Nloadn fbn fb 0 0 nmos_lvt nfin=3
Nloadp fbn fb vdd vdd pmos_lvt nfin=3

Cw_drive drive 0 {{0.15f*cap_scale}}
Cw_clk clk 0 {{0.15f*cap_scale}}
Cw_q q 0 {{0.15f*cap_scale}}
Cw_qb qb 0 {{0.15f*cap_scale}}
Cw_fb fb 0 {{0.15f*cap_scale}}
Cw_fbn fbn 0 {{0.15f*cap_scale}}

.control
set wr_singlescale
set wr_vecnames
option method=trap
* the default 10 fC charge tolerance dwarfs the charge on these nodes and stalled the time step at ff
option chgtol=1e-16
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {data} v(clk) v(q) v(fb) i(vdiv2) i(vdivm)
.endc
.end
"""


def ring_deck_text(header, netlist, vdd, ratio, stop, data, step, wire):
    select = " ".join("vdd" if (ratio >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    band = " ".join("vdd" if (RING_BAND >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    ramp = f"PWL(0 0 {RAMP:.3e} {{vdd}})"
    return f"""* divider driven by the ring, band {RING_BAND}, vctrl at the supply, M = {ratio}
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vbias vdd_bias 0 {{vdd}}
Vctrl vctrl 0 {{vdd}}
* the divider supplies ramp from zero because its dynamic nodes give no operating point
Vdiv2 vdd_div2 0 {ramp}
Vdivm vdd_divm 0 {ramp}

Xbias pbias nbias vdd_bias 0 bias
Xvco vctrl {band} pbias 0 p1 p2 p3 vdd 0 vco wire={wire:g}
Xbuf p1 p2 p3 out clk mon vdd 0 buf
Cout out 0 20f
Cmon mon 0 1f

Xdiv2 clk q qb vdd_div2 0 div2
Xdivm q {select} fb vdd_divm 0 divm

* detector flop clock input
Nloadn fbn fb 0 0 nmos_lvt nfin=3
Nloadp fbn fb vdd vdd pmos_lvt nfin=3

Cw_pbias pbias 0 {{0.15f*cap_scale}}
Cw_nbias nbias 0 {{0.15f*cap_scale}}
Cw_clk clk 0 {{0.15f*cap_scale}}
Cw_q q 0 {{0.15f*cap_scale}}
Cw_qb qb 0 {{0.15f*cap_scale}}
Cw_fb fb 0 {{0.15f*cap_scale}}
Cw_fbn fbn 0 {{0.15f*cap_scale}}
.ic v(p1)=0 v(p2)={vdd / 2:.4g}

.control
set wr_singlescale
set wr_vecnames
option method=trap gminsteps=0
option chgtol=1e-16
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {data} v(clk) v(q) v(fb) i(vdiv2) i(vdivm)
.endc
.end
"""


def ring_run(folder, header, netlist, vdd, ratio, ghz, wire):
    """The divider on the ring's own clock; ghz is a first guess of the ring frequency that sets the length and step."""
    cycles = 2 * ratio * (PERIODS + 4)
    stop = RING_START + cycles * 1e-9 / ghz
    for steps in (STEPS_PER_CYCLE, 2 * STEPS_PER_CYCLE):
        name = f"ring_m{ratio}_{steps}"
        data = os.path.join(folder, name + ".txt")
        if os.path.exists(data):
            os.remove(data)
        with open(os.path.join(folder, name + ".sp"), "w") as handle:
            handle.write(ring_deck_text(header, netlist, vdd, ratio, stop, name + ".txt", 1e-9 / ghz / steps, wire))
        result = subprocess.run(["ngspice", "-b", "-o", name + ".log", name + ".sp"], cwd=folder)
        with open(os.path.join(folder, name + ".log")) as handle:
            text = handle.read()
        if result.returncode == 0 and "aborted" not in text and "Timestep too small" not in text:
            wave = waves.read_wrdata(data)
            if wave["time"][-1] >= stop * 0.999:
                return wave
        print(f"ring, M {ratio}: transient failed at {steps} steps a cycle", file=sys.stderr)
    raise RuntimeError(f"ring, M {ratio}: simulation failed")


def ring_edges(wave, vdd, start=RING_START):
    level = vdd / 2
    time = wave["time"]
    edges = {name: waves.crossings(time, wave[f"v({name})"], level) for name in ("clk", "q", "fb")}
    clock = edges["clk"][edges["clk"] > start]
    if clock.size == 0:
        return {name: clock for name in edges}
    # an output edge counts only after the first clock edge that is kept
    return {"clk": clock, **{name: edges[name][edges[name] > clock[0]] for name in ("q", "fb")}}


def ring_check(folder, header, netlist, vdd, wire):
    """Ring frequency in GHz, ratio errors and whether div2 held, over M = 6 to 10 on the ring's own clock."""
    guess = ring.frequency(os.path.join(folder, "ring"), RING_BAND, vdd, wire=wire)
    errors, div2_ok, found = 0, True, []
    for ratio in RATIOS:
        edges = ring_edges(ring_run(folder, header, netlist, vdd, ratio, guess, wire), vdd)
        if len(edges["clk"]) < 2 * ratio * PERIODS:
            raise RuntimeError(f"ring, M {ratio}: {len(edges['clk'])} clock edges, the ring did not run")
        found.append(waves.frequency(edges["clk"]) / 1e9)
        guess = found[-1]
        if not ratio_holds(edges["clk"], edges["q"], 2, periods=PERIODS * ratio):
            div2_ok = False
        good = ratio_holds(edges["clk"], edges["fb"], 2 * ratio)
        errors += 0 if good else 1
        if len(edges["fb"]) > 1:
            counts = cycles_per_period(edges["clk"], edges["fb"]).tolist()
            print(f"ring {found[-1]:.3f} GHz, M {ratio}: clock cycles per fb period {counts}", file=sys.stderr)
    return min(found), errors, div2_ok


def simulate(folder, header, netlist, ghz, ratio):
    # ASAP7 transients can stop on a time step too small, so a failed run is repeated once at twice the resolution
    for steps in (STEPS_PER_CYCLE, 2 * STEPS_PER_CYCLE):
        wave = run_deck(folder, header, netlist, ghz, ratio, steps)
        if wave is not None:
            return wave
        print(f"{ghz:g} GHz, M {ratio}: transient failed at {steps} steps a cycle", file=sys.stderr)
    raise RuntimeError(f"{ghz:g} GHz, M {ratio}: simulation failed")


def run_deck(folder, header, netlist, ghz, ratio, steps):
    cycles = 2 * ratio * (PERIODS + 4)
    name = f"divider_{ghz:g}ghz_m{ratio}_{steps}"
    data = os.path.join(folder, name + ".txt")
    log = os.path.join(folder, name + ".log")
    deck = os.path.join(folder, name + ".sp")
    for path in (data, log):
        if os.path.exists(path):
            os.remove(path)
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, ghz, ratio, cycles, name + ".txt", steps))

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "-o", name + ".log", name + ".sp"], cwd=folder)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"{name}: {seconds:.1f} s of CPU", file=sys.stderr)
    with open(log) as handle:
        text = handle.read()
    # ngspice can abort a transient and still exit with 0
    if result.returncode != 0 or "aborted" in text or "Timestep too small" in text:
        return None

    wave = waves.read_wrdata(data)
    stop = START + cycles * 1e-9 / ghz
    if wave["time"][-1] < stop * 0.999:
        return None
    return wave


def measure(wave, vdd):
    # crossings during the supply ramp are not clock edges
    level = vdd / 2
    time = wave["time"]
    edges = {
        "clk": waves.crossings(time, wave["v(clk)"], level),
        "q": waves.crossings(time, wave["v(q)"], level),
        "fb": waves.crossings(time, wave["v(fb)"], level),
        "fb_fall": waves.crossings(time, wave["v(fb)"], level, edge="fall"),
    }
    return {name: times[times > START] for name, times in edges.items()}


def fb_delay(clock_edges, fb_edges):
    # each fb edge against the last div2 clock edge before it
    index = np.searchsorted(clock_edges, fb_edges, side="left") - 1
    if np.any(index < 0):
        raise ValueError("fb edge before the first clock edge")
    return fb_edges - clock_edges[index]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ring", action="store_true",
                        help=f"also divide the ring's own clock, band {RING_BAND} with vctrl at the supply")
    parser.add_argument("--wire", type=float, default=1.0, help="wire load factor of the ring, with --ring")
    args = parser.parse_args(argv)
    if args.wire != 1.0 and not args.ring:
        parser.error("--wire acts on the ring only, so it needs --ring")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    errors = {}
    div2_ok = {}
    highs, lows, delays = [], [], []
    for ghz in CHECK_GHZ:
        errors[ghz] = 0
        div2_ok[ghz] = True
        for ratio in RATIOS:
            edges = measure(simulate(folder, header, netlist, ghz, ratio), vdd)
            if not ratio_holds(edges["clk"], edges["q"], 2, periods=PERIODS * ratio):
                div2_ok[ghz] = False
            good = ratio_holds(edges["clk"], edges["fb"], 2 * ratio)
            errors[ghz] += 0 if good else 1
            if len(edges["fb"]) > 1:
                counts = cycles_per_period(edges["clk"], edges["fb"]).tolist()
                print(f"{ghz:g} GHz, M {ratio}: clock cycles per fb period {counts}", file=sys.stderr)
            if ghz == CHECK_GHZ[0] and good:
                settled = edges["fb"][1:]
                high, low = pulse_widths(settled, edges["fb_fall"][edges["fb_fall"] > settled[0]])
                highs.append(high.min())
                lows.append(low.min())
                delays.extend(fb_delay(edges["clk"], settled))

    wave = simulate(folder, header, netlist, POWER_GHZ, POWER_RATIO)
    edges = measure(wave, vdd)
    if not ratio_holds(edges["clk"], edges["fb"], 2 * POWER_RATIO):
        raise RuntimeError("power run does not divide by 16")
    start, stop = edges["fb"][1], edges["fb"][-1]
    div2_uw = -vdd * mean_between(wave["time"], wave["i(vdiv2)"], start, stop) * 1e6
    divm_uw = -vdd * mean_between(wave["time"], wave["i(vdivm)"], start, stop) * 1e6

    passing = [ghz for ghz in CHECK_GHZ if div2_ok[ghz]]
    print(f"ratio_errors = {errors[CHECK_GHZ[0]]}")
    print(f"ratio_errors_6ghz = {errors[CHECK_GHZ[1]]}")
    print(f"div2_fmax_ok_ghz = {max(passing) if passing else 0:g}")
    print(f"power_uw = {div2_uw + divm_uw:.2f}")
    print(f"div2_power_uw = {div2_uw:.2f}")
    print(f"divm_power_uw = {divm_uw:.2f}")
    if highs:
        print(f"fb_high_min_ps = {min(highs) * 1e12:.1f}")
        print(f"fb_low_min_ps = {min(lows) * 1e12:.1f}")
        print(f"fb_delay_ps = {np.mean(delays) * 1e12:.2f}")
        print(f"fb_delay_spread_ps = {waves.peak_to_peak(delays) * 1e12:.2f}")
    if args.ring:
        ghz, errors, held = ring_check(folder, header, netlist, vdd, args.wire)
        print(f"ring_ghz = {ghz:.4f}")
        print(f"ring_ratio_errors = {errors}")
        print(f"ring_div2_ok = {int(held)}")
    print(f"cpu_s = {ring.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
