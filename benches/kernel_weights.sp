screenfilter frame weight per tap on transistors

* Control lines, TAP, RST, TH and CR, from PWL sources behind 200 Ohm with
* 75 ps edges, and the input from its own source behind 50 Ohm per side.
* tools/kernel.py writes them for the 6 MHz table, one frame per tap.
.include $ROOT/build/kernel/weights_sources.spice

* supplies and bias
VDDA vdda 0 {vdd}
VSEL bsel 0 {vdd}
IBIAS vdda ibias 20u

* input source
RINP inps inp 50
RINN inns inn 50

* drivers, DAC, bank and common-mode generator
XDRV tap rst th7 th6 th5 th4 th3 th2 th1 th0 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0
+ gt7 gt6 gt5 gt4 gt3 gt2 gt1 gt0 gx7 gx6 gx5 gx4 gx3 gx2 gx1 gx0 gr vdda 0 sf_drivers
XDAC inp inn outp outn gt7 gt6 gt5 gt4 gt3 gt2 gt1 gt0 gx7 gx6 gx5 gx4 gx3 gx2 gx1 gx0 0 sf_dac
XBANK outp outn vcm gr bsel bsel bsel bsel bsel 0 sf_bank
XCMGEN ibias vcm pb vdda 0 sf_cmgen

* estimate: wiring between blocks, as in sf_top
CWOP outp 0 20f
CWON outn 0 20f
CWCM vcm 0 30f

* followers and the next stage, as in every scanner bench
* HOLD is held low so that the sampler's capacitors have a DC path for the operating
* point; the followers keep the sampler's state off the bank.
.include $ROOT/benches/include/sampler.spice
XFOL outp outn fop fon pb vdda 0 sf_follower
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
