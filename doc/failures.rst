Design failures
===============

Each entry is a failure met while designing, with its cause and the fix taken. Entries are grouped by block.

Oscillator and buffer
---------------------

Ring would not tune
   The first ring (4 and 6 fins, 175 fF a node) ran at 0.4 GHz with its virtual supply at vdd, so the tail had no
   control. The ring was made far stronger in slvt devices and the node capacitors were sized from I = 3 C V f.

Little tuning range
   The virtual supply sat at 0.62 to 0.65 V, so the tail was in triode and vctrl moved the frequency by only 2.5 %.
   A wider ring brought the virtual supply down to about 0.45 V.

Compressed top of the tuning curve
   A 2-fin mirror diode compressed the top of the curve. The mirror was widened to 36 and 144 fins.

Narrow bands at ss
   Each band spanned only 6 to 9 % of its centre at ss against 20 % at tt, because the V-to-I gain falls at ss (a
   narrower window, a weaker device and the resistor 1.2 times higher). The V-to-I share of the ring current was raised,
   source degeneration was added and the ring and mirror were widened for headroom. Bands now span at least 10.9 % at
   ss, at the cost of a Kvco near 6 GHz/V at tt.

First range runs (design review R5)
   Before the bank was sized, bands 0 and 15 were run at ss and ff with a PMOS diode fed by an ideal 2 uA source in
   place of the bias cell. Band 0 at ss gave 1.674, 1.786 and 1.901 GHz at vctrl 0.2 V, mid-window and vdd - 0.2 V,
   band 15 at ss 5.127, 5.410 and 5.683 GHz. At ff band 0 gave 2.501, 3.081 and 3.749 GHz, band 15 7.450, 8.934 and
   10.515 GHz. The ring's spread between ss and ff was 1.65 to 1.72 at mid-window and the ss span only 6 %, which
   drove the V-to-I change above.

Aborted transients
   ngspice stopped with "timestep too small" at the bias nodes with 2 and 4 ps steps on the first oscillator's bias.
   With the 1 MOhm and 4 pF floor filter and the timed bias copy, 240 ring runs at 2 and 2.5 ps ran clean at every
   corner and with doubled wire loads, and the oscillator benches now use 2 ps.

Pump code on a rounding edge
   At a 2 ps step Kvco at tt read 5.998 GHz/V against 6.001 at 1 ps, which would turn the loop bench's pump code
   round(27/Kvco) from 4 into 5. The Kvco runs keep 1 ps. The code rests on numerical noise there.

Shorter windows move the figures
   A 10 ns supply settle read 5.10 ps of TIE against 4.82 ps at 20 ns, and ring runs shorter than 2.3 ns read up to
   0.1 % fast, because the ring still slows inside the window. The windows were kept.

TIE inflated by a slow bias filter
   A 25 ns filter on the floor-current gate left a slow drift that added about 8 ps of TIE with no supply ripple at all.
   It was shortened to 5 ns, and the supply bench settles for 20 ns before it measures.

Too few edges in the slowest bands
   Band 0 at ss gave only 3 edges in a 1.8 ns window. Bands 0 to 3 now run for 3.0 ns.

Bands out of order read as overlap
   The overlap figure took each pair of adjacent bands as (top of the lower band - bottom of the upper band) over the
   lower band's span. With the most significant capacitor of one bank at half its weight, band 8 ran from 3.102 to
   4.793 GHz and band 7 from 3.173 to 4.827 GHz at tt, which read as an overlap near 100 %, although the binary search
   needs every band above the one below it. The figure now fails when an upper band's top or bottom does not lie above
   the lower band's. A planted fault with that capacitor was caught this way at tt, but the fault kept in the
   configuration is the floor filter's capacitor returned to ground, which the shorter supply bench catches.

A band past its window
   A band far below the design range (a crossing, or a capacitor ten times too large) can be too slow for the fixed
   2.3 or 3.0 ns run, which then stopped the bench with too few edges. A run with fewer than four edges after settling
   now runs once more, for at least twice its length or six of its own periods.

Range at ff and hot
   With the cell before the floor reference, band 0 at 0.2 V ran at 3.279 GHz at ff, 0.735 V, 100 °C and 3.182 GHz at
   0.665 V (make crossings), because the frequency rose with temperature through the bias current. With the
   reference, band 0 at 0.2 V runs at 2.620 GHz at ff and 100 °C in hand runs of the oscillator deck.

Fast-settle copy that never drove the floor's gate
   The first copy of the floor mix had its gate pass device wired with gate and source swapped, so the copy never
   conducted and the floor's gate sat about 0.2 V high for the whole fast phase. In a power-up run at tt and 0 °C the
   ring had not started 150 ns after the ramp, while the oscillator bench's operating-point runs were unaffected.
   Wired as intended, the gate is within 0.5 mV of its final value at 50 ns at every corner at 0 and 100 °C.

Floor gate low after power-up
   The copy set the floor's gate to the mix voltage, while gate leakage through the 1 MOhm resistor holds its final
   value 0.2 to 0.5 mV higher, so the floor current was 0.34 to 0.56 % high 50 ns after a ramp and settled over 4 us.
   The copy's diode has one fin over five times the mix diode, which leaves -0.09 to +0.14 mV.

Too few edges at ss after the floor reference
   With the floor taken mostly from the VGS/R reference, the floor falls when hot. At ss and 100 °C band 0 at vctrl
   0.2 V runs at 1.42 GHz and band 7 at 2.19 GHz, and the 3.0 and 2.3 ns runs gave three edges after settling. The
   oscillator runs now run such a point once more for long enough, in the model bench's table as well.

Band search at N = 12 at ff
   With a flat temperature coefficient band 0 at the preset runs at 3.38 to 3.42 GHz at ff at every temperature, a
   count of 72, and the search failed at more than 4 counts from 64. The cell before the floor reference met it
   only at 0 °C. At doubled wire loads the old cell's count was 68 and the model's cold start asserted FAIL at
   3.386 us. The search's limits are now the end bands' reach from the preset (58 to 74), and N = 12 locks at ff in
   2.08 us in the model.

Three-point oscillator table
   A model table with three points a band (0.2, 0.35 and 0.5 V at tt) gave Kvco 4 to 5 % lower and bandwidths 5 %
   lower than four points, and the lock time at N = 12 one window longer. The model bench keeps four points.

Drift runs at 0.02 %
   The fixed-band runs over temperature and supply took secant steps from the corner's vctrl and vctrl + 20 mV, about
   four ring runs a point, and the bench cost 219 to 259 CPU s on a loaded machine. The second step is now aimed with
   the corner's Kvco, which needs about two runs a point (120 to 136 CPU s).

Floor-current noise above the loop bandwidth
   The floor current's gate filter of 20 kOhm and 0.25 pF (a 32 MHz pole) passed 132 pA/sqrt(Hz) to the ring at
   10 MHz, from the filter resistor (92), the bias cell (about 93) and Nfix itself (8), about 17 ps rms of estimated
   jitter at tt. The filter is now 1 MOhm and 4 pF (40 kHz), which leaves 8 pA/sqrt(Hz) and about 1.6 ps.

Anti-parallel diodes as a fast-settle path
   Four-fin slvt diodes across the 1 MOhm resistor left the floor current 99.9 % low at 60 ns and 83 % low at 1 us
   after a supply ramp, because the bias cell's 20 uA cannot discharge 4 pF and the diodes stop conducting 0.1 to
   0.2 V early. A timed copy of the bias cell now drives the gate for the first 45 ns.

PMOS pass device to the floor gate
   A PMOS switch from the bias copy stalled near 0.37 V for lack of gate drive, and its leakage from a floating node
   moved the gate by 4.4 mV. An NMOS switch held at -0.37 V gate-source leaks 26 uV at ff and 100 °C.

Offset of the bias copy
   A sink mirrored with its drain 0.1 V above the bias diode left the floor gate 1.8 mV off at ff (2.7 % of the
   floor current). Copying both bias branches, resistor included, brings the error to 0.1 %.

A larger floor filter
   A 2 MOhm filter resistor would cut its noise to about 0.85 ps, but gate leakage then leaves a floor residual of
   0.3 to 0.8 % that drifts over 8 us. The 1 MOhm value was kept.

Weak reference temperature coefficient (study)
   In the study of a VGS/R reference for the floor, a sense device at about 1.4 uA a fin sat near its zero-TC point,
   so its current fell only 6 % from 0 to 100 °C, and with its follower node at 0.6 V the PMOS mirror left saturation
   at 0.665 V. In weak inversion (96 fins at about 0.1 uA a fin) under a wide slvt follower it fell 33 %, with the
   follower node near 0.37 V.

Reference start-up that never released (study)
   A start-up detector on the reference's resistor node (about 0.19 V when running) never released, and one on the PMOS
   gate kicked during operation because that gate runs at 0.36 to 0.45 V. The detector senses the follower's gate,
   which sits at 0.27 V or more when running, so the start signal stays under 30 mV in operation.

Fast settle lost on a slow supply ramp
   The floor's fast settle was enabled by a 650 kOhm and 0.1 pF timer on the supply, and the timer follows any ramp
   slower than its 65 ns. After a 1 us ramp at ss and 100 °C the enable peaked at 0.092 V, the copy never drove the
   floor's gate, and the 4 pF capacitor to vdd held the gate-source voltage near zero, so the floor current was 0.3 %
   of its final value when the band search started and 1.4 % when it ended. Every bench had used a 200 ps ramp. The
   timer was removed and the copy now follows the logic's floor_settle, held through reset and the first 40 cycles of
   every preset. After ramps of 1 us to 1 ms and a 1 us dip to 0.5 V the floor is within 0.2 % of its final current
   in the search's first count at every corner (ramp bench).

Bias and charge pump
--------------------

Kit buffer convergence
   The kit buffer took 27 iterations a step because the default abstol is too tight for its fine parasitic network.
   The pump bench sets abstol=1e-10.

Long one-sided pump windows
   The transient stopped on "time step too small" at the first switch edge whenever the dump node collapsed during a
   long window with only one switch on. The up current is now measured at DC, and the window with both switches on
   runs as short transients from the idle operating point.

Replica amplifier out of saturation
   A single-stage NMOS-pair amplifier left its pair in triode at vc = vdd - 0.2 V, and the dump node sat 46 mV below
   vc at tt. Low-threshold loads and a second stage that sets the sink gate separately fixed it.

Switch charge on the dump node
   Switch charge moved the dump node by 1.7 mV, which the amplifier turned into 1.1 to 1.7 % mismatch. The dump
   capacitor was raised from 50 to 200 fF with 20 kOhm and 1 pF compensation, and the worst mismatch fell to 0.74 %.

Bias stuck at zero
   Without the start-up device the bias stays at 60 pA after a supply ramp. The start-up device is kept, and the pump
   bench's start-time figure shows the case.

Dividers
--------

No operating point
   TSPC nodes float inside a feedback loop, so gmin and source stepping both fail. The divider bench ramps the supplies
   from 0 V over 200 ps.

Stale results
   A run read an old results file after ngspice had failed. The bench now deletes the data and log before each run and
   checks the log for an abort and for the end time.

Time step too small
   Runs stopped on a 0 V source driving only a gate and inside the kit buffer's input network at ff, because ngspice's
   default charge tolerance (10 fC) is far above the charge on sub-femtofarad nodes. chgtol=1e-16 fixed every case.

Counting the last edge
   The first counting code rejected valid data because the last output edge follows the last clock edge. It now allows
   up to one clock period.

Fastest ring not at a sign-off corner
   Band 15 with vctrl at the supply runs faster hot than cold at ff (12.63 against 12.15 GHz with the cell before the
   floor reference), so the ring's highest frequency lies at a crossing, not at the ff corner. The crossings
   configuration has a crossing at ff, 0.735 V, 100 °C with fast passives, and the divider bench runs there on the
   ring's own clock at band 15 with vctrl at the supply.

Detector, filter and spur bench
-------------------------------

Operating point with kit buffers
   With the kit buffer's milliohm wires the plain operating point goes to NaN on the first iteration, depending on node
   order. The spur bench first solved a seed operating point with rshunt=1e8 and passed it as .nodeset lines to the
   real run. This worked at tt and ss. At ff the lock run's operating point still went to NaN in the reference buffer
   with the filter nodes held, also with abstol at 100 pA.

Shunted seed point metastable
   The shunted seed point left the detector metastable (up and dn at 0.41 V) and the pump's replica amplifier with its
   sinks off, which took about 100 ns to recover, longer than the 33 ns lock run. At ff the down current stayed near
   zero and the offset search failed. The seed is now a 300 ns power-up with the supplies ramped over 200 ps, vc held
   at vctrl and the clocks at rest, and every node but the three filter nodes is held at its end in the lock runs.
   The bench fails if the pump's dump node ends more than 1 mV from vc (50 to 60 µV is seen). ff now gives -103.5 dBc.

Time step collapse from a cold start
   Starting the lock run with uic, or from a supply ramp, dropped the step to about 0.02 ps in quiet intervals and the
   run stalled with the default abstol of 1 pA. Gear integration and xmu=0.45 did not help. With abstol at 100 pA the
   power-up seed runs at a 20 ps maximum step, and the lock runs start from its end.

Shunt resistance in the result
   Keeping rshunt=1e10 in the lock run moved the static offset from -2.1 to -6.2 ps and the spur to -69 dBc at tt.
   The shunt is used only for the seed point.

Detector pulses too long
   With a four-inverter delay chain in the reset path the pulses were 77 ps. The chain was removed, because the reset
   loop alone gives 44 ps at tt. At ss the pulse is 60 to 62 ps, outside the planned 30 to 50 ps, which is still open.

Power-up at long steps
   The spur bench's 300 ns power-up at 100 and 500 ps maximum steps stopped with "timestep too small" in the kit buffer
   (xref.n_m0_g) during the ramp. It now runs the ramp and 2 ns at 20 ps and restarts from those node voltages for
   298 ns at 100 ps. The end state is within 7 uV of the single run (on the floating preset divider) and the spur
   figures are unchanged.

Spur at the numerical floor
   The ripple at balance read 0.84 uV at 2 ps and 14 uV at 5 ps against 1.50 uV at 1 ps, so the lock runs keep 1 ps.

Output pair skew
   A minimum-length pass gate made up lead upb by 4 ps. A 56 nm pass gate brings the skew under 0.5 ps.

Preset voltage low at ss
   The preset divider landed 11 mV low at ss because its PMOS switch was weaker. The PMOS now has 12 fins against the
   NMOS's 8.

Slow preset of C1
   Presetting only vc left C1 charging through R1, with a time constant of at least 144 ns at ss. A second pass gate
   now presets C1 directly.

Port list read from the netlist
   The spur bench copies the VCO's input device from the netlist under test, and its parser broke because the netlist
   that signoff writes turns ``params: wire=1`` into ``wire=1`` on the subcircuit line. The parser now skips every
   token that holds an equals sign.

Pump code fixed at 9
   The spur bench ran pump code 9, while the register table gives code 6 for the bands that reach 4 GHz at every
   corner. The bench now reads the band's code from the table.

Third lock run at ff
   The offset search took its first step from a fixed 18 uA, and at ff the detector gain was 23 uA, so the second run
   missed the 0.5 uV tolerance and a third 68,000-iteration run followed. The first step now comes from the up current
   measured at vctrl.

Monitor
-------

Coarse line tap load depends on the code
   With the taps feeding the transmission gates directly, the gates that are on add tree capacitance to half the taps,
   and at ff D(32) came out below D(31). Each tap now drives the tree through its own inverter.

Neighbour coupling in the selection tree
   Edges on adjacent taps overlap in time and coupled through idle multiplexer inputs, so even and odd codes differed.
   The tree takes the high code bits first, and the three levels where taps 1 to 4 units apart meet use tristate
   multiplexers with the enable device next to the output. A 3 % difference between even and odd steps remains at ff.

Start and stop skew from inner-node history
   The slave's clock devices sat at the output and the inner stack node was charged differently in the two gate flops,
   giving 1.3 ps of skew at 4 GHz and 2.2 ps at 5 GHz at ss. Clock devices now sit at the rails and data devices at
   the output, and the skew is under 0.4 ps at every corner.

Transient run twice
   ngspice -b runs the netlist's .tran a second time after a .control block. The coarse-line decks end the control
   block with quit.

Slow convergence with kit buffers
   The same 2 ns coarse-line deck took 44,000 iterations with kit buffers against 5,000 without. The cause was not
   found. The monitor benches set abstol=1e-10, which cut the iterations by three to four times.

Power-up glitch read as an edge
   From a zero start, a power-up glitch travels down the 65-unit line and was measured as its delay. The benches wait
   1.2 ns before the first edge.

Sense flop offset
   Clocked from the stop output tap, the StrongARM sense flop decided while the start edge was still moving and showed
   a -12 ps offset. It is now clocked from the input taps, with the slow element's first-stage output as the
   complement, and the offset is -5.6 ps at tt and -8.4 ps at ss.

Short first Vernier step
   Element 0 has a step of 1.8 ps at tt against 2.8 ps inside the line, because the kit buffer gives start_d and stop_d
   a different slope from the one inside the line. A matching element on each line ahead of cell 0 is the planned fix
   and is not made yet.

Singular matrix from a dummy gate
   A dummy MOS gate with drain, source and bulk on one rail made the matrix singular. It was replaced by a dummy
   inverter with a small local output net.

No operating point for the monitor
   The bistable latches defeat gmin and source stepping. Every monitor run starts from zero (uic) with clear held high
   and the supply ramped.

Slow convergence
   The default 1 pA abstol took three to four times the iterations. The monitor benches set abstol=1e-10.

Maximum step of the monitor run
   Steps of 5 to 10 ps gave "timestep too small" at the kit buffer inputs, and 1.25 ps would exceed the bench's 40
   minutes. The bench uses 2.5 ps, which was taken to move edges by 0.15 to 0.4 ps and D(0) by 0.27 ps. A later step
   series on one tt sample contradicts this (see Step convergence of the sample run).

Freeze check against u
   The check (k - 1) u < P <= k u failed on a line that is not exactly linear and ignored the offsets. The bench checks
   the frozen period against the measured D(k - 1) and D(k) and prints (k - 1) u and k u beside it.

Repeating modulation phases
   With modulation at exactly fref/8, eight samples repeat four phases and the reading is 4.1 ps off for ideal
   elements. The bench modulates at 0.306 fref so that phases do not repeat.

Monitor accuracy, attempt 1
   The tt run read 15.2 ps for a 20 ps peak-to-peak modulation, an error of -4.8 ps against +-4 ps. The step from the
   in-place calibration was 2.34 ps against 2.85 ps measured directly (-18 %). Two causes add. With 10 samples a code,
   quantisation alone put the histogram shift r at 3.4 bins against 3.08. The calibration T = k u + m s also assumes
   that the line has no offset, while the Vernier's first cell switches about 6.5 ps early and the gate adds about
   1.6 ps. With the directly measured step the same bins read 18.5 ps.

Monitor accuracy, attempt 2
   The in-place step s = T/(k r + m) multiplies the histogram shift r by k, which is about 30, so small errors in r
   grow. Ten samples a code of a sinusoid in two blocks put r 13 % high, and the formula was half a bin short, because
   a sample in bin b lies between the thresholds of cells b - 1 and b. The two codes now alternate every reference
   cycle with 14 samples each at a modulation rate of 9/28 of the reference, so both codes see evenly spaced phases,
   and the calibration uses the bin centre, s = T/(k r + m - 1/2). The tt run now reads 17.4 ps (error -2.6 ps, met).
   The rest of the error comes from a local unit 5 % above the line's average, the Vernier's first cell switching
   6.5 ps early and uneven Vernier cells, none of which the in-place calibration can see.

Truncation-error steps in the long run
   With a 10 to 20 ps maximum step and chgtol 1e-16 over the whole long run, the first cycle's interval at tt read
   12.54 ps against 14.16 ps at the fixed 2.5 ps step, and iterations fell by only 15 to 35 %, because the line's edges
   then ran at about 2 ps with a fifth of the points rejected. The long run keeps the fixed step wherever a source or
   the measured pair moves.

Divergence at a larger step
   With the default chgtol, any maximum step of 5 ps or more ended in "timestep too small" at a kit buffer's input gate
   within the first 100 ps. A ramped supply, gear, itl4=50 and forced 2.5 ps steps for the first 60 ps did not help.
   With chgtol 1e-16 a 10 ps step diverged on the retime edge at tt and between edges at ff. The quiet pieces of the
   long run use a 5 ps step, and no source moves in them.

Restart from node voltages
   wrnodev writes only circuit nodes, so a restart with uic left the devices' internal nodes at zero and put a 34 mV
   glitch on the next node. Each piece of the long run starts from an operating point with every node held by .ic,
   which restarts within 7 uV.

Idle edges of the clock under test
   With a free-running clock under test, the quiet stretch of a cycle took 1,900 iterations against 620 with a burst of
   six periods around the measured pair, because every idle edge through the kit buffer needs fine steps.

Monitor bench cost (finding F5)
   Pieces, quiet stretches at 5 ps and the burst cut the bench from 221,704 to 166,781 Newton iterations at tt.
   Running each sample on its own from a ready state of its code pair, with the clock under test reduced to the start
   and stop edges, then cut it to 79,684, and a floor on the sample span, shorter retime runs and one line code fewer
   to 77,491 (93,119 at ss, 78,038 at ff), about 1,400 to 1,700 CPU s a corner on a loaded machine against the 700 s
   aimed for. Over half of what is left is sample runs pinned at the 2.5 ps step. It stays open.

Sense flop follows its own latch
   From one shared ready state, 2 of 28 samples at tt read one bin off the chained run, although every interval agreed
   within 0.007 ps. In both, the deciding cell's sense flop met its two edges within its aperture and hung between the
   rails for 100 to 300 ps, and the way it resolved followed the load of its own latch, which holds the previous
   cycle's decision. The previous decisions are now copied into each ready state, and both samples read the chained
   bins.

Retime skip with a hanging sense flop
   Skipping to the retime edge while a sense flop still drifted cut the time it had to resolve. Such a sample now runs
   on in 0.2 ns pieces until nothing moves by more than 1 mV in 30 ps, or up to the retime edge.

Sense flop at rest between the rails
   When the start edge reaches a sense flop during its decision, it turns off the flop's discharge path, and the low
   output rests at 0.1 to 0.3 V. A test for the rails took every such sample as unsettled. The test is now the drift
   over the last 30 ps.

Vernier tail of the line runs at ss
   A fixed 0.35 ns for the Vernier to decide was too short at ss, where cell 14 decided at the end of the run. The line
   runs now allow 44 coarse units and run on in pieces while a hit still moves.

Sample run too short at ff
   The start and stop edges are a period apart at every corner, so 80 units of the fast ff line ended the sample before
   the Vernier decided in 30 of 32 ff samples, and each needed a second piece. The span now has a 0.62 ns floor, and 2
   ff samples run on.

Charge tolerance and step in the sample runs
   On a 2 ns stretch with switching, chgtol 1e-16 took 3,634 Newton iterations and a 5 ps maximum step 3,573, against
   3,163 at 2.5 ps with the default, because both rejected points. On one sample, chgtol 1e-16 also moved the interval
   by 0.47 ps and one bin. The sample runs keep 2.5 ps and the default charge tolerance.

Restart with uic from the saved nodes
   wrnodev writes 1,807 nodes against the circuit's 5,214 equations, so a uic start leaves the devices' internal nodes
   at zero and put up to 0.3 V on the first point. The pieces keep the held operating point, which costs 1.3 to 1.7 s a
   restart.

Lowest line code from power-up
   The lowest measured code starts from power-up, and at ff code 32 read a partial window that way against 16 hits
   after code 31. The line range keeps its lower end.

Step convergence of the sample run
   At maximum steps of 5, 2.5, 1.25 and 0.625 ps one tt sample's interval read 4.3, 24.5, 29.6 and 31.0 ps, with 4, 11,
   13 and 14 hits, and its start path arrived 8 ps later at 2.5 ps than at 0.625 ps. The points of the sample runs sit
   at the maximum step with no rejections, so the truncation-error control does not see this. The line runs use the
   same step, so the bench's choice of codes agrees with its own samples. Not mended, and listed in
   ``signoff/pending`` (monitor_step_error).

Monitor intervals short at a 2.5 ps step
   On six copied decks (three tt samples, one each at ss and ff, two line runs) the start path came out about 0.24 ps
   late a coarse unit at 2.5 ps, so intervals read 6.5 to 6.9 ps short at tt, 3.2 ps at ss and 9.9 ps at ff against a
   0.625 ps step, and the line run at code 28 6.7 ps short, while code 0 agreed within 0.06 ps. The truncation check
   never acts, because the default chgtol is far above the node charges, so trtol 1 or 2 and reltol 1e-4 gave the
   same points, gear was worse, and chgtol 1e-16 with trtol 1 rejected enough points to cost as much as a fine step.
   A 0.714 ps maximum step comes within 0.2 ps of the 0.625 ps result at every corner, for about 2.6 times the
   iterations of a sample or line run, which would take the bench to about 2.2 times its cost (about 100 CPU minutes
   more over the three corners). The 0.625 ps result is itself about 0.5 ps (tt) to 0.65 ps (ff) short of the
   extrapolated step-free value. Because the line runs and the samples share the error, the whole bench at 1.25 ps
   moved the reading at tt only from -2.59 to -2.93 ps. Not mended: the step and the matching cut in sample and line
   runs are not chosen yet.

Step biased by the modulation
   With the codes alternating every cycle, the shift of the mean bin between the codes takes in the part of the
   modulation near half the reference. At 5/11 the first cut read 12.0 ps for 20 ps with the step 35 % low. The bias is
   the code order's spectrum at the modulation rate, and its mean square over rates is 4/n, so every order of 28
   samples has rates tens of percent off. The gate cannot give a modulation-free interval, because the stop flop takes
   qstart only at a later edge of the same gated clock. The logic's calibration draws the code from a maximal-length
   sequence over 65,535 cycles, and the bench gives both codes the same periods. At 5/11 the tt step is now 16 % low
   and the reading -4.40 ps.

Uneven phases in a short block
   Fourteen consecutive cycles at 5/11 see three phases twice, which moves the samples' own peak-to-peak by up to
   2.0 ps. A block now holds whole periods of the sampled modulation where they fit.

Hang piece of no length
   At 5/11 a sense flop hung for 0.9 ns and the last hang piece ended 4e-18 s short of the retime lead through
   rounding. The next piece then stopped with the time step too small. Hang pieces now stop within one step of that
   time, in both the sample and the line runs.

Rational modulation without jitter
   With an exactly rational rate and no jitter the sampled period takes only as many values as the rate's
   denominator, so the mean bins' quantisation does not average out even over 65,535 cycles (up to 10 % on the step at
   5/11). With 1 ps rms of jitter the error is 1.2 %.

Block readings at tt
   At 9/28 the blocks read -3.58 ps against -2.59 ps with alternating codes. Twelve of fourteen pairs of equal periods
   moved three bins and two moved four, one of them a sense flop that followed its own previous decision, so r came
   out 3.14 against 3.07. The remaining -11 % on the step is the local unit and offsets.

Device bypass
   ngspice's bypass option left a monitor sample run's Newton iterations (1,293), its run time and its output
   unchanged, so it gives no saving with the kit's OSDI devices.

Start at a release in the clock's high phase
   The start flop's data input was tied to vdd and its output was NOR(s, clear) with the slave open while the clock
   was high, so a release of clear in the high phase raised start at once, off any edge. The gate bench read wrong
   intervals at 7 of 10 release phases at tt (131 to 251 ps for 250 ps). A synchroniser clocked by the gated clock now
   takes the release at a rising edge and feeds the start flop, so start and stop follow on the next two edges.

Deciding edge in line with the own loop's release
   A synchroniser on the falling edge was planned first. A short run of the oscillator, buffer and dividers put the
   monitor tap's falling edges within about 5 ps of fb at 4 GHz, so in lock the release would land on its deciding
   edge. The synchroniser decides on the rising edge, 68 to 113 ps from the release at 4 GHz.

Calibration clipped after a one-sample centring
   CENTRE stopped on the first sample of 7 ones or more. A modulated period could stop it near the bottom of its
   swing, and the code below, about three bins higher, then reached 16 ones in the calibration. On an ideal line the
   logic bench clipped 21 of 48 calibrations at 20 and 32 ps with the step up to 25 % high and a worst reading of
   +5.35 ps. CENTRE now averages 16 samples a code. With a mean of 6 ones as its target the measured ff line still clipped
   39 of 48 calibrations, because a code is 3 bins there and the 20 ps swing 8.6 bins, so the target is a mean of 5.

In-place step quantised on a noiseless clock
   A sinusoidal modulation at a rate that divides the reference gives each code only a few distinct periods, so the
   mean bins of the two calibration codes carry up to about 0.2 bin of quantisation error, which k multiplies. On an
   ideal line the in-place step ranged from -5.9 to +6.8 % over four rates and eight phases. The state machine now
   drives a dither of the stop edge from bits 3 to 1 of its sequence register in every calibration cycle, 8 settings
   over about one Vernier step (``mon_dither``), and the same line gave -2.8 to +0.7 %.

nmos dither capacitors too weak
   Seven fins of nmos capacitors on the stop net moved stop_d by only 0.2 ps at tt. An nmos plate at vss forms a
   channel only above its threshold, in the upper half of the rising stop edge, after the coarse line's first unit
   has switched. pmos capacitors with their plate at vdd hold a channel through the lower half and give 0.37 ps a fin
   at l = 63 nm.

Uneven dither weights
   With a one-fin driver on every plate the bits of 1, 2 and 4 fins gave 0.52, 0.90 and 1.32 ps, so setting 4 came
   below setting 3, because the larger capacitors' plates bounced on their driver. The driver now has one fin for
   each capacitor fin, and the weights are even within 4 %.

Dither bench operating point
   The operating point of the gate and coarse line went to NaN with KLU and with gmin stepping. The dither bench
   powers up at reltol 1e-2 and starts its measurement from that state. The first stop edge after the power-up read
   0.14 to 0.21 ps apart from all later ones, so the bench runs a warm-up slot and repeats setting 0 at the end, which
   must agree within 0.05 ps.

Sense flop threshold followed its last decision
   The transfer measured at a converged step put every cell's threshold 1.3 to 1.6 ps lower after a 1 than after a 0
   at tt and 2.8 to 3.4 ps lower at ss. The NAND latch loaded outa and outb through gates whose Miller and source
   capacitance depend on the state it holds. With a modulated clock a cell turned on at the higher threshold and off
   at the lower one, so the histogram lost about that much of its width: the state machine read 15.6 to 17.3 ps for
   20 ps at ss (-4.42 ps worst) and 7.7 ps for 12 ps. An inverter on each strongarm output now drives a NOR latch, so
   the strongarm sees the same load whatever the latch holds.

Coarse taps depend on the top code bit
   The first-level tree multiplexers that the top code bit selects load half of the tap inverters, and that load
   reaches the line. One tap run at code 63 put the taps of codes below 32 up to 0.6 ps late at tt. The transfer
   reads the taps of the lower half from a run at code 31 and those of the upper half from a run at code 63.

Tree delay changes between codes
   The tree delay from a tap to start_d spans 0.77 ps at tt and 0.97 ps at ss, because the multiplexers' idle inputs
   switch before or after the selected tap, and a tap-based delay with one tree delay missed the direct delay by up
   to 0.72 ps. The codes around the freeze are measured directly through the tree. Not mended in the cell: the local
   unit there varies by about 5 % from code to code, which the in-place step calibration takes for the unit.

Vernier zero below cell 0
   The step calibration takes the Vernier's zero at cell 0's threshold, but the line through the thresholds passes
   2.2 to 3.6 steps lower, because a sense flop still takes a start edge that arrives a few picoseconds after its
   stop edge. This is most of the in-place step error at tt and ss. A delay in the start path was weighed first: the
   state machine run again on the measured transfers with that offset taken out gave a step error of -3.1, -2.4 and
   -3.5 % and worse readings at all three corners (-2.04, -2.88 and -1.99 ps against -1.81, -2.41 and +1.66), so
   the delay was not added. Not mended; the step error is listed.

Direct run against the transfer
   The whole monitor on transistors under its state machine at tt agreed with the transfer's prediction in 20 of 23
   samples. Two cells read 0 at 0.39 and 0.54 ps above their thresholds, each in the sample after an empty line, and
   code 35, taken from the taps, was 0.83 ps slow against the transfer. Not mended; listed with the sense flop's late
   decisions and the tree's code-to-code delay.

Sense flop decides late near its threshold
   About 0.2 ps above its threshold a sense flop sets its hit only after 1 to 2 ns, because its low output stops near
   0.3 V once its discharge path is cut and the other output leaks down through the opposite side. Read after
   0.6 ns, a threshold came out about 0.1 ps high. The measurement runs such a flop on alone for 1.5 ns. Not mended in
   the cell, so a hit that close to its threshold may still be moving at the retime edge.

Threshold depends on the rest since the last sample
   A rest of 0.45 ns after the previous pair moved the thresholds by 0.15 to 0.2 ps against a full reference cycle
   of rest. The measurement's rest follows the reference cycle.

Held operating points in the measurement
   A quiet power-up at a 5 ps step with chgtol 1e-16 stopped on a too-small time step in a kit buffer's parasitic
   node at ff, and a sense flop continued on its own behind kit buffers failed its held operating point at tt. Quiet
   runs are repeated at 2.5 ps with the default charge tolerance, and a flop that runs on alone has its inputs tied
   to the rails.

Mismatch bench
--------------

One offset for every instance
   A delvtrand on a device line of a shared subcircuit would give every instance the same offset. The bench writes
   one copy of each subcircuit per instance.

Replica amplifier at the nominal offset
   Holding every node at the nominal power-up would start the replica amplifier away from the seed's own offset (seed
   101's dump node settles 35 mV above vc), to slew through the lock run. The pump's and bias's nodes are left to the
   restart's operating point.

Stage delay depends on the leading edge
   In a 21 ps launch the stage step rose from 2.7 to 3.5 ps along the cells where stop leads, so a one-launch DNL
   depends on the launch. The bench launches 50 ps, so start leads at every cell.

Threshold search too slow
   A bisection of every bit's threshold on the whole line took about 5 CPU s a 500 ps slot, some 300 CPU s a seed. The
   DNL is formed from the stage delays, and the sense flops' offsets are still open (mismatch_dnl_flops).

Spur set by the drift left at balance
   Near balance the vctrl ripple grows by about 5 uV at tt and 6 uV at ff for each uV a cycle of drift on the series
   node, against 0.5 to 1.2 uV at zero drift. Within the spur bench's 0.5 uV tolerance, seed 104 read -91.72 dBc at
   -0.37 uV a cycle and -98.06 dBc at -0.04. The mismatch bench stops at 0.1 uV a cycle, and the spur bench's
   tolerance is listed (spur_drift_tolerance).

Mismatch bench cost
   Two to three lock runs a seed of 33 ns at 1 ps (about 68,000 Newton iterations each) took most of 1,281 CPU s. A
   first offset predicted from the pump mismatch missed by up to 2.8 ps. A 3.1 ns probe (about 7,300 iterations) now
   finds the balance within 0.09 ps, and one 11 ns lock run (about 23,000 iterations) measures it.

First probe pulse from the idle pump
   The first pulse after the operating point leaves up to 1.6 aC (0.15 ps) more than a pulse in lock, so it is
   dropped. Later pulses 1 ns apart match the lock runs within 0.05 aC. At 0.5 ns apart a pulse left 1.74 aC against
   2.39 aC.

Probe reaching past its pulses
   Pulses at -6 and -2 ps put seed 102 at +0.59 ps against +0.36 ps, while zeros between the pulses came within
   0.08 ps. An estimate more than 3 ps from the centre is now probed again around itself.

Coarse line start at 0.4 ns
   From uic one octet's inner node had not settled low 0.4 ns after the supply ramp, so the line runs start their
   edge at 0.6 ns. With the default abstol and chgtol the run took 16,689 iterations, against 4,899 with 1e-10 and
   1e-16, for the same unit delays.

Closed loop
-----------

No operating point for the whole loop
   The divider's operating point ends in NaN, and the whole loop failed whatever start was forced on the ring. Each loop
   run now starts with a warm-up that ramps the supply from zero with vc and the filter's series node held, and every
   later run holds all nodes at the warm-up's last values in its operating point.

Ring slow after a uic restart
   With uic the device charges start from zero and the ring restarted near 3.1 GHz. The bench uses a held operating
   point instead.

Slow start of the bias and oscillator
   After a supply ramp the ring reaches 2.2 GHz at 10 ns, 3.88 GHz at 40 ns and 3.96 GHz at 60 ns. The bench warms up
   for 60 ns. The start-up time matters to the sequencer's reset wait.

Tuning about 1 % off in steady state
   The tuning runs measure from 0.7 to 3.2 ns after their start, and the ring settles about 1 % away from that. The
   loop bench trims vctrl on the open-loop feedback rate, at most twice, to within 0.1 %.

Time step too small at 2 ps
   Runs of the whole loop at 2 or 3 ps stopped within 1.4 to 7.4 ns with the time step too small, with trap, with
   damped trap (xmu 0.45) and with gear. It was reported at whatever drives ref (the kit buffer's gate node or a plain
   inverter pair) or at the copy of fb in the warm-up. A 1.5 ps step runs and moves the ring period by 0.007 % against
   1 ps, which the trim absorbs. The one run uses 1.5 ps and the two-run form 1 ps.

Metastable detector at the operating point
   The detector's latches solved to a metastable point (up = dn = 0.39 V). The warm-up lets ref follow fb through the
   kit buffer, so the detector ends the warm-up idle.

Oscillator gain twice the design point
   The measured Kvco is 5.3 to 6.0 GHz/V against the 3 GHz/V of the design point. The pump code is round(9 x 3 / Kvco),
   which gives 5, so Icp Kvco stays near the plan's value.

Stand-in faults
   The divide-by-2 stand-in rested at mid-level and now reads its state as a logic level. The stand-in flops rippled
   through overlapping enables and the stand-in detector set on fb's falling edge. Both now have non-overlapping
   thresholds and 5 ps output edges.

Loop time-out at ss and ff in CI
   With every block on transistors from a 50 ps error, 75 cycles took 27 to 34 minutes of CPU at tt, and at ss and ff
   the bench had not finished after 100 minutes in CI, so the rows lock and lock_drift had no value there. The bench
   now uses the specification's two-run form. The settling run keeps the detector, pump, filter and bias as
   transistors and replaces the oscillator, buffer and dividers by one phase-domain stand-in fitted to the corner's
   tuning runs, and a second run of ten cycles on transistors alone starts in lock with fb 20 ps late and must show
   2M output edges a reference cycle and a correction of the right sign. The two run side by side.

Still power-up for the transistor runs
   A power-up with p1 held at 0 V for 2 ns at a 20 ps step restarted the ring 0.064 % slower at the tuned vctrl, and
   the one run's lock figures went from 2.860 and 0.678 ps to 4.272 and 0.801 ps although the trim left the start
   within 0.0003 %. The ring's rate after a restart depends on its state at the operating point, likely through the
   floating bottom plates of the switched-off band capacitors. At ss the same power-up left the pump's replica
   amplifier railed (dump node at 44 mV, vc at 324 mV), and the ten-cycle run corrected 9 of 9 cycles the wrong way.
   The loop runs keep the 10 ns running power-up and 20 ns restart, and the warm-up now fails when the dump node ends
   more than 20 mV from vc. Only the power bench, whose figure moved by 0.004 %, uses the still power-up.

Idle monitor at a coarse step
   The power bench's monitor power-up at a 20 ps step stopped with the time step too small at the gate's clock, and at
   5 ps its end nodes differed by up to 4.2 mV, so it keeps 1 ps.

Transistor run not in lock after a 60 ns warm-up
   The first transistor runs started 20 ps late and ran to -35 ps at tt and -79 ps at ss within ten cycles, although
   the pump pushed the right way every cycle. The ring was still speeding up after the 60 ns warm-up (its period fell
   from 250.6 to 249.4 ps over 16 ns at ss at a fixed vctrl). The transistor run now warms up for 120 ns, after which
   the period moves by less than 0.02 ps over 16 ns, and the error falls smoothly from 20 ps.

Correction judged on vctrl
   Read between pulses, vctrl fell in some cycles with fb still late, because the charge of each pulse moves from C2
   to C1 through R1 with a time constant near one reference period, and each pulse was smaller than the last. The
   correction is now judged on the filter's charge, C1, C2 and C3 times their node voltages, whose change over a cycle
   is the pump's net charge.

Stand-in fb from an ideal source
   The first settling runs drove the detector's fb input straight from the stand-in's behavioural source, with no
   output stage behind it. fb now passes through a kit buffer in place of the counter's retiming flop. The settled
   error moved by about 1 ps at each corner (3.62 to 2.42 ps at tt, 6.50 to 5.59 ps at ss, 2.06 to 0.90 ps at ff),
   because the detector's static offset depends on the edges it is given.

Kit buffer at a rail input
   In the settling run's decks the kit reference buffer, driven from exactly 0 V, took some 16 Newton iterations a
   time point with the default abstol of 1 pA, and the operating point failed without a supply ramp. Every loop deck
   now sets abstol to 100 pA and chgtol to 1e-16 C, which brings it to two iterations a time point. 100 pA is far below
   any pump or bias current.

Whole-IP power run
   The power bench, with about 1,900 devices and the monitor idle, stopped in its idle-monitor operating point (every
   node NaN, first at the gate's selb), although each monitor block converges alone. The idle state now comes from a
   200 ps supply ramp and 2 ns of settling.

Power bench behind the loop bench
   The power bench builds on the loop bench's warm-up and run helpers. When their returns changed (the open-loop
   warm-up also returns its cost, and each run returns its CPU time), a whole CI run stopped the power bench with "too
   many values to unpack" while every unit test passed. The bench follows the new returns.

Power run started with uic
   Started with uic, the ring restarted slow, fb fell 0.5 to 1 ns behind ref, and a start-up glitch on ref was read as
   an edge. Every node is now held at its warm-up or power-up voltage in the operating point, as in the loop bench.

Floor filter unsettled by a power-up
   The oscillator's 4 us gate filter on the floor current would take microseconds to settle after a supply ramp, and
   its fast-settle copy releases at about 45 ns. The loop's warm-up now powers up for 10 ns and restarts from an
   operating point that solves the bias, the oscillator's bias and timer, the pump and the filter, keeping the ring,
   buffer, divider and detector state. The ring period is within 0.05 ps of its final value 12 ns later. This replaces
   the 60 and 120 ns warm-ups.

Whole warm-up repeated
   A warm-up that ended inside a detector pulse or too close to an fb edge was repeated from power-up with its trims,
   which could triple the cost of a corner. It now runs on for 1.5 ns, twice at most.

Elapsed time reported as CPU time
   ngspice's "Total analysis time" follows wall time (15.5 s against 13.2 s of user CPU alone, 40.7 s beside three
   other runs). The loop and monitor benches read the CPU time of each ngspice process from the operating system.

Loop cost at ss (finding F6)
   The one run at ss was said to take over 100 minutes against 27 to 34 at tt. ngspice's statistics show that ss, ff
   and tt take the same points and iterations for a simulated nanosecond (10,038 points and 2.98 to 3.12 iterations a
   point for 10 ns at 1 ps, none rejected), so there is no stiff node or step-control problem at ss. The excess came
   from elapsed-time limits on a loaded machine and from repeated whole warm-ups. The two-run form stays at ss and ff.

Loop at 2 ps with the tight charge tolerance
   With abstol 100 pA and chgtol 1e-16 C, the one run at 2 ps stopped with the time step too small at 6.79 ns at the
   reference buffer's gate node (xref.n_m0_g), and with gear at 5.79 ns (xref.n_m1_d). The one run stays at 1.5 ps.

Transistor run at 1.5 ps at ff
   The restart stopped at 3.49 ns at src, the copy of fb that drives ref in the warm-up, and with the restart at 1 ps
   the open-loop run at 1.5 ps stopped at 1.50 ns at xloop.pbias. The transistor run stays at 1 ps.

Settling run at a coarse step
   At 3 and 10 ps the settling run followed the 1 ps run's vctrl to within 10 uV, but its edges moved by 0.1 to 0.5 ps,
   at 10 ps from cycle to cycle, which read 5.83 and 0.53 ps against 5.72 and 0.41 ps at ss. A 10 ps maximum step with
   trtol = 1 and reltol = 1e-4 stays within 0.03 ps of the 1 ps run in every cycle at a fifth of the cost (54,000 to
   58,000 points against 301,879).

Trim taken from the restart
   A trim on the fb rate over the last 12 ns of the restart, checked on one fb period of a shorter open-loop run, left
   the tt start 0.010 % slow and moved the lock figures from 2.888 and 0.689 ps to 1.151 and 0.124 ps, because the
   ring's rate just after an operating-point restart differs from its rate 8 to 20 ns into it. The trim on the
   open-loop run was kept. That the figures move this much with a trim inside its tolerance is listed in
   ``signoff/pending`` (loop_trim_sensitivity).

Lock run too long from 50 ps
   The R1 C1 tail keeps the drift across the last ten cycles near 1.7 to 1.9 ps for 40 to 50 cycles after a 50 ps
   error. The one run starts 30 ps off, three times the lock limit, and runs 45 cycles.

Loose test tolerances
   Ten pytest.approx checks on picosecond and picofarad values used pytest's default absolute tolerance of 1e-12, so
   they could not fail, and two of their expected capacitances were wrong (12.15 pF where the netlist gives
   12.00015 pF). Each check now sets its tolerance.

Still power-up stalled after the settle input
   Once the oscillator's fast settle came from its settle input, tied to the ramping supply in a power-up, the power
   bench's 2 ns still power-up at tt stopped at 150 ps with the time step too small on the reference driver's input.
   The same deck with settle tied low stalled as well, so the 20 ps step was marginal rather than the input at fault.
   The still power-up of the loop and power benches now runs at 10 ps, and the loop rows at ss and ff and the power
   row came out as before.

Model and preset
----------------

Preset run stalled
   The preset bench's first 20 ns had not finished after 2 minutes, because the kit buffers' leakage stalls ngspice at
   the default abstol. abstol 100 pA and chgtol 1e-16 C bring 600 ns to about 13 s.

Preset network fit
   Fitting two conductances to the preset transient's currents gave 28 kOhm for vc, because vc and C1 move together.
   DC injections into both nodes, with the row sums of the conductance matrix, give 10.5 kOhm and 63 ns at tt.

Model bench run time
   The bench took 546 to 565 CPU s a corner and runs six times in CI. Apart from the 64 oscillator runs, most of the
   time went to three runs. The kick transient took 60 to 97 s at 1 ps. The Vernier run took 26 to 66 s, because the
   default abstol and chgtol cost 4.7 to 6.6 Newton iterations a point. The oscillator start took 35 to 45 s over
   100 ns. The Vernier run now has abstol 1e-10 and chgtol 1e-16 (about three iterations a point), the start run stops
   at 60 ns, because the ring is within 1 % after 23 ns at ff and 43 ns at ss, and the noise budget's transients run at
   2 ps with the kicks' 1 ps edges as breakpoints. The row figures are unchanged, and random jitter moves by 0.05 % or
   less.

Detector step
   A 4 or 8 ps maximum step in the model bench's detector run moved the reset pulse by 0.5 and 1.3 ps, so the run keeps
   2 ps.

Lock time on a window edge
   With the oscillator table from 2 ps ring runs, the cold start at N = 18 at tt loses one 32-cycle window and locks in
   2.21 us. A step-free table gives 2.08 us. Lock time moves in steps of 0.128 us, so a small change in any block figure
   can move the row by a whole window.

Monitor runs in the model bench
   The whole-line, gate and 16-cell Vernier runs each took 4 to 7 CPU minutes, too long for every corner. At the
   corners the model bench measures one octet of the line and 4 Vernier cells, and writes the line's offset and the
   gate's skew as 0. The typical set made by ``signoff sim signoff/skovel.toml tables --corner tt`` has the whole line.

Pump code tie
   Equal distances to the design point were decided by float rounding. Ties now go to the smaller current.

Random jitter at ss, attempt 1
   With the pump table at the plan's design point (18 uA at 3 GHz/V and N = 16), band 10 at ss took code 4 from the
   typical table, a loop bandwidth of 7.4 MHz, and the noise budget gave 5.19 ps against 5 ps. R3 (2.86 ps), R1, the
   ring's PMOS devices and the tail mirror lead, and all of them fall as the loop widens. The design point was raised
   by a third (24 uA at 3 GHz/V), which gives code 6 at band 10. The model bench then gives 4.22, 4.48 and 3.79 ps at
   tt, ss and ff, with bandwidths of 10.2 to 17.9 MHz and phase margins of 58.7 degrees or more.

Random jitter at ss, attempt 2
   R3 (2.38, 2.65 and 1.90 ps) led the budget at every corner, with 4.22, 4.68 and 3.45 ps in all against the 4 ps
   stretch row. R3 was halved to 10 k and C3 doubled to 100 fF, which keeps the extra pole at 159 MHz and the spur's
   attenuation at the reference and halves R3's noise density. The model bench then gives 3.88, 4.31 and 3.19 ps, with
   R3 at 1.67, 1.86 and 1.34 ps and phase margins of 60.1, 56.0 and 58.3 degrees. The stretch row is met at tt and ff.
   At ss the ring, tail mirror, R1 and pump terms alone add up to 3.6 ps, so a further cut of R3 would leave it above
   4 ps.

Source stepping in the pump's operating points
   With gmin stepping turned off, the operating points of the model bench's pump deck (the pump cell driven by kit
   buffers) ended in NaN and printed no current. The pump runs keep gmin stepping, at about 500 Newton iterations a
   point.

Twenty kicks
   Twenty golden-section kick phases leave 0.090 of a cycle uncovered, against 0.056 for 21 to 30 kicks, which fails
   the coverage test. The budget takes 21 kicks.

Model bench run time, second cut
   The 64 oscillator runs took 44 to 48 % of the bench and the kick transient 11 %. The oscillator runs now take a
   2.5 ps step, which moves the table by 0.001 to 0.035 % at tt, about half the error of 2 ps. The budget takes 21
   kicks, and its ring runs use source stepping (229 Newton iterations an operating point against 1,165, with the same
   spectra). The bench's Newton iterations fell by 14 to 15 %. At ff, N = 12 locked one window earlier than with
   tables at 1 and 2 ps.

Step response from the averaged loop
   The model's phase-step response averaged the pump current over the reference period and delayed it by half a
   period, while the pump delivers its charge as a pulse at each reference edge. With the same parameters the two
   responses differ by 13.5 to 14.7 % of the step, most of the 16.1 to 17.9 % that model_agreement read, and at ss
   and ff the model was held only against the settling run and its phase-domain oscillator. The step response now comes
   from the loop sampled at each edge, and at ss and ff the model is also held against the transistor run. The row
   reads 4.26, 7.95 and 7.93 % at tt, ss and ff, and it still passes a loop gain 20 % off (see the datasheet, Closed
   loop). Bandwidth and phase margin still come from the averaged loop with its delay.

Vernier offset bracket at ff after the sense flop change
   With the NOR latch the model bench's first cell, which kit buffers drive in its Vernier deck, read 1 at -3.71 ps
   while cell 1 read 0 at -3.57 ps at ff, so the one offset bracket over all cells failed and the model bench stopped
   at ff in a clean-clone CI run. The bracket now leaves out cell 0, whose inputs are not those of the line, and the
   model bench passes at ff again.

Control logic
-------------

Lock declared on a loop 0.5 % slow
   Three exact 32-cycle windows cannot see one slip in 200 cycles, so a loop pinned 0.5 % slow was declared locked
   twice, for at most 289 cycles, before the running total dropped it. A lock lost within 500 cycles now counts as a
   failed attempt, so the second one ends in FAIL.

Freeze check one code late
   The logic bench first read the retimed hit at the falling edge, where the retime cell loads it, paired each sample
   with the next code and expected a freeze at code 33 where the logic froze at 32. The bench now reads at the rising
   edge, as the logic does.

Reset that starts low
   A reset line that starts low never gives a falling edge, so the asynchronous resets first acted at the first clock
   edge and the fb counter stayed unknown. The benches start reset high and pull it low at 1 ps.

Pump on during the band search
   The pump ran the band's code while the preset held vc, and its current through the 4.3 kOhm preset path moved vc
   between 0.320 and 0.396 V in the model at tt, which shifted the search's counts by up to 2. The logic now drives
   pump code 0 while preset is high.

A keyword as a name
   ``bins`` is a SystemVerilog keyword, and Icarus gave a syntax error on it as a variable name in the logic bench.
   It was renamed.

Constant selects in the read mux
   Icarus printed "sorry: constant selects in always_* processes" for part-selects of the 19-bit calibration sums in
   the register block's read mux. The sums are split into halves by continuous assigns.

M written during the band search (design review G3)
   A legal write of M restarted the sequencer but not the band search, which takes its start only when idle. A
   search still running 50 cycles after the write went on with counts at the new ratio and its choice was taken.
   M written from 8 to 6 about 120 cycles after reset declared LOCKED on band 8 with vctrl at 0.173 V, below the
   window, where a search from idle gives band 4 at 0.354 V. Written at cycle 300, it locked only after a failed
   attempt had used the retry. The restart pulse now cancels the search. Against the search without the cancel,
   the logic bench's g3_m_down missed 6 of its 11 write points (five with a retry, one locked on band 9 at 0.129 V)
   and g3_m_up missed 4 (locked on band 10 or 9 where band 11 is found from idle).

Logic flow
----------

Second clock on fb
   The first constraints put a 1 GHz clock for the band search on fb beside the 250 MHz clock of lock, and the clock
   tree builder stopped with CTS-0114 (a clock that overlaps a previous one). The search rate is now a 1 ns maximum
   delay on the paths from fb to fb, and fb keeps the one clock of lock.

Detailed routing's CPU time
   The first whole run took 1,977 CPU s on one thread, 1,593 of it in detailed routing (pin access, 1,082 violations
   after the first pass and six passes to none) and 157 in global routing, 125 of that in pin access. A core
   utilisation of 25 % in place of 40 %, and one of 55 % with routing up to M5, left the first pass at 7 to 8 minutes
   with about 1,000 violations. One site of padding beside every cell in both placements took pin access in global
   routing to 32 s and detailed routing to four passes and 1,290 s, 1,609 CPU s in all, and is kept.

Co-simulation
-------------

Library without a name
   vlnggen takes the library's name from a ``.v`` argument. With ``.sv`` sources it wrote a hidden ``.so`` and exited
   0 even when Verilator failed. ``make cosim`` renames the library, so the build fails if none was written.

Outputs only after an input event
   d_cosim reports outputs only after an input event, and its output delay defaults to 1 ns. clear first rose at 15 ps,
   at the first evaluation. The delay is set to 10 ps and the check measures the second rise of clear.

Bridge timing
   An adc bridge reports a crossing at the next time point, so the check deck holds a 1 ps step, and check points
   placed exactly on clock edges read values from the wrong side of the edge. The points sit in the middle of a half
   period.

Real-number model
-----------------

Time read inside a package function
   Calling $realtime inside a package function printed thousands of vpip_scope_from_handle errors in Icarus. Each
   module now reads the time itself.

Slow filter refresh
   Publishing vc and vctrl at every 10 uV took 49 s for 2.3 us while the pump acted through the preset. Thresholds of
   0.1 and 0.5 mV took 9 s with the same lock point (0.21 ps apart).

Delayed assignments in Verilator
   Verilator takes the right-hand side of a delayed non-blocking assignment when the delay ends and keeps only the
   last pending one, so the detector model never reset. Each block now has one timer, constant per-edge delayed
   assignments and blocking delays in the detector.

Level-sensitive Vernier block
   Verilator runs a block on a bare level list as combinational logic, so the Vernier model took its start time at
   stop and read 2 ones instead of 12. Edge events fixed it.

M written too early
   M written on the first cycle after reset release was lost in the logic's two-flop reset synchroniser, so every N
   locked at M = 8. The cold start writes M 4 cycles later and checks it in the log.

Drift case shifted the wrong way
   The first band drift case shifted the tuning table by the vctrl movement instead of its negative, so vctrl moved
   the wrong way. The shift is now the negative movement, with a test.

Noise budget
------------

Kick phases clustered
   Kicks scheduled on the nominal 4 GHz period fell into 8 phases because the ring ran 0.16 % slow. A short run now
   measures the period before the kicks are placed.

Time step too small at the kicks
   Kick breakpoints a few femtoseconds off the 1 ps grid stalled the solver. Kick times are rounded to the step.

Pump noise overstated
   Holding the dump node in .noise opened the replica loop and gave the amplifier's 550 pA/sqrt(Hz) of flicker at
   10 kHz. The idle-state noise of the dump node times its admittance gives 0.25 pA/sqrt(Hz) at 10 kHz.
