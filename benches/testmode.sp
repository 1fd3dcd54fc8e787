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

* write the sampled unit capacitors of both sides, the reference of the element errors
echo "element positive negative" > units.txt
echo "0 $&@c.xcore.xarray.xcp0.c1[capacitance] $&@c.xcore.xarray.xcn0.c1[capacitance]" >> units.txt
echo "1 $&@c.xcore.xarray.xcp1.c1[capacitance] $&@c.xcore.xarray.xcn1.c1[capacitance]" >> units.txt
echo "2 $&@c.xcore.xarray.xcp2.c1[capacitance] $&@c.xcore.xarray.xcn2.c1[capacitance]" >> units.txt
echo "3 $&@c.xcore.xarray.xcp3.c1[capacitance] $&@c.xcore.xarray.xcn3.c1[capacitance]" >> units.txt
echo "4 $&@c.xcore.xarray.xcp4.c1[capacitance] $&@c.xcore.xarray.xcn4.c1[capacitance]" >> units.txt
echo "5 $&@c.xcore.xarray.xcp5.c1[capacitance] $&@c.xcore.xarray.xcn5.c1[capacitance]" >> units.txt
echo "6 $&@c.xcore.xarray.xcp6.c1[capacitance] $&@c.xcore.xarray.xcn6.c1[capacitance]" >> units.txt
echo "7 $&@c.xcore.xarray.xcp7.c1[capacitance] $&@c.xcore.xarray.xcn7.c1[capacitance]" >> units.txt
echo "8 $&@c.xcore.xarray.xcp8.c1[capacitance] $&@c.xcore.xarray.xcn8.c1[capacitance]" >> units.txt
echo "9 $&@c.xcore.xarray.xcp9.c1[capacitance] $&@c.xcore.xarray.xcn9.c1[capacitance]" >> units.txt
echo "10 $&@c.xcore.xarray.xcp10.c1[capacitance] $&@c.xcore.xarray.xcn10.c1[capacitance]" >> units.txt
echo "11 $&@c.xcore.xarray.xcp11.c1[capacitance] $&@c.xcore.xarray.xcn11.c1[capacitance]" >> units.txt
echo "12 $&@c.xcore.xarray.xcp12.c1[capacitance] $&@c.xcore.xarray.xcn12.c1[capacitance]" >> units.txt
echo "13 $&@c.xcore.xarray.xcp13.c1[capacitance] $&@c.xcore.xarray.xcn13.c1[capacitance]" >> units.txt
echo "14 $&@c.xcore.xarray.xcp14.c1[capacitance] $&@c.xcore.xarray.xcn14.c1[capacitance]" >> units.txt
.endc
.end
