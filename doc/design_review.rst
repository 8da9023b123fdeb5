Design review
=============

The plan of screenfilter was reviewed before any circuit was drawn, by reviewers who
worked from the specification and the plan alone. A second reading of the plan against
the specification followed. Every finding below was taken into the design. The last
column names the test or run that covers it.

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
       one-hot pointer (since replaced by a registered tap index, C11); TH/CR are
       falling-edge registers fed flop to flop.
     - Bench ``flow``, worst slack at slow and fast (row ``sequencer_slack``).
   * - R4
     - Sequencer and common-mode generator power were budgeted too low.
     - serious
     - Sequencer budget 2.5 mW with a one-hot pointer (replaced, C11); the common-mode generator relies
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

Findings on the first circuit
-----------------------------

The first whole circuit (schematic, three corners) was reviewed after it ran: its
netlists, benches, measurement code, sequencer RTL and waveforms were read and a few short
runs were made. Every finding is repaired. C8 to C12 concern the sequencer and its power,
and are covered by the routed flow, the sequencer bench and reset test, and the power bench.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The transistors sat 3.6 to 8.2 dB under the tap tool's stop-band at the corner's
       own RC. The tool's slot kernel carried only branch sharing and RC charging.
     - serious
     - Single-tap, stepped-input and two-tap frames on the drivers, the extracted DAC,
       the bank and the common-mode generator measure the conduction window, the turn-off
       gain per code, the branch capacitance and the memory of the branch nodes across
       the return slot. ``make kernel`` fits them per corner into ``tools/kernel.csv``,
       and the tool designs the tables for the worst of the three measured kernels. The
       stopband bench prints the tool's prediction beside the measurement.
     - Bench ``kernel`` at every corner (rows ``kernel_alpha``, ``kernel_frames``,
       ``kernel_floor``); bench ``stopband`` (figures ``predicted_atten_db`` and
       ``prediction_gap_db``); ``make kernel-weights`` outside CI.
   * - C2
     - The bank peaks at 0.425 V and more at slow_cold, where the unit switch reached
       3.47 % of R_u (row: 3 %). Every block bench checked 0.40 V.
     - serious
     - The function bench prints ``bank_peak_v``. Switch fingers widened to 2.5 um and the
       drivers retimed. dac_ron, dnl and follower check at a level that follows the supply
       (0.44 V at 1.08 V, 125 mV more per volt), above the printed peak at every corner.
     - Bench ``function`` (row ``bank_peak_margin``); rows ``dac_unit_ron``,
       ``dac_ron_match``, ``dnl``, ``follower_headroom``; ``make crossed``.
   * - C3
     - VCM rose about 0.3 mV/K and left 0.27 to 0.33 V at ss, 85 C (0.351 V) and at ff,
       -40 C (0.257 V); the locked corners never pair them.
     - serious
     - The reference is a thick-oxide diode against a thin-oxide follower, so VCM is
       mostly a threshold difference and moves 0.290 to 0.310 V over process and both
       temperature ends.
     - Bench ``vcm`` at -40 C and 85 C at every corner (row ``cmgen_vcm_temperature``)
       and with 20 mismatch seeds (row ``cmgen_vcm_mismatch``); ``make crossed``.
   * - C4
     - The harness drove both inputs from an ideal copy of VCM, an ideal amplifier
       between sf_cmgen and sf_dac.
     - serious
     - Each side has its own 0.30 V source behind 50 Ohm. The function bench steps the
       source common mode by +/- 35 mV, VCM's measured spread plus 20 mV.
     - Every whole-scanner bench (``benches/include/harness.spice``); ``make crossed``
       runs stop-band and image at +/- 20 mV.
   * - C5
     - ``function.gain_db`` was the lowest of three gains against a two-sided row, so
       +1.5 dB at one common mode passed.
     - serious
     - The bench prints the gain with the least margin to either limit.
     - ``tests/test_frames.py`` (an out-of-window gain at each common mode in turn, both
       orders).
   * - C6
     - The noise post script passed truncated spectra, fell back to 27 C and 1.2 V when
       the corner variables were unset, had no known-answer test and left out the branch
       nodes' kT/C shared at each tap.
     - serious
     - The script requires the full frequency grid and the corner variables, carries the
       branch share, and its arithmetic is a tested function.
     - ``tests/test_noise.py`` (RC taps give 2kT/C within 2 %, one unit gives its sheet
       resistance, truncated and missing inputs fail); bench ``noise``.
   * - C7
     - The tap tool's min and max picks were never tested with more than one candidate.
     - serious
     - Each pick is tested with unequal candidates in both orders.
     - ``tests/test_taps.py``.
   * - C8
     - Falling-edge registers of the sequencer miss timing at the slow corner (-0.63 ns).
     - serious
     - TH/CR are loaded from the staged word by the falling edge of the staging clock, so
       the path is flop to flop. HOLD, VALID and RST are decoded in rising-edge flops that
       falling-edge flops only copy.
     - Bench ``flow``: worst slack +0.032 ns (setup at slow), routed, 5 % derate (rows
       ``sequencer_slack``, ``sequencer_routing``); ``tests/test_sequencer_timing.py``.
   * - C9
     - The reset release is not synchronised and the tap pointer is never realigned.
     - serious
     - A two-flop synchroniser asserts every flop's reset at once and releases it on a
       rising edge, and a third flop releases the falling-edge flops half a cycle later.
       The tap index is rebuilt from the slot counter at every staging edge, and a counter
       upset returns to slot 0.
     - Bench ``sequencer_tb`` (reset test, row ``sequencer_reset``; bench around the
       model, row ``sequencer_bench``); ``tests/test_sequencer_timing.py`` with reset
       released within 50 ps of each clock edge.
   * - C10
     - The staging-enable path misses a full cycle at the slow corner (-0.61 ns).
     - serious
     - The staging enable is registered one clock early and drives a clock gate on the
       staging register and the tap index, so no enable sits in the multiplexer path.
     - Bench ``flow`` (row ``sequencer_slack``).
   * - C11
     - The sequencer takes 2.86 mW at typical, 3.60 mW at fast.
     - serious
     - A registered 5-bit tap index replaces the one-hot pointer, and the 32-way
       multiplexer is ordered so that the index bit that toggles every tap selects only
       at its root. The routed sequencer takes 2.22 mW at typical.
     - Bench ``power`` at tt (row ``power``).
   * - C12
     - The power script parses the VCD by hand and skips unmatched nets.
     - serious
     - The routed netlist is simulated in Icarus with the kit's cell models, OpenSTA reads
       the dump with read_vcd and the routed parasitics, and the bench fails if any pin is
       unannotated.
     - Bench ``power``; ``tests/test_power.py``.
   * - C13
     - ``.ci/run`` skipped configurations named ``signoff/dev*``.
     - minor
     - ``.ci/run`` runs every configuration in ``signoff/`` and prints its wall and CPU
       time.
     - ``.ci/run``.
