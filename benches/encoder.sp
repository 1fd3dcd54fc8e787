* DWA encoder in the loop, through bridges
* Included by the whole-core benches: CKE and RST_N come in from the core's
* nets, the encoder's inputs from the stimulus, and SEL0..SEL14 go back out.

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model encoder d_cosim simulation="$ROOT/build/cosim/dwa_encoder.so"

* bridge the clock, reset and encoder inputs
Ain [cke rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 test_hold test_one test_sel0 test_sel1 test_sel2 test_sel3]
+ [d_cke d_rst_n d_therm0 d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7 d_therm8
+ d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14 d_test_hold d_test_one d_test_sel0
+ d_test_sel1 d_test_sel2 d_test_sel3] to_logic

* list each vector most significant bit first, as d_cosim maps it
Aencoder [d_test_sel3 d_test_sel2 d_test_sel1 d_test_sel0 d_test_one d_test_hold d_therm14 d_therm13
+ d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3
+ d_therm2 d_therm1 d_therm0 d_rst_n d_cke]
+ [d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2
+ d_sel1 d_sel0] encoder

* drive SEL through the output resistance of a small register cell
Aout [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12
+ d_sel13 d_sel14]
+ [sel_drive0 sel_drive1 sel_drive2 sel_drive3 sel_drive4 sel_drive5 sel_drive6 sel_drive7
+ sel_drive8 sel_drive9 sel_drive10 sel_drive11 sel_drive12 sel_drive13 sel_drive14] to_level
Rsel0 sel_drive0 sel0 2k
Rsel1 sel_drive1 sel1 2k
Rsel2 sel_drive2 sel2 2k
Rsel3 sel_drive3 sel3 2k
Rsel4 sel_drive4 sel4 2k
Rsel5 sel_drive5 sel5 2k
Rsel6 sel_drive6 sel6 2k
Rsel7 sel_drive7 sel7 2k
Rsel8 sel_drive8 sel8 2k
Rsel9 sel_drive9 sel9 2k
Rsel10 sel_drive10 sel10 2k
Rsel11 sel_drive11 sel11 2k
Rsel12 sel_drive12 sel12 2k
Rsel13 sel_drive13 sel13 2k
Rsel14 sel_drive14 sel14 2k
