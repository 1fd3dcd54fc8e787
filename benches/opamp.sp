* Op-amp loop gain, phase margin and common-mode feedback
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/opamp_loop.sp

.control
set num_threads=1
save v(sp) v(sn) v(gp) v(gn) v(vop) v(von) v(xop.vcmfb) v(xop.vcmfb_gate) v(vcm)
set least = 1

* Run every measurement in both static chopper states, 0 straight and 1 crossed
foreach state 0 1
  alter vchop dc=$state
  alter vphase dc=0

  * charge phase: operating point, common mode and its step
  echo "step: chopper state $state, charge-phase operating point"
  op
  let outcm = 1000*((v(vop)+v(von))/2 - v(vcm))
  set outcm{$state} = "$&outcm"
  set outcmnow = "$&outcm"
  alter vbreakc dc=0.01
  op
  let cmstep = 1000*((v(vop)+v(von))/2 - v(vcm)) - $outcmnow
  set cmstep{$state} = "$&cmstep"
  alter vbreakc dc=0

  * Hold the input common mode for the sign check, because the closing loop
  * feeds the output common mode back to the tail, a positive path that masks
  * the sign of the CMFB loop at low frequency.
  alter rpinp 1k
  alter rpinn 1k
  alter vbreakp acmag=0
  alter vbreakn acmag=0
  alter vbreakc acmag=1
  ac lin 1 1 1
  let cmloop = real(-v(xop.vcmfb)/v(xop.vcmfb_gate))
  set cmloop{$state} = "$&cmloop"
  alter vbreakc acmag=0
  alter vbreakp acmag=0.5
  alter vbreakn acmag=-0.5
  alter rpinp 10G
  alter rpinn 10G

  echo "step: charge-phase differential loop"
  ac dec 20 1 1g
  let loop = -(v(sp)-v(sn))/(v(gp)-v(gn))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac ugf_charge_hz when loopdb=0
  meas ac phase_charge_deg find loopph at=ugf_charge_hz
  let wrapped = phase_charge_deg - 360*floor(phase_charge_deg/360) - 360
  let margin = 180 + wrapped
  set pm_charge{$state} = "$&margin"

  echo "step: charge-phase common-mode loop"
  alter vbreakp acmag=0
  alter vbreakn acmag=0
  alter vbreakc acmag=1
  ac dec 20 1 1g
  let loop = -v(xop.vcmfb)/v(xop.vcmfb_gate)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac cm_ugf_charge_hz when loopdb=0
  meas ac cm_phase_charge_deg find loopph at=cm_ugf_charge_hz
  let wrapped = cm_phase_charge_deg - 360*floor(cm_phase_charge_deg/360) - 360
  let margin = 180 + wrapped
  set cm_pm_charge{$state} = "$&margin"

  echo "step: transfer-phase common-mode loop"
  alter vphase dc=1
  ac dec 20 1 1g
  let loop = -v(xop.vcmfb)/v(xop.vcmfb_gate)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac cm_ugf_transfer_hz when loopdb=0
  meas ac cm_phase_transfer_deg find loopph at=cm_ugf_transfer_hz
  let wrapped = cm_phase_transfer_deg - 360*floor(cm_phase_transfer_deg/360) - 360
  let margin = 180 + wrapped
  set cm_pm_transfer{$state} = "$&margin"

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
  set pm_transfer{$state} = "$&margin"
  let ugb = ugf_transfer_hz/1e6
  set ugb{$state} = "$&ugb"

  * DC gain of the op-amp alone, output over its own input at 0.01 Hz
  echo "step: gain over the output range"
  alter vphase dc=0
  set gainmin = 1000
  foreach level -0.8 -0.7 -0.6 -0.57 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.57 0.6 0.7 0.8
    alter vdiff dc=$level
    ac lin 1 0.01 0.01
    let gain = db(-(v(vop)-v(von))/(v(gp)-v(gn)))
    set gain{$state}{$level} = "$&gain"
    if gain < $gainmin
      set gainmin = "$&gain"
    end

    * Least Vds over Vdsat of the stacked devices, one finger each. XM7 and
    * XM8 stand for their parallel halves XM9 and XM10 too.
    foreach device xmt_1.msky130_fd_pr__pfet_01v8 xm1_1.msky130_fd_pr__pfet_01v8_lvt xm2_1.msky130_fd_pr__pfet_01v8_lvt xm3_1.msky130_fd_pr__pfet_01v8_lvt xm4_1.msky130_fd_pr__pfet_01v8_lvt xm5_1.msky130_fd_pr__nfet_01v8 xm6_1.msky130_fd_pr__nfet_01v8 xm7_1.msky130_fd_pr__nfet_01v8 xm8_1.msky130_fd_pr__nfet_01v8 xm11_1.msky130_fd_pr__nfet_01v8_lvt xm12_1.msky130_fd_pr__nfet_01v8_lvt xm13_1.msky130_fd_pr__pfet_01v8 xm14_1.msky130_fd_pr__pfet_01v8
      let least = $least
      let margin = abs(@m.xop.{$device}[vds]) - abs(@m.xop.{$device}[vdsat])
      if margin < least
        let least = margin
      end
      set least = "$&least"
    end
  end
  alter vdiff dc=0
  set gainmin{$state} = "$gainmin"
end

* report the worse of the two states
let outcm = $outcm0
if abs($outcm1) > abs(outcm)
  let outcm = $outcm1
end
let cmstep = $cmstep0
if $cmstep1 > cmstep
  let cmstep = $cmstep1
end
let cmloop = $cmloop0
if $cmloop1 < cmloop
  let cmloop = $cmloop1
end
echo "out_cm_mv = $&outcm"
echo "cm_step_mv = $&cmstep"
echo "cm_loop_1hz = $&cmloop"
* gain curve, the lower of the two states at each level
let gain = $gain00
if $gain10 < gain
  let gain = $gain10
end
echo "gain_0_db = $&gain"
let gain = $gain00.57
if $gain10.57 < gain
  let gain = $gain10.57
end
echo "gain_p057_db = $&gain"
let gain = $gain0-0.57
if $gain1-0.57 < gain
  let gain = $gain1-0.57
end
echo "gain_m057_db = $&gain"
let gain = $gain00.8
if $gain10.8 < gain
  let gain = $gain10.8
end
echo "gain_p080_db = $&gain"
let gain = $gain0-0.8
if $gain1-0.8 < gain
  let gain = $gain1-0.8
end
echo "gain_m080_db = $&gain"
let vdsmargin = 1000*$least
echo "vds_margin_mv = $&vdsmargin"

* worse of the two states
let ugb = $ugb0
if $ugb1 < ugb
  let ugb = $ugb1
end
let gainmin = $gainmin0
if $gainmin1 < gainmin
  let gainmin = $gainmin1
end
let pmc = $pm_charge0
if $pm_charge1 < pmc
  let pmc = $pm_charge1
end
let pmt = $pm_transfer0
if $pm_transfer1 < pmt
  let pmt = $pm_transfer1
end
let cmpm = $cm_pm_charge0
if $cm_pm_charge1 < cmpm
  let cmpm = $cm_pm_charge1
end
if $cm_pm_transfer0 < cmpm
  let cmpm = $cm_pm_transfer0
end
if $cm_pm_transfer1 < cmpm
  let cmpm = $cm_pm_transfer1
end
echo "ugb_mhz = $&ugb"

* Judged figures only when the common mode is held and the CMFB has the right sign
let held = 1
if abs(outcm) > 50
  echo "step: output common mode more than 50 mV from VCM"
  let held = 0
end
if cmstep >= 0 | cmloop <= 0
  echo "step: CMFB sign is wrong"
  let held = 0
end
if held = 0
  echo "step: judged figures withheld"
else
  echo "gain_db = $&gainmin"
  echo "pm_charge_deg = $&pmc"
  echo "pm_transfer_deg = $&pmt"
  echo "cm_pm_deg = $&cmpm"
end
.endc
.end
