* Test mode: one element at a time through the whole core
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/circuits/dac_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/build/stimulus/testmode.sp

Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

.control
set num_threads=1

* Raise trtol to 20, which the encoder's XSPICE devices would lower to 1 for the
* whole circuit, and integrate with Gear and a 0.1 pC charge floor. The 0.3 pC of
* the other benches moved an element error of the chopped core by 0.008% of a unit.
* doc/failures.md gives the accuracy of these settings.
set xtrtol=20
option method=gear chgtol=1e-13 klu

save v(outp) v(outn) v(refp) v(refn)
tran $&tstep $&tstop
linearize
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(outp) v(outn) v(refp) v(refn)

* List every capacitor with its sampled value, the reference of the element
* errors. An extracted array numbers its units anew, so the post script finds
* each element's units by their plates in the run's netlist.
show c : capacitance > capacitors.txt
.endc
.end
