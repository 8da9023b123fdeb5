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

Findings on the second release
------------------------------

The release with the drawn DAC core, the model and the routed sequencer was reviewed after
it landed: CI was rerun on a clean clone, its netlists, layout script, extraction,
measurement code, tap tool, model and RTL were read, and a few short runs were made with
the gate-line resistance, the decoupling channels in segments, the parasitics and Liberty
varied, and the stop-band tones moved. Every finding is repaired except where the table
says so. D2 to D5 and D14 are repaired in part here and in full by calibrated operation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The gate lines were 0.6 um Metal2 fed from the left edge of the core, and their
       resistance was never simulated. With a ladder of the drawn resistance the on-time
       spread at slow_cold was 8.1 ps against the 8 ps row.
     - serious
     - Each line is fed at the centroid of its own switches by a via stack to its Metal5
       pin, and the bit 7 and bit 6 lines run on Metal2 and Metal4. The layout build writes
       each line's drawn resistance into the extracted netlist as a resistor that gives the
       far switch's Elmore delay (at most 0.9 ps), the drivers bench times each line at its
       far switch, and the drivers' last stages were retrimmed.
     - Bench ``drivers`` at every corner, probing the far switch of each line through its
       drawn resistance (rows ``drivers_ontime``, ``drivers_edges``); bench ``kernel``
       (refitted kernel).
   * - D2
     - The tables were tuned to the three measured tones. At 88.5 MHz the 6 MHz table gave
       36.3 dB at tt and 35.3 dB at fast_hot on transistors.
     - serious
     - The tap tool finds the 6 MHz table's least attenuation over 25 to 125 MHz with the
       tt kernel when it builds the table, and the stop-band bench adds a tone there,
       printed as its own figure. The tables are redesigned over the whole band in
       calibrated operation (not built yet).
     - Bench ``stopband`` at every corner (project row ``stopband_wholeband``);
       ``tests/test_taps.py`` (a peak between grid points, unequal peaks in both orders).
   * - D3
     - The agreement row compares the worst tones of model and transistors, which can be
       different tones.
     - serious
     - Not built yet: the tone-by-tone gap belongs to calibrated operation.
     - Open, listed in ``signoff/pending``.
   * - D4
     - The tool picks codes as if every branch node had settled to the input.
     - serious
     - Not built yet: codes chosen on the full forward model belong to calibrated
       operation.
     - Open, listed in ``signoff/pending``.
   * - D5
     - The image stretch row misses through the code choice, the RC design factor and the
       RC spread, not through the prototype.
     - serious
     - Not built yet: calibration with the bank and per-bin design.
     - Open, listed in ``signoff/pending``.
   * - D6
     - VCM's 48 pF decoupling had channels of L = 10 um, slower than the 1 ns reset. With
       the channels in segments the reset residual at slow_cold was 1.89 % (row 2 %).
     - serious
     - Four PMOS of L = 1 um hold the same 48 pF. A generated copy of the cell splits
       every decoupling channel into three segments.
     - Benches ``cmgen_kick`` and ``cmgen_kick_segmented`` at every corner (rows
       ``bank_reset_residual``, ``vcm_recovery`` and their segmented twins); bench
       ``cmgen``; ``tests/test_channels.py``.
   * - D7
     - The drawn core was not ready to integrate: no fill marking, VSS on thin Metal1 with
       one pin, every pin on the left edge.
     - serious
     - The core is excluded from chip fill (NoMetFiller over the whole core, the Activ and
       GatPoly no-fill layers outside its devices), and the datasheet states the exclusion
       and its reason. VSS is strapped on Metal2 to Metal5 with a pin at each end, and each
       gate-line pin sits at its line's feed point.
     - ``signoff/sf_dac.toml`` (DRC, LVS); the datasheet's integration notes.
   * - D8
     - The sequencer bench ran one frame per load, so VALID dropped on every second frame
       passed.
     - minor
     - The bench runs three frames back to back per load and checks each.
     - Bench ``sequencer_tb``; ``tests/test_sequencer_tb.py`` with the planted ``valid_every_second_frame.patch``.
   * - D9
     - Sequencer power counted the flops' clock-pin energy twice.
     - minor
     - Power comes from a run-time copy of the typical Liberty without the default
       internal-power groups that repeat conditional ones.
     - Bench ``power``; ``tests/test_power.py`` (one flop of known energy).
   * - D10
     - The slack used the routed parasitics at nominal at both corners. Scaled as sign-off
       scales them, the worst setup was +0.0045 ns.
     - minor
     - Each corner is timed on a copy of the routed parasitics scaled as sign-off scales
       them (1.12 at slow, 0.88 at fast). The staging is split into four lanes, each with its
       own clock gate, index copy and multiplexer. The worst setup slack at slow is about
       +0.02 ns, short of the 50 ps margin aimed at; the attempts are in the design notes
       and the margin stands in ``signoff/pending``.
     - Bench ``flow`` (row ``sequencer_slack``).
   * - D11
     - HOLD rose for 31 slots right after reset, with no frame before it.
     - minor
     - HOLD's decode resets low, so HOLD stays low from reset until the first frame's
       hold.
     - Bench ``sequencer_tb`` (reset test and bench around the model);
       ``tests/test_sequencer_tb.py`` with the planted ``hold_at_reset.patch``.
   * - D12
     - The series strings were not common-centroid. A gradient of 1 % per 100 um gave
       +0.08 and +0.11 LSB of major-carry DNL on the P and N side.
     - minor
     - Each series string is split into two halves mirrored about the array centre. The
       layout build computes the DNL that a 1 % per 100 um gradient gives on the drawn
       columns: -0.002 and +0.003 LSB.
     - Bench ``dnl``; ``tools/gradient.py`` on every layout build and ``tests/test_gradient.py``.
   * - D13
     - The datasheet claimed four dummy columns at each end.
     - minor
     - The datasheet says what the script draws.
     - The datasheet's section on the drawn core.
   * - D14
     - image_model measured centre over image only, so a table built for the wrong centre
       could score higher.
     - minor
     - Not built yet: each bin's centre gain against the tool's prediction belongs to
       calibrated operation.
     - Open, listed in ``signoff/pending``.
   * - D15
     - ``tools/frames.py`` never checked for an operating point that fell back to a
       transient one.
     - minor
     - The frame measurement fails a run whose log shows a transient operating point.
     - ``tests/test_frames.py``; benches ``function``, ``stopband``, ``image``.
   * - D16
     - The post scripts called bare ``python3``, so ``signoff sim`` failed without the
       virtual environment on the path.
     - minor
     - Every post script and command bench calls ``.venv/bin/python``, which ``make``
       builds, and ``.ci/run`` no longer puts the environment on the path.
     - ``.ci/run`` from a clean clone.
   * - D17
     - The kernel bench loaded the bank with neither the follower nor the sampler.
     - minor
     - The kernel bench instantiates sf_top and the next-stage sampler, and the model's
       kernel frames carry the same load. The kernel and the model parameters were
       refitted.
     - Bench ``kernel`` at every corner (rows ``kernel_alpha``, ``kernel_frames``,
       ``kernel_floor``).
   * - D18
     - Switch headroom is thin: the unit switch reached 3.33 % of R_u at the crossed corner
       ss with fast passives, and the crossed-corner record predated the sequencer's repair.
     - minor
     - The crossed corners were rerun on this design: every block row is met except the
       unit switch at ss with fast passives (3.33 % of R_u), and the whole scanner at
       slow_cold with the source 20 mV either side of 0.30 V meets every row. The switch was
       not widened, because that would need the drivers retimed and the kernel refitted
       again, so the miss stays listed with its cause in ``signoff/pending``.
     - ``make crossed``, recorded in ``doc/crossed_corners.rst``.

Findings on the calibrated operation plan
-----------------------------------------

The plan for calibrated operation was reviewed before it was built, from the specification
and the plan, with the tap tool's forward model and the measured kernels. Calibrated
operation is not built yet, so none of these is covered; each stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - E1
     - Two taps of code 255 at taps 30 and 31 do not read alpha as 2 - B/A: the turn-off
       gain and the branch memory bias the reading by 0.02 to 0.03.
     - serious
     - Taps 60 ns apart (taps 16 and 31), an all-zero frame after every change, and the
       ratio converted to RC through the corner's forward model.
     - Not built yet.
   * - E2
     - Rounding the bank code alone uses the whole 3 % budget.
     - serious
     - Three versions of each table at RC offsets of -2, 0 and +2 %, the calibration
       picking the bank code and then the version.
     - Not built yet.
   * - E3
     - A small calibration input makes the bank code random.
     - serious
     - Full-scale input, averaging to 0.5 % of RC, rejection of a weak reading with a
       fall-back, and a model test with injected noise.
     - Not built yet.
   * - E4
     - A 0.25 MHz grid over the whole band on the model in CI would take CI to about 181
       CPU minutes.
     - serious
     - CI judges a whole band on a grid of at most 2 MHz refined near its worst point; the
       dense sweep is a recorded make target.
     - Not built yet.
   * - E5
     - A row on the calibration reading lets RC drift further than the reading shows.
     - serious
     - The row holds the RC that the frames imply within 3 % of the design RC.
     - Not built yet.
