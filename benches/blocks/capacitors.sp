* Array capacitances at the corner
.include @HEADER@
.include @NETLIST@

* supply, references and the common-mode levels
Vdd vdd 0 {vdd}
Vrefp refp_source 0 1.3
Rrefp refp_source refp 100 $ reference buffer's output resistance
Vrefn refn_source 0 0.5
Rrefn refn_source refn 100 $ as Rrefp
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100 $ as Rrefp
Vvicm vicm_source 0 0.4
Rvicm vicm_source vicm 1k $ source impedance in place of the bias block

* Hold the charge phase with every element off, and tie the summing
* nodes and the outputs to their working levels
Vhigh high 0 {vdd}
Vlow low 0 0
Rvip vicm vip 1k $ holds the floating summing node at VICM, no current at DC
Rvin vicm vin 1k $ as Rvip
Rvop vcm vop 1k $ holds the output at VCM in place of the op-amp, no current at DC
Rvon vcm von 1k $ as Rvop

Xarray vdd 0 vip vin vop von refp refn vicm vcm high high low low high low high
+ low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high
+ low low low low low low low low low low low low low low low
+ cap_array

.control
set num_threads=1
save v(vip)
op
let summing = v(vip)
echo "summing_v = $&summing"

* List every capacitor with its value at this corner and sample. An extracted
* array numbers its units anew, so they are found by their plates in the netlist.
show c : capacitance > capacitors.txt
.endc
.end
