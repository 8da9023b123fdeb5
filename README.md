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

The figures below were measured by `signoff run` in CI on commit 50bcdee (`bash .ci/run` on
a clean clone, 2026-12-20), where both configurations end in SIGNOFF PASS. Whole-scanner
rows run on transistors with the DAC core extracted from its layout and the other analog
blocks on their schematics; model rows come from the real-number model with its parameters
measured at the same corner; sequencer rows from its routed layout. Corners: tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs), fast_hot (ff, 1.32 V,
85 C, bcs).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| gain at 1.5 MHz, nearest either limit over source common modes 0.265 to 0.335 V | -3 to +1 dB | -0.01 dB | -0.26 dB | +0.12 dB | met |
| stop-band, worst of the three tones 25, 60, 110 MHz (extracted core) | at least 30 dB | 39.2 dB | 39.6 dB | 38.7 dB | met |
| stop-band at the whole-band tone, 53.3 MHz, where the tap tool puts the table's least attenuation over 25 to 125 MHz at tt (project row, extracted core) | at least 30 dB | 35.8 dB | 36.1 dB | 35.4 dB | met |
| 5 MHz gain over 1.5 MHz | at least -3 dB | -1.84 dB | -1.94 dB | -1.72 dB | met |
| 7 MHz loss over 1.5 MHz | at least 3 dB | 3.86 dB | 4.09 dB | 3.61 dB | met |
| image rejection, 31.25 MHz bin at 93.75 MHz (extracted core) | at least 30 dB | 38.4 dB | 38.7 dB | 38.2 dB | met |
| major-carry DNL, worst of 40 seeds (extracted core) | at most 1 LSB | | 0.63 LSB | | met |
| differential noise at the bank, 85 C (estimate from .noise) | at most 65 uV rms | 44.0 uV | 44.6 uV | 43.9 uV | met |
| power, analog blocks on transistors plus the routed sequencer | at most 5 mW | 3.12 mW | | | met |
| model against extracted transistors, stop-band | at most 3 dB | 0.88 dB | 1.30 dB | 0.02 dB | met |
| common-mode loop phase margin, worse of reset open and closed | at least 45 deg | 84.0 deg | 80.9 deg | 87.2 deg | met |
| sequencer bench failures, reset test unknown outputs | 0 | 0, 0 | | | met |
| sequencer worst slack at slow and fast, 5 % derate, routed, parasitics scaled per corner | at least 0 ns | +0.020 ns | | | met |
| sequencer routing violations | 0 | 0 | | | met |
| stretch: stop-band at the three tones (extracted core) | at least 40 dB | 39.2 dB | 39.6 dB | 38.7 dB | not met |
| stretch: image rejection of every bin on the model | at least 40 dB | 24.2 dB | 27.2 dB | 20.4 dB | not met |

The three-tone stop-band is the row of the specification. The whole-band tone is the
stop-band where the tap tool finds the 6 MHz table weakest between 25 and 125 MHz, and it is
the figure to use across the IF. The 6 MHz window is chosen on the worst of the whole band
and the 31.25 MHz image, so the three tones no longer reach the 40 dB stretch row as they
did when the window was chosen on them alone (45 dB, with the whole band at 31 dB).

The drawn DAC core passes DRC and LVS in its own configuration (`signoff/sf_dac.toml`).
The project's own block rows pass at every corner in the same run; `doc/datasheet.rst` lists
them with the model's and the sequencer's figures. The crossed corners (`make crossed`,
outside CI) are recorded in `doc/crossed_corners.rst` from runs on this design; one block
row misses there and stands in `signoff/pending`, with the two stretch rows, the
sequencer's setup margin of 50 ps that was aimed at and not reached, and calibrated
operation, which is not built yet.

![6 MHz low-pass bin](doc/img/lowpass_6mhz.png)

The plot shows the tap tool's response of the 6 MHz table with each corner's kernel, the
model's levels and the transistors' levels at each corner, on the extracted core (written by
`make plots`, from `tools/plots.py`, with the same CI run).

![DAC core](doc/img/sf_dac_layout.png)

What is not met, the stretch rows among it, is listed in `signoff/pending`, which CI
prints.

## Getting started

You need the tools below on your PATH. They are installed on the project's machines; the
Python packages come from `requirements.txt` into `.venv` on first use.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`. |
| ngspice 45 with XSPICE and `ivlng` | every bench, with the sequencer in co-simulation |
| Icarus Verilog (`iverilog`, `vvp`) | the sequencer, its benches and the real-number model |
| OpenROAD-flow-scripts (`$FLOW_HOME`), OpenROAD, Yosys and OpenSTA (`sta`) | the sequencer's routed flow, its timing and its power |
| Magic, KLayout and a Python with the `klayout` module (`$PYTHON_EXE`) | drawing, EXTBlock marking and the layout picture of the DAC core |
| Python 3 with `venv`, GNU make, `patch` | the tap tool, the model's benches, measurements and tests |
| the IHP SG13G2 PDK under `$PDK_ROOT` | models and standard cells |

Scan every bin of the IF on the real-number model at tt. It draws and extracts the DAC core,
builds the tap tables, and runs each bin's centre and harmonic images through the model
with the sequencer RTL, printing each bin as it finishes and writing the response plot
`build/scan/bins.png`. From a fresh clone on an 8-core machine it takes about a minute, of
which the scan itself is 20 to 30 s:

    make -j4 scan

Run the tests:

    make test

Every bench calls the project's own Python in `.venv`, which `make` builds, so run `make`
once before `signoff sim` or `signoff run` in a fresh clone.

`make signoff` runs `signoff run` on `signoff/sf_dac.toml` (DRC, LVS and the DNL of the
drawn core) and on `signoff/screenfilter.toml` (every bench at every corner), as CI does
(`bash .ci/run`). `make function` runs the whole scanner on transistors at tt and prints its
held samples. `make flow` runs the sequencer through the stock OpenROAD flow, `make kernel`
refits the slot kernel after a change of the circuit, `make model-params` refreshes the
model parameters that `make scan` uses, and `make crossed` runs the block benches at the
crossed corners. `make plots` and `make tables` write the datasheet's plots and tables from
the last `make signoff`.

To design a table for any bin, see the datasheet's section on tap tables.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per analog block; `sf_top.spice` connects them |
| `rtl/` | the sequencer in SystemVerilog |
| `model/` | the real-number model of the analog path, its frame bench and its parameters at tt |
| `flow/` | the sequencer's settings for the stock OpenROAD flow |
| `benches/` | ngspice decks; `include/` holds the whole-scanner harness and the next-stage sampler, `cosim/` the co-simulation wrapper, `sequencer/` the sequencer's reset test and its bench around the model |
| `layout/` | the Magic script of the drawn DAC core and its KLayout steps |
| `tools/` | the tap tool (`taps.py`), slot-kernel fit (`kernel.py`, `kernel.csv`), the model's parameter benches and runs (`model.py`) and bin scan (`scan.py`), finger merge of the extraction (`fingers.py`), frame measurement (`frames.py`), the sequencer's bench, flow and power scripts, the noise and DNL post-processing, and the datasheet's plots and tables |
| `tests/` | pytest tests; `cases/` holds their inputs |
| `signoff/` | the sign-off configurations of the scanner and of the drawn DAC core, the locked limits they include, and `pending` |
| `corners/` | the crossed corners, run by `make crossed` outside CI |
| `doc/` | datasheet, design review and design notes |

## Documents

- `doc/datasheet.rst`: ports, operation, the tap tables and measured figures.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met while building, with cause and fix.

The design rests on N. Sinha, *Design and Analysis of Spectrum Scanners Based on Passive,
Linear Periodically Time-Varying Circuits*, doctoral dissertation, University of California,
Los Angeles, 2017 (Chapter 2 for the alpha recursion and the design procedure, Chapter 5 for
the return-to-infinity DAC).
