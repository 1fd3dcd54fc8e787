* Op-amp bias

.subckt bias VDD VSS IBIAS VBP VCN VCP VICM

* input diode
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, L of the 12/3 load halves

* pmos current-source bias
XMB2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, as XMB1
* The unit is two of the op-amp's 4 um fingers, because the kit's threshold has a
* term in 1/W and a single 8 um device mirrored 20% more current into them.
XMB3A VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the 10 uA unit of every pmos source
XMB3B VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMB3A
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against second-stage kickback

* nmos cascode bias
XMB4 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, half a unit
XMB5 VCN VCN SCN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode replica at XM5's current density
* A triode device under the replica sets the loads' drain voltage. It shares the
* replica's gate, so SCN follows the nmos corner and not the resistor corner,
* which left the cascodes below Vdsat at fast_hot with high passives.
XMB6 SCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.3 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ 0.26 to 0.27 V across the loads, 84 to 124 mV over their Vdsat at the corners and crossings
XCCN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* A supply divider sets VICM and VCP. The ratio cancels the resistor corner,
* and tracking VDD keeps the tail headroom at 1.62 V.
XRD1 VDD VICM VSS sky130_fd_pr__res_high_po_0p35 l=267 $ 5 uA through 360 kohm
XRD2 VICM VCP VSS sky130_fd_pr__res_high_po_0p35 l=27 $ VCP 135 mV below VICM at 1.8 V, the input pair's Vds
XRD3 VCP VSS VSS sky130_fd_pr__res_high_po_0p35 l=66 $ VICM at 0.258 of VDD, which keeps the drawn pair and its cascodes 55 mV over Vdsat at ff 1.62 V 70 C over the whole swing
XCI1 VICM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, four make 7.3 pF for the top-plate charge
XCI2 VICM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCI1
XCI3 VICM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCI1
XCI4 VICM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCI1
XCCP VCP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
.ends bias
