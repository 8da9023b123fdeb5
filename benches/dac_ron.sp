* sf_dac switch resistance per bit

* Every bit is on at once and each branch node is read against its own
* resistor, so Ron/R comes out per bit. The sweep point sel=0 closes the
* through switches and sel=1 the cross switches. Both outputs sit at the check
* level and both inputs 10 mV above.

* The check level rises with the supply, as the gate feedthrough that lifts the
* bank does: 0.44, 0.455 and 0.47 V at 1.08, 1.2 and 1.32 V, above the bank
* peaks that the function bench prints (peak_margin_mv).
.param vbank={0.44+0.125*(vdd-1.08)} vstep=0.01

* supplies and terminals
vinp inp 0 {vbank+vstep}
vinn inn 0 {vbank+vstep}
voutp outp 0 {vbank}
voutn outn 0 {vbank}
vsel sel 0 0

* gate lines at VDDA or VSS
bgt gt 0 v={vdd}*(1-v(sel))
bgx gx 0 v={vdd}*v(sel)

xdut inp inn outp outn gt gt gt gt gt gt gt gt gx gx gx gx gx gx gx gx 0 sf_dac

.option reltol=1e-6 abstol=1e-14 vntol=1e-9
.dc vsel 0 1 1

* Ron/R per branch node, worst of the two paths
.meas dc hi_p0 max par('(v(xdut.p0)-{vbank})/(v(inp)-v(xdut.p0))')
.meas dc lo_p0 min par('(v(xdut.p0)-{vbank})/(v(inp)-v(xdut.p0))')
.meas dc hi_p1 max par('(v(xdut.p1)-{vbank})/(v(inp)-v(xdut.p1))')
.meas dc lo_p1 min par('(v(xdut.p1)-{vbank})/(v(inp)-v(xdut.p1))')
.meas dc hi_p2 max par('(v(xdut.p2)-{vbank})/(v(inp)-v(xdut.p2))')
.meas dc lo_p2 min par('(v(xdut.p2)-{vbank})/(v(inp)-v(xdut.p2))')
.meas dc hi_p3 max par('(v(xdut.p3)-{vbank})/(v(inp)-v(xdut.p3))')
.meas dc lo_p3 min par('(v(xdut.p3)-{vbank})/(v(inp)-v(xdut.p3))')
.meas dc hi_p4 max par('(v(xdut.p4)-{vbank})/(v(inp)-v(xdut.p4))')
.meas dc lo_p4 min par('(v(xdut.p4)-{vbank})/(v(inp)-v(xdut.p4))')
.meas dc hi_p5 max par('(v(xdut.p5)-{vbank})/(v(inp)-v(xdut.p5))')
.meas dc lo_p5 min par('(v(xdut.p5)-{vbank})/(v(inp)-v(xdut.p5))')
.meas dc hi_p6 max par('(v(xdut.p6)-{vbank})/(v(inp)-v(xdut.p6))')
.meas dc lo_p6 min par('(v(xdut.p6)-{vbank})/(v(inp)-v(xdut.p6))')
.meas dc hi_p7 max par('(v(xdut.p7)-{vbank})/(v(inp)-v(xdut.p7))')
.meas dc lo_p7 min par('(v(xdut.p7)-{vbank})/(v(inp)-v(xdut.p7))')
.meas dc hi_n0 max par('(v(xdut.n0)-{vbank})/(v(inn)-v(xdut.n0))')
.meas dc lo_n0 min par('(v(xdut.n0)-{vbank})/(v(inn)-v(xdut.n0))')
.meas dc hi_n1 max par('(v(xdut.n1)-{vbank})/(v(inn)-v(xdut.n1))')
.meas dc lo_n1 min par('(v(xdut.n1)-{vbank})/(v(inn)-v(xdut.n1))')
.meas dc hi_n2 max par('(v(xdut.n2)-{vbank})/(v(inn)-v(xdut.n2))')
.meas dc lo_n2 min par('(v(xdut.n2)-{vbank})/(v(inn)-v(xdut.n2))')
.meas dc hi_n3 max par('(v(xdut.n3)-{vbank})/(v(inn)-v(xdut.n3))')
.meas dc lo_n3 min par('(v(xdut.n3)-{vbank})/(v(inn)-v(xdut.n3))')
.meas dc hi_n4 max par('(v(xdut.n4)-{vbank})/(v(inn)-v(xdut.n4))')
.meas dc lo_n4 min par('(v(xdut.n4)-{vbank})/(v(inn)-v(xdut.n4))')
.meas dc hi_n5 max par('(v(xdut.n5)-{vbank})/(v(inn)-v(xdut.n5))')
.meas dc lo_n5 min par('(v(xdut.n5)-{vbank})/(v(inn)-v(xdut.n5))')
.meas dc hi_n6 max par('(v(xdut.n6)-{vbank})/(v(inn)-v(xdut.n6))')
.meas dc lo_n6 min par('(v(xdut.n6)-{vbank})/(v(inn)-v(xdut.n6))')
.meas dc hi_n7 max par('(v(xdut.n7)-{vbank})/(v(inn)-v(xdut.n7))')
.meas dc lo_n7 min par('(v(xdut.n7)-{vbank})/(v(inn)-v(xdut.n7))')

* Ron/R per bit; tools/ron.py takes the spread and the unit figure

.control
set num_threads=1
.endc
.end
