Design review
=============

The plan of screenfilter was reviewed before any circuit was drawn, by reviewers who
worked from the specification and the plan alone. A second reading of the plan against
the specification followed. Every finding below was taken into the design. The last
column names the test or run that covers it; where that part is not built yet, the
finding stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Series-bit switches at minimum width are 5 to 13 kOhm at slow_cold, up to 65 % of a
       series branch, against 3 % for the parallel bits. The 127 to 128 step then reads
       +1.6 to +4.6 LSB before mismatch.
     - fatal
     - Every branch has the same Ron/R by construction. The switch of each bit is built
       from identical fingers (2.5 um since the first-circuit review) in proportion to the
       branch conductance, so bits 0 to 3 have one switch per path and no internal switch
       nodes.
     - Bench ``dac_ron`` (row ``dac_ron_match``) at every corner; bench ``dnl``, 40 seeds
       at slow_cold (row ``dnl``).
   * - R2
     - A table centred on nominal RC loses 5 to 6 dB of stop-band at slow_cold
       (RC about 1.26 times nominal).
     - serious
     - The tap tool evaluates the quantised table at RC x0.80, x1.00 and x1.27 and keeps
       the window, cutoff and design RC with the best worst case.
     - ``tests/test_taps.py`` (40 dB at all three factors); bench ``stopband`` at every
       corner.
   * - R3
     - TH/CR captured half a cycle after the counter steps need 1.9 ns at slow, 1.08 V,
       125 C, against 1 ns.
     - serious
     - Tap i+1 is prefetched during tap i into a rising-edge staging register from a
       one-hot pointer; TH/CR are falling-edge registers fed flop to flop.
     - Flow bench, worst slack at slow and fast (not built yet, pending).
   * - R4
     - Sequencer and common-mode generator power were budgeted too low.
     - serious
     - Sequencer budget 2.5 mW with a one-hot pointer; the common-mode generator relies
       on a decoupling capacitor, not on a low output impedance.
     - Bench ``power`` at tt.
   * - R5
     - The common-mode generator cannot hold 20 Ohm at 100 MHz into the 15.5 pF reset load
       with 45 degrees of margin.
     - serious
     - A 48 pF MOS decoupling capacitor on VCM is the dominant pole; VCM recovers within
       one frame.
     - Bench ``cmgen`` with the reset switches open and closed, every corner (row
       ``cmgen_stability``); bench ``cmgen_kick`` (row ``vcm_recovery``).
   * - R6
     - The bank's common mode at the sample instant is the input's, so OUTP can reach
       0.385 V and eat the follower's headroom.
     - serious
     - Input common mode is VCM +/- 20 mV; follower and switches are checked at
       OUTP = 0.40 V at slow_cold.
     - Bench ``function`` runs frames at VCM and VCM +/- 20 mV; bench ``follower``
       (row ``follower_headroom``); bench ``dac_ron`` at 0.40 V.
   * - R7
     - The follower output sits where an NMOS track switch never turns on, and the
       sequencer had only an active-high sample output.
     - serious
     - Every bench loads the follower with a transmission gate and 0.5 pF cap_cmim per
       side; ``hold`` is high while the sample is held and a kit inverter makes its
       complement.
     - Every whole-scanner bench (``benches/include/sampler.spice``).
   * - R8
     - The noise figure doubles with the .noise stop frequency because the select
       switches put white noise on the top plate.
     - serious
     - The figure is the bank's differential .noise spectrum weighted by the follower's
       measured transfer, per configuration, combined through the tap alphas.
     - Bench ``noise`` at 85 C, every corner (row ``noise``).
   * - R9
     - A one-bit or one-word slip of the serial load passes every transistor row at
       typical.
     - serious
     - The co-simulation wrapper loads the table serially and compares the loaded
       register with the table, failing on any mismatch or unknown bit. The table reader
       accepts exactly 32 nine-bit words.
     - ``tests/test_sequencer_load.py`` (one-bit and one-word slips),
       ``tests/test_taps.py`` (reader); every whole-scanner bench.
   * - R10
     - One tone per transient makes CI take 84 to 88 minutes.
     - serious
     - Each frame is an independent FIR, so benches change the tone in the reset slot,
       with one untoned frame for the offset and two frames per tone at 0 and 90 degrees.
     - Wall time printed by ``.ci/run``; CPU seconds printed by each whole-scanner bench.
   * - R11
     - The gate pulse was budgeted at the gate line, but conduction starts near 0.85 V at
       slow_cold, so edge differences cost 0.6 to 2.7 LSB at the MSB.
     - serious
     - The budget is the conductance-weighted on-time of each branch, equal within 8 ps,
       with rise plus fall matched within 10 ps.
     - Bench ``drivers`` at every corner (rows ``drivers_ontime`` and ``drivers_edges``).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Series stacks of unit switches for bits 0 to 3 leave 26 internal nodes per side
       that float in the return slot and carry charge from one tap to the next.
     - serious
     - One switch per path for bits 0 to 3, its finger count in proportion to the
       branch conductance (see the design notes for the simulated memory).
     - Bench ``dac_ron``; the probe in the design notes.
   * - S2
     - No bench uses the extracted DAC, so the stop-band, image, DNL and agreement rows
       can pass on schematics.
     - serious
     - The DAC core is drawn in Magic (``layout/sf_dac.tcl``) and checked in its own
       configuration, and every bench of the scanner simulates its extraction. A missing
       extraction fails the run.
     - ``signoff/sf_dac.toml`` (DRC, LVS, the DNL row on the extracted core);
       ``signoff/screenfilter.toml`` simulates ``build/layout/sf_dac_extracted.spice``.
   * - S3
     - ``run`` had no defined behaviour, and a frame could start with ``run`` low and
       still be marked VALID.
     - serious
     - ``run`` is sampled only at the frame boundary, where tap 0 is staged; a started
       frame completes; VALID requires ``run`` accepted for that frame.
     - ``tests/test_sequencer_timing.py``: ``run`` rises and falls at each of the 65
       slots and takes random values for 40 frames; a planted bug that samples ``run`` at
       every edge must fail it.
   * - S4
     - A load that ends at the frame boundary leaves tap 0 staged before the last shift,
       yet the frame was marked VALID.
     - serious
     - The frame is accepted at the same edge that stages tap 0, and only when ``load``
       is low there; a frame with ``load`` high at any edge is not VALID.
     - ``tests/test_sequencer_timing.py``: loads end at each of the 65 slots and the
       first VALID frame's taps are checked against the new table; a planted bug that
       ignores ``load`` at the frame boundary must fail it.
