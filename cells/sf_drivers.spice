* screenfilter gated switch drivers
.subckt sf_drivers TAP RST TH7 TH6 TH5 TH4 TH3 TH2 TH1 TH0 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0 GT7 GT6 GT5 GT4 GT3 GT2 GT1 GT0 GX7 GX6 GX5 GX4 GX3 GX2 GX1 GX0 GR VDDA VSS

* buffer TAP for the 16 NANDs
* About 6 fF at the pin, then fanout 5 into 106 fF of NAND inputs and the spine.
XMTA1N tapb TAP VSS VSS sg13_lv_nmos w=1.24u l=0.13u ng=1 as=0.4216p ad=0.4216p ps=3.16u pd=3.16u
XMTA1P tapb TAP VDDA VDDA sg13_lv_pmos w=1.86u l=0.13u ng=1 as=0.6324p ad=0.6324p ps=4.4u pd=4.4u
XMTA2N tapl tapb VSS VSS sg13_lv_nmos w=5.60u l=0.13u ng=3 as=1.344p ad=1.344p ps=8.907u pd=8.907u
XMTA2P tapl tapb VDDA VDDA sg13_lv_pmos w=8.40u l=0.13u ng=4 as=2.226p ad=1.596p ps=14.72u pd=9.92u
* estimate: TAP spine along both driver columns
CTAPW tapl VSS 40f
* estimate: buffer internal node
CTAPB tapb VSS 1.5f

* buffer RST to the reset line
* GR carries three 10 um reset switches and its route, about 73 fF, at fanout 4.5
XMRS1N rstb RST VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u
XMRS1P rstb RST VDDA VDDA sg13_lv_pmos w=1.32u l=0.13u ng=1 as=0.4488p ad=0.4488p ps=3.32u pd=3.32u
XMRS2N GR rstb VSS VSS sg13_lv_nmos w=3.24u l=0.13u ng=2 as=1.102p ad=0.6156p ps=7.84u pd=4u
XMRS2P GR rstb VDDA VDDA sg13_lv_pmos w=4.86u l=0.13u ng=2 as=1.652p ad=0.9234p ps=11.08u pd=5.62u
* estimate: buffer internal node
CRSB rstb VSS 1.5f

* gate lines
* Every line is NAND2 then one inverter, at fanout 4 and 3.5 into its own load.
* Each line is trimmed apart: last-stage P and N set its rise and fall times, and the
* NAND's N to P ratio sets its on-time, so the conduction windows of all 16 lines
* agree at slow_cold, tt and fast_hot although small lines carry mostly wire and
* large lines mostly switch gates, whose capacitance moves with the corner.

* through bit 7, about 167 fF
XMGT7A gt7b tapl VDDA VDDA sg13_lv_pmos w=3.53u l=0.13u ng=1 as=1.2p ad=1.2p ps=7.74u pd=7.74u
XMGT7B gt7b TH7 VDDA VDDA sg13_lv_pmos w=3.53u l=0.13u ng=1 as=1.2p ad=1.2p ps=7.74u pd=7.74u
XMGT7C gt7b tapl gt7m VSS sg13_lv_nmos w=4.08u l=0.13u ng=2 as=1.387p ad=0.7752p ps=9.52u pd=4.84u
XMGT7D gt7m TH7 VSS VSS sg13_lv_nmos w=4.08u l=0.13u ng=2 as=1.387p ad=0.7752p ps=9.52u pd=4.84u
XMGT7E GT7 gt7b VSS VSS sg13_lv_nmos w=8.64u l=0.13u ng=4 as=2.29p ad=1.642p ps=15.08u pd=10.16u
XMGT7F GT7 gt7b VDDA VDDA sg13_lv_pmos w=13.95u l=0.13u ng=7 as=2.949p ad=2.949p ps=18.9u pd=18.9u
* estimate: NAND output wire
CGT7W gt7b VSS 1.5f

* through bit 6, about 99 fF
XMGT6A gt6b tapl VDDA VDDA sg13_lv_pmos w=2.21u l=0.13u ng=1 as=0.7514p ad=0.7514p ps=5.1u pd=5.1u
XMGT6B gt6b TH6 VDDA VDDA sg13_lv_pmos w=2.21u l=0.13u ng=1 as=0.7514p ad=0.7514p ps=5.1u pd=5.1u
XMGT6C gt6b tapl gt6m VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
XMGT6D gt6m TH6 VSS VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
XMGT6E GT6 gt6b VSS VSS sg13_lv_nmos w=5.27u l=0.13u ng=3 as=1.265p ad=1.265p ps=8.467u pd=8.467u
XMGT6F GT6 gt6b VDDA VDDA sg13_lv_pmos w=8.29u l=0.13u ng=4 as=2.197p ad=1.575p ps=14.55u pd=9.81u
* estimate: NAND output wire
CGT6W gt6b VSS 1.5f

* through bit 5, about 64 fF
XMGT5A gt5b tapl VDDA VDDA sg13_lv_pmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMGT5B gt5b TH5 VDDA VDDA sg13_lv_pmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMGT5C gt5b tapl gt5m VSS sg13_lv_nmos w=1.84u l=0.13u ng=1 as=0.6256p ad=0.6256p ps=4.36u pd=4.36u
XMGT5D gt5m TH5 VSS VSS sg13_lv_nmos w=1.84u l=0.13u ng=1 as=0.6256p ad=0.6256p ps=4.36u pd=4.36u
XMGT5E GT5 gt5b VSS VSS sg13_lv_nmos w=3.55u l=0.13u ng=2 as=1.207p ad=0.6745p ps=8.46u pd=4.31u
XMGT5F GT5 gt5b VDDA VDDA sg13_lv_pmos w=5.40u l=0.13u ng=3 as=1.296p ad=1.296p ps=8.64u pd=8.64u
* estimate: NAND output wire
CGT5W gt5b VSS 1.5f

* through bit 4, about 47 fF
XMGT4A gt4b tapl VDDA VDDA sg13_lv_pmos w=1.11u l=0.13u ng=1 as=0.3774p ad=0.3774p ps=2.9u pd=2.9u
XMGT4B gt4b TH4 VDDA VDDA sg13_lv_pmos w=1.11u l=0.13u ng=1 as=0.3774p ad=0.3774p ps=2.9u pd=2.9u
XMGT4C gt4b tapl gt4m VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
XMGT4D gt4m TH4 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
XMGT4E GT4 gt4b VSS VSS sg13_lv_nmos w=2.65u l=0.13u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u
XMGT4F GT4 gt4b VDDA VDDA sg13_lv_pmos w=4.06u l=0.13u ng=2 as=1.38p ad=0.7714p ps=9.48u pd=4.82u
* estimate: NAND output wire
CGT4W gt4b VSS 1.5f

* through bit 3, about 39 fF
XMGT3A gt3b tapl VDDA VDDA sg13_lv_pmos w=0.91u l=0.13u ng=1 as=0.3094p ad=0.3094p ps=2.5u pd=2.5u
XMGT3B gt3b TH3 VDDA VDDA sg13_lv_pmos w=0.91u l=0.13u ng=1 as=0.3094p ad=0.3094p ps=2.5u pd=2.5u
XMGT3C gt3b tapl gt3m VSS sg13_lv_nmos w=1.29u l=0.13u ng=1 as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
XMGT3D gt3m TH3 VSS VSS sg13_lv_nmos w=1.29u l=0.13u ng=1 as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
XMGT3E GT3 gt3b VSS VSS sg13_lv_nmos w=2.23u l=0.13u ng=1 as=0.7582p ad=0.7582p ps=5.14u pd=5.14u
XMGT3F GT3 gt3b VDDA VDDA sg13_lv_pmos w=3.28u l=0.13u ng=2 as=1.115p ad=0.6232p ps=7.92u pd=4.04u
* estimate: NAND output wire
CGT3W gt3b VSS 1.5f

* through bit 2, about 34 fF
XMGT2A gt2b tapl VDDA VDDA sg13_lv_pmos w=0.88u l=0.13u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u
XMGT2B gt2b TH2 VDDA VDDA sg13_lv_pmos w=0.88u l=0.13u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u
XMGT2C gt2b tapl gt2m VSS sg13_lv_nmos w=1.26u l=0.13u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
XMGT2D gt2m TH2 VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
XMGT2E GT2 gt2b VSS VSS sg13_lv_nmos w=2.08u l=0.13u ng=1 as=0.7072p ad=0.7072p ps=4.84u pd=4.84u
XMGT2F GT2 gt2b VDDA VDDA sg13_lv_pmos w=3.02u l=0.13u ng=2 as=1.027p ad=0.5738p ps=7.4u pd=3.78u
* estimate: NAND output wire
CGT2W gt2b VSS 1.5f

* through bit 1, about 32 fF
XMGT1A gt1b tapl VDDA VDDA sg13_lv_pmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XMGT1B gt1b TH1 VDDA VDDA sg13_lv_pmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XMGT1C gt1b tapl gt1m VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMGT1D gt1m TH1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMGT1E GT1 gt1b VSS VSS sg13_lv_nmos w=1.96u l=0.13u ng=1 as=0.6664p ad=0.6664p ps=4.6u pd=4.6u
XMGT1F GT1 gt1b VDDA VDDA sg13_lv_pmos w=2.82u l=0.13u ng=1 as=0.9588p ad=0.9588p ps=6.32u pd=6.32u
* estimate: NAND output wire
CGT1W gt1b VSS 1.5f

* through bit 0, about 31 fF
XMGT0A gt0b tapl VDDA VDDA sg13_lv_pmos w=0.81u l=0.13u ng=1 as=0.2754p ad=0.2754p ps=2.3u pd=2.3u
XMGT0B gt0b TH0 VDDA VDDA sg13_lv_pmos w=0.81u l=0.13u ng=1 as=0.2754p ad=0.2754p ps=2.3u pd=2.3u
XMGT0C gt0b tapl gt0m VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 as=0.4046p ad=0.4046p ps=3.06u pd=3.06u
XMGT0D gt0m TH0 VSS VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 as=0.4046p ad=0.4046p ps=3.06u pd=3.06u
XMGT0E GT0 gt0b VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XMGT0F GT0 gt0b VDDA VDDA sg13_lv_pmos w=2.72u l=0.13u ng=1 as=0.9248p ad=0.9248p ps=6.12u pd=6.12u
* estimate: NAND output wire
CGT0W gt0b VSS 1.5f

* cross bit 7, about 167 fF
XMGX7A gx7b tapl VDDA VDDA sg13_lv_pmos w=3.53u l=0.13u ng=1 as=1.2p ad=1.2p ps=7.74u pd=7.74u
XMGX7B gx7b CR7 VDDA VDDA sg13_lv_pmos w=3.53u l=0.13u ng=1 as=1.2p ad=1.2p ps=7.74u pd=7.74u
XMGX7C gx7b tapl gx7m VSS sg13_lv_nmos w=4.08u l=0.13u ng=2 as=1.387p ad=0.7752p ps=9.52u pd=4.84u
XMGX7D gx7m CR7 VSS VSS sg13_lv_nmos w=4.08u l=0.13u ng=2 as=1.387p ad=0.7752p ps=9.52u pd=4.84u
XMGX7E GX7 gx7b VSS VSS sg13_lv_nmos w=8.64u l=0.13u ng=4 as=2.29p ad=1.642p ps=15.08u pd=10.16u
XMGX7F GX7 gx7b VDDA VDDA sg13_lv_pmos w=13.95u l=0.13u ng=7 as=2.949p ad=2.949p ps=18.9u pd=18.9u
* estimate: NAND output wire
CGX7W gx7b VSS 1.5f

* cross bit 6, about 99 fF
XMGX6A gx6b tapl VDDA VDDA sg13_lv_pmos w=2.21u l=0.13u ng=1 as=0.7514p ad=0.7514p ps=5.1u pd=5.1u
XMGX6B gx6b CR6 VDDA VDDA sg13_lv_pmos w=2.21u l=0.13u ng=1 as=0.7514p ad=0.7514p ps=5.1u pd=5.1u
XMGX6C gx6b tapl gx6m VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
XMGX6D gx6m CR6 VSS VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
XMGX6E GX6 gx6b VSS VSS sg13_lv_nmos w=5.27u l=0.13u ng=3 as=1.265p ad=1.265p ps=8.467u pd=8.467u
XMGX6F GX6 gx6b VDDA VDDA sg13_lv_pmos w=8.29u l=0.13u ng=4 as=2.197p ad=1.575p ps=14.55u pd=9.81u
* estimate: NAND output wire
CGX6W gx6b VSS 1.5f

* cross bit 5, about 64 fF
XMGX5A gx5b tapl VDDA VDDA sg13_lv_pmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMGX5B gx5b CR5 VDDA VDDA sg13_lv_pmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMGX5C gx5b tapl gx5m VSS sg13_lv_nmos w=1.84u l=0.13u ng=1 as=0.6256p ad=0.6256p ps=4.36u pd=4.36u
XMGX5D gx5m CR5 VSS VSS sg13_lv_nmos w=1.84u l=0.13u ng=1 as=0.6256p ad=0.6256p ps=4.36u pd=4.36u
XMGX5E GX5 gx5b VSS VSS sg13_lv_nmos w=3.55u l=0.13u ng=2 as=1.207p ad=0.6745p ps=8.46u pd=4.31u
XMGX5F GX5 gx5b VDDA VDDA sg13_lv_pmos w=5.40u l=0.13u ng=3 as=1.296p ad=1.296p ps=8.64u pd=8.64u
* estimate: NAND output wire
CGX5W gx5b VSS 1.5f

* cross bit 4, about 47 fF
XMGX4A gx4b tapl VDDA VDDA sg13_lv_pmos w=1.11u l=0.13u ng=1 as=0.3774p ad=0.3774p ps=2.9u pd=2.9u
XMGX4B gx4b CR4 VDDA VDDA sg13_lv_pmos w=1.11u l=0.13u ng=1 as=0.3774p ad=0.3774p ps=2.9u pd=2.9u
XMGX4C gx4b tapl gx4m VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
XMGX4D gx4m CR4 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
XMGX4E GX4 gx4b VSS VSS sg13_lv_nmos w=2.65u l=0.13u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u
XMGX4F GX4 gx4b VDDA VDDA sg13_lv_pmos w=4.06u l=0.13u ng=2 as=1.38p ad=0.7714p ps=9.48u pd=4.82u
* estimate: NAND output wire
CGX4W gx4b VSS 1.5f

* cross bit 3, about 39 fF
XMGX3A gx3b tapl VDDA VDDA sg13_lv_pmos w=0.91u l=0.13u ng=1 as=0.3094p ad=0.3094p ps=2.5u pd=2.5u
XMGX3B gx3b CR3 VDDA VDDA sg13_lv_pmos w=0.91u l=0.13u ng=1 as=0.3094p ad=0.3094p ps=2.5u pd=2.5u
XMGX3C gx3b tapl gx3m VSS sg13_lv_nmos w=1.29u l=0.13u ng=1 as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
XMGX3D gx3m CR3 VSS VSS sg13_lv_nmos w=1.29u l=0.13u ng=1 as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
XMGX3E GX3 gx3b VSS VSS sg13_lv_nmos w=2.23u l=0.13u ng=1 as=0.7582p ad=0.7582p ps=5.14u pd=5.14u
XMGX3F GX3 gx3b VDDA VDDA sg13_lv_pmos w=3.28u l=0.13u ng=2 as=1.115p ad=0.6232p ps=7.92u pd=4.04u
* estimate: NAND output wire
CGX3W gx3b VSS 1.5f

* cross bit 2, about 34 fF
XMGX2A gx2b tapl VDDA VDDA sg13_lv_pmos w=0.88u l=0.13u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u
XMGX2B gx2b CR2 VDDA VDDA sg13_lv_pmos w=0.88u l=0.13u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u
XMGX2C gx2b tapl gx2m VSS sg13_lv_nmos w=1.26u l=0.13u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
XMGX2D gx2m CR2 VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
XMGX2E GX2 gx2b VSS VSS sg13_lv_nmos w=2.08u l=0.13u ng=1 as=0.7072p ad=0.7072p ps=4.84u pd=4.84u
XMGX2F GX2 gx2b VDDA VDDA sg13_lv_pmos w=3.02u l=0.13u ng=2 as=1.027p ad=0.5738p ps=7.4u pd=3.78u
* estimate: NAND output wire
CGX2W gx2b VSS 1.5f

* cross bit 1, about 32 fF
XMGX1A gx1b tapl VDDA VDDA sg13_lv_pmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XMGX1B gx1b CR1 VDDA VDDA sg13_lv_pmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XMGX1C gx1b tapl gx1m VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMGX1D gx1m CR1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMGX1E GX1 gx1b VSS VSS sg13_lv_nmos w=1.96u l=0.13u ng=1 as=0.6664p ad=0.6664p ps=4.6u pd=4.6u
XMGX1F GX1 gx1b VDDA VDDA sg13_lv_pmos w=2.82u l=0.13u ng=1 as=0.9588p ad=0.9588p ps=6.32u pd=6.32u
* estimate: NAND output wire
CGX1W gx1b VSS 1.5f

* cross bit 0, about 31 fF
XMGX0A gx0b tapl VDDA VDDA sg13_lv_pmos w=0.81u l=0.13u ng=1 as=0.2754p ad=0.2754p ps=2.3u pd=2.3u
XMGX0B gx0b CR0 VDDA VDDA sg13_lv_pmos w=0.81u l=0.13u ng=1 as=0.2754p ad=0.2754p ps=2.3u pd=2.3u
XMGX0C gx0b tapl gx0m VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 as=0.4046p ad=0.4046p ps=3.06u pd=3.06u
XMGX0D gx0m CR0 VSS VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 as=0.4046p ad=0.4046p ps=3.06u pd=3.06u
XMGX0E GX0 gx0b VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XMGX0F GX0 gx0b VDDA VDDA sg13_lv_pmos w=2.72u l=0.13u ng=1 as=0.9248p ad=0.9248p ps=6.12u pd=6.12u
* estimate: NAND output wire
CGX0W gx0b VSS 1.5f

.ends sf_drivers
