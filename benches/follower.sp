* sf_follower headroom, gain and bandwidth at the bank peak

.include $ROOT/benches/include/sampler.spice

* supplies and bias; the sampler has its own supply so VDDA carries only cmgen and follower
VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}
IBIAS vdda ibias 20u

* bank outputs at the check level through 50 Ohm
* The check level rises with the supply, as the gate feedthrough that lifts the
* bank does, and stays above the bank peak that the function bench prints.
.param vbank={0.44+0.125*(vdd-1.08)}
VOP inp 0 dc {vbank} ac 1
VON inn 0 dc {vbank}
RSP inp outp 50
RSN inn outn 50

* block under test, its bias and the next stage tracking
XCM ibias vcm pb vdda 0 sf_cmgen
XFOL outp outn fop fon pb vdda 0 sf_follower
XSMP fop fon sop son hold vdds 0 sampler
VHOLD hold 0 0

.control
set num_threads=1

* operating point
op
let vds_p = v(vdda) - v(fop)
let vds_n = v(vdda) - v(fon)
let vds_margin_mv = 1000*min(vds_p, vds_n)
print vds_margin_mv
let analog_mw = -1000*i(VDDA)*v(vdda)
print analog_mw
let fop_v = v(fop)
print fop_v
let offset_mv = 1000*abs(v(fop) - v(fon))
print offset_mv

* transfer from OUTP to FOP and to the sampling capacitor
ac dec 40 1e3 1e10
let gain = mag(v(fop)/v(outp))
let gain_sampled = mag(v(sop)/v(outp))
let follower_gain = gain[0]
print follower_gain
let corner_level = follower_gain/sqrt(2)
meas ac f3db when gain=$&corner_level fall=1
let follower_bw_mhz = f3db/1e6
print follower_bw_mhz
let sampled_level = gain_sampled[0]/sqrt(2)
meas ac f3db_sampled when gain_sampled=$&sampled_level fall=1
let sampled_bw_mhz = f3db_sampled/1e6
print sampled_bw_mhz
let swing = mag(v(fon)/v(outp))
let crosstalk = swing[0]
if crosstalk > 0.01
  echo "error: OUTP reaches FON"
  let follower_gain = 0
end
.endc
.end
