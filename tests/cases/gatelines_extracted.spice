* extracted netlist for the ladder test of tools/fingers.py, written by hand:
* two fingers on GT7 and one on every other gate line, and 10 fF of wire on each line
.subckt core A B GT0 GT1 GT2 GT3 GT4 GT5 GT6 GT7 GX0 GX1 GX2 GX3 GX4 GX5 GX6 GX7 VSS
X0 A GT0 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C1 GT0 VSS 10f
X2 A GT1 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C3 GT1 VSS 10f
X4 A GT2 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C5 GT2 VSS 10f
X6 A GT3 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C7 GT3 VSS 10f
X8 A GT4 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C9 GT4 VSS 10f
X10 A GT5 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C11 GT5 VSS 10f
X12 A GT6 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C13 GT6 VSS 10f
X14 A GT7 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
X15 A GT7 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C16 GT7 VSS 10f
X17 A GX0 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C18 GX0 VSS 10f
X19 A GX1 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C20 GX1 VSS 10f
X21 A GX2 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C22 GX2 VSS 10f
X23 A GX3 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C24 GX3 VSS 10f
X25 A GX4 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C26 GX4 VSS 10f
X27 A GX5 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C28 GX5 VSS 10f
X29 A GX6 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C30 GX6 VSS 10f
X31 A GX7 B VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.5p as=0.6p pd=3u ps=3.5u
C32 GX7 VSS 10f
.ends
