* Start-up of the whole core from a supply ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/circuits/dac_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/build/stimulus/startup.sp

* ramp both supplies from zero over the first cycles
Vdd vdd 0 PWL(0 0 {ramp_end} {vdd})
Vbench vdd_bench 0 PWL(0 0 {ramp_end} {vdd})

.control
set num_threads=1
save v(outp) v(outn) v(refp) v(refn) v(vcm) v(xcore.vip) v(xcore.vin) v(xcore.vicm)
tran $&tstep $&tstop uic
linearize
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(outn) v(refp) v(refn) v(vcm) v(xcore.vip) v(xcore.vin) v(xcore.vicm)
.endc
.end
