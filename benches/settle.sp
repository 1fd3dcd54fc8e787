* Full-scale steps through the whole core
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/circuits/dac_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/build/stimulus/settle.sp

Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

.control
set num_threads=1

* Raise trtol to 14, which the encoder's XSPICE devices would lower to 1 for the
* whole circuit, integrate with Gear and a 0.3 pC charge floor, and bypass the
* devices whose voltages have not moved. doc/failures.md gives the accuracy of
* these settings.
set xtrtol=14
option method=gear chgtol=3e-13 klu bypass=1

save v(outp) v(outn) v(refp) v(refn)
tran $&tstep $&tstop
linearize
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(outp) v(outn) v(refp) v(refn)
.endc
.end
