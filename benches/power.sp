* Supply current of the whole core with the clock running
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/circuits/dac_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/build/stimulus/power.sp

* the bias input and the references have supplies of their own
Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

.control
set num_threads=1
save i(vdd)
tran $&tstep $&tstop
meas tran idd_average avg i(vdd) from=$&average_from to=$&tstop
let idd_ua = -1e6 * idd_average
echo "idd_ua = $&idd_ua"
.endc
.end
