Integration guide
=================

Skovel is placed in a switch ASIC as two parts. The analog top cell ``skovel`` (``cells/skovel.sp``) holds the loop
(``cells/skovel_loop.sp``) and the jitter monitor (``cells/monitor.sp``) on one supply. The control logic
``skovel_ctrl`` (``rtl/skovel_ctrl.sv``) is synthesised with the chip's own logic, runs on the 250 MHz reference and
is reached through a 64-word register port. After reset the logic presets the loop filter, searches the oscillator's
16 bands, closes the loop with the band's pump code and asserts ``locked``. No software action is needed to reach lock
at the reset ratio (N = 16, 4 GHz). Software writes M to change the ratio and runs the monitor through the registers.

This is a pre-layout design. Every figure below comes from the schematic or from the model, as the Skovel datasheet
states for each table, and is named by the bench that printed it. The logic's timing and power come from the stock
OpenROAD flow of the kit (the flow bench, described under Layout flow in the logic manual), at the kit's slow and fast
libraries with a 5 % derate.

Connections
-----------

The chip connects the logic to the analog top cell pin for pin, and adds one inverter for ``refb`` and one for
``presetb``.

.. list-table:: connections between ``skovel_ctrl`` and ``skovel``
   :header-rows: 1

   * - ``skovel_ctrl``
     - ``skovel``
     - note
   * - ``ref_clk``
     - ``ref``
     - the same reference net
   * - (inverter on the reference)
     - ``refb``
     - clocks the retime flops
   * - ``fb``
     - ``fb``
     - divided output into the logic
   * - ``band[3:0]``, ``icp[3:0]``, ``m[3:0]``
     - ``band3`` to ``band0``, ``icp3`` to ``icp0``, ``m3`` to ``m0``
     - most significant bit first
   * - ``preset``
     - ``preset``, and ``presetb`` through an inverter
     - the filter's switches need both polarities
   * - ``floor_settle``
     - ``settle``
     -
   * - ``coarse_code[5:0]``, ``mon_dither[2:0]``
     - ``c5`` to ``c0``, ``d2`` to ``d0``
     - most significant bit first
   * - ``arm``, ``clear``, ``sel_ext``
     - ``arm``, ``clear``, ``sel_ext``
     -
   * - ``hit[15:0]``
     - ``q15`` to ``q0``
     - ``hit[i]`` is ``qi``

The benches drive ``ref`` and ``refb`` through a kit buffer (``BUFx2_ASAP7_75t_R``) on the IP's supply, and the
preset and ramp benches drive ``preset``, ``presetb`` and ``settle`` the same way. The chip should do the same.

Analog top cell
~~~~~~~~~~~~~~~

.. list-table:: ports of ``skovel``
   :header-rows: 1

   * - port
     - direction
     - domain
     - function
   * - ``ref``
     - in
     - reference
     - 250 MHz reference into the phase detector
   * - ``refb``
     - in
     - reference, inverted
     - retime clock of the monitor, the complement of ``ref``
   * - ``band3`` to ``band0``
     - in
     - static
     - oscillator band, 15 fastest
   * - ``icp3`` to ``icp0``
     - in
     - static
     - pump code, binary-weighted units of 2 µA, driven to 0 by the logic while preset
   * - ``m3`` to ``m0``
     - in
     - static
     - divide ratio M of the counter, N = 2M
   * - ``preset``, ``presetb``
     - in
     - static
     - high (low) holds vc and C1 at vdd/2 with the loop open
   * - ``settle``
     - in
     - static
     - high lets the oscillator's five-fold copy drive the floor current's gate
   * - ``ext``
     - in
     - clock under test
     - external clock for the monitor
   * - ``sel_ext``
     - in
     - static
     - high measures ``ext``, low the loop's own monitor tap
   * - ``arm``, ``clear``
     - in
     - reference, rising edge
     - enable of the monitor gate, and clear of its start and stop levels
   * - ``c5`` to ``c0``
     - in
     - reference, rising edge
     - coarse line code
   * - ``d2`` to ``d0``
     - in
     - reference, rising edge
     - setting of the stop edge's dither cell
   * - ``q0`` to ``q15``
     - out
     - ``refb``, rising edge
     - retimed Vernier thermometer, ``q0`` the first cell
   * - ``out``
     - out
     - N × 250 MHz
     - PLL output, sized for a 20 fF load
   * - ``fb``
     - out
     - 250 MHz in lock
     - output divided by 2M
   * - ``vctrl``
     - out
     - analog
     - oscillator control voltage, for observation only
   * - ``vdd``, ``vss``
     - supply
     -
     - 0.7 V supply and ground

``skovel`` has the parameter ``wire`` (default 1), which scales the estimated wire load of the ring and the Vernier
line in simulation and is 1 for the chip. Any load on ``vctrl`` adds to the filter's C3 of 98.9 fF and moves its
pole, so ``vctrl`` should stay unconnected outside a test. ``out`` is the only output meant for the clock tree.

``skovel_loop`` carries the loop's ports of the table above (``ref``, the codes, ``preset``, ``presetb``, ``settle``,
``out``, ``fb``, ``vctrl`` and the supply) and adds ``mon``, the monitor tap of the output buffer. ``monitor`` carries
the monitor's ports and takes the tap as ``clk`` and the retime clock as ``retime_clk``. ``skovel`` joins ``mon`` to
``clk`` and ``refb`` to ``retime_clk``. A chip that uses only the loop places ``skovel_loop`` and leaves ``mon`` open.

Control logic
~~~~~~~~~~~~~

.. list-table:: ports of ``skovel_ctrl``
   :header-rows: 1

   * - port
     - direction
     - width
     - domain
     - function
   * - ``ref_clk``
     - in
     - 1
     - reference
     - 250 MHz reference, clocks every flop but the lock detector's Gray counter
   * - ``rst_n``
     - in
     - 1
     - asynchronous
     - reset, active low, asserted at once and released through two flops
   * - ``fb``
     - in
     - 1
     - fb
     - divided output, clocks only the Gray counter
   * - ``band``
     - out
     - 4
     - reference
     - oscillator band
   * - ``icp``
     - out
     - 4
     - reference
     - pump code of ``band`` from the pump table, 0 while ``preset`` is high
   * - ``m``
     - out
     - 4
     - reference
     - divide ratio, 6 to 10
   * - ``preset``
     - out
     - 1
     - reference
     - loop open with vc at vdd/2
   * - ``floor_settle``
     - out
     - 1
     - reference
     - fast settle of the floor current, high in reset and for the first 40 cycles of every preset
   * - ``hit``
     - in
     - 16
     - reference, half cycle
     - retimed Vernier thermometer
   * - ``coarse_code``
     - out
     - 6
     - reference
     - coarse line code
   * - ``mon_dither``
     - out
     - 3
     - reference
     - dither setting, 0 outside the step calibration
   * - ``arm``
     - out
     - 1
     - reference
     - monitor armed
   * - ``clear``
     - out
     - 1
     - reference, both edges
     - high in IDLE, and high in the first half of every armed cycle
   * - ``sel_ext``
     - out
     - 1
     - reference
     - SEL_EXT of MON_CTRL
   * - ``reg_we``, ``reg_addr``, ``reg_wdata``
     - in
     - 1, 6, 16
     - reference
     - register write, taken at the rising edge where ``reg_we`` is high
   * - ``reg_rdata``
     - out
     - 16
     - combinational
     - the register at ``reg_addr``
   * - ``locked``
     - out
     - 1
     - reference
     - LOCKED
   * - ``fail``
     - out
     - 1
     - reference
     - FAIL, the loop is held open after two failed searches

Clocks and timing
-----------------

.. list-table:: clocks
   :header-rows: 1

   * - clock
     - frequency
     - source
     - clocks
   * - ``ref``
     - 250 MHz
     - chip
     - phase detector and the control logic
   * - ``refb``
     - 250 MHz
     - chip, inverted ``ref``
     - the monitor's retime flops
   * - ``out``
     - N × 250 MHz, N = 12 to 20
     - oscillator and buffer
     - the chip's clock tree
   * - ``fb``
     - out / N, 250 MHz in lock
     - counter in ``skovel``
     - phase detector and the Gray counter of the lock detector
   * - ``ext``
     - clock under test
     - chip
     - the monitor's gate while SEL_EXT is set

.. list-table:: ratios
   :header-rows: 1

   * - M
     - N
     - output, GHz
     - period, ps
   * - 6
     - 12
     - 3.0
     - 333.3
   * - 7
     - 14
     - 3.5
     - 285.7
   * - 8 (reset)
     - 16
     - 4.0
     - 250.0
   * - 9
     - 18
     - 4.5
     - 222.2
   * - 10
     - 20
     - 5.0
     - 200.0

The chip's timing constraints must carry the following exceptions.

- The Gray counter runs on ``fb`` and is sampled by two synchroniser stages on the falling edge of ``ref_clk``, 2 ns
  from the aligned edges in lock. The path into the first stage is timed as a half-cycle path from ``fb``.
- The retime flops load ``q`` on the rising edge of ``refb`` and the logic registers ``hit`` on the next rising edge of
  ``ref_clk``, so ``q`` to ``hit`` is a half-cycle path.
- ``clear`` is combined from flops on both edges of ``ref_clk`` so that it has no glitch, and must be timed at both
  edges.
- ``rst_n`` is asynchronous at assertion and synchronised at release. The Gray counter takes the raw reset, because
  its first count is used only 50 cycles after release.

Supply and power
----------------

The IP runs from one supply of 0.7 V ±5 % (0.665 to 0.735 V) over 0 to 100 °C. The specification's power limit is
14 mW at typical, at 4 GHz, with the monitor idle.

.. list-table:: power at 4 GHz, mW unless marked
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - bench
   * - whole IP in lock, monitor idle, transistors
     - 0.626
     -
     -
     - power (CI run)
   * - control logic at 250 MHz, locked loop, idle monitor (flow's fast corner)
     - 0.291
     -
     -
     - flow
   * - total, as the power row judges it
     - 0.917
     -
     -
     - power (CI run)
   * - oscillator and buffer
     - 0.573
     - 0.441
     - 0.782
     - osc
   * - pump, µW
     - 23.4
     - 22.6
     - 28.7
     - pump, run by hand
   * - bias, µW
     - 28.8
     - 28.0
     - 35.7
     - pump, run by hand
   * - dividers at M = 8, µW
     - 8.20
     - 7.41
     - 9.64
     - divider, run by hand
   * - detector, µW
     - 1.05
     - 0.99
     - 1.24
     - spur

The monitor's power while it measures is not known. A 10 mV, 100 MHz sinusoid on vdd gives
4.73, 5.09 and 5.39 ps TIE peak-to-peak at tt, ss and ff (supply bench, vctrl held) against the specification's
25 ps.

The logic brings the floor current to its final value at every preset, so the supply's ramp does not matter as long
as ``rst_n`` is held until the supply is up. After ramps of 1 µs to 1 ms the floor current in the search's first
count is within -0.080, +0.148 and -0.191 % at tt, ss and ff (ramp bench). A 1 µs dip to 0.5 V that the logic does
not see moves the floor by up to -4.75, -2.73 and -7.92 %, and it takes 9.1, 9.0 and 8.1 µs to return within 0.5 %
(ramp bench). The loop treats that as a slow disturbance, and a loss of lock brings the preset back, but a chip
with a supply monitor should assert ``rst_n`` through a dip.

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
     - [3:0] divide ratio M. A write outside 6 to 10 is refused and sets M_REFUSED. A legal write restarts the
       search from PRESET.
   * - 0x01
     - STATUS
     - r
     - 0x0080
     - [0] LOCKED, [1] FAIL, [7:4] band, [11:8] pump code in use (0 while preset), [14:12] sequencer state
       (0 PRESET, 1 SEARCH, 2 LOCK_WAIT, 3 LOCKED, 4 FAILED)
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
     - [3:0] pump code of band 0 to 15. A write of 0 is refused and sets PUMP_REFUSED.
   * - 0x20 to 0x30
     - HIST0 to HIST16
     - r
     - 0
     - [11:0] histogram bin 0 to 16

Every write of MON_CTRL sets RUN, SEL_EXT and HOLD together, so each write must carry the RUN, SEL_EXT and HOLD in
use. The pump table's reset value comes from ``rtl/pump_table.svh`` (code 9, 8, 7 and 7 for bands 0 to 3 and 6 for
the rest), generated from the typical corner's pump and oscillator benches.

Start-up
--------

.. list-table:: start-up sequence
   :header-rows: 1

   * - step
     - action
     - duration
   * - reset
     - ``rst_n`` low, the logic in PRESET with ``preset`` and ``floor_settle`` high
     - as long as the chip holds it
   * - preset
     - vc and C1 held at vdd/2, ``floor_settle`` high for the first 40 cycles
     - 50 cycles (200 ns)
   * - band search
     - loop open, for bit 3 down to 0 an 8-cycle settle and a 64-cycle count of fb, then the nearer of b and b + 1
     - 4 or 5 counts of 72 cycles (1.15 or 1.44 µs)
   * - wait for lock
     - loop closed with the band's pump code from the table, lock after three 32-cycle windows that each count
       exactly 32
     - 96 cycles or more (0.38 µs), time-out 500 cycles (2 µs)
   * - locked
     - ``locked`` high, loss of lock watched by a running total and by the windows
     - until a loss of lock or a write of M

The cycle counts are those of ``rtl/sequencer.sv`` and ``rtl/band_search.sv``. A search that ends outside a count of
58 to 74, or a lock that does not come within the time-out, starts one more search from the preset. The second
failure enters FAILED with ``fail`` high and the loop held open at vdd/2, and only a legal write of M leaves it. A lock
that has held for 500 cycles restores the retry.

The lock time from the release of reset to LOCKED, over N = 12 to 20, is at most 2.08, 2.21 and 2.08 µs at tt, ss and
ff (model bench, with the cold start of ``rtl/`` around the real-number models). The cold start writes M four cycles
after reset, which restarts the preset, and the phase error is within 10 ps 0.25 to 0.53 µs after the loop closes.
The specification's limit is 3 µs.

A legal write of M clears LOCKED and FAIL in any state, stops the monitor and starts again from the preset. Loss of
lock does the same without the write. A chip that runs at 4 GHz needs no write after reset.

Running the monitor
-------------------

The monitor measures the period of the loop's own output (SEL_EXT = 0) or of ``ext`` (SEL_EXT = 1). It arms only
while LOCKED, because its logic runs on the reference. Each armed reference cycle gives one sample, the number of
Vernier cells whose threshold the period exceeds over the frozen coarse delay.

.. list-table:: monitor sequence
   :header-rows: 1

   * - step
     - write
     - wait for
     - duration
   * - arm
     - MON_START if the climb should not start at code 0, then MON_CTRL = 0x01 (0x03 for ``ext``)
     - MON_STATUS state 3 (VDL)
     - one cycle a code in DLL, 18 cycles a code in CENTRE
   * - calibrate
     - MON_CTRL = 0x11 (0x13 for ``ext``)
     - MON_STATUS CAL_DONE
     - 65,538 cycles (262 µs)
   * - histogram
     - none, it restarts empty at the end of the calibration
     - MON_STATUS DONE
     - 4,095 cycles (16.4 µs) or more
   * - read
     - none
     - none
     - ERRORS, MON_STATUS, CAL_UPPER_LO to CAL_CODE, HIST0 to HIST16
   * - next histogram
     - MON_CTRL = 0x09 (0x0B for ``ext``), RUN and CLEAR
     - MON_STATUS DONE
     - as above

In DLL the code climbs one a cycle from MON_START and freezes at the first sample whose first cell reads 0. CENTRE
backs off from one below the frozen code until 16 samples average 5 ones or more. In VDL the code moves up on a
sample of 16 ones and down on a sample of 0 ones, and each move clears the histogram. The histogram stops counting
and DONE is set when any bin reaches 4,095, and it is held until CLEAR is written or the monitor drops to IDLE on a
loss of lock or a write of M. A write of MON_CTRL = 0x00 stops the monitor and keeps the histogram for reading.

The step calibration runs 65,535 counted cycles at the VDL code k and at k - 1 in a pseudo-random order, and sums the
ones of each code into CAL_UPPER and CAL_LOWER. The sums are read in two halves each, so they must be read while CAL
reads 0. A write of CAL outside VDL, at code 0 or during a calibration is refused and sets ARM_REFUSED. START_ERROR
means the first sample of the climb already read 0 in its first cell, so the climb started past the edge (a
MON_START too high). RANGE_ERROR means the climb reached code 63 without a freeze. Both return the monitor to IDLE.

Reading the monitor
-------------------

Software turns the registers into a reading with the ``readout`` package at the root of the tree. The step is
s = T / (k·r + m - 1/2), with T the period of the clock under test, k = CAL_CODE, m = CAL_UPPER / 32,767 and
r = CAL_LOWER / 32,768 - m. The reading is the peak-to-peak period jitter 2√2 · s · √(σ² - 1/12), with σ² the
variance of the histogram in bins, which is exact for a sinusoidal period modulation. A histogram within one bin's
quantisation reads 0, the monitor's floor.

The command takes the registers as read off the chip and the clock's period in ps::

    python3 -m readout REGISTERS --period-ps PERIOD

REGISTERS is a text file of ``NAME = VALUE`` lines (decimal, or hexadecimal with 0x, with ``#`` comments) or a JSON
object of the same names. It must hold ERRORS, MON_STATUS, CAL_CODE, HIST0 to HIST16, and each sum either in its two
halves (CAL_UPPER_LO and CAL_UPPER_HI) or whole (CAL_UPPER). Other registers of the map may be given and are checked
for their width only. A value with a bit that its register does not have, an unknown or repeated name or a missing
register stops the command with exit status 2. The same reading is available in Python as
``readout.registers.read(readout.registers.load(path), period_ps)``.

.. list-table:: checks, each of which refuses a reading
   :header-rows: 1

   * - check
     - refuses when
     - action
   * - CAL_DONE
     - MON_STATUS[15] is 0, so the sums are partial or from no calibration
     - calibrate in VDL
   * - CAL_CLIP
     - ERRORS[5] is 1, a calibration sample had 0 or 16 ones and the sums are biased
     - clear the flag and calibrate again
   * - START_ERROR, RANGE_ERROR
     - ERRORS[3] or ERRORS[4] is 1
     - clear the flag and arm again
   * - histogram held
     - the monitor is not in IDLE and DONE is 0, so the bins were read while counting
     - wait for DONE or stop the monitor
   * - registers
     - bin 0 or 16 holds samples (HOLD set with the edge outside the window), fewer than 2 samples, a sum outside the
       window, CAL_CODE 0, or a mean bin that does not rise from k to k - 1
     - arm and calibrate again

A refused reading prints every check and exits with status 1. A reading prints the checks and these figures, and
exits with status 0.

.. list-table:: figures printed
   :header-rows: 1

   * - name
     - meaning
   * - ``reading_ps``
     - peak-to-peak period jitter, ps
   * - ``step_ps``
     - calibrated Vernier step, ps
   * - ``span_bins``
     - distance from the lowest to the highest occupied bin
   * - ``sigma_bins``
     - standard deviation of the histogram, bins
   * - ``samples``
     - samples in the histogram
   * - ``cal_code``
     - base code k of the calibration
   * - ``mean_bin``
     - mean bin m at code k
   * - ``unit_bins``
     - rise r of the mean bin from k to k - 1, the coarse unit in steps

The following is an example input made for this guide, not a measurement. Its registers were worked out for an ideal
line (a 2.75 ps step and a 7.9 ps coarse unit at k = 30) and a 4 GHz clock with a 20 ps peak-to-peak sinusoidal
period modulation and 0.3 ps rms of random period jitter, in the calibration order of the logic. It is kept as
``tests/cases/readout_example.txt``::

    ERRORS = 0x0000
    MON_STATUS = 0xC0F7
    CAL_UPPER_LO = 0xA1F2
    CAL_UPPER_HI = 0x0002
    CAL_LOWER_LO = 0x1124
    CAL_LOWER_HI = 0x0004
    CAL_CODE = 30
    HIST0 = 0
    HIST1 = 187
    HIST2 = 4095
    HIST3 = 2104
    HIST4 = 1752
    HIST5 = 1653
    HIST6 = 1688
    HIST7 = 1878
    HIST8 = 2681
    HIST9 = 2650
    HIST10 = 0
    HIST11 = 0
    HIST12 = 0
    HIST13 = 0
    HIST14 = 0
    HIST15 = 0
    HIST16 = 0

MON_STATUS 0xC0F7 is CAL_DONE, frozen code 32, coarse code 30, DONE and VDL. The sums are 172,530 and 266,532, so
m = 5.265 and r = 2.869. With M = 8 the period is 250 ps::

    $ python3 -m readout registers.txt --period-ps 250
    pass  CAL_DONE: set
    pass  CAL_CLIP: clear
    pass  START_ERROR: clear
    pass  RANGE_ERROR: clear
    pass  histogram held: DONE or IDLE
    reading_ps = 19.96
    step_ps = 2.753
    span_bins = 8
    sigma_bins = 2.580
    samples = 18688
    cal_code = 30
    mean_bin = 5.265
    unit_bins = 2.869

On the schematic, with the state machine reading the measured transfer of each corner, the worst reading of a 20 ps
modulation of a 4 GHz clock over four rates and eight phases is off by -1.81, -2.41 and +1.66 ps at tt, ss and ff,
against the specification's ±4 ps, and the in-place step reads 4.6 to 7.2 % below the step of the cell thresholds
(monitor bench, Skovel datasheet, section Jitter monitor). A 24 ps modulation clipped 4 of 48 calibrations at tt and 3
at ff in that bench, so CAL_CLIP must be read with every calibration. With the seeds of the mismatch run applied, the
worst reading at tt is off by -5.17 ps (seed 108, one seed of eight outside ±4 ps), which is an open item (monitor
error budget, same section). The reading has been characterised only on a 4 GHz clock.
