* Element drivers

* Line drivers of one element
.subckt drivers_element VDD VSS SEL P1D P1DB EP EPB EN ENB

* Invert the select bit
XSN selb SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ SEL settles long before P1D
XSP selb SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SEL settles long before P1D

* Drive EP from P1DB and the inverted bit
XEPP1 EP P1DB ep_mid VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pull-up, 60 fF within 0.8 ns at ss
XEPP2 ep_mid selb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pull-up, 60 fF within 0.8 ns at ss
XEPN1 EP P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ single pull-down, same edge as the pull-up
XEPN2 EP selb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ holds EP low while the element is off

* Drive EPB from P1D and the bit
XEBN1 EPB P1D epb_mid VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ series pull-down, crosses EP rising
XEBN2 epb_mid SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ series pull-down, crosses EP rising
XEBP1 EPB P1D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ single pull-up, same edge as the pull-down
XEBP2 EPB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ holds EPB high while the element is off

* Drive EN from P1DB and the bit
XENP1 EN P1DB en_mid VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pull-up, 60 fF within 0.8 ns at ss
XENP2 en_mid SEL VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pull-up, 60 fF within 0.8 ns at ss
XENN1 EN P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ single pull-down, same edge as the pull-up
XENN2 EN SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ holds EN low while the element is off

* Drive ENB from P1D and the inverted bit
XNBN1 ENB P1D enb_mid VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ series pull-down, crosses EN rising
XNBN2 enb_mid selb VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ series pull-down, crosses EN rising
XNBP1 ENB P1D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ single pull-up, same edge as the pull-down
XNBP2 ENB selb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ holds ENB high while the element is off
.ends drivers_element

.subckt drivers VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13
+ SEL14 P1D P1DB EP0 EP1 EP2 EP3 EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EPB0 EPB1 EPB2 EPB3
+ EPB4 EPB5 EPB6 EPB7 EPB8 EPB9 EPB10 EPB11 EPB12 EPB13 EPB14 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9
+ EN10 EN11 EN12 EN13 EN14 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13
+ ENB14
XE0 VDD VSS SEL0 P1D P1DB EP0 EPB0 EN0 ENB0 drivers_element
XE1 VDD VSS SEL1 P1D P1DB EP1 EPB1 EN1 ENB1 drivers_element
XE2 VDD VSS SEL2 P1D P1DB EP2 EPB2 EN2 ENB2 drivers_element
XE3 VDD VSS SEL3 P1D P1DB EP3 EPB3 EN3 ENB3 drivers_element
XE4 VDD VSS SEL4 P1D P1DB EP4 EPB4 EN4 ENB4 drivers_element
XE5 VDD VSS SEL5 P1D P1DB EP5 EPB5 EN5 ENB5 drivers_element
XE6 VDD VSS SEL6 P1D P1DB EP6 EPB6 EN6 ENB6 drivers_element
XE7 VDD VSS SEL7 P1D P1DB EP7 EPB7 EN7 ENB7 drivers_element
XE8 VDD VSS SEL8 P1D P1DB EP8 EPB8 EN8 ENB8 drivers_element
XE9 VDD VSS SEL9 P1D P1DB EP9 EPB9 EN9 ENB9 drivers_element
XE10 VDD VSS SEL10 P1D P1DB EP10 EPB10 EN10 ENB10 drivers_element
XE11 VDD VSS SEL11 P1D P1DB EP11 EPB11 EN11 ENB11 drivers_element
XE12 VDD VSS SEL12 P1D P1DB EP12 EPB12 EN12 ENB12 drivers_element
XE13 VDD VSS SEL13 P1D P1DB EP13 EPB13 EN13 ENB13 drivers_element
XE14 VDD VSS SEL14 P1D P1DB EP14 EPB14 EN14 ENB14 drivers_element
.ends drivers
