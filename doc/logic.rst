Control logic
=============

The control logic is not built yet. This page holds the rules that it must keep, so that the logic bench can be
written against them. The logic is synthesisable SystemVerilog clocked by the 250 MHz reference with one asynchronous
active-low reset, one module a file under ``rtl/``.

Sequencer
---------

After reset the sequencer waits 50 cycles (200 ns), runs the band search, closes the loop with the band's pump code
from the register table and waits for lock. The wait has a 2 us time-out, after which it searches once more and then
reports FAIL. On loss of lock it searches again.

The wait covers the start-up seen in the transistor runs. After a supply ramp the ring still speeds up by 0.5 % over
16 ns at 60 ns, and by less than 0.01 % at 120 ns, and the pump's replica amplifier takes about 100 ns to settle.

A write of M clears LOCKED and restarts the band search, because the new ratio can need a different band and pump code
even when no cycle is slipped.

Band search
-----------

The loop is opened with vc preset to vdd/2. For bit 3 down to 0 the bit is set, 8 cycles are waited and fb edges are
counted for 64 reference cycles. The bit is kept if the count is below 64. Binary search ends on the highest band below
the target, so the last step counts bands b and b + 1 and keeps the one whose count is nearer 64. The search fails if
that count is more than 4 away from 64.

Lock detection
--------------

The feedback clock only clocks a 4-bit Gray counter. The reference domain samples it on the falling edge of the
reference, 2 ns from the aligned edges in lock, through two-flop synchronisers, and the flow times that path as a
half-cycle path.

Lock is declared after three 32-cycle windows that each count exactly 32. From then on a signed running total of fb
edges less reference cycles is kept, and loss of lock is reported when it moves by two. A slow frequency error, such as
a loop pinned 1.2 % low, is caught this way although its windows alternate between 31 and 32.

Monitor state machine
---------------------

The monitor arms only while the loop is locked. It drops to IDLE and clears on loss of lock or a write of M. In DLL the
coarse code climbs from 0 by one step a reference cycle and freezes on the first change of hit[0] from 1 to 0. A hit[0]
of 0 at code 0 is an error, and the code saturates at 0 and 63. It then backs off to put the Vernier interval near the
centre of the window and takes one sample a reference cycle into 17 bins of 12 bits. It recentres by one code and
clears when a sample reads all ones or all zeros.

Every bin stops counting when any bin reaches 4,095. A done flag is then set and the histogram is held until it is
cleared, so a reading taken later is never one of saturated or wrapped bins.
