* sf_cmgen reset kick with the decoupling channels in segments

* The kit runs MOS without its non-quasi-static model, so a MOS capacitor answers
* at once. make writes a copy of sf_cmgen with each MOS capacitor's channel in three
* series segments of L/3, so that the channel's RC delay is simulated.
.include $ROOT/benches/include/sampler.spice
.include $ROOT/build/cmgen/sf_cmgen_segmented.spice

* supplies and bias
VDDA vdda 0 {vdd}
IBIAS vdda ibias 20u

* block under test and its loads
XCM ibias vcm pb vdda 0 sf_cmgen_segmented
XBANK outp outn vcm gr vdda vdda vdda vdda vdda 0 sf_bank
XFOL outp outn fop fon pb vdda 0 sf_follower
XSMP fop fon sop son hold vdda 0 sampler
VHOLD hold 0 0

* reset line from a kit inverter pair, 1 ns wide from 10 ns, 80 ps source edges
VRST rst 0 pulse(0 {vdd} 10n 80p 80p 0.92n 1u)
XIR1 grb rst vdda 0 sg13g2_inv_2
XIR2 gr grb vdda 0 sg13g2_inv_8

* bank state at the end of a frame: 0.40 V common mode, 100 mV differential
.ic v(outp)=0.45 v(outn)=0.35

.tran 10p 250n
.save v(vcm) v(outp) v(outn) v(gr)

.control
set num_threads=1
run

* reset window
meas tran reset_rise when v(gr)=0.6 rise=1
meas tran reset_fall when v(gr)=0.6 fall=1

* residual differential 0.5 ns after the reset opens
let diff = v(outp) - v(outn)
meas tran diff_start find diff at=5n
let settle_at = reset_fall + 0.5n
meas tran diff_end find diff at=$&settle_at
let reset_residual_pct = 100*abs(diff_end)/abs(diff_start)
if abs(diff_start) < 0.09
  echo "error: bank did not start at 100 mV differential"
  let reset_residual_pct = 999
end
print reset_residual_pct

* final VCM over the last 20 ns and the last 1 mV crossing
meas tran vcm_final avg v(vcm) from=230n to=250n
meas tran vcm_before find v(vcm) at=9n
let vcm_final_v = vcm_final
print vcm_final_v
let deviation = abs(v(vcm) - vcm_final)
meas tran vcm_peak_dev max deviation from=$&reset_rise to=250n
let vcm_kick_mv = 1000*vcm_peak_dev
print vcm_kick_mv
meas tran recovered when deviation=1m cross=last
let vcm_recovery_ns = (recovered - reset_rise)*1e9
if recovered > 225n
  echo "error: VCM still outside 1 mV at the end of the run"
  let vcm_recovery_ns = 999
end
print vcm_recovery_ns
.endc
.end
