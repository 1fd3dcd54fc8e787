* Op-amp DC gain over the output range and its chopped offset
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/opamp_loop.sp

.control
set num_threads=1
save v(gp) v(gn) v(vop) v(von) v(vcm)
alter vphase dc=0

* DC gain of the op-amp alone in the charge phase, output over its own input at 0.01 Hz
foreach state 0 1
  alter vchop dc=$state
  echo "step: chopper state $state, gain over the output range"
  foreach level -0.8 -0.7 -0.6 -0.57 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.57 0.6 0.7 0.8
    alter vdiff dc=$level
    ac lin 1 0.01 0.01
    let gain = db(-(v(vop)-v(von))/(v(gp)-v(gn)))
    echo "gain_{$state}_at_{$level} = $&gain"
    destroy all
  end
end

* Tighten the tolerances for the input error, which a mismatch sample puts at
* a few millivolts. At reltol 1e-6 and vntol 1 nV it reads within 0.01 uV of
* reltol 1e-7 and vntol 0.1 nV. The gain runs above keep the opamp bench's
* default tolerances, because at reltol 1e-7 they took five times as long and
* read 10 dB high at four levels.
option reltol=1e-6 vntol=1e-9

* Static input error of each chopper state, with the output moved to zero
* by one correction of the closing loops' target
foreach state 0 1
  alter vchop dc=$state
  echo "step: chopper state $state, input error at zero differential output"
  alter vdiff dc=0
  op
  let correction = -(v(vop)-v(von))
  alter vdiff dc=$&correction
  op
  let output = v(vop)-v(von)
  let common = (v(vop)+v(von))/2-v(vcm)
  let error = v(gp)-v(gn)
  echo "output_{$state} = $&output"
  echo "common_{$state} = $&common"
  echo "input_error_{$state} = $&error"
  destroy all
end
.endc
.end
