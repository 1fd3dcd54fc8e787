* snowfield-dac core
.subckt dac_core VDD VSS CLK RST_N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SEL12 SEL13 SEL14 REFP REFN VCM IBIAS OUTP OUTN CKE

* bias and clocks
Xbias VDD VSS IBIAS VBP VCN VCP VICM bias
Xclkgen VDD VSS CLK RST_N P1 P1B P1D P1DB P2 P2B P2D P2DB CKE CH1 CH1B CH2 CH2B clkgen

* element drivers
Xdrivers VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 P1D
+ P1DB EP0 EP1 EP2 EP3 EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EPB0 EPB1 EPB2 EPB3 EPB4 EPB5
+ EPB6 EPB7 EPB8 EPB9 EPB10 EPB11 EPB12 EPB13 EPB14 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11
+ EN12 EN13 EN14 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13 ENB14
+ drivers

* capacitor array with its switches
Xarray VDD VSS VIP VIN OUTP OUTN REFP REFN VICM VCM RST_N P1 P1B P2 P2B P2D P2DB EP0 EP1 EP2 EP3 EP4
+ EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EPB0 EPB1 EPB2 EPB3 EPB4 EPB5 EPB6 EPB7 EPB8 EPB9
+ EPB10 EPB11 EPB12 EPB13 EPB14 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 ENB0
+ ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13 ENB14 cap_array

* amplifier
Xopamp VDD VSS VIP VIN OUTP OUTN P1 P1B P2 P2B RST_N VCM VBP VCN VCP CH1 CH1B CH2 CH2B opamp

* estimated wire loads between the blocks, about 0.1 fF/um of minimum metal over field
Cwire_vip VIP VSS 10f $ 100 um from the array's top-plate switch to the input pair
Cwire_vin VIN VSS 10f $ 100 um, mirrored
Cwire_outp OUTP VSS 30f $ 300 um output bus along the array
Cwire_outn OUTN VSS 30f $ 300 um, mirrored
Cwire_vicm VICM VSS 30f $ 300 um from the bias block to the array and reset switches
Cwire_p1 P1 VSS 40f $ 400 um from the clock generator to the array and the CMFB
Cwire_p1b P1B VSS 40f $ 400 um, paired with P1
Cwire_p2 P2 VSS 40f $ 400 um, as P1
Cwire_p2b P2B VSS 40f $ 400 um, paired with P2
Cwire_p2d P2D VSS 60f $ 600 um along both sides of the array
Cwire_p2db P2DB VSS 60f $ 600 um, paired with P2D
Cwire_p1d P1D VSS 40f $ 400 um along the fifteen drivers
Cwire_p1db P1DB VSS 40f $ 400 um, paired with P1D
Cwire_ch1 CH1 VSS 30f $ 300 um from the clock generator to the op-amp's choppers
Cwire_ch1b CH1B VSS 30f $ 300 um, paired with CH1
Cwire_ch2 CH2 VSS 30f $ 300 um, as CH1
Cwire_ch2b CH2B VSS 30f $ 300 um, paired with CH2
Cwire_rst RST_N VSS 40f $ 400 um to the array and the op-amp
Cwire_refp REFP VSS 60f $ 600 um reference bus along the array
Cwire_refn REFN VSS 60f $ 600 um reference bus along the array
.ends dac_core
