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
* its switch gates (2.5 um fingers) and its line in the extracted DAC, which
* differs between the GT and GX lines. The inverter's N and P and the NAND's N
* to P skew carry per-line trims, because the small lines carry mostly wire and
* the large ones mostly switch gates, whose capacitance moves with the corner.
* The trims centre rise, fall and conduction window of every line between
* slow_cold and fast_hot, timed at the line's far switch behind the drawn line
* resistance that the extracted DAC carries.

* GT7, 802 fF: 623 of switch gates, 149 of extracted line, 30 of route (the line scale below is against the first cut for 803 fF)
XMGT7A gt7b tapl VDDA VDDA sg13_lv_pmos w=26.44u l=0.13u ng=11 as=5.384p ad=5.384p ps=33.32u pd=33.32u  ; NAND, skew trim 0.898
XMGT7B gt7b TH7 VDDA VDDA sg13_lv_pmos w=26.44u l=0.13u ng=11 as=5.384p ad=5.384p ps=33.32u pd=33.32u
XMGT7C gt7b tapl gt7m VSS sg13_lv_nmos w=23.66u l=0.13u ng=10 as=5.206p ad=4.496p ps=32.8u pd=27.46u  ; TAP nearest the output
XMGT7D gt7m TH7 VSS VSS sg13_lv_nmos w=23.66u l=0.13u ng=10 as=5.206p ad=4.496p ps=32.8u pd=27.46u
XMGT7E GT7 gt7b VSS VSS sg13_lv_nmos w=46.47u l=0.13u ng=19 as=9.195p ad=9.195p ps=56.43u pd=56.43u  ; fall trim 0.877, line x1.406 of the first cut for its load
XMGT7F GT7 gt7b VDDA VDDA sg13_lv_pmos w=100.59u l=0.13u ng=40 as=19.87p ad=19.11p ps=121.5u pd=115.9u  ; rise trim 0.949
CGT7B gt7b VSS 1.5f  ; estimate
CGT7W GT7 VSS 30f  ; estimate: route to the DAC

* GT6, 426 fF: 311 of switch gates, 85 of extracted line, 30 of route (the line scale below is against the first cut for 472 fF)
XMGT6A gt6b tapl VDDA VDDA sg13_lv_pmos w=14.19u l=0.13u ng=6 as=3.404p ad=2.695p ps=21.79u pd=16.47u  ; NAND, skew trim 0.911
XMGT6B gt6b TH6 VDDA VDDA sg13_lv_pmos w=14.19u l=0.13u ng=6 as=3.404p ad=2.695p ps=21.79u pd=16.47u
XMGT6C gt6b tapl gt6m VSS sg13_lv_nmos w=12.88u l=0.13u ng=6 as=3.091p ad=2.447p ps=20.05u pd=15.16u  ; TAP nearest the output
XMGT6D gt6m TH6 VSS VSS sg13_lv_nmos w=12.88u l=0.13u ng=6 as=3.091p ad=2.447p ps=20.05u pd=15.16u
XMGT6E GT6 gt6b VSS VSS sg13_lv_nmos w=24.69u l=0.13u ng=10 as=5.431p ad=4.69p ps=34.02u pd=28.49u  ; fall trim 0.898, line x1.346 of the first cut for its load
XMGT6F GT6 gt6b VDDA VDDA sg13_lv_pmos w=52.88u l=0.13u ng=21 as=10.42p ad=10.42p ps=63.68u pd=63.68u  ; rise trim 0.961
CGT6B gt6b VSS 1.5f  ; estimate
CGT6W GT6 VSS 30f  ; estimate: route to the DAC

* GT5, 221 fF: 156 of switch gates, 35 of extracted line, 30 of route
XMGT5A gt5b tapl VDDA VDDA sg13_lv_pmos w=8.44u l=0.13u ng=4 as=2.238p ad=1.604p ps=14.79u pd=9.965u  ; NAND, skew trim 0.954
XMGT5B gt5b TH5 VDDA VDDA sg13_lv_pmos w=8.44u l=0.13u ng=4 as=2.238p ad=1.604p ps=14.79u pd=9.965u
XMGT5C gt5b tapl gt5m VSS sg13_lv_nmos w=7.91u l=0.13u ng=4 as=2.096p ad=1.503p ps=13.99u pd=9.43u  ; TAP nearest the output, N trim 1.006
XMGT5D gt5m TH5 VSS VSS sg13_lv_nmos w=7.91u l=0.13u ng=4 as=2.096p ad=1.503p ps=13.99u pd=9.43u
XMGT5E GT5 gt5b VSS VSS sg13_lv_nmos w=13.00u l=0.13u ng=6 as=3.12p ad=2.47p ps=20.21u pd=15.28u  ; fall trim 0.856, line x1.718 of the first cut for its load
XMGT5F GT5 gt5b VDDA VDDA sg13_lv_pmos w=27.31u l=0.13u ng=12 as=5.872p ad=5.189p ps=37.02u pd=31.87u  ; rise trim 0.899
CGT5B gt5b VSS 1.5f  ; estimate
CGT5W GT5 VSS 30f  ; estimate: route to the DAC

* GT4, 121 fF: 78 of switch gates, 13 of extracted line, 30 of route
XMGT4A gt4b tapl VDDA VDDA sg13_lv_pmos w=5.50u l=0.13u ng=3 as=1.321p ad=1.321p ps=8.778u pd=8.778u  ; NAND, skew trim 0.980
XMGT4B gt4b TH4 VDDA VDDA sg13_lv_pmos w=5.50u l=0.13u ng=3 as=1.321p ad=1.321p ps=8.778u pd=8.778u
XMGT4C gt4b tapl gt4m VSS sg13_lv_nmos w=5.34u l=0.13u ng=3 as=1.282p ad=1.282p ps=8.562u pd=8.562u  ; TAP nearest the output
XMGT4D gt4m TH4 VSS VSS sg13_lv_nmos w=5.34u l=0.13u ng=3 as=1.282p ad=1.282p ps=8.562u pd=8.562u
XMGT4E GT4 gt4b VSS VSS sg13_lv_nmos w=7.42u l=0.13u ng=4 as=1.965p ad=1.408p ps=13.24u pd=8.937u  ; fall trim 0.796, line x2.128 of the first cut for its load
XMGT4F GT4 gt4b VDDA VDDA sg13_lv_pmos w=15.46u l=0.13u ng=8 as=3.516p ad=2.937p ps=22.95u pd=18.5u  ; rise trim 0.829
CGT4B gt4b VSS 1.5f  ; estimate
CGT4W GT4 VSS 30f  ; estimate: route to the DAC

* GT3, 131 fF: 39 of switch gates, 62 of extracted line, 30 of route
XMGT3A gt3b tapl VDDA VDDA sg13_lv_pmos w=4.14u l=0.13u ng=2 as=1.408p ad=0.787p ps=9.644u pd=4.902u  ; NAND, skew trim 1.035
XMGT3B gt3b TH3 VDDA VDDA sg13_lv_pmos w=4.14u l=0.13u ng=2 as=1.408p ad=0.787p ps=9.644u pd=4.902u
XMGT3C gt3b tapl gt3m VSS sg13_lv_nmos w=4.20u l=0.13u ng=2 as=1.429p ad=0.7985p ps=9.766u pd=4.963u  ; TAP nearest the output, N trim 0.976
XMGT3D gt3m TH3 VSS VSS sg13_lv_nmos w=4.20u l=0.13u ng=2 as=1.429p ad=0.7985p ps=9.766u pd=4.963u
XMGT3E GT3 gt3b VSS VSS sg13_lv_nmos w=8.77u l=0.13u ng=3 as=2.106p ad=2.106p ps=13.14u pd=13.14u  ; fall trim 1.349, line x1.512 of the first cut for its load
XMGT3F GT3 gt3b VDDA VDDA sg13_lv_pmos w=16.24u l=0.13u ng=6 as=3.897p ad=3.086p ps=24.53u pd=18.52u  ; rise trim 1.249
CGT3B gt3b VSS 1.5f  ; estimate
CGT3W GT3 VSS 30f  ; estimate: route to the DAC

* GT2, 126 fF: 19 of switch gates, 77 of extracted line, 30 of route
XMGT2A gt2b tapl VDDA VDDA sg13_lv_pmos w=3.62u l=0.13u ng=2 as=1.231p ad=0.6877p ps=8.599u pd=4.38u  ; NAND, skew trim 1.134
XMGT2B gt2b TH2 VDDA VDDA sg13_lv_pmos w=3.62u l=0.13u ng=2 as=1.231p ad=0.6877p ps=8.599u pd=4.38u
XMGT2C gt2b tapl gt2m VSS sg13_lv_nmos w=3.80u l=0.13u ng=2 as=1.293p ad=0.7228p ps=8.968u pd=4.564u  ; TAP nearest the output, N trim 0.993
XMGT2D gt2m TH2 VSS VSS sg13_lv_nmos w=3.80u l=0.13u ng=2 as=1.293p ad=0.7228p ps=8.968u pd=4.564u
XMGT2E GT2 gt2b VSS VSS sg13_lv_nmos w=6.03u l=0.13u ng=3 as=1.446p ad=1.446p ps=9.478u pd=9.478u  ; fall trim 1.157, line x1.366 of the first cut for its load
XMGT2F GT2 gt2b VDDA VDDA sg13_lv_pmos w=11.12u l=0.13u ng=5 as=2.446p ad=2.446p ps=15.55u pd=15.55u  ; rise trim 1.066
CGT2B gt2b VSS 1.5f  ; estimate
CGT2W GT2 VSS 30f  ; estimate: route to the DAC

* GT1, 105 fF: 10 of switch gates, 65 of extracted line, 30 of route
XMGT1A gt1b tapl VDDA VDDA sg13_lv_pmos w=3.20u l=0.13u ng=2 as=1.089p ad=0.6085p ps=7.765u pd=3.962u  ; NAND, skew trim 1.076
XMGT1B gt1b TH1 VDDA VDDA sg13_lv_pmos w=3.20u l=0.13u ng=2 as=1.089p ad=0.6085p ps=7.765u pd=3.962u
XMGT1C gt1b tapl gt1m VSS sg13_lv_nmos w=3.43u l=0.13u ng=2 as=1.166p ad=0.6514p ps=8.216u pd=4.188u  ; TAP nearest the output
XMGT1D gt1m TH1 VSS VSS sg13_lv_nmos w=3.43u l=0.13u ng=2 as=1.166p ad=0.6514p ps=8.216u pd=4.188u
XMGT1E GT1 gt1b VSS VSS sg13_lv_nmos w=5.32u l=0.13u ng=3 as=1.277p ad=1.277p ps=8.534u pd=8.534u  ; fall trim 1.192, line x1.477 of the first cut for its load
XMGT1F GT1 gt1b VDDA VDDA sg13_lv_pmos w=9.67u l=0.13u ng=4 as=2.563p ad=1.838p ps=16.63u pd=11.19u  ; rise trim 1.083
CGT1B gt1b VSS 1.5f  ; estimate
CGT1W GT1 VSS 30f  ; estimate: route to the DAC

* GT0, 81 fF: 5 of switch gates, 46 of extracted line, 30 of route
XMGT0A gt0b tapl VDDA VDDA sg13_lv_pmos w=2.89u l=0.13u ng=2 as=0.9828p ad=0.5492p ps=7.141u pd=3.651u  ; NAND, skew trim 1.075
XMGT0B gt0b TH0 VDDA VDDA sg13_lv_pmos w=2.89u l=0.13u ng=2 as=0.9828p ad=0.5492p ps=7.141u pd=3.651u
XMGT0C gt0b tapl gt0m VSS sg13_lv_nmos w=3.21u l=0.13u ng=2 as=1.092p ad=0.61p ps=7.781u pd=3.971u  ; TAP nearest the output
XMGT0D gt0m TH0 VSS VSS sg13_lv_nmos w=3.21u l=0.13u ng=2 as=1.092p ad=0.61p ps=7.781u pd=3.971u
XMGT0E GT0 gt0b VSS VSS sg13_lv_nmos w=4.74u l=0.13u ng=2 as=1.614p ad=0.9022p ps=10.86u pd=5.509u  ; fall trim 1.180, line x1.781 of the first cut for its load
XMGT0F GT0 gt0b VDDA VDDA sg13_lv_pmos w=8.62u l=0.13u ng=4 as=2.284p ad=1.638p ps=15.05u pd=10.14u  ; rise trim 1.071
CGT0B gt0b VSS 1.5f  ; estimate
CGT0W GT0 VSS 30f  ; estimate: route to the DAC

* GX7, 795 fF: 623 of switch gates, 142 of extracted line, 30 of route
XMGX7A gx7b tapl VDDA VDDA sg13_lv_pmos w=25.55u l=0.13u ng=11 as=5.203p ad=5.203p ps=32.35u pd=32.35u  ; NAND, skew trim 0.888
XMGX7B gx7b CR7 VDDA VDDA sg13_lv_pmos w=25.55u l=0.13u ng=11 as=5.203p ad=5.203p ps=32.35u pd=32.35u
XMGX7C gx7b tapl gx7m VSS sg13_lv_nmos w=22.89u l=0.13u ng=10 as=5.036p ad=4.349p ps=31.87u pd=26.69u  ; TAP nearest the output, N trim 0.990
XMGX7D gx7m CR7 VSS VSS sg13_lv_nmos w=22.89u l=0.13u ng=10 as=5.036p ad=4.349p ps=31.87u pd=26.69u
XMGX7E GX7 gx7b VSS VSS sg13_lv_nmos w=48.24u l=0.13u ng=18 as=9.968p ad=9.164p ps=61.03u pd=55.08u  ; fall trim 0.932, line x1.417 of the first cut for its load
XMGX7F GX7 gx7b VDDA VDDA sg13_lv_pmos w=104.07u l=0.13u ng=39 as=20.17p ad=20.17p ps=122.3u pd=122.3u  ; rise trim 1.005
CGX7B gx7b VSS 1.5f  ; estimate
CGX7W GX7 VSS 30f  ; estimate: route to the DAC

* GX6, 426 fF: 311 of switch gates, 85 of extracted line, 30 of route
XMGX6A gx6b tapl VDDA VDDA sg13_lv_pmos w=14.34u l=0.13u ng=6 as=3.442p ad=2.725p ps=22u pd=16.62u  ; NAND, skew trim 0.923
XMGX6B gx6b CR6 VDDA VDDA sg13_lv_pmos w=14.34u l=0.13u ng=6 as=3.442p ad=2.725p ps=22u pd=16.62u
XMGX6C gx6b tapl gx6m VSS sg13_lv_nmos w=12.85u l=0.13u ng=6 as=3.083p ad=2.441p ps=20.01u pd=15.13u  ; TAP nearest the output
XMGX6D gx6m CR6 VSS VSS sg13_lv_nmos w=12.85u l=0.13u ng=6 as=3.083p ad=2.441p ps=20.01u pd=15.13u
XMGX6E GX6 gx6b VSS VSS sg13_lv_nmos w=24.61u l=0.13u ng=10 as=5.415p ad=4.676p ps=33.93u pd=28.41u  ; fall trim 0.898, line x1.477 of the first cut for its load
XMGX6F GX6 gx6b VDDA VDDA sg13_lv_pmos w=53.75u l=0.13u ng=21 as=10.6p ad=10.6p ps=64.6u pd=64.6u  ; rise trim 0.980
CGX6B gx6b VSS 1.5f  ; estimate
CGX6W GX6 VSS 30f  ; estimate: route to the DAC

* GX5, 220 fF: 156 of switch gates, 34 of extracted line, 30 of route
XMGX5A gx5b tapl VDDA VDDA sg13_lv_pmos w=8.46u l=0.13u ng=4 as=2.242p ad=1.608p ps=14.81u pd=9.981u  ; NAND, skew trim 0.954
XMGX5B gx5b CR5 VDDA VDDA sg13_lv_pmos w=8.46u l=0.13u ng=4 as=2.242p ad=1.608p ps=14.81u pd=9.981u
XMGX5C gx5b tapl gx5m VSS sg13_lv_nmos w=7.89u l=0.13u ng=4 as=2.092p ad=1.5p ps=13.96u pd=9.414u  ; TAP nearest the output, N trim 1.002
XMGX5D gx5m CR5 VSS VSS sg13_lv_nmos w=7.89u l=0.13u ng=4 as=2.092p ad=1.5p ps=13.96u pd=9.414u
XMGX5E GX5 gx5b VSS VSS sg13_lv_nmos w=13.05u l=0.13u ng=6 as=3.131p ad=2.479p ps=20.27u pd=15.33u  ; fall trim 0.857, line x1.724 of the first cut for its load
XMGX5F GX5 gx5b VDDA VDDA sg13_lv_pmos w=27.61u l=0.13u ng=12 as=5.937p ad=5.246p ps=37.37u pd=32.17u  ; rise trim 0.907
CGX5B gx5b VSS 1.5f  ; estimate
CGX5W GX5 VSS 30f  ; estimate: route to the DAC

* GX4, 119 fF: 78 of switch gates, 11 of extracted line, 30 of route
XMGX4A gx4b tapl VDDA VDDA sg13_lv_pmos w=5.48u l=0.13u ng=3 as=1.316p ad=1.316p ps=8.75u pd=8.75u  ; NAND, skew trim 0.980
XMGX4B gx4b CR4 VDDA VDDA sg13_lv_pmos w=5.48u l=0.13u ng=3 as=1.316p ad=1.316p ps=8.75u pd=8.75u
XMGX4C gx4b tapl gx4m VSS sg13_lv_nmos w=5.32u l=0.13u ng=3 as=1.278p ad=1.278p ps=8.539u pd=8.539u  ; TAP nearest the output, N trim 1.001
XMGX4D gx4m CR4 VSS VSS sg13_lv_nmos w=5.32u l=0.13u ng=3 as=1.278p ad=1.278p ps=8.539u pd=8.539u
XMGX4E GX4 gx4b VSS VSS sg13_lv_nmos w=7.44u l=0.13u ng=4 as=1.971p ad=1.414p ps=13.28u pd=8.958u  ; fall trim 0.800, line x2.157 of the first cut for its load
XMGX4F GX4 gx4b VDDA VDDA sg13_lv_pmos w=15.50u l=0.13u ng=8 as=3.525p ad=2.944p ps=23.01u pd=18.54u  ; rise trim 0.834
CGX4B gx4b VSS 1.5f  ; estimate
CGX4W GX4 VSS 30f  ; estimate: route to the DAC

* GX3, 132 fF: 39 of switch gates, 63 of extracted line, 30 of route
XMGX3A gx3b tapl VDDA VDDA sg13_lv_pmos w=4.17u l=0.13u ng=2 as=1.419p ad=0.7932p ps=9.709u pd=4.935u  ; NAND, skew trim 1.035
XMGX3B gx3b CR3 VDDA VDDA sg13_lv_pmos w=4.17u l=0.13u ng=2 as=1.419p ad=0.7932p ps=9.709u pd=4.935u
XMGX3C gx3b tapl gx3m VSS sg13_lv_nmos w=4.22u l=0.13u ng=2 as=1.436p ad=0.8027p ps=9.809u pd=4.985u  ; TAP nearest the output, N trim 0.974
XMGX3D gx3m CR3 VSS VSS sg13_lv_nmos w=4.22u l=0.13u ng=2 as=1.436p ad=0.8027p ps=9.809u pd=4.985u
XMGX3E GX3 gx3b VSS VSS sg13_lv_nmos w=8.74u l=0.13u ng=3 as=2.099p ad=2.099p ps=13.1u pd=13.1u  ; fall trim 1.332, line x1.522 of the first cut for its load
XMGX3F GX3 gx3b VDDA VDDA sg13_lv_pmos w=16.24u l=0.13u ng=6 as=3.899p ad=3.087p ps=24.54u pd=18.52u  ; rise trim 1.239
CGX3B gx3b VSS 1.5f  ; estimate
CGX3W GX3 VSS 30f  ; estimate: route to the DAC

* GX2, 129 fF: 19 of switch gates, 80 of extracted line, 30 of route
XMGX2A gx2b tapl VDDA VDDA sg13_lv_pmos w=3.74u l=0.13u ng=2 as=1.271p ad=0.7102p ps=8.836u pd=4.498u  ; NAND, skew trim 1.148
XMGX2B gx2b CR2 VDDA VDDA sg13_lv_pmos w=3.74u l=0.13u ng=2 as=1.271p ad=0.7102p ps=8.836u pd=4.498u
XMGX2C gx2b tapl gx2m VSS sg13_lv_nmos w=3.91u l=0.13u ng=2 as=1.33p ad=0.7435p ps=9.186u pd=4.673u  ; TAP nearest the output
XMGX2D gx2m CR2 VSS VSS sg13_lv_nmos w=3.91u l=0.13u ng=2 as=1.33p ad=0.7435p ps=9.186u pd=4.673u
XMGX2E GX2 gx2b VSS VSS sg13_lv_nmos w=6.12u l=0.13u ng=3 as=1.47p ad=1.47p ps=9.606u pd=9.606u  ; fall trim 1.149, line x1.374 of the first cut for its load
XMGX2F GX2 gx2b VDDA VDDA sg13_lv_pmos w=11.45u l=0.13u ng=5 as=2.518p ad=2.518p ps=15.94u pd=15.94u  ; rise trim 1.073
CGX2B gx2b VSS 1.5f  ; estimate
CGX2W GX2 VSS 30f  ; estimate: route to the DAC

* GX1, 109 fF: 10 of switch gates, 69 of extracted line, 30 of route
XMGX1A gx1b tapl VDDA VDDA sg13_lv_pmos w=3.56u l=0.13u ng=2 as=1.211p ad=0.677p ps=8.486u pd=4.323u  ; NAND, skew trim 1.116
XMGX1B gx1b CR1 VDDA VDDA sg13_lv_pmos w=3.56u l=0.13u ng=2 as=1.211p ad=0.677p ps=8.486u pd=4.323u
XMGX1C gx1b tapl gx1m VSS sg13_lv_nmos w=3.68u l=0.13u ng=2 as=1.252p ad=0.6995p ps=8.723u pd=4.442u  ; TAP nearest the output
XMGX1D gx1m CR1 VSS VSS sg13_lv_nmos w=3.68u l=0.13u ng=2 as=1.252p ad=0.6995p ps=8.723u pd=4.442u
XMGX1E GX1 gx1b VSS VSS sg13_lv_nmos w=5.35u l=0.13u ng=3 as=1.285p ad=1.285p ps=8.574u pd=8.574u  ; fall trim 1.115, line x1.563 of the first cut for its load
XMGX1F GX1 gx1b VDDA VDDA sg13_lv_pmos w=10.29u l=0.13u ng=5 as=2.265p ad=2.265p ps=14.56u pd=14.56u  ; rise trim 1.072
CGX1B gx1b VSS 1.5f  ; estimate
CGX1W GX1 VSS 30f  ; estimate: route to the DAC

* GX0, 82 fF: 5 of switch gates, 47 of extracted line, 30 of route
XMGX0A gx0b tapl VDDA VDDA sg13_lv_pmos w=4.06u l=0.13u ng=2 as=1.379p ad=0.7707p ps=9.473u pd=4.816u  ; NAND, skew trim 1.089
XMGX0B gx0b CR0 VDDA VDDA sg13_lv_pmos w=4.06u l=0.13u ng=2 as=1.379p ad=0.7707p ps=9.473u pd=4.816u
XMGX0C gx0b tapl gx0m VSS sg13_lv_nmos w=4.46u l=0.13u ng=2 as=1.516p ad=0.8472p ps=10.28u pd=5.219u  ; TAP nearest the output
XMGX0D gx0m CR0 VSS VSS sg13_lv_nmos w=4.46u l=0.13u ng=2 as=1.516p ad=0.8472p ps=10.28u pd=5.219u
XMGX0E GX0 gx0b VSS VSS sg13_lv_nmos w=5.32u l=0.13u ng=3 as=1.277p ad=1.277p ps=8.536u pd=8.536u  ; fall trim 0.955, line x2.133 of the first cut for its load
XMGX0F GX0 gx0b VDDA VDDA sg13_lv_pmos w=9.34u l=0.13u ng=5 as=2.055p ad=2.055p ps=13.41u pd=13.41u  ; rise trim 0.837
CGX0B gx0b VSS 1.5f  ; estimate
CGX0W GX0 VSS 30f  ; estimate: route to the DAC

.ends sf_drivers
