* Sixteen codes through the whole core
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/circuits/dac_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/build/stimulus/codes.sp

Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(refp) v(refn)
tran $&tstep $&tstop
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(outp) v(outn) v(refp) v(refn)
.endc
.end
