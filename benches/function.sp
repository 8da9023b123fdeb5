* screenfilter function: 1.5 MHz through the 6 MHz low-pass bin

.include $ROOT/cells/sf_top.spice
.include $ROOT/benches/include/sampler.spice
.include $ROOT/benches/include/harness.spice

.model sequencer_model d_cosim(simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/sequencer.vvp" "+table$ROOT/build/taps/lowpass_6mhz.hex"])
.model stimulus_model filesource(file="$ROOT/build/stim/function.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* Tolerances sit well under the frame floor; tighter ones cost three times the CPU.
* rshunt gives the floating bank a 1 TOhm path, without which the operating point
* fails at 27 C and below.
.options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e12
.save v(sop) v(son) v(valid_a) v(error_a) v(outp) v(outn)

.control
set num_threads=1
tran 500p 1326n
let held = v(sop) - v(son)
wrdata held.txt held v(valid_a) v(error_a)
* bank sides for the peak that the DAC switches and the follower must take
wrdata bank.txt v(outp) v(outn)
rusage time
.endc

.end
