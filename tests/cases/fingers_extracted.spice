* three fingers of one switch, one of another gate, written as Magic writes them
.subckt dut A B G H VSS
X0 A G B VSS sg13_lv_nmos ad=0.4p pd=2.5u as=0.5p ps=3u w=2.2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u
+ w=2.2u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.4p pd=2.5u as=0.6p ps=3.5u w=2.2u l=0.13u pre_layout=0
X3 A H B VSS sg13_lv_nmos ad=0.4p pd=2.5u as=0.4p ps=2.5u w=2.2u l=0.13u pre_layout=0
X4 A B VSS rppd l=26u w=0.7u
C0 A B 2f
C1 A VSS 1.5e-15
C2 G H 0.25f
.ends dut
