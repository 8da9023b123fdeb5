sf_drivers gate-line timing and power

.param wunit=6u
.param cwire=30f
.param vbank=0.40
.param vinput=0.10
.param vsw=0.35

* bit loads per side: width and count of switches
.param w7=wunit n7=8
.param w6=wunit n6=4
.param w5=wunit n5=2
.param w4=wunit n4=1
.param w3={wunit/2} n3=1
.param w2={wunit/4} n2=1
.param w1={wunit/8} n1=1
.param w0={wunit/16} n0=1

* supply
VDDA vdda 0 {vdd}

* sequencer outputs behind the bridge impedance
* taps every 4 ns from 1 ns, 2 ns wide at 50 %
VTAP tapsrc 0 pulse(0 {vdd} 0.9625n 75p 75p 1.925n 4n 9)
RTAP tapsrc tap 50
* TH and CR high for taps 0 to 3, both low for tap 4, TH alone for taps 5 to 8
VTH thsrc 0 pwl(0 {vdd} 15.9625n {vdd} 16.0375n 0 19.9625n 0 20.0375n {vdd})
VCR crsrc 0 pwl(0 {vdd} 15.9625n {vdd} 16.0375n 0)
* reset 37 to 38 ns
VRST rstsrc 0 pwl(0 0 36.9625n 0 37.0375n {vdd} 37.9625n {vdd} 38.0375n 0)
RRST rstsrc rst 50
RTH7 thsrc th7 50
RTH6 thsrc th6 50
RTH5 thsrc th5 50
RTH4 thsrc th4 50
RTH3 thsrc th3 50
RTH2 thsrc th2 50
RTH1 thsrc th1 50
RTH0 thsrc th0 50
RCR7 crsrc cr7 50
RCR6 crsrc cr6 50
RCR5 crsrc cr5 50
RCR4 crsrc cr4 50
RCR3 crsrc cr3 50
RCR2 crsrc cr2 50
RCR1 crsrc cr1 50
RCR0 crsrc cr0 50

XDUT tap rst th7 th6 th5 th4 th3 th2 th1 th0 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0
+ gt7 gt6 gt5 gt4 gt3 gt2 gt1 gt0 gx7 gx6 gx5 gx4 gx3 gx2 gx1 gx0 gr vdda 0 sf_drivers

* DAC switch gates, both sides, channel held at the bank's level
VSW sw 0 {vsw}
XLT7 sw gt7 sw 0 sg13_lv_nmos w={w7} l=0.13u ng=1 m={2*n7} as={w7*0.34u} ad={w7*0.34u} ps={2*(w7+0.34u)} pd={2*(w7+0.34u)}
XLT6 sw gt6 sw 0 sg13_lv_nmos w={w6} l=0.13u ng=1 m={2*n6} as={w6*0.34u} ad={w6*0.34u} ps={2*(w6+0.34u)} pd={2*(w6+0.34u)}
XLT5 sw gt5 sw 0 sg13_lv_nmos w={w5} l=0.13u ng=1 m={2*n5} as={w5*0.34u} ad={w5*0.34u} ps={2*(w5+0.34u)} pd={2*(w5+0.34u)}
XLT4 sw gt4 sw 0 sg13_lv_nmos w={w4} l=0.13u ng=1 m={2*n4} as={w4*0.34u} ad={w4*0.34u} ps={2*(w4+0.34u)} pd={2*(w4+0.34u)}
XLT3 sw gt3 sw 0 sg13_lv_nmos w={w3} l=0.13u ng=1 m={2*n3} as={w3*0.34u} ad={w3*0.34u} ps={2*(w3+0.34u)} pd={2*(w3+0.34u)}
XLT2 sw gt2 sw 0 sg13_lv_nmos w={w2} l=0.13u ng=1 m={2*n2} as={w2*0.34u} ad={w2*0.34u} ps={2*(w2+0.34u)} pd={2*(w2+0.34u)}
XLT1 sw gt1 sw 0 sg13_lv_nmos w={w1} l=0.13u ng=1 m={2*n1} as={w1*0.34u} ad={w1*0.34u} ps={2*(w1+0.34u)} pd={2*(w1+0.34u)}
XLT0 sw gt0 sw 0 sg13_lv_nmos w={w0} l=0.13u ng=1 m={2*n0} as={w0*0.34u} ad={w0*0.34u} ps={2*(w0+0.34u)} pd={2*(w0+0.34u)}
XLX7 sw gx7 sw 0 sg13_lv_nmos w={w7} l=0.13u ng=1 m={2*n7} as={w7*0.34u} ad={w7*0.34u} ps={2*(w7+0.34u)} pd={2*(w7+0.34u)}
XLX6 sw gx6 sw 0 sg13_lv_nmos w={w6} l=0.13u ng=1 m={2*n6} as={w6*0.34u} ad={w6*0.34u} ps={2*(w6+0.34u)} pd={2*(w6+0.34u)}
XLX5 sw gx5 sw 0 sg13_lv_nmos w={w5} l=0.13u ng=1 m={2*n5} as={w5*0.34u} ad={w5*0.34u} ps={2*(w5+0.34u)} pd={2*(w5+0.34u)}
XLX4 sw gx4 sw 0 sg13_lv_nmos w={w4} l=0.13u ng=1 m={2*n4} as={w4*0.34u} ad={w4*0.34u} ps={2*(w4+0.34u)} pd={2*(w4+0.34u)}
XLX3 sw gx3 sw 0 sg13_lv_nmos w={w3} l=0.13u ng=1 m={2*n3} as={w3*0.34u} ad={w3*0.34u} ps={2*(w3+0.34u)} pd={2*(w3+0.34u)}
XLX2 sw gx2 sw 0 sg13_lv_nmos w={w2} l=0.13u ng=1 m={2*n2} as={w2*0.34u} ad={w2*0.34u} ps={2*(w2+0.34u)} pd={2*(w2+0.34u)}
XLX1 sw gx1 sw 0 sg13_lv_nmos w={w1} l=0.13u ng=1 m={2*n1} as={w1*0.34u} ad={w1*0.34u} ps={2*(w1+0.34u)} pd={2*(w1+0.34u)}
XLX0 sw gx0 sw 0 sg13_lv_nmos w={w0} l=0.13u ng=1 m={2*n0} as={w0*0.34u} ad={w0*0.34u} ps={2*(w0+0.34u)} pd={2*(w0+0.34u)}

* reset switches: OUTP to OUTN and each side to VCM
VCM vcm 0 0.30
XLR vcm gr vcm 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* estimate: gate-line route across the DAC array
CWT7 gt7 0 {cwire}
CWT6 gt6 0 {cwire}
CWT5 gt5 0 {cwire}
CWT4 gt4 0 {cwire}
CWT3 gt3 0 {cwire}
CWT2 gt2 0 {cwire}
CWT1 gt1 0 {cwire}
CWT0 gt0 0 {cwire}
CWX7 gx7 0 {cwire}
CWX6 gx6 0 {cwire}
CWX5 gx5 0 {cwire}
CWX4 gx4 0 {cwire}
CWX3 gx3 0 {cwire}
CWX2 gx2 0 {cwire}
CWX1 gx1 0 {cwire}
CWX0 gx0 0 {cwire}
CWR gr 0 {cwire}

* unit branch per line, its gate a buffered copy of the line so that it adds no load
VBANK bank 0 {vbank}
VINPUT input 0 {vinput}
.subckt probe line bank end
ECOPY gate 0 line 0 1
XM bank gate node 0 sg13_lv_nmos w={wunit} l=0.13u ng=1 as={wunit*0.34u} ad={wunit*0.34u} ps={2*(wunit+0.34u)} pd={2*(wunit+0.34u)}
XR node end 0 rppd w=0.7u l=26u b=0
.ends probe
XPT7 gt7 bank endt7 probe
VAMPT7 endt7 input 0
XPT6 gt6 bank endt6 probe
VAMPT6 endt6 input 0
XPT5 gt5 bank endt5 probe
VAMPT5 endt5 input 0
XPT4 gt4 bank endt4 probe
VAMPT4 endt4 input 0
XPT3 gt3 bank endt3 probe
VAMPT3 endt3 input 0
XPT2 gt2 bank endt2 probe
VAMPT2 endt2 input 0
XPT1 gt1 bank endt1 probe
VAMPT1 endt1 input 0
XPT0 gt0 bank endt0 probe
VAMPT0 endt0 input 0
XPX7 gx7 bank endx7 probe
VAMPX7 endx7 input 0
XPX6 gx6 bank endx6 probe
VAMPX6 endx6 input 0
XPX5 gx5 bank endx5 probe
VAMPX5 endx5 input 0
XPX4 gx4 bank endx4 probe
VAMPX4 endx4 input 0
XPX3 gx3 bank endx3 probe
VAMPX3 endx3 input 0
XPX2 gx2 bank endx2 probe
VAMPX2 endx2 input 0
XPX1 gx1 bank endx1 probe
VAMPX1 endx1 input 0
XPX0 gx0 bank endx0 probe
VAMPX0 endx0 input 0

.control
set num_threads=1
save v(vdda) i(vdda) v(gr) v(gt7) v(gt6) v(gt5) v(gt4) v(gt3) v(gt2) v(gt1) v(gt0) v(gx7) v(gx6) v(gx5) v(gx4) v(gx3) v(gx2) v(gx1) v(gx0)
+ i(vampt7) i(vampt6) i(vampt5) i(vampt4) i(vampt3) i(vampt2) i(vampt1) i(vampt0)
+ i(vampx7) i(vampx6) i(vampx5) i(vampx4) i(vampx3) i(vampx2) i(vampx1) i(vampx0)
tran 5p 39n

let supply = v(vdda)[0]
let low = 0.2*supply
let high = 0.8*supply
let quiet = 0.1*supply
let errors = 0
let logic_errors = 0
let ontime_max = -1e9
let ontime_min = 1e9
let ontime_sum = 0
let edge_max = -1e9
let edge_min = 1e9

* time and edge each line on tap 1, 5 to 7 ns
foreach line t7 t6 t5 t4 t3 t2 t1 t0 x7 x6 x5 x4 x3 x2 x1 x0
  let qb = -1
  let ion = -1
  let tr = -1
  let tf = -1
  meas tran qb integ i(vamp$line) from=4.5n to=8.5n
  meas tran ion avg i(vamp$line) from=5.8n to=6.2n
  meas tran tr trig v(g$line) val=$&low rise=2 targ v(g$line) val=$&high rise=2
  meas tran tf trig v(g$line) val=$&high fall=2 targ v(g$line) val=$&low fall=2
  if (ion > 1e-7) & (tr > 0) & (tf > 0) & (qb > 0)
    let ontime = 1e12*qb/ion
    let edge = 1e12*(tr + tf)
    let rise = 1e12*tr
    let fall = 1e12*tf
    echo "line g$line ontime $&ontime ps rise $&rise ps fall $&fall ps"
    let ontime_sum = ontime_sum + ontime
    if ontime > ontime_max
      let ontime_max = ontime
    end
    if ontime < ontime_min
      let ontime_min = ontime
    end
    if edge > edge_max
      let edge_max = edge
    end
    if edge < edge_min
      let edge_min = edge
    end
  else
    echo "error: measure failed on line g$line"
    let errors = errors + 1
  end
end

* gate off with TH and CR low (tap 4), GT alone with TH high (taps 5 to 8)
foreach line t7 t6 t5 t4 t3 t2 t1 t0 x7 x6 x5 x4 x3 x2 x1 x0
  let vpeak = 1e9
  meas tran vpeak max v(g$line) from=16.5n to=20n
  if vpeak > quiet
    echo "error: g$line rose with its enable low"
    let logic_errors = logic_errors + 1
  end
end
foreach line t7 t6 t5 t4 t3 t2 t1 t0
  let vpeak = -1e9
  meas tran vpeak max v(g$line) from=21n to=23.5n
  if vpeak < high
    echo "error: g$line missed tap 5"
    let logic_errors = logic_errors + 1
  end
end
foreach line x7 x6 x5 x4 x3 x2 x1 x0
  let vpeak = 1e9
  meas tran vpeak max v(g$line) from=20.5n to=36n
  if vpeak > quiet
    echo "error: g$line rose with CR low"
    let logic_errors = logic_errors + 1
  end
end

* reset line
let grr = -1
let grf = -1
meas tran grr trig v(gr) val=$&low rise=1 targ v(gr) val=$&high rise=1
meas tran grf trig v(gr) val=$&high fall=1 targ v(gr) val=$&low fall=1
if (grr > 0) & (grf > 0)
  let gr_edges_ps = 1e12*(grr + grf)
  print gr_edges_ps
else
  echo "error: reset line did not switch"
  let errors = errors + 1
end

* supply power over taps 1 to 3 with every line switching, and over taps 6 to 8 with one line of each pair
let iall = 1
let ipair = 1
meas tran iall avg i(vdda) from=3.5n to=15.5n
meas tran ipair avg i(vdda) from=23.5n to=35.5n
if (iall < 0) & (ipair < 0)
  let drivers_mw = -1e3*iall*supply
  let drivers_code255_mw = -1e3*ipair*supply
else
  echo "error: supply measure failed"
  let errors = errors + 1
end

if errors = 0
  let ontime_spread_ps = ontime_max - ontime_min
  let ontime_mean_ps = ontime_sum/16
  let edge_spread_ps = edge_max - edge_min
  let edge_max_ps = edge_max
  print ontime_spread_ps ontime_mean_ps edge_spread_ps edge_max_ps drivers_mw drivers_code255_mw logic_errors
else
  echo "error: $&errors measures failed, no figures"
end
.endc

.end
