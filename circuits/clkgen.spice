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

* Pass gate
.subckt clkgen_pass a b en enb VDD VSS wn=0.42 wp=1
XN a en b VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ width set per instance
XP a enb b VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ width set per instance
.ends clkgen_pass

.subckt clkgen VDD VSS CLK RST_N P1 P1B P1D P1DB P2 P2B P2D P2DB CKE CH1 CH1B CH2 CH2B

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

* Buffer the clock for the chopper divider
* The divider has its own pair of inverters so that it loads no node of the phase chain.
XV1 CLK chop_clk_b VDD VSS clkgen_inv wn=0.42 wp=1 $ light load on CLK
XV2 chop_clk_b chop_clk VDD VSS clkgen_inv wn=0.42 wp=1 $ drives four pass gates

* Sample the next state while CLK is low
* Both latches take RST_N in their loops, so the operating point is definite at either level of CLK.
XM1 state_b master chop_clk_b chop_clk VDD VSS clkgen_pass wn=0.42 wp=1 $ minimum, drives one gate
XM2 master RST_N master_q VDD VSS clkgen_nand2 $ held high in reset
XM3 master_q master_fb VDD VSS clkgen_inv wn=0.42 wp=0.42 $ keeper, minimum
XM4 master_fb master chop_clk chop_clk_b VDD VSS clkgen_pass wn=0.42 wp=0.42 $ keeper, closes while CLK is high

* Pass it to the state node while CLK is high
XL1 master_q slave chop_clk chop_clk_b VDD VSS clkgen_pass wn=0.42 wp=1 $ minimum, drives one gate
XL2 slave RST_N state VDD VSS clkgen_nand2 $ held high in reset, the straight state
XL3 state state_b VDD VSS clkgen_inv wn=0.42 wp=1 $ feeds the master back and keeps the slave
XL4 state_b slave chop_clk_b chop_clk VDD VSS clkgen_pass wn=0.42 wp=0.42 $ keeper, closes while CLK is low

* Make CH1 and CH2
* Each line waits for the other at its own output node, so CH1 and CH2 never overlap.
XN1 ch2_low state ch1_off VDD VSS clkgen_nand2 $ CH1 only in the straight state and after CH2 sensed low
XB1 ch1_off CH1 CH1B VDD VSS clkgen_split wn=3 wp=7.5 wm=0.84 wpm=2 $ 0.3 pF per line
XN2 ch1_low state_b ch2_off VDD VSS clkgen_nand2 $ CH2 only in the crossed state and after CH1 sensed low
XB2 ch2_off CH2 CH2B VDD VSS clkgen_split wn=3 wp=7.5 wm=0.84 wpm=2 $ 0.3 pF per line

* Sense the chopper lines, delayed for the break-before-make gap
XE1 CH1 ch1_low VDD VSS clkgen_delay rl=10 cw=5 $ 10.9 kohm and 0.05 pF, 0.58 ns RC for the 0.5 to 3 ns gap
XE2 CH2 ch2_low VDD VSS clkgen_delay rl=10 cw=5 $ same RC as CH1
.ends clkgen
