Crossed corners
===============

The locked corners pair slow transistors with cold and wcs passives, and fast transistors
with hot and bcs passives. The crossings that the specification's ranges also allow are
run outside CI by ``make crossed``, whose configuration is ``corners/crossed.toml``. It
runs the short bench of every block once at each crossed corner, and the stop-band and
image of the whole scanner at slow_cold with the source common mode 20 mV below and above
0.30 V. Every figure below is from that command, run on the circuit of commit b7dacd5 (the
redrawn gate lines and split strings, the 1 um decoupling channels and the staging lanes),
with the extracted DAC core and the other blocks on their schematics.
The segmented reset bench was run with the same configuration by its own ``signoff sim``
command, before it joined the list that ``make crossed`` runs. Results, failures too, are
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
   * - Unit switch Ron at the check level (% of R_u)
     - at most 3
     - 1.57
     - 0.88
     - 0.40
     - 0.86
     - 0.71
     - 0.63
     - 0.55
     - **3.33**
     - 0.33
   * - Ron/R spread (% of R)
     - at most 0.1
     - 1e-6
     - 2e-6
     - 6e-7
     - 1e-7
     - 7e-7
     - 5e-7
     - 6e-7
     - 1e-6
     - 1e-6
   * - On-time spread (ps)
     - at most 8
     - 2.58
     - 2.37
     - 2.77
     - 3.62
     - 3.03
     - 2.34
     - 2.79
     - 4.11
     - 2.53
   * - Edge spread (ps)
     - at most 10
     - 8.18
     - 6.17
     - 4.43
     - 4.20
     - 4.49
     - 4.95
     - 5.21
     - 7.40
     - 5.39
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
     - 87.5
     - 88.4
     - 80.3
     - 79.9
     - 86.6
     - 80.4
     - 87.0
     - 81.0
     - 86.9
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
   * - Reset residual, decoupling in segments (%)
     - at most 2
     - 0.58
     - 0.12
     - 0.08
     - 0.10
     - 0.11
     - 0.09
     - 0.10
     - 0.27
     - 0.11
   * - VCM recovery (ns)
     - at most 130
     - 81.3
     - 85.6
     - 31.6
     - 33.9
     - 77.4
     - 34.4
     - 79.7
     - 36.4
     - 83.6
   * - VCM recovery, decoupling in segments (ns)
     - at most 130
     - 81.1
     - 85.6
     - 31.7
     - 34.0
     - 77.4
     - 34.5
     - 79.7
     - 36.4
     - 83.4
   * - Follower headroom at the check level (mV)
     - at least 100
     - 212
     - 315
     - 443
     - 315
     - 393
     - 266
     - 341
     - 140
     - 523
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
     - 39.59 dB
     - 39.66 dB
   * - Stop-band at the whole-band tone, 53.3 MHz
     - at least 30 dB
     - 36.09 dB
     - 36.05 dB
   * - Gain at 5 MHz over 1.5 MHz
     - at least -3 dB
     - -1.93 dB
     - -1.93 dB
   * - Loss at 7 MHz over 1.5 MHz
     - at least 3 dB
     - 4.09 dB
     - 4.09 dB
   * - Image rejection, 31.25 MHz bin at 93.75 MHz
     - at least 30 dB
     - 38.66 dB
     - 38.72 dB
   * - Image rejection, two mismatch seeds
     - at least 30 dB
     - 38.59, 38.73 dB
     - 38.63, 38.78 dB

The whole-scanner part was run again on commit 50bcdee, whose circuit is that of b7dacd5
but whose 6 MHz window is chosen on the whole band and the 31.25 MHz image, by the same
``signoff sim`` command that ``make crossed`` runs, with two runs at a time. The stop-band
stretch row (40 dB) misses there, as at the locked corners. A stop-band run of 16 frames
cost about 1,020 CPU seconds and an image run 400 to 520, with a CI run sharing the
machine. The block part of the command took 31 minutes on eight cores.
