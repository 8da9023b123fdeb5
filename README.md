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

All figures are from the schematic (no block is laid out yet), measured by `signoff run
signoff/screenfilter.toml` in CI on commit 105ea58 (`bash .ci/run`, 2026-12-20). Corners: tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs), fast_hot (ff,
1.32 V, 85 C, bcs).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| gain at 1.5 MHz, worst of input CM at VCM and VCM +/- 20 mV | -3 to +1 dB | -0.07 dB | -0.64 dB | +0.13 dB | met |
| stop-band, worst of 25, 60, 110 MHz | at least 30 dB | 40.4 dB | 38.0 dB | 40.8 dB | met on the schematic; extraction pending |
| 5 MHz gain over 1.5 MHz | at least -3 dB | -1.85 dB | -1.93 dB | -1.73 dB | met |
| 7 MHz loss over 1.5 MHz | at least 3 dB | 3.89 dB | 4.09 dB | 3.64 dB | met |
| image rejection, 31.25 MHz bin at 93.75 MHz | at least 30 dB | 43.1 dB | 43.3 dB | 41.1 dB | met on the schematic; extraction pending |
| major-carry DNL, worst of 40 seeds | at most 1 LSB | | 0.86 LSB | | met on the schematic; extraction pending |
| differential noise at the bank, 85 C (estimate from .noise) | at most 65 uV rms | 45.1 uV | 45.7 uV | 45.3 uV | met |
| power, analog blocks plus sequencer | at most 5 mW | 3.77 mW | | | met |
| common-mode loop phase margin, worse of reset open and closed | at least 45 deg | 60.5 deg | 61.5 deg | 64.2 deg | met |
| model against extracted transistors | at most 3 dB | | | | not built (pending) |
| sequencer bench, reset test, slack, routing | 0 | | | | not built (pending) |
| stretch: stop-band | at least 40 dB | 40.4 dB | 38.0 dB | 40.8 dB | missed at slow_cold (stretch, gates nothing) |
| stretch: image rejection of every bin on the model | at least 40 dB | | | | not built |

The project's own block rows (Ron/R match, unit Ron, driver on-time and edges, VCM, reset
residual, VCM recovery, follower headroom, frame floors and the rppd noise check) all pass
at every corner in the same run; `doc/datasheet.rst` lists them.

![6 MHz low-pass bin](doc/img/lowpass_6mhz.png)

The plot compares the tap tool's response of the 6 MHz table at three RC factors with the
held-sample levels of the stopband bench at each corner (written by `make plots`, from
`tools/plots.py`, with the same run).

What is not met, and every part not built yet, is listed in `signoff/pending`, which CI prints.

## Getting started

You need the tools below on your PATH. They are installed on the project's machines; the
Python packages come from `requirements.txt` into `.venv` on first use.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`. |
| ngspice 45 with XSPICE and `ivlng` | every bench, with the sequencer in co-simulation |
| Icarus Verilog (`iverilog`, `vvp`) | the sequencer in co-simulation and its tests |
| Yosys and OpenSTA (`sta`) | the sequencer's power |
| Magic, KLayout and a Python with the `klayout` module (`$PYTHON_EXE`) | drawing, EXTBlock marking and the layout picture of the DAC core |
| Python 3 with `venv`, GNU make, `patch` | the tap tool, measurements and tests |
| the IHP SG13G2 PDK under `$PDK_ROOT` | models and standard cells |

Run the whole scanner at typical. It draws and extracts the DAC core, builds the tap tables
(about a minute of window search), the stimuli and the co-simulation model, simulates 10
frames and prints the held samples and the gain:

    make function

Run the tests:

    make test

`make signoff` runs `signoff run` on `signoff/sf_dac.toml` (DRC, LVS and the DNL of the
drawn core) and on `signoff/screenfilter.toml` (every bench at every corner), as CI does
(`bash .ci/run`). `make kernel` refits the slot kernel after a change of the circuit, and
`make crossed` runs the block benches at the crossed corners.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per analog block; `sf_top.spice` connects them |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice decks; `include/` holds the whole-scanner harness and the next-stage sampler, `cosim/` the co-simulation wrapper |
| `layout/` | the Magic script of the drawn DAC core and its KLayout steps |
| `tools/` | the tap tool (`taps.py`), slot-kernel fit (`kernel.py`, `kernel.csv`), finger merge of the extraction (`fingers.py`), frame measurement (`frames.py`) and the noise, DNL and power post-processing |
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
