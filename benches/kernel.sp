screenfilter slot kernel on transistors

* Control lines, TAP, RST, TH and CR, from PWL sources behind 200 Ohm with
* 75 ps edges, and the input from its own source behind 50 Ohm per side.
* tools/kernel.py writes them with the frame plan that its post script reads.
.include $ROOT/build/kernel/kernel_sources.spice

.include $ROOT/cells/sf_top.spice
.include $ROOT/benches/include/sampler.spice

* supplies and bias
VDDA vdda 0 {vdd}
VSEL bsel 0 {vdd}
IBIAS vdda ibias 20u

* input source
RINP inps inp 50
RINN inns inn 50

* scanner core, with the wiring estimates and the followers on PB
XCORE inp inn fop fon outp outn vcm tap rst th7 th6 th5 th4 th3 th2 th1 th0 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0
+ bsel bsel bsel bsel bsel ibias vdda 0 sf_top

* next stage
* HOLD is held low so that the sampler's capacitors follow the followers rather than
* float. The followers keep the sampler's state off the bank.
VHOLD hold 0 0
XSMP fop fon sop son hold vdda 0 sampler

* one resistor unit of sf_dac at 0.1 V
VUNIT unit 0 0.1
XRUNIT unit 0 0 rppd w=1u l=37.07u b=0

* one bank capacitor unit charged by 1 uA from 1 ns to 11 ns
ICAP 0 cu pwl(0 0 0.99n 0 1.01n 1u 10.99n 1u 11.01n 0)
XCU cu 0 cap_cmim w=12.86u l=12.86u
RCU cu 0 1e12

* The bank floats between reset and taps; rshunt gives it a DC path for the
* operating point. At 1 TOhm the operating point fell back to a transient one at
* slow_cold once the followers and the sampler loaded the bank, so rshunt is 1 GOhm,
* as in the frame benches; the bank loses 2e-5 of its charge over a frame through it.
* Tolerances keep two equal frames within a quarter LSB of code 255; reltol 1e-4
* costs twice the CPU time.
.options method=gear reltol=3e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 rshunt=1e9
.ic v(cu)=0
.save v(outp) v(outn) i(vunit) v(cu)

.control
set num_threads=1
run
let bankdiff = v(outp) - v(outn)
wrdata kernel_wave.txt bankdiff i(vunit) v(cu)
rusage time
.endc

.end
