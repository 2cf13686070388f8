# Skovel

Skovel is an integer-N charge-pump PLL for the network-on-chip clock of a switch ASIC, on the ASAP7 predictive FinFET
kit. It multiplies a 250 MHz reference by N = 12 to 20 (3.0 to 5.0 GHz in 0.5 GHz steps) at 0.7 V ±5 % over 0 to
100 °C. It calibrates itself: after reset its control logic presets the loop filter, searches the oscillator's 16 bands,
closes the loop with the band's pump code and declares lock. It carries a built-in period-jitter monitor, a Vernier
delay line behind a coarse delay-locked line, ported from a 90 nm design. Every analog block is a hand-written SPICE
subcircuit simulated in ngspice 45, the control logic is synthesisable SystemVerilog, and every block has a
real-number model fitted at each corner. This is a pre-layout design, so every transistor figure below comes from the
schematic, and the lock time, bandwidth, phase margin and random jitter come from the model.

The OpenROAD flow of the logic, the mismatch run, the doubled wire loads and the corner crossings are not built yet,
and the sign-off verdict is SIGNOFF OPEN (see `signoff/pending`).

## Block diagram

```
 ref 250 MHz ─────────────────────────────────────────────────────────► logic (rtl/skovel_ctrl)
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
| `vco` | three current-starved inverters under one PMOS tail, 4-bit capacitor bank, floor current behind a 40 kHz gate filter | 40 |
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

| row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| lowest frequency, GHz | ≤ 3.0 | 1.888 | 1.711 | 2.435 | schematic, osc |
| highest frequency, GHz | ≥ 5.0 | 8.711 | 6.922 | 11.425 | schematic, osc |
| adjacent band overlap, % | ≥ 10 | 74.4 | 65.7 | 79.4 | schematic, osc |
| supply-induced jitter, ps TIE pp | ≤ 25 | 4.82 | 5.56 | 5.34 | schematic, supply |
| reference spur, dBc | ≤ -32 | -94.93 | -80.33 | -104.03 | schematic, spur |
| lock, phase error over the last ten cycles, ps | ≤ 10 | 2.860 | 5.695 | 1.034 | schematic, loop (one run at tt, settling run at ss and ff) |
| lock, drift over the last ten cycles, ps | ≤ 2 | 0.678 | 0.413 | 0.654 | schematic, loop (same runs) |
| lock, output edges a fb period | 16 (bench check) | 16 | 16 | 16 | schematic, loop (one run at tt, transistor run at ss and ff) |
| lock, cycles corrected in the wrong sense | 0 (bench check) | | 0 of 5 | 0 of 9 | schematic, loop (transistor run) |
| model against transistors, phase-step response, % of the step | ≤ 20 | 10.77 | 14.94 | 10.39 | model and schematic, loop |
| lock time from cold start, worst N, µs | ≤ 3 | 2.21 | 2.08 | 2.21 | model, model |
| closed-loop bandwidth over N, MHz | 4 to 20 | 11.04 to 11.68 | 10.17 to 11.71 | 10.51 to 17.88 | model, model |
| phase margin, degrees | ≥ 50 | 61.0 | 59.9 | 58.7 | model, model |
| random jitter, 10 kHz to 125 MHz at 4 GHz, ps rms (estimate) | ≤ 5 (stretch 4) | 4.22 | 4.48 | 3.79 | model and noise budget, model |
| monitor reading less 20 ps, ps | ±4 | -2.59 | -3.15 | -0.80 | schematic, monitor |
| power at 4 GHz, monitor idle, mW | ≤ 14 | 0.558 | | | schematic, power |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | real-number model, logic |

The model rows hold at every N = 12 to 20, and the table
gives the worst. Random jitter is an estimate from the oscillator's simulated impulse sensitivity and the devices'
noise from `.noise`, with the reference taken as noiseless. It is not a measured jitter.

At tt the closed loop runs with every block as transistors from a 30 ps error for 45 reference cycles. At ss and ff it
uses the specification's two-run form: a settling run with a phase-domain oscillator and dividers fitted to the
corner's oscillator runs, and ten cycles on transistors alone started in lock. The model's phase-step response is
compared with the run that settles. The tuning curves at tt are in `doc/plots/tuning_tt.png` (osc, tt), the lock
transients in `doc/plots/lock_tt.png` (loop, tt), `doc/plots/lock_settle_ss.png` and
`doc/plots/lock_transistor_ss.png` (loop, ss), and the phase noise by source in `doc/plots/phase_noise_tt.png` (the
noise budget at tt). Supporting figures are in `doc/datasheet.rst`, the logic's ports and registers in `doc/logic.rst`.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, Icarus Verilog, Verilator and Yosys, GNU make, and `signoff`, the sign-off command that judges every
row against the locked limits.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Running

The typical closed-loop lock, every block as transistors:

    python3 -m pip install -r requirements.txt
    make sim BENCH=loop CORNER=tt

The tests, as CI runs them (unit tests of the measurement code and the models, the logic's lint, compile and
synthesis, the monitor state machine under d_cosim, then the whole sign-off):

    make check

`bash .ci/run` installs Icarus Verilog, Verilator and Yosys where they are missing and the Python packages into
`build/venv`, prints the pending list, runs `make check` and prints its CPU time (196 and 226 CPU minutes, 34 and 40 minutes of wall time on 8 cores in the last two runs, against
the 200 CPU minutes that a 2-core machine allows within CI's two hours). The model's cold start at N = 12 to 20
with the band drift case is `make cold-start`. `make cosim` builds the monitor state machine as an ngspice d_cosim
library and checks its climb, freeze and timing in a short logic-only deck; `make check` runs it. The rtl's pump table and the typical model parameters are regenerated
with `signoff sim signoff/skovel.toml tables --corner tt`. Long characterisation runs that CI leaves out are
`make sweep BENCH=coarse CORNER=ss` and `make sweep BENCH=vernier CORNER=tt`.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block, and the top levels `skovel_loop.sp` and `skovel.sp` |
| `rtl/` | the control logic, one module a file, with the generated pump table |
| `benches/` | the command benches and their measurement code, and the logic and cold-start testbenches |
| `model/` | the linear loop (`loop.py`), the noise budget (`noise.py`) and the real-number models (`rnm/`) |
| `model/spice/` | behavioural stand-ins: the phase-domain oscillator and dividers of the loop's settling run, and those used to bring the loop up |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the models, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures and the logic's rules |
