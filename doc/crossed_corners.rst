Crossed corners
===============

The locked corners pair slow transistors with cold and wcs passives, and fast transistors
with hot and bcs passives. The crossings that the specification's ranges also allow are
run outside CI by ``make crossed``, whose configuration is ``corners/crossed.toml``. It
runs the short bench of every block once at each crossed corner, and the stop-band and
image of the whole scanner at slow_cold with the source common mode 20 mV below and above
0.30 V. Every figure below is from that command, run on the circuit of commit 36386af, with
the extracted DAC core and the other blocks on their schematics. Results, failures too, are
kept here.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - sf_cold, sf_hot
     - sf
     - 1.2 V
     - -40 C, 85 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.2 V
     - -40 C, 85 C
     - typical
   * - ss_passive_fast
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_passive_slow
     - ff
     - 1.32 V
     - 85 C
     - wcs

Blocks
------

.. list-table:: Block rows at the crossed corners (``make crossed``)
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_low_hot
     - ff_cold
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_passive_fast
     - ff_passive_slow
   * - Unit switch Ron at 0.44 V (% of R_u)
     - at most 3
     - 1.57
     - 0.88
     - 0.35
     - 0.77
     - 0.65
     - 0.58
     - 0.52
     - **3.33**
     - 0.30
   * - Ron/R spread (% of R)
     - at most 0.1
     - 1e-6
     - 2e-6
     - 6e-7
     - 1e-7
     - 6e-7
     - 4e-7
     - 6e-7
     - 1e-6
     - 2e-6
   * - On-time spread (ps)
     - at most 8
     - 3.05
     - 1.80
     - 3.14
     - 2.40
     - 1.87
     - 2.23
     - 2.87
     - 4.37
     - 2.75
   * - Edge spread (ps)
     - at most 10
     - 4.76
     - 2.35
     - 3.21
     - 1.26
     - 1.76
     - 1.48
     - 1.93
     - 4.20
     - 4.02
   * - VCM at the corner's temperature (V)
     - 0.27 to 0.33
     - 0.308
     - 0.299
     - 0.290
     - 0.299
     - 0.300
     - 0.300
     - 0.303
     - 0.297
     - 0.306
   * - VCM at -40 C and 85 C, lowest and highest (V)
     - 0.27 to 0.33
     - 0.308, 0.310
     - 0.295, 0.299
     - 0.290, 0.295
     - 0.299, 0.300
     - 0.299, 0.300
     - 0.300, 0.303
     - 0.300, 0.303
     - 0.296, 0.297
     - 0.301, 0.306
   * - Phase margin (deg)
     - at least 45
     - 87.4
     - 88.3
     - 80.2
     - 79.8
     - 86.6
     - 80.3
     - 86.9
     - 80.9
     - 86.8
   * - Reset residual (%)
     - at most 2
     - 0.57
     - 0.12
     - 0.08
     - 0.10
     - 0.11
     - 0.09
     - 0.10
     - 0.26
     - 0.11
   * - VCM recovery (ns)
     - at most 130
     - 80.8
     - 85.1
     - 31.2
     - 33.5
     - 76.9
     - 34.1
     - 79.1
     - 36.0
     - 83.1
   * - Follower headroom at 0.44 V (mV)
     - at least 100
     - 212
     - 315
     - 472
     - 330
     - 408
     - 281
     - 355
     - 140
     - 552
   * - Bias source room, VDDA less IBIAS (V)
     - at least 0.1
     - 0.236
     - 0.365
     - 0.519
     - 0.310
     - 0.396
     - 0.358
     - 0.444
     - 0.182
     - 0.572

One row fails. At ss_passive_fast (slow transistors, cold, low supply, with the fast
resistors) the unit switch reaches 3.33 % of R_u at 0.44 V, because the resistor is 10 %
lower while the switch is as slow as at slow_cold (2.73 %). The ratio Ron/R stays equal
across bits, so the DNL does not move, but the switch adds more signal-dependent
resistance than its budget allows. It is not mended: wider fingers would need the drivers
retimed and the slot kernel refitted once more. The case stands in ``signoff/pending``.

The DNL bench ran once without mismatch at each crossed corner; its 40-seed row was not
run there. The kernel bench also ran at each crossed corner, but its rows compare the
transistors with the kernel fitted at tt, slow_cold and fast_hot, so its post script
refuses a corner with no fitted kernel and no kernel figure exists for these corners;
``make crossed`` no longer runs it.

Whole scanner at slow_cold, source common mode moved
----------------------------------------------------

.. list-table:: Stop-band and image at slow_cold (``make crossed``)
   :header-rows: 1

   * - Figure
     - Limit
     - source at 0.28 V
     - source at 0.32 V
   * - Stop-band, worst of 25, 60, 110 MHz
     - at least 30 dB
     - 45.36 dB
     - 45.42 dB
   * - Gain at 5 MHz over 1.5 MHz
     - at least -3 dB
     - -1.87 dB
     - -1.87 dB
   * - Loss at 7 MHz over 1.5 MHz
     - at least 3 dB
     - 3.95 dB
     - 3.95 dB
   * - Image rejection, 31.25 MHz bin at 93.75 MHz
     - at least 30 dB
     - 42.44 dB
     - 42.61 dB
   * - Image rejection, two mismatch seeds
     - at least 30 dB
     - 42.55, 42.48 dB
     - 42.87, 42.79 dB

The whole-scanner runs cost 880 CPU seconds for a stop-band run and 355 to 425 CPU seconds
for an image run, with eight runs sharing the machine.
