Array switch on-resistance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/cap_array.spice

Vdd vdd 0 {vdd}
Voff off 0 0

* Hold each switch kind 10 mV above the level
Vlevel level 0 0.9
Vsout sout level 0.01
Xout level sout vdd off vdd 0 switch_out
Vsrefp srefp level 0.01
Xrefp level srefp vdd off vdd 0 switch_refp
Vsrefn srefn level 0.01
Xrefn level srefn vdd off vdd 0 switch_refn
Vstop stop level 0.01
Xtop level stop vdd off vdd 0 switch_top

* Measure the reset switches on the array with only RST_N asserted
Vrefp refp 0 1.3
Vrefn refn 0 0.5
Vicm vicm 0 0.4
Vinp vip vicm 0.01
Vinn vin vicm 0.01
Voutp level vop 0
Voutn level von 0
Vcm vcm level 0.01
Xarray vdd 0 vip vin vop von refp refn vicm vcm off off vdd off vdd off vdd
+ off off off off off off off off off off off off off off off
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ off off off off off off off off off off off off off off off
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ cap_array

.control
set num_threads=1

* Sweep the output-side levels
echo "sweeping 0.5 to 1.3 V"
dc Vlevel 0.5 1.3 0.01
let rout = 0.01/abs(i(vsout))
let rrefp = 0.01/abs(i(vsrefp))
let rrefn = 0.01/abs(i(vsrefn))
let rreset = 0.01/abs(i(voutp))
let ron_out_max = vecmax(rout)
let ron_refp_max = vecmax(rrefp)
let ron_refn_max = vecmax(rrefn)
let ron_reset_out_max = vecmax(rreset)
let last = length(v(level)) - 1
let ron_refp_at_ref = rrefp[last]
let ron_refn_at_ref = rrefn[0]
echo "ron_out_max_ohm = $&ron_out_max"
echo "ron_refp_ohm = $&ron_refp_at_ref"
echo "ron_refn_ohm = $&ron_refn_at_ref"
* The reference switches pass only their own level, so their maxima are
* small-signal figures of a dead band that large-signal settling never uses.
echo "ron_refp_max_ohm = $&ron_refp_max"
echo "ron_refn_max_ohm = $&ron_refn_max"
echo "ron_reset_out_max_ohm = $&ron_reset_out_max"

* Sweep the top-plate levels
echo "sweeping 0.3 to 0.5 V"
dc Vlevel 0.3 0.5 0.01
let rtop = 0.01/abs(i(vstop))
let ron_top_max = vecmax(rtop)
echo "ron_top_max_ohm = $&ron_top_max"
dc Vicm 0.3 0.5 0.01
let rreset_in = 0.01/abs(i(vinp))
let ron_reset_in_max = vecmax(rreset_in)
echo "ron_reset_in_max_ohm = $&ron_reset_in_max"
.endc
.end
