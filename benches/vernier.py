import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import thermometer
import waves

BITS = 16
DELTAS_PS = np.arange(-12, 55)

# one pair slot: a stop pulse alone clears every sense flop, then the measured edges
SLOT = 700e-12
SETTLE = 400e-12
EDGE = 10e-12
CLEAR_RISE = 0.0
CLEAR_FALL = 120e-12
LAUNCH = 200e-12
HIGH = 300e-12
RETIME_RISE = 600e-12
RETIME_HIGH = 200e-12


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4e} {level}" for time, level in points) + ")"


def pulse(points, rise, fall, vdd):
    points += [(rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]


def sources(vdd):
    start, stop, clock = [(0, 0)], [(0, 0)], [(0, 0)]
    for slot, delta in enumerate(DELTAS_PS * 1e-12):
        base = SETTLE + slot * SLOT
        pulse(stop, base + CLEAR_RISE, base + CLEAR_FALL, vdd)
        pulse(start, base + LAUNCH, base + LAUNCH + HIGH, vdd)
        pulse(stop, base + LAUNCH + delta, base + LAUNCH + delta + HIGH, vdd)
        pulse(clock, base + RETIME_RISE, base + RETIME_RISE + RETIME_HIGH, vdd)
    return pwl(start), pwl(stop), pwl(clock)


def deck(header, netlist, vdd):
    start, stop, clock = sources(vdd)
    hits = " ".join(f"h{bit}" for bit in range(BITS))
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    end = SETTLE + len(DELTAS_PS) * SLOT + RETIME_RISE
    probes = " ".join(["v(start_d) v(stop_d) v(clk)"] + [f"v(h{bit})" for bit in range(BITS)]
                      + [f"v(q{bit})" for bit in range(BITS)])
    wires = "\n".join(f"Cw_{net} {net} vss {{0.15f*cap_scale}}" for net in ["start_d", "stop_d", "clk"] + hits.split())
    initial = " ".join(f"v(h{bit})=0 v(q{bit})=0" for bit in range(BITS))
    return f"""vernier line, sense flops and retime flops across a delta sweep
.include {header}
.include {netlist}

Vsupply vdd 0 {{vdd}}
Vground vss 0 0
Vstart start_in 0 {start}
Vstop stop_in 0 {stop}
Vclock clk_in 0 {clock}

* kit buffers give the edges a real source impedance
Xstart vss vdd start_in start_d BUFx2_ASAP7_75t_R
Xstop vss vdd stop_in stop_d BUFx2_ASAP7_75t_R
Xclock vss vdd clk_in clk BUFx2_ASAP7_75t_R

Xvernier start_d stop_d {hits} vdd vss vernier
Xretime {hits} clk {outputs} vdd vss retime
{wires}

* the operating point of the bistable flops does not converge, so the run starts from these values
.ic {initial}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 0.5p {end:.4e} 0 1p uic
wrdata vernier.txt {probes}
.endc
.end
"""


def run(folder, text):
    path = os.path.join(folder, "vernier.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "vernier.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "vernier.log"), "w") as handle:
        handle.write(log)
    failed = ("Transient solution failed", "timestep too small", "simulation(s) aborted", "no simulations run")
    if result.returncode != 0 or any(message in log for message in failed):
        raise RuntimeError("ngspice failed, see vernier.log")
    return waves.read_wrdata(os.path.join(folder, "vernier.txt"))


def level_at(time, value, moments):
    return np.interp(moments, time, value)


def measure(data, vdd):
    time = data["time"]
    half = vdd / 2
    slots = SETTLE + np.arange(len(DELTAS_PS)) * SLOT

    # delta as it reaches the line
    start_edges = waves.crossings(time, data["v(start_d)"], half)
    stop_edges = waves.crossings(time, data["v(stop_d)"], half)
    clock_edges = waves.crossings(time, data["v(clk)"], half)
    delta = []
    for base in slots:
        starts = start_edges[(start_edges > base + LAUNCH - 50e-12) & (start_edges < base + LAUNCH + 100e-12)]
        stops = stop_edges[(stop_edges > base + LAUNCH - 50e-12) & (stop_edges < base + LAUNCH + 150e-12)]
        if starts.size != 1 or stops.size != 1:
            raise ValueError(f"slot at {base * 1e9:.2f} ns does not hold one start and one stop edge")
        delta.append(stops[0] - starts[0])
    delta = np.array(delta)
    if np.max(np.abs(delta - DELTAS_PS * 1e-12)) > 2e-12:
        raise ValueError("delta at the line differs from the sources by over 2 ps")

    # hits just before the retime edge, outputs just before the next one
    sample_hits = slots + RETIME_RISE - 20e-12
    sample_outputs = slots + SLOT + RETIME_RISE - 20e-12
    hits = np.array([level_at(time, data[f"v(h{bit})"], sample_hits) for bit in range(BITS)]).T
    outputs = np.array([level_at(time, data[f"v(q{bit})"], sample_outputs) for bit in range(BITS)]).T
    for name, levels in (("h", hits), ("q", outputs)):
        if np.any(np.abs(levels - half) < 0.3 * vdd):
            raise ValueError(f"{name} is not at a logic level when sampled")
    hits, outputs = (hits > half).astype(int), (outputs > half).astype(int)

    # every hit read as 1 must have been cleared and set again inside its slot
    clear_failures = 0
    for bit in range(BITS):
        rises = waves.crossings(time, data[f"v(h{bit})"], half)
        for slot, base in enumerate(slots):
            if hits[slot, bit] and not np.any((rises > base) & (rises < sample_hits[slot])):
                clear_failures += 1

    # clock to output of the retime flops, from each output edge
    delays = []
    for bit in range(BITS):
        for edge in ("rise", "fall"):
            for moment in waves.crossings(time, data[f"v(q{bit})"], half, edge):
                earlier = clock_edges[clock_edges < moment]
                if earlier.size:
                    delays.append(moment - earlier[-1])
    if not delays:
        raise ValueError("retime outputs never switched")

    return delta, hits, outputs, clear_failures, float(np.median(delays))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = run(folder, deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    delta, hits, outputs, clear_failures, retime_delay = measure(data, vdd)

    points = thermometer.transition_points(delta * 1e12, hits)
    step, dnl, inl, offset = thermometer.linearity(points)
    for bit, point in enumerate(points):
        print(f"point{bit}_ps = {point:.2f}")
    print(f"step_ps = {step:.3f}")
    print(f"dnl_lsb = {thermometer.worst(dnl):.3f}")
    print(f"inl_lsb = {thermometer.worst(inl):.3f}")
    print(f"offset_ps = {offset:.2f}")
    print(f"clear_failures = {clear_failures}")
    print(f"retime_errors = {int(np.sum(hits != outputs))}")
    print(f"retime_clk_to_q_ps = {retime_delay * 1e12:.1f}")
    if clear_failures:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
