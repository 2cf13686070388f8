# Skovel

Skovel is an integer-N charge-pump PLL for the network-on-chip clock of a switch ASIC, on the ASAP7 predictive FinFET
kit. It multiplies a 250 MHz reference by N = 12 to 20 (3.0 to 5.0 GHz in 0.5 GHz steps) at 0.7 V ±5 % over 0 to
100 °C. It calibrates itself: after reset its control logic presets the loop filter, searches the oscillator's 16 bands,
closes the loop with the band's pump code and declares lock. It carries a built-in period-jitter monitor, a Vernier
delay line behind a coarse delay-locked line, ported from a 90 nm design. Every analog block is a hand-written SPICE
subcircuit simulated in ngspice 45, the control logic is synthesisable SystemVerilog, and every block has a
real-number model fitted at each corner. This is a pre-layout design, so every transistor figure below comes from the
schematic, and the lock time, bandwidth, phase margin and random jitter come from the model.

The logic goes through the kit's stock OpenROAD flow, and all four planted faults stand. On a clean clone `.ci/run`
meets every row of the specification at tt, ss and ff, catches the four faults and ends in SIGNOFF PASS, the only
verdict that is signed off. Design findings that no row catches, among them the monitor's in-place step, two cases at
the corner crossings and the CI run's length, are listed in `signoff/pending` with their figures.

## Block diagram

```
 ref 250 MHz ─────────────────────────────────────────────────────────► logic (rtl/skovel_ctrl)
      │                                                                  │ band[3:0] icp[3:0] m[3:0] preset settle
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
 monitor: mon or ext ─► mon_gate ─► mon_dither ─► coarse_line (64 taps) ─► vernier (16 cells) ─► retime ─► q[15:0]
```

| cell | function | devices |
|---|---|---|
| `bias` | constant-gm reference with start-up, 2 µA unit mirrors | 7 |
| `pfd` | tri-state detector from static flops and a NAND reset | 54 |
| `cp` | current-steering pump, replica amplifier on the dump node, Icp = 2 µA × code | 43 |
| `lpf` | R1 10 k and C1 12 p, C2 0.4 p, R3 10 k and C3 98.9 f, switched vdd/2 preset | 6 |
| `vco` | three current-starved inverters under one PMOS tail, 4-bit capacitor bank, floor current from a VGS/R reference and a bias copy behind a 40 kHz gate filter, set by a copy while the logic holds settle | 51 |
| `buf` | equal first stage on each ring node, taper into 20 fF, divider and monitor taps | 16 |
| `div2` | TSPC divide-by-2 | 13 |
| `divm` | synchronous down-counter, M = 6 to 10, retimed output | 112 |
| `mon_gate` | clock select, release of clear synchronised at a rising edge, start and stop levels on the next two edges | 114 |
| `mon_dither` | switched capacitors on the stop net for the calibration's dither, matched on start | 24 |
| `coarse_line` | 64-unit tapped line with a matched selection tree | 748 |
| `vernier` | 16 cells, step near 3 ps, StrongARM sense flops with an isolated NOR latch | 560 |
| `retime` | 16 static flops on the inverted reference | 260 |

`cells/skovel_loop.sp` joins the loop's blocks and `cells/skovel.sp` adds the monitor.

## Results

Figures are from the schematic, each printed by the bench named in the last column, run as
`signoff sim signoff/skovel.toml BENCH --corner CORNER`, and the same figures came out of the last whole `.ci/run`.
The limits are the specification's, except those marked as a bench's own check, which fail that bench.

| row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| lowest frequency, GHz | ≤ 3.0 | 1.910 | 1.420 | 2.649 | schematic, osc |
| highest frequency, GHz | ≥ 5.0 | 8.756 | 6.356 | 11.821 | schematic, osc |
| adjacent band overlap, % | ≥ 10 | 74.1 | 70.3 | 77.9 | schematic, osc |
| lowest and highest frequency at doubled wire loads, GHz | ≤ 3.0, ≥ 5.0 | 1.908, 8.735 | 1.419, 6.339 | 2.647, 11.795 | schematic, osc at wire = 2 |
| vctrl for 4 GHz in a fixed band, 0 to 100 °C, mV | (window [0.2, vdd - 0.2] V) | +0.1 | -0.5 | +6.9 | schematic, osc |
| supply-induced jitter, ps TIE pp | ≤ 25 | 4.73 | 5.09 | 5.39 | schematic, supply |
| floor current in the search's first count after supply ramps of 1 µs to 1 ms and a 1 µs dip to 0.5 V, % | ±0.5 (bench check) | -0.080 | +0.148 | -0.191 | schematic, ramp |
| reference spur, dBc | ≤ -32 | -100.17 | -80.16 | -97.42 | schematic, spur |
| reference spur under mismatch, worst of seeds 101 to 108, dBc | ≤ -32 | -97.62 | | | schematic, mismatch |
| Vernier DNL under mismatch, worst of seeds 101 to 108, step | ≤ 0.5 (stretch) | 0.424 (stage delays only) | | | schematic, mismatch |
| lock, phase error over the last ten cycles, ps | ≤ 10 | 2.562 | 4.958 | 1.751 | schematic, loop (one run at tt, settling run at ss and ff) |
| lock, drift over the last ten cycles, ps | ≤ 2 | 0.452 | 0.261 | 0.224 | schematic, loop (same runs) |
| lock, output edges a fb period | 16 (bench check) | 16 | 16 | 16 | schematic, loop (one run at tt, transistor run at ss and ff) |
| lock, cycles corrected in the wrong sense | 0 (bench check) | | 0 of 4 | 0 of 4 | schematic, loop (transistor run) |
| model against transistors, phase-step response, % of the step | ≤ 20 | 4.22 | 8.08 | 8.12 | sampled model and schematic, loop (one run at tt, worst of the settling and transistor runs at ss and ff) |
| lock time from cold start, worst N, µs | ≤ 3 | 2.08 | 2.21 | 2.08 | model, model |
| closed-loop bandwidth over N, MHz | 4 to 20 | 10.91 to 11.58 | 12.18 to 14.32 | 10.13 to 16.44 | model, model |
| phase margin, degrees | ≥ 50 | 60.1 | 56.0 | 58.3 | model, model |
| random jitter, 10 kHz to 125 MHz at 4 GHz, ps rms (estimate) | ≤ 5 (stretch 4) | 3.88 | 4.31 | 3.19 | model and noise budget, model |
| monitor reading less 20 ps, worst of 4 rates and 8 phases, ps | ±4 | -1.81 | -2.41 | +1.66 | schematic transfer read by the state machine, monitor |
| power at 4 GHz, monitor idle, mW (IP 0.626 and logic 0.291) | ≤ 14 | 0.917 | | | schematic, power, with the logic from the flow |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | real-number model, logic |
| logic setup and hold slack, ps, and route violations | ≥ 0, ≥ 0, 0 | 63.30, 23.42, 0 | | | routed logic, flow (the kit's slow and fast libraries in one run, 5 % derate) |

The model rows hold at every N = 12 to 20, and the table
gives the worst. Random jitter is an estimate from the oscillator's simulated impulse sensitivity and the devices'
noise from `.noise`, with the reference taken as noiseless. It is not a measured jitter.

At tt the closed loop runs with every block as transistors from a 30 ps error for 45 reference cycles. At ss and ff it
uses the specification's two-run form: a settling run with a phase-domain oscillator and dividers fitted to the
corner's oscillator runs, and ten cycles on transistors alone started in lock. The model's phase-step response is
compared with the run that settles. The tuning curves at tt are in `doc/plots/tuning_tt.png` (osc, tt), the lock
transients in `doc/plots/lock_tt.png` (loop, tt), `doc/plots/lock_settle_ss.png` and
`doc/plots/lock_transistor_ss.png` (loop, ss), and the phase noise by source in `doc/plots/phase_noise_tt.png` (the
noise budget at tt), and the monitor's histograms at tt in `doc/plots/monitor_histogram_tt.png` (monitor, tt).
Supporting figures are in `doc/datasheet.rst`, the logic's ports and registers in `doc/logic.rst`, and what a chip
team needs to place and start the IP in `doc/integration.rst`.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, Icarus Verilog, Verilator and Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
KLayout, GNU make, and `signoff`, the sign-off command that judges every row against the locked limits.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Running

The typical closed-loop lock, every block as transistors:

    python3 -m pip install -r requirements.txt
    make sim BENCH=loop CORNER=tt

The tests, as CI runs them (unit tests of the measurement code and the models, the logic's lint, compile and
synthesis, the monitor state machine under d_cosim, the oscillator bench at doubled wire loads, the ramp bench and
the monitor gate bench at every corner, then the whole sign-off):

    make check

`bash .ci/run` installs Icarus Verilog, Verilator and Yosys where they are missing and the Python packages into
`build/venv`, prints the pending list, runs `make check` and prints its CPU time (203.4 and 229.2 CPU minutes and 54 and 60 minutes of
wall time on 8 cores in the last two whole runs with the flow bench, above the 200 CPU minutes that a 2-core machine allows within
CI's two hours, which is listed as ci_run_time). The model's cold start at N = 12 to 20
with the band drift case is `make cold-start`. `make cosim` builds the monitor state machine as an ngspice d_cosim
library and checks its climb, freeze and timing in a short logic-only deck; `make check` runs it. The rtl's pump table and the typical model parameters are regenerated
with `signoff sim signoff/skovel.toml tables --corner tt`. Long characterisation runs that CI leaves out are
`make sweep BENCH=coarse CORNER=ss` and `make sweep BENCH=vernier CORNER=tt`, the whole configuration at doubled wire
loads (`make wire2`), each block's shortest bench at the corner crossings (`make crossings`), the whole monitor on
transistors under its state machine (`make monitor-direct` at tt, `make monitor-climb` from code 0 at every corner)
and the monitor's error budget with the mismatch run's seeds (`make monitor-budget`, after a sign-off). `make flow` takes
the logic alone through the stock OpenROAD flow (about 27 CPU minutes on one thread) and writes the logic's power that
the power bench adds, `make flow-constraints` checks the constraints' clocks after synthesis alone, and
`make flow-plot` draws `doc/plots/logic_routed.png` from its GDS. The monitor's registers, read off a chip, are turned
into a jitter reading by `python3 -m readout REGISTERS --period-ps PERIOD` (`doc/integration.rst`).

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block, and the top levels `skovel_loop.sp` and `skovel.sp` |
| `rtl/` | the control logic, one module a file, with the generated pump table |
| `flow/` | the logic's stock OpenROAD flow: its script, configuration, constraints and report hook |
| `benches/` | the command benches and their measurement code, and the logic and cold-start testbenches |
| `readout/` | the monitor's readout, which turns its registers into a jitter reading (`python3 -m readout`) |
| `model/` | the linear loop (`loop.py`), the noise budget (`noise.py`) and the real-number models (`rnm/`) |
| `model/spice/` | behavioural stand-ins: the phase-domain oscillator and dividers of the loop's settling run, and those used to bring the loop up |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the models, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, integration guide, design review, design failures and the logic's rules |
