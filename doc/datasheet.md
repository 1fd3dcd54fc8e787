# snowfield-dac datasheet

snowfield-dac is the analog back end of a hearing-aid audio DAC on SKY130. It takes the 16-level output of an audio delta-sigma modulator as a 15-bit thermometer code at 2.8224 MHz (OSR 64 for a 20 kHz band) and gives a fully differential output of +/-0.8 V around 0.9 V. It is a direct-charge-transfer (DCT) switched-capacitor DAC with fifteen cap_mim_m3_1 units of 0.4 pF a side and a chopped two-stage op-amp, and a data-weighted-averaging (DWA) encoder shapes the mismatch of the units out of the band. It gives about 93 dB of in-band SNDR at typical from 0.59 mW.

| Feature | Value |
|---|---|
| Supply | 1.62 to 1.98 V, one supply |
| Temperature | 0 to 70 C |
| Clock | 2.8224 MHz, OSR 64, 20 Hz to 20 kHz band |
| Input | 15-bit thermometer code (16 levels), bubbles tolerated |
| Output | differential, +/-0.8 V full scale, 0.9 V common mode, 5 pF a side |
| References | REFP 1.3 V, REFN 0.5 V, VCM 0.9 V, bias current 10 uA |
| Supply current | 327 uA at 1.8 V and 27 C, bias and reference currents excluded |
| Drawn cells | the capacitor array with its switches, 238 x 214 um, and the op-amp, 161 x 121 um, each with a LEF abstract |

## Block diagram

```
 THERM[14:0], RST_N --> dwa_encoder --SEL[14:0]--> drivers --EP/EN per element--+
 CLK --> clkgen --P1 P1D P2 P2D--+----------------------------------------------+
                |                |                                              v
                +--CKE (encoder) +-------------------------------> cap_array (2 x 15 units, CF, switches)
                +--CH1 CH2 (chopper)-----------+
 IBIAS --> bias --VBP VCN VCP VICM--> opamp (chopped telescopic + CS, SC CMFB) <--VIP VIN, OUTP OUTN
 REFP REFN VCM (references), RST_N (reset switches) ---------------------------^
```

In the charge phase (CLK low) every unit's top plate is held at VICM and its bottom plate at REFP or REFN, as the encoder's selection says. In the transfer phase (CLK high) the fifteen units of a side are placed across the op-amp, in parallel with the feedback capacitor CF, and share their charge with it. The output follows

    y[n] = p y[n-1] + (1 - p) Vd[n],   p = CF / (CF + CS) = 0.5,   Vd[n] = (REFP - REFN)(2k[n] - 15)/15

for k selected units. The DC gain is one whatever the capacitor ratio, the output holds between transfers, and the pole at 325 kHz filters the modulator's out-of-band quantization noise. The op-amp's first stage is chopped at half the clock rate, so the flicker noise of its input pair and loads lies outside the band.

| Block | Contents |
|---|---|
| dwa_encoder | SystemVerilog, registered selection; pointer modulo 15 with the wrap taken from the carry of the 5-bit sum; test modes |
| drivers | gates P1D with each select bit, both polarities, per element |
| clkgen | non-overlap generator for the four phases and their complements, the encoder clock CKE, and the chopper clock at fs/2 |
| cap_array | 2 x 15 units and 2 x 15 CF units of 0.4 pF, top-plate, reference, output and reset switches; drawn common-centroid |
| opamp | chopped telescopic first stage with a low-threshold PMOS pair, NMOS common-source second stage, Miller compensation, switched-capacitor CMFB |
| bias | mirrors of the 10 uA input, VCN from a cascode replica over a triode NMOS, and VICM from a poly divider |

## Pins

The analog back end is dac_core, with the encoder in front of it.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 2.8224 MHz, high in the transfer phase |
| RST_N | input | low for at least the first 4 cycles after the supply is up; must rise while CLK is low |
| THERM[14:0] | input | thermometer code, changed at the falling edge of CLK |
| TEST_HOLD | input | freezes the DWA pointer (fixed element order) |
| TEST_ONE, TEST_SEL[3:0] | input | select element TEST_SEL alone, or none for 15 |
| REFP, REFN, VCM | input | 1.3 V, 0.5 V and 0.9 V references |
| IBIAS | input | 10 uA bias current into the chip |
| OUTP, OUTN | output | differential output, 0.9 V common mode, 0.5 to 1.3 V a side, for a load of 5 pF a side |

RST_N low ties the summing and top-plate nodes to VICM and the outputs to VCM, holds the op-amp's second-stage gates and CMFB node at their working levels, resets the encoder's pointer and selection, and holds the chopper in its straight state. No switch shorts CF: the ties precharge each CF to VCM - VICM, the voltage it carries in conversion. Without reset the op-amp can settle at power-up in a dead state with its outputs at a rail.

## Electrical characteristics

The figures in the table come from the CI run of commit 63c517b on a clean clone, which ran `signoff run` on all three configurations and ended SIGNOFF PASS for each. They are read off that run's values files. The codes, stream, settle and power benches and the agreement bench's code sweep now bypass the devices whose voltages have not moved (doc/failures.md, Bench run time), so the rows codes_linearity, codes_gain_error, stream_tracking, settling, supply_current and model_agreement come from the CI run of commit d0e8b2b, which ended SIGNOFF PASS for all three configurations. Every other row read the same value in that run. `signoff run --release` was not run on this commit; on commit 10e2edd, before the op-amp changed and was drawn, it also ended SIGNOFF PASS. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high resistance and capacitance) and fast_hot (ff, 1.98 V, 70 C, low resistance and capacitance). The source column says where each figure comes from. "Extracted" means the drawn array and op-amp as signoff extracts them (capacitance only), with the bias, clock generator and drivers as transistor schematics with junction areas, and estimated wire loads between the blocks. "Model" means the real-number model, whose parameters come from block simulations at the same corner on the same extracted cells. ngspice has no periodic noise analysis, so every figure that holds the op-amp's noise is an estimate from .noise.

| Row | Unit | Limit | tt | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|---|
| codes_linearity | LSB | at most 0.1 | 0.003988 | 0.003672 | 0.003885 | codes | extracted |
| codes_gain_error | % | at most 1 | 0.008807 | 0.006277 | 0.01283 | codes | extracted |
| stream_tracking | LSB | at most 0.25 | 0.001578 |  |  | stream | extracted, encoder in the loop |
| stream_selection | cycles | 0 | 0 |  |  | stream | extracted, encoder in the loop |
| settling | % of step | at most 0.1 | 0.009358 | 0.003774 | 0.0173 | settle | extracted |
| opamp_gain | dB | at least 66 | 88.67 | 88.35 | 84.78 | opamp | extracted |
| opamp_phase_margin_charge | deg | at least 55 | 82.57 | 88.6 | 75.71 | opamp | extracted |
| opamp_phase_margin_transfer | deg | at least 55 | 76.7 | 82.94 | 69.96 | opamp | extracted |
| cmfb_phase_margin | deg | at least 45 | 60.56 | 67.34 | 52.62 | opamp | extracted |
| startup | us | at most 20 | 4.418 | 4.418 | 4.418 | startup | extracted |
| supply_current | uA | at most 500 | 327.3 |  |  | power | extracted |
| testmode_element_error | % of a unit | at most 0.05 | 0.008909 to 0.01547 (5 samples) |  |  | testmode | extracted |
| array_element_error | % of a unit | at most 0.05 | 0.008237 | 0.007567 | 0.009003 | array (signoff/cap_array.toml) | extracted array alone, schematic op-amp |
| opamp_drawn_phase_margin | deg | at least 55 | 81.21 | 87.7 | 73.91 | opamp (signoff/opamp.toml) | extracted op-amp alone, schematic array |
| sndr | dB | at least 90 | 93.4 | 94.3 | 92.21 | model | model, noise estimated from .noise |
| mismatch_shaping | dB | at least 20 | 44.87 to 55.82 (5 samples) |  |  | model_mismatch | model, units of the extracted array in each sample |
| model_agreement | % of full scale | at most 0.2 | 0.01066 | 0.006268 | 0.01171 | agreement | model against extracted |
| dynamic_range | dB, stretch | at least 96 | 96.47 | 97.39 | 95.26 | model | model, noise estimated from .noise |
| sndr_wide_mismatch | dB, stretch | at least 102 | 109.7 | 109.6 | 109.7 | model | model, units at 0.21% sigma, thermal noise off |
| reset_output_differential | mV, the project's own | -10 to 10 | 0.002255 | -0.08752 | -0.0004204 | startup | extracted |
| reset_cf_precharge | mV, the project's own | -20 to 20 | 2.903 | 7.281 | 0.9189 | startup | extracted |
| startup_common_mode | mV, the project's own | -3 to 3 | -0.1204 | 0.1241 | -0.3014 | startup | extracted |
| startup_mismatch | us, the project's own | at most 20 |  |  | 4.418 in each of 5 samples | startup | extracted, fixed-seed mismatch |
| opamp_noise | uV rms, the project's own | at most 5 | 3.812 | 3.453 | 4.496 | noise | extracted, estimate from .noise |
| encoder_bench | mismatches | 0 | 0 (no corner) |  |  | encoder_bench | RTL, Verilator |
| encoder_reset | unknown bits | 0 | 0 (no corner) |  |  | encoder_reset | RTL, Icarus |
| encoder_setup_slow | ns | at least 0 | 162.7 (no corner) |  |  | encoder_flow | routed encoder, ss_n40C_1v60 |
| encoder_setup_fast | ns | at least 0 | 173.5 (no corner) |  |  | encoder_flow | routed encoder, ff_n40C_1v95 |
| encoder_hold_slow | ns | at least 0 | 1.312 (no corner) |  |  | encoder_flow | routed encoder, ss_n40C_1v60 |
| encoder_hold_fast | ns | at least 0 | 0.3965 (no corner) |  |  | encoder_flow | routed encoder, ff_n40C_1v95 |
| encoder_route | violations | 0 | 0 (no corner) |  |  | encoder_flow | routed encoder |

The two stretch rows gate nothing. opamp_noise is the root sum of the chopped estimate and the op-amp noise that the end of each transfer samples onto CF; it meets its row but not the aim of 3.5 uV. The startup_mismatch row runs the startup bench over five fixed-seed mismatch samples at fast_hot, where the output common mode ends at -1.77 to 3.94 mV. The stream row runs at tt only, and the test-mode and mismatch-shaping rows over five fixed-seed mismatch samples at tt, as the locked limits say. The encoder rows have no process corner: the encoder bench and reset test are RTL simulations, and the flow script times its own slow and fast Liberty corners.

## Typical curves

The curves below were drawn by the CI run of commit d0e8b2b (`make datasheet-plots`) from its own sign-off folders at tt.

The output spectrum of the 1 kHz tone at -3 dBFS, converted by the model over 70,560 cycles with DWA and the thermal noise estimated from .noise. The noise rises above the band with the modulator's shaped quantization noise, which the DCT pole filters above 325 kHz.

![Output spectrum](datasheet_spectrum.png)

The settled level of each code against the least-squares line through all sixteen, from the codes bench (transistors, extracted array and op-amp, encoder in the loop).

![INL against code](datasheet_inl.png)

A full-scale step from code 0 to code 15 in the settle bench. The output moves half way to the new level in each transfer (p = 0.5), so the first transfer takes it from -0.8 V to 0 V. The lower panel gives the distance from the final value of the same transfer run with a stretched transfer phase.

![Full-scale step](datasheet_step.png)

The op-amp's DC gain over the output swing in each chopper state, from the block run of the model bench, which the model takes as its gain curve.

![Op-amp gain curve](datasheet_gain.png)

The op-amp's input-referred noise in one static chopper state, from the noise bench's .noise run of the extracted op-amp in the transfer-phase configuration with the extracted array and the 5 pF loads, and the in-band density that the chopping estimate gives.

![Op-amp noise](datasheet_noise.png)

The drawn array, 60 units of 0.4 pF in a 9 x 7 grid in a ring of dummies, with the switches in a column beside it (KLayout picture of build/gds/cap_array.gds, `make layout-plot`).

![Drawn array](cap_array.png)

The drawn op-amp, its core to the west with the input pair, cascodes, loads, second stage and Miller capacitors in rows mirrored about one axis, and its switched-capacitor CMFB to the east (KLayout picture of build/gds/opamp.gds, `make layout-plot`).

![Drawn op-amp](opamp.png)

## DWA encoder

The encoder (rtl/dwa_encoder.sv, synthesisable SystemVerilog) turns the thermometer code into the selection of the fifteen elements. It counts the ones of THERM, so that a bubble in the code is absorbed, and selects that many elements in turn from a pointer that moves on by the code each cycle, modulo 15. The wrap is the carry of the 5-bit sum of pointer and code (15 or more), so code 15 selects every element and code 0 none. The selection is the XOR of the decoded old and new pointers, inverted on a wrap, and is registered on the rising edge of CKE, the buffered transfer-phase clock, so it changes only while the reference switches are open. TEST_HOLD keeps the pointer where it is (fixed element order, for the mismatch-shaping comparison), and TEST_ONE selects element TEST_SEL alone, or none for 15, and holds the pointer. RST_N clears the pointer and the selection at once, whatever the clock does.

| Port | Width | Direction | Description |
|---|---|---|---|
| clk | 1 | input | CKE from the clock generator |
| rst_n | 1 | input | asynchronous reset, low active |
| therm | 15 | input | thermometer code, any order of its ones |
| test_hold | 1 | input | holds the pointer |
| test_one | 1 | input | selects element test_sel alone, and holds the pointer |
| test_sel | 4 | input | element 0 to 14, or 15 for none |
| sel | 15 | output | registered element selection, into the drivers |

Three runs check the encoder, each named by its row. The encoder bench (benches/encoder_bench.sv, Verilator) runs the RTL against a reference model of the rotation from reset, cycle by cycle: codes 0 and 15 at every pointer, every code at every pointer, random codes with bubbles, test_hold and test_one entered and left mid-stream, and resets mid-stream. In the sign-off run it compares 3,337 outputs over 3,329 cycles with 0 failures. The reset test (benches/encoder_reset.sv, Icarus) drives the inputs with unknown, floating, random and test-mode histories before a reset, and then checks after reset that every output bit is known at each cycle that follows: 0 unknown bits in 270 samples. The planted wrap fault (tests/faults/encoder_wrap.patch) tests the wrap as "new pointer below old", so that code 15 selects nothing, and the encoder bench catches it in both runs of commit 10e2edd (its [[fault]] entry).

The flow (flow/config.mk, `make encoder-flow`) takes the encoder through the kit's stock OpenROAD flow for sky130_fd_sc_hd, from synthesis to the final report, at the 2.8224 MHz clock with a 5% derate on both edges (flow/constraint.sdc). The inputs change half a period after CLK, and the selection must reach the drivers within half a period. It times the routed design at two Liberty corners: ss, 1.60 V, -40 C for setup and ff, 1.95 V, -40 C for hold. The kit has no Liberty at 1.62 or 1.98 V. At 1.60 V its ss cells are slower cold than hot (temperature inversion), so ss at -40 C and 1.60 V lies beyond the slow end of the 0 to 70 C, 1.62 to 1.98 V range. Most ff cells at 1.95 V are also faster cold, but 1.95 V is the kit's highest supply, 30 mV short of 1.98 V, and the 5% early derate stands in for that gap.

| Figure | Limit | Value | Source |
|---|---|---|---|
| setup slack, slow corner (ns) | at least 0 | 162.70 | encoder_flow, routed, ss_n40C_1v60 |
| setup slack, fast corner (ns) | at least 0 | 173.53 | encoder_flow, routed, ff_n40C_1v95 |
| hold slack, slow corner (ns) | at least 0 | 1.312 | encoder_flow, routed, ss_n40C_1v60 |
| hold slack, fast corner (ns) | at least 0 | 0.397 | encoder_flow, routed, ff_n40C_1v95 |
| routing violations | 0 | 0 | encoder_flow |

The routed encoder holds 19 flip-flops and 246 other cells (166 combinational, 28 inverters, 48 buffers that the flow adds in repair, 4 clock buffers) in an 80 x 80 um die at 51% utilisation (the encoder_flow run of `signoff sim` at tt on the flow's first landing, read off its reports).

## Test procedure

The test mode measures each element against the mean of all fifteen. Assert TEST_ONE, set TEST_SEL to 15 (all elements off) and then to 0 to 14 in turn, wait at least 16 cycles in each state, and read the differential output's DC level. Write the sixteen levels in volts into a file, one a line in that order, and run

    python3 -m snowfield.procedure levels.txt

It prints each element's step and its error in % of a unit, and the largest. doc/test_procedure.md gives the setup, the holds, the meter's resolution (0.01% of a unit is 11 uV) and the level file. The testmode row compares the errors that this procedure finds in simulation with the capacitor ratios of the same mismatch sample.

## Chopper ripple at fs/2

The chopper's residual offset is not removed. It alternates the held output at half the clock rate (1.4112 MHz), far outside the band, with an amplitude of about the op-amp's offset. Over the five mismatch samples of the testmode bench in the CI run of commit 63c517b (extracted array and op-amp) the amplitude is 835 to 2299 uV differential. The largest, 2299 uV (0.022 LSB), is no bound, because the amplitude follows the op-amp's random offset, and another sample can exceed it. A following stage that samples the output once a cycle sees it as an fs/2 tone; a continuous-time stage filters it.

## Estimates and what is not verified

- The op-amp's in-band noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the chopped op-amp's noise comes from its static .noise spectrum moved by the square-wave modulation, and the op-amp's wideband noise that the end of each transfer freezes on CF comes from a static .noise run of the voltage across CF. The SNDR and dynamic range hold both terms and kT/C of both phases.
- The model judges SNDR, dynamic range and mismatch shaping, because 70,560 cycles are far too long for the transistors. It agrees with the transistors on every code's held level within the model_agreement figure, and its own figures are its own.
- The array and the op-amp are drawn, each on its own with a LEF abstract, and are not joined by drawn wiring. The bias, clock generator and drivers are schematics, the wiring between the blocks is an estimated wire load, and the encoder is placed and routed on its own by the stock flow, not joined to the analog layout.
- The crossings are run outside CI (`make crossings`). Their page, doc/crossings.md, comes from the drawn array and op-amp of commit 63c517b, before the codes, stream, settle and power benches bypassed unchanged devices, with every row met, the stacked devices at least 53.5 mV over Vdsat and the output common mode within 0.6 mV of VCM at all four crossings.
- The dynamic range misses its stretch row at fast_hot (95.26 dB), where kT/C of the low-capacitance units at 70 C (8.74 uV in band) and the op-amp's noise (4.50 uV) set the floor.
- The op-amp's in-band noise misses the aim of 3.5 uV at tt and fast_hot (3.81 and 4.50 uV) and meets its row of 5 uV.
- The op-amp's gain meets its row but not the 90 dB aimed at for distortion; the model shows no measurable SNDR cost at any corner.
- No silicon has been measured.
