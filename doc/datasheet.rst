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
V-to-I with a 2.5 kOhm source resistor sets the tuning part of the tail current through a 1:4 mirror. A floor current of
190 bias units from ``pbias`` carries most of the ring current, so the ring always starts and its range does not rest on
the resistor. Each ring node carries a binary bank of 9.6, 19.2, 38.4 and 76.8 fF switched by bottom-plate NMOS
devices, and band 15 (every capacitor off) is fastest. The buffer puts one equal inverter on each ring node, drives the
20 fF output from the first and takes the divider and monitor taps from the other two.

.. list-table:: osc bench, 16 bands by 7 points of vctrl over [0.2, vdd - 0.2] V
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - lowest frequency (band 0), GHz
     - 1.884
     - 1.709
     - 2.431
   * - highest frequency (band 15), GHz
     - 8.686
     - 6.910
     - 11.394
   * - smallest overlap of adjacent bands, % of the lower band's span
     - 74.3
     - 65.6
     - 79.3
   * - bank ratio f15/f0 at mid-window
     - 3.16
     - 3.15
     - 2.99
   * - narrowest band span, % of its centre
     - ±17.1
     - ±10.9
     - ±20.2
   * - band and vctrl for 4 GHz
     - 8, 0.367 V
     - 10, 0.322 V
     - 4, 0.375 V
   * - Kvco at 4 GHz, GHz/V
     - 5.96
     - 4.96
     - 6.20
   * - oscillator and buffer power at 4 GHz, mW
     - 0.51
     - 0.42
     - 0.65

Kvco is about twice the 3 GHz/V of the plan's design point, because each band must span at least 10 % at ss. The loop
keeps the planned Icp·Kvco by taking pump code round(9 × 3 / Kvco), which is 5 at tt.

With the wire loads doubled (``wire=2``) the range edges barely move (2.429 GHz lowest at ff, 6.892 GHz highest at ss,
from the osc bench's ``--wire`` option in a scratch run), because 0.15 fF is small against ring nodes of about 100 fF.
The full doubled-wire table of every row is not made yet.

.. list-table:: vctrl movement after lock at tt, band 8, locked at 0.367 V and 25 °C (scratch runs of the oscillator)
   :header-rows: 1

   * - change after lock
     - vctrl moves
   * - vdd -5 %
     - +8 mV
   * - vdd +5 %
     - -7 mV
   * - 100 °C
     - -135 mV
   * - 0 °C
     - +40 mV

A lock at 25 °C therefore holds over the whole supply and temperature range, with vctrl between 0.222 and 0.414 V. A
swing from 0 to 100 °C needs about 175 mV, so a lock near mid-window at one temperature extreme can leave the window.
About three quarters of the frequency's temperature coefficient comes from the bias current.

Supply sensitivity
------------------

.. list-table:: supply bench, 4 GHz, vctrl held through R3 and C3, 10 mV 100 MHz sinusoid on vdd
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - TIE peak-to-peak, ps
     - 8.13
     - 8.41
     - 8.83
   * - Kvdd at 100 MHz, GHz/V
     - 0.92
     - 0.87
     - 1.08
   * - static Kvdd, GHz/V
     - 1.33
     - 1.76
     - 1.24

The static Kvdd at ss is above the plan's 1.5 GHz/V and comes mostly from the bias cell. The bias filter on the floor
current keeps the sensitivity at 100 MHz lower.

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
holds R1 10 kOhm, C1 12 pF, C2 0.4 pF, R3 20 kOhm and C3 48.9 fF (50 fF less the VCO's input), with a preset that
switches a two-resistor vdd/2 divider onto vc and C1.

.. list-table:: spur bench: detector, pump and filter in steady lock with equal inputs, oscillator gain measured first
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - reference spur, dBc
     - -95.15
     - -80.38
     - -103.5
   * - vctrl ripple at 250 MHz, µV
     - 1.47
     - 9.66
     - 0.54
   * - static phase offset that zeroes the net charge, ps
     - -2.14
     - -3.53
     - -1.51
   * - shortest up or down pulse, ps
     - 43.1
     - 60.0
     - 33.4
   * - detector power, µW
     - 1.06
     - 0.99
     - 1.24

The lock runs start every node but the three filter nodes from the end of a 300 ns power-up with vc held at vctrl.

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

The closed loop is shown in the specification's two-run form, because every block on transistors from a 50 ps error
takes 27 to 34 minutes of CPU at tt and did not finish within 100 minutes at ss and ff. Both runs start from the band
and vctrl that the bench's own oscillator runs find for 4 GHz at the running corner, with vctrl trimmed on the
open-loop feedback rate. The phase error is taken at the detector's inputs for each reference cycle, as fb less ref.

- The settling run keeps the detector, pump, filter and bias as transistors. The oscillator, buffer and both dividers
  are one phase-domain stand-in (``model/spice/osc_div_model.sp``) whose tuning line is fitted at the lock point by
  the same oscillator runs, and whose fb reaches the detector through a kit buffer in place of the counter's retiming
  flop. It starts 50 ps off and runs 75 reference cycles. The rows lock and lock_drift take its
  last ten cycles.
- The transistor run has every block as transistors. It warms up for 120 ns, starts in lock with fb 20 ps late and
  runs ten cycles. Each fb period must hold 2M = 16 output edges, and in every cycle with an error of 10 ps or more the
  filter's charge must move in the sense that corrects it (up for a late fb). The charge is read from the filter's
  node voltages a quarter period before each reference edge, with the capacitors taken from the netlist.

.. list-table:: loop bench, N = 16 (``signoff sim signoff/skovel.toml loop --corner CORNER``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band, pump code, Kvco GHz/V
     - 8, 5, 5.96
     - 10, 5, 4.96
     - 4, 4, 6.20
   * - settling run, largest phase error over the last ten cycles, ps
     - 2.42
     - 5.59
     - 0.90
   * - settling run, change across the last ten cycles, ps
     - 0.39
     - 0.39
     - 0.59
   * - settling run, time to stay within 10 ps, ns
     - 92
     - 104
     - 116
   * - settling run, output frequency, GHz (2M times the fb rate)
     - 4.0000
     - 4.0000
     - 3.9999
   * - transistor run, error at the start and after ten cycles, ps
     - 20.1, 1.7
     - 20.0, -0.6
     - 20.0, 5.0
   * - transistor run, output edges a fb period
     - 16
     - 16
     - 16
   * - transistor run, cycles judged, corrected in the wrong sense
     - 5, 0
     - 5, 0
     - 6, 0
   * - transistor run, net pump charge in the first cycle, fC
     - 0.224
     - 0.241
     - 0.211
   * - CPU seconds of the closed runs (settling 124 devices, transistor 289)
     - 462, 215
     - 470, 209
     - 461, 204

Both runs at tt are plotted in ``doc/plots/lock_settle_tt.png`` and ``doc/plots/lock_transistor_tt.png``. The first
cycle's charge agrees with Icp times the error (code 5 is about 10 µA, times 20 ps, is 0.2 fC). The
transistor run's error falls smoothly from 20 ps without overshoot, and the settling run's residual error decays along
the R1 C1 tail. The two runs go side by side, so the bench takes about 20 minutes of wall time a corner, of which 2.5
minutes are the oscillator runs. This is a noiseless transient, so its residual error is no measure of random jitter.

An earlier one-run form, every block on transistors for 75 cycles from 50 ps, met both rows at tt (3.26 ps, drift
0.80 ps, 1,606 CPU seconds for the closed run). Its transient is in ``doc/plots/lock_tt.png`` and is kept as
``python3 benches/loop.py --form one`` under ``signoff sim``'s environment. It warms up for 60 ns only, so the ring
was still speeding up, and the error undershot to -28 ps near 50 ns.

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

Jitter monitor
--------------

Each reference cycle the gate sets start on one edge of the clock under test and stop on the next, as levels. The
coarse line delays start by D = k u, and the Vernier line compares the remaining interval Δ = P - D in 16 steps of
s = τslow - τfast. Each sample is therefore one period P of the clock under test against the frozen delay, and the
histogram of samples is the distribution of the period. The monitor reads the peak-to-peak period jitter as
2√2 √(σ² - s²/12) from that histogram, which is exact for a sinusoidal period modulation, and reports the span of
occupied bins beside it.

.. list-table:: coarse line and Vernier, scratch runs
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - coarse unit u = (D63 - D0)/63, ps
     - 7.95
     - 10.46
     - 6.64
   * - coarse code 0 offset, ps
     - -0.53
     - -0.46
     - -0.63
   * - start/stop skew of the gate at 4 GHz, ps
     - -0.10
     - -0.26
     - -0.03
   * - gate idle power, µW
     - 3.3
     - 3.0
     - 3.9
   * - Vernier step s, ps
     - 2.80
     - 3.56
     - 2.35
   * - sense flop offset, ps
     - -5.6
     - -8.4
     - not run

.. list-table:: monitor bench, 4 GHz clock with 20 ps peak-to-peak sinusoidal period modulation at 9/28 of the reference
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - reading less 20 ps, ps
     - -2.59
     - -3.04
     - -0.80
   * - reading, ps
     - 17.41
     - 16.96
     - 19.20
   * - step from the in-place calibration, ps
     - 2.587
     - 3.133
     - 2.310
   * - step measured directly, ps
     - 2.902
     - 3.523
     - 2.384
   * - freeze code (predicted)
     - 31 (31)
     - 24 (24)
     - 36 (36)
   * - coarse unit, average and near the freeze code, ps
     - 8.17, 8.57
     - 10.63, 11.26
     - 6.92, 7.01
   * - span of occupied bins
     - 7
     - 6
     - 8
   * - transistors, CPU seconds of the whole bench
     - 1,696, 2,824
     - 1,696, 3,878
     - 1,696, 3,978

The two codes alternate every reference cycle, so each sees 14 evenly spaced phases of the modulation and the other
code's phases fall halfway between them. The step is calibrated in place as s = T/(k r + m - 1/2), with r the
least-squares slope of the mean bin against the code and m the mean bin at code k. The first attempt, with 10 samples
at each code in two blocks and no half-bin term, read -4.79 ps at tt. The remaining -2.6 ps comes from a local unit
5 % above the line's average, the first Vernier cell switching 6.5 ps early and uneven Vernier cells, which no
in-place calibration from one known period can see. The margin is thinnest at ss (-3.0 ps against -4 ps).

The long run is split into two halves simulated at once, because the cycles are independent after each clear. It uses a
2.5 ps maximum step, since 1.25 ps would not fit the bench's time limit.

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

A BSIM-CMG device costs about 7 to 9 µs an iteration here. A whole ``.ci/run`` on a clean clone with every bench at
every corner took 44 minutes of wall time on 8 cores, of which the sign-off's bench runs took 2,610 s. The monitor
halves set that time.

.. list-table:: CPU time of the longest runs at tt, read from ngspice's logs
   :header-rows: 1

   * - run
     - transistors
     - CPU s
   * - loop, one-run form, closed run of 300 ns
     - 289
     - 1,606
   * - loop, settling run, closed run of 300 ns
     - 124
     - 462
   * - loop, transistor run, closed run of 42 ns
     - 289
     - 215
   * - monitor, whole bench (long run in two halves), first run and in the whole CI run
     - 1,696
     - 2,824 and 4,004
   * - osc, whole bench
     - 53
     - 317
   * - spur, one lock run
     - 124
     - 60

Power
-----

.. list-table:: power bench, whole IP near lock at 4 GHz with the monitor idle, tt
   :header-rows: 1

   * - figure
     - tt
   * - total supply power, mW
     - 0.554
   * - phase error over the three measured cycles, ps
     - +0.46, -2.64, -9.85
   * - transistors, CPU seconds of the power run
     - 1,885, 755

The loop is near lock but not settled in this run (fb moves earlier by a few picoseconds a cycle), which changes the
average supply current by far less than the margin to the 14 mW limit. The ring and buffer alone draw 0.49 mW near
3.9 GHz in the tuning runs. The bench took 24 minutes of wall time.

Not measured yet
----------------

Lock time, bandwidth, phase margin and random jitter wait for the model and the noise budget. The mismatch run, the
doubled wire loads and the corner crossings are listed in ``signoff/pending``.
