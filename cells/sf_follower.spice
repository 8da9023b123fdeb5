* Bank source follower

.subckt sf_follower OUTP OUTN FOP FON PB VDDA VSS

* positive side
* Each follower sits in its own n-well tied to its source, so there is no body effect.
XMFP VSS OUTP FOP FOP sg13_lv_pmos w=160u l=0.2u ng=32 as=25.9p ad=24p ps=20.36u pd=9.6u  ; wide in 5 um fingers: Vgs near 0.52 V at slow_cold
XMCP FOP PB VDDA VDDA sg13_lv_pmos w=150u l=0.5u ng=30 as=24.4p ad=22.5p ps=19.76u pd=9u  ; 15 PB units, 150 uA

* negative side
XMFN VSS OUTN FON FON sg13_lv_pmos w=160u l=0.2u ng=32 as=25.9p ad=24p ps=20.36u pd=9.6u
XMCN FON PB VDDA VDDA sg13_lv_pmos w=150u l=0.5u ng=30 as=24.4p ad=22.5p ps=19.76u pd=9u

* wire loads (estimates)
CWP FOP VSS 20f  ; estimate: route to the next stage
CWN FON VSS 20f  ; estimate

.ends sf_follower
