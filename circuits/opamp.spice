* Two-stage op-amp

.subckt opamp_core VDD VSS VIP VIN VOP VON VCMFB VBN VBP VCN VCP RST_N

* tail and input pair
XMT VDD VBP TAIL VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 30 uA, three bias units
XM1 D1 VIP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gm/Id 11 at 15 uA
XM2 D2 VIN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XM1

* pmos cascodes, each in its own well
XM3 X1 VCP D1 D1 sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 ad=58 as=58 pd=400.58 ps=400.58 $ vdsat 60 mV, gm/gds 20
XM4 X2 VCP D2 D2 sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 ad=58 as=58 pd=400.58 ps=400.58 $ as XM3

* nmos cascodes
XM5 X1 VCN S1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 uA, vdsat 100 mV
XM6 X2 VCN S2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM5

* loads, a fixed half and a CMFB half
XM7 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 7.5 uA from the 10 uA bias diode
XM8 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM7
XM9 S1 VLG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 7.5 uA from the CMFB diode
XM10 S2 VLG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM9

* second stage, X1 drives VON
XM11 VON X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 110 uA, gate near 0.5 V for the cascode window
XM12 VOP X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ as XM11
XM13 VON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ 110 uA, eleven bias units
XM14 VOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ as XM13

* miller compensation with nulling resistor
XRZ1 X1 Z1 VSS sky130_fd_pr__res_high_po_0p35 l=2 $ 2 kohm, zero in the left half plane near 65 MHz
XRZ2 X2 Z2 VSS sky130_fd_pr__res_high_po_0p35 l=2 $ as XRZ1
XCC1 Z1 VON sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, 16 MHz loop crossover at tt
XCC2 Z2 VOP sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCC1

* cmfb transconductor and diode
XM15 VLG VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA with its gate at VBP
XM16 VLG VLG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA diode for the W 6 load halves
* reset: the second-stage gates are held at a replica of their working level, so the
* outputs stay near VCM against the array's ties and the op-amp is released balanced
XMR1 RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the two gate switches
XMR2 RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XMR1
XMR3 VDD RST_N RS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ powers the replica in reset only, 10 mV drop at 10 uA
XMR4 XR VBP RS VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, one bias unit against eleven in XM13
XMR5 XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.6 l=0.5 ad=3.94 as=3.94 pd=28.38 ps=28.38 $ XM11 scaled by 10/110, same current density
XMR6 X1 RST XR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 kohm at 0.5 V, off leakage equal on both sides
XMR7 X2 RST XR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMR6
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

* hold the cmfb node at VBP in reset
XMI1 RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two gates
XMI2 RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XMI1
XS9N VCMFB RST VBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XS1N
XS9P VCMFB RST_N VBP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1P
.ends opamp_cmfb

.subckt opamp VDD VSS VIP VIN VOP VON P1 P1B P2 P2B RST_N VCM VBN VBP VCN VCP
XCORE VDD VSS VIP VIN VOP VON VCMFB VBN VBP VCN VCP RST_N opamp_core
XCMFB VDD VSS VOP VON VCMFB P1 P1B P2 P2B RST_N VCM VBP opamp_cmfb
.ends opamp
