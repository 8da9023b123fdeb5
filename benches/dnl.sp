* sf_dac major-carry conductance

* Sweep points 0 to 3 close the through switches at codes 0, 127, 128 and 255,
* points 4 to 7 the cross switches. Both outputs sit at the check level, the
* worst case for the switches, with both inputs 10 mV above.

* The check level rises with the supply, as the gate feedthrough that lifts the
* bank does: 0.44 V at 1.08 V, above the bank peak that the function bench
* prints (peak_margin_mv).
.param vbank={0.44+0.125*(vdd-1.08)} vstep=0.01

* terminals
vinp inp 0 {vbank+vstep}
vinn inn 0 {vbank+vstep}
voutp outp 0 {vbank}
voutn outn 0 {vbank}
vstate state 0 0

* code and path from the sweep point
bcross cross 0 v = v(state) > 3.5 ? 1 : 0
bmod code 0 v = v(state) - 4*v(cross)
blow low 0 v = (v(code) > 0.5 && v(code) < 1.5) || v(code) > 2.5 ? 1 : 0
bmsb msb 0 v = v(code) > 1.5 ? 1 : 0

* gate lines at VDDA or VSS
bgtl gtl 0 v = {vdd}*v(low)*(1-v(cross))
bgtm gtm 0 v = {vdd}*v(msb)*(1-v(cross))
bgxl gxl 0 v = {vdd}*v(low)*v(cross)
bgxm gxm 0 v = {vdd}*v(msb)*v(cross)

xdut inp inn outp outn gtm gtl gtl gtl gtl gtl gtl gtl gxm gxl gxl gxl gxl gxl gxl gxl 0 sf_dac

.option reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* sweep, then check that every point solved
set before = $curplot
dc vstate 0 7 1
strcmp same $curplot $before
let points = 0
if $same ne 0
  let points = length(v(state))
end

* write the conductances into OUTP and OUTN for tools/dnl.py
if points = 8
  let g_outp = i(voutp)/(v(inp) - v(outp))
  let g_outn = i(voutn)/(v(inn) - v(outn))
  wrdata dnl_conductance.txt g_outp g_outn
  echo "dnl sweep solved at all 8 points"
else
  echo "error: dnl sweep did not solve, major_carry_lsb set to fail"
  echo "major_carry_lsb = 1000"
end
.endc
.end
