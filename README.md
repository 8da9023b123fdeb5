# screenfilter

screenfilter is a filtering-by-aliasing spectrum scanner, hard IP in IHP SG13G2 for the
spectrum-awareness path of a sub-GHz radio. A passive, linear periodically time-varying RC
filter turns the radio's DC to 120 MHz IF into one held sample per 130 ns frame, holding the
energy of one programmable bin. An 8-bit rppd conductance DAC with a through/cross sign mixer
charges a 5-bit cap_cmim hold bank in 32 taps at 250 MHz. Every tap is followed by a return
slot in which all branches open (return to infinity), so the charge that branch parasitics
share with the bank depends only on the present tap. A 32 x 9-bit table loaded serially into
the sequencer sets the filter.

```
          100 ohm diff source, CM = VCM +/- 20 mV
 INP/INN ---------------+
                        v
  TH[7:0],CR[7:0] --> sf_drivers --GT/GX--> sf_dac (rppd units, finger-scaled NMOS switches)
  TAP, RST ---------> (NAND2 +             |  OUTP/OUTN
                       inverter)  --GR-----> sf_bank (5-bit cap_cmim, reset to VCM)
                                            |
  IBIAS --> sf_cmgen --VCM (48 pF)--------->+--> sf_follower (PMOS SF, own n-wells) --> FOP/FON
                     --PB------------------------^               next stage: TG + 0.5 pF per side
  clk, rst_n, load, sdi, run --> sf_sequencer (SystemVerilog) --> TAP RST HOLD VALID TH CR SDO
```

## Results

RESULTS_TABLE

Every figure above comes from the schematic (no block is laid out yet). The run that made each
figure is named in its row. What is not met, and every part not built yet, is listed in
`signoff/pending`.

## Getting started

You need the tools below on your PATH. They are installed on the project's machines; the
Python packages come from `requirements.txt` into `.venv` on first use.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`. |
| ngspice 45 with XSPICE and `ivlng` | every bench, with the sequencer in co-simulation |
| Icarus Verilog (`iverilog`, `vvp`) | the sequencer in co-simulation and its tests |
| Yosys and OpenSTA (`sta`) | the sequencer's power |
| Python 3 with `venv`, GNU make, `patch` | the tap tool, measurements and tests |
| the IHP SG13G2 PDK under `$PDK_ROOT` | models and standard cells |

Run the whole scanner at typical. It builds the tap tables, the stimuli and the co-simulation
model, simulates 10 frames and prints the held samples and the gain:

    make function

Run the tests:

    make test

`make signoff` runs `signoff run signoff/screenfilter.toml`, every bench at every corner, as
CI does (`bash .ci/run`).

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per analog block; `sf_top.spice` connects them |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice decks; `include/` holds the whole-scanner harness and the next-stage sampler, `cosim/` the co-simulation wrapper |
| `tools/` | the tap tool (`taps.py`), frame measurement (`frames.py`) and the noise, DNL and power post-processing |
| `tests/` | pytest tests; `cases/` holds their inputs |
| `signoff/` | the sign-off configuration, the locked limits it includes, and `pending` |
| `doc/` | datasheet, design review and design notes |

## Documents

- `doc/datasheet.rst`: ports, operation, the tap tables and measured figures.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met while building, with cause and fix.

The design rests on N. Sinha, *Design and Analysis of Spectrum Scanners Based on Passive,
Linear Periodically Time-Varying Circuits*, doctoral dissertation, University of California,
Los Angeles, 2017 (Chapter 2 for the alpha recursion and the design procedure, Chapter 5 for
the return-to-infinity DAC).
