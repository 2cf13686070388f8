# Skovel

Skovel is an integer-N charge-pump PLL for the network-on-chip clock of a switch ASIC, on the ASAP7 predictive FinFET
kit. It multiplies a 250 MHz reference by N = 12 to 20 (3.0 to 5.0 GHz in 0.5 GHz steps) at 0.7 V ±5 % over 0 to
100 °C. It carries a built-in period-jitter monitor, a Vernier delay line behind a coarse delay-locked line, ported
from a 90 nm design. Every analog block is a hand-written SPICE subcircuit simulated in ngspice 45. This is a
pre-layout design, so every figure below comes from the schematic. The lock rows come from the loop's settling run,
in which the oscillator and dividers are a phase-domain stand-in fitted at each corner, as the table names.

The loop, its dividers and the monitor exist as first-cut transistors. The control logic, the real-number model, the
noise budget and the OpenROAD flow are not built yet, and the sign-off verdict is SIGNOFF OPEN (see
`signoff/pending`).

## Block diagram

```
 ref 250 MHz ─────────────────────────────────────────────────────────► logic (not built yet)
      │                                                                  │ band[3:0] icp[3:0] m[3:0] preset
      ▼                                                                  ▼
   ┌─────┐ up/dn ┌────┐  vc  ┌─────┐ vctrl ┌───────────┐ p1..p3 ┌─────┐
   │ pfd ├──────►│ cp ├─────►│ lpf ├──────►│ vco       ├───────►│ buf ├──► out (20 fF)
   └──▲──┘       └─▲──┘      └─────┘       │ 3-stage,  │        └┬───┬┘
      │ fb         │ nbias pbias           │ 16 bands  │   div tap│   │mon tap
      │       ┌────┴─┐                     └─────▲─────┘          ▼   │
      │       │ bias ├───────────────────────────┘  pbias     ┌──────┐│  ┌──────┐
      │       └──────┘                                        │ div2 ├┼─►│ divm ├──┐
      │                                                       └──────┘│  └──────┘  │
      └──────────────────────────────────────── fb (÷2M, M = 6..10) ◄─┼────────────┘
                                                                      ▼
 monitor: mon or ext ─► mon_gate ─► coarse_line (64 taps) ─► vernier (16 cells) ─► retime ─► q[15:0]
```

| cell | function | devices |
|---|---|---|
| `bias` | constant-gm reference with start-up, 2 µA unit mirrors | 7 |
| `pfd` | tri-state detector from static flops and a NAND reset | 54 |
| `cp` | current-steering pump, replica amplifier on the dump node, Icp = 2 µA × code | 43 |
| `lpf` | R1 10 k and C1 12 p, C2 0.4 p, R3 20 k and C3 48.9 f, switched vdd/2 preset | 6 |
| `vco` | three current-starved inverters under one PMOS tail, 4-bit capacitor bank, floor current | 30 |
| `buf` | equal first stage on each ring node, taper into 20 fF, divider and monitor taps | 16 |
| `div2` | TSPC divide-by-2 | 13 |
| `divm` | synchronous down-counter, M = 6 to 10, retimed output | 112 |
| `mon_gate` | clock select, start and stop levels on edges n and n + 1 | 88 |
| `coarse_line` | 64-unit tapped line with a matched selection tree | 748 |
| `vernier` | 16 cells, step near 3 ps, StrongARM sense flops | 496 |
| `retime` | 16 static flops on the inverted reference | 260 |

`cells/skovel_loop.sp` joins the loop's blocks and `cells/skovel.sp` adds the monitor.

## Results

Figures are from the schematic, each printed by the bench named in the last column, run as
`signoff sim signoff/skovel.toml BENCH --corner CORNER`, and the same figures came out of the last whole `.ci/run`.
The limits are the specification's, except the two marked as the loop bench's own checks, which fail the bench.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency, GHz | ≤ 3.0 | 1.884 | 1.709 | 2.431 | osc |
| highest frequency, GHz | ≥ 5.0 | 8.686 | 6.910 | 11.394 | osc |
| adjacent band overlap, % | ≥ 10 | 74.3 | 65.6 | 79.3 | osc |
| supply-induced jitter, ps TIE pp | ≤ 25 | 8.13 | 8.41 | 8.83 | supply |
| reference spur, dBc | ≤ -32 | -95.2 | -80.4 | -103.5 | spur |
| lock, phase error over the last ten cycles, ps | ≤ 10 | 2.42 | 5.59 | 0.90 | loop, settling run |
| lock, drift over the last ten cycles, ps | ≤ 2 | 0.39 | 0.39 | 0.59 | loop, settling run |
| lock, output edges a fb period, transistor run | 16 (bench check) | 16 | 16 | 16 | loop, transistor run |
| lock, cycles corrected in the wrong sense, transistor run | 0 (bench check) | 0 of 5 | 0 of 5 | 0 of 6 | loop, transistor run |
| monitor reading less 20 ps, ps | ±4 | -2.59 | -3.04 | -0.80 | monitor |
| power at 4 GHz, monitor idle, mW | ≤ 14 | 0.554 | | | power |
| lock time, bandwidth, phase margin, random jitter | | model not built | | | model |

The closed loop is shown in the specification's two-run form, because the whole settling on transistors takes over
30 minutes a corner. The settling run keeps the detector, pump, filter and bias as transistors, with the oscillator and
dividers as a phase-domain stand-in fitted to the corner's own oscillator runs, and settles from a 50 ps error over 75
reference cycles. The transistor run has every block as transistors for ten cycles, started in lock with fb 20 ps late,
and shows the right count and a correction of the right sign. Supporting figures from the same runs are in
`doc/datasheet.rst`. The tuning curves at tt are in `doc/plots/tuning_tt.png` (osc, tt), and the two lock runs at tt in
`doc/plots/lock_settle_tt.png` and `doc/plots/lock_transistor_tt.png` (loop, tt). `doc/plots/lock_tt.png` is an earlier
one-run transient with every block as transistors at tt (3.26 ps, drift 0.80 ps).

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, GNU make, and `signoff`, the sign-off command that judges every row against the locked limits.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Running

The typical closed-loop lock (the settling run and the transistor run):

    python3 -m pip install -r requirements.txt
    make sim BENCH=loop CORNER=tt

The tests, as CI runs them (unit tests of the measurement code, then the whole sign-off):

    make check

`bash .ci/run` installs the Python packages into `build/venv`, prints the pending list and runs `make check`. Long
characterisation runs that CI leaves out are `make sweep BENCH=coarse CORNER=ss` and `make sweep BENCH=vernier
CORNER=tt`.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block, and the top levels `skovel_loop.sp` and `skovel.sp` |
| `benches/` | the command benches and their measurement code |
| `model/spice/` | behavioural stand-ins: the phase-domain oscillator and dividers of the loop's settling run, and those used to bring the loop up |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review, design failures and the logic's rules |
