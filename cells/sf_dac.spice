* sf_dac conductance DAC with through/cross mixer

.subckt sf_dac INP INN OUTP OUTN GT7 GT6 GT5 GT4 GT3 GT2 GT1 GT0 GX7 GX6 GX5 GX4 GX3 GX2 GX1 GX0 VSS

* Every switch is built from identical 2.5 x 0.13 um fingers. The bit 4 unit
* has 16 fingers (40 um, Ron 2.7% of R_u at slow_cold with 0.44 V on the bank
* side, just above the whole scanner's peak) and bit 0..3 switches have 1, 2, 4
* and 8 fingers, so Ron/R is equal for every bit and series-bit branches have no
* internal switch nodes that would keep charge across the return slot. Drains
* face the branch node because the inner diffusion of an even finger count is
* the smaller one.

* P side resistors, bits 7..4 (units in parallel)
XRP7A INP P7 VSS rppd w=1u l=37.07u b=0 $ unit: 9.6k typ, sigma(R)/R 0.30% for major-carry margin
XRP7B INP P7 VSS rppd w=1u l=37.07u b=0
XRP7C INP P7 VSS rppd w=1u l=37.07u b=0
XRP7D INP P7 VSS rppd w=1u l=37.07u b=0
XRP7E INP P7 VSS rppd w=1u l=37.07u b=0
XRP7F INP P7 VSS rppd w=1u l=37.07u b=0
XRP7G INP P7 VSS rppd w=1u l=37.07u b=0
XRP7H INP P7 VSS rppd w=1u l=37.07u b=0
XRP6A INP P6 VSS rppd w=1u l=37.07u b=0
XRP6B INP P6 VSS rppd w=1u l=37.07u b=0
XRP6C INP P6 VSS rppd w=1u l=37.07u b=0
XRP6D INP P6 VSS rppd w=1u l=37.07u b=0
XRP5A INP P5 VSS rppd w=1u l=37.07u b=0
XRP5B INP P5 VSS rppd w=1u l=37.07u b=0
XRP4A INP P4 VSS rppd w=1u l=37.07u b=0

* P side resistors, bits 3..0 (units in series)
XRP3A INP P3_1 VSS rppd w=1u l=37.07u b=0
XRP3B P3_1 P3 VSS rppd w=1u l=37.07u b=0
XRP2A INP P2_1 VSS rppd w=1u l=37.07u b=0
XRP2B P2_1 P2_2 VSS rppd w=1u l=37.07u b=0
XRP2C P2_2 P2_3 VSS rppd w=1u l=37.07u b=0
XRP2D P2_3 P2 VSS rppd w=1u l=37.07u b=0
XRP1A INP P1_1 VSS rppd w=1u l=37.07u b=0
XRP1B P1_1 P1_2 VSS rppd w=1u l=37.07u b=0
XRP1C P1_2 P1_3 VSS rppd w=1u l=37.07u b=0
XRP1D P1_3 P1_4 VSS rppd w=1u l=37.07u b=0
XRP1E P1_4 P1_5 VSS rppd w=1u l=37.07u b=0
XRP1F P1_5 P1_6 VSS rppd w=1u l=37.07u b=0
XRP1G P1_6 P1_7 VSS rppd w=1u l=37.07u b=0
XRP1H P1_7 P1 VSS rppd w=1u l=37.07u b=0
XRP0A INP P0_1 VSS rppd w=1u l=37.07u b=0
XRP0B P0_1 P0_2 VSS rppd w=1u l=37.07u b=0
XRP0C P0_2 P0_3 VSS rppd w=1u l=37.07u b=0
XRP0D P0_3 P0_4 VSS rppd w=1u l=37.07u b=0
XRP0E P0_4 P0_5 VSS rppd w=1u l=37.07u b=0
XRP0F P0_5 P0_6 VSS rppd w=1u l=37.07u b=0
XRP0G P0_6 P0_7 VSS rppd w=1u l=37.07u b=0
XRP0H P0_7 P0_8 VSS rppd w=1u l=37.07u b=0
XRP0I P0_8 P0_9 VSS rppd w=1u l=37.07u b=0
XRP0J P0_9 P0_10 VSS rppd w=1u l=37.07u b=0
XRP0K P0_10 P0_11 VSS rppd w=1u l=37.07u b=0
XRP0L P0_11 P0_12 VSS rppd w=1u l=37.07u b=0
XRP0M P0_12 P0_13 VSS rppd w=1u l=37.07u b=0
XRP0N P0_13 P0_14 VSS rppd w=1u l=37.07u b=0
XRP0O P0_14 P0_15 VSS rppd w=1u l=37.07u b=0
XRP0P P0_15 P0 VSS rppd w=1u l=37.07u b=0

* N side resistors, bits 7..4 (units in parallel)
XRN7A INN N7 VSS rppd w=1u l=37.07u b=0
XRN7B INN N7 VSS rppd w=1u l=37.07u b=0
XRN7C INN N7 VSS rppd w=1u l=37.07u b=0
XRN7D INN N7 VSS rppd w=1u l=37.07u b=0
XRN7E INN N7 VSS rppd w=1u l=37.07u b=0
XRN7F INN N7 VSS rppd w=1u l=37.07u b=0
XRN7G INN N7 VSS rppd w=1u l=37.07u b=0
XRN7H INN N7 VSS rppd w=1u l=37.07u b=0
XRN6A INN N6 VSS rppd w=1u l=37.07u b=0
XRN6B INN N6 VSS rppd w=1u l=37.07u b=0
XRN6C INN N6 VSS rppd w=1u l=37.07u b=0
XRN6D INN N6 VSS rppd w=1u l=37.07u b=0
XRN5A INN N5 VSS rppd w=1u l=37.07u b=0
XRN5B INN N5 VSS rppd w=1u l=37.07u b=0
XRN4A INN N4 VSS rppd w=1u l=37.07u b=0

* N side resistors, bits 3..0 (units in series)
XRN3A INN N3_1 VSS rppd w=1u l=37.07u b=0
XRN3B N3_1 N3 VSS rppd w=1u l=37.07u b=0
XRN2A INN N2_1 VSS rppd w=1u l=37.07u b=0
XRN2B N2_1 N2_2 VSS rppd w=1u l=37.07u b=0
XRN2C N2_2 N2_3 VSS rppd w=1u l=37.07u b=0
XRN2D N2_3 N2 VSS rppd w=1u l=37.07u b=0
XRN1A INN N1_1 VSS rppd w=1u l=37.07u b=0
XRN1B N1_1 N1_2 VSS rppd w=1u l=37.07u b=0
XRN1C N1_2 N1_3 VSS rppd w=1u l=37.07u b=0
XRN1D N1_3 N1_4 VSS rppd w=1u l=37.07u b=0
XRN1E N1_4 N1_5 VSS rppd w=1u l=37.07u b=0
XRN1F N1_5 N1_6 VSS rppd w=1u l=37.07u b=0
XRN1G N1_6 N1_7 VSS rppd w=1u l=37.07u b=0
XRN1H N1_7 N1 VSS rppd w=1u l=37.07u b=0
XRN0A INN N0_1 VSS rppd w=1u l=37.07u b=0
XRN0B N0_1 N0_2 VSS rppd w=1u l=37.07u b=0
XRN0C N0_2 N0_3 VSS rppd w=1u l=37.07u b=0
XRN0D N0_3 N0_4 VSS rppd w=1u l=37.07u b=0
XRN0E N0_4 N0_5 VSS rppd w=1u l=37.07u b=0
XRN0F N0_5 N0_6 VSS rppd w=1u l=37.07u b=0
XRN0G N0_6 N0_7 VSS rppd w=1u l=37.07u b=0
XRN0H N0_7 N0_8 VSS rppd w=1u l=37.07u b=0
XRN0I N0_8 N0_9 VSS rppd w=1u l=37.07u b=0
XRN0J N0_9 N0_10 VSS rppd w=1u l=37.07u b=0
XRN0K N0_10 N0_11 VSS rppd w=1u l=37.07u b=0
XRN0L N0_11 N0_12 VSS rppd w=1u l=37.07u b=0
XRN0M N0_12 N0_13 VSS rppd w=1u l=37.07u b=0
XRN0N N0_13 N0_14 VSS rppd w=1u l=37.07u b=0
XRN0O N0_14 N0_15 VSS rppd w=1u l=37.07u b=0
XRN0P N0_15 N0 VSS rppd w=1u l=37.07u b=0

* P side through switches
XMPT7A P7 GT7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u $ unit: 16 fingers
XMPT7B P7 GT7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT7C P7 GT7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT7D P7 GT7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT7E P7 GT7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT7F P7 GT7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT7G P7 GT7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT7H P7 GT7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT6A P6 GT6 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT6B P6 GT6 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT6C P6 GT6 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT6D P6 GT6 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT5A P5 GT5 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT5B P5 GT5 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT4A P4 GT4 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPT3 P3 GT3 OUTP VSS sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u $ 8 fingers for 2 units in series
XMPT2 P2 GT2 OUTP VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ 4 fingers for 4 units in series
XMPT1 P1 GT1 OUTP VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u $ 2 fingers for 8 units in series
XMPT0 P0 GT0 OUTP VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 1 finger for 16 units in series

* P side cross switches
XMPX7A P7 GX7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX7B P7 GX7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX7C P7 GX7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX7D P7 GX7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX7E P7 GX7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX7F P7 GX7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX7G P7 GX7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX7H P7 GX7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX6A P6 GX6 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX6B P6 GX6 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX6C P6 GX6 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX6D P6 GX6 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX5A P5 GX5 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX5B P5 GX5 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX4A P4 GX4 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMPX3 P3 GX3 OUTN VSS sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u
XMPX2 P2 GX2 OUTN VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XMPX1 P1 GX1 OUTN VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMPX0 P0 GX0 OUTN VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* N side through switches
XMNT7A N7 GT7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT7B N7 GT7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT7C N7 GT7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT7D N7 GT7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT7E N7 GT7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT7F N7 GT7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT7G N7 GT7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT7H N7 GT7 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT6A N6 GT6 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT6B N6 GT6 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT6C N6 GT6 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT6D N6 GT6 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT5A N5 GT5 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT5B N5 GT5 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT4A N4 GT4 OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNT3 N3 GT3 OUTN VSS sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u
XMNT2 N2 GT2 OUTN VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XMNT1 N1 GT1 OUTN VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMNT0 N0 GT0 OUTN VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* N side cross switches
XMNX7A N7 GX7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX7B N7 GX7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX7C N7 GX7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX7D N7 GX7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX7E N7 GX7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX7F N7 GX7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX7G N7 GX7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX7H N7 GX7 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX6A N6 GX6 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX6B N6 GX6 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX6C N6 GX6 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX6D N6 GX6 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX5A N5 GX5 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX5B N5 GX5 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX4A N4 GX4 OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u
XMNX3 N3 GX3 OUTP VSS sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u
XMNX2 N2 GX2 OUTP VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XMNX1 N1 GX1 OUTP VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMNX0 N0 GX0 OUTP VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

.ends sf_dac
