* Modulator record through the whole core
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/circuits/dac_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/build/stimulus/stream.sp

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

save v(outp) v(outn) v(refp) v(refn) xcore.xarray.bp0 xcore.xarray.bp1 xcore.xarray.bp2 xcore.xarray.bp3
+ xcore.xarray.bp4 xcore.xarray.bp5 xcore.xarray.bp6 xcore.xarray.bp7 xcore.xarray.bp8 xcore.xarray.bp9
+ xcore.xarray.bp10 xcore.xarray.bp11 xcore.xarray.bp12 xcore.xarray.bp13 xcore.xarray.bp14
tran $&tstep $&tstop
linearize
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(outp) v(outn) v(refp) v(refn) v(xcore.xarray.bp0) v(xcore.xarray.bp1)
+ v(xcore.xarray.bp2) v(xcore.xarray.bp3) v(xcore.xarray.bp4) v(xcore.xarray.bp5) v(xcore.xarray.bp6)
+ v(xcore.xarray.bp7) v(xcore.xarray.bp8) v(xcore.xarray.bp9) v(xcore.xarray.bp10) v(xcore.xarray.bp11)
+ v(xcore.xarray.bp12) v(xcore.xarray.bp13) v(xcore.xarray.bp14)
.endc
.end
