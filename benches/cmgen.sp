* sf_cmgen loop gain with the bank reset load

.include $ROOT/benches/include/sampler.spice

* supplies and bias
VDDA vdda 0 {vdd}
IBIAS vdda ibias 20u

* block under test and its loads
XCM ibias vcm pb vdda 0 sf_cmgen
XBANK outp outn vcm gr vdda vdda vdda vdda vdda 0 sf_bank
XFOL outp outn fop fon pb vdda 0 sf_follower
XSMP fop fon sop son hold vdda 0 sampler
VHOLD hold 0 0
VGR gr 0 {vdd}

* Hold the open bank near the sampled common mode. 1 GOhm draws 0.1 nA from VCM when the reset is closed.
RBLP outp bleed 1G
RBLN outn bleed 1G
VBLEED bleed 0 0.40

* loop break across the degeneration resistor RS (VCM to SRC)
* A floating current J across RS equals a series voltage J x RS, so the
* voltage half of Tian's injection needs no element inside the block.
IBRK vcm xcm.src dc 0 ac 0
ISHT 0 xcm.src dc 0 ac 0

* replica of RS at its own bias, for its small-signal resistance
VRA repa 0 dc 0.38 ac 1
XRREP repa repb 0 rppd w=1u l=7.51u b=0
VRB repb 0 dc 0.30

.control
set num_threads=1

* operating point
op
let vcm_v = v(vcm)
print vcm_v

* reset closed: voltage then current injection
alter IBRK acmag = 1
alter ISHT acmag = 0
ac dec 40 1e3 1e10
let rs = 1/i(VRB)
let vx = v(xcm.src)/rs
let ix = ((v(xcm.src) - v(vcm))/rs - 1)/rs
alter IBRK acmag = 0
alter ISHT acmag = 1
ac dec 40 1e3 1e10
let rs = 1/i(VRB)
let vx = v(xcm.src)
let ix = (v(xcm.src) - v(vcm))/rs
let loop = -1/(1 - 1/(2*(ac1.ix*vx - ac1.vx*ix) + ac1.vx + ix))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let dc_gain_closed_db = loop_db[0]
print dc_gain_closed_db
meas ac unity_closed when loop_db=0 fall=1
meas ac phase_closed find loop_ph at=unity_closed
let pm_closed_deg = 180 + phase_closed
if abs(loop_ph[0]) > 10
  echo "error: closed-reset loop phase is not near zero at low frequency"
  let pm_closed_deg = -999
end
let unity_closed_mhz = unity_closed/1e6
print unity_closed_mhz pm_closed_deg

* reset open
alter VGR dc = 0
alter IBRK acmag = 1
alter ISHT acmag = 0
ac dec 40 1e3 1e10
let rs = 1/i(VRB)
let vx = v(xcm.src)/rs
let ix = ((v(xcm.src) - v(vcm))/rs - 1)/rs
alter IBRK acmag = 0
alter ISHT acmag = 1
ac dec 40 1e3 1e10
let rs = 1/i(VRB)
let vx = v(xcm.src)
let ix = (v(xcm.src) - v(vcm))/rs
let loop = -1/(1 - 1/(2*(ac3.ix*vx - ac3.vx*ix) + ac3.vx + ix))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let dc_gain_open_db = loop_db[0]
print dc_gain_open_db
meas ac unity_open when loop_db=0 fall=1
meas ac phase_open find loop_ph at=unity_open
let pm_open_deg = 180 + phase_open
if abs(loop_ph[0]) > 10
  echo "error: open-reset loop phase is not near zero at low frequency"
  let pm_open_deg = -999
end
let unity_open_mhz = unity_open/1e6
print unity_open_mhz pm_open_deg

* worse state
let phase_margin_deg = min(ac2.pm_closed_deg, pm_open_deg)
print phase_margin_deg
.endc
.end
