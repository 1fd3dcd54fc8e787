# Real-number model

The model converts a code stream cycle by cycle in real numbers, so that records far too long for the transistors (the SNDR's 70,560 judged cycles) can be judged. It is model/snowfield_model.sv, built by `make model` with `verilator --binary` into build/model/snowfield_model after a `verilator --lint-only -Wall` pass. It instantiates the encoder of rtl/dwa_encoder.sv unchanged, holds it in reset for four cycles and then feeds it one thermometer code a cycle, so output line n is the transfer of code n. Fixed element order is the encoder's own test_hold, which freezes the pointer at element 0.

## Equations

The P and N sides are modelled separately, each with its own fifteen units Ck and its own CF. With u the unit's reference deviation (+reference_v/2 on the P side for a selected element and -reference_v/2 for the others, the N side opposite), y the output less VCM and x the summing node less VICM, each transfer conserves the charge of the summing-node island:

    (CS + CF) (x[n] - y[n]) = CF (x[n-1] - y[n-1]) - sum over k of Ck (uk[n] + vcharge[n])

With x = 0 and equal units this is y[n] = p y[n-1] + (1 - p) Vd[n]. The op-amp closes the loop with

    x_d = -y_d / A(y_d) + chop[n] offset_v

where A is the op-amp's DC gain interpolated in dB along the gain curve (held flat past its ends), and chop is +1 on line 0 and alternates every line, which gives the fs/2 ripple of the chopper's residual offset. The implicit equation is solved by eight fixed-point iterations. An incomplete transfer leaves settle_residue of the step from the last output in the output that is written.

Thermal noise comes from the model's own seeded generator (xorshift64* with Box-Muller), so that every simulator gives the same stream. The charge phase adds vcharge with variance kT/CS a side. The transfer phase leaves a voltage of variance kT CS/(CF (CS + CF)) + opamp_sampled_v^2/2 on CF a side, the second term being the op-amp's wideband noise that the end of the transfer freezes there, and the recursion carries it on. The op-amp's chopped in-band noise is a white sample added to the written output only, scaled so that its 20 Hz to 20 kHz power is opamp_noise_v squared. The in-band kT/C power that the model draws is kT (1/CF + 2/CS) a side times the band's share of fs/2, 67 pV^2 for CS = CF = 6 pF at 70 C (`rnm.ktc_band_power`).

## Parameters from the block runs

Every model bench runs its own block simulations at its corner, through the header and netlist that signoff hands a command bench, so the array and the op-amp are the extracted ones and the other blocks are schematics. The decks that close the op-amp's loops take it as snowfield/opamp_netlist.py prepares it: flat, each finger named after its schematic device, and the CMFB transconductor's gate on a net of its own that the deck joins to VCMFB. snowfield/blocks.py fills the decks of benches/blocks/ and reads them, and a run that exits non-zero, prints an error, falls back to a transient operating point or leaves a reading unprinted stops the bench.

| Parameter | From | Deck |
|---|---|---|
| units_p, units_n | each element's P and N unit, listed by `show c` after an operating point of the array alone and found by its plates in the netlist | capacitors.sp |
| feedback_p, feedback_n | CF of each side, the sum of its 15 feedback units (the 68 fF of extracted wiring in parallel with CF left out) | capacitors.sp |
| reference_v | REFP - REFN of the decks, 0.8 V | |
| gain_levels_v, gain_db | op-amp DC gain at 19 differential output levels from -0.8 to 0.8 V, the lower chopper state at each, taken as the opamp bench takes it | opamp.sp |
| offset_v | half the difference of the static input errors v(gp) - v(gn) of the two chopper states at zero output, at reltol 1e-6 and vntol 1 nV | opamp.sp |
| settle_residue | fraction of a full-scale step left where P2 falls, against a transfer stretched by four periods, the worse of the up and down steps | settle.sp |
| opamp_noise_v | in-band output noise of the op-amp in the transfer-phase configuration, worse chopper state, the estimate of snowfield/noise.py from the static .noise spectra | noise.sp |
| opamp_sampled_v | differential rms a sample of (v(sp) - v(vop)) - (v(sn) - v(von)) from the op-amp's own devices, .noise to 1 GHz in the same configuration, worse chopper state | noise.sp |
| temperature_c | the header's .temp | |

The settling deck holds the array, the op-amp and its bias with 5 pF loads and drives the phases and element lines as the array bench does, with the chopper held straight. ngspice has no periodic noise analysis, so opamp_noise_v, opamp_sampled_v and every figure that uses them are estimates from .noise.

## Benches

| Bench | Runs | What it does | Figure |
|---|---|---|---|
| model | every corner | block runs, then the -3 dBFS and -60 dBFS records with thermal noise, and the -3 dBFS record with every unit (CF's too) drawn again at 0.21% sigma (seed 21) and thermal noise off | sndr_db, dr_db, sndr_sigma021_db |
| model_mismatch | 5 mismatch samples at tt | the sampled array's units with an ideal op-amp and thermal noise off, each order against the same order with each side's units equal to their mean | margin_db |
| agreement | every corner | block runs, then the codes bench's deck on transistors in its own run (benches/blocks/sweep.sp), and the same codes from reset in the model | max_error_pct |

The records are tests/cases/model_1khz_m3dbfs.txt and model_1khz_m60dbfs.txt, 1024 cycles of warm-up and 70,560 judged cycles with 1 kHz exactly on bin 25 (40 Hz a bin). snowfield/spectrum.py windows the judged cycles with a Hann window and takes the noise over the bins from 80 Hz to 20 kHz, leaving out the two DC bins and the tone's three. The mismatch margin is the in-band power of the fixed-order error over that of the DWA error, the tone's bins left out, because a gain error is not noise. The agreement figure is the largest difference of the sixteen held levels in % of the 1.6 V full scale.

## Modulator

snowfield/modulator.py is the project's modulator, an error-feedback loop with the specification's NTF and a 16-level quantizer. It is stable for a peak input of at most 0.95 of full scale (-0.45 dBFS), DC or a tone anywhere in the band: the quantizer input stays within +/-16/15 and the in-band noise no more than 10 dB above theory. `python3 -m snowfield.modulator` sweeps DC and tone amplitudes and prints each edge, 0.980 for DC, 0.977 for tones up to 10 kHz and 0.966 at 19.96 kHz. A record beyond that range, outside the band, off an FFT bin where one is asked for or of no length raises a RecordError. At -3 dBFS its in-band quantization noise lies 0.57 dB above the linear theory, and its own output gives 110.0 dB of SNDR (-3 dBFS record) and 120.7 dB of dynamic range (-60 dBFS record). `make stream` writes the three records in tests/cases.

## Running the model alone

`rnm.run(parameters, codes, folder, fixed_order=False, thermal=True, seed=1)` in snowfield/rnm.py writes the parameter and code files into the folder, runs the binary and returns the outputs as a numpy array. It raises `rnm.ModelError` when the binary is missing, fails or writes a line too many or too few. The binary takes these plusargs:

| Plusarg | Default | Meaning |
|---|---|---|
| +parameters=FILE | | one `name value` a line, or `name index value` for the lists, in SI units |
| +codes=FILE | | one code 0 to 15 a line, lines that begin with # are skipped |
| +output=FILE | | one differential output (V) a line |
| +fixed_order=0 or 1 | 0 | 1 asserts test_hold, so code k selects elements 0 to k-1 |
| +thermal=0 or 1 | 1 | 0 turns off every noise source, the op-amp's included |
| +seed=N | 1 | seed of the noise generator |

A missing file, an unknown, repeated or missing name or index, a field that is not a number and a code outside 0 to 15 stop the model with a message and a non-zero exit. The tests in tests/test_rnm.py, tests/test_blocks.py, tests/test_spectrum.py, tests/test_modulator.py and tests/test_model_bench.py check the model, the block readings (among them a .noise run of an ideal RC switch network, which integrates to kT/C within 0.03%), the spectrum figures and the code sweep's alignment against known answers.
