* Common-mode generator

.subckt sf_cmgen IBIAS VCM PB VDDA VSS

* reference diode
* A thick-oxide diode against a thin-oxide follower makes VCM mostly a threshold
* difference, Vgs(M3) - Vgs(M1), which moves little over process and temperature.
* RREF adds about 50 mV, so the rppd sheet spread moves VCM by only about 5 mV.
* Note that IBIAS sits near 0.93 V at ss, 1.08 V and -40 C, so the bias source
* has only 0.15 V to VDDA.
XM3A IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u  ; 16 units at 20 uA, near weak inversion, where the density sets VCM's temperature slope
XM3B IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3C IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3D IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3E IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3F IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3G IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3H IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3I IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3J IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3K IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3L IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3M IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3N IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3O IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM3P IBIAS IBIAS NREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XRS3A NREF NREF1 VSS rppd w=1u l=7.51u b=0  ; two RS units: 20 uA here matches 40 uA in RS
XRS3B NREF1 NREF2 VSS rppd w=1u l=7.51u b=0
XRREF NREF2 VSS VSS rppd w=1u l=9.3u b=0  ; 2.4 kOhm centres VCM at 0.30 V

* flipped voltage follower
XM1A X IBIAS SRC VSS sg13_lv_nmos w=4u l=0.15u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u  ; eight units at 40 uA; the short channel raises Vgs to leave about 0.25 V to M3
XM1B X IBIAS SRC VSS sg13_lv_nmos w=4u l=0.15u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1C X IBIAS SRC VSS sg13_lv_nmos w=4u l=0.15u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1D X IBIAS SRC VSS sg13_lv_nmos w=4u l=0.15u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1E X IBIAS SRC VSS sg13_lv_nmos w=4u l=0.15u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1F X IBIAS SRC VSS sg13_lv_nmos w=4u l=0.15u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1G X IBIAS SRC VSS sg13_lv_nmos w=4u l=0.15u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1H X IBIAS SRC VSS sg13_lv_nmos w=4u l=0.15u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XRS SRC VCM VSS rppd w=1u l=7.51u b=0  ; 2 kOhm degeneration keeps the loop crossover below the X pole
XMPI1 X PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u  ; four PB units, 40 uA
XMPI2 X PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u
XMPI3 X PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u
XMPI4 X PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u
XM2 VCM X VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u  ; narrow for low gm, which keeps the crossover under the X pole

* PB reference
XMBA PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u  ; replica of M3, 20 uA
XMBB PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBC PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBD PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBE PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBF PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBG PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBH PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBI PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBJ PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBK PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBL PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBM PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBN PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBO PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XMBP PB IBIAS NB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XRB3A NB NB1 VSS rppd w=1u l=7.51u b=0
XRB3B NB1 NB2 VSS rppd w=1u l=7.51u b=0
XRBREF NB2 VSS VSS rppd w=1u l=9.3u b=0
XMPD1 PB PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u  ; PMOS unit, 10 uA; 5 um fingers keep Vgs under 0.53 V at slow_cold
XMPD2 PB PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u

* decoupling capacitor
* PMOS in inversion (gate at VCM, channel at VDDA) at about 12 fF/um2 sets the loop's
* dominant pole. The kit runs MOS quasi-statically, so a long channel is credited with
* charge that its own RC holds back from the reset kick. At 1 um the channel responds
* in tens of ps, which the segmented kick bench checks.
XCD1 VDDA VCM VDDA VDDA sg13_lv_pmos w=1000u l=1u ng=100 as=173.4p ad=170p ps=1054.68u pd=1034u  ; 12 pF each, 48 pF in all; split into segments, 1 um keeps 96 % of C at 1 GHz at slow_cold, 2 um only 70 %
XCD2 VDDA VCM VDDA VDDA sg13_lv_pmos w=1000u l=1u ng=100 as=173.4p ad=170p ps=1054.68u pd=1034u
XCD3 VDDA VCM VDDA VDDA sg13_lv_pmos w=1000u l=1u ng=100 as=173.4p ad=170p ps=1054.68u pd=1034u
XCD4 VDDA VCM VDDA VDDA sg13_lv_pmos w=1000u l=1u ng=100 as=173.4p ad=170p ps=1054.68u pd=1034u

* wire loads (estimates)
CWX X VSS 5f  ; estimate
CWPB PB VSS 30f  ; estimate: PB runs to both follower sides
CWV VCM VSS 30f  ; estimate

.ends sf_cmgen
