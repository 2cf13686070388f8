Control logic
=============

The control logic starts the loop, keeps it in lock and runs the jitter monitor. It is synthesisable SystemVerilog
under ``rtl/``, one module a file, clocked by the 250 MHz reference with one asynchronous active-low reset. The reset
is asserted at once and released through two flops (``reset_sync``). Only the Gray counter of the lock detector runs
on fb, and it takes the raw reset, because its first count is used 50 cycles after release.

.. list-table:: modules
   :header-rows: 1

   * - module
     - function
   * - ``skovel_ctrl``
     - top level, pump code of the band in use
   * - ``sequencer``
     - preset wait, band search, wait for lock with time-out, retry and FAIL
   * - ``band_search``
     - counter-based binary search with the final b and b + 1 count
   * - ``lock_detect``
     - Gray counter on fb (``gray_counter``), two falling-edge synchroniser stages (``sync_flop``), windows and
       running total
   * - ``regs``
     - register block, band-to-pump table, error flags
   * - ``monitor_fsm``
     - monitor state machine, gate control and histogram
   * - ``reset_sync``
     - reset release in the reference domain

The reset values of the pump table come from ``rtl/pump_table.svh``, which ``benches/model.py`` generates from the
typical corner's pump and oscillator benches (``signoff sim signoff/skovel.toml tables --corner tt``). Each band's code
puts Icp·Kvco/N nearest 24 µA × 3 GHz/V / 16 for the ratio that the band serves.

Ports
-----

.. list-table:: ports of ``skovel_ctrl``
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``ref_clk``
     - in
     - 1
     - 250 MHz reference, clocks every flop but the Gray counter
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``fb``
     - in
     - 1
     - divided feedback clock, at the reference rate in lock
   * - ``band``
     - out
     - 4
     - oscillator band, 15 fastest
   * - ``icp``
     - out
     - 4
     - pump code, the table entry of ``band`` while the loop is closed and 0 while ``preset`` is high, so that no
       pump current flows through the preset switch during the band search
   * - ``m``
     - out
     - 4
     - divide ratio of the counter, 6 to 10
   * - ``preset``
     - out
     - 1
     - high holds vc and C1 at vdd/2 with the loop open
   * - ``floor_settle``
     - out
     - 1
     - high enables the oscillator's five-fold copy that drives the floor current's gate. The gate's filter is 4 us,
       so the floor current is brought to its final value by the copy while the logic holds ``floor_settle``, and
       that does not depend on how fast the supply ramped.
   * - ``hit``
     - in
     - 16
     - retimed Vernier thermometer (q of the retime cell)
   * - ``coarse_code``
     - out
     - 6
     - coarse line code
   * - ``mon_dither``
     - out
     - 3
     - setting of the stop edge's dither cell, 0 outside the step calibration
   * - ``arm``
     - out
     - 1
     - enables the monitor gate
   * - ``clear``
     - out
     - 1
     - clears the gate's start and stop levels
   * - ``sel_ext``
     - out
     - 1
     - the monitor measures the external clock
   * - ``reg_we``, ``reg_addr``, ``reg_wdata``
     - in
     - 1, 6, 16
     - register write, taken at a rising edge of ``ref_clk``
   * - ``reg_rdata``
     - out
     - 16
     - register read data of ``reg_addr``, combinational
   * - ``locked``
     - out
     - 1
     - LOCKED
   * - ``fail``
     - out
     - 1
     - FAIL

Sequencer
---------

.. list-table:: sequencer states
   :header-rows: 1

   * - state
     - preset
     - outputs and action
     - next
   * - PRESET
     - high
     - waits 50 cycles (200 ns), ``floor_settle`` high for the first 40
     - SEARCH
   * - SEARCH
     - high
     - band search
     - LOCK_WAIT when it ends on a count of 58 to 74, otherwise a failure
   * - LOCK_WAIT
     - low
     - loop closed with the band's pump code, lock detector enabled, 500-cycle (2 us) time-out
     - LOCKED on lock, a failure at the time-out
   * - LOCKED
     - low
     - ``locked`` high
     - PRESET on loss of lock, a failure if the loss comes within 500 cycles of lock
   * - FAILED
     - high
     - ``fail`` high, band held
     - PRESET on a legal write of M

Reset enters PRESET, so the reset wait and the preset wait of every later search are the same 50 cycles.
``floor_settle`` is a flop with a reset value of 1. It is high in reset and from every entry to PRESET (reset, a
restart, the retry after a failure, a loss of lock) for 40 cycles, and low for the last 10 cycles before
``search_start`` and in every other state. The wait
covers the start-up seen in the transistor runs. After a supply ramp the ring still speeds up by 0.5 % over 16 ns at
60 ns, and by less than 0.01 % at 120 ns, and the pump's replica amplifier takes about 100 ns to settle. On a search
after loss of lock, vc may start at a rail, and the same wait lets the preset pull it back to vdd/2.

The first failure starts one more search from PRESET. The second failure enters FAILED, where the loop stays open at
vdd/2 rather than pushing vctrl into a rail. A lock that has held for 500 cycles restores the retry, so a loop that
loses lock later gets two searches again. A lock that is lost within 500 cycles counts as a failure. This is what
makes a loop pinned 0.5 % slow end in FAIL, because a 96-cycle count cannot see an error of 0.5 % (one slip in 200
cycles) and lock can be declared before the first slip.

A legal write of M clears LOCKED and FAIL and restarts from PRESET in every state, because the new ratio can need
a different band and pump code even when no cycle is slipped. The same restart pulse cancels a band search in
progress. Its counts would otherwise mix the two ratios, and its result would be taken in place of the new search.

Band search
-----------

The search runs with the loop open and vc preset to vdd/2. For bit 3 down to 0 the bit is set, 8 cycles are waited
and fb edges are counted for 64 reference cycles. The bit is kept if the count is below 64. Binary search ends on the
highest band b below the target, so the last step compares the counts of b and b + 1 and keeps the one nearer 64,
with b on a tie. The count of b is the one taken when its last bit was kept, and the count of b + 1 the one of
bit 0 when that bit was dropped. One more count is taken when either is missing, that is when bit 0 was kept (b odd,
except b = 15, which has no b + 1) or when no bit was kept (b = 0). The search fails when the kept count lies above
74 or below 58, which happens only when the target lies below band 0 or beyond band 15 at vdd/2. The two limits are
the reach of the end bands from the preset. A count of 74 needs up to 14.7 % less frequency, and band 0 reaches 20 %
below the preset at tt and ff. A count of 58 needs up to 10.3 % more, and band 15 reaches 10.4 % above the preset at
ss. A band that is kept and still cannot reach the target ends at the lock time-out and the second search, so the
limits lean towards acceptance.

A search takes 4 or 5 counts of 72 cycles (1.15 or 1.44 us).

Lock detection
--------------

The feedback clock only clocks a 4-bit Gray counter. The reference domain samples it on the falling edge, 2 ns from
the aligned edges in lock, through two ``sync_flop`` stages, and converts it to binary. The difference between
consecutive samples is the number of fb edges in that reference cycle, correct up to 15 edges a cycle (band 15 at
its top and M = 6 gives about 3). The path into the first stage must be timed as a half-cycle path.

While the loop is closed, the cycles are grouped into 32-cycle windows from the moment the loop closes. Lock is
declared after three windows in a row that each count exactly 32. From then on a signed running total of fb edges
less reference cycles is kept, and loss of lock is reported when it reaches +2 or -2, or after two windows in a row
that do not count 32. A slow error, such as a loop pinned 1.2 % low whose windows alternate between 31 and 32, is
caught by the running total.

Monitor
-------

.. list-table:: monitor states
   :header-rows: 1

   * - state
     - code
     - action
     - next
   * - IDLE
     - held
     - ``arm`` low, ``clear`` high
     - DLL on a write of RUN while LOCKED
   * - DLL
     - from MON_START, up one a cycle, saturates at 63
     - looks for the first change of hit[0] from 1 to 0 and freezes at the code of that sample
     - CENTRE, or IDLE with an error flag
   * - CENTRE
     - frozen code less one, then down one a step, saturates at 0
     - takes 16 samples at each code and backs off until they average at least 5 ones
     - VDL
   * - VDL
     - up one on a sample of 16 ones, down one on a sample of 0 ones, the calibration order while CAL reads 1
     - one sample a cycle into bin = number of ones (0 to 16), histogram cleared on each recentre
     - stays

Each armed reference cycle gives one sample. ``arm`` is high in every state but IDLE, and ``clear`` is held high in
IDLE and pulsed high in the first half of every armed cycle. The pulse is the exclusive-or of a flop that toggles on
the rising edge and its copy on the falling edge, so it has no glitch. The gate takes its two edges after the falling
edge, the retime cell loads the result at the next falling edge and the logic registers it at the rising edge after
that. A sample therefore belongs to the code driven two rising edges before it is registered, and the state machine
carries every cycle's code along until its sample arrives. After a change of code in CENTRE or VDL the two samples
still in flight are dropped, so a step takes three cycles in VDL and 18 in CENTRE.

CENTRE averages 16 samples because the calibration runs at the VDL code and the code below it, about three bins
higher. Stopping on a single sample of 7 ones let a modulated period stop CENTRE near the bottom of its swing, and
with a 20 ps modulation the lower code's samples then reached 16 ones and clipped the calibration.

A first sample with hit[0] = 0 (at code 0 unless MON_START is set) sets START_ERROR and returns to IDLE without a
freeze, because the step calibration would then divide by zero. A sample with hit[0] = 1 at code 63 sets
RANGE_ERROR and returns to IDLE.

The histogram has 17 bins of 12 bits. When any bin reaches 4,095 every bin stops counting and DONE is set. The
histogram is held until CLEAR is written, so a reading taken later is never one of saturated or wrapped bins. With
HOLD set the code never moves in VDL and samples outside the window count in bins 0 and 16.

The monitor arms only while LOCKED. A write of RUN at any other time is refused and sets ARM_REFUSED. Loss of lock or
a legal write of M drops the monitor to IDLE, clears the histogram and DONE and sets the code to 0. A write of RUN = 0
returns to IDLE and keeps the histogram for reading.

Step calibration
~~~~~~~~~~~~~~~~

The step calibration accumulates the samples of the VDL code k and of k - 1 over the same stretch of clock periods,
in a pseudo-random order of the two codes, so that no modulation of the measured period can follow the choice of
code and bias the difference of the two means.

A write of CAL starts it in VDL at a code of 1 or more. Because every write of MON_CTRL also sets RUN, SEL_EXT and
HOLD, CAL is written together with RUN = 1 and the SEL_EXT and HOLD in use. A write of CAL in any other state, at
code 0, or while a calibration runs is refused and sets ARM_REFUSED. The start stores the code as the base code
(CAL_CODE), loads the 16-bit sequence register with 0xFFFF and clears both sums, the sample count, the histogram and
CAL_DONE.

While CAL reads 1, every cycle drives the base code when bit 0 of the sequence register is 0 and the base code less
one when it is 1. The register then shifts towards bit 0, and bit 15 takes the exclusive-or of bits 0, 1, 3 and 12.
The sequence has maximal length and begins with sixteen cycles at the lower code. The code does not recentre and the
histogram does not count.

In the same cycles ``mon_dither`` takes bits 3 to 1 of the sequence register, registered at the same edge as the
code. The dither cell (``cells/mon_dither.sp``) loads the stop net with switched capacitors, so that setting d delays
the stop edge by about d/8 of a Vernier step. Each code is then sampled at eight offsets spread over one bin, and its
mean bin follows the mean interval, where a noiseless modulation commensurate with the reference would leave it on
the few distinct periods that the code happens to see. Both codes see every setting equally often, so the dither
cancels from r. It raises m by its mean, about 7/16 bin against k·r + m - 1/2 of about 90 bins, so the step reads
about 0.5 % low. ``mon_dither`` is 0 in reset, in every other state, in the calibration's start cycle and from the
cycle that returns the code to the base code, so the histogram is taken without it.

Every sample of a cycle whose code came from the sequence adds its number of ones to CAL_UPPER (base code) or
CAL_LOWER (base code less one) and is counted. The two samples in flight at the start and the sample of the start
cycle, which still runs at the old code, are not counted. A counted sample of 0 or 16 ones sets CAL_CLIP, because
the edge has then left the window and the sums are biased. The calibration still runs to its end.

The 65,535th counted sample sets CAL_DONE and returns the code to the base code. The sums then hold 32,767 samples
at the base code and 32,768 below it. The two samples still in flight are dropped and VDL carries on with an empty
histogram. CAL reads 1 for 65,538 cycles (262 us). With k the base code and T the measured period, the step is
s = T / (k·r + m - 1/2), where m = CAL_UPPER / 32,767 and r = CAL_LOWER / 32,768 - m
(``readout.monitor.calibrate_sums``).

Loss of lock, a legal write of M and a write of RUN = 0 end a calibration without CAL_DONE. The sums are read as two
registers each, so they must be read while CAL reads 0. The sums, CAL_CODE and CAL_DONE of a complete calibration
are kept until the next start.

Registers
---------

Registers are 16 bits wide. A write is taken at the rising edge of ``ref_clk`` where ``reg_we`` is high, and
``reg_rdata`` shows the register at ``reg_addr`` without a clock. Unused addresses and bits read 0 and ignore writes.

.. list-table:: register map
   :header-rows: 1

   * - address
     - name
     - access
     - reset
     - fields
   * - 0x00
     - M
     - rw
     - 8
     - [3:0] divide ratio M, N = 2M. A write outside 6 to 10 is refused and sets M_REFUSED. A legal write restarts
       the search.
   * - 0x01
     - STATUS
     - r
     - 0x0080
     - [0] LOCKED, [1] FAIL, [7:4] band, [11:8] pump code in use, [14:12] sequencer state (0 PRESET, 1 SEARCH,
       2 LOCK_WAIT, 3 LOCKED, 4 FAILED)
   * - 0x02
     - ERRORS
     - r, write 1 to clear
     - 0
     - [0] M_REFUSED, [1] PUMP_REFUSED, [2] ARM_REFUSED, [3] START_ERROR, [4] RANGE_ERROR, [5] CAL_CLIP
   * - 0x03
     - MON_CTRL
     - rw
     - 0
     - [0] RUN (write 1 to arm, 0 to stop, reads 1 while not IDLE), [1] SEL_EXT, [2] HOLD, [3] CLEAR (write 1,
       reads 0), [4] CAL (write 1 to start a step calibration, reads 1 while it runs)
   * - 0x04
     - MON_START
     - rw
     - 0
     - [5:0] first code of the DLL climb
   * - 0x05
     - MON_STATUS
     - r
     - 0
     - [1:0] monitor state (0 IDLE, 1 DLL, 2 CENTRE, 3 VDL), [2] DONE, [8:3] coarse code, [14:9] frozen code,
       [15] CAL_DONE
   * - 0x06, 0x07
     - CAL_UPPER_LO, CAL_UPPER_HI
     - r
     - 0
     - [15:0] and [2:0], bits 15:0 and 18:16 of the sum of ones at the base code
   * - 0x08, 0x09
     - CAL_LOWER_LO, CAL_LOWER_HI
     - r
     - 0
     - [15:0] and [2:0], bits 15:0 and 18:16 of the sum of ones at the base code less one
   * - 0x0A
     - CAL_CODE
     - r
     - 0
     - [5:0] base code of the last calibration
   * - 0x10 to 0x1F
     - PUMP0 to PUMP15
     - rw
     - ``PUMP_TABLE_RESET``
     - [3:0] pump code of band 0 to 15. Code 0 would leave the loop without current and is refused with
       PUMP_REFUSED.
   * - 0x20 to 0x30
     - HIST0 to HIST16
     - r
     - 0
     - [11:0] histogram bin 0 to 16

In reset STATUS shows band 8 and, as n, that band's entry of the pump table.

Build
-----

Every module passes ``verilator --lint-only -Wall`` as its own top with no warning and no waiver, compiles in Icarus
(``iverilog -g2012``) and is synthesised by Yosys (``read_slang``, ``synth -top skovel_ctrl``) without a warning.
``make rtl`` runs the three.

Logic bench
-----------

The logic bench (``benches/logic.py``, bench ``logic``) builds ``benches/logic/tb_logic.sv`` around ``skovel_ctrl``,
``pll_model`` and ``monitor_model`` in Icarus and runs every case in its own simulation with the typical parameter set
``model/rnm/params_tt.txt`` and fixed seeds. It prints ``failures`` (failed cases), ``reset_unknowns`` and the CPU
time, and stops with an error when a build or a run fails or a case's result line is missing or garbled.

In the bench the first synchroniser stage is replaced by a model (``benches/logic/sync_flop_model.sv``) that returns
the old or the new value at random when its data changes within 15 ps of its clock edge. Cases that do not exercise
the loop drive fb from the bench, with each edge within +-3 ps of a reference edge, and idle the model by stopping
its reference and pinning its oscillator low. A pinned oscillator gives a fixed fb whatever the loop does, so the
clamped cases of R2 and C3 generate that fb in the bench.

.. list-table:: cases, with the result of the last run (``failures = 0``, ``reset_unknowns = 0``)
   :header-rows: 1

   * - case
     - stimulus and check
     - result
   * - r1_step_10, r1_step_50, r1_step_90
     - oscillator scaled so that the target lies at 10, 50 and 90 % of the step from band 14 to band 15 at vdd/2;
       lock within 750 cycles on band 14, either, and 15, vctrl inside [0.2, 0.5] V 150 cycles later
     - bands 14, 14 and 15, vctrl 0.360, 0.390 and 0.345 V
   * - r1_below_band0_1, r1_below_band0_4
     - target 1 % and 4 % below band 0 at vdd/2; lock on band 0 with vctrl inside the window
     - locked, vctrl 0.345 and 0.324 V
   * - r1_beyond_band15
     - target 1 % above band 15 at vdd - 0.2 V; FAIL and never LOCKED
     - FAIL after 693 cycles
   * - r2_clamp_0p5, r2_clamp_1p5
     - fb 0.5 % and 1.5 % slow from reset; FAIL, no LOCKED held for 500 cycles, and no LOCKED at all at 1.5 %
     - FAIL after 1,701 and 1,693 cycles; at 0.5 % LOCKED twice for at most 289 cycles
   * - r2_drift
     - after lock the oscillator is pinned at the target and drifts down by 1 %/us; loss flagged after the first
       slip and within 64 cycles of the second, counted by the bench at the falling edge
     - slips at cycles 159 and 275, flagged at 279
   * - r3_synchroniser
     - bench fb at +-3 ps, random synchroniser model; no loss over 10,000 cycles, then two missing fb edges flagged
       within 64 cycles
     - no loss, flagged after 7 cycles
   * - c3_slow_0p5, c3_slow_1p2
     - after lock fb runs 0.5 % and 1.2 % slow; loss within 2/error + 64 cycles
     - loss after 304 and 130 cycles
   * - c4_m_up, c4_m_down
     - locked at M = 8 with the monitor in VDL, then M = 9 and M = 7; LOCKED and the monitor cleared within 2
       cycles, new search, new lock, vctrl inside the window
     - band 9 at 0.384 V and band 6 at 0.370 V
   * - c6_saturation
     - external 4 GHz clock, VDL until DONE; exactly one bin at 4,095, bins unchanged 200 cycles later, CLEAR
       clears DONE and counting resumes
     - passes
   * - r6_code_zero
     - hit forced to 0; START_ERROR, monitor IDLE and disarmed
     - passes
   * - r6_arm_during_search
     - RUN written during the band search; ARM_REFUSED, ``arm`` low through the search and after lock
     - passes
   * - r6_search_in_vdl
     - three fb edges dropped while in VDL; loss of lock, monitor IDLE, histogram empty, gate held cleared through
       the new search
     - passes
   * - m_refused
     - M = 5 and M = 11 written while locked, then pump code 0; M, lock, STATUS and table unchanged, error flags set
       and cleared by writing 1
     - passes
   * - ref_stop
     - after lock the reference stops low for 1 us; loss within 64 cycles of its return, then LOCKED again within
       1,000 cycles without FAIL
     - loss after 6 cycles, locked again after 442 cycles
   * - monitor_dll
     - own 4 GHz clock, climb from MON_START = 20; the climb starts at 20, the frozen code equals the code of the
       first 1 to 0 change of hit[0] that the bench sees, and the histogram mean lies between bins 4 and 12
     - frozen at 32, mean bin 9.0
   * - monitor_recentre
     - external clock whose period moves from 250 to 280 ps in VDL; the code moves up, the histogram restarts and
       bins 0 and 16 stay empty
     - code 29 to 31
   * - monitor_calibration
     - bench fb, hits set by the code of their cycle (6 ones at code 22, 9 at code 21); CAL in IDLE refused with
       ARM_REFUSED, then VDL at 22 and CAL. The 64 codes after the start cycle follow
       ``readout.monitor.calibration_order(64)`` with 1 at the lower code, and the dither of each of the first 61
       is the order's next three codes (bits 3 to 1 of the sequence register). The dither is 0 in the start cycle
       and in every cycle outside the calibration. CAL reads 1 for 65,538 cycles and the histogram stays empty,
       the sums are 32,767 × 6 and 32,768 × 9, CAL_DONE and CAL_CODE = 22 are set with no error flag, and
       afterwards the code is 22 and only bin 6 counts, one sample a cycle from the third cycle
     - sums 196,602 and 294,912, 139 samples 140 cycles after the end
   * - monitor_calibration_clip
     - as monitor_calibration with 16 ones at code 20; CAL_CLIP within 40 cycles of the start with CAL still
       reading 1, a second CAL refused with ARM_REFUSED while the count runs on, three missing fb edges end the
       calibration without CAL_DONE, and after the new lock CAL in VDL at code 0 is refused
     - CAL_CLIP at the sixth read
   * - g3_m_up, g3_m_down
     - locked at M = 10 and M = 6 by a search from idle, then at each of 11 write points M = 9 is written and, at
       the point of that search, M is written back. The points are the settle wait and the count window of bits 3
       to 0 and of the final count (the search at M = 9 has one, on band 10), and 20 cycles into the wait for
       lock. Each must lock within 750 cycles on the band from idle with one search and no retry, with vctrl
       inside the window 50 cycles after lock
     - bands 11 and 4 at every point, vctrl 0.336 and 0.354 V
   * - floor_settle_entries
     - bench fb, with reset, a loss of lock, a restart from LOCKED, a restart in PRESET after ``floor_settle`` has
       fallen, fb 1.5 % slow to a loss, the retry and FAILED, and a restart from FAILED. In every cycle
       ``floor_settle`` must be high in reset and in the 40 cycles from an entry and low otherwise, and
       ``search_start`` must come in the cycle after the 10 low cycles of each preset
     - passes, 7 entries

Two runs of the bench took 182 and 201 CPU s on a shared machine. The two search walks took 48 and 59 s of that and
the full calibration 27 and 36 s, and most of the rest went to the closed-loop model at about 2.5 CPU s a
microsecond. The ref_stop case alone takes 21 to 32 s, because the model's pump then rests at its headroom and
switches on and off at every refresh of the filter.

``benches/logic.py`` passes the first 64 codes of ``readout.monitor.calibration_order`` to the bench as
``+cal_order``, so the calibration case checks the logic against the readout's own order.

A reference that stops is recovered by the ordinary rules. The Gray counter keeps running on fb, so the first
samples after the reference returns show a count far from one edge a cycle, the running total reports loss of lock
and the sequencer searches again.

The reset test (``benches/logic/tb_reset.sv``) resets ``skovel_ctrl`` with fb running and every input known, and
checks all 44 output bits at reset, after the first clock in reset, at each of the first 8 clocks after release and
108 clocks after release, with ``reg_rdata`` read at all 64 addresses at three of those moments. A bit that is X or Z
at any check counts once in ``reset_unknowns``.

The planted fault ``tests/faults/logic_window_31.patch`` makes the lock detector take a window of 31 as good.


Co-simulation
-------------

``benches/cosim/monitor_cosim.sv`` wraps ``monitor_fsm`` for ngspice's d_cosim with one packed input and one packed
output, because vlnggen reorders separate ports and ngspice's Verilator shim takes at most 32 bits a port. The
histogram and the calibration outputs stay inside, and ``cal_request`` is tied low, so the dither, which is brought out
for the monitor's d2 to d0, stays 0. ``locked`` is tied high, and a level on ``enable`` is registered into the run and stop
requests as ``regs`` does.

.. list-table:: d_cosim vectors, most significant bit first
   :header-rows: 1

   * - vector
     - bits
   * - ``pins_in[25:0]``
     - ``ref_clk``, ``reset_n``, ``enable``, ``hold``, ``start_code[5:0]``, ``hit[15:0]``
   * - ``pins_out[21:0]``
     - ``coarse_code[5:0]``, ``dither[2:0]``, ``arm``, ``clear``, ``state_code[1:0]``, ``done``,
       ``frozen_code[5:0]``, ``start_error``, ``range_error``

``make cosim`` builds the library with Verilator and runs ``benches/cosim/monitor_cosim_check.sp``; CI runs it as part
of ``make check``. From a start code of 20 with h0 falling on the sample of code 27, the check requires a freeze at 27,
CENTRE at 26 and then VDL at 26 after its 16 samples, no error flag, DONE or dither bit, and arm, clear and the freeze within 16 ± 2 ps of their reference edges (1 ps adc
bridge, 10 ps d_cosim delay, half of a 10 ps dac edge). A run read 27 and 16.5 ps, in about 3 CPU s for the deck and
14 CPU s for the build.

Under the state machine, arm rises at the edge that enters DLL and stays high, clear is high from each rising
reference edge to the falling edge, and the code changes on the rising edge. The monitor bench's own script drives
clear from 0 to 0.4 ns, arm from 0.5 to 3.6 ns and the code at 0.2 ns of each cycle, so its window differs from the
state machine's until the bench takes its controls from the library.

Layout flow
-----------

The logic is placed and routed by the stock OpenROAD flow scripts of the ASAP7 platform. ``flow/run.sh`` runs the
flow's own Makefile from ``$FLOW_HOME`` with ``flow/skovel_ctrl/config.mk`` and ``flow/skovel_ctrl/constraint.sdc`` on
one thread, from a run folder under ``build/`` that takes every result, report and log. Yosys reads the SystemVerilog
through slang with ``rtl/`` as the include folder and maps at the slow corner. Placement, the clock trees, timing repair
and routing then see both corners in one session, with setup and hold margins of 20 ps and one site of padding beside every cell. A hook after the final report
(``flow/skovel_ctrl/final.tcl``) writes the worst setup and hold slack of each corner and the power of a locked loop.

.. list-table:: corners of the flow
   :header-rows: 1

   * - corner
     - libraries
     - supply
     - temperature
   * - slow
     - SS (the platform's WC set)
     - 0.63 V
     - 100 °C
   * - fast
     - FF (the platform's BC set)
     - 0.77 V
     - 25 °C

The kit has no libraries at the specification's 0.665 and 0.735 V, so both corners lie beyond its supply range. Every
cell and net delay is derated by 5 % at both corners (0.95 early, 1.05 late). OpenSTA warns (STA-1111) that the fast
library's XOR, XNOR and half-adder cells carry arcs that the slow library lacks; this is the platform's own pairing of
libraries and was not looked into further.

The SDC is in ps and fF.

.. list-table:: constraints
   :header-rows: 1

   * - ports or paths
     - constraint
     - reason
   * - ``ref_clk``
     - 4 ns clock
     - the 250 MHz reference
   * - ``fb``
     - 4 ns clock in phase with ``ref_clk``
     - In lock fb rises with the reference, so the Gray count reaches the first synchroniser stage, which samples on
       the falling edge, half a cycle later. This is the half-cycle path of the lock detector.
   * - ``fb`` to ``fb``
     - 1 ns maximum delay
     - During the band search fb runs unlocked up to 985 MHz (band 15 at vdd - 0.2 V at ff, 11.8 GHz, over N = 12).
       A second clock on fb stops the clock tree builder (Design failures, Logic flow).
   * - ``fb`` to ``ref_clk``
     - 200 ps uncertainty
     - The divider's clock-to-fb delay (40.7 to 69.3 ps) lies inside the loop, so in lock only the detector's offset
       and the two wires part fb from the reference. That offset is not measured.
   * - ``rst_n``
     - 4 ns maximum delay, no hold check
     - The reset is asynchronous and is released through ``reset_sync``. The fb domain's first count is used 50 cycles
       after the release.
   * - ``hit[15:0]``
     - input delay 0 to 1 ns after the falling edge
     - The retime cell loads the hits at the falling edge. Its clock-to-output delay and the retime clock's delay from
       the reference are not measured, so a quarter cycle is taken for both.
   * - ``reg_we``, ``reg_addr``, ``reg_wdata``, ``reg_rdata``, ``locked``, ``fail``
     - input and output delays of 0 to 1.6 ns
     - The host's timing is not known, so 40 % of the cycle is left to it on each side.
   * - ``band``, ``icp``, ``m``, ``preset``, ``floor_settle``, ``coarse_code``, ``mon_dither``, ``arm``, ``sel_ext``
     - output delay of 0 to 2 ns
     - The controls must settle within half a cycle. The coarse line needs its code before the start edge, which
       leaves the gate at least 294 ps after the falling-edge release (gate bench, ff). The other controls are levels
       that the analog blocks do not sample on the reference.
   * - ``clear``
     - output delay of 0 to 1 ns after either edge
     - Clear rises after the rising edge and falls after the falling edge. The gate takes the release at any phase
       (gate bench, releases over one period), so each edge only needs to settle within a quarter cycle.
   * - every input, every output
     - driven by ``BUFx2_ASAP7_75t_R``, loaded by 2 fF
     - The analog benches meet the logic through that kit buffer. The load is an estimate of a buffer's input and its
       wire, not a measured figure.

The bench ``flow`` (``make flow``, ``benches/flow.py``) first runs synthesis alone and reads the clocks back from the
constraints that OpenSTA writes after it. Both must have the 4000 ps period of the 250 MHz reference, because a period
typed in ns where the kit takes ps (4 for 4000) leaves repair and routing working for a long time against a clock they
cannot meet. ``make flow-constraints`` runs this check alone in about a minute, and the planted fault
``tests/faults/flow_period_ns.patch`` (the reference period typed as 4) must make it fail. The bench then runs the rest
of the flow and reads the flow's own reports: the
corner section of the hook, the final metrics, whose worst setup and hold slack must agree with the corners' within 0.01 ps,
and the route step's metrics for the violations that detailed routing leaves and the antenna check after it. It prints
the worst of the two corners, and stops with an error when the flow fails or a report, a section or a figure is
missing or garbled. ASAP7 has no antenna diode cell, so the flow can only reroute an antenna fault.

.. list-table:: flow bench, one run of ``signoff sim signoff/skovel.toml flow`` (slow and fast corners in one session)
   :header-rows: 1

   * - figure
     - value
     - limit
   * - worst setup slack, ps (slow corner, ``reg_addr`` to ``reg_rdata``)
     - 63.30
     - at least 0
   * - worst hold slack, ps (fast corner, between two flops of the monitor)
     - 23.42
     - at least 0
   * - setup slack at the fast corner, hold slack at the slow corner, ps
     - 447.47, 51.80
     -
   * - detailed-route violations, antenna violations
     - 0, 0
     - 0 in all
   * - half-cycle path from the Gray counter to the first synchroniser stage, setup slack at the slow corner, ps
       (read with OpenSTA from the run's final database, not printed by the bench)
     - 1,726
     -
   * - power at the fast corner, locked loop with the monitor idle, µW
     - 291
     -
   * - CPU time on one thread, s (1,301 s of the run's wall time went to detailed routing)
     - 1,585
     -

``logic_power_uw`` is report_power at the fast corner of the routed layout with its extracted parasitics. Both clocks
run at 250 MHz, as in lock, and every other input is held (``set_power_activity -input -activity 0``), so the monitor
and the register port are idle and the registers switch only as the tool propagates from there. That leaves out the
lock detector's counters, which count in lock. The fast corner's 0.77 V lies above the typical 0.7 V, so the figure
should lie above the typical one, which was not computed.

``doc/plots/logic_routed.png`` shows metals M1 to M6 of the routed block. It is generated by ``flow/plot_routed.py``
from the run's final GDS (``make flow-plot`` after ``make flow``).

LVS of the logic is not run, because the flow's ``make lvs`` fails as installed, and the platform's KLayout DRC is not
run either. The layout's only checks are the detailed router's own and the antenna check.
