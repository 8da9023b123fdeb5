* screenfilter power: VDDA over frames 1 and 2 of the 6 MHz low-pass bin

.include $ROOT/cells/sf_top.spice
.include $ROOT/benches/include/sampler.spice
.include $ROOT/benches/include/harness.spice

.model sequencer_model d_cosim(simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/sequencer.vvp" "+table$ROOT/build/taps/lowpass_6mhz.hex"])
.model stimulus_model filesource(file="$ROOT/build/stim/function.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* Tolerances and rshunt as in the frame benches: the supply charge over two frames needs
* no tighter ones.
.options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e9

.control
set num_threads=1
tran 500p 400n 0 50p

* average over frames 1 and 2, 134 ns to 394 ns
* Frame 0 is left out so that the start from the operating point does not count. Frame 2 of this
* stimulus carries the 1.5 MHz tone, which is how the scanner normally runs.
let analog_power = -v(vdda) * i(vvdda)
let table_fault = v(error_a)
let analog_w = -1e30
let vdda_v = -1e30
let error_peak = -1e30
meas tran analog_w avg analog_power from=134n to=394n
meas tran vdda_v avg v(vdda) from=134n to=394n
meas tran error_peak max table_fault from=0 to=394n

* stop on a short run or a measure that failed
* A window past the end of the run measures zero without an error, so the end time is checked too.
let stop_time = time[length(time) - 1]
if stop_time < 394n
  echo "power: ERROR, the run stopped before 394 ns"
  quit 1
end
if analog_w < -1e29 or vdda_v < -1e29 or error_peak < -1e29
  echo "power: ERROR, a measure did not run"
  quit 1
end
if error_peak > 0.5
  echo "power: ERROR, the sequencer flagged a table or output error"
  quit 1
end

let analog_mw = analog_w * 1000
print analog_mw
print vdda_v
rusage time
.endc

.end
