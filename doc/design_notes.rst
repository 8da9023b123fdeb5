Design notes
============

Each entry is a failure met while the circuit was built or repaired, with its cause and the
fix that was made. Figures are from schematic simulations at the corner named, with the DAC
core extracted where it was drawn.

DAC
---

Switch stacks for the series bits
   A probe of bit 0 alone (its 16-unit string and its switch path, taps of 2 ns every
   4 ns, the bank side held at 0.30 V and at 0.40 V in the tap before) showed that a
   stack of 16 unit switches carries 19 LSB of memory from one tap to the next at tt,
   50 LSB at slow_cold and 11 LSB at fast_hot, because its 15 inner nodes float in the
   return slot. One switch per path made of one 1.75 um finger gives 0.72, 0.81 and
   0.62 LSB. Every switch is now built from identical fingers, 16 for the bit-4 unit
   and 8, 4, 2 and 1 for bits 3 to 0, so Ron/R is equal by construction. What remains
   of bit-0 memory comes from the resistor string, whose branch node settles with about
   3 ns against the 2 ns return slot. It is a little above the 0.6 LSB budget and must
   be carried by the model.

Unit switch width
   A 24 um unit switch gave 3.04 % of R_u at slow_cold with the bank side at 0.40 V,
   over the 3 % budget. The unit is 28 um (2.49 %), which leaves margin for wiring.

Convergence of the DNL deck
   With reltol 1e-7, abstol 1e-16 and vntol 1e-10 some mismatch seeds did not converge
   in ten minutes and the deck printed its failing figure. The deck uses 1e-6, 1e-14
   and 1e-9, with which every seed converges and repeats the tight value to 1e-11 S.

Operating-point fallback
   ngspice refuses ``optran 0 0``, so the transient fallback of a failed operating
   point cannot be switched off. The DNL deck checks instead that the sweep plot holds
   all its points; a fallback that succeeds silently is not detected.

Switch overdrive at the bank peak
   The whole scanner holds the bank well above the source common mode: with the source
   at 0.35 V (VCM's window plus 20 mV) the function bench printed a bank peak of
   0.436 V at slow_cold, from the full-scale tone and the gate feedthrough that the
   taps pump into the bank. The unit switch of 1.75 um fingers gave 3.47 % of R_u at
   0.425 V, and 2.2 um fingers 3.23 % at 0.44 V (row: 3 %). Ron rises steeply there
   because the overdrive is small (2.2 um: 1.86 % at 0.40 V, 3.82 % at 0.45 V). The
   fingers are 2.5 um (2.7 % at 0.44 V), and dac_ron, dnl and follower check at
   0.44 V. The gate load rose by 43 % against the first circuit, so the drivers were
   retimed. With the source stepped by +/- 50 mV (VCM's whole window plus 20 mV) the
   peak then reached 0.445 V, where the switch gave 2.96 %. Once VCM was repaired its
   measured spread was 0.290 to 0.314 V with mismatch, so the function bench steps the
   source by +/- 35 mV, and the peak at slow_cold is 0.431 V. The crossed corner with slow
   transistors and fast resistors still gives 3.33 % at 0.44 V (see the crossed-corner
   record).

Bank peak against the supply
   The first check level was one voltage, 0.44 V, taken from the slow_cold peak. At tt and
   fast_hot the function bench then printed 0.444 V and 0.461 V, because the gate
   feedthrough that lifts the bank grows with the gate swing. The check level of dac_ron,
   dnl and follower now follows the supply (0.44 V at 1.08 V, 0.455 V at 1.2 V, 0.47 V at
   1.32 V), and the row bank_peak_margin holds the printed peak under it at every corner.

Major-carry DNL on the drawn core
   With 0.7 x 26 um resistor units (sigma(R)/R of 0.45 % from both kit terms) the worst
   of 40 seeds moved between 0.68 and 1.03 LSB from one extraction to the next, because
   each extraction lists the devices in another order and so draws other mismatch. The
   limit sat at about 3.5 sigma of the worst of 80 draws (40 seeds, two sides). The
   units are 1.0 x 37.07 um, the same resistance with twice the area
   (sigma(R)/R 0.30 %), and the worst of 40 seeds is 0.55 LSB.

Capacitance of the drawn branch nodes
   The first drawing put the generator's full-height Metal2 on the source and drain
   strips of every switch finger. Drain to source coupling then gave bit 7's branch
   node 283 fF of wiring and OUTP 602 fF. With the strips on Metal1 alone they are
   198 fF and 425 fF (2.2 um fingers). Gate lines at 0.6 um pitch coupled about 48 fF
   to their neighbours; they are at 1.0 um pitch.

Finger count of the extraction
   Magic writes every switch finger as its own device, 1,020 transistors against 76 in
   the schematic, which would have multiplied the CPU time of every whole-scanner run.
   tools/fingers.py merges parallel fingers with the same nets into one device with
   their summed width and junctions and keeps every capacitor (32 devices). Each bit's
   unit switches become one device, so they share one mismatch draw. Their Ron is under
   3 % of R, so the DNL hardly depends on it.

Fill marks of the drawn core
   The kit's Activ and GatPoly no-fill layers broke LVS, because Magic reads every such
   mark as an obstruction that replaces the layer under it. Metal fill is now excluded with
   NoMetFiller over the whole core, and the Activ and GatPoly marks cover the core except
   its device layers grown by 0.4 um, which the filler's own spacing excludes anyway.

Gate-line crosstalk
   With the GT and GX lines interleaved, the quiet lines GX3 to GX1 rose by 0.14 V at
   fast_hot while the GT lines switched. The lines are grouped, GT7 to GT0 then GX7 to GX0,
   so a switching through line sits beside a quiet cross line only where GT0 meets GX7.

VSS strap beside OUTN
   The first upper-metal VSS strap ran 0.7 um from the OUTN bus and added 35 fF to OUTN
   alone. It now keeps 2.7 um away.

Cross links of the split strings
   With each series string split into halves on either side of the parallel block, the
   link between the halves ran on tracks 0.4 um apart, and the inner string nodes carried
   28 to 56 fF. At 1.6 um apart they carry 12 to 34 fF, which still gives those nodes time
   constants of 0.2 to 0.6 ns with the string's units. The slot kernel and the model's
   parameters were refitted on the new extraction.

Drivers
-------

Sizing for the real switch load
   The first cut of the drivers was sized for a 6 um unit switch. With the 28 um unit
   the on-time spread became 50 ps and the edge spread 261 ps. The drivers were
   resized and retrimmed for the real gate loads (about 15 fF on GT0 to 510 fF on GT7
   at tt).

Trims at one corner
   Trims made at tt failed at slow_cold (edge spread 14.5 ps) and reversed at fast_hot,
   because switch-gate capacitance moves with the corner and wire capacitance does not.
   The last-stage fanout was lowered and the trims centred between the two extreme
   corners, with edge and on-time trims made in separate steps.

Junction areas in the bench
   Junction areas written as ``{w*0.34}`` without a unit made every junction 10^6 times
   too large. They are now given in square metres.

Retrim for the redrawn gate lines
   Scaling every line's last stage by the ratio of its new load to the first cut's widened
   the slow_cold spreads to 23 ps of on-time and 37 ps of edges, because the lines now
   carry much less wire than the old ones. The last-stage N and P of each line were then
   trimmed from their measured sensitivities instead, with the NANDs unchanged. GT3 and GX3
   respond weakly to their last stage and stay the slowest edges.

Hold bank and common mode
-------------------------

PMOS bias units
   With 4/1 um PMOS units PB fell to 0.375 V at slow_cold and the PB replica left
   saturation, moving VCM by +45 mV. The units are 10/0.5 um in 5 um fingers.

VCM spread
   VCM made as IBIAS times an rppd resistance spread from 0.247 V to 0.345 V over the
   corners. The output device now runs at a quarter of the reference device's current
   density, whose extra Vgs rises where the resistor falls, giving 0.293 V to 0.314 V.

VCM over temperature
   The quarter-density step left VCM rising about 0.3 mV/K at every process corner:
   0.351 V at ss, 1.08 V and 85 C, and 0.257 V at ff, 1.32 V and -40 C, outside the
   0.27 to 0.33 V window. With the bench current ideal, the I x R term moves with the
   rppd sheet (+/-10 % between wcs and bcs), and every kit resistor moves the same way.
   Running the follower at the diode's density with a longer reference resistor
   cancelled the temperature slope (+0.05 mV/K) but left the process spread (0.261 to
   0.343 V) and raised the reset residual at slow_cold to 2.14 %. The reference is now
   a thick-oxide diode against a short thin-oxide follower, so VCM is mostly the
   difference of two threshold voltages that the kit's corners move together, and the
   resistor carries only about 50 mV. VCM stays within 0.290 to 0.310 V at both
   temperature ends of tt, slow_cold and fast_hot, and at sf and fs. The bias source now
   has 0.15 V to VDDA at slow_cold, which the row ibias_compliance holds.

VCM under mismatch in the loop-gain bench
   The loop-gain bench takes the degeneration resistance from a replica resistor, which
   gets a mismatch draw of its own. Under mismatch the replica no longer equals the
   cell's resistor, the injection arithmetic fails and the bench reports a wrong loop
   gain (65.7 dB against 26.5 dB measured directly in the same sample). VCM under
   mismatch is taken from an operating-point bench of its own (bench vcm), and the
   loop-gain bench runs without mismatch.

Phase margin
   With 29 pF of decoupling the loop had 44 degrees with the reset switches open at tt.
   48 pF and a narrower shunt device give at least 60 degrees at every corner.

Reset residual
   With 60 and 40 um reset switches 5.1 % of the differential charge was left after the
   1 ns reset at slow_cold. Switches of 110 um (OUTP to OUTN) and 70 um (each side to VCM)
   leave 1.5 %.

Follower headroom
   A 30 um follower in 6 fingers needed 0.61 V of Vgs at slow_cold. The follower is
   160 um in 32 fingers.

Loop-gain bench
   The replica resistor's AC source sat on the wrong terminal, which made the injection
   resistor negative and showed -8 dB of loop gain. It was moved.

Decoupling channel length
   VCM's 48 pF was 20 PMOS of L = 10 um. Their channel RC (about 2.5 ns at tt) is longer
   than the 1 ns reset, but the kit simulates a MOS quasi-statically, so every bench
   credited the whole 48 pF at once. With each channel split into 10 segments the reset
   residual at slow_cold rose from 1.41 % to 1.85 % and the VCM kick at fast_hot from 29.3
   to 53.9 mV. An AC check of one device in segments at slow_cold kept 96 % of its
   low-frequency capacitance at 1 GHz with L = 1 um, 70 % with 2 um and 28 % with 10 um,
   and the reset kick arrives within a few hundred ps, so the decoupling is now four PMOS of
   L = 1 um with the same 48 pF. Split into three segments it gives 1.43 % and 29.0 mV
   (bench ``cmgen_kick_segmented``). 60 pF lowered the residual to 1.375 % but stretched the
   recovery at fast_hot to 96 ns, so 48 pF was kept.

Segments near the minimum length
   Channel segments near the kit's 0.13 um minimum length carry a pocket implant and
   overlap terms at every segment, so six segments of a 1 um channel hold 4.5 % less
   low-frequency capacitance than the device itself. The segmented residual at slow_cold
   therefore creeps with the segment count (1.424, 1.430, 1.436 and 1.451 % for 2, 3, 4 and
   6 segments) instead of settling. The copy is pessimistic, and the bench uses three
   segments.

Kernel frames without the next stage
   The kernel bench and the model's kernel frames loaded the bank with neither the
   follower nor the sampler, about 60 fF per side. With that load the committed kernel
   missed its rows at tt (1.15 LSB largest single-tap error, 1.09 LSB RMS), and the kernel
   and the model's parameters were refitted.

Operating point of the kernel frames
   With the followers and the sampler on the bank, the kernel frames' operating point at
   slow_cold fell back to a transient one with rshunt at 1 TOhm. The kernel bench passed
   all the same, because its post script did not look at the log, while the model's
   parameter benches stopped on it in the ``model``, ``agreement`` and ``image_model``
   benches. Holding the sampler in track did not help. The kernel decks now use the frame
   benches' 1 GOhm, the kernel post script and fit fail a run whose operating point fell
   back, and the kernel was refitted.

Sequencer and benches
---------------------

Tap pointer after reset
   The one-hot tap pointer reset to tap 0 while the slot counter reset into tap 0's slot,
   so every later prefetch took the word before the one intended and each tap ran with
   the previous tap's code (tap 0 with word 31). The load test compared only the loaded
   register and could not see it. The pointer now resets to tap 1, and the timing
   testbench checks TH and CR against an independent model of the slot table at every
   half-slot. Whole-scanner figures made before the fix are not used.

Frames on a cleared table
   After a reset, frames with ``run`` high were accepted and marked VALID on the cleared,
   all-zero table. A frame now needs a table shifted in since the reset.

Reset at time zero
   The co-simulation wrapper started with its reset already low, so the asynchronous
   reset saw no edge and every register stayed unknown. The wrapper now pulses the
   reset after time zero.

Plus-arguments in ngspice
   ngspice parses ``"+table=FILE"`` inside ``sim_args`` as an expression and stops. The
   wrapper reads ``+tableFILE`` instead.

Noise time constant
   The noise bench took the bank time constant from the imaginary part of 1/H, which
   has the opposite sign on the cross path, and rejected the first positive tap. It
   now takes the ratio of imaginary to real part, which holds for either sign.

Stop-band judged at three tones
   The tap tool kept the window that maximised the worst of 25, 60 and 110 MHz, and the
   stop-band bench measured only those tones, so the 6 MHz table met 45 dB there while the
   tool put its response 37.1 dB down near 88.5 MHz at tt. A run at tt with a tone at
   88.59 MHz read 36.4 dB on transistors against 45.4 dB at the three tones. The tool now
   finds the table's least attenuation over 25 to 125 MHz with the tt kernel when it builds
   the table (a 0.25 MHz grid refined to 0.01 MHz around its worst point), and the
   stop-band bench adds a tone there with a project row of its own.

Window chosen on three tones
   After the kernel was refitted on the redrawn core, the window search still kept the
   table with the best stop-band at 25, 60 and 110 MHz. Its first choice reached 42.9 dB
   there on the tool, but on transistors at fast_hot it gave 31.1 dB at its whole-band tone
   near 84 MHz, and the 31.25 MHz bin from the same prototype rejected its image by
   34.1 dB. A second refit, which moved the kernel's terms by under 2 %, kept the same
   window with other codes and put that image at 32.4 dB on the tool. The window is now
   chosen on the lower of the whole stop band (25 to 125 MHz on a 0.5 MHz grid) and the
   31.25 MHz image over the five kernel cases: 5.0 MHz, Kaiser beta 8.5, designed at RC
   x1.10, with 38.6 to 39.9 dB at the three tones on the tool, 36.8 dB at the whole band's
   worst point at tt and 42.3 dB of image rejection in the worst case. Designing the tables
   over the whole band in full belongs to calibrated operation.

CPU time of the whole scanner
   With reltol 1e-4 and gear integration one frame took 150 CPU seconds (the function
   bench took 22 CPU minutes), because device evaluation at about 43 time points per
   nanosecond dominates. With reltol 1e-3, abstol 1e-10, vntol 1e-5 and chgtol 1e-13
   one frame takes about 48 CPU seconds. At tt the function bench's gain moved by
   0.015 dB between the two settings, and the frame floor printed by each bench stays
   at least 47 dB under the smallest tone it measures.

Operating point of the whole scanner
   With every DAC branch and reset switch open, the bank nodes have no DC path but the
   leakage of open switches. At 27 C and below gmin and source stepping failed and
   ngspice fell back to a transient operating point. The whole-scanner decks set
   ``rshunt=1e12``, a 1 TOhm path from every node, whose time constant on the bank is
   several seconds, and the operating point now converges directly. The noise bench met
   the same failure in its cold runs once it was made to reject a transient operating
   point, and its decks set the same option.

Branch charge in the tap tool
   Each branch node holds 14 to 290 fF, which it shares with the bank when its switch
   closes. For code 1 that more than doubles the intended alpha. The tap tool includes
   the charge sharing in its slot kernel and picks each code by its alpha.

Slot kernel
-----------

Stop-band of the extracted core
   With the first table the extracted DAC lost 4.5 dB of 25 MHz attenuation at tt against
   the schematic (38.3 dB against 42.7 dB, both on the 2.2 um design), because the drawn
   branch nodes and buses carry far more capacitance than the estimates. The tap tool now
   takes the extracted node capacitances and a slot kernel fitted to transistors.

Offset in the kernel frames
   The extracted DAC puts a differential offset of 6.6 to 7.3 LSB of code 255 on the bank
   at every code-255 tap, independent of the input, because its gate lines couple unequally
   to OUTP and OUTN. Fitted directly, the kernel missed by 3.5 LSB. Every kernel frame is
   now run a second time with the input inverted, and the halved difference is fitted.

Input step at slow_cold
   At slow_cold the switches still conduct a few hundred picoseconds after TAP falls.
   Dropping the input 0.25 ns after TAP fell, between the two taps of a pair, cost 3 LSB;
   the input now drops only after the first tap has been read.

Kernel bench tolerances
   With reltol 1e-4 the kernel bench took 8 CPU minutes per corner. With reltol 1e-3 two
   equal frames differed by 0.54 LSB of code 255 (row: 0.25 LSB); with 3e-4 they differ
   by 0.16 LSB, and with five codes per set in place of eight the bench takes about
   4 CPU minutes.

Whole-scanner benches
---------------------

Time step of the tone benches
   At tt the 110 MHz tone of the stopband bench read 45.3 dB at reltol 1e-3 and 46.9 dB at
   reltol 1e-4, and with ngspice's XSPICE trtol of 1 raised back to 7 it read 44.1 dB while
   25 MHz moved by 5 dB. Between its breakpoints the step grew long enough to miss the
   tone's curvature. With the step capped at 50 ps the bench reads 45.4, 57.5 and 46.9 dB
   at 25, 60 and 110 MHz at reltol 1e-3, within 0.3 dB of reltol 1e-4 with the same cap,
   and costs 449 CPU s against 505 s uncapped. The function, stopband and image benches and
   the agreement bench's own transistor run use the cap.

Operating point at slow_cold
   The whole-scanner decks reached their operating point at slow_cold only through the
   transient fallback, after gmin and source stepping failed. The bank and the branch nodes
   float while every switch is open, held only by rshunt (1 TOhm) and leakage. An undefined
   level on the sequencer's bridges and a nodeset on the bank did not help; with rshunt at
   1 GOhm dynamic gmin stepping converges, and the stopband bench at slow_cold then gave
   48.8, 60.8 and 46.6 dB. The bank loses 2e-5 of its charge over a frame through it.

Digital bench clock
   A digital source reading the 500 MHz clock's edges from a file, in place of the pulse
   source and its ADC bridge, took 13 % less CPU on a 400 ns run with the same held samples.
   In CI, though, the function bench then stopped at tt and slow_cold with "time reversal"
   errors from the co-simulation at 1301 ns: ngspice rejected a step after the sequencer had
   taken a clock event. The benches keep the pulse source and its bridge.

Real-number model
-----------------

Series-bit memory
   The tap tool's slot kernel carries one node per bit, and at tt it missed the frame
   weights of the late small taps (codes 15, 13, 10, 6, 4 and 2) by up to 0.70 LSB of
   code 255. A response computed from the transistors' weights gives 46.4 dB at 25 MHz,
   from the tool's 49.4 dB. The model makes each series string a ladder of its units with
   every inner node, which keeps charge and relaxes between taps; it matches every weight
   within 0.44 LSB (0.17 LSB RMS).

Drivers' wiring
   The model first took one conduction window for every gate line and its bit resistances
   from a deck that drives the DAC's gates directly, so a slip in the drivers' wiring left
   it unchanged. Its parameter benches now give each gate line a tap of its own through the
   real drivers, and the model carries a window per line and path. With the NANDs of GT6
   and GT7 taking each other's TH bit the model's stop-band falls to about 17 dB at every
   corner.

Model speed
   With 10 ps steps while a tap conducts and 20 ps otherwise a frame took about 1.8 CPU s in
   Icarus. Twice those steps moved the 6 MHz bin's stop-band by 0.2 dB and nearly halved the
   time of the bin scan.

Sequencer
---------

Routed power and slack
   The repaired sequencer (synchronised reset, registered 5-bit tap index, rising-edge
   decode) missed setup at the slow corner by 0.144 ns once routed, and took 4.19 mW at
   typical with its clock tree, which put the power row at 5.26 mW. The multiplexer's leaf
   selects toggled every tap, with their buffers, and the TH/CR flops took the staged word at
   every falling edge. The multiplexer is now ordered so that only its root sees the bit that
   toggles every tap, the index, staging register and TH/CR run behind a clock gate that
   opens at the staging edges, and the HOLD, VALID and RST flops behind one that opens four
   times a frame. The routed sequencer takes 2.22 mW with +0.032 ns of setup slack at slow.
   Without insertion delay in the clock tree it took 2.50 mW but missed by 0.64 ns, because
   the 288 tap flops set the mean clock arrival that the port budgets count from.

One frame per load in the bench
   The bench around the model ran one frame per load, so a VALID dropped on every second
   frame passed it: between loads ``run`` is low and the check starts again. The bench now
   runs three frames back to back per load and checks each.

HOLD at reset
   HOLD's mark enable reset to 1, so the first edge after reset started the second half of
   a HOLD with no frame before it, and HOLD stayed high for 31 slots. It now resets to 0.

Clock energy counted twice
   OpenSTA adds an input pin's default internal-power group on top of its conditional
   groups, and the kit's Liberty gives each flop's clock pin both. Power now comes from a
   run-time copy of the typical Liberty without the 57 default groups that repeat
   conditional ones. On the sequencer as it then was, 2.22 mW became 1.65 mW.

Setup margin at the slow corner
   The routed parasitics were timed at nominal capacitance at both corners. Scaled as
   sign-off scales them (1.12 at slow, 0.88 at fast), the worst setup at slow fell from
   +0.032 to +0.0045 ns, on the path from the tap index through the multiplexer to the
   staged word. A one-hot pointer with an AND-OR tree and the sign steered after the tree
   gave -0.30 ns, with or without a synthesis delay target. Steering each tap's sign ahead
   of a 16-bit tree gave -0.116 ns. Staging in four lanes of two code bits, each with its
   own clock gate, index copy, multiplexer and flags, gave +0.020 ns, and eight lanes
   +0.017 ns; a denser placement of the four lanes gave +0.006 ns. Placement moves the
   figure by about 15 ps from run to run. The shift clock of the tap flops reaches them
   0.13 to 0.2 ns after the staging clock at slow, the falling-edge TH/CR capture is about
   0.2 ns early, every tree spans the whole tap array because the shift chain spreads the
   words, and the kit has only single-strength nand4, mux4 and a22oi cells. The four lanes
   are kept (2.09 mW against 1.65 mW for one lane); the 50 ps margin is not reached and
   stands in ``signoff/pending``.
