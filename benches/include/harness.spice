* Whole-scanner harness

* supplies and bias
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Ibias vdda ibias 20u

* bench clock, 500 MHz, first rising edge opens the reset slot of frame 0
Vclk clk 0 pulse(0 {vddd} 1.975n 50p 50p 950p 2n)
Aclk [clk] [clk_d] clock_bridge
.model clock_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

* sequencer in co-simulation
Aseq [clk_d] [table_error sdo valid hold rst tap cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0
+ th7 th6 th5 th4 th3 th2 th1 th0] sequencer_model

* sequencer outputs at the supply, 75 ps edges
Aout [tap rst hold valid table_error th7 th6 th5 th4 th3 th2 th1 th0 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0]
+ [tap_a rst_a hold_a valid_a error_a th7_a th6_a th5_a th4_a th3_a th2_a th1_a th0_a
+ cr7_a cr6_a cr5_a cr4_a cr3_a cr2_a cr1_a cr0_a] logic_bridge
.model logic_bridge dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=75p t_fall=75p)

* output resistance of the sequencer cells
Rtap tap_a tap_i 200
Rrst rst_a rst_i 200
Rth7 th7_a th7_i 200
Rth6 th6_a th6_i 200
Rth5 th5_a th5_i 200
Rth4 th4_a th4_i 200
Rth3 th3_a th3_i 200
Rth2 th2_a th2_i 200
Rth1 th1_a th1_i 200
Rth0 th0_a th0_i 200
Rcr7 cr7_a cr7_i 200
Rcr6 cr6_a cr6_i 200
Rcr5 cr5_a cr5_i 200
Rcr4 cr4_a cr4_i 200
Rcr3 cr3_a cr3_i 200
Rcr2 cr2_a cr2_i 200
Rcr1 cr1_a cr1_i 200
Rcr0 cr0_a cr0_i 200

* source, 50 Ohm per side
* The source sets its own common mode, independent of VCM. The stimulus file
* carries each frame's offset from it plus the half tone per side.
.param source_cm=0.30
Astim [stim_p stim_n] stimulus_model
Vcmp emf_p stim_p dc {source_cm}
Vcmn emf_n stim_n dc {source_cm}
Rsp emf_p inp 50
Rsn emf_n inn 50

* scanner core with the full bank
Xcore inp inn fop fon outp outn vcm tap_i rst_i
+ th7_i th6_i th5_i th4_i th3_i th2_i th1_i th0_i cr7_i cr6_i cr5_i cr4_i cr3_i cr2_i cr1_i cr0_i
+ vdda vdda vdda vdda vdda ibias vdda 0 sf_top

* next stage
Xsampler fop fon sop son hold_a vdda 0 sampler
