* Next-stage sampler

* Tracks while HOLD is low. The follower output sits at 0.75 to 0.98 V, where an
* NMOS switch alone never turns on, so each side is a transmission gate.
.subckt sampler FOP FON SOP SON HOLD VDDA VSS

* track gate
Xinv TRACK HOLD VDDA VSS sg13g2_inv_1

* positive side
XMNP FOP TRACK SOP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP FOP HOLD SOP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCP SOP VSS cap_cmim w=18.26u l=18.26u

* negative side
XMNN FON TRACK SON VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN FON HOLD SON VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCN SON VSS cap_cmim w=18.26u l=18.26u

.ends sampler
