* screenfilter stop-band of the 6 MHz low-pass bin

.include $ROOT/cells/sf_top.spice
.include $ROOT/benches/include/sampler.spice
.include $ROOT/benches/include/harness.spice

.model sequencer_model d_cosim(simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/sequencer.vvp" "+table$ROOT/build/taps/lowpass_6mhz.hex"])
.model stimulus_model filesource(file="$ROOT/build/stim/stopband.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* Tolerances sit well under the frame floor; tighter ones cost three times the CPU.
* rshunt gives the floating bank a 1 GOhm path, without which the operating point
* fails at 27 C and below; at 1 TOhm it still failed at slow_cold. The bank loses
* 2e-5 of its charge over a frame through it.
.options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e9
.save v(sop) v(son) v(valid_a) v(error_a)

.control
set num_threads=1
* Cap the step at 50 ps: at tt it held the stop-band tones within 0.3 dB of a run at
* reltol 1e-4, where without it the 110 MHz tone read 1.6 dB low, and it costs less CPU.
tran 500p 2106n 0 50p
let held = v(sop) - v(son)
wrdata held.txt held v(valid_a) v(error_a)
rusage time
.endc

.end
