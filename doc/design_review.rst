Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below is a failing case
worked through the plan, with its severity, the fix taken into the plan, the test or run that covers it and the state
of that test in this tree. Findings R1 to R9 come from the first review. C1 to C6 come from a second reading of the plan
and the specification, in which nothing was simulated.

A state of *open* means the covering test is not built yet. Every open finding also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - R1
     - At ss with N = 20, binary band search keeps band 14 (count 59) and drops band 15 (count 64), so it ends below
       the target and either fails or pushes vctrl past vdd - 0.2 V.
     - blocks lock_time
     - The last step counts bands b and b + 1 and keeps the one nearer 64. The search fails if that count is off by
       more than 4.
     - Logic bench with the target at 10, 50 and 90 % of the top step, below band 0 and beyond band 15. Model cold
       start at ss with N = 20 and at ff with N = 12. Open (logic and model not built).
   * - R2
     - A loop 0.5 % low counts 31, 32, 32, 32 and is declared locked while it slips. At 1.5 % low the sequencer waits
       forever.
     - blocks logic_bench
     - Lock after three windows of exactly 32, loss after two bad windows in a row, and a 2 us time-out with one more
       search before FAIL. C3 below tightens the loss rule.
     - Logic bench with the oscillator clamped 0.5 % and 1.5 % low and a drift after lock. Open (logic not built).
   * - R3
     - In lock the fb and ref edges coincide, so a synchroniser on the ref edge reads window boundaries at random and
       drops lock about every 0.5 us.
     - latent loss of lock
     - The Gray counter on fb is sampled on the falling ref edge, 2 ns from the aligned edges, and timed as a
       half-cycle path.
     - Logic bench with a random synchroniser model near its edge. Open (logic not built).
   * - R4
     - The first filter values gave 51.3 degrees with the detector delay at tt and under 50 degrees at ss.
     - blocks phase_margin
     - R1 10 k, C1 12 p, C2 0.4 p, R3 20 k, C3 50 f, Icp 18 uA at Kvco 3 GHz/V. Icp per corner comes from the pump
       bench.
     - Known-answer test of the linear loop model and the model's margin and bandwidth rows. Open (model not built).
       The filter values are in ``cells/lpf.sp``.
   * - R5
     - A bank ratio of 2.35 against a ring spread of 1.83 leaves band 0 at ff above 3.0 GHz.
     - blocks range_low or range_high
     - Bank ratio at least 2.8, each band at least +-10 % of its centre in the window, a V-to-I that does not rest on
       one resistor, and the bank sized only after runs of bands 0 and 15 at ss and ff.
     - osc bench at every corner: range and overlap met at tt, ss and ff. The runs of bands 0 and 15 are in
       ``doc/failures.rst``. The doubled wire load variant is open.
   * - R6
     - With start as a 125 ps pulse, hit[0] = 0 at code 0, the DLL freezes at k = 0 and the step divides by zero.
     - blocks monitor_accuracy
     - Start and stop are levels set by edges n and n + 1 and cleared after the retime. Freeze only on a 1 to 0 change
       of hit[0]. The monitor stays idle until lock.
     - monitor bench prints the freeze code and checks that the frozen period lies between the measured D(k - 1) and
       D(k), with (k - 1) u and k u printed beside it. Run at tt (freeze at 31 as predicted). Logic cases open.
   * - R7
     - The start path carried six multiplexer delays at code 0 and the stop path none, which skews calibration by at
       least 7.8 %.
     - blocks monitor_accuracy
     - The stop path runs through the same selection path, always bypassed.
     - monitor bench prints its calibration error. At tt it was -18 % in the first attempt and is -10.9 % now, with
       -11.1 % at ss and -3.1 % at ff in the last whole CI run (``doc/failures.rst``, monitor accuracy).
   * - R8
     - A span reading is quantised by a whole step and T/k is biased low, together -4.4 ps at ss.
     - blocks monitor_accuracy
     - In-place calibration s = T/(k r + m) and the reading 2 sqrt(2) sqrt(sigma^2 - s^2/12), span reported beside it.
       The built calibration takes the bin centre, s = T/(k r + m - 1/2).
     - ``tests/test_monitor_readout.py`` on synthetic thermometer codes passes. The monitor bench meets the row after
       the second attempt, -2.59, -3.04 and -0.80 ps at tt, ss and ff in the last whole CI run.
   * - R9
     - About 1,000 devices for 240 to 320 ns is 40 to 70 minutes a corner, so the row fails by time-out.
     - monitor row fails by time-out
     - The bench predicts the freeze code, climbs from 4 codes below it and samples a short sequence. Every bench sets
       its minutes.
     - CPU time and device count of the first monitor and loop runs are in the datasheet. The whole settling on
       transistors took 27 to 34 minutes of CPU at tt and timed out at ss and ff, so the loop bench now uses the
       two-run form: a settling run with the phase-domain oscillator and dividers (124 devices, about 460 CPU s) and
       ten cycles on transistors started in lock (289 devices, about 210 CPU s), side by side, about 20 minutes a
       corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - C1
     - Locked at 0.735 V in a band 7.6 % slow, vctrl sits near 0.47 V. The supply then falls to 0.665 V and the ring
       slows by about 105 MHz, so vctrl must rise past the pump's window without a new search.
     - latent loss of lock
     - Size each band's span for the search residual plus the full supply and temperature drift, and add a model case
       that locks at one extreme and moves to the other.
     - Open (model not built).
   * - C2
     - At a major carry of a binary coarse line, codes 32 and 31 use different buffers, so mismatch moves the
       calibration ratio r by about 11 % at one sigma.
     - blocks monitor_accuracy
     - Select coarse units so adjacent codes differ by one unit, and put the coarse line in the mismatch run.
     - Fixed in the circuit: the coarse line is a 64-unit tapped line with a matched selection tree, so adjacent codes
       differ by exactly one unit. A 40-sample threshold-mismatch estimate gave 1.6 % a unit. The mismatch run is
       open.
   * - C3
     - A loop 1.2 % slow loses one fb edge in about 83 cycles, so a 32-cycle window of 31 is always followed by one of
       32 and loss of lock is never reported.
     - latent wrong lock
     - Keep a signed running total of fb edges less reference cycles from the declaration of lock and report loss when
       it moves by two.
     - Logic bench with a 0.5 % error. Open (logic not built).
   * - C4
     - A write of M from 8 to 9 at tt moves vctrl above the window in the old band, without a cycle slip, so LOCKED
       stays set with the old band and pump code.
     - latent wrong lock
     - Every write of M clears LOCKED and restarts the band search.
     - Logic bench with single-step changes of M in both directions. Open (logic not built).
   * - C5
     - With modulation at exactly fref/8, eight samples a code repeat the same four phases, so r reads 2.5 instead of
       2.69 and the reading is 4.1 ps off before any mismatch.
     - blocks monitor_accuracy
     - Modulation phases that do not repeat, and a sample count set by a numerical sweep of phase and offset.
     - Partly fixed: the bench alternates two codes every cycle, 14 samples each, with modulation at 9/28 of the
       reference, so phases do not repeat, and the review's case is a test. A sweep of phase and offset gives a worst
       quantisation error of 2.9 ps against the 2 ps budget, which stands as a listed miss in
       ``tests/test_monitor_readout.py``.
   * - C6
     - 12-bit histogram bins fill in 16 us on a quiet clock, after which saturation or wrapping corrupts the reading.
     - wrong reading
     - Stop every bin together when one reaches 4,095, set a done flag and hold until cleared.
     - Logic bench. Open (logic not built).
