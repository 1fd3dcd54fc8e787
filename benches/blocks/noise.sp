* Op-amp noise in the transfer phase
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/opamp_loop.sp

* Island voltage that CS carries off when P2 opens, noiseless as a B-source
Bsampled sampled 0 v=(v(sp)-v(vop))-(v(sn)-v(von))

* The default solver only: KLU breaks .noise. The loop is closed through the array,
* and the source in series with the positive input refers the output noise to it.
.control
set num_threads=1
alter vphase dc=1
alter vbreakp acmag=1
alter vbreakn acmag=0

* Run both static chopper states, 0 straight and 1 crossed
foreach state 0 1
  alter vchop dc=$state
  echo "step: chopper state $state, in-band noise with each device's share"
  noise v(vop,von) vbreakp dec 20 20 20k 1
  print all > contributions{$state}.txt

  echo "step: chopper state $state, spectrum up to the chopper's harmonics"
  noise v(vop,von) vbreakp dec 20 10 300meg
  setplot previous
  set wr_singlescale
  set wr_vecnames
  wrdata spectrum{$state}.txt inoise_spectrum onoise_spectrum

  echo "step: chopper state $state, island voltage sampled at the end of the transfer"
  noise v(sampled) vbreakp dec 20 10 1g 1
  print all > sampled{$state}.txt
end
.endc
.end
