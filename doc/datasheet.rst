Skovel datasheet
================

Skovel is an integer-N charge-pump PLL on ASAP7 that runs from 3.0 to 5.0 GHz off a 250 MHz reference, with a
Vernier period-jitter monitor. Every figure on this page comes from the schematic, simulated in ngspice 45 with the
kit's BSIM-CMG models, ideal resistors and capacitors scaled by the corner, and 0.15 fF of wire load on every local
net. No layout exists. Each table names the bench that printed it. A bench is run as
``signoff sim signoff/skovel.toml BENCH --corner CORNER`` unless the table says otherwise.

The corners are tt (0.7 V, 25 °C, passives nominal), ss (0.665 V, 100 °C, resistors +20 %, capacitors +10 %) and ff
(0.735 V, 0 °C, resistors -20 %, capacitors -10 %).

Oscillator and buffer
---------------------

Three current-starved slvt inverters (96 and 128 fins, 42 nm) run from a virtual supply fed by a PMOS tail. An NMOS
V-to-I with a 2.5 kOhm source resistor sets the tuning part of the tail current through a 1:4 mirror. A floor current
(374 µA at tt and 27 °C) carries most of the ring current, so the ring always starts and its range does not rest on the
resistor. Each ring node carries a binary bank of 9.6, 19.2, 38.4 and 76.8 fF switched by bottom-plate NMOS devices,
and band 15 (every capacitor off) is fastest. The buffer puts one equal inverter on each ring node, drives the 20 fF
output from the first and takes the divider and monitor taps from the other two.

The floor is ten times a mix of 7 bias units from ``pbias`` and 31 units from a VGS/R reference inside the cell. The
reference holds the gate-source voltage of ``Nsense`` (96 lvt fins in weak inversion, about 0.1 µA a fin) across a
19 kOhm resistor under a slvt follower. Its current (9.8 µA at tt) falls by about a third from 0 to 100 °C, while the
bias current rises by about a third and the ring runs faster when hot at a fixed current. With the 7 to 31 share these
cancel, so vctrl for 4 GHz in a fixed band moves by at most 7 mV from 0 to 100 °C at any corner. A start-up device
pulls the reference's PMOS gates down while the follower's gate is low. The follower's gate runs at 0.26 V or more, so
the start signal stays under 41 mV in operation.

The floor's gate is filtered by 1 MOhm and 4 pF to vdd, a 40 kHz pole two decades below the loop bandwidth, so the
noise of the reference, the bias cell and the resistor stays out of the ring, and the capacitor to vdd holds the
gate-source voltage under supply ripple. While the logic holds ``settle`` (through reset and the first 40 cycles of
every preset) a five-fold copy of the mix drives the gate directly, so the floor current is at its final value at
each band search whatever the supply did before. The copy is switched at its gate, so no device sits in series with
it, and it draws no current afterwards. An earlier cell timed the copy with a 65 ns RC on the supply, which follows
any slower ramp (see ``doc/failures.rst``).

.. list-table:: osc bench, 16 bands at vctrl 0.2 V, mid-window and vdd - 0.2 V, with all 7 points of [0.2, vdd - 0.2] V for the bands nearest 4 GHz, and the 4 GHz band over temperature and supply
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - lowest frequency (band 0), GHz
     - 1.910
     - 1.420
     - 2.649
   * - highest frequency (band 15), GHz
     - 8.756
     - 6.356
     - 11.821
   * - smallest overlap of adjacent bands, % of the lower band's span
     - 74.1
     - 70.3
     - 77.9
   * - bank ratio f15/f0 at mid-window
     - 3.15
     - 3.24
     - 2.95
   * - narrowest band span, % of its centre
     - ±16.9
     - ±14.4
     - ±18.4
   * - band and vctrl for 4 GHz
     - 8, 0.358 V
     - 11, 0.366 V
     - 3, 0.372 V
   * - Kvco at 4 GHz, GHz/V
     - 5.98
     - 5.65
     - 5.76
   * - oscillator and buffer power at 4 GHz, mW
     - 0.573
     - 0.441
     - 0.782
   * - vctrl for 4 GHz in that band at 0 °C and at 100 °C, V
     - 0.3587, 0.3588
     - 0.3669, 0.3664
     - 0.3722, 0.3791
   * - vctrl movement at 0.665 V and at 0.735 V, at the corner's temperature, mV
     - +9.8, -8.8
     - 0, -17.5
     - +20.7, 0
   * - vctrl at 0 °C and 0.665 V, and at 100 °C and 0.735 V, V
     - 0.369, 0.351
     - 0.367, 0.349
     - 0.393, 0.379
   * - nearest approach of those two to the window, mV
     - 96
     - 98
     - 72

The ring runs use trap at a 2 ps maximum step, which reads the frequency low by 1.3 to 3.2 times (f·h)², about
0.015 % at 4 GHz and 0.1 % at the fastest point (band 15 at ff), against 0.004 % and 0.024 % at 1 ps. Each run averages
from 0.5 to 2.3 ns (3.0 ns for bands 0 to 3), over which the ring still slows by about 0.1 %, so the windows were not
shortened. A run that gives fewer than four edges after settling (band 0 at ss and 100 °C runs at 1.42 GHz) is run
once more for six of its own periods. Every curve rises with vctrl and with the band code, so range, overlap and span
come from the window ends, and the 4 GHz search measures only the bands that contain 4 GHz, found by bisection on the
band code. The overlap figure fails when a band does not lie above the one below it, because the search needs that
order. The Kvco runs keep a 1 ps step.

The temperature and supply rows keep the band that holds 4 GHz at the corner and find vctrl for 4 GHz to 0.02 % of the
frequency (about 0.15 mV) with the corner's model header at the other temperature, by secant steps whose second step is
aimed with the corner's Kvco. The slowest conditions are 0 °C at 0.665 V and the fastest 100 °C at 0.735 V, and both
must stay inside [0.2, vdd - 0.2] V at their own supply.

Kvco is about twice the 3 GHz/V of the plan's design point, because each band must span at least 10 % at ss. The loop
closes with the register table's pump code for the band (``rtl/pump_table.svh``), 6 at tt and ss and 7 at ff, whose
design point was raised by a third for the random jitter (see Random jitter).

Band 0 at 0.2 V runs at 2.620 GHz at ff and 100 °C and at 1.422 GHz at ss and 0 °C, and band 15 at vdd - 0.2 V at
6.689 GHz at ss and 0 °C and 11.084 GHz at ff and 100 °C (hand runs of the oscillator deck at the bench's step and
windows). The range edges are therefore set at the sign-off corners themselves. Before the reference, the frequency at
band 8, vctrl 0.35 V and tt rose by 1.00 GHz from 0 to 100 °C, 0.67 GHz of it from the floor current, vctrl for 4 GHz
moved by 164 to 186 mV, and band 0 reached only down to 3.279 GHz at ff and 100 °C.

Five fixed seeds of threshold mismatch on the reference and mix devices (``delvtrand``, 15 mV for one fin divided by
the square root of the fin count, ``Nfix`` left out) moved vctrl for 4 GHz at tt, band 8 and 25 °C by -11.1, -38.3,
-18.1, +9.6 and -2.5 mV, which the band search absorbs, and its movement from 0 to 100 °C to +5.6, +16.0, +10.5, -1.2
and -2.8 mV. The largest shifts come from the 10-fin mirror that feeds ``Nsense`` and the 7-fin bias copy.

After a supply ramp from 0 V over 200 ps the reference is within 1 % of its final current after 0.3 ns at every corner
at 0 and 100 °C, and a DC sweep of the supply from 0 V reaches the same operating point. The start-up device is a
guard: on these models the sweep also reaches it without that device (tt at 0 °C, ss at 100 °C). The copy's diode has
one fin over five times the mix diode, so it sets the floor's gate about 0.3 mV above the mix voltage, where gate
leakage through the 1 MOhm resistor holds it later. 50 ns after the ramp the gate is within 0.14 mV of its final value
at every corner at 0 and 100 °C.

The reference adds 66, 14 and 133 µW at 4 GHz at tt, ss and ff (0.507, 0.427 and 0.649 mW before). The osc bench
CPU time is in the table of Run time.

Power-up and supply dips
------------------------

The floor current is brought to its final value by the logic, not by the supply's ramp. The sequencer's
``floor_settle`` is high through reset and for the first 40 of the 50 preset cycles after every entry to the preset
(reset, a write of M, a retry, a loss of lock), and while it is high the five-fold copy drives the floor's gate. It
falls 10 cycles before the search starts, so the copy is off and quiet in every count. The ramp bench runs the bias
and the oscillator with the ring held (p1 through 100 Ohm to ground, so the floor device sees a steady drain) and
reads the floor device's own drain current against its value at the operating point. floor_settle comes through a
kit buffer on the logic's supply, with the timing of a run of ``rtl/`` after its reset
(``benches/logic/settle_timing_tb.sv``): it falls 42 reference cycles after the reset's release, and the search's
first count runs from cycle 61 to 125. Each supply event is followed by the release of the reset at its end, which
is the worst case for the floor.

.. list-table:: ramp bench, floor current against its settled value, held ring, vctrl at half the supply
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - error in the search's first count after a 1 us, 100 us or 1 ms ramp, %
     - -0.080
     - +0.148
     - -0.191
   * - the same after a dip to 0.5 V for 1 us with the reset held through it, %
     - -0.080
     - +0.148
     - -0.191
   * - time from the reset's release to within 0.5 %, ramps, ns
     - 0
     - 0
     - 0
   * - time from the end of the dip to within 0.5 %, ns
     - 4.3
     - 9.4
     - 2.2
   * - error left when floor_settle falls, %
     - -0.082
     - +0.150
     - -0.196
   * - a dip with the logic still locked (no fast settle): largest error after it, %
     - -4.75
     - -2.73
     - -7.92
   * - the same, time from the end of the dip to within 0.5 %, us
     - 9.1
     - 9.0
     - 8.1
   * - time constant of the floor's gate filter, read from that recovery, us
     - 4.05
     - 5.32
     - 2.93
   * - floor current at the operating point, uA, and its share of the ring current
     - 385.5, 0.661
     - 285.2, 0.639
     - 500.5, 0.647
   * - CPU seconds of the bench (CI run)
     - 27
     - 26
     - 31

The bench fails when the error in the first count exceeds 0.5 %. With the floor at about 0.65 of the ring current
that is 0.33 % in frequency, a fifth of the count's resolution of 1/64. The error that is left comes from the copy's diode, one fin
over five times the mix diode, which sets the gate within 0.3 mV of the mix voltage, and from gate leakage through the
1 MOhm resistor. Each event runs in two parts, the supply's own change at up to a 200th of a ramp and the time from
the release at 1 ns, and is run again at half both steps; no figure moved by more than 0.0001 %. Gear integration is
used, because trap stalled on the bias cell's ``nbias`` in the dip's falling edge at tt and nothing oscillates here.

A dip that the logic does not see leaves the floor off by up to 8 % for about 9 us. The loop then corrects it
like any other slow disturbance, and a loss of lock brings the preset and the fast settle back.

The model bench runs the 1 us ramp and the locked dip at its corner and gives the cold start the error left at the
release, scaled by the floor's share of the ring current (the ring's frequency taken as proportional to its
current), and the filter's time constant, as floor_freq_error and floor_tau_s.

Supply sensitivity
------------------

.. list-table:: supply bench, 4 GHz, vctrl held through R3 and C3, 10 mV 100 MHz sinusoid on vdd
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - TIE peak-to-peak, ps
     - 4.73
     - 5.09
     - 5.39
   * - Kvdd at 100 MHz, GHz/V
     - 0.57
     - 0.57
     - 0.65
   * - static Kvdd, GHz/V
     - 1.58
     - 1.66
     - 1.51

The ripple run settles for 20 ns (two supply periods) and measures three whole periods at a 2 ps step. Without ripple
the same window reads 0.23 ps (cell before the floor reference).

The static Kvdd is at or above the plan's 1.5 GHz/V at every corner. The floor reference raised it at tt and ff (from
1.35 and 1.26 GHz/V) and lowered it at ss (from 1.77), and the share of each path was not separated. The 40 kHz filter
on the floor current's gate keeps the sensitivity at 100 MHz lower. The first cut, with a 32 MHz filter, gave 8.13,
8.41 and 8.83 ps. With the filter's capacitor returned to ground instead of vdd (the planted fault vco_cpf_ground) the
bench reads 252 ps at tt.

Bias and charge pump
--------------------

The bias is a beta multiplier at 20 µA a branch with a 2.8 kOhm resistor and a start-up device. Its diodes run at the
density of the unit mirrors (``nmos_lvt`` and ``pmos_lvt``, 2 fins, 84 nm), so ``nbias`` and ``pbias`` drive 2 µA units
directly. The pump steers 1, 2, 4 and 8 units either to vc or to a dump node. A two-stage replica amplifier holds the
dump node at vc and sets the sink gates, which forces the down current to equal the up current.

.. list-table:: pump bench (not judged by a row, run by hand)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - Icp at code 9, µA
     - 17.72
     - 17.80
     - 20.73
   * - Icp at code 1 and 15, µA
     - 2.00, 29.21
     - 2.05, 28.65
     - 2.33, 34.30
   * - worst up/down mismatch over vc in [0.2, vdd - 0.2] V, codes 1, 9, 15, %
     - 0.50
     - 0.46
     - 0.74
   * - pump power, µW
     - 23.4
     - 22.6
     - 28.7
   * - bias power, µW
     - 28.8
     - 28.0
     - 35.7

Detector, filter and reference spur
-----------------------------------

The detector is two static resettable flops and a NAND reset with no added delay chain, because the reset loop alone
gives a 43 ps pulse at tt. Each output pair is matched by a 56 nm pass gate standing in for one inverter. The filter
holds R1 10 kOhm, C1 12 pF, C2 0.4 pF, R3 10 kOhm and C3 98.9 fF (100 fF less the VCO's input), with a preset that
switches a two-resistor vdd/2 divider onto vc and C1.

.. list-table:: spur bench: detector, pump and filter in steady lock with equal inputs, oscillator gain measured first
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band and pump code from the register table
     - 8, 6
     - 11, 6
     - 3, 7
   * - reference spur, dBc
     - -100.17
     - -80.16
     - -97.42
   * - vctrl ripple at 250 MHz, µV
     - 0.82
     - 8.69
     - 1.17
   * - drift of the series node left at the end of the search, µV a cycle
     - -0.16
     - -0.33
     - -0.20
   * - static phase offset that zeroes the net charge, ps
     - -1.72
     - -4.22
     - -1.39
   * - shortest up or down pulse, ps
     - 43.2
     - 59.6
     - 33.5
   * - detector power, µW
     - 1.05
     - 0.99
     - 1.24

The lock runs start every node but the three filter nodes from the end of a 300 ns power-up with vc held at vctrl. The
power-up runs its ramp and first 2 ns at a 20 ps maximum step and restarts from those node voltages for the other 298 ns
at 100 ps. The bench tunes the oscillator to 4 GHz and closes the pump with the register table's code for the band it
finds, as the logic does. The offset search takes its first step from the up current measured at vctrl and stops when
the filter's series node drifts by at most 0.5 µV a cycle. The lock runs keep a 1 ps step. Near balance the ripple
grows by about 5 µV (tt) to 6 µV (ff) for each µV a cycle of drift left, so within that tolerance the figure can read up
to about 12 dB above the balanced value. At ff a run at the balance found by interpolation (drift 0.003 µV a cycle)
read 0.23 µV and -110.89 dBc. This is listed (spur_drift_tolerance).

Dividers
--------

The prescaler is a 9-transistor TSPC flop with its output fed back, and the counter a 4-bit down-counter of TSPC state
flops and static gates that reloads M in state 1. A static master-slave flop on the buffered clock retimes fb, which is
low for three prescaler cycles and high for M - 3.

.. list-table:: divider bench (not judged by a row, run by hand), 5 and 6 GHz input, M = 6 to 10
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ratios wrong, of 5
     - 0
     - 0
     - 0
   * - highest input divided correctly, GHz
     - 6
     - 6
     - 6
   * - power at 4 GHz, M = 8, µW
     - 8.20
     - 7.41
     - 9.64
   * - clock to fb delay, ps
     - 51.5
     - 69.3
     - 40.7

Only M = 4 to 11 divides correctly, so the logic must write only 6 to 10.

Closed loop
-----------

At tt the loop bench runs the closed loop with every block as transistors. At ss and ff it uses the specification's
two-run form. Every run starts from the band and vctrl that the bench's own oscillator runs find for 4 GHz at the
running corner, with vctrl trimmed on the feedback rate, and with the band's pump code from the register table
(``rtl/pump_table.svh``), as the logic closes the loop. The phase error is taken at the detector's inputs for each
reference cycle, as fb less ref.

Each run warms up in two parts. A 10 ns power-up from a supply ramp at a 1 ps step starts the ring and the dividers,
which have no operating point of their own. The run then restarts from an operating point that keeps the state of the
ring, buffer, dividers and detector and solves the bias, the oscillator's own bias and floor, the pump and the
filter, so the floor current's 4 us gate filter starts where it would be long after power-up. The restart runs 20 ns
and records fb, and vctrl is trimmed on its fb rate over the last 12 ns. One open-loop run from the restart's end
state (four reference cycles in the one run, three in the transistor run) measures the rate again, and the closed run
starts from that state with vctrl moved by one more step on that rate, with the oscillator runs' Kvco. A second
open-loop run is made only when the first is more than 0.1 % off. The warm-up fails if the pump's dump node ends more
than 20 mV from vc. The settling run keeps its 10 ns power-up, 20 ns restart and up to three open-loop trims.

- The one run (tt) has every block as transistors. It starts 30 ps off and runs 45 reference cycles at a 1.5 ps
  maximum step. The rows lock_typical, lock_typical_drift, lock and lock_drift take its last ten cycles, and each fb
  period must hold 2M = 16 output edges.
- The settling run (ss, ff) keeps the detector, pump, filter and bias as transistors. The oscillator, buffer and both
  dividers are one phase-domain stand-in (``model/spice/osc_div_model.sp``) fitted at the lock point by the same
  oscillator runs, whose fb reaches the detector through a kit buffer. It starts 50 ps off and runs 75 cycles, and the
  rows lock and lock_drift take its last ten cycles. It has no 4 GHz node, so it runs at a 10 ps maximum step with
  trtol = 1 and reltol = 1e-4, and the truncation error sets the step near the edges. At ss this reads the largest
  error 0.028 ps and the drift 0.006 ps lower than a 1 ps step from the same start, with vctrl within 0.5 µV, which is
  about the error of the 1 ps step itself. The default truncation tolerance at 10 ps moved the edges by up to 0.5 ps
  from cycle to cycle.
- The transistor run (ss, ff) has every block as transistors. It starts in lock with fb 20 ps late and runs ten
  cycles at a 1 ps step (1.5 ps stopped with a time step too small at ff). Each fb period must hold 16 output edges, and in every cycle with an error of 10 ps or more the filter's
  charge must move in the sense that corrects it (up for a late fb). The charge is read from the filter's node
  voltages, with the capacitors taken from the netlist.

The row model_agreement compares the sampled linear loop of ``model/loop.py`` (see Loop dynamics from the model) with
every run that starts from a phase step. These are the one run at tt, and at ss and ff both the settling run and the
transistor run, whose start in lock with fb 20 ps late is a phase step on transistors alone. The model takes the
run's operating point: the pump current at the band's code from the model bench's pump runs, Kvco from the oscillator
runs, N = 16, and R1, C1, C2, R3 and C3 of the lpf cell at the corner's scale. It starts from the run's first error
and is read at the run's reference edges. Each comparison's figure is the largest difference over its run as a share
of that first error, printed with the run's prefix at ss and ff (``settle_step_error_pct``, ``tr_step_error_pct``),
and the row takes the worst comparison at the corner. The bench writes the model's error beside the run's in the
run's ``lock.csv`` and the model's parameters in its ``model.json``.

The transistor runs lead the model. Their first-cycle charge is 16 % (ss) and 24 % (ff) above Icp times the first
error, and the model with Icp scaled by 1.18 follows them within 1.7 % (ss) and 2.4 % (ff) of the step. The runs
settle a few picoseconds from the model's final value, because the detector's static offset is not modelled.

.. list-table:: loop bench, N = 16 (``signoff sim signoff/skovel.toml loop --corner CORNER``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band, pump code, Kvco GHz/V
     - 8, 6, 5.981
     - 11, 6, 5.653
     - 3, 7, 5.764
   * - run that settles, initial error, ps
     - one run, 30.01
     - settling run, 49.99
     - settling run, 50.00
   * - largest phase error over the last ten cycles, ps
     - 2.562
     - 4.958
     - 1.751
   * - change across the last ten cycles, ps
     - 0.452
     - 0.261
     - 0.224
   * - time to stay within 10 ps, ns
     - 24
     - 24
     - 24
   * - output frequency, GHz
     - 3.99995 (output edges)
     - 3.99997 (2M times the fb rate)
     - 3.99998 (2M times the fb rate)
   * - output edges a fb period
     - 16
     - 16 (transistor run)
     - 16 (transistor run)
   * - transistor run, error at the start and after ten cycles, ps
     - not run
     - 20.02, -0.15
     - 19.97, -1.28
   * - transistor run, cycles judged, corrected in the wrong sense
     - not run
     - 4, 0
     - 4, 0
   * - transistor run, net pump charge in the first cycle, fC
     - not run
     - 0.2800
     - 0.3971
   * - model, Icp µA, crossover MHz, phase margin degrees
     - 11.879, 6.760, 60.17
     - 12.115, 7.546, 56.85
     - 16.123, 7.228, 59.77
   * - sampled model against the run that settles, % of the step (cycle)
     - 4.22 (7)
     - 8.08 (10)
     - 4.50 (9)
   * - sampled model against the transistor run, % of the step (cycle)
     - not run
     - 4.90 (5)
     - 8.12 (8)
   * - model_agreement, the worst comparison, %
     - 4.22
     - 8.08
     - 8.12
   * - CPU seconds of the closed runs, and of the whole bench (CI run)
     - 988 (310 devices, 181 ns); 1,304
     - settling 150, transistor 290; 853
     - settling 143, transistor 263; 883

The pump code is the register table's, 6 at tt and ss and 7 at ff, where the first cut's bench took round(27 / Kvco),
4 or 5, so the loop is wider than in the first cut (crossover 6.8 to 7.5 MHz against 4.7 to 5.8 MHz). The table is
the clean-clone CI run's, with R3 at 10 kOhm and C3 at 98.9 fF, the oscillator's settle input and the still power-up
at a 10 ps step. Against the previous CI run, with R3 at 20 kOhm and C3 at 48.9 fF, the one run at tt moved from
2.492 and 0.448 ps to 2.562 and 0.452 ps and the ss settling run from 4.960 and 0.263 ps to 4.958 and 0.261 ps. The
lock figures at tt also depend on the start beyond the trim. A start 0.010 % slow (vctrl
91 µV low, inside the trim's 0.1 % tolerance) gave 1.151 and 0.124 ps in place of 2.888 and 0.689 ps in a hand run
of the first cut's bench, and a power-up with the ring held still (ring 0.064 % slower after the restart, start
within 0.0003 % after the trim) gave 4.272 and 0.801 ps in place of 2.860 and 0.678 ps, because the error then
settles from a different mix of phase and frequency step. Both are listed (loop_trim_sensitivity).
The one run at tt is plotted with the sampled model's response in ``doc/plots/lock_tt.png``, and the settling and
transistor runs at ss in ``doc/plots/lock_settle_ss.png`` and ``doc/plots/lock_transistor_ss.png``, each drawn by
``benches/plot_lock.py`` from the run's ``lock.csv``. In the transistor runs at ss and ff the error falls from 20 ps
through zero within ten cycles, and every judged cycle is corrected in the right sense. These are noiseless
transients, so their residual error is no measure of random jitter.

The row holds the model's loop gain only loosely. Scaling Icp·Kvco by 0.8 or 1.2 moves the sampled step response
itself by 9.1 to 12.0 % of the step at the three corners' operating points, so a model that matched the runs exactly
would still pass the limit of 20 % with a gain 20 % off. The table, from the previous CI run with R3 at 20 kOhm, gives
the comparison again with the model's Icp scaled, against the errors that its loop runs recorded (``python3
benches/gain_error.py RUN --scales 0.65 0.8 1 1.18 1.2``, with RUN the run's folder under the bench's output, such as
``spec/loop/ss/transistor``). Bisection
on the same comparison, made on hand runs of the bench before the oscillator took its settle input, put the row's
20 % at gains of 0.73 and 1.57 times the model's at tt, 0.79 and 1.56 at ss and 0.78 and 1.59 at ff, so the row
catches a gain 30 % low at every corner, and neither a gain 20 % off nor one 30 % high.

.. list-table:: sampled model with Icp scaled against the loop bench's runs, % of the step
   :header-rows: 1

   * - Icp scale
     - tt, one run
     - ss, settling run
     - ss, transistor run
     - ff, settling run
     - ff, transistor run
   * - 0.65
     - 25.26
     - 30.00
     - 30.11
     - 24.83
     - 28.40
   * - 0.8
     - 15.43
     - 19.28
     - 19.58
     - 15.00
     - 18.57
   * - 1
     - 4.26
     - 7.95
     - 7.65
     - 4.45
     - 7.93
   * - 1.18
     - 4.41
     - 7.93
     - 1.68
     - 4.75
     - 2.41
   * - 1.2
     - 5.29
     - 8.15
     - 2.63
     - 5.58
     - 3.12

ngspice's statistics show that ss, ff and tt take the same time points and iterations for a simulated nanosecond
(10,038 points and 2.98 to 3.12 iterations a point for 10 ns at a 1 ps step, none rejected). The one run at ss and ff
is therefore not slower per nanosecond than at tt. It was not run at ss or ff here, and the two-run form stays there.

The loop was brought up on behavioural stand-ins (``model/spice/``), with blocks swapped for transistors one at a time.

.. list-table:: bring-up at tt, 1 ps step, last ten of the simulated cycles
   :header-rows: 1

   * - transistor blocks
     - phase error, ps
     - drift, ps
     - CPU s
     - devices
   * - none (stand-ins at the design point, Kvco 3 GHz/V, code 9, 75 cycles)
     - 1.72
     - 0.99
     - 109
     - 6
   * - none (40 cycles)
     - 7.82
     - 1.09
     - 56
     - 6
   * - lpf
     - 7.82
     - 1.10
     - 51
     - 12
   * - lpf, bias
     - 7.82
     - 1.10
     - 61
     - 19
   * - lpf, bias, pfd
     - 9.70
     - 0.04
     - 205
     - 73
   * - lpf, bias, pfd, cp (30 cycles, still in the slow tail)
     - 55.3
     - 56.4
     - 287
     - 116
   * - every block (signoff run, 75 cycles)
     - 3.26
     - 0.80
     - 1606
     - 289

The steps with divm, div2 and buf alone as transistors were not finished.

Loop dynamics from the model
----------------------------

The model bench characterises every block at the running corner through the same netlist as the transistor benches:
the oscillator's 16 bands at 4 points of vctrl, run at a 2.5 ps step and fitted by a quadratic through the nearest
three, the pump currents of
codes 1 to 15, the filter from the netlist at the corner's scale, the detector's delay and reset pulse, the dividers'
delay, the oscillator's start, the preset, and the monitor's coarse unit and Vernier step. It writes these as the
real-number models' parameters. For each ratio it emulates the band search at the preset voltage and evaluates the
linear loop of ``model/loop.py`` with the Kvco where the band reaches N × 250 MHz and the pump code that the rtl's
reset table gives that band. Lock time comes from the cold start of ``rtl/`` around the real-number models.

The linear loop holds the pump, R1 in series with C1, C2 across, R3 into C3, Kvco/s and 1/N. Bandwidth and phase
margin come from the averaged loop, in which the pump current is Icp·e/T and the detector adds the delay exp(-sT/2).
The phase-step response that the loop bench compares with the runs comes from the loop sampled at the reference edges.
The state x holds vc, the series node, vctrl and the phase error e. At edge k the pump puts the charge Icp·e_k onto C2
as one pulse (x_k+ = x_k + b·e_k with b = (Icp/C2, 0, 0, 0)), and between edges the filter, oscillator and divider
follow their exact response (x_k+1 = exp(A·T)·x_k+). At the loop bench's operating points (N = 16) the averaged step
response differs from the sampled one by 13.5, 14.7 and 14.7 % of the step at tt, ss and ff with the delay and by 7.0,
7.6 and 7.5 % without it, and the difference falls in proportion to the bandwidth over the reference frequency as Icp
is cut.

The pump table is made at tt and holds, for each band, the code whose Icp·Kvco/N is nearest 24 µA × 3 GHz/V / 16, a
third above the plan's design point, because the noise budget is led by sources that the loop suppresses below its
bandwidth. The same table serves every corner, as on the chip after reset.

.. list-table:: model bench (``signoff sim signoff/skovel.toml model --corner CORNER``), N = 12, 14, 16, 18, 20
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band chosen by the search, and its count of 64
     - 4, 6, 8, 10, 11; 63, 62, 63, 66, 65
     - 8, 10, 11, 13, 14; 62, 63, 61, 65, 65
     - 0, 1, 3, 5, 7; 72, 65, 63, 64, 65
   * - Kvco at the target, GHz/V
     - 4.36, 5.01, 5.93, 6.79, 7.44
     - 4.30, 5.18, 5.50, 6.23, 6.38
     - 4.43, 5.04, 5.72, 6.51, 7.37
   * - pump code from the table, Icp µA
     - 6 at every N, 11.9
     - 6 at every N, 12.1
     - 9, 8, 7, 6, 6; 20.7, 18.4, 16.1, 13.8, 13.8
   * - closed-loop bandwidth, MHz
     - 11.09, 10.91, 11.34, 11.58, 11.40
     - 13.85, 14.32, 13.24, 13.33, 12.18
     - 16.44, 13.91, 11.85, 10.13, 10.34
   * - phase margin, degrees
     - 60.3, 60.4, 60.2, 60.1, 60.2
     - 56.6, 56.0, 57.2, 57.1, 58.2
     - 58.3, 59.3, 59.7, 59.8, 59.8
   * - lock time from cold start, µs
     - 2.08, 1.79, 1.92, 2.08, 1.79
     - 1.79, 1.92, 2.21, 1.79, 2.08
     - 2.08, 2.08, 1.79, 1.92, 1.79
   * - CPU seconds of the bench, with the noise budget (CI run)
     - 251
     - 241
     - 256

Lock time runs from the release of reset to LOCKED. It is made of the reset wait (0.22 µs, the 50-cycle preset wait
restarted by the write of M four cycles after reset), the band search (four trials of 72 reference cycles, and a fifth
when band b + 1 has not been counted, 1.18 or 1.47 µs), the settling (0 or one lost 32-cycle window) and the three
windows of lock detection (0.38 µs). The phase error is within 10 ps 0.25 to 0.53 µs after the loop closes, which
overlaps the detection. At ss the preset reaches 1 mV of vdd/2 only 371 ns after it is set, after the search's first
count at 232 ns, so that count sees vc 8.6 mV off (about 1 % in frequency). This is listed in ``signoff/pending``.

Lock time moves in steps of 0.128 µs (one 32-cycle detection window), so a small change in any block figure can move
the row by a whole window. With the cell before the floor reference, N = 18 at tt lost one window when the oscillator
runs moved from 1 ps to 2 ps, and N = 12 at ff gained one when the model's table moved from 2 ps to 2.5 ps.

The band search's limits are the end bands' reach from the preset (counts of 58 to 74, see ``doc/logic.rst``). At ff
band 0 runs 12 % above 3.0 GHz at the preset (a count of 72), and N = 12 is kept on band 0 and locks with vctrl at
0.283 V. The bandwidth is highest at ff for N = 12 (16.4 MHz against the 20 MHz limit), where the tt table's code for
band 0 meets the fast corner's larger pump current. At ss the floor reference lowered the floor when hot, so the bands
moved up by one or two codes and Kvco at the targets rose, which widens the loop (12.2 to 14.3 MHz) and lowers the
phase margin to 56.0°.

The delay term leaves the crossover where it is and takes ωc·T/2 from the phase margin, 4.9, 5.7 and 6.8° at the
ratio with the lowest margin at tt, ss and ff. It raises the bandwidth by 10 to 17 %, because it adds peaking. These
figures and those without the delay in the table below were computed by hand with ``model/loop.py`` and
``delay_s = 0`` at the Icp and Kvco that the model bench printed for each ratio in runs at each corner with R3 at
20 kOhm and C3 at 48.9 fF, and have not been computed again for the present filter. The figures with the delay and the
crossovers are the CI run's.

.. list-table:: averaged loop with and without the delay term, N = 12 to 20
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - lowest phase margin with the delay, degrees (N)
     - 60.06 (18)
     - 56.04 (14)
     - 58.30 (12)
   * - the same ratio without the delay, degrees
     - 66.02
     - 63.10
     - 66.04
   * - crossover of that ratio, MHz
     - 6.81
     - 7.87
     - 9.30
   * - lowest phase margin without the delay, degrees (N)
     - 66.02 (18)
     - 63.10 (14)
     - 65.07 (18)
   * - highest bandwidth with the delay, MHz (N), and without it at the same ratio
     - 11.58 (18), 10.26
     - 14.32 (14), 12.89
     - 16.44 (12), 13.98
   * - lowest bandwidth with the delay, MHz (N), and without it at the same ratio
     - 10.91 (14), 9.72
     - 12.18 (20), 10.93
     - 10.13 (18), 9.14

.. list-table:: preset bench (``signoff sim signoff/skovel.toml preset --corner CORNER``, run by hand)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - vc against vdd/2 at the end of the preset, mV
     - 2.08
     - 0.15
     - 3.51
   * - time to settle within 1 mV, ns
     - 267
     - 371
     - 187
   * - offset at the search's first count (232 ns), mV
     - 2.1
     - 8.6
     - 0.25
   * - step on vctrl at release, mV
     - 0.002
     - 0.031
     - 0.001

Random jitter (estimate)
------------------------

Random jitter is an estimate from simulated sensitivities and device noise, made by ``model/noise.py`` inside the model
bench at N = 16 (4 GHz) on the band and pump code of the search. ngspice has no periodic noise analysis and its devices
are silent in transient, so no jitter is measured. The oscillator's impulse sensitivity comes from 21 charge kicks of
1 fC spread over one cycle in one transient, at golden-section phases, which leave no gap wider than 0.056 of a
cycle. The device noise comes from ``.noise`` at 16 bias points over the cycle,
with white noise taken through the rms of the sensitivity and flicker through its mean. The tail path (floor current,
its filter resistor, floor reference, floor mix, bias, tail mirror, V-to-I, start-up copy) is taken as the current noise into the ring supply
through the measured tail gain. The pump's noise comes from ``.noise`` of the pump cell gated by its on-time, R1 and
R3 from 4kTR through the exact filter transfers, and the dividers, detector and buffer from an estimate of kT/C at
their switching nodes. Each source is shaped by the linear loop and integrated from 10 kHz to 125 MHz. The reference
is taken as noiseless.

.. list-table:: noise budget by source, ps rms from 10 kHz to 125 MHz at 4 GHz (model bench)
   :header-rows: 1

   * - source
     - tt
     - ss
     - ff
   * - R3
     - 1.67
     - 1.86
     - 1.34
   * - R1
     - 1.54
     - 1.67
     - 1.25
   * - tail mirror
     - 1.56
     - 1.75
     - 1.30
   * - ring PMOS devices
     - 1.50
     - 1.85
     - 1.17
   * - pump
     - 1.29
     - 1.35
     - 1.06
   * - floor current's filter resistor
     - 1.03
     - 0.72
     - 1.05
   * - V-to-I
     - 0.98
     - 1.15
     - 0.77
   * - floor current device
     - 0.96
     - 1.02
     - 0.78
   * - ring NMOS devices
     - 0.75
     - 1.06
     - 0.57
   * - floor reference and floor mix
     - 0.10
     - 0.09
     - 0.10
   * - bank, bias, dividers and detector, buffer, others
     - 0.16
     - 0.23
     - 0.12
   * - total, root sum of squares
     - 3.88
     - 4.31
     - 3.19

The total meets the 5 ps row at every corner and the 4 ps stretch row at tt and ff. R3 was halved to 10 k with C3
doubled, the same pole, which took the totals down from 4.22, 4.68 and 3.45 ps (``doc/failures.rst``, random jitter at
ss, attempt 2). At ss the floor falls
when hot, so Kvco at 4 GHz rose from 4.99 to 5.65 GHz/V with the floor reference (5.50 GHz/V at the model's point),
and the filter and tail terms rose with it (4.48 ps before). The reference and the mix add under 0.1 ps, because their
noise reaches the ring only through the 40 kHz filter. The first cut's floor
filter (a 32 MHz pole) put about 17 ps of estimate into the floor path alone. The phase noise by source at tt is
plotted in ``doc/plots/phase_noise_tt.png`` (``benches/plot_noise.py`` on the spectra of the model bench's run at tt).
The time-domain cross-check with seeded noise sources was not run.

Control logic
-------------

The control logic (``rtl/``, described in ``doc/logic.rst``) runs on the reference. Its self-checking bench closes the
loop around the real-number models with the typical parameter set and runs 27 cases, among them a target beyond band
15 where calibration cannot succeed. It ends with no failure, and the Icarus reset test with no unknown output
(``signoff sim signoff/skovel.toml logic``, 162 CPU s in the CI run). Two of the 27 cases run a full step calibration of
the monitor (65,535 cycles in the maximal-length order, with the driven codes compared with the readout's own order)
and its clip, refusal and loss-of-lock exits. Every module passes Verilator's lint with every warning
on, compiles in Icarus and synthesises in Yosys (``make rtl``).

Control logic layout
--------------------

The control logic is placed and routed by the kit's stock OpenROAD flow (``flow/``, described under Layout flow in
``doc/logic.rst``), with the slow and fast libraries in one session and a 5 % derate. Its routed layout is drawn in
``doc/plots/logic_routed.png`` (``make flow-plot``).

.. list-table:: flow bench (``signoff sim signoff/skovel.toml flow``, one run on one thread)
   :header-rows: 1

   * - figure
     - value
   * - worst setup slack, slow corner, ps
     - 63.30
   * - worst hold slack, fast corner, ps
     - 23.42
   * - detailed-route and antenna violations
     - 0
   * - power at 250 MHz, fast corner, locked loop and idle monitor, µW
     - 291
   * - CPU seconds
     - 1,585

The power is taken at the fast corner, so it lies above the typical figure, and it leaves out the lock detector's
counters, which toggle in lock while the tool propagates activity only from the held inputs. The power bench adds it
to the transistor run's supply power for the power row.

Real-number models
------------------

Every analog block has a real-number model in SystemVerilog under ``model/rnm/``, run in Icarus Verilog (and, for the
monitor and the cold start, in Verilator). The models read their parameters from the file given by ``+params=FILE``,
whose names are listed in ``model/rnm/parameters.txt``, and a missing name, a garbled value or a repeated name stops
the run. The filter is solved exactly between events from the modes of its RC network, with the preset as a second
network. The oscillator interpolates its tuning table linearly in vctrl. A rail crossed, an unknown code, M outside 6
to 10 or a supply outside 0.665 to 0.735 V stops a run. vctrl outside [0.2, vdd - 0.2] V while LOCKED, or outside
the fitted table, is reported as a warning, because the band drift case must pass through it.

.. list-table:: band drift case in the model (``benches/cold_start.py --drift --corner C``), each corner's parameters shifted by that corner's fixed-band vctrl movement
   :header-rows: 1

   * - move after lock, without a new search
     - tt, vctrl at lock and at the end, V
     - ss
     - ff (N = 14 to 20)
   * - 0 °C and 0.665 V to 100 °C and 0.735 V
     - 0.333 to 0.368, 0.315 to 0.350
     - 0.298 to 0.352, 0.281 to 0.334
     - 0.373 to 0.393, 0.359 to 0.379
   * - 100 °C and 0.735 V to 0 °C and 0.665 V
     - 0.328 to 0.376, 0.346 to 0.394
     - 0.299 to 0.363, 0.317 to 0.382
     - 0.359 to 0.379, 0.373 to 0.393

vctrl stays inside [0.2, vdd - 0.2] V at every N and corner run. The shifts are the osc bench's vctrl for 4 GHz at
0 °C and 0.665 V and at 100 °C and 0.735 V, less its value at the corner's own conditions (tt +10.4 and -7.5 mV, ss
+0.5 and -17.5 mV, ff +20.7 and +7.0 mV), applied to every band. The ss and ff parameters came from model bench runs
at those corners with the band search's earlier limit of 64 ± 4, under which N = 12 at ff failed in the search, so
that ratio has no drift case. With the cell before the floor reference the same case left the window at every N in
both directions (vctrl ending at 0.134 to 0.189 V and 0.519 to 0.585 V at tt).

Jitter monitor
--------------

Each armed reference cycle the gate sets start on one rising edge of the clock under test and stop on the next, as
levels. The coarse line delays start by D(k), and the Vernier line compares the remaining interval
Δ = P + skew - D(k) in 16 cells with a step s near 3 ps. Each sample is therefore one period P of the clock under test
against the frozen delay, and the histogram of samples is the distribution of the period. The monitor reads the
peak-to-peak period jitter as 2√2 √(σ² - s²/12) from that histogram, which is exact for a sinusoidal period
modulation, and reports the span of occupied bins beside it. The state machine of ``rtl/monitor_fsm.sv`` picks the
code (``doc/logic.rst``), and software turns its registers into the reading (``readout.monitor.read_registers``, run on register values by ``python3 -m readout``, see ``doc/integration.rst``).

Gate
~~~~

The state machine keeps arm high while armed and releases clear at every falling reference edge. A synchroniser
clocked by the gated clock takes the release at a rising edge, and the synchroniser, start flop and stop flop form
one shift register, so start and stop come on the next two rising edges wherever the release falls. Arm is latched
while the clock is low, so the gated clock never starts with a runt. The gate has 114 devices.

.. list-table:: gate bench (``make gate``), 4 GHz, arm and clear with the state machine's timing from an Icarus run
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - releases over one period (ten phases and three near the deciding edge), wrong or missed samples
     - 0 of 13
     - 0 of 13
     - 0 of 13
   * - rises of arm over one period (ten phases and two near the latch's edge), wrong or missed samples
     - 0 of 12
     - 0 of 12
     - 0 of 12
   * - start and stop skew, ps
     - 0.059
     - -0.002
     - 0.100
   * - release to start, ps
     - 306 to 554
     - 329 to 575
     - 294 to 539
   * - synchroniser set-up, ps
     - 31.4
     - 45.4
     - 23.2
   * - own loop's margin from the release to the deciding edge, ps
     - +96
     - +68
     - +113
   * - largest change of an interval at half the step, ps
     - 0.002
     - 0.001
     - 0.005

A sample is wrong when it starts on an edge before the release, does not stop on the next edge, or has an interval
more than 0.2 ps from the period plus the run's skew. The gate drives the coarse line's first unit and 0.6 fF, and
the whole line added 0.14 ps to the stop delay in one tt run. The own loop's margin comes from the fb and monitor-tap
edges of the oscillator, buffer and dividers at 4 GHz and the release half a reference period after the rising
reference edge. It leaves out the logic's clock-to-output delay, the detector's offset and the reference's duty
cycle, so it is nominal. 3 and 5 GHz were run by hand with five release phases each and gave clean samples at every
corner.

Transfer
~~~~~~~~

The monitor bench measures the analog part once a corner and writes it as a transfer
(``benches/monitor_transfer.py``): the coarse line's delay at every code, the gate's skew, each Vernier cell's
threshold in Δ after a previous decision of 0 and of 1, and the stop edge's delay at each dither setting. One start
edge through the line gives every tap, and the codes around the freeze are measured directly through the selection
tree. Every run of the bench halves the step on the line, the skew and some thresholds and fails if a figure moves by
more than 0.1 ps.

.. list-table:: monitor bench transfer, hand runs of the three corners
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - coarse unit (D63 - D0)/63, ps
     - 7.911
     - 10.436
     - 6.584
   * - coarse unit between adjacent codes, lowest and highest, ps
     - 7.43, 8.49
     - 9.68, 11.12
     - 6.14, 6.95
   * - D(0), ps
     - -0.28
     - -0.26
     - -0.34
   * - gate skew, ps
     - 0.080
     - 0.024
     - 0.112
   * - threshold of cell 0, ps
     - -7.00
     - -12.87
     - -5.05
   * - Vernier step from the thresholds, ps
     - 2.773
     - 3.539
     - 2.322
   * - first cell's step, ps
     - 2.68
     - 3.55
     - 2.28
   * - threshold after a 1 less after a 0, ps
     - 0.00
     - 0.00
     - 0.00
   * - dither at setting 7, ps
     - 2.54
     - 2.96
     - 2.49
   * - CPU seconds of the bench, measurement and logic
     - 575
     - 652
     - 550

The adjacent units vary because the selection tree's delay differs from code to code by up to 0.5 ps, mostly where
the high code bits change. The first cell's step is within 4 % of the line's.

Reading under the state machine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the measured transfer, the real ``rtl/monitor_fsm.sv`` runs in Verilator (``benches/monitor_logic.py``) with the
testbench acting as software. It writes RUN with a start code of 0, writes CAL once the state is VDL, waits for
CAL_DONE and then DONE, and reads HIST0 to HIST16, CAL_CODE, CAL_UPPER and CAL_LOWER. The clock under test is a 4 GHz
clock with a 20 ps peak-to-peak sinusoidal period modulation. The gate takes its pair at the first rising edge 30 ps
after the release, 60 ps after the falling reference edge, and each sample's hits follow the transfer with each cell's
own previous decision. Nothing that produces the reading knows the modulation. The row is the worst of four rates and
eight phases of the modulation against the reference.

.. list-table:: monitor bench, reading less the modulation (worst over eight phases), ps
   :header-rows: 1

   * - modulation
     - tt
     - ss
     - ff
   * - 20 ps at 9/28 of the reference
     - -1.29
     - -0.61
     - -0.59
   * - 20 ps at 5/11
     - -1.81
     - -1.66
     - -0.92
   * - 20 ps at 4/13
     - -1.77
     - -2.41
     - -0.82
   * - 20 ps at 1/5
     - -1.68
     - -1.82
     - +1.66
   * - monitor_accuracy (worst of the above)
     - -1.81
     - -2.41
     - +1.66
   * - 12 ps at the worst rate
     - -1.11
     - +1.13
     - -0.51
   * - 24 ps at the worst rate
     - -2.65
     - -2.65
     - -1.50
   * - in-place step, lowest and highest over the 20 ps cases, ps
     - 2.590, 2.766
     - 3.284, 3.397
     - 2.216, 2.336
   * - worst in-place step against the thresholds' step, %
     - -6.6
     - -7.2
     - -4.6
   * - calibrations clipped (of 48)
     - 4, all at 24 ps
     - 0
     - 3, all at 24 ps

The logic takes about 20 CPU s a corner. The calibration needs the modulation and one coarse unit inside the window,
so a 24 ps modulation clips a few calibrations at tt and ff, where CAL_CLIP is set and software should not take the
step. 32 ps clips most of them. The histograms of the first phase of each rate at tt are drawn in
``doc/plots/monitor_histogram_tt.png`` (``make monitor-plot``, from the monitor bench's logic run at tt). A noiseless
modulation at a rate that divides the reference fills only a few bins, and a bin stops counting at 4095.

Step calibration
~~~~~~~~~~~~~~~~

The step is calibrated in place as s = T/(k r + m - 1/2), with r the rise of the mean bin from code k to code k - 1
and m the mean bin at code k. The logic takes the code of each of 65,535 calibration cycles from a 16-bit
maximal-length sequence, which no modulation rate follows, so both codes see the same periods. In each of those
cycles it also drives the dither cell from three other bits of the sequence, which delays the stop edge by up to
about one step in eight settings. Without it a modulation at a rate that divides the reference gives each code only a
few distinct periods, and the quantisation of the two mean bins moved the step by -5.9 to +6.8 % on an ideal line.
With it the same line gave -2.8 to +0.7 %. CENTRE averages 16 samples a code and stops at a mean of 5 ones, so the
pair of codes keeps a 20 ps modulation inside the window.

The formula assumes D(k) = k u with the Vernier's zero at the cell 0 threshold. The straight line through the
thresholds passes 2.5, 3.6 and 2.2 steps below zero at cell 0 at tt, ss and ff, because a sense flop still takes a start
edge that arrives a few picoseconds after its stop edge, and the local unit at the base code differs from the average
by the tree's code-to-code delay. The in-place step reads 4.6 to 7.2 % below the step from the thresholds in the worst
case. The readings stay within 2.41 ps of 20 ps because the histogram's width carries the rest.

One period gives two equations (the mean bins at codes k and k - 1) for three unknowns (the step, the unit and the
Vernier's zero), so the calibration cannot take out the offset by itself. ``make monitor-budget`` runs the state machine
again on each transfer with its thresholds moved so that their line passes through zero at cell 0. The step error then
falls to -3.1, -2.4 and -3.5 %, and the worst reading moves to -2.04, -2.88 and -1.99 ps, so a delay in the start path
that cancels the offset would not meet 3 % at tt and ff and would worsen the row at every corner. What remains is the
local unit and the quantisation of the two mean bins. This is listed in ``signoff/pending`` (monitor_step_error,
coarse_tree_dnl).

Error budget
~~~~~~~~~~~~

``make monitor-budget`` splits each corner's worst 20 ps reading into the part that quantisation and the histogram
leave at the true step and the part that the in-place step adds, and then runs the state machine again on the
transfer with each seed of the mismatch run applied: its Vernier points and coarse units less their nominal values,
scaled to the corner's step. The mismatch run's points come from the stage delays alone, so the sense flops' own
offsets are not in them (mismatch_dnl_flops), and its seeds were run at tt with the sense flop before its NOR latch,
which leaves the stage delays as they are. The table comes from the hand-run transfers above and the mismatch bench's
tt run.

.. list-table:: monitor error budget at 20 ps, worst over four rates and eight phases, ps
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - reading less 20 ps, nominal
     - -1.81
     - -2.41
     - +1.66
   * - at the true step (quantisation and histogram)
     - +1.73
     - +1.97
     - +1.66
   * - from the in-place step
     - -1.43
     - -1.54
     - -0.93
   * - worst seed of eight with mismatch
     - -5.17 (seed 108)
     - -3.97 (seed 103)
     - -3.71 (seed 103)
   * - seeds outside ±4 ps
     - 1 of 8
     - 0 of 8
     - 0 of 8
   * - Vernier zero below cell 0, steps
     - 2.54
     - 3.60
     - 2.20
   * - reading less 20 ps with that offset taken out
     - -2.04
     - -2.88
     - -1.99
   * - worst in-place step error with that offset taken out, %
     - -3.1
     - -2.4
     - -3.5

With mismatch the in-place step reads 6 to 10 % low at tt, because the seeds' coarse units move the local unit at the
base code, and seed 108 reads 14.83 ps for 20 ps. This is listed in ``signoff/pending`` (monitor_mismatch).

Direct run
~~~~~~~~~~

``make monitor-direct`` runs the whole monitor on transistors with the state machine in the loop through d_cosim and
compares every sample with the transfer's prediction, and ``make monitor-climb`` does the same from code 0 at every
corner. One run at tt, against the transfer of the monitor bench at tt and with a 20 ps modulation at 9/28 of the
reference, took 8,158 CPU s. The state machine climbed from code 30 and froze at code 33, as the transfer predicts,
and centred at code 32.

.. list-table:: direct run at tt (``make monitor-direct``)
   :header-rows: 1

   * - figure
     - value
   * - samples, of them in the centring
     - 23, 17
   * - samples that disagree outside the 0.2 ps band around a threshold
     - 2
   * - samples that disagree inside the band
     - 1
   * - interval less the transfer's, mean and worst, ps
     - -0.17, -0.83

Both disagreements outside the band are a cell that read 0 with its interval 0.39 and 0.54 ps above its threshold in
the transfer (cells 2 and 3), each in the sample after one in which every cell read 0. This fits the late decisions of
a sense flop near its threshold (sense_flop_drift), which the transfer counts at rest and the retime flop takes at
its edge. The worst interval error is at code 35, whose delay the transfer takes from its taps and not through the
tree. Neither is mended, and the run stays listed in ``signoff/pending`` (monitor_direct_run). The climb from code 0
has not been run.

Port from the 90 nm original
----------------------------

The monitor follows the design of (VDL)²: A Jitter Measurement Built-In Self-Test Circuit For Phase Locked Loops
(section 3, the DLL and the Vernier line, and section 4.1, post-processed calibration). The original has 60 Vernier
cells with a 10 ps step and captures ±150 ps, for clocks of 100 to 500 MHz. Skovel's monitor has 16 cells with a step
near 3 ps and a 48 ps window.

The step was cut because a 4 GHz fabric clock has a period of 250 ps, so jitter of a few picoseconds is what matters,
and a 7 nm inverter pair gives a 3 ps difference as easily as the 90 nm pair gave 10 ps. The window was cut from
±150 ps to 48 ps because it only has to hold the period distribution of a locked clock, and the coarse line recentres
the distribution. Sixteen cells keep the monitor near the device count that a transistor simulation can carry. The
original's divide-by-2 made its measured interval one oscillator period. Here the gate's start and stop levels on
consecutive edges do the same without the divider. The original calibrated the step from the DLL's count with a fixed
2:1 ratio of element delays, while Skovel calibrates in place from the shift of the histogram between adjacent coarse
codes, which needs no ratio that holds only at one corner. The coarse line selects taps of one line, so adjacent codes
differ by exactly one unit, where the original used a binary line.

Run time
--------

A BSIM-CMG device costs about 7 to 9 µs an iteration here. The CPU seconds below were read from the operating system
for each bench's simulations in the whole ``.ci/run`` on a clean clone, on 8 cores with the benches running side by
side, which raised the CPU time of each by 30 to 60 % against hand runs of the same benches with fewer runs beside
them (loop at ss 977 against 672, osc at tt 197 against 122).

A clean-clone run with the flow bench and the fourth fault took 203.4 CPU minutes and 54 minutes of wall time on 8
cores and ended in SIGNOFF PASS, and a second one of the same benches, after changes to documents only, took 229.2 CPU
minutes and 60 minutes, again with SIGNOFF PASS. The table is from the first of them. The run before the flow took
191.2 CPU minutes.

.. list-table:: CPU seconds of each bench in a clean-clone CI run (203.4 CPU minutes in all)
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - osc, and again at wire = 2
     - 151, 174
     - 143, 175
     - 150, 168
   * - supply
     - 86
     - 79
     - 95
   * - spur
     - 155
     - 151
     - 171
   * - model
     - 251
     - 241
     - 256
   * - loop (tt one run; ss and ff two-run form)
     - 1,304
     - 853
     - 883
   * - monitor
     - 570
     - 652
     - 545
   * - gate (in ``make check``)
     - 87
     - 90
     - 87
   * - power
     - 729
     -
     -
   * - mismatch
     - 617
     -
     -
   * - logic
     - 162
     -
     -
   * - flow
     - 1,585
     -
     -

The four faults took 503 s of wall time side by side. The loop, the flow and the monitor take over half of the run. Runs
before these are kept below for comparison.

With the earlier monitor bench, a run with the ramp bench, the logic's settle output, the search cancel and the
sampled loop model (before ``make check`` ran the ramp bench) took 210.6 CPU minutes and 40 minutes of wall time on 8 cores, with the faults,
the unit tests and the logic build. A second clean-clone run, with the ramp bench in ``make check`` (about 1.6 CPU
minutes) and every figure the same, took 244.9 CPU minutes and 46 minutes: its monitor took 1,564, 1,812 and 1,569 CPU
s, its loop 1,492, 1,118 and 1,207 and its power bench 824, 20 to 40 % more than in the first run, so the spread
between runs of the same benches is larger than any cut made here. A third run, after a change that only moved the
benches' deck runner into one function, took 258.5 CPU minutes and 51 minutes, again with every figure the same. The two runs before it took 243.4 and 214.4 CPU minutes, and two earlier runs,
before the mismatch bench, the fixed-band oscillator runs, the oscillator at ``wire = 2`` and the third fault were
added, took 196.2 and 226.1. The whole run is at or above the 200 CPU minutes that a 2-core machine allows in CI's
120 minutes, and this is listed in ``signoff/pending`` (ci_run_time).

Earlier cuts left the figures as they were. The loop's warm-up takes its trim from the restart's fb rate with one open-loop check, the power
run starts from a power-up with the ring held still and a shorter restart, the model bench's oscillator table runs at
2.5 ps with 21 kicks and source stepping in its noise decks, the spur search takes its first step from the measured up
current, and the fixed-band oscillator runs aim their second step with Kvco. Against the first cut (434 CPU minutes)
the earlier cut came from the oscillator runs at a 2 ps step with source stepping and a band search by bisection,
three points a band in the osc bench, the monitor's samples run one at a time from a ready state of their code pair,
the settling run at a 10 ps maximum step with a tight truncation tolerance, the power run stopped after its two
measured cycles, and tighter tolerances in the model bench's Vernier run.

Power
-----

.. list-table:: power bench, whole IP in lock at 4 GHz with the monitor idle, tt
   :header-rows: 1

   * - figure
     - tt
   * - supply power of the IP (transistors), mW
     - 0.626
   * - the logic's power from the flow, fast corner, mW
     - 0.291
   * - total, mW
     - 0.917
   * - largest phase error over the measured cycles, ps
     - 0.580
   * - band, pump code, vctrl
     - 8, 6, 0.360 V
   * - transistors, CPU seconds of the power run and of the whole bench (CI run)
     - 2,020, 564, 729

The run starts from a 2 ns power-up at a 10 ps step (20 ps stalled once the oscillator took its settle input) with
p1 held at 0 V and a 12 ns restart of the loop, and vctrl is
trimmed on the restart's fb rate. The ref buffer's delay is read behind fb in the restart. The loop then runs on to
1 ns ahead of its next fb edge, and from there the whole IP is simulated, with the reference placed on the fb edges, to
250 ps past the third reference edge. The power is averaged over the two cycles between the first and third edge.
Against the loop bench's open-loop trim, this start moved the figure by 0.004 % (0.55754 to 0.55752 mW with the cell
before the floor reference and pump code 4). The first cycle draws 0.28 % more than the second, so the window was not
cut to one cycle. The total, the IP's supply power plus the logic's power from the flow bench (see Control logic
layout), is the figure that the power row judges. The ring and
buffer alone draw 0.57 mW at 4 GHz in the tuning runs, of which the floor reference adds 66 µW.

Doubled wire loads
------------------

The wire loads of the ring nodes and of the Vernier line (its cells' start, stop and middle nets and its two inputs)
are 0.15 fF·cap_scale times the configuration variable ``wire``, and every bench that holds those nets takes it
(``--wire $wire``). CI runs the oscillator bench at ``wire = 2`` at every corner (``make osc-wire2``). ``make wire2``
runs the whole configuration's rows at ``wire = 2``. In that run the mismatch bench still refused ``wire = 2``; it now
scales its Vernier copies and their inputs, and its row at ``wire = 2`` comes from a run of its own
(``signoff sim signoff/skovel.toml mismatch -D wire=2 --corner tt``).

.. list-table:: how the rows move at wire = 2 (wire = 1 to wire = 2): wire = 1 from the CI run's sign-off, wire = 2 from make wire2 (rows only), the mismatch bench at wire = 2 from a run of its own
   :header-rows: 1

   * - row (bench)
     - tt
     - ss
     - ff
   * - range_low, GHz (osc)
     - 1.910 to 1.908
     - 1.420 to 1.418
     - 2.649 to 2.647
   * - range_high, GHz (osc)
     - 8.756 to 8.735
     - 6.356 to 6.339
     - 11.821 to 11.795
   * - band_overlap, % (osc)
     - 74.1 to 74.1
     - 70.3 to 70.3
     - 77.9 to 77.9
   * - supply_jitter, ps (supply)
     - 4.73 to 4.75
     - 5.09 to 4.43
     - 5.39 to 5.40
   * - reference_spur, dBc (spur)
     - -100.17 to -100.11
     - -80.16 to -79.52
     - -97.42 to -97.37
   * - lock, phase error, ps (loop)
     - 2.562 to 2.466
     - 4.958 to 4.730
     - 1.751 to 1.751
   * - lock drift, ps (loop)
     - 0.452 to 0.441
     - 0.261 to 0.217
     - 0.224 to 0.225
   * - model_agreement, % (loop)
     - 4.22 to 3.94
     - 8.08 to 9.06
     - 8.12 to 8.05
   * - lock_time, worst N, µs (model)
     - 2.08 to 2.21
     - 2.21 to 2.21
     - 2.08 to 2.21
   * - bandwidth, MHz (model)
     - 10.91-11.58 to 10.89-11.57
     - 12.18-14.32 to 12.16-14.30
     - 10.13-16.44 to 10.11-16.43
   * - phase_margin, lowest N, degrees (model)
     - 60.1 to 60.1
     - 56.0 to 56.1
     - 58.3 to 58.3
   * - random_jitter, ps, estimate (model)
     - 3.88 to 3.88
     - 4.31 to 4.41
     - 3.19 to 3.19
   * - monitor_accuracy, ps (monitor)
     - -1.81 to -2.65
     - -2.41 to -2.56
     - +1.66 to -1.75
   * - power of the transistor IP alone, mW (power)
     - 0.626 to 0.627
     -
     -
   * - reference_spur_mismatch, dBc, and Vernier DNL, step (mismatch)
     - -97.62 and 0.424 to -97.57 and 0.474
     -
     -

Every row holds at ``wire = 2``, and the random-jitter stretch row still misses at ss (4.41 ps). Doubling the loads
slows band 15 by about a quarter of a percent and band 0 by less than a tenth, because a further 0.15 fF is small
against ring nodes of about 100 fF. The monitor reads up to 0.84 ps further from 20 ps (-2.65 ps at tt). The lock time
at the worst N moves by one 128 ns search window at tt and ff.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench with its own configuration (``benches/crossings.toml``), kept out
of ``signoff/`` because CI runs every configuration there. Its rows repeat the specification's limits for range,
overlap, supply jitter, spur and monitor, and add the divider's and pump's block budgets. The ring is slowest at ss and
cold, and band 0 is fastest at ff and hot. Band 15 with vctrl at the supply is fastest at ff, 0.735 V and 100 °C with
fast passives, where the divider runs on the ring's own clock. The table comes from one run of ``make crossings`` with
the present cells. At the three hot crossings the monitor bench could not measure in that run, because leaking sense
flops never came to rest within its 0.3 mV test, and it was run again on its own at those crossings once the
measurement took a flop with every node near a rail as decided.

.. list-table:: crossings (``make crossings``; monitor at the hot crossings from ``signoff sim benches/crossings.toml monitor``)
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ss_cold_fast_rc
     - ff_hot_slow_rc
     - ff_hot
   * - process, vdd V, °C, res/cap scale
     - ss, 0.665, 0, 1.2/1.1
     - ff, 0.665, 100, 0.8/0.9
     - ss, 0.665, 0, 0.8/0.9
     - ff, 0.735, 100, 1.2/1.1
     - ff, 0.735, 100, 0.8/0.9
   * - lowest and highest frequency, GHz
     - 1.422, 6.689
     - 2.540, 10.185
     - 2.301, 9.337
     - not measured, the ring stops at vctrl = 0.2 V
     - 2.620, 11.084
   * - overlap, %, and bank ratio f15/f0
     - 69.2, 3.36
     - 73.7, 2.88
     - 70.4, 3.06
     - not measured
     - 78.4, 2.85
   * - band and vctrl for 4 GHz
     - 12, 0.299 V
     - 5, 0.314 V
     - 6, 0.346 V
     - not measured
     - 3, 0.379 V
   * - supply TIE peak-to-peak, ps
     - 5.15
     - 5.31
     - 11.30
     - not measured
     - 5.14
   * - reference spur, dBc
     - -101.95
     - -75.27
     - -94.66
     - not measured
     - -78.78
   * - monitor reading less 20 ps, worst of 4 rates and 8 phases, ps
     - -3.10
     - -4.17
     - -2.88
     - -2.35
     - -3.61
   * - pump up/down mismatch, %
     - 0.38
     - 0.58
     - 0.49
     - 0.61
     - 0.82
   * - preset settling, ns, offset at the first count, mV
     - 368, 8.20
     - 199, 0.39
     - 238, 1.15
     - 317, 4.79
     - 193, 0.31
   * - divider: ring frequency, GHz, ratio errors on the ring and at 6 GHz
     - 7.192, 0 and 0
     - 10.817, 0 and 0
     - 9.793, 0 and 0
     - 8.669, 0 and 0
     - 11.664, 0 and 0

Two cases miss. At ff, 0.735 V and 100 °C with slow passives the ring does not start at vctrl = 0.2 V in any band, so
the oscillator, supply and spur benches there measure nothing. A run of band 0 at that crossing started at 0.25 V
(1.83 GHz) and not at 0.22 V. The floor current, set by a VGS/R reference, falls with the slow resistors, and the
ring's leakage is highest there. The loop itself recovers from a stopped ring, because the detector then pumps up, but
the bottom of the pump's window is not an oscillating point at that crossing. At ff, 0.665 V and 100 °C the monitor
reads -4.17 ps for 20 ps, because the Vernier's zero lies 5.9 steps below cell 0 when hot and the in-place step reads
15 % low (Step calibration above). Both are listed in ``signoff/pending`` (crossing_ring_start, crossing_monitor).

Mismatch
--------

The mismatch bench runs at tt with the fixed seeds 101 to 108. Every transistor in the bias, detector, pump, filter,
Vernier line and coarse line gets its own threshold offset through the BSIM-CMG instance parameter ``delvtrand``, drawn
from a normal distribution with a sigma of 15 mV for one fin divided by the square root of nfin and keyed on the seed
and the instance path. A positive ``delvtrand`` raises the current of both NMOS and PMOS devices. Each instance of a
subcircuit is written out as its own copy. The kit buffers that drive the benches, the oscillator and the benches' own
load devices carry no offset.

Each seed restarts from the nominal power-up with the pump's and bias's nodes solved afresh, so the replica amplifier
starts at the seed's own offset. A probe run of three edge pairs 1 ns apart finds the static phase offset that zeroes
the pump's net charge: its first pulse brings the pump out of its idle state and is not used, and the charge left on
the filter by the other two, 3 ps either side of the probe's centre, gives the zero by interpolation. One lock run at
that offset then runs one settling cycle and two measured cycles at a 1 ps step, and the spur is taken from its vctrl
ripple with the oscillator's gain as in the spur bench. A second lock run follows only if the series node drifts by
more than 0.1 µV a cycle, a fifth of the spur bench's tolerance. At the offsets found, eight-cycle runs read within
0.44 dB of the two measured cycles. The pump mismatch is (up - down)/mean at the lock point. The DNL is formed from the
Vernier stage delays of one launch with start 50 ps ahead of stop, each bit taken to turn at the launch interval less
the gap at its cell, with the end-point step, so the sense flops' own offsets are not in it. The coarse unit spread is
each of the 64 units' deviation from its own nominal delay along the start path.

.. list-table:: mismatch bench at tt, seeds 101 to 108 (``signoff sim signoff/skovel.toml mismatch --corner tt``)
   :header-rows: 1

   * - seed
     - spur, dBc
     - ripple, µV
     - drift left, µV a cycle
     - static offset, ps
     - pump up/down mismatch, %
     - DNL from stage delays, step
     - Vernier step, ps
     - coarse unit mean, ps
   * - 101
     - -100.99
     - 0.75
     - 0.030
     - -7.50
     - 1.632
     - 0.204
     - 2.844
     - 8.031
   * - 102
     - -106.26
     - 0.41
     - 0.012
     - 0.38
     - -0.571
     - 0.424
     - 2.461
     - 8.032
   * - 103
     - -106.32
     - 0.40
     - -0.003
     - -2.61
     - 0.441
     - 0.397
     - 2.876
     - 8.037
   * - 104
     - -99.29
     - 0.91
     - -0.027
     - -4.85
     - 0.267
     - 0.384
     - 2.554
     - 8.055
   * - 105
     - -105.90
     - 0.42
     - 0.012
     - -5.90
     - 0.878
     - 0.366
     - 2.586
     - 8.054
   * - 106
     - -97.62
     - 1.10
     - -0.032
     - -6.28
     - 0.410
     - 0.319
     - 2.698
     - 8.062
   * - 107
     - -98.93
     - 0.95
     - 0.020
     - -2.74
     - 0.095
     - 0.315
     - 2.620
     - 8.021
   * - 108
     - -103.21
     - 0.58
     - -0.036
     - -6.97
     - 1.515
     - 0.370
     - 2.939
     - 8.037

The worst spur is -97.62 dBc (seed 106) against the -32 dBc row, and the worst DNL 0.424 step (seed 102) against the
0.5 step stretch row. Without mismatch the DNL reads 0.333 step, all from the short first cell (vernier_first_step).
Over the seeds the pump's up/down mismatch is 0.90 % rms and 1.63 % at worst, and the coarse unit (8.03 ps nominal)
spreads by 0.137 ps (1.7 %) rms and 0.447 ps (5.8 %) at worst. The bench took 617 CPU seconds in the CI run.

Not measured yet
----------------

The transistor climb of the monitor from code 0 (``make monitor-climb``), the Vernier transfer sweep
(``benches/vernier.py``) and LVS of the routed logic, which the flow's ``make lvs`` cannot run as installed, have not
been run. These and the design items still open are listed in ``signoff/pending``.
