screenfilter datasheet
======================

screenfilter samples one bin of a DC to 120 MHz IF every 130 ns. The differential input
charges a hold bank through a conductance DAC whose code and sign change every 4 ns, so the
held sample is a 32-tap FIR of the input, set by a table that you load serially. The bank is
reset once per frame, so no sample remembers an earlier frame.

The IP is in IHP SG13G2 and runs from one supply for the analog blocks (VDDA) and one for
the sequencer (VDDD), both 1.08 to 1.32 V, at -40 to 85 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - differential input, common mode VCM +/- 20 mV, full scale 100 mV peak differential,
       from a 50 Ohm source per side; the function bench steps the source common mode
       over 0.265 to 0.335 V
   * - FOP, FON
     - out
     - source-follower outputs, about 0.73 to 0.98 V, for a sampler of 0.5 pF per side
       behind a transmission gate
   * - VCM
     - out
     - 0.30 V common-mode reference (0.290 to 0.310 V over the corners at both temperature
       ends, 0.291 to 0.314 V under mismatch); the input driver takes its common mode from it
   * - IBIAS
     - in
     - 20 uA bias current into the pin; the pin sits up to VDDA - 0.15 V (ss, 1.08 V,
       -40 C), so the source must work with 0.15 V across it
   * - BSEL[4:0]
     - in
     - bank select, static; tie high for the full 7.75 pF bank that every table assumes
   * - clk
     - in
     - 500 MHz clock of the sequencer
   * - rst_n
     - in
     - asynchronous reset, clears the tap table
   * - load, sdi
     - in
     - serial table load: one bit per clock while ``load`` is high
   * - run
     - in
     - frames run while it is high; sampled once per frame
   * - hold
     - out
     - high while the next stage must hold the follower output
   * - valid
     - out
     - high with ``hold`` when the held sample comes from a whole frame with the loaded
       table
   * - sdo
     - out
     - end of the serial table register
   * - VDDA, VDDD, VSS
     - supply
     - analog supply, sequencer supply, ground

Operation
---------

A frame has 65 slots of 2 ns. Each of the 32 taps conducts for one slot with its code on the
through path (sign 0) or the cross path (sign 1), and every DAC branch then stays open for
one slot. The last slot resets the bank to VCM for 1 ns.

.. list-table::
   :header-rows: 1

   * - Half-slot (1 ns)
     - Event
   * - 4i to 4i+2, i = 0 to 31
     - tap i conducts
   * - 4i+3
     - the code of tap i+1 is set up on the switch drivers
   * - 127
     - ``hold`` rises; hold the follower output now
   * - 128 to 129
     - bank reset
   * - 64 of the next frame
     - ``hold`` falls; the next stage tracks again

``run`` and ``load`` are sampled on the rising clock edge that opens the reset slot
(half-slot 128). A frame runs only if ``run`` was high and ``load`` low at that edge, and a
frame once started completes. ``valid`` is asserted with ``hold`` only for a frame that ran
with ``load`` low at every one of its edges. Taps never conduct while ``load`` is high.

Loading a table
---------------

A table has exactly 32 nine-bit words: bit 8 is the mixer sign, bits 7 to 0 the code. Raise
``load`` and shift 288 bits into ``sdi``, word 0 first and each word's sign bit first, one bit
per rising clock edge. The first frame accepted after ``load`` falls uses the new table.

Tap tables
----------

``tools/taps.py`` writes the tables (``make`` builds them into ``build/taps``):

1. It designs a 63-tap linear-phase Kaiser low-pass at the 250 MHz tap rate and converts it
   to a 32-tap minimum-phase prototype.
2. For a band-pass bin it weights the taps by cos(2 pi Fc t) and puts the sign on the mixer.
3. It runs the alpha recursion backwards from the last tap, alpha = h / prod(1 - alpha) over
   the later taps, with the gain set by bisection so that the largest alpha is that of code
   255.
4. It picks for each tap the code whose alpha is nearest, with a slot kernel measured on
   transistors: the branch-node charge shared as the switches close, RC charging through
   the DAC conductance, the 50 Ohm source and the switch over the conduction window, the
   memory that the branch nodes carry across the return slot, and a turn-off gain that
   grows with the code.
5. It repeats this over Kaiser beta, cutoff and the RC used for the design, and keeps the
   table with the best worst-case stop-band over five cases (the kernels of tt, slow_cold
   and fast_hot, and tt at RC x0.80 and x1.27), with the 5 MHz gain above -2.5 dB and the
   7 MHz loss above 3.3 dB in each.

The kernel terms come from the ``kernel`` bench (drivers, the extracted DAC, bank and
common-mode generator on transistors; single-tap, stepped-input and two-tap frames, each
also with the input inverted), fitted per corner by ``make kernel`` into
``tools/kernel.csv``, which is committed with its generator. The branch capacitances are
those of the extracted DAC (``build/layout/sf_dac_caps.txt``) times a fitted scale. The CI
rows ``kernel_alpha``, ``kernel_frames`` and ``kernel_floor`` hold the committed kernel to
the transistors at every corner, so a change of the circuit that is not refitted fails.

.. list-table:: Slot kernel fitted by ``make kernel`` (extracted DAC)
   :header-rows: 1

   * - Term
     - tt
     - slow_cold
     - fast_hot
   * - Conduction window
     - 1807 ps
     - 1852 ps
     - 1753 ps
   * - Turn-off gain per code (code 255 gains 255 times this)
     - 86 ppm
     - 53 ppm
     - 110 ppm
   * - Branch-node relaxation, times the string's RC
     - 1.61
     - 1.80
     - 1.52
   * - Scale on the extracted branch capacitance
     - 1.57
     - 1.36
     - 1.68
   * - Resistor body per unit
     - 1.33 fF
     - 1.61 fF
     - 1.18 fF

The 6 MHz low-pass bin uses a 5.3 MHz cutoff and Kaiser beta 8.0, designed at 1.2 times the
nominal RC. On the tool's kernels it reaches 48.8, 48.5 and 49.0 dB at tt, slow_cold and
fast_hot, and 45.9 dB at tt with RC x1.27. The 31.25 MHz bin uses the same prototype.

The tables differ from the filter published in the dissertation the design rests on (Sinha,
2017, Section 2.2.2) in these ways:

- The prototype is a Kaiser window converted to minimum phase, not a convex optimisation
  with spectral factorisation.
- Alpha comes from a slot-by-slot kernel measured on transistors, with the exact
  exponential of each slot, 1 - exp(-T/RC), not T/RC. It includes the branch charge that
  return-to-infinity shares at every tap, the branch nodes' memory across the return slot
  and the switches' turn-off gain.
- The bank is reset every frame, so the filter is a pure FIR; the recursive term of the
  published response (the product of 1 - alpha over a period) does not appear.
- Codes are 8 bits with the sign on the mixer, chosen by nearest alpha.
- The table is designed against the corners' kernels and the RC spread, not at nominal RC.

Drawn DAC core
--------------

The DAC core with its mixer switches is drawn by ``layout/sf_dac.tcl``, a Magic script that
places the kit's rppd and NMOS generator cells (``make layout``; the GDS and the extraction
are written to ``build/layout`` and never committed). ``signoff/sf_dac.toml`` checks it with
the kit's DRC deck and LVS against ``cells/sf_dac.spice``, and every bench of the scanner
simulates its extraction (capacitance only, with parallel fingers merged by
``tools/fingers.py``).

.. image:: img/sf_dac_layout.png

The array has 98 columns at 3.5 um: the 90 resistor units (1.0 x 37.07 um) and four dummy
columns at each end, tied to VSS. Each column carries its unit and, below it, one switch to
OUTP and one to OUTN. The units of bits 4 to 7 alternate between P and N and are mirrored
about the centre of the array, and every unit has the same wire to its own switch. Each
series string's units are adjacent, with bit 0 on the left of the parallel block and bits 1
to 3 on its right, so the series bits are not centred on the array. They carry 15 of the
255 LSB, so a linear gradient across the array moves them little. The through and cross
switch of a series bit is one device each, so they cannot be interleaved.

.. list-table:: Drawn core
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 343 x 86 um
   * - DRC (kit deck) and LVS
     - no violation, match
   * - Wiring capacitance, bit 7 branch node, P and N
     - 217, 226 fF
   * - Wiring capacitance, OUTP and OUTN
     - 466, 459 fF
   * - Input and output bus resistance to the array centre (hand estimate)
     - 0.37 and 0.25 Ohm, 0.061 % and 0.042 % of a full-scale branch
   * - Gate line resistance to the array centre (hand estimate, not simulated)
     - 25 Ohm

Extraction is capacitance only, so the bus and gate-line resistances above are estimates
from the drawing and no bench simulates them. The extraction is not symmetric between the
two sides (OUTP carries 7 fF more than OUTN and INN 10 fF more than INP), and the gate lines
couple unequally to OUTP and OUTN. The held sample of an untoned frame therefore carries an
offset of several LSB, which every frame measurement removes with its untoned frame.

Performance
-----------

The figures below are from ``signoff run`` in CI on commit c513468 (``bash .ci/run``,
2026-12-20). Whole-scanner figures come from transient runs with the DAC core extracted
from its layout (capacitance only) and the drivers, bank, common-mode generator and
follower on their schematics, with the sequencer in co-simulation. No figure is from the
model. Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors
wcs), fast_hot (ff, 1.32 V, 85 C, bcs).

.. list-table:: Specification rows
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Gain at 1.5 MHz, nearest either limit over source common modes of 0.265, 0.30 and
       0.335 V
     - -3 to +1 dB
     - +0.01 dB
     - -0.23 dB
     - +0.15 dB
   * - Stop-band, worst of 25, 60 and 110 MHz (extracted core)
     - at least 30 dB
     - 45.3 dB
     - 45.4 dB
     - 45.9 dB
   * - Attenuation at 25, 60, 110 MHz
     -
     - 46.6, 56.0, 45.3 dB
     - 48.9, 56.5, 45.4 dB
     - 46.1, 52.7, 45.9 dB
   * - The tap tool's prediction of the stop-band at the corner
     -
     - 48.8 dB
     - 48.5 dB
     - 49.0 dB
   * - Gain at 5 MHz over 1.5 MHz
     - at least -3 dB
     - -1.77 dB
     - -1.86 dB
     - -1.66 dB
   * - Loss at 7 MHz over 1.5 MHz
     - at least 3 dB
     - 3.73 dB
     - 3.95 dB
     - 3.47 dB
   * - Image rejection, 31.25 MHz bin at 93.75 MHz (extracted core)
     - at least 30 dB
     - 39.6 dB
     - 42.6 dB
     - 37.7 dB
   * - Major-carry DNL, worst of 40 seeds (extracted core)
     - at most 1 LSB
     -
     - 0.55 LSB
     -
   * - Differential noise at the bank, 85 C (estimate from .noise)
     - at most 65 uV rms
     - 43.8 uV
     - 44.4 uV
     - 43.8 uV
   * - Power: analog blocks plus sequencer
     - at most 5 mW
     - 3.92 mW
     -
     -
   * - Common-mode loop phase margin, worse of reset open and closed
     - at least 45 deg
     - 83.9 deg
     - 80.8 deg
     - 87.2 deg

The stretch row that can be measured now is met: the stop-band is above 40 dB at every
corner. The stretch row on the model's image rejection of every bin waits for the model.
The DNL row is also met in the drawn core's own configuration (``signoff/sf_dac.toml``,
the same 40 seeds on the DAC alone), where DRC and LVS pass.

.. list-table:: Block figures (the project's own rows)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Bank peak, single-ended, in the function bench
     - below the check level
     - 0.444 V
     - 0.431 V
     - 0.461 V
   * - Check level of dac_ron, dnl and follower (0.44 V at 1.08 V, +125 mV/V)
     -
     - 0.455 V
     - 0.440 V
     - 0.470 V
   * - Unit switch Ron at the check level
     - at most 3 % of R_u
     - 0.66 %
     - 2.73 %
     - 0.40 %
   * - Ron/R spread across the eight bits
     - at most 0.1 % of R
     - below 2e-6 %
     - below 2e-6 %
     - below 2e-6 %
   * - Conductance-weighted on-time spread, 16 lines
     - at most 8 ps
     - 2.1 ps
     - 4.4 ps
     - 2.7 ps
   * - Rise plus fall spread, 16 lines
     - at most 10 ps
     - 1.5 ps
     - 4.1 ps
     - 4.2 ps
   * - VCM at the corner, and the lowest and highest at -40 C and 85 C
     - 0.27 to 0.33 V
     - 0.302 V (0.300 to 0.303 V)
     - 0.310 V (0.308 to 0.310 V)
     - 0.295 V (0.290 to 0.295 V)
   * - VDDA less IBIAS, room for the bias source
     - at least 0.1 V
     - 0.376 V
     - 0.150 V
     - 0.605 V
   * - Differential charge left after the 1 ns reset
     - at most 2 %
     - 0.10 %
     - 1.41 %
     - 0.11 %
   * - VCM recovery to 1 mV after the reset kick
     - at most 130 ns
     - 56.1 ns
     - 38.6 ns
     - 78.8 ns
   * - Follower current-source Vds at the check level
     - at least 100 mV
     - 327 mV
     - 140 mV
     - 523 mV
   * - Slot kernel: largest single-tap error, RMS error, floor (LSB of code 255)
     - 1, 1, 0.25
     - 0.76, 0.43, 0.01
     - 0.97, 0.46, 0.16
     - 0.71, 0.43, 0.01
   * - CPU seconds per run: function, stopband, image
     -
     - 750, 996, 416
     - 766, 1003, 441
     - 741, 987, 424

.. list-table:: Mismatch runs (fixed seeds)
   :header-rows: 1

   * - Figure
     - Limit
     - Seeds
     - Worst
   * - Major-carry DNL at slow_cold (extracted core)
     - at most 1 LSB
     - 40
     - 0.55 LSB
   * - VCM at each corner
     - 0.27 to 0.33 V
     - 20 per corner
     - 0.291 to 0.314 V
   * - Follower differential offset at each corner
     - at most 5 mV
     - 20 per corner
     - 2.32 mV
   * - Image rejection at slow_cold, source at 0.28 and 0.32 V (``make crossed``, outside
       CI)
     - at least 30 dB
     - 2 per common mode
     - 42.48 dB

The image bench costs about 7 CPU minutes a run, so its mismatch seeds run outside CI in
``make crossed``; the record is in ``doc/crossed_corners.rst``.

.. image:: img/lowpass_6mhz.png

.. image:: img/bandpass_31mhz.png

The plots are written by ``make plots`` (``tools/plots.py``) from the tap tool's responses
and the held samples of the same CI run.

``make kernel-weights CORNER=tt`` measures the weight of every tap of the 6 MHz table in
the held sample: 33 frames on the drivers, the extracted DAC, the bank and the common-mode
generator, each with the input non-zero in one tap slot only. At tt the tool's slot model
matches every tap within 0.70 LSB of code 255; the product of the single-tap kernels
without the branch-node memory between taps is off by up to 5.4 LSB
(``doc/kernel_weights_tt.csv``, written by that command; about 45 CPU minutes). The
weights were not measured at slow_cold and fast_hot.

The tap tool's prediction of the stop-band at the corner, from its fitted kernel, lies 3.1
to 3.5 dB above the transistors. The largest remaining terms, from the tool's own model,
are the branch-node memory (clearing the branch nodes in every return slot would add about
2 dB to the prediction) and the switches' turn-off gain (dummy switches would remove it).
Neither was drawn, because the DAC core was frozen for layout.

Noise is an estimate from .noise: ngspice has no periodic noise analysis, and its devices are
silent in transient. For every configuration of the frame (each tap's code, the reset and
the hold state) the bench runs .noise at the bank and an AC analysis of the follower. It
weights each bank spectrum by the follower's normalised transfer, integrates to 20 GHz,
takes the hold state's figure as the fast part that is present at the sample instant,
carries the rest through the taps with their alphas, and adds the kT/C that each tap's
branch nodes hand to the bank as their switches close (about 12 uV of the total). The same
run checks that one rppd unit makes the thermal noise of its resistance.

Power is the VDDA power of the analog blocks on transistors, averaged over two whole frames
of the 6 MHz low-pass table at tt, plus the sequencer's power from OpenSTA on its Yosys
netlist with the typical Liberty and activities from an RTL simulation of two running
frames. The sequencer figure has no clock tree or wiring and comes from the first
sequencer (about 2.86 mW); its repair and a gate-level activity file are not built yet.

Limitations
-----------

Only the DAC core is drawn. The drivers, the bank, the common-mode generator and the
follower are simulated from their schematics with estimated wire loads. Extraction is capacitance only, so the bus and gate-line
resistances of the drawn core are hand estimates (see Drawn DAC core) that no bench
simulates.

At slow_cold the operating point of the whole-scanner benches converges only through
ngspice's transient fallback; signoff notes it for the function, stopband and image benches.
The held samples of every frame are taken after at least one full frame, and the frame
floors stay 42 dB or more below the smallest tone, but the cause has not been found.

At the crossed corner with slow transistors and fast resistors (ss, 1.08 V, -40 C, bcs) the
unit switch reaches 3.33 % of R_u against its 3 % budget (``doc/crossed_corners.rst``).

The real-number model, its agreement bench, the model's image bench, the sequencer's
self-checking bench, reset test and OpenROAD flow, the sequencer repairs found in review
(timing, reset synchroniser, power), and the planted faults in the model and the logic are
not built yet. Every one stands in ``signoff/pending``.
