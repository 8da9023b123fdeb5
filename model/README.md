# screenfilter real-number model

`sf_model.sv` is a real-number SystemVerilog model of the scanner's analog path for chip
simulation. It takes the sequencer's TAP, RST, HOLD, TH and CR and the differential source
voltage, and gives the differential sample held by the next stage.

The model solves the DAC, bank and source as an RC network in real time. Each bit's
branch is its rppd units with their body capacitance: one lumped branch for the parallel bits
4 to 7, and a ladder of 16, 8, 4 or 2 units with every inner node for the series bits 0 to 3.
As a tap's window opens, each conducting branch node shares its charge with the bank. While
it conducts, the bank charges by the exact RC exponential toward the source seen through the
parallel branches and the series ladders, and the ladders take backward-Euler steps. Between
taps the open ladders keep relaxing toward the input, so charge left on a series string's
inner nodes reaches the bank at that string's next tap. As the window closes, channel charge
scales the bank by 1 + g x code and adds a fixed offset per code. RST leaves the reset
residual on the bank, and HOLD holds the follower gain times the bank.

Each TH and CR bit has a window of its own. During a tap, the branch of bit b conducts over the
common window `window_s` at its DC conductance times `window_tb / window_s` (through) or
`window_xb / window_s` (cross). The parameter benches set these from what each bit really turns
on through the drivers, so a gate line driven from the wrong TH bit moves the taps that use it.

## Ports

| port | direction | meaning |
|---|---|---|
| `tap`, `rst`, `hold` | input | sequencer outputs; a tap's window opens `window_delay_s` after TAP rises |
| `th[7:0]`, `cr[7:0]` | input | code on the through (sign 0) or cross (sign 1) lines, read as TAP rises |
| `vin` | input real | differential source voltage in V, read at every step |
| `held` | output real | differential held sample in V; it tracks while HOLD is low |

The steps are 20 ps while a tap conducts and 40 ps otherwise (parameters `STEP_S` and
`IDLE_STEP_S`). Halving both moved the 6 MHz bin's stop-band by 0.2 dB at tt and took
nearly twice the time. Your bench must update `vin` at least as often. TAP rising while TH and CR
are unknown or both set stops the simulation.

## Parameter file

You name the file with the plusarg `+model_params=FILE`. It holds `key = value` lines, with
`#` comments. A missing, repeated or unknown key, or a value that is not a number, stops the
simulation. `tools/model.py` writes the file from block benches at the run's corner.

## Line probes

The short kernel deck ends with a line frame: each TH bit alone, then each CR bit alone, one
tap each, with no input. A copy of every gate line drives a DAC unit switch held at 0.3 V, in
series with one resistor unit, and a further unit switch is held on. A line's on-time in a tap
is its branch conductance integrated over the tap's two slots, less its level while every line
is low, over the conductance of the switch held on.

The line scale of a bit adds the on-time of every line it turns on, weighted by that line's
branch conductance over the bit's own and counted against it for a line of the other path.
Each line counts in units of its own largest on-time if that lies within 5% of the lines'
median, and of the median otherwise. Lines within 5% therefore share the fitted common window,
because their few picoseconds of spread fitted the kernel frames worse. A dead or weak line
counts by what it conducts. A bit that mostly turns on lines of the other path stops the
parameter bench, because the model carries one path per tap.

| key | unit | source |
|---|---|---|
| `window_s` | s | conduction window, fitted to the short kernel frames |
| `window_t0` to `window_t7`, `window_x0` to `window_x7` | s | effective window of each through and cross bit, `window_s` times the line scale from the line probes |
| `window_delay_s` | s | window opening after TAP rises, fixed at 0.1 ns; it shifts every tap alike |
| `source_ohm` | Ohm | source resistance per side of the benches, 50 |
| `bank_f` | F | bank capacitance per side with every switch open, from an ac run on the extracted DAC, bank and follower |
| `string_node_f` | F | inner node of a series ladder, the body of one rppd unit from an ac run |
| `bit_ohm0` to `bit_ohm7` | Ohm | DC resistance of each bit, switch included, on the extracted DAC with the bank at 0.3 V |
| `branch_f0` to `branch_f7` | F | extracted branch-node capacitance, plus the unit ends on the node, plus a fitted capacitance per switch finger |
| `turnoff_gain` | 1/code | bank gain per code unit at turn-off, fitted to the short kernel frames |
| `turnoff_offset_v` | V/code | offset per code unit, from the mean of inverted frame pairs |
| `reset_residual` | | bank left by the reset over the bank before it, from the kernel frames |
| `follower_gain` | | differential gain from the bank to the next stage's capacitor, from an ac run |

## Running

`python3 tools/model.py scan --params FILE` runs the model with the sequencer RTL over the
6 MHz table and the stop-band tones, and prints the held samples and the figures. Use
`--table` for another table and `--tones` for a list of tone frequencies in Hz. The command
benches `model` and `agreement` in `signoff/screenfilter.toml` measure the parameters at the
corner first.
