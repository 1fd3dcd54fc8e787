* Whole-core fixture
* Expects vdd (core supply node), vdd_bench (supply of the bias current), the
* stimulus sources (clk_source, rst_n and the encoder inputs) and vdd as a parameter.

* references through their source impedance
Vrefp refp_source 0 1.3
Rrefp refp_source refp 100
Vrefn refn_source 0 0.5
Rrefn refn_source refn 100
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100

* clock through 50 ohm, bias current from its own supply
Rclk clk_source clk 50
Ibias vdd_bench ibias 10u

* next stage, 5 pF a side
Cloadp outp 0 5p
Cloadn outn 0 5p

Xcore vdd 0 clk rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 refp refn vcm ibias outp outn cke dac_core

.include $ROOT/benches/encoder.sp
