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
* load. The inverter's N and P and the NAND's N to P skew carry per-line trims, because
* the small lines carry mostly wire and the large ones mostly switch gates, whose
* capacitance moves with the corner. The trims centre rise, fall and conduction window
* of every line between slow_cold and fast_hot.

* GT7, 475 fF
XMGT7A gt7b tapl VDDA VDDA sg13_lv_pmos w=19.11u l=0.13u ng=8 as=4.348p ad=3.631p ps=27.53u pd=22.15u  ; NAND, skew trim 0.912
XMGT7B gt7b TH7 VDDA VDDA sg13_lv_pmos w=19.11u l=0.13u ng=8 as=4.348p ad=3.631p ps=27.53u pd=22.15u
XMGT7C gt7b tapl gt7m VSS sg13_lv_nmos w=16.83u l=0.13u ng=7 as=3.558p ad=3.558p ps=22.19u pd=22.19u  ; TAP nearest the output
XMGT7D gt7m TH7 VSS VSS sg13_lv_nmos w=16.83u l=0.13u ng=7 as=3.558p ad=3.558p ps=22.19u pd=22.19u
XMGT7E GT7 gt7b VSS VSS sg13_lv_nmos w=33.05u l=0.13u ng=14 as=6.988p ad=6.279p ps=43.69u pd=38.37u  ; fall trim 0.877
XMGT7F GT7 gt7b VDDA VDDA sg13_lv_pmos w=70.00u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u  ; rise trim 0.929
CGT7B gt7b VSS 1.5f  ; estimate
CGT7W GT7 VSS 30f  ; estimate: route to the DAC

* GT6, 257 fF
XMGT6A gt6b tapl VDDA VDDA sg13_lv_pmos w=10.70u l=0.13u ng=5 as=2.354p ad=2.354p ps=15.04u pd=15.04u  ; NAND, skew trim 0.925
XMGT6B gt6b TH6 VDDA VDDA sg13_lv_pmos w=10.70u l=0.13u ng=5 as=2.354p ad=2.354p ps=15.04u pd=15.04u
XMGT6C gt6b tapl gt6m VSS sg13_lv_nmos w=9.57u l=0.13u ng=4 as=2.536p ad=1.818p ps=16.48u pd=11.09u  ; TAP nearest the output
XMGT6D gt6m TH6 VSS VSS sg13_lv_nmos w=9.57u l=0.13u ng=4 as=2.536p ad=1.818p ps=16.48u pd=11.09u
XMGT6E GT6 gt6b VSS VSS sg13_lv_nmos w=18.34u l=0.13u ng=8 as=4.172p ad=3.485p ps=26.56u pd=21.38u  ; fall trim 0.898
XMGT6F GT6 gt6b VDDA VDDA sg13_lv_pmos w=38.32u l=0.13u ng=16 as=7.999p ad=7.281p ps=49.79u pd=44.4u  ; rise trim 0.938
CGT6B gt6b VSS 1.5f  ; estimate
CGT6W GT6 VSS 30f  ; estimate: route to the DAC

* GT5, 149 fF
XMGT5A gt5b tapl VDDA VDDA sg13_lv_pmos w=6.56u l=0.13u ng=3 as=1.574p ad=1.574p ps=10.19u pd=10.19u  ; NAND, skew trim 0.954
XMGT5B gt5b TH5 VDDA VDDA sg13_lv_pmos w=6.56u l=0.13u ng=3 as=1.574p ad=1.574p ps=10.19u pd=10.19u
XMGT5C gt5b tapl gt5m VSS sg13_lv_nmos w=6.11u l=0.13u ng=3 as=1.466p ad=1.466p ps=9.587u pd=9.587u  ; TAP nearest the output
XMGT5D gt5m TH5 VSS VSS sg13_lv_nmos w=6.11u l=0.13u ng=3 as=1.466p ad=1.466p ps=9.587u pd=9.587u
XMGT5E GT5 gt5b VSS VSS sg13_lv_nmos w=11.08u l=0.13u ng=5 as=2.438p ad=2.438p ps=15.5u pd=15.5u  ; fall trim 0.939
XMGT5F GT5 gt5b VDDA VDDA sg13_lv_pmos w=22.68u l=0.13u ng=10 as=4.99p ad=4.309p ps=31.62u pd=26.48u  ; rise trim 0.961
CGT5B gt5b VSS 1.5f  ; estimate
CGT5W GT5 VSS 30f  ; estimate: route to the DAC

* GT4, 94 fF
XMGT4A gt4b tapl VDDA VDDA sg13_lv_pmos w=4.42u l=0.13u ng=2 as=1.503p ad=0.8398p ps=10.2u pd=5.18u  ; NAND, skew trim 0.980
XMGT4B gt4b TH4 VDDA VDDA sg13_lv_pmos w=4.42u l=0.13u ng=2 as=1.503p ad=0.8398p ps=10.2u pd=5.18u
XMGT4C gt4b tapl gt4m VSS sg13_lv_nmos w=4.29u l=0.13u ng=2 as=1.459p ad=0.8151p ps=9.94u pd=5.05u  ; TAP nearest the output
XMGT4D gt4m TH4 VSS VSS sg13_lv_nmos w=4.29u l=0.13u ng=2 as=1.459p ad=0.8151p ps=9.94u pd=5.05u
XMGT4E GT4 gt4b VSS VSS sg13_lv_nmos w=7.30u l=0.13u ng=3 as=1.752p ad=1.752p ps=11.17u pd=11.17u  ; fall trim 0.975
XMGT4F GT4 gt4b VDDA VDDA sg13_lv_pmos w=14.75u l=0.13u ng=6 as=3.54p ad=2.803p ps=22.55u pd=17.03u  ; rise trim 0.985
CGT4B gt4b VSS 1.5f  ; estimate
CGT4W GT4 VSS 30f  ; estimate: route to the DAC

* GT3, 68 fF
XMGT3A gt3b tapl VDDA VDDA sg13_lv_pmos w=3.43u l=0.13u ng=2 as=1.166p ad=0.6517p ps=8.22u pd=4.19u  ; NAND, skew trim 1.035
XMGT3B gt3b TH3 VDDA VDDA sg13_lv_pmos w=3.43u l=0.13u ng=2 as=1.166p ad=0.6517p ps=8.22u pd=4.19u
XMGT3C gt3b tapl gt3m VSS sg13_lv_nmos w=3.56u l=0.13u ng=2 as=1.21p ad=0.6764p ps=8.48u pd=4.32u  ; TAP nearest the output
XMGT3D gt3m TH3 VSS VSS sg13_lv_nmos w=3.56u l=0.13u ng=2 as=1.21p ad=0.6764p ps=8.48u pd=4.32u
XMGT3E GT3 gt3b VSS VSS sg13_lv_nmos w=5.64u l=0.13u ng=3 as=1.354p ad=1.354p ps=8.96u pd=8.96u  ; fall trim 1.047
XMGT3F GT3 gt3b VDDA VDDA sg13_lv_pmos w=10.92u l=0.13u ng=5 as=2.402p ad=2.402p ps=15.3u pd=15.3u  ; rise trim 1.015
CGT3B gt3b VSS 1.5f  ; estimate
CGT3W GT3 VSS 30f  ; estimate: route to the DAC

* GT2, 55 fF
XMGT2A gt2b tapl VDDA VDDA sg13_lv_pmos w=2.85u l=0.13u ng=2 as=0.969p ad=0.5415p ps=7.06u pd=3.61u  ; NAND, skew trim 1.076
XMGT2B gt2b TH2 VDDA VDDA sg13_lv_pmos w=2.85u l=0.13u ng=2 as=0.969p ad=0.5415p ps=7.06u pd=3.61u
XMGT2C gt2b tapl gt2m VSS sg13_lv_nmos w=3.18u l=0.13u ng=2 as=1.081p ad=0.6042p ps=7.72u pd=3.94u  ; TAP nearest the output
XMGT2D gt2m TH2 VSS VSS sg13_lv_nmos w=3.18u l=0.13u ng=2 as=1.081p ad=0.6042p ps=7.72u pd=3.94u
XMGT2E GT2 gt2b VSS VSS sg13_lv_nmos w=4.67u l=0.13u ng=2 as=1.588p ad=0.8873p ps=10.7u pd=5.43u  ; fall trim 1.078
XMGT2F GT2 gt2b VDDA VDDA sg13_lv_pmos w=9.00u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u  ; rise trim 1.039
CGT2B gt2b VSS 1.5f  ; estimate
CGT2W GT2 VSS 30f  ; estimate: route to the DAC

* GT1, 48 fF
XMGT1A gt1b tapl VDDA VDDA sg13_lv_pmos w=2.68u l=0.13u ng=2 as=0.9112p ad=0.5092p ps=6.72u pd=3.44u  ; NAND, skew trim 1.059
XMGT1B gt1b TH1 VDDA VDDA sg13_lv_pmos w=2.68u l=0.13u ng=2 as=0.9112p ad=0.5092p ps=6.72u pd=3.44u
XMGT1C gt1b tapl gt1m VSS sg13_lv_nmos w=2.92u l=0.13u ng=2 as=0.9928p ad=0.5548p ps=7.2u pd=3.68u  ; TAP nearest the output
XMGT1D gt1m TH1 VSS VSS sg13_lv_nmos w=2.92u l=0.13u ng=2 as=0.9928p ad=0.5548p ps=7.2u pd=3.68u
XMGT1E GT1 gt1b VSS VSS sg13_lv_nmos w=4.17u l=0.13u ng=2 as=1.418p ad=0.7923p ps=9.7u pd=4.93u  ; fall trim 1.098
XMGT1F GT1 gt1b VDDA VDDA sg13_lv_pmos w=8.13u l=0.13u ng=4 as=2.154p ad=1.545p ps=14.32u pd=9.65u  ; rise trim 1.069
CGT1B gt1b VSS 1.5f  ; estimate
CGT1W GT1 VSS 30f  ; estimate: route to the DAC

* GT0, 45 fF
XMGT0A gt0b tapl VDDA VDDA sg13_lv_pmos w=2.54u l=0.13u ng=2 as=0.8636p ad=0.4826p ps=6.44u pd=3.3u  ; NAND, skew trim 1.075
XMGT0B gt0b TH0 VDDA VDDA sg13_lv_pmos w=2.54u l=0.13u ng=2 as=0.8636p ad=0.4826p ps=6.44u pd=3.3u
XMGT0C gt0b tapl gt0m VSS sg13_lv_nmos w=2.83u l=0.13u ng=2 as=0.9622p ad=0.5377p ps=7.02u pd=3.59u  ; TAP nearest the output
XMGT0D gt0m TH0 VSS VSS sg13_lv_nmos w=2.83u l=0.13u ng=2 as=0.9622p ad=0.5377p ps=7.02u pd=3.59u
XMGT0E GT0 gt0b VSS VSS sg13_lv_nmos w=3.96u l=0.13u ng=2 as=1.346p ad=0.7524p ps=9.28u pd=4.72u  ; fall trim 1.119
XMGT0F GT0 gt0b VDDA VDDA sg13_lv_pmos w=7.62u l=0.13u ng=4 as=2.019p ad=1.448p ps=13.55u pd=9.14u  ; rise trim 1.076
CGT0B gt0b VSS 1.5f  ; estimate
CGT0W GT0 VSS 30f  ; estimate: route to the DAC

* GX7, 475 fF
XMGX7A gx7b tapl VDDA VDDA sg13_lv_pmos w=19.11u l=0.13u ng=8 as=4.348p ad=3.631p ps=27.53u pd=22.15u  ; NAND, skew trim 0.912
XMGX7B gx7b CR7 VDDA VDDA sg13_lv_pmos w=19.11u l=0.13u ng=8 as=4.348p ad=3.631p ps=27.53u pd=22.15u
XMGX7C gx7b tapl gx7m VSS sg13_lv_nmos w=16.83u l=0.13u ng=7 as=3.558p ad=3.558p ps=22.19u pd=22.19u  ; TAP nearest the output
XMGX7D gx7m CR7 VSS VSS sg13_lv_nmos w=16.83u l=0.13u ng=7 as=3.558p ad=3.558p ps=22.19u pd=22.19u
XMGX7E GX7 gx7b VSS VSS sg13_lv_nmos w=33.05u l=0.13u ng=14 as=6.988p ad=6.279p ps=43.69u pd=38.37u  ; fall trim 0.877
XMGX7F GX7 gx7b VDDA VDDA sg13_lv_pmos w=70.00u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u  ; rise trim 0.929
CGX7B gx7b VSS 1.5f  ; estimate
CGX7W GX7 VSS 30f  ; estimate: route to the DAC

* GX6, 257 fF
XMGX6A gx6b tapl VDDA VDDA sg13_lv_pmos w=10.70u l=0.13u ng=5 as=2.354p ad=2.354p ps=15.04u pd=15.04u  ; NAND, skew trim 0.925
XMGX6B gx6b CR6 VDDA VDDA sg13_lv_pmos w=10.70u l=0.13u ng=5 as=2.354p ad=2.354p ps=15.04u pd=15.04u
XMGX6C gx6b tapl gx6m VSS sg13_lv_nmos w=9.57u l=0.13u ng=4 as=2.536p ad=1.818p ps=16.48u pd=11.09u  ; TAP nearest the output
XMGX6D gx6m CR6 VSS VSS sg13_lv_nmos w=9.57u l=0.13u ng=4 as=2.536p ad=1.818p ps=16.48u pd=11.09u
XMGX6E GX6 gx6b VSS VSS sg13_lv_nmos w=18.34u l=0.13u ng=8 as=4.172p ad=3.485p ps=26.56u pd=21.38u  ; fall trim 0.898
XMGX6F GX6 gx6b VDDA VDDA sg13_lv_pmos w=38.32u l=0.13u ng=16 as=7.999p ad=7.281p ps=49.79u pd=44.4u  ; rise trim 0.938
CGX6B gx6b VSS 1.5f  ; estimate
CGX6W GX6 VSS 30f  ; estimate: route to the DAC

* GX5, 149 fF
XMGX5A gx5b tapl VDDA VDDA sg13_lv_pmos w=6.56u l=0.13u ng=3 as=1.574p ad=1.574p ps=10.19u pd=10.19u  ; NAND, skew trim 0.954
XMGX5B gx5b CR5 VDDA VDDA sg13_lv_pmos w=6.56u l=0.13u ng=3 as=1.574p ad=1.574p ps=10.19u pd=10.19u
XMGX5C gx5b tapl gx5m VSS sg13_lv_nmos w=6.11u l=0.13u ng=3 as=1.466p ad=1.466p ps=9.587u pd=9.587u  ; TAP nearest the output
XMGX5D gx5m CR5 VSS VSS sg13_lv_nmos w=6.11u l=0.13u ng=3 as=1.466p ad=1.466p ps=9.587u pd=9.587u
XMGX5E GX5 gx5b VSS VSS sg13_lv_nmos w=11.08u l=0.13u ng=5 as=2.438p ad=2.438p ps=15.5u pd=15.5u  ; fall trim 0.939
XMGX5F GX5 gx5b VDDA VDDA sg13_lv_pmos w=22.68u l=0.13u ng=10 as=4.99p ad=4.309p ps=31.62u pd=26.48u  ; rise trim 0.961
CGX5B gx5b VSS 1.5f  ; estimate
CGX5W GX5 VSS 30f  ; estimate: route to the DAC

* GX4, 94 fF
XMGX4A gx4b tapl VDDA VDDA sg13_lv_pmos w=4.42u l=0.13u ng=2 as=1.503p ad=0.8398p ps=10.2u pd=5.18u  ; NAND, skew trim 0.980
XMGX4B gx4b CR4 VDDA VDDA sg13_lv_pmos w=4.42u l=0.13u ng=2 as=1.503p ad=0.8398p ps=10.2u pd=5.18u
XMGX4C gx4b tapl gx4m VSS sg13_lv_nmos w=4.29u l=0.13u ng=2 as=1.459p ad=0.8151p ps=9.94u pd=5.05u  ; TAP nearest the output
XMGX4D gx4m CR4 VSS VSS sg13_lv_nmos w=4.29u l=0.13u ng=2 as=1.459p ad=0.8151p ps=9.94u pd=5.05u
XMGX4E GX4 gx4b VSS VSS sg13_lv_nmos w=7.30u l=0.13u ng=3 as=1.752p ad=1.752p ps=11.17u pd=11.17u  ; fall trim 0.975
XMGX4F GX4 gx4b VDDA VDDA sg13_lv_pmos w=14.75u l=0.13u ng=6 as=3.54p ad=2.803p ps=22.55u pd=17.03u  ; rise trim 0.985
CGX4B gx4b VSS 1.5f  ; estimate
CGX4W GX4 VSS 30f  ; estimate: route to the DAC

* GX3, 68 fF
XMGX3A gx3b tapl VDDA VDDA sg13_lv_pmos w=3.43u l=0.13u ng=2 as=1.166p ad=0.6517p ps=8.22u pd=4.19u  ; NAND, skew trim 1.035
XMGX3B gx3b CR3 VDDA VDDA sg13_lv_pmos w=3.43u l=0.13u ng=2 as=1.166p ad=0.6517p ps=8.22u pd=4.19u
XMGX3C gx3b tapl gx3m VSS sg13_lv_nmos w=3.56u l=0.13u ng=2 as=1.21p ad=0.6764p ps=8.48u pd=4.32u  ; TAP nearest the output
XMGX3D gx3m CR3 VSS VSS sg13_lv_nmos w=3.56u l=0.13u ng=2 as=1.21p ad=0.6764p ps=8.48u pd=4.32u
XMGX3E GX3 gx3b VSS VSS sg13_lv_nmos w=5.64u l=0.13u ng=3 as=1.354p ad=1.354p ps=8.96u pd=8.96u  ; fall trim 1.047
XMGX3F GX3 gx3b VDDA VDDA sg13_lv_pmos w=10.92u l=0.13u ng=5 as=2.402p ad=2.402p ps=15.3u pd=15.3u  ; rise trim 1.015
CGX3B gx3b VSS 1.5f  ; estimate
CGX3W GX3 VSS 30f  ; estimate: route to the DAC

* GX2, 55 fF
XMGX2A gx2b tapl VDDA VDDA sg13_lv_pmos w=2.85u l=0.13u ng=2 as=0.969p ad=0.5415p ps=7.06u pd=3.61u  ; NAND, skew trim 1.076
XMGX2B gx2b CR2 VDDA VDDA sg13_lv_pmos w=2.85u l=0.13u ng=2 as=0.969p ad=0.5415p ps=7.06u pd=3.61u
XMGX2C gx2b tapl gx2m VSS sg13_lv_nmos w=3.18u l=0.13u ng=2 as=1.081p ad=0.6042p ps=7.72u pd=3.94u  ; TAP nearest the output
XMGX2D gx2m CR2 VSS VSS sg13_lv_nmos w=3.18u l=0.13u ng=2 as=1.081p ad=0.6042p ps=7.72u pd=3.94u
XMGX2E GX2 gx2b VSS VSS sg13_lv_nmos w=4.67u l=0.13u ng=2 as=1.588p ad=0.8873p ps=10.7u pd=5.43u  ; fall trim 1.078
XMGX2F GX2 gx2b VDDA VDDA sg13_lv_pmos w=9.00u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u  ; rise trim 1.039
CGX2B gx2b VSS 1.5f  ; estimate
CGX2W GX2 VSS 30f  ; estimate: route to the DAC

* GX1, 48 fF
XMGX1A gx1b tapl VDDA VDDA sg13_lv_pmos w=2.68u l=0.13u ng=2 as=0.9112p ad=0.5092p ps=6.72u pd=3.44u  ; NAND, skew trim 1.059
XMGX1B gx1b CR1 VDDA VDDA sg13_lv_pmos w=2.68u l=0.13u ng=2 as=0.9112p ad=0.5092p ps=6.72u pd=3.44u
XMGX1C gx1b tapl gx1m VSS sg13_lv_nmos w=2.92u l=0.13u ng=2 as=0.9928p ad=0.5548p ps=7.2u pd=3.68u  ; TAP nearest the output
XMGX1D gx1m CR1 VSS VSS sg13_lv_nmos w=2.92u l=0.13u ng=2 as=0.9928p ad=0.5548p ps=7.2u pd=3.68u
XMGX1E GX1 gx1b VSS VSS sg13_lv_nmos w=4.17u l=0.13u ng=2 as=1.418p ad=0.7923p ps=9.7u pd=4.93u  ; fall trim 1.098
XMGX1F GX1 gx1b VDDA VDDA sg13_lv_pmos w=8.13u l=0.13u ng=4 as=2.154p ad=1.545p ps=14.32u pd=9.65u  ; rise trim 1.069
CGX1B gx1b VSS 1.5f  ; estimate
CGX1W GX1 VSS 30f  ; estimate: route to the DAC

* GX0, 45 fF
XMGX0A gx0b tapl VDDA VDDA sg13_lv_pmos w=2.54u l=0.13u ng=2 as=0.8636p ad=0.4826p ps=6.44u pd=3.3u  ; NAND, skew trim 1.075
XMGX0B gx0b CR0 VDDA VDDA sg13_lv_pmos w=2.54u l=0.13u ng=2 as=0.8636p ad=0.4826p ps=6.44u pd=3.3u
XMGX0C gx0b tapl gx0m VSS sg13_lv_nmos w=2.83u l=0.13u ng=2 as=0.9622p ad=0.5377p ps=7.02u pd=3.59u  ; TAP nearest the output
XMGX0D gx0m CR0 VSS VSS sg13_lv_nmos w=2.83u l=0.13u ng=2 as=0.9622p ad=0.5377p ps=7.02u pd=3.59u
XMGX0E GX0 gx0b VSS VSS sg13_lv_nmos w=3.96u l=0.13u ng=2 as=1.346p ad=0.7524p ps=9.28u pd=4.72u  ; fall trim 1.119
XMGX0F GX0 gx0b VDDA VDDA sg13_lv_pmos w=7.62u l=0.13u ng=4 as=2.019p ad=1.448p ps=13.55u pd=9.14u  ; rise trim 1.076
CGX0B gx0b VSS 1.5f  ; estimate
CGX0W GX0 VSS 30f  ; estimate: route to the DAC

.ends sf_drivers
