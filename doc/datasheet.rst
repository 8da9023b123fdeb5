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
       from a 50 Ohm source per side
   * - FOP, FON
     - out
     - source-follower outputs, about 0.73 to 0.98 V, for a sampler of 0.5 pF per side
       behind a transmission gate
   * - VCM
     - out
     - 0.30 V common-mode reference (0.293 to 0.314 V over the corners); the input driver
       takes its common mode from it
   * - IBIAS
     - in
     - 20 uA bias current into the pin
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

The figures below are from the schematic with estimated wire loads, from ``signoff run
signoff/screenfilter.toml`` in CI on commit 105ea58 (2026-12-20). Whole-scanner figures come
from transient runs of the five analog blocks on transistors with the sequencer in
co-simulation. No figure is from an extracted layout or from the model.

.. list-table:: Specification rows
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Gain at 1.5 MHz, worst of input CM at VCM and VCM +/- 20 mV
     - -3 to +1 dB
     - -0.07 dB
     - -0.64 dB
     - +0.13 dB
   * - Stop-band, worst of 25, 60 and 110 MHz
     - at least 30 dB
     - 40.4 dB
     - 38.0 dB
     - 40.8 dB
   * - Attenuation at 25, 60, 110 MHz
     -
     - 40.4, 46.2, 43.4 dB
     - 38.0, 47.1, 43.8 dB
     - 40.8, 45.4, 42.6 dB
   * - Gain at 5 MHz over 1.5 MHz
     - at least -3 dB
     - -1.85 dB
     - -1.93 dB
     - -1.73 dB
   * - Loss at 7 MHz over 1.5 MHz
     - at least 3 dB
     - 3.89 dB
     - 4.09 dB
     - 3.64 dB
   * - Image rejection, 31.25 MHz bin at 93.75 MHz
     - at least 30 dB
     - 43.1 dB
     - 43.3 dB
     - 41.1 dB
   * - Major-carry DNL, worst of 40 seeds
     - at most 1 LSB
     -
     - 0.86 LSB
     -
   * - Differential noise at the bank, 85 C (estimate from .noise)
     - at most 65 uV rms
     - 45.1 uV
     - 45.7 uV
     - 45.3 uV
   * - Power: analog 0.91 mW plus sequencer 2.86 mW
     - at most 5 mW
     - 3.77 mW
     -
     -
   * - Common-mode loop phase margin, worse of reset open and closed
     - at least 45 deg
     - 60.5 deg
     - 61.5 deg
     - 64.2 deg

.. list-table:: Block figures (the project's own rows)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Ron/R spread across the eight bits
     - at most 0.1 % of R
     - below 1e-5 %
     - below 1e-5 %
     - below 1e-5 %
   * - Unit switch Ron, bank side at 0.40 V
     - at most 3 % of R_u
     - 0.74 %
     - 2.49 %
     - 0.49 %
   * - Conductance-weighted on-time spread, 16 lines
     - at most 8 ps
     - 1.8 ps
     - 4.7 ps
     - 2.2 ps
   * - Rise plus fall spread, 16 lines
     - at most 10 ps
     - 1.5 ps
     - 6.9 ps
     - 6.7 ps
   * - VCM
     - 0.27 to 0.33 V
     - 0.303 V
     - 0.314 V
     - 0.293 V
   * - Differential charge left after the 1 ns reset
     - at most 2 %
     - 0.10 %
     - 1.52 %
     - 0.11 %
   * - VCM recovery to 1 mV after the reset kick
     - at most 130 ns
     - 66.8 ns
     - 59.3 ns
     - 74.5 ns
   * - Follower current-source Vds, OUTP at 0.40 V
     - at least 100 mV
     - 380 mV
     - 178 mV
     - 590 mV
   * - Frame floor below the smallest tone, stopband bench
     - at least 10 dB
     - 82 dB
     - 62 dB
     - 87 dB
   * - CPU seconds per run: function, stopband, image
     - 900 s target
     - 540, 725, 323 s
     - 536, 736, 309 s
     - 537, 731, 315 s

The stretch row for 40 dB of stop-band is missed at slow_cold (38.0 dB), where the 25 MHz
tone limits it. The tap tool alone predicts 43.9 dB at RC x1.27. The tool does not model the
series bits' memory, switch charge injection or the follower, and the model will have to
carry them; which of these sets the difference has not been measured.

.. image:: img/lowpass_6mhz.png

.. image:: img/bandpass_31mhz.png

The plots are written by ``make plots`` (``tools/plots.py``) from the tap tool's responses
and the held samples of the same run.

Noise is an estimate from .noise: ngspice has no periodic noise analysis, and its devices are
silent in transient. For every configuration of the frame (each tap's code, the reset and
the hold state) the bench runs .noise at the bank and an AC analysis of the follower. It
weights each bank spectrum by the follower's normalised transfer, integrates to 20 GHz,
takes the hold state's figure as the fast part that is present at the sample instant,
carries the rest through the taps with their alphas, and adds the two. The same run checks
that one rppd unit makes the thermal noise of its resistance.

Power is the VDDA power of the analog blocks on transistors, averaged over two whole frames
of the 6 MHz low-pass table at tt, plus the sequencer's power from OpenSTA on its Yosys
netlist with the typical Liberty and activities from an RTL simulation of two running
frames. The sequencer figure has no clock tree or wiring. It is 2.86 mW, above the 2.5 mW
that the plan gave the sequencer, and the drivers take more than the plan's 0.4 mW because
the unit switch is 28 um (1.66 mW with every line switching at tt, 0.93 mW with one
polarity); the total still meets the 5 mW row.

Limitations
-----------

No block is laid out, so every figure is from the schematic with estimated wire loads. The
specification requires the stop-band, image, DNL and agreement rows on extracted
transistors; they stand in ``signoff/pending`` until the DAC is drawn and extracted. The
real-number model, the sequencer's self-checking bench, its OpenROAD flow and the planted
faults are not built yet.
