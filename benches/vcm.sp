* sf_cmgen output level with its loads

.include $ROOT/benches/include/sampler.spice

* supplies and bias
VDDA vdda 0 {vdd}
IBIAS vdda ibias 20u

* block under test and its loads, reset open
XCM ibias vcm pb vdda 0 sf_cmgen
XBANK outp outn vcm gr vdda vdda vdda vdda vdda 0 sf_bank
XFOL outp outn fop fon pb vdda 0 sf_follower
XSMP fop fon sop son hold vdda 0 sampler
VHOLD hold 0 0
VGR gr 0 0

* open bank held near the sampled common mode
RBLP outp bleed 1G
RBLN outn bleed 1G
VBLEED bleed 0 0.40

.control
set num_threads=1
op
let vcm_v = v(vcm)
let ibias_headroom_v = v(vdda) - v(ibias)
print vcm_v ibias_headroom_v
.endc
.end
