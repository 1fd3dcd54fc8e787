# Design failures

Each entry is a failure met while the circuit was built or reworked, with its cause and the fix that went in. Figures are from schematic simulations with the kit's models.

## Capacitor array

**Output reset with standard devices.** A standard complementary pair measured 259 kohm at 0.9 V at slow_cold, a dead band at mid-rail. Both halves are below threshold there (the case of finding R6). The output reset now uses the output-side switch, a native NMOS with a low-threshold PMOS.

**Native NMOS leaking at L = 0.5 um.** The 0.5 to 0.6 um bin of nfet_03v3_nvt has a threshold of -0.26 V and leaked about 20 nA at fast_hot with its gate at 0 V, which would discharge a held bottom plate. L was raised to 0.65 um, where the leakage is a few pA.

**Output switch in low-threshold devices only.** Reaching 2 kohm over 0.5 to 1.3 V at slow_cold with nfet_01v8_lvt and pfet_01v8_lvt took 6 to 8 um and 10 um of width, about 32 fF of gate a switch on P2D and P2DB. The native NMOS with a 4 um low-threshold PMOS gives 1.6 kohm at about 14 fF.

## Array layout

Figures in this section come from the drawn array, extracted by signoff (capacitance only) and simulated in the array bench at tt.

**Bottom-plate contact of the generated MIM.** Magic's MIM generator draws a via3 and a met4 strip on the right edge of every bottom plate, whatever its bconnect setting says. Every met5 top-plate strip crossed that met4, so each unit's bottom plate coupled to all four top-plate nets. The units are now painted as rectangles (met3 plate, capm, its contact and met4), and only the dummies get a met4 bridge, which ties their two plates together.

**Channel coupling as element error.** The first extracted array gave 0.042% of a unit in the array bench (limit 0.05%), with the errors growing with each unit's distance from the switch column. Each bottom-plate track runs along its channel beside the plates and the lowest top-plate strip of its row, so its coupling to the top-plate nets grew with its length and with its track's height: BPk to TP ranged from 17.28 to 17.64 fF. A met4 sheet on VSS now covers the channel of every inner row, tied to the VSS spine, and the array bench reads 0.010%.

**Common-mode dips in the startup bench.** The first whole run on the extracted array missed the startup row at fast_hot (20.4 us against at most 20). The output common mode sits 8.1 to 8.4 mV below VCM at fast_hot, and isolated dips of 3.5 to 4.6 mV, each undone by the CMFB over about five cycles, took it past the row's 10 mV window late in the record. The dips fell on other cycles when the trapezoidal tolerance was changed from 14 to 7, and a run at the same corner integrated with Gear (0.3 pC charge floor, as the other transient benches) shows none, with the common mode steady at 8.2 mV below VCM and start-up at 4.42 us. The startup bench now integrates with Gear. The 8 mV offset itself was there before the layout (0.8917 V in the CI run of the schematic) and leaves the row's common-mode window 1.8 mV of margin at fast_hot.

**Summing nodes coupled by the top-plate strips.** With the channels shielded, the settle bench read 0.062% of the step at fast_hot on the extracted array, against 0.002% on the schematic and a limit of 0.1%. The transfer overshot by 49 mV and still rang by about 1 mV at the end of the phase. The extraction coupled the two summing-node groups (VIP and TP against VIN and TN) by 0.77 pF, because every met5 strip ran over the met4 of the units of the other three top-plate nets, and the strips were interleaved (TP, TN, VIP, VIN). The same run with those four coupling capacitors taken out of the extracted netlist read 0.021%. Each unit's top-plate contact and met4 now cover only a band under its own strip, which left 0.36 pF, and the strips are grouped by side (TP, VIP, then VIN, TN) with the widest gap between the groups, which leaves 0.10 pF. The settle bench then read 0.033% at fast_hot, and the array bench 0.008% at tt.

## Op-amp layout

Figures in this section come from the drawn op-amp and array, extracted by signoff (capacitance only), unless a run on the schematic is named.

**The CMFB loop could not be broken in a drawn cell.** The opamp bench broke the common-mode loop between the op-amp's two subcircuits, opamp_core and opamp_cmfb, which it placed apart. signoff simulates a drawn cell as one flat netlist, so that bench would have gone on measuring the schematic op-amp beside the drawn one. The loop, noise and block decks now place the whole cell, and snowfield/opamp_netlist.py gives each extracted finger the name of its schematic device, found by its connections, and moves XM15's gate onto a net of its own, which the deck joins to VCMFB through the break source. On the schematic the reworked benches gave the figures of the old ones to the last printed digit (opamp, noise and model benches at tt).

**Spacing at the CMFB cell's clock lines.** The first DRC run of opamp_cmfb found met3 too close between the via pads of the four clock lines, and a met3 piece under its minimum area at a via stack of RAN. The clock lines moved to a 0.65 um pitch and the via stack got a met3 pad.

**Fault patches out of step with the drawing scripts.** Once the three drawing scripts shared their painting procs (layout/draw.tcl), the swapped-plate patch no longer applied, because its added lines called the array's own proc, and the n-well and unit-size patches applied only with an offset or fuzz. All three were made again against the scripts as they now are, and each applies exactly. The unit-size patch's own added line still called the old proc, so in the first CI run with the drawn op-amp (commit 918dfb7) its build failed, which signoff counts as no catch; it now calls the shared one. The compensation patch now draws the capacitor layer small in the core's script and in the schematic together, since a schematic alone no longer sets what is simulated.

**PMOS cascodes short of 50 mV at ff, 1.62 V, 70 C.** The first crossing run on the drawn op-amp read 49.6 mV over Vdsat for the least stacked device at fast_low_supply, against 54 mV on the schematic. The limit was the PMOS cascode XM3 at full swing: the extracted second stage, thirty 10 um fingers a side, holds its gate X1 at 0.444 V there, a few millivolts above the single 300 um device of the schematic, and XM3's source sits only 0.15 V above that. VICM and VCP moved up by 0.005 of VDD together (divider taps 267/27/66), which raises XM3's source and leaves the pair's Vds alone, since both of its ends move with VICM. The opamp bench then read at least 55.8 mV at the three corners and the four crossings (runs outside CI with the change, before commit 918dfb7).

**Every PMOS source 20% above its current.** The first CI run with the drawn op-amp (commit 918dfb7) read 369 uA of supply current at tt against 310 uA on the schematic. Its PMOS sources ran 20% over their design currents (the second stage at 124 uA a side, the tail at 67 uA), because the bias block's 10 uA unit was one 8 um device and the op-amp's sources are 4 um fingers, and the kit's threshold has a term in 1/W. The unit is now two 4 um devices, which puts the second stage at 109 uA and the tail at 59 uA (opamp bench's operating point at tt) and the supply current at 327 uA (power bench at tt). The settling residue at fast_hot had been 0.004% with the higher currents and is 0.018% at the design currents (settle bench, runs outside CI).

## Clock generator

**Non-overlap windows missed at slow_cold.** The first cut gave 3.07 ns from P1 to P1D and 3.22 ns from P2 to P2D against the 1 to 3 ns window. At slow_cold the slow transistors stack with the high resistor and capacitor corners, so the RC part grows by about 28% while the gate part doubles. The delay resistors were cut from 22.9 to 16.9 and 15.9 kohm, and the sense resistors from 36 to 28.8 kohm to centre the 3 to 10 ns windows.

**Chopper gap too short with gates alone.** With each chopper line sensed through a single inverter, the break-before-make gap at tt was 0.53 ns against the 0.5 to 3 ns window, and the falling line reached 10% of VDD only 0.15 ns before the rising one passed it, which left nothing for fast_hot. The sense inverter was replaced by an RC delay of 10.9 kohm and 0.05 pF, which gives gaps of 0.82 ns (fast_hot) to 1.57 ns (slow_cold).

## Op-amp and bias

**PMOS cascode in triode at fast_hot.** The low-threshold pair's gate-source voltage falls to 0.44 V at fast_hot, while a standard NMOS driver held the first-stage output at 0.64 V, so the PMOS cascodes left saturation. The second-stage drivers became low-threshold devices (150/0.5 um, gate near 0.5 V), with wide cascodes and a lower VCP.

**Input pair in triode after a longer cascode.** Raising the cascode length from 0.35 to 0.7 um lifted the pair's drains, and the pair's Vds over Vdsat fell to -5 mV. VCP was lowered.

**CMFB out of range from an unscaled mirror.** When the load widths changed, the VBP mirror was not scaled with them. VBP carried 5 uA instead of 10 uA, the CMFB transconductor ran out of range, and the outputs went to a rail. The mirror now matches the input diode.

**Cascode margin lost at the low resistor corner.** The VCN replica's resistor sets the load's Vds, and at the low resistor corner of fast_hot the margin fell to 45 mV. The resistor was raised from 35 to 45 kohm (85 mV at fast_hot).

**Flicker noise of the first cut, 84 dB of SNR.** The first cut's op-amp gave 25.8 uV rms in band at its output in the transfer-phase configuration at tt (noise bench, schematic), mostly flicker noise of the four NMOS load halves. Its first stage is now chopped at fs/2 (a chopper at the inputs and at the pair's and the loads' drains, where the nodes are low impedance), and its white floor was lowered (next entries). The estimate from the static spectrum is 2.6 uV at tt and 3.1 uV at fast_hot.

**Pair in triode after its current was doubled.** The first try at a lower white floor doubled the tail to 56 uA with the pair at 60/1 and the loads at 12/2. The chopped estimate was 4.2 uV at fast_hot, and the pair's Vds fell 3 mV below Vdsat there. The pair's Vds is VICM - VCP plus the difference between its own Vsg and the wide cascode's, and the larger current raised the pair's Vdsat more than that difference. VCP moved from 60 to 100 mV below VICM (divider taps 20/60), which leaves every stacked device at least 62 mV over Vdsat at the three corners.

**Loads more efficient than the pair.** At 14 uA a half the 12/2 loads ran at gm/Id 13.4, above the pair's 11.4, and made 77% of the white noise. The loads were lengthened to 12/3 (gm/Id 11, with the bias diodes at L = 3 to match), and the pair was widened to 120/1 (gm/Id 13.6). The input-referred density at fs/2 fell from 22.3 to 17.6 nV/rtHz at tt.

**Miller capacitors of two sizes.** When the Miller capacitors were enlarged for the doubled pair, only XCC1 was redrawn at 40 um and XCC2 stayed at 28 um. The phase margin in the transfer phase fell to 61 degrees at tt, against 81 with both at 40 um. Both capacitors now carry the same size.

**NMOS cascodes below Vdsat at ff with high passives.** At the crossing fast_high_passives (ff, 1.98 V, 70 C, high resistance) the NMOS cascodes XM5/XM6 sit 6 mV below Vdsat at mid-scale and 10 mV at +/-0.8 V (crossing run of commit 031b27b, schematic), against 12 mV above in the first cut. The VCN replica's 45 kohm resistor sets the loads' Vds, so the high resistor corner lifts the cascodes' sources while the fast devices lower the first-stage output, and the lengthened loads leave less room than before. Every row was still met there. VCN now comes from a triode NMOS under the cascode replica, which shares the replica's gate, so the loads' drain follows the NMOS corner and not the resistor corner, and the cascodes were widened to 24/0.5 um (next entries).

**Op-amp noise sampled onto CF left out.** When P2 opens, CS leaves the island with CS (v(sp) - v(vop)), so the op-amp's wideband noise across CF at that instant is frozen there, and the recursion's DC gain of 2 and the band's share of fs/2 (1/70.56) bring it in band. Neither the opamp_noise row nor the model held it: .noise of (v(sp) - v(vop)) - (v(sn) - v(von)) to 1 GHz, op-amp devices only, gives 11.4 uV a sample at tt and 13.9 uV at fast_hot with the 120/1 pair, 2.7 and 3.3 uV in band (noise bench, extracted array). The noise bench now prints the sampled term, the row judges its root sum with the chopped estimate, and the model traps its variance on CF beside the transfer kT/C. Below the loop's bandwidth the term is the input-referred noise times the summing node's capacitance over CF + CS, and the pair's gates were about 0.6 pF of the 1.1 pF.

**A smaller pair raised the chopped noise instead.** A sweep of about 30 pair sizes (noise bench, tt and fast_hot) lowered the sampled term with the pair's area, but the pair's flicker noise at the chopper frequency rose about as fast, so the root sum barely moved: 3.91 and 4.70 uV for 120/1, 3.73 and 4.50 for 80/0.75, 3.95 and 4.98 for 60/0.5, and 5.4 and 7.3 uV in the 0.35 um bin. L = 0.75 left the pair 41 mV over Vdsat at fast_hot, so the pair is 75/0.9 (3.83 and 4.58 uV, 0.22 pF of gate a device). Two single changes beside it missed as well. Load halves at L = 6 gave 3.43 uV at tt but 4.73 uV at fast_hot, where their larger Vdsat let the unchopped flicker of the NMOS cascodes (about 2 uV each) through. A tail of 84 uA with the Miller capacitors unchanged gave 3.64 and 4.32 uV, because the higher crossover (20.9 MHz) raised the sampled term, and the unscaled CMFB replica moved the common mode 36 mV.

**Combined changes for the noise aim ran out of headroom.** The third attempt at 3.5 uV changed the tail (75 to 112 uA), the pair, the load halves (L 4 to 6), the cascodes, the Miller capacitors, the second stage and the nulling resistors together in 17 variants, with the CMFB's replica scaled with each (noise and opamp benches, extracted array). More tail current lowered the chopped term but raised the sampled one, because the second stage (3.5 to 3.9 uV a sample a device), the nulling resistors and the input chopper switches set a floor that neither Cc nor the pair's gm moves. Loads below about gm/Id 6 leave the first-stage output at 0.43 V at fast_hot too low for the pair, both cascodes and the loads to keep 50 mV over Vdsat each. The lowest figure, 2.87 uV at tt and 3.41 uV at fast_hot (tail 75 uA, pair 100/0.9, loads 10/6, Cc 52 um), left the NMOS cascodes 42.8 mV over Vdsat at fast_hot and 0.5 mV below it at ff, 1.62 V, 70 C, with the crossover down from 15.4 to 12.6 MHz. Loads of 12/6 cut the CMFB's phase margin to 38 degrees, and a doubled replica to 39.7 degrees. None went in. The aim stands in signoff/pending with the circuit's figures, 3.75 uV at tt and 4.42 uV at fast_hot (CI run of commit f6f25fe); a wider window at the first-stage output, such as another second-stage device, is what it needs.

**Output common mode out of its window under mismatch.** The startup bench over five fixed-seed mismatch samples at fast_hot ended with the output common mode at -11.3 and -14.0 mV in two samples, against the startup row's 10 mV window (-8.2 mV without mismatch, extracted array). The SC CMFB sets VCMFB to VBP plus the output common-mode error, so the error is whatever control voltage the first stage needs to balance its currents. Only the CMFB halves of the loads answered it, through about 280 uS, and the tail and the fixed halves came from separate PMOS and NMOS mirrors, so a systematic current error of about 4% already took most of the window. All four load halves now hang on the CMFB's diode, which doubles the control, and that diode is the bottom of a replica of the first stage (a quarter of the tail, a pair replica at VCP, a cascode replica at VCN and one load half), so at VCMFB = VBP the loads take the tail current by ratio at every corner. The five samples now end at -0.7 to 6.6 mV (startup_mismatch row, CI run of commit f6f25fe) and the systematic error is 1.1 to 1.4 mV at the three corners and the four crossings.

**VCN replica at the wrong current density.** The first replica of the cascode in the CMFB's copy of the first stage ran at twice the density of XM5. It held the replica load's drain low, so the loads took a few percent more than the ratio, and the output common mode ended 2.4 to 3.6 mV above VCM at the corners (startup bench, extracted array). The replica cascode now runs at XM5's density.

**Ratio between PMOS devices of different widths.** The CMFB's transconductor copies a quarter of the tail. Drawn at 12 um against the tail's 48 um, it was about 3% stronger per micron, because the kit's threshold has a term in 1/W, and the output common mode sat 2 to 3.5 mV above VCM at every corner. Moving its drain voltage changed that by only 0.35 mV. It was then drawn at 11.7 um, which left -0.6 to +0.9 mV in the opamp bench at the three corners. In the drawn op-amp it is three of the tail's 4 um fingers, so every finger of the ratio has the same width and the term cancels.

**CMFB switch charge on the control node.** With the whole load under the CMFB, the output common mode stepped 2.5 mV between the phases and read +3.3 mV at tt and slow_cold and -1.7 mV at fast_hot, because VBP sits at 0.38, 0.61 and 0.86 V at the three corners and either the NMOS or the PMOS half of each complementary switch dominated the charge it left on VCMFB. NMOS-only switches with dummies removed the step but left -5.2 mV at fast_hot, likely from the charge drawn off the refreshed capacitor at turn-on (not checked further). The complementary switches stay, with half-width dummies of both types beside the two switches on VCMFB, which leaves 1.1 to 1.4 mV at the three corners and the four crossings.

**Pair and PMOS cascode short of headroom at ff, 1.62 V, 70 C.** Once VCN tracked, the opamp bench at that crossing still read 28 mV over Vdsat for the pair and 42 mV for its cascode, with about 70 mV of slack between them. VICM moved from 0.222 to 0.253 of VDD and VCP from 100 to 135 mV below VICM at 1.8 V (divider taps 269/27/64), which leaves at least 54 mV for every stacked device at the corners and crossings.

**Dynamic range short of its stretch row at fast_hot.** The model reads 95.29 dB at fast_hot against 96 (96.49 at tt, 97.42 at slow_cold, CI run of commit f6f25fe). The -60 dBFS tone is judged against the in-band noise, and at fast_hot kT/C of both phases is 8.74 uV in band, the op-amp's chopped estimate 3.36 uV and its noise sampled onto CF 2.88 uV, 9.79 uV in all. 96 dB needs 8.96 uV at most, so even a silent op-amp would leave only 2.0 uV for it beside the kT/C. The floor is the units' 0.35 pF at the low capacitor corner and 70 C. The op-amp's noise was worked on (the entries above), and larger units, which the row would need, were not tried, because they change the drawn array, the references' load and the op-amp's settling together.

## Op-amp bench

**Operating point latched at a rail.** The resistors that close the differential loop at DC also carry the output common mode to the inputs, and the operating point settled with the outputs at VDD and the inputs at 1.3 V. Each summing node is now held to VICM through 30 Gohm, and a .nodeset starts the solver at the balanced state.

**Summing nodes pulled off VICM by leakage.** At fast_hot the input junctions leak about 3.4 pA, which the 30 Gohm pins and closing resistors turned into a summing-node level 50 mV below VICM. The bench's operating point then understated the pair's Vds by 50 mV. The closing resistors are now 1 Gohm, which holds the level within 3 mV, and the pins 10 Gohm.

**Operating point latched under the sign-off's settings.** With 30 Gohm pins and 1 Gohm closing resistors, the operating point at slow_cold settled with both outputs at VDD and the input pair off (out_cm 720 mV), but only under the ngspice compatibility mode that the sign-off sets (hsa). Pins of 10 Gohm cured that corner, and the same state came back at ss, 1.62 V, 0 C with low passives in the first crossing run of the chopped op-amp. Each time the bench withheld its judged figures, as it should. The closing elements are now current sources of 20 pA times tanh of their voltage over 20 mV, which act as 1 Gohm for small signals but cannot carry the 70 pA that the latched state needs. The balanced point is found at the three corners and the four crossings.

**Twin resistor written as 500M.** SPICE reads M as milli, so the CMFB twin was 0.5 ohm and pulled the CMFB node to -0.77 V. It is written 500meg.

**CMFB sign hidden by an inner common-mode path.** With both loops closed, a DC common-mode step gave about -10 mV whichever way the CMFB was wired, because the output common mode also returns through CF to the input pair and the tail's output conductance. The sign check is now the real part of the CMFB loop gain at 1 Hz with the inputs held (printed as cm_loop_1hz).

## Reset

**Outputs near the rails during reset.** In reset the summing nodes are tied to VICM, so the op-amp ran open loop with its inputs shorted, and its offset drove the outputs to about 0.97 and 0.06 V at tt. The 1.6 kohm output ties could not hold them at VCM, so each CF was precharged about 0.4 V away from VCM - VICM. With VON near 0.06 V the native NMOS of the N-side output switches conducted from the bottom plates, which sit at REFP in reset, and 50 uA (tt) to 140 uA (fast_hot) flowed from REFP for those four cycles. The reset now holds both second-stage gates at a replica of their working level (see the next entry), so the ties keep the outputs at VCM.

**Second stage switched off in reset, released into the dead state.** The first fix pulled both second-stage gates to ground and switched the PMOS loads off in reset. The ties then held the outputs at VCM, but at release the loads came on at once while the gates still sat at ground, the outputs rose to VDD within half a cycle, the summing nodes followed through CF to 1.0 to 1.4 V and the input pair turned off. At slow_cold the core stayed in that state for 3.5 us and start-up took 8.0 us (startup bench, slow_cold, schematic). The gates are now held at the voltage of a diode-connected replica of the second-stage NMOS (13.6/0.5 um at 10 uA, the same current density as the 150/0.5 um device at 110 uA), which is powered only in reset, and the loads stay on. The op-amp is released at its working point: at slow_cold the differential output at the end of reset is -7.6 mV, each CF holds VCM - VICM within 13 mV, and start-up takes 4.4 us.

**Reset rows missed at slow_cold after the first stage was doubled.** The first CI run of the chopped op-amp read -17.9 mV of differential output (limit 10 mV) and a CF precharge error of 39.5 mV (limit 20 mV) at the end of reset at slow_cold, and -19.9 mV of precharge error at fast_hot. In reset the CMFB node is held at VBP, so the first stage's common-mode current, now twice as large, flows through the 2 kohm gate switches into the 10 uA replica diode. At slow_cold it moved the second-stage gates by about 6 mV and lifted both outputs 30 mV against the 1.6 kohm ties, and the larger Miller capacitor slowed the decay of each reset cycle's transfer kick through the same switches. The replica now runs at 60 uA (six bias units, powered in reset only), the gate switches are 4 um wide (about 500 ohm), and each output has two ties in parallel. The startup bench then read -0.05 mV and 8.2 mV at slow_cold (schematic).

## Whole-core measurements

**References averaged over the reset.** The codes bench first took REFP and REFN as their means over the whole record, which included the reset current of the first reset, and read a gain error of 0.157% at tt against 0.002% at slow_cold. The references are now read at the same instants as the output levels (0.007% at tt).

**Output read on the clock edge.** The benches first read the held output at the instant CLK starts to rise. The waveform is interpolated onto a grid of T/32 before it is read, and the simulator's own time points straddle the edge, so each reading mixed in up to 0.3 mV of the next phase. The error grew along the record as the grid drifted against the edges (the grid step was written with seven digits), and it showed as a ramp of the test-mode element errors with the element number (0.063 to 0.086% of a unit against a limit of 0.05%) and as a slow rise of the stream's tracking error. Every reading now sits one grid step (11 ns) before the edge that ends its phase, the grid step is written with ten digits, and the unit tests lay their synthetic waveforms across the edges so that a reading on an edge fails them. The same five mismatch samples then gave 0.003 to 0.005% of a unit.

## Bench run time

**Transient benches too slow for CI on a slower host.** On a slower host of the same kind the settle bench took 460 to 620 s alone and the stream bench 32 to 38 min, and eight runs at once slowed each run a further 1.8 times, so the whole CI run timed out. The XSPICE devices of the encoder make ngspice lower trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). At trtol 1 the trapezoidal rule took 300 to 350 time points a cycle, nearly all of them within 11 ns of a clock edge, and rejected more than a quarter of the points it tried. The whole-core transient benches now set the integration in their control blocks:

| Benches | Settings |
|---|---|
| codes, stream, settle, testmode, power | `set xtrtol=14` and `option method=gear chgtol=3e-13 klu` |
| startup | `option klu`, trapezoidal at trtol 14, and trtol 1 from the start of the last reset cycle to the release |

The maximum step is still the grid step GRID = T/32, and every reading instant is where it was. The startup bench holds its code for 56 cycles after reset instead of 80. Its readings then end 21.1 us after the ramp, so a start-up anywhere within the 20 us limit still ends on settled cycles.

The settings were chosen on sample 2 of the testmode bench at tt, the figure that is most sensitive to numerical error, because its limit of 0.05% of a unit is 53 uV on an element step. The table compares single runs of the same deck with each setting (schematic, KLU in every row but the first). 
| Integration | CPU time (s) | Largest change of an element error (% of a unit) |
|---|---|---|
| trapezoidal, trtol 1 (first cut) | 385 | |
| Gear, trtol 7 | 215 | 0.0003 |
| Gear, trtol 50 | 64 | 0.0033 |
| Gear, trtol 7, chgtol 1e-12 | 66 | 0.0042 |
| Gear, trtol 7, chgtol 1e-13 | 115 | 0.0002 |
| Gear, trtol 14, chgtol 3e-13 (adopted) | 67 | 0.0002 |

Note the following about the choice:

- The trapezoidal rule at trtol 7 moved the held levels of the settle bench by up to 131 uV at tt, four times as far as the adopted setting. The adopted setting shifts every held level in proportion to the level (about 30 uV at full scale at tt and 60 uV at fast_hot), which cancels in the line fit of the codes bench and in the test-mode element errors.
- chgtol is the charge below which a capacitance's truncation error is judged as if it held that much. At 0.3 pC the floor lies above the charge of each device and wire capacitance on the clock and driver nodes, so their fast edges no longer set the time step. At 1 pC the element levels moved in two groups about 7 uV apart.
- KLU factors and solves the matrix in about 40% less time than the default solver, which saves about a tenth of the CPU time of each iteration (settle bench at tt).
- A maximum step of 2 GRID saved only 5% of the iterations and read the end of the transfer phase up to 98 uV off, which raised the settling figure to 0.0066% at tt.

The startup bench cannot use the Gear setting. Its reset figures are read on the tail of the kick that the last transfer phase of reset gives the differential output (about -80 mV, decaying to -7.6 mV at the release at slow_cold), and the Gear setting of the other benches read that tail 0.39 mV off at slow_cold, 16% of the margin of reset_output_differential. The trapezoidal rule at trtol 14 with trtol 1 in the last reset cycle reads it within 0.01 mV. ngspice takes the integration method and chgtol only when a run starts but reads xtrtol again when it resumes, so the deck stops the run at the start of that cycle and at the release, sets xtrtol and resumes. Each stop must be deleted before the run resumes, or it stops again at once.

### CPU time

User CPU time of `signoff sim signoff/snowfield_dac.toml BENCH --corner CORNER`, measured with GNU time on this host, one run per bench and corner. The first cut at tt is the reference run of the first-cut tree, and its slow_cold and fast_hot runs were made here from the same tree. The testmode rows are per sample (five samples in one run). The same run can take up to half as long again when the host is busy. Repeated first-cut runs took 266 s (settle, tt) and 1665 s (stream, tt), and the startup runs at the present settings took 91 to 98 s at a busier time.

| Bench | Corner | First cut (s) | Now (s) | Ratio |
|---|---|---|---|---|
| codes | tt | 598 | 110 | 5.4 |
| codes | slow_cold | 635 | 112 | 5.7 |
| codes | fast_hot | 653 | 97 | 6.8 |
| stream | tt | 1209 | 191 | 6.3 |
| settle | tt | 320 | 65 | 4.9 |
| settle | slow_cold | 300 | 60 | 5.0 |
| settle | fast_hot | 327 | 49 | 6.7 |
| startup | tt | 391 | 68 | 5.7 |
| startup | slow_cold | 336 | 80 | 4.2 |
| startup | fast_hot | 352 | 76 | 4.6 |
| testmode | tt | 396 | 67 | 5.9 |
| power | tt | 131 | 23 | 5.7 |

Each of these benches has a minutes in signoff/snowfield_dac.toml for a host five times slower than this one that runs eight simulations at once, nine times the CPU time in the table. Half as much again is allowed for the spread of CPU time with load, and the sum is rounded up to 5 minutes.

### Figures

Largest change of each figure from the first cut to the present settings, over the corners where the row is judged (one run each, schematic). The margin is the distance of the first-cut figure from its limit.

| Figure | Limit | Largest change | Corner | Of the limit | Of the margin |
|---|---|---|---|---|---|
| codes.inl_lsb | at most 0.1 LSB | -0.000008 LSB | fast_hot | 0.008% | 0.008% |
| codes.gain_error_pct | at most 1% | -0.016% | fast_hot | 1.6% | 1.7% |
| stream.tracking_lsb | at most 0.25 LSB | -0.00008 LSB | tt | 0.03% | 0.03% |
| stream.selection_errors | 0 cycles | 0 | tt | | |
| settle.error_pct | at most 0.1% of step | +0.0022% | tt | 2.2% | 2.2% |
| startup.settle_us | at most 20 us | 0 | all | 0 | 0 |
| startup.reset_vod_mv | -10 to 10 mV | -0.007 mV | slow_cold | 0.07% | 0.3% |
| startup.reset_cf_mv | -20 to 20 mV | +0.010 mV | slow_cold | 0.05% | 0.15% |
| power.idd_ua | at most 500 uA | -0.13 uA | tt | 0.03% | 0.06% |
| testmode.element_error_pct | at most 0.05% of a unit | +0.00055% of a unit | tt, sample 3 | 1.1% | 1.2% |

Over the five test-mode samples the changes were -0.00024, +0.00014, +0.00055, -0.00001 and -0.00046% of a unit, and the row's figure (the worst sample) went from 0.00514 to 0.00528%. The held levels moved by at most 0.06 mV (0.0006 LSB, codes at fast_hot): 0.03 mV in codes at tt and 0.01 mV at slow_cold, 54 uV in settle (fast_hot), 44 uV in testmode (sample 2, the same shift for every element), 12 uV in stream, and 0.05 mV in the final startup level (fast_hot). The settling figure is the worst of these changes against its margin. It compares the ends of a normal and a stretched transfer phase, 3.6 uV apart in the first cut, and every loosened setting tried put them 15 to 55 uV apart.

### The chopped core

The settings were chosen on the first cut and checked again on the chopped core, whose chopper adds a fast transient to every cycle. The comparison is between single runs at tt with the first cut's tolerances (trapezoidal, trtol 1) on commit ba18f99 and the CI run of commit 031b27b (schematic). The startup rows compare with the first CI run of the chopped core (commit 0fdf7a1), before the reset replica changed.

| Figure | First cut's tolerances | Present settings | Change against the limit |
|---|---|---|---|
| codes.inl_lsb | 0.00347 LSB | 0.00348 LSB | 0.01% |
| codes.gain_error_pct | 0.0103% | 0.0060% | 0.4% |
| settle.error_pct | 0.0019% | 0.0050% | 3.1% |
| startup.reset_vod_mv | -0.79 mV | -0.79 mV | 0.01% |
| startup.reset_cf_mv | -1.27 mV | -1.28 mV | 0.003% |
| power.idd_ua | 304.7 uA | 304.5 uA | 0.04% |
| testmode.element_error_pct, five samples | 0.0035, 0.0057, 0.0043, 0.0039, 0.0024% | 0.0036, 0.0057, 0.0055, 0.0125, 0.0042% (CI run of d76c1fc) | 17% (sample 4) |

**Test-mode errors moved by the integration settings.** At the 0.3 pC floor of the other benches, sample 2 of the chopped core's testmode bench read 0.0135% of a unit against 0.0057% at the first cut's tolerances, a change of 16% of the limit. A 0.1 pC floor at trtol 14 read 0.0075%, but cost up to 144 s a sample in a CI run against 396 s for the first cut. The testmode bench now runs at trtol 20 with the 0.1 pC floor, which read samples 1 and 2 within 0.0001% of the first cut's tolerances. All five samples at the first cut's tolerances on the final tree (commit d76c1fc, run outside CI) show that sample 4 still moves, from 0.0039% to 0.0125% of a unit, which is 17% of the limit, while the other four move by at most 0.0019%. The row's figure is therefore resolved to about 0.01% of a unit at these settings. The samples' fs/2 ripple agrees within about 1 uV between the two runs. This is not mended: the bench would need about twice its present CPU time for a finer floor, and it would then miss the aim of a third of the first cut's time.

### CI's CPU time

**CI at its CPU limit.** The CI run of commit ed0e2f5 on a clean clone took 5191 s of CPU here (bash's `times` over the whole run, and 5190 s of busy time in /proc/stat), 933 s of wall time on 8 cores. On 2 cores of a host five times slower that is over CI's 120 minutes. The aim is at most 60% of it, measured side by side on one host. It is not met. The CI run of commit d0e8b2b took 4866 s alone 90 minutes later (94%), and the CI runs of commits 9dc4aa5 (the same benches) and ed0e2f5, run at once on clean clones, took 8218 s and 9038 s (91%).

Profile. 40 cycles of the codes deck at tt took 3,594 time points and 27,124 Newton iterations, and 36 of its 48 s of analysis went to the matrix load. A run with half the maximum step added 1,080 points and 2,640 iterations, so a point away from the clock edges takes about 2.4 iterations. The points within 20 ns after each clock edge take about 9.5, and they hold about 90% of the iterations. The same deck's block run of the array, op-amp and bias with ideal phases took 2.9 iterations a point. The iterations therefore point to the clock generator and the drivers, which switch at those edges, rather than to the op-amp.

Three attempts, each on the 40-cycle codes deck at tt and then on the benches:

| Attempt | CPU | What moved | Result |
|---|---|---|---|
| abstol 1e-10 or 1e-9, vntol 1e-5, rshunt 1e12, itl4 20 | no fewer iterations | levels within 4 uV | the iterations are not bound by the tolerances; not adopted |
| trapezoidal rule at trtol 14 | 28% less on the short deck | held levels up to 144 uV | too far for the test-mode row's 53 uV element step; not adopted |
| device bypass (`option bypass=1`) | 22 to 25% off codes, agreement, stream, settle and power in CI, and about a third off testmode and startup in single runs at tt | at most 1.8% of a limit in codes, agreement, stream, settle and power (model_agreement 0.0072 to 0.0107% of full scale at tt, codes_gain_error 0.0077 to 0.0128% at fast_hot); 0.0095% of a unit in a test-mode element error (19% of the limit, sample 3) and 0.32 mV in startup_common_mode at fast_hot (11% of the limit) | adopted in codes, the agreement sweep, stream, settle and power; not in testmode or startup |

A bypassed transistor keeps its last evaluation while its voltages stay within the convergence tolerances, which suits the idle gates and drivers. It misses slow drifts, which is why the CMFB's settled common mode and the test-mode levels moved. The testmode samples (1050 s in the CI run of d0e8b2b) and the startup runs (802 s) are now the largest costs, and the agreement bench repeats the codes bench's 150-cycle sweep at every corner (630 s). Shorter records were analysed but not tried: the output's pole at 0.5 leaves 1/256 of an LSB step after the eight cycles of a code's hold, so a shorter hold changes the levels that codes_linearity and model_agreement read, and the startup record is sized to read past the row's 20 us limit. The remaining 34 percentage points need a change to the records or to the cost of the clock generator's and drivers' edges.

## Model benches

**The encoder did not load in the agreement bench's own deck.** The first code sweep of the agreement bench included the whole-core fixture through $ROOT, as the signoff decks write it. ngspice expands an environment variable in an include line but not in the path of the d_cosim model, so the encoder failed to load ("Cannot open shared library $ROOT/build/cosim/dwa_encoder.so") and the run went on without it. snowfield/blocks.py now copies the project's own includes into every block deck with the root written out, and a run whose log says that a library failed to load now fails.

## Encoder flow

**Spacing violations at the core's edge.** The first run of the encoder through the stock flow used the platform's default margin of 1 um between the die and the core. Detailed routing ended with 9 spacing violations that it did not clear: a met4 strap's via stack at the core's right edge sat beside the met3 pins of the die's edge. The die is now 80 x 80 um with the core 5 um inside it (flow/config.mk), and the route ends with no violation.
