* Sixteen codes through the whole core for the model's agreement
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/dac_core.spice
.include @ROOT@/benches/fixture.sp
.include @ROOT@/build/stimulus/codes.sp

Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

.control
set num_threads=1

* Run exactly as the codes bench does, so both see the same circuit and settings
set xtrtol=14
option method=gear chgtol=3e-13 klu bypass=1

save v(outp) v(outn) v(refp) v(refn)
tran $&tstep $&tstop
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(outp) v(outn) v(refp) v(refn)
.endc
.end
