# Test procedure

The test mode measures the size of each of the fifteen DAC elements. With test_one asserted, the DWA encoder stops rotating and selects only the element named by test_sel, or none for test_sel 15, in every cycle. The output then settles to a DC level. Every element alone moves the differential output up from the all-off level by one step, ideally 2(REFP - REFN)/15 (106.7 mV with the nominal references), and its error is its step against the mean of the fifteen steps. A common error of all elements, such as an error of the references, therefore cancels, and what remains is the mismatch between elements that DWA shapes out of the band.

The error is given in percent of a unit. An element 1% larger than the others reads +0.933%, because it also lifts the mean step by a fifteenth of its excess, and each of the others reads -0.067%. The fifteen errors always sum to zero.

## Setup

Run the core as in conversion: CLK at 2.8224 MHz, REFP, REFN and VCM at 1.3, 0.5 and 0.9 V, IBIAS at 10 uA, and RST_N low for the first 4 cycles. THERM is ignored while test_one is asserted. The encoder registers test_one and test_sel on the rising edge of CKE, so a new state reaches the output one cycle after it is set.

| Pin | Setting |
|---|---|
| test_one | asserted for the whole sequence |
| test_sel[3:0] | 15 for all off, 0 to 14 for one element |
| test_hold | either level, because test_one alone stops the pointer |

Measure the differential output OUTP - OUTN with a floating DC voltmeter while the clock runs. One unit is about 107 mV, so 0.01% of a unit is 11 uV, and the meter must resolve that and keep its gain and offset over the sixteen readings. The references must also stay put over the sequence, because a drift between two readings shows as an error of the element read later. To check this, read the all-off level again at the end of the sequence and compare it with the first reading.

## Sequence

Set the sixteen states in this order and read one level in each.

| Reading | test_sel | State | Hold in simulation (cycles) |
|---|---|---|---|
| 1 | 15 | all elements off | 16 |
| 2 | 0 | element 0 alone | 16 |
| 3 to 16 | 1 to 14 | element 1 to 14 alone, in order | 4 each |

The direct-charge-transfer output moves half of the way to its target every cycle (p = 0.5). The all-off state follows reset and element 0 follows all-off, a whole unit away, so both are held 16 cycles, which leave 0.5^16 of the unit. Two single-element levels differ only by the difference of their errors, so 4 cycles leave a sixteenth of that difference, which is small enough in simulation. Every hold is even, so a simulation reads every level in the same chopper state, and the op-amp's residual offset, which alternates the output at half the clock rate, cancels in the steps.

On the bench the holds are set by the meter, not by the settling. Change the state, wait for at least 16 cycles (6 us), which any meter does anyway, and read. A meter that integrates over many cycles averages both chopper states equally in every reading, so the alternation cancels as well.

## Level file

The level file holds the sixteen readings in volts, one a line, in the order of the sequence. Anything after a `#` is a comment and blank lines are skipped. The example below is tests/cases/testmode_levels_tt_sample1.txt, the levels of mismatch sample 1 of the testmode bench at tt (`signoff sim signoff/snowfield_dac.toml testmode --corner tt --samples 2` on the circuits of commit e26422c, extracted array, the other blocks as schematics), cut after element 2.

```
# Test-mode levels in volts, differential, all off first, then element 0 to 14
# Written by snowfield/procedure.py from the testmode run in build/signoff/snowfield_dac.sim.testmode/spec/testmode/tt_sample_1
-0.800041686  # all off
-0.693402607  # element 0
-0.693430512  # element 1
-0.693397135  # element 2
```

## Running the procedure

Give the level file to the command:

    python3 -m snowfield.procedure levels.txt

It prints each element's step and error, the all-off level and the mean step, and the largest error with its sign and element. For the example file it prints (rows 4 to 13 left out here):

```
procedure: 16 levels read from tests/cases/testmode_levels_tt_sample1.txt
element   step (mV)   error (% of a unit)
      0    106.6391               -0.0094
      1    106.6112               -0.0356
      2    106.6446               -0.0043
      3    106.5989               -0.0471
      ...
     14    106.6749               +0.0242

all-off level -800.0417 mV, mean step 106.6491 mV
largest error -0.0471% of a unit, element 3
```

| Output | Meaning |
|---|---|
| step (mV) | the element's level less the all-off level |
| error (% of a unit) | step over the mean step, less one |
| mean step | the size of a unit, 2(REFP - REFN)/15 for an ideal core |
| largest error | the error of largest size, with its sign and element |

The command exits with status 0 when it prints the table. It exits with status 1 and a message on the standard error, and prints no table, when the file cannot give the errors. A wrong command line exits with status 2.

| Case | Message |
|---|---|
| the file is missing or not text | cannot read FILE |
| fewer or more than sixteen levels | FILE: N levels, expected 16 |
| a line that is not one number, or a number that is not finite | FILE:LINE: not a level in volts |
| a mean step that is zero or negative, as when the all-off level is not first | the mean element step is ... not positive |

## Simulated levels

The testmode bench runs the same sequence through the whole core (benches/testmode.sp, with the schedule of snowfield/stimulus.py), and its post script takes the measured errors from the same function as the command. Its row compares them with the errors expected from the capacitances sampled in the same run, and the largest difference must be at most 0.05% of a unit. To write a level file from the waveforms of a testmode run and print its table, name the run folder:

    python3 -m snowfield.procedure levels.txt --from-run build/signoff/snowfield_dac.sim.testmode/spec/testmode/tt_sample_1
