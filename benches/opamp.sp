* Op-amp loop gain, phase margin and common-mode feedback
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/opamp.spice
.include ../circuits/bias.spice
.include ../circuits/cap_array.spice
.param vdd=1.8

* supply, bias current and references
Vsupply vdd 0 {vdd}
Ibias vdd ib 10u
Xbias vdd 0 ib vbn vbp vcn vcp vicm bias
Vcm_source vcm_source 0 0.9
Rcm vcm_source vcm 100
Vrefp_source refp_source 0 1.3
Rrefp refp_source refp 100
Vrefn_source refn_source 0 0.5
Rrefn refn_source refn 100

* static phases, phase 0 is the charge phase and phase 1 the transfer phase
Vphase phase 0 0
Bp1 p1 0 v=(1-v(phase))*v(vdd)
Bp1b p1b 0 v=v(phase)*v(vdd)
Bp2 p2 0 v=v(phase)*v(vdd)
Bp2b p2b 0 v=(1-v(phase))*v(vdd)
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

* op-amp halves, with the differential loop broken at the input gates and the
* common-mode loop at the transconductor gate
Vbreakp gp sp dc 0 ac 0.5
Vbreakn gn sn dc 0 ac -0.5
Vbreakc cmg cmn dc 0 ac 0
Xcore vdd 0 gp gn vop von cmg vbn vbp vcn vcp vdd opamp_core
Xcmfb vdd 0 vop von cmn p1 p1b p2 p2b vdd vcm vbp opamp_cmfb

* DC-closing loop across each CF, below 1 Hz with CF of 6 pF
Vdiff diff 0 0
Rclosep vop closep 30G
Bclosep closep sp v=v(vcm)-v(vicm)+0.5*v(diff)
Rclosen von closen 30G
Bclosen closen sn v=v(vcm)-v(vicm)-0.5*v(diff)

* Pin the input common mode to VICM as the array does, to avoid the latched
* solution in which the closing loop drives the input common mode to the rail.
Rpinp sp vicm 30G
Rpinn sn vicm 30G

* Twins of the CMFB capacitors, all equal at 0.1 ms with the charge that the
* refresh leaves on each capacitor as a series source
Rtwinsp vop twinsp 500meg
Btwinsp twinsp cmn v=v(vcm)-v(vbp)
Rtwinsn von twinsn 500meg
Btwinsn twinsn cmn v=v(vcm)-v(vbp)
Rtwinrp xcmfb.rap twinrp 500meg
Btwinrp twinrp xcmfb.rbp v=v(vcm)-v(vbp)
Rtwinrn xcmfb.ran twinrn 500meg
Btwinrn twinrn xcmfb.rbn v=v(vcm)-v(vbp)

* Start the operating point near the balanced state, because the closing loop
* and the CMFB twins also admit solutions with the outputs at a rail.
.nodeset v(vop)=0.9 v(von)=0.9 v(sp)=0.4 v(sn)=0.4 v(gp)=0.4 v(gn)=0.4 v(cmn)=0.6 v(cmg)=0.6 v(vbp)=0.6

.control
set num_threads=1
save v(sp) v(sn) v(gp) v(gn) v(vop) v(von) v(cmn) v(cmg) v(vcm)
set least = 1

* charge phase: operating point, common mode and its step
echo "step: charge-phase operating point"
op
let outcm = 1000*((v(vop)+v(von))/2 - v(vcm))
set outcm = "$&outcm"
echo "out_cm_mv = $outcm"
alter vbreakc dc=0.01
op
let cmstep = 1000*((v(vop)+v(von))/2 - v(vcm)) - $outcm
set cmstep = "$&cmstep"
echo "cm_step_mv = $cmstep"
alter vbreakc dc=0

* Hold the input common mode for the sign check, because the closing loop
* feeds the output common mode back to the tail, a positive path that masks
* the sign of the CMFB loop at low frequency.
alter rpinp 1k
alter rpinn 1k
alter vbreakc dc=0
alter vbreakp acmag=0
alter vbreakn acmag=0
alter vbreakc acmag=1
ac lin 1 1 1
let cmloop = real(-v(cmn)/v(cmg))
set cmloop = "$&cmloop"
echo "cm_loop_1hz = $cmloop"
alter vbreakc acmag=0
alter vbreakp acmag=0.5
alter vbreakn acmag=-0.5
alter rpinp 30G
alter rpinn 30G
alter vbreakc dc=0

echo "step: charge-phase differential loop"
ac dec 20 1 1g
let loop = -(v(sp)-v(sn))/(v(gp)-v(gn))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf_charge_hz when loopdb=0
meas ac phase_charge_deg find loopph at=ugf_charge_hz
let wrapped = phase_charge_deg - 360*floor(phase_charge_deg/360) - 360
let margin = 180 + wrapped
set pm_charge = "$&margin"

echo "step: charge-phase common-mode loop"
alter vbreakp acmag=0
alter vbreakn acmag=0
alter vbreakc acmag=1
ac dec 20 1 1g
let loop = -v(cmn)/v(cmg)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac cm_ugf_charge_hz when loopdb=0
meas ac cm_phase_charge_deg find loopph at=cm_ugf_charge_hz
let wrapped = cm_phase_charge_deg - 360*floor(cm_phase_charge_deg/360) - 360
let margin = 180 + wrapped
set cm_pm_charge = "$&margin"

echo "step: transfer-phase common-mode loop"
alter vphase dc=1
ac dec 20 1 1g
let loop = -v(cmn)/v(cmg)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac cm_ugf_transfer_hz when loopdb=0
meas ac cm_phase_transfer_deg find loopph at=cm_ugf_transfer_hz
let wrapped = cm_phase_transfer_deg - 360*floor(cm_phase_transfer_deg/360) - 360
let margin = 180 + wrapped
set cm_pm_transfer = "$&margin"

echo "step: transfer-phase differential loop"
alter vbreakc acmag=0
alter vbreakp acmag=0.5
alter vbreakn acmag=-0.5
ac dec 20 1 1g
let loop = -(v(sp)-v(sn))/(v(gp)-v(gn))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf_transfer_hz when loopdb=0
meas ac phase_transfer_deg find loopph at=ugf_transfer_hz
let wrapped = phase_transfer_deg - 360*floor(phase_transfer_deg/360) - 360
let margin = 180 + wrapped
set pm_transfer = "$&margin"

let ugb = ugf_transfer_hz/1e6
set ugb = "$&ugb"

* DC gain of the op-amp alone, output over its own input at 0.01 Hz
echo "step: gain over the output range"
alter vphase dc=0
set gainmin = 1000
foreach level -0.8 -0.7 -0.6 -0.57 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.57 0.6 0.7 0.8
  alter vdiff dc=$level
  ac lin 1 0.01 0.01
  let gain = db(-(v(vop)-v(von))/(v(gp)-v(gn)))
  set gain{$level} = "$&gain"
  if gain < $gainmin
    set gainmin = "$&gain"
  end
  let least = $least
  let margin = abs(@m.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xm7.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xm10.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm11.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm12.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm13.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xm13.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < least
    let least = margin
  end
  let margin = abs(@m.xcore.xm14.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xm14.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < least
    let least = margin
  end
  set least = "$&least"
end
let vdsmargin = 1000*$least

* report
echo "gain_0_db = $gain0"
echo "gain_p057_db = $gain0.57"
echo "gain_m057_db = $gain-0.57"
echo "gain_p080_db = $gain0.8"
echo "gain_m080_db = $gain-0.8"
echo "ugb_mhz = $ugb"
echo "vds_margin_mv = $&vdsmargin"
let cmpm = $cm_pm_charge
if $cm_pm_transfer < cmpm
  let cmpm = $cm_pm_transfer
end
echo "cm_pm_charge_deg = $cm_pm_charge"
echo "cm_pm_transfer_deg = $cm_pm_transfer"

* Judged figures only when the common mode is held and the CMFB has the right sign
let outcm = $outcm
let cmstep = $cmstep
let cmloop = $cmloop
if abs(outcm) > 50
  echo "step: output common mode more than 50 mV from VCM, judged figures withheld"
else
  if cmstep >= 0 | cmloop <= 0
    echo "step: CMFB sign is wrong, judged figures withheld"
  else
    echo "gain_db = $gainmin"
    echo "pm_charge_deg = $pm_charge"
    echo "pm_transfer_deg = $pm_transfer"
    echo "cm_pm_deg = $&cmpm"
  end
end
.endc
.end
