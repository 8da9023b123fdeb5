sf_drivers gate-line timing and power

.param vbank=0.40
.param vinput=0.30
.param vcommon=0.40

* supplies
VDDA vdda 0 {vdd}
VSEL bsel 0 {vdd}

* sequencer outputs behind 200 Ohm, 75 ps edges
* Reset at 2 to 3 ns, then taps every 4 ns from 4 ns, 2 ns wide at 50 %.
* TH and CR are high for taps 0 to 3, both low for tap 4 and TH alone for taps 5 to 8.
VRST rstsrc 0 pwl(0 0 1.9625n 0 2.0375n {vdd} 2.9625n {vdd} 3.0375n 0)
VTAP tapsrc 0 pulse(0 {vdd} 3.9625n 75p 75p 1.925n 4n 9)
VTH thsrc 0 pwl(0 {vdd} 18.9625n {vdd} 19.0375n 0 22.9625n 0 23.0375n {vdd})
VCR crsrc 0 pwl(0 {vdd} 18.9625n {vdd} 19.0375n 0)
RRST rstsrc rst 200
RTAP tapsrc tap 200
RTH7 thsrc th7 200
RTH6 thsrc th6 200
RTH5 thsrc th5 200
RTH4 thsrc th4 200
RTH3 thsrc th3 200
RTH2 thsrc th2 200
RTH1 thsrc th1 200
RTH0 thsrc th0 200
RCR7 crsrc cr7 200
RCR6 crsrc cr6 200
RCR5 crsrc cr5 200
RCR4 crsrc cr4 200
RCR3 crsrc cr3 200
RCR2 crsrc cr2 200
RCR1 crsrc cr1 200
RCR0 crsrc cr0 200

XDUT tap rst th7 th6 th5 th4 th3 th2 th1 th0 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0
+ gt7 gt6 gt5 gt4 gt3 gt2 gt1 gt0 gx7 gx6 gx5 gx4 gx3 gx2 gx1 gx0 gr vdda 0 sf_drivers

* DAC with its input held by the 50 Ohm source
VINP inps 0 {vinput}
VINN inns 0 {vinput}
RINP inps inp 50
RINN inns inn 50
XDAC inp inn outp outn gt7 gt6 gt5 gt4 gt3 gt2 gt1 gt0 gx7 gx6 gx5 gx4 gx3 gx2 gx1 gx0 0 sf_dac

* full bank, reset to the common-mode level
* The DAC pulls the bank toward the input level during taps, so the bank
* starts from VCM at the reset and drifts down by some tens of mV.
VCMS vcms 0 {vcommon}
RCM vcms vcm 100
XBANK outp outn vcm gr bsel bsel bsel bsel bsel 0 sf_bank
.ic v(outp)={vcommon} v(outn)={vcommon}

* estimate: wiring between blocks at the top level
CWOP outp 0 20f
CWON outn 0 20f
CWCM vcm 0 30f
CWGR gr 0 15f

* unit branch per line
* Each probe copies the gate of its line's far switch, which the extracted DAC
* keeps behind the drawn line resistance (node GT7_far and so on).
* A copy of the line drives a unit switch held at the bank level on both sides,
* whose channel conductance gds, in series with one resistor unit, gives the
* branch conductance in time. Charge pumped by the switch edges is left out, as
* it is no part of the conductance. The bit 4 branch is one unit switch and one
* resistor, and every other branch has the same Ron to R.
VBANK bank 0 {vbank}
.subckt probe line bank
ECOPY gate 0 line 0 1
XM bank gate bank 0 sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
.ends probe
XPT7 xdac.gt7_far bank probe
XPT6 xdac.gt6_far bank probe
XPT5 xdac.gt5_far bank probe
XPT4 xdac.gt4_far bank probe
XPT3 xdac.gt3_far bank probe
XPT2 xdac.gt2_far bank probe
XPT1 xdac.gt1_far bank probe
XPT0 xdac.gt0_far bank probe
XPX7 xdac.gx7_far bank probe
XPX6 xdac.gx6_far bank probe
XPX5 xdac.gx5_far bank probe
XPX4 xdac.gx4_far bank probe
XPX3 xdac.gx3_far bank probe
XPX2 xdac.gx2_far bank probe
XPX1 xdac.gx1_far bank probe
XPX0 xdac.gx0_far bank probe

* one resistor unit at the corner
VUNIT unit 0 0.1
XRUNIT unit 0 0 rppd w=1u l=37.07u b=0

.control
set num_threads=1
save v(vdda) i(vdda) v(gr) v(outp) v(outn) v(gt7) v(gt6) v(gt5) v(gt4) v(gt3) v(gt2) v(gt1) v(gt0)
+ v(gx7) v(gx6) v(gx5) v(gx4) v(gx3) v(gx2) v(gx1) v(gx0)
+ v(xdac.gt7_far) v(xdac.gt6_far) v(xdac.gt5_far) v(xdac.gt4_far) v(xdac.gt3_far) v(xdac.gt2_far)
+ v(xdac.gt1_far) v(xdac.gt0_far) v(xdac.gx7_far) v(xdac.gx6_far) v(xdac.gx5_far) v(xdac.gx4_far)
+ v(xdac.gx3_far) v(xdac.gx2_far) v(xdac.gx1_far) v(xdac.gx0_far)
+ i(vunit) @n.xpt7.xm.nsg13_lv_nmos[gds] @n.xpt6.xm.nsg13_lv_nmos[gds] @n.xpt5.xm.nsg13_lv_nmos[gds]
+ @n.xpt4.xm.nsg13_lv_nmos[gds] @n.xpt3.xm.nsg13_lv_nmos[gds] @n.xpt2.xm.nsg13_lv_nmos[gds]
+ @n.xpt1.xm.nsg13_lv_nmos[gds] @n.xpt0.xm.nsg13_lv_nmos[gds] @n.xpx7.xm.nsg13_lv_nmos[gds]
+ @n.xpx6.xm.nsg13_lv_nmos[gds] @n.xpx5.xm.nsg13_lv_nmos[gds] @n.xpx4.xm.nsg13_lv_nmos[gds]
+ @n.xpx3.xm.nsg13_lv_nmos[gds] @n.xpx2.xm.nsg13_lv_nmos[gds] @n.xpx1.xm.nsg13_lv_nmos[gds]
+ @n.xpx0.xm.nsg13_lv_nmos[gds]
tran 5p 39n

let supply = v(vdda)[0]
let low = 0.2*supply
let high = 0.8*supply
let quiet = 0.1*supply
let errors = 0
let logic_errors = 0

* resistor unit
let iunit = 1
meas tran iunit avg i(vunit) from=1n to=39n
if iunit < 0
  let runit = -0.1/iunit
else
  echo "error: resistor unit measure failed"
  let errors = errors + 1
  let runit = 1e4
end

* time each line at its far switch on tap 1, 8 to 10 ns, into drivers_lines.txt
echo "line ontime_ps rise_ps fall_ps" > drivers_lines.txt
foreach line t7 t6 t5 t4 t3 t2 t1 t0 x7 x6 x5 x4 x3 x2 x1 x0
  let switch = @n.xp{$line}.xm.nsg13_lv_nmos[gds]
  let branch = switch/(1 + switch*runit)
  let charge = -1
  let gon = -1
  let tr = -1
  let tf = -1
  meas tran charge integ branch from=7.5n to=11.5n
  meas tran gon avg branch from=8.8n to=9.2n
  meas tran tr trig v(xdac.g{$line}_far) val=$&low rise=2 targ v(xdac.g{$line}_far) val=$&high rise=2
  meas tran tf trig v(xdac.g{$line}_far) val=$&high fall=2 targ v(xdac.g{$line}_far) val=$&low fall=2
  if (gon > 1e-6) & (tr > 0) & (tf > 0) & (charge > 0)
    let ontime = 1e12*charge/gon
    let rise = 1e12*tr
    let fall = 1e12*tf
    echo "g$line $&ontime $&rise $&fall" >> drivers_lines.txt
    echo "line g$line ontime $&ontime ps rise $&rise ps fall $&fall ps"
  else
    echo "error: measure failed on line g$line"
    let errors = errors + 1
  end
end

* no line with its enable low on tap 4, GT alone on tap 5
foreach line t7 t6 t5 t4 t3 t2 t1 t0 x7 x6 x5 x4 x3 x2 x1 x0
  let vpeak = 1e9
  meas tran vpeak max v(g$line) from=19.5n to=23n
  if vpeak > quiet
    echo "error: g$line rose with its enable low"
    let logic_errors = logic_errors + 1
  end
end
foreach line t7 t6 t5 t4 t3 t2 t1 t0
  let vpeak = -1e9
  meas tran vpeak max v(g$line) from=24.5n to=27n
  if vpeak < high
    echo "error: g$line missed tap 5"
    let logic_errors = logic_errors + 1
  end
end
foreach line x7 x6 x5 x4 x3 x2 x1 x0
  let vpeak = 1e9
  meas tran vpeak max v(g$line) from=23.5n to=39n
  if vpeak > quiet
    echo "error: g$line rose with CR low"
    let logic_errors = logic_errors + 1
  end
end
print logic_errors

* reset line edges and width
let grr = -1
let grf = -1
let grw = -1
let grpeak = -1
meas tran grr trig v(gr) val=$&low rise=1 targ v(gr) val=$&high rise=1
meas tran grf trig v(gr) val=$&high fall=1 targ v(gr) val=$&low fall=1
meas tran grw trig v(gr) val=$&supply/2 rise=1 targ v(gr) val=$&supply/2 fall=1
meas tran grpeak min v(gr) from=2.4n to=2.8n
if (grr > 0) & (grf > 0) & (grw > 0)
  let gr_rise_ps = 1e12*grr
  let gr_fall_ps = 1e12*grf
  let gr_width_ps = 1e12*grw
  let gr_flat_pct = 100*grpeak/supply
  print gr_rise_ps gr_fall_ps gr_width_ps gr_flat_pct
else
  echo "error: reset line did not switch"
  let errors = errors + 1
end

* bank level during the timed tap
let bank = -1
meas tran bank avg v(outp) from=8n to=10n
let bank_mv = 1e3*bank
print bank_mv

* supply power over taps 1 to 3 with every line switching, and over taps 5 to 7 with one polarity
let iall = 1
let ipair = 1
meas tran iall avg i(vdda) from=6.9n to=18.9n
meas tran ipair avg i(vdda) from=23.1n to=35.1n
if (iall < 0) & (ipair < 0)
  let drivers_mw = -1e3*iall*supply
  let drivers_code255_mw = -1e3*ipair*supply
  print drivers_mw drivers_code255_mw
else
  echo "error: supply measure failed"
  let errors = errors + 1
end

if errors > 0
  echo "error: $&errors measures failed"
end
.endc

.end
