Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix
that was made. Figures are from schematic simulations at the corner named.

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

Hold bank and common mode
-------------------------

PMOS bias units
   With 4/1 um PMOS units PB fell to 0.375 V at slow_cold and the PB replica left
   saturation, moving VCM by +45 mV. The units are 10/0.5 um in 5 um fingers.

VCM spread
   VCM made as IBIAS times an rppd resistance spread from 0.247 V to 0.345 V over the
   corners. The output device now runs at a quarter of the reference device's current
   density, whose extra Vgs rises where the resistor falls, giving 0.293 V to 0.314 V.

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
