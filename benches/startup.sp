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
* Integrate with Gear, because trapezoidal steps at trtol 7 and 14 left
* isolated 3.5 mV dips in the output common mode at fast_hot with the
* extracted array, which the slow CMFB took several cycles to undo.
option klu method=gear chgtol=3e-13

save v(outp) v(outn) v(refp) v(refn) v(vcm) v(xcore.vip) v(xcore.vin) v(xcore.vicm)

* Integrate at trtol 14 except in the last reset cycle, which runs at trtol 1.
* The differential output at release is the tail of that cycle's transfer kick,
* which the looser settings of the other benches read up to 0.4 mV off at
* slow_cold. Each stop is deleted before the run resumes, or it stops again at once.
set xtrtol=14
stop when time > $&last_reset_cycle
tran $&tstep $&tstop uic
set xtrtol=1
delete all
stop when time > $&reset_release
resume
set xtrtol=14
delete all
resume

linearize
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(outn) v(refp) v(refn) v(vcm) v(xcore.vip) v(xcore.vin) v(xcore.vicm)
.endc
.end
