* Capacitor array and switches

* Pass the top plate, dummies on side B
.subckt switch_top A B ON ONB VDD VSS
XN A ON B VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 130 ohm at ss 0 C, 0.5 V
XP A ONB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small partner, off below 0.5 V
XND B ONB B VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of XN
XPD B ON B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XP
.ends switch_top

* Connect a bottom plate to REFP
.subckt switch_refp A B ON ONB VDD VSS
XP A ONB B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 kohm at ss 0 C, 1.3 V
XN A ON B VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum partner, off at 1.3 V
.ends switch_refp

* Connect a bottom plate to REFN
.subckt switch_refn A B ON ONB VDD VSS
XN A ON B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.2 kohm at ss 0 C, 0.5 V
XP A ONB B VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum partner, off at 0.5 V
.ends switch_refn

* Pass 0.5 to 1.3 V on the output side
* Standard devices leave a dead band near 0.9 V at ss and 1.62 V, so the pair is
* a native NMOS and a low-threshold PMOS. Keep the native device at L 0.65 because
* its 0.5 to 0.6 um bin leaks about 20 nA at ff 70 C with the gate at 0 V.
.subckt switch_out A B ON ONB VDD VSS
XN A ON B VSS sky130_fd_pr__nfet_03v3_nvt w=2.5 l=0.65 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pair 1.6 kohm worst at ss 0 C over 0.5-1.3 V
XP A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ least gate load for 2 kohm with XN
.ends switch_out

* Switch one unit bottom plate
.subckt unit_bottom VDD VSS BOTTOM OUT REFP REFN HIGH HIGHB LOW LOWB P2D P2DB
XREFP REFP BOTTOM HIGH HIGHB VDD VSS switch_refp
XREFN REFN BOTTOM LOW LOWB VDD VSS switch_refn
XOUT OUT BOTTOM P2D P2DB VDD VSS switch_out
.ends unit_bottom

.subckt cap_array VDD VSS VIP VIN VOP VON REFP REFN VICM VCM RST_N P1 P1B P2 P2B P2D P2DB EP0 EP1 EP2
+ EP3 EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EPB0 EPB1 EPB2 EPB3 EPB4 EPB5 EPB6 EPB7 EPB8
+ EPB9 EPB10 EPB11 EPB12 EPB13 EPB14 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14
+ ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13 ENB14

* Invert the reset locally
XRSTN RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 25 fF of reset gates
XRSTP RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XRSTN for equal edges

* Reset the summing and top-plate nodes
XRIP VIP RST VICM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.2 kohm at 0.4 V, settles 6 pF in 50 ns
XRIN VIN RST VICM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XRIP
XRTP TP RST VICM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XRIP
XRTN TN RST VICM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XRIP

* Reset the outputs to VCM
XROP VCM VOP RST RST_N VDD VSS switch_out $ 1.6 kohm, a railed output reaches VCM in one cycle
XROP2 VCM VOP RST RST_N VDD VSS switch_out $ second tie, halves the output shift from the op-amp's reset offset
XRON VCM VON RST RST_N VDD VSS switch_out $ as XROP
XRON2 VCM VON RST RST_N VDD VSS switch_out $ as XROP2

* Switch the top plates
XP1P VICM TP P1 P1B VDD VSS switch_top $ 130 ohm, fifteen units settle in 25 ns
XP2P TP VIP P2 P2B VDD VSS switch_top $ as XP1P, dummies on the summing node
XP1N VICM TN P1 P1B VDD VSS switch_top $ as XP1P
XP2N TN VIN P2 P2B VDD VSS switch_top $ as XP2P

* Place the P side units
XCP0 TP BP0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP1 TP BP1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP2 TP BP2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP3 TP BP3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP4 TP BP4 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP5 TP BP5 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP6 TP BP6 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP7 TP BP7 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP8 TP BP8 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP9 TP BP9 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP10 TP BP10 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP11 TP BP11 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP12 TP BP12 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP13 TP BP13 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCP14 TP BP14 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit

* Place the P side feedback units
XFP0 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP1 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP2 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP3 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP4 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP5 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP6 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP7 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP8 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP9 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP10 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP11 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP12 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP13 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFP14 VIP VOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS

* Switch the P side bottom plates, a selected element to REFP
XBP0 VDD VSS BP0 VOP REFP REFN EP0 EPB0 EN0 ENB0 P2D P2DB unit_bottom
XBP1 VDD VSS BP1 VOP REFP REFN EP1 EPB1 EN1 ENB1 P2D P2DB unit_bottom
XBP2 VDD VSS BP2 VOP REFP REFN EP2 EPB2 EN2 ENB2 P2D P2DB unit_bottom
XBP3 VDD VSS BP3 VOP REFP REFN EP3 EPB3 EN3 ENB3 P2D P2DB unit_bottom
XBP4 VDD VSS BP4 VOP REFP REFN EP4 EPB4 EN4 ENB4 P2D P2DB unit_bottom
XBP5 VDD VSS BP5 VOP REFP REFN EP5 EPB5 EN5 ENB5 P2D P2DB unit_bottom
XBP6 VDD VSS BP6 VOP REFP REFN EP6 EPB6 EN6 ENB6 P2D P2DB unit_bottom
XBP7 VDD VSS BP7 VOP REFP REFN EP7 EPB7 EN7 ENB7 P2D P2DB unit_bottom
XBP8 VDD VSS BP8 VOP REFP REFN EP8 EPB8 EN8 ENB8 P2D P2DB unit_bottom
XBP9 VDD VSS BP9 VOP REFP REFN EP9 EPB9 EN9 ENB9 P2D P2DB unit_bottom
XBP10 VDD VSS BP10 VOP REFP REFN EP10 EPB10 EN10 ENB10 P2D P2DB unit_bottom
XBP11 VDD VSS BP11 VOP REFP REFN EP11 EPB11 EN11 ENB11 P2D P2DB unit_bottom
XBP12 VDD VSS BP12 VOP REFP REFN EP12 EPB12 EN12 ENB12 P2D P2DB unit_bottom
XBP13 VDD VSS BP13 VOP REFP REFN EP13 EPB13 EN13 ENB13 P2D P2DB unit_bottom
XBP14 VDD VSS BP14 VOP REFP REFN EP14 EPB14 EN14 ENB14 P2D P2DB unit_bottom

* Place the N side units
XCN0 TN BN0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN1 TN BN1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN2 TN BN2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN3 TN BN3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN4 TN BN4 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN5 TN BN5 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN6 TN BN6 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN7 TN BN7 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN8 TN BN8 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN9 TN BN9 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN10 TN BN10 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN11 TN BN11 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN12 TN BN12 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN13 TN BN13 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit
XCN14 TN BN14 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.400 pF unit

* Place the N side feedback units
XFN0 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN1 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN2 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN3 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN4 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN5 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN6 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN7 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN8 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN9 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN10 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN11 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN12 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN13 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS
XFN14 VIN VON sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ one unit, so CF tracks CS

* Switch the N side bottom plates, a selected element to REFN
XBN0 VDD VSS BN0 VON REFP REFN EN0 ENB0 EP0 EPB0 P2D P2DB unit_bottom
XBN1 VDD VSS BN1 VON REFP REFN EN1 ENB1 EP1 EPB1 P2D P2DB unit_bottom
XBN2 VDD VSS BN2 VON REFP REFN EN2 ENB2 EP2 EPB2 P2D P2DB unit_bottom
XBN3 VDD VSS BN3 VON REFP REFN EN3 ENB3 EP3 EPB3 P2D P2DB unit_bottom
XBN4 VDD VSS BN4 VON REFP REFN EN4 ENB4 EP4 EPB4 P2D P2DB unit_bottom
XBN5 VDD VSS BN5 VON REFP REFN EN5 ENB5 EP5 EPB5 P2D P2DB unit_bottom
XBN6 VDD VSS BN6 VON REFP REFN EN6 ENB6 EP6 EPB6 P2D P2DB unit_bottom
XBN7 VDD VSS BN7 VON REFP REFN EN7 ENB7 EP7 EPB7 P2D P2DB unit_bottom
XBN8 VDD VSS BN8 VON REFP REFN EN8 ENB8 EP8 EPB8 P2D P2DB unit_bottom
XBN9 VDD VSS BN9 VON REFP REFN EN9 ENB9 EP9 EPB9 P2D P2DB unit_bottom
XBN10 VDD VSS BN10 VON REFP REFN EN10 ENB10 EP10 EPB10 P2D P2DB unit_bottom
XBN11 VDD VSS BN11 VON REFP REFN EN11 ENB11 EP11 EPB11 P2D P2DB unit_bottom
XBN12 VDD VSS BN12 VON REFP REFN EN12 ENB12 EP12 EPB12 P2D P2DB unit_bottom
XBN13 VDD VSS BN13 VON REFP REFN EN13 ENB13 EP13 EPB13 P2D P2DB unit_bottom
XBN14 VDD VSS BN14 VON REFP REFN EN14 ENB14 EP14 EPB14 P2D P2DB unit_bottom

.ends cap_array
