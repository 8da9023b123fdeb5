* Hold bank with reset

.subckt sf_bank OUTP OUTN VCM GR BSEL4 BSEL3 BSEL2 BSEL1 BSEL0 VSS

* positive side units
* bit 4, 16 units
XCP4_1 OUTP BOTP4 cap_cmim w=12.86u l=12.86u  ; 250 fF with the 40 aF/um edge term
XCP4_2 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_3 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_4 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_5 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_6 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_7 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_8 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_9 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_10 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_11 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_12 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_13 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_14 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_15 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
XCP4_16 OUTP BOTP4 cap_cmim w=12.86u l=12.86u
* bit 3, 8 units
XCP3_1 OUTP BOTP3 cap_cmim w=12.86u l=12.86u
XCP3_2 OUTP BOTP3 cap_cmim w=12.86u l=12.86u
XCP3_3 OUTP BOTP3 cap_cmim w=12.86u l=12.86u
XCP3_4 OUTP BOTP3 cap_cmim w=12.86u l=12.86u
XCP3_5 OUTP BOTP3 cap_cmim w=12.86u l=12.86u
XCP3_6 OUTP BOTP3 cap_cmim w=12.86u l=12.86u
XCP3_7 OUTP BOTP3 cap_cmim w=12.86u l=12.86u
XCP3_8 OUTP BOTP3 cap_cmim w=12.86u l=12.86u
* bit 2, 4 units
XCP2_1 OUTP BOTP2 cap_cmim w=12.86u l=12.86u
XCP2_2 OUTP BOTP2 cap_cmim w=12.86u l=12.86u
XCP2_3 OUTP BOTP2 cap_cmim w=12.86u l=12.86u
XCP2_4 OUTP BOTP2 cap_cmim w=12.86u l=12.86u
* bit 1, 2 units
XCP1_1 OUTP BOTP1 cap_cmim w=12.86u l=12.86u
XCP1_2 OUTP BOTP1 cap_cmim w=12.86u l=12.86u
* bit 0, 1 unit
XCP0_1 OUTP BOTP0 cap_cmim w=12.86u l=12.86u

* positive side select switches
XMSP4 BOTP4 BSEL4 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=13.9p ad=12p ps=15.56u pd=4.8u
XMSP3 BOTP3 BSEL3 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=7.9p ad=6p ps=13.16u pd=2.4u
XMSP2 BOTP2 BSEL2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.9p ad=3p ps=11.96u pd=1.2u
XMSP1 BOTP1 BSEL1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u
XMSP0 BOTP0 BSEL0 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=5.68u pd=5.68u  ; 5 um per unit, 136 Ohm x 250 fF = 34 ps at slow_cold

* negative side units
* bit 4, 16 units
XCN4_1 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_2 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_3 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_4 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_5 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_6 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_7 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_8 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_9 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_10 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_11 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_12 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_13 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_14 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_15 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
XCN4_16 OUTN BOTN4 cap_cmim w=12.86u l=12.86u
* bit 3, 8 units
XCN3_1 OUTN BOTN3 cap_cmim w=12.86u l=12.86u
XCN3_2 OUTN BOTN3 cap_cmim w=12.86u l=12.86u
XCN3_3 OUTN BOTN3 cap_cmim w=12.86u l=12.86u
XCN3_4 OUTN BOTN3 cap_cmim w=12.86u l=12.86u
XCN3_5 OUTN BOTN3 cap_cmim w=12.86u l=12.86u
XCN3_6 OUTN BOTN3 cap_cmim w=12.86u l=12.86u
XCN3_7 OUTN BOTN3 cap_cmim w=12.86u l=12.86u
XCN3_8 OUTN BOTN3 cap_cmim w=12.86u l=12.86u
* bit 2, 4 units
XCN2_1 OUTN BOTN2 cap_cmim w=12.86u l=12.86u
XCN2_2 OUTN BOTN2 cap_cmim w=12.86u l=12.86u
XCN2_3 OUTN BOTN2 cap_cmim w=12.86u l=12.86u
XCN2_4 OUTN BOTN2 cap_cmim w=12.86u l=12.86u
* bit 1, 2 units
XCN1_1 OUTN BOTN1 cap_cmim w=12.86u l=12.86u
XCN1_2 OUTN BOTN1 cap_cmim w=12.86u l=12.86u
* bit 0, 1 unit
XCN0_1 OUTN BOTN0 cap_cmim w=12.86u l=12.86u

* negative side select switches
XMSN4 BOTN4 BSEL4 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=13.9p ad=12p ps=15.56u pd=4.8u
XMSN3 BOTN3 BSEL3 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=7.9p ad=6p ps=13.16u pd=2.4u
XMSN2 BOTN2 BSEL2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.9p ad=3p ps=11.96u pd=1.2u
XMSN1 BOTN1 BSEL1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u
XMSN0 BOTN0 BSEL0 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=5.68u pd=5.68u

* reset switches
* The shorting switch does most of the differential reset, so it is the widest.
XMRD OUTP GR OUTN VSS sg13_lv_nmos w=110u l=0.13u ng=22 as=18.9p ad=16.5p ps=16.76u pd=6.6u  ; 27 Ohm at slow_cold, 0.35 V
XMRP OUTP GR VCM VSS sg13_lv_nmos w=70u l=0.13u ng=14 as=12.4p ad=10.5p ps=14.96u pd=4.2u  ; 43 Ohm at slow_cold
XMRN OUTN GR VCM VSS sg13_lv_nmos w=70u l=0.13u ng=14 as=12.4p ad=10.5p ps=14.96u pd=4.2u

* wire loads (estimates)
CWP OUTP VSS 60f  ; estimate: top-plate bus across 31 units
CWN OUTN VSS 60f  ; estimate
CWP4 BOTP4 VSS 32f  ; estimate: bottom plate and strap, 2 fF a unit
CWP3 BOTP3 VSS 16f  ; estimate: bottom plate and strap, 2 fF a unit
CWP2 BOTP2 VSS 8f  ; estimate: bottom plate and strap, 2 fF a unit
CWP1 BOTP1 VSS 4f  ; estimate: bottom plate and strap, 2 fF a unit
CWP0 BOTP0 VSS 2f  ; estimate: bottom plate and strap, 2 fF a unit
CWN4 BOTN4 VSS 32f  ; estimate: bottom plate and strap, 2 fF a unit
CWN3 BOTN3 VSS 16f  ; estimate: bottom plate and strap, 2 fF a unit
CWN2 BOTN2 VSS 8f  ; estimate: bottom plate and strap, 2 fF a unit
CWN1 BOTN1 VSS 4f  ; estimate: bottom plate and strap, 2 fF a unit
CWN0 BOTN0 VSS 2f  ; estimate: bottom plate and strap, 2 fF a unit
CWV VCM VSS 20f  ; estimate

.ends sf_bank
