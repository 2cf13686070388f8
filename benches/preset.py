import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring
import spur
import waves

EDGE = 10e-12
PRESET_ON = 1e-9
# the sequencer holds the preset through reset and the whole band search, well over 1 us, but the
# search's first count starts 50 + 8 reference cycles after reset
PRESET_LENGTH = 600e-9
FIRST_COUNT = 232e-9
RELEASE_WINDOW = (30e-9, 40e-9)
STEP = 50e-12
TOLERANCE = 1e-3
TEST_CURRENT = 1e-6
STARTS = ("low", "high")


def deck(header, netlist_path, start_v):
    on, off = PRESET_ON, PRESET_ON + PRESET_LENGTH
    stop = off + RELEASE_WINDOW[1]
    rise = f"0 0 {on:.6e} 0 {on + EDGE:.6e} {{vdd}} {off:.6e} {{vdd}} {off + EDGE:.6e} 0"
    fall = f"0 {{vdd}} {on:.6e} {{vdd}} {on + EDGE:.6e} 0 {off:.6e} 0 {off + EDGE:.6e} {{vdd}}"
    lines = [
        "* loop filter preset and release",
        f".include {header}",
        f".include {netlist_path}",
        "vsupply vdd 0 {vdd}",
        "vdrive vdd_drive 0 {vdd}",
        f"vpreset preset_in 0 pwl({rise})",
        f"vpresetb presetb_in 0 pwl({fall})",
        "xpreset 0 vdd_drive preset_in preset BUFx2_ASAP7_75t_R",
        "xpresetb 0 vdd_drive presetb_in presetb BUFx2_ASAP7_75t_R",
        "xlpf vc vctrl preset presetb vdd 0 lpf",
        "",
        "Cw_vc vc 0 {0.15f*cap_scale}",
        "Cw_preset preset 0 {0.15f*cap_scale}",
        "Cw_presetb presetb 0 {0.15f*cap_scale}",
        f".ic v(vc)={start_v:.6g} v(xlpf.series)={start_v:.6g} v(vctrl)={start_v:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        # with the default abstol the kit buffers' leakage at a rail input stalls the run for minutes
        "option method=trap abstol=1e-10 chgtol=1e-16",
        f"tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}",
        "wrdata preset.txt v(vctrl) v(vc) v(xlpf.series) v(preset)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settle_time(time, value, final, band):
    """First time from which value stays within band of final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise ValueError("need at least two matching samples")
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise ValueError("never settles within the record")
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def figures(time, vctrl, vdd, on, off, window=RELEASE_WINDOW, tolerance=TOLERANCE, first_count=FIRST_COUNT):
    """Error against vdd/2 at release, settle time from the preset edge, the distance from the held value
    at the first count, and the step that the release leaves."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 4:
        raise ValueError("time and vctrl must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl))) or np.any(np.diff(time) < 0):
        raise ValueError("waveform is not finite or time runs backwards")
    if not time[0] <= on < on + first_count < off or off + window[1] > time[-1] * (1 + 1e-9):
        raise ValueError(f"preset {on:.4g} to {off:.4g} s and its release window are not inside the record")
    held = float(np.interp(off, time, vctrl))
    during = (time >= on) & (time <= off)
    settled = settle_time(time[during], vctrl[during], held, tolerance) - on
    # a preset that settles only at its very end has not shown that it holds
    if settled > 0.8 * (off - on):
        raise ValueError(f"vctrl settles {settled * 1e9:.1f} ns after the preset edge, too near the release")
    after = (time >= off + window[0]) & (time <= off + window[1])
    if np.count_nonzero(after) < 2:
        raise ValueError("too few samples after the release")
    released = float(np.trapezoid(vctrl[after], time[after]) / np.ptp(time[after]))
    early = float(np.interp(on + first_count, time, vctrl)) - held
    return dict(preset_v=held, error=held - vdd / 2, settle=settled, early=early, step=released - held)


def network_deck(header, netlist_path, current):
    lines = [
        "* loop filter preset network, small currents into vc and into C1",
        f".include {header}",
        f".include {netlist_path}",
        "vsupply vdd 0 {vdd}",
        "vdrive vdd_drive 0 {vdd}",
        "vpreset preset_in 0 {vdd}",
        "vpresetb presetb_in 0 0",
        "xpreset 0 vdd_drive preset_in preset BUFx2_ASAP7_75t_R",
        "xpresetb 0 vdd_drive presetb_in presetb BUFx2_ASAP7_75t_R",
        "xlpf vc vctrl preset presetb vdd 0 lpf",
        "ivc 0 vc dc 0",
        "iseries 0 xlpf.series dc 0",
        ".control",
        "option abstol=1e-10",
    ]
    for node in ("vc", "series"):
        for sign in (-1, 1):
            lines += [f"alter i{node} dc={sign * current:g}", "op",
                      f"echo figure {node} {sign} $&v(vc) $&v(xlpf.series)"]
        lines.append(f"alter i{node} dc=0")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def network_figures(log):
    """{(node, sign): (v(vc), v(series))} from the network run's figure lines."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "figure":
            continue
        try:
            found[(words[1], int(words[2]))] = (float(words[3]), float(words[4]))
        except (ValueError, IndexError):
            raise ValueError(f"garbled figure line: {line!r}") from None
    wanted = {(node, sign) for node in ("vc", "series") for sign in (-1, 1)}
    if set(found) != wanted:
        raise ValueError("the preset network run did not print both nodes at both currents")
    return found


def network(found, current):
    """Conductance from the preset voltage to C1's node and to vc.

    The two injections give the nodes' conductance matrix, whose row sums are each node's conductance to the
    preset voltage; R1 and the coupling through the shared divider cancel out of them."""
    columns = []
    for node in ("vc", "series"):
        high, low = np.array(found[(node, 1)]), np.array(found[(node, -1)])
        columns.append((high - low) / (2 * current))
    resistance = np.column_stack(columns)
    if not np.all(np.isfinite(resistance)) or np.any(np.diag(resistance) <= 0):
        raise ValueError("the preset network does not respond as a resistive network")
    conductance = np.linalg.inv(resistance)
    to_vc, to_series = conductance.sum(axis=1)
    if not (to_series > 0 and to_vc > 0):
        raise ValueError("a preset conductance is not positive")
    return float(to_series), float(to_vc)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def run(workdir, start_v):
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    os.makedirs(workdir, exist_ok=True)
    result = os.path.join(workdir, "preset.txt")
    if os.path.exists(result):
        os.remove(result)
    spur.simulate(workdir, "preset", deck(header, netlist_path, start_v))
    data = waves.read_wrdata(result)
    for column in ("v(vctrl)", "v(vc)", "v(xlpf.series)", "v(preset)"):
        if column not in data:
            raise ValueError(f"{result}: no column {column}")
    return data


def measure(workdir, network_run=False):
    """Preset figures from C1 empty and from C1 at vdd, each in its own folder under workdir, and on request the
    network's conductances to C1 and to vc."""
    vdd = ring.corner_vdd()
    results = {}
    for start, start_v in zip(STARTS, (0.0, vdd)):
        data = run(os.path.join(workdir, f"preset_{start}"), start_v)
        results[start] = figures(data["time"], data["v(vctrl)"], vdd, PRESET_ON, PRESET_ON + PRESET_LENGTH)
    conductances = None
    if network_run:
        folder = os.path.join(workdir, "network")
        os.makedirs(folder, exist_ok=True)
        log = spur.simulate(folder, "network", network_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                           TEST_CURRENT))
        conductances = network(network_figures(log), TEST_CURRENT)
    return dict(
        conductances=conductances,
        preset_v=float(np.mean([result["preset_v"] for result in results.values()])),
        error=worst(result["error"] for result in results.values()),
        settle=max(result["settle"] for result in results.values()),
        step=worst(result["step"] for result in results.values()),
        early=worst(result["early"] for result in results.values()),
        starts=results,
    )


def main():
    found = measure(os.environ["SIGNOFF_DIR"])
    print(f"vc_error_mv = {found['error'] * 1e3:.3f}")
    print(f"settle_ns = {found['settle'] * 1e9:.2f}")
    print(f"release_step_mv = {found['step'] * 1e3:.3f}")
    print(f"first_count_offset_mv = {found['early'] * 1e3:.3f}")
    for start, result in found["starts"].items():
        print(f"from_{start}_error_mv = {result['error'] * 1e3:.3f}")
        print(f"from_{start}_settle_ns = {result['settle'] * 1e9:.2f}")
        print(f"from_{start}_step_mv = {result['step'] * 1e3:.3f}")
    print(f"cpu_s = {ring.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ring.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"preset: {failure}", file=sys.stderr)
        sys.exit(1)
