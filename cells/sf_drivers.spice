* Gated switch drivers
.subckt sf_drivers TAP RST TH7 TH6 TH5 TH4 TH3 TH2 TH1 TH0 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0 GT7 GT6 GT5 GT4 GT3 GT2 GT1 GT0 GX7 GX6 GX5 GX4 GX3 GX2 GX1 GX0 GR VDDA VSS

* TAP buffer
XMTA1N tapb TAP VSS VSS sg13_lv_nmos w=5.36u l=0.13u ng=3 as=1.285p ad=1.285p ps=8.58u pd=8.58u  ; 20 fF at the pin
XMTA1P tapb TAP VDDA VDDA sg13_lv_pmos w=10.70u l=0.13u ng=5 as=2.354p ad=2.354p ps=15.04u pd=15.04u  ; twice N for equal edges
XMTA2N tapl tapb VSS VSS sg13_lv_nmos w=21.41u l=0.13u ng=9 as=4.425p ad=4.425p ps=27.51u pd=27.51u  ; fanout 4 into 307 fF of NAND inputs and spine
XMTA2P tapl tapb VDDA VDDA sg13_lv_pmos w=42.82u l=0.13u ng=18 as=8.85p ad=8.136p ps=55.02u pd=49.66u  ; twice N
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
* its switch gates (2.5 um fingers) and the strap of the extracted DAC, which
* differs between the GT and GX lines. The inverter's N and P and the NAND's N
* to P skew carry per-line trims, because the small lines carry mostly wire and
* the large ones mostly switch gates, whose capacitance moves with the corner.
* The trims centre rise, fall and conduction window of every line between
* slow_cold and fast_hot.

* GT7, 803 fF: 623 of switch gates, 151 of extracted strap, 30 of route
XMGT7A gt7b tapl VDDA VDDA sg13_lv_pmos w=26.44u l=0.13u ng=11 as=5.384p ad=5.384p ps=33.32u pd=33.32u  ; NAND, skew trim 0.898
XMGT7B gt7b TH7 VDDA VDDA sg13_lv_pmos w=26.44u l=0.13u ng=11 as=5.384p ad=5.384p ps=33.32u pd=33.32u
XMGT7C gt7b tapl gt7m VSS sg13_lv_nmos w=23.66u l=0.13u ng=10 as=5.206p ad=4.496p ps=32.8u pd=27.46u  ; TAP nearest the output
XMGT7D gt7m TH7 VSS VSS sg13_lv_nmos w=23.66u l=0.13u ng=10 as=5.206p ad=4.496p ps=32.8u pd=27.46u
XMGT7E GT7 gt7b VSS VSS sg13_lv_nmos w=46.47u l=0.13u ng=19 as=9.195p ad=9.195p ps=56.43u pd=56.43u  ; fall trim 0.877, line x1.406 of the first cut for its load
XMGT7F GT7 gt7b VDDA VDDA sg13_lv_pmos w=98.42u l=0.13u ng=40 as=19.44p ad=18.7p ps=119.1u pd=113.6u  ; rise trim 0.929
CGT7B gt7b VSS 1.5f  ; estimate
CGT7W GT7 VSS 30f  ; estimate: route to the DAC

* GT6, 472 fF: 311 of switch gates, 130 of extracted strap, 30 of route
XMGT6A gt6b tapl VDDA VDDA sg13_lv_pmos w=14.19u l=0.13u ng=6 as=3.404p ad=2.695p ps=21.79u pd=16.47u  ; NAND, skew trim 0.911
XMGT6B gt6b TH6 VDDA VDDA sg13_lv_pmos w=14.19u l=0.13u ng=6 as=3.404p ad=2.695p ps=21.79u pd=16.47u
XMGT6C gt6b tapl gt6m VSS sg13_lv_nmos w=12.88u l=0.13u ng=6 as=3.091p ad=2.447p ps=20.05u pd=15.16u  ; TAP nearest the output
XMGT6D gt6m TH6 VSS VSS sg13_lv_nmos w=12.88u l=0.13u ng=6 as=3.091p ad=2.447p ps=20.05u pd=15.16u
XMGT6E GT6 gt6b VSS VSS sg13_lv_nmos w=24.69u l=0.13u ng=10 as=5.431p ad=4.69p ps=34.02u pd=28.49u  ; fall trim 0.898, line x1.346 of the first cut for its load
XMGT6F GT6 gt6b VDDA VDDA sg13_lv_pmos w=51.59u l=0.13u ng=21 as=10.17p ad=10.17p ps=62.33u pd=62.33u  ; rise trim 0.938
CGT6B gt6b VSS 1.5f  ; estimate
CGT6W GT6 VSS 30f  ; estimate: route to the DAC

* GT5, 295 fF: 156 of switch gates, 110 of extracted strap, 30 of route
XMGT5A gt5b tapl VDDA VDDA sg13_lv_pmos w=8.44u l=0.13u ng=4 as=2.238p ad=1.604p ps=14.79u pd=9.965u  ; NAND, skew trim 0.954
XMGT5B gt5b TH5 VDDA VDDA sg13_lv_pmos w=8.44u l=0.13u ng=4 as=2.238p ad=1.604p ps=14.79u pd=9.965u
XMGT5C gt5b tapl gt5m VSS sg13_lv_nmos w=7.91u l=0.13u ng=4 as=2.096p ad=1.503p ps=13.99u pd=9.43u  ; TAP nearest the output, N trim 1.006
XMGT5D gt5m TH5 VSS VSS sg13_lv_nmos w=7.91u l=0.13u ng=4 as=2.096p ad=1.503p ps=13.99u pd=9.43u
XMGT5E GT5 gt5b VSS VSS sg13_lv_nmos w=14.25u l=0.13u ng=6 as=3.421p ad=2.708p ps=21.88u pd=16.53u  ; fall trim 0.939, line x1.287 of the first cut for its load
XMGT5F GT5 gt5b VDDA VDDA sg13_lv_pmos w=29.18u l=0.13u ng=12 as=6.273p ad=5.544p ps=39.2u pd=33.74u  ; rise trim 0.961
CGT5B gt5b VSS 1.5f  ; estimate
CGT5W GT5 VSS 30f  ; estimate: route to the DAC

* GT4, 207 fF: 78 of switch gates, 100 of extracted strap, 30 of route
XMGT4A gt4b tapl VDDA VDDA sg13_lv_pmos w=5.50u l=0.13u ng=3 as=1.321p ad=1.321p ps=8.778u pd=8.778u  ; NAND, skew trim 0.980
XMGT4B gt4b TH4 VDDA VDDA sg13_lv_pmos w=5.50u l=0.13u ng=3 as=1.321p ad=1.321p ps=8.778u pd=8.778u
XMGT4C gt4b tapl gt4m VSS sg13_lv_nmos w=5.34u l=0.13u ng=3 as=1.282p ad=1.282p ps=8.562u pd=8.562u  ; TAP nearest the output
XMGT4D gt4m TH4 VSS VSS sg13_lv_nmos w=5.34u l=0.13u ng=3 as=1.282p ad=1.282p ps=8.562u pd=8.562u
XMGT4E GT4 gt4b VSS VSS sg13_lv_nmos w=9.09u l=0.13u ng=4 as=2.408p ad=1.726p ps=15.75u pd=10.61u  ; fall trim 0.975, line x1.244 of the first cut for its load
XMGT4F GT4 gt4b VDDA VDDA sg13_lv_pmos w=18.36u l=0.13u ng=8 as=4.176p ad=3.488p ps=26.58u pd=21.4u  ; rise trim 0.985
CGT4B gt4b VSS 1.5f  ; estimate
CGT4W GT4 VSS 30f  ; estimate: route to the DAC

* GT3, 164 fF: 39 of switch gates, 95 of extracted strap, 30 of route
XMGT3A gt3b tapl VDDA VDDA sg13_lv_pmos w=4.14u l=0.13u ng=2 as=1.408p ad=0.787p ps=9.644u pd=4.902u  ; NAND, skew trim 1.035
XMGT3B gt3b TH3 VDDA VDDA sg13_lv_pmos w=4.14u l=0.13u ng=2 as=1.408p ad=0.787p ps=9.644u pd=4.902u
XMGT3C gt3b tapl gt3m VSS sg13_lv_nmos w=4.20u l=0.13u ng=2 as=1.429p ad=0.7985p ps=9.766u pd=4.963u  ; TAP nearest the output, N trim 0.976
XMGT3D gt3m TH3 VSS VSS sg13_lv_nmos w=4.20u l=0.13u ng=2 as=1.429p ad=0.7985p ps=9.766u pd=4.963u
XMGT3E GT3 gt3b VSS VSS sg13_lv_nmos w=6.81u l=0.13u ng=3 as=1.635p ad=1.635p ps=10.52u pd=10.52u  ; fall trim 1.047, line x1.208 of the first cut for its load
XMGT3F GT3 gt3b VDDA VDDA sg13_lv_pmos w=13.19u l=0.13u ng=6 as=3.166p ad=2.507p ps=20.47u pd=15.47u  ; rise trim 1.015
CGT3B gt3b VSS 1.5f  ; estimate
CGT3W GT3 VSS 30f  ; estimate: route to the DAC

* GT2, 143 fF: 19 of switch gates, 94 of extracted strap, 30 of route
XMGT2A gt2b tapl VDDA VDDA sg13_lv_pmos w=3.62u l=0.13u ng=2 as=1.231p ad=0.6877p ps=8.599u pd=4.38u  ; NAND, skew trim 1.134
XMGT2B gt2b TH2 VDDA VDDA sg13_lv_pmos w=3.62u l=0.13u ng=2 as=1.231p ad=0.6877p ps=8.599u pd=4.38u
XMGT2C gt2b tapl gt2m VSS sg13_lv_nmos w=3.80u l=0.13u ng=2 as=1.293p ad=0.7228p ps=8.968u pd=4.564u  ; TAP nearest the output, N trim 0.993
XMGT2D gt2m TH2 VSS VSS sg13_lv_nmos w=3.80u l=0.13u ng=2 as=1.293p ad=0.7228p ps=8.968u pd=4.564u
XMGT2E GT2 gt2b VSS VSS sg13_lv_nmos w=5.62u l=0.13u ng=3 as=1.348p ad=1.348p ps=8.931u pd=8.931u  ; fall trim 1.078, line x1.204 of the first cut for its load
XMGT2F GT2 gt2b VDDA VDDA sg13_lv_pmos w=10.84u l=0.13u ng=5 as=2.384p ad=2.384p ps=15.21u pd=15.21u  ; rise trim 1.039
CGT2B gt2b VSS 1.5f  ; estimate
CGT2W GT2 VSS 30f  ; estimate: route to the DAC

* GT1, 132 fF: 10 of switch gates, 93 of extracted strap, 30 of route
XMGT1A gt1b tapl VDDA VDDA sg13_lv_pmos w=3.20u l=0.13u ng=2 as=1.089p ad=0.6085p ps=7.765u pd=3.962u  ; NAND, skew trim 1.076
XMGT1B gt1b TH1 VDDA VDDA sg13_lv_pmos w=3.20u l=0.13u ng=2 as=1.089p ad=0.6085p ps=7.765u pd=3.962u
XMGT1C gt1b tapl gt1m VSS sg13_lv_nmos w=3.43u l=0.13u ng=2 as=1.166p ad=0.6514p ps=8.216u pd=4.188u  ; TAP nearest the output
XMGT1D gt1m TH1 VSS VSS sg13_lv_nmos w=3.43u l=0.13u ng=2 as=1.166p ad=0.6514p ps=8.216u pd=4.188u
XMGT1E GT1 gt1b VSS VSS sg13_lv_nmos w=5.04u l=0.13u ng=3 as=1.21p ad=1.21p ps=8.164u pd=8.164u  ; fall trim 1.130, line x1.175 of the first cut for its load
XMGT1F GT1 gt1b VDDA VDDA sg13_lv_pmos w=9.55u l=0.13u ng=4 as=2.53p ad=1.814p ps=16.44u pd=11.07u  ; rise trim 1.069
CGT1B gt1b VSS 1.5f  ; estimate
CGT1W GT1 VSS 30f  ; estimate: route to the DAC

* GT0, 127 fF: 5 of switch gates, 92 of extracted strap, 30 of route
XMGT0A gt0b tapl VDDA VDDA sg13_lv_pmos w=2.89u l=0.13u ng=2 as=0.9828p ad=0.5492p ps=7.141u pd=3.651u  ; NAND, skew trim 1.075
XMGT0B gt0b TH0 VDDA VDDA sg13_lv_pmos w=2.89u l=0.13u ng=2 as=0.9828p ad=0.5492p ps=7.141u pd=3.651u
XMGT0C gt0b tapl gt0m VSS sg13_lv_nmos w=3.21u l=0.13u ng=2 as=1.092p ad=0.61p ps=7.781u pd=3.971u  ; TAP nearest the output
XMGT0D gt0m TH0 VSS VSS sg13_lv_nmos w=3.21u l=0.13u ng=2 as=1.092p ad=0.61p ps=7.781u pd=3.971u
XMGT0E GT0 gt0b VSS VSS sg13_lv_nmos w=4.57u l=0.13u ng=2 as=1.555p ad=0.8692p ps=10.51u pd=5.335u  ; fall trim 1.137, line x1.136 of the first cut for its load
XMGT0F GT0 gt0b VDDA VDDA sg13_lv_pmos w=8.66u l=0.13u ng=4 as=2.295p ad=1.646p ps=15.11u pd=10.18u  ; rise trim 1.076
CGT0B gt0b VSS 1.5f  ; estimate
CGT0W GT0 VSS 30f  ; estimate: route to the DAC

* GX7, 820 fF: 623 of switch gates, 167 of extracted strap, 30 of route
XMGX7A gx7b tapl VDDA VDDA sg13_lv_pmos w=25.55u l=0.13u ng=11 as=5.203p ad=5.203p ps=32.35u pd=32.35u  ; NAND, skew trim 0.888
XMGX7B gx7b CR7 VDDA VDDA sg13_lv_pmos w=25.55u l=0.13u ng=11 as=5.203p ad=5.203p ps=32.35u pd=32.35u
XMGX7C gx7b tapl gx7m VSS sg13_lv_nmos w=22.89u l=0.13u ng=10 as=5.036p ad=4.349p ps=31.87u pd=26.69u  ; TAP nearest the output, N trim 0.990
XMGX7D gx7m CR7 VSS VSS sg13_lv_nmos w=22.89u l=0.13u ng=10 as=5.036p ad=4.349p ps=31.87u pd=26.69u
XMGX7E GX7 gx7b VSS VSS sg13_lv_nmos w=43.85u l=0.13u ng=18 as=9.062p ad=8.331p ps=56.16u pd=50.69u  ; fall trim 0.847, line x1.374 of the first cut for its load
XMGX7F GX7 gx7b VDDA VDDA sg13_lv_pmos w=96.18u l=0.13u ng=39 as=18.64p ad=18.64p ps=113.8u pd=113.8u  ; rise trim 0.929
CGX7B gx7b VSS 1.5f  ; estimate
CGX7W GX7 VSS 30f  ; estimate: route to the DAC

* GX6, 469 fF: 311 of switch gates, 128 of extracted strap, 30 of route
XMGX6A gx6b tapl VDDA VDDA sg13_lv_pmos w=14.34u l=0.13u ng=6 as=3.442p ad=2.725p ps=22u pd=16.62u  ; NAND, skew trim 0.923
XMGX6B gx6b CR6 VDDA VDDA sg13_lv_pmos w=14.34u l=0.13u ng=6 as=3.442p ad=2.725p ps=22u pd=16.62u
XMGX6C gx6b tapl gx6m VSS sg13_lv_nmos w=12.85u l=0.13u ng=6 as=3.083p ad=2.441p ps=20.01u pd=15.13u  ; TAP nearest the output
XMGX6D gx6m CR6 VSS VSS sg13_lv_nmos w=12.85u l=0.13u ng=6 as=3.083p ad=2.441p ps=20.01u pd=15.13u
XMGX6E GX6 gx6b VSS VSS sg13_lv_nmos w=23.87u l=0.13u ng=10 as=5.252p ad=4.535p ps=33.04u pd=27.67u  ; fall trim 0.871, line x1.342 of the first cut for its load
XMGX6F GX6 gx6b VDDA VDDA sg13_lv_pmos w=51.44u l=0.13u ng=21 as=10.14p ad=10.14p ps=62.17u pd=62.17u  ; rise trim 0.938
CGX6B gx6b VSS 1.5f  ; estimate
CGX6W GX6 VSS 30f  ; estimate: route to the DAC

* GX5, 294 fF: 156 of switch gates, 108 of extracted strap, 30 of route
XMGX5A gx5b tapl VDDA VDDA sg13_lv_pmos w=8.46u l=0.13u ng=4 as=2.242p ad=1.608p ps=14.81u pd=9.981u  ; NAND, skew trim 0.954
XMGX5B gx5b CR5 VDDA VDDA sg13_lv_pmos w=8.46u l=0.13u ng=4 as=2.242p ad=1.608p ps=14.81u pd=9.981u
XMGX5C gx5b tapl gx5m VSS sg13_lv_nmos w=7.89u l=0.13u ng=4 as=2.092p ad=1.5p ps=13.96u pd=9.414u  ; TAP nearest the output, N trim 1.002
XMGX5D gx5m CR5 VSS VSS sg13_lv_nmos w=7.89u l=0.13u ng=4 as=2.092p ad=1.5p ps=13.96u pd=9.414u
XMGX5E GX5 gx5b VSS VSS sg13_lv_nmos w=14.29u l=0.13u ng=6 as=3.429p ad=2.715p ps=21.93u pd=16.57u  ; fall trim 0.939, line x1.290 of the first cut for its load
XMGX5F GX5 gx5b VDDA VDDA sg13_lv_pmos w=29.25u l=0.13u ng=12 as=6.289p ad=5.557p ps=39.28u pd=33.81u  ; rise trim 0.961
CGX5B gx5b VSS 1.5f  ; estimate
CGX5W GX5 VSS 30f  ; estimate: route to the DAC

* GX4, 207 fF: 78 of switch gates, 99 of extracted strap, 30 of route
XMGX4A gx4b tapl VDDA VDDA sg13_lv_pmos w=5.48u l=0.13u ng=3 as=1.316p ad=1.316p ps=8.75u pd=8.75u  ; NAND, skew trim 0.980
XMGX4B gx4b CR4 VDDA VDDA sg13_lv_pmos w=5.48u l=0.13u ng=3 as=1.316p ad=1.316p ps=8.75u pd=8.75u
XMGX4C gx4b tapl gx4m VSS sg13_lv_nmos w=5.32u l=0.13u ng=3 as=1.278p ad=1.278p ps=8.539u pd=8.539u  ; TAP nearest the output, N trim 1.001
XMGX4D gx4m CR4 VSS VSS sg13_lv_nmos w=5.32u l=0.13u ng=3 as=1.278p ad=1.278p ps=8.539u pd=8.539u
XMGX4E GX4 gx4b VSS VSS sg13_lv_nmos w=9.06u l=0.13u ng=4 as=2.401p ad=1.722p ps=15.71u pd=10.58u  ; fall trim 0.975, line x1.240 of the first cut for its load
XMGX4F GX4 gx4b VDDA VDDA sg13_lv_pmos w=18.30u l=0.13u ng=8 as=4.162p ad=3.476p ps=26.51u pd=21.34u  ; rise trim 0.985
CGX4B gx4b VSS 1.5f  ; estimate
CGX4W GX4 VSS 30f  ; estimate: route to the DAC

* GX3, 165 fF: 39 of switch gates, 96 of extracted strap, 30 of route
XMGX3A gx3b tapl VDDA VDDA sg13_lv_pmos w=4.17u l=0.13u ng=2 as=1.419p ad=0.7932p ps=9.709u pd=4.935u  ; NAND, skew trim 1.035
XMGX3B gx3b CR3 VDDA VDDA sg13_lv_pmos w=4.17u l=0.13u ng=2 as=1.419p ad=0.7932p ps=9.709u pd=4.935u
XMGX3C gx3b tapl gx3m VSS sg13_lv_nmos w=4.22u l=0.13u ng=2 as=1.436p ad=0.8027p ps=9.809u pd=4.985u  ; TAP nearest the output, N trim 0.974
XMGX3D gx3m CR3 VSS VSS sg13_lv_nmos w=4.22u l=0.13u ng=2 as=1.436p ad=0.8027p ps=9.809u pd=4.985u
XMGX3E GX3 gx3b VSS VSS sg13_lv_nmos w=6.87u l=0.13u ng=3 as=1.65p ad=1.65p ps=10.61u pd=10.61u  ; fall trim 1.047, line x1.218 of the first cut for its load
XMGX3F GX3 gx3b VDDA VDDA sg13_lv_pmos w=13.30u l=0.13u ng=6 as=3.193p ad=2.528p ps=20.62u pd=15.58u  ; rise trim 1.015
CGX3B gx3b VSS 1.5f  ; estimate
CGX3W GX3 VSS 30f  ; estimate: route to the DAC

* GX2, 144 fF: 19 of switch gates, 95 of extracted strap, 30 of route
XMGX2A gx2b tapl VDDA VDDA sg13_lv_pmos w=3.74u l=0.13u ng=2 as=1.271p ad=0.7102p ps=8.836u pd=4.498u  ; NAND, skew trim 1.148
XMGX2B gx2b CR2 VDDA VDDA sg13_lv_pmos w=3.74u l=0.13u ng=2 as=1.271p ad=0.7102p ps=8.836u pd=4.498u
XMGX2C gx2b tapl gx2m VSS sg13_lv_nmos w=3.91u l=0.13u ng=2 as=1.33p ad=0.7435p ps=9.186u pd=4.673u  ; TAP nearest the output
XMGX2D gx2m CR2 VSS VSS sg13_lv_nmos w=3.91u l=0.13u ng=2 as=1.33p ad=0.7435p ps=9.186u pd=4.673u
XMGX2E GX2 gx2b VSS VSS sg13_lv_nmos w=5.75u l=0.13u ng=3 as=1.38p ad=1.38p ps=9.108u pd=9.108u  ; fall trim 1.079, line x1.231 of the first cut for its load
XMGX2F GX2 gx2b VDDA VDDA sg13_lv_pmos w=11.08u l=0.13u ng=5 as=2.438p ad=2.438p ps=15.5u pd=15.5u  ; rise trim 1.039
CGX2B gx2b VSS 1.5f  ; estimate
CGX2W GX2 VSS 30f  ; estimate: route to the DAC

* GX1, 135 fF: 10 of switch gates, 95 of extracted strap, 30 of route
XMGX1A gx1b tapl VDDA VDDA sg13_lv_pmos w=3.56u l=0.13u ng=2 as=1.211p ad=0.677p ps=8.486u pd=4.323u  ; NAND, skew trim 1.116
XMGX1B gx1b CR1 VDDA VDDA sg13_lv_pmos w=3.56u l=0.13u ng=2 as=1.211p ad=0.677p ps=8.486u pd=4.323u
XMGX1C gx1b tapl gx1m VSS sg13_lv_nmos w=3.68u l=0.13u ng=2 as=1.252p ad=0.6995p ps=8.723u pd=4.442u  ; TAP nearest the output
XMGX1D gx1m CR1 VSS VSS sg13_lv_nmos w=3.68u l=0.13u ng=2 as=1.252p ad=0.6995p ps=8.723u pd=4.442u
XMGX1E GX1 gx1b VSS VSS sg13_lv_nmos w=5.38u l=0.13u ng=3 as=1.291p ad=1.291p ps=8.61u pd=8.61u  ; fall trim 1.121, line x1.262 of the first cut for its load
XMGX1F GX1 gx1b VDDA VDDA sg13_lv_pmos w=10.26u l=0.13u ng=5 as=2.258p ad=2.258p ps=14.52u pd=14.52u  ; rise trim 1.069
CGX1B gx1b VSS 1.5f  ; estimate
CGX1W GX1 VSS 30f  ; estimate: route to the DAC

* GX0, 111 fF: 5 of switch gates, 77 of extracted strap, 30 of route
XMGX0A gx0b tapl VDDA VDDA sg13_lv_pmos w=4.06u l=0.13u ng=2 as=1.379p ad=0.7707p ps=9.473u pd=4.816u  ; NAND, skew trim 1.089
XMGX0B gx0b CR0 VDDA VDDA sg13_lv_pmos w=4.06u l=0.13u ng=2 as=1.379p ad=0.7707p ps=9.473u pd=4.816u
XMGX0C gx0b tapl gx0m VSS sg13_lv_nmos w=4.46u l=0.13u ng=2 as=1.516p ad=0.8472p ps=10.28u pd=5.219u  ; TAP nearest the output
XMGX0D gx0m CR0 VSS VSS sg13_lv_nmos w=4.46u l=0.13u ng=2 as=1.516p ad=0.8472p ps=10.28u pd=5.219u
XMGX0E GX0 gx0b VSS VSS sg13_lv_nmos w=7.09u l=0.13u ng=3 as=1.701p ad=1.701p ps=10.89u pd=10.89u  ; fall trim 1.271, line x1.576 of the first cut for its load
XMGX0F GX0 gx0b VDDA VDDA sg13_lv_pmos w=12.01u l=0.13u ng=5 as=2.642p ad=2.642p ps=16.61u pd=16.61u  ; rise trim 1.076
CGX0B gx0b VSS 1.5f  ; estimate
CGX0W GX0 VSS 30f  ; estimate: route to the DAC

.ends sf_drivers
