* Clock generator

* Inverter
.subckt clkgen_inv in out VDD VSS wn=0.42 wp=1
XN out in VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ width set per instance
XP out in VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ width set per instance
.ends clkgen_inv

* Two-input NAND, input a on the device next to the output
.subckt clkgen_nand2 a b out VDD VSS
XNA out a mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the inverter for the series stack
XNB mid b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the inverter for the series stack
XPA out a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the inverter pull-up
XPB out b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the inverter pull-up
.ends clkgen_nand2

* RC delay with a restoring inverter, inverting
* The gaps are set by poly RC rather than by gate delays because the RC
* spreads less over the corners than a chain of inverters does.
.subckt clkgen_delay in out VDD VSS rl=20 cw=7
XR in mid VSS sky130_fd_pr__res_high_po_0p35 l={rl} $ length set per instance
XC mid VSS sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw} $ size set per instance
XI mid out VDD VSS clkgen_inv wn=0.42 wp=1 $ smallest inverter to limit crowbar on the slow ramp
.ends clkgen_delay

* Phase splitter, q inverted and qb in phase with the input
.subckt clkgen_split in q qb VDD VSS wn=3 wp=7.5 wm=0.84 wpm=2

* Split into an inverter and a pass gate
XT1 in t1 VDD VSS clkgen_inv wn=0.42 wp=1 $ light load on the gate ahead
XCN in VDD c1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gate matched to the inverter delay
XCP in VSS c1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate matched to the inverter delay
XK1A t1 c1 VDD VSS clkgen_inv wn=0.42 wp=0.42 $ weak cross-coupling aligns the two paths
XK1B c1 t1 VDD VSS clkgen_inv wn=0.42 wp=0.42 $ weak cross-coupling aligns the two paths

* Buffer both paths
XT2 t1 t2 VDD VSS clkgen_inv wn={wm} wp={wpm} $ fanout about 4
XC2 c1 c2 VDD VSS clkgen_inv wn={wm} wp={wpm} $ fanout about 4
XK2A t2 c2 VDD VSS clkgen_inv wn=0.42 wp=0.6 $ weak cross-coupling aligns the two paths
XK2B c2 t2 VDD VSS clkgen_inv wn=0.42 wp=0.6 $ weak cross-coupling aligns the two paths

* Drive the lines
XT3 t2 q VDD VSS clkgen_inv wn={wn} wp={wp} $ edge rate at the line load
XC3 c2 qb VDD VSS clkgen_inv wn={wn} wp={wp} $ edge rate at the line load
.ends clkgen_split

.subckt clkgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CKE

* Buffer the clock input
XIN1 CLK clk_b VDD VSS clkgen_inv wn=0.84 wp=2 $ squares the 1 ns bench edge
XIN2 clk_b clk_t VDD VSS clkgen_inv wn=0.84 wp=2 $ drives one gate input

* Sense the falling P2D, delayed for the non-overlap
* P1 waits for P2D at its own output node, so the two phases never overlap.
XS2A P2D s2a VDD VSS clkgen_inv wn=0.42 wp=1 $ light load on P2D
XS2D s2a s2b VDD VSS clkgen_delay rl=28 cw=10 $ 28.8 kohm and 0.21 pF, 5.9 ns RC for the 3 to 10 ns gap
XS2C s2b p2d_late_b VDD VSS clkgen_inv wn=0.42 wp=1 $ drives one gate input

* Make P1
XG1 p2d_late_b clk_b p1_off VDD VSS clkgen_nand2 $ P1 only after CLK low and P2D sensed low
XP1 p1_off P1 P1B VDD VSS clkgen_split wn=3 wp=7.5 wm=0.84 wpm=2 $ 0.3 pF per line

* Make P1D, late on the falling edge only
XD1A p1_off p1_on VDD VSS clkgen_inv wn=0.42 wp=1 $ drives the RC
XD1B p1_on p1_off_late VDD VSS clkgen_delay rl=16 cw=7 $ 16.9 kohm and 0.10 pF, 1.7 ns RC for the 1 to 3 ns gap
XG1D p1_off_late p1_off p1d_on VDD VSS clkgen_nand2 $ falls late, rises with P1
XP1D p1d_on P1DB P1D VDD VSS clkgen_split wn=3 wp=7.5 wm=0.84 wpm=2 $ same chain as P1 for tracking

* Sense the falling P1D, delayed for the non-overlap
XS1A P1D s1a VDD VSS clkgen_inv wn=0.42 wp=1 $ light load on P1D
XS1D s1a s1b VDD VSS clkgen_delay rl=28 cw=10 $ 28.8 kohm and 0.21 pF, 5.9 ns RC for the 3 to 10 ns gap
XS1C s1b p1d_late_b VDD VSS clkgen_inv wn=0.42 wp=1 $ drives one gate input

* Make P2
XG2 p1d_late_b clk_t p2_off VDD VSS clkgen_nand2 $ P2 only after CLK high and P1D sensed low
XP2 p2_off P2 P2B VDD VSS clkgen_split wn=3 wp=7.5 wm=0.84 wpm=2 $ 0.3 pF per line

* Make P2D, late on the falling edge only
XD2A p2_off p2_on VDD VSS clkgen_inv wn=0.42 wp=1 $ drives the RC
XD2B p2_on p2_off_late VDD VSS clkgen_delay rl=15 cw=7 $ 15.9 kohm and 0.10 pF, 1.6 ns RC, shorter because the P2D chain is slower
XG2D p2_off_late p2_off p2d_on VDD VSS clkgen_nand2 $ falls late, rises with P2
XP2D p2d_on P2DB P2D VDD VSS clkgen_split wn=8 wp=20 wm=2 wpm=5 $ 1 pF per line

* Buffer P2 for the encoder
XK1 P2 cke_b VDD VSS clkgen_inv wn=0.42 wp=1 $ light load on P2
XK2 cke_b CKE VDD VSS clkgen_inv wn=0.42 wp=1 $ 20 fF of register clock pins
.ends clkgen
