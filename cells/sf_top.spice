* screenfilter core

.subckt sf_top INP INN FOP FON OUTP OUTN VCM TAP RST
+ TH7 TH6 TH5 TH4 TH3 TH2 TH1 TH0 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0
+ BSEL4 BSEL3 BSEL2 BSEL1 BSEL0 IBIAS VDDA VSS

* switch drivers
Xdrivers TAP RST TH7 TH6 TH5 TH4 TH3 TH2 TH1 TH0 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0
+ GT7 GT6 GT5 GT4 GT3 GT2 GT1 GT0 GX7 GX6 GX5 GX4 GX3 GX2 GX1 GX0 GR VDDA VSS sf_drivers

* conductance DAC and mixer
Xdac INP INN OUTP OUTN GT7 GT6 GT5 GT4 GT3 GT2 GT1 GT0 GX7 GX6 GX5 GX4 GX3 GX2 GX1 GX0 VSS sf_dac

* hold bank
Xbank OUTP OUTN VCM GR BSEL4 BSEL3 BSEL2 BSEL1 BSEL0 VSS sf_bank

* common-mode generator
Xcmgen IBIAS VCM PB VDDA VSS sf_cmgen

* source followers
Xfollower OUTP OUTN FOP FON PB VDDA VSS sf_follower

* wiring between blocks, estimates
Cwire_outp OUTP VSS 20f
Cwire_outn OUTN VSS 20f
Cwire_vcm VCM VSS 30f

.ends sf_top
