* Op-amp in its array, held in static phases
* Expects the parameter vdd, the cells bias and cap_array, and the op-amp as
* snowfield/opamp_netlist.py prepares it, flat with its CMFB transconductor's
* gate on vcmfb_gate. Vphase selects the charge phase (0) or the transfer phase
* (1), Vchop the straight (0) or crossed (1) chopper.

* supply, bias current and references
Vsupply vdd 0 {vdd}
Ibias vdd ib 10u
Xbias vdd 0 ib vbp vcn vcp vicm bias
Vcm_source vcm_source 0 0.9
Rcm vcm_source vcm 100 noisy=0
Vrefp_source refp_source 0 1.3
Rrefp refp_source refp 100 noisy=0
Vrefn_source refn_source 0 0.5
Rrefn refn_source refn 100 noisy=0

* static phases and chopper state
Vphase phase 0 0
Bp1 p1 0 v=(1-v(phase))*v(vdd)
Bp1b p1b 0 v=v(phase)*v(vdd)
Bp2 p2 0 v=v(phase)*v(vdd)
Bp2b p2b 0 v=(1-v(phase))*v(vdd)
Vchop chop 0 0
Bch1 ch1 0 v=(1-v(chop))*v(vdd)
Bch1b ch1b 0 v=v(chop)*v(vdd)
Bch2 ch2 0 v=v(chop)*v(vdd)
Bch2b ch2b 0 v=(1-v(chop))*v(vdd)
Vhi hi vdd 0
Vlo lo 0 0

* element controls for code 8, elements 0 to 7 selected
Besel esel 0 v=v(p1)
Beselb eselb 0 v=v(p1b)

* array with both phases of switches and the 5 pF loads
Xarray vdd 0 sp sn vop von refp refn vicm vcm vdd p1 p1b p2 p2b p2 p2b
+ esel esel esel esel esel esel esel esel lo lo lo lo lo lo lo
+ eselb eselb eselb eselb eselb eselb eselb eselb hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo esel esel esel esel esel esel esel
+ hi hi hi hi hi hi hi hi eselb eselb eselb eselb eselb eselb eselb
+ cap_array
Cloadp vop 0 5p
Cloadn von 0 5p

* op-amp, with the differential loop broken at the inputs and the
* common-mode loop at the transconductor gate
Vbreakp gp sp dc 0 ac 0.5
Vbreakn gn sn dc 0 ac -0.5
Xop vdd 0 gp gn vop von p1 p1b p2 p2b vdd vcm vbp vcn vcp ch1 ch1b ch2 ch2b opamp
Vbreakc xop.vcmfb_gate xop.vcmfb dc 0 ac 0

* DC-closing loop across each CF, near 25 Hz with CF of 6 pF
* Each closes through 1 Gohm for small signals, and the few pA that the input
* junctions leak at fast_hot move the summing nodes by 3 mV. Its current is held
* within 20 pA, because a plain 1 Gohm resistor also supports an operating point
* with the outputs at VDD and the input pair off, which the solver found at
* slow_cold and at ss 1.62 V 0 C with low passives.
Vdiff diff 0 0
Bclosep vop sp i=20p*tanh((v(vop)-v(sp)-v(vcm)+v(vicm)-0.5*v(diff))/0.02)
Bclosen von sn i=20p*tanh((v(von)-v(sn)-v(vcm)+v(vicm)+0.5*v(diff))/0.02)

* Pin the input common mode to VICM as the array does, to avoid the latched
* solution in which the closing loop drives the input common mode to the rail.
* At 10 Gohm the pins keep the noise gain near its value in the circuit down to 20 Hz.
Rpinp sp vicm 10G noisy=0
Rpinn sn vicm 10G noisy=0

* Twins of the CMFB capacitors, all equal at 0.1 ms with the charge that the
* refresh leaves on each capacitor as a series source
Rtwinsp vop twinsp 500meg noisy=0
Btwinsp twinsp xop.vcmfb v=v(vcm)-v(vbp)
Rtwinsn von twinsn 500meg noisy=0
Btwinsn twinsn xop.vcmfb v=v(vcm)-v(vbp)
Rtwinrp xop.xcmfb_rap twinrp 500meg noisy=0
Btwinrp twinrp xop.xcmfb_rbp v=v(vcm)-v(vbp)
Rtwinrn xop.xcmfb_ran twinrn 500meg noisy=0
Btwinrn twinrn xop.xcmfb_rbn v=v(vcm)-v(vbp)

* Start the operating point near the balanced state, because the closing loop
* and the CMFB twins also admit solutions with the outputs at a rail.
.nodeset v(vop)=0.9 v(von)=0.9 v(sp)=0.4 v(sn)=0.4 v(gp)=0.4 v(gn)=0.4 v(xop.vcmfb)=0.6 v(xop.vcmfb_gate)=0.6 v(vbp)=0.6
+ v(xop.xcore_x1)=0.5 v(xop.xcore_x2)=0.5
