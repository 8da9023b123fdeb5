* Common-mode generator

.subckt sf_cmgen IBIAS VCM PB VDDA VSS

* reference diode
* VG sits one Vgs above IBIAS x (RREF + RS3). M1 runs at a quarter of the
* diode's current density, so VCM = IBIAS x RREF + dVgs, and the dVgs term
* rises with temperature and falls with mobility, which offsets most of the rppd corner spread.
XM3 IBIAS IBIAS NREF VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u  ; 5 uA/um, long for matching to M1
XRS3A NREF NREF1 VSS rppd w=1u l=7.51u b=0  ; two RS units: 20 uA here matches 40 uA in RS
XRS3B NREF1 NREF2 VSS rppd w=1u l=7.51u b=0
XRREF NREF2 VSS VSS rppd w=1u l=41.5u b=0  ; 11 kOhm; with the density step in M1 centres VCM at 0.30 V

* flipped voltage follower
XM1A X IBIAS SRC VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u  ; eight units of M3 at 40 uA, a quarter of its current density
XM1B X IBIAS SRC VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1C X IBIAS SRC VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1D X IBIAS SRC VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1E X IBIAS SRC VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1F X IBIAS SRC VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1G X IBIAS SRC VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XM1H X IBIAS SRC VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
XRS SRC VCM VSS rppd w=1u l=7.51u b=0  ; 2 kOhm degeneration keeps the loop crossover below the X pole
XMPI1 X PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u  ; four PB units, 40 uA
XMPI2 X PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u
XMPI3 X PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u
XMPI4 X PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u
XM2 VCM X VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u  ; narrow for low gm, which keeps the crossover under the X pole

* PB reference
XMB PB IBIAS NB VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u  ; replica of M3, 20 uA
XRB3A NB NB1 VSS rppd w=1u l=7.51u b=0
XRB3B NB1 NB2 VSS rppd w=1u l=7.51u b=0
XRBREF NB2 VSS VSS rppd w=1u l=41.5u b=0
XMPD1 PB PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u  ; PMOS unit, 10 uA; 5 um fingers keep Vgs under 0.53 V at slow_cold
XMPD2 PB PB VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.5p ps=11.36u pd=0.6u

* decoupling capacitor
* PMOS in inversion (gate at VCM, channel at VDDA) gives 12 fF/um2 and dominates the loop.
XCD1 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u  ; 2.4 pF each, 20 of them 48 pF
XCD2 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD3 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD4 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD5 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD6 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD7 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD8 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD9 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD10 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD11 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD12 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD13 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD14 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD15 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD16 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD17 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD18 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD19 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u
XCD20 VDDA VCM VDDA VDDA sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3p ps=21.36u pd=0.6u

* wire loads (estimates)
CWX X VSS 5f  ; estimate
CWPB PB VSS 30f  ; estimate: PB runs to both follower sides
CWV VCM VSS 30f  ; estimate

.ends sf_cmgen
