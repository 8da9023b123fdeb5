* Gated switch drivers
.subckt sf_drivers TAP RST TH7 TH6 TH5 TH4 TH3 TH2 TH1 TH0 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0 GT7 GT6 GT5 GT4 GT3 GT2 GT1 GT0 GX7 GX6 GX5 GX4 GX3 GX2 GX1 GX0 GR VDDA VSS

* TAP buffer
XMTA1N tapb TAP VSS VSS sg13_lv_nmos w=4.93u l=0.13u ng=2 as=1.676p ad=0.9367p ps=11.22u pd=5.69u  ; 18 fF at the pin
XMTA1P tapb TAP VDDA VDDA sg13_lv_pmos w=9.85u l=0.13u ng=4 as=2.61p ad=1.871p ps=16.89u pd=11.37u  ; twice N for equal edges
XMTA2N tapl tapb VSS VSS sg13_lv_nmos w=19.71u l=0.13u ng=8 as=4.484p ad=3.745p ps=28.28u pd=22.75u  ; fanout 4 into 284 fF of NAND inputs and spine
XMTA2P tapl tapb VDDA VDDA sg13_lv_pmos w=39.42u l=0.13u ng=16 as=8.229p ad=7.49p ps=51.03u pd=45.5u  ; twice N
CTAPB tapb VSS 2f  ; estimate
CTAPW tapl VSS 40f  ; estimate: TAP spine along both driver columns

* reset line
XMRS1N rstb RST VSS VSS sg13_lv_nmos w=5.32u l=0.13u ng=3 as=1.277p ad=1.277p ps=8.533u pd=8.533u  ; 19 fF at the pin
XMRS1P rstb RST VDDA VDDA sg13_lv_pmos w=10.63u l=0.13u ng=5 as=2.339p ad=2.339p ps=14.96u pd=14.96u  ; twice N
XMRS2N GR rstb VSS VSS sg13_lv_nmos w=21.26u l=0.13u ng=9 as=4.394p ad=4.394p ps=27.34u pd=27.34u  ; fanout 4 into 306 fF of reset switches and route
XMRS2P GR rstb VDDA VDDA sg13_lv_pmos w=42.53u l=0.13u ng=18 as=8.79p ad=8.081p ps=54.7u pd=49.37u  ; twice N
CRSB rstb VSS 2f  ; estimate
CGRW GR VSS 40f  ; estimate: route to the bank's reset switches

* gate lines
* Each line is a NAND2 and one inverter, both at fanout 3.5 into the line's own
* load. Every device of a line carries the line's scale from the first cut, set by
* its switch gates (2.2 um fingers) and the strap of the extracted DAC, which
* differs between the GT and GX lines. The inverter's N and P and the NAND's N
* to P skew carry per-line trims, because the small lines carry mostly wire and
* the large ones mostly switch gates, whose capacitance moves with the corner.
* The trims centre rise, fall and conduction window of every line between
* slow_cold and fast_hot.

* GT7, 720 fF: 548 of switch gates, 142 of extracted strap, 30 of route
XMGT7A gt7b tapl VDDA VDDA sg13_lv_pmos w=24.08u l=0.13u ng=10 as=5.298p ad=4.575p ps=33.3u pd=27.88u  ; NAND, skew trim 0.912
XMGT7B gt7b TH7 VDDA VDDA sg13_lv_pmos w=24.08u l=0.13u ng=10 as=5.298p ad=4.575p ps=33.3u pd=27.88u
XMGT7C gt7b tapl gt7m VSS sg13_lv_nmos w=21.21u l=0.13u ng=9 as=4.383p ad=4.383p ps=27.29u pd=27.29u  ; TAP nearest the output
XMGT7D gt7m TH7 VSS VSS sg13_lv_nmos w=21.21u l=0.13u ng=9 as=4.383p ad=4.383p ps=27.29u pd=27.29u
XMGT7E GT7 gt7b VSS VSS sg13_lv_nmos w=41.65u l=0.13u ng=17 as=8.281p ad=8.281p ps=50.86u pd=50.86u  ; fall trim 0.877, line x1.260 of the first cut for its load
XMGT7F GT7 gt7b VDDA VDDA sg13_lv_pmos w=88.22u l=0.13u ng=36 as=17.5p ad=16.76p ps=107.4u pd=101.9u  ; rise trim 0.929
CGT7B gt7b VSS 1.5f  ; estimate
CGT7W GT7 VSS 30f  ; estimate: route to the DAC

* GT6, 425 fF: 274 of switch gates, 121 of extracted strap, 30 of route
XMGT6A gt6b tapl VDDA VDDA sg13_lv_pmos w=12.98u l=0.13u ng=6 as=3.115p ad=2.466p ps=20.19u pd=15.26u  ; NAND, skew trim 0.925
XMGT6B gt6b TH6 VDDA VDDA sg13_lv_pmos w=12.98u l=0.13u ng=6 as=3.115p ad=2.466p ps=20.19u pd=15.26u
XMGT6C gt6b tapl gt6m VSS sg13_lv_nmos w=11.61u l=0.13u ng=5 as=2.554p ad=2.554p ps=16.13u pd=16.13u  ; TAP nearest the output
XMGT6D gt6m TH6 VSS VSS sg13_lv_nmos w=11.61u l=0.13u ng=5 as=2.554p ad=2.554p ps=16.13u pd=16.13u
XMGT6E GT6 gt6b VSS VSS sg13_lv_nmos w=22.25u l=0.13u ng=9 as=4.598p ad=4.598p ps=28.44u pd=28.44u  ; fall trim 0.898, line x1.213 of the first cut for its load
XMGT6F GT6 gt6b VDDA VDDA sg13_lv_pmos w=46.50u l=0.13u ng=19 as=9.202p ad=9.202p ps=56.47u pd=56.47u  ; rise trim 0.938
CGT6B gt6b VSS 1.5f  ; estimate
CGT6W GT6 VSS 30f  ; estimate: route to the DAC

* GT5, 269 fF: 137 of switch gates, 102 of extracted strap, 30 of route
XMGT5A gt5b tapl VDDA VDDA sg13_lv_pmos w=7.69u l=0.13u ng=4 as=2.038p ad=1.461p ps=13.66u pd=9.21u  ; NAND, skew trim 0.954
XMGT5B gt5b TH5 VDDA VDDA sg13_lv_pmos w=7.69u l=0.13u ng=4 as=2.038p ad=1.461p ps=13.66u pd=9.21u
XMGT5C gt5b tapl gt5m VSS sg13_lv_nmos w=7.16u l=0.13u ng=3 as=1.718p ad=1.718p ps=10.99u pd=10.99u  ; TAP nearest the output
XMGT5D gt5m TH5 VSS VSS sg13_lv_nmos w=7.16u l=0.13u ng=3 as=1.718p ad=1.718p ps=10.99u pd=10.99u
XMGT5E GT5 gt5b VSS VSS sg13_lv_nmos w=12.98u l=0.13u ng=6 as=3.115p ad=2.466p ps=20.19u pd=15.26u  ; fall trim 0.939, line x1.172 of the first cut for its load
XMGT5F GT5 gt5b VDDA VDDA sg13_lv_pmos w=26.57u l=0.13u ng=11 as=5.411p ad=5.411p ps=33.47u pd=33.47u  ; rise trim 0.961
CGT5B gt5b VSS 1.5f  ; estimate
CGT5W GT5 VSS 30f  ; estimate: route to the DAC

* GT4, 190 fF: 68 of switch gates, 92 of extracted strap, 30 of route
XMGT4A gt4b tapl VDDA VDDA sg13_lv_pmos w=5.04u l=0.13u ng=3 as=1.21p ad=1.21p ps=8.16u pd=8.16u  ; NAND, skew trim 0.980
XMGT4B gt4b TH4 VDDA VDDA sg13_lv_pmos w=5.04u l=0.13u ng=3 as=1.21p ad=1.21p ps=8.16u pd=8.16u
XMGT4C gt4b tapl gt4m VSS sg13_lv_nmos w=4.89u l=0.13u ng=2 as=1.663p ad=0.9291p ps=11.14u pd=5.65u  ; TAP nearest the output
XMGT4D gt4m TH4 VSS VSS sg13_lv_nmos w=4.89u l=0.13u ng=2 as=1.663p ad=0.9291p ps=11.14u pd=5.65u
XMGT4E GT4 gt4b VSS VSS sg13_lv_nmos w=8.32u l=0.13u ng=4 as=2.205p ad=1.581p ps=14.6u pd=9.84u  ; fall trim 0.975, line x1.139 of the first cut for its load
XMGT4F GT4 gt4b VDDA VDDA sg13_lv_pmos w=16.81u l=0.13u ng=7 as=3.554p ad=3.554p ps=22.17u pd=22.17u  ; rise trim 0.985
CGT4B gt4b VSS 1.5f  ; estimate
CGT4W GT4 VSS 30f  ; estimate: route to the DAC

* GT3, 152 fF: 34 of switch gates, 88 of extracted strap, 30 of route
XMGT3A gt3b tapl VDDA VDDA sg13_lv_pmos w=3.83u l=0.13u ng=2 as=1.302p ad=0.7277p ps=9.02u pd=4.59u  ; NAND, skew trim 1.035
XMGT3B gt3b TH3 VDDA VDDA sg13_lv_pmos w=3.83u l=0.13u ng=2 as=1.302p ad=0.7277p ps=9.02u pd=4.59u
XMGT3C gt3b tapl gt3m VSS sg13_lv_nmos w=3.98u l=0.13u ng=2 as=1.353p ad=0.7562p ps=9.32u pd=4.74u  ; TAP nearest the output
XMGT3D gt3m TH3 VSS VSS sg13_lv_nmos w=3.98u l=0.13u ng=2 as=1.353p ad=0.7562p ps=9.32u pd=4.74u
XMGT3E GT3 gt3b VSS VSS sg13_lv_nmos w=6.30u l=0.13u ng=3 as=1.512p ad=1.512p ps=9.84u pd=9.84u  ; fall trim 1.047, line x1.117 of the first cut for its load
XMGT3F GT3 gt3b VDDA VDDA sg13_lv_pmos w=12.20u l=0.13u ng=5 as=2.684p ad=2.684p ps=16.84u pd=16.84u  ; rise trim 1.015
CGT3B gt3b VSS 1.5f  ; estimate
CGT3W GT3 VSS 30f  ; estimate: route to the DAC

* GT2, 133 fF: 17 of switch gates, 86 of extracted strap, 30 of route
XMGT2A gt2b tapl VDDA VDDA sg13_lv_pmos w=3.19u l=0.13u ng=2 as=1.085p ad=0.6061p ps=7.74u pd=3.95u  ; NAND, skew trim 1.076
XMGT2B gt2b TH2 VDDA VDDA sg13_lv_pmos w=3.19u l=0.13u ng=2 as=1.085p ad=0.6061p ps=7.74u pd=3.95u
XMGT2C gt2b tapl gt2m VSS sg13_lv_nmos w=3.56u l=0.13u ng=2 as=1.21p ad=0.6764p ps=8.48u pd=4.32u  ; TAP nearest the output
XMGT2D gt2m TH2 VSS VSS sg13_lv_nmos w=3.56u l=0.13u ng=2 as=1.21p ad=0.6764p ps=8.48u pd=4.32u
XMGT2E GT2 gt2b VSS VSS sg13_lv_nmos w=5.22u l=0.13u ng=3 as=1.253p ad=1.253p ps=8.4u pd=8.4u  ; fall trim 1.078, line x1.119 of the first cut for its load
XMGT2F GT2 gt2b VDDA VDDA sg13_lv_pmos w=10.07u l=0.13u ng=5 as=2.215p ad=2.215p ps=14.28u pd=14.28u  ; rise trim 1.039
CGT2B gt2b VSS 1.5f  ; estimate
CGT2W GT2 VSS 30f  ; estimate: route to the DAC

* GT1, 124 fF: 9 of switch gates, 85 of extracted strap, 30 of route
XMGT1A gt1b tapl VDDA VDDA sg13_lv_pmos w=2.95u l=0.13u ng=2 as=1.003p ad=0.5605p ps=7.26u pd=3.71u  ; NAND, skew trim 1.059
XMGT1B gt1b TH1 VDDA VDDA sg13_lv_pmos w=2.95u l=0.13u ng=2 as=1.003p ad=0.5605p ps=7.26u pd=3.71u
XMGT1C gt1b tapl gt1m VSS sg13_lv_nmos w=3.21u l=0.13u ng=2 as=1.091p ad=0.6099p ps=7.78u pd=3.97u  ; TAP nearest the output
XMGT1D gt1m TH1 VSS VSS sg13_lv_nmos w=3.21u l=0.13u ng=2 as=1.091p ad=0.6099p ps=7.78u pd=3.97u
XMGT1E GT1 gt1b VSS VSS sg13_lv_nmos w=4.59u l=0.13u ng=2 as=1.561p ad=0.8721p ps=10.54u pd=5.35u  ; fall trim 1.098, line x1.100 of the first cut for its load
XMGT1F GT1 gt1b VDDA VDDA sg13_lv_pmos w=8.94u l=0.13u ng=4 as=2.369p ad=1.699p ps=15.53u pd=10.46u  ; rise trim 1.069
CGT1B gt1b VSS 1.5f  ; estimate
CGT1W GT1 VSS 30f  ; estimate: route to the DAC

* GT0, 119 fF: 4 of switch gates, 85 of extracted strap, 30 of route
XMGT0A gt0b tapl VDDA VDDA sg13_lv_pmos w=2.71u l=0.13u ng=2 as=0.9214p ad=0.5149p ps=6.78u pd=3.47u  ; NAND, skew trim 1.075
XMGT0B gt0b TH0 VDDA VDDA sg13_lv_pmos w=2.71u l=0.13u ng=2 as=0.9214p ad=0.5149p ps=6.78u pd=3.47u
XMGT0C gt0b tapl gt0m VSS sg13_lv_nmos w=3.01u l=0.13u ng=2 as=1.023p ad=0.5719p ps=7.38u pd=3.77u  ; TAP nearest the output
XMGT0D gt0m TH0 VSS VSS sg13_lv_nmos w=3.01u l=0.13u ng=2 as=1.023p ad=0.5719p ps=7.38u pd=3.77u
XMGT0E GT0 gt0b VSS VSS sg13_lv_nmos w=4.22u l=0.13u ng=2 as=1.435p ad=0.8018p ps=9.8u pd=4.98u  ; fall trim 1.119, line x1.065 of the first cut for its load
XMGT0F GT0 gt0b VDDA VDDA sg13_lv_pmos w=8.12u l=0.13u ng=4 as=2.152p ad=1.543p ps=14.3u pd=9.64u  ; rise trim 1.076
CGT0B gt0b VSS 1.5f  ; estimate
CGT0W GT0 VSS 30f  ; estimate: route to the DAC

* GX7, 735 fF: 548 of switch gates, 157 of extracted strap, 30 of route
XMGX7A gx7b tapl VDDA VDDA sg13_lv_pmos w=23.54u l=0.13u ng=10 as=5.179p ad=4.473p ps=32.65u pd=27.34u  ; NAND, skew trim 0.912
XMGX7B gx7b CR7 VDDA VDDA sg13_lv_pmos w=23.54u l=0.13u ng=10 as=5.179p ad=4.473p ps=32.65u pd=27.34u
XMGX7C gx7b tapl gx7m VSS sg13_lv_nmos w=20.74u l=0.13u ng=9 as=4.286p ad=4.286p ps=26.76u pd=26.76u  ; TAP nearest the output
XMGX7D gx7m CR7 VSS VSS sg13_lv_nmos w=20.74u l=0.13u ng=9 as=4.286p ad=4.286p ps=26.76u pd=26.76u
XMGX7E GX7 gx7b VSS VSS sg13_lv_nmos w=40.72u l=0.13u ng=17 as=8.096p ad=8.096p ps=49.88u pd=49.88u  ; fall trim 0.877, line x1.232 of the first cut for its load
XMGX7F GX7 gx7b VDDA VDDA sg13_lv_pmos w=86.24u l=0.13u ng=35 as=16.76p ad=16.76p ps=102.3u pd=102.3u  ; rise trim 0.929
CGX7B gx7b VSS 1.5f  ; estimate
CGX7W GX7 VSS 30f  ; estimate: route to the DAC

* GX6, 423 fF: 274 of switch gates, 119 of extracted strap, 30 of route
XMGX6A gx6b tapl VDDA VDDA sg13_lv_pmos w=12.95u l=0.13u ng=6 as=3.108p ad=2.461p ps=20.15u pd=15.23u  ; NAND, skew trim 0.925
XMGX6B gx6b CR6 VDDA VDDA sg13_lv_pmos w=12.95u l=0.13u ng=6 as=3.108p ad=2.461p ps=20.15u pd=15.23u
XMGX6C gx6b tapl gx6m VSS sg13_lv_nmos w=11.58u l=0.13u ng=5 as=2.548p ad=2.548p ps=16.1u pd=16.1u  ; TAP nearest the output
XMGX6D gx6m CR6 VSS VSS sg13_lv_nmos w=11.58u l=0.13u ng=5 as=2.548p ad=2.548p ps=16.1u pd=16.1u
XMGX6E GX6 gx6b VSS VSS sg13_lv_nmos w=22.19u l=0.13u ng=9 as=4.586p ad=4.586p ps=28.38u pd=28.38u  ; fall trim 0.898, line x1.210 of the first cut for its load
XMGX6F GX6 gx6b VDDA VDDA sg13_lv_pmos w=46.37u l=0.13u ng=19 as=9.176p ad=9.176p ps=56.33u pd=56.33u  ; rise trim 0.938
CGX6B gx6b VSS 1.5f  ; estimate
CGX6W GX6 VSS 30f  ; estimate: route to the DAC

* GX5, 267 fF: 137 of switch gates, 100 of extracted strap, 30 of route
XMGX5A gx5b tapl VDDA VDDA sg13_lv_pmos w=7.68u l=0.13u ng=4 as=2.035p ad=1.459p ps=13.64u pd=9.2u  ; NAND, skew trim 0.954
XMGX5B gx5b CR5 VDDA VDDA sg13_lv_pmos w=7.68u l=0.13u ng=4 as=2.035p ad=1.459p ps=13.64u pd=9.2u
XMGX5C gx5b tapl gx5m VSS sg13_lv_nmos w=7.15u l=0.13u ng=3 as=1.716p ad=1.716p ps=10.97u pd=10.97u  ; TAP nearest the output
XMGX5D gx5m CR5 VSS VSS sg13_lv_nmos w=7.15u l=0.13u ng=3 as=1.716p ad=1.716p ps=10.97u pd=10.97u
XMGX5E GX5 gx5b VSS VSS sg13_lv_nmos w=12.97u l=0.13u ng=6 as=3.113p ad=2.464p ps=20.17u pd=15.25u  ; fall trim 0.939, line x1.171 of the first cut for its load
XMGX5F GX5 gx5b VDDA VDDA sg13_lv_pmos w=26.55u l=0.13u ng=11 as=5.407p ad=5.407p ps=33.44u pd=33.44u  ; rise trim 0.961
CGX5B gx5b VSS 1.5f  ; estimate
CGX5W GX5 VSS 30f  ; estimate: route to the DAC

* GX4, 190 fF: 68 of switch gates, 91 of extracted strap, 30 of route
XMGX4A gx4b tapl VDDA VDDA sg13_lv_pmos w=5.04u l=0.13u ng=3 as=1.21p ad=1.21p ps=8.16u pd=8.16u  ; NAND, skew trim 0.980
XMGX4B gx4b CR4 VDDA VDDA sg13_lv_pmos w=5.04u l=0.13u ng=3 as=1.21p ad=1.21p ps=8.16u pd=8.16u
XMGX4C gx4b tapl gx4m VSS sg13_lv_nmos w=4.89u l=0.13u ng=2 as=1.663p ad=0.9291p ps=11.14u pd=5.65u  ; TAP nearest the output
XMGX4D gx4m CR4 VSS VSS sg13_lv_nmos w=4.89u l=0.13u ng=2 as=1.663p ad=0.9291p ps=11.14u pd=5.65u
XMGX4E GX4 gx4b VSS VSS sg13_lv_nmos w=8.33u l=0.13u ng=4 as=2.207p ad=1.583p ps=14.61u pd=9.85u  ; fall trim 0.975, line x1.140 of the first cut for its load
XMGX4F GX4 gx4b VDDA VDDA sg13_lv_pmos w=16.82u l=0.13u ng=7 as=3.556p ad=3.556p ps=22.18u pd=22.18u  ; rise trim 0.985
CGX4B gx4b VSS 1.5f  ; estimate
CGX4W GX4 VSS 30f  ; estimate: route to the DAC

* GX3, 152 fF: 34 of switch gates, 88 of extracted strap, 30 of route
XMGX3A gx3b tapl VDDA VDDA sg13_lv_pmos w=3.85u l=0.13u ng=2 as=1.309p ad=0.7315p ps=9.06u pd=4.61u  ; NAND, skew trim 1.035
XMGX3B gx3b CR3 VDDA VDDA sg13_lv_pmos w=3.85u l=0.13u ng=2 as=1.309p ad=0.7315p ps=9.06u pd=4.61u
XMGX3C gx3b tapl gx3m VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; TAP nearest the output
XMGX3D gx3m CR3 VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMGX3E GX3 gx3b VSS VSS sg13_lv_nmos w=6.34u l=0.13u ng=3 as=1.522p ad=1.522p ps=9.893u pd=9.893u  ; fall trim 1.047, line x1.123 of the first cut for its load
XMGX3F GX3 gx3b VDDA VDDA sg13_lv_pmos w=12.27u l=0.13u ng=5 as=2.699p ad=2.699p ps=16.92u pd=16.92u  ; rise trim 1.015
CGX3B gx3b VSS 1.5f  ; estimate
CGX3W GX3 VSS 30f  ; estimate: route to the DAC

* GX2, 134 fF: 17 of switch gates, 87 of extracted strap, 30 of route
XMGX2A gx2b tapl VDDA VDDA sg13_lv_pmos w=3.25u l=0.13u ng=2 as=1.105p ad=0.6175p ps=7.86u pd=4.01u  ; NAND, skew trim 1.076
XMGX2B gx2b CR2 VDDA VDDA sg13_lv_pmos w=3.25u l=0.13u ng=2 as=1.105p ad=0.6175p ps=7.86u pd=4.01u
XMGX2C gx2b tapl gx2m VSS sg13_lv_nmos w=3.63u l=0.13u ng=2 as=1.234p ad=0.6897p ps=8.62u pd=4.39u  ; TAP nearest the output
XMGX2D gx2m CR2 VSS VSS sg13_lv_nmos w=3.63u l=0.13u ng=2 as=1.234p ad=0.6897p ps=8.62u pd=4.39u
XMGX2E GX2 gx2b VSS VSS sg13_lv_nmos w=5.33u l=0.13u ng=3 as=1.279p ad=1.279p ps=8.547u pd=8.547u  ; fall trim 1.078, line x1.142 of the first cut for its load
XMGX2F GX2 gx2b VDDA VDDA sg13_lv_pmos w=10.28u l=0.13u ng=5 as=2.262p ad=2.262p ps=14.54u pd=14.54u  ; rise trim 1.039
CGX2B gx2b VSS 1.5f  ; estimate
CGX2W GX2 VSS 30f  ; estimate: route to the DAC

* GX1, 126 fF: 9 of switch gates, 87 of extracted strap, 30 of route
XMGX1A gx1b tapl VDDA VDDA sg13_lv_pmos w=3.16u l=0.13u ng=2 as=1.074p ad=0.6004p ps=7.68u pd=3.92u  ; NAND, skew trim 1.059
XMGX1B gx1b CR1 VDDA VDDA sg13_lv_pmos w=3.16u l=0.13u ng=2 as=1.074p ad=0.6004p ps=7.68u pd=3.92u
XMGX1C gx1b tapl gx1m VSS sg13_lv_nmos w=3.44u l=0.13u ng=2 as=1.17p ad=0.6536p ps=8.24u pd=4.2u  ; TAP nearest the output
XMGX1D gx1m CR1 VSS VSS sg13_lv_nmos w=3.44u l=0.13u ng=2 as=1.17p ad=0.6536p ps=8.24u pd=4.2u
XMGX1E GX1 gx1b VSS VSS sg13_lv_nmos w=4.92u l=0.13u ng=2 as=1.673p ad=0.9348p ps=11.2u pd=5.68u  ; fall trim 1.098, line x1.179 of the first cut for its load
XMGX1F GX1 gx1b VDDA VDDA sg13_lv_pmos w=9.59u l=0.13u ng=4 as=2.541p ad=1.822p ps=16.5u pd=11.11u  ; rise trim 1.069
CGX1B gx1b VSS 1.5f  ; estimate
CGX1W GX1 VSS 30f  ; estimate: route to the DAC

* GX0, 105 fF: 4 of switch gates, 70 of extracted strap, 30 of route
XMGX0A gx0b tapl VDDA VDDA sg13_lv_pmos w=3.77u l=0.13u ng=2 as=1.282p ad=0.7163p ps=8.9u pd=4.53u  ; NAND, skew trim 1.075
XMGX0B gx0b CR0 VDDA VDDA sg13_lv_pmos w=3.77u l=0.13u ng=2 as=1.282p ad=0.7163p ps=8.9u pd=4.53u
XMGX0C gx0b tapl gx0m VSS sg13_lv_nmos w=4.20u l=0.13u ng=2 as=1.428p ad=0.798p ps=9.76u pd=4.96u  ; TAP nearest the output
XMGX0D gx0m CR0 VSS VSS sg13_lv_nmos w=4.20u l=0.13u ng=2 as=1.428p ad=0.798p ps=9.76u pd=4.96u
XMGX0E GX0 gx0b VSS VSS sg13_lv_nmos w=5.88u l=0.13u ng=3 as=1.411p ad=1.411p ps=9.28u pd=9.28u  ; fall trim 1.119, line x1.484 of the first cut for its load
XMGX0F GX0 gx0b VDDA VDDA sg13_lv_pmos w=11.31u l=0.13u ng=5 as=2.488p ad=2.488p ps=15.77u pd=15.77u  ; rise trim 1.076
CGX0B gx0b VSS 1.5f  ; estimate
CGX0W GX0 VSS 30f  ; estimate: route to the DAC

.ends sf_drivers
