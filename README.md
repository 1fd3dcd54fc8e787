# snowfield-dac

snowfield-dac is the analog back end of a hearing-aid audio DAC on SKY130. It converts the 16-level output of an audio delta-sigma modulator (15-bit thermometer code, 2.8224 MHz, OSR 64) into a fully differential voltage of +/-0.8 V. It is a direct-charge-transfer (DCT) switched-capacitor DAC: fifteen cap_mim_m3_1 units a side are charged to REFP or REFN in the charge phase and placed across the op-amp, in parallel with the feedback capacitor CF, in the transfer phase. A data-weighted-averaging (DWA) encoder chooses the units, so that element mismatch is shaped out of the 20 kHz band. The aim is 90 dB of in-band SNDR below a milliwatt.

The output follows y[n] = p y[n-1] + (1 - p) Vd[n] with p = CF/(CF + CS) = 0.5 and Vd = (REFP - REFN)(2k - 15)/15 for k selected units. The DC gain is one whatever the capacitor ratio, and the pole at 325 kHz filters the out-of-band quantization noise. The op-amp's first stage is chopped at half the clock rate (1.4112 MHz), so the flicker noise of its input pair and loads lies outside the band.

```
 THERM[14:0], RST_N --> dwa_encoder --SEL[14:0]--> drivers --EP/EN per element--+
 CLK --> clkgen --P1 P1D P2 P2D--+----------------------------------------------+
                |                |                                              v
                +--CKE (encoder) +-------------------------------> cap_array (2 x 15 units, CF, switches)
                +--CH1 CH2 (chopper)-----------+
 IBIAS --> bias --VBP VCN VCP VICM--> opamp (chopped telescopic + CS, SC CMFB) <--VIP VIN, OUTP OUTN
 REFP REFN VCM (references), RST_N (reset switches) ---------------------------^
```

## Results

Every figure below comes from the CI run of commit 63c517b on a clean clone, which ran `signoff run` on all three configurations and ended SIGNOFF PASS for each. The codes, stream, settle and power benches and the agreement bench's code sweep now bypass the devices whose voltages have not moved (doc/failures.md, Bench run time), so the rows codes_linearity, codes_gain_error, stream_tracking, settling, supply_current and model_agreement come from the CI run of commit d0e8b2b, which ended SIGNOFF PASS for all three configurations. Every other row read the same value in that run. The drawn array and the drawn op-amp are simulated as signoff extracts them from their layouts (capacitance only), and the bias, clock generator and drivers as schematics (transistors with junction areas). The wiring between the blocks is not drawn, so dac_core keeps its estimated wire loads there. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high resistance and capacitance) and fast_hot (ff, 1.98 V, 70 C, low resistance and capacitance). The last column says where each figure comes from: transistors, the real-number model, or both. The model's parameters come from block simulations in the same bench at the same corner, on the same extracted cells. ngspice has no periodic noise analysis, so every figure that holds the op-amp's noise is an estimate from .noise.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| codes_linearity (LSB) | at most 0.1 | 0.0040 | 0.0037 | 0.0039 | codes | transistors, extracted array and op-amp |
| codes_gain_error (%) | at most 1 | 0.0088 | 0.0063 | 0.0128 | codes | transistors, extracted array and op-amp |
| stream_tracking (LSB) | at most 0.25 | 0.0016 | | | stream | transistors, extracted array and op-amp |
| stream_selection (cycles) | 0 | 0 | | | stream | transistors, extracted array and op-amp |
| settling (% of step) | at most 0.1 | 0.0094 | 0.0038 | 0.017 | settle | transistors, extracted array and op-amp |
| opamp_gain (dB) | at least 66 | 88.7 | 88.3 | 84.8 | opamp | transistors, extracted array and op-amp |
| opamp_phase_margin_charge (deg) | at least 55 | 82.6 | 88.6 | 75.7 | opamp | transistors, extracted array and op-amp |
| opamp_phase_margin_transfer (deg) | at least 55 | 76.7 | 82.9 | 70.0 | opamp | transistors, extracted array and op-amp |
| cmfb_phase_margin (deg) | at least 45 | 60.6 | 67.3 | 52.6 | opamp | transistors, extracted array and op-amp |
| startup (us) | at most 20 | 4.4 | 4.4 | 4.4 | startup | transistors, extracted array and op-amp |
| supply_current (uA) | at most 500 | 327 | | | power | transistors, extracted array and op-amp |
| testmode_element_error (% of a unit) | at most 0.05 | 0.0089 to 0.0155 (5 samples) | | | testmode | transistors, extracted array and op-amp |
| sndr (dB) | at least 90 | 93.4 | 94.3 | 92.2 | model | model, noise estimated from .noise |
| mismatch_shaping (dB) | at least 20 | 44.9 to 55.8 (5 samples) | | | model_mismatch | model, units of the extracted array in each sample |
| model_agreement (% of full scale) | at most 0.2 | 0.0107 | 0.0063 | 0.0117 | agreement | model against transistors, extracted array and op-amp |
| dynamic_range (dB), stretch | at least 96 | 96.5 | 97.4 | 95.3, missed | model | model, noise estimated from .noise |
| sndr_wide_mismatch (dB), stretch | at least 102 | 109.7 | 109.6 | 109.7 | model | model, units drawn at 0.21% sigma, thermal noise off |
| encoder_bench (mismatches) | 0 | 0 | | | encoder_bench | RTL in Verilator |
| encoder_reset (unknown bits) | 0 | 0 | | | encoder_reset | RTL in Icarus |
| encoder setup slack, ss_n40C_1v60 and ff_n40C_1v95 (ns) | at least 0 | 162.70 and 173.53 | | | encoder_flow | routed encoder, stock OpenROAD flow |
| encoder hold slack, ss_n40C_1v60 and ff_n40C_1v95 (ns) | at least 0 | 1.312 and 0.397 | | | encoder_flow | the same run |
| encoder_route (violations) | 0 | 0 | | | encoder_flow | the same run |
| array_element_error (% of a unit) | at most 0.05 | 0.0082 | 0.0076 | 0.0090 | array | transistors, extracted array alone, op-amp schematic |
| opamp_drawn_phase_margin (deg) | at least 55 | 81.2 | 87.7 | 73.9 | opamp (signoff/opamp.toml) | transistors, extracted op-amp alone, array schematic |
| reset_output_differential (mV), the project's own | -10 to 10 | 0.0023 | -0.088 | -0.0004 | startup | transistors, extracted array and op-amp |
| reset_cf_precharge (mV), the project's own | -20 to 20 | 2.90 | 7.28 | 0.92 | startup | transistors, extracted array and op-amp |
| startup_common_mode (mV), the project's own | -3 to 3 | -0.12 | 0.12 | -0.30 | startup | transistors, extracted array and op-amp |
| startup_mismatch (us), the project's own | at most 20 | | | 4.4 in each of 5 samples | startup | transistors, extracted array and op-amp, fixed-seed mismatch |
| opamp_noise (uV rms), the project's own | at most 5 | 3.81 | 3.45 | 4.50 | noise | transistors, extracted array and op-amp, an estimate from .noise |

The encoder rows have no process corner. The stream row runs at tt only, and the test-mode and mismatch-shaping rows over five fixed-seed mismatch samples at tt, as the locked limits say. The startup_mismatch row runs the startup bench over five fixed-seed mismatch samples at fast_hot, where the output common mode ends at -1.8 to 3.9 mV against the row's 10 mV window, and startup_common_mode judges the CMFB's systematic error without mismatch. The two stretch rows gate nothing. The dynamic range misses 96 dB at fast_hot by 0.7 dB, where kT/C of the smaller units at 70 C (8.7 uV in band) and the op-amp (4.5 uV) add up to 9.8 uV. opamp_noise is the root sum of the chopped estimate and the op-amp noise that the end of each transfer samples onto CF; it meets its row of 5 uV but not the aim of 3.5 uV, which stands in signoff/pending. The op-amp and noise rows come from benches that place the op-amp in the extracted array held in each phase's static state, in both chopper states, and judge the worse state. opamp_drawn_phase_margin is the transfer-phase margin of the drawn op-amp in its own configuration, where the array and bias around it are schematics.

### Model

The model bench prints the block figures that it converts with (same CI run, extracted array and op-amp).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| mean unit (fF) | 400.4 | 452.5 | 351.6 |
| least op-amp gain over +/-0.8 V (dB) | 88.7 | 88.3 | 84.8 |
| settling residue of a full-scale transfer, block run (ppm) | 60 | 20 | 93 |
| op-amp in-band noise, chopped estimate (uV rms) | 2.88 | 2.62 | 3.35 |
| op-amp noise sampled onto CF, a sample (uV rms) | 10.5 | 9.5 | 12.6 |
| the same in band (uV rms) | 2.50 | 2.25 | 3.00 |
| kT/C in band, both phases and sides (uV rms) | 7.66 | 6.87 | 8.74 |
| SNDR (dB) | 93.4 | 94.3 | 92.2 |

The SNDR sits within 0.1 dB of the signal (0.40 V rms) against the root sum of the in-band noise figures, so the distortion of the gain curve and the quantization noise are far below the thermal floor. With fixed element order the mismatch error of the five samples lies at -94 to -86 dBFS in band, and DWA takes it to -144 to -136 dBFS. In the agreement bench every code's held level lies within 0.19 mV of the model's at every corner (CI run of commit d0e8b2b). The planted unit-size fault (one P unit drawn at a tenth of its area) takes the SNDR to 83.5 to 83.8 dB, and signoff catches it at every corner.

### Op-amp

The opamp bench also prints the gain curve that the distortion budget needs (the same CI run, extracted array and op-amp). At tt the gain is 89.2 dB at mid-scale and 89.0 dB at +/-0.57 V differential, at slow_cold 89.6 and 89.2 dB, and at fast_hot 85.2 and 85.0 dB. That meets the 85 dB aimed at for +/-0.57 V at every corner but the 90 dB aimed at for mid-scale at none, and the curve is flat within 1.3 dB over +/-0.8 V at every corner. The loop crosses unity at 15.3, 15.8 and 14.2 MHz with the transfer-phase load, and the least Vds over Vdsat of the stacked devices is 74, 89 and 57 mV at tt, slow_cold and fast_hot. The schematic op-amp in the CI run of commit f6f25fe gave 89.7, 89.6 and 85.4 dB of least gain, crossovers of 15.4, 15.8 and 14.4 MHz and transfer-phase margins of 75.5, 82.1 and 68.5 degrees. The planted compensation fault, which draws both Miller capacitors' capacitor layer at the unit size in the layout and the schematic, takes the transfer-phase margin to 4.3 to 7.8 degrees, and signoff catches it at every corner.

The noise bench runs .noise on the op-amp in its transfer-phase configuration with the array and the 5 pF loads, in each static chopper state. ngspice has no periodic noise analysis, so the in-band figure of the chopped op-amp is an estimate: the input-referred static spectrum S(f) is moved by the square-wave modulation, S_band(f) = sum over odd k of (2/(pi k))^2 (S(k fc - f) + S(k fc + f)) with fc = 1.4112 MHz, brought to the output through the static noise gain, and the in-band flicker noise of the devices outside the chopper is added unchanged (snowfield/noise.py). When P2 opens, CS leaves the island with CS (v(sp) - v(vop)), so the op-amp's wideband noise across CF at that instant is frozen there. The bench runs .noise of (v(sp) - v(vop)) - (v(sn) - v(von)) up to 1 GHz and sums the op-amp's own devices (the switches' share is the kT/C that the model already holds). That per-sample figure reaches the band through the recursion's DC gain of 1/(1 - p) = 2 and the band's share of fs/2, 1/70.56. The row's figure is the root sum of the chopped estimate and this sampled term. The drawn op-amp's devices are its fingers, each named after its schematic device (snowfield/opamp_netlist.py), so the bench tells the chopped devices from the others by those names. The figures below are from the same CI run (.noise, extracted array and op-amp).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| in-band output noise, opamp_noise (uV rms) | 3.81 | 3.45 | 4.50 |
| in-band output noise, chopped estimate (uV rms) | 2.88 | 2.62 | 3.35 |
| noise sampled onto CF, a sample (uV rms) | 10.5 | 9.5 | 12.6 |
| noise sampled onto CF, in band (uV rms) | 2.50 | 2.25 | 3.00 |
| in-band output noise, static state (uV rms) | 12.82 | 12.45 | 13.47 |
| input-referred density at 1 kHz, static (nV/rtHz) | 145.6 | 142.3 | 151.4 |
| input-referred density at fs/2 (nV/rtHz) | 18.0 | 16.7 | 20.5 |
| largest static contribution, one finger of a load half (uV rms) | 4.26 | 4.14 | 4.47 |
| flicker noise of the devices outside the chopper (uV rms) | 0.64 | 0.52 | 0.90 |

The flicker noise outside the chopper rose from 0.44, 0.38 and 0.57 uV on the schematic (CI run of commit f6f25fe) to 0.64, 0.52 and 0.90 uV, most of it from the NMOS cascodes XM5 and XM6 (0.55 uV each at fast_hot), which are now drawn as 6 um fingers. It is small against the chopped and sampled terms. The input pair is 75/0.9 um, down from 120/1, because its gates were about 0.6 pF of the summing node's 1.1 pF and the sampled term scales with that capacitance. A smaller pair raises its flicker noise at the chopper frequency about as much as it lowers the sampled term, so the aim of 3.5 uV is not met (doc/failures.md, Op-amp and bias). The first cut gave 25.8 uV in the same bench at tt. The plot compares the two spectra (drawn by `make noise-plot`'s plotting step from the same CI run's noise bench at tt, extracted array and op-amp).

![Op-amp noise at tt](doc/noise.png)

The chopper's residual offset alternates the held output at fs/2. Over the five mismatch samples of the testmode bench in the same CI run its amplitude is 835 to 2299 uV differential, far outside the band. The largest, 2299 uV (0.022 LSB), is no bound, because the amplitude follows the op-amp's random offset, and another sample can exceed it.

### Stream

The main job converts the modulator record (a 1 kHz tone at -3 dBFS, 256 cycles after 16 of warm-up) through the whole back end at tt, with the encoder in the loop. Its output at the end of each hold phase sits on the ideal DCT response to within 0.0016 LSB (extracted array and op-amp, the stream bench of the CI run of commit d0e8b2b, which also made the plot below).

![Stream at tt](doc/stream_tt.png)

### Run times

Time of one run of each bench in the CI run of commit d0e8b2b on 8 cores, eight runs at once and nothing else running, read off the run folders. Each ngspice run is single-threaded, so these times are close to each run's CPU time. The drawn op-amp brings about 290 transistor fingers and 400 wiring capacitors where the schematic had 70 devices, which made the codes bench about a third slower in a side-by-side run of both at tt (194 against 145 s, outside CI).

| Bench | Runs | Time each |
|---|---|---|
| codes | tt, slow_cold, fast_hot | 176, 162, 170 s |
| agreement | tt, slow_cold, fast_hot | 221, 210, 199 s |
| stream | tt | 299 s |
| settle | tt, slow_cold, fast_hot | 87, 67, 81 s |
| startup | tt, slow_cold, fast_hot | 112, 107, 114 s |
| startup | 5 samples at fast_hot | 84 to 100 s |
| testmode | 5 samples at tt | 188 to 240 s |
| power | tt | 38 s |
| model | tt, slow_cold, fast_hot | 81, 90, 60 s |
| model_mismatch | 5 samples at tt | 1 to 2 s |
| opamp | 3 corners | 43 to 68 s |
| noise | 3 corners | 4 to 18 s |
| array (signoff/cap_array.toml) | 3 corners | 20 to 22 s |
| opamp (signoff/opamp.toml) | 3 corners | 38 to 51 s |
| encoder_bench, encoder_reset, encoder_flow | no corner | 19 s, under 1 s, 153 s |

The agreement bench holds the codes bench's deck and about 40 s of block runs. The planted faults rerun the opamp and model rows at three corners. CI prints its own CPU time, the user and system time of the script and of every process that it waited for. The whole CI run took 861 s of wall time and 4866 s of CPU, against 933 s and 5191 s for the CI run of commit ed0e2f5 on the same host 90 minutes earlier, each with nothing beside it (94%). The host's speed drifts by more than that difference, so both were run again at once on clean clones, the CI run of commit 9dc4aa5 (the same benches as d0e8b2b, and the same values for every row) beside that of ed0e2f5. They took 8218 s and 9038 s of CPU, 91%, both slowed by sharing the host's 8 cores. The aim of at most 60% is not met and stands in signoff/pending. On 2 cores it needs at least half its CPU time in wall time, 41 minutes on this host, and hosts of this kind differ in speed by up to five times. The codes, stream, settle and power benches and the agreement bench's sweep bypass the devices whose voltages have not moved, which took 22 to 25% off each of them against the CI run of commit ed0e2f5, and the testmode and startup benches cannot (doc/failures.md, Bench run time). CI passes signoff one simulation a core, the cores that the host's CPU quota allows, and each long bench's time-out is at least five times its time in the CI run of commit 63c517b, for a host five times slower. The first cut's times and the speed-up of each bench are in doc/failures.md (Bench run time).

## Array layout

The array (cap_array) is the first drawn block. layout/cap_array.tcl, a Magic script that `make layout` runs, draws it with the kit's devices and writes build/gds/cap_array.gds, which is never committed. `make layout-plot` redraws the picture below with KLayout.

![Drawn array](doc/cap_array.png)

The 60 units of 0.4 pF sit in a 9 x 7 grid inside a ring of dummy units, at a site pitch of 17 by 23 um. The centre column holds four feedback units and three dummies. In the table below, CPk and CNk are element k's P and N units (top plates TP and TN), FP and FN the feedback units (VIP and VIN), and D a dummy. The top row of the grid is listed first.

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| 7 | FN | CP0 | FN | CP1 | D | CN1 | FP | CN0 | FP |
| 6 | CP2 | FN | CP3 | FN | FN | FP | CN3 | FP | CN2 |
| 5 | FN | CN5 | FP | CP4 | FP | CN4 | FN | CP5 | FP |
| 4 | FP | CP6 | CN8 | CP7 | D | CN7 | CP8 | CN6 | FN |
| 3 | FN | CN10 | FP | CN9 | FP | CP9 | FN | CP10 | FP |
| 2 | CN12 | FP | CP11 | FP | FN | FN | CN11 | FN | CP12 |
| 1 | FP | CN14 | FP | CN13 | D | CP13 | FN | CP14 | FN |

Each of the four groups (P units, N units, P feedback units, N feedback units) has its centroid at the centre of the grid, so a linear gradient cancels in p = CF/(CF + CS) and between the sides. Element k's P and N units are mirror images about the centre column in one row, so a gradient along the rows also cancels within each element, and both switch groups of an element sit in that row of the switch column.

Each unit's bottom plate drops to its own met2 track in a channel below its row, and the tracks run left to the switch column, where each unit has its own group of reference and output switches. A met4 sheet on VSS covers every inner channel. The top plates rise to four met5 strips over each row, the P side's (TP, VIP) below and the N side's (VIN, TN) above, which run right to four met4 buses beside the top-plate and reset switches. No bottom-plate wire crosses a top-plate net. The units are painted rather than generated, because Magic's MIM generator adds a met4 contact to every bottom plate, which the strips would cross. A unit's top-plate contact and met4 cover only a band under its own strip, so the strips of the other nets pass over capm rather than met4. Dummy units have both plates on VSS.

| Figure | Value | Source |
|---|---|---|
| area | 50,996 um2 (238.1 x 214.2 um) | signoff, cap_array.area_um2 |
| extracted wiring capacitance | 3,136 fF, all nets | signoff's extraction (capacitance only), cap_array.wiring_fF |
| summing-node coupling, VIP and TP against VIN and TN | 0.10 pF | the same extraction |
| feedback-unit coupling, VIP to VOP and VIN to VON | 68 fF a side, in parallel with CF | the same extraction |

The summing-node coupling comes from the strips, which run beside each other and over the units of the other nets. It was 0.77 pF with fully covered plates and interleaved strips, and cost settling margin at fast_hot (doc/failures.md, Array layout). The array bench of signoff/cap_array.toml drives the extracted array alone, through its own switches from bench phases with 1 ns edges, into the op-amp (schematic) and 5 pF loads, enables each element in turn as the test mode does, and prints each element's step against the mean. Every unit is drawn equal, so any error there is the layout's. In the CI run the largest element error is 0.0082, 0.0076 and 0.0090% of a unit at tt, slow_cold and fast_hot (limit 0.05%), for a step of 106.6 mV a unit. Before the channels were shielded it was 0.042% at tt (doc/failures.md, Array layout).

## Op-amp layout

The op-amp (cell opamp) is the second drawn block. layout/opamp.tcl places two subcells, each drawn by its own script: opamp_core (layout/opamp_core.tcl, the chopped first stage, its CMFB transconductor and replica, the second stage, the compensation and the reset replica) and opamp_cmfb (layout/opamp_cmfb.tcl, the switched-capacitor CMFB) to its east. `make layout` writes build/gds/opamp.gds and build/lef/opamp.lef, and `make layout-plot` draws the picture below with KLayout.

![Drawn op-amp](doc/opamp.png)

The core is symmetric about one vertical axis, branch 1 (G1, D1, C1, X1, L1, Z1, VON) to the west and branch 2 to the east. Its rows run from VDD at the top to VSS at the bottom:

| Row | Devices | Matching |
|---|---|---|
| PMOS sources | XM13, XMT with XM15, XM14, then XMR4 and XMR3 | XMT, XM13, XM14 and XMR4 in 4 um fingers (12, 22, 22, 12) on one VBP gate line, XM13 and XM14 mirrored; XM15 is three of XMT's fingers, exactly a quarter, on its own gate line to VCMFB; XMR4 has its own source strap on RS |
| input pair | XM1, XM2 (twelve 6.25 um fingers each), the input chopper to the west, XM17 to the east | common centroid in two rows (ABBA over BAAB) with dummy ends, in one n-well tied to TAIL; XM17 is three of the same fingers in its own well on TR |
| PMOS cascodes | XM3, XM4 with the pair's output chopper between them | each in its own n-well on its source, mirrored |
| NMOS cascodes | XM18, XM5, XM6 with the loads' chopper in the middle | one row, R A B, chopper, B A R, 6 um fingers |
| loads | XM7 to XM10 and their replica XM16 | one row, D A B R B A D, equal fingers |
| second stage | XM11, XM12 (thirty 10 um fingers each), XMR5 | interdigitated pairs around each drain, half of XMR5 at each end |
| compensation | XCC1, XCC2, XRZ1, XRZ2 and the reset switches XMR6, XMR7 | mirrored about the axis, each resistor between two dummies on VSS |

The schematic takes the drawn widths where fingers set them: XM15 is 12 um (three 4 um fingers), where 11.7 um corrected the kit's 1/W threshold term for one device against one 48 um device, and XMR5 is 160 um (sixteen of XM11's 10 um fingers). In the extracted netlist every finger of a ratio has the same width, so that term cancels. The CMFB cell holds its four capacitors in a square, the two sense units on one diagonal, over one row of transmission gates mirrored about its axis, with the dummies beside the two switches on VCMFB. VCMFB and VOP run straight across the 4.6 um channel between the cells, and the other shared nets change height in it. Every port is labelled on metal in the top cell, in the order of the schematic's port list. No output or clock line crosses the summing nodes or X1 and X2: every coupling from a clock or output net to them is under 0.25 fF, but for 17.5 fF from VON to X1 (17.0 fF from VOP to X2) between the drain and gate strips inside XM11 and XM12.

The opamp bench prints the extracted wiring capacitance of the nets that the noise and the margins depend on, to every other net. The schematic runs had no wire load inside the op-amp. dac_core still adds its own estimate of the wire between the array and the op-amp (10 fF on each of VIP and VIN), since the two cells are not joined by drawn metal.

| Net | What it is | Schematic runs | Extracted op-amp |
|---|---|---|---|
| VIP, VIN | summing nodes at the op-amp's inputs | none in the op-amp | 7.9, 7.4 fF |
| G1, G2 | summing nodes behind the input chopper | none | 22.5, 24.5 fF |
| X1, X2 | first-stage outputs, the second stage's gates | none | 103.0, 101.7 fF |
| VLG | gate line of the loads and their replica | none | 40.1 fF |
| VCMFB | the CMFB's output to XM15 | none | 46.6 fF |
| all nets | | | 1,452 fF (signoff, opamp.wiring_fF) |
| area | | | 19,481 um2 (160.6 x 121.3 um, signoff, opamp.area_um2) |

X1 and X2 carry the most, 103 and 102 fF. Of X1's, 37 fF goes to VSS from the bar over the second stage's gate contacts and the trunk down to it, 19 and 18 fF to C1 and VON from the drain strips of XM3 and XM11 beside its own, 10 fF to VCP and 9 fF to X2. The transfer-phase margin still rose with the drawn op-amp, from 75.5, 82.1 and 68.5 degrees on the schematic (CI run of commit f6f25fe) to 76.7, 82.9 and 70.0, and the settle bench of the CI run of commit 63c517b read 0.0094, 0.0038 and 0.018% of the step at tt, slow_cold and fast_hot against 0.0076, 0.0040 and 0.033% on the schematic. The transfer phase is 13.5 ns shorter at 3.072 MHz, the clock of a 48 kHz family, and the settle bench run there once at fast_hot reads 0.024% (outside CI, on the circuits of commit 63c517b with the stimulus written for that clock).

The LEF abstracts build/lef/cap_array.lef and build/lef/opamp.lef are written by the drawing scripts with Magic's `lef write` (layout/lef.tcl): each port is a pin on its own net's metal, all other metal is under OBS, and signoff's lef check judges each against its layout. The op-amp's ports VIP and VIN are on met2 at its west edge, towards the array, the supplies and the clock, chopper and bias lines on met2 and met3 at its north and south edges, and VOP, VON and RST_N on met2 to met4 in the channel between its two subcells.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification from the project's own benches and plants the project's faults. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on the items listed in signoff/pending, which CI prints.

There are three configurations. signoff/snowfield_dac.toml holds every row of the whole back end, with the drawn array and op-amp extracted and the other blocks as schematics. signoff/cap_array.toml and signoff/opamp.toml (kind analog) judge each drawn cell alone: zero DRC errors in KLayout's deck and Magic's rules, an LVS match against its schematic (circuits/cap_array.spice, circuits/opamp.spice), its extraction, its LEF abstract against the layout, its own row (array_element_error, opamp_drawn_phase_margin) and its planted layout fault (a swapped plate in the array, the input pair's n-well tied to VDD instead of TAIL in the op-amp, each caught by LVS). In the CI run of commit 63c517b all three configurations end SIGNOFF PASS: every one of snowfield_dac's 27 rows is met and its three planted faults are caught (the op-amp compensation fault, the unit-size fault and the encoder's wrap fault). signoff/pending holds two figures that gate nothing and are not met: the dynamic range's stretch row at fast_hot and the aim of 3.5 uV for the op-amp's noise. `signoff run --release` was not run on this commit (it ended SIGNOFF PASS on commit 10e2edd, before the op-amp changed and was drawn).

## Getting started

The PDK must be at $PDK_ROOT/sky130A, with ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD, KLayout and `signoff` on the path, and $FLOW_HOME must hold the kit's stock OpenROAD flow. Every make target that runs Python first installs the packages of requirements.txt with pip, and the `python3 -m snowfield...` commands of this page need them too, so run one such target (for example `make stream`) first on a fresh machine. The main job converts the modulator record at typical and plots the output against the ideal response (doc/stream_tt.png):

    make stream-plot

The real-number model (build/model/snowfield_model, Verilator), and its SNDR at typical from its own block runs:

    make model
    signoff sim signoff/snowfield_dac.toml model --corner tt

The modulator's records for the benches and the model (tests/cases), and its stability sweep:

    make stream
    python3 -m snowfield.modulator

The tests of the measurement code, the model, the modulator and the bench schedules:

    make test

The whole sign-off, as CI runs it:

    make signoff

The encoder's self-checking bench (Verilator), its reset test (Icarus) and its run through the stock OpenROAD flow for sky130hd, each in its own folder under build/:

    make encoder-bench
    make encoder-reset
    make encoder-flow

The datasheet's curves (doc/datasheet_*.png) from the folders of a whole sign-off run in build/signoff/snowfield_dac:

    make datasheet-plots

The op-amp's noise at typical against the first cut's spectrum (doc/noise.png):

    make noise-plot

The drawn array and op-amp (build/gds/cap_array.gds and build/gds/opamp.gds, with their LEF abstracts in build/lef, Magic) and their pictures (doc/cap_array.png and doc/opamp.png, KLayout through the Python in $PYTHON_EXE):

    make layout
    make layout-plot

Their checks, with the array bench and the drawn op-amp's loop alone:

    signoff run signoff/cap_array.toml
    signoff run signoff/opamp.toml

Before the corners are closed, the short benches (opamp, noise, clocks, switches, startup and settle) must run once at the crossings of the specification's ranges, where process, supply, temperature and passives do not move together. They run outside CI from crossings/snowfield_dac.toml, two simulations at once unless you set CROSSING_JOBS, and the target writes doc/crossings.md with every figure, the commit that it ran on and every row that was missed:

    make crossings

While you work on one block, run one bench at one corner, for example `signoff sim signoff/snowfield_dac.toml codes --corner tt`.

## Ports of dac_core

dac_core (circuits/dac_core.spice) wires the five blocks. Decks include it; it is not a listed cell.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 2.8224 MHz, high in the transfer phase |
| RST_N | input | low for the first 4 cycles; ties the summing and top-plate nodes to VICM and the outputs to VCM, holds the op-amp's second-stage gates and CMFB node at their working levels, and resets the encoder |
| SEL0 to SEL14 | input | element selection from the DWA encoder, changing only while P1D is low |
| REFP, REFN, VCM | input | 1.3 V, 0.5 V and 0.9 V references |
| IBIAS | input | 10 uA bias current |
| OUTP, OUTN | output | differential output, 0.9 V common mode, 0.5 to 1.3 V a side, 5 pF load a side |
| CKE | output | buffered P2 that clocks the encoder |

## Blocks

| Block | File | Contents |
|---|---|---|
| opamp | circuits/opamp.spice, drawn by layout/opamp.tcl | low-threshold PMOS input pair 75/0.9 um at VICM (59 uA, gm/Id 12.4), telescopic first stage chopped at fs/2 at its inputs and at the pair's and the loads' drains, NMOS common-source second stage at 110 uA a side, Miller compensation with nulling resistors, SC CMFB whose PMOS transconductor drives a quarter-size replica of the first stage, whose NMOS diode sets all four load halves, and in reset the second-stage gates held at a 60 uA replica of their working level |
| bias | circuits/bias.spice | mirrors of the 10 uA input, VCN from a cascode replica over a triode NMOS that tracks the NMOS corner, and VICM (about 0.25 VDD) and VCP from a poly divider decoupled with 7.3 pF |
| cap_array | circuits/cap_array.spice | 2 x 15 units and 2 x 15 CF units of 0.4 pF, top-plate switches with half-size dummies, reference switches, native and low-threshold output switches (at most 1.6 kohm at slow_cold over 0.5 to 1.3 V), reset switches with two output ties a side, drawn by layout/cap_array.tcl |
| drivers | circuits/drivers.spice | per element, EP = P1D and SEL, EN = P1D and not SEL, with their complements |
| clkgen | circuits/clkgen.spice | non-overlap generator whose gaps are set by poly RC delays, with phase splitters for the complements, and the op-amp's chopper clock from a master-slave toggle flip-flop with reset and a cross-coupled non-overlap stage |
| dwa_encoder | rtl/dwa_encoder.sv | pointer modulo 15 whose wrap is the carry of the 5-bit sum, XOR and XNOR of the decoded pointers, test_hold and test_one |

The encoder runs in ngspice through d_cosim with Verilator (`make cosim` builds build/cosim/dwa_encoder.so). The benches feed it through bridges and drive SEL into the drivers through 2 kohm with 1 ns edges.

Two design benches have no row, so `signoff run` skips them, and they are run with `signoff sim`: clocks (clkgen and drivers at estimated loads) and switches (on-resistance of every switch kind over its range). Their figures come from the schematic. The clock and chopper rows were made on this tree by `signoff sim signoff/snowfield_dac.toml clocks --corner X` at each corner.

| Figure | Window or aim | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| P1 falling to P1D falling (ns) | 1 to 3 | 1.72 | 2.58 | 1.31 |
| P1D falling to P2 rising (ns) | 3 to 10 | 5.54 | 7.82 | 4.24 |
| P2 falling to P2D falling (ns) | 1 to 3 | 1.75 | 2.63 | 1.34 |
| P2D falling to P1 rising (ns) | 3 to 10 | 5.56 | 7.84 | 4.25 |
| worst complement skew (ns) | about 0.3 | 0.052 | 0.118 | 0.022 |
| CLK rising to every chopper line within 10% of its rail (ns) | before P2 rises | 2.30 | 3.35 | 1.80 |
| chopper lines settled to P2 passing 10% of VDD (ns) | above 0 | 5.55 | 7.87 | 4.24 |
| CH1 to CH2 gap at VDD/2, both directions (ns) | 0.5 to 3 | 1.06 | 1.57 | 0.82 |
| falling line at 10% to rising line at 10% (ns) | above 0 | 0.65 | 1.03 | 0.47 |
| chopper complement skew (ns) | at most 0.3 | 0.016 | 0.075 | 0.011 |
| slowest chopper edge at 0.3 pF, 10 to 90% (ns) | about 1 | 0.51 | 0.73 | 0.42 |
| clock generator supply current (uA) | | 29.8 | 26.5 | 36.8 |
| output-side switch, worst over 0.5 to 1.3 V (ohm) | at most 2000 | 1221 | 1601 | 1121 |
| top-plate switch, worst over 0.3 to 0.5 V (ohm) | at most 150 | 78 | 130 | 66 |

### Chopper clock

The chopper clock serves the choppers of the op-amp's first stage, which run at half the clock rate (1.4112 MHz). clkgen divides CLK by two and drives four lines, each sized for 0.3 pF of switch gates and wiring.

| Port | Description |
|---|---|
| RST_N | holds CH1 high and CH2 low while low, and must rise while CLK is low |
| CH1 | high in the straight chopper state |
| CH2 | high in the crossed chopper state |
| CH1B, CH2B | complements of CH1 and CH2 |

The state changes once a period, shortly after CLK rises, and every line must be within 10% of its rail before P2 rises. The first rising edge of CLK after reset selects CH2. Each of CH1 and CH2 is gated on the other sensed low through a 0.58 ns RC, so they never overlap (the NMOS input chopper would short the summing nodes), and CH1B and CH2B are both high in the gap, as the output choppers need.

In the clocks bench at every corner the lines hold the straight state through reset, and each line toggles once in each of the six counted periods. The same bench at slow_cold with `--at vdd=1.98` and at fast_hot with `--at vdd=1.62` also meets every window, with gaps of 1.19 and 0.95 ns and margins to P2 of 6.81 and 4.49 ns. At tt the chopper adds 4.0 uA to the clock generator's 25.8 uA, most of it the charge of the line loads. The 25.8 uA comes from the same deck run at tt on the clock generator without the chopper.

## Model

The rows that need records far too long for the transistors are judged on a real-number model of the core (model/snowfield_model.sv, `make model`), which the real DWA encoder drives. Each model bench first runs its own block simulations at its corner, with the extracted array and op-amp and the other blocks as schematics: the array's units and CF from the netlist, the op-amp's DC gain curve and chopped offset, the residue of a full-scale transfer, and the .noise estimate of the op-amp's in-band noise. The model then takes kT/C noise of both phases from the units and the temperature. doc/model.md gives its equations, its parameters and how you run it alone.

| Bench | What it converts |
|---|---|
| model | a 1 kHz tone at -3 dBFS, 70,560 judged cycles on an FFT bin, with thermal noise estimated from .noise; the same tone at -60 dBFS for the dynamic range; the -3 dBFS tone with the units drawn at 0.21% sigma and thermal noise off |
| model_mismatch | the -3 dBFS tone with the units of each mismatch sample, an ideal op-amp and thermal noise off, in fixed element order and with DWA |
| agreement | the sixteen codes of the codes bench, on transistors in a run of its own and in the model |

The records come from the project's Python modulator (snowfield/modulator.py), which is stable for a peak input of at most 0.95 of full scale, DC or a tone anywhere in the band.

## Test procedure

The test mode measures each element against the mean of all fifteen. Assert test_one, set test_sel to 15 (all elements off) and then to 0 to 14 in turn, and read the differential output's DC level in each state, as doc/test_procedure.md describes. Write the sixteen levels in volts into a file, one a line in that order, and run

    python3 -m snowfield.procedure levels.txt

It prints each element's step and its error in % of a unit, and the largest. A missing, short, long or garbled file gives a message and exit status 1. The testmode bench's figure comes from the same code, applied to the levels of each simulated mismatch sample.

## Open items

signoff/pending lists what is not met: the dynamic range's stretch row at fast_hot, the aim of 3.5 uV for the op-amp's in-band noise (3.81, 3.45 and 4.50 uV at the three corners against a row of 5 uV), and the aim for CI's CPU time (91% of the CI run of commit ed0e2f5 against at most 60%). It also lists the drawn macro, which is not built: signoff/dac_core.limits.toml holds its locked settling row, which no configuration includes yet, and the macro needs a planted swap of VIP and VIN for its LVS. Every other part of the specification is built, and the datasheet (doc/datasheet.md) gives every row with its figures and runs. The op-amp's gain (84.8 dB at fast_hot) meets its row but not the 90 dB aim of the distortion budget. The model weighs it: the SNDR at fast_hot is within 0.1 dB of its thermal floor, so the gain curve costs no measurable SNDR there.

The model's settling residue comes from a block run of the array and the op-amp alone (93 ppm at fast_hot), and the whole-core settle bench reads 173 ppm at the same corner (CI run of commit d0e8b2b). Both are far below any effect on the SNDR, and the agreement row compares the held levels of the whole core, not the residue. The model leaves the 68 fF of extracted wiring beside each CF out of CF, which moves the pole by under 1% and not the DC gain.

The test-mode bench's integration settings resolve the element error only to about 0.01% of a unit (doc/failures.md, The chopped core).

The wiring between the blocks is not drawn: dac_core adds estimated wire loads between the array, the op-amp and the other blocks, and the bias, clock generator and drivers are schematics. The array bench judges the drawn array with the schematic op-amp, and the drawn op-amp's own configuration judges it with the schematic array; the whole-core benches hold both drawn cells. The output common mode ends -0.30 to 0.12 mV from VCM at the three corners, and -1.8 to 3.9 mV in the five mismatch samples at fast_hot, against the startup row's 10 mV window.

The crossing runs of commit 63c517b, on the drawn array and op-amp, meet every row at all four crossings (doc/crossings.md). They ran before the codes, stream, settle and power benches bypassed unchanged devices, and were not run again since. The thinnest figures are at fast_low_supply: the op-amp's gain, 75.9 dB, its noise, 4.68 uV against the row's 5 uV, the stacked devices' 53.5 mV over Vdsat, and the CMFB's phase margin, 52.0 degrees. Settling reads at most 0.020% there, and the output common mode ends within 0.6 mV of VCM at every crossing. The three crossing simulations ran at low priority beside the CI run of the same commit, so their wall time (37.6 min) says little. The model bench was not run at the crossings on this commit.

The datasheet is doc/datasheet.md. The design history is in doc/failures.md and the review of the plan in doc/design_review.rst. The benches build their stimuli with snowfield/stimulus.py, and snowfield/post.py turns each run's waveforms into the printed figures.
