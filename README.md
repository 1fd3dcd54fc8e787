# snowfield-dac

snowfield-dac is the analog back end of a hearing-aid audio DAC on SKY130. It converts the 16-level output of an audio delta-sigma modulator (15-bit thermometer code, 2.8224 MHz, OSR 64) into a fully differential voltage of +/-0.8 V. It is a direct-charge-transfer (DCT) switched-capacitor DAC: fifteen cap_mim_m3_1 units a side are charged to REFP or REFN in the charge phase and placed across the op-amp, in parallel with the feedback capacitor CF, in the transfer phase. A data-weighted-averaging (DWA) encoder chooses the units, so that element mismatch is shaped out of the 20 kHz band. The aim is 90 dB of in-band SNDR below a milliwatt.

The output follows y[n] = p y[n-1] + (1 - p) Vd[n] with p = CF/(CF + CS) = 0.5 and Vd = (REFP - REFN)(2k - 15)/15 for k selected units. The DC gain is one whatever the capacitor ratio, and the pole at 325 kHz filters the out-of-band quantization noise. The op-amp's first stage is chopped at half the clock rate (1.4112 MHz), so the flicker noise of its input pair and loads lies outside the band.

```
 THERM[14:0], RST_N --> dwa_encoder --SEL[14:0]--> drivers --EP/EN per element--+
 CLK --> clkgen --P1 P1D P2 P2D--+----------------------------------------------+
                |                |                                              v
                +--CKE (encoder) +-------------------------------> cap_array (2 x 15 units, CF, switches)
                +--CH1 CH2 (chopper)-----------+
 IBIAS --> bias --VBN VBP VCN VCP VICM--> opamp (chopped telescopic + CS, SC CMFB) <--VIP VIN, OUTP OUTN
 REFP REFN VCM (references), RST_N (reset switches) ---------------------------^
```

## Results

Every figure below comes from the CI run of commit 37ea348 on a clean clone, which ran `signoff run` on both configurations. The drawn array is simulated as signoff extracts it from the layout (capacitance only), and the other blocks as schematics (transistors with junction areas, and estimated wire loads between the blocks). Every row of the table holds the extracted array, which the last column marks. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high resistance and capacitance) and fast_hot (ff, 1.98 V, 70 C, low resistance and capacitance). The op-amp and noise rows come from benches that place the op-amp in the extracted array held in each phase's static state, in both chopper states, and judge the worse state.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Array |
|---|---|---|---|---|---|---|
| codes_linearity (LSB) | at most 0.1 | 0.0034 | 0.0035 | 0.0036 | codes | extracted |
| codes_gain_error (%) | at most 1 | 0.0066 | 0.0063 | 0.013 | codes | extracted |
| stream_tracking (LSB) | at most 0.25 | 0.0010 | | | stream | extracted |
| stream_selection (cycles) | 0 | 0 | | | stream | extracted |
| settling (% of step) | at most 0.1 | 0.0045 | 0.0040 | 0.033 | settle | extracted |
| opamp_gain (dB) | at least 66 | 85.6 | 86.0 | 79.5 | opamp | extracted |
| opamp_phase_margin_charge (deg) | at least 55 | 81.6 | 87.8 | 74.8 | opamp | extracted |
| opamp_phase_margin_transfer (deg) | at least 55 | 75.1 | 81.6 | 68.4 | opamp | extracted |
| cmfb_phase_margin (deg) | at least 45 | 78.5 | 82.5 | 73.7 | opamp | extracted |
| startup (us) | at most 20 | 4.4 | 4.4 | 4.4 | startup | extracted |
| supply_current (uA) | at most 500 | 306 | | | power | extracted |
| testmode_element_error (% of a unit) | at most 0.05 | 0.0108 to 0.0217 (5 samples) | | | testmode | extracted |
| array_element_error (% of a unit) | at most 0.05 | 0.0081 | 0.0076 | 0.0088 | array | extracted, alone |
| reset_output_differential (mV), the project's own | -10 to 10 | 0.0016 | -0.039 | -0.0005 | startup | extracted |
| reset_cf_precharge (mV), the project's own | -20 to 20 | 2.58 | 8.20 | -0.44 | startup | extracted |
| opamp_noise (uV rms), the project's own, an estimate | at most 5 | 2.82 | 2.58 | 3.38 | noise | extracted |
| sndr, mismatch_shaping, model_agreement | | not built | | | model benches | |

The stream row runs at tt only, and the test-mode row over five fixed-seed mismatch samples at tt, as the locked limits say. The stretch rows (dynamic range, SNDR at 0.21% unit sigma) need the model's benches, which are not built yet.

### Op-amp

The opamp bench also prints the gain curve that the distortion budget needs (the same CI run, extracted array). At tt the gain is 86.0 dB at mid-scale and 85.8 dB at +/-0.57 V differential, at slow_cold 87.0 and 86.7 dB, and at fast_hot 79.9 and 79.7 dB. That is short of the 90 and 85 dB aimed at, except at +/-0.57 V at tt and slow_cold, and the curve is flat within 1 dB over +/-0.8 V at every corner. The loop crosses unity at 15.8, 16.3 and 14.5 MHz with the transfer-phase load, and the least Vds over Vdsat of the stacked devices is 64, 62 and 53 mV at tt, slow_cold and fast_hot. On the schematic, before the layout, the crossover was 17.3, 17.9 and 16.0 MHz and the transfer-phase margin 78.9, 85.6 and 71.6 degrees.

The noise bench runs .noise on the op-amp in its transfer-phase configuration with the array and the 5 pF loads, in each static chopper state. ngspice has no periodic noise analysis, so the in-band figure of the chopped op-amp is an estimate: the input-referred static spectrum S(f) is moved by the square-wave modulation, S_band(f) = sum over odd k of (2/(pi k))^2 (S(k fc - f) + S(k fc + f)) with fc = 1.4112 MHz, brought to the output through the static noise gain, and the in-band flicker noise of the devices outside the chopper is added unchanged (snowfield/noise.py). The figures below are from the same CI run (.noise, extracted array).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| in-band output noise, chopped estimate (uV rms) | 2.82 | 2.58 | 3.38 |
| in-band output noise, static state (uV rms) | 12.57 | 12.28 | 13.03 |
| input-referred density at 1 kHz, static (nV/rtHz) | 142.7 | 140.4 | 146.4 |
| input-referred density at fs/2 (nV/rtHz) | 17.7 | 16.5 | 20.1 |
| largest static contribution, a CMFB load half (uV rms) | 6.19 | 5.96 | 6.48 |
| flicker noise of the devices outside the chopper (uV rms) | 0.60 | 0.49 | 1.12 |

On the schematic, before the layout, the chopped estimate was 2.68, 2.45 and 3.15 uV. The first cut gave 25.8 uV in the same bench at tt. The plot compares the two spectra (`make noise-plot`, schematic, drawn before the layout).

![Op-amp noise at tt](doc/noise.png)

The chopper's residual offset alternates the held output at fs/2. Over the five mismatch samples of the testmode bench its amplitude is 212 to 1818 uV differential (0.017 LSB at most), far outside the band.

### Stream

The main job converts the modulator record (a 1 kHz tone at -3 dBFS, 256 cycles after 16 of warm-up) through the whole back end at tt, with the encoder in the loop. Its output at the end of each hold phase sits on the ideal DCT response to within 0.0010 LSB (extracted array, the stream bench of the CI run, which also made the plot below).

![Stream at tt](doc/stream_tt.png)

### Run times

Time of one run of each bench in the CI run of commit 37ea348 on 8 cores, eight runs at once, read off the run folders. Each ngspice run is single-threaded, so these are close to CPU times.

| Bench | Runs | Time each |
|---|---|---|
| codes | tt, slow_cold, fast_hot | 265, 243, 267 s |
| stream | tt | 390 s |
| settle | tt, slow_cold, fast_hot | 122, 116, 100 s |
| startup | tt, slow_cold, fast_hot | 115, 122, 130 s |
| testmode | 5 samples at tt | 150 to 168 s |
| power | tt | 44 s |
| opamp | 3 corners, and the planted fault at 3 corners | 20 to 27 s |
| noise | 3 corners | 2 to 4 s |
| array (signoff/cap_array.toml) | 3 corners | 24 to 32 s |

These runs are slower than the same benches in the CI run of commit d76c1fc (codes 155 to 176 s, stream 294 s), but the extracted array is not the reason. On this host the codes deck at tt took 206 s alone with the schematic array and 206 s alone with the first extracted array, where the earlier host took about 105 s, so the host of this run is about twice as slow. The first cut's times and the speed-up of each bench are in doc/failures.md (Bench run time).

The whole CI run, with its installs, build and tests, took 490 s of wall time (aim: 30 minutes). CI passes signoff one simulation a core, the cores that the host's CPU quota allows, and each long bench's time-out allows for a host five times slower than the fastest, running eight at once.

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

There are two configurations. signoff/snowfield_dac.toml holds every row of the whole back end, with the drawn array extracted and the other blocks as schematics. signoff/cap_array.toml (kind analog) judges the drawn array alone: zero DRC errors in KLayout's deck and Magic's rules, an LVS match against circuits/cap_array.spice, its extraction, the array_element_error row and the swapped-plate fault. This tree ends SIGNOFF PASS for cap_array and SIGNOFF OPEN for snowfield_dac, whose model, model rows, encoder bench and encoder flow are not built yet.

## Getting started

The PDK must be at $PDK_ROOT/sky130A, with ngspice, Verilator and `signoff` on the path. Every make target that runs Python first installs the packages of requirements.txt with pip. The main job converts the modulator record at typical and plots the output against the ideal response (doc/stream_tt.png):

    make stream-plot

The real-number model (build/model/snowfield_model, Verilator):

    make model

The tests of the measurement code, the model, the modulator and the bench schedules:

    make test

The whole sign-off, as CI runs it:

    make signoff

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
| opamp | circuits/opamp.spice | low-threshold PMOS input pair at VICM (56 uA, gm/Id 13.6), telescopic first stage chopped at fs/2 at its inputs and at the pair's and the loads' drains, NMOS common-source second stage at 110 uA a side, Miller compensation with nulling resistors, SC CMFB through a PMOS transconductor and NMOS diode on half of each first-stage load, and in reset the second-stage gates held at a 60 uA replica of their working level |
| bias | circuits/bias.spice | mirrors of the 10 uA input, and VICM (about 0.22 VDD) and VCP from a poly divider decoupled with 7.3 pF |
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

## Real-number model

model/snowfield_model.sv converts a code stream cycle by cycle in real numbers. It instantiates the encoder of rtl/dwa_encoder.sv unchanged, holds it in reset for four cycles and then feeds it one thermometer code a cycle, so that output line n is the transfer of code n. The P and N sides are modelled separately, each with its own units and CF. With u the unit's reference deviation (+reference_v/2 on the P side for a selected element and -reference_v/2 for the others, the N side opposite), y the output and x the summing node, each transfer conserves the charge of the summing-node island:

    (CS + CF) (x[n] - y[n]) = CF (x[n-1] - y[n-1]) - sum over k of Ck (uk[n] + vcharge[n])

The op-amp closes the loop with x_d = -y_d / A(y_d) + chop[n] offset_v, where A is interpolated in dB along the gain table and held flat past its ends, and chop is +1 on line 0 and alternates every line. Incomplete settling leaves settle_residue of the step from the last output. Thermal noise comes from the model's own seeded generator (xorshift64* with Box-Muller), so that every simulator gives the same stream. The charge phase adds vcharge with variance kT/CS, the transfer phase leaves kT CS/(CF (CS + CF)) on CF, and the op-amp adds a white sample to the written output only, scaled so that its 20 Hz to 20 kHz power is opamp_noise_v squared.

`make model` lints the model and the encoder with `verilator --lint-only -Wall` and builds build/model/snowfield_model with `verilator --binary`. The binary takes these plusargs:

| Plusarg | Default | Meaning |
|---|---|---|
| +parameters=FILE | | parameter file |
| +codes=FILE | | one code 0 to 15 a line, lines that begin with # are skipped |
| +output=FILE | | one differential output (V) a line, %.12e |
| +fixed_order=0 or 1 | 0 | 1 asserts test_hold, so code k selects elements 0 to k-1 |
| +thermal=0 or 1 | 1 | 0 turns off every noise source, the op-amp's included |
| +seed=N | 1 | seed of the noise generator |

The parameter file holds one `name value` a line, or `name index value` for the lists, in SI units. Blank lines and lines that begin with # are skipped. A missing file, an unknown, repeated or missing name or index, a field that is not a number and a code outside 0 to 15 stop the model with a message and a non-zero exit.

| Name | Form | Meaning |
|---|---|---|
| units_p, units_n | index 0 to 14 | element k's P and N units (F) |
| feedback_p, feedback_n | scalar | CF of each side (F) |
| reference_v | scalar | REFP - REFN (V) |
| gain_levels_v | index 0 up | ascending differential output levels of the gain table (V) |
| gain_db | index 0 up | op-amp DC gain at those levels (dB) |
| offset_v | scalar | chopped input offset, with the sign of line 0 (V) |
| settle_residue | scalar | fraction of a step left at the end of the transfer, 0 to below 1 |
| opamp_noise_v | scalar | in-band op-amp output noise, differential (V rms) |
| temperature_c | scalar | temperature of the kT/C noise (C) |

snowfield/rnm.py runs the model from Python. `rnm.run(parameters, codes, folder, fixed_order=False, thermal=True, seed=1)` writes the parameter and code files into the folder from a dictionary with the names above (lists for the indexed ones), runs the binary and returns the outputs as a numpy array. It raises `rnm.ModelError` when the binary is missing, fails or writes a line too many or too few. `rnm.ktc_band_power` gives the in-band kT/C power that the model draws, kT (1/CF + 2/CS) a side times the band's share of fs/2, which is 67 pV^2 for CS = CF = 6 pF at 70 C in the 20 kHz band. The tests in tests/test_rnm.py check the model against known answers.

## Block parameters

The real-number model of the DAC takes its parameters from block simulations at the corner it models. `measure(header, netlist, folder)` in snowfield/blocks.py fills the decks of benches/blocks/ with the corner's SPICE header and cell netlist, as signoff hands them to a command bench, runs ngspice on them in the folder (two runs at a time unless you pass `jobs`) and returns the dictionary below in SI units. A run that exits non-zero, prints an error, falls back to a transient operating point or leaves a reading unprinted raises MeasurementError.

| Key | Contents | Deck |
|---|---|---|
| units_p, units_n | element k's P and N sampling units, k = 0 to 14 (F) | capacitors.sp |
| feedback_p, feedback_n | CF of each side, the sum of its 15 feedback units (F) | capacitors.sp |
| reference_v | REFP - REFN of the decks, 0.8 V | |
| gain_levels_v, gain_db | op-amp DC gain at 19 differential output levels from -0.8 to 0.8 V, the lower chopper state at each | opamp.sp |
| offset_v | chopped input offset (V) | opamp.sp |
| settle_residue | fraction of a full-scale step left at the end of the transfer phase, the worse of the up and down steps | settle.sp |
| opamp_noise_v | estimate of the op-amp's in-band output noise, 20 Hz to 20 kHz, differential, worse chopper state (V rms) | noise.sp |
| temperature_c | temperature of the header's .temp | |

The capacitances are listed with `show c : capacitance` after an operating point of the array alone. An extracted array numbers its devices anew, so each unit is found by its plates in the netlist (TP and BPk for element k's P unit, VIP and VOP for a P feedback unit). The wiring that the extraction places in parallel with CF (68 fF a side) is not part of feedback_p and feedback_n.

The gain and offset runs use the fixture of the opamp bench (benches/opamp_loop.sp) in the charge phase, and the gain is taken as that bench takes it. The offset is half the difference between the static input errors v(gp) - v(gn) of the straight and the crossed chopper state, read after one correction of the closing loops has brought the differential output within 10 uV of zero. Its operating points run at reltol 1e-6 and vntol 1 nV, which resolve the input error to 0.01 uV. Without mismatch the offset is below a nanovolt. Two mismatch samples at tt (the command of the table below, run with `--samples 2`) gave offsets of -0.80 and -1.31 mV, and their 30 units spread over 0.11 and 0.16% of their mean.

The settling run holds the array, the op-amp and its bias with 5 pF loads, and drives the phases and element lines as the array bench does (PWL sources with 1 ns edges through 100 and 300 ohm), with the chopper held straight. After reset, code 0 is held for 8 cycles, code 15 for 8 and code 0 again, and the transfer phase of each step is stretched by four clock periods. The residue is the distance between the output where P2 would fall in a normal cycle and where it falls in the stretched one, over the step. The run fails when the last period of a stretched transfer still moves the output by more than a tenth of the residue (or 1 ppm of the step).

The noise run is the noise bench's .noise analysis of the transfer-phase configuration. ngspice has no periodic noise analysis, so opamp_noise_v is the estimate of snowfield/noise.py from the static spectra of both chopper states.

`python3 -m snowfield.blocks` runs measure() as a signoff command bench, in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and prints every scalar as a figure (opamp_noise_v as opamp_noise_estimate_v) with a few summary figures. The table gives them from that command run as a bench of signoff/snowfield_dac.toml with the cells opamp, bias, cap_array, drivers and clkgen, by `signoff sim` at each corner on commit 240f147 (extracted array, the other blocks as schematics, no mismatch).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| unit capacitance, mean (fF) | 400.4 | 452.5 | 351.6 |
| CF of each side (fF) | 6006.7 | 6787.7 | 5274.4 |
| gain at zero output (dB) | 86.0 | 87.0 | 79.9 |
| least gain over +/-0.8 V (dB) | 85.6 | 86.0 | 79.5 |
| settling residue, up and down step (ppm) | 35.8, 35.3 | 41.9, 39.3 | 141.8, 130.8 |
| last-period move of the stretched transfer (ppm) | 0.41 | 0.36 | 0.43 |
| op-amp noise, chopped estimate (uV rms) | 2.82 | 2.58 | 3.38 |
| ngspice CPU time of measure() (s) | 28.6 | 32.0 | 26.2 |

## Open items

signoff/pending lists what is not met or not built: the benches of the real-number model with its SNDR, mismatch-shaping and agreement rows, the encoder's self-checking bench, reset test and flow, the datasheet, and two of the four planted faults. The op-amp's gain (79.5 dB at fast_hot) meets its row but not the 90 dB aim of the distortion budget, which the model will weigh.

The test-mode bench's integration settings resolve the element error only to about 0.01% of a unit (doc/failures.md, The chopped core).

On the extracted array two rows keep less margin at fast_hot than on the schematic. Settling reads 0.033% of the step against 0.002%, with the limit at 0.1%, because the transfer rings longer with the summing nodes' wiring (doc/failures.md, Array layout). The output common mode sits 8.2 mV below VCM there, inside the startup row's 10 mV window by 1.8 mV, as it did on the schematic.

The crossing runs of commit 031b27b meet every row at all four crossings (doc/crossings.md, schematic). The thinnest figures there are the op-amp's gain, 70.5 dB at fast_low_supply, and its noise estimate, 3.4 uV at the same crossing. At fast_high_passives the NMOS cascodes sit up to 10 mV below Vdsat, so the corners are not closed yet, and that case stands in signoff/pending.

The design history is in doc/failures.md and the review of the plan in doc/design_review.rst. The benches build their stimuli with snowfield/stimulus.py, and snowfield/post.py turns each run's waveforms into the printed figures.
