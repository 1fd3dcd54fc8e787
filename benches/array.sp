* Drawn array alone: one element at a time into the op-amp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/build/stimulus/array.sp

* the op-amp and its bias as the array's load, from their schematics
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/opamp.spice

* supply, bias current and references through their source impedance
Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}
Ibias vdd_bench ibias 10u
Xbias vdd 0 ibias vbp vcn vcp vicm bias
Vrefp refp_source 0 1.3
Rrefp refp_source refp 100
Vrefn refn_source 0 0.5
Rrefn refn_source refn 100
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100

* phases through the clock generator's output resistance
Rp1 p1_source p1 100
Rp1b p1b_source p1b 100
Rp2 p2_source p2 100
Rp2b p2b_source p2b 100
Rp2d p2d_source p2d 100
Rp2db p2db_source p2db 100

* element lines through the drivers' output resistance
Rep0 ep0_source ep0 300
Repb0 epb0_source epb0 300
Ren0 en0_source en0 300
Renb0 enb0_source enb0 300
Rep1 ep1_source ep1 300
Repb1 epb1_source epb1 300
Ren1 en1_source en1 300
Renb1 enb1_source enb1 300
Rep2 ep2_source ep2 300
Repb2 epb2_source epb2 300
Ren2 en2_source en2 300
Renb2 enb2_source enb2 300
Rep3 ep3_source ep3 300
Repb3 epb3_source epb3 300
Ren3 en3_source en3 300
Renb3 enb3_source enb3 300
Rep4 ep4_source ep4 300
Repb4 epb4_source epb4 300
Ren4 en4_source en4 300
Renb4 enb4_source enb4 300
Rep5 ep5_source ep5 300
Repb5 epb5_source epb5 300
Ren5 en5_source en5 300
Renb5 enb5_source enb5 300
Rep6 ep6_source ep6 300
Repb6 epb6_source epb6 300
Ren6 en6_source en6 300
Renb6 enb6_source enb6 300
Rep7 ep7_source ep7 300
Repb7 epb7_source epb7 300
Ren7 en7_source en7 300
Renb7 enb7_source enb7 300
Rep8 ep8_source ep8 300
Repb8 epb8_source epb8 300
Ren8 en8_source en8 300
Renb8 enb8_source enb8 300
Rep9 ep9_source ep9 300
Repb9 epb9_source epb9 300
Ren9 en9_source en9 300
Renb9 enb9_source enb9 300
Rep10 ep10_source ep10 300
Repb10 epb10_source epb10 300
Ren10 en10_source en10 300
Renb10 enb10_source enb10 300
Rep11 ep11_source ep11 300
Repb11 epb11_source epb11 300
Ren11 en11_source en11 300
Renb11 enb11_source enb11 300
Rep12 ep12_source ep12 300
Repb12 epb12_source epb12 300
Ren12 en12_source en12 300
Renb12 enb12_source enb12 300
Rep13 ep13_source ep13 300
Repb13 epb13_source epb13 300
Ren13 en13_source en13 300
Renb13 enb13_source enb13 300
Rep14 ep14_source ep14 300
Repb14 epb14_source epb14 300
Ren14 en14_source en14 300
Renb14 enb14_source enb14 300

* Hold the chopper straight, because a static offset cancels in every step
* and the element errors need no chopping
Vch1 ch1 0 {vdd}
Vch1b ch1b 0 0
Vch2 ch2 0 0
Vch2b ch2b 0 {vdd}

* array, op-amp and the next stage of 5 pF a side
Xarray vdd 0 vip vin outp outn refp refn vicm vcm rst_n p1 p1b p2 p2b p2d p2db ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 ep8 ep9 ep10 ep11 ep12 ep13 ep14
+ epb0 epb1 epb2 epb3 epb4 epb5 epb6 epb7 epb8 epb9 epb10 epb11 epb12 epb13 epb14
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 cap_array
Xopamp vdd 0 vip vin outp outn p1 p1b p2 p2b rst_n vcm vbp vcn vcp ch1 ch1b ch2 ch2b opamp
Cloadp outp 0 5p
Cloadn outn 0 5p

* wire loads between the blocks, as in the core
Cwire_vip vip 0 10f
Cwire_vin vin 0 10f
Cwire_outp outp 0 30f
Cwire_outn outn 0 30f

.control
set num_threads=1
option method=gear chgtol=1e-13 klu
save v(outp) v(outn) v(refp) v(refn)
tran $&tstep $&tstop
linearize
set wr_singlescale
set wr_vecnames
wrdata array.txt v(outp) v(outn) v(refp) v(refn)
.endc
.end
