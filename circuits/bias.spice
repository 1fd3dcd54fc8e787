* Op-amp bias

.subckt bias VDD VSS IBIAS VBN VBP VCN VCP VICM

* input diode and filtered load bias
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, L of the 12/3 load halves
XRBN IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm, with XCBN a 4 MHz filter
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* pmos current-source bias
XMB2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, as XMB1
XMB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA unit of every pmos source
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against second-stage kickback

* nmos cascode bias
XMB4 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, half a unit
XMB5 VCN VCN SCN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica at its current density
XRCN SCN VSS VSS sky130_fd_pr__res_high_po_0p35 l=45 $ 45 kohm, 0.25 V across the loads, 50 mV margin at the low resistor corner
XCCN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* A supply divider sets VICM and VCP. The ratio cancels the resistor corner,
* and tracking VDD keeps the tail headroom at 1.62 V.
XRD1 VDD VICM VSS sky130_fd_pr__res_high_po_0p35 l=280 $ 5 uA through 360 kohm
XRD2 VICM VCP VSS sky130_fd_pr__res_high_po_0p35 l=20 $ VCP 100 mV below VICM at 1.8 V, the input pair's Vds
XRD3 VCP VSS VSS sky130_fd_pr__res_high_po_0p35 l=60 $ VICM at 0.222 of VDD
XCI1 VICM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, four make 7.3 pF for the top-plate charge
XCI2 VICM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCI1
XCI3 VICM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCI1
XCI4 VICM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCI1
XCCP VCP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
.ends bias
