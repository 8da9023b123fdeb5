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
     - reset, asserted asynchronously; it clears the tap table, and the sequencer leaves
       reset on the second rising clock edge after ``rst_n`` rises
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

Sequencer
---------

The sequencer (``rtl/sf_sequencer.sv``) holds the table in a 288-flop shift register clocked
through a clock gate only while ``load`` is high. A 7-bit slot counter runs the frame. The
staging is split into four lanes of two code bits each, and every lane has its own clock
gate, tap index, 32-way multiplexer, staging register and TH/CR bits, which shortens the
select path to the staging register. One clock before each tap slot ends, each lane's
registered 5-bit tap index picks its part of the next word into its staging register, and
its TH/CR bits take it on the next falling edge. Each multiplexer is ordered so that the
index bit that toggles every tap selects only at its root. A lane's clock gate opens only at
the staging edges, and the HOLD, VALID and RST flops sit behind a further gate that opens
four times a frame. A two-flop synchroniser releases every flop on a rising edge, and the
indices are rebuilt from the slot counter at every staging edge, so an upset never outlives
a frame. ``hold`` stays low from reset until the first frame's hold.

The sequencer goes through the kit's stock OpenROAD flow (``make flow``, settings in
``flow/``): slow and fast Liberty corners with a 5 % derate, clock-tree leaves of at most 8,
no timing exception. The ``flow`` bench reads the routed result and times each corner in its
own session, with the routed capacitance scaled by 1.12 at the slow corner and 0.88 at the
fast one.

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
   6 MHz table whose worst case over five cases (the kernels of tt, slow_cold and fast_hot,
   and tt at RC x0.80 and x1.27) is best, with the 5 MHz gain above -2.5 dB and the 7 MHz
   loss above 3.3 dB in each. A table is judged by the lower of its stop-band over the
   whole band from 25 to 125 MHz (on a 0.5 MHz grid) and the image rejection of the
   31.25 MHz bin built from the same prototype.
6. It finds the 6 MHz table's least attenuation over 25 to 125 MHz with the tt kernel (a
   0.25 MHz grid refined to 0.01 MHz around its worst point) and writes that frequency to
   ``build/taps/lowpass_6mhz_wholeband.txt``, where the stop-band bench takes its
   whole-band tone.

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
     - 1760 ps
     - 1806 ps
     - 1711 ps
   * - Turn-off gain per code (code 255 gains 255 times this)
     - 91 ppm
     - 56 ppm
     - 115 ppm
   * - Branch-node relaxation, times the string's RC
     - 1.35
     - 1.48
     - 1.30
   * - Scale on the extracted branch capacitance
     - 1.69
     - 1.46
     - 1.79
   * - Resistor body per unit
     - 1.83 fF
     - 2.11 fF
     - 1.67 fF

The 6 MHz low-pass bin uses a 5.0 MHz cutoff and Kaiser beta 8.5, designed at 1.1 times the
nominal RC. On the tool's kernels it reaches 39.3, 39.9 and 38.6 dB at 25, 60 and 110 MHz
at tt, slow_cold and fast_hot, 36.8 dB at its worst point of the whole band at tt
(53.3 MHz), and the 31.25 MHz bin built from the same prototype rejects its image by 42.3
to 45.0 dB over the five cases. An earlier version of the tool kept the window with the best
stop-band at 25, 60 and 110 MHz alone. Its table reached 43 to 48 dB there but only 33 to
34 dB near 84 MHz, and the 31.25 MHz bin from its prototype fell to 32 dB, so the window
is now chosen on the whole band and the image.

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

``make`` also writes a table for every bin of the scan, k x 7.8125 MHz for k = 1 to 14
(``build/taps/bins/bin_k01.hex`` to ``bin_k14.hex``), from the same prototype. To design one
bin at any centre, and a low-pass prototype of another bandwidth, run the tool on its own::

    .venv/bin/python tools/taps.py --kernel tools/kernel.csv --caps build/layout/sf_dac_caps.txt \
        --center-mhz 46.875 --bandwidth-mhz 6 --table my_bin.hex

It searches the window for the bandwidth (2 to 20 MHz, judged at the bandwidth less and plus
1 MHz and at 25, 60 and 110 MHz scaled by the bandwidth over 6 MHz), prints the gain at the
centre and the worst harmonic image for each kernel case, and writes the table and its
response (``my_bin.csv``). A centre of 0 gives a low-pass bin.

A bin's harmonic images are its 3rd, 5th and 7th harmonics folded about the 250 MHz tap
rate, where they land inside the 120 MHz span and not on the bin itself. The 62.5 MHz bin
has none, because every odd harmonic of a quarter of the tap rate folds back onto it.

Drawn DAC core
--------------

The DAC core with its mixer switches is drawn by ``layout/sf_dac.tcl``, a Magic script that
places the kit's rppd and NMOS generator cells (``make layout``; the GDS and the extraction
are written to ``build/layout`` and never committed). ``signoff/sf_dac.toml`` checks it with
the kit's DRC deck and LVS against ``cells/sf_dac.spice``, and every bench of the scanner
simulates its extraction (capacitance only, with parallel fingers merged by
``tools/fingers.py``).

.. image:: img/sf_dac_layout.png

The array has 94 columns at 3.5 um: the 90 resistor units (1.0 x 37.07 um) and two dummy
columns at each end, tied to VSS. Each column carries its unit and, below it, one switch to
OUTP and one to OUTN. The units of bits 4 to 7 alternate between P and N and are mirrored
about the centre of the array, and every unit has the same wire to its own switch. Each
series string is split into two halves of adjacent units at mirrored columns on either side
of the parallel block, with bit 0 innermost and bit 3 outermost, so the centroid of every bit
lies on the centre of the array. Bit 4 has one unit per side and sits half a column off it.
The two halves of a string meet on a cross link between their inner ends. Under a linear
gradient of 1 % per 100 um the major-carry DNL is -0.002 LSB on the P side and +0.003 LSB on
the N side (``tools/gradient.py`` on the drawn columns, run by ``make layout``), against
+0.079 and +0.107 LSB with each string drawn whole. The through and cross switch of a series
bit is one device each, so they cannot be interleaved.

The 16 gate lines run between the switch rows, grouped GT7 to GT0 and then GX7 to GX0. Each is
fed at the centroid of its own switches by a via stack to its Metal5 pin and ends at its
outermost switch. Bits 7 and 6 run on Metal2 and Metal4, the others on 0.6 um Metal2. The
layout build writes each line's drawn resistance into the extracted netlist as one resistor
ahead of the line's switch gates (``tools/gatelines.py``, called by ``tools/fingers.py``),
sized so that it gives the Elmore delay of the far switch at typical sheet resistance, so
every bench that simulates the extracted core sees it. The drivers bench times each line at
its far switch.

VSS is a substrate tap along the bottom edge under a 3.8 um strap on Metal2 to Metal5 (about
1.9 Ohm end to end, hand estimate), which joins the Metal1 ring bars that tie every unit's
guard ring. It has a pin at each end.

The core is excluded from chip fill. NoMetFiller covers the whole core, and Activ.nofill and
GatPoly.nofill cover everything outside its devices, because fill among the units and
switches would couple unequally to the resistor bodies, branch nodes and gate lines. The
core's own densities are below the kit's minima (Activ 13.8 %, GatPoly 1.5 %, Metal1
10.2 %, Metal2 13.5 %, Metal3 11.2 %, Metal4 33.1 %, Metal5 30.6 %, TopMetal1 27.0 %). The
kit's density rules apply over the chip and per 800 x 800 um window, and the core's
0.036 mm2 is about 5 % of one window, so you must reach the densities with the fill around
the core.

.. list-table:: Pins of the drawn core (um from its lower-left corner)
   :header-rows: 1

   * - Pin
     - Layer
     - Position
   * - INP, INN
     - Metal4 bus with Metal5 and TopMetal1, full width
     - label at the left end, y 105.4 and 97.4
   * - OUTP, OUTN
     - Metal4 bus with Metal5 and TopMetal1, full width
     - label at the left end, y 38.5 and 10.9
   * - GT7 to GT0
     - Metal5
     - x 164.5 (GT7 to GT4), 163.15, 161.0, 157.5, 150.5; y 32.9, 31.3, 30.2, 29.2, 28.2,
       27.2, 26.2, 25.2
   * - GX7 to GX0
     - Metal5
     - x as the GT pins; y 23.7, 22.1, 21.0, 20.0, 19.0, 18.0, 17.0, 16.0
   * - VSS
     - Metal5
     - two pins, x 1.5 and 327.5, y 1.9

The eight gate pins of each path stack at a 1 um pitch on Metal5 near the centre of the
core, so the drivers must reach them from above; that route is not drawn.

.. list-table:: Drawn core
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 329 x 108 um
   * - DRC (kit deck) and LVS
     - no violation, match
   * - Wiring capacitance, bit 7 branch node, P and N
     - 224, 234 fF
   * - Wiring capacitance, OUTP and OUTN
     - 464, 450 fF
   * - Input and output bus resistance to the array centre (hand estimate)
     - 0.37 and 0.25 Ohm, 0.061 % and 0.042 % of a full-scale branch
   * - Gate-line resistance to the far switch (from the drawing, simulated)
     - 1.4 Ohm (bit 7) to 23 Ohm (bit 3), at most 0.9 ps of delay

Extraction is capacitance only, so the bus resistances above are hand estimates that no
bench simulates, and the gate-line resistors are computed from the drawing at typical sheet
resistance at every corner. The extraction is not symmetric between the two sides (OUTP
carries 14 fF more than OUTN and INP 8 fF more than INN), and the gate lines couple
unequally to OUTP and OUTN. The held sample of an untoned frame therefore carries an offset
of several LSB, which every frame measurement removes with its untoned frame.

Real-number model
-----------------

``model/sf_model.sv`` is a real-number SystemVerilog model of the analog path for chip
simulation. It takes the sequencer's TAP, RST, HOLD, TH and CR and the differential source
voltage as a ``real``, and gives the differential sample held by the next stage.
``model/README.md`` lists its ports and parameter keys.

The model solves the DAC, bank and source as an RC network slot by slot. As a tap opens,
each conducting branch node shares its charge with the bank. While the tap conducts, the
bank follows the source through the exact RC exponential over the conduction window of each
gate line, and the series bits' strings of 16, 8, 4 and 2 units are ladders whose inner
nodes keep their charge and relax between taps, which is the series bits' memory. As the
tap closes, the switches' channel charge scales the bank by a gain per code and adds an
offset per code. The reset leaves its residual, and HOLD holds the bank times the follower
and sampler gain.

Every parameter is measured at the run's corner by block benches on the extracted DAC and
the other blocks' schematics (``tools/model.py``): DC resistance of each bit, the rppd body,
the bank capacitance and the follower's gain from a short operating-point and AC deck, and
the conduction window, turn-off gain and switch capacitance fitted to 14 short kernel
frames of the drivers, DAC, bank and common-mode generator, and a further frame that gives
each of the 16 gate lines a tap of its own. A line whose measured on-time is within 5 % of the
median is taken at the common window, because carrying the 12 ps spread seen at tt fitted
the kernel frames worse; a line that is miswired or weak is carried as measured. No
parameter is fitted to a whole-scanner result. ``model/params_tt.txt`` keeps one set at tt
(``make model-params``) for the quick scan below.

To see the model at work, scan every bin at tt::

    make scan

It builds the tap tables, runs each bin's centre and harmonic images through the model with
the sequencer RTL in Icarus, several bins at a time, prints each bin as it finishes and
writes ``build/scan/bins.png``. On an 8-core machine the scan itself takes 20 to 30 s.

.. image:: img/scan_bins.png

The plot above was written by ``make scan`` on commit 7a182fb: the tap tool's response of
each bin with the tt kernel, and the model's level at each bin's centre and harmonic images
with the parameters of ``model/params_tt.txt``.

In CI the ``model`` bench gives the model's stop-band at every corner (project row
``model_stopband``, at least 30 dB), the ``agreement`` bench compares it with its own short
transistor stop-band (1.5, 25, 60 and 110 MHz) at the same corner, and the ``image_model``
bench gives the worst harmonic-image rejection over the 14 bins.

Performance
-----------

The figures below are from ``signoff run`` in CI on commit 50bcdee (``bash .ci/run`` on a
clean clone, 2026-12-20), written into the tables by ``make tables`` (``tools/tables.py``)
from that run. Whole-scanner figures come from transient runs with the DAC core extracted
from its layout (capacitance, with the gate lines' drawn resistance added) and the drivers,
bank, common-mode generator and follower on their schematics, with the sequencer in
co-simulation. Model figures come from the real-number model with its parameters measured
at the same corner. Sequencer figures come from its routed layout. Corners: tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs), fast_hot (ff, 1.32 V,
85 C, bcs).

.. include:: performance.rst

The stop-band at the three tones of the specification's row (25, 60 and 110 MHz) is 39.2,
39.6 and 38.7 dB, so the 40 dB stretch row is not met. The stop-band bench also measures
the tone where the tap tool finds the table's least attenuation over the whole band from
25 to 125 MHz at tt (53.3 MHz for this table): 35.8, 36.1 and 35.4 dB, held by the project
row ``stopband_wholeband``. That figure is the stop-band across the IF; the three-tone
figure is the specification's. The stretch row on the model's image rejection of every bin
is not met either: the worst bin gives 24.2 dB at tt, 27.2 dB at slow_cold (the 85.94 MHz
bin at both) and 20.4 dB at fast_hot (the 7.81 MHz bin). The DNL row is also met in the
drawn core's own configuration (``signoff/sf_dac.toml``, the same 40 seeds on the DAC
alone), where DRC and LVS pass.

The image bench costs about 4 CPU minutes a run, so its mismatch seeds run outside CI in
``make crossed``; the record is in ``doc/crossed_corners.rst``.

.. image:: img/lowpass_6mhz.png

The plot shows the tap tool's response of the 6 MHz table with each corner's kernel, the
model's levels at the model's tones, and the transistors' levels at the stop-band bench's
tones, the whole-band tone at 53.3 MHz among them, at each corner.

.. image:: img/image_bins.png

.. image:: img/dnl_seeds.png

The plots are written by ``make plots`` (``tools/plots.py``) from the same CI run.

``make kernel-weights CORNER=tt`` measures the weight of every tap of the 6 MHz table in
the held sample: 33 frames on the drivers, the extracted DAC, the bank and the common-mode
generator, each with the input non-zero in one tap slot only (``doc/kernel_weights_tt.csv``,
about 45 CPU minutes; not run at slow_cold and fast_hot). The file was committed in
5f98bb9, before the gate lines were redrawn, the strings split and the window chosen on the
whole band, and it was not run again on this design. On that design the tool's slot model
matched every tap within 0.70 LSB of code 255 at tt, and the model within 0.44 LSB
(0.17 LSB RMS, ``tools/model.py weights``). The file served as a check of the model; no
parameter is fitted to it.

The tap tool's prediction of the three-tone stop-band at the corner, from its fitted
kernel, lies within 0.3 dB of the transistors (+0.07, +0.30 and -0.13 dB at tt, slow_cold
and fast_hot, ``stopband.prediction_gap_db``). When the window was chosen on the three tones
alone, the tool stood 1.9 to 3.4 dB above the transistors there. Its slot kernel carries one
node per bit, where the series bits' strings keep charge on every inner node. The model
carries those nodes.

Noise is an estimate from .noise: ngspice has no periodic noise analysis, and its devices are
silent in transient. For every configuration of the frame (each tap's code, the reset and
the hold state) the bench runs .noise at the bank and an AC analysis of the follower. It
weights each bank spectrum by the follower's normalised transfer, integrates to 20 GHz,
takes the hold state's figure as the fast part that is present at the sample instant,
carries the rest through the taps with their alphas, and adds the kT/C that each tap's
branch nodes hand to the bank as their switches close (about 12 uV of the total). The same
run checks that one rppd unit makes the thermal noise of its resistance.

Power is the VDDA power of the analog blocks on transistors, averaged over two whole frames
of the 6 MHz low-pass table at tt, plus the sequencer's power from OpenSTA on its routed
netlist with the flow's parasitics and the typical Liberty. The activity comes from the
routed netlist simulated in Icarus with the kit's cell models over a table load and two
running frames, read with read_vcd; the bench fails if any pin is left unannotated. The kit's
Liberty gives each flop's clock pin conditional internal-power groups and a default group
that repeats them, and OpenSTA sums all of them, so the bench reads a run-time copy of the
Liberty without those default groups.

Limitations
-----------

Only the DAC core and the sequencer are laid out. The drivers, the bank, the common-mode
generator and the follower are simulated from their schematics with estimated wire loads.
Extraction is capacitance only, so the bus resistances of the drawn core are hand estimates
that no bench simulates, and its gate-line resistances are computed from the drawing (see
Drawn DAC core).

The sequencer's worst slack is small: +0.020 ns (setup at the slow corner, with the routed
capacitance scaled by 1.12), short of the 50 ps margin that was aimed at.

At the crossed corner with slow transistors and fast resistors (ss, 1.08 V, -40 C, bcs) the
unit switch reaches 3.33 % of R_u against its 3 % budget (``doc/crossed_corners.rst``).

The model carries one path per tap, so a miswiring that makes a bit switch a line of the
other path stops its parameter benches with an error rather than being modelled. Gate
lines whose on-times lie within 5 % of the median are taken at the common window.
