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

Every figure below comes from the CI run of commit f6f25fe on a clean clone, which ran `signoff run` on both configurations. The drawn array is simulated as signoff extracts it from the layout (capacitance only), and the other blocks as schematics (transistors with junction areas, and estimated wire loads between the blocks). The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high resistance and capacitance) and fast_hot (ff, 1.98 V, 70 C, low resistance and capacitance). The last column says where each figure comes from: transistors, the real-number model, or both. The model's parameters come from block simulations in the same bench at the same corner, on the same extracted array. ngspice has no periodic noise analysis, so every figure that holds the op-amp's noise is an estimate from .noise.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| codes_linearity (LSB) | at most 0.1 | 0.0034 | 0.0035 | 0.0036 | codes | transistors, extracted array |
| codes_gain_error (%) | at most 1 | 0.0050 | 0.0045 | 0.0073 | codes | transistors, extracted array |
| stream_tracking (LSB) | at most 0.25 | 0.0012 | | | stream | transistors, extracted array |
| stream_selection (cycles) | 0 | 0 | | | stream | transistors, extracted array |
| settling (% of step) | at most 0.1 | 0.0076 | 0.0040 | 0.033 | settle | transistors, extracted array |
| opamp_gain (dB) | at least 66 | 89.7 | 89.6 | 85.4 | opamp | transistors, extracted array |
| opamp_phase_margin_charge (deg) | at least 55 | 81.3 | 87.7 | 74.1 | opamp | transistors, extracted array |
| opamp_phase_margin_transfer (deg) | at least 55 | 75.5 | 82.1 | 68.5 | opamp | transistors, extracted array |
| cmfb_phase_margin (deg) | at least 45 | 60.4 | 67.4 | 52.4 | opamp | transistors, extracted array |
| startup (us) | at most 20 | 4.4 | 4.4 | 4.4 | startup | transistors, extracted array |
| supply_current (uA) | at most 500 | 310 | | | power | transistors, extracted array |
| testmode_element_error (% of a unit) | at most 0.05 | 0.0099 to 0.0127 (5 samples) | | | testmode | transistors, extracted array |
| sndr (dB) | at least 90 | 93.4 | 94.3 | 92.2 | model | model, noise estimated from .noise |
| mismatch_shaping (dB) | at least 20 | 44.9 to 55.8 (5 samples) | | | model_mismatch | model, units of the extracted array in each sample |
| model_agreement (% of full scale) | at most 0.2 | 0.0062 | 0.0048 | 0.0080 | agreement | model against transistors, extracted array |
| dynamic_range (dB), stretch | at least 96 | 96.5 | 97.4 | 95.3, missed | model | model, noise estimated from .noise |
| sndr_wide_mismatch (dB), stretch | at least 102 | 109.7 | 109.6 | 109.7 | model | model, units drawn at 0.21% sigma, thermal noise off |
| encoder_bench (mismatches) | 0 | 0 | | | encoder_bench | RTL in Verilator, CI run of 10e2edd |
| encoder_reset (unknown bits) | 0 | 0 | | | encoder_reset | RTL in Icarus, CI run of 10e2edd |
| encoder setup slack, ss_n40C_1v60 and ff_n40C_1v95 (ns) | at least 0 | 162.70 and 173.53 | | | encoder_flow | routed encoder, stock OpenROAD flow, CI run of 10e2edd |
| encoder hold slack, ss_n40C_1v60 and ff_n40C_1v95 (ns) | at least 0 | 1.312 and 0.397 | | | encoder_flow | the same run |
| encoder_route (violations) | 0 | 0 | | | encoder_flow | the same run |
| array_element_error (% of a unit) | at most 0.05 | 0.0082 | 0.0074 | 0.0089 | array | transistors, extracted array alone |
| reset_output_differential (mV), the project's own | -10 to 10 | 0.0017 | -0.058 | -0.0005 | startup | transistors, extracted array |
| reset_cf_precharge (mV), the project's own | -20 to 20 | 3.68 | 7.71 | 1.88 | startup | transistors, extracted array |
| startup_common_mode (mV), the project's own | -3 to 3 | 1.23 | 1.08 | 1.42 | startup | transistors, extracted array |
| startup_mismatch (us), the project's own | at most 20 | | | 4.4 to 4.8 (5 samples) | startup | transistors, extracted array, fixed-seed mismatch |
| opamp_noise (uV rms), the project's own | at most 5 | 3.75 | 3.39 | 4.42 | noise | transistors, extracted array, an estimate from .noise |

The encoder rows have no process corner, and come from the CI run of commit 10e2edd; `signoff run --release` of that commit gave the same figures for every row of the table. The stream row runs at tt only, and the test-mode and mismatch-shaping rows over five fixed-seed mismatch samples at tt, as the locked limits say. The startup_mismatch row runs the startup bench over five fixed-seed mismatch samples at fast_hot, where the output common mode ends at -0.7 to 6.6 mV against the row's 10 mV window, and startup_common_mode judges the CMFB's systematic error without mismatch. The two stretch rows gate nothing. The dynamic range misses 96 dB at fast_hot by 0.7 dB, where kT/C of the smaller units at 70 C (8.7 uV in band) and the op-amp (4.4 uV) add up to 9.8 uV. opamp_noise is the root sum of the chopped estimate and the op-amp noise that the end of each transfer samples onto CF; it meets its row of 5 uV but not the aim of 3.5 uV, which stands in signoff/pending. The op-amp and noise rows come from benches that place the op-amp in the extracted array held in each phase's static state, in both chopper states, and judge the worse state.

### Model

The model bench prints the block figures that it converts with (same CI run, extracted array).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| mean unit (fF) | 400.4 | 452.5 | 351.6 |
| least op-amp gain over +/-0.8 V (dB) | 89.7 | 89.6 | 85.4 |
| settling residue of a full-scale transfer, block run (ppm) | 55 | 36 | 196 |
| op-amp in-band noise, chopped estimate (uV rms) | 2.90 | 2.65 | 3.36 |
| op-amp noise sampled onto CF, a sample (uV rms) | 10.0 | 8.9 | 12.1 |
| the same in band (uV rms) | 2.38 | 2.12 | 2.88 |
| kT/C in band, both phases and sides (uV rms) | 7.66 | 6.87 | 8.74 |
| SNDR (dB) | 93.4 | 94.3 | 92.2 |

The SNDR sits within 0.1 dB of the signal (0.40 V rms) against the root sum of the in-band noise figures, so the distortion of the gain curve and the quantization noise are far below the thermal floor. With fixed element order the mismatch error of the five samples lies at -94 to -86 dBFS in band, and DWA takes it to -144 to -136 dBFS. In the agreement bench every code's held level lies within 0.13 mV of the model's at every corner. The planted unit-size fault (one P unit drawn at a tenth of its area) takes the SNDR to 83.5 to 83.8 dB, and signoff catches it at every corner.

### Op-amp

The opamp bench also prints the gain curve that the distortion budget needs (the same CI run, extracted array). At tt the gain is 90.1 dB at mid-scale and 89.9 dB at +/-0.57 V differential, at slow_cold 90.6 and 90.3 dB, and at fast_hot 85.8 and 85.6 dB. That meets the 90 and 85 dB aimed at except at mid-scale at fast_hot and at +/-0.57 V at tt, and the curve is flat within 1 dB over +/-0.8 V at every corner. The loop crosses unity at 15.4, 15.8 and 14.4 MHz with the transfer-phase load, and the least Vds over Vdsat of the stacked devices is 105, 99 and 67 mV at tt, slow_cold and fast_hot. On the schematic, before the layout, the crossover was 17.3, 17.9 and 16.0 MHz and the transfer-phase margin 78.9, 85.6 and 71.6 degrees.

The noise bench runs .noise on the op-amp in its transfer-phase configuration with the array and the 5 pF loads, in each static chopper state. ngspice has no periodic noise analysis, so the in-band figure of the chopped op-amp is an estimate: the input-referred static spectrum S(f) is moved by the square-wave modulation, S_band(f) = sum over odd k of (2/(pi k))^2 (S(k fc - f) + S(k fc + f)) with fc = 1.4112 MHz, brought to the output through the static noise gain, and the in-band flicker noise of the devices outside the chopper is added unchanged (snowfield/noise.py). When P2 opens, CS leaves the island with CS (v(sp) - v(vop)), so the op-amp's wideband noise across CF at that instant is frozen there. The bench runs .noise of (v(sp) - v(vop)) - (v(sn) - v(von)) up to 1 GHz and sums the op-amp's own devices (the switches' share is the kT/C that the model already holds). That per-sample figure reaches the band through the recursion's DC gain of 1/(1 - p) = 2 and the band's share of fs/2, 1/70.56. The row's figure is the root sum of the chopped estimate and this sampled term. The figures below are from the same CI run (.noise, extracted array).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| in-band output noise, opamp_noise (uV rms) | 3.75 | 3.39 | 4.42 |
| in-band output noise, chopped estimate (uV rms) | 2.90 | 2.65 | 3.36 |
| noise sampled onto CF, a sample (uV rms) | 10.0 | 8.9 | 12.1 |
| noise sampled onto CF, in band (uV rms) | 2.38 | 2.12 | 2.88 |
| in-band output noise, static state (uV rms) | 13.11 | 12.65 | 13.82 |
| input-referred density at 1 kHz, static (nV/rtHz) | 148.8 | 144.6 | 155.4 |
| input-referred density at fs/2 (nV/rtHz) | 18.4 | 17.0 | 21.0 |
| largest static contribution, a load half (uV rms) | 6.16 | 5.94 | 6.50 |
| flicker noise of the devices outside the chopper (uV rms) | 0.44 | 0.38 | 0.57 |

The input pair is 75/0.9 um, down from 120/1, because its gates were about 0.6 pF of the summing node's 1.1 pF and the sampled term scales with that capacitance. A smaller pair raises its flicker noise at the chopper frequency about as much as it lowers the sampled term, so the aim of 3.5 uV is not met (doc/failures.md, Op-amp and bias). On the schematic, before the layout and before the sampled term was counted, the chopped estimate was 2.68, 2.45 and 3.15 uV. The first cut gave 25.8 uV in the same bench at tt. The plot compares the two spectra (`make noise-plot`, schematic, drawn before the layout).

![Op-amp noise at tt](doc/noise.png)

The chopper's residual offset alternates the held output at fs/2. Over the five mismatch samples of the testmode bench in the same CI run its amplitude is 390 to 2949 uV differential (0.028 LSB at most), far outside the band.

### Stream

The main job converts the modulator record (a 1 kHz tone at -3 dBFS, 256 cycles after 16 of warm-up) through the whole back end at tt, with the encoder in the loop. Its output at the end of each hold phase sits on the ideal DCT response to within 0.0012 LSB (extracted array, the stream bench of the CI run, which also made the plot below).

![Stream at tt](doc/stream_tt.png)

### Run times

Time of one run of each bench in the CI run of commit f6f25fe on 8 cores, eight runs at once, read off the run folders. Each ngspice run is single-threaded, so these are close to CPU times.

| Bench | Runs | Time each |
|---|---|---|
| codes | tt, slow_cold, fast_hot | 249, 213, 253 s |
| agreement | tt, slow_cold, fast_hot | 248, 227, 225 s |
| stream | tt | 383 s |
| settle | tt, slow_cold, fast_hot | 103, 105, 125 s |
| startup | tt, slow_cold, fast_hot | 107, 103, 107 s |
| startup | 5 samples at fast_hot | 89 to 118 s |
| testmode | 5 samples at tt | 101 to 127 s |
| power | tt | 40 s |
| model | tt, slow_cold, fast_hot | 52, 52, 32 s |
| model_mismatch | 5 samples at tt | 1 to 3 s |
| opamp | 3 corners | 22 to 45 s |
| noise | 3 corners | 3 to 19 s |
| array (signoff/cap_array.toml) | 3 corners | 22 to 24 s |
| encoder_bench, encoder_reset, encoder_flow | no corner | 22 s, 1 s, 163 s (signoff sim at tt on one core, outside CI) |

The agreement bench holds the codes bench's deck and about 30 s of block runs. The planted faults rerun the opamp and model rows at three corners. The whole CI run, with its installs, build and tests, took 774 s of wall time (aim: 30 minutes), against 490 s before the model benches. CI passes signoff one simulation a core, the cores that the host's CPU quota allows, and each long bench's time-out allows for a host five times slower than the fastest, running eight at once. The first cut's times and the speed-up of each bench are in doc/failures.md (Bench run time).

## Array layout

The array (cap_array) is the drawn core. layout/cap_array.tcl, a Magic script that `make layout` runs, draws it with the kit's devices and writes build/gds/cap_array.gds, which is never committed. `make layout-plot` redraws the picture below with KLayout.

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

The summing-node coupling comes from the strips, which run beside each other and over the units of the other nets. It was 0.77 pF with fully covered plates and interleaved strips, and cost settling margin at fast_hot (doc/failures.md, Array layout). The array bench of signoff/cap_array.toml drives the extracted array alone, through its own switches from bench phases with 1 ns edges, into the op-amp (schematic) and 5 pF loads, enables each element in turn as the test mode does, and prints each element's step against the mean. Every unit is drawn equal, so any error there is the layout's. In the CI run the largest element error is 0.0081, 0.0076 and 0.0088% of a unit at tt, slow_cold and fast_hot (limit 0.05%), for a step of 106.6 mV a unit. Before the channels were shielded it was 0.042% at tt (doc/failures.md, Array layout).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification from the project's own benches and plants the project's faults. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on the items listed in signoff/pending, which CI prints.

There are two configurations. signoff/snowfield_dac.toml holds every row of the whole back end, with the drawn array extracted and the other blocks as schematics. signoff/cap_array.toml (kind analog) judges the drawn array alone: zero DRC errors in KLayout's deck and Magic's rules, an LVS match against circuits/cap_array.spice, its extraction, the array_element_error row and the swapped-plate fault. In the CI run of commit f6f25fe both configurations end SIGNOFF PASS: every one of snowfield_dac's 27 rows is met and its three planted faults are caught (the op-amp compensation fault, the unit-size fault and the encoder's wrap fault). signoff/pending holds two figures that gate nothing and are not met: the dynamic range's stretch row at fast_hot and the aim of 3.5 uV for the op-amp's noise. `signoff run --release` was not run on this commit (it ended SIGNOFF PASS on commit 10e2edd, before the op-amp changed).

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

The drawn array (build/gds/cap_array.gds, Magic) and its picture (doc/cap_array.png, KLayout through the Python in $PYTHON_EXE):

    make layout
    make layout-plot

Its checks and the array bench alone:

    signoff run signoff/cap_array.toml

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
| opamp | circuits/opamp.spice | low-threshold PMOS input pair 75/0.9 um at VICM (56 uA, gm/Id 12.5), telescopic first stage chopped at fs/2 at its inputs and at the pair's and the loads' drains, NMOS common-source second stage at 110 uA a side, Miller compensation with nulling resistors, SC CMFB whose PMOS transconductor drives a quarter-size replica of the first stage, whose NMOS diode sets all four load halves, and in reset the second-stage gates held at a 60 uA replica of their working level |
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

The rows that need records far too long for the transistors are judged on a real-number model of the core (model/snowfield_model.sv, `make model`), which the real DWA encoder drives. Each model bench first runs its own block simulations at its corner, with the extracted array and the other blocks as schematics: the array's units and CF from the netlist, the op-amp's DC gain curve and chopped offset, the residue of a full-scale transfer, and the .noise estimate of the op-amp's in-band noise. The model then takes kT/C noise of both phases from the units and the temperature. doc/model.md gives its equations, its parameters and how you run it alone.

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

signoff/pending lists what is not met: the dynamic range's stretch row at fast_hot, and the aim of 3.5 uV for the op-amp's in-band noise (3.75, 3.39 and 4.42 uV at the three corners against a row of 5 uV). Every part of the specification is built, and the datasheet (doc/datasheet.md) gives every row with its figures and runs. The op-amp's gain (85.4 dB at fast_hot) meets its row but not the 90 dB aim of the distortion budget. The model weighs it: the SNDR at fast_hot is within 0.1 dB of its thermal floor, so the gain curve costs no measurable SNDR there.

The model's settling residue comes from a block run of the array and the op-amp alone (196 ppm at fast_hot), and the whole-core settle bench reads 327 ppm at the same corner. Both are far below any effect on the SNDR, and the agreement row compares the held levels of the whole core, not the residue. The model leaves the 68 fF of extracted wiring beside each CF out of CF, which moves the pole by under 1% and not the DC gain.

The test-mode bench's integration settings resolve the element error only to about 0.01% of a unit (doc/failures.md, The chopped core).

On the extracted array settling keeps less margin at fast_hot than on the schematic: it reads 0.033% of the step against 0.002%, with the limit at 0.1%, because the transfer rings longer with the summing nodes' wiring (doc/failures.md, Array layout). The output common mode ends 1.1 to 1.4 mV from VCM at the three corners and the four crossings, and -0.7 to 6.6 mV in the five mismatch samples at fast_hot, against the startup row's 10 mV window.

The crossing runs of commit f6f25fe, on the drawn array, meet every row at all four crossings (doc/crossings.md). The thinnest figures there are at fast_low_supply: the op-amp's gain, 76.7 dB, its noise, 4.59 uV against the row's 5 uV, the stacked devices' 54 mV over Vdsat, and the CMFB's phase margin, 51.7 degrees. The model bench run once at that crossing on commit 0eb7008, before the unused VBN was taken out (`signoff sim crossings/snowfield_dac.toml model --corner fast_low_supply`, extracted array) gives an SNDR of 92.1 dB with the gain curve's least 76.7 dB, and a dynamic range of 95.2 dB, which misses the stretch row as fast_hot does.

The datasheet is doc/datasheet.md. The design history is in doc/failures.md and the review of the plan in doc/design_review.rst. The benches build their stimuli with snowfield/stimulus.py, and snowfield/post.py turns each run's waveforms into the printed figures.
