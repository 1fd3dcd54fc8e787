* Two-stage op-amp

.subckt opamp_core VDD VSS VIP VIN VOP VON VCMFB VBP VCN VCP RST_N CH1 CH1B CH2 CH2B

* input chopper, CH1 straight and CH2 crossed
* CH1 and CH2 never overlap, because these switches would short VIP to VIN.
XCI1 VIP CH1 G1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 250 ohm at 0.4 V, 2 nV/rtHz of thermal noise
XCI2 VIN CH1 G2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XCI1
XCI3 VIP CH2 G2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XCI1
XCI4 VIN CH2 G1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XCI1

* tail and input pair
* Keep the pair small, because its gate capacitance on the summing node scales the
* op-amp noise that P2 samples onto CF. A smaller pair raises the flicker noise at
* the chopper frequency instead. L 0.9 kept the pair 58 mV over Vdsat at fast_hot
* where L 0.75 left 41 mV, before VICM moved up to 0.253 of VDD.
XMT VDD VBP TAIL VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 59 uA, six bias units of two 4 um fingers; more current raised the noise sampled onto CF as much as it lowered the chopped noise
XM1 D1 G1 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=75 l=0.9 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ gm/Id 12.4 at 30 uA with 0.22 pF of gate on the summing node
XM2 D2 G2 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=75 l=0.9 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ as XM1

* output chopper of the pair, into the pmos cascodes
* The straight switches are off only while CH2 is high and the crossed ones only
* while CH1 is high, so both conduct in the gap and the pair's drains never float.
XCD1N D1 CH2B C1 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.65 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native, 500 ohm at 0.87 V at slow_cold where standard devices are off
XCD1P D1 CH2 C1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ complement, 2.5 kohm
XCD2N D2 CH2B C2 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.65 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XCD1N
XCD2P D2 CH2 C2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XCD1P
XCD3N D1 CH1B C2 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.65 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XCD1N
XCD3P D1 CH1 C2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XCD1P
XCD4N D2 CH1B C1 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.65 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XCD1N
XCD4P D2 CH1 C1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XCD1P

* pmos cascodes, each in its own well
XM3 X1 VCP C1 C1 sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 ad=58 as=58 pd=400.58 ps=400.58 $ weak inversion, low Vsg leaves room for the pair; a 300 um cascode lowered its own margin instead
XM4 X2 VCP C2 C2 sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 ad=58 as=58 pd=400.58 ps=400.58 $ as XM3

* nmos cascodes
XM5 X1 VCN S1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ Vdsat 90 mV at fast_hot, so the loads' drain fits under X1 with 50 mV for each
XM6 X2 VCN S2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XM5

* output chopper of the loads, into the nmos cascodes
XCL1 L1 CH2B S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 200 ohm at 0.27 V, small against the cascode's 2 kohm source
XCL2 L2 CH2B S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XCL1
XCL3 L1 CH1B S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XCL1
XCL4 L2 CH1B S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XCL1

* loads, all four halves on the cmfb diode
* Every load half takes its gate from the CMFB, so the CMFB sets the whole load
* current and a current error moves the output common mode half as far as it did
* with a fixed half from the bias beside each CMFB half.
XM7 L1 VLG VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 14 uA, two halves a side at gm/Id 11 keep the loads' noise near the pair's
XM8 L2 VLG VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM7
XM9 L1 VLG VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM7, each the size of XM16 for a ratio of four
XM10 L2 VLG VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM7

* second stage, X1 drives VON
XM11 VON X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ 110 uA, gate near 0.5 V for the cascode window, L 1 for 3 dB more gain
XM12 VOP X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ as XM11
XM13 VON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ 110 uA, eleven bias units
XM14 VOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ as XM13

* miller compensation with nulling resistor
XRZ1 X1 Z1 VSS sky130_fd_pr__res_high_po_0p35 l=1 $ 1 kohm, zero in the left half plane near 90 MHz and its pole with the 2 pF at X1 near 80 MHz
XRZ2 X2 Z2 VSS sky130_fd_pr__res_high_po_0p35 l=1 $ as XRZ1
XCC1 Z1 VON sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.3 pF for the doubled pair gm, 15 MHz loop crossover at tt
XCC2 Z2 VOP sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ as XCC1

* cmfb transconductor and its replica of the first stage
* At VCMFB = VBP the replica carries a quarter of the tail current near the tail's
* and the loads' drain voltages, so the loads take the tail current by ratio at
* every corner, not by the match of separate nmos and pmos mirrors.
XM15 TR VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ a quarter of XMT as three of its 4 um fingers, an exact ratio where 11.7 um corrected the model's width term only for one 11.7 um device against one 48 um device
XM17 VLG VCP TR TR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.9 ad=5.44 as=5.44 pd=38.08 ps=38.08 $ pair replica at twice XM1's density, gate at VCP, holds TR within 0.1 V of TAIL
XM18 VLG VCN LR VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ XM5 at half width and half current, holds LR at the loads' drain voltage
XM16 LR VLG VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ load replica, one of the four halves
* reset: the second-stage gates are held at a replica of their working level, so the
* outputs stay near VCM against the array's ties and the op-amp is released balanced
* The replica runs at 60 uA and the gate switches at 500 ohm, because the first
* stage's common-mode current flows into them in reset, and a 10 uA replica let it
* lift the outputs 30 mV at slow_cold.
XMR1 RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the two gate switches
XMR2 RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XMR1
XMR3 VDD RST_N RS VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ powers the replica in reset only, 10 mV drop at 60 uA
XMR4 XR VBP RS VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 60 uA, six bias units against eleven in XM13
XMR5 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ sixteen of XM11's 10 um fingers, 2% above XM11's current density at 60 uA, harmless for a replica of the gate level
XMR6 X1 RST XR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 500 ohm at 0.5 V, off leakage equal on both sides
XMR7 X2 RST XR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMR6
.ends opamp_core

.subckt opamp_cmfb VDD VSS VOP VON VCMFB P1 P1B P2 P2B RST_N VCM VBP

* sense capacitors
XCSP VOP VCMFB sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, small against the 5 pF load
XCSN VON VCMFB sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as XCSP

* refresh capacitors
XCRP RAP RBP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ equal to XCSP, settles in a few cycles
XCRN RAN RBN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as XCRP

* refresh against VCM and VBP in P1
XS1N RAP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold pair for 0.4 to 1.3 V
XS1P RAP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1N, 2 ns with 0.2 pF
XS2N RBP P1 VBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1N
XS2P RBP P1B VBP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1P
XS3N RAN P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1N
XS3P RAN P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1P
XS4N RBN P1 VBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1N
XS4P RBN P1B VBP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1P

* share with the sense capacitors in P2
XS5N RAP P2 VOP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1N
XS5P RAP P2B VOP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1P
XS6N RBP P2 VCMFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1N
XS6P RBP P2B VCMFB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1P
XS7N RAN P2 VON VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1N
XS7P RAN P2B VON VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1P
XS8N RBN P2 VCMFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1N
XS8P RBN P2B VCMFB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1P

* dummies on the cmfb node
* Each cmfb-side switch has half-width dummies that take back its channel charge
* when P2 opens. Without them that charge moved the output common mode by 2.5 mV
* in the charge phase, up at tt and down at fast_hot, because VBP sits at 0.6 V
* at tt and 0.9 V at fast_hot and so the nmos or the pmos half carries the more.
XD6N VCMFB P2B VCMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ half of XS6N
XD6P VCMFB P2 VCMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XS6P
XD8N VCMFB P2B VCMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ half of XS8N
XD8P VCMFB P2 VCMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XS8P

* hold the cmfb node at VBP in reset
XMI1 RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two gates
XMI2 RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XMI1
XS9N VCMFB RST VBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1N
XS9P VCMFB RST_N VBP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1P
.ends opamp_cmfb

.subckt opamp VDD VSS VIP VIN VOP VON P1 P1B P2 P2B RST_N VCM VBP VCN VCP CH1 CH1B CH2 CH2B
XCORE VDD VSS VIP VIN VOP VON VCMFB VBP VCN VCP RST_N CH1 CH1B CH2 CH2B opamp_core
XCMFB VDD VSS VOP VON VCMFB P1 P1B P2 P2B RST_N VCM VBP opamp_cmfb
.ends opamp
