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
     - Logic bench: the targets at 10, 50 and 90 % of the top step lock on bands 14, 14 and 15, 1 % and 4 % below
       band 0 lock on band 0, and 1 % beyond band 15 ends in FAIL. The model bench's cold start at every N and
       corner (lock_time). Closed.
   * - R2
     - A loop 0.5 % low counts 31, 32, 32, 32 and is declared locked while it slips. At 1.5 % low the sequencer waits
       forever.
     - blocks logic_bench
     - Lock after three windows of exactly 32, loss after two bad windows in a row, and a 2 us time-out with one more
       search before FAIL. C3 below tightens the loss rule.
     - Logic bench: clamped 0.5 % low, LOCKED never holds for 500 cycles and the second loss ends in FAIL; 1.5 % low
       never locks; a drift after lock is flagged. Closed.
   * - R3
     - In lock the fb and ref edges coincide, so a synchroniser on the ref edge reads window boundaries at random and
       drops lock about every 0.5 us.
     - latent loss of lock
     - The Gray counter on fb is sampled on the falling ref edge, 2 ns from the aligned edges, and timed as a
       half-cycle path.
     - Logic bench: no loss of lock over 10,000 cycles with fb at ref +-3 ps and a synchroniser that returns old or
       new at random within 15 ps of its edge, and two missing edges flagged after 7 cycles. Closed.
   * - R4
     - The first filter values gave 51.3 degrees with the detector delay at tt and under 50 degrees at ss.
     - blocks phase_margin
     - R1 10 k, C1 12 p, C2 0.4 p, R3 20 k, C3 50 f, Icp 18 uA at Kvco 3 GHz/V. Icp per corner comes from the pump
       bench. R3 was later halved to 10 k with C3 doubled, the same pole, to cut its noise.
     - ``tests/test_model_loop.py`` reproduces the plan's 62.0 degrees, 5.28 MHz crossover and 8.34 MHz bandwidth,
       and 55.8 degrees and 5.05 MHz for the first filter without the delay (the review's 5.85 MHz was not
       reproduced). The model bench's phase_margin and bandwidth rows at every corner. Closed.
   * - R5
     - A bank ratio of 2.35 against a ring spread of 1.83 leaves band 0 at ff above 3.0 GHz.
     - blocks range_low or range_high
     - Bank ratio at least 2.8, each band at least +-10 % of its centre in the window, a V-to-I that does not rest on
       one resistor, and the bank sized only after runs of bands 0 and 15 at ss and ff.
     - osc bench at every corner: range and overlap met at tt, ss and ff. The runs of bands 0 and 15 are in
       ``doc/failures.rst``. At doubled wire loads the osc bench runs in CI at every corner and meets range and
       overlap (lowest 2.647 GHz at ff, highest 6.339 GHz at ss). The bank ratio at ff is 2.95, and 2.74 at the ff hot
       crossing with the cell before the floor reference. Closed.
   * - R6
     - With start as a 125 ps pulse, hit[0] = 0 at code 0, the DLL freezes at k = 0 and the step divides by zero.
     - blocks monitor_accuracy
     - Start and stop are levels set by edges n and n + 1 and cleared after the retime. Freeze only on a 1 to 0 change
       of hit[0]. The monitor stays idle until lock.
     - monitor bench prints the freeze code and checks that the frozen period lies between the measured D(k - 1) and
       D(k), with (k - 1) u and k u printed beside it (freeze at 31, 24 and 36 as predicted). Logic bench cases for
       hit[0] = 0 at code 0, arming during band search and a search during VDL pass. Closed.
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
     - ``tests/test_readout.py`` on synthetic thermometer codes passes. The monitor bench meets the row after
       the second attempt, -2.59, -3.04 and -0.80 ps at tt, ss and ff in the last whole CI run.
   * - R9
     - About 1,000 devices for 240 to 320 ns is 40 to 70 minutes a corner, so the row fails by time-out.
     - monitor row fails by time-out
     - The bench predicts the freeze code, climbs from 4 codes below it and samples a short sequence. Every bench sets
       its minutes.
     - CPU time and device count of the monitor and loop runs are in the datasheet. The loop bench runs every block
       on transistors at tt (1,292 CPU s for warm-up, trim and closed run) and the two-run form at ss and ff. The
       monitor bench sets its minutes and finishes at every corner, and the whole CI run is at the limit of a 2-core
       machine (F5 below).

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
     - The model case band_drift_case locks at one supply and temperature extreme and moves to the other. With the
       floor reference of F2 it stays inside the window at every N run. Closed with F2.
   * - C2
     - At a major carry of a binary coarse line, codes 32 and 31 use different buffers, so mismatch moves the
       calibration ratio r by about 11 % at one sigma.
     - blocks monitor_accuracy
     - Select coarse units so adjacent codes differ by one unit, and put the coarse line in the mismatch run.
     - Fixed in the circuit: the coarse line is a 64-unit tapped line with a matched selection tree, so adjacent codes
       differ by exactly one unit. A 40-sample threshold-mismatch estimate gave 1.6 % a unit. The mismatch run at
       seeds 101 to 108 spreads the unit by 1.7 % rms, and the monitor's error budget carries its seeds (G6). Closed
       for the line; one seed still reads -5.17 ps at tt (monitor_mismatch, open).
   * - C3
     - A loop 1.2 % slow loses one fb edge in about 83 cycles, so a 32-cycle window of 31 is always followed by one of
       32 and loss of lock is never reported.
     - latent wrong lock
     - Keep a signed running total of fb edges less reference cycles from the declaration of lock and report loss when
       it moves by two.
     - Logic bench: 0.5 % and 1.2 % slow after lock, loss reported after 304 and 130 cycles. Closed.
   * - C4
     - A write of M from 8 to 9 at tt moves vctrl above the window in the old band, without a cycle slip, so LOCKED
       stays set with the old band and pump code.
     - latent wrong lock
     - Every write of M clears LOCKED and restarts the band search.
     - Logic bench: M = 9 relocks on band 9 at vctrl 0.392 V and M = 7 on band 6 at 0.379 V, each after a new
       search. Closed.
   * - C5
     - With modulation at exactly fref/8, eight samples a code repeat the same four phases, so r reads 2.5 instead of
       2.69 and the reading is 4.1 ps off before any mismatch.
     - blocks monitor_accuracy
     - Modulation phases that do not repeat, and a sample count set by a numerical sweep of phase and offset.
     - Partly fixed: the bench alternates two codes every cycle, 14 samples each, with modulation at 9/28 of the
       reference, so phases do not repeat, and the review's case is a test. A sweep of phase and offset gives a worst
       quantisation error of 2.9 ps against the 2 ps budget, which stands as a listed miss in
       ``tests/test_readout.py``.
   * - C6
     - 12-bit histogram bins fill in 16 us on a quiet clock, after which saturation or wrapping corrupts the reading.
     - wrong reading
     - Stop every bin together when one reaches 4,095, set a done flag and hold until cleared.
     - Logic bench case c6_saturation. Closed.

Review of the first cut
-----------------------

The landed first cut was read as a design review: netlists, benches, datasheet, failure notes, the lock and tuning
plots, and short runs of the divider and the oscillator. Each finding below is a failing case in that tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - F1
     - The floor current (about 369 uA in Nfix at tt) has its gate filtered by Rpb 20 kOhm and Cpf 0.25 pF, a pole
       near 32 MHz, above the loop's crossover near 6 MHz. Its noise acts like about 118 nV/sqrt(Hz) on vctrl and
       alone integrates to 9 to 17 ps rms against the 5 ps row.
     - blocks random_jitter
     - The floor's gate filter is now 1 MOhm and 4 pF to vdd, a 40 kHz pole, and a timed copy of the bias cell drives
       the gate for about 45 ns after power-up so the floor current still settles within 50 ns. The noise budget
       names the floor, its filter resistor and the bias as sources.
     - ``.noise`` of the floor path gives 8 pA/sqrt(Hz) at 10 MHz against 132. The model bench's noise budget
       (random_jitter) at tt, ss and ff, with the floor at about 1 ps and its filter at about 1.2 ps. Closed.
   * - F2
     - The ring's frequency rises with temperature, three quarters of it from the bias current, so vctrl moves about
       175 mV from 0 to 100 °C at one band. A search at one extreme that then heats or cools leaves the pump's window.
     - latent loss of lock
     - The floor current now takes 31 of 38 parts from a VGS/R reference in the oscillator cell (a weak-inversion
       device across 19 kOhm), whose current falls with temperature, and 7 parts from the bias cell. The power-up copy
       of the floor's gate follows the new mix. The band search's limits are the end bands' reach from the preset, so
       band 0 at ff, now 12 % above 3.0 GHz at the preset, is kept.
     - osc bench at tt, ss and ff: vctrl for 4 GHz in the band that holds it moves +0.1, -0.5 and +6.9 mV from 0 to
       100 °C, and the cold end at 0.665 V and the hot end at 0.735 V stay 72 mV or more inside the window.
       band_drift_case with each corner's slopes stays inside the window at every N run. Band 0 at 0.2 V runs at
       2.620 GHz at ff and 100 °C in hand runs. Closed for the temperature coefficient. ``make crossings`` with the
       present cells found the ring stopped at vctrl = 0.2 V at ff, 0.735 V, 100 °C with slow passives, where the
       floor's VGS/R reference falls with the slow resistors (crossing_ring_start, open).
   * - F3
     - The monitor row is taken at one favourable modulation phase and rate. At 5/11 of the reference a run of the
       same bench at tt read 12.0 ps for 20 ps, because the in-place calibration takes the modulation for a shift
       between codes.
     - blocks monitor_accuracy
     - The calibration takes each cycle's code from a 16-bit maximal-length sequence over 65,535 cycles, which no
       modulation rate follows, and the row is read under the state machine itself (G5).
     - monitor bench at tt, ss and ff: worst of 9/28, 5/11, 4/13 and 1/5 of the reference at eight phases each,
       -1.81, -2.41 and +1.66 ps, every rate's worst printed. Closed.
   * - F4
     - Every bench tied the filter's preset low, so the vdd/2 network, the precharge of C1 and the release were never
       simulated, and the lock runs started with vctrl trimmed to the exact frequency.
     - cold start unverified
     - A transistor bench of the preset (``benches/preset.py``) gives vc against vdd/2, the settling time and the step
       at release, and the model bench fits the preset's time constant and resistance that the cold start uses.
     - preset bench at tt, ss and ff (vc 2.08, 0.15 and 3.51 mV from vdd/2, settled to 1 mV in 267, 371 and
       187 ns). The model's lock_time row starts from the preset. At ss the preset settles after the search's first
       count, which stays listed (preset_first_count).
   * - F5
     - A clean-clone ``.ci/run`` took 352 CPU minutes, most of it the monitor bench (2,824 to 3,978 CPU s a corner).
       On a 2-core machine that is near 3 hours, past CI's 120 minutes.
     - submissions fail to land
     - ``.ci/run`` prints its CPU time. The monitor runs each sample on its own from a ready state of its code pair
       (77,491 Newton iterations at tt against 221,704 in the first cut). The oscillator runs use a 2 ps step, source
       stepping and a band search by bisection, the osc bench three points a band, the loop's settling run a 10 ps
       step with a tight truncation tolerance, the power run stops after its two cycles, and the model bench's
       Vernier run has tighter tolerances. No row moved by more than its numerical error, except one monitor bin at
       ss and one lock-detection window at tt.
     - The CPU total printed by ``.ci/run`` on a clean clone: 196.2 and then 226.1 CPU minutes for the same benches
       (434 before), 34 and 40 minutes of wall time on 8 cores. The loop's and power's warm-ups and the model bench
       were cut further, but the mismatch bench, the fixed-band oscillator runs, the oscillator at doubled wire
       loads and a third fault were added, and the last two runs took 243.4 and 214.4 CPU minutes (46 and 40 minutes of
       wall time).
       The monitor now reads a transfer measured once a corner (G5, G7), and the last clean-clone run took 203.4 CPU
       minutes with the flow bench added. Open (ci_run_time).
   * - F6
     - lock_typical is the row for lock on transistors at tt, but its figure came from the settling run, whose
       oscillator, buffer and dividers are a phase-domain stand-in.
     - lock row not on transistors
     - At tt the loop bench runs every block on transistors from a 30 ps error for 45 cycles at a 1.5 ps step after a
       10 ns power-up and an operating-point restart. ss and ff keep the two-run form.
     - loop bench at tt: 2.888 ps, drift 0.689 ps, 1,292 CPU s for warm-up, trim and closed run. ngspice's
       statistics show no extra cost a nanosecond at ss. Closed.
   * - F7
     - The monitor bench keeps the clock's edges at least 40 ps after arm and the edge before 25 ps ahead, so the gate
       is never shown with an edge at arm, and a 20 ps modulation at a fifth of the reference cannot be run.
     - monitor reading unverified for most modulations
     - The gate takes its pair after a synchronised release (G2), and the monitor bench makes only the clock, so any
       modulation runs.
     - gate bench: an edge swept across the rise of arm at ten phases and two near the latch's edge gives a clean
       sample at every corner, with the shortest gated-clock pulse (99 ps at ss) while clear is high. The monitor
       bench reads 1/5 of the reference at every corner. Closed.

Review of the second landing
----------------------------

The tree after the logic, the models, the noise budget and part of the corners work was read as a design review:
the oscillator, gate and loop netlists, the loop model, the noise budget, the monitor bench and readout, the
sequencer, band search and monitor state machine, the datasheet and the pending list. Short runs backed four of the
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - G1
     - The floor's fast settle ran from a 65 ns RC timer on the supply, which follows any ramp slower than itself.
       At ss and 100 °C after a 1 us ramp the copy never drove the floor's gate, and the floor current was 0.3 % of
       its final value when the search started and 1.4 % when it ended, so the search picked a band several codes too
       fast.
     - blocks lock_time for a real power-up
     - The timer is gone. The logic's floor_settle output drives the copy through reset and the first 40 cycles of
       every preset (reset, restart, retry, loss of lock), so the floor's gate is brought to its final value at each
       search whatever the supply did before.
     - ramp bench at tt, ss and ff: supply ramps of 1 us, 100 us and 1 ms and a dip to 0.5 V for 1 us, each with the
       logic's timing. The floor current is within 0.08, 0.15 and 0.19 % of its final value in the search's first count at tt, ss and ff after every event, and halving the step moves no figure by more than 0.0001 %. The model bench measures the residual and the filter's time constant at its
       corner and the cold start starts from them. Closed.
   * - G2
     - The gate's flop is NOR(s, clear) with its slave open while the clock is high, so a clear released in the high
       phase raises start at once. At tt a release 45 ps into the high phase read a steady 233.3 ps for a 250 ps
       period.
     - blocks monitor_accuracy in product use
     - A synchroniser clocked by the gated clock takes the release of clear at a rising edge, and the synchroniser,
       start flop and stop flop form one shift register, so start and stop come on the next two edges wherever clear
       falls. It decides on the rising edge because the own loop's release lands within about 5 ps of a falling edge
       at 4 GHz. The gate's model takes the release at a rising edge too.
     - gate bench at tt, ss and ff (``make gate``, in CI) with the state machine's arm and clear from an Icarus run:
       the release swept over ten phases of a 4 GHz period and three near the deciding edge, and the rise of arm over
       ten phases and two near the latch's edge. 0 wrong intervals and 0 missed samples at every corner (the old gate
       read 7 of 10 wrong at tt), interval error at most 0.021 ps, own-loop margin +96, +68 and +113 ps. The rnm
       test covers releases in both clock phases. Closed.
   * - G3
     - A restart reset the sequencer but not the band search, which takes start only when idle. M written from 8 to
       6 about 120 cycles after reset let the old search finish with counts at the new ratio, and LOCKED was declared
       on band 8 with vctrl at 0.173 V, below the window.
     - wrong lock on a mode change
     - A legal write of M now cancels a search in progress through the same restart pulse, so the new search starts
       from idle after the preset.
     - Logic bench cases g3_m_up (M 9 to 10) and g3_m_down (M 9 to 6) write M at 11 points: the settle wait and
       the count of every bit and of the final b, b + 1 count, and the wait for lock. Every point locks on the band
       of a search from idle (11 and 4), with vctrl inside the window and no retry. Without the cancel, g3_m_down
       missed 6 points and g3_m_up 4. Closed.
   * - G4
     - The loop model averaged the pump current over the period and delayed it by half a period. With the same
       parameters that response differs from the loop sampled at each edge by 13.5 to 14.7 % of the step, most of
       the 16.1 to 17.9 % reported, so the 20 % row accepted loop gains of about 0.65 to 1.18 times the model's. At ss
       and ff the model was held only against the stand-in.
     - row cannot catch a 30 % loop-gain error
     - The phase-step response now comes from the loop sampled at each reference edge (the pump's charge Icp e_k on
       C2, then the exact response of the filter, oscillator and divider over one period). At ss and ff the model is
       also held against the ten cycles on transistors, and the row takes the worst comparison. Bandwidth and phase
       margin keep the averaged loop with its delay, which takes 4.9 to 6.8 degrees from the margin.
     - Known-answer and convergence tests of the sampled loop. loop bench: 4.26, 7.95 and 7.93 % at tt, ss and ff
       (16.06, 17.87 and 16.26 % before). With Icp scaled in the model the row's 20 % falls at 0.73 to 0.79 and
       1.56 to 1.59 times the model's gain, so a gain 30 % low is caught at every corner. A gain 20 % off is not,
       because such a gain moves the sampled response itself by only 9.1 to 12.0 % of the step. Closed for the
       model, with that limit of the row listed (model_gain_sensitivity).
   * - G5
     - The monitor bench chooses its codes, its modulation phase and its sample counts from the known modulation, and
       drives the code, arm and clear from its own script, at a 2.5 ps step that is not converged (one interval 24.5
       ps against 31.0 ps at 0.625 ps).
     - monitor row taken under conditions the product never makes
     - The monitor bench measures the analog part once a corner as a transfer (the coarse line at every code, with
       the codes around the freeze through the tree, the gate's skew, each cell's threshold after a 0 and after a 1,
       and the dither's delays), halving the step in every run. The real state machine then runs in Verilator on that
       transfer from code 0 through its climb, centring, 65,535-cycle calibration and full histogram, with the
       testbench as software and the clock as the only stimulus. A direct run of the whole monitor under the state
       machine through d_cosim is built (``make monitor-direct``).
     - monitor bench at tt, ss and ff: the largest change at half the step is under 0.1 ps, and the worst of four
       rates (9/28, 5/11, 4/13 and 1/5) and eight phases reads -1.81, -2.41 and +1.66 ps. Closed for the row. The
       direct run at tt (``make monitor-direct``, 23 samples) disagrees with the transfer in 2 samples outside the
       0.2 ps band, by 0.39 and 0.54 ps (monitor_direct_run, open), and the transistor climb from code 0 is not run
       (monitor_full_climb).
   * - G6
     - The in-place step reads 2.531, 3.253 and 2.207 ps at tt, ss and ff against 2.957, 3.633 and 2.364 ps measured
       directly, so every reading is about 0.86 of the truth. The first Vernier cell's step is 1.8 ps against 2.8 ps
       inside the line.
     - monitor_accuracy met only by the margin
     - The converged transfer put the first cell's step within 4 % of the line's. It also showed every sense flop's
       threshold 1.3 to 3.4 ps lower after a 1 than after a 0, which took that much from the histogram's width: the
       sense flop's strongarm now drives a NOR latch through inverters, and the thresholds agree both ways. CENTRE
       averages 16 samples a code, so the calibration no longer clips at 20 ps, and a dither of the stop edge in the
       calibration cycles removes most of the quantisation of the two mean bins.
     - monitor bench: readings of 20 ps within 2.41 ps at every corner, and of 12 and 24 ps within 2.65 ps. The
       in-place step is still 4.6 to 7.2 % low in the worst case, from the Vernier's zero 2.2 to 3.6 steps below
       cell 0 and the coarse line's local unit (monitor_step_error, coarse_tree_dnl). With the zero moved to cell 0
       in the transfer the step is still 2.4 to 3.5 % low and the readings are worse, so no offset trim was added.
       The error budget with the mismatch run's seeds is built (``make monitor-budget``).
   * - G7
     - Two clean-clone CI runs took 243.4 and 214.4 CPU minutes, most of it the monitor (1,523 to 1,790 CPU s a
       corner) and the loop (977 to 1,381).
     - submissions may not land on a 2-core machine
     - The monitor reads its row from a transfer measured once a corner and the state machine run on it in
       Verilator, 575 to 652 CPU s a corner in hand runs against 1,523 to 1,790 before.
     - Open (monitor_cpu, ci_run_time): in the last clean-clone run the monitor took 570, 652 and 545 CPU s and
       ``.ci/run`` 203.4 CPU minutes with the flow bench (1,585 CPU s) added, and 229.2 in a second run, both ending in
       SIGNOFF PASS.
