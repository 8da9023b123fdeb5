* Gated switch drivers
.subckt sf_drivers TAP RST TH7 TH6 TH5 TH4 TH3 TH2 TH1 TH0 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0 GT7 GT6 GT5 GT4 GT3 GT2 GT1 GT0 GX7 GX6 GX5 GX4 GX3 GX2 GX1 GX0 GR VDDA VSS

* TAP buffer
XMTA1N tapb TAP VSS VSS sg13_lv_nmos w=5.35u l=0.13u ng=3 as=1.284p ad=1.284p ps=8.573u pd=8.573u  ; fanout 4.0 from the pin
XMTA1P tapb TAP VDDA VDDA sg13_lv_pmos w=10.70u l=0.13u ng=5 as=2.354p ad=2.354p ps=15.04u pd=15.04u
XMTA2N tapl tapb VSS VSS sg13_lv_nmos w=21.40u l=0.13u ng=9 as=4.423p ad=4.423p ps=27.5u pd=27.5u  ; 308 fF of NAND inputs and spine
XMTA2P tapl tapb VDDA VDDA sg13_lv_pmos w=42.80u l=0.13u ng=18 as=8.845p ad=8.132p ps=55u pd=49.64u
CTAPW tapl VSS 40f  ; estimate: TAP spine along both driver columns
CTAPB tapb VSS 2f  ; estimate

* reset line
XMRS1N rstb RST VSS VSS sg13_lv_nmos w=5.32u l=0.13u ng=3 as=1.277p ad=1.277p ps=8.533u pd=8.533u
XMRS1P rstb RST VDDA VDDA sg13_lv_pmos w=10.63u l=0.13u ng=5 as=2.339p ad=2.339p ps=14.96u pd=14.96u
XMRS2N GR rstb VSS VSS sg13_lv_nmos w=21.26u l=0.13u ng=9 as=4.394p ad=4.394p ps=27.34u pd=27.34u  ; about 306 fF of reset switches and route
XMRS2P GR rstb VDDA VDDA sg13_lv_pmos w=42.53u l=0.13u ng=18 as=8.79p ad=8.081p ps=54.7u pd=49.37u
CRSB rstb VSS 2f  ; estimate
CGRW GR VSS 40f  ; estimate: route to the bank's reset switches

* gate lines
* The last inverter of each line drives its load at a constant fanout. Its P and N
* and the NAND skew are trimmed per line so rise, fall and conduction windows match at
* slow_cold, tt and fast_hot, because the small lines carry mostly wire and the large
* ones mostly switch gates, whose capacitance moves with the corner.

* GT7, about 475 fF
XMGT7A gt7b tapl VDDA VDDA sg13_lv_pmos w=21.77u l=0.13u ng=9 as=4.499p ad=4.499p ps=27.91u pd=27.91u
XMGT7B gt7b TH7 VDDA VDDA sg13_lv_pmos w=21.77u l=0.13u ng=9 as=4.499p ad=4.499p ps=27.91u pd=27.91u
XMGT7C gt7b tapl gt7m VSS sg13_lv_nmos w=21.77u l=0.13u ng=9 as=4.499p ad=4.499p ps=27.91u pd=27.91u
XMGT7D gt7m TH7 VSS VSS sg13_lv_nmos w=21.77u l=0.13u ng=9 as=4.499p ad=4.499p ps=27.91u pd=27.91u
XMGT7E GT7 gt7b VSS VSS sg13_lv_nmos w=37.68u l=0.13u ng=16 as=7.866p ad=7.159p ps=49.07u pd=43.76u
XMGT7F GT7 gt7b VDDA VDDA sg13_lv_pmos w=75.37u l=0.13u ng=31 as=14.68p ad=14.68p ps=89.88u pd=89.88u
CGT7B gt7b VSS 1.5f  ; estimate
CGT7W GT7 VSS 30f  ; estimate: route to the DAC

* GT6, about 257 fF
XMGT6A gt6b tapl VDDA VDDA sg13_lv_pmos w=11.91u l=0.13u ng=5 as=2.62p ad=2.62p ps=16.49u pd=16.49u
XMGT6B gt6b TH6 VDDA VDDA sg13_lv_pmos w=11.91u l=0.13u ng=5 as=2.62p ad=2.62p ps=16.49u pd=16.49u
XMGT6C gt6b tapl gt6m VSS sg13_lv_nmos w=11.91u l=0.13u ng=5 as=2.62p ad=2.62p ps=16.49u pd=16.49u
XMGT6D gt6m TH6 VSS VSS sg13_lv_nmos w=11.91u l=0.13u ng=5 as=2.62p ad=2.62p ps=16.49u pd=16.49u
XMGT6E GT6 gt6b VSS VSS sg13_lv_nmos w=20.43u l=0.13u ng=9 as=4.222p ad=4.222p ps=26.42u pd=26.42u
XMGT6F GT6 gt6b VDDA VDDA sg13_lv_pmos w=40.86u l=0.13u ng=17 as=8.124p ad=8.124p ps=50.02u pd=50.02u
CGT6B gt6b VSS 1.5f  ; estimate
CGT6W GT6 VSS 30f  ; estimate: route to the DAC

* GT5, about 149 fF
XMGT5A gt5b tapl VDDA VDDA sg13_lv_pmos w=6.98u l=0.13u ng=3 as=1.675p ad=1.675p ps=10.75u pd=10.75u
XMGT5B gt5b TH5 VDDA VDDA sg13_lv_pmos w=6.98u l=0.13u ng=3 as=1.675p ad=1.675p ps=10.75u pd=10.75u
XMGT5C gt5b tapl gt5m VSS sg13_lv_nmos w=6.98u l=0.13u ng=3 as=1.675p ad=1.675p ps=10.75u pd=10.75u
XMGT5D gt5m TH5 VSS VSS sg13_lv_nmos w=6.98u l=0.13u ng=3 as=1.675p ad=1.675p ps=10.75u pd=10.75u
XMGT5E GT5 gt5b VSS VSS sg13_lv_nmos w=11.80u l=0.13u ng=5 as=2.596p ad=2.596p ps=16.36u pd=16.36u
XMGT5F GT5 gt5b VDDA VDDA sg13_lv_pmos w=23.60u l=0.13u ng=10 as=5.192p ad=4.484p ps=32.72u pd=27.4u
CGT5B gt5b VSS 1.5f  ; estimate
CGT5W GT5 VSS 30f  ; estimate: route to the DAC

* GT4, about 94 fF
XMGT4A gt4b tapl VDDA VDDA sg13_lv_pmos w=4.51u l=0.13u ng=2 as=1.533p ad=0.8569p ps=10.38u pd=5.27u
XMGT4B gt4b TH4 VDDA VDDA sg13_lv_pmos w=4.51u l=0.13u ng=2 as=1.533p ad=0.8569p ps=10.38u pd=5.27u
XMGT4C gt4b tapl gt4m VSS sg13_lv_nmos w=4.51u l=0.13u ng=2 as=1.533p ad=0.8569p ps=10.38u pd=5.27u
XMGT4D gt4m TH4 VSS VSS sg13_lv_nmos w=4.51u l=0.13u ng=2 as=1.533p ad=0.8569p ps=10.38u pd=5.27u
XMGT4E GT4 gt4b VSS VSS sg13_lv_nmos w=7.48u l=0.13u ng=3 as=1.795p ad=1.795p ps=11.41u pd=11.41u
XMGT4F GT4 gt4b VDDA VDDA sg13_lv_pmos w=14.97u l=0.13u ng=6 as=3.593p ad=2.844p ps=22.84u pd=17.25u
CGT4B gt4b VSS 1.5f  ; estimate
CGT4W GT4 VSS 30f  ; estimate: route to the DAC

* GT3, about 68 fF
XMGT3A gt3b tapl VDDA VDDA sg13_lv_pmos w=3.31u l=0.13u ng=2 as=1.125p ad=0.6289p ps=7.98u pd=4.07u
XMGT3B gt3b TH3 VDDA VDDA sg13_lv_pmos w=3.31u l=0.13u ng=2 as=1.125p ad=0.6289p ps=7.98u pd=4.07u
XMGT3C gt3b tapl gt3m VSS sg13_lv_nmos w=3.31u l=0.13u ng=2 as=1.125p ad=0.6289p ps=7.98u pd=4.07u
XMGT3D gt3m TH3 VSS VSS sg13_lv_nmos w=3.31u l=0.13u ng=2 as=1.125p ad=0.6289p ps=7.98u pd=4.07u
XMGT3E GT3 gt3b VSS VSS sg13_lv_nmos w=5.38u l=0.13u ng=3 as=1.291p ad=1.291p ps=8.613u pd=8.613u
XMGT3F GT3 gt3b VDDA VDDA sg13_lv_pmos w=10.76u l=0.13u ng=5 as=2.367p ad=2.367p ps=15.11u pd=15.11u
CGT3B gt3b VSS 1.5f  ; estimate
CGT3W GT3 VSS 30f  ; estimate: route to the DAC

* GT2, about 55 fF
XMGT2A gt2b tapl VDDA VDDA sg13_lv_pmos w=2.71u l=0.13u ng=2 as=0.9214p ad=0.5149p ps=6.78u pd=3.47u
XMGT2B gt2b TH2 VDDA VDDA sg13_lv_pmos w=2.71u l=0.13u ng=2 as=0.9214p ad=0.5149p ps=6.78u pd=3.47u
XMGT2C gt2b tapl gt2m VSS sg13_lv_nmos w=2.71u l=0.13u ng=2 as=0.9214p ad=0.5149p ps=6.78u pd=3.47u
XMGT2D gt2m TH2 VSS VSS sg13_lv_nmos w=2.71u l=0.13u ng=2 as=0.9214p ad=0.5149p ps=6.78u pd=3.47u
XMGT2E GT2 gt2b VSS VSS sg13_lv_nmos w=4.33u l=0.13u ng=2 as=1.472p ad=0.8227p ps=10.02u pd=5.09u
XMGT2F GT2 gt2b VDDA VDDA sg13_lv_pmos w=8.67u l=0.13u ng=4 as=2.298p ad=1.647p ps=15.12u pd=10.19u
CGT2B gt2b VSS 1.5f  ; estimate
CGT2W GT2 VSS 30f  ; estimate: route to the DAC

* GT1, about 48 fF
XMGT1A gt1b tapl VDDA VDDA sg13_lv_pmos w=2.41u l=0.13u ng=1 as=0.8194p ad=0.8194p ps=5.5u pd=5.5u
XMGT1B gt1b TH1 VDDA VDDA sg13_lv_pmos w=2.41u l=0.13u ng=1 as=0.8194p ad=0.8194p ps=5.5u pd=5.5u
XMGT1C gt1b tapl gt1m VSS sg13_lv_nmos w=2.41u l=0.13u ng=1 as=0.8194p ad=0.8194p ps=5.5u pd=5.5u
XMGT1D gt1m TH1 VSS VSS sg13_lv_nmos w=2.41u l=0.13u ng=1 as=0.8194p ad=0.8194p ps=5.5u pd=5.5u
XMGT1E GT1 gt1b VSS VSS sg13_lv_nmos w=3.80u l=0.13u ng=2 as=1.292p ad=0.722p ps=8.96u pd=4.56u
XMGT1F GT1 gt1b VDDA VDDA sg13_lv_pmos w=7.60u l=0.13u ng=4 as=2.014p ad=1.444p ps=13.52u pd=9.12u
CGT1B gt1b VSS 1.5f  ; estimate
CGT1W GT1 VSS 30f  ; estimate: route to the DAC

* GT0, about 45 fF
XMGT0A gt0b tapl VDDA VDDA sg13_lv_pmos w=2.26u l=0.13u ng=1 as=0.7684p ad=0.7684p ps=5.2u pd=5.2u
XMGT0B gt0b TH0 VDDA VDDA sg13_lv_pmos w=2.26u l=0.13u ng=1 as=0.7684p ad=0.7684p ps=5.2u pd=5.2u
XMGT0C gt0b tapl gt0m VSS sg13_lv_nmos w=2.26u l=0.13u ng=1 as=0.7684p ad=0.7684p ps=5.2u pd=5.2u
XMGT0D gt0m TH0 VSS VSS sg13_lv_nmos w=2.26u l=0.13u ng=1 as=0.7684p ad=0.7684p ps=5.2u pd=5.2u
XMGT0E GT0 gt0b VSS VSS sg13_lv_nmos w=3.54u l=0.13u ng=2 as=1.204p ad=0.6726p ps=8.44u pd=4.3u
XMGT0F GT0 gt0b VDDA VDDA sg13_lv_pmos w=7.08u l=0.13u ng=3 as=1.699p ad=1.699p ps=10.88u pd=10.88u
CGT0B gt0b VSS 1.5f  ; estimate
CGT0W GT0 VSS 30f  ; estimate: route to the DAC

* GX7, about 475 fF
XMGX7A gx7b tapl VDDA VDDA sg13_lv_pmos w=21.77u l=0.13u ng=9 as=4.499p ad=4.499p ps=27.91u pd=27.91u
XMGX7B gx7b CR7 VDDA VDDA sg13_lv_pmos w=21.77u l=0.13u ng=9 as=4.499p ad=4.499p ps=27.91u pd=27.91u
XMGX7C gx7b tapl gx7m VSS sg13_lv_nmos w=21.77u l=0.13u ng=9 as=4.499p ad=4.499p ps=27.91u pd=27.91u
XMGX7D gx7m CR7 VSS VSS sg13_lv_nmos w=21.77u l=0.13u ng=9 as=4.499p ad=4.499p ps=27.91u pd=27.91u
XMGX7E GX7 gx7b VSS VSS sg13_lv_nmos w=37.68u l=0.13u ng=16 as=7.866p ad=7.159p ps=49.07u pd=43.76u
XMGX7F GX7 gx7b VDDA VDDA sg13_lv_pmos w=75.37u l=0.13u ng=31 as=14.68p ad=14.68p ps=89.88u pd=89.88u
CGX7B gx7b VSS 1.5f  ; estimate
CGX7W GX7 VSS 30f  ; estimate: route to the DAC

* GX6, about 257 fF
XMGX6A gx6b tapl VDDA VDDA sg13_lv_pmos w=11.91u l=0.13u ng=5 as=2.62p ad=2.62p ps=16.49u pd=16.49u
XMGX6B gx6b CR6 VDDA VDDA sg13_lv_pmos w=11.91u l=0.13u ng=5 as=2.62p ad=2.62p ps=16.49u pd=16.49u
XMGX6C gx6b tapl gx6m VSS sg13_lv_nmos w=11.91u l=0.13u ng=5 as=2.62p ad=2.62p ps=16.49u pd=16.49u
XMGX6D gx6m CR6 VSS VSS sg13_lv_nmos w=11.91u l=0.13u ng=5 as=2.62p ad=2.62p ps=16.49u pd=16.49u
XMGX6E GX6 gx6b VSS VSS sg13_lv_nmos w=20.43u l=0.13u ng=9 as=4.222p ad=4.222p ps=26.42u pd=26.42u
XMGX6F GX6 gx6b VDDA VDDA sg13_lv_pmos w=40.86u l=0.13u ng=17 as=8.124p ad=8.124p ps=50.02u pd=50.02u
CGX6B gx6b VSS 1.5f  ; estimate
CGX6W GX6 VSS 30f  ; estimate: route to the DAC

* GX5, about 149 fF
XMGX5A gx5b tapl VDDA VDDA sg13_lv_pmos w=6.98u l=0.13u ng=3 as=1.675p ad=1.675p ps=10.75u pd=10.75u
XMGX5B gx5b CR5 VDDA VDDA sg13_lv_pmos w=6.98u l=0.13u ng=3 as=1.675p ad=1.675p ps=10.75u pd=10.75u
XMGX5C gx5b tapl gx5m VSS sg13_lv_nmos w=6.98u l=0.13u ng=3 as=1.675p ad=1.675p ps=10.75u pd=10.75u
XMGX5D gx5m CR5 VSS VSS sg13_lv_nmos w=6.98u l=0.13u ng=3 as=1.675p ad=1.675p ps=10.75u pd=10.75u
XMGX5E GX5 gx5b VSS VSS sg13_lv_nmos w=11.80u l=0.13u ng=5 as=2.596p ad=2.596p ps=16.36u pd=16.36u
XMGX5F GX5 gx5b VDDA VDDA sg13_lv_pmos w=23.60u l=0.13u ng=10 as=5.192p ad=4.484p ps=32.72u pd=27.4u
CGX5B gx5b VSS 1.5f  ; estimate
CGX5W GX5 VSS 30f  ; estimate: route to the DAC

* GX4, about 94 fF
XMGX4A gx4b tapl VDDA VDDA sg13_lv_pmos w=4.51u l=0.13u ng=2 as=1.533p ad=0.8569p ps=10.38u pd=5.27u
XMGX4B gx4b CR4 VDDA VDDA sg13_lv_pmos w=4.51u l=0.13u ng=2 as=1.533p ad=0.8569p ps=10.38u pd=5.27u
XMGX4C gx4b tapl gx4m VSS sg13_lv_nmos w=4.51u l=0.13u ng=2 as=1.533p ad=0.8569p ps=10.38u pd=5.27u
XMGX4D gx4m CR4 VSS VSS sg13_lv_nmos w=4.51u l=0.13u ng=2 as=1.533p ad=0.8569p ps=10.38u pd=5.27u
XMGX4E GX4 gx4b VSS VSS sg13_lv_nmos w=7.48u l=0.13u ng=3 as=1.795p ad=1.795p ps=11.41u pd=11.41u
XMGX4F GX4 gx4b VDDA VDDA sg13_lv_pmos w=14.97u l=0.13u ng=6 as=3.593p ad=2.844p ps=22.84u pd=17.25u
CGX4B gx4b VSS 1.5f  ; estimate
CGX4W GX4 VSS 30f  ; estimate: route to the DAC

* GX3, about 68 fF
XMGX3A gx3b tapl VDDA VDDA sg13_lv_pmos w=3.31u l=0.13u ng=2 as=1.125p ad=0.6289p ps=7.98u pd=4.07u
XMGX3B gx3b CR3 VDDA VDDA sg13_lv_pmos w=3.31u l=0.13u ng=2 as=1.125p ad=0.6289p ps=7.98u pd=4.07u
XMGX3C gx3b tapl gx3m VSS sg13_lv_nmos w=3.31u l=0.13u ng=2 as=1.125p ad=0.6289p ps=7.98u pd=4.07u
XMGX3D gx3m CR3 VSS VSS sg13_lv_nmos w=3.31u l=0.13u ng=2 as=1.125p ad=0.6289p ps=7.98u pd=4.07u
XMGX3E GX3 gx3b VSS VSS sg13_lv_nmos w=5.38u l=0.13u ng=3 as=1.291p ad=1.291p ps=8.613u pd=8.613u
XMGX3F GX3 gx3b VDDA VDDA sg13_lv_pmos w=10.76u l=0.13u ng=5 as=2.367p ad=2.367p ps=15.11u pd=15.11u
CGX3B gx3b VSS 1.5f  ; estimate
CGX3W GX3 VSS 30f  ; estimate: route to the DAC

* GX2, about 55 fF
XMGX2A gx2b tapl VDDA VDDA sg13_lv_pmos w=2.71u l=0.13u ng=2 as=0.9214p ad=0.5149p ps=6.78u pd=3.47u
XMGX2B gx2b CR2 VDDA VDDA sg13_lv_pmos w=2.71u l=0.13u ng=2 as=0.9214p ad=0.5149p ps=6.78u pd=3.47u
XMGX2C gx2b tapl gx2m VSS sg13_lv_nmos w=2.71u l=0.13u ng=2 as=0.9214p ad=0.5149p ps=6.78u pd=3.47u
XMGX2D gx2m CR2 VSS VSS sg13_lv_nmos w=2.71u l=0.13u ng=2 as=0.9214p ad=0.5149p ps=6.78u pd=3.47u
XMGX2E GX2 gx2b VSS VSS sg13_lv_nmos w=4.33u l=0.13u ng=2 as=1.472p ad=0.8227p ps=10.02u pd=5.09u
XMGX2F GX2 gx2b VDDA VDDA sg13_lv_pmos w=8.67u l=0.13u ng=4 as=2.298p ad=1.647p ps=15.12u pd=10.19u
CGX2B gx2b VSS 1.5f  ; estimate
CGX2W GX2 VSS 30f  ; estimate: route to the DAC

* GX1, about 48 fF
XMGX1A gx1b tapl VDDA VDDA sg13_lv_pmos w=2.41u l=0.13u ng=1 as=0.8194p ad=0.8194p ps=5.5u pd=5.5u
XMGX1B gx1b CR1 VDDA VDDA sg13_lv_pmos w=2.41u l=0.13u ng=1 as=0.8194p ad=0.8194p ps=5.5u pd=5.5u
XMGX1C gx1b tapl gx1m VSS sg13_lv_nmos w=2.41u l=0.13u ng=1 as=0.8194p ad=0.8194p ps=5.5u pd=5.5u
XMGX1D gx1m CR1 VSS VSS sg13_lv_nmos w=2.41u l=0.13u ng=1 as=0.8194p ad=0.8194p ps=5.5u pd=5.5u
XMGX1E GX1 gx1b VSS VSS sg13_lv_nmos w=3.80u l=0.13u ng=2 as=1.292p ad=0.722p ps=8.96u pd=4.56u
XMGX1F GX1 gx1b VDDA VDDA sg13_lv_pmos w=7.60u l=0.13u ng=4 as=2.014p ad=1.444p ps=13.52u pd=9.12u
CGX1B gx1b VSS 1.5f  ; estimate
CGX1W GX1 VSS 30f  ; estimate: route to the DAC

* GX0, about 45 fF
XMGX0A gx0b tapl VDDA VDDA sg13_lv_pmos w=2.26u l=0.13u ng=1 as=0.7684p ad=0.7684p ps=5.2u pd=5.2u
XMGX0B gx0b CR0 VDDA VDDA sg13_lv_pmos w=2.26u l=0.13u ng=1 as=0.7684p ad=0.7684p ps=5.2u pd=5.2u
XMGX0C gx0b tapl gx0m VSS sg13_lv_nmos w=2.26u l=0.13u ng=1 as=0.7684p ad=0.7684p ps=5.2u pd=5.2u
XMGX0D gx0m CR0 VSS VSS sg13_lv_nmos w=2.26u l=0.13u ng=1 as=0.7684p ad=0.7684p ps=5.2u pd=5.2u
XMGX0E GX0 gx0b VSS VSS sg13_lv_nmos w=3.54u l=0.13u ng=2 as=1.204p ad=0.6726p ps=8.44u pd=4.3u
XMGX0F GX0 gx0b VDDA VDDA sg13_lv_pmos w=7.08u l=0.13u ng=3 as=1.699p ad=1.699p ps=10.88u pd=10.88u
CGX0B gx0b VSS 1.5f  ; estimate
CGX0W GX0 VSS 30f  ; estimate: route to the DAC

.ends sf_drivers
